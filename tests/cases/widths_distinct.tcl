# every device at its own width, so a painter that reads the wrong one is seen
tinv_mna   0.45
tinv_mns   0.60
tinv_mpa   0.70
tinv_mpsb  0.95
ginv_mn    0.55
ginv_mp    0.85
