# ref_cgm: a second, high-current operating point through the OTA

**What failed.** With the OTA loads M12, M13 at 3u/2u, the operating point of the reference
landed at 720 uA in M1 (3.8 mA from vdd) at tt: a = 0.70 V, e = 0.83 V, g = 0.22 V, the
OTA's diode node x collapsed onto its tail node.

**Cause.** The OTA tail M9 is fed from a, so its current grows with the core's. With g low,
every PMOS is on, a rises, the tail current rises, and once it exceeds twice what the load
diode M12 can carry the input M10 falls into triode: the OTA can no longer pull g up even
though e > a. That state holds itself.

**Fix.** Loads M12, M13 at 8u/2u and a small tail M9 (0.3u/0.13u, about 2 uA at tt). With the
loop broken at the OTA output and g swept from 0 to vdd, the OTA now pulls g up by at least
8 uA everywhere below the operating point, at tt, ss (-40 and 105 C) and ff (-40 and 105 C),
vdd 0.9 and 1.3 V, and its output current changes sign once (plus the zero-current region
near g = vdd, which the start-up branch leaves).

**Runs.** The 720 uA point came from a scratch ngspice operating point of the cell's netlist;
the broken-loop sweep is a scratch deck on a copy of the netlist with the OTA output brought
out (not kept in the project).
