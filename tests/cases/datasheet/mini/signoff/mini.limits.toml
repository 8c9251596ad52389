# A small configuration for the datasheet generator's tests: its "locked" part.
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "a test configuration"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 0.9
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.3
temp = 105
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "gain"
figure = "whole.cg_db"
min = 12
unit = "dB"
about = "conversion gain"

[[spec]]
name = "gain_top"
figure = "whole.cg_db"
max = 40
stretch = true
unit = "dB"
about = "highest conversion gain"

[[goal]]
figure = "gain_spread_db"
value = "spec.gain_top - spec.gain"
max = 3

[[spec]]
name = "startup"
figure = "refalone.startup_us"
max = 20
unit = "us"
about = "start-up time"

[[spec]]
name = "model_agreement"
figure = "model.cg_error_db"
max = 1
unit = "dB"
about = "model against the transistors"
