# ginv n finger over its row even when split in two
tinv_mna   0.42
tinv_mns   0.42
tinv_mpa   0.42
tinv_mpsb  0.42
ginv_mn    2.00
ginv_mp    0.84
