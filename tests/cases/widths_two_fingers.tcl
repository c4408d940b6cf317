# gang inverter wider than its rows, drawn as two fingers
tinv_mna   0.42
tinv_mns   0.42
tinv_mpa   0.42
tinv_mpsb  0.42
ginv_mn    1.50
ginv_mp    2.00
