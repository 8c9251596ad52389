# Mixer: bias lines and replica stacks

**What failed.** Three steps of the redesign of mixer_core's bias (see "Mixer: the gm sink
under the 0.75 V limit") failed before the final one.
1. A replica MGR under pair units MCG whose drains were on the node fed by ib_gm: cr sat 40 to
   80 mV under cs, and the gm current moved 2 to 6 % against the reference.
2. The quad's tail MT on the gm line gl: the LO's start lifts the tail by 0.1 V, MT's
   gate-drain capacitance kicks gl, and the replica stack (a small diode DG on a 150 k lift)
   pulled gl back in hundreds of ns: the gain still fell 0.035 dB a window (settle_db 1 to 4.6,
   limit 0.05).
3. The level vbg fed by a local mirror pulled by MNB straight from the quad line gt: the same
   LO-start kick on gt reached vbg through MNB, and the gain relaxed with a 30 ns time
   constant (settle_db 0.041 to 0.046 at slow).

**Causes.** 1: at L = 0.13 um the pair's Vgs at its Vds of 0.6 to 1.1 V is 40 to 80 mV lower
than the replica's at 0.1 to 0.3 V (drain-induced barrier lowering); the stack's top was too low
to give MCG a similar Vds. 2: a replica stack with a lift resistor is a high-impedance line,
unlike the first cut's diode line. 3: the quad line moves 5 mV when the tail steps, and MNB
turned that into a step of vbg, the quad gates' and the pair's DC.

**Fixes.** 1: R1 lifts the stack's top to 0.49 to 0.64 V (under the outputs' compliance) and
MCG is three units instead of two, so that cr is within 20 mV of cs. 2: MT has its own line gt,
from its own replica stack fed by ib_quad; MGS's gate is held on its own 34 pF by RGF (20 k).
3: MNB's gate is fed from gt through RNF and CNF (100 k, 1 pF), and vbg carries 9.6 pF (CQB):
settle_db 0.0008 at slow, 0.0009 at tt, 0.9 V. A 600 k feed from vdd (RST) keeps the local
mirror out of its zero-current state.

**Runs.** Scratch copies of the mixer bench with the nodes vbg, gl, gsh, gt, cs, cr and tail
saved (window means over 200 ns at slow), and the mixer bench at tt and slow.
