v {xschem version=3.4.7 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 160 -100 160 -100 -20 {}
T {@symname} -30 -40 0 0 0.3 0.3 {}
T {@name} -30 165 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=ib_dco dir=out}
L 4 100 0 120 0 {}
T {ib_dco} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=ib_buf1 dir=out}
L 4 100 30 120 30 {}
T {ib_buf1} 95 24 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=ib_buf0 dir=out}
L 4 100 60 120 60 {}
T {ib_buf0} 95 54 0 1 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=ib_psc dir=out}
L 4 100 90 120 90 {}
T {ib_psc} 95 84 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=ib_div2 dir=out}
L 4 100 120 120 120 {}
T {ib_div2} 95 114 0 1 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vdd dir=inout}
L 4 -120 40 -100 40 {}
T {vdd} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=vss dir=inout}
L 4 -120 100 -100 100 {}
T {vss} -95 94 0 0 0.2 0.2 {}
