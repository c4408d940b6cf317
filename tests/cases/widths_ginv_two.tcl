# ginv 0.005 um over 2.105 um together, so two fingers
tinv_mna   0.42
tinv_mns   0.42
tinv_mpa   0.42
tinv_mpsb  0.42
ginv_mn    0.99
ginv_mp    1.12
