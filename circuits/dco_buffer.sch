v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1 w=1u l=11.34u model=rppd body=vss spiceprefix=X b=0 m=15}
C {lab_pin.sym} 0 -230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -170 0 0 {name=l2 sig_type=std_logic lab=outn}
T {load: 15 units of 3.0 kohm, 200 ohm} 40 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=R2 w=1u l=11.34u model=rppd body=vss spiceprefix=X b=0 m=15}
C {lab_pin.sym} 300 -230 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -170 0 0 {name=l4 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {pair: 8u, about 14 fF on each tank side} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 sig_type=std_logic lab=outp}
C {lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 200 0 0 {name=M3 l=0.3u w=4u ng=1 m=15 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 170 0 0 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 130 200 0 0 {name=l14 sig_type=std_logic lab=ib}
C {lab_pin.sym} 170 230 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {tail: 15 units, 1.5 mA} 190 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 -200 0 0 {name=Cw1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 -230 0 0 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 600 -170 0 0 {name=l18 sig_type=std_logic lab=vss}
T {wire to the next stage, 5 fF} 640 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 -200 0 0 {name=Cw2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 -230 0 0 {name=l19 sig_type=std_logic lab=outn}
C {lab_pin.sym} 800 -170 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 100 0 0 {name=Cw3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 130 0 0 {name=l22 sig_type=std_logic lab=vss}
T {pair sources, 1 fF} 640 140 0 0 0.2 0.2 {}
C {ipin.sym} -400 -200 0 0 {name=p23 lab=inp}
C {ipin.sym} -400 -160 0 0 {name=p24 lab=inn}
C {opin.sym} -400 -120 0 0 {name=p25 lab=outp}
C {opin.sym} -400 -80 0 0 {name=p26 lab=outn}
C {ipin.sym} -400 -40 0 0 {name=p27 lab=ib}
C {iopin.sym} -400 0 0 0 {name=p28 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p29 lab=vss}
