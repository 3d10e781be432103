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
C {opin.sym} -600 1160 0 0 {name=p58 lab=clk_fabric}
C {opin.sym} -600 1180 0 0 {name=p59 lab=dco_p}
C {opin.sym} -600 1200 0 0 {name=p60 lab=dco_n}
C {iopin.sym} -600 1220 0 0 {name=p61 lab=vdd}
C {iopin.sym} -600 1240 0 0 {name=p62 lab=vss}
C {bias.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 120 0 0 0 {name=l1 lab=ib_dco}
C {lab_pin.sym} 120 30 0 0 {name=l2 lab=ib_buf1}
C {lab_pin.sym} 120 60 0 0 {name=l3 lab=ib_buf0}
C {lab_pin.sym} 120 90 0 0 {name=l4 lab=ib_psc}
C {lab_pin.sym} 120 120 0 0 {name=l5 lab=ib_div2}
C {lab_pin.sym} -120 40 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -120 100 0 0 {name=l7 lab=vss}
C {code_shown.sym} 400 -40 0 0 {name=s1 only_toplevel=false value="xcoil dco_p dco_n vdd coil"}
T {coil: hand SPICE pi model, no symbol, centre tap to vdd} 400 40 0 0 0.2 0.2 {}
C {dco.sym} 800 0 0 0 {name=x3}
C {lab_pin.sym} 940 -20 0 0 {name=l8 lab=dco_p}
C {lab_pin.sym} 940 20 0 0 {name=l9 lab=dco_n}
C {lab_pin.sym} 660 -140 0 0 {name=l10 lab=coarse[4]}
C {lab_pin.sym} 660 -120 0 0 {name=l11 lab=coarse[3]}
C {lab_pin.sym} 660 -100 0 0 {name=l12 lab=coarse[2]}
C {lab_pin.sym} 660 -80 0 0 {name=l13 lab=coarse[1]}
C {lab_pin.sym} 660 -60 0 0 {name=l14 lab=coarse[0]}
C {lab_pin.sym} 660 -40 0 0 {name=l15 lab=fine[7]}
C {lab_pin.sym} 660 -20 0 0 {name=l16 lab=fine[6]}
C {lab_pin.sym} 660 0 0 0 {name=l17 lab=fine[5]}
C {lab_pin.sym} 660 20 0 0 {name=l18 lab=fine[4]}
C {lab_pin.sym} 660 40 0 0 {name=l19 lab=fine[3]}
C {lab_pin.sym} 660 60 0 0 {name=l20 lab=fine[2]}
C {lab_pin.sym} 660 80 0 0 {name=l21 lab=fine[1]}
C {lab_pin.sym} 660 100 0 0 {name=l22 lab=fine[0]}
C {lab_pin.sym} 660 120 0 0 {name=l23 lab=ib_dco}
C {lab_pin.sym} 800 -200 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 800 200 0 0 {name=l25 lab=vss}
C {dco_buffer.sym} 1200 0 0 0 {name=x4}
C {lab_pin.sym} 1100 -40 0 0 {name=l26 lab=dco_p}
C {lab_pin.sym} 1100 -20 0 0 {name=l27 lab=dco_n}
C {lab_pin.sym} 1300 -40 0 0 {name=l28 lab=buf1_p}
C {lab_pin.sym} 1300 -20 0 0 {name=l29 lab=buf1_n}
C {lab_pin.sym} 1100 0 0 0 {name=l30 lab=ib_buf1}
C {lab_pin.sym} 1300 0 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1300 20 0 0 {name=l32 lab=vss}
T {buffer to the divider} 1120 -120 0 0 0.2 0.2 {}
C {dco_buffer.sym} 1600 0 0 0 {name=x5}
C {lab_pin.sym} 1500 -40 0 0 {name=l33 lab=dco_p}
C {lab_pin.sym} 1500 -20 0 0 {name=l34 lab=dco_n}
C {lab_pin.sym} 1700 -40 0 0 {name=l35 lab=buf0_p}
C {lab_pin.sym} 1700 -20 0 0 {name=l36 lab=buf0_n}
C {lab_pin.sym} 1500 0 0 0 {name=l37 lab=ib_buf0}
C {lab_pin.sym} 1700 0 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1700 20 0 0 {name=l39 lab=vss}
T {buffer to div2} 1520 -120 0 0 0.2 0.2 {}
C {divider.sym} 0 800 0 0 {name=x6}
C {lab_pin.sym} -120 800 0 0 {name=l40 lab=buf1_p}
C {lab_pin.sym} -120 820 0 0 {name=l41 lab=buf1_n}
C {lab_pin.sym} -120 840 0 0 {name=l42 lab=s}
C {lab_pin.sym} -120 860 0 0 {name=l43 lab=ref}
C {lab_pin.sym} -120 880 0 0 {name=l44 lab=arm}
C {lab_pin.sym} 120 800 0 0 {name=l45 lab=div}
C {lab_pin.sym} -120 900 0 0 {name=l46 lab=ib_psc}
C {lab_pin.sym} 120 820 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 120 840 0 0 {name=l48 lab=vss}
C {tdc.sym} 400 800 0 0 {name=x7}
C {lab_pin.sym} 300 800 0 0 {name=l49 lab=ref}
C {lab_pin.sym} 300 820 0 0 {name=l50 lab=div}
C {lab_pin.sym} 500 800 0 0 {name=l51 lab=t[39]}
C {lab_pin.sym} 500 820 0 0 {name=l52 lab=t[38]}
C {lab_pin.sym} 500 840 0 0 {name=l53 lab=t[37]}
C {lab_pin.sym} 500 860 0 0 {name=l54 lab=t[36]}
C {lab_pin.sym} 500 880 0 0 {name=l55 lab=t[35]}
C {lab_pin.sym} 500 900 0 0 {name=l56 lab=t[34]}
C {lab_pin.sym} 500 920 0 0 {name=l57 lab=t[33]}
C {lab_pin.sym} 500 940 0 0 {name=l58 lab=t[32]}
C {lab_pin.sym} 500 960 0 0 {name=l59 lab=t[31]}
C {lab_pin.sym} 500 980 0 0 {name=l60 lab=t[30]}
C {lab_pin.sym} 500 1000 0 0 {name=l61 lab=t[29]}
C {lab_pin.sym} 500 1020 0 0 {name=l62 lab=t[28]}
C {lab_pin.sym} 500 1040 0 0 {name=l63 lab=t[27]}
C {lab_pin.sym} 500 1060 0 0 {name=l64 lab=t[26]}
C {lab_pin.sym} 500 1080 0 0 {name=l65 lab=t[25]}
C {lab_pin.sym} 500 1100 0 0 {name=l66 lab=t[24]}
C {lab_pin.sym} 500 1120 0 0 {name=l67 lab=t[23]}
C {lab_pin.sym} 500 1140 0 0 {name=l68 lab=t[22]}
C {lab_pin.sym} 500 1160 0 0 {name=l69 lab=t[21]}
C {lab_pin.sym} 500 1180 0 0 {name=l70 lab=t[20]}
C {lab_pin.sym} 500 1200 0 0 {name=l71 lab=t[19]}
C {lab_pin.sym} 500 1220 0 0 {name=l72 lab=t[18]}
C {lab_pin.sym} 500 1240 0 0 {name=l73 lab=t[17]}
C {lab_pin.sym} 500 1260 0 0 {name=l74 lab=t[16]}
C {lab_pin.sym} 500 1280 0 0 {name=l75 lab=t[15]}
C {lab_pin.sym} 500 1300 0 0 {name=l76 lab=t[14]}
C {lab_pin.sym} 500 1320 0 0 {name=l77 lab=t[13]}
C {lab_pin.sym} 500 1340 0 0 {name=l78 lab=t[12]}
C {lab_pin.sym} 500 1360 0 0 {name=l79 lab=t[11]}
C {lab_pin.sym} 500 1380 0 0 {name=l80 lab=t[10]}
C {lab_pin.sym} 500 1400 0 0 {name=l81 lab=t[9]}
C {lab_pin.sym} 500 1420 0 0 {name=l82 lab=t[8]}
C {lab_pin.sym} 500 1440 0 0 {name=l83 lab=t[7]}
C {lab_pin.sym} 500 1460 0 0 {name=l84 lab=t[6]}
C {lab_pin.sym} 500 1480 0 0 {name=l85 lab=t[5]}
C {lab_pin.sym} 500 1500 0 0 {name=l86 lab=t[4]}
C {lab_pin.sym} 500 1520 0 0 {name=l87 lab=t[3]}
C {lab_pin.sym} 500 1540 0 0 {name=l88 lab=t[2]}
C {lab_pin.sym} 500 1560 0 0 {name=l89 lab=t[1]}
C {lab_pin.sym} 500 1580 0 0 {name=l90 lab=t[0]}
C {lab_pin.sym} 500 1600 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 500 1620 0 0 {name=l92 lab=vss}
C {retime.sym} 800 800 0 0 {name=x8}
C {lab_pin.sym} 700 800 0 0 {name=l93 lab=ref}
C {lab_pin.sym} 700 820 0 0 {name=l94 lab=t[39]}
C {lab_pin.sym} 700 840 0 0 {name=l95 lab=t[38]}
C {lab_pin.sym} 700 860 0 0 {name=l96 lab=t[37]}
C {lab_pin.sym} 700 880 0 0 {name=l97 lab=t[36]}
C {lab_pin.sym} 700 900 0 0 {name=l98 lab=t[35]}
C {lab_pin.sym} 700 920 0 0 {name=l99 lab=t[34]}
C {lab_pin.sym} 700 940 0 0 {name=l100 lab=t[33]}
C {lab_pin.sym} 700 960 0 0 {name=l101 lab=t[32]}
C {lab_pin.sym} 700 980 0 0 {name=l102 lab=t[31]}
C {lab_pin.sym} 700 1000 0 0 {name=l103 lab=t[30]}
C {lab_pin.sym} 700 1020 0 0 {name=l104 lab=t[29]}
C {lab_pin.sym} 700 1040 0 0 {name=l105 lab=t[28]}
C {lab_pin.sym} 700 1060 0 0 {name=l106 lab=t[27]}
C {lab_pin.sym} 700 1080 0 0 {name=l107 lab=t[26]}
C {lab_pin.sym} 700 1100 0 0 {name=l108 lab=t[25]}
C {lab_pin.sym} 700 1120 0 0 {name=l109 lab=t[24]}
C {lab_pin.sym} 700 1140 0 0 {name=l110 lab=t[23]}
C {lab_pin.sym} 700 1160 0 0 {name=l111 lab=t[22]}
C {lab_pin.sym} 700 1180 0 0 {name=l112 lab=t[21]}
C {lab_pin.sym} 700 1200 0 0 {name=l113 lab=t[20]}
C {lab_pin.sym} 700 1220 0 0 {name=l114 lab=t[19]}
C {lab_pin.sym} 700 1240 0 0 {name=l115 lab=t[18]}
C {lab_pin.sym} 700 1260 0 0 {name=l116 lab=t[17]}
C {lab_pin.sym} 700 1280 0 0 {name=l117 lab=t[16]}
C {lab_pin.sym} 700 1300 0 0 {name=l118 lab=t[15]}
C {lab_pin.sym} 700 1320 0 0 {name=l119 lab=t[14]}
C {lab_pin.sym} 700 1340 0 0 {name=l120 lab=t[13]}
C {lab_pin.sym} 700 1360 0 0 {name=l121 lab=t[12]}
C {lab_pin.sym} 700 1380 0 0 {name=l122 lab=t[11]}
C {lab_pin.sym} 700 1400 0 0 {name=l123 lab=t[10]}
C {lab_pin.sym} 700 1420 0 0 {name=l124 lab=t[9]}
C {lab_pin.sym} 700 1440 0 0 {name=l125 lab=t[8]}
C {lab_pin.sym} 700 1460 0 0 {name=l126 lab=t[7]}
C {lab_pin.sym} 700 1480 0 0 {name=l127 lab=t[6]}
C {lab_pin.sym} 700 1500 0 0 {name=l128 lab=t[5]}
C {lab_pin.sym} 700 1520 0 0 {name=l129 lab=t[4]}
C {lab_pin.sym} 700 1540 0 0 {name=l130 lab=t[3]}
C {lab_pin.sym} 700 1560 0 0 {name=l131 lab=t[2]}
C {lab_pin.sym} 700 1580 0 0 {name=l132 lab=t[1]}
C {lab_pin.sym} 700 1600 0 0 {name=l133 lab=t[0]}
C {lab_pin.sym} 900 800 0 0 {name=l134 lab=ckr}
C {lab_pin.sym} 900 820 0 0 {name=l135 lab=word[39]}
C {lab_pin.sym} 900 840 0 0 {name=l136 lab=word[38]}
C {lab_pin.sym} 900 860 0 0 {name=l137 lab=word[37]}
C {lab_pin.sym} 900 880 0 0 {name=l138 lab=word[36]}
C {lab_pin.sym} 900 900 0 0 {name=l139 lab=word[35]}
C {lab_pin.sym} 900 920 0 0 {name=l140 lab=word[34]}
C {lab_pin.sym} 900 940 0 0 {name=l141 lab=word[33]}
C {lab_pin.sym} 900 960 0 0 {name=l142 lab=word[32]}
C {lab_pin.sym} 900 980 0 0 {name=l143 lab=word[31]}
C {lab_pin.sym} 900 1000 0 0 {name=l144 lab=word[30]}
C {lab_pin.sym} 900 1020 0 0 {name=l145 lab=word[29]}
C {lab_pin.sym} 900 1040 0 0 {name=l146 lab=word[28]}
C {lab_pin.sym} 900 1060 0 0 {name=l147 lab=word[27]}
C {lab_pin.sym} 900 1080 0 0 {name=l148 lab=word[26]}
C {lab_pin.sym} 900 1100 0 0 {name=l149 lab=word[25]}
C {lab_pin.sym} 900 1120 0 0 {name=l150 lab=word[24]}
C {lab_pin.sym} 900 1140 0 0 {name=l151 lab=word[23]}
C {lab_pin.sym} 900 1160 0 0 {name=l152 lab=word[22]}
C {lab_pin.sym} 900 1180 0 0 {name=l153 lab=word[21]}
C {lab_pin.sym} 900 1200 0 0 {name=l154 lab=word[20]}
C {lab_pin.sym} 900 1220 0 0 {name=l155 lab=word[19]}
C {lab_pin.sym} 900 1240 0 0 {name=l156 lab=word[18]}
C {lab_pin.sym} 900 1260 0 0 {name=l157 lab=word[17]}
C {lab_pin.sym} 900 1280 0 0 {name=l158 lab=word[16]}
C {lab_pin.sym} 900 1300 0 0 {name=l159 lab=word[15]}
C {lab_pin.sym} 900 1320 0 0 {name=l160 lab=word[14]}
C {lab_pin.sym} 900 1340 0 0 {name=l161 lab=word[13]}
C {lab_pin.sym} 900 1360 0 0 {name=l162 lab=word[12]}
C {lab_pin.sym} 900 1380 0 0 {name=l163 lab=word[11]}
C {lab_pin.sym} 900 1400 0 0 {name=l164 lab=word[10]}
C {lab_pin.sym} 900 1420 0 0 {name=l165 lab=word[9]}
C {lab_pin.sym} 900 1440 0 0 {name=l166 lab=word[8]}
C {lab_pin.sym} 900 1460 0 0 {name=l167 lab=word[7]}
C {lab_pin.sym} 900 1480 0 0 {name=l168 lab=word[6]}
C {lab_pin.sym} 900 1500 0 0 {name=l169 lab=word[5]}
C {lab_pin.sym} 900 1520 0 0 {name=l170 lab=word[4]}
C {lab_pin.sym} 900 1540 0 0 {name=l171 lab=word[3]}
C {lab_pin.sym} 900 1560 0 0 {name=l172 lab=word[2]}
C {lab_pin.sym} 900 1580 0 0 {name=l173 lab=word[1]}
C {lab_pin.sym} 900 1600 0 0 {name=l174 lab=word[0]}
C {lab_pin.sym} 900 1620 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 900 1640 0 0 {name=l176 lab=vss}
C {div2.sym} 1200 800 0 0 {name=x9}
C {lab_pin.sym} 1100 750 0 0 {name=l177 lab=buf0_p}
C {lab_pin.sym} 1100 770 0 0 {name=l178 lab=buf0_n}
C {lab_pin.sym} 1300 750 0 0 {name=l179 lab=half_p}
C {lab_pin.sym} 1300 770 0 0 {name=l180 lab=half_n}
C {lab_pin.sym} 1100 790 0 0 {name=l181 lab=ib_div2}
C {lab_pin.sym} 1300 790 0 0 {name=l182 lab=vdd}
C {lab_pin.sym} 1300 810 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 1300 830 0 0 {name=l184 lab=vss}
T {vcml at vdd in the product} 1120 680 0 0 0.2 0.2 {}
C {fabric_buffer.sym} 1600 800 0 0 {name=x10}
C {lab_pin.sym} 1500 770 0 0 {name=l185 lab=half_p}
C {lab_pin.sym} 1500 790 0 0 {name=l186 lab=half_n}
C {lab_pin.sym} 1700 770 0 0 {name=l187 lab=clk_fabric}
C {lab_pin.sym} 1700 790 0 0 {name=l188 lab=vdd}
C {lab_pin.sym} 1700 810 0 0 {name=l189 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 800 0 0 {name=C1 model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 770 0 0 {name=l190 lab=clk_fabric}
C {lab_pin.sym} 2000 830 0 0 {name=l191 lab=vss}
T {fabric load: 1 pF, 25.82 um square} 2020 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1400 0 0 {name=Cw1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l192 lab=ib_dco}
C {lab_pin.sym} 0 1430 0 0 {name=l193 lab=vss}
T {wire load: bias lines cross the block, 10 fF each} 20 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1400 0 0 {name=Cw2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 1370 0 0 {name=l194 lab=ib_buf1}
C {lab_pin.sym} 200 1430 0 0 {name=l195 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1400 0 0 {name=Cw3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 1370 0 0 {name=l196 lab=ib_buf0}
C {lab_pin.sym} 400 1430 0 0 {name=l197 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1400 0 0 {name=Cw4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 1370 0 0 {name=l198 lab=ib_psc}
C {lab_pin.sym} 600 1430 0 0 {name=l199 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1400 0 0 {name=Cw5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=l200 lab=ib_div2}
C {lab_pin.sym} 800 1430 0 0 {name=l201 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1400 0 0 {name=Cw6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 1370 0 0 {name=l202 lab=dco_p}
C {lab_pin.sym} 1000 1430 0 0 {name=l203 lab=vss}
T {wire load: tank to both buffers, 5 fF} 1020 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1400 0 0 {name=Cw7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 0 {name=l204 lab=dco_n}
C {lab_pin.sym} 1200 1430 0 0 {name=l205 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 1400 0 0 {name=Cw8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 1370 0 0 {name=l206 lab=buf1_p}
C {lab_pin.sym} 1400 1430 0 0 {name=l207 lab=vss}
T {wire load: buffer outputs, 5 fF} 1420 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1600 0 0 {name=Cw9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l208 lab=buf1_n}
C {lab_pin.sym} 0 1630 0 0 {name=l209 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1600 0 0 {name=Cw10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 1570 0 0 {name=l210 lab=buf0_p}
C {lab_pin.sym} 200 1630 0 0 {name=l211 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1600 0 0 {name=Cw11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 1570 0 0 {name=l212 lab=buf0_n}
C {lab_pin.sym} 400 1630 0 0 {name=l213 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1600 0 0 {name=Cw12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 1570 0 0 {name=l214 lab=half_p}
C {lab_pin.sym} 600 1630 0 0 {name=l215 lab=vss}
T {wire load: div2 to fabric buffer, 3 fF} 620 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1600 0 0 {name=Cw13 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l216 lab=half_n}
C {lab_pin.sym} 800 1630 0 0 {name=l217 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1600 0 0 {name=Cw14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 1570 0 0 {name=l218 lab=div}
C {lab_pin.sym} 1000 1630 0 0 {name=l219 lab=vss}
T {wire load: div to the tdc, 5 fF} 1020 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1600 0 0 {name=Cw15 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 0 {name=l220 lab=ref}
C {lab_pin.sym} 1200 1630 0 0 {name=l221 lab=vss}
T {wire load: ref runs to divider, tdc and retime, 15 fF} 1220 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1600 0 0 {name=Cw16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 1570 0 0 {name=l222 lab=ckr}
C {lab_pin.sym} 1400 1630 0 0 {name=l223 lab=vss}
T {wire load: ckr to the logic, 5 fF} 1420 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1900 0 0 {name=Ct0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1870 0 0 {name=l224 lab=t[39]}
C {lab_pin.sym} 0 1930 0 0 {name=l225 lab=vss}
T {wire load: t bus to retime, 2 fF a bit} 20 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 1900 0 0 {name=Ct1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 100 1870 0 0 {name=l226 lab=t[38]}
C {lab_pin.sym} 100 1930 0 0 {name=l227 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1900 0 0 {name=Ct2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 1870 0 0 {name=l228 lab=t[37]}
C {lab_pin.sym} 200 1930 0 0 {name=l229 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1900 0 0 {name=Ct3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1870 0 0 {name=l230 lab=t[36]}
C {lab_pin.sym} 300 1930 0 0 {name=l231 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1900 0 0 {name=Ct4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 1870 0 0 {name=l232 lab=t[35]}
C {lab_pin.sym} 400 1930 0 0 {name=l233 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 1900 0 0 {name=Ct5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 1870 0 0 {name=l234 lab=t[34]}
C {lab_pin.sym} 500 1930 0 0 {name=l235 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1900 0 0 {name=Ct6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 1870 0 0 {name=l236 lab=t[33]}
C {lab_pin.sym} 600 1930 0 0 {name=l237 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 1900 0 0 {name=Ct7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 700 1870 0 0 {name=l238 lab=t[32]}
C {lab_pin.sym} 700 1930 0 0 {name=l239 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1900 0 0 {name=Ct8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 1870 0 0 {name=l240 lab=t[31]}
C {lab_pin.sym} 800 1930 0 0 {name=l241 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1900 0 0 {name=Ct9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 1870 0 0 {name=l242 lab=t[30]}
C {lab_pin.sym} 900 1930 0 0 {name=l243 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1900 0 0 {name=Ct10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 1870 0 0 {name=l244 lab=t[29]}
C {lab_pin.sym} 1000 1930 0 0 {name=l245 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 1900 0 0 {name=Ct11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 1870 0 0 {name=l246 lab=t[28]}
C {lab_pin.sym} 1100 1930 0 0 {name=l247 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1900 0 0 {name=Ct12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1870 0 0 {name=l248 lab=t[27]}
C {lab_pin.sym} 1200 1930 0 0 {name=l249 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 1900 0 0 {name=Ct13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 1870 0 0 {name=l250 lab=t[26]}
C {lab_pin.sym} 1300 1930 0 0 {name=l251 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 1900 0 0 {name=Ct14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 1870 0 0 {name=l252 lab=t[25]}
C {lab_pin.sym} 1400 1930 0 0 {name=l253 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1900 0 0 {name=Ct15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1870 0 0 {name=l254 lab=t[24]}
C {lab_pin.sym} 1500 1930 0 0 {name=l255 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1900 0 0 {name=Ct16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 1870 0 0 {name=l256 lab=t[23]}
C {lab_pin.sym} 1600 1930 0 0 {name=l257 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 1900 0 0 {name=Ct17 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1700 1870 0 0 {name=l258 lab=t[22]}
C {lab_pin.sym} 1700 1930 0 0 {name=l259 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1900 0 0 {name=Ct18 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 1870 0 0 {name=l260 lab=t[21]}
C {lab_pin.sym} 1800 1930 0 0 {name=l261 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 1900 0 0 {name=Ct19 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1900 1870 0 0 {name=l262 lab=t[20]}
C {lab_pin.sym} 1900 1930 0 0 {name=l263 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2050 0 0 {name=Ct20 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 2020 0 0 {name=l264 lab=t[19]}
C {lab_pin.sym} 0 2080 0 0 {name=l265 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 2050 0 0 {name=Ct21 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 100 2020 0 0 {name=l266 lab=t[18]}
C {lab_pin.sym} 100 2080 0 0 {name=l267 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 2050 0 0 {name=Ct22 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 2020 0 0 {name=l268 lab=t[17]}
C {lab_pin.sym} 200 2080 0 0 {name=l269 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 2050 0 0 {name=Ct23 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 2020 0 0 {name=l270 lab=t[16]}
C {lab_pin.sym} 300 2080 0 0 {name=l271 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 2050 0 0 {name=Ct24 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 2020 0 0 {name=l272 lab=t[15]}
C {lab_pin.sym} 400 2080 0 0 {name=l273 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 2050 0 0 {name=Ct25 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 2020 0 0 {name=l274 lab=t[14]}
C {lab_pin.sym} 500 2080 0 0 {name=l275 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2050 0 0 {name=Ct26 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 2020 0 0 {name=l276 lab=t[13]}
C {lab_pin.sym} 600 2080 0 0 {name=l277 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 2050 0 0 {name=Ct27 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 700 2020 0 0 {name=l278 lab=t[12]}
C {lab_pin.sym} 700 2080 0 0 {name=l279 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 2050 0 0 {name=Ct28 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 2020 0 0 {name=l280 lab=t[11]}
C {lab_pin.sym} 800 2080 0 0 {name=l281 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 2050 0 0 {name=Ct29 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 2020 0 0 {name=l282 lab=t[10]}
C {lab_pin.sym} 900 2080 0 0 {name=l283 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 2050 0 0 {name=Ct30 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 2020 0 0 {name=l284 lab=t[9]}
C {lab_pin.sym} 1000 2080 0 0 {name=l285 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 2050 0 0 {name=Ct31 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 2020 0 0 {name=l286 lab=t[8]}
C {lab_pin.sym} 1100 2080 0 0 {name=l287 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2050 0 0 {name=Ct32 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 2020 0 0 {name=l288 lab=t[7]}
C {lab_pin.sym} 1200 2080 0 0 {name=l289 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 2050 0 0 {name=Ct33 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 2020 0 0 {name=l290 lab=t[6]}
C {lab_pin.sym} 1300 2080 0 0 {name=l291 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 2050 0 0 {name=Ct34 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 2020 0 0 {name=l292 lab=t[5]}
C {lab_pin.sym} 1400 2080 0 0 {name=l293 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 2050 0 0 {name=Ct35 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 2020 0 0 {name=l294 lab=t[4]}
C {lab_pin.sym} 1500 2080 0 0 {name=l295 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 2050 0 0 {name=Ct36 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 2020 0 0 {name=l296 lab=t[3]}
C {lab_pin.sym} 1600 2080 0 0 {name=l297 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 2050 0 0 {name=Ct37 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1700 2020 0 0 {name=l298 lab=t[2]}
C {lab_pin.sym} 1700 2080 0 0 {name=l299 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 2050 0 0 {name=Ct38 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 2020 0 0 {name=l300 lab=t[1]}
C {lab_pin.sym} 1800 2080 0 0 {name=l301 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 2050 0 0 {name=Ct39 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1900 2020 0 0 {name=l302 lab=t[0]}
C {lab_pin.sym} 1900 2080 0 0 {name=l303 lab=vss}
