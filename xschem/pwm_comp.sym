v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -40 60 -40 60 60 -60 60 -60 -40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in}
L 4 -80 -20 -60 -20 {}
T {inp} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=inm dir=in}
L 4 -80 0 -60 0 {}
T {inm} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=rst_n dir=in}
L 4 -80 40 -60 40 {}
T {rst_n} -55 34 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=gp dir=out}
L 4 60 -20 80 -20 {}
T {gp} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=gn dir=out}
L 4 60 0 80 0 {}
T {gn} 55 -6 0 1 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=ib dir=in}
L 4 -80 20 -60 20 {}
T {ib} -55 14 0 0 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vbat dir=inout}
L 4 0 -60 0 -40 {}
T {vbat} 4 -36 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 60 0 80 {}
T {vss} 4 44 0 0 0.2 0.2 {}
T {@symname} -40 4 0 0 0.25 0.25 {}
T {@name} -60 -56 0 0 0.2 0.2 {}
