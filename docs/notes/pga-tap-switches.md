# PGA: the tap switches

**What failed.** Tap switches of 4 um (two in series for codes 1 to 6, one for code 0, a 40 um
one for code 7) left codes 1 to 6 low at 0.9 V: their on-resistance (an 8 um switch has 127 ohm
at fast, 105 C, 0.9 V and 135 ohm at slow, -40 C, 0.9 V; a 4 um one about twice that), with the
tap's own resistance, drives the input coupling and the first pair's gates (about 0.2 pF with
the tap bus). Steps at slow, 105 C, 0.9 V: 2.74, 3.01, 3.01, 3.01, 3.03, 3.05 and 3.30 dB (pga
bench on the schematic, signoff sim, the first run of code 7 at 0.9 V and 105 C); at tt, 27 C,
1.2 V they had been trimmed to 3.00.

**Fix.** 8 um switches, the ladder re-trimmed at tt: steps at slow, 105 C, 0.9 V 2.87 to
3.16 dB and at slow, -40 C, 0.9 V 2.90 to 3.12 dB (scratch .ac runs of the netlist). What is left
is the same kind of loss, smaller: code 0 (one switch) and code 7 (the 40 um switch) have less
series resistance than codes 1 to 6.
