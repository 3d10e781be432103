v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=refb}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {clock phases} -20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 30 0 0 {name=l6 sig_type=std_logic lab=refb}
C {lab_pin.sym} 180 0 0 0 {name=l7 sig_type=std_logic lab=ref}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=setb}
C {lab_pin.sym} 420 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l11 sig_type=std_logic lab=arm}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l14 sig_type=std_logic lab=setb}
C {lab_pin.sym} 580 0 0 0 {name=l15 sig_type=std_logic lab=arm}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=a}
C {lab_pin.sym} 820 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l19 sig_type=std_logic lab=refb}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {master input: D is tied low} 780 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=ab_p1}
C {lab_pin.sym} 1020 30 0 0 {name=l22 sig_type=std_logic lab=ab}
C {lab_pin.sym} 980 0 0 0 {name=l23 sig_type=std_logic lab=a}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {master, set by arm} 980 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l26 sig_type=std_logic lab=ab_p1}
C {lab_pin.sym} 1180 0 0 0 {name=l27 sig_type=std_logic lab=arm}
C {lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 sig_type=std_logic lab=ab}
C {lab_pin.sym} 1420 30 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 0 0 0 {name=l31 sig_type=std_logic lab=a}
C {lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l33 sig_type=std_logic lab=ab}
C {lab_pin.sym} 1620 30 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l35 sig_type=std_logic lab=arm}
C {lab_pin.sym} 1620 0 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l37 sig_type=std_logic lab=af}
C {lab_pin.sym} 1820 30 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l39 sig_type=std_logic lab=ab}
C {lab_pin.sym} 1820 0 0 0 {name=l40 sig_type=std_logic lab=vss}
T {master keeper} 1780 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 30 0 0 {name=l42 sig_type=std_logic lab=af}
C {lab_pin.sym} 1980 0 0 0 {name=l43 sig_type=std_logic lab=ab}
C {lab_pin.sym} 2020 0 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l45 sig_type=std_logic lab=af}
C {lab_pin.sym} 2220 30 0 0 {name=l46 sig_type=std_logic lab=a}
C {lab_pin.sym} 2180 0 0 0 {name=l47 sig_type=std_logic lab=ref}
C {lab_pin.sym} 2220 0 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l49 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 230 0 0 {name=l50 sig_type=std_logic lab=af}
C {lab_pin.sym} -20 200 0 0 {name=l51 sig_type=std_logic lab=refb}
C {lab_pin.sym} 20 200 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l53 sig_type=std_logic lab=x}
C {lab_pin.sym} 220 230 0 0 {name=l54 sig_type=std_logic lab=xs}
C {lab_pin.sym} 180 200 0 0 {name=l55 sig_type=std_logic lab=ref}
C {lab_pin.sym} 220 200 0 0 {name=l56 sig_type=std_logic lab=vss}
T {release stack: ref rising and master zero} 180 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l57 sig_type=std_logic lab=xs}
C {lab_pin.sym} 420 230 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l59 sig_type=std_logic lab=ab}
C {lab_pin.sym} 420 200 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 230 0 0 {name=l62 sig_type=std_logic lab=x}
C {lab_pin.sym} 580 200 0 0 {name=l63 sig_type=std_logic lab=setb}
C {lab_pin.sym} 620 200 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {set by arm} 580 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M17 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l65 sig_type=std_logic lab=y}
C {lab_pin.sym} 820 230 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=l67 sig_type=std_logic lab=x}
C {lab_pin.sym} 820 200 0 0 {name=l68 sig_type=std_logic lab=vss}
T {slave latch: y with a weak keeper back to x} 780 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=M18 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 230 0 0 {name=l70 sig_type=std_logic lab=y}
C {lab_pin.sym} 980 200 0 0 {name=l71 sig_type=std_logic lab=x}
C {lab_pin.sym} 1020 200 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l73 sig_type=std_logic lab=x}
C {lab_pin.sym} 1220 230 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l75 sig_type=std_logic lab=y}
C {lab_pin.sym} 1220 200 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 230 0 0 {name=l78 sig_type=std_logic lab=x}
C {lab_pin.sym} 1380 200 0 0 {name=l79 sig_type=std_logic lab=y}
C {lab_pin.sym} 1420 200 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M21 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l81 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1620 230 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 200 0 0 {name=l83 sig_type=std_logic lab=y}
C {lab_pin.sym} 1620 200 0 0 {name=l84 sig_type=std_logic lab=vss}
T {rst driver: prescaler and counter, 40 fF} 1580 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=M22 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 230 0 0 {name=l86 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1780 200 0 0 {name=l87 sig_type=std_logic lab=y}
C {lab_pin.sym} 1820 200 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=Cw1 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l89 sig_type=std_logic lab=a}
C {lab_pin.sym} 0 630 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 600 0 0 {name=Cw2 model=cparasitic C=1.1f spiceprefix=X}
C {lab_pin.sym} 150 570 0 0 {name=l91 sig_type=std_logic lab=ab}
C {lab_pin.sym} 150 630 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 600 0 0 {name=Cw3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l93 sig_type=std_logic lab=ab_p1}
C {lab_pin.sym} 300 630 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 450 600 0 0 {name=Cw4 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 450 570 0 0 {name=l95 sig_type=std_logic lab=af}
C {lab_pin.sym} 450 630 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=Cw5 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l97 sig_type=std_logic lab=refb}
C {lab_pin.sym} 600 630 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 600 0 0 {name=Cw6 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 750 570 0 0 {name=l99 sig_type=std_logic lab=rst}
C {lab_pin.sym} 750 630 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 600 0 0 {name=Cw7 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l101 sig_type=std_logic lab=setb}
C {lab_pin.sym} 900 630 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 600 0 0 {name=Cw8 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 1050 570 0 0 {name=l103 sig_type=std_logic lab=x}
C {lab_pin.sym} 1050 630 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=Cw9 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l105 sig_type=std_logic lab=xs}
C {lab_pin.sym} 1200 630 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1350 600 0 0 {name=Cw10 model=cparasitic C=1.1f spiceprefix=X}
C {lab_pin.sym} 1350 570 0 0 {name=l107 sig_type=std_logic lab=y}
C {lab_pin.sym} 1350 630 0 0 {name=l108 sig_type=std_logic lab=vss}
T {Static phase reset flop with asynchronous set} -600 -400 0 0 0.25 0.25 {}
T {wire loads: 0.5 fF a net plus 0.3 fF a gate input driven} -600 -360 0 0 0.25 0.25 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -600 40 0 0 {name=p2 lab=arm}
C {opin.sym} -600 80 0 0 {name=p3 lab=rst}
C {iopin.sym} -600 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 160 0 0 {name=p5 lab=vss}
