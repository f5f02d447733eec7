v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 100 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} -40 -60 0 0 0.25 0.25 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
L 4 -80 0 -60 0 {}
T {in} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vlogic dir=in}
L 4 -80 20 -60 20 {}
T {vlogic} -55 14 0 0 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=rst_n dir=in}
L 4 80 40 60 40 {}
T {rst_n} 55 34 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
L 4 80 0 60 0 {}
T {out} 55 -6 0 1 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ib dir=in}
L 4 -80 40 -60 40 {}
T {ib} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vbat dir=inout}
L 4 -80 60 -60 60 {}
T {vbat} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vss dir=inout}
L 4 -80 80 -60 80 {}
T {vss} -55 74 0 0 0.2 0.2 {}
