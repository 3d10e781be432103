v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=out}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
T {input: AC coupled, each inverter held at its own trip point by a feedback resistor} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=C1 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 0 190 0 0 {name=l1 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 250 0 0 {name=l2 sig_type=std_logic lab=xa}
T {coupling: 60 fF} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 220 0 0 {name=R1 w=0.5u l=38.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 190 0 0 {name=l3 sig_type=std_logic lab=ya}
C {lab_pin.sym} 320 250 0 0 {name=l4 sig_type=std_logic lab=xa}
T {feedback: 20 kohm, settles in about 0.3 ns after a release} 360 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 220 0 0 {name=M1p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 250 0 0 {name=l5 sig_type=std_logic lab=ya}
C {lab_pin.sym} 620 220 0 0 {name=l6 sig_type=std_logic lab=xa}
C {lab_pin.sym} 660 190 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 220 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {self-biased inverter} 680 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 220 0 0 {name=M1n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 190 0 0 {name=l9 sig_type=std_logic lab=ya}
C {lab_pin.sym} 940 220 0 0 {name=l10 sig_type=std_logic lab=xa}
C {lab_pin.sym} 980 250 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 220 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1280 220 0 0 {name=C2 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 190 0 0 {name=l13 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1280 250 0 0 {name=l14 sig_type=std_logic lab=xb}
C {sg13g2_pr/rppd.sym} 1600 220 0 0 {name=R2 w=0.5u l=38.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 190 0 0 {name=l15 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1600 250 0 0 {name=l16 sig_type=std_logic lab=xb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M2p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l17 sig_type=std_logic lab=yb}
C {lab_pin.sym} -20 440 0 0 {name=l18 sig_type=std_logic lab=xb}
C {lab_pin.sym} 20 410 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 440 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 440 0 0 {name=M2n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 410 0 0 {name=l21 sig_type=std_logic lab=yb}
C {lab_pin.sym} 300 440 0 0 {name=l22 sig_type=std_logic lab=xb}
C {lab_pin.sym} 340 470 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 440 0 0 {name=l24 sig_type=std_logic lab=vss}
T {gain stage} 0 660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=M3p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 0 {name=l25 sig_type=std_logic lab=za}
C {lab_pin.sym} -20 880 0 0 {name=l26 sig_type=std_logic lab=ya}
C {lab_pin.sym} 20 850 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 880 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 880 0 0 {name=M3n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 850 0 0 {name=l29 sig_type=std_logic lab=za}
C {lab_pin.sym} 300 880 0 0 {name=l30 sig_type=std_logic lab=ya}
C {lab_pin.sym} 340 910 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 880 0 0 {name=l32 sig_type=std_logic lab=vss}
T {output driver into the counter clock} 0 1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=M7p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1350 0 0 {name=l33 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 1320 0 0 {name=l34 sig_type=std_logic lab=za}
C {lab_pin.sym} 20 1290 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1320 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {driver: TSPC clock input and its line} 40 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1320 0 0 {name=M7n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1290 0 0 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} 300 1320 0 0 {name=l38 sig_type=std_logic lab=za}
C {lab_pin.sym} 340 1350 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1320 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 1320 0 0 {name=Cw1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 640 1290 0 0 {name=l41 sig_type=std_logic lab=xa}
C {lab_pin.sym} 640 1350 0 0 {name=l42 sig_type=std_logic lab=vss}
T {wire loads: 0.5 fF plus 0.3 fF a gate} 680 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 1320 0 0 {name=Cw2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 960 1290 0 0 {name=l43 sig_type=std_logic lab=xb}
C {lab_pin.sym} 960 1350 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 1320 0 0 {name=Cw3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1280 1290 0 0 {name=l45 sig_type=std_logic lab=ya}
C {lab_pin.sym} 1280 1350 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1320 0 0 {name=Cw4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 1290 0 0 {name=l47 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1600 1350 0 0 {name=l48 sig_type=std_logic lab=vss}
T {yb: dummy, balances the loads on inp and inn} 1640 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1540 0 0 {name=Cw5 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 0 1510 0 0 {name=l49 sig_type=std_logic lab=za}
C {lab_pin.sym} 0 1570 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 1540 0 0 {name=Cw7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 320 1510 0 0 {name=l51 sig_type=std_logic lab=out}
C {lab_pin.sym} 320 1570 0 0 {name=l52 sig_type=std_logic lab=vss}
