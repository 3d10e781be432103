v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dither delay: REF into the TDC, later by about an eighth of a TDC step per code} -160 -400 0 0 0.3 0.3 {}
C {ipin.sym} -160 0 0 0 {name=p1 lab=in}
C {ipin.sym} -160 460 0 0 {name=p2 lab=code[2]}
C {ipin.sym} -160 760 0 0 {name=p3 lab=code[1]}
C {ipin.sym} -160 1060 0 0 {name=p4 lab=code[0]}
C {opin.sym} 900 0 0 0 {name=p5 lab=out}
C {iopin.sym} -160 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -160 -260 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 -90 120 -130 {}
C {lab_pin.sym} 120 -130 3 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -60 2 0 {name=l2 sig_type=std_logic lab=vdd}
N 120 90 120 130 {}
C {lab_pin.sym} 120 130 1 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 60 2 0 {name=l4 sig_type=std_logic lab=vss}
N 80 -60 80 0 {}
N 80 0 80 60 {}
N 120 -30 120 0 {}
N 120 0 120 30 {}
N -160 0 80 0 {}
T {2/1 um, twice the lines' inverter,} 20 -250 0 0 0.2 0.2 {}
T {so the resistor sets the code step} 20 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 1 0 {name=R1 w=0.5u l=4.423u model=rppd body=vss spiceprefix=X b=0 m=1}
N 120 0 140 0 {}
N 140 0 170 0 {}
T {2300 ohm, the slow line's rppd, so the} 150 -250 0 0 0.2 0.2 {}
T {code step follows the TDC step's corner} 150 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 140 190 0 0 {name=CW1 model=cparasitic C=0.5f spiceprefix=X}
T {0.5 and 0.3 fF of local wire} 100 260 0 0 0.2 0.2 {}
N 140 0 140 160 {}
C {lab_pin.sym} 140 220 1 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_wire.sym} 140 0 0 0 {name=w1 sig_type=std_logic lab=n0}
N 230 0 260 0 {}
C {sg13g2_pr/cap_cpara.sym} 260 190 0 0 {name=CW2 model=cparasitic C=0.3f spiceprefix=X}
N 260 0 260 160 {}
C {lab_pin.sym} 260 220 1 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_wire.sym} 260 0 0 0 {name=w2 sig_type=std_logic lab=n1}
N 260 0 300 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 100 0 0 {name=MC2 l=0.26u w=0.21u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 300 0 300 100 {}
C {lab_pin.sym} 340 100 2 0 {name=l7 sig_type=std_logic lab=vss}
N 340 70 370 70 {}
N 370 70 370 130 {}
N 340 130 370 130 {}
N 370 130 370 460 {}
C {lab_wire.sym} 370 130 0 0 {name=w5 sig_type=std_logic lab=cb2}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 400 0 0 {name=MPB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 520 0 0 {name=MNB2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 240 370 240 330 {}
C {lab_pin.sym} 240 330 3 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 400 2 0 {name=l9 sig_type=std_logic lab=vdd}
N 240 550 240 590 {}
C {lab_pin.sym} 240 590 1 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 520 2 0 {name=l11 sig_type=std_logic lab=vss}
N 200 400 200 460 {}
N 200 460 200 520 {}
N 240 430 240 460 {}
N 240 460 240 490 {}
N -160 460 200 460 {}
N 240 460 370 460 {}
T {cb2 low for code[2] = 1} 260 440 0 0 0.2 0.2 {}
N 300 0 440 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 100 0 0 {name=MC1 l=0.26u w=0.21u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 440 0 440 100 {}
C {lab_pin.sym} 480 100 2 0 {name=l12 sig_type=std_logic lab=vss}
N 480 70 510 70 {}
N 510 70 510 130 {}
N 480 130 510 130 {}
N 510 130 510 760 {}
C {lab_wire.sym} 510 130 0 0 {name=w4 sig_type=std_logic lab=cb1}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 700 0 0 {name=MPB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 820 0 0 {name=MNB1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 670 380 630 {}
C {lab_pin.sym} 380 630 3 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 700 2 0 {name=l14 sig_type=std_logic lab=vdd}
N 380 850 380 890 {}
C {lab_pin.sym} 380 890 1 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 820 2 0 {name=l16 sig_type=std_logic lab=vss}
N 340 700 340 760 {}
N 340 760 340 820 {}
N 380 730 380 760 {}
N 380 760 380 790 {}
N -160 760 340 760 {}
N 380 760 510 760 {}
T {cb1 low for code[1] = 1} 400 740 0 0 0.2 0.2 {}
N 440 0 580 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MC0 l=0.26u w=0.21u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 0 580 100 {}
C {lab_pin.sym} 620 100 2 0 {name=l17 sig_type=std_logic lab=vss}
N 620 70 650 70 {}
N 650 70 650 130 {}
N 620 130 650 130 {}
N 650 130 650 1060 {}
C {lab_wire.sym} 650 130 0 0 {name=w3 sig_type=std_logic lab=cb0}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1000 0 0 {name=MPB0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1120 0 0 {name=MNB0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 970 520 930 {}
C {lab_pin.sym} 520 930 3 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 1000 2 0 {name=l19 sig_type=std_logic lab=vdd}
N 520 1150 520 1190 {}
C {lab_pin.sym} 520 1190 1 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1120 2 0 {name=l21 sig_type=std_logic lab=vss}
N 480 1000 480 1060 {}
N 480 1060 480 1120 {}
N 520 1030 520 1060 {}
N 520 1060 520 1090 {}
N -160 1060 480 1060 {}
N 520 1060 650 1060 {}
T {cb0 low for code[0] = 1} 540 1040 0 0 0.2 0.2 {}
T {0.21/0.26 um units, m = 4, 2, 1 for the code's bits; one unit gives} 300 160 0 0 0.2 0.2 {}
T {about 1/7 of a TDC step through 2300 ohm. A unit's channel forms only} 300 180 0 0 0.2 0.2 {}
T {while its cb is low; with cb at vdd it adds overlap and depletion alone.} 300 200 0 0 0.2 0.2 {}
T {code buffers: 0.3/0.15 um, the smallest, since cb moves between REF edges} -160 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -60 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 60 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 -90 780 -130 {}
C {lab_pin.sym} 780 -130 3 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -60 2 0 {name=l23 sig_type=std_logic lab=vdd}
N 780 90 780 130 {}
C {lab_pin.sym} 780 130 1 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 60 2 0 {name=l25 sig_type=std_logic lab=vss}
N 740 -60 740 0 {}
N 740 0 740 60 {}
N 780 -30 780 0 {}
N 780 0 780 30 {}
N 580 0 740 0 {}
N 780 0 900 0 {}
T {2/1 um drive the TDC's REF input} 700 -250 0 0 0.2 0.2 {}
T {and 3 fF of wire} 700 -230 0 0 0.2 0.2 {}
