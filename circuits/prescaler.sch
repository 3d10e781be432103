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
T {flip-flop 1, master: three sampling branches (q1 pair, q2 pair, offset) vote not(q1 or q2) while the clock is low} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=RL1p w=1u l=11.34u model=rppd body=vss spiceprefix=X b=0 m=7}
C {lab_pin.sym} 0 190 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 250 0 0 {name=l2 sig_type=std_logic lab=a1p}
T {load: 7 units of 3.0 kohm, 300 mV in hold, 100 mV margin when sampling} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 220 0 0 {name=RL1n w=1u l=11.34u model=rppd body=vss spiceprefix=X b=0 m=7}
C {lab_pin.sym} 320 190 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 250 0 0 {name=l4 sig_type=std_logic lab=a1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 220 0 0 {name=M1l1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 190 0 0 {name=l5 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 620 220 0 0 {name=l6 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 660 250 0 0 {name=l7 sig_type=std_logic lab=h1}
C {lab_pin.sym} 660 220 0 0 {name=l8 sig_type=std_logic lab=vss}
T {hold pair: all three branches} 680 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 220 0 0 {name=M1l2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 190 0 0 {name=l9 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 940 220 0 0 {name=l10 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 980 250 0 0 {name=l11 sig_type=std_logic lab=h1}
C {lab_pin.sym} 980 220 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 220 0 0 {name=Cw1p model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1280 190 0 0 {name=l13 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 1280 250 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 220 0 0 {name=Cw1n model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1600 190 0 0 {name=l15 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 1600 250 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 440 0 0 {name=Cw1h model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 410 0 0 {name=l17 sig_type=std_logic lab=h1}
C {lab_pin.sym} 0 470 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 440 0 0 {name=M1ah l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 410 0 0 {name=l19 sig_type=std_logic lab=h1}
C {lab_pin.sym} 300 440 0 0 {name=l20 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 340 470 0 0 {name=l21 sig_type=std_logic lab=t1a}
C {lab_pin.sym} 340 440 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 440 0 0 {name=M1as l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 410 0 0 {name=l23 sig_type=std_logic lab=c1a}
C {lab_pin.sym} 620 440 0 0 {name=l24 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 660 470 0 0 {name=l25 sig_type=std_logic lab=t1a}
C {lab_pin.sym} 660 440 0 0 {name=l26 sig_type=std_logic lab=vss}
T {q1 branch} 680 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 440 0 0 {name=M1at l=0.3u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 410 0 0 {name=l27 sig_type=std_logic lab=t1a}
C {lab_pin.sym} 940 440 0 0 {name=l28 sig_type=std_logic lab=ib}
C {lab_pin.sym} 980 470 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 440 0 0 {name=l30 sig_type=std_logic lab=vss}
T {tail: 3 units} 1000 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 440 0 0 {name=Cw1ta model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1280 410 0 0 {name=l31 sig_type=std_logic lab=t1a}
C {lab_pin.sym} 1280 470 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 440 0 0 {name=M1bh l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 410 0 0 {name=l33 sig_type=std_logic lab=h1}
C {lab_pin.sym} 1580 440 0 0 {name=l34 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1620 470 0 0 {name=l35 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 1620 440 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=M1bs l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l37 sig_type=std_logic lab=c1b}
C {lab_pin.sym} -20 660 0 0 {name=l38 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 20 690 0 0 {name=l39 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 20 660 0 0 {name=l40 sig_type=std_logic lab=vss}
T {q2 branch} 40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 660 0 0 {name=M1bt l=0.3u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 630 0 0 {name=l41 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 300 660 0 0 {name=l42 sig_type=std_logic lab=ib}
C {lab_pin.sym} 340 690 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 660 0 0 {name=l44 sig_type=std_logic lab=vss}
T {tail: 2 units} 360 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 660 0 0 {name=Cw1tb model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 640 630 0 0 {name=l45 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 640 690 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 660 0 0 {name=M1oh l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 630 0 0 {name=l47 sig_type=std_logic lab=h1}
C {lab_pin.sym} 940 660 0 0 {name=l48 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 980 690 0 0 {name=l49 sig_type=std_logic lab=t1o}
C {lab_pin.sym} 980 660 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 660 0 0 {name=M1os l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 630 0 0 {name=l51 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 1260 660 0 0 {name=l52 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1300 690 0 0 {name=l53 sig_type=std_logic lab=t1o}
C {lab_pin.sym} 1300 660 0 0 {name=l54 sig_type=std_logic lab=vss}
T {offset branch: pulls a1p while sampling} 1320 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 660 0 0 {name=M1ot l=0.3u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=l55 sig_type=std_logic lab=t1o}
C {lab_pin.sym} 1580 660 0 0 {name=l56 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1620 690 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 660 0 0 {name=l58 sig_type=std_logic lab=vss}
T {tail: 2 units} 1640 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 880 0 0 {name=Cw1to model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 850 0 0 {name=l59 sig_type=std_logic lab=t1o}
C {lab_pin.sym} 0 910 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 880 0 0 {name=M1u1 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 850 0 0 {name=l61 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 300 880 0 0 {name=l62 sig_type=std_logic lab=outn}
C {lab_pin.sym} 340 910 0 0 {name=l63 sig_type=std_logic lab=c1a}
C {lab_pin.sym} 340 880 0 0 {name=l64 sig_type=std_logic lab=vss}
T {sampling pairs} 360 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 880 0 0 {name=M1u2 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 850 0 0 {name=l65 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 620 880 0 0 {name=l66 sig_type=std_logic lab=outp}
C {lab_pin.sym} 660 910 0 0 {name=l67 sig_type=std_logic lab=c1a}
C {lab_pin.sym} 660 880 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 880 0 0 {name=M1v1 l=0.13u w=8u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 850 0 0 {name=l69 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 940 880 0 0 {name=l70 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 980 910 0 0 {name=l71 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 980 880 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 880 0 0 {name=M1v2 l=0.13u w=8u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 850 0 0 {name=l73 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 1260 880 0 0 {name=l74 sig_type=std_logic lab=q2p}
C {lab_pin.sym} 1300 910 0 0 {name=l75 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 1300 880 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 880 0 0 {name=Cw1ca model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 850 0 0 {name=l77 sig_type=std_logic lab=c1a}
C {lab_pin.sym} 1600 910 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1100 0 0 {name=Cw1cb model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l79 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 0 1130 0 0 {name=l80 sig_type=std_logic lab=vss}
T {flip-flop 1, slave: output q1} 0 1320 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1540 0 0 {name=RL2p w=1u l=11.34u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 0 1510 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1570 0 0 {name=l82 sig_type=std_logic lab=q1p}
T {load: 4 units of 3.0 kohm} 40 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1540 0 0 {name=RL2n w=1u l=11.34u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 320 1510 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1570 0 0 {name=l84 sig_type=std_logic lab=q1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1540 0 0 {name=M2l1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1510 0 0 {name=l85 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 620 1540 0 0 {name=l86 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 660 1570 0 0 {name=l87 sig_type=std_logic lab=h2}
C {lab_pin.sym} 660 1540 0 0 {name=l88 sig_type=std_logic lab=vss}
T {hold pair: 2.0 um a 100 uA, regenerates 300 mV} 680 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1540 0 0 {name=M2l2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1510 0 0 {name=l89 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 940 1540 0 0 {name=l90 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 980 1570 0 0 {name=l91 sig_type=std_logic lab=h2}
C {lab_pin.sym} 980 1540 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1540 0 0 {name=M2ch l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1510 0 0 {name=l93 sig_type=std_logic lab=h2}
C {lab_pin.sym} 1260 1540 0 0 {name=l94 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1300 1570 0 0 {name=l95 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1300 1540 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1540 0 0 {name=M2cs l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1510 0 0 {name=l97 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1580 1540 0 0 {name=l98 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1620 1570 0 0 {name=l99 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1620 1540 0 0 {name=l100 sig_type=std_logic lab=vss}
T {clock pair: wide, for full steering by a 250 mV clock} 1640 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=M2t l=0.3u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l101 sig_type=std_logic lab=t2}
C {lab_pin.sym} -20 1760 0 0 {name=l102 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 1790 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1760 0 0 {name=l104 sig_type=std_logic lab=vss}
T {tail: 4 units, 400 uA} 40 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 1760 0 0 {name=Cw2p model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 320 1730 0 0 {name=l105 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 320 1790 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 1760 0 0 {name=Cw2n model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 640 1730 0 0 {name=l107 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 640 1790 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 1760 0 0 {name=Cw2c model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 960 1730 0 0 {name=l109 sig_type=std_logic lab=c2}
C {lab_pin.sym} 960 1790 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 1760 0 0 {name=Cw2h model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1280 1730 0 0 {name=l111 sig_type=std_logic lab=h2}
C {lab_pin.sym} 1280 1790 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1760 0 0 {name=Cw2t model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 1730 0 0 {name=l113 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1600 1790 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1980 0 0 {name=M2u1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 0 {name=l115 sig_type=std_logic lab=q1n}
C {lab_pin.sym} -20 1980 0 0 {name=l116 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 20 2010 0 0 {name=l117 sig_type=std_logic lab=c2}
C {lab_pin.sym} 20 1980 0 0 {name=l118 sig_type=std_logic lab=vss}
T {sampling pair} 40 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1980 0 0 {name=M2u2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1950 0 0 {name=l119 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 300 1980 0 0 {name=l120 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 340 2010 0 0 {name=l121 sig_type=std_logic lab=c2}
C {lab_pin.sym} 340 1980 0 0 {name=l122 sig_type=std_logic lab=vss}
T {flip-flop 2, master: samples b1 (q1 one buffer later) when en is high, 0 when zero is high, 1 in reset} 0 2200 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 2420 0 0 {name=RL3p w=1u l=11.34u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 0 2390 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 2450 0 0 {name=l124 sig_type=std_logic lab=a2p}
T {load: 3 units of 3.0 kohm} 40 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 2420 0 0 {name=RL3n w=1u l=11.34u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 320 2390 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 2450 0 0 {name=l126 sig_type=std_logic lab=a2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2420 0 0 {name=M3l1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2390 0 0 {name=l127 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 620 2420 0 0 {name=l128 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 660 2450 0 0 {name=l129 sig_type=std_logic lab=h3}
C {lab_pin.sym} 660 2420 0 0 {name=l130 sig_type=std_logic lab=vss}
T {hold pair: 2.7 um a 100 uA, regenerates 300 mV} 680 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2420 0 0 {name=M3l2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2390 0 0 {name=l131 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 940 2420 0 0 {name=l132 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 980 2450 0 0 {name=l133 sig_type=std_logic lab=h3}
C {lab_pin.sym} 980 2420 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2420 0 0 {name=M3ch l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2390 0 0 {name=l135 sig_type=std_logic lab=h3}
C {lab_pin.sym} 1260 2420 0 0 {name=l136 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1300 2450 0 0 {name=l137 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1300 2420 0 0 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2420 0 0 {name=M3cs l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2390 0 0 {name=l139 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1580 2420 0 0 {name=l140 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1620 2450 0 0 {name=l141 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1620 2420 0 0 {name=l142 sig_type=std_logic lab=vss}
T {clock pair: wide, for full steering by a 250 mV clock} 1640 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2640 0 0 {name=M3t l=0.3u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2610 0 0 {name=l143 sig_type=std_logic lab=t3}
C {lab_pin.sym} -20 2640 0 0 {name=l144 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 2670 0 0 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2640 0 0 {name=l146 sig_type=std_logic lab=vss}
T {tail: 3 units, 300 uA} 40 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 2640 0 0 {name=Cw3p model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 320 2610 0 0 {name=l147 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 320 2670 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 2640 0 0 {name=Cw3n model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 640 2610 0 0 {name=l149 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 640 2670 0 0 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 2640 0 0 {name=Cw3c model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 960 2610 0 0 {name=l151 sig_type=std_logic lab=c3}
C {lab_pin.sym} 960 2670 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 2640 0 0 {name=Cw3h model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1280 2610 0 0 {name=l153 sig_type=std_logic lab=h3}
C {lab_pin.sym} 1280 2670 0 0 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 2640 0 0 {name=Cw3t model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 2610 0 0 {name=l155 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1600 2670 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=M3se l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l157 sig_type=std_logic lab=d3}
C {lab_pin.sym} -20 2860 0 0 {name=l158 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 2890 0 0 {name=l159 sig_type=std_logic lab=c3}
C {lab_pin.sym} 20 2860 0 0 {name=l160 sig_type=std_logic lab=vss}
T {CMOS-driven steering switches} 40 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2860 0 0 {name=M3sz l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2830 0 0 {name=l161 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 300 2860 0 0 {name=l162 sig_type=std_logic lab=zero}
C {lab_pin.sym} 340 2890 0 0 {name=l163 sig_type=std_logic lab=c3}
C {lab_pin.sym} 340 2860 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2860 0 0 {name=M3so l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2830 0 0 {name=l165 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 620 2860 0 0 {name=l166 sig_type=std_logic lab=rst}
C {lab_pin.sym} 660 2890 0 0 {name=l167 sig_type=std_logic lab=c3}
C {lab_pin.sym} 660 2860 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2860 0 0 {name=M3u1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2830 0 0 {name=l169 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 940 2860 0 0 {name=l170 sig_type=std_logic lab=b1p}
C {lab_pin.sym} 980 2890 0 0 {name=l171 sig_type=std_logic lab=d3}
C {lab_pin.sym} 980 2860 0 0 {name=l172 sig_type=std_logic lab=vss}
T {sampling pair: b1 rather than q1, so the faster slave of flip-flop 1 cannot race through} 1000 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2860 0 0 {name=M3u2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2830 0 0 {name=l173 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 1260 2860 0 0 {name=l174 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 1300 2890 0 0 {name=l175 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1300 2860 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 2860 0 0 {name=Cw3d model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 2830 0 0 {name=l177 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1600 2890 0 0 {name=l178 sig_type=std_logic lab=vss}
T {flip-flop 2, slave: output q2} 0 3080 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 3300 0 0 {name=RL4p w=1u l=17.14u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 0 3270 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 3330 0 0 {name=l180 sig_type=std_logic lab=q2p}
T {load: 1.5 x 3.0 kohm a unit, so q2 swings 450 mV and steers the q2 branch fully} 40 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 3300 0 0 {name=RL4n w=1u l=17.14u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 320 3270 0 0 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 3330 0 0 {name=l182 sig_type=std_logic lab=q2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3300 0 0 {name=M4l1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3270 0 0 {name=l183 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 620 3300 0 0 {name=l184 sig_type=std_logic lab=q2p}
C {lab_pin.sym} 660 3330 0 0 {name=l185 sig_type=std_logic lab=h4}
C {lab_pin.sym} 660 3300 0 0 {name=l186 sig_type=std_logic lab=vss}
T {hold pair: 2.7 um a 100 uA, regenerates 300 mV} 680 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3300 0 0 {name=M4l2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3270 0 0 {name=l187 sig_type=std_logic lab=q2p}
C {lab_pin.sym} 940 3300 0 0 {name=l188 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 980 3330 0 0 {name=l189 sig_type=std_logic lab=h4}
C {lab_pin.sym} 980 3300 0 0 {name=l190 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 3300 0 0 {name=M4ch l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 3270 0 0 {name=l191 sig_type=std_logic lab=h4}
C {lab_pin.sym} 1260 3300 0 0 {name=l192 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1300 3330 0 0 {name=l193 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1300 3300 0 0 {name=l194 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3300 0 0 {name=M4cs l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3270 0 0 {name=l195 sig_type=std_logic lab=c4}
C {lab_pin.sym} 1580 3300 0 0 {name=l196 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1620 3330 0 0 {name=l197 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1620 3300 0 0 {name=l198 sig_type=std_logic lab=vss}
T {clock pair: wide, for full steering by a 250 mV clock} 1640 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3520 0 0 {name=M4t l=0.3u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3490 0 0 {name=l199 sig_type=std_logic lab=t4}
C {lab_pin.sym} -20 3520 0 0 {name=l200 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 3550 0 0 {name=l201 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3520 0 0 {name=l202 sig_type=std_logic lab=vss}
T {tail: 3 units, 300 uA} 40 3560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 3520 0 0 {name=Cw4p model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 320 3490 0 0 {name=l203 sig_type=std_logic lab=q2p}
C {lab_pin.sym} 320 3550 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 3520 0 0 {name=Cw4n model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 640 3490 0 0 {name=l205 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 640 3550 0 0 {name=l206 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 3520 0 0 {name=Cw4c model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 960 3490 0 0 {name=l207 sig_type=std_logic lab=c4}
C {lab_pin.sym} 960 3550 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 3520 0 0 {name=Cw4h model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1280 3490 0 0 {name=l209 sig_type=std_logic lab=h4}
C {lab_pin.sym} 1280 3550 0 0 {name=l210 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 3520 0 0 {name=Cw4t model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 3490 0 0 {name=l211 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1600 3550 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3740 0 0 {name=M4u1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3710 0 0 {name=l213 sig_type=std_logic lab=q2n}
C {lab_pin.sym} -20 3740 0 0 {name=l214 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 20 3770 0 0 {name=l215 sig_type=std_logic lab=c4}
C {lab_pin.sym} 20 3740 0 0 {name=l216 sig_type=std_logic lab=vss}
T {sampling pair} 40 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3740 0 0 {name=M4u2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3710 0 0 {name=l217 sig_type=std_logic lab=q2p}
C {lab_pin.sym} 300 3740 0 0 {name=l218 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 340 3770 0 0 {name=l219 sig_type=std_logic lab=c4}
C {lab_pin.sym} 340 3740 0 0 {name=l220 sig_type=std_logic lab=vss}
T {modulus and reset steering: en = mc and not rst, zero = not mc and not rst} 0 3960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4180 0 0 {name=M5p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4210 0 0 {name=l221 sig_type=std_logic lab=mcb}
C {lab_pin.sym} -20 4180 0 0 {name=l222 sig_type=std_logic lab=mc}
C {lab_pin.sym} 20 4150 0 0 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4180 0 0 {name=l224 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 4180 0 0 {name=M5n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 4150 0 0 {name=l225 sig_type=std_logic lab=mcb}
C {lab_pin.sym} 300 4180 0 0 {name=l226 sig_type=std_logic lab=mc}
C {lab_pin.sym} 340 4210 0 0 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 4180 0 0 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 4180 0 0 {name=M6p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 4210 0 0 {name=l229 sig_type=std_logic lab=e1}
C {lab_pin.sym} 620 4180 0 0 {name=l230 sig_type=std_logic lab=mcb}
C {lab_pin.sym} 660 4150 0 0 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 4180 0 0 {name=l232 sig_type=std_logic lab=vdd}
T {NOR: series PMOS 2x} 680 4220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 4180 0 0 {name=M6p2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 4210 0 0 {name=l233 sig_type=std_logic lab=en}
C {lab_pin.sym} 940 4180 0 0 {name=l234 sig_type=std_logic lab=rst}
C {lab_pin.sym} 980 4150 0 0 {name=l235 sig_type=std_logic lab=e1}
C {lab_pin.sym} 980 4180 0 0 {name=l236 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 4180 0 0 {name=M6n1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 4150 0 0 {name=l237 sig_type=std_logic lab=en}
C {lab_pin.sym} 1260 4180 0 0 {name=l238 sig_type=std_logic lab=mcb}
C {lab_pin.sym} 1300 4210 0 0 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 4180 0 0 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 4180 0 0 {name=M6n2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 4150 0 0 {name=l241 sig_type=std_logic lab=en}
C {lab_pin.sym} 1580 4180 0 0 {name=l242 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1620 4210 0 0 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 4180 0 0 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4400 0 0 {name=M7p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4430 0 0 {name=l245 sig_type=std_logic lab=z1}
C {lab_pin.sym} -20 4400 0 0 {name=l246 sig_type=std_logic lab=mc}
C {lab_pin.sym} 20 4370 0 0 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4400 0 0 {name=l248 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 4400 0 0 {name=M7p2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 4430 0 0 {name=l249 sig_type=std_logic lab=zero}
C {lab_pin.sym} 300 4400 0 0 {name=l250 sig_type=std_logic lab=rst}
C {lab_pin.sym} 340 4370 0 0 {name=l251 sig_type=std_logic lab=z1}
C {lab_pin.sym} 340 4400 0 0 {name=l252 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 4400 0 0 {name=M7n1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 4370 0 0 {name=l253 sig_type=std_logic lab=zero}
C {lab_pin.sym} 620 4400 0 0 {name=l254 sig_type=std_logic lab=mc}
C {lab_pin.sym} 660 4430 0 0 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 4400 0 0 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 4400 0 0 {name=M7n2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 4370 0 0 {name=l257 sig_type=std_logic lab=zero}
C {lab_pin.sym} 940 4400 0 0 {name=l258 sig_type=std_logic lab=rst}
C {lab_pin.sym} 980 4430 0 0 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 4400 0 0 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 4400 0 0 {name=Cw5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1280 4370 0 0 {name=l261 sig_type=std_logic lab=mcb}
C {lab_pin.sym} 1280 4430 0 0 {name=l262 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 4400 0 0 {name=Cw6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 4370 0 0 {name=l263 sig_type=std_logic lab=en}
C {lab_pin.sym} 1600 4430 0 0 {name=l264 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 4620 0 0 {name=Cw7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 4590 0 0 {name=l265 sig_type=std_logic lab=zero}
C {lab_pin.sym} 0 4650 0 0 {name=l266 sig_type=std_logic lab=vss}
T {clock input: AC coupled to vck, which leaves the tail and clock pair 0.2 V each at 1.14 V} 0 4840 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 5060 0 0 {name=Ccp model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 0 5030 0 0 {name=l267 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 0 5090 0 0 {name=l268 sig_type=std_logic lab=ckp}
T {coupling: 730 fF against about 100 fF of clock gates} 40 5100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 5060 0 0 {name=Ccn model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 320 5030 0 0 {name=l269 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 320 5090 0 0 {name=l270 sig_type=std_logic lab=ckn}
C {sg13g2_pr/rppd.sym} 640 5060 0 0 {name=Rbp w=0.5u l=38.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 5030 0 0 {name=l271 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 640 5090 0 0 {name=l272 sig_type=std_logic lab=vck}
T {bias: 20 kohm, corner 11 MHz} 680 5100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 5060 0 0 {name=Rbn w=0.5u l=38.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 5030 0 0 {name=l273 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 960 5090 0 0 {name=l274 sig_type=std_logic lab=vck}
C {sg13g2_pr/rppd.sym} 1280 5060 0 0 {name=Rrep w=1u l=19.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 5030 0 0 {name=l275 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 5090 0 0 {name=l276 sig_type=std_logic lab=vck}
T {replica: 5 kohm at 50 uA puts vck 250 mV below vdd} 1320 5100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 5060 0 0 {name=M8 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 5030 0 0 {name=l277 sig_type=std_logic lab=vck}
C {lab_pin.sym} 1580 5060 0 0 {name=l278 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1620 5090 0 0 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 5060 0 0 {name=l280 sig_type=std_logic lab=vss}
T {half unit, 50 uA} 1640 5100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 5280 0 0 {name=Crep model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 5250 0 0 {name=l281 sig_type=std_logic lab=vck}
C {lab_pin.sym} 0 5310 0 0 {name=l282 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 5280 0 0 {name=Cw8p model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 320 5250 0 0 {name=l283 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 320 5310 0 0 {name=l284 sig_type=std_logic lab=vss}
T {clock lines: 10 fF each} 360 5320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 5280 0 0 {name=Cw8n model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 640 5250 0 0 {name=l285 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 640 5310 0 0 {name=l286 sig_type=std_logic lab=vss}
T {output buffer, two stages: keeps the converter load off q1 and restores the swing} 0 5500 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 5720 0 0 {name=RL9p w=1u l=11.34u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 0 5690 0 0 {name=l287 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 5750 0 0 {name=l288 sig_type=std_logic lab=b1p}
T {load: 3 units of 3.0 kohm} 40 5760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 5720 0 0 {name=RL9n w=1u l=11.34u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 320 5690 0 0 {name=l289 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 5750 0 0 {name=l290 sig_type=std_logic lab=b1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 5720 0 0 {name=M9u1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 5690 0 0 {name=l291 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 620 5720 0 0 {name=l292 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 660 5750 0 0 {name=l293 sig_type=std_logic lab=t9}
C {lab_pin.sym} 660 5720 0 0 {name=l294 sig_type=std_logic lab=vss}
T {buffer pair} 680 5760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 5720 0 0 {name=M9u2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 5690 0 0 {name=l295 sig_type=std_logic lab=b1p}
C {lab_pin.sym} 940 5720 0 0 {name=l296 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 980 5750 0 0 {name=l297 sig_type=std_logic lab=t9}
C {lab_pin.sym} 980 5720 0 0 {name=l298 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 5720 0 0 {name=M9t l=0.3u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 5690 0 0 {name=l299 sig_type=std_logic lab=t9}
C {lab_pin.sym} 1260 5720 0 0 {name=l300 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1300 5750 0 0 {name=l301 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 5720 0 0 {name=l302 sig_type=std_logic lab=vss}
T {tail: 3 units, 300 uA} 1320 5760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 5720 0 0 {name=Cw9p model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 5690 0 0 {name=l303 sig_type=std_logic lab=b1p}
C {lab_pin.sym} 1600 5750 0 0 {name=l304 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 5940 0 0 {name=Cw9n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 5910 0 0 {name=l305 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 0 5970 0 0 {name=l306 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 5940 0 0 {name=Cw9t model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 320 5910 0 0 {name=l307 sig_type=std_logic lab=t9}
C {lab_pin.sym} 320 5970 0 0 {name=l308 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 640 5940 0 0 {name=RL10p w=1u l=11.34u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 640 5910 0 0 {name=l309 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 5970 0 0 {name=l310 sig_type=std_logic lab=outp}
T {load: 3 units of 3.0 kohm} 680 5980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 5940 0 0 {name=RL10n w=1u l=11.34u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 960 5910 0 0 {name=l311 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 5970 0 0 {name=l312 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 5940 0 0 {name=M10u1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 5910 0 0 {name=l313 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1260 5940 0 0 {name=l314 sig_type=std_logic lab=b1p}
C {lab_pin.sym} 1300 5970 0 0 {name=l315 sig_type=std_logic lab=t10}
C {lab_pin.sym} 1300 5940 0 0 {name=l316 sig_type=std_logic lab=vss}
T {output pair: wide, switches fully on 150 mV} 1320 5980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 5940 0 0 {name=M10u2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 5910 0 0 {name=l317 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1580 5940 0 0 {name=l318 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 1620 5970 0 0 {name=l319 sig_type=std_logic lab=t10}
C {lab_pin.sym} 1620 5940 0 0 {name=l320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6160 0 0 {name=M10t l=0.3u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6130 0 0 {name=l321 sig_type=std_logic lab=t10}
C {lab_pin.sym} -20 6160 0 0 {name=l322 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 6190 0 0 {name=l323 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 6160 0 0 {name=l324 sig_type=std_logic lab=vss}
T {tail: 3 units, 300 uA} 40 6200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 6160 0 0 {name=Cw10p model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 320 6130 0 0 {name=l325 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 6190 0 0 {name=l326 sig_type=std_logic lab=vss}
T {output lines: 5 fF} 360 6200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 6160 0 0 {name=Cw10n model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 640 6130 0 0 {name=l327 sig_type=std_logic lab=outn}
C {lab_pin.sym} 640 6190 0 0 {name=l328 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 6160 0 0 {name=Cw10t model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 960 6130 0 0 {name=l329 sig_type=std_logic lab=t10}
C {lab_pin.sym} 960 6190 0 0 {name=l330 sig_type=std_logic lab=vss}
