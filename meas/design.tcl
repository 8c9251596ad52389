# Kahsep design values that the measurement code holds runs to (Kahsep design plan, "The RF
# unit device and the bias currents"). They are the design's, not the specification's limits.

namespace eval ::kahsep::design {
    # The reference current (ref_cgm's M1) that the design gives at each corner, uA, with the
    # corner's temperature. A constant-gm reference fixes gm*R, not the current, which moves
    # with mobility, threshold, temperature and the rppd corner: these are ref_cgm's own values
    # (the reference bench, schematic, at tt, slow and fast). A run that needs the reference
    # gives no figure outside +-5% of its corner's value (review finding R6).
    variable iref_ua [dict create \
        tt   {ua 50.0 temp 27} \
        slow {ua 39.0 temp -40} \
        fast {ua 63.2 temp 105}]
    variable iref_tol 0.05
}

# The design current for the corner of this run (SIGNOFF_CORNER and SIGNOFF_TEMP, set by
# signoff), or for the corner named. A corner without a value, or a temperature other than its
# corner's, is an error: the check never falls back to another corner's value.
proc ::kahsep::design::iref_for {{corner ""}} {
    variable iref_ua
    if {$corner eq ""} {
        if {![info exists ::env(SIGNOFF_CORNER)]} {
            error "SIGNOFF_CORNER is not set: no corner to take the design current from"
        }
        set corner $::env(SIGNOFF_CORNER)
    }
    if {![dict exists $iref_ua $corner]} {
        error "no design reference current for corner '$corner' (have: [dict keys $iref_ua])"
    }
    set row [dict get $iref_ua $corner]
    if {[info exists ::env(SIGNOFF_TEMP)] && abs($::env(SIGNOFF_TEMP) - [dict get $row temp]) > 0.01} {
        error "corner '$corner' at $::env(SIGNOFF_TEMP) C: the design current is known at [dict get $row temp] C only"
    }
    return [dict get $row ua]
}
