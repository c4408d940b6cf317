# ginv at 2.105 um of n and p together, one finger
tinv_mna   0.42
tinv_mns   0.42
tinv_mpa   0.42
tinv_mpsb  0.42
ginv_mn    0.99
ginv_mp    1.115
