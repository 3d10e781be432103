v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Hybrid divider: N = 2M + S, released by the first REF edge after arm} 0 -160 0 0 0.3 0.3 {}
C {ipin.sym} 0 110 0 0 {name=p0 lab=clkp}
C {ipin.sym} 0 130 0 0 {name=p1 lab=clkn}
C {ipin.sym} 0 190 0 0 {name=p6 lab=ib}
C {ipin.sym} 0 480 0 0 {name=p3 lab=ref}
C {ipin.sym} 0 500 0 0 {name=p4 lab=arm}
C {ipin.sym} 0 620 0 0 {name=p2 lab=s}
C {opin.sym} 1800 200 0 0 {name=p5 lab=div}
C {opin.sym} 1800 220 0 0 {name=p9 lab=ring[7:0]}
C {iopin.sym} 0 760 0 0 {name=p7 lab=vdd}
C {iopin.sym} 0 800 0 0 {name=p8 lab=vss}
N 0 760 60 760 {}
C {lab_pin.sym} 60 760 2 0 {name=l1 sig_type=std_logic lab=vdd}
N 0 800 60 800 {}
C {lab_pin.sym} 60 800 2 0 {name=l2 sig_type=std_logic lab=vss}
C {phase_reset.sym} 200 500 0 0 {name=x1}
C {prescaler.sym} 600 200 0 0 {name=x2}
C {cml2cmos.sym} 1000 200 0 0 {name=x3}
C {counter.sym} 1400 200 0 0 {name=x4}
T {restart flop} 130 590 0 0 0.2 0.2 {}
T {2/3 CML prescaler} 520 240 0 0 0.2 0.2 {}
T {converter} 920 240 0 0 0.2 0.2 {}
T {Johnson ring (M = 15)
and swallow flop (S)} 1320 300 0 0 0.2 0.2 {}
N 0 110 500 110 {}
N 0 130 500 130 {}
N 0 190 500 190 {}
N 0 480 100 480 {}
N 0 500 100 500 {}
N 300 480 460 480 {}
N 460 480 460 170 {}
N 460 170 500 170 {}
N 460 480 1260 480 {}
N 1260 480 1260 220 {}
N 1260 220 1300 220 {}
N 0 620 1280 620 {}
N 1280 620 1280 200 {}
N 1280 200 1300 200 {}
N 1500 180 1540 180 {}
N 1540 180 1540 40 {}
N 1540 40 480 40 {}
N 480 40 480 150 {}
N 480 150 500 150 {}
N 700 110 860 110 {}
N 860 110 860 150 {}
N 860 150 900 150 {}
N 700 130 840 130 {}
N 840 130 840 170 {}
N 840 170 900 170 {}
N 1100 150 1200 150 {}
N 1200 150 1200 180 {}
N 1200 180 1300 180 {}
N 1500 200 1800 200 {}
N 1500 220 1800 220 {}
C {lab_wire.sym} 760 110 0 0 {name=l3 sig_type=std_logic lab=psc_p}
C {lab_wire.sym} 760 130 0 0 {name=l4 sig_type=std_logic lab=psc_n}
C {lab_wire.sym} 1160 150 0 0 {name=l5 sig_type=std_logic lab=psc_out}
C {lab_wire.sym} 380 480 0 0 {name=l6 sig_type=std_logic lab=rst}
C {lab_wire.sym} 1000 40 0 0 {name=l7 sig_type=std_logic lab=mc}
N 300 500 320 500 {}
C {lab_pin.sym} 320 500 2 0 {name=l8 sig_type=std_logic lab=vdd}
N 300 520 320 520 {}
C {lab_pin.sym} 320 520 2 0 {name=l9 sig_type=std_logic lab=vss}
N 700 150 720 150 {}
C {lab_pin.sym} 720 150 2 0 {name=l10 sig_type=std_logic lab=vdd}
N 700 170 720 170 {}
C {lab_pin.sym} 720 170 2 0 {name=l11 sig_type=std_logic lab=vss}
N 1100 170 1120 170 {}
C {lab_pin.sym} 1120 170 2 0 {name=l12 sig_type=std_logic lab=vdd}
N 1100 190 1120 190 {}
C {lab_pin.sym} 1120 190 2 0 {name=l13 sig_type=std_logic lab=vss}
N 1500 240 1520 240 {}
C {lab_pin.sym} 1520 240 2 0 {name=l14 sig_type=std_logic lab=vdd}
N 1500 260 1520 260 {}
C {lab_pin.sym} 1520 260 2 0 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 540 0 0 {name=Cw1 model=cparasitic C=8f spiceprefix=X}
N 700 480 700 480 {}
N 700 480 700 510 {}
N 700 570 700 590 {}
C {lab_pin.sym} 700 590 0 0 {name=l16 sig_type=std_logic lab=vss}
T {8 fF, as rst crosses to the prescaler and the counter} 730 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 300 0 0 {name=Cw2 model=cparasitic C=2f spiceprefix=X}
N 780 110 780 110 {}
N 780 110 780 270 {}
N 780 330 780 350 {}
C {lab_pin.sym} 780 350 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 880 300 0 0 {name=Cw3 model=cparasitic C=2f spiceprefix=X}
N 880 170 880 170 {}
N 880 170 880 270 {}
N 880 330 880 350 {}
C {lab_pin.sym} 880 350 0 0 {name=l18 sig_type=std_logic lab=vss}
T {2 fF each on the short CML pair} 700 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1230 300 0 0 {name=Cw4 model=cparasitic C=3f spiceprefix=X}
N 1230 180 1230 180 {}
N 1230 180 1230 270 {}
N 1230 330 1230 350 {}
C {lab_pin.sym} 1230 350 0 0 {name=l19 sig_type=std_logic lab=vss}
T {3 fF from the converter to the first TSPC stage} 1150 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1250 90 0 0 {name=Cw5 model=cparasitic C=4f spiceprefix=X}
N 1250 40 1250 40 {}
N 1250 40 1250 60 {}
N 1250 120 1250 140 {}
C {lab_pin.sym} 1250 140 0 0 {name=l20 sig_type=std_logic lab=vss}
T {4 fF as mc runs back to the prescaler} 1300 60 0 0 0.2 0.2 {}
