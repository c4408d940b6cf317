# two tinv fingers whose widest n and p take exactly 1.435 um
tinv_mna   0.84
tinv_mns   1.40
tinv_mpa   0.84
tinv_mpsb  1.47
ginv_mn    0.42
ginv_mp    0.42
