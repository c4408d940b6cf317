# ----------------------------------------------------------------
# constraint.sdc   kit build constraints
# ----------------------------------------------------------------
# The slice has no clock. Its outputs are Q0, Q6 and Q7 only, so the
# floorplan step would remove the other elements as dead logic.
set_dont_touch [get_cells *]
