# Writes the inputs of tests/records.test into this folder (see README). Run from this folder:
#   python3 make_records_cases.py
# The .ac runs are written as NAME.raw.txt (the project commits no .raw file); the test copies the
# sign-off folder and names them NAME.raw, as the model bench writes them.
import math
import os


def w(p, t):
    d = os.path.dirname(p)
    if d:
        os.makedirs(d, exist_ok=True)
    with open(p, 'w') as f:
        f.write(t)


def law(v0, t0, y0, a_t=0.0, b_t=0.0, a_v=0.0, b_v=0.0, c_vt=0.0):
    return "{v0 %r t0 %r y0 %r a_t %r b_t %r a_v %r b_v %r c_vt %r rms_db 0.0}" % (
        v0, t0, y0, a_t, b_t, a_v, b_v, c_vt)


def raw(names, rows):
    t = ("Title: * a small hand-written AC run for the records test\nDate: Thu Dec 24 04:00:00  2026\n"
         "Plotname: AC Analysis\nFlags: complex\n")
    t += "No. Variables: %d\nNo. Points: %d\nVariables:\n" % (len(names) + 1, len(rows))
    t += "\t0\tfrequency\tfrequency grid=3\n"
    for i, n in enumerate(names):
        t += "\t%d\t%s\tvoltage\n" % (i + 1, n)
    t += "Values:\n"
    for k, (f, vals) in enumerate(rows):
        t += " %d\t%.15e,0.000000000000000e+00\n" % (k, f)
        for v in vals:
            t += "\t%.15e,%.15e\n" % (v.real, v.imag)
        t += "\n"
    return t


# corner: process, vdd, temp, LNA gain, mixer gain, LNA a1 (V), mixer a1 (V), the LNA's a_V and
# the mixer's a_T (the only slopes: the LNA gains 1 dB a volt, the mixer loses 0.005 dB a degree)
corners = {'tt': ('tt', 1.2, 27.0, 16.0, 4.0, 0.022, 0.156),
           'slow': ('ss', 0.9, -40.0, 15.5, 3.5, 0.018, 0.125),
           'fast': ('ff', 1.3, 105.0, 16.2, 3.4, 0.028, 0.185)}
fits = {'tt': [(1.2, 27.0), (0.9, 27.0), (1.3, 27.0), (1.2, -40.0), (1.2, 105.0), (0.9, 105.0)],
        'slow': [(0.9, -40.0), (1.3, -40.0), (0.9, 105.0), (1.3, 105.0), (1.1, -40.0), (0.9, 32.5)],
        'fast': [(1.3, 105.0), (0.9, 105.0), (1.3, -40.0), (0.9, -40.0), (1.1, 105.0), (1.3, 32.5)]}
# the whole circuit's gain at the corner and at the check points (1.1 V, 60 C; 1.0 V, -10 C)
whole = {'tt': (20.10, 19.90, 19.80), 'slow': (19.20, 19.60, 19.30), 'fast': (19.50, 19.70, 19.90)}
for c, (proc, vdd, temp, gl, gm, a1l, a1m) in corners.items():
    d = 'signoff/spec/model/%s/' % c
    laws = ("lna {g_db %s a1_db %s} mix {g_db %s a1_db %s}" % (
        law(vdd, temp, gl, a_v=1.0), law(vdd, temp, 20 * math.log10(a1l)),
        law(vdd, temp, gm, a_t=-0.005), law(vdd, temp, 20 * math.log10(a1m))))
    blocks = " ".join("{%r %r {lna {g_db 0 a1_v 1} mix {g_db 0 a1_v 1}} {} {}}" % p for p in fits[c])
    own, p1, p2 = whole[c]
    w(d + 'model_law.txt',
      "# Kahsep model law at corner %s (%s, %s V, %s C), written by model/bench.tcl: a Tcl dict\n" % (c, proc, vdd, temp) +
      "corner %s process %s v0 %r t0 %r pin_dbm -40.0 laws {%s} blocks {%s} own {%r %r 0 %r} "
      "checks {{1.1 60 0 %r} {1.0 -10 0 %r}}\n" % (c, proc, vdd, temp, laws, blocks, vdd, temp, own, p1, p2))
    # the LNA: 2 |v(gp) - v(gn)| = 10^(g/20) at 3.5 GHz, 1 dB less at 3.4, 2 dB less at 3.6 GHz;
    # T2: |v(xmix.sp) - v(xmix.sn)| / |v(gp) - v(gn)| = 2 at 3.5 GHz, 0.5 dB less at 3.4, 1 dB less
    # at 3.6 GHz
    rows = []
    for f, dg, dh in ((3.4e9, -1.0, -0.5), (3.5e9, 0.0, 0.0), (3.6e9, -2.0, -1.0)):
        a = 10 ** ((gl + dg) / 20) / 2
        h = 2 * 10 ** (dh / 20)
        rows.append((f, [complex(a / 2, 0.0), complex(-a / 2, 0.0), complex(0, a * h / 2), complex(0, -a * h / 2)]))
    w(d + 'f1_lna/lna_ac.raw.txt', raw(['v(gp)', 'v(gn)', 'v(xmix.sp)', 'v(xmix.sn)'], rows))

fe = {'tt': ('tt', 1.2, 27, 20.1), 'slow': ('ss', 0.9, -40, 19.2), 'fast': ('ff', 1.3, 105, 19.5),
      'tt_temp_-40_vdd_0.9': ('tt', 0.9, -40, 19.9), 'tt_sample_1': ('tt', 1.2, 27, 20.3)}
for n, (proc, vdd, temp, cg) in fe.items():
    d = 'signoff/spec/frontend/%s/' % n
    extra = '' if proc == 'tt' else ', res wcs, cap wcs, hbt wcs'
    w(d + 'run.sp', "* run at %s, %s V, %s C%s\n.end\n" % (proc, vdd, temp, extra))
    w(d + 'post.log', "settle_db = 0.0001\ncg_db = %s\n" % cg)

for c in ('tt', 'slow'):
    t = ''
    for k, (p, g) in enumerate(((-36, 20.0), (-30, 19.8), (-24, 19.0), (-18, 16.0))):
        t += "step_%d_dbm = %.3f\nstep_%d_cg_db = %.4f\n" % (k, p, k, g - (0.5 if c == 'slow' else 0))
    t += "ip1db_dbm = %s\n" % (-25.0 if c == 'tt' else -27.0)
    w('signoff/spec/compression/%s/post.log' % c, t)
