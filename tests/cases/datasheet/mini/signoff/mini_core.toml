# The drawn core of the datasheet generator's tests (kind analog), like signoff/mixer_core.toml.
# Its deck is not here: the generator reads the cells its runs simulated from their cells.spice.
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[cell]]
name = "mixer_core"
schematic = "build/xschem/mixer_core.spice"
layout = "build/core.gds"
parasitics = "c"

[spice]
include = ["build/xschem/ref_cgm.spice"]

[[bench]]
name = "core"
deck = "benches/core.sp"

[[spec]]
name = "core_gain"
figure = "core.mix_cg_db"
cell = "mixer_core"
min = 1
unit = "dB"
at = {lo_sweep = 0}
about = "mixer gain on the core alone"
