# tinv_mpa off the 0.005 um grid
tinv_mna   0.42
tinv_mns   0.42
tinv_mpa   0.4225
tinv_mpsb  0.42
ginv_mn    0.42
ginv_mp    0.42
