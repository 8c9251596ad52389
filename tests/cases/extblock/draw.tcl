# A small cell drawn the way layout/mixer_core.tcl draws (the kit's Magic generators), for the
# tests of tools/extblock.py: an nmos, a cap_cmim, and three rppd of 0.5 x 5.6 um, two of them
# side by side 1.0 um apart (their EXTBlock would be 0.14 um apart, under EXTB.b's 0.31 um, so
# it must merge) and one alone. Port labels on Metal1. Run in an empty folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc draw.tcl
# It writes probe.mag, the device cells and probe_magic.gds (top cell probe).
load probe -silent
box 0 0 0 0
set mn [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2 l 0.13 nf 4 m 1 conn_gates 1 viagate 0 guard 0]
set rp [magic::gencell_makecell sg13g2::rppd w 0.5 l 5.6 m 1 nx 1 bar 0 vias 0 guard 0]
set cm [magic::gencell_makecell sg13g2::cap_cmim w 6 l 6 m 1 nx 1]
select top cell
getcell $mn child 0 0 parent 0 0
getcell $rp child 0 0 parent 10um 0
getcell $rp child 0 0 parent 11um 0
getcell $rp child 0 0 parent 30um 0
getcell $cm child 0 0 parent 20um 0
box 0 -5um 1um -4um
paint metal1
label vss FreeSans 0.2um 0 0 0 c metal1
box 10um -5um 11um -4um
paint metal1
label a FreeSans 0.2um 0 0 0 c metal1
select top cell
writeall force
gds write probe_magic.gds
quit -noprompt
