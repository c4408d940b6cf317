# ginv_mp left out
tinv_mna   0.42
tinv_mns   0.42
tinv_mpa   0.42
tinv_mpsb  0.42
ginv_mn    0.42
