v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 0 0 0 {name=p0 lab=ib_dco}
C {opin.sym} -400 40 0 0 {name=p1 lab=ib_buf1}
C {opin.sym} -400 80 0 0 {name=p2 lab=ib_buf0}
C {opin.sym} -400 120 0 0 {name=p3 lab=ib_psc}
C {opin.sym} -400 160 0 0 {name=p4 lab=ib_div2}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP1 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l0 sig_type=std_logic lab=ndco}
C {lab_pin.sym} -20 400 0 0 {name=l1 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 370 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l3 sig_type=std_logic lab=vdd}
T {mirror: long for output resistance, 200 uA} -20 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MP2 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 430 0 0 {name=l4 sig_type=std_logic lab=pg}
C {lab_pin.sym} 280 400 0 0 {name=l5 sig_type=std_logic lab=pg}
C {lab_pin.sym} 320 370 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 400 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MN1 l=0.3u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l8 sig_type=std_logic lab=ndco}
C {lab_pin.sym} 580 400 0 0 {name=l9 sig_type=std_logic lab=ndco}
C {lab_pin.sym} 620 430 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l11 sig_type=std_logic lab=vss}
T {two bias units at 200 uA, so ndco is the unit gate voltage} 580 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MN2 l=0.3u w=4u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l12 sig_type=std_logic lab=pg}
C {lab_pin.sym} 880 400 0 0 {name=l13 sig_type=std_logic lab=ndco}
C {lab_pin.sym} 920 430 0 0 {name=l14 sig_type=std_logic lab=ns}
C {lab_pin.sym} 920 400 0 0 {name=l15 sig_type=std_logic lab=vss}
T {16 units: beta ratio 8, large for matching} 880 455 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RS w=1u l=2.86u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l16 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1200 430 0 0 {name=l17 sig_type=std_logic lab=vss}
T {0.81 kohm: 100 uA a unit at tt} 1180 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MS1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 430 0 0 {name=l18 sig_type=std_logic lab=xs}
C {lab_pin.sym} 1480 400 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 370 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 400 0 0 {name=l21 sig_type=std_logic lab=vdd}
T {weak pull-up, about 2 uA} 1480 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MS2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l22 sig_type=std_logic lab=xs}
C {lab_pin.sym} 1780 400 0 0 {name=l23 sig_type=std_logic lab=ndco}
C {lab_pin.sym} 1820 430 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 400 0 0 {name=l25 sig_type=std_logic lab=vss}
T {clears xs once the core runs} 1780 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=MS3 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l26 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2080 400 0 0 {name=l27 sig_type=std_logic lab=xs}
C {lab_pin.sym} 2120 430 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 400 0 0 {name=l29 sig_type=std_logic lab=vss}
T {pulls pg low while the core is off} 2080 455 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 650 0 0 {name=RD w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 620 0 0 {name=l30 sig_type=std_logic lab=ndco}
C {lab_pin.sym} 0 680 0 0 {name=l31 sig_type=std_logic lab=ib_dco}
C {sg13g2_pr/cap_cmim.sym} 300 650 0 0 {name=CD model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 300 620 0 0 {name=l32 sig_type=std_logic lab=ib_dco}
C {lab_pin.sym} 300 680 0 0 {name=l33 sig_type=std_logic lab=vss}
T {10 kohm and 0.94 pF: kickback filter of the DCO tail} 280 705 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 650 0 0 {name=RREP w=1u l=11.34u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 620 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 680 0 0 {name=l35 sig_type=std_logic lab=rep}
T {replica load, 3.0 kohm like a one-unit CML load} 580 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 650 0 0 {name=MSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 620 0 0 {name=l36 sig_type=std_logic lab=rep}
C {lab_pin.sym} 880 650 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 680 0 0 {name=l38 sig_type=std_logic lab=rt}
C {lab_pin.sym} 920 650 0 0 {name=l39 sig_type=std_logic lab=vss}
T {CML switch held fully on, 1 um a unit like the blocks} 880 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 650 0 0 {name=MT l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 620 0 0 {name=l40 sig_type=std_logic lab=rt}
C {lab_pin.sym} 1180 650 0 0 {name=l41 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 680 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 650 0 0 {name=l43 sig_type=std_logic lab=vss}
T {one bias unit} 1180 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 650 0 0 {name=MI1 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 620 0 0 {name=l44 sig_type=std_logic lab=om}
C {lab_pin.sym} 1480 650 0 0 {name=l45 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1520 680 0 0 {name=l46 sig_type=std_logic lab=ot}
C {lab_pin.sym} 1520 650 0 0 {name=l47 sig_type=std_logic lab=vss}
T {wide input pair: low vgs for output headroom} 1480 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 650 0 0 {name=MI2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 620 0 0 {name=l48 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1780 650 0 0 {name=l49 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1820 680 0 0 {name=l50 sig_type=std_logic lab=ot}
C {lab_pin.sym} 1820 650 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 650 0 0 {name=ML1 l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 680 0 0 {name=l52 sig_type=std_logic lab=om}
C {lab_pin.sym} 2080 650 0 0 {name=l53 sig_type=std_logic lab=om}
C {lab_pin.sym} 2120 620 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 650 0 0 {name=l55 sig_type=std_logic lab=vdd}
T {mirror at the density of MPS} 2080 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=ML2 l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l56 sig_type=std_logic lab=oa}
C {lab_pin.sym} -20 900 0 0 {name=l57 sig_type=std_logic lab=om}
C {lab_pin.sym} 20 870 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MOT l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l60 sig_type=std_logic lab=ot}
C {lab_pin.sym} 280 900 0 0 {name=l61 sig_type=std_logic lab=ndco}
C {lab_pin.sym} 320 930 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 900 0 0 {name=l63 sig_type=std_logic lab=vss}
T {OTA tail from the reference, 25 uA} 280 955 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 900 0 0 {name=CC model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l64 sig_type=std_logic lab=oa}
C {lab_pin.sym} 600 930 0 0 {name=l65 sig_type=std_logic lab=vdd}
T {1.35 pF to vdd: dominant pole, holds MPS vsg on supply steps} 580 955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=MPS l=0.3u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 930 0 0 {name=l66 sig_type=std_logic lab=nb}
C {lab_pin.sym} 880 900 0 0 {name=l67 sig_type=std_logic lab=oa}
C {lab_pin.sym} 920 870 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 900 0 0 {name=l69 sig_type=std_logic lab=vdd}
T {second stage, 50 uA at the density of ML2} 880 955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MD l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l70 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1180 900 0 0 {name=l71 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 930 0 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 900 0 0 {name=l73 sig_type=std_logic lab=vss}
T {half unit diode: low impedance at nb} 1180 955 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 900 0 0 {name=R1 w=0.5u l=23.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 870 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 930 0 0 {name=l75 sig_type=std_logic lab=ref}
T {four equal 12 kohm segments: ref = 0.75 vdd, so the replica drops vdd/4} 1480 955 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 900 0 0 {name=R2 w=0.5u l=23.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 870 0 0 {name=l76 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1800 930 0 0 {name=l77 sig_type=std_logic lab=d1}
C {sg13g2_pr/rppd.sym} 2100 900 0 0 {name=R3 w=0.5u l=23.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 870 0 0 {name=l78 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2100 930 0 0 {name=l79 sig_type=std_logic lab=d2}
C {sg13g2_pr/rppd.sym} 0 1150 0 0 {name=R4 w=0.5u l=23.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1120 0 0 {name=l80 sig_type=std_logic lab=d2}
C {lab_pin.sym} 0 1180 0 0 {name=l81 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 300 1150 0 0 {name=RI0 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1120 0 0 {name=l82 sig_type=std_logic lab=nb}
C {lab_pin.sym} 300 1180 0 0 {name=l83 sig_type=std_logic lab=ib_buf1}
T {20 kohm and 0.94 pF per port} 280 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1150 0 0 {name=CI0 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1120 0 0 {name=l84 sig_type=std_logic lab=ib_buf1}
C {lab_pin.sym} 600 1180 0 0 {name=l85 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 900 1150 0 0 {name=RI1 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1120 0 0 {name=l86 sig_type=std_logic lab=nb}
C {lab_pin.sym} 900 1180 0 0 {name=l87 sig_type=std_logic lab=ib_buf0}
C {sg13g2_pr/cap_cmim.sym} 1200 1150 0 0 {name=CI1 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1120 0 0 {name=l88 sig_type=std_logic lab=ib_buf0}
C {lab_pin.sym} 1200 1180 0 0 {name=l89 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1500 1150 0 0 {name=RI2 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1120 0 0 {name=l90 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1500 1180 0 0 {name=l91 sig_type=std_logic lab=ib_psc}
C {sg13g2_pr/cap_cmim.sym} 1800 1150 0 0 {name=CI2 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1120 0 0 {name=l92 sig_type=std_logic lab=ib_psc}
C {lab_pin.sym} 1800 1180 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2100 1150 0 0 {name=RI3 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1120 0 0 {name=l94 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2100 1180 0 0 {name=l95 sig_type=std_logic lab=ib_div2}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=CI3 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l96 sig_type=std_logic lab=ib_div2}
C {lab_pin.sym} 0 1430 0 0 {name=l97 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1400 0 0 {name=Cw_ndco model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1370 0 0 {name=l98 sig_type=std_logic lab=ndco}
C {lab_pin.sym} 300 1430 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1400 0 0 {name=Cw_pg model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 1370 0 0 {name=l100 sig_type=std_logic lab=pg}
C {lab_pin.sym} 600 1430 0 0 {name=l101 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1400 0 0 {name=Cw_ns model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 1370 0 0 {name=l102 sig_type=std_logic lab=ns}
C {lab_pin.sym} 900 1430 0 0 {name=l103 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1400 0 0 {name=Cw_xs model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 0 {name=l104 sig_type=std_logic lab=xs}
C {lab_pin.sym} 1200 1430 0 0 {name=l105 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1400 0 0 {name=Cw_ib_dco model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 1370 0 0 {name=l106 sig_type=std_logic lab=ib_dco}
C {lab_pin.sym} 1500 1430 0 0 {name=l107 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1400 0 0 {name=Cw_rep model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1800 1370 0 0 {name=l108 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1800 1430 0 0 {name=l109 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 1400 0 0 {name=Cw_rt model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 2100 1370 0 0 {name=l110 sig_type=std_logic lab=rt}
C {lab_pin.sym} 2100 1430 0 0 {name=l111 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1650 0 0 {name=Cw_nb model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1620 0 0 {name=l112 sig_type=std_logic lab=nb}
C {lab_pin.sym} 0 1680 0 0 {name=l113 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1650 0 0 {name=Cw_ref model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 1620 0 0 {name=l114 sig_type=std_logic lab=ref}
C {lab_pin.sym} 300 1680 0 0 {name=l115 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1650 0 0 {name=Cw_d1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 600 1620 0 0 {name=l116 sig_type=std_logic lab=d1}
C {lab_pin.sym} 600 1680 0 0 {name=l117 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1650 0 0 {name=Cw_d2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 900 1620 0 0 {name=l118 sig_type=std_logic lab=d2}
C {lab_pin.sym} 900 1680 0 0 {name=l119 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1650 0 0 {name=Cw_om model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1200 1620 0 0 {name=l120 sig_type=std_logic lab=om}
C {lab_pin.sym} 1200 1680 0 0 {name=l121 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1650 0 0 {name=Cw_oa model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1500 1620 0 0 {name=l122 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1500 1680 0 0 {name=l123 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1650 0 0 {name=Cw_ot model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 1620 0 0 {name=l124 sig_type=std_logic lab=ot}
C {lab_pin.sym} 1800 1680 0 0 {name=l125 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 1650 0 0 {name=Cw_ib_buf1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 1620 0 0 {name=l126 sig_type=std_logic lab=ib_buf1}
C {lab_pin.sym} 2100 1680 0 0 {name=l127 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1900 0 0 {name=Cw_ib_buf0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1870 0 0 {name=l128 sig_type=std_logic lab=ib_buf0}
C {lab_pin.sym} 0 1930 0 0 {name=l129 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1900 0 0 {name=Cw_ib_psc model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 1870 0 0 {name=l130 sig_type=std_logic lab=ib_psc}
C {lab_pin.sym} 300 1930 0 0 {name=l131 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1900 0 0 {name=Cw_ib_div2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 1870 0 0 {name=l132 sig_type=std_logic lab=ib_div2}
C {lab_pin.sym} 600 1930 0 0 {name=l133 sig_type=std_logic lab=vss}
T {wire loads: 0.5 fF plus 0.3 fF a gate, 5 fF on port lines} -400 320 0 0 0.25 0.25 {}
