v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -30 60 -30 60 30 -60 30 -60 -30 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=gp dir=in}
L 4 -80 -10 -60 -10 {}
T {gp} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=gn dir=in}
L 4 -80 10 -60 10 {}
T {gn} -55 4 0 0 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=out dir=out}
L 4 60 -10 80 -10 {}
T {out} 55 -16 0 1 0.2 0.2 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=pvdd dir=inout}
L 4 0 -50 0 -30 {}
T {pvdd} 4 -26 0 0 0.2 0.2 {}
B 5 -2.5 47.5 2.5 52.5 {name=pvss dir=inout}
L 4 0 30 0 50 {}
T {pvss} 4 14 0 0 0.2 0.2 {}
T {@symname} -40 -6 0 0 0.25 0.25 {}
T {@name} -60 -46 0 0 0.2 0.2 {}
