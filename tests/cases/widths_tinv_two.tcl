# tinv wider than one finger, drawn as two
tinv_mna   1.20
tinv_mns   0.85
tinv_mpa   1.60
tinv_mpsb  1.30
ginv_mn    0.42
ginv_mp    0.42
