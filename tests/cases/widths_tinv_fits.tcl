# widest tinv n and p fingers at exactly 1.68 um together
tinv_mna   0.42
tinv_mns   0.90
tinv_mpa   0.42
tinv_mpsb  0.78
ginv_mn    0.42
ginv_mp    0.42
