# a width that is not a number
tinv_mna   0.42
tinv_mns   wide
tinv_mpa   0.42
tinv_mpsb  0.42
ginv_mn    0.42
ginv_mp    0.42
