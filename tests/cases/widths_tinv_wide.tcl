# tinv_mna just over the n row of 0.995 um
tinv_mna   1.00
tinv_mns   0.42
tinv_mpa   0.42
tinv_mpsb  0.42
ginv_mn    0.42
ginv_mp    0.42
