# Kahsep design values that the measurement code holds runs to. They are the design's, not the
# specification's limits, and none of them depends on the corner, the temperature, the supply or
# the mismatch sample: a run's operating point is judged from what that run shows (design review
# of the first cut, C2).

namespace eval ::kahsep::design {
    # gm*R of the reference device (ref_cgm's gm NMOS times R_ref), the figure that a running
    # constant-gm loop fixes. Its design value is the reference bench's at tt; a loop that runs
    # gives it within a few percent anywhere in the range and in any mismatch sample, so a run
    # outside +-10% of it (the specification's own bound on gm*R across corners) is not a running
    # reference: a dead core, a partial current or a latched amplifier.
    variable gmr 1.931
    variable gmr_band 0.10
    # The regulating amplifier's inputs (ref_cgm nodes e and a), mV. In regulation the loop holds
    # them apart by the amplifier's input offset: a systematic 3 to 12 mV over the range and a
    # mismatch part (about 5 mV one sigma in the first cut; -16 to +4 mV in its eight-sample
    # run at tt). A railed or latched amplifier leaves them tens to hundreds of mV apart.
    variable ota_max_mv 20.0
    # The start-up injector's current once the core runs, uA (Kahsep architecture: under 1 uA).
    variable istart_max_ua 1.0
}
