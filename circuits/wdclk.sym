v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -70 80 -70 80 10 -80 10 -80 -70 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=inp dir=in}
L 4 -100 -50 -80 -50 {}
T {inp} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=inn dir=in}
L 4 -100 -30 -80 -30 {}
T {inn} -75 -36 0 0 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=wdclk dir=out}
L 4 80 -50 100 -50 {}
T {wdclk} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vdd dir=inout}
L 4 80 -30 100 -30 {}
T {vdd} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=vss dir=inout}
L 4 80 -10 100 -10 {}
T {vss} 75 -16 0 1 0.2 0.2 {}
T {@symname} -60 -95 0 0 0.25 0.25 {}
T {@name} -60 15 0 0 0.2 0.2 {}
