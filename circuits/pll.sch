v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p0 lab=ref}
C {ipin.sym} -600 20 0 0 {name=p1 lab=coarse[4]}
C {ipin.sym} -600 40 0 0 {name=p2 lab=coarse[3]}
C {ipin.sym} -600 60 0 0 {name=p3 lab=coarse[2]}
C {ipin.sym} -600 80 0 0 {name=p4 lab=coarse[1]}
C {ipin.sym} -600 100 0 0 {name=p5 lab=coarse[0]}
C {ipin.sym} -600 120 0 0 {name=p6 lab=fine[7]}
C {ipin.sym} -600 140 0 0 {name=p7 lab=fine[6]}
C {ipin.sym} -600 160 0 0 {name=p8 lab=fine[5]}
C {ipin.sym} -600 180 0 0 {name=p9 lab=fine[4]}
C {ipin.sym} -600 200 0 0 {name=p10 lab=fine[3]}
C {ipin.sym} -600 220 0 0 {name=p11 lab=fine[2]}
C {ipin.sym} -600 240 0 0 {name=p12 lab=fine[1]}
C {ipin.sym} -600 260 0 0 {name=p13 lab=fine[0]}
C {ipin.sym} -600 280 0 0 {name=p14 lab=s}
C {ipin.sym} -600 300 0 0 {name=p15 lab=arm}
C {ipin.sym} -600 1320 0 0 {name=p66 lab=dither[2]}
C {ipin.sym} -600 1340 0 0 {name=p67 lab=dither[1]}
C {ipin.sym} -600 1360 0 0 {name=p68 lab=dither[0]}
C {opin.sym} -600 320 0 0 {name=p16 lab=ckr}
C {opin.sym} -600 340 0 0 {name=p17 lab=word[39]}
C {opin.sym} -600 360 0 0 {name=p18 lab=word[38]}
C {opin.sym} -600 380 0 0 {name=p19 lab=word[37]}
C {opin.sym} -600 400 0 0 {name=p20 lab=word[36]}
C {opin.sym} -600 420 0 0 {name=p21 lab=word[35]}
C {opin.sym} -600 440 0 0 {name=p22 lab=word[34]}
C {opin.sym} -600 460 0 0 {name=p23 lab=word[33]}
C {opin.sym} -600 480 0 0 {name=p24 lab=word[32]}
C {opin.sym} -600 500 0 0 {name=p25 lab=word[31]}
C {opin.sym} -600 520 0 0 {name=p26 lab=word[30]}
C {opin.sym} -600 540 0 0 {name=p27 lab=word[29]}
C {opin.sym} -600 560 0 0 {name=p28 lab=word[28]}
C {opin.sym} -600 580 0 0 {name=p29 lab=word[27]}
C {opin.sym} -600 600 0 0 {name=p30 lab=word[26]}
C {opin.sym} -600 620 0 0 {name=p31 lab=word[25]}
C {opin.sym} -600 640 0 0 {name=p32 lab=word[24]}
C {opin.sym} -600 660 0 0 {name=p33 lab=word[23]}
C {opin.sym} -600 680 0 0 {name=p34 lab=word[22]}
C {opin.sym} -600 700 0 0 {name=p35 lab=word[21]}
C {opin.sym} -600 720 0 0 {name=p36 lab=word[20]}
C {opin.sym} -600 740 0 0 {name=p37 lab=word[19]}
C {opin.sym} -600 760 0 0 {name=p38 lab=word[18]}
C {opin.sym} -600 780 0 0 {name=p39 lab=word[17]}
C {opin.sym} -600 800 0 0 {name=p40 lab=word[16]}
C {opin.sym} -600 820 0 0 {name=p41 lab=word[15]}
C {opin.sym} -600 840 0 0 {name=p42 lab=word[14]}
C {opin.sym} -600 860 0 0 {name=p43 lab=word[13]}
C {opin.sym} -600 880 0 0 {name=p44 lab=word[12]}
C {opin.sym} -600 900 0 0 {name=p45 lab=word[11]}
C {opin.sym} -600 920 0 0 {name=p46 lab=word[10]}
C {opin.sym} -600 940 0 0 {name=p47 lab=word[9]}
C {opin.sym} -600 960 0 0 {name=p48 lab=word[8]}
C {opin.sym} -600 980 0 0 {name=p49 lab=word[7]}
C {opin.sym} -600 1000 0 0 {name=p50 lab=word[6]}
C {opin.sym} -600 1020 0 0 {name=p51 lab=word[5]}
C {opin.sym} -600 1040 0 0 {name=p52 lab=word[4]}
C {opin.sym} -600 1060 0 0 {name=p53 lab=word[3]}
C {opin.sym} -600 1080 0 0 {name=p54 lab=word[2]}
C {opin.sym} -600 1100 0 0 {name=p55 lab=word[1]}
C {opin.sym} -600 1120 0 0 {name=p56 lab=word[0]}
C {opin.sym} -600 1140 0 0 {name=p57 lab=div}
C {opin.sym} -600 1160 0 0 {name=p63 lab=ring[7:0]}
C {opin.sym} -600 1180 0 0 {name=p64 lab=refr}
C {opin.sym} -600 1200 0 0 {name=p65 lab=wdclk}
C {opin.sym} -600 1220 0 0 {name=p58 lab=clk_fabric}
C {opin.sym} -600 1240 0 0 {name=p59 lab=dco_p}
C {opin.sym} -600 1260 0 0 {name=p60 lab=dco_n}
C {iopin.sym} -600 1280 0 0 {name=p61 lab=vdd}
C {iopin.sym} -600 1300 0 0 {name=p62 lab=vss}
T {ports, joined by name} -640 -120 0 0 0.25 0.25 {}
T {Hatlo PLL: DCO, divider, dither, TDC and retime, fabric clock and watchdog clock} 0 -300 0 0 0.3 0.3 {}
C {bias.sym} 200 500 0 0 {name=x1}
C {lab_pin.sym} 80 540 0 0 {name=l1001 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 600 0 0 {name=l1002 sig_type=std_logic lab=vss}
T {bias: replica-swing CML tails} 120 680 0 0 0.2 0.2 {}
C {dco.sym} 600 100 0 0 {name=x3}
C {lab_pin.sym} 460 40 0 0 {name=l1003 sig_type=std_logic lab=coarse[0]}
C {lab_pin.sym} 460 20 0 0 {name=l1004 sig_type=std_logic lab=coarse[1]}
C {lab_pin.sym} 460 0 0 0 {name=l1005 sig_type=std_logic lab=coarse[2]}
C {lab_pin.sym} 460 -20 0 0 {name=l1006 sig_type=std_logic lab=coarse[3]}
C {lab_pin.sym} 460 -40 0 0 {name=l1007 sig_type=std_logic lab=coarse[4]}
C {lab_pin.sym} 460 200 0 0 {name=l1008 sig_type=std_logic lab=fine[0]}
C {lab_pin.sym} 460 180 0 0 {name=l1009 sig_type=std_logic lab=fine[1]}
C {lab_pin.sym} 460 160 0 0 {name=l1010 sig_type=std_logic lab=fine[2]}
C {lab_pin.sym} 460 140 0 0 {name=l1011 sig_type=std_logic lab=fine[3]}
C {lab_pin.sym} 460 120 0 0 {name=l1012 sig_type=std_logic lab=fine[4]}
C {lab_pin.sym} 460 100 0 0 {name=l1013 sig_type=std_logic lab=fine[5]}
C {lab_pin.sym} 460 80 0 0 {name=l1014 sig_type=std_logic lab=fine[6]}
C {lab_pin.sym} 460 60 0 0 {name=l1015 sig_type=std_logic lab=fine[7]}
C {lab_pin.sym} 600 -100 0 0 {name=l1016 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 300 2 0 {name=l1017 sig_type=std_logic lab=vss}
C {code_shown.sym} 480 -220 0 0 {name=s1 only_toplevel=false value="xcoil dco_p dco_n vdd coil"}
T {The coil is a hand SPICE pi model with no symbol, its centre tap on vdd.} 480 -160 0 0 0.2 0.2 {}
C {dco_buffer.sym} 1000 100 0 0 {name=x4}
C {dco_buffer.sym} 1000 1200 0 0 {name=x5}
T {buffer to the divider} 940 170 0 0 0.2 0.2 {}
T {buffer to div2} 940 1270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 100 2 0 {name=l1018 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 120 2 0 {name=l1019 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 1200 2 0 {name=l1020 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 1220 2 0 {name=l1021 sig_type=std_logic lab=vss}
N 740 80 800 80 {}
N 800 -20 800 1160 {}
N 800 1160 900 1160 {}
N 800 60 900 60 {}
N 740 120 860 120 {}
N 860 -20 860 1180 {}
N 860 1180 900 1180 {}
N 860 80 900 80 {}
C {lab_pin.sym} 800 -20 0 0 {name=l1022 sig_type=std_logic lab=dco_p}
C {lab_pin.sym} 860 -20 2 0 {name=l1023 sig_type=std_logic lab=dco_n}
N 320 500 400 500 {}
N 400 500 400 220 {}
N 400 220 460 220 {}
C {lab_wire.sym} 400 400 0 0 {name=l1024 sig_type=std_logic lab=ib_dco}
N 320 530 380 530 {}
N 380 530 380 700 {}
N 380 700 840 700 {}
N 840 700 840 100 {}
N 840 100 900 100 {}
C {lab_wire.sym} 600 700 0 0 {name=l1025 sig_type=std_logic lab=ib_buf1}
N 320 560 360 560 {}
N 360 560 360 800 {}
N 360 800 820 800 {}
N 820 800 820 1200 {}
N 820 1200 900 1200 {}
C {lab_wire.sym} 600 800 0 0 {name=l1026 sig_type=std_logic lab=ib_buf0}
N 320 590 340 590 {}
N 340 590 340 900 {}
N 340 900 1240 900 {}
N 1240 900 1240 200 {}
N 1240 200 1280 200 {}
C {lab_wire.sym} 600 900 0 0 {name=l1027 sig_type=std_logic lab=ib_psc}
N 320 620 330 620 {}
N 330 620 330 1000 {}
N 330 1000 1260 1000 {}
N 1260 1000 1260 1240 {}
N 1260 1240 1300 1240 {}
C {lab_wire.sym} 600 1000 0 0 {name=l1028 sig_type=std_logic lab=ib_div2}
N 400 300 430 300 {}
C {sg13g2_pr/cap_cpara.sym} 430 330 0 0 {name=Cw1 model=cparasitic C=10f spiceprefix=X}
N 430 360 430 370 {}
C {lab_pin.sym} 430 370 0 0 {name=l1029 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 730 0 0 {name=Cw2 model=cparasitic C=10f spiceprefix=X}
N 700 760 700 770 {}
C {lab_pin.sym} 700 770 0 0 {name=l1030 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 830 0 0 {name=Cw3 model=cparasitic C=10f spiceprefix=X}
N 700 860 700 870 {}
C {lab_pin.sym} 700 870 0 0 {name=l1031 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 930 0 0 {name=Cw4 model=cparasitic C=10f spiceprefix=X}
N 700 960 700 970 {}
C {lab_pin.sym} 700 970 0 0 {name=l1032 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 1030 0 0 {name=Cw5 model=cparasitic C=10f spiceprefix=X}
N 700 1060 700 1070 {}
C {lab_pin.sym} 700 1070 0 0 {name=l1033 sig_type=std_logic lab=vss}
T {10 fF each, as the bias lines cross the block} 460 1100 0 0 0.2 0.2 {}
C {divider.sym} 1400 100 0 0 {name=x6}
N 1100 60 1200 60 {}
N 1200 60 1200 100 {}
N 1200 100 1280 100 {}
C {lab_wire.sym} 1150 60 0 0 {name=l1034 sig_type=std_logic lab=buf1_p}
N 1100 80 1180 80 {}
N 1180 80 1180 120 {}
N 1180 120 1280 120 {}
C {lab_wire.sym} 1230 120 0 0 {name=l1035 sig_type=std_logic lab=buf1_n}
C {sg13g2_pr/cap_cpara.sym} 1120 30 2 0 {name=Cw8 model=cparasitic C=5f spiceprefix=X}
N 1120 0 1120 -10 {}
C {lab_pin.sym} 1120 -10 0 0 {name=l1036 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 150 0 0 {name=Cw9 model=cparasitic C=5f spiceprefix=X}
N 1200 180 1200 190 {}
C {lab_pin.sym} 1200 190 0 0 {name=l1037 sig_type=std_logic lab=vss}
T {5 fF on each buffer output} 1100 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 140 0 0 {name=l1038 sig_type=std_logic lab=s}
C {lab_pin.sym} 1280 160 0 0 {name=l1039 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1280 180 0 0 {name=l1040 sig_type=std_logic lab=arm}
C {lab_pin.sym} 1520 120 2 0 {name=l1041 sig_type=std_logic lab=ring[7:0]}
C {lab_pin.sym} 1520 140 2 0 {name=l1042 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 160 2 0 {name=l1043 sig_type=std_logic lab=vss}
N 1520 100 1540 100 {}
N 1540 100 1540 180 {}
N 1540 180 1540 260 {}
N 1540 260 1550 260 {}
C {lab_pin.sym} 1540 180 2 0 {name=l1044 sig_type=std_logic lab=div}
C {dither.sym} 1650 260 0 0 {name=x13}
C {lab_pin.sym} 1550 280 0 0 {name=l1250 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1550 300 0 0 {name=l1251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1550 320 0 0 {name=l1252 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1750 280 2 0 {name=l1253 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1750 300 2 0 {name=l1254 sig_type=std_logic lab=vss}
N 1750 260 1780 260 {}
N 1780 260 1780 200 {}
N 1780 200 1780 120 {}
N 1780 120 1800 120 {}
C {lab_wire.sym} 1780 200 0 0 {name=l1255 sig_type=std_logic lab=div_tdc}
N 1780 260 1780 300 {}
C {sg13g2_pr/cap_cpara.sym} 1780 330 0 0 {name=Cw21 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1780 360 0 0 {name=l1256 sig_type=std_logic lab=vss}
T {DIV into the TDC through the same cell held at code 4, so it comes} 1560 400 0 0 0.2 0.2 {}
T {as late as REF at its mean code and the restart still lands in the TDC's range} 1560 420 0 0 0.2 0.2 {}
C {tdc.sym} 1900 100 0 0 {name=x7}
C {dither.sym} 1650 -120 0 0 {name=x12}
C {lab_pin.sym} 1550 -120 0 0 {name=l1045 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1550 -100 0 0 {name=l1257 sig_type=std_logic lab=dither[2]}
C {lab_pin.sym} 1550 -80 0 0 {name=l1258 sig_type=std_logic lab=dither[1]}
C {lab_pin.sym} 1550 -60 0 0 {name=l1259 sig_type=std_logic lab=dither[0]}
C {lab_pin.sym} 1750 -100 2 0 {name=l1260 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1750 -80 2 0 {name=l1261 sig_type=std_logic lab=vss}
N 1750 -120 1780 -120 {}
N 1780 -120 1780 0 {}
N 1780 0 1780 100 {}
N 1780 100 1800 100 {}
C {lab_wire.sym} 1780 0 0 0 {name=l1262 sig_type=std_logic lab=ref_tdc}
N 1780 0 1840 0 {}
C {sg13g2_pr/cap_cpara.sym} 1840 30 0 0 {name=Cw20 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1840 60 0 0 {name=l1263 sig_type=std_logic lab=vss}
T {dither: REF into the TDC alone, later by the logic's code each cycle;} 1560 -220 0 0 0.2 0.2 {}
T {the divider's phase reset and the retime keep the undelayed REF} 1560 -200 0 0 0.2 0.2 {}
T {3 fF each, as the cells sit beside the TDC's inputs} 1560 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 900 2 0 {name=l1046 sig_type=std_logic lab=refr}
C {lab_pin.sym} 2000 920 2 0 {name=l1047 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 940 2 0 {name=l1048 sig_type=std_logic lab=vss}
C {retime.sym} 2300 80 0 0 {name=x8}
C {lab_pin.sym} 2200 80 0 0 {name=l1049 sig_type=std_logic lab=ref}
N 2000 100 2200 100 {}
C {lab_wire.sym} 2100 100 0 0 {name=l1050 sig_type=std_logic lab=t[39]}
C {lab_pin.sym} 2400 100 2 0 {name=l1051 sig_type=std_logic lab=word[39]}
N 2000 120 2200 120 {}
C {lab_wire.sym} 2100 120 0 0 {name=l1052 sig_type=std_logic lab=t[38]}
C {lab_pin.sym} 2400 120 2 0 {name=l1053 sig_type=std_logic lab=word[38]}
N 2000 140 2200 140 {}
C {lab_wire.sym} 2100 140 0 0 {name=l1054 sig_type=std_logic lab=t[37]}
C {lab_pin.sym} 2400 140 2 0 {name=l1055 sig_type=std_logic lab=word[37]}
N 2000 160 2200 160 {}
C {lab_wire.sym} 2100 160 0 0 {name=l1056 sig_type=std_logic lab=t[36]}
C {lab_pin.sym} 2400 160 2 0 {name=l1057 sig_type=std_logic lab=word[36]}
N 2000 180 2200 180 {}
C {lab_wire.sym} 2100 180 0 0 {name=l1058 sig_type=std_logic lab=t[35]}
C {lab_pin.sym} 2400 180 2 0 {name=l1059 sig_type=std_logic lab=word[35]}
N 2000 200 2200 200 {}
C {lab_wire.sym} 2100 200 0 0 {name=l1060 sig_type=std_logic lab=t[34]}
C {lab_pin.sym} 2400 200 2 0 {name=l1061 sig_type=std_logic lab=word[34]}
N 2000 220 2200 220 {}
C {lab_wire.sym} 2100 220 0 0 {name=l1062 sig_type=std_logic lab=t[33]}
C {lab_pin.sym} 2400 220 2 0 {name=l1063 sig_type=std_logic lab=word[33]}
N 2000 240 2200 240 {}
C {lab_wire.sym} 2100 240 0 0 {name=l1064 sig_type=std_logic lab=t[32]}
C {lab_pin.sym} 2400 240 2 0 {name=l1065 sig_type=std_logic lab=word[32]}
N 2000 260 2200 260 {}
C {lab_wire.sym} 2100 260 0 0 {name=l1066 sig_type=std_logic lab=t[31]}
C {lab_pin.sym} 2400 260 2 0 {name=l1067 sig_type=std_logic lab=word[31]}
N 2000 280 2200 280 {}
C {lab_wire.sym} 2100 280 0 0 {name=l1068 sig_type=std_logic lab=t[30]}
C {lab_pin.sym} 2400 280 2 0 {name=l1069 sig_type=std_logic lab=word[30]}
N 2000 300 2200 300 {}
C {lab_wire.sym} 2100 300 0 0 {name=l1070 sig_type=std_logic lab=t[29]}
C {lab_pin.sym} 2400 300 2 0 {name=l1071 sig_type=std_logic lab=word[29]}
N 2000 320 2200 320 {}
C {lab_wire.sym} 2100 320 0 0 {name=l1072 sig_type=std_logic lab=t[28]}
C {lab_pin.sym} 2400 320 2 0 {name=l1073 sig_type=std_logic lab=word[28]}
N 2000 340 2200 340 {}
C {lab_wire.sym} 2100 340 0 0 {name=l1074 sig_type=std_logic lab=t[27]}
C {lab_pin.sym} 2400 340 2 0 {name=l1075 sig_type=std_logic lab=word[27]}
N 2000 360 2200 360 {}
C {lab_wire.sym} 2100 360 0 0 {name=l1076 sig_type=std_logic lab=t[26]}
C {lab_pin.sym} 2400 360 2 0 {name=l1077 sig_type=std_logic lab=word[26]}
N 2000 380 2200 380 {}
C {lab_wire.sym} 2100 380 0 0 {name=l1078 sig_type=std_logic lab=t[25]}
C {lab_pin.sym} 2400 380 2 0 {name=l1079 sig_type=std_logic lab=word[25]}
N 2000 400 2200 400 {}
C {lab_wire.sym} 2100 400 0 0 {name=l1080 sig_type=std_logic lab=t[24]}
C {lab_pin.sym} 2400 400 2 0 {name=l1081 sig_type=std_logic lab=word[24]}
N 2000 420 2200 420 {}
C {lab_wire.sym} 2100 420 0 0 {name=l1082 sig_type=std_logic lab=t[23]}
C {lab_pin.sym} 2400 420 2 0 {name=l1083 sig_type=std_logic lab=word[23]}
N 2000 440 2200 440 {}
C {lab_wire.sym} 2100 440 0 0 {name=l1084 sig_type=std_logic lab=t[22]}
C {lab_pin.sym} 2400 440 2 0 {name=l1085 sig_type=std_logic lab=word[22]}
N 2000 460 2200 460 {}
C {lab_wire.sym} 2100 460 0 0 {name=l1086 sig_type=std_logic lab=t[21]}
C {lab_pin.sym} 2400 460 2 0 {name=l1087 sig_type=std_logic lab=word[21]}
N 2000 480 2200 480 {}
C {lab_wire.sym} 2100 480 0 0 {name=l1088 sig_type=std_logic lab=t[20]}
C {lab_pin.sym} 2400 480 2 0 {name=l1089 sig_type=std_logic lab=word[20]}
N 2000 500 2200 500 {}
C {lab_wire.sym} 2100 500 0 0 {name=l1090 sig_type=std_logic lab=t[19]}
C {lab_pin.sym} 2400 500 2 0 {name=l1091 sig_type=std_logic lab=word[19]}
N 2000 520 2200 520 {}
C {lab_wire.sym} 2100 520 0 0 {name=l1092 sig_type=std_logic lab=t[18]}
C {lab_pin.sym} 2400 520 2 0 {name=l1093 sig_type=std_logic lab=word[18]}
N 2000 540 2200 540 {}
C {lab_wire.sym} 2100 540 0 0 {name=l1094 sig_type=std_logic lab=t[17]}
C {lab_pin.sym} 2400 540 2 0 {name=l1095 sig_type=std_logic lab=word[17]}
N 2000 560 2200 560 {}
C {lab_wire.sym} 2100 560 0 0 {name=l1096 sig_type=std_logic lab=t[16]}
C {lab_pin.sym} 2400 560 2 0 {name=l1097 sig_type=std_logic lab=word[16]}
N 2000 580 2200 580 {}
C {lab_wire.sym} 2100 580 0 0 {name=l1098 sig_type=std_logic lab=t[15]}
C {lab_pin.sym} 2400 580 2 0 {name=l1099 sig_type=std_logic lab=word[15]}
N 2000 600 2200 600 {}
C {lab_wire.sym} 2100 600 0 0 {name=l1100 sig_type=std_logic lab=t[14]}
C {lab_pin.sym} 2400 600 2 0 {name=l1101 sig_type=std_logic lab=word[14]}
N 2000 620 2200 620 {}
C {lab_wire.sym} 2100 620 0 0 {name=l1102 sig_type=std_logic lab=t[13]}
C {lab_pin.sym} 2400 620 2 0 {name=l1103 sig_type=std_logic lab=word[13]}
N 2000 640 2200 640 {}
C {lab_wire.sym} 2100 640 0 0 {name=l1104 sig_type=std_logic lab=t[12]}
C {lab_pin.sym} 2400 640 2 0 {name=l1105 sig_type=std_logic lab=word[12]}
N 2000 660 2200 660 {}
C {lab_wire.sym} 2100 660 0 0 {name=l1106 sig_type=std_logic lab=t[11]}
C {lab_pin.sym} 2400 660 2 0 {name=l1107 sig_type=std_logic lab=word[11]}
N 2000 680 2200 680 {}
C {lab_wire.sym} 2100 680 0 0 {name=l1108 sig_type=std_logic lab=t[10]}
C {lab_pin.sym} 2400 680 2 0 {name=l1109 sig_type=std_logic lab=word[10]}
N 2000 700 2200 700 {}
C {lab_wire.sym} 2100 700 0 0 {name=l1110 sig_type=std_logic lab=t[9]}
C {lab_pin.sym} 2400 700 2 0 {name=l1111 sig_type=std_logic lab=word[9]}
N 2000 720 2200 720 {}
C {lab_wire.sym} 2100 720 0 0 {name=l1112 sig_type=std_logic lab=t[8]}
C {lab_pin.sym} 2400 720 2 0 {name=l1113 sig_type=std_logic lab=word[8]}
N 2000 740 2200 740 {}
C {lab_wire.sym} 2100 740 0 0 {name=l1114 sig_type=std_logic lab=t[7]}
C {lab_pin.sym} 2400 740 2 0 {name=l1115 sig_type=std_logic lab=word[7]}
N 2000 760 2200 760 {}
C {lab_wire.sym} 2100 760 0 0 {name=l1116 sig_type=std_logic lab=t[6]}
C {lab_pin.sym} 2400 760 2 0 {name=l1117 sig_type=std_logic lab=word[6]}
N 2000 780 2200 780 {}
C {lab_wire.sym} 2100 780 0 0 {name=l1118 sig_type=std_logic lab=t[5]}
C {lab_pin.sym} 2400 780 2 0 {name=l1119 sig_type=std_logic lab=word[5]}
N 2000 800 2200 800 {}
C {lab_wire.sym} 2100 800 0 0 {name=l1120 sig_type=std_logic lab=t[4]}
C {lab_pin.sym} 2400 800 2 0 {name=l1121 sig_type=std_logic lab=word[4]}
N 2000 820 2200 820 {}
C {lab_wire.sym} 2100 820 0 0 {name=l1122 sig_type=std_logic lab=t[3]}
C {lab_pin.sym} 2400 820 2 0 {name=l1123 sig_type=std_logic lab=word[3]}
N 2000 840 2200 840 {}
C {lab_wire.sym} 2100 840 0 0 {name=l1124 sig_type=std_logic lab=t[2]}
C {lab_pin.sym} 2400 840 2 0 {name=l1125 sig_type=std_logic lab=word[2]}
N 2000 860 2200 860 {}
C {lab_wire.sym} 2100 860 0 0 {name=l1126 sig_type=std_logic lab=t[1]}
C {lab_pin.sym} 2400 860 2 0 {name=l1127 sig_type=std_logic lab=word[1]}
N 2000 880 2200 880 {}
C {lab_wire.sym} 2100 880 0 0 {name=l1128 sig_type=std_logic lab=t[0]}
C {lab_pin.sym} 2400 880 2 0 {name=l1129 sig_type=std_logic lab=word[0]}
C {lab_pin.sym} 2400 80 2 0 {name=l1130 sig_type=std_logic lab=ckr}
C {lab_pin.sym} 2400 900 2 0 {name=l1131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2400 920 2 0 {name=l1132 sig_type=std_logic lab=vss}
T {t: 40 arbiters to the retime bank} 1820 1000 0 0 0.2 0.2 {}
C {div2.sym} 1400 1250 0 0 {name=x9}
T {vcml at vdd in the product} 1320 1340 0 0 0.2 0.2 {}
N 1100 1160 1200 1160 {}
N 1200 1160 1200 1200 {}
N 1200 1200 1300 1200 {}
C {lab_wire.sym} 1150 1160 0 0 {name=l1133 sig_type=std_logic lab=buf0_p}
N 1100 1180 1180 1180 {}
N 1180 1180 1180 1220 {}
N 1180 1220 1300 1220 {}
C {lab_wire.sym} 1240 1220 0 0 {name=l1134 sig_type=std_logic lab=buf0_n}
C {sg13g2_pr/cap_cpara.sym} 1130 1130 2 0 {name=Cw10 model=cparasitic C=5f spiceprefix=X}
N 1130 1100 1130 1090 {}
C {lab_pin.sym} 1130 1090 0 0 {name=l1135 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1210 1250 0 0 {name=Cw11 model=cparasitic C=5f spiceprefix=X}
N 1210 1280 1210 1290 {}
C {lab_pin.sym} 1210 1290 0 0 {name=l1136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 1240 2 0 {name=l1137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 1260 2 0 {name=l1138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 1280 2 0 {name=l1139 sig_type=std_logic lab=vss}
C {fabric_buffer.sym} 1900 1200 0 0 {name=x10}
C {wdclk.sym} 1900 1450 0 0 {name=x11}
N 1500 1200 1640 1200 {}
N 1640 1200 1640 1170 {}
N 1640 1170 1800 1170 {}
N 1640 1200 1640 1400 {}
N 1640 1400 1800 1400 {}
N 1500 1220 1680 1220 {}
N 1680 1220 1680 1190 {}
N 1680 1190 1800 1190 {}
N 1680 1220 1680 1420 {}
N 1680 1420 1800 1420 {}
C {lab_wire.sym} 1570 1200 0 0 {name=l1140 sig_type=std_logic lab=half_p}
C {lab_wire.sym} 1720 1190 0 0 {name=l1141 sig_type=std_logic lab=half_n}
C {sg13g2_pr/cap_cpara.sym} 1540 1170 2 0 {name=Cw12 model=cparasitic C=5f spiceprefix=X}
N 1540 1140 1540 1130 {}
C {lab_pin.sym} 1540 1130 0 0 {name=l1142 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1250 0 0 {name=Cw13 model=cparasitic C=5f spiceprefix=X}
N 1600 1280 1600 1290 {}
C {lab_pin.sym} 1600 1290 0 0 {name=l1143 sig_type=std_logic lab=vss}
T {5 fF each from div2 to the fabric buffer and the watchdog clock} 1300 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1200 0 0 {name=C1 model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
N 2000 1170 2160 1170 {}
C {lab_pin.sym} 2160 1170 2 0 {name=l1144 sig_type=std_logic lab=clk_fabric}
N 2100 1230 2100 1250 {}
C {lab_pin.sym} 2100 1250 0 0 {name=l1145 sig_type=std_logic lab=vss}
T {fabric load: 1 pF, 25.82 um square} 2120 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 1190 2 0 {name=l1146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 1210 2 0 {name=l1147 sig_type=std_logic lab=vss}
N 2000 1400 2060 1400 {}
C {lab_pin.sym} 2060 1400 2 0 {name=l1148 sig_type=std_logic lab=wdclk}
C {lab_pin.sym} 2000 1420 2 0 {name=l1149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 1440 2 0 {name=l1150 sig_type=std_logic lab=vss}
T {div2 divided by 16 clocks the logic's LOR watchdog} 1820 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=Cw6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l1151 sig_type=std_logic lab=dco_p}
C {lab_pin.sym} 0 1830 0 0 {name=l1152 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1800 0 0 {name=Cw7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 1770 0 0 {name=l1153 sig_type=std_logic lab=dco_n}
C {lab_pin.sym} 200 1830 0 0 {name=l1154 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1800 0 0 {name=Cw14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 1770 0 0 {name=l1155 sig_type=std_logic lab=div}
C {lab_pin.sym} 400 1830 0 0 {name=l1156 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1800 0 0 {name=Cw15 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 600 1770 0 0 {name=l1157 sig_type=std_logic lab=ref}
C {lab_pin.sym} 600 1830 0 0 {name=l1158 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1800 0 0 {name=Cw16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l1159 sig_type=std_logic lab=ckr}
C {lab_pin.sym} 800 1830 0 0 {name=l1160 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1800 0 0 {name=Cw17[7:0] model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 1770 0 0 {name=l1161 sig_type=std_logic lab=ring[7:0]}
C {lab_pin.sym} 1000 1830 0 0 {name=l1162 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1800 0 0 {name=Cw18 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 0 {name=l1163 sig_type=std_logic lab=refr}
C {lab_pin.sym} 1200 1830 0 0 {name=l1164 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 1800 0 0 {name=Cw19 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 1770 0 0 {name=l1165 sig_type=std_logic lab=wdclk}
C {lab_pin.sym} 1400 1830 0 0 {name=l1166 sig_type=std_logic lab=vss}
T {wire loads of 5 fF from the tank to both buffers and from div to the tdc, 15 fF as ref runs to the divider, tdc and retime,} 0 1860 0 0 0.2 0.2 {}
T {5 fF for ckr to the logic, and 10 fF each for the ring taps, refr and wdclk to the logic} 0 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2000 0 0 {name=Ct0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l1167 sig_type=std_logic lab=t[39]}
C {lab_pin.sym} 0 2030 0 0 {name=l1168 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 2000 0 0 {name=Ct1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 150 1970 0 0 {name=l1169 sig_type=std_logic lab=t[38]}
C {lab_pin.sym} 150 2030 0 0 {name=l1170 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 2000 0 0 {name=Ct2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1970 0 0 {name=l1171 sig_type=std_logic lab=t[37]}
C {lab_pin.sym} 300 2030 0 0 {name=l1172 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 450 2000 0 0 {name=Ct3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 450 1970 0 0 {name=l1173 sig_type=std_logic lab=t[36]}
C {lab_pin.sym} 450 2030 0 0 {name=l1174 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2000 0 0 {name=Ct4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 1970 0 0 {name=l1175 sig_type=std_logic lab=t[35]}
C {lab_pin.sym} 600 2030 0 0 {name=l1176 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 2000 0 0 {name=Ct5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 750 1970 0 0 {name=l1177 sig_type=std_logic lab=t[34]}
C {lab_pin.sym} 750 2030 0 0 {name=l1178 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 2000 0 0 {name=Ct6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 1970 0 0 {name=l1179 sig_type=std_logic lab=t[33]}
C {lab_pin.sym} 900 2030 0 0 {name=l1180 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 2000 0 0 {name=Ct7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1050 1970 0 0 {name=l1181 sig_type=std_logic lab=t[32]}
C {lab_pin.sym} 1050 2030 0 0 {name=l1182 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2000 0 0 {name=Ct8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1970 0 0 {name=l1183 sig_type=std_logic lab=t[31]}
C {lab_pin.sym} 1200 2030 0 0 {name=l1184 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1350 2000 0 0 {name=Ct9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1350 1970 0 0 {name=l1185 sig_type=std_logic lab=t[30]}
C {lab_pin.sym} 1350 2030 0 0 {name=l1186 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 2000 0 0 {name=Ct10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1970 0 0 {name=l1187 sig_type=std_logic lab=t[29]}
C {lab_pin.sym} 1500 2030 0 0 {name=l1188 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1650 2000 0 0 {name=Ct11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1650 1970 0 0 {name=l1189 sig_type=std_logic lab=t[28]}
C {lab_pin.sym} 1650 2030 0 0 {name=l1190 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 2000 0 0 {name=Ct12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 1970 0 0 {name=l1191 sig_type=std_logic lab=t[27]}
C {lab_pin.sym} 1800 2030 0 0 {name=l1192 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1950 2000 0 0 {name=Ct13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1950 1970 0 0 {name=l1193 sig_type=std_logic lab=t[26]}
C {lab_pin.sym} 1950 2030 0 0 {name=l1194 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 2000 0 0 {name=Ct14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 1970 0 0 {name=l1195 sig_type=std_logic lab=t[25]}
C {lab_pin.sym} 2100 2030 0 0 {name=l1196 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2250 2000 0 0 {name=Ct15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2250 1970 0 0 {name=l1197 sig_type=std_logic lab=t[24]}
C {lab_pin.sym} 2250 2030 0 0 {name=l1198 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 2000 0 0 {name=Ct16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 1970 0 0 {name=l1199 sig_type=std_logic lab=t[23]}
C {lab_pin.sym} 2400 2030 0 0 {name=l1200 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2550 2000 0 0 {name=Ct17 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2550 1970 0 0 {name=l1201 sig_type=std_logic lab=t[22]}
C {lab_pin.sym} 2550 2030 0 0 {name=l1202 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 2000 0 0 {name=Ct18 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2700 1970 0 0 {name=l1203 sig_type=std_logic lab=t[21]}
C {lab_pin.sym} 2700 2030 0 0 {name=l1204 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2850 2000 0 0 {name=Ct19 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2850 1970 0 0 {name=l1205 sig_type=std_logic lab=t[20]}
C {lab_pin.sym} 2850 2030 0 0 {name=l1206 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2160 0 0 {name=Ct20 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 2130 0 0 {name=l1207 sig_type=std_logic lab=t[19]}
C {lab_pin.sym} 0 2190 0 0 {name=l1208 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 2160 0 0 {name=Ct21 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 150 2130 0 0 {name=l1209 sig_type=std_logic lab=t[18]}
C {lab_pin.sym} 150 2190 0 0 {name=l1210 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 2160 0 0 {name=Ct22 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 2130 0 0 {name=l1211 sig_type=std_logic lab=t[17]}
C {lab_pin.sym} 300 2190 0 0 {name=l1212 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 450 2160 0 0 {name=Ct23 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 450 2130 0 0 {name=l1213 sig_type=std_logic lab=t[16]}
C {lab_pin.sym} 450 2190 0 0 {name=l1214 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2160 0 0 {name=Ct24 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 2130 0 0 {name=l1215 sig_type=std_logic lab=t[15]}
C {lab_pin.sym} 600 2190 0 0 {name=l1216 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 2160 0 0 {name=Ct25 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 750 2130 0 0 {name=l1217 sig_type=std_logic lab=t[14]}
C {lab_pin.sym} 750 2190 0 0 {name=l1218 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 2160 0 0 {name=Ct26 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 2130 0 0 {name=l1219 sig_type=std_logic lab=t[13]}
C {lab_pin.sym} 900 2190 0 0 {name=l1220 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 2160 0 0 {name=Ct27 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1050 2130 0 0 {name=l1221 sig_type=std_logic lab=t[12]}
C {lab_pin.sym} 1050 2190 0 0 {name=l1222 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2160 0 0 {name=Ct28 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 2130 0 0 {name=l1223 sig_type=std_logic lab=t[11]}
C {lab_pin.sym} 1200 2190 0 0 {name=l1224 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1350 2160 0 0 {name=Ct29 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1350 2130 0 0 {name=l1225 sig_type=std_logic lab=t[10]}
C {lab_pin.sym} 1350 2190 0 0 {name=l1226 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 2160 0 0 {name=Ct30 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 2130 0 0 {name=l1227 sig_type=std_logic lab=t[9]}
C {lab_pin.sym} 1500 2190 0 0 {name=l1228 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1650 2160 0 0 {name=Ct31 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1650 2130 0 0 {name=l1229 sig_type=std_logic lab=t[8]}
C {lab_pin.sym} 1650 2190 0 0 {name=l1230 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 2160 0 0 {name=Ct32 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 2130 0 0 {name=l1231 sig_type=std_logic lab=t[7]}
C {lab_pin.sym} 1800 2190 0 0 {name=l1232 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1950 2160 0 0 {name=Ct33 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1950 2130 0 0 {name=l1233 sig_type=std_logic lab=t[6]}
C {lab_pin.sym} 1950 2190 0 0 {name=l1234 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 2160 0 0 {name=Ct34 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 2130 0 0 {name=l1235 sig_type=std_logic lab=t[5]}
C {lab_pin.sym} 2100 2190 0 0 {name=l1236 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2250 2160 0 0 {name=Ct35 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2250 2130 0 0 {name=l1237 sig_type=std_logic lab=t[4]}
C {lab_pin.sym} 2250 2190 0 0 {name=l1238 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 2160 0 0 {name=Ct36 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 2130 0 0 {name=l1239 sig_type=std_logic lab=t[3]}
C {lab_pin.sym} 2400 2190 0 0 {name=l1240 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2550 2160 0 0 {name=Ct37 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2550 2130 0 0 {name=l1241 sig_type=std_logic lab=t[2]}
C {lab_pin.sym} 2550 2190 0 0 {name=l1242 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 2160 0 0 {name=Ct38 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2700 2130 0 0 {name=l1243 sig_type=std_logic lab=t[1]}
C {lab_pin.sym} 2700 2190 0 0 {name=l1244 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2850 2160 0 0 {name=Ct39 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2850 2130 0 0 {name=l1245 sig_type=std_logic lab=t[0]}
C {lab_pin.sym} 2850 2190 0 0 {name=l1246 sig_type=std_logic lab=vss}
T {2 fF per bit on the t bus to the retime bank} 0 2320 0 0 0.2 0.2 {}
