# tinv_mna over one row while the others are too narrow to split
tinv_mna   1.00
tinv_mns   0.42
tinv_mpa   0.42
tinv_mpsb  0.42
ginv_mn    0.42
ginv_mp    0.42
