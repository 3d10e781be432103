v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -110 80 -110 80 10 -80 10 -80 -110 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=clkp dir=in}
L 4 -100 -90 -80 -90 {}
T {clkp} -75 -96 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=clkn dir=in}
L 4 -100 -70 -80 -70 {}
T {clkn} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=mc dir=in}
L 4 -100 -50 -80 -50 {}
T {mc} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=rst dir=in}
L 4 -100 -30 -80 -30 {}
T {rst} -75 -36 0 0 0.2 0.2 {}
B 5 97.5 -92.5 102.5 -87.5 {name=outp dir=out}
L 4 80 -90 100 -90 {}
T {outp} 75 -96 0 1 0.2 0.2 {}
B 5 97.5 -72.5 102.5 -67.5 {name=outn dir=out}
L 4 80 -70 100 -70 {}
T {outn} 75 -76 0 1 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=ib dir=in}
L 4 -100 -10 -80 -10 {}
T {ib} -75 -16 0 0 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=vdd dir=inout}
L 4 80 -50 100 -50 {}
T {vdd} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vss dir=inout}
L 4 80 -30 100 -30 {}
T {vss} 75 -36 0 1 0.2 0.2 {}
T {@symname} -60 -135 0 0 0.25 0.25 {}
T {@name} -60 15 0 0 0.2 0.2 {}
