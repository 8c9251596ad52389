# Figures and faults read from an ngspice log.
source [file join [file dirname [file normalize [info script]]] common.tcl]

test log-figures {figures are read as name = number; other lines are ignored} -body {
    ::kahsep::log::figures "Circuit: * x\ngmr = 1.04\nv(g) = 0.7\n iref_ua = 5.01e+01 \nNote: done"
} -result {gmr 1.04 iref_ua 5.01e+01}

test log-faults {a transient fallback and a too-small time step are both found} -body {
    llength [::kahsep::log::faults "Note: Transient op started\nok\nError: doAnalyses: TRAN:  Timestep too small"]
} -result 2

test log-clean {a clean log has no fault} -body {
    ::kahsep::log::faults "Note: Starting dynamic gmin stepping\nNote: Simulation executed from .control section"
} -result {}

cleanupTests
