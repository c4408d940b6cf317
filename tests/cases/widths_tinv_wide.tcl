# tinv_mna over two n rows of 0.995 um
tinv_mna   2.00
tinv_mns   0.84
tinv_mpa   0.84
tinv_mpsb  0.84
ginv_mn    0.42
ginv_mp    0.42
