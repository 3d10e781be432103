v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=RA1 w=1u l=11.34u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 0 -330 0 0 {name=l1 sig_type=std_logic lab=vcml}
C {lab_pin.sym} 0 -270 0 0 {name=l2 sig_type=std_logic lab=mn}
T {load: 3.0 kohm / 4, 750 ohm, so the swing holds at ss, 125 C and low common mode} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 -300 0 0 {name=RA2 w=1u l=11.34u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 250 -330 0 0 {name=l3 sig_type=std_logic lab=vcml}
C {lab_pin.sym} 250 -270 0 0 {name=l4 sig_type=std_logic lab=mp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MA1 l=0.13u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l5 sig_type=std_logic lab=mn}
C {lab_pin.sym} -20 -100 0 0 {name=l6 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 -70 0 0 {name=l7 sig_type=std_logic lab=stA}
C {lab_pin.sym} 20 -100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {track pair: 36u, low current density for gain at ff, 125 C} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -100 0 0 {name=MA2 l=0.13u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -130 0 0 {name=l9 sig_type=std_logic lab=mp}
C {lab_pin.sym} 230 -100 0 0 {name=l10 sig_type=std_logic lab=outp}
C {lab_pin.sym} 270 -70 0 0 {name=l11 sig_type=std_logic lab=stA}
C {lab_pin.sym} 270 -100 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=MA3 l=0.13u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 0 {name=l13 sig_type=std_logic lab=mn}
C {lab_pin.sym} 480 -100 0 0 {name=l14 sig_type=std_logic lab=mp}
C {lab_pin.sym} 520 -70 0 0 {name=l15 sig_type=std_logic lab=shA}
C {lab_pin.sym} 520 -100 0 0 {name=l16 sig_type=std_logic lab=vss}
T {hold pair} 540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -100 0 0 {name=MA4 l=0.13u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -130 0 0 {name=l17 sig_type=std_logic lab=mp}
C {lab_pin.sym} 730 -100 0 0 {name=l18 sig_type=std_logic lab=mn}
C {lab_pin.sym} 770 -70 0 0 {name=l19 sig_type=std_logic lab=shA}
C {lab_pin.sym} 770 -100 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 125 100 0 0 {name=MA5 l=0.3u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 145 70 0 0 {name=l21 sig_type=std_logic lab=stA}
C {lab_pin.sym} 105 100 0 0 {name=l22 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 145 130 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 145 100 0 0 {name=l24 sig_type=std_logic lab=vss}
T {clocked tails: 3 units each, biased at ib} 165 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 625 100 0 0 {name=MA6 l=0.3u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 645 70 0 0 {name=l25 sig_type=std_logic lab=shA}
C {lab_pin.sym} 605 100 0 0 {name=l26 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 645 130 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 645 100 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 -300 0 0 {name=CwA1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 -330 0 0 {name=l29 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1000 -270 0 0 {name=l30 sig_type=std_logic lab=vss}
T {latch outputs 3 fF (three gates and the run to the other latch), sources 1 fF} 1040 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1150 -300 0 0 {name=CwA2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1150 -330 0 0 {name=l31 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1150 -270 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 -300 0 0 {name=CwA3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 0 {name=l33 sig_type=std_logic lab=stA}
C {lab_pin.sym} 1300 -270 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1450 -300 0 0 {name=CwA4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1450 -330 0 0 {name=l35 sig_type=std_logic lab=shA}
C {lab_pin.sym} 1450 -270 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2000 -300 0 0 {name=RB1 w=1u l=11.34u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 2000 -330 0 0 {name=l37 sig_type=std_logic lab=vcml}
C {lab_pin.sym} 2000 -270 0 0 {name=l38 sig_type=std_logic lab=outn}
C {sg13g2_pr/rppd.sym} 2250 -300 0 0 {name=RB2 w=1u l=11.34u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 2250 -330 0 0 {name=l39 sig_type=std_logic lab=vcml}
C {lab_pin.sym} 2250 -270 0 0 {name=l40 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=MB1 l=0.13u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l41 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1980 -100 0 0 {name=l42 sig_type=std_logic lab=mp}
C {lab_pin.sym} 2020 -70 0 0 {name=l43 sig_type=std_logic lab=stB}
C {lab_pin.sym} 2020 -100 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 -100 0 0 {name=MB2 l=0.13u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 -130 0 0 {name=l45 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2230 -100 0 0 {name=l46 sig_type=std_logic lab=mn}
C {lab_pin.sym} 2270 -70 0 0 {name=l47 sig_type=std_logic lab=stB}
C {lab_pin.sym} 2270 -100 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -100 0 0 {name=MB3 l=0.13u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -130 0 0 {name=l49 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2480 -100 0 0 {name=l50 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2520 -70 0 0 {name=l51 sig_type=std_logic lab=shB}
C {lab_pin.sym} 2520 -100 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 -100 0 0 {name=MB4 l=0.13u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 -130 0 0 {name=l53 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2730 -100 0 0 {name=l54 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2770 -70 0 0 {name=l55 sig_type=std_logic lab=shB}
C {lab_pin.sym} 2770 -100 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2125 100 0 0 {name=MB5 l=0.3u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2145 70 0 0 {name=l57 sig_type=std_logic lab=stB}
C {lab_pin.sym} 2105 100 0 0 {name=l58 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 2145 130 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2145 100 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2625 100 0 0 {name=MB6 l=0.3u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2645 70 0 0 {name=l61 sig_type=std_logic lab=shB}
C {lab_pin.sym} 2605 100 0 0 {name=l62 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 2645 130 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2645 100 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 -300 0 0 {name=CwB1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3000 -330 0 0 {name=l65 sig_type=std_logic lab=outp}
C {lab_pin.sym} 3000 -270 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3150 -300 0 0 {name=CwB2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3150 -330 0 0 {name=l67 sig_type=std_logic lab=outn}
C {lab_pin.sym} 3150 -270 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3300 -300 0 0 {name=CwB3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3300 -330 0 0 {name=l69 sig_type=std_logic lab=stB}
C {lab_pin.sym} 3300 -270 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3450 -300 0 0 {name=CwB4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3450 -330 0 0 {name=l71 sig_type=std_logic lab=shB}
C {lab_pin.sym} 3450 -270 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=CCp model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l73 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 530 0 0 {name=l74 sig_type=std_logic lab=ckp}
T {clock coupling: 1 pF against about 70 fF of tail gates} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 500 0 0 {name=CCn model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 250 470 0 0 {name=l75 sig_type=std_logic lab=inn}
C {lab_pin.sym} 250 530 0 0 {name=l76 sig_type=std_logic lab=ckn}
C {sg13g2_pr/rppd.sym} 500 500 0 0 {name=RCp w=0.5u l=38.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 470 0 0 {name=l77 sig_type=std_logic lab=ib}
C {lab_pin.sym} 500 530 0 0 {name=l78 sig_type=std_logic lab=ckp}
T {tail bias feed: 20 kohm from ib} 540 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 500 0 0 {name=RCn w=0.5u l=38.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 470 0 0 {name=l79 sig_type=std_logic lab=ib}
C {lab_pin.sym} 750 530 0 0 {name=l80 sig_type=std_logic lab=ckn}
C {sg13g2_pr/cap_cpara.sym} 1000 500 0 0 {name=CwC1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1000 470 0 0 {name=l81 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1000 530 0 0 {name=l82 sig_type=std_logic lab=vss}
T {clock lines to four tails 4 fF} 1040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1150 500 0 0 {name=CwC2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1150 470 0 0 {name=l83 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1150 530 0 0 {name=l84 sig_type=std_logic lab=vss}
T {The clock is applied to the tails, so only two devices stand between vcml and vss and the latches keep their gain at 0.8 of the common mode.} 0 750 0 0 0.2 0.2 {}
T {Master tracks while inp is high, slave while inn is high.} 0 800 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p85 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p86 lab=inn}
C {opin.sym} -400 -220 0 0 {name=p87 lab=outp}
C {opin.sym} -400 -180 0 0 {name=p88 lab=outn}
C {ipin.sym} -400 -140 0 0 {name=p89 lab=ib}
C {iopin.sym} -400 -100 0 0 {name=p90 lab=vcml}
C {iopin.sym} -400 -60 0 0 {name=p91 lab=vdd}
C {iopin.sym} -400 -20 0 0 {name=p92 lab=vss}
