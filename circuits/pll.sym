v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 1020 -100 1020 -100 -20 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=ref dir=in}
L 4 -120 0 -100 0 {}
T {ref} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=coarse[4] dir=in}
L 4 -120 20 -100 20 {}
T {coarse[4]} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=coarse[3] dir=in}
L 4 -120 40 -100 40 {}
T {coarse[3]} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=coarse[2] dir=in}
L 4 -120 60 -100 60 {}
T {coarse[2]} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=coarse[1] dir=in}
L 4 -120 80 -100 80 {}
T {coarse[1]} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=coarse[0] dir=in}
L 4 -120 100 -100 100 {}
T {coarse[0]} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=fine[7] dir=in}
L 4 -120 120 -100 120 {}
T {fine[7]} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=fine[6] dir=in}
L 4 -120 140 -100 140 {}
T {fine[6]} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=fine[5] dir=in}
L 4 -120 160 -100 160 {}
T {fine[5]} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=fine[4] dir=in}
L 4 -120 180 -100 180 {}
T {fine[4]} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=fine[3] dir=in}
L 4 -120 200 -100 200 {}
T {fine[3]} -95 194 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=fine[2] dir=in}
L 4 -120 220 -100 220 {}
T {fine[2]} -95 214 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=fine[1] dir=in}
L 4 -120 240 -100 240 {}
T {fine[1]} -95 234 0 0 0.2 0.2 {}
B 5 -122.5 257.5 -117.5 262.5 {name=fine[0] dir=in}
L 4 -120 260 -100 260 {}
T {fine[0]} -95 254 0 0 0.2 0.2 {}
B 5 -122.5 277.5 -117.5 282.5 {name=s dir=in}
L 4 -120 280 -100 280 {}
T {s} -95 274 0 0 0.2 0.2 {}
B 5 -122.5 297.5 -117.5 302.5 {name=arm dir=in}
L 4 -120 300 -100 300 {}
T {arm} -95 294 0 0 0.2 0.2 {}
B 5 -122.5 317.5 -117.5 322.5 {name=dither[2] dir=in}
L 4 -120 320 -100 320 {}
T {dither[2]} -95 314 0 0 0.2 0.2 {}
B 5 -122.5 337.5 -117.5 342.5 {name=dither[1] dir=in}
L 4 -120 340 -100 340 {}
T {dither[1]} -95 334 0 0 0.2 0.2 {}
B 5 -122.5 357.5 -117.5 362.5 {name=dither[0] dir=in}
L 4 -120 360 -100 360 {}
T {dither[0]} -95 354 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=ckr dir=out}
L 4 100 0 120 0 {}
T {ckr} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=word[39] dir=out}
L 4 100 20 120 20 {}
T {word[39]} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=word[38] dir=out}
L 4 100 40 120 40 {}
T {word[38]} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=word[37] dir=out}
L 4 100 60 120 60 {}
T {word[37]} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=word[36] dir=out}
L 4 100 80 120 80 {}
T {word[36]} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=word[35] dir=out}
L 4 100 100 120 100 {}
T {word[35]} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=word[34] dir=out}
L 4 100 120 120 120 {}
T {word[34]} 95 114 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=word[33] dir=out}
L 4 100 140 120 140 {}
T {word[33]} 95 134 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=word[32] dir=out}
L 4 100 160 120 160 {}
T {word[32]} 95 154 0 1 0.2 0.2 {}
B 5 117.5 177.5 122.5 182.5 {name=word[31] dir=out}
L 4 100 180 120 180 {}
T {word[31]} 95 174 0 1 0.2 0.2 {}
B 5 117.5 197.5 122.5 202.5 {name=word[30] dir=out}
L 4 100 200 120 200 {}
T {word[30]} 95 194 0 1 0.2 0.2 {}
B 5 117.5 217.5 122.5 222.5 {name=word[29] dir=out}
L 4 100 220 120 220 {}
T {word[29]} 95 214 0 1 0.2 0.2 {}
B 5 117.5 237.5 122.5 242.5 {name=word[28] dir=out}
L 4 100 240 120 240 {}
T {word[28]} 95 234 0 1 0.2 0.2 {}
B 5 117.5 257.5 122.5 262.5 {name=word[27] dir=out}
L 4 100 260 120 260 {}
T {word[27]} 95 254 0 1 0.2 0.2 {}
B 5 117.5 277.5 122.5 282.5 {name=word[26] dir=out}
L 4 100 280 120 280 {}
T {word[26]} 95 274 0 1 0.2 0.2 {}
B 5 117.5 297.5 122.5 302.5 {name=word[25] dir=out}
L 4 100 300 120 300 {}
T {word[25]} 95 294 0 1 0.2 0.2 {}
B 5 117.5 317.5 122.5 322.5 {name=word[24] dir=out}
L 4 100 320 120 320 {}
T {word[24]} 95 314 0 1 0.2 0.2 {}
B 5 117.5 337.5 122.5 342.5 {name=word[23] dir=out}
L 4 100 340 120 340 {}
T {word[23]} 95 334 0 1 0.2 0.2 {}
B 5 117.5 357.5 122.5 362.5 {name=word[22] dir=out}
L 4 100 360 120 360 {}
T {word[22]} 95 354 0 1 0.2 0.2 {}
B 5 117.5 377.5 122.5 382.5 {name=word[21] dir=out}
L 4 100 380 120 380 {}
T {word[21]} 95 374 0 1 0.2 0.2 {}
B 5 117.5 397.5 122.5 402.5 {name=word[20] dir=out}
L 4 100 400 120 400 {}
T {word[20]} 95 394 0 1 0.2 0.2 {}
B 5 117.5 417.5 122.5 422.5 {name=word[19] dir=out}
L 4 100 420 120 420 {}
T {word[19]} 95 414 0 1 0.2 0.2 {}
B 5 117.5 437.5 122.5 442.5 {name=word[18] dir=out}
L 4 100 440 120 440 {}
T {word[18]} 95 434 0 1 0.2 0.2 {}
B 5 117.5 457.5 122.5 462.5 {name=word[17] dir=out}
L 4 100 460 120 460 {}
T {word[17]} 95 454 0 1 0.2 0.2 {}
B 5 117.5 477.5 122.5 482.5 {name=word[16] dir=out}
L 4 100 480 120 480 {}
T {word[16]} 95 474 0 1 0.2 0.2 {}
B 5 117.5 497.5 122.5 502.5 {name=word[15] dir=out}
L 4 100 500 120 500 {}
T {word[15]} 95 494 0 1 0.2 0.2 {}
B 5 117.5 517.5 122.5 522.5 {name=word[14] dir=out}
L 4 100 520 120 520 {}
T {word[14]} 95 514 0 1 0.2 0.2 {}
B 5 117.5 537.5 122.5 542.5 {name=word[13] dir=out}
L 4 100 540 120 540 {}
T {word[13]} 95 534 0 1 0.2 0.2 {}
B 5 117.5 557.5 122.5 562.5 {name=word[12] dir=out}
L 4 100 560 120 560 {}
T {word[12]} 95 554 0 1 0.2 0.2 {}
B 5 117.5 577.5 122.5 582.5 {name=word[11] dir=out}
L 4 100 580 120 580 {}
T {word[11]} 95 574 0 1 0.2 0.2 {}
B 5 117.5 597.5 122.5 602.5 {name=word[10] dir=out}
L 4 100 600 120 600 {}
T {word[10]} 95 594 0 1 0.2 0.2 {}
B 5 117.5 617.5 122.5 622.5 {name=word[9] dir=out}
L 4 100 620 120 620 {}
T {word[9]} 95 614 0 1 0.2 0.2 {}
B 5 117.5 637.5 122.5 642.5 {name=word[8] dir=out}
L 4 100 640 120 640 {}
T {word[8]} 95 634 0 1 0.2 0.2 {}
B 5 117.5 657.5 122.5 662.5 {name=word[7] dir=out}
L 4 100 660 120 660 {}
T {word[7]} 95 654 0 1 0.2 0.2 {}
B 5 117.5 677.5 122.5 682.5 {name=word[6] dir=out}
L 4 100 680 120 680 {}
T {word[6]} 95 674 0 1 0.2 0.2 {}
B 5 117.5 697.5 122.5 702.5 {name=word[5] dir=out}
L 4 100 700 120 700 {}
T {word[5]} 95 694 0 1 0.2 0.2 {}
B 5 117.5 717.5 122.5 722.5 {name=word[4] dir=out}
L 4 100 720 120 720 {}
T {word[4]} 95 714 0 1 0.2 0.2 {}
B 5 117.5 737.5 122.5 742.5 {name=word[3] dir=out}
L 4 100 740 120 740 {}
T {word[3]} 95 734 0 1 0.2 0.2 {}
B 5 117.5 757.5 122.5 762.5 {name=word[2] dir=out}
L 4 100 760 120 760 {}
T {word[2]} 95 754 0 1 0.2 0.2 {}
B 5 117.5 777.5 122.5 782.5 {name=word[1] dir=out}
L 4 100 780 120 780 {}
T {word[1]} 95 774 0 1 0.2 0.2 {}
B 5 117.5 797.5 122.5 802.5 {name=word[0] dir=out}
L 4 100 800 120 800 {}
T {word[0]} 95 794 0 1 0.2 0.2 {}
B 5 117.5 817.5 122.5 822.5 {name=div dir=out}
L 4 100 820 120 820 {}
T {div} 95 814 0 1 0.2 0.2 {}
B 5 117.5 837.5 122.5 842.5 {name=ring[7:0] dir=out}
L 4 100 840 120 840 {}
T {ring[7:0]} 95 834 0 1 0.2 0.2 {}
B 5 117.5 857.5 122.5 862.5 {name=refr dir=out}
L 4 100 860 120 860 {}
T {refr} 95 854 0 1 0.2 0.2 {}
B 5 117.5 877.5 122.5 882.5 {name=wdclk dir=out}
L 4 100 880 120 880 {}
T {wdclk} 95 874 0 1 0.2 0.2 {}
B 5 117.5 897.5 122.5 902.5 {name=clk_fabric dir=out}
L 4 100 900 120 900 {}
T {clk_fabric} 95 894 0 1 0.2 0.2 {}
B 5 117.5 917.5 122.5 922.5 {name=dco_p dir=out}
L 4 100 920 120 920 {}
T {dco_p} 95 914 0 1 0.2 0.2 {}
B 5 117.5 937.5 122.5 942.5 {name=dco_n dir=out}
L 4 100 940 120 940 {}
T {dco_n} 95 934 0 1 0.2 0.2 {}
B 5 117.5 957.5 122.5 962.5 {name=vdd dir=inout}
L 4 100 960 120 960 {}
T {vdd} 95 954 0 1 0.2 0.2 {}
B 5 117.5 977.5 122.5 982.5 {name=vss dir=inout}
L 4 100 980 120 980 {}
T {vss} 95 974 0 1 0.2 0.2 {}
T {@symname} -60 -45 0 0 0.25 0.25 {}
T {@name} -60 1025 0 0 0.2 0.2 {}
