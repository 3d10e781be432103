v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clkp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=clkn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=mc}
C {ipin.sym} -400 120 0 0 {name=p4 lab=rst}
C {opin.sym} -400 160 0 0 {name=p5 lab=outp}
C {opin.sym} -400 200 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=ib}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
T {flip-flop 1, master: samples not(q1 or q2) while the clock is low} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=RL1p w=1u l=11.34u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 0 190 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 250 0 0 {name=l2 sig_type=std_logic lab=a1p}
T {load: 3 units of 3.0 kohm} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 220 0 0 {name=RL1n w=1u l=11.34u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 320 190 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 250 0 0 {name=l4 sig_type=std_logic lab=a1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 220 0 0 {name=M1l1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 190 0 0 {name=l5 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 620 220 0 0 {name=l6 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 660 250 0 0 {name=l7 sig_type=std_logic lab=h1}
C {lab_pin.sym} 660 220 0 0 {name=l8 sig_type=std_logic lab=vss}
T {hold pair: 2.7 um a 100 uA, regenerates 300 mV} 680 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 220 0 0 {name=M1l2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 190 0 0 {name=l9 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 940 220 0 0 {name=l10 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 980 250 0 0 {name=l11 sig_type=std_logic lab=h1}
C {lab_pin.sym} 980 220 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 220 0 0 {name=M1ch l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 190 0 0 {name=l13 sig_type=std_logic lab=h1}
C {lab_pin.sym} 1260 220 0 0 {name=l14 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1300 250 0 0 {name=l15 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1300 220 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 220 0 0 {name=M1cs l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 190 0 0 {name=l17 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1580 220 0 0 {name=l18 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1620 250 0 0 {name=l19 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1620 220 0 0 {name=l20 sig_type=std_logic lab=vss}
T {clock pair: wide, for full steering by a 250 mV clock} 1640 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M1t l=0.3u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l21 sig_type=std_logic lab=t1}
C {lab_pin.sym} -20 440 0 0 {name=l22 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 470 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 440 0 0 {name=l24 sig_type=std_logic lab=vss}
T {tail: 3 units, 300 uA} 40 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 440 0 0 {name=Cw1p model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 320 410 0 0 {name=l25 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 320 470 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 440 0 0 {name=Cw1n model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 640 410 0 0 {name=l27 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 640 470 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 440 0 0 {name=Cw1c model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 960 410 0 0 {name=l29 sig_type=std_logic lab=c1}
C {lab_pin.sym} 960 470 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 440 0 0 {name=Cw1h model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1280 410 0 0 {name=l31 sig_type=std_logic lab=h1}
C {lab_pin.sym} 1280 470 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 440 0 0 {name=Cw1t model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 410 0 0 {name=l33 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1600 470 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=M1s1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l35 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 660 0 0 {name=l36 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 20 690 0 0 {name=l37 sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 660 0 0 {name=l38 sig_type=std_logic lab=vss}
T {q2 switch pair: wide, triode when on} 40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 660 0 0 {name=M1s2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 630 0 0 {name=l39 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 300 660 0 0 {name=l40 sig_type=std_logic lab=q2p}
C {lab_pin.sym} 340 690 0 0 {name=l41 sig_type=std_logic lab=c1}
C {lab_pin.sym} 340 660 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 660 0 0 {name=M1u1 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 630 0 0 {name=l43 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 620 660 0 0 {name=l44 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 660 690 0 0 {name=l45 sig_type=std_logic lab=d1}
C {lab_pin.sym} 660 660 0 0 {name=l46 sig_type=std_logic lab=vss}
T {sampling pair: 4 um a 100 uA} 680 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 660 0 0 {name=M1u2 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 630 0 0 {name=l47 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 940 660 0 0 {name=l48 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 980 690 0 0 {name=l49 sig_type=std_logic lab=d1}
C {lab_pin.sym} 980 660 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 660 0 0 {name=Cw1d model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1280 630 0 0 {name=l51 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1280 690 0 0 {name=l52 sig_type=std_logic lab=vss}
T {flip-flop 1, slave: output q1} 0 880 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=RL2p w=1u l=11.34u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 0 1070 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1130 0 0 {name=l54 sig_type=std_logic lab=q1p}
T {load: 3 units of 3.0 kohm} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1100 0 0 {name=RL2n w=1u l=11.34u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 320 1070 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1130 0 0 {name=l56 sig_type=std_logic lab=q1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1100 0 0 {name=M2l1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1070 0 0 {name=l57 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 620 1100 0 0 {name=l58 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 660 1130 0 0 {name=l59 sig_type=std_logic lab=h2}
C {lab_pin.sym} 660 1100 0 0 {name=l60 sig_type=std_logic lab=vss}
T {hold pair: 2.7 um a 100 uA, regenerates 300 mV} 680 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1100 0 0 {name=M2l2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1070 0 0 {name=l61 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 940 1100 0 0 {name=l62 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 980 1130 0 0 {name=l63 sig_type=std_logic lab=h2}
C {lab_pin.sym} 980 1100 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1100 0 0 {name=M2ch l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 0 {name=l65 sig_type=std_logic lab=h2}
C {lab_pin.sym} 1260 1100 0 0 {name=l66 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1300 1130 0 0 {name=l67 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1300 1100 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1100 0 0 {name=M2cs l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 0 {name=l69 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1580 1100 0 0 {name=l70 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1620 1130 0 0 {name=l71 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1620 1100 0 0 {name=l72 sig_type=std_logic lab=vss}
T {clock pair: wide, for full steering by a 250 mV clock} 1640 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=M2t l=0.3u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l73 sig_type=std_logic lab=t2}
C {lab_pin.sym} -20 1320 0 0 {name=l74 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 1350 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1320 0 0 {name=l76 sig_type=std_logic lab=vss}
T {tail: 3 units, 300 uA} 40 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 1320 0 0 {name=Cw2p model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 320 1290 0 0 {name=l77 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 320 1350 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 1320 0 0 {name=Cw2n model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 640 1290 0 0 {name=l79 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 640 1350 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 1320 0 0 {name=Cw2c model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 960 1290 0 0 {name=l81 sig_type=std_logic lab=c2}
C {lab_pin.sym} 960 1350 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 1320 0 0 {name=Cw2h model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1280 1290 0 0 {name=l83 sig_type=std_logic lab=h2}
C {lab_pin.sym} 1280 1350 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1320 0 0 {name=Cw2t model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 1290 0 0 {name=l85 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1600 1350 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=M2u1 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 0 {name=l87 sig_type=std_logic lab=q1n}
C {lab_pin.sym} -20 1540 0 0 {name=l88 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 20 1570 0 0 {name=l89 sig_type=std_logic lab=c2}
C {lab_pin.sym} 20 1540 0 0 {name=l90 sig_type=std_logic lab=vss}
T {sampling pair: 4 um a 100 uA} 40 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1540 0 0 {name=M2u2 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1510 0 0 {name=l91 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 300 1540 0 0 {name=l92 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 340 1570 0 0 {name=l93 sig_type=std_logic lab=c2}
C {lab_pin.sym} 340 1540 0 0 {name=l94 sig_type=std_logic lab=vss}
T {flip-flop 2, master: samples q1 when en is high, 0 when zero is high, 1 in reset} 0 1760 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1980 0 0 {name=RL3p w=1u l=11.34u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 0 1950 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 2010 0 0 {name=l96 sig_type=std_logic lab=a2p}
T {load: 3 units of 3.0 kohm} 40 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1980 0 0 {name=RL3n w=1u l=11.34u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 320 1950 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 2010 0 0 {name=l98 sig_type=std_logic lab=a2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1980 0 0 {name=M3l1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1950 0 0 {name=l99 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 620 1980 0 0 {name=l100 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 660 2010 0 0 {name=l101 sig_type=std_logic lab=h3}
C {lab_pin.sym} 660 1980 0 0 {name=l102 sig_type=std_logic lab=vss}
T {hold pair: 2.7 um a 100 uA, regenerates 300 mV} 680 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1980 0 0 {name=M3l2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1950 0 0 {name=l103 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 940 1980 0 0 {name=l104 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 980 2010 0 0 {name=l105 sig_type=std_logic lab=h3}
C {lab_pin.sym} 980 1980 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1980 0 0 {name=M3ch l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1950 0 0 {name=l107 sig_type=std_logic lab=h3}
C {lab_pin.sym} 1260 1980 0 0 {name=l108 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1300 2010 0 0 {name=l109 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1300 1980 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1980 0 0 {name=M3cs l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1950 0 0 {name=l111 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1580 1980 0 0 {name=l112 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1620 2010 0 0 {name=l113 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1620 1980 0 0 {name=l114 sig_type=std_logic lab=vss}
T {clock pair: wide, for full steering by a 250 mV clock} 1640 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=M3t l=0.3u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l115 sig_type=std_logic lab=t3}
C {lab_pin.sym} -20 2200 0 0 {name=l116 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 2230 0 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2200 0 0 {name=l118 sig_type=std_logic lab=vss}
T {tail: 3 units, 300 uA} 40 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 2200 0 0 {name=Cw3p model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 320 2170 0 0 {name=l119 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 320 2230 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 2200 0 0 {name=Cw3n model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 640 2170 0 0 {name=l121 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 640 2230 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 2200 0 0 {name=Cw3c model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 960 2170 0 0 {name=l123 sig_type=std_logic lab=c3}
C {lab_pin.sym} 960 2230 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 2200 0 0 {name=Cw3h model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1280 2170 0 0 {name=l125 sig_type=std_logic lab=h3}
C {lab_pin.sym} 1280 2230 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 2200 0 0 {name=Cw3t model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 2170 0 0 {name=l127 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1600 2230 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2420 0 0 {name=M3se l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2390 0 0 {name=l129 sig_type=std_logic lab=d3}
C {lab_pin.sym} -20 2420 0 0 {name=l130 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 2450 0 0 {name=l131 sig_type=std_logic lab=c3}
C {lab_pin.sym} 20 2420 0 0 {name=l132 sig_type=std_logic lab=vss}
T {CMOS-driven steering switches} 40 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2420 0 0 {name=M3sz l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2390 0 0 {name=l133 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 300 2420 0 0 {name=l134 sig_type=std_logic lab=zero}
C {lab_pin.sym} 340 2450 0 0 {name=l135 sig_type=std_logic lab=c3}
C {lab_pin.sym} 340 2420 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2420 0 0 {name=M3so l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2390 0 0 {name=l137 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 620 2420 0 0 {name=l138 sig_type=std_logic lab=rst}
C {lab_pin.sym} 660 2450 0 0 {name=l139 sig_type=std_logic lab=c3}
C {lab_pin.sym} 660 2420 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2420 0 0 {name=M3u1 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2390 0 0 {name=l141 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 940 2420 0 0 {name=l142 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 980 2450 0 0 {name=l143 sig_type=std_logic lab=d3}
C {lab_pin.sym} 980 2420 0 0 {name=l144 sig_type=std_logic lab=vss}
T {sampling pair: 4 um a 100 uA} 1000 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2420 0 0 {name=M3u2 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2390 0 0 {name=l145 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 1260 2420 0 0 {name=l146 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 1300 2450 0 0 {name=l147 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1300 2420 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 2420 0 0 {name=Cw3d model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 2390 0 0 {name=l149 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1600 2450 0 0 {name=l150 sig_type=std_logic lab=vss}
T {flip-flop 2, slave: output q2} 0 2640 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 2860 0 0 {name=RL4p w=1u l=17.14u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 0 2830 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 2890 0 0 {name=l152 sig_type=std_logic lab=q2p}
T {load: 1.5 x 3.0 kohm a unit, so q2 swings 450 mV and turns the q2 switch pair fully off} 40 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 2860 0 0 {name=RL4n w=1u l=17.14u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 320 2830 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 2890 0 0 {name=l154 sig_type=std_logic lab=q2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2860 0 0 {name=M4l1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2830 0 0 {name=l155 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 620 2860 0 0 {name=l156 sig_type=std_logic lab=q2p}
C {lab_pin.sym} 660 2890 0 0 {name=l157 sig_type=std_logic lab=h4}
C {lab_pin.sym} 660 2860 0 0 {name=l158 sig_type=std_logic lab=vss}
T {hold pair: 2.7 um a 100 uA, regenerates 300 mV} 680 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2860 0 0 {name=M4l2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2830 0 0 {name=l159 sig_type=std_logic lab=q2p}
C {lab_pin.sym} 940 2860 0 0 {name=l160 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 980 2890 0 0 {name=l161 sig_type=std_logic lab=h4}
C {lab_pin.sym} 980 2860 0 0 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2860 0 0 {name=M4ch l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2830 0 0 {name=l163 sig_type=std_logic lab=h4}
C {lab_pin.sym} 1260 2860 0 0 {name=l164 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1300 2890 0 0 {name=l165 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1300 2860 0 0 {name=l166 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2860 0 0 {name=M4cs l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2830 0 0 {name=l167 sig_type=std_logic lab=c4}
C {lab_pin.sym} 1580 2860 0 0 {name=l168 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1620 2890 0 0 {name=l169 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1620 2860 0 0 {name=l170 sig_type=std_logic lab=vss}
T {clock pair: wide, for full steering by a 250 mV clock} 1640 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3080 0 0 {name=M4t l=0.3u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3050 0 0 {name=l171 sig_type=std_logic lab=t4}
C {lab_pin.sym} -20 3080 0 0 {name=l172 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 3110 0 0 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3080 0 0 {name=l174 sig_type=std_logic lab=vss}
T {tail: 3 units, 300 uA} 40 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 3080 0 0 {name=Cw4p model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 320 3050 0 0 {name=l175 sig_type=std_logic lab=q2p}
C {lab_pin.sym} 320 3110 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 3080 0 0 {name=Cw4n model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 640 3050 0 0 {name=l177 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 640 3110 0 0 {name=l178 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 3080 0 0 {name=Cw4c model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 960 3050 0 0 {name=l179 sig_type=std_logic lab=c4}
C {lab_pin.sym} 960 3110 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 3080 0 0 {name=Cw4h model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1280 3050 0 0 {name=l181 sig_type=std_logic lab=h4}
C {lab_pin.sym} 1280 3110 0 0 {name=l182 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 3080 0 0 {name=Cw4t model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 3050 0 0 {name=l183 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1600 3110 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3300 0 0 {name=M4u1 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3270 0 0 {name=l185 sig_type=std_logic lab=q2n}
C {lab_pin.sym} -20 3300 0 0 {name=l186 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 20 3330 0 0 {name=l187 sig_type=std_logic lab=c4}
C {lab_pin.sym} 20 3300 0 0 {name=l188 sig_type=std_logic lab=vss}
T {sampling pair: 4 um a 100 uA} 40 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3300 0 0 {name=M4u2 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3270 0 0 {name=l189 sig_type=std_logic lab=q2p}
C {lab_pin.sym} 300 3300 0 0 {name=l190 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 340 3330 0 0 {name=l191 sig_type=std_logic lab=c4}
C {lab_pin.sym} 340 3300 0 0 {name=l192 sig_type=std_logic lab=vss}
T {modulus and reset steering: en = mc and not rst, zero = not mc and not rst} 0 3520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3740 0 0 {name=M5p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3770 0 0 {name=l193 sig_type=std_logic lab=mcb}
C {lab_pin.sym} -20 3740 0 0 {name=l194 sig_type=std_logic lab=mc}
C {lab_pin.sym} 20 3710 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3740 0 0 {name=l196 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3740 0 0 {name=M5n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3710 0 0 {name=l197 sig_type=std_logic lab=mcb}
C {lab_pin.sym} 300 3740 0 0 {name=l198 sig_type=std_logic lab=mc}
C {lab_pin.sym} 340 3770 0 0 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 3740 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 3740 0 0 {name=M6p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 3770 0 0 {name=l201 sig_type=std_logic lab=e1}
C {lab_pin.sym} 620 3740 0 0 {name=l202 sig_type=std_logic lab=mcb}
C {lab_pin.sym} 660 3710 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 3740 0 0 {name=l204 sig_type=std_logic lab=vdd}
T {NOR: series PMOS 2x} 680 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 3740 0 0 {name=M6p2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 3770 0 0 {name=l205 sig_type=std_logic lab=en}
C {lab_pin.sym} 940 3740 0 0 {name=l206 sig_type=std_logic lab=rst}
C {lab_pin.sym} 980 3710 0 0 {name=l207 sig_type=std_logic lab=e1}
C {lab_pin.sym} 980 3740 0 0 {name=l208 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 3740 0 0 {name=M6n1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 3710 0 0 {name=l209 sig_type=std_logic lab=en}
C {lab_pin.sym} 1260 3740 0 0 {name=l210 sig_type=std_logic lab=mcb}
C {lab_pin.sym} 1300 3770 0 0 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 3740 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3740 0 0 {name=M6n2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3710 0 0 {name=l213 sig_type=std_logic lab=en}
C {lab_pin.sym} 1580 3740 0 0 {name=l214 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1620 3770 0 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 3740 0 0 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3960 0 0 {name=M7p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3990 0 0 {name=l217 sig_type=std_logic lab=z1}
C {lab_pin.sym} -20 3960 0 0 {name=l218 sig_type=std_logic lab=mc}
C {lab_pin.sym} 20 3930 0 0 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3960 0 0 {name=l220 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 3960 0 0 {name=M7p2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 3990 0 0 {name=l221 sig_type=std_logic lab=zero}
C {lab_pin.sym} 300 3960 0 0 {name=l222 sig_type=std_logic lab=rst}
C {lab_pin.sym} 340 3930 0 0 {name=l223 sig_type=std_logic lab=z1}
C {lab_pin.sym} 340 3960 0 0 {name=l224 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3960 0 0 {name=M7n1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3930 0 0 {name=l225 sig_type=std_logic lab=zero}
C {lab_pin.sym} 620 3960 0 0 {name=l226 sig_type=std_logic lab=mc}
C {lab_pin.sym} 660 3990 0 0 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 3960 0 0 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3960 0 0 {name=M7n2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3930 0 0 {name=l229 sig_type=std_logic lab=zero}
C {lab_pin.sym} 940 3960 0 0 {name=l230 sig_type=std_logic lab=rst}
C {lab_pin.sym} 980 3990 0 0 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 3960 0 0 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 3960 0 0 {name=Cw5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1280 3930 0 0 {name=l233 sig_type=std_logic lab=mcb}
C {lab_pin.sym} 1280 3990 0 0 {name=l234 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 3960 0 0 {name=Cw6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 3930 0 0 {name=l235 sig_type=std_logic lab=en}
C {lab_pin.sym} 1600 3990 0 0 {name=l236 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 4180 0 0 {name=Cw7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 4150 0 0 {name=l237 sig_type=std_logic lab=zero}
C {lab_pin.sym} 0 4210 0 0 {name=l238 sig_type=std_logic lab=vss}
T {clock input: AC coupled to vck, which leaves the tail and clock pair 0.2 V each at 1.14 V} 0 4400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 4620 0 0 {name=Ccp model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 0 4590 0 0 {name=l239 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 0 4650 0 0 {name=l240 sig_type=std_logic lab=ckp}
T {coupling: 730 fF against about 100 fF of clock gates} 40 4660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 4620 0 0 {name=Ccn model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 320 4590 0 0 {name=l241 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 320 4650 0 0 {name=l242 sig_type=std_logic lab=ckn}
C {sg13g2_pr/rppd.sym} 640 4620 0 0 {name=Rbp w=0.5u l=38.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 4590 0 0 {name=l243 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 640 4650 0 0 {name=l244 sig_type=std_logic lab=vck}
T {bias: 20 kohm, corner 11 MHz} 680 4660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 4620 0 0 {name=Rbn w=0.5u l=38.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 4590 0 0 {name=l245 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 960 4650 0 0 {name=l246 sig_type=std_logic lab=vck}
C {sg13g2_pr/rppd.sym} 1280 4620 0 0 {name=Rrep w=1u l=19.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 4590 0 0 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 4650 0 0 {name=l248 sig_type=std_logic lab=vck}
T {replica: 5 kohm at 50 uA puts vck 250 mV below vdd} 1320 4660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 4620 0 0 {name=M8 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 4590 0 0 {name=l249 sig_type=std_logic lab=vck}
C {lab_pin.sym} 1580 4620 0 0 {name=l250 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1620 4650 0 0 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 4620 0 0 {name=l252 sig_type=std_logic lab=vss}
T {half unit, 50 uA} 1640 4660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 4840 0 0 {name=Crep model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 4810 0 0 {name=l253 sig_type=std_logic lab=vck}
C {lab_pin.sym} 0 4870 0 0 {name=l254 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 4840 0 0 {name=Cw8p model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 320 4810 0 0 {name=l255 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 320 4870 0 0 {name=l256 sig_type=std_logic lab=vss}
T {clock lines: 10 fF each} 360 4880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 4840 0 0 {name=Cw8n model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 640 4810 0 0 {name=l257 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 640 4870 0 0 {name=l258 sig_type=std_logic lab=vss}
T {output buffer: keeps the converter load off q1} 0 5060 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 5280 0 0 {name=RL9p w=1u l=11.34u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 0 5250 0 0 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 5310 0 0 {name=l260 sig_type=std_logic lab=outp}
T {load: 2 units of 3.0 kohm} 40 5320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 5280 0 0 {name=RL9n w=1u l=11.34u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 320 5250 0 0 {name=l261 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 5310 0 0 {name=l262 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 5280 0 0 {name=M9u1 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 5250 0 0 {name=l263 sig_type=std_logic lab=outn}
C {lab_pin.sym} 620 5280 0 0 {name=l264 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 660 5310 0 0 {name=l265 sig_type=std_logic lab=t9}
C {lab_pin.sym} 660 5280 0 0 {name=l266 sig_type=std_logic lab=vss}
T {buffer pair} 680 5320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 5280 0 0 {name=M9u2 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 5250 0 0 {name=l267 sig_type=std_logic lab=outp}
C {lab_pin.sym} 940 5280 0 0 {name=l268 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 980 5310 0 0 {name=l269 sig_type=std_logic lab=t9}
C {lab_pin.sym} 980 5280 0 0 {name=l270 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 5280 0 0 {name=M9t l=0.3u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 5250 0 0 {name=l271 sig_type=std_logic lab=t9}
C {lab_pin.sym} 1260 5280 0 0 {name=l272 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1300 5310 0 0 {name=l273 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 5280 0 0 {name=l274 sig_type=std_logic lab=vss}
T {tail: 2 units, 200 uA} 1320 5320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 5280 0 0 {name=Cw9p model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 5250 0 0 {name=l275 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1600 5310 0 0 {name=l276 sig_type=std_logic lab=vss}
T {output lines: 5 fF} 1640 5320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 5500 0 0 {name=Cw9n model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 5470 0 0 {name=l277 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 5530 0 0 {name=l278 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 5500 0 0 {name=Cw9t model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 320 5470 0 0 {name=l279 sig_type=std_logic lab=t9}
C {lab_pin.sym} 320 5530 0 0 {name=l280 sig_type=std_logic lab=vss}
