v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cp model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=ap}
T {coupling: 294 fF, 3 ns with the feedback} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=MP1p l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 230 0 0 0 {name=l4 sig_type=std_logic lab=ap}
C {lab_pin.sym} 270 30 0 0 {name=l5 sig_type=std_logic lab=bp}
C {lab_pin.sym} 270 0 0 0 {name=l6 sig_type=std_logic lab=vdd}
T {converter: biased at its own threshold} 290 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 150 0 0 {name=MN1p l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 120 0 0 {name=l7 sig_type=std_logic lab=bp}
C {lab_pin.sym} 230 150 0 0 {name=l8 sig_type=std_logic lab=ap}
C {lab_pin.sym} 270 180 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 150 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=Rp w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l11 sig_type=std_logic lab=bp}
C {lab_pin.sym} 500 30 0 0 {name=l12 sig_type=std_logic lab=ap}
T {feedback: 10 kohm} 540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=MP2p l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 730 0 0 0 {name=l14 sig_type=std_logic lab=bp}
C {lab_pin.sym} 770 30 0 0 {name=l15 sig_type=std_logic lab=cp}
C {lab_pin.sym} 770 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 150 0 0 {name=MN2p l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 120 0 0 {name=l17 sig_type=std_logic lab=cp}
C {lab_pin.sym} 730 150 0 0 {name=l18 sig_type=std_logic lab=bp}
C {lab_pin.sym} 770 180 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 150 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=Cn model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l21 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 430 0 0 {name=l22 sig_type=std_logic lab=an}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 400 0 0 {name=MP1n l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 370 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 230 400 0 0 {name=l24 sig_type=std_logic lab=an}
C {lab_pin.sym} 270 430 0 0 {name=l25 sig_type=std_logic lab=bn}
C {lab_pin.sym} 270 400 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 550 0 0 {name=MN1n l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 520 0 0 {name=l27 sig_type=std_logic lab=bn}
C {lab_pin.sym} 230 550 0 0 {name=l28 sig_type=std_logic lab=an}
C {lab_pin.sym} 270 580 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 550 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 500 400 0 0 {name=Rn w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 370 0 0 {name=l31 sig_type=std_logic lab=bn}
C {lab_pin.sym} 500 430 0 0 {name=l32 sig_type=std_logic lab=an}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 400 0 0 {name=MP2n l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 370 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 730 400 0 0 {name=l34 sig_type=std_logic lab=bn}
C {lab_pin.sym} 770 430 0 0 {name=l35 sig_type=std_logic lab=cn}
C {lab_pin.sym} 770 400 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 550 0 0 {name=MN2n l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 520 0 0 {name=l37 sig_type=std_logic lab=cn}
C {lab_pin.sym} 730 550 0 0 {name=l38 sig_type=std_logic lab=bn}
C {lab_pin.sym} 770 580 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 550 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 0 0 0 {name=MPX1 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 -30 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1630 0 0 0 {name=l42 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1670 30 0 0 {name=l43 sig_type=std_logic lab=d}
C {lab_pin.sym} 1670 0 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {cross-coupled on full swing, 0.6 of stage 3, holds the paths in antiphase} 1690 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 150 0 0 {name=MNX1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 120 0 0 {name=l45 sig_type=std_logic lab=d}
C {lab_pin.sym} 1630 150 0 0 {name=l46 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1670 180 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1670 150 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 -400 0 0 {name=MPX2 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 -430 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1630 -400 0 0 {name=l50 sig_type=std_logic lab=d}
C {lab_pin.sym} 1670 -370 0 0 {name=l51 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1670 -400 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -250 0 0 {name=MNX2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 -280 0 0 {name=l53 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1630 -250 0 0 {name=l54 sig_type=std_logic lab=d}
C {lab_pin.sym} 1670 -220 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1670 -250 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 400 0 0 {name=MP3n l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 370 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1330 400 0 0 {name=l58 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1370 430 0 0 {name=l59 sig_type=std_logic lab=d}
C {lab_pin.sym} 1370 400 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {taper of 3 into 1 pF} 1390 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 550 0 0 {name=MN3n l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 520 0 0 {name=l61 sig_type=std_logic lab=d}
C {lab_pin.sym} 1330 550 0 0 {name=l62 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1370 580 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1370 550 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 400 0 0 {name=MP4n l=0.13u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 370 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1630 400 0 0 {name=l66 sig_type=std_logic lab=d}
C {lab_pin.sym} 1670 430 0 0 {name=l67 sig_type=std_logic lab=e}
C {lab_pin.sym} 1670 400 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 550 0 0 {name=MN4n l=0.13u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 520 0 0 {name=l69 sig_type=std_logic lab=e}
C {lab_pin.sym} 1630 550 0 0 {name=l70 sig_type=std_logic lab=d}
C {lab_pin.sym} 1670 580 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1670 550 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 400 0 0 {name=MP5n l=0.13u w=144u ng=72 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 370 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1930 400 0 0 {name=l74 sig_type=std_logic lab=e}
C {lab_pin.sym} 1970 430 0 0 {name=l75 sig_type=std_logic lab=clk_fabric}
C {lab_pin.sym} 1970 400 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {output: 76u against 144u centres the duty at tt} 1990 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 550 0 0 {name=MN5n l=0.13u w=76u ng=38 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 520 0 0 {name=l77 sig_type=std_logic lab=clk_fabric}
C {lab_pin.sym} 1930 550 0 0 {name=l78 sig_type=std_logic lab=e}
C {lab_pin.sym} 1970 580 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1970 550 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 0 0 0 {name=MP3p l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 -30 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1330 0 0 0 {name=l82 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1370 30 0 0 {name=l83 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1370 0 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {inp path, drives its half of the cross-coupled pair} 1390 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 150 0 0 {name=MN3p l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 120 0 0 {name=l85 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1330 150 0 0 {name=l86 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1370 180 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1370 150 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2300 0 0 0 {name=Cw1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 0 {name=l89 sig_type=std_logic lab=ap}
C {lab_pin.sym} 2300 30 0 0 {name=l90 sig_type=std_logic lab=vss}
T {wire: 0.5 fF and 0.3 fF a gate, 10 fF at the output pin} 2340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2420 0 0 0 {name=Cw2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l91 sig_type=std_logic lab=an}
C {lab_pin.sym} 2420 30 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2540 0 0 0 {name=Cw3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 0 {name=l93 sig_type=std_logic lab=bp}
C {lab_pin.sym} 2540 30 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2660 0 0 0 {name=Cw4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2660 -30 0 0 {name=l95 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2660 30 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2780 0 0 0 {name=Cw5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2780 -30 0 0 {name=l97 sig_type=std_logic lab=cp}
C {lab_pin.sym} 2780 30 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2900 0 0 0 {name=Cw6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 0 {name=l99 sig_type=std_logic lab=cn}
C {lab_pin.sym} 2900 30 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3020 0 0 0 {name=Cw7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l101 sig_type=std_logic lab=dp}
C {lab_pin.sym} 3020 30 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3140 0 0 0 {name=Cw8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3140 -30 0 0 {name=l103 sig_type=std_logic lab=d}
C {lab_pin.sym} 3140 30 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3260 0 0 0 {name=Cw9 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 3260 -30 0 0 {name=l105 sig_type=std_logic lab=e}
C {lab_pin.sym} 3260 30 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3380 0 0 0 {name=Cw10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3380 -30 0 0 {name=l107 sig_type=std_logic lab=clk_fabric}
C {lab_pin.sym} 3380 30 0 0 {name=l108 sig_type=std_logic lab=vss}
C {ipin.sym} -400 0 0 0 {name=p109 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p110 lab=inn}
C {opin.sym} -400 80 0 0 {name=p111 lab=clk_fabric}
C {iopin.sym} -400 120 0 0 {name=p112 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p113 lab=vss}
