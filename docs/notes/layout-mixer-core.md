# Layout: the mixer core drawn in Magic

**What.** The cell mixer_core (the gm pair and its sink, the cross-quad and its tail, their
local bias, LO feeds, IF loads and caps) is drawn by one Magic script, layout/mixer_core.tcl,
with the kit's device generators (`sg13g2::*_draw` through `magic::gencell_makecell`), placed by
coordinates and wired by hand: sources on Metal1 under each device, drains on Metal2, gates led
out on Metal1, nets on Metal3 tracks and Metal4 risers, cap_cmim on Metal5/TopMetal1. `make
layout` builds it; signoff/mixer_core.toml signs it off (DRC in the kit's KLayout deck, LVS
against the xschem netlist, capacitance extraction, area, and its own gain row), and
signoff/kahsep.toml simulates its extraction in every whole-circuit bench.

**Failures met while drawing, each with its cause and fix:**

1. *Simulation cost of fingers.* Magic extracts one device per gate finger. The schematic's
   fingers (MGS 1275 of 4 um, MT 252, the quad 80) would have put some 1,800 MOS into every
   whole-circuit transient, about four times the circuit's device count. Fix: fingers as a
   designer would draw these devices: MGS 51 fingers of 100 um (three 17-finger units between
   substrate tie columns), its replicas one such finger each; MT 42 fingers of 24 um, its
   replicas one each; the gm pair 20 fingers of 5 um a side; the quad units 2 fingers of 10
   um; MNB 8 of 12.5 um; MQC 4 of 8 um; MPD, MPO 8 of 20 um. The schematic's ng follows the
   drawing (LVS compares total width). Extracted: 227 MOS, 50 rppd segments, 20 cap_cmim.
2. *Latch-up ties.* 100 um fingers put n+ 50 um from a row tie (LU.b: 20 um). Fix: p+ tie
   columns between MGS's units and at its ends, 12 um at most from any finger.
3. *rppd lost its implant.* Magic's hierarchical GDS left pSD off every rppd whose area the top
   cell's wiring crosses, so Magic's own extraction found no resistor (LVS: "rppd 0 in the
   layout"). Fix: the script flattens the cell before writing GDS; every implant is generated
   as the generator draws it. EXTBlock, which Magic never writes, is added by
   tools/extblock.py.
4. *Sizes the generators can't draw.* cap_cmim is at most 30 um a side in the generator and
   5625 um^2 by MIM.g: CQB (80 x 80 um) is drawn as nine 26.665 um caps, CT (36 x 36 um) as
   three 20.785 um caps, the same area within 0.1% (LVS merges parallel caps by area). The long
   rppd are series segments in columns (R1 7, RST 27, RNF 5, R1Q 3), which LVS joins; each
   segment adds its two heads, under 0.1% of these values. MIN3 (0.3 um) is 0.5 um, the
   narrowest width whose generator geometry the wiring follows.
5. *Wiring slips caught by LVS on the way:* a track one gate short (MOQ's, MPEN's enbm), the
   pair's source stubs missing the third MGS unit (its drain floated), the LO caps' tabs short
   of a moved plate. Each was a net split that LVS named by place; each was mended in the
   script.
6. *LO at the IF from the drawing.* docs/notes/layout-lo-at-if.md.

**Wire loads.** The schematic's estimated wire loads (16 cap_cpara, 5 to 15 fF) are gone:
LVS refuses ideal elements in a drawn cell, and the extraction gives the wiring's capacitance
(about 800 capacitors).

**Not drawn or not checked:** the coils (lumped models outside the core), density fill (the
kit's density rules run only on a finished tile), antenna rules (signoff runs none), wire
resistance (extracted only with parasitics = "rc"; the core's longest RF runs are 10 to 40 um of
Metal3/Metal4).
