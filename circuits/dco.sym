v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -180 120 -180 120 180 -120 180 -120 -180 {}
B 5 137.5 -22.5 142.5 -17.5 {name=outp dir=out}
L 4 120 -20 140 -20 {}
T {outp} 115 -26 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=outn dir=out}
L 4 120 20 140 20 {}
T {outn} 115 14 0 1 0.2 0.2 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=coarse[4] dir=in}
L 4 -140 -140 -120 -140 {}
T {coarse[4]} -115 -146 0 0 0.2 0.2 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=coarse[3] dir=in}
L 4 -140 -120 -120 -120 {}
T {coarse[3]} -115 -126 0 0 0.2 0.2 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=coarse[2] dir=in}
L 4 -140 -100 -120 -100 {}
T {coarse[2]} -115 -106 0 0 0.2 0.2 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=coarse[1] dir=in}
L 4 -140 -80 -120 -80 {}
T {coarse[1]} -115 -86 0 0 0.2 0.2 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=coarse[0] dir=in}
L 4 -140 -60 -120 -60 {}
T {coarse[0]} -115 -66 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=fine[7] dir=in}
L 4 -140 -40 -120 -40 {}
T {fine[7]} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=fine[6] dir=in}
L 4 -140 -20 -120 -20 {}
T {fine[6]} -115 -26 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=fine[5] dir=in}
L 4 -140 0 -120 0 {}
T {fine[5]} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=fine[4] dir=in}
L 4 -140 20 -120 20 {}
T {fine[4]} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=fine[3] dir=in}
L 4 -140 40 -120 40 {}
T {fine[3]} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=fine[2] dir=in}
L 4 -140 60 -120 60 {}
T {fine[2]} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=fine[1] dir=in}
L 4 -140 80 -120 80 {}
T {fine[1]} -115 74 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=fine[0] dir=in}
L 4 -140 100 -120 100 {}
T {fine[0]} -115 94 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=ib dir=in}
L 4 -140 120 -120 120 {}
T {ib} -115 114 0 0 0.2 0.2 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdd dir=inout}
L 4 0 -200 0 -180 {}
T {vdd} 4 -176 0 0 0.2 0.2 {}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
L 4 0 180 0 200 {}
T {vss} 4 160 0 0 0.2 0.2 {}
T {@symname} -40 210 0 0 0.3 0.3 {}
T {@name} 60 -210 0 0 0.2 0.2 {}
