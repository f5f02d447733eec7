v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=iref dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=bias_ext dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=en dir=in}
B 5 97.5 -92.5 102.5 -87.5 {name=ib0 dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=ib1 dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=ib2 dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=ib3 dir=out}
B 5 97.5 27.5 102.5 32.5 {name=ib4 dir=out}
B 5 97.5 57.5 102.5 62.5 {name=ib5 dir=out}
B 5 97.5 87.5 102.5 92.5 {name=ib6 dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=vbat dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 4 -100 -60 -80 -60 {}
T {iref} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {bias_ext} -75 -26 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {en} -75 14 0 0 0.2 0.2 {}
L 4 80 -90 100 -90 {}
T {ib0} 75 -96 0 1 0.2 0.2 {}
L 4 80 -60 100 -60 {}
T {ib1} 75 -66 0 1 0.2 0.2 {}
L 4 80 -30 100 -30 {}
T {ib2} 75 -36 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
T {ib3} 75 -6 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
T {ib4} 75 24 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
T {ib5} 75 54 0 1 0.2 0.2 {}
L 4 80 90 100 90 {}
T {ib6} 75 84 0 1 0.2 0.2 {}
L 4 0 -140 0 -120 {}
T {vbat} 5 -115 0 0 0.2 0.2 {}
L 4 0 120 0 140 {}
T {vss} 5 100 0 0 0.2 0.2 {}
T {@symname} -30 -20 0 0 0.3 0.3 {}
T {@name} 85 -140 0 0 0.2 0.2 {}
