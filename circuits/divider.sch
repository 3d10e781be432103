v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=clkp}
C {ipin.sym} -400 20 0 0 {name=p1 lab=clkn}
C {ipin.sym} -400 40 0 0 {name=p2 lab=s}
C {ipin.sym} -400 60 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 80 0 0 {name=p4 lab=arm}
C {opin.sym} -400 100 0 0 {name=p5 lab=div}
C {ipin.sym} -400 120 0 0 {name=p6 lab=ib}
C {iopin.sym} -400 140 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p8 lab=vss}
C {phase_reset.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 -20 0 0 {name=l1 lab=ref}
C {lab_pin.sym} -100 0 0 0 {name=l2 lab=arm}
C {lab_pin.sym} 100 -20 0 0 {name=l3 lab=rst}
C {lab_pin.sym} 100 0 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 100 20 0 0 {name=l5 lab=vss}
C {prescaler.sym} 400 0 0 0 {name=x2}
C {lab_pin.sym} 300 -90 0 0 {name=l6 lab=clkp}
C {lab_pin.sym} 300 -70 0 0 {name=l7 lab=clkn}
C {lab_pin.sym} 300 -50 0 0 {name=l8 lab=mc}
C {lab_pin.sym} 300 -30 0 0 {name=l9 lab=rst}
C {lab_pin.sym} 500 -90 0 0 {name=l10 lab=psc_p}
C {lab_pin.sym} 500 -70 0 0 {name=l11 lab=psc_n}
C {lab_pin.sym} 300 -10 0 0 {name=l12 lab=ib}
C {lab_pin.sym} 500 -50 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 500 -30 0 0 {name=l14 lab=vss}
C {cml2cmos.sym} 800 0 0 0 {name=x3}
C {lab_pin.sym} 700 -50 0 0 {name=l15 lab=psc_p}
C {lab_pin.sym} 700 -30 0 0 {name=l16 lab=psc_n}
C {lab_pin.sym} 900 -50 0 0 {name=l17 lab=psc_out}
C {lab_pin.sym} 900 -30 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 900 -10 0 0 {name=l19 lab=vss}
C {counter.sym} 1200 0 0 0 {name=x4}
C {lab_pin.sym} 1100 -20 0 0 {name=l20 lab=psc_out}
C {lab_pin.sym} 1100 0 0 0 {name=l21 lab=s}
C {lab_pin.sym} 1100 20 0 0 {name=l22 lab=rst}
C {lab_pin.sym} 1300 -20 0 0 {name=l23 lab=mc}
C {lab_pin.sym} 1300 0 0 0 {name=l24 lab=div}
C {lab_pin.sym} 1300 20 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1300 40 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=Cw1 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l27 lab=rst}
C {lab_pin.sym} 0 430 0 0 {name=l28 lab=vss}
T {wire load: rst crosses to prescaler and counter, 8 fF} 20 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 400 0 0 {name=Cw2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l29 lab=psc_p}
C {lab_pin.sym} 200 430 0 0 {name=l30 lab=vss}
T {wire load: 2 fF, short CML pair} 220 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 400 0 0 {name=Cw3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l31 lab=psc_n}
C {lab_pin.sym} 400 430 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 400 0 0 {name=Cw4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l33 lab=psc_out}
C {lab_pin.sym} 600 430 0 0 {name=l34 lab=vss}
T {wire load: 3 fF, converter to first TSPC stage} 620 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 400 0 0 {name=Cw5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l35 lab=mc}
C {lab_pin.sym} 800 430 0 0 {name=l36 lab=vss}
T {wire load: mc back to the prescaler, 4 fF} 820 390 0 0 0.2 0.2 {}
