# ginv n too narrow to split while p needs two fingers
tinv_mna   0.42
tinv_mns   0.42
tinv_mpa   0.42
tinv_mpsb  0.42
ginv_mn    0.42
ginv_mp    2.00
