# Figures and faults read from an ngspice log.
source [file join [file dirname [file normalize [info script]]] common.tcl]

test log-figures {figures are read as name = number; other lines are ignored} -body {
    ::kahsep::log::figures "Circuit: * x\ngmr = 1.04\nv(g) = 0.7\n iref_ua = 5.01e+01 \nNote: done"
} -result {gmr 1.04 iref_ua 5.01e+01}

test log-figures-nan {a figure printed as nan is an error, not a number (Tcl reads nan as a double)} -body {
    ::kahsep::log::figures "gmr = 1.04\niref_ua = nan"
} -returnCodes error -match glob -result "*iref_ua is not a number*"

test log-figures-inf {a figure printed as -inf is an error too} -body {
    ::kahsep::log::figures "cg_db = -inf\ngmr = 1.04"
} -returnCodes error -match glob -result "*cg_db is not a number*"

test log-faults {a transient fallback and a too-small time step are both found} -body {
    llength [::kahsep::log::faults "Note: Transient op started\nok\nError: doAnalyses: TRAN:  Timestep too small"]
} -result 2

test log-clean {a clean log has no fault} -body {
    ::kahsep::log::faults "Note: Starting dynamic gmin stepping\nNote: Simulation executed from .control section"
} -result {}

test log-singular-stepping {a singular matrix inside a source stepping that completed is not a fault} -body {
    ::kahsep::log::faults "Note: Starting source stepping\nWarning: singular matrix:  check nodes xref.r\[6\] and n.x#i2\nNote: Source stepping completed\nNote: Simulation executed from .control section"
} -result {}

test log-singular-failed {a singular matrix in a stepping that failed voids the run (with the failure and the fallback: three lines)} -body {
    llength [::kahsep::log::faults "Note: Starting source stepping\nWarning: singular matrix:  check nodes a and b\nWarning: source stepping failed\nNote: Transient op started"]
} -result 3

test log-singular-alone {a singular matrix outside any stepping voids the run} -body {
    llength [::kahsep::log::faults "Doing analysis at TEMP = 27\nWarning: singular matrix:  check nodes a and b\nNote: Simulation executed from .control section"]
} -result 1

test log-singular-unfinished {a singular matrix in a stepping that never reports its end voids the run} -body {
    llength [::kahsep::log::faults "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check nodes a and b"]
} -result 1

cleanupTests
