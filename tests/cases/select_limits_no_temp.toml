# -----------------------------------------------------------------
# select_limits_no_temp.toml   a corner without its temperature
# -----------------------------------------------------------------
kind = "cells"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
lib     = ["lib/hustl__tt_025C_1v80.lib"]

[spice]
options = "reltol=1e-4"
