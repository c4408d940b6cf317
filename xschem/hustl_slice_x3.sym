v {xschem version=3.4.5 file_version=1.2
* hustl_slice_x3.sym   written by xschem/slice.tcl
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -960 60 -960 {}
L 4 -60 960 60 960 {}
L 4 -60 -960 -60 960 {}
L 4 60 -960 60 960 {}
L 4 -80 -940 -60 -940 {}
B 5 -82.5 -942.5 -77.5 -937.5 {name=S0_0 dir=in}
T {S0_0} -55 -947 0 0 0.2 0.2 {}
L 4 -80 -920 -60 -920 {}
B 5 -82.5 -922.5 -77.5 -917.5 {name=S0_1 dir=in}
T {S0_1} -55 -927 0 0 0.2 0.2 {}
L 4 -80 -900 -60 -900 {}
B 5 -82.5 -902.5 -77.5 -897.5 {name=S0_2 dir=in}
T {S0_2} -55 -907 0 0 0.2 0.2 {}
L 4 -80 -880 -60 -880 {}
B 5 -82.5 -882.5 -77.5 -877.5 {name=SB0_0 dir=in}
T {SB0_0} -55 -887 0 0 0.2 0.2 {}
L 4 -80 -860 -60 -860 {}
B 5 -82.5 -862.5 -77.5 -857.5 {name=SB0_1 dir=in}
T {SB0_1} -55 -867 0 0 0.2 0.2 {}
L 4 -80 -840 -60 -840 {}
B 5 -82.5 -842.5 -77.5 -837.5 {name=SB0_2 dir=in}
T {SB0_2} -55 -847 0 0 0.2 0.2 {}
L 4 -80 -820 -60 -820 {}
B 5 -82.5 -822.5 -77.5 -817.5 {name=S1_0 dir=in}
T {S1_0} -55 -827 0 0 0.2 0.2 {}
L 4 -80 -800 -60 -800 {}
B 5 -82.5 -802.5 -77.5 -797.5 {name=S1_1 dir=in}
T {S1_1} -55 -807 0 0 0.2 0.2 {}
L 4 -80 -780 -60 -780 {}
B 5 -82.5 -782.5 -77.5 -777.5 {name=S1_2 dir=in}
T {S1_2} -55 -787 0 0 0.2 0.2 {}
L 4 -80 -760 -60 -760 {}
B 5 -82.5 -762.5 -77.5 -757.5 {name=SB1_0 dir=in}
T {SB1_0} -55 -767 0 0 0.2 0.2 {}
L 4 -80 -740 -60 -740 {}
B 5 -82.5 -742.5 -77.5 -737.5 {name=SB1_1 dir=in}
T {SB1_1} -55 -747 0 0 0.2 0.2 {}
L 4 -80 -720 -60 -720 {}
B 5 -82.5 -722.5 -77.5 -717.5 {name=SB1_2 dir=in}
T {SB1_2} -55 -727 0 0 0.2 0.2 {}
L 4 -80 -700 -60 -700 {}
B 5 -82.5 -702.5 -77.5 -697.5 {name=S2_0 dir=in}
T {S2_0} -55 -707 0 0 0.2 0.2 {}
L 4 -80 -680 -60 -680 {}
B 5 -82.5 -682.5 -77.5 -677.5 {name=S2_1 dir=in}
T {S2_1} -55 -687 0 0 0.2 0.2 {}
L 4 -80 -660 -60 -660 {}
B 5 -82.5 -662.5 -77.5 -657.5 {name=S2_2 dir=in}
T {S2_2} -55 -667 0 0 0.2 0.2 {}
L 4 -80 -640 -60 -640 {}
B 5 -82.5 -642.5 -77.5 -637.5 {name=SB2_0 dir=in}
T {SB2_0} -55 -647 0 0 0.2 0.2 {}
L 4 -80 -620 -60 -620 {}
B 5 -82.5 -622.5 -77.5 -617.5 {name=SB2_1 dir=in}
T {SB2_1} -55 -627 0 0 0.2 0.2 {}
L 4 -80 -600 -60 -600 {}
B 5 -82.5 -602.5 -77.5 -597.5 {name=SB2_2 dir=in}
T {SB2_2} -55 -607 0 0 0.2 0.2 {}
L 4 -80 -580 -60 -580 {}
B 5 -82.5 -582.5 -77.5 -577.5 {name=S3_0 dir=in}
T {S3_0} -55 -587 0 0 0.2 0.2 {}
L 4 -80 -560 -60 -560 {}
B 5 -82.5 -562.5 -77.5 -557.5 {name=S3_1 dir=in}
T {S3_1} -55 -567 0 0 0.2 0.2 {}
L 4 -80 -540 -60 -540 {}
B 5 -82.5 -542.5 -77.5 -537.5 {name=S3_2 dir=in}
T {S3_2} -55 -547 0 0 0.2 0.2 {}
L 4 -80 -520 -60 -520 {}
B 5 -82.5 -522.5 -77.5 -517.5 {name=SB3_0 dir=in}
T {SB3_0} -55 -527 0 0 0.2 0.2 {}
L 4 -80 -500 -60 -500 {}
B 5 -82.5 -502.5 -77.5 -497.5 {name=SB3_1 dir=in}
T {SB3_1} -55 -507 0 0 0.2 0.2 {}
L 4 -80 -480 -60 -480 {}
B 5 -82.5 -482.5 -77.5 -477.5 {name=SB3_2 dir=in}
T {SB3_2} -55 -487 0 0 0.2 0.2 {}
L 4 -80 -460 -60 -460 {}
B 5 -82.5 -462.5 -77.5 -457.5 {name=S4_0 dir=in}
T {S4_0} -55 -467 0 0 0.2 0.2 {}
L 4 -80 -440 -60 -440 {}
B 5 -82.5 -442.5 -77.5 -437.5 {name=S4_1 dir=in}
T {S4_1} -55 -447 0 0 0.2 0.2 {}
L 4 -80 -420 -60 -420 {}
B 5 -82.5 -422.5 -77.5 -417.5 {name=S4_2 dir=in}
T {S4_2} -55 -427 0 0 0.2 0.2 {}
L 4 -80 -400 -60 -400 {}
B 5 -82.5 -402.5 -77.5 -397.5 {name=S4_3 dir=in}
T {S4_3} -55 -407 0 0 0.2 0.2 {}
L 4 -80 -380 -60 -380 {}
B 5 -82.5 -382.5 -77.5 -377.5 {name=S4_4 dir=in}
T {S4_4} -55 -387 0 0 0.2 0.2 {}
L 4 -80 -360 -60 -360 {}
B 5 -82.5 -362.5 -77.5 -357.5 {name=SB4_0 dir=in}
T {SB4_0} -55 -367 0 0 0.2 0.2 {}
L 4 -80 -340 -60 -340 {}
B 5 -82.5 -342.5 -77.5 -337.5 {name=SB4_1 dir=in}
T {SB4_1} -55 -347 0 0 0.2 0.2 {}
L 4 -80 -320 -60 -320 {}
B 5 -82.5 -322.5 -77.5 -317.5 {name=SB4_2 dir=in}
T {SB4_2} -55 -327 0 0 0.2 0.2 {}
L 4 -80 -300 -60 -300 {}
B 5 -82.5 -302.5 -77.5 -297.5 {name=SB4_3 dir=in}
T {SB4_3} -55 -307 0 0 0.2 0.2 {}
L 4 -80 -280 -60 -280 {}
B 5 -82.5 -282.5 -77.5 -277.5 {name=SB4_4 dir=in}
T {SB4_4} -55 -287 0 0 0.2 0.2 {}
L 4 -80 -260 -60 -260 {}
B 5 -82.5 -262.5 -77.5 -257.5 {name=S5_0 dir=in}
T {S5_0} -55 -267 0 0 0.2 0.2 {}
L 4 -80 -240 -60 -240 {}
B 5 -82.5 -242.5 -77.5 -237.5 {name=S5_1 dir=in}
T {S5_1} -55 -247 0 0 0.2 0.2 {}
L 4 -80 -220 -60 -220 {}
B 5 -82.5 -222.5 -77.5 -217.5 {name=S5_2 dir=in}
T {S5_2} -55 -227 0 0 0.2 0.2 {}
L 4 -80 -200 -60 -200 {}
B 5 -82.5 -202.5 -77.5 -197.5 {name=S5_3 dir=in}
T {S5_3} -55 -207 0 0 0.2 0.2 {}
L 4 -80 -180 -60 -180 {}
B 5 -82.5 -182.5 -77.5 -177.5 {name=SB5_0 dir=in}
T {SB5_0} -55 -187 0 0 0.2 0.2 {}
L 4 -80 -160 -60 -160 {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=SB5_1 dir=in}
T {SB5_1} -55 -167 0 0 0.2 0.2 {}
L 4 -80 -140 -60 -140 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=SB5_2 dir=in}
T {SB5_2} -55 -147 0 0 0.2 0.2 {}
L 4 -80 -120 -60 -120 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=SB5_3 dir=in}
T {SB5_3} -55 -127 0 0 0.2 0.2 {}
L 4 -80 -100 -60 -100 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=S6_0 dir=in}
T {S6_0} -55 -107 0 0 0.2 0.2 {}
L 4 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=S6_1 dir=in}
T {S6_1} -55 -87 0 0 0.2 0.2 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=S6_2 dir=in}
T {S6_2} -55 -67 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=S6_3 dir=in}
T {S6_3} -55 -47 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=SB6_0 dir=in}
T {SB6_0} -55 -27 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=SB6_1 dir=in}
T {SB6_1} -55 -7 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=SB6_2 dir=in}
T {SB6_2} -55 13 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=SB6_3 dir=in}
T {SB6_3} -55 33 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=S7_0 dir=in}
T {S7_0} -55 53 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=S7_1 dir=in}
T {S7_1} -55 73 0 0 0.2 0.2 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=S7_2 dir=in}
T {S7_2} -55 93 0 0 0.2 0.2 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=S7_3 dir=in}
T {S7_3} -55 113 0 0 0.2 0.2 {}
L 4 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=S7_4 dir=in}
T {S7_4} -55 133 0 0 0.2 0.2 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=SB7_0 dir=in}
T {SB7_0} -55 153 0 0 0.2 0.2 {}
L 4 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=SB7_1 dir=in}
T {SB7_1} -55 173 0 0 0.2 0.2 {}
L 4 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=SB7_2 dir=in}
T {SB7_2} -55 193 0 0 0.2 0.2 {}
L 4 -80 220 -60 220 {}
B 5 -82.5 217.5 -77.5 222.5 {name=SB7_3 dir=in}
T {SB7_3} -55 213 0 0 0.2 0.2 {}
L 4 -80 240 -60 240 {}
B 5 -82.5 237.5 -77.5 242.5 {name=SB7_4 dir=in}
T {SB7_4} -55 233 0 0 0.2 0.2 {}
L 4 -80 260 -60 260 {}
B 5 -82.5 257.5 -77.5 262.5 {name=T0 dir=in}
T {T0} -55 253 0 0 0.2 0.2 {}
L 4 -80 280 -60 280 {}
B 5 -82.5 277.5 -77.5 282.5 {name=T1 dir=in}
T {T1} -55 273 0 0 0.2 0.2 {}
L 4 -80 300 -60 300 {}
B 5 -82.5 297.5 -77.5 302.5 {name=T2 dir=in}
T {T2} -55 293 0 0 0.2 0.2 {}
L 4 -80 320 -60 320 {}
B 5 -82.5 317.5 -77.5 322.5 {name=T3 dir=in}
T {T3} -55 313 0 0 0.2 0.2 {}
L 4 -80 340 -60 340 {}
B 5 -82.5 337.5 -77.5 342.5 {name=T4 dir=in}
T {T4} -55 333 0 0 0.2 0.2 {}
L 4 -80 360 -60 360 {}
B 5 -82.5 357.5 -77.5 362.5 {name=T5 dir=in}
T {T5} -55 353 0 0 0.2 0.2 {}
L 4 -80 380 -60 380 {}
B 5 -82.5 377.5 -77.5 382.5 {name=T6 dir=in}
T {T6} -55 373 0 0 0.2 0.2 {}
L 4 -80 400 -60 400 {}
B 5 -82.5 397.5 -77.5 402.5 {name=T7 dir=in}
T {T7} -55 393 0 0 0.2 0.2 {}
L 4 -80 420 -60 420 {}
B 5 -82.5 417.5 -77.5 422.5 {name=TB0 dir=in}
T {TB0} -55 413 0 0 0.2 0.2 {}
L 4 -80 440 -60 440 {}
B 5 -82.5 437.5 -77.5 442.5 {name=TB1 dir=in}
T {TB1} -55 433 0 0 0.2 0.2 {}
L 4 -80 460 -60 460 {}
B 5 -82.5 457.5 -77.5 462.5 {name=TB2 dir=in}
T {TB2} -55 453 0 0 0.2 0.2 {}
L 4 -80 480 -60 480 {}
B 5 -82.5 477.5 -77.5 482.5 {name=TB3 dir=in}
T {TB3} -55 473 0 0 0.2 0.2 {}
L 4 -80 500 -60 500 {}
B 5 -82.5 497.5 -77.5 502.5 {name=TB4 dir=in}
T {TB4} -55 493 0 0 0.2 0.2 {}
L 4 -80 520 -60 520 {}
B 5 -82.5 517.5 -77.5 522.5 {name=TB5 dir=in}
T {TB5} -55 513 0 0 0.2 0.2 {}
L 4 -80 540 -60 540 {}
B 5 -82.5 537.5 -77.5 542.5 {name=TB6 dir=in}
T {TB6} -55 533 0 0 0.2 0.2 {}
L 4 -80 560 -60 560 {}
B 5 -82.5 557.5 -77.5 562.5 {name=TB7 dir=in}
T {TB7} -55 553 0 0 0.2 0.2 {}
L 4 -80 580 -60 580 {}
B 5 -82.5 577.5 -77.5 582.5 {name=GATE_N0 dir=in}
T {GATE_N0} -55 573 0 0 0.2 0.2 {}
L 4 -80 600 -60 600 {}
B 5 -82.5 597.5 -77.5 602.5 {name=GATE_N1 dir=in}
T {GATE_N1} -55 593 0 0 0.2 0.2 {}
L 4 -80 620 -60 620 {}
B 5 -82.5 617.5 -77.5 622.5 {name=GATE_N2 dir=in}
T {GATE_N2} -55 613 0 0 0.2 0.2 {}
L 4 -80 640 -60 640 {}
B 5 -82.5 637.5 -77.5 642.5 {name=GATE_N3 dir=in}
T {GATE_N3} -55 633 0 0 0.2 0.2 {}
L 4 -80 660 -60 660 {}
B 5 -82.5 657.5 -77.5 662.5 {name=GATE_N4 dir=in}
T {GATE_N4} -55 653 0 0 0.2 0.2 {}
L 4 -80 680 -60 680 {}
B 5 -82.5 677.5 -77.5 682.5 {name=GATE_N5 dir=in}
T {GATE_N5} -55 673 0 0 0.2 0.2 {}
L 4 -80 700 -60 700 {}
B 5 -82.5 697.5 -77.5 702.5 {name=GATE_N6 dir=in}
T {GATE_N6} -55 693 0 0 0.2 0.2 {}
L 4 -80 720 -60 720 {}
B 5 -82.5 717.5 -77.5 722.5 {name=GATE_N7 dir=in}
T {GATE_N7} -55 713 0 0 0.2 0.2 {}
L 4 -80 740 -60 740 {}
B 5 -82.5 737.5 -77.5 742.5 {name=B0_CDB dir=in}
T {B0_CDB} -55 733 0 0 0.2 0.2 {}
L 4 -80 760 -60 760 {}
B 5 -82.5 757.5 -77.5 762.5 {name=B0_DN dir=in}
T {B0_DN} -55 753 0 0 0.2 0.2 {}
L 4 -80 780 -60 780 {}
B 5 -82.5 777.5 -77.5 782.5 {name=B0_MF dir=in}
T {B0_MF} -55 773 0 0 0.2 0.2 {}
L 4 60 -940 80 -940 {}
B 5 77.5 -942.5 82.5 -937.5 {name=B0_Q0 dir=out}
T {B0_Q0} 55 -947 0 1 0.2 0.2 {}
L 4 60 -920 80 -920 {}
B 5 77.5 -922.5 82.5 -917.5 {name=B0_Q6 dir=out}
T {B0_Q6} 55 -927 0 1 0.2 0.2 {}
L 4 60 -900 80 -900 {}
B 5 77.5 -902.5 82.5 -897.5 {name=B0_Q7 dir=out}
T {B0_Q7} 55 -907 0 1 0.2 0.2 {}
L 4 -80 800 -60 800 {}
B 5 -82.5 797.5 -77.5 802.5 {name=B1_CDB dir=in}
T {B1_CDB} -55 793 0 0 0.2 0.2 {}
L 4 -80 820 -60 820 {}
B 5 -82.5 817.5 -77.5 822.5 {name=B1_DN dir=in}
T {B1_DN} -55 813 0 0 0.2 0.2 {}
L 4 -80 840 -60 840 {}
B 5 -82.5 837.5 -77.5 842.5 {name=B1_MF dir=in}
T {B1_MF} -55 833 0 0 0.2 0.2 {}
L 4 60 -880 80 -880 {}
B 5 77.5 -882.5 82.5 -877.5 {name=B1_Q0 dir=out}
T {B1_Q0} 55 -887 0 1 0.2 0.2 {}
L 4 60 -860 80 -860 {}
B 5 77.5 -862.5 82.5 -857.5 {name=B1_Q6 dir=out}
T {B1_Q6} 55 -867 0 1 0.2 0.2 {}
L 4 60 -840 80 -840 {}
B 5 77.5 -842.5 82.5 -837.5 {name=B1_Q7 dir=out}
T {B1_Q7} 55 -847 0 1 0.2 0.2 {}
L 4 -80 860 -60 860 {}
B 5 -82.5 857.5 -77.5 862.5 {name=B2_CDB dir=in}
T {B2_CDB} -55 853 0 0 0.2 0.2 {}
L 4 -80 880 -60 880 {}
B 5 -82.5 877.5 -77.5 882.5 {name=B2_DN dir=in}
T {B2_DN} -55 873 0 0 0.2 0.2 {}
L 4 -80 900 -60 900 {}
B 5 -82.5 897.5 -77.5 902.5 {name=B2_MF dir=in}
T {B2_MF} -55 893 0 0 0.2 0.2 {}
L 4 60 -820 80 -820 {}
B 5 77.5 -822.5 82.5 -817.5 {name=B2_Q0 dir=out}
T {B2_Q0} 55 -827 0 1 0.2 0.2 {}
L 4 60 -800 80 -800 {}
B 5 77.5 -802.5 82.5 -797.5 {name=B2_Q6 dir=out}
T {B2_Q6} 55 -807 0 1 0.2 0.2 {}
L 4 60 -780 80 -780 {}
B 5 77.5 -782.5 82.5 -777.5 {name=B2_Q7 dir=out}
T {B2_Q7} 55 -787 0 1 0.2 0.2 {}
L 4 -80 920 -60 920 {}
B 5 -82.5 917.5 -77.5 922.5 {name=VPWR dir=inout}
T {VPWR} -55 913 0 0 0.2 0.2 {}
L 4 -80 940 -60 940 {}
B 5 -82.5 937.5 -77.5 942.5 {name=VGND dir=inout}
T {VGND} -55 933 0 0 0.2 0.2 {}
T {@symname} -50 -985 0 0 0.3 0.3 {}
T {@name} -50 965 0 0 0.3 0.3 {}
