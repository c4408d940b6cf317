# -----------------------------------------------------------------
# select_limits_garbled.toml   a corner whose VDD is no number
# -----------------------------------------------------------------
kind = "cells"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 25

[[corner]]
name    = "ss"
process = "ss"
vdd     = "low"
temp    = 100
