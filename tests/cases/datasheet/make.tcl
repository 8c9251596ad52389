# Writes the derived cases of tests/datasheet.test: the mini project's two sign-off reports
# (mini/runs/*/report.json, which carry the sha256 of the decks, SPICE files and the core's GDS
# that they were "run" on) and the values files of tests/cases/datasheet/values/ made from
# values/ok.csv. Run from the project's root after changing a file of the mini project:
#   tclsh tests/cases/datasheet/make.tcl
# The files it writes are committed; this script is their generator. The GDS itself is not
# committed: the test writes it again with gds.tcl, byte for byte the same.

package require sha256
set here [file dirname [file normalize [info script]]]
source [file join $here gds.tcl]
set mini [file join $here mini]

proc slurp {path} {
    set fh [open $path rb]
    set s [read $fh]
    close $fh
    return $s
}
proc spit {path s} {
    set fh [open $path wb]
    puts -nonewline $fh $s
    close $fh
}
proc sha {path} {
    return [::sha2::sha256 -hex [slurp $path]]
}
proc jstr {s} {
    return "\"[string map {\\ \\\\ \" \\\"} $s]\""
}
proc inputs {files} {
    global mini
    set out {}
    foreach {key path} $files {
        lappend out "    [jstr $key]: [jstr [sha $path]]"
    }
    return "{\n[join $out ",\n"]\n  }"
}

set tmp [file join $here gds.tmp]
::dsgds::mini_core $tmp
set gds_sha [sha $tmp]
file delete $tmp

# The whole circuit's run: gain, startup, coil_q and loop_pm pass, headroom fails (pending),
# model_agreement fails for want of a bench (pending), gain_top is a stretch row that is met.
set files {}
foreach f {benches/whole.sp benches/refalone.sp benches/coils.sp spice/coils.spice spice/mixer.spice spice/kahsep.spice} {
    lappend files $f [file join $mini $f]
}
spit [file join $mini runs mini report.json] "{
  \"version\": \"test\",
  \"name\": \"mini\",
  \"verdict\": \"OPEN\",
  \"figures\": {
    \"spec.gain\": 19.5, \"spec.gain_top\": 20.0, \"spec.startup\": 13.5, \"spec.coil_q\": 10.0,
    \"spec.headroom\": 40.0, \"spec.loop_pm\": 73.6, \"spec.quad_current\": 1.85, \"gain_spread_db\": 0.5
  },
  \"checks\": {
    \"spec\": {
      \"status\": \"open\",
      \"items\": \[
        {\"name\": \"gain\", \"status\": \"pass\", \"text\": \"19.5 dB (at least 12) at slow\"},
        {\"name\": \"startup\", \"status\": \"pass\", \"text\": \"13.5 us (at most 20) at slow\"},
        {\"name\": \"model_agreement\", \"status\": \"fail\", \"text\": \"there is no \[\[bench\]\] named model yet\", \"pending\": \"the model is not built\"},
        {\"name\": \"coil_q\", \"status\": \"pass\", \"text\": \"10 (at least 9.9) at tt\"},
        {\"name\": \"headroom\", \"status\": \"fail\", \"text\": \"40 mV (at least 50) at slow temp=-40 vdd=0.9\", \"pending\": \"40 mV\"},
        {\"name\": \"loop_pm\", \"status\": \"pass\", \"text\": \"73.6 deg (at least 45) at tt\"},
        {\"name\": \"quad_current\", \"status\": \"pass\", \"text\": \"1.85 mA (at least 1.8, at most 2.2) at slow\"}
      \],
      \"notes\": \[
        \"stretch row gain_top, met on the schematic: 20 dB (at most 40) at tt\",
        \"coil_q: the lumped models have no corner\",
        \"ref_cgm: simulated from the SPICE netlist, with no layout extracted\"
      \]
    },
    \"goals\": {
      \"status\": \"pass\",
      \"items\": \[{\"name\": \"gain_spread_db\", \"status\": \"pass\", \"text\": \"0.5 (at most 3)\"}\],
      \"notes\": \[\]
    }
  },
  \"inputs\": [inputs $files]
}
"

set files {}
foreach f {benches/core.sp spice/coils.spice spice/mixer.spice} {
    lappend files $f [file join $mini $f]
}
set cin [inputs $files]
set cin "{\n    \"build/core.gds\": [jstr $gds_sha],[string range $cin 1 end]"
spit [file join $mini runs mini_core report.json] "{
  \"version\": \"test\",
  \"name\": \"mini_core\",
  \"verdict\": \"PASS\",
  \"figures\": {\"mixer_core.area_um2\": 280.0, \"spec.core_gain\": 3.70},
  \"checks\": {
    \"drc\": {\"status\": \"pass\", \"items\": \[{\"name\": \"mixer_core\", \"status\": \"pass\", \"text\": \"no violation\"}\], \"notes\": \[\]},
    \"lvs\": {\"status\": \"pass\", \"items\": \[{\"name\": \"mixer_core\", \"status\": \"pass\", \"text\": \"3 devices and 9 ports match\"}\], \"notes\": \[\]},
    \"spec\": {
      \"status\": \"pass\",
      \"items\": \[{\"name\": \"core_gain\", \"status\": \"pass\", \"text\": \"3.7 dB (at least 1) at tt lo_sweep=0\"}, {\"name\": \"corners\", \"status\": \"pass\", \"text\": \"tt\"}\],
      \"notes\": \[\"mismatch was not simulated\"\]
    }
  },
  \"inputs\": $cin
}
"

# Values files with one fault each, from values/ok.csv.
set vdir [file join $here values]
set ok [slurp [file join $vdir ok.csv]]
set lines [split [string trimright $ok \n] \n]
spit [file join $vdir empty.csv] ""
spit [file join $vdir header_only.csv] "[lindex $lines 0]\n"
# the last line cut inside its value: fewer fields
spit [file join $vdir truncated.csv] "[join [lrange $lines 0 end-1] \n]\n[string range [lindex $lines end] 0 [string first , [lindex $lines end] [expr {[string first , [lindex $lines end]] + 1}]]]\n"
spit [file join $vdir garbled.csv] [string map {",19.5,dB" ",19.5x,dB"} $ok]
spit [file join $vdir nan.csv] [string map {",19.5,dB" ",nan,dB"} $ok]
# a quoted point with a comma cut before its closing quote
set q [lsearch -inline $lines {*"*}]
spit [file join $vdir truncated_quote.csv] "[lindex $lines 0]\n[string range $q 0 [expr {[string first , $q] + 6}]]\n"
# from the mini run's values: a row that no configuration holds, and a lumped-model row that
# says it was simulated on a schematic
set mv [slurp [file join $mini runs mini spec values.csv]]
spit [file join $vdir ghost_row.csv] "${mv}ghost,tt,1.0,,schematic\n"
spit [file join $vdir wrong_netlist.csv] [string map {"coil_q,tt,10.0,,configured" "coil_q,tt,10.0,,schematic"} $mv]
puts "make.tcl: wrote the mini reports and the values cases"
