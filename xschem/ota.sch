v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -570 0 0 {name=p2 lab=inm}
C {opin.sym} -600 -540 0 0 {name=p3 lab=out}
C {ipin.sym} -600 -510 0 0 {name=p4 lab=ib}
C {iopin.sym} -600 -480 0 0 {name=p5 lab=vbat}
C {iopin.sym} -600 -450 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 300 0 0 {name=MB
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -380 270 -380 250 {lab=ib}
C {lab_pin.sym} -380 250 0 1 {name=l8 sig_type=std_logic lab=ib}
N -420 300 -440 300 {lab=ib}
C {lab_pin.sym} -440 300 0 0 {name=l10 sig_type=std_logic lab=ib}
N -380 330 -380 350 {lab=vss}
C {lab_pin.sym} -380 350 0 1 {name=l12 sig_type=std_logic lab=vss}
N -380 300 -360 300 {lab=vss}
C {lab_pin.sym} -360 300 0 1 {name=l14 sig_type=std_logic lab=vss}
T {bias diode, 1 uA unit, small gate area so 1 uA charges it fast} -330 245 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MT
l=2u
w=2u
ng=1
m=5
model=sg13_lv_nmos
spiceprefix=X
}
N 20 270 20 250 {lab=tail}
C {lab_pin.sym} 20 250 0 1 {name=l18 sig_type=std_logic lab=tail}
N -20 300 -40 300 {lab=ib}
C {lab_pin.sym} -40 300 0 0 {name=l20 sig_type=std_logic lab=ib}
N 20 330 20 350 {lab=vss}
C {lab_pin.sym} 20 350 0 1 {name=l22 sig_type=std_logic lab=vss}
N 20 300 40 300 {lab=vss}
C {lab_pin.sym} 40 300 0 1 {name=l24 sig_type=std_logic lab=vss}
T {tail, 5 units} 70 245 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 150 0 0 {name=M1
l=4u
w=80u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -80 120 -80 100 {lab=mir}
C {lab_pin.sym} -80 100 0 1 {name=l28 sig_type=std_logic lab=mir}
N -120 150 -140 150 {lab=inm}
C {lab_pin.sym} -140 150 0 0 {name=l30 sig_type=std_logic lab=inm}
N -80 180 -80 200 {lab=tail}
C {lab_pin.sym} -80 200 0 1 {name=l32 sig_type=std_logic lab=tail}
N -80 150 -60 150 {lab=vss}
C {lab_pin.sym} -60 150 0 1 {name=l34 sig_type=std_logic lab=vss}
T {input pair, large area for 1/f} -30 95 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=M2
l=4u
w=80u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 120 220 100 {lab=first}
C {lab_pin.sym} 220 100 0 1 {name=l38 sig_type=std_logic lab=first}
N 180 150 160 150 {lab=inp}
C {lab_pin.sym} 160 150 0 0 {name=l40 sig_type=std_logic lab=inp}
N 220 180 220 200 {lab=tail}
C {lab_pin.sym} 220 200 0 1 {name=l42 sig_type=std_logic lab=tail}
N 220 150 240 150 {lab=vss}
C {lab_pin.sym} 240 150 0 1 {name=l44 sig_type=std_logic lab=vss}
T {input pair} 270 95 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 0 0 0 {name=M3
l=8u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -80 -30 -80 -50 {lab=vbat}
C {lab_pin.sym} -80 -50 0 1 {name=l48 sig_type=std_logic lab=vbat}
N -120 0 -140 0 {lab=mir}
C {lab_pin.sym} -140 0 0 0 {name=l50 sig_type=std_logic lab=mir}
N -80 30 -80 50 {lab=mir}
C {lab_pin.sym} -80 50 0 1 {name=l52 sig_type=std_logic lab=mir}
N -80 0 -60 0 {lab=vbat}
C {lab_pin.sym} -60 0 0 1 {name=l54 sig_type=std_logic lab=vbat}
T {mirror, long L for 1/f} -30 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M4
l=8u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 220 -30 220 -50 {lab=vbat}
C {lab_pin.sym} 220 -50 0 1 {name=l58 sig_type=std_logic lab=vbat}
N 180 0 160 0 {lab=mir}
C {lab_pin.sym} 160 0 0 0 {name=l60 sig_type=std_logic lab=mir}
N 220 30 220 50 {lab=first}
C {lab_pin.sym} 220 50 0 1 {name=l62 sig_type=std_logic lab=first}
N 220 0 240 0 {lab=vbat}
C {lab_pin.sym} 240 0 0 1 {name=l64 sig_type=std_logic lab=vbat}
T {mirror} 270 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M5
l=1u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 620 -30 620 -50 {lab=vbat}
C {lab_pin.sym} 620 -50 0 1 {name=l68 sig_type=std_logic lab=vbat}
N 580 0 560 0 {lab=first}
C {lab_pin.sym} 560 0 0 0 {name=l70 sig_type=std_logic lab=first}
N 620 30 620 50 {lab=out}
C {lab_pin.sym} 620 50 0 1 {name=l72 sig_type=std_logic lab=out}
N 620 0 640 0 {lab=vbat}
C {lab_pin.sym} 640 0 0 1 {name=l74 sig_type=std_logic lab=vbat}
T {second stage, 20 uA} 670 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M6
l=2u
w=2u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
N 620 270 620 250 {lab=out}
C {lab_pin.sym} 620 250 0 1 {name=l78 sig_type=std_logic lab=out}
N 580 300 560 300 {lab=ib}
C {lab_pin.sym} 560 300 0 0 {name=l80 sig_type=std_logic lab=ib}
N 620 330 620 350 {lab=vss}
C {lab_pin.sym} 620 350 0 1 {name=l82 sig_type=std_logic lab=vss}
N 620 300 640 300 {lab=vss}
C {lab_pin.sym} 640 300 0 1 {name=l84 sig_type=std_logic lab=vss}
T {output sink, 16 units, 20 uA} 670 245 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 400 50 0 0 {name=RZ
w=1u
l=58.11u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 400 20 400 0 {lab=first}
C {lab_pin.sym} 400 0 0 1 {name=l88 sig_type=std_logic lab=first}
N 400 80 400 100 {lab=zero}
C {lab_pin.sym} 400 100 0 1 {name=l90 sig_type=std_logic lab=zero}
T {nulling resistor, zero near p2} 470 -5 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=CC
model=cap_cmim
w=44.67u
l=44.67u
m=1
spiceprefix=X}
N 400 170 400 150 {lab=zero}
C {lab_pin.sym} 400 150 0 1 {name=l94 sig_type=std_logic lab=zero}
N 400 230 400 250 {lab=out}
C {lab_pin.sym} 400 250 0 1 {name=l96 sig_type=std_logic lab=out}
T {Miller cap} 470 145 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=CP1 model=cparasitic C=5f spiceprefix=X}
N 800 -30 800 -50 {lab=first}
C {lab_pin.sym} 800 -50 0 1 {name=l100 sig_type=std_logic lab=first}
N 800 30 800 50 {lab=vss}
C {lab_pin.sym} 800 50 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=CP2 model=cparasitic C=10f spiceprefix=X}
N 900 -30 900 -50 {lab=out}
C {lab_pin.sym} 900 -50 0 1 {name=l105 sig_type=std_logic lab=out}
N 900 30 900 50 {lab=vss}
C {lab_pin.sym} 900 50 0 1 {name=l107 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=CP3 model=cparasitic C=5f spiceprefix=X}
N 1000 -30 1000 -50 {lab=mir}
C {lab_pin.sym} 1000 -50 0 1 {name=l110 sig_type=std_logic lab=mir}
N 1000 30 1000 50 {lab=vss}
C {lab_pin.sym} 1000 50 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=CP4 model=cparasitic C=10f spiceprefix=X}
N 1100 -30 1100 -50 {lab=ib}
C {lab_pin.sym} 1100 -50 0 1 {name=l115 sig_type=std_logic lab=ib}
N 1100 30 1100 50 {lab=vss}
C {lab_pin.sym} 1100 50 0 1 {name=l117 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=CP5 model=cparasitic C=5f spiceprefix=X}
N 1200 -30 1200 -50 {lab=tail}
C {lab_pin.sym} 1200 -50 0 1 {name=l120 sig_type=std_logic lab=tail}
N 1200 30 1200 50 {lab=vss}
C {lab_pin.sym} 1200 50 0 1 {name=l122 sig_type=std_logic lab=vss}
T {POWER-DOWN} 800 150 0 0 0.4 0.4 {}
T {Without bias the gate of M5 floats and can leave it on into a resistive load. ib low turns MPD on, which holds first at vbat.} 800 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MDN
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 470 820 450 {lab=pd}
C {lab_pin.sym} 820 450 0 1 {name=l201 sig_type=std_logic lab=pd}
N 820 530 820 550 {lab=vss}
C {lab_pin.sym} 820 550 0 1 {name=l202 sig_type=std_logic lab=vss}
N 780 500 760 500 {lab=ib}
C {lab_pin.sym} 760 500 0 0 {name=l203 sig_type=std_logic lab=ib}
N 820 500 840 500 {lab=vss}
C {lab_pin.sym} 840 500 0 1 {name=l204 sig_type=std_logic lab=vss}
T {8 times MB, outpulls MDP while biased} 850 445 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MDP
l=40u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 820 270 820 250 {lab=vbat}
C {lab_pin.sym} 820 250 0 1 {name=l205 sig_type=std_logic lab=vbat}
N 820 330 820 350 {lab=pd}
C {lab_pin.sym} 820 350 0 1 {name=l206 sig_type=std_logic lab=pd}
N 780 300 760 300 {lab=ib}
C {lab_pin.sym} 760 300 0 0 {name=l207 sig_type=std_logic lab=ib}
N 820 300 840 300 {lab=vbat}
C {lab_pin.sym} 840 300 0 1 {name=l208 sig_type=std_logic lab=vbat}
T {weak, 0.1 to 0.4 uA while biased} 850 245 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 500 0 0 {name=MQN
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1120 470 1120 450 {lab=pdb}
C {lab_pin.sym} 1120 450 0 1 {name=l209 sig_type=std_logic lab=pdb}
N 1120 530 1120 550 {lab=vss}
C {lab_pin.sym} 1120 550 0 1 {name=l210 sig_type=std_logic lab=vss}
N 1080 500 1060 500 {lab=pd}
C {lab_pin.sym} 1060 500 0 0 {name=l211 sig_type=std_logic lab=pd}
N 1120 500 1140 500 {lab=vss}
C {lab_pin.sym} 1140 500 0 1 {name=l212 sig_type=std_logic lab=vss}
T {inverter} 1150 445 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 300 0 0 {name=MQP
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1120 270 1120 250 {lab=vbat}
C {lab_pin.sym} 1120 250 0 1 {name=l213 sig_type=std_logic lab=vbat}
N 1120 330 1120 350 {lab=pdb}
C {lab_pin.sym} 1120 350 0 1 {name=l214 sig_type=std_logic lab=pdb}
N 1080 300 1060 300 {lab=pd}
C {lab_pin.sym} 1060 300 0 0 {name=l215 sig_type=std_logic lab=pd}
N 1120 300 1140 300 {lab=vbat}
C {lab_pin.sym} 1140 300 0 1 {name=l216 sig_type=std_logic lab=vbat}
T {inverter} 1150 245 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MPD
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 270 1420 250 {lab=vbat}
C {lab_pin.sym} 1420 250 0 1 {name=l217 sig_type=std_logic lab=vbat}
N 1420 330 1420 350 {lab=first}
C {lab_pin.sym} 1420 350 0 1 {name=l218 sig_type=std_logic lab=first}
N 1380 300 1360 300 {lab=pdb}
C {lab_pin.sym} 1360 300 0 0 {name=l219 sig_type=std_logic lab=pdb}
N 1420 300 1440 300 {lab=vbat}
C {lab_pin.sym} 1440 300 0 1 {name=l220 sig_type=std_logic lab=vbat}
T {pulls first to vbat without bias} 1450 245 0 0 0.25 0.25 {}
