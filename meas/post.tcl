# Kahsep measurement code: the `post` step of every bench that needs the reference.
#
#   tclsh meas/post.tcl BENCH
#
# Reads $SIGNOFF_DIR/run.log (ngspice's log of the run just made). Exits non-zero, printing no
# figure, when the log shows a failed or fallback operating point or an error, or when the
# reference's operating point is wrong by what the run printed: gm*R of the reference device
# out of its band, the regulating amplifier not balanced, or the start-up injector still on
# (::kahsep::fig::check_op; design review C2). No corner's table is consulted. Bench-specific
# figures are computed by the procedures in figures.tcl from the raw files that the deck wrote.

set here [file dirname [file normalize [info script]]]
source [file join $here design.tcl]
source [file join $here logcheck.tcl]
source [file join $here raw.tcl]
source [file join $here dft.tcl]
source [file join $here figures.tcl]
source [file join $here devices.tcl]
source [file join $here benches.tcl]
source [file join $here noise.tcl]

proc fail {msg} {
    puts stderr "post: $msg"
    exit 1
}

if {[llength $argv] != 1} {
    fail "usage: tclsh meas/post.tcl BENCH"
}
set bench [lindex $argv 0]
if {![info exists ::env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set: post runs after a signoff run of a deck"
}
set dir $::env(SIGNOFF_DIR)

if {[catch {
    set text [::kahsep::log::read_file [file join $dir run.log]]
    set bad [::kahsep::log::faults $text]
    if {[llength $bad] > 0} {
        error "the run is void: [join $bad {; }]"
    }
    set figs [::kahsep::log::figures $text]
    if {[::kahsep::bench::needs_op $bench]} {
        ::kahsep::fig::check_op $figs
    }
    ::kahsep::bench::run $bench $dir $figs
} msg]} {
    fail $msg
}
