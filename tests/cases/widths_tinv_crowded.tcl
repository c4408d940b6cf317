# widest tinv n and p fingers 0.005 um over the 1.68 um between the rows
tinv_mna   0.42
tinv_mns   0.90
tinv_mpa   0.42
tinv_mpsb  0.785
ginv_mn    0.42
ginv_mp    0.42
