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
T {differential to single-ended stage, DC coupled: the tail takes its gate from the mirror node x, so the stage biases itself} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M1 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l1 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 220 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 250 0 0 {name=l3 sig_type=std_logic lab=src}
C {lab_pin.sym} 20 220 0 0 {name=l4 sig_type=std_logic lab=vss}
T {input pair: takes the CML levels directly, wide for full-swing edges at 2.3 GHz at ss} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 220 0 0 {name=M2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 190 0 0 {name=l5 sig_type=std_logic lab=y}
C {lab_pin.sym} 300 220 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 340 250 0 0 {name=l7 sig_type=std_logic lab=src}
C {lab_pin.sym} 340 220 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 220 0 0 {name=M3 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 250 0 0 {name=l9 sig_type=std_logic lab=x}
C {lab_pin.sym} 620 220 0 0 {name=l10 sig_type=std_logic lab=x}
C {lab_pin.sym} 660 190 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 220 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {mirror load} 680 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 220 0 0 {name=M4 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 250 0 0 {name=l13 sig_type=std_logic lab=y}
C {lab_pin.sym} 940 220 0 0 {name=l14 sig_type=std_logic lab=x}
C {lab_pin.sym} 980 190 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 220 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 220 0 0 {name=M5 l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 190 0 0 {name=l17 sig_type=std_logic lab=src}
C {lab_pin.sym} 1260 220 0 0 {name=l18 sig_type=std_logic lab=x}
C {lab_pin.sym} 1300 250 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 220 0 0 {name=l20 sig_type=std_logic lab=vss}
T {tail: self-biased from x} 1320 260 0 0 0.2 0.2 {}
T {two inverters shape the edges and drive the counter clock} 0 440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=M6p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l21 sig_type=std_logic lab=z}
C {lab_pin.sym} -20 660 0 0 {name=l22 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 630 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 660 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 660 0 0 {name=M6n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 630 0 0 {name=l25 sig_type=std_logic lab=z}
C {lab_pin.sym} 300 660 0 0 {name=l26 sig_type=std_logic lab=y}
C {lab_pin.sym} 340 690 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 660 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 660 0 0 {name=M7p l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 690 0 0 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 620 660 0 0 {name=l30 sig_type=std_logic lab=z}
C {lab_pin.sym} 660 630 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 660 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {driver: the counter clock inverter and the mc flop clock gates} 680 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 660 0 0 {name=M7n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 630 0 0 {name=l33 sig_type=std_logic lab=out}
C {lab_pin.sym} 940 660 0 0 {name=l34 sig_type=std_logic lab=z}
C {lab_pin.sym} 980 690 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 660 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 660 0 0 {name=Cw1 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1280 630 0 0 {name=l37 sig_type=std_logic lab=x}
C {lab_pin.sym} 1280 690 0 0 {name=l38 sig_type=std_logic lab=vss}
T {wire loads: 0.5 fF plus 0.3 fF a gate} 1320 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 660 0 0 {name=Cw2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 630 0 0 {name=l39 sig_type=std_logic lab=y}
C {lab_pin.sym} 1600 690 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 880 0 0 {name=Cw3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 850 0 0 {name=l41 sig_type=std_logic lab=src}
C {lab_pin.sym} 0 910 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 880 0 0 {name=Cw4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 320 850 0 0 {name=l43 sig_type=std_logic lab=z}
C {lab_pin.sym} 320 910 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 880 0 0 {name=Cw5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 640 850 0 0 {name=l45 sig_type=std_logic lab=out}
C {lab_pin.sym} 640 910 0 0 {name=l46 sig_type=std_logic lab=vss}
