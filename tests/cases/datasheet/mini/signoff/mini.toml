# A small configuration for the datasheet generator's tests (kind models), like
# signoff/kahsep.toml: the core drawn and extracted, the reference a schematic. The decks are
# not here: the generator reads which cells each bench simulated from the run folders'
# cells.spice (runs/mini/spec/BENCH/POINT/), as signoff writes them.
include = "signoff/mini.limits.toml"

[[cell]]
name = "ref_cgm"
schematic = "build/xschem/ref_cgm.spice"

[[cell]]
name = "mixer_core"
schematic = "build/xschem/mixer_core.spice"
layout = "build/core.gds"
parasitics = "c"

[spice]
options = "method=gear"

[[bench]]
name = "whole"
deck = "benches/whole.sp"

[[bench]]
name = "refalone"
deck = "benches/refalone.sp"

[[bench]]
name = "coils"
deck = "benches/coils.sp"

[[bench]]
name = "ref_loop"
cell = "ref_cgm"
command = "tclsh benches/ref_loop.tcl"

[[bench]]
name = "model"
cell = ["ref_cgm", "mixer_core"]
command = "tclsh model/bench.tcl"

[[spec]]
name = "coil_q"
figure = "coils.q_min"
min = 9.9
corners = ["tt"]
reason = "the lumped models have no corner"
about = "least Q of the coils"

[[spec]]
name = "headroom"
figure = "whole.headroom_mv"
min = 50
unit = "mV"
at = {temp = [-40, 105], vdd = [0.9, 1.3]}
about = "least Vds - Vdsat"

[[spec]]
name = "loop_pm"
figure = "ref_loop.pm_deg"
min = 45
unit = "deg"
about = "phase margin of the reference's loop"

[[spec]]
name = "quad_current"
figure = "whole.i_quad_ma"
min = 1.8
max = 2.2
unit = "mA"
about = "quad tail current, 2.0 mA +-10%"

[[spec]]
name = "model_gain"
figure = "model.cg_model_db"
min = 0
unit = "dB"
about = "the model's conversion gain"

[[spec]]
name = "iip3"
figure = "iip3.iip3_dbm"
min = -20
unit = "dBm"
about = "input IP3, a bench not built"
