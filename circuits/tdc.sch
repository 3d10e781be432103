v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Vernier TDC: DIV starts the slow line and REF, through a replica of the release path, the fast line} -400 -1900 0 0 0.3 0.3 {}
T {input buffers: REF and DIV alike, 1/0.5 um} -260 -1500 0 0 0.2 0.2 {}
T {release replica: 4 inverters on 2.2/0.5 um load gates, 375 ps at tt; about 115 ps per um on all four gates} 260 -1500 0 0 0.2 0.2 {}
T {offset: two sections of 8140 ohm rppd into a 1/0.5 um gate put half a DCO period and 20 steps after} 1240 -1430 0 0 0.2 0.2 {}
T {the release replica; they move less with the corner than the inverters do. The sense-amplifier stages} 1240 -1400 0 0 0.2 0.2 {}
T {balance with DIV about 60 ps later than the TSPC arbiters did, so the sections are 8140 rather than 10000 ohm} 1240 -1370 0 0 0.2 0.2 {}
T {The refr tap copies REF after the release replica, ahead of the offset, for the logic's band-search window} 1420 -1820 0 0 0.25 0.25 {}
T {0.3/0.15 um, the smallest gate, adds 0.3 fF to rel4 (about 2 ps); 1/0.5 um drive 10 fF of wire to the logic in about 60 ps} 1420 -1780 0 0 0.2 0.2 {}
T {40 stages, ten a row: DIV starts the slow line and REF the fast line; t[k] is set when DIV reached stage k first} 300 -390 0 0 0.2 0.2 {}
T {dummy: the last fast tap sees a next stage too} 3350 950 0 0 0.2 0.2 {}
T {1 fF of local wire on each front node, 1.3 fF on rel4} -420 -1130 0 0 0.2 0.2 {}
C {ipin.sym} -400 -1200 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -700 0 0 {name=p2 lab=div}
C {opin.sym} 1900 -1600 0 0 {name=p45 lab=refr}
C {iopin.sym} -400 -200 0 0 {name=p43 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p44 lab=vss}
C {lab_pin.sym} -340 -200 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -340 -160 0 0 {name=l2 sig_type=std_logic lab=vss}
C {opin.sym} -400 -100 0 0 {name=p3 lab=t[39]}
C {lab_pin.sym} -340 -100 0 0 {name=l3 sig_type=std_logic lab=t[39]}
C {opin.sym} -400 -60 0 0 {name=p4 lab=t[38]}
C {lab_pin.sym} -340 -60 0 0 {name=l4 sig_type=std_logic lab=t[38]}
C {opin.sym} -400 -20 0 0 {name=p5 lab=t[37]}
C {lab_pin.sym} -340 -20 0 0 {name=l5 sig_type=std_logic lab=t[37]}
C {opin.sym} -400 20 0 0 {name=p6 lab=t[36]}
C {lab_pin.sym} -340 20 0 0 {name=l6 sig_type=std_logic lab=t[36]}
C {opin.sym} -400 60 0 0 {name=p7 lab=t[35]}
C {lab_pin.sym} -340 60 0 0 {name=l7 sig_type=std_logic lab=t[35]}
C {opin.sym} -400 100 0 0 {name=p8 lab=t[34]}
C {lab_pin.sym} -340 100 0 0 {name=l8 sig_type=std_logic lab=t[34]}
C {opin.sym} -400 140 0 0 {name=p9 lab=t[33]}
C {lab_pin.sym} -340 140 0 0 {name=l9 sig_type=std_logic lab=t[33]}
C {opin.sym} -400 180 0 0 {name=p10 lab=t[32]}
C {lab_pin.sym} -340 180 0 0 {name=l10 sig_type=std_logic lab=t[32]}
C {opin.sym} -400 220 0 0 {name=p11 lab=t[31]}
C {lab_pin.sym} -340 220 0 0 {name=l11 sig_type=std_logic lab=t[31]}
C {opin.sym} -400 260 0 0 {name=p12 lab=t[30]}
C {lab_pin.sym} -340 260 0 0 {name=l12 sig_type=std_logic lab=t[30]}
C {opin.sym} -400 300 0 0 {name=p13 lab=t[29]}
C {lab_pin.sym} -340 300 0 0 {name=l13 sig_type=std_logic lab=t[29]}
C {opin.sym} -400 340 0 0 {name=p14 lab=t[28]}
C {lab_pin.sym} -340 340 0 0 {name=l14 sig_type=std_logic lab=t[28]}
C {opin.sym} -400 380 0 0 {name=p15 lab=t[27]}
C {lab_pin.sym} -340 380 0 0 {name=l15 sig_type=std_logic lab=t[27]}
C {opin.sym} -400 420 0 0 {name=p16 lab=t[26]}
C {lab_pin.sym} -340 420 0 0 {name=l16 sig_type=std_logic lab=t[26]}
C {opin.sym} -400 460 0 0 {name=p17 lab=t[25]}
C {lab_pin.sym} -340 460 0 0 {name=l17 sig_type=std_logic lab=t[25]}
C {opin.sym} -400 500 0 0 {name=p18 lab=t[24]}
C {lab_pin.sym} -340 500 0 0 {name=l18 sig_type=std_logic lab=t[24]}
C {opin.sym} -400 540 0 0 {name=p19 lab=t[23]}
C {lab_pin.sym} -340 540 0 0 {name=l19 sig_type=std_logic lab=t[23]}
C {opin.sym} -400 580 0 0 {name=p20 lab=t[22]}
C {lab_pin.sym} -340 580 0 0 {name=l20 sig_type=std_logic lab=t[22]}
C {opin.sym} -400 620 0 0 {name=p21 lab=t[21]}
C {lab_pin.sym} -340 620 0 0 {name=l21 sig_type=std_logic lab=t[21]}
C {opin.sym} -400 660 0 0 {name=p22 lab=t[20]}
C {lab_pin.sym} -340 660 0 0 {name=l22 sig_type=std_logic lab=t[20]}
C {opin.sym} -400 700 0 0 {name=p23 lab=t[19]}
C {lab_pin.sym} -340 700 0 0 {name=l23 sig_type=std_logic lab=t[19]}
C {opin.sym} -400 740 0 0 {name=p24 lab=t[18]}
C {lab_pin.sym} -340 740 0 0 {name=l24 sig_type=std_logic lab=t[18]}
C {opin.sym} -400 780 0 0 {name=p25 lab=t[17]}
C {lab_pin.sym} -340 780 0 0 {name=l25 sig_type=std_logic lab=t[17]}
C {opin.sym} -400 820 0 0 {name=p26 lab=t[16]}
C {lab_pin.sym} -340 820 0 0 {name=l26 sig_type=std_logic lab=t[16]}
C {opin.sym} -400 860 0 0 {name=p27 lab=t[15]}
C {lab_pin.sym} -340 860 0 0 {name=l27 sig_type=std_logic lab=t[15]}
C {opin.sym} -400 900 0 0 {name=p28 lab=t[14]}
C {lab_pin.sym} -340 900 0 0 {name=l28 sig_type=std_logic lab=t[14]}
C {opin.sym} -400 940 0 0 {name=p29 lab=t[13]}
C {lab_pin.sym} -340 940 0 0 {name=l29 sig_type=std_logic lab=t[13]}
C {opin.sym} -400 980 0 0 {name=p30 lab=t[12]}
C {lab_pin.sym} -340 980 0 0 {name=l30 sig_type=std_logic lab=t[12]}
C {opin.sym} -400 1020 0 0 {name=p31 lab=t[11]}
C {lab_pin.sym} -340 1020 0 0 {name=l31 sig_type=std_logic lab=t[11]}
C {opin.sym} -400 1060 0 0 {name=p32 lab=t[10]}
C {lab_pin.sym} -340 1060 0 0 {name=l32 sig_type=std_logic lab=t[10]}
C {opin.sym} -400 1100 0 0 {name=p33 lab=t[9]}
C {lab_pin.sym} -340 1100 0 0 {name=l33 sig_type=std_logic lab=t[9]}
C {opin.sym} -400 1140 0 0 {name=p34 lab=t[8]}
C {lab_pin.sym} -340 1140 0 0 {name=l34 sig_type=std_logic lab=t[8]}
C {opin.sym} -400 1180 0 0 {name=p35 lab=t[7]}
C {lab_pin.sym} -340 1180 0 0 {name=l35 sig_type=std_logic lab=t[7]}
C {opin.sym} -400 1220 0 0 {name=p36 lab=t[6]}
C {lab_pin.sym} -340 1220 0 0 {name=l36 sig_type=std_logic lab=t[6]}
C {opin.sym} -400 1260 0 0 {name=p37 lab=t[5]}
C {lab_pin.sym} -340 1260 0 0 {name=l37 sig_type=std_logic lab=t[5]}
C {opin.sym} -400 1300 0 0 {name=p38 lab=t[4]}
C {lab_pin.sym} -340 1300 0 0 {name=l38 sig_type=std_logic lab=t[4]}
C {opin.sym} -400 1340 0 0 {name=p39 lab=t[3]}
C {lab_pin.sym} -340 1340 0 0 {name=l39 sig_type=std_logic lab=t[3]}
C {opin.sym} -400 1380 0 0 {name=p40 lab=t[2]}
C {lab_pin.sym} -340 1380 0 0 {name=l40 sig_type=std_logic lab=t[2]}
C {opin.sym} -400 1420 0 0 {name=p41 lab=t[1]}
C {lab_pin.sym} -340 1420 0 0 {name=l41 sig_type=std_logic lab=t[1]}
C {opin.sym} -400 1460 0 0 {name=p42 lab=t[0]}
C {lab_pin.sym} -340 1460 0 0 {name=l42 sig_type=std_logic lab=t[0]}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -1280 0 0 {name=MPR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -1120 0 0 {name=MNR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -1330 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -160 -1280 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -1070 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} -160 -1120 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -1280 0 0 {name=MPR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -1120 0 0 {name=MNR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -1330 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -1280 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 -1070 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -1120 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -110 -1140 0 0 {name=CWref_b model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -110 -1090 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_wire.sym} -150 -1200 0 0 {name=l52 sig_type=std_logic lab=ref_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -1280 0 0 {name=MPL1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -1120 0 0 {name=MNL1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -1330 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -1280 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -1070 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -1120 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 110 -1140 0 0 {name=CWr0 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 110 -1090 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_wire.sym} 80 -1200 0 0 {name=l58 sig_type=std_logic lab=r0}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -1280 0 0 {name=MPL2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -1120 0 0 {name=MNL2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -1330 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -1280 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -1070 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 -1120 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 350 -1140 0 0 {name=CWL1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 350 -1090 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -1100 0 0 {name=ML1 l=0.5u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -1150 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -1050 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 -1100 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_wire.sym} 320 -1200 0 0 {name=l67 sig_type=std_logic lab=rel1}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -1280 0 0 {name=MPL3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -1120 0 0 {name=MNL3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -1330 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -1280 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -1070 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -1120 0 0 {name=l71 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 590 -1140 0 0 {name=CWL2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 590 -1090 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -1100 0 0 {name=ML2 l=0.5u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -1150 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -1050 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 -1100 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_wire.sym} 560 -1200 0 0 {name=l76 sig_type=std_logic lab=rel2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -1280 0 0 {name=MPL4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -1120 0 0 {name=MNL4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -1330 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 -1280 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -1070 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 -1120 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 830 -1140 0 0 {name=CWL3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 830 -1090 0 0 {name=l81 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -1100 0 0 {name=ML3 l=0.5u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -1150 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -1050 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 -1100 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_wire.sym} 800 -1200 0 0 {name=l85 sig_type=std_logic lab=rel3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -1280 0 0 {name=MPO1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -1120 0 0 {name=MNO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -1330 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 -1280 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 -1070 0 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 -1120 0 0 {name=l89 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1070 -1140 0 0 {name=CWL4 model=cparasitic C=1.3f spiceprefix=X}
C {lab_pin.sym} 1070 -1090 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -1100 0 0 {name=ML4 l=0.5u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -1150 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 -1050 0 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 -1100 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1040 -1200 0 0 {name=l94 sig_type=std_logic lab=rel4}
C {sg13g2_pr/rppd.sym} 1360 -1170 0 0 {name=RO1 w=0.5u l=15.654u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 1310 -1140 0 0 {name=CWo1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1310 -1090 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1340 -1200 0 0 {name=l96 sig_type=std_logic lab=o1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -1280 0 0 {name=MPO2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -1120 0 0 {name=MNO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -1330 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 -1280 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -1070 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 -1120 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1430 -1140 0 0 {name=CWo1r model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1430 -1090 0 0 {name=l101 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1490 -1100 0 0 {name=MO1c l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1510 -1150 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1510 -1050 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1530 -1100 0 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1420 -1200 0 0 {name=l105 sig_type=std_logic lab=o1r}
C {sg13g2_pr/rppd.sym} 1680 -1170 0 0 {name=RO2 w=0.5u l=15.654u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 1630 -1140 0 0 {name=CWo2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1630 -1090 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1660 -1200 0 0 {name=l107 sig_type=std_logic lab=o2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -1280 0 0 {name=MPO3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -1120 0 0 {name=MNO3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -1330 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 -1280 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 -1070 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 -1120 0 0 {name=l111 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1750 -1140 0 0 {name=CWo2r model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1750 -1090 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1810 -1100 0 0 {name=MO2c l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1830 -1150 0 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1830 -1050 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1850 -1100 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1740 -1200 0 0 {name=l116 sig_type=std_logic lab=o2r}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -1280 0 0 {name=MPO4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 -1120 0 0 {name=MNO4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 -1330 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 -1280 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 -1070 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2160 -1120 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1950 -1140 0 0 {name=CWo3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1950 -1090 0 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1980 -1200 0 0 {name=l122 sig_type=std_logic lab=o3}
C {sg13g2_pr/cap_cpara.sym} 2190 -1140 0 0 {name=CWfin model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2190 -1090 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2170 -1200 0 0 {name=l124 sig_type=std_logic lab=fin}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -1680 0 0 {name=MPT1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -1520 0 0 {name=MNT1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -1730 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 -1680 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -1470 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 -1520 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -1680 0 0 {name=MPT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -1520 0 0 {name=MNT2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 -1730 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -1680 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 -1470 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 -1520 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 -1540 0 0 {name=CWrefrn model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 1600 -1490 0 0 {name=l133 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1640 -1600 0 0 {name=l134 sig_type=std_logic lab=refrn}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -780 0 0 {name=MPD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -620 0 0 {name=MND1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -830 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -160 -780 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -570 0 0 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} -160 -620 0 0 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -780 0 0 {name=MPD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -620 0 0 {name=MND2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -830 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -780 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 -570 0 0 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -620 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -110 -640 0 0 {name=CWdiv_b model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -110 -590 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_wire.sym} -150 -700 0 0 {name=l144 sig_type=std_logic lab=div_b}
C {sg13g2_pr/cap_cpara.sym} 100 -640 0 0 {name=CWsin model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 100 -590 0 0 {name=l145 sig_type=std_logic lab=vss}
C {lab_wire.sym} 80 -700 0 0 {name=l146 sig_type=std_logic lab=sin}
C {tdc_stage.sym} 400 -300 0 0 {name=x0}
C {lab_pin.sym} 520 -260 0 0 {name=l147 sig_type=std_logic lab=t[0]}
C {lab_pin.sym} 520 -240 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -220 0 0 {name=l149 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 700 -300 0 0 {name=x1}
C {lab_pin.sym} 820 -260 0 0 {name=l150 sig_type=std_logic lab=t[1]}
C {lab_pin.sym} 820 -240 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -220 0 0 {name=l152 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 1000 -300 0 0 {name=x2}
C {lab_pin.sym} 1120 -260 0 0 {name=l153 sig_type=std_logic lab=t[2]}
C {lab_pin.sym} 1120 -240 0 0 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -220 0 0 {name=l155 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 1300 -300 0 0 {name=x3}
C {lab_pin.sym} 1420 -260 0 0 {name=l156 sig_type=std_logic lab=t[3]}
C {lab_pin.sym} 1420 -240 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -220 0 0 {name=l158 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 1600 -300 0 0 {name=x4}
C {lab_pin.sym} 1720 -260 0 0 {name=l159 sig_type=std_logic lab=t[4]}
C {lab_pin.sym} 1720 -240 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 -220 0 0 {name=l161 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 1900 -300 0 0 {name=x5}
C {lab_pin.sym} 2020 -260 0 0 {name=l162 sig_type=std_logic lab=t[5]}
C {lab_pin.sym} 2020 -240 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -220 0 0 {name=l164 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 2200 -300 0 0 {name=x6}
C {lab_pin.sym} 2320 -260 0 0 {name=l165 sig_type=std_logic lab=t[6]}
C {lab_pin.sym} 2320 -240 0 0 {name=l166 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 -220 0 0 {name=l167 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 2500 -300 0 0 {name=x7}
C {lab_pin.sym} 2620 -260 0 0 {name=l168 sig_type=std_logic lab=t[7]}
C {lab_pin.sym} 2620 -240 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 -220 0 0 {name=l170 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 2800 -300 0 0 {name=x8}
C {lab_pin.sym} 2920 -260 0 0 {name=l171 sig_type=std_logic lab=t[8]}
C {lab_pin.sym} 2920 -240 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 -220 0 0 {name=l173 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 3100 -300 0 0 {name=x9}
C {lab_pin.sym} 3220 -260 0 0 {name=l174 sig_type=std_logic lab=t[9]}
C {lab_pin.sym} 3220 -240 0 0 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 -220 0 0 {name=l176 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 400 0 0 0 {name=x10}
C {lab_pin.sym} 520 40 0 0 {name=l177 sig_type=std_logic lab=t[10]}
C {lab_pin.sym} 520 60 0 0 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 80 0 0 {name=l179 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 700 0 0 0 {name=x11}
C {lab_pin.sym} 820 40 0 0 {name=l180 sig_type=std_logic lab=t[11]}
C {lab_pin.sym} 820 60 0 0 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 80 0 0 {name=l182 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 1000 0 0 0 {name=x12}
C {lab_pin.sym} 1120 40 0 0 {name=l183 sig_type=std_logic lab=t[12]}
C {lab_pin.sym} 1120 60 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 80 0 0 {name=l185 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 1300 0 0 0 {name=x13}
C {lab_pin.sym} 1420 40 0 0 {name=l186 sig_type=std_logic lab=t[13]}
C {lab_pin.sym} 1420 60 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 80 0 0 {name=l188 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 1600 0 0 0 {name=x14}
C {lab_pin.sym} 1720 40 0 0 {name=l189 sig_type=std_logic lab=t[14]}
C {lab_pin.sym} 1720 60 0 0 {name=l190 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 80 0 0 {name=l191 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 1900 0 0 0 {name=x15}
C {lab_pin.sym} 2020 40 0 0 {name=l192 sig_type=std_logic lab=t[15]}
C {lab_pin.sym} 2020 60 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 80 0 0 {name=l194 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 2200 0 0 0 {name=x16}
C {lab_pin.sym} 2320 40 0 0 {name=l195 sig_type=std_logic lab=t[16]}
C {lab_pin.sym} 2320 60 0 0 {name=l196 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 80 0 0 {name=l197 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 2500 0 0 0 {name=x17}
C {lab_pin.sym} 2620 40 0 0 {name=l198 sig_type=std_logic lab=t[17]}
C {lab_pin.sym} 2620 60 0 0 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 80 0 0 {name=l200 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 2800 0 0 0 {name=x18}
C {lab_pin.sym} 2920 40 0 0 {name=l201 sig_type=std_logic lab=t[18]}
C {lab_pin.sym} 2920 60 0 0 {name=l202 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 80 0 0 {name=l203 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 3100 0 0 0 {name=x19}
C {lab_pin.sym} 3220 40 0 0 {name=l204 sig_type=std_logic lab=t[19]}
C {lab_pin.sym} 3220 60 0 0 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 80 0 0 {name=l206 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 400 300 0 0 {name=x20}
C {lab_pin.sym} 520 340 0 0 {name=l207 sig_type=std_logic lab=t[20]}
C {lab_pin.sym} 520 360 0 0 {name=l208 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 380 0 0 {name=l209 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 700 300 0 0 {name=x21}
C {lab_pin.sym} 820 340 0 0 {name=l210 sig_type=std_logic lab=t[21]}
C {lab_pin.sym} 820 360 0 0 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 380 0 0 {name=l212 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 1000 300 0 0 {name=x22}
C {lab_pin.sym} 1120 340 0 0 {name=l213 sig_type=std_logic lab=t[22]}
C {lab_pin.sym} 1120 360 0 0 {name=l214 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 380 0 0 {name=l215 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 1300 300 0 0 {name=x23}
C {lab_pin.sym} 1420 340 0 0 {name=l216 sig_type=std_logic lab=t[23]}
C {lab_pin.sym} 1420 360 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 380 0 0 {name=l218 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 1600 300 0 0 {name=x24}
C {lab_pin.sym} 1720 340 0 0 {name=l219 sig_type=std_logic lab=t[24]}
C {lab_pin.sym} 1720 360 0 0 {name=l220 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 380 0 0 {name=l221 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 1900 300 0 0 {name=x25}
C {lab_pin.sym} 2020 340 0 0 {name=l222 sig_type=std_logic lab=t[25]}
C {lab_pin.sym} 2020 360 0 0 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 380 0 0 {name=l224 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 2200 300 0 0 {name=x26}
C {lab_pin.sym} 2320 340 0 0 {name=l225 sig_type=std_logic lab=t[26]}
C {lab_pin.sym} 2320 360 0 0 {name=l226 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 380 0 0 {name=l227 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 2500 300 0 0 {name=x27}
C {lab_pin.sym} 2620 340 0 0 {name=l228 sig_type=std_logic lab=t[27]}
C {lab_pin.sym} 2620 360 0 0 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 380 0 0 {name=l230 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 2800 300 0 0 {name=x28}
C {lab_pin.sym} 2920 340 0 0 {name=l231 sig_type=std_logic lab=t[28]}
C {lab_pin.sym} 2920 360 0 0 {name=l232 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 380 0 0 {name=l233 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 3100 300 0 0 {name=x29}
C {lab_pin.sym} 3220 340 0 0 {name=l234 sig_type=std_logic lab=t[29]}
C {lab_pin.sym} 3220 360 0 0 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 380 0 0 {name=l236 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 400 600 0 0 {name=x30}
C {lab_pin.sym} 520 640 0 0 {name=l237 sig_type=std_logic lab=t[30]}
C {lab_pin.sym} 520 660 0 0 {name=l238 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 680 0 0 {name=l239 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 700 600 0 0 {name=x31}
C {lab_pin.sym} 820 640 0 0 {name=l240 sig_type=std_logic lab=t[31]}
C {lab_pin.sym} 820 660 0 0 {name=l241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 680 0 0 {name=l242 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 1000 600 0 0 {name=x32}
C {lab_pin.sym} 1120 640 0 0 {name=l243 sig_type=std_logic lab=t[32]}
C {lab_pin.sym} 1120 660 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 680 0 0 {name=l245 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 1300 600 0 0 {name=x33}
C {lab_pin.sym} 1420 640 0 0 {name=l246 sig_type=std_logic lab=t[33]}
C {lab_pin.sym} 1420 660 0 0 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 680 0 0 {name=l248 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 1600 600 0 0 {name=x34}
C {lab_pin.sym} 1720 640 0 0 {name=l249 sig_type=std_logic lab=t[34]}
C {lab_pin.sym} 1720 660 0 0 {name=l250 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 680 0 0 {name=l251 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 1900 600 0 0 {name=x35}
C {lab_pin.sym} 2020 640 0 0 {name=l252 sig_type=std_logic lab=t[35]}
C {lab_pin.sym} 2020 660 0 0 {name=l253 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 680 0 0 {name=l254 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 2200 600 0 0 {name=x36}
C {lab_pin.sym} 2320 640 0 0 {name=l255 sig_type=std_logic lab=t[36]}
C {lab_pin.sym} 2320 660 0 0 {name=l256 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 680 0 0 {name=l257 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 2500 600 0 0 {name=x37}
C {lab_pin.sym} 2620 640 0 0 {name=l258 sig_type=std_logic lab=t[37]}
C {lab_pin.sym} 2620 660 0 0 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 680 0 0 {name=l260 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 2800 600 0 0 {name=x38}
C {lab_pin.sym} 2920 640 0 0 {name=l261 sig_type=std_logic lab=t[38]}
C {lab_pin.sym} 2920 660 0 0 {name=l262 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 680 0 0 {name=l263 sig_type=std_logic lab=vss}
C {tdc_stage.sym} 3100 600 0 0 {name=x39}
C {lab_pin.sym} 3220 640 0 0 {name=l264 sig_type=std_logic lab=t[39]}
C {lab_pin.sym} 3220 660 0 0 {name=l265 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 680 0 0 {name=l266 sig_type=std_logic lab=vss}
C {lab_wire.sym} 550 -300 0 0 {name=l267 sig_type=std_logic lab=sq0}
C {lab_wire.sym} 550 -280 0 0 {name=l268 sig_type=std_logic lab=fq0}
C {lab_wire.sym} 850 -300 0 0 {name=l269 sig_type=std_logic lab=sq1}
C {lab_wire.sym} 850 -280 0 0 {name=l270 sig_type=std_logic lab=fq1}
C {lab_wire.sym} 1150 -300 0 0 {name=l271 sig_type=std_logic lab=sq2}
C {lab_wire.sym} 1150 -280 0 0 {name=l272 sig_type=std_logic lab=fq2}
C {lab_wire.sym} 1450 -300 0 0 {name=l273 sig_type=std_logic lab=sq3}
C {lab_wire.sym} 1450 -280 0 0 {name=l274 sig_type=std_logic lab=fq3}
C {lab_wire.sym} 1750 -300 0 0 {name=l275 sig_type=std_logic lab=sq4}
C {lab_wire.sym} 1750 -280 0 0 {name=l276 sig_type=std_logic lab=fq4}
C {lab_wire.sym} 2050 -300 0 0 {name=l277 sig_type=std_logic lab=sq5}
C {lab_wire.sym} 2050 -280 0 0 {name=l278 sig_type=std_logic lab=fq5}
C {lab_wire.sym} 2350 -300 0 0 {name=l279 sig_type=std_logic lab=sq6}
C {lab_wire.sym} 2350 -280 0 0 {name=l280 sig_type=std_logic lab=fq6}
C {lab_wire.sym} 2650 -300 0 0 {name=l281 sig_type=std_logic lab=sq7}
C {lab_wire.sym} 2650 -280 0 0 {name=l282 sig_type=std_logic lab=fq7}
C {lab_wire.sym} 2950 -300 0 0 {name=l283 sig_type=std_logic lab=sq8}
C {lab_wire.sym} 2950 -280 0 0 {name=l284 sig_type=std_logic lab=fq8}
C {lab_wire.sym} 3270 -200 0 0 {name=l285 sig_type=std_logic lab=sq9}
C {lab_wire.sym} 3250 -180 0 0 {name=l286 sig_type=std_logic lab=fq9}
C {lab_wire.sym} 550 0 0 0 {name=l287 sig_type=std_logic lab=sq10}
C {lab_wire.sym} 550 20 0 0 {name=l288 sig_type=std_logic lab=fq10}
C {lab_wire.sym} 850 0 0 0 {name=l289 sig_type=std_logic lab=sq11}
C {lab_wire.sym} 850 20 0 0 {name=l290 sig_type=std_logic lab=fq11}
C {lab_wire.sym} 1150 0 0 0 {name=l291 sig_type=std_logic lab=sq12}
C {lab_wire.sym} 1150 20 0 0 {name=l292 sig_type=std_logic lab=fq12}
C {lab_wire.sym} 1450 0 0 0 {name=l293 sig_type=std_logic lab=sq13}
C {lab_wire.sym} 1450 20 0 0 {name=l294 sig_type=std_logic lab=fq13}
C {lab_wire.sym} 1750 0 0 0 {name=l295 sig_type=std_logic lab=sq14}
C {lab_wire.sym} 1750 20 0 0 {name=l296 sig_type=std_logic lab=fq14}
C {lab_wire.sym} 2050 0 0 0 {name=l297 sig_type=std_logic lab=sq15}
C {lab_wire.sym} 2050 20 0 0 {name=l298 sig_type=std_logic lab=fq15}
C {lab_wire.sym} 2350 0 0 0 {name=l299 sig_type=std_logic lab=sq16}
C {lab_wire.sym} 2350 20 0 0 {name=l300 sig_type=std_logic lab=fq16}
C {lab_wire.sym} 2650 0 0 0 {name=l301 sig_type=std_logic lab=sq17}
C {lab_wire.sym} 2650 20 0 0 {name=l302 sig_type=std_logic lab=fq17}
C {lab_wire.sym} 2950 0 0 0 {name=l303 sig_type=std_logic lab=sq18}
C {lab_wire.sym} 2950 20 0 0 {name=l304 sig_type=std_logic lab=fq18}
C {lab_wire.sym} 3270 100 0 0 {name=l305 sig_type=std_logic lab=sq19}
C {lab_wire.sym} 3250 120 0 0 {name=l306 sig_type=std_logic lab=fq19}
C {lab_wire.sym} 550 300 0 0 {name=l307 sig_type=std_logic lab=sq20}
C {lab_wire.sym} 550 320 0 0 {name=l308 sig_type=std_logic lab=fq20}
C {lab_wire.sym} 850 300 0 0 {name=l309 sig_type=std_logic lab=sq21}
C {lab_wire.sym} 850 320 0 0 {name=l310 sig_type=std_logic lab=fq21}
C {lab_wire.sym} 1150 300 0 0 {name=l311 sig_type=std_logic lab=sq22}
C {lab_wire.sym} 1150 320 0 0 {name=l312 sig_type=std_logic lab=fq22}
C {lab_wire.sym} 1450 300 0 0 {name=l313 sig_type=std_logic lab=sq23}
C {lab_wire.sym} 1450 320 0 0 {name=l314 sig_type=std_logic lab=fq23}
C {lab_wire.sym} 1750 300 0 0 {name=l315 sig_type=std_logic lab=sq24}
C {lab_wire.sym} 1750 320 0 0 {name=l316 sig_type=std_logic lab=fq24}
C {lab_wire.sym} 2050 300 0 0 {name=l317 sig_type=std_logic lab=sq25}
C {lab_wire.sym} 2050 320 0 0 {name=l318 sig_type=std_logic lab=fq25}
C {lab_wire.sym} 2350 300 0 0 {name=l319 sig_type=std_logic lab=sq26}
C {lab_wire.sym} 2350 320 0 0 {name=l320 sig_type=std_logic lab=fq26}
C {lab_wire.sym} 2650 300 0 0 {name=l321 sig_type=std_logic lab=sq27}
C {lab_wire.sym} 2650 320 0 0 {name=l322 sig_type=std_logic lab=fq27}
C {lab_wire.sym} 2950 300 0 0 {name=l323 sig_type=std_logic lab=sq28}
C {lab_wire.sym} 2950 320 0 0 {name=l324 sig_type=std_logic lab=fq28}
C {lab_wire.sym} 3270 400 0 0 {name=l325 sig_type=std_logic lab=sq29}
C {lab_wire.sym} 3250 420 0 0 {name=l326 sig_type=std_logic lab=fq29}
C {lab_wire.sym} 550 600 0 0 {name=l327 sig_type=std_logic lab=sq30}
C {lab_wire.sym} 550 620 0 0 {name=l328 sig_type=std_logic lab=fq30}
C {lab_wire.sym} 850 600 0 0 {name=l329 sig_type=std_logic lab=sq31}
C {lab_wire.sym} 850 620 0 0 {name=l330 sig_type=std_logic lab=fq31}
C {lab_wire.sym} 1150 600 0 0 {name=l331 sig_type=std_logic lab=sq32}
C {lab_wire.sym} 1150 620 0 0 {name=l332 sig_type=std_logic lab=fq32}
C {lab_wire.sym} 1450 600 0 0 {name=l333 sig_type=std_logic lab=sq33}
C {lab_wire.sym} 1450 620 0 0 {name=l334 sig_type=std_logic lab=fq33}
C {lab_wire.sym} 1750 600 0 0 {name=l335 sig_type=std_logic lab=sq34}
C {lab_wire.sym} 1750 620 0 0 {name=l336 sig_type=std_logic lab=fq34}
C {lab_wire.sym} 2050 600 0 0 {name=l337 sig_type=std_logic lab=sq35}
C {lab_wire.sym} 2050 620 0 0 {name=l338 sig_type=std_logic lab=fq35}
C {lab_wire.sym} 2350 600 0 0 {name=l339 sig_type=std_logic lab=sq36}
C {lab_wire.sym} 2350 620 0 0 {name=l340 sig_type=std_logic lab=fq36}
C {lab_wire.sym} 2650 600 0 0 {name=l341 sig_type=std_logic lab=sq37}
C {lab_wire.sym} 2650 620 0 0 {name=l342 sig_type=std_logic lab=fq37}
C {lab_wire.sym} 2950 600 0 0 {name=l343 sig_type=std_logic lab=sq38}
C {lab_wire.sym} 2950 620 0 0 {name=l344 sig_type=std_logic lab=fq38}
C {lab_wire.sym} 3260 600 0 0 {name=l345 sig_type=std_logic lab=sq39}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 740 0 0 {name=MPFE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 900 0 0 {name=MNFE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 690 0 0 {name=l346 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3540 740 0 0 {name=l347 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3520 950 0 0 {name=l348 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3540 900 0 0 {name=l349 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3250 720 0 0 {name=l350 sig_type=std_logic lab=fq39}
C {sg13g2_pr/cap_cpara.sym} 3580 880 0 0 {name=CWfend model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 3580 930 0 0 {name=l351 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3620 820 0 0 {name=l352 sig_type=std_logic lab=fend}
N -400 -200 -340 -200 {}
N -400 -160 -340 -160 {}
N -400 -100 -340 -100 {}
N -400 -60 -340 -60 {}
N -400 -20 -340 -20 {}
N -400 20 -340 20 {}
N -400 60 -340 60 {}
N -400 100 -340 100 {}
N -400 140 -340 140 {}
N -400 180 -340 180 {}
N -400 220 -340 220 {}
N -400 260 -340 260 {}
N -400 300 -340 300 {}
N -400 340 -340 340 {}
N -400 380 -340 380 {}
N -400 420 -340 420 {}
N -400 460 -340 460 {}
N -400 500 -340 500 {}
N -400 540 -340 540 {}
N -400 580 -340 580 {}
N -400 620 -340 620 {}
N -400 660 -340 660 {}
N -400 700 -340 700 {}
N -400 740 -340 740 {}
N -400 780 -340 780 {}
N -400 820 -340 820 {}
N -400 860 -340 860 {}
N -400 900 -340 900 {}
N -400 940 -340 940 {}
N -400 980 -340 980 {}
N -400 1020 -340 1020 {}
N -400 1060 -340 1060 {}
N -400 1100 -340 1100 {}
N -400 1140 -340 1140 {}
N -400 1180 -340 1180 {}
N -400 1220 -340 1220 {}
N -400 1260 -340 1260 {}
N -400 1300 -340 1300 {}
N -400 1340 -340 1340 {}
N -400 1380 -340 1380 {}
N -400 1420 -340 1420 {}
N -400 1460 -340 1460 {}
N -220 -1280 -220 -1200 {}
N -220 -1200 -220 -1120 {}
N -180 -1250 -180 -1200 {}
N -180 -1200 -180 -1150 {}
N -180 -1310 -180 -1330 {}
N -180 -1280 -160 -1280 {}
N -180 -1090 -180 -1070 {}
N -180 -1120 -160 -1120 {}
N 20 -1280 20 -1200 {}
N 20 -1200 20 -1120 {}
N 60 -1250 60 -1200 {}
N 60 -1200 60 -1150 {}
N 60 -1310 60 -1330 {}
N 60 -1280 80 -1280 {}
N 60 -1090 60 -1070 {}
N 60 -1120 80 -1120 {}
N -400 -1200 -220 -1200 {}
N -180 -1200 -150 -1200 {}
N -150 -1200 -110 -1200 {}
N -110 -1200 20 -1200 {}
N -110 -1200 -110 -1170 {}
N -110 -1110 -110 -1090 {}
N 260 -1280 260 -1200 {}
N 260 -1200 260 -1120 {}
N 300 -1250 300 -1200 {}
N 300 -1200 300 -1150 {}
N 300 -1310 300 -1330 {}
N 300 -1280 320 -1280 {}
N 300 -1090 300 -1070 {}
N 300 -1120 320 -1120 {}
N 60 -1200 80 -1200 {}
N 80 -1200 110 -1200 {}
N 110 -1200 260 -1200 {}
N 110 -1200 110 -1170 {}
N 110 -1110 110 -1090 {}
N 500 -1280 500 -1200 {}
N 500 -1200 500 -1120 {}
N 540 -1250 540 -1200 {}
N 540 -1200 540 -1150 {}
N 540 -1310 540 -1330 {}
N 540 -1280 560 -1280 {}
N 540 -1090 540 -1070 {}
N 540 -1120 560 -1120 {}
N 300 -1200 320 -1200 {}
N 320 -1200 350 -1200 {}
N 350 -1200 400 -1200 {}
N 400 -1200 500 -1200 {}
N 350 -1200 350 -1170 {}
N 350 -1110 350 -1090 {}
N 400 -1200 400 -1100 {}
N 440 -1130 440 -1150 {}
N 440 -1070 440 -1050 {}
N 440 -1100 460 -1100 {}
N 740 -1280 740 -1200 {}
N 740 -1200 740 -1120 {}
N 780 -1250 780 -1200 {}
N 780 -1200 780 -1150 {}
N 780 -1310 780 -1330 {}
N 780 -1280 800 -1280 {}
N 780 -1090 780 -1070 {}
N 780 -1120 800 -1120 {}
N 540 -1200 560 -1200 {}
N 560 -1200 590 -1200 {}
N 590 -1200 640 -1200 {}
N 640 -1200 740 -1200 {}
N 590 -1200 590 -1170 {}
N 590 -1110 590 -1090 {}
N 640 -1200 640 -1100 {}
N 680 -1130 680 -1150 {}
N 680 -1070 680 -1050 {}
N 680 -1100 700 -1100 {}
N 980 -1280 980 -1200 {}
N 980 -1200 980 -1120 {}
N 1020 -1250 1020 -1200 {}
N 1020 -1200 1020 -1150 {}
N 1020 -1310 1020 -1330 {}
N 1020 -1280 1040 -1280 {}
N 1020 -1090 1020 -1070 {}
N 1020 -1120 1040 -1120 {}
N 780 -1200 800 -1200 {}
N 800 -1200 830 -1200 {}
N 830 -1200 880 -1200 {}
N 880 -1200 980 -1200 {}
N 830 -1200 830 -1170 {}
N 830 -1110 830 -1090 {}
N 880 -1200 880 -1100 {}
N 920 -1130 920 -1150 {}
N 920 -1070 920 -1050 {}
N 920 -1100 940 -1100 {}
N 1220 -1280 1220 -1200 {}
N 1220 -1200 1220 -1120 {}
N 1260 -1250 1260 -1200 {}
N 1260 -1200 1260 -1150 {}
N 1260 -1310 1260 -1330 {}
N 1260 -1280 1280 -1280 {}
N 1260 -1090 1260 -1070 {}
N 1260 -1120 1280 -1120 {}
N 1020 -1200 1040 -1200 {}
N 1040 -1200 1070 -1200 {}
N 1070 -1200 1120 -1200 {}
N 1120 -1200 1180 -1200 {}
N 1180 -1200 1220 -1200 {}
N 1070 -1200 1070 -1170 {}
N 1070 -1110 1070 -1090 {}
N 1120 -1200 1120 -1100 {}
N 1160 -1130 1160 -1150 {}
N 1160 -1070 1160 -1050 {}
N 1160 -1100 1180 -1100 {}
N 1260 -1200 1310 -1200 {}
N 1310 -1200 1340 -1200 {}
N 1340 -1200 1360 -1200 {}
N 1310 -1200 1310 -1170 {}
N 1310 -1110 1310 -1090 {}
N 1540 -1280 1540 -1200 {}
N 1540 -1200 1540 -1120 {}
N 1580 -1250 1580 -1200 {}
N 1580 -1200 1580 -1150 {}
N 1580 -1310 1580 -1330 {}
N 1580 -1280 1600 -1280 {}
N 1580 -1090 1580 -1070 {}
N 1580 -1120 1600 -1120 {}
N 1360 -1140 1400 -1140 {}
N 1400 -1140 1400 -1200 {}
N 1400 -1200 1420 -1200 {}
N 1420 -1200 1430 -1200 {}
N 1430 -1200 1470 -1200 {}
N 1470 -1200 1540 -1200 {}
N 1430 -1200 1430 -1170 {}
N 1430 -1110 1430 -1090 {}
N 1470 -1200 1470 -1100 {}
N 1510 -1130 1510 -1150 {}
N 1510 -1070 1510 -1050 {}
N 1510 -1100 1530 -1100 {}
N 1580 -1200 1630 -1200 {}
N 1630 -1200 1660 -1200 {}
N 1660 -1200 1680 -1200 {}
N 1630 -1200 1630 -1170 {}
N 1630 -1110 1630 -1090 {}
N 1860 -1280 1860 -1200 {}
N 1860 -1200 1860 -1120 {}
N 1900 -1250 1900 -1200 {}
N 1900 -1200 1900 -1150 {}
N 1900 -1310 1900 -1330 {}
N 1900 -1280 1920 -1280 {}
N 1900 -1090 1900 -1070 {}
N 1900 -1120 1920 -1120 {}
N 1680 -1140 1720 -1140 {}
N 1720 -1140 1720 -1200 {}
N 1720 -1200 1740 -1200 {}
N 1740 -1200 1750 -1200 {}
N 1750 -1200 1790 -1200 {}
N 1790 -1200 1860 -1200 {}
N 1750 -1200 1750 -1170 {}
N 1750 -1110 1750 -1090 {}
N 1790 -1200 1790 -1100 {}
N 1830 -1130 1830 -1150 {}
N 1830 -1070 1830 -1050 {}
N 1830 -1100 1850 -1100 {}
N 2100 -1280 2100 -1200 {}
N 2100 -1200 2100 -1120 {}
N 2140 -1250 2140 -1200 {}
N 2140 -1200 2140 -1150 {}
N 2140 -1310 2140 -1330 {}
N 2140 -1280 2160 -1280 {}
N 2140 -1090 2140 -1070 {}
N 2140 -1120 2160 -1120 {}
N 1900 -1200 1950 -1200 {}
N 1950 -1200 1980 -1200 {}
N 1980 -1200 2100 -1200 {}
N 1950 -1200 1950 -1170 {}
N 1950 -1110 1950 -1090 {}
N 2140 -1200 2170 -1200 {}
N 2170 -1200 2190 -1200 {}
N 2190 -1200 2220 -1200 {}
N 2190 -1200 2190 -1170 {}
N 2190 -1110 2190 -1090 {}
N 1480 -1680 1480 -1600 {}
N 1480 -1600 1480 -1520 {}
N 1520 -1650 1520 -1600 {}
N 1520 -1600 1520 -1550 {}
N 1520 -1710 1520 -1730 {}
N 1520 -1680 1540 -1680 {}
N 1520 -1490 1520 -1470 {}
N 1520 -1520 1540 -1520 {}
N 1720 -1680 1720 -1600 {}
N 1720 -1600 1720 -1520 {}
N 1760 -1650 1760 -1600 {}
N 1760 -1600 1760 -1550 {}
N 1760 -1710 1760 -1730 {}
N 1760 -1680 1780 -1680 {}
N 1760 -1490 1760 -1470 {}
N 1760 -1520 1780 -1520 {}
N 1180 -1200 1180 -1600 {}
N 1180 -1600 1480 -1600 {}
N 1520 -1600 1600 -1600 {}
N 1600 -1600 1640 -1600 {}
N 1640 -1600 1720 -1600 {}
N 1760 -1600 1900 -1600 {}
N 1600 -1600 1600 -1570 {}
N 1600 -1510 1600 -1490 {}
N -220 -780 -220 -700 {}
N -220 -700 -220 -620 {}
N -180 -750 -180 -700 {}
N -180 -700 -180 -650 {}
N -180 -810 -180 -830 {}
N -180 -780 -160 -780 {}
N -180 -590 -180 -570 {}
N -180 -620 -160 -620 {}
N 20 -780 20 -700 {}
N 20 -700 20 -620 {}
N 60 -750 60 -700 {}
N 60 -700 60 -650 {}
N 60 -810 60 -830 {}
N 60 -780 80 -780 {}
N 60 -590 60 -570 {}
N 60 -620 80 -620 {}
N -400 -700 -220 -700 {}
N -180 -700 -150 -700 {}
N -150 -700 -110 -700 {}
N -110 -700 20 -700 {}
N -110 -700 -110 -670 {}
N -110 -610 -110 -590 {}
N 60 -700 80 -700 {}
N 80 -700 100 -700 {}
N 100 -700 140 -700 {}
N 100 -700 100 -670 {}
N 100 -610 100 -590 {}
N 500 -260 520 -260 {}
N 500 -240 520 -240 {}
N 500 -220 520 -220 {}
N 800 -260 820 -260 {}
N 800 -240 820 -240 {}
N 800 -220 820 -220 {}
N 1100 -260 1120 -260 {}
N 1100 -240 1120 -240 {}
N 1100 -220 1120 -220 {}
N 1400 -260 1420 -260 {}
N 1400 -240 1420 -240 {}
N 1400 -220 1420 -220 {}
N 1700 -260 1720 -260 {}
N 1700 -240 1720 -240 {}
N 1700 -220 1720 -220 {}
N 2000 -260 2020 -260 {}
N 2000 -240 2020 -240 {}
N 2000 -220 2020 -220 {}
N 2300 -260 2320 -260 {}
N 2300 -240 2320 -240 {}
N 2300 -220 2320 -220 {}
N 2600 -260 2620 -260 {}
N 2600 -240 2620 -240 {}
N 2600 -220 2620 -220 {}
N 2900 -260 2920 -260 {}
N 2900 -240 2920 -240 {}
N 2900 -220 2920 -220 {}
N 3200 -260 3220 -260 {}
N 3200 -240 3220 -240 {}
N 3200 -220 3220 -220 {}
N 500 40 520 40 {}
N 500 60 520 60 {}
N 500 80 520 80 {}
N 800 40 820 40 {}
N 800 60 820 60 {}
N 800 80 820 80 {}
N 1100 40 1120 40 {}
N 1100 60 1120 60 {}
N 1100 80 1120 80 {}
N 1400 40 1420 40 {}
N 1400 60 1420 60 {}
N 1400 80 1420 80 {}
N 1700 40 1720 40 {}
N 1700 60 1720 60 {}
N 1700 80 1720 80 {}
N 2000 40 2020 40 {}
N 2000 60 2020 60 {}
N 2000 80 2020 80 {}
N 2300 40 2320 40 {}
N 2300 60 2320 60 {}
N 2300 80 2320 80 {}
N 2600 40 2620 40 {}
N 2600 60 2620 60 {}
N 2600 80 2620 80 {}
N 2900 40 2920 40 {}
N 2900 60 2920 60 {}
N 2900 80 2920 80 {}
N 3200 40 3220 40 {}
N 3200 60 3220 60 {}
N 3200 80 3220 80 {}
N 500 340 520 340 {}
N 500 360 520 360 {}
N 500 380 520 380 {}
N 800 340 820 340 {}
N 800 360 820 360 {}
N 800 380 820 380 {}
N 1100 340 1120 340 {}
N 1100 360 1120 360 {}
N 1100 380 1120 380 {}
N 1400 340 1420 340 {}
N 1400 360 1420 360 {}
N 1400 380 1420 380 {}
N 1700 340 1720 340 {}
N 1700 360 1720 360 {}
N 1700 380 1720 380 {}
N 2000 340 2020 340 {}
N 2000 360 2020 360 {}
N 2000 380 2020 380 {}
N 2300 340 2320 340 {}
N 2300 360 2320 360 {}
N 2300 380 2320 380 {}
N 2600 340 2620 340 {}
N 2600 360 2620 360 {}
N 2600 380 2620 380 {}
N 2900 340 2920 340 {}
N 2900 360 2920 360 {}
N 2900 380 2920 380 {}
N 3200 340 3220 340 {}
N 3200 360 3220 360 {}
N 3200 380 3220 380 {}
N 500 640 520 640 {}
N 500 660 520 660 {}
N 500 680 520 680 {}
N 800 640 820 640 {}
N 800 660 820 660 {}
N 800 680 820 680 {}
N 1100 640 1120 640 {}
N 1100 660 1120 660 {}
N 1100 680 1120 680 {}
N 1400 640 1420 640 {}
N 1400 660 1420 660 {}
N 1400 680 1420 680 {}
N 1700 640 1720 640 {}
N 1700 660 1720 660 {}
N 1700 680 1720 680 {}
N 2000 640 2020 640 {}
N 2000 660 2020 660 {}
N 2000 680 2020 680 {}
N 2300 640 2320 640 {}
N 2300 660 2320 660 {}
N 2300 680 2320 680 {}
N 2600 640 2620 640 {}
N 2600 660 2620 660 {}
N 2600 680 2620 680 {}
N 2900 640 2920 640 {}
N 2900 660 2920 660 {}
N 2900 680 2920 680 {}
N 3200 640 3220 640 {}
N 3200 660 3220 660 {}
N 3200 680 3220 680 {}
N 500 -300 550 -300 {}
N 550 -300 600 -300 {}
N 500 -280 550 -280 {}
N 550 -280 600 -280 {}
N 800 -300 850 -300 {}
N 850 -300 900 -300 {}
N 800 -280 850 -280 {}
N 850 -280 900 -280 {}
N 1100 -300 1150 -300 {}
N 1150 -300 1200 -300 {}
N 1100 -280 1150 -280 {}
N 1150 -280 1200 -280 {}
N 1400 -300 1450 -300 {}
N 1450 -300 1500 -300 {}
N 1400 -280 1450 -280 {}
N 1450 -280 1500 -280 {}
N 1700 -300 1750 -300 {}
N 1750 -300 1800 -300 {}
N 1700 -280 1750 -280 {}
N 1750 -280 1800 -280 {}
N 2000 -300 2050 -300 {}
N 2050 -300 2100 -300 {}
N 2000 -280 2050 -280 {}
N 2050 -280 2100 -280 {}
N 2300 -300 2350 -300 {}
N 2350 -300 2400 -300 {}
N 2300 -280 2350 -280 {}
N 2350 -280 2400 -280 {}
N 2600 -300 2650 -300 {}
N 2650 -300 2700 -300 {}
N 2600 -280 2650 -280 {}
N 2650 -280 2700 -280 {}
N 2900 -300 2950 -300 {}
N 2950 -300 3000 -300 {}
N 2900 -280 2950 -280 {}
N 2950 -280 3000 -280 {}
N 3200 -300 3270 -300 {}
N 3270 -300 3270 -200 {}
N 3270 -200 3270 -60 {}
N 3270 -60 230 -60 {}
N 230 -60 230 0 {}
N 230 0 300 0 {}
N 3200 -280 3250 -280 {}
N 3250 -280 3250 -180 {}
N 3250 -180 3250 -80 {}
N 3250 -80 250 -80 {}
N 250 -80 250 20 {}
N 250 20 300 20 {}
N 500 0 550 0 {}
N 550 0 600 0 {}
N 500 20 550 20 {}
N 550 20 600 20 {}
N 800 0 850 0 {}
N 850 0 900 0 {}
N 800 20 850 20 {}
N 850 20 900 20 {}
N 1100 0 1150 0 {}
N 1150 0 1200 0 {}
N 1100 20 1150 20 {}
N 1150 20 1200 20 {}
N 1400 0 1450 0 {}
N 1450 0 1500 0 {}
N 1400 20 1450 20 {}
N 1450 20 1500 20 {}
N 1700 0 1750 0 {}
N 1750 0 1800 0 {}
N 1700 20 1750 20 {}
N 1750 20 1800 20 {}
N 2000 0 2050 0 {}
N 2050 0 2100 0 {}
N 2000 20 2050 20 {}
N 2050 20 2100 20 {}
N 2300 0 2350 0 {}
N 2350 0 2400 0 {}
N 2300 20 2350 20 {}
N 2350 20 2400 20 {}
N 2600 0 2650 0 {}
N 2650 0 2700 0 {}
N 2600 20 2650 20 {}
N 2650 20 2700 20 {}
N 2900 0 2950 0 {}
N 2950 0 3000 0 {}
N 2900 20 2950 20 {}
N 2950 20 3000 20 {}
N 3200 0 3270 0 {}
N 3270 0 3270 100 {}
N 3270 100 3270 240 {}
N 3270 240 230 240 {}
N 230 240 230 300 {}
N 230 300 300 300 {}
N 3200 20 3250 20 {}
N 3250 20 3250 120 {}
N 3250 120 3250 220 {}
N 3250 220 250 220 {}
N 250 220 250 320 {}
N 250 320 300 320 {}
N 500 300 550 300 {}
N 550 300 600 300 {}
N 500 320 550 320 {}
N 550 320 600 320 {}
N 800 300 850 300 {}
N 850 300 900 300 {}
N 800 320 850 320 {}
N 850 320 900 320 {}
N 1100 300 1150 300 {}
N 1150 300 1200 300 {}
N 1100 320 1150 320 {}
N 1150 320 1200 320 {}
N 1400 300 1450 300 {}
N 1450 300 1500 300 {}
N 1400 320 1450 320 {}
N 1450 320 1500 320 {}
N 1700 300 1750 300 {}
N 1750 300 1800 300 {}
N 1700 320 1750 320 {}
N 1750 320 1800 320 {}
N 2000 300 2050 300 {}
N 2050 300 2100 300 {}
N 2000 320 2050 320 {}
N 2050 320 2100 320 {}
N 2300 300 2350 300 {}
N 2350 300 2400 300 {}
N 2300 320 2350 320 {}
N 2350 320 2400 320 {}
N 2600 300 2650 300 {}
N 2650 300 2700 300 {}
N 2600 320 2650 320 {}
N 2650 320 2700 320 {}
N 2900 300 2950 300 {}
N 2950 300 3000 300 {}
N 2900 320 2950 320 {}
N 2950 320 3000 320 {}
N 3200 300 3270 300 {}
N 3270 300 3270 400 {}
N 3270 400 3270 540 {}
N 3270 540 230 540 {}
N 230 540 230 600 {}
N 230 600 300 600 {}
N 3200 320 3250 320 {}
N 3250 320 3250 420 {}
N 3250 420 3250 520 {}
N 3250 520 250 520 {}
N 250 520 250 620 {}
N 250 620 300 620 {}
N 500 600 550 600 {}
N 550 600 600 600 {}
N 500 620 550 620 {}
N 550 620 600 620 {}
N 800 600 850 600 {}
N 850 600 900 600 {}
N 800 620 850 620 {}
N 850 620 900 620 {}
N 1100 600 1150 600 {}
N 1150 600 1200 600 {}
N 1100 620 1150 620 {}
N 1150 620 1200 620 {}
N 1400 600 1450 600 {}
N 1450 600 1500 600 {}
N 1400 620 1450 620 {}
N 1450 620 1500 620 {}
N 1700 600 1750 600 {}
N 1750 600 1800 600 {}
N 1700 620 1750 620 {}
N 1750 620 1800 620 {}
N 2000 600 2050 600 {}
N 2050 600 2100 600 {}
N 2000 620 2050 620 {}
N 2050 620 2100 620 {}
N 2300 600 2350 600 {}
N 2350 600 2400 600 {}
N 2300 620 2350 620 {}
N 2350 620 2400 620 {}
N 2600 600 2650 600 {}
N 2650 600 2700 600 {}
N 2600 620 2650 620 {}
N 2650 620 2700 620 {}
N 2900 600 2950 600 {}
N 2950 600 3000 600 {}
N 2900 620 2950 620 {}
N 2950 620 3000 620 {}
N 2220 -1200 2220 -400 {}
N 2220 -400 240 -400 {}
N 240 -400 240 -280 {}
N 240 -280 300 -280 {}
N 140 -700 220 -700 {}
N 220 -700 220 -300 {}
N 220 -300 300 -300 {}
N 3200 600 3260 600 {}
N 3480 740 3480 820 {}
N 3480 820 3480 900 {}
N 3520 770 3520 820 {}
N 3520 820 3520 870 {}
N 3520 710 3520 690 {}
N 3520 740 3540 740 {}
N 3520 930 3520 950 {}
N 3520 900 3540 900 {}
N 3200 620 3250 620 {}
N 3250 620 3250 720 {}
N 3250 720 3250 820 {}
N 3250 820 3480 820 {}
N 3520 820 3580 820 {}
N 3580 820 3620 820 {}
N 3580 820 3580 850 {}
N 3580 910 3580 930 {}
