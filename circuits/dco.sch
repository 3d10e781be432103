v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -600 -400 0 0 {name=p1 lab=outp}
C {opin.sym} -600 -360 0 0 {name=p2 lab=outn}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=coarse[4]}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=coarse[3]}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=coarse[2]}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=coarse[1]}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=coarse[0]}
C {ipin.sym} -600 -120 0 0 {name=p8 lab=fine[7]}
C {ipin.sym} -600 -80 0 0 {name=p9 lab=fine[6]}
C {ipin.sym} -600 -40 0 0 {name=p10 lab=fine[5]}
C {ipin.sym} -600 0 0 0 {name=p11 lab=fine[4]}
C {ipin.sym} -600 40 0 0 {name=p12 lab=fine[3]}
C {ipin.sym} -600 80 0 0 {name=p13 lab=fine[2]}
C {ipin.sym} -600 120 0 0 {name=p14 lab=fine[1]}
C {ipin.sym} -600 160 0 0 {name=p15 lab=fine[0]}
C {ipin.sym} -600 200 0 0 {name=p16 lab=ib}
C {iopin.sym} -600 240 0 0 {name=p17 lab=vdd}
C {iopin.sym} -600 280 0 0 {name=p18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {pair: gm/2 1.7x the lowest band loss at ss, 125 C} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=outn}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 250 0 0 {name=M3 l=0.3u w=4u ng=1 m=55 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 220 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 130 250 0 0 {name=l10 sig_type=std_logic lab=ib}
C {lab_pin.sym} 170 280 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 250 0 0 {name=l12 sig_type=std_logic lab=vss}
T {tail: 55 units for 5.5 mA} 190 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1 model=cap_cmim w=26.2u l=26.2u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 600 30 0 0 {name=l14 sig_type=std_logic lab=outn}
T {fixed tank capacitance, 1.03 pF, sets the top band} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l15 sig_type=std_logic lab=outp}
C {lab_pin.sym} 800 30 0 0 {name=l16 sig_type=std_logic lab=vss}
T {tank line across both banks, 20 fF} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 950 0 0 0 {name=Cw2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 950 -30 0 0 {name=l17 sig_type=std_logic lab=outn}
C {lab_pin.sym} 950 30 0 0 {name=l18 sig_type=std_logic lab=vss}
T {tank line across both banks, 20 fF} 990 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=Cw3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1100 30 0 0 {name=l20 sig_type=std_logic lab=vss}
T {2 fF} 1140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1250 0 0 0 {name=Cw4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1250 -30 0 0 {name=l21 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1250 30 0 0 {name=l22 sig_type=std_logic lab=vss}
T {55 unit gates, 10 fF} 1290 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MPC0a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 720 0 0 {name=l24 sig_type=std_logic lab=coarse[0]}
C {lab_pin.sym} 20 750 0 0 {name=l25 sig_type=std_logic lab=coarse_off0}
C {lab_pin.sym} 20 720 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MNC0a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l27 sig_type=std_logic lab=coarse_off0}
C {lab_pin.sym} -20 880 0 0 {name=l28 sig_type=std_logic lab=coarse[0]}
C {lab_pin.sym} 20 910 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 880 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 720 0 0 {name=MPC0b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 690 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 720 0 0 {name=l32 sig_type=std_logic lab=coarse_off0}
C {lab_pin.sym} 220 750 0 0 {name=l33 sig_type=std_logic lab=coarse_on0}
C {lab_pin.sym} 220 720 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 880 0 0 {name=MNC0b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 850 0 0 {name=l35 sig_type=std_logic lab=coarse_on0}
C {lab_pin.sym} 180 880 0 0 {name=l36 sig_type=std_logic lab=coarse_off0}
C {lab_pin.sym} 220 910 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 880 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 680 0 0 {name=CP0 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 400 650 0 0 {name=l39 sig_type=std_logic lab=bank_p0}
C {lab_pin.sym} 400 710 0 0 {name=l40 sig_type=std_logic lab=outp}
T {coarse cell: 2 x 54 fF in series, 22 MHz a step} 440 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 860 0 0 {name=MS0 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 830 0 0 {name=l41 sig_type=std_logic lab=bank_p0}
C {lab_pin.sym} 380 860 0 0 {name=l42 sig_type=std_logic lab=coarse_on0}
C {lab_pin.sym} 420 890 0 0 {name=l43 sig_type=std_logic lab=bank_n0}
C {lab_pin.sym} 420 860 0 0 {name=l44 sig_type=std_logic lab=vss}
T {switch: bank Q 45 to 95 when on} 440 900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1040 0 0 {name=CN0 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1010 0 0 {name=l45 sig_type=std_logic lab=bank_n0}
C {lab_pin.sym} 400 1070 0 0 {name=l46 sig_type=std_logic lab=outn}
C {sg13g2_pr/rppd.sym} 700 800 0 0 {name=RP0 w=0.5u l=190u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 770 0 0 {name=l47 sig_type=std_logic lab=bank_p0}
C {lab_pin.sym} 700 830 0 0 {name=l48 sig_type=std_logic lab=coarse_off0}
T {100 kohm per cell: switch nodes at vdd when off, 7 ns to settle} 740 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 850 800 0 0 {name=RN0 w=0.5u l=190u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 770 0 0 {name=l49 sig_type=std_logic lab=bank_n0}
C {lab_pin.sym} 850 830 0 0 {name=l50 sig_type=std_logic lab=coarse_off0}
C {sg13g2_pr/cap_cpara.sym} 1000 600 0 0 {name=Cw10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l51 sig_type=std_logic lab=coarse[0]}
C {lab_pin.sym} 1000 630 0 0 {name=l52 sig_type=std_logic lab=vss}
T {1 fF} 1040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1150 600 0 0 {name=Cw11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1150 570 0 0 {name=l53 sig_type=std_logic lab=coarse_off0}
C {lab_pin.sym} 1150 630 0 0 {name=l54 sig_type=std_logic lab=vss}
T {2 fF} 1190 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 900 0 0 {name=Cw12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 870 0 0 {name=l55 sig_type=std_logic lab=coarse_on0}
C {lab_pin.sym} 1000 930 0 0 {name=l56 sig_type=std_logic lab=vss}
T {3 fF} 1040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1150 900 0 0 {name=Cw13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1150 870 0 0 {name=l57 sig_type=std_logic lab=bank_p0}
C {lab_pin.sym} 1150 930 0 0 {name=l58 sig_type=std_logic lab=vss}
T {1 to 5 fF, with the bit} 1190 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 900 0 0 {name=Cw14 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1300 870 0 0 {name=l59 sig_type=std_logic lab=bank_n0}
C {lab_pin.sym} 1300 930 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 720 0 0 {name=MPC1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 690 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 720 0 0 {name=l62 sig_type=std_logic lab=coarse[1]}
C {lab_pin.sym} 1620 750 0 0 {name=l63 sig_type=std_logic lab=coarse_off1}
C {lab_pin.sym} 1620 720 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 880 0 0 {name=MNC1a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 850 0 0 {name=l65 sig_type=std_logic lab=coarse_off1}
C {lab_pin.sym} 1580 880 0 0 {name=l66 sig_type=std_logic lab=coarse[1]}
C {lab_pin.sym} 1620 910 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 880 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 720 0 0 {name=MPC1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 690 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 720 0 0 {name=l70 sig_type=std_logic lab=coarse_off1}
C {lab_pin.sym} 1820 750 0 0 {name=l71 sig_type=std_logic lab=coarse_on1}
C {lab_pin.sym} 1820 720 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 880 0 0 {name=MNC1b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 850 0 0 {name=l73 sig_type=std_logic lab=coarse_on1}
C {lab_pin.sym} 1780 880 0 0 {name=l74 sig_type=std_logic lab=coarse_off1}
C {lab_pin.sym} 1820 910 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 880 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 680 0 0 {name=CP1 model=cap_cmim w=6u l=6u m=2 spiceprefix=X}
C {lab_pin.sym} 2000 650 0 0 {name=l77 sig_type=std_logic lab=bank_p1}
C {lab_pin.sym} 2000 710 0 0 {name=l78 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 860 0 0 {name=MS1 l=0.13u w=24u ng=12 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 830 0 0 {name=l79 sig_type=std_logic lab=bank_p1}
C {lab_pin.sym} 1980 860 0 0 {name=l80 sig_type=std_logic lab=coarse_on1}
C {lab_pin.sym} 2020 890 0 0 {name=l81 sig_type=std_logic lab=bank_n1}
C {lab_pin.sym} 2020 860 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 1040 0 0 {name=CN1 model=cap_cmim w=6u l=6u m=2 spiceprefix=X}
C {lab_pin.sym} 2000 1010 0 0 {name=l83 sig_type=std_logic lab=bank_n1}
C {lab_pin.sym} 2000 1070 0 0 {name=l84 sig_type=std_logic lab=outn}
C {sg13g2_pr/rppd.sym} 2300 800 0 0 {name=RP1 w=0.5u l=190u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 2300 770 0 0 {name=l85 sig_type=std_logic lab=bank_p1}
C {lab_pin.sym} 2300 830 0 0 {name=l86 sig_type=std_logic lab=coarse_off1}
C {sg13g2_pr/rppd.sym} 2450 800 0 0 {name=RN1 w=0.5u l=190u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 2450 770 0 0 {name=l87 sig_type=std_logic lab=bank_n1}
C {lab_pin.sym} 2450 830 0 0 {name=l88 sig_type=std_logic lab=coarse_off1}
C {sg13g2_pr/cap_cpara.sym} 2600 600 0 0 {name=Cw15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2600 570 0 0 {name=l89 sig_type=std_logic lab=coarse[1]}
C {lab_pin.sym} 2600 630 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2750 600 0 0 {name=Cw16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2750 570 0 0 {name=l91 sig_type=std_logic lab=coarse_off1}
C {lab_pin.sym} 2750 630 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 900 0 0 {name=Cw17 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2600 870 0 0 {name=l93 sig_type=std_logic lab=coarse_on1}
C {lab_pin.sym} 2600 930 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2750 900 0 0 {name=Cw18 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2750 870 0 0 {name=l95 sig_type=std_logic lab=bank_p1}
C {lab_pin.sym} 2750 930 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2900 900 0 0 {name=Cw19 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2900 870 0 0 {name=l97 sig_type=std_logic lab=bank_n1}
C {lab_pin.sym} 2900 930 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 720 0 0 {name=MPC2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 690 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3180 720 0 0 {name=l100 sig_type=std_logic lab=coarse[2]}
C {lab_pin.sym} 3220 750 0 0 {name=l101 sig_type=std_logic lab=coarse_off2}
C {lab_pin.sym} 3220 720 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 880 0 0 {name=MNC2a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 850 0 0 {name=l103 sig_type=std_logic lab=coarse_off2}
C {lab_pin.sym} 3180 880 0 0 {name=l104 sig_type=std_logic lab=coarse[2]}
C {lab_pin.sym} 3220 910 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 880 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 720 0 0 {name=MPC2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 690 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 720 0 0 {name=l108 sig_type=std_logic lab=coarse_off2}
C {lab_pin.sym} 3420 750 0 0 {name=l109 sig_type=std_logic lab=coarse_on2}
C {lab_pin.sym} 3420 720 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 880 0 0 {name=MNC2b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 850 0 0 {name=l111 sig_type=std_logic lab=coarse_on2}
C {lab_pin.sym} 3380 880 0 0 {name=l112 sig_type=std_logic lab=coarse_off2}
C {lab_pin.sym} 3420 910 0 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3420 880 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3600 680 0 0 {name=CP2 model=cap_cmim w=6u l=6u m=4 spiceprefix=X}
C {lab_pin.sym} 3600 650 0 0 {name=l115 sig_type=std_logic lab=bank_p2}
C {lab_pin.sym} 3600 710 0 0 {name=l116 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 860 0 0 {name=MS2 l=0.13u w=24u ng=12 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 830 0 0 {name=l117 sig_type=std_logic lab=bank_p2}
C {lab_pin.sym} 3580 860 0 0 {name=l118 sig_type=std_logic lab=coarse_on2}
C {lab_pin.sym} 3620 890 0 0 {name=l119 sig_type=std_logic lab=bank_n2}
C {lab_pin.sym} 3620 860 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3600 1040 0 0 {name=CN2 model=cap_cmim w=6u l=6u m=4 spiceprefix=X}
C {lab_pin.sym} 3600 1010 0 0 {name=l121 sig_type=std_logic lab=bank_n2}
C {lab_pin.sym} 3600 1070 0 0 {name=l122 sig_type=std_logic lab=outn}
C {sg13g2_pr/rppd.sym} 3900 800 0 0 {name=RP2 w=0.5u l=190u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 3900 770 0 0 {name=l123 sig_type=std_logic lab=bank_p2}
C {lab_pin.sym} 3900 830 0 0 {name=l124 sig_type=std_logic lab=coarse_off2}
C {sg13g2_pr/rppd.sym} 4050 800 0 0 {name=RN2 w=0.5u l=190u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 4050 770 0 0 {name=l125 sig_type=std_logic lab=bank_n2}
C {lab_pin.sym} 4050 830 0 0 {name=l126 sig_type=std_logic lab=coarse_off2}
C {sg13g2_pr/cap_cpara.sym} 4200 600 0 0 {name=Cw20 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4200 570 0 0 {name=l127 sig_type=std_logic lab=coarse[2]}
C {lab_pin.sym} 4200 630 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4350 600 0 0 {name=Cw21 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4350 570 0 0 {name=l129 sig_type=std_logic lab=coarse_off2}
C {lab_pin.sym} 4350 630 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4200 900 0 0 {name=Cw22 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4200 870 0 0 {name=l131 sig_type=std_logic lab=coarse_on2}
C {lab_pin.sym} 4200 930 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4350 900 0 0 {name=Cw23 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4350 870 0 0 {name=l133 sig_type=std_logic lab=bank_p2}
C {lab_pin.sym} 4350 930 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4500 900 0 0 {name=Cw24 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4500 870 0 0 {name=l135 sig_type=std_logic lab=bank_n2}
C {lab_pin.sym} 4500 930 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 720 0 0 {name=MPC3a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 690 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4780 720 0 0 {name=l138 sig_type=std_logic lab=coarse[3]}
C {lab_pin.sym} 4820 750 0 0 {name=l139 sig_type=std_logic lab=coarse_off3}
C {lab_pin.sym} 4820 720 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 880 0 0 {name=MNC3a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 850 0 0 {name=l141 sig_type=std_logic lab=coarse_off3}
C {lab_pin.sym} 4780 880 0 0 {name=l142 sig_type=std_logic lab=coarse[3]}
C {lab_pin.sym} 4820 910 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4820 880 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 720 0 0 {name=MPC3b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 690 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4980 720 0 0 {name=l146 sig_type=std_logic lab=coarse_off3}
C {lab_pin.sym} 5020 750 0 0 {name=l147 sig_type=std_logic lab=coarse_on3}
C {lab_pin.sym} 5020 720 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 880 0 0 {name=MNC3b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 850 0 0 {name=l149 sig_type=std_logic lab=coarse_on3}
C {lab_pin.sym} 4980 880 0 0 {name=l150 sig_type=std_logic lab=coarse_off3}
C {lab_pin.sym} 5020 910 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5020 880 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5200 680 0 0 {name=CP3 model=cap_cmim w=6u l=6u m=8 spiceprefix=X}
C {lab_pin.sym} 5200 650 0 0 {name=l153 sig_type=std_logic lab=bank_p3}
C {lab_pin.sym} 5200 710 0 0 {name=l154 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 860 0 0 {name=MS3 l=0.13u w=24u ng=12 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 830 0 0 {name=l155 sig_type=std_logic lab=bank_p3}
C {lab_pin.sym} 5180 860 0 0 {name=l156 sig_type=std_logic lab=coarse_on3}
C {lab_pin.sym} 5220 890 0 0 {name=l157 sig_type=std_logic lab=bank_n3}
C {lab_pin.sym} 5220 860 0 0 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5200 1040 0 0 {name=CN3 model=cap_cmim w=6u l=6u m=8 spiceprefix=X}
C {lab_pin.sym} 5200 1010 0 0 {name=l159 sig_type=std_logic lab=bank_n3}
C {lab_pin.sym} 5200 1070 0 0 {name=l160 sig_type=std_logic lab=outn}
C {sg13g2_pr/rppd.sym} 5500 800 0 0 {name=RP3 w=0.5u l=190u model=rppd body=vss spiceprefix=X b=0 m=8}
C {lab_pin.sym} 5500 770 0 0 {name=l161 sig_type=std_logic lab=bank_p3}
C {lab_pin.sym} 5500 830 0 0 {name=l162 sig_type=std_logic lab=coarse_off3}
C {sg13g2_pr/rppd.sym} 5650 800 0 0 {name=RN3 w=0.5u l=190u model=rppd body=vss spiceprefix=X b=0 m=8}
C {lab_pin.sym} 5650 770 0 0 {name=l163 sig_type=std_logic lab=bank_n3}
C {lab_pin.sym} 5650 830 0 0 {name=l164 sig_type=std_logic lab=coarse_off3}
C {sg13g2_pr/cap_cpara.sym} 5800 600 0 0 {name=Cw25 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5800 570 0 0 {name=l165 sig_type=std_logic lab=coarse[3]}
C {lab_pin.sym} 5800 630 0 0 {name=l166 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5950 600 0 0 {name=Cw26 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5950 570 0 0 {name=l167 sig_type=std_logic lab=coarse_off3}
C {lab_pin.sym} 5950 630 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5800 900 0 0 {name=Cw27 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 5800 870 0 0 {name=l169 sig_type=std_logic lab=coarse_on3}
C {lab_pin.sym} 5800 930 0 0 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5950 900 0 0 {name=Cw28 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 5950 870 0 0 {name=l171 sig_type=std_logic lab=bank_p3}
C {lab_pin.sym} 5950 930 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6100 900 0 0 {name=Cw29 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 6100 870 0 0 {name=l173 sig_type=std_logic lab=bank_n3}
C {lab_pin.sym} 6100 930 0 0 {name=l174 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 720 0 0 {name=MPC4a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6420 690 0 0 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6380 720 0 0 {name=l176 sig_type=std_logic lab=coarse[4]}
C {lab_pin.sym} 6420 750 0 0 {name=l177 sig_type=std_logic lab=coarse_off4}
C {lab_pin.sym} 6420 720 0 0 {name=l178 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 880 0 0 {name=MNC4a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6420 850 0 0 {name=l179 sig_type=std_logic lab=coarse_off4}
C {lab_pin.sym} 6380 880 0 0 {name=l180 sig_type=std_logic lab=coarse[4]}
C {lab_pin.sym} 6420 910 0 0 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6420 880 0 0 {name=l182 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 720 0 0 {name=MPC4b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6620 690 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6580 720 0 0 {name=l184 sig_type=std_logic lab=coarse_off4}
C {lab_pin.sym} 6620 750 0 0 {name=l185 sig_type=std_logic lab=coarse_on4}
C {lab_pin.sym} 6620 720 0 0 {name=l186 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 880 0 0 {name=MNC4b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6620 850 0 0 {name=l187 sig_type=std_logic lab=coarse_on4}
C {lab_pin.sym} 6580 880 0 0 {name=l188 sig_type=std_logic lab=coarse_off4}
C {lab_pin.sym} 6620 910 0 0 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6620 880 0 0 {name=l190 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 6800 680 0 0 {name=CP4 model=cap_cmim w=6u l=6u m=16 spiceprefix=X}
C {lab_pin.sym} 6800 650 0 0 {name=l191 sig_type=std_logic lab=bank_p4}
C {lab_pin.sym} 6800 710 0 0 {name=l192 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 6800 860 0 0 {name=MS4 l=0.13u w=24u ng=12 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6820 830 0 0 {name=l193 sig_type=std_logic lab=bank_p4}
C {lab_pin.sym} 6780 860 0 0 {name=l194 sig_type=std_logic lab=coarse_on4}
C {lab_pin.sym} 6820 890 0 0 {name=l195 sig_type=std_logic lab=bank_n4}
C {lab_pin.sym} 6820 860 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 6800 1040 0 0 {name=CN4 model=cap_cmim w=6u l=6u m=16 spiceprefix=X}
C {lab_pin.sym} 6800 1010 0 0 {name=l197 sig_type=std_logic lab=bank_n4}
C {lab_pin.sym} 6800 1070 0 0 {name=l198 sig_type=std_logic lab=outn}
C {sg13g2_pr/rppd.sym} 7100 800 0 0 {name=RP4 w=0.5u l=190u model=rppd body=vss spiceprefix=X b=0 m=16}
C {lab_pin.sym} 7100 770 0 0 {name=l199 sig_type=std_logic lab=bank_p4}
C {lab_pin.sym} 7100 830 0 0 {name=l200 sig_type=std_logic lab=coarse_off4}
C {sg13g2_pr/rppd.sym} 7250 800 0 0 {name=RN4 w=0.5u l=190u model=rppd body=vss spiceprefix=X b=0 m=16}
C {lab_pin.sym} 7250 770 0 0 {name=l201 sig_type=std_logic lab=bank_n4}
C {lab_pin.sym} 7250 830 0 0 {name=l202 sig_type=std_logic lab=coarse_off4}
C {sg13g2_pr/cap_cpara.sym} 7400 600 0 0 {name=Cw30 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 7400 570 0 0 {name=l203 sig_type=std_logic lab=coarse[4]}
C {lab_pin.sym} 7400 630 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 7550 600 0 0 {name=Cw31 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 7550 570 0 0 {name=l205 sig_type=std_logic lab=coarse_off4}
C {lab_pin.sym} 7550 630 0 0 {name=l206 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 7400 900 0 0 {name=Cw32 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 7400 870 0 0 {name=l207 sig_type=std_logic lab=coarse_on4}
C {lab_pin.sym} 7400 930 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 7550 900 0 0 {name=Cw33 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 7550 870 0 0 {name=l209 sig_type=std_logic lab=bank_p4}
C {lab_pin.sym} 7550 930 0 0 {name=l210 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 7700 900 0 0 {name=Cw34 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 7700 870 0 0 {name=l211 sig_type=std_logic lab=bank_n4}
C {lab_pin.sym} 7700 930 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1620 0 0 {name=MPF0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1620 0 0 {name=l214 sig_type=std_logic lab=fine[0]}
C {lab_pin.sym} 20 1650 0 0 {name=l215 sig_type=std_logic lab=fine_sd0}
C {lab_pin.sym} 20 1620 0 0 {name=l216 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1780 0 0 {name=MNF0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1750 0 0 {name=l217 sig_type=std_logic lab=fine_sd0}
C {lab_pin.sym} -20 1780 0 0 {name=l218 sig_type=std_logic lab=fine[0]}
C {lab_pin.sym} 20 1810 0 0 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1780 0 0 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1700 0 0 {name=MVP0 l=0.24u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1670 0 0 {name=l221 sig_type=std_logic lab=fine_sd0}
C {lab_pin.sym} 230 1700 0 0 {name=l222 sig_type=std_logic lab=outp}
C {lab_pin.sym} 270 1730 0 0 {name=l223 sig_type=std_logic lab=fine_sd0}
C {lab_pin.sym} 270 1700 0 0 {name=l224 sig_type=std_logic lab=vss}
T {half step: one varactor on outp only, a quarter of its capacitance} 290 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 650 1550 0 0 {name=Cw40 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 650 1520 0 0 {name=l225 sig_type=std_logic lab=fine[0]}
C {lab_pin.sym} 650 1580 0 0 {name=l226 sig_type=std_logic lab=vss}
T {1 fF} 690 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 650 1750 0 0 {name=Cw41 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 650 1720 0 0 {name=l227 sig_type=std_logic lab=fine_sd0}
C {lab_pin.sym} 650 1780 0 0 {name=l228 sig_type=std_logic lab=vss}
T {1 to 10 fF, with the bit} 690 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1620 0 0 {name=MPF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1590 0 0 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1620 0 0 {name=l230 sig_type=std_logic lab=fine[1]}
C {lab_pin.sym} 1020 1650 0 0 {name=l231 sig_type=std_logic lab=fine_sd1}
C {lab_pin.sym} 1020 1620 0 0 {name=l232 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1780 0 0 {name=MNF1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1750 0 0 {name=l233 sig_type=std_logic lab=fine_sd1}
C {lab_pin.sym} 980 1780 0 0 {name=l234 sig_type=std_logic lab=fine[1]}
C {lab_pin.sym} 1020 1810 0 0 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1780 0 0 {name=l236 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1700 0 0 {name=MVP1 l=0.24u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 1670 0 0 {name=l237 sig_type=std_logic lab=fine_sd1}
C {lab_pin.sym} 1230 1700 0 0 {name=l238 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1270 1730 0 0 {name=l239 sig_type=std_logic lab=fine_sd1}
C {lab_pin.sym} 1270 1700 0 0 {name=l240 sig_type=std_logic lab=vss}
T {varactor pairs: 0.3 fF a pair, plain model because the RF model aborts transients} 1290 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 1700 0 0 {name=MVN1 l=0.24u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 1670 0 0 {name=l241 sig_type=std_logic lab=fine_sd1}
C {lab_pin.sym} 1430 1700 0 0 {name=l242 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1470 1730 0 0 {name=l243 sig_type=std_logic lab=fine_sd1}
C {lab_pin.sym} 1470 1700 0 0 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1650 1550 0 0 {name=Cw42 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1650 1520 0 0 {name=l245 sig_type=std_logic lab=fine[1]}
C {lab_pin.sym} 1650 1580 0 0 {name=l246 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1650 1750 0 0 {name=Cw43 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1650 1720 0 0 {name=l247 sig_type=std_logic lab=fine_sd1}
C {lab_pin.sym} 1650 1780 0 0 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1620 0 0 {name=MPF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1590 0 0 {name=l249 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 1620 0 0 {name=l250 sig_type=std_logic lab=fine[2]}
C {lab_pin.sym} 2020 1650 0 0 {name=l251 sig_type=std_logic lab=fine_sd2}
C {lab_pin.sym} 2020 1620 0 0 {name=l252 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1780 0 0 {name=MNF2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1750 0 0 {name=l253 sig_type=std_logic lab=fine_sd2}
C {lab_pin.sym} 1980 1780 0 0 {name=l254 sig_type=std_logic lab=fine[2]}
C {lab_pin.sym} 2020 1810 0 0 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1780 0 0 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 1700 0 0 {name=MVP2 l=0.24u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 1670 0 0 {name=l257 sig_type=std_logic lab=fine_sd2}
C {lab_pin.sym} 2230 1700 0 0 {name=l258 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2270 1730 0 0 {name=l259 sig_type=std_logic lab=fine_sd2}
C {lab_pin.sym} 2270 1700 0 0 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 1700 0 0 {name=MVN2 l=0.24u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 1670 0 0 {name=l261 sig_type=std_logic lab=fine_sd2}
C {lab_pin.sym} 2430 1700 0 0 {name=l262 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2470 1730 0 0 {name=l263 sig_type=std_logic lab=fine_sd2}
C {lab_pin.sym} 2470 1700 0 0 {name=l264 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2650 1550 0 0 {name=Cw44 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2650 1520 0 0 {name=l265 sig_type=std_logic lab=fine[2]}
C {lab_pin.sym} 2650 1580 0 0 {name=l266 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2650 1750 0 0 {name=Cw45 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2650 1720 0 0 {name=l267 sig_type=std_logic lab=fine_sd2}
C {lab_pin.sym} 2650 1780 0 0 {name=l268 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1620 0 0 {name=MPF3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1590 0 0 {name=l269 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 1620 0 0 {name=l270 sig_type=std_logic lab=fine[3]}
C {lab_pin.sym} 3020 1650 0 0 {name=l271 sig_type=std_logic lab=fine_sd3}
C {lab_pin.sym} 3020 1620 0 0 {name=l272 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1780 0 0 {name=MNF3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1750 0 0 {name=l273 sig_type=std_logic lab=fine_sd3}
C {lab_pin.sym} 2980 1780 0 0 {name=l274 sig_type=std_logic lab=fine[3]}
C {lab_pin.sym} 3020 1810 0 0 {name=l275 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 1780 0 0 {name=l276 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 1700 0 0 {name=MVP3 l=0.24u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3270 1670 0 0 {name=l277 sig_type=std_logic lab=fine_sd3}
C {lab_pin.sym} 3230 1700 0 0 {name=l278 sig_type=std_logic lab=outp}
C {lab_pin.sym} 3270 1730 0 0 {name=l279 sig_type=std_logic lab=fine_sd3}
C {lab_pin.sym} 3270 1700 0 0 {name=l280 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 1700 0 0 {name=MVN3 l=0.24u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3470 1670 0 0 {name=l281 sig_type=std_logic lab=fine_sd3}
C {lab_pin.sym} 3430 1700 0 0 {name=l282 sig_type=std_logic lab=outn}
C {lab_pin.sym} 3470 1730 0 0 {name=l283 sig_type=std_logic lab=fine_sd3}
C {lab_pin.sym} 3470 1700 0 0 {name=l284 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3650 1550 0 0 {name=Cw46 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3650 1520 0 0 {name=l285 sig_type=std_logic lab=fine[3]}
C {lab_pin.sym} 3650 1580 0 0 {name=l286 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3650 1750 0 0 {name=Cw47 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3650 1720 0 0 {name=l287 sig_type=std_logic lab=fine_sd3}
C {lab_pin.sym} 3650 1780 0 0 {name=l288 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 1620 0 0 {name=MPF4 l=0.13u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 1590 0 0 {name=l289 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3980 1620 0 0 {name=l290 sig_type=std_logic lab=fine[4]}
C {lab_pin.sym} 4020 1650 0 0 {name=l291 sig_type=std_logic lab=fine_sd4}
C {lab_pin.sym} 4020 1620 0 0 {name=l292 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1780 0 0 {name=MNF4 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 1750 0 0 {name=l293 sig_type=std_logic lab=fine_sd4}
C {lab_pin.sym} 3980 1780 0 0 {name=l294 sig_type=std_logic lab=fine[4]}
C {lab_pin.sym} 4020 1810 0 0 {name=l295 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 1780 0 0 {name=l296 sig_type=std_logic lab=vss}
T {driver: 2 units, one for every 4 varactor pairs} 4040 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4250 1700 0 0 {name=MVP4 l=0.24u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4270 1670 0 0 {name=l297 sig_type=std_logic lab=fine_sd4}
C {lab_pin.sym} 4230 1700 0 0 {name=l298 sig_type=std_logic lab=outp}
C {lab_pin.sym} 4270 1730 0 0 {name=l299 sig_type=std_logic lab=fine_sd4}
C {lab_pin.sym} 4270 1700 0 0 {name=l300 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4450 1700 0 0 {name=MVN4 l=0.24u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4470 1670 0 0 {name=l301 sig_type=std_logic lab=fine_sd4}
C {lab_pin.sym} 4430 1700 0 0 {name=l302 sig_type=std_logic lab=outn}
C {lab_pin.sym} 4470 1730 0 0 {name=l303 sig_type=std_logic lab=fine_sd4}
C {lab_pin.sym} 4470 1700 0 0 {name=l304 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4650 1550 0 0 {name=Cw48 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4650 1520 0 0 {name=l305 sig_type=std_logic lab=fine[4]}
C {lab_pin.sym} 4650 1580 0 0 {name=l306 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4650 1750 0 0 {name=Cw49 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4650 1720 0 0 {name=l307 sig_type=std_logic lab=fine_sd4}
C {lab_pin.sym} 4650 1780 0 0 {name=l308 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 1620 0 0 {name=MPF5 l=0.13u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 1590 0 0 {name=l309 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4980 1620 0 0 {name=l310 sig_type=std_logic lab=fine[5]}
C {lab_pin.sym} 5020 1650 0 0 {name=l311 sig_type=std_logic lab=fine_sd5}
C {lab_pin.sym} 5020 1620 0 0 {name=l312 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 1780 0 0 {name=MNF5 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 1750 0 0 {name=l313 sig_type=std_logic lab=fine_sd5}
C {lab_pin.sym} 4980 1780 0 0 {name=l314 sig_type=std_logic lab=fine[5]}
C {lab_pin.sym} 5020 1810 0 0 {name=l315 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5020 1780 0 0 {name=l316 sig_type=std_logic lab=vss}
T {driver: 4 units, one for every 4 varactor pairs} 5040 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5250 1700 0 0 {name=MVP5 l=0.24u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5270 1670 0 0 {name=l317 sig_type=std_logic lab=fine_sd5}
C {lab_pin.sym} 5230 1700 0 0 {name=l318 sig_type=std_logic lab=outp}
C {lab_pin.sym} 5270 1730 0 0 {name=l319 sig_type=std_logic lab=fine_sd5}
C {lab_pin.sym} 5270 1700 0 0 {name=l320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5450 1700 0 0 {name=MVN5 l=0.24u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5470 1670 0 0 {name=l321 sig_type=std_logic lab=fine_sd5}
C {lab_pin.sym} 5430 1700 0 0 {name=l322 sig_type=std_logic lab=outn}
C {lab_pin.sym} 5470 1730 0 0 {name=l323 sig_type=std_logic lab=fine_sd5}
C {lab_pin.sym} 5470 1700 0 0 {name=l324 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5650 1550 0 0 {name=Cw50 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5650 1520 0 0 {name=l325 sig_type=std_logic lab=fine[5]}
C {lab_pin.sym} 5650 1580 0 0 {name=l326 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5650 1750 0 0 {name=Cw51 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 5650 1720 0 0 {name=l327 sig_type=std_logic lab=fine_sd5}
C {lab_pin.sym} 5650 1780 0 0 {name=l328 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 1620 0 0 {name=MPF6 l=0.13u w=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 1590 0 0 {name=l329 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5980 1620 0 0 {name=l330 sig_type=std_logic lab=fine[6]}
C {lab_pin.sym} 6020 1650 0 0 {name=l331 sig_type=std_logic lab=fine_sd6}
C {lab_pin.sym} 6020 1620 0 0 {name=l332 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 1780 0 0 {name=MNF6 l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 1750 0 0 {name=l333 sig_type=std_logic lab=fine_sd6}
C {lab_pin.sym} 5980 1780 0 0 {name=l334 sig_type=std_logic lab=fine[6]}
C {lab_pin.sym} 6020 1810 0 0 {name=l335 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6020 1780 0 0 {name=l336 sig_type=std_logic lab=vss}
T {driver: 8 units, one for every 4 varactor pairs} 6040 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6250 1700 0 0 {name=MVP6 l=0.24u w=0.3u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6270 1670 0 0 {name=l337 sig_type=std_logic lab=fine_sd6}
C {lab_pin.sym} 6230 1700 0 0 {name=l338 sig_type=std_logic lab=outp}
C {lab_pin.sym} 6270 1730 0 0 {name=l339 sig_type=std_logic lab=fine_sd6}
C {lab_pin.sym} 6270 1700 0 0 {name=l340 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6450 1700 0 0 {name=MVN6 l=0.24u w=0.3u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6470 1670 0 0 {name=l341 sig_type=std_logic lab=fine_sd6}
C {lab_pin.sym} 6430 1700 0 0 {name=l342 sig_type=std_logic lab=outn}
C {lab_pin.sym} 6470 1730 0 0 {name=l343 sig_type=std_logic lab=fine_sd6}
C {lab_pin.sym} 6470 1700 0 0 {name=l344 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6650 1550 0 0 {name=Cw52 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 6650 1520 0 0 {name=l345 sig_type=std_logic lab=fine[6]}
C {lab_pin.sym} 6650 1580 0 0 {name=l346 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6650 1750 0 0 {name=Cw53 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 6650 1720 0 0 {name=l347 sig_type=std_logic lab=fine_sd6}
C {lab_pin.sym} 6650 1780 0 0 {name=l348 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 1620 0 0 {name=MPF7 l=0.13u w=1u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 1590 0 0 {name=l349 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6980 1620 0 0 {name=l350 sig_type=std_logic lab=fine[7]}
C {lab_pin.sym} 7020 1650 0 0 {name=l351 sig_type=std_logic lab=fine_sd7}
C {lab_pin.sym} 7020 1620 0 0 {name=l352 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 1780 0 0 {name=MNF7 l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 1750 0 0 {name=l353 sig_type=std_logic lab=fine_sd7}
C {lab_pin.sym} 6980 1780 0 0 {name=l354 sig_type=std_logic lab=fine[7]}
C {lab_pin.sym} 7020 1810 0 0 {name=l355 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7020 1780 0 0 {name=l356 sig_type=std_logic lab=vss}
T {driver: 16 units, one for every 4 varactor pairs as from bit 3 up, so that every switch node is held alike. With 1 unit in bits 4 to 7 the carry from fine 127 to 128 moved 0.23 mean steps at tt} 7040 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7250 1700 0 0 {name=MVP7 l=0.24u w=0.3u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7270 1670 0 0 {name=l357 sig_type=std_logic lab=fine_sd7}
C {lab_pin.sym} 7230 1700 0 0 {name=l358 sig_type=std_logic lab=outp}
C {lab_pin.sym} 7270 1730 0 0 {name=l359 sig_type=std_logic lab=fine_sd7}
C {lab_pin.sym} 7270 1700 0 0 {name=l360 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 7450 1700 0 0 {name=MVN7 l=0.24u w=0.3u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7470 1670 0 0 {name=l361 sig_type=std_logic lab=fine_sd7}
C {lab_pin.sym} 7430 1700 0 0 {name=l362 sig_type=std_logic lab=outn}
C {lab_pin.sym} 7470 1730 0 0 {name=l363 sig_type=std_logic lab=fine_sd7}
C {lab_pin.sym} 7470 1700 0 0 {name=l364 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 7650 1550 0 0 {name=Cw54 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 7650 1520 0 0 {name=l365 sig_type=std_logic lab=fine[7]}
C {lab_pin.sym} 7650 1580 0 0 {name=l366 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 7650 1750 0 0 {name=Cw55 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 7650 1720 0 0 {name=l367 sig_type=std_logic lab=fine_sd7}
C {lab_pin.sym} 7650 1780 0 0 {name=l368 sig_type=std_logic lab=vss}
T {fine: gate on the tank, source and drain at the inverted code, so both sides share one driven node and the tank current cancels there} 0 2000 0 0 0.3 0.3 {}
