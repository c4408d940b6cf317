# ----------------------------------------------------------------
# default.tcl   default width vector (um)
# ----------------------------------------------------------------
tinv_mna   0.65
tinv_mns   0.65
tinv_mpa   1.00
tinv_mpsb  1.00
ginv_mn    0.65
ginv_mp    1.00
