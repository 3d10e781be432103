v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 140 -100 140 -100 -20 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=clkp dir=in}
L 4 -120 0 -100 0 {}
T {clkp} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=clkn dir=in}
L 4 -120 20 -100 20 {}
T {clkn} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=s dir=in}
L 4 -120 40 -100 40 {}
T {s} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=ref dir=in}
L 4 -120 60 -100 60 {}
T {ref} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=arm dir=in}
L 4 -120 80 -100 80 {}
T {arm} -95 74 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=div dir=out}
L 4 100 0 120 0 {}
T {div} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=ring[7:0] dir=out}
L 4 100 20 120 20 {}
T {ring[7:0]} 95 14 0 1 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=ib dir=in}
L 4 -120 100 -100 100 {}
T {ib} -95 94 0 0 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=vdd dir=inout}
L 4 100 40 120 40 {}
T {vdd} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=vss dir=inout}
L 4 100 60 120 60 {}
T {vss} 95 54 0 1 0.2 0.2 {}
T {@symname} -60 -45 0 0 0.25 0.25 {}
T {@name} -60 145 0 0 0.2 0.2 {}
