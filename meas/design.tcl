# Kahsep design values that the measurement code holds runs to (Kahsep design plan, "The RF
# unit device and the bias currents"). They are the design's, not the specification's limits.

namespace eval ::kahsep::design {
    # Current of the reference's gm NMOS, uA, and the band outside which a run that needs the
    # reference gives no figure (review finding R6).
    variable iref_ua 50.0
    variable iref_tol 0.05
}
