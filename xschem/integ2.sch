v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=in}
C {ipin.sym} -600 -570 0 0 {name=p2 lab=vlogic}
C {ipin.sym} -700 -570 0 0 {name=p_rst lab=rst_n}
C {opin.sym} -600 -540 0 0 {name=p3 lab=out}
C {ipin.sym} -600 -510 0 0 {name=p4 lab=ib}
C {iopin.sym} -600 -480 0 0 {name=p5 lab=vbat}
C {iopin.sym} -600 -450 0 0 {name=p6 lab=vss}
C {ota.sym} 0 0 0 0 {name=x1}
N -80 0 -100 0 {lab=vref}
C {lab_pin.sym} -100 0 0 0 {name=l8 sig_type=std_logic lab=vref}
N -80 20 -100 20 {lab=sum}
C {lab_pin.sym} -100 20 0 0 {name=l10 sig_type=std_logic lab=sum}
N 80 0 100 0 {lab=out}
C {lab_pin.sym} 100 0 0 1 {name=l12 sig_type=std_logic lab=out}
N -80 40 -100 40 {lab=ib}
C {lab_pin.sym} -100 40 0 0 {name=l14 sig_type=std_logic lab=ib}
N -80 60 -100 60 {lab=vbat}
C {lab_pin.sym} -100 60 0 0 {name=l16 sig_type=std_logic lab=vbat}
N -80 80 -100 80 {lab=vss}
C {lab_pin.sym} -100 80 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -800 300 0 0 {name=R2_1
w=0.5u
l=245.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -800 270 -800 250 {lab=in}
C {lab_pin.sym} -800 250 0 1 {name=l21 sig_type=std_logic lab=in}
N -800 330 -800 350 {lab=r2_1}
C {lab_pin.sym} -800 350 0 1 {name=l23 sig_type=std_logic lab=r2_1}
T {R2, 4 x 125k} -730 245 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -720 300 0 0 {name=R2_2
w=0.5u
l=245.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -720 270 -720 250 {lab=r2_1}
C {lab_pin.sym} -720 250 0 1 {name=l27 sig_type=std_logic lab=r2_1}
N -720 330 -720 350 {lab=r2_2}
C {lab_pin.sym} -720 350 0 1 {name=l29 sig_type=std_logic lab=r2_2}
C {sg13g2_pr/rppd.sym} -640 300 0 0 {name=R2_3
w=0.5u
l=245.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -640 270 -640 250 {lab=r2_2}
C {lab_pin.sym} -640 250 0 1 {name=l32 sig_type=std_logic lab=r2_2}
N -640 330 -640 350 {lab=r2_3}
C {lab_pin.sym} -640 350 0 1 {name=l34 sig_type=std_logic lab=r2_3}
C {sg13g2_pr/rppd.sym} -560 300 0 0 {name=R2_4
w=0.5u
l=245.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -560 270 -560 250 {lab=r2_3}
C {lab_pin.sym} -560 250 0 1 {name=l37 sig_type=std_logic lab=r2_3}
N -560 330 -560 350 {lab=sum}
C {lab_pin.sym} -560 350 0 1 {name=l39 sig_type=std_logic lab=sum}
C {sg13g2_pr/cap_cmim.sym} -400 500 0 0 {name=CZ
model=cap_cmim
w=29.67u
l=29.67u
m=4
spiceprefix=X}
N -400 470 -400 450 {lab=sum}
C {lab_pin.sym} -400 450 0 1 {name=l42 sig_type=std_logic lab=sum}
N -400 530 -400 550 {lab=in}
C {lab_pin.sym} -400 550 0 1 {name=l44 sig_type=std_logic lab=in}
T {Cz, 4 x 1.325p} -330 445 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -200 500 0 0 {name=C2
model=cap_cmim
w=29.67u
l=29.67u
m=9
spiceprefix=X}
N -200 470 -200 450 {lab=sum}
C {lab_pin.sym} -200 450 0 1 {name=l48 sig_type=std_logic lab=sum}
N -200 530 -200 550 {lab=out}
C {lab_pin.sym} -200 550 0 1 {name=l50 sig_type=std_logic lab=out}
T {C2, 9 x 1.325p, sets the loop gain with C1: crossover 130 to 150 kHz} -130 445 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 400 0 0 0 {name=CP1 model=cparasitic C=20f spiceprefix=X}
N 400 -30 400 -50 {lab=sum}
C {lab_pin.sym} 400 -50 0 1 {name=l54 sig_type=std_logic lab=sum}
N 400 30 400 50 {lab=vss}
C {lab_pin.sym} 400 50 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 0 0 0 {name=CP2 model=cparasitic C=50f spiceprefix=X}
N 500 -30 500 -50 {lab=out}
C {lab_pin.sym} 500 -50 0 1 {name=l59 sig_type=std_logic lab=out}
N 500 30 500 50 {lab=vss}
C {lab_pin.sym} 500 50 0 1 {name=l61 sig_type=std_logic lab=vss}
T {C2 bottom plate and wire} 570 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=CP3 model=cparasitic C=30f spiceprefix=X}
N 600 -30 600 -50 {lab=in}
C {lab_pin.sym} 600 -50 0 1 {name=l65 sig_type=std_logic lab=in}
N 600 30 600 50 {lab=vss}
C {lab_pin.sym} 600 50 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MSN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 270 420 250 {lab=sum}
C {lab_pin.sym} 420 250 0 1 {name=l_msn_0 sig_type=std_logic lab=sum}
N 380 300 360 300 {lab=rst}
C {lab_pin.sym} 360 300 0 0 {name=l_msn_1 sig_type=std_logic lab=rst}
N 420 330 420 350 {lab=out}
C {lab_pin.sym} 420 350 0 1 {name=l_msn_2 sig_type=std_logic lab=out}
N 420 300 440 300 {lab=vss}
C {lab_pin.sym} 440 300 0 1 {name=l_msn_3 sig_type=std_logic lab=vss}
T {C2 reset switch, shorts the integrator while rst_n is low} 450 245 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MSP
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 620 270 620 250 {lab=sum}
C {lab_pin.sym} 620 250 0 1 {name=l_msp_0 sig_type=std_logic lab=sum}
N 580 300 560 300 {lab=rst_n}
C {lab_pin.sym} 560 300 0 0 {name=l_msp_1 sig_type=std_logic lab=rst_n}
N 620 330 620 350 {lab=out}
C {lab_pin.sym} 620 350 0 1 {name=l_msp_2 sig_type=std_logic lab=out}
N 620 300 640 300 {lab=vbat}
C {lab_pin.sym} 640 300 0 1 {name=l_msp_3 sig_type=std_logic lab=vbat}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MIP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 820 270 820 250 {lab=vbat}
C {lab_pin.sym} 820 250 0 1 {name=l_mip_0 sig_type=std_logic lab=vbat}
N 780 300 760 300 {lab=rst_n}
C {lab_pin.sym} 760 300 0 0 {name=l_mip_1 sig_type=std_logic lab=rst_n}
N 820 330 820 350 {lab=rst}
C {lab_pin.sym} 820 350 0 1 {name=l_mip_2 sig_type=std_logic lab=rst}
N 820 300 840 300 {lab=vbat}
C {lab_pin.sym} 840 300 0 1 {name=l_mip_3 sig_type=std_logic lab=vbat}
T {reset inverter, minimum size} 850 245 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MIN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1020 270 1020 250 {lab=rst}
C {lab_pin.sym} 1020 250 0 1 {name=l_min_0 sig_type=std_logic lab=rst}
N 980 300 960 300 {lab=rst_n}
C {lab_pin.sym} 960 300 0 0 {name=l_min_1 sig_type=std_logic lab=rst_n}
N 1020 330 1020 350 {lab=vss}
C {lab_pin.sym} 1020 350 0 1 {name=l_min_2 sig_type=std_logic lab=vss}
N 1020 300 1040 300 {lab=vss}
C {lab_pin.sym} 1040 300 0 1 {name=l_min_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -800 900 0 0 {name=RREF1
w=0.5u
l=245.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -800 870 -800 850 {lab=vlogic}
C {lab_pin.sym} -800 850 0 1 {name=l_rref1_a sig_type=std_logic lab=vlogic}
N -800 930 -800 950 {lab=rt1}
C {lab_pin.sym} -800 950 0 1 {name=l_rref1_b sig_type=std_logic lab=rt1}
T {reference at half the logic rail, 4 x 125k a side} -730 845 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -720 900 0 0 {name=RREF2
w=0.5u
l=245.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -720 870 -720 850 {lab=rt1}
C {lab_pin.sym} -720 850 0 1 {name=l_rref2_a sig_type=std_logic lab=rt1}
N -720 930 -720 950 {lab=rt2}
C {lab_pin.sym} -720 950 0 1 {name=l_rref2_b sig_type=std_logic lab=rt2}
C {sg13g2_pr/rppd.sym} -640 900 0 0 {name=RREF3
w=0.5u
l=245.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -640 870 -640 850 {lab=rt2}
C {lab_pin.sym} -640 850 0 1 {name=l_rref3_a sig_type=std_logic lab=rt2}
N -640 930 -640 950 {lab=rt3}
C {lab_pin.sym} -640 950 0 1 {name=l_rref3_b sig_type=std_logic lab=rt3}
C {sg13g2_pr/rppd.sym} -560 900 0 0 {name=RREF4
w=0.5u
l=245.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -560 870 -560 850 {lab=rt3}
C {lab_pin.sym} -560 850 0 1 {name=l_rref4_a sig_type=std_logic lab=rt3}
N -560 930 -560 950 {lab=vref}
C {lab_pin.sym} -560 950 0 1 {name=l_rref4_b sig_type=std_logic lab=vref}
C {sg13g2_pr/rppd.sym} -480 900 0 0 {name=RREF5
w=0.5u
l=245.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -480 870 -480 850 {lab=vref}
C {lab_pin.sym} -480 850 0 1 {name=l_rref5_a sig_type=std_logic lab=vref}
N -480 930 -480 950 {lab=rb1}
C {lab_pin.sym} -480 950 0 1 {name=l_rref5_b sig_type=std_logic lab=rb1}
C {sg13g2_pr/rppd.sym} -400 900 0 0 {name=RREF6
w=0.5u
l=245.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -400 870 -400 850 {lab=rb1}
C {lab_pin.sym} -400 850 0 1 {name=l_rref6_a sig_type=std_logic lab=rb1}
N -400 930 -400 950 {lab=rb2}
C {lab_pin.sym} -400 950 0 1 {name=l_rref6_b sig_type=std_logic lab=rb2}
C {sg13g2_pr/rppd.sym} -320 900 0 0 {name=RREF7
w=0.5u
l=245.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -320 870 -320 850 {lab=rb2}
C {lab_pin.sym} -320 850 0 1 {name=l_rref7_a sig_type=std_logic lab=rb2}
N -320 930 -320 950 {lab=rb3}
C {lab_pin.sym} -320 950 0 1 {name=l_rref7_b sig_type=std_logic lab=rb3}
C {sg13g2_pr/rppd.sym} -240 900 0 0 {name=RREF8
w=0.5u
l=245.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -240 870 -240 850 {lab=rb3}
C {lab_pin.sym} -240 850 0 1 {name=l_rref8_a sig_type=std_logic lab=rb3}
N -240 930 -240 950 {lab=vss}
C {lab_pin.sym} -240 950 0 1 {name=l_rref8_b sig_type=std_logic lab=vss}
