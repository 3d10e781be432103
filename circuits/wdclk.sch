v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Watchdog clock: div2's output converted to CMOS and divided by 16 in TSPC toggle flops} -240 -300 0 0 0.3 0.3 {}
T {The flops have no reset: any start state divides by 16, so the first wdclk edge comes within 16 div2 periods.} -240 -250 0 0 0.2 0.2 {}
C {ipin.sym} -240 280 0 0 {name=p1 lab=inp}
C {sg13g2_pr/cap_cmim.sym} 100 280 1 0 {name=CC0P model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N -240 280 70 280 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 60 0 0 {name=MS0PP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MS0PN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 30 220 0 {}
N 220 530 220 560 {}
N 220 60 240 60 {}
N 240 60 240 0 {}
N 220 500 240 500 {}
N 240 500 240 560 {}
N 220 90 220 470 {}
N 180 60 180 500 {}
N 130 280 180 280 {}
C {sg13g2_pr/rppd.sym} 140 180 0 0 {name=RF0P w=0.5u l=38.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 220 110 140 110 {}
N 140 110 140 150 {}
N 140 210 140 240 {}
N 140 240 180 240 {}
C {sg13g2_pr/cap_cpara.sym} 300 450 0 0 {name=CW0P model=cparasitic C=1.5f spiceprefix=X}
N 220 400 300 400 {}
N 300 400 300 420 {}
N 300 480 300 560 {}
C {sg13g2_pr/cap_cmim.sym} 340 280 1 0 {name=CC1P model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
N 220 280 310 280 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 60 0 0 {name=MS1PP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 500 0 0 {name=MS1PN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 460 30 460 0 {}
N 460 530 460 560 {}
N 460 60 480 60 {}
N 480 60 480 0 {}
N 460 500 480 500 {}
N 480 500 480 560 {}
N 460 90 460 470 {}
N 420 60 420 500 {}
N 370 280 420 280 {}
C {sg13g2_pr/rppd.sym} 380 180 0 0 {name=RF1P w=0.5u l=38.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 460 110 380 110 {}
N 380 110 380 150 {}
N 380 210 380 240 {}
N 380 240 420 240 {}
C {sg13g2_pr/cap_cpara.sym} 540 450 0 0 {name=CW1P model=cparasitic C=1.5f spiceprefix=X}
N 460 400 540 400 {}
N 540 400 540 420 {}
N 540 480 540 560 {}
C {sg13g2_pr/cap_cmim.sym} 580 280 1 0 {name=CC2P model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
N 460 280 550 280 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 60 0 0 {name=MS2PP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 500 0 0 {name=MS2PN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 700 30 700 0 {}
N 700 530 700 560 {}
N 700 60 720 60 {}
N 720 60 720 0 {}
N 700 500 720 500 {}
N 720 500 720 560 {}
N 700 90 700 470 {}
N 660 60 660 500 {}
N 610 280 660 280 {}
C {sg13g2_pr/rppd.sym} 620 180 0 0 {name=RF2P w=0.5u l=38.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 700 110 620 110 {}
N 620 110 620 150 {}
N 620 210 620 240 {}
N 620 240 660 240 {}
C {sg13g2_pr/cap_cpara.sym} 780 450 0 0 {name=CW2P model=cparasitic C=1.5f spiceprefix=X}
N 700 400 780 400 {}
N 780 400 780 420 {}
N 780 480 780 560 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 60 0 0 {name=MDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 500 0 0 {name=MDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 940 30 940 0 {}
N 940 530 940 560 {}
N 940 60 960 60 {}
N 960 60 960 0 {}
N 940 500 960 500 {}
N 960 500 960 560 {}
N 940 90 940 470 {}
N 900 60 900 500 {}
N 700 280 900 280 {}
C {sg13g2_pr/cap_cpara.sym} 1020 450 0 0 {name=CWK model=cparasitic C=2f spiceprefix=X}
N 940 400 1020 400 {}
N 1020 400 1020 420 {}
N 1020 480 1020 560 {}
C {lab_wire.sym} 990 280 0 0 {name=l1 sig_type=std_logic lab=ck}
N 940 280 1060 280 {}
N 1060 280 1060 250 {}
C {ipin.sym} -240 840 0 0 {name=p2 lab=inn}
C {sg13g2_pr/cap_cmim.sym} -100 840 1 0 {name=CC0N model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N -240 840 -130 840 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 620 2 1 {name=MS0NN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1060 2 1 {name=MS0NP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 590 220 560 {}
N 220 1090 220 1120 {}
N 220 620 240 620 {}
N 240 620 240 560 {}
N 220 1060 240 1060 {}
N 240 1060 240 1120 {}
N 220 650 220 1030 {}
N 180 620 180 1060 {}
N -70 840 180 840 {}
C {sg13g2_pr/rppd.sym} 140 970 0 0 {name=RF0N w=0.5u l=38.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 220 1010 140 1010 {}
N 140 1010 140 1000 {}
N 140 940 140 900 {}
N 140 900 180 900 {}
C {sg13g2_pr/cap_cpara.sym} 300 760 2 0 {name=CW0N model=cparasitic C=1.5f spiceprefix=X}
N 220 840 300 840 {}
N 300 840 300 790 {}
N 300 730 300 560 {}
N -60 1120 400 1120 {}
C {lab_pin.sym} -60 1120 0 0 {name=l2 sig_type=std_logic lab=vdd}
T {couplings 10, 6 and 4 um square (150, 54 and 24 fF) pass div2's 0.3 V swing to gates of a fifth of that} -240 1180 0 0 0.2 0.2 {}
T {the 4/8 um first stage gives a gain of 2 at 2.15 GHz at ss, -40 C, where an inverter at its own threshold runs below Vt;} -240 1220 0 0 0.2 0.2 {}
T {a larger one loads div2 enough to cost it its margin at 4.6 GHz, ss, 125 C} -240 1250 0 0 0.2 0.2 {}
T {2/4 and 1/2 um stages and 20 kohm feedback: each stage biased at its own threshold, so the duty holds} -240 1280 0 0 0.2 0.2 {}
T {at every corner and any div2 common mode; the copy on inn keeps div2's outputs equally loaded} -240 1310 0 0 0.2 0.2 {}
T {the 1/2 um driver switches the first flop's four clock gates (5 fF) in 30 ps, at the stages' threshold so the duty holds} -240 1340 0 0 0.2 0.2 {}
T {wire loads are 0.5 fF per net plus 0.3 fF per gate, none on the series nodes of a stack} -240 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 60 0 0 {name=MF1P1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 160 0 0 {name=MF1P1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MF1N1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 30 1220 0 {}
N 1220 60 1240 60 {}
N 1240 60 1240 0 {}
N 1220 160 1240 160 {}
N 1240 160 1240 60 {}
N 1220 90 1220 130 {}
N 1220 190 1220 470 {}
N 1220 530 1220 560 {}
N 1220 500 1240 500 {}
N 1240 500 1240 560 {}
N 1140 60 1180 60 {}
N 1140 500 1180 500 {}
N 1140 60 1140 500 {}
N 1180 250 1180 160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 60 0 0 {name=MF1P2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 360 0 0 {name=MF1N2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=MF1N2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 30 1420 0 {}
N 1420 60 1440 60 {}
N 1440 60 1440 0 {}
N 1420 360 1440 360 {}
N 1440 360 1440 560 {}
N 1420 500 1440 500 {}
N 1420 530 1420 560 {}
N 1420 90 1420 330 {}
N 1420 390 1420 470 {}
N 1220 360 1380 360 {}
N 1380 250 1380 60 {}
N 1360 250 1360 500 {}
N 1360 500 1380 500 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 60 0 0 {name=MF1P3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 360 0 0 {name=MF1N3A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=MF1N3B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 30 1620 0 {}
N 1620 60 1640 60 {}
N 1640 60 1640 0 {}
N 1620 360 1640 360 {}
N 1640 360 1640 560 {}
N 1620 500 1640 500 {}
N 1620 530 1620 560 {}
N 1620 90 1620 330 {}
N 1620 390 1620 470 {}
N 1420 120 1540 120 {}
N 1540 60 1580 60 {}
N 1540 500 1580 500 {}
N 1540 60 1540 500 {}
N 1580 250 1580 360 {}
N 1060 250 1580 250 {}
C {lab_wire.sym} 1620 200 0 0 {name=l3 sig_type=std_logic lab=qn1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 60 0 0 {name=MF1OP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=MF1ON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1820 30 1820 0 {}
N 1820 530 1820 560 {}
N 1820 60 1840 60 {}
N 1840 60 1840 0 {}
N 1820 500 1840 500 {}
N 1840 500 1840 560 {}
N 1820 90 1820 470 {}
N 1780 60 1780 500 {}
N 1620 280 1780 280 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 60 0 0 {name=MF1KP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=MF1KN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 30 2020 0 {}
N 2020 530 2020 560 {}
N 2020 60 2040 60 {}
N 2040 60 2040 0 {}
N 2020 500 2040 500 {}
N 2040 500 2040 560 {}
N 2020 90 2020 470 {}
N 1980 60 1980 500 {}
C {lab_wire.sym} 1920 280 0 0 {name=l4 sig_type=std_logic lab=q1}
N 1820 280 1980 280 {}
N 2020 300 1620 300 {}
N 1780 60 1780 -60 {}
N 1780 -60 1140 -60 {}
N 1140 -60 1140 60 {}
C {sg13g2_pr/cap_cpara.sym} 1280 470 0 0 {name=CW1A model=cparasitic C=1.1f spiceprefix=X}
N 1220 420 1280 420 {}
N 1280 420 1280 440 {}
N 1280 500 1280 560 {}
C {sg13g2_pr/cap_cpara.sym} 1480 200 0 0 {name=CW1B model=cparasitic C=1.1f spiceprefix=X}
N 1420 150 1480 150 {}
N 1480 150 1480 170 {}
N 1480 230 1480 560 {}
C {sg13g2_pr/cap_cpara.sym} 1680 200 0 0 {name=CW1Q model=cparasitic C=1.7f spiceprefix=X}
N 1620 150 1680 150 {}
N 1680 150 1680 170 {}
N 1680 230 1680 560 {}
C {sg13g2_pr/cap_cpara.sym} 1900 450 0 0 {name=CW1O model=cparasitic C=1f spiceprefix=X}
N 1820 400 1900 400 {}
N 1900 400 1900 420 {}
N 1900 480 1900 560 {}
T {toggle flop 1} 1140 -140 0 0 0.2 0.2 {}
T {flop 1 runs at up to 2.15 GHz, so it takes the counter's first-stage sizes} 1140 600 0 0 0.2 0.2 {}
T {keeper 0.15/0.3 um, 0.5 um long,
a twentieth of stage 3, holds qn} 1940 600 0 0 0.2 0.2 {}
N 2020 280 2080 280 {}
N 2080 280 2080 250 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 60 0 0 {name=MF2P1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 160 0 0 {name=MF2P1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 500 0 0 {name=MF2N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2260 30 2260 0 {}
N 2260 60 2280 60 {}
N 2280 60 2280 0 {}
N 2260 160 2280 160 {}
N 2280 160 2280 60 {}
N 2260 90 2260 130 {}
N 2260 190 2260 470 {}
N 2260 530 2260 560 {}
N 2260 500 2280 500 {}
N 2280 500 2280 560 {}
N 2180 60 2220 60 {}
N 2180 500 2220 500 {}
N 2180 60 2180 500 {}
N 2220 250 2220 160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 60 0 0 {name=MF2P2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 360 0 0 {name=MF2N2A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 500 0 0 {name=MF2N2B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2460 30 2460 0 {}
N 2460 60 2480 60 {}
N 2480 60 2480 0 {}
N 2460 360 2480 360 {}
N 2480 360 2480 560 {}
N 2460 500 2480 500 {}
N 2460 530 2460 560 {}
N 2460 90 2460 330 {}
N 2460 390 2460 470 {}
N 2260 360 2420 360 {}
N 2420 250 2420 60 {}
N 2400 250 2400 500 {}
N 2400 500 2420 500 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 60 0 0 {name=MF2P3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 360 0 0 {name=MF2N3A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 500 0 0 {name=MF2N3B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2660 30 2660 0 {}
N 2660 60 2680 60 {}
N 2680 60 2680 0 {}
N 2660 360 2680 360 {}
N 2680 360 2680 560 {}
N 2660 500 2680 500 {}
N 2660 530 2660 560 {}
N 2660 90 2660 330 {}
N 2660 390 2660 470 {}
N 2460 120 2580 120 {}
N 2580 60 2620 60 {}
N 2580 500 2620 500 {}
N 2580 60 2580 500 {}
N 2620 250 2620 360 {}
N 2080 250 2620 250 {}
C {lab_wire.sym} 2660 200 0 0 {name=l5 sig_type=std_logic lab=qn2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 60 0 0 {name=MF2OP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 500 0 0 {name=MF2ON l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2860 30 2860 0 {}
N 2860 530 2860 560 {}
N 2860 60 2880 60 {}
N 2880 60 2880 0 {}
N 2860 500 2880 500 {}
N 2880 500 2880 560 {}
N 2860 90 2860 470 {}
N 2820 60 2820 500 {}
N 2660 280 2820 280 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 60 0 0 {name=MF2KP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 500 0 0 {name=MF2KN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3060 30 3060 0 {}
N 3060 530 3060 560 {}
N 3060 60 3080 60 {}
N 3080 60 3080 0 {}
N 3060 500 3080 500 {}
N 3080 500 3080 560 {}
N 3060 90 3060 470 {}
N 3020 60 3020 500 {}
C {lab_wire.sym} 2960 280 0 0 {name=l6 sig_type=std_logic lab=q2}
N 2860 280 3020 280 {}
N 3060 300 2660 300 {}
N 2820 60 2820 -60 {}
N 2820 -60 2180 -60 {}
N 2180 -60 2180 60 {}
C {sg13g2_pr/cap_cpara.sym} 2320 470 0 0 {name=CW2A model=cparasitic C=1.1f spiceprefix=X}
N 2260 420 2320 420 {}
N 2320 420 2320 440 {}
N 2320 500 2320 560 {}
C {sg13g2_pr/cap_cpara.sym} 2520 200 0 0 {name=CW2B model=cparasitic C=1.1f spiceprefix=X}
N 2460 150 2520 150 {}
N 2520 150 2520 170 {}
N 2520 230 2520 560 {}
C {sg13g2_pr/cap_cpara.sym} 2720 200 0 0 {name=CW2Q model=cparasitic C=1.7f spiceprefix=X}
N 2660 150 2720 150 {}
N 2720 150 2720 170 {}
N 2720 230 2720 560 {}
C {sg13g2_pr/cap_cpara.sym} 2940 450 0 0 {name=CW2O model=cparasitic C=1f spiceprefix=X}
N 2860 400 2940 400 {}
N 2940 400 2940 420 {}
N 2940 480 2940 560 {}
T {toggle flop 2} 2180 -140 0 0 0.2 0.2 {}
T {flops 2 and 3 run at half the rate or less, so small devices do} 2180 600 0 0 0.2 0.2 {}
T {keeper 0.15/0.3 um, 0.5 um long,
a twentieth of stage 3, holds qn} 2980 600 0 0 0.2 0.2 {}
N 3060 280 3120 280 {}
N 3120 280 3120 250 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3280 60 0 0 {name=MF3P1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3280 160 0 0 {name=MF3P1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 500 0 0 {name=MF3N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3300 30 3300 0 {}
N 3300 60 3320 60 {}
N 3320 60 3320 0 {}
N 3300 160 3320 160 {}
N 3320 160 3320 60 {}
N 3300 90 3300 130 {}
N 3300 190 3300 470 {}
N 3300 530 3300 560 {}
N 3300 500 3320 500 {}
N 3320 500 3320 560 {}
N 3220 60 3260 60 {}
N 3220 500 3260 500 {}
N 3220 60 3220 500 {}
N 3260 250 3260 160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3480 60 0 0 {name=MF3P2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 360 0 0 {name=MF3N2A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 500 0 0 {name=MF3N2B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3500 30 3500 0 {}
N 3500 60 3520 60 {}
N 3520 60 3520 0 {}
N 3500 360 3520 360 {}
N 3520 360 3520 560 {}
N 3500 500 3520 500 {}
N 3500 530 3500 560 {}
N 3500 90 3500 330 {}
N 3500 390 3500 470 {}
N 3300 360 3460 360 {}
N 3460 250 3460 60 {}
N 3440 250 3440 500 {}
N 3440 500 3460 500 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 60 0 0 {name=MF3P3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 360 0 0 {name=MF3N3A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 500 0 0 {name=MF3N3B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3700 30 3700 0 {}
N 3700 60 3720 60 {}
N 3720 60 3720 0 {}
N 3700 360 3720 360 {}
N 3720 360 3720 560 {}
N 3700 500 3720 500 {}
N 3700 530 3700 560 {}
N 3700 90 3700 330 {}
N 3700 390 3700 470 {}
N 3500 120 3620 120 {}
N 3620 60 3660 60 {}
N 3620 500 3660 500 {}
N 3620 60 3620 500 {}
N 3660 250 3660 360 {}
N 3120 250 3660 250 {}
C {lab_wire.sym} 3700 200 0 0 {name=l7 sig_type=std_logic lab=qn3}
C {sg13g2_pr/sg13_lv_pmos.sym} 3880 60 0 0 {name=MF3OP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3880 500 0 0 {name=MF3ON l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3900 30 3900 0 {}
N 3900 530 3900 560 {}
N 3900 60 3920 60 {}
N 3920 60 3920 0 {}
N 3900 500 3920 500 {}
N 3920 500 3920 560 {}
N 3900 90 3900 470 {}
N 3860 60 3860 500 {}
N 3700 280 3860 280 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4080 60 0 0 {name=MF3KP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4080 500 0 0 {name=MF3KN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4100 30 4100 0 {}
N 4100 530 4100 560 {}
N 4100 60 4120 60 {}
N 4120 60 4120 0 {}
N 4100 500 4120 500 {}
N 4120 500 4120 560 {}
N 4100 90 4100 470 {}
N 4060 60 4060 500 {}
C {lab_wire.sym} 4000 280 0 0 {name=l8 sig_type=std_logic lab=q3}
N 3900 280 4060 280 {}
N 4100 300 3700 300 {}
N 3860 60 3860 -60 {}
N 3860 -60 3220 -60 {}
N 3220 -60 3220 60 {}
C {sg13g2_pr/cap_cpara.sym} 3360 470 0 0 {name=CW3A model=cparasitic C=1.1f spiceprefix=X}
N 3300 420 3360 420 {}
N 3360 420 3360 440 {}
N 3360 500 3360 560 {}
C {sg13g2_pr/cap_cpara.sym} 3560 200 0 0 {name=CW3B model=cparasitic C=1.1f spiceprefix=X}
N 3500 150 3560 150 {}
N 3560 150 3560 170 {}
N 3560 230 3560 560 {}
C {sg13g2_pr/cap_cpara.sym} 3760 200 0 0 {name=CW3Q model=cparasitic C=1.7f spiceprefix=X}
N 3700 150 3760 150 {}
N 3760 150 3760 170 {}
N 3760 230 3760 560 {}
C {sg13g2_pr/cap_cpara.sym} 3980 450 0 0 {name=CW3O model=cparasitic C=1f spiceprefix=X}
N 3900 400 3980 400 {}
N 3980 400 3980 420 {}
N 3980 480 3980 560 {}
T {toggle flop 3} 3220 -140 0 0 0.2 0.2 {}
T {keeper 0.15/0.3 um, 0.5 um long,
a twentieth of stage 3, holds qn} 4020 600 0 0 0.2 0.2 {}
N 4100 280 4160 280 {}
N 4160 280 4160 250 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 60 0 0 {name=MF4P1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 160 0 0 {name=MF4P1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 500 0 0 {name=MF4N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4340 30 4340 0 {}
N 4340 60 4360 60 {}
N 4360 60 4360 0 {}
N 4340 160 4360 160 {}
N 4360 160 4360 60 {}
N 4340 90 4340 130 {}
N 4340 190 4340 470 {}
N 4340 530 4340 560 {}
N 4340 500 4360 500 {}
N 4360 500 4360 560 {}
N 4260 60 4300 60 {}
N 4260 500 4300 500 {}
N 4260 60 4260 500 {}
N 4300 250 4300 160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4520 60 0 0 {name=MF4P2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4520 360 0 0 {name=MF4N2A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4520 500 0 0 {name=MF4N2B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4540 30 4540 0 {}
N 4540 60 4560 60 {}
N 4560 60 4560 0 {}
N 4540 360 4560 360 {}
N 4560 360 4560 560 {}
N 4540 500 4560 500 {}
N 4540 530 4540 560 {}
N 4540 90 4540 330 {}
N 4540 390 4540 470 {}
N 4340 360 4500 360 {}
N 4500 250 4500 60 {}
N 4480 250 4480 500 {}
N 4480 500 4500 500 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4720 60 0 0 {name=MF4P3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4720 360 0 0 {name=MF4N3A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4720 500 0 0 {name=MF4N3B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4740 30 4740 0 {}
N 4740 60 4760 60 {}
N 4760 60 4760 0 {}
N 4740 360 4760 360 {}
N 4760 360 4760 560 {}
N 4740 500 4760 500 {}
N 4740 530 4740 560 {}
N 4740 90 4740 330 {}
N 4740 390 4740 470 {}
N 4540 120 4660 120 {}
N 4660 60 4700 60 {}
N 4660 500 4700 500 {}
N 4660 60 4660 500 {}
N 4700 250 4700 360 {}
N 4160 250 4700 250 {}
C {lab_wire.sym} 4740 200 0 0 {name=l9 sig_type=std_logic lab=qn4}
C {sg13g2_pr/sg13_lv_pmos.sym} 4920 60 0 0 {name=MF4OP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4920 500 0 0 {name=MF4ON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4940 30 4940 0 {}
N 4940 530 4940 560 {}
N 4940 60 4960 60 {}
N 4960 60 4960 0 {}
N 4940 500 4960 500 {}
N 4960 500 4960 560 {}
N 4940 90 4940 470 {}
N 4900 60 4900 500 {}
N 4740 280 4900 280 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5120 60 0 0 {name=MF4KP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5120 500 0 0 {name=MF4KN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5140 30 5140 0 {}
N 5140 530 5140 560 {}
N 5140 60 5160 60 {}
N 5160 60 5160 0 {}
N 5140 500 5160 500 {}
N 5160 500 5160 560 {}
N 5140 90 5140 470 {}
N 5100 60 5100 500 {}
C {lab_wire.sym} 5040 280 0 0 {name=l10 sig_type=std_logic lab=wdclk}
N 4940 280 5100 280 {}
N 5140 300 4740 300 {}
N 4900 60 4900 -60 {}
N 4900 -60 4260 -60 {}
N 4260 -60 4260 60 {}
C {sg13g2_pr/cap_cpara.sym} 4400 470 0 0 {name=CW4A model=cparasitic C=1.1f spiceprefix=X}
N 4340 420 4400 420 {}
N 4400 420 4400 440 {}
N 4400 500 4400 560 {}
C {sg13g2_pr/cap_cpara.sym} 4600 200 0 0 {name=CW4B model=cparasitic C=1.1f spiceprefix=X}
N 4540 150 4600 150 {}
N 4600 150 4600 170 {}
N 4600 230 4600 560 {}
C {sg13g2_pr/cap_cpara.sym} 4800 200 0 0 {name=CW4Q model=cparasitic C=1.7f spiceprefix=X}
N 4740 150 4800 150 {}
N 4800 150 4800 170 {}
N 4800 230 4800 560 {}
C {sg13g2_pr/cap_cpara.sym} 5020 450 0 0 {name=CW4O model=cparasitic C=1f spiceprefix=X}
N 4940 400 5020 400 {}
N 5020 400 5020 420 {}
N 5020 480 5020 560 {}
T {toggle flop 4} 4260 -140 0 0 0.2 0.2 {}
T {the 1/2 um output of flop 4 drives the logic's wire (10 fF)} 4260 600 0 0 0.2 0.2 {}
T {keeper 0.15/0.3 um, 0.5 um long,
a twentieth of stage 3, holds qn} 5060 600 0 0 0.2 0.2 {}
N 4940 280 4940 340 {}
N 4940 340 5280 340 {}
C {opin.sym} 5280 340 0 0 {name=p3 lab=wdclk}
T {Each flop's keeper makes qn static, so a stopped clock and the DC solver both find a defined state.} 1140 680 0 0 0.2 0.2 {}
T {Flop k+1 takes its clock from qn of flop k, so the start state below has every clock low.} 1140 720 0 0 0.2 0.2 {}
C {code_shown.sym} 1140 800 0 0 {name=s1 only_toplevel=false value=".nodeset v(ck)=0 v(qn1)=0 v(qn2)=0 v(qn3)=0 v(qn4)=0 v(q1)=1.2 v(q2)=1.2 v(q3)=1.2 v(wdclk)=1.2"}
T {The nodeset gives the DC solver a start state, since it cannot settle the dynamic nodes alone.} 1140 880 0 0 0.2 0.2 {}
N -60 0 5280 0 {}
N -60 560 5280 560 {}
C {iopin.sym} -60 0 0 0 {name=p4 lab=vdd}
C {iopin.sym} -60 560 0 0 {name=p5 lab=vss}
