# Top level: no supply decoupling, and benches on an ideal supply

**What failed.** Every bench fed vdd from an ideal source. With the package's 1 nH and 0.3 ohm
in the supply line the first cut lost gain and let the LO through: at tt the conversion gain
fell from 19.89 to 18.36 dB and the LO's 3.2 GHz line at the IF rose to -31.7 dBc (Kahsep
design review of the first cut, C5).

**Cause.** Nothing on chip held vdd at RF: the LNA's drain coils, the balun's and T2's primary
centre taps and the IF loads all return to vdd, so their RF and LO currents flowed through the
package inductance (22 ohm at 3.5 GHz) and came back into the signal path.

**Fix.** Eight decoupling cells in the top level (spice/kahsep.spice, kahsep_decap): 59 pF of
cap_cmim straight across vdd-vss and 176 pF through 1.48 ohm of rppd. A plain 100 pF would
resonate with the 1 nH at 0.5 GHz with a Q of about 10 (33 ohm at the peak, next to the
300 MHz IF); with the damped branch the supply's impedance peaks at about 4.3 ohm near 340 MHz
(hand calculation of the package and the cells, without the circuit) and stays under 0.7 ohm at
3.2 and 3.5 GHz. Every whole-circuit bench (frontend, compression, supply, power_down) now
states the package model in its deck: {vdd} through 1 nH and 0.3 ohm.

**Runs.** `signoff sim signoff/kahsep.toml frontend --corner tt --samples 0` on the first
cut's blocks with the package and the decoupling: 19.92 dB, LO at the IF -73.1 dBc, 14.98 mW.
The same deck with the eight cells removed (a scratch copy of that run's run.sp, run with
ngspice and the project's post): 18.36 dB, -31.7 dBc.
