v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TDC stage} -900 -900 0 0 0.3 0.3 {}
T {slow cell: 1/0.5 um inverters as in the fast cell, so that the lines track over the corners;} -900 -860 0 0 0.2 0.2 {}
T {3000 ohm of rppd sets most of the step and follows the resistor corner; it is sized for 12 ps at tt with the precharge gates on f_in} -900 -830 0 0 0.2 0.2 {}
T {fast cell: 1/0.5 um inverters; f_in opens the sense amplifier's tail and fm drives the footers' inverter,} -900 240 0 0 0.2 0.2 {}
T {so that the line carries about the gate load of the TSPC arbiter that this stage replaces} -900 270 0 0 0.2 0.2 {}
T {1 to 1.5 fF of local wire on the line taps, 0.3 fF on the sense and output nodes, 3 fF from t to the retime bank} -900 1020 0 0 0.2 0.2 {}
T {MPC, MNC 0.3/0.15 um: ck from fm beside the fast cell's second inverter, the least load on the line} -320 960 0 0 0.2 0.2 {}
T {sense amplifier: decides while REF is high, precharges while it is low} -40 -620 0 0 0.2 0.2 {}
T {ML1, ML2 0.3 um, always on: they hold undecided sense nodes near 0.75 V, above the isolation} -40 -590 0 0 0.2 0.2 {}
T {inverters' threshold, and draw current while REF is high: the TDC takes 2.1 mW at tt, 0.45 mW with TSPC arbiters} -40 -560 0 0 0.2 0.2 {}
T {MN1, MN2 1 um: the cross-coupled pair, wide against the sense nodes' load} 150 -130 0 0 0.2 0.2 {}
T {MI1, MI2 0.3 um: input pair on the slow cell's two taps, small so that the slow line keeps its step} -20 230 0 0 0.2 0.2 {}
T {MT 0.45 um: tail opened by f_in, about one fast delay before the footers close} -20 260 0 0 0.2 0.2 {}
T {MF1, MF2 1 um: footers closed by ck ground the pair's sources, so that a decision holds while DIV falls} -20 290 0 0 0.2 0.2 {}
T {MPK, MNK 0.45/0.45 um: isolation inverters keep the output's history off the sense nodes} 560 230 0 0 0.2 0.2 {}
T {MQP, MQBP 0.6 um pull t and tb up straight from the sense nodes;} 880 -560 0 0 0.2 0.2 {}
T {MQN, MQBN 0.8 um pull them down through the isolation inverters} 880 -530 0 0 0.2 0.2 {}
T {H1, H2 0.15/0.5 um: keeper that holds t through REF's low half, until the next fast edge,} 1020 330 0 0 0.2 0.2 {}
T {weak enough for the pull-ups and pull-downs to overdrive} 1020 360 0 0 0.2 0.2 {}
C {ipin.sym} -900 -600 0 0 {name=p1 lab=s_in}
C {ipin.sym} -900 500 0 0 {name=p2 lab=f_in}
C {opin.sym} 1500 -500 0 0 {name=p3 lab=s_out}
C {opin.sym} 1500 560 0 0 {name=p4 lab=f_out}
C {opin.sym} 1500 -480 0 0 {name=p5 lab=t}
C {iopin.sym} -900 800 0 0 {name=p6 lab=vdd}
C {iopin.sym} -900 840 0 0 {name=p7 lab=vss}
C {lab_pin.sym} -840 800 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -840 840 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -680 0 0 {name=MPSa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -520 0 0 {name=MNSa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -730 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -560 -680 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 -470 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -560 -520 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -680 0 0 {name=MPSb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -520 0 0 {name=MNSb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -730 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -360 -680 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 -470 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -360 -520 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -250 -570 0 0 {name=RS w=0.5u l=5.78u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} -500 -540 0 0 {name=CWsm model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -500 -490 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -320 -540 0 0 {name=CWsx model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} -320 -490 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -180 -440 0 0 {name=CWsq model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} -180 -390 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_wire.sym} -540 -600 0 0 {name=l14 sig_type=std_logic lab=sm}
C {lab_wire.sym} -300 -600 0 0 {name=l15 sig_type=std_logic lab=sx}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 420 0 0 {name=MPFa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 580 0 0 {name=MNFa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 370 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -560 420 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 630 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -560 580 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 420 0 0 {name=MPFb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 580 0 0 {name=MNFb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 370 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -360 420 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 630 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -360 580 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -500 560 0 0 {name=CWfm model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -500 610 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -250 560 0 0 {name=CWfq model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} -250 610 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_wire.sym} -540 500 0 0 {name=l26 sig_type=std_logic lab=fm}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -300 0 0 {name=ML1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -300 0 1 {name=ML2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -150 0 1 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -150 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -30 0 0 {name=MI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -30 0 0 {name=MI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 100 0 0 {name=MT l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -90 0 0 {name=MF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -90 0 1 {name=MF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -350 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -350 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -300 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -300 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 -300 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 -300 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -150 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -150 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -30 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -30 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 150 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -40 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 -90 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -40 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 -90 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_wire.sym} 100 -250 0 0 {name=l43 sig_type=std_logic lab=on}
C {lab_wire.sym} 300 -190 0 0 {name=l44 sig_type=std_logic lab=op}
C {lab_wire.sym} 60 -120 0 0 {name=l45 sig_type=std_logic lab=xn}
C {lab_wire.sym} 340 -120 0 0 {name=l46 sig_type=std_logic lab=xp}
C {lab_wire.sym} 250 40 0 0 {name=l47 sig_type=std_logic lab=tail}
C {sg13g2_pr/cap_cpara.sym} 20 -440 0 0 {name=CWon model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 20 -490 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 380 -440 0 0 {name=CWop model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 380 -490 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 770 0 0 {name=MPC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 930 0 0 {name=MNC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 720 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -210 770 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -230 980 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} -210 930 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_wire.sym} -170 850 0 0 {name=l54 sig_type=std_logic lab=ck}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -330 0 0 {name=MPK1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -170 0 0 {name=MNK1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -380 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 -330 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -120 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 -170 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 10 0 0 {name=MPK2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 170 0 0 {name=MNK2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -40 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 10 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 220 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 170 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_wire.sym} 760 -250 0 0 {name=l63 sig_type=std_logic lab=sset}
C {lab_wire.sym} 760 90 0 0 {name=l64 sig_type=std_logic lab=sclr}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -330 0 0 {name=MQP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -170 0 0 {name=MQN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -330 0 0 {name=MQBP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -170 0 0 {name=MQBN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -380 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -330 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -380 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -330 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 -120 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -170 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -120 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -170 0 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1300 -250 0 0 {name=l73 sig_type=std_logic lab=tb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 80 0 0 {name=MPH1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 240 0 0 {name=MNH1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 30 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 80 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 290 0 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 240 0 0 {name=l77 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 80 0 0 {name=MPH2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 240 0 0 {name=MNH2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 80 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 290 0 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 240 0 0 {name=l81 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1380 -190 0 0 {name=CWtb model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 1380 -140 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1460 -420 0 0 {name=CWt model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1460 -370 0 0 {name=l83 sig_type=std_logic lab=vss}
N -900 800 -840 800 {}
N -900 840 -840 840 {}
N -620 -680 -620 -600 {}
N -620 -600 -620 -520 {}
N -580 -650 -580 -600 {}
N -580 -600 -580 -550 {}
N -580 -710 -580 -730 {}
N -580 -680 -560 -680 {}
N -580 -490 -580 -470 {}
N -580 -520 -560 -520 {}
N -420 -680 -420 -600 {}
N -420 -600 -420 -520 {}
N -380 -650 -380 -600 {}
N -380 -600 -380 -550 {}
N -380 -710 -380 -730 {}
N -380 -680 -360 -680 {}
N -380 -490 -380 -470 {}
N -380 -520 -360 -520 {}
N -900 -600 -620 -600 {}
N -580 -600 -540 -600 {}
N -540 -600 -500 -600 {}
N -500 -600 -460 -600 {}
N -460 -600 -420 -600 {}
N -380 -600 -320 -600 {}
N -320 -600 -300 -600 {}
N -300 -600 -290 -600 {}
N -290 -600 -250 -600 {}
N -250 -540 -250 -500 {}
N -250 -500 -180 -500 {}
N -180 -500 1500 -500 {}
N -500 -600 -500 -570 {}
N -500 -510 -500 -490 {}
N -320 -600 -320 -570 {}
N -320 -510 -320 -490 {}
N -180 -500 -180 -470 {}
N -180 -410 -180 -390 {}
N -620 420 -620 500 {}
N -620 500 -620 580 {}
N -580 450 -580 500 {}
N -580 500 -580 550 {}
N -580 390 -580 370 {}
N -580 420 -560 420 {}
N -580 610 -580 630 {}
N -580 580 -560 580 {}
N -420 420 -420 500 {}
N -420 500 -420 580 {}
N -380 450 -380 500 {}
N -380 500 -380 550 {}
N -380 390 -380 370 {}
N -380 420 -360 420 {}
N -380 610 -380 630 {}
N -380 580 -360 580 {}
N -900 500 -700 500 {}
N -700 500 -620 500 {}
N -580 500 -540 500 {}
N -540 500 -500 500 {}
N -500 500 -460 500 {}
N -460 500 -420 500 {}
N -380 500 -250 500 {}
N -250 500 -150 500 {}
N -150 500 -150 560 {}
N -150 560 1500 560 {}
N -500 500 -500 530 {}
N -500 590 -500 610 {}
N -250 500 -250 530 {}
N -250 590 -250 610 {}
N 100 -330 100 -350 {}
N 300 -330 300 -350 {}
N 100 -300 120 -300 {}
N 300 -300 280 -300 {}
N 60 -300 40 -300 {}
N 340 -300 360 -300 {}
N 100 -150 80 -150 {}
N 300 -150 320 -150 {}
N 100 -30 120 -30 {}
N 300 -30 320 -30 {}
N 200 100 220 100 {}
N 200 130 200 150 {}
N 20 -60 20 -40 {}
N 20 -90 40 -90 {}
N 380 -60 380 -40 {}
N 380 -90 360 -90 {}
N 100 -270 100 -250 {}
N 100 -250 100 -230 {}
N 100 -230 100 -180 {}
N 300 -270 300 -210 {}
N 300 -210 300 -190 {}
N 300 -190 300 -180 {}
N 140 -150 140 -210 {}
N 140 -210 300 -210 {}
N 260 -150 260 -230 {}
N 260 -230 100 -230 {}
N 100 -120 100 -60 {}
N 300 -120 300 -60 {}
N 100 -120 60 -120 {}
N 60 -120 20 -120 {}
N 300 -120 340 -120 {}
N 340 -120 380 -120 {}
N 100 0 100 40 {}
N 100 40 200 40 {}
N 200 40 250 40 {}
N 250 40 300 40 {}
N 300 40 300 0 {}
N 200 40 200 70 {}
N 100 -250 20 -250 {}
N 20 -250 20 -410 {}
N 20 -470 20 -490 {}
N 300 -190 380 -190 {}
N 380 -190 380 -410 {}
N 380 -470 380 -490 {}
N -460 -600 -460 20 {}
N -460 20 240 20 {}
N 240 20 240 -30 {}
N 240 -30 260 -30 {}
N -290 -600 -290 -30 {}
N -290 -30 60 -30 {}
N -700 500 -700 100 {}
N -700 100 160 100 {}
N -270 770 -270 850 {}
N -270 850 -270 930 {}
N -230 800 -230 850 {}
N -230 850 -230 900 {}
N -230 740 -230 720 {}
N -230 770 -210 770 {}
N -230 960 -230 980 {}
N -230 930 -210 930 {}
N -460 500 -460 850 {}
N -460 850 -270 850 {}
N -230 850 -170 850 {}
N -170 850 -120 850 {}
N -120 850 -120 160 {}
N -120 160 -120 -90 {}
N -120 -90 -20 -90 {}
N -120 160 460 160 {}
N 460 160 460 -90 {}
N 460 -90 420 -90 {}
N 680 -330 680 -250 {}
N 680 -250 680 -170 {}
N 720 -300 720 -250 {}
N 720 -250 720 -200 {}
N 720 -360 720 -380 {}
N 720 -330 740 -330 {}
N 720 -140 720 -120 {}
N 720 -170 740 -170 {}
N 680 10 680 90 {}
N 680 90 680 170 {}
N 720 40 720 90 {}
N 720 90 720 140 {}
N 720 -20 720 -40 {}
N 720 10 740 10 {}
N 720 200 720 220 {}
N 720 170 740 170 {}
N 100 -250 600 -250 {}
N 600 -250 680 -250 {}
N 380 -190 600 -190 {}
N 600 -190 640 -190 {}
N 600 -190 600 90 {}
N 600 90 680 90 {}
N 1000 -360 1000 -380 {}
N 1000 -330 1020 -330 {}
N 1300 -360 1300 -380 {}
N 1300 -330 1320 -330 {}
N 1000 -140 1000 -120 {}
N 1000 -170 1020 -170 {}
N 1300 -140 1300 -120 {}
N 1300 -170 1320 -170 {}
N 1000 -300 1000 -250 {}
N 1000 -250 1000 -200 {}
N 1300 -300 1300 -250 {}
N 1300 -250 1300 -200 {}
N 1000 -250 1040 -250 {}
N 1040 -250 1050 -250 {}
N 1050 -250 1060 -250 {}
N 1060 -250 1060 -480 {}
N 1060 -480 1460 -480 {}
N 1460 -480 1500 -480 {}
N 1300 -250 1340 -250 {}
N 1340 -250 1350 -250 {}
N 1350 -250 1380 -250 {}
N 600 -250 600 -420 {}
N 600 -420 940 -420 {}
N 940 -420 940 -330 {}
N 940 -330 960 -330 {}
N 640 -190 640 -440 {}
N 640 -440 1240 -440 {}
N 1240 -440 1240 -330 {}
N 1240 -330 1260 -330 {}
N 720 90 760 90 {}
N 760 90 900 90 {}
N 900 90 900 -170 {}
N 900 -170 960 -170 {}
N 720 -250 760 -250 {}
N 760 -250 800 -250 {}
N 800 -250 800 -90 {}
N 800 -90 1220 -90 {}
N 1220 -90 1220 -170 {}
N 1220 -170 1260 -170 {}
N 1080 80 1080 160 {}
N 1080 160 1080 240 {}
N 1120 110 1120 160 {}
N 1120 160 1120 210 {}
N 1120 50 1120 30 {}
N 1120 80 1140 80 {}
N 1120 270 1120 290 {}
N 1120 240 1140 240 {}
N 1380 80 1380 160 {}
N 1380 160 1380 240 {}
N 1420 110 1420 160 {}
N 1420 160 1420 210 {}
N 1420 50 1420 30 {}
N 1420 80 1440 80 {}
N 1420 270 1420 290 {}
N 1420 240 1440 240 {}
N 1120 160 1160 160 {}
N 1160 160 1160 -40 {}
N 1160 -40 1040 -40 {}
N 1040 -40 1040 -250 {}
N 1080 160 1060 160 {}
N 1060 160 1060 0 {}
N 1060 0 1340 0 {}
N 1340 0 1340 -250 {}
N 1380 160 1360 160 {}
N 1360 160 1360 20 {}
N 1360 20 1050 20 {}
N 1050 20 1050 -250 {}
N 1420 160 1450 160 {}
N 1450 160 1450 -20 {}
N 1450 -20 1350 -20 {}
N 1350 -20 1350 -250 {}
N 1380 -250 1380 -220 {}
N 1380 -160 1380 -140 {}
N 1460 -480 1460 -450 {}
N 1460 -390 1460 -370 {}
T {MPP1, MPP2, MPP3 0.15 um: precharge xn, xp and the tail to the supply while f_in is low, so every decision starts} 160 600 0 0 0.2 0.2 {}
T {from one state whatever the last one was; at the narrowest width they still settle in well under REF's low half} 160 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 760 0 0 {name=MPP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 160 760 180 760 {}
N 220 790 220 810 {}
N 220 730 220 710 {}
N 220 760 240 760 {}
C {lab_pin.sym} 160 760 0 0 {name=l300 sig_type=std_logic lab=f_in}
C {lab_pin.sym} 220 810 0 0 {name=l301 sig_type=std_logic lab=xn}
C {lab_pin.sym} 220 710 0 0 {name=l302 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 760 0 1 {name=l303 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 760 0 0 {name=MPP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 360 760 380 760 {}
N 420 790 420 810 {}
N 420 730 420 710 {}
N 420 760 440 760 {}
C {lab_pin.sym} 360 760 0 0 {name=l304 sig_type=std_logic lab=f_in}
C {lab_pin.sym} 420 810 0 0 {name=l305 sig_type=std_logic lab=xp}
C {lab_pin.sym} 420 710 0 0 {name=l306 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 760 0 1 {name=l307 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 760 0 0 {name=MPP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 560 760 580 760 {}
N 620 790 620 810 {}
N 620 730 620 710 {}
N 620 760 640 760 {}
C {lab_pin.sym} 560 760 0 0 {name=l308 sig_type=std_logic lab=f_in}
C {lab_pin.sym} 620 810 0 0 {name=l309 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 710 0 0 {name=l310 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 760 0 1 {name=l311 sig_type=std_logic lab=vdd}
