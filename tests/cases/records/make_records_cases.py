# Writes the inputs of tests/records.test into this folder (see README). Run from this folder:
#   python3 make_records_cases.py
# The .ac runs are written as NAME.raw.txt (the project commits no .raw file); the test copies the
# sign-off folder and names them NAME.raw, as the model bench writes them.
import os


def w(p, t):
    d = os.path.dirname(p)
    if d:
        os.makedirs(d, exist_ok=True)
    with open(p, 'w') as f:
        f.write(t)


def params(c, proc, vdd, temp, gl, gm, a1l, a1m, stair=1):
    return ("# Kahsep model parameters at corner %s, %s %s V %s C (stair %d)\n" % (c, proc, vdd, temp, stair) +
            "lna {g_db %s a1_v %s} mix {g_db %s a1_v %s} ref {iref_ua 50.0 gmr 1.93 iref_mix_ua 50.1}\n"
            % (gl, a1l, gm, a1m))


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


# corner: process, vdd, temp, LNA gain, mixer gain, LNA a1, mixer a1
corners = {'tt': ('tt', 1.2, 27, 16.0, 4.0, 0.022, 0.156),
           'slow': ('ss', 0.9, -40, 15.5, 3.5, 0.018, 0.125),
           'fast': ('ff', 1.3, 105, 16.2, 3.4, 0.028, 0.185)}
for c, (proc, vdd, temp, gl, gm, a1l, a1m) in corners.items():
    d = 'signoff/spec/model/%s/' % c
    w(d + 'model_params.txt', params(c, proc, vdd, temp, gl, gm, a1l, a1m))
    # the LNA: 2 |v(gp) - v(gn)| = 10^(g/20) at 3.5 GHz, 1 dB less at 3.4, 2 dB less at 3.6 GHz
    rows = []
    for f, dg in ((3.4e9, -1.0), (3.5e9, 0.0), (3.6e9, -2.0)):
        a = 10 ** ((gl + dg) / 20) / 2
        rows.append((f, [complex(a / 2, 0.0), complex(-a / 2, 0.0)]))
    w(d + 'lna_ac.raw.txt', raw(['v(gp)', 'v(gn)'], rows))
    # T2: |v(sp) - v(sn)| / |v(gp) - v(gn)| = 2 at 3.5 GHz, 0.5 dB less at 3.4, 1 dB less at 3.6 GHz
    rows = []
    for f, dg in ((3.4e9, -0.5), (3.5e9, 0.0), (3.6e9, -1.0)):
        h = 2 * 10 ** (dg / 20)
        rows.append((f, [complex(0.5, 0), complex(-0.5, 0), complex(0, h / 2), complex(0, -h / 2)]))
    w(d + 'mix_ac.raw.txt', raw(['v(gp)', 'v(gn)', 'v(xmix.sp)', 'v(xmix.sn)'], rows))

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

for name, (proc, vdd, temp, gl, gm) in {'tt_27_1.2': ('tt', 1.2, 27, 16.0, 4.0),
                                       'tt_-40_0.9': ('tt', 0.9, -40, 15.8, 4.05)}.items():
    d = 'gain/%s/spec/model/tt_stair_0.0_temp_%s_vdd_%s_whole_0.0/' % (name, float(temp), vdd)
    w(d + 'model_params.txt', params('tt', proc, vdd, temp, gl, gm, 1e3, 1e3, stair=0))
# gain_bad: the -40 C point as in gain, and a 27 C point whose run wrote no parameters
w('gain_bad/tt_-40_0.9/spec/model/tt_stair_0.0_temp_-40.0_vdd_0.9_whole_0.0/model_params.txt',
  params('tt', 'tt', 0.9, -40, 15.8, 4.05, 1e3, 1e3, stair=0))
w('gain_bad/tt_27_1.2/spec/model/tt_stair_0.0_temp_27.0_vdd_1.2_whole_0.0/command.log',
  "model: mixer: the pre-roll's gain has not settled\n")
