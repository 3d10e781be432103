v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 860 -80 860 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ref dir=in}
L 4 -100 0 -80 0 {}
T {ref} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=div dir=in}
L 4 -100 20 -80 20 {}
T {div} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=t[39] dir=out}
L 4 80 0 100 0 {}
T {t[39]} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=t[38] dir=out}
L 4 80 20 100 20 {}
T {t[38]} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=t[37] dir=out}
L 4 80 40 100 40 {}
T {t[37]} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=t[36] dir=out}
L 4 80 60 100 60 {}
T {t[36]} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=t[35] dir=out}
L 4 80 80 100 80 {}
T {t[35]} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=t[34] dir=out}
L 4 80 100 100 100 {}
T {t[34]} 75 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=t[33] dir=out}
L 4 80 120 100 120 {}
T {t[33]} 75 114 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=t[32] dir=out}
L 4 80 140 100 140 {}
T {t[32]} 75 134 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=t[31] dir=out}
L 4 80 160 100 160 {}
T {t[31]} 75 154 0 1 0.2 0.2 {}
B 5 97.5 177.5 102.5 182.5 {name=t[30] dir=out}
L 4 80 180 100 180 {}
T {t[30]} 75 174 0 1 0.2 0.2 {}
B 5 97.5 197.5 102.5 202.5 {name=t[29] dir=out}
L 4 80 200 100 200 {}
T {t[29]} 75 194 0 1 0.2 0.2 {}
B 5 97.5 217.5 102.5 222.5 {name=t[28] dir=out}
L 4 80 220 100 220 {}
T {t[28]} 75 214 0 1 0.2 0.2 {}
B 5 97.5 237.5 102.5 242.5 {name=t[27] dir=out}
L 4 80 240 100 240 {}
T {t[27]} 75 234 0 1 0.2 0.2 {}
B 5 97.5 257.5 102.5 262.5 {name=t[26] dir=out}
L 4 80 260 100 260 {}
T {t[26]} 75 254 0 1 0.2 0.2 {}
B 5 97.5 277.5 102.5 282.5 {name=t[25] dir=out}
L 4 80 280 100 280 {}
T {t[25]} 75 274 0 1 0.2 0.2 {}
B 5 97.5 297.5 102.5 302.5 {name=t[24] dir=out}
L 4 80 300 100 300 {}
T {t[24]} 75 294 0 1 0.2 0.2 {}
B 5 97.5 317.5 102.5 322.5 {name=t[23] dir=out}
L 4 80 320 100 320 {}
T {t[23]} 75 314 0 1 0.2 0.2 {}
B 5 97.5 337.5 102.5 342.5 {name=t[22] dir=out}
L 4 80 340 100 340 {}
T {t[22]} 75 334 0 1 0.2 0.2 {}
B 5 97.5 357.5 102.5 362.5 {name=t[21] dir=out}
L 4 80 360 100 360 {}
T {t[21]} 75 354 0 1 0.2 0.2 {}
B 5 97.5 377.5 102.5 382.5 {name=t[20] dir=out}
L 4 80 380 100 380 {}
T {t[20]} 75 374 0 1 0.2 0.2 {}
B 5 97.5 397.5 102.5 402.5 {name=t[19] dir=out}
L 4 80 400 100 400 {}
T {t[19]} 75 394 0 1 0.2 0.2 {}
B 5 97.5 417.5 102.5 422.5 {name=t[18] dir=out}
L 4 80 420 100 420 {}
T {t[18]} 75 414 0 1 0.2 0.2 {}
B 5 97.5 437.5 102.5 442.5 {name=t[17] dir=out}
L 4 80 440 100 440 {}
T {t[17]} 75 434 0 1 0.2 0.2 {}
B 5 97.5 457.5 102.5 462.5 {name=t[16] dir=out}
L 4 80 460 100 460 {}
T {t[16]} 75 454 0 1 0.2 0.2 {}
B 5 97.5 477.5 102.5 482.5 {name=t[15] dir=out}
L 4 80 480 100 480 {}
T {t[15]} 75 474 0 1 0.2 0.2 {}
B 5 97.5 497.5 102.5 502.5 {name=t[14] dir=out}
L 4 80 500 100 500 {}
T {t[14]} 75 494 0 1 0.2 0.2 {}
B 5 97.5 517.5 102.5 522.5 {name=t[13] dir=out}
L 4 80 520 100 520 {}
T {t[13]} 75 514 0 1 0.2 0.2 {}
B 5 97.5 537.5 102.5 542.5 {name=t[12] dir=out}
L 4 80 540 100 540 {}
T {t[12]} 75 534 0 1 0.2 0.2 {}
B 5 97.5 557.5 102.5 562.5 {name=t[11] dir=out}
L 4 80 560 100 560 {}
T {t[11]} 75 554 0 1 0.2 0.2 {}
B 5 97.5 577.5 102.5 582.5 {name=t[10] dir=out}
L 4 80 580 100 580 {}
T {t[10]} 75 574 0 1 0.2 0.2 {}
B 5 97.5 597.5 102.5 602.5 {name=t[9] dir=out}
L 4 80 600 100 600 {}
T {t[9]} 75 594 0 1 0.2 0.2 {}
B 5 97.5 617.5 102.5 622.5 {name=t[8] dir=out}
L 4 80 620 100 620 {}
T {t[8]} 75 614 0 1 0.2 0.2 {}
B 5 97.5 637.5 102.5 642.5 {name=t[7] dir=out}
L 4 80 640 100 640 {}
T {t[7]} 75 634 0 1 0.2 0.2 {}
B 5 97.5 657.5 102.5 662.5 {name=t[6] dir=out}
L 4 80 660 100 660 {}
T {t[6]} 75 654 0 1 0.2 0.2 {}
B 5 97.5 677.5 102.5 682.5 {name=t[5] dir=out}
L 4 80 680 100 680 {}
T {t[5]} 75 674 0 1 0.2 0.2 {}
B 5 97.5 697.5 102.5 702.5 {name=t[4] dir=out}
L 4 80 700 100 700 {}
T {t[4]} 75 694 0 1 0.2 0.2 {}
B 5 97.5 717.5 102.5 722.5 {name=t[3] dir=out}
L 4 80 720 100 720 {}
T {t[3]} 75 714 0 1 0.2 0.2 {}
B 5 97.5 737.5 102.5 742.5 {name=t[2] dir=out}
L 4 80 740 100 740 {}
T {t[2]} 75 734 0 1 0.2 0.2 {}
B 5 97.5 757.5 102.5 762.5 {name=t[1] dir=out}
L 4 80 760 100 760 {}
T {t[1]} 75 754 0 1 0.2 0.2 {}
B 5 97.5 777.5 102.5 782.5 {name=t[0] dir=out}
L 4 80 780 100 780 {}
T {t[0]} 75 774 0 1 0.2 0.2 {}
B 5 97.5 797.5 102.5 802.5 {name=refr dir=out}
L 4 80 800 100 800 {}
T {refr} 75 794 0 1 0.2 0.2 {}
B 5 97.5 817.5 102.5 822.5 {name=vdd dir=inout}
L 4 80 820 100 820 {}
T {vdd} 75 814 0 1 0.2 0.2 {}
B 5 97.5 837.5 102.5 842.5 {name=vss dir=inout}
L 4 80 840 100 840 {}
T {vss} 75 834 0 1 0.2 0.2 {}
T {@symname} -60 -45 0 0 0.25 0.25 {}
T {@name} -60 865 0 0 0.2 0.2 {}
