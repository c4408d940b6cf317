# a width without its device name
tinv_mna   0.42
tinv_mns   0.42
tinv_mpa   0.42
tinv_mpsb  0.42
ginv_mn    0.42
latch_mne  0.42
latch_mpe  0.42
latch_mnd  0.42
latch_mnc  0.42
latch_mpd  0.42
latch_mpc  0.42
latch_mnk  0.42
latch_mpk  0.42
latch_mnh  0.42
latch_mnf  0.42
latch_mph  0.42
latch_mpf  0.42
latch_mnq  0.42
latch_mpq  0.42
0.42
