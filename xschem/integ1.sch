v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=in}
C {ipin.sym} -600 -570 0 0 {name=p2 lab=fb}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=vcm}
C {ipin.sym} -700 -540 0 0 {name=p_rst lab=rst_n}
C {opin.sym} -600 -510 0 0 {name=p4 lab=out}
C {ipin.sym} -600 -480 0 0 {name=p5 lab=ib}
C {iopin.sym} -600 -450 0 0 {name=p6 lab=vbat}
C {iopin.sym} -600 -420 0 0 {name=p7 lab=vss}
C {ota.sym} 0 0 0 0 {name=x1}
N -80 0 -100 0 {lab=vcm}
C {lab_pin.sym} -100 0 0 0 {name=l9 sig_type=std_logic lab=vcm}
N -80 20 -100 20 {lab=sum}
C {lab_pin.sym} -100 20 0 0 {name=l11 sig_type=std_logic lab=sum}
N 80 0 100 0 {lab=out}
C {lab_pin.sym} 100 0 0 1 {name=l13 sig_type=std_logic lab=out}
N -80 40 -100 40 {lab=ib}
C {lab_pin.sym} -100 40 0 0 {name=l15 sig_type=std_logic lab=ib}
N -80 60 -100 60 {lab=vbat}
C {lab_pin.sym} -100 60 0 0 {name=l17 sig_type=std_logic lab=vbat}
N -80 80 -100 80 {lab=vss}
C {lab_pin.sym} -100 80 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -800 300 0 0 {name=RIN1
w=1u
l=58.11u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -800 270 -800 250 {lab=in}
C {lab_pin.sym} -800 250 0 1 {name=l22 sig_type=std_logic lab=in}
N -800 330 -800 350 {lab=rin1}
C {lab_pin.sym} -800 350 0 1 {name=l24 sig_type=std_logic lab=rin1}
T {Rin, 10 x 15k unit} -730 245 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -720 300 0 0 {name=RIN2
w=1u
l=58.11u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -720 270 -720 250 {lab=rin1}
C {lab_pin.sym} -720 250 0 1 {name=l28 sig_type=std_logic lab=rin1}
N -720 330 -720 350 {lab=rin2}
C {lab_pin.sym} -720 350 0 1 {name=l30 sig_type=std_logic lab=rin2}
C {sg13g2_pr/rppd.sym} -640 300 0 0 {name=RIN3
w=1u
l=58.11u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -640 270 -640 250 {lab=rin2}
C {lab_pin.sym} -640 250 0 1 {name=l33 sig_type=std_logic lab=rin2}
N -640 330 -640 350 {lab=rin3}
C {lab_pin.sym} -640 350 0 1 {name=l35 sig_type=std_logic lab=rin3}
C {sg13g2_pr/rppd.sym} -560 300 0 0 {name=RIN4
w=1u
l=58.11u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -560 270 -560 250 {lab=rin3}
C {lab_pin.sym} -560 250 0 1 {name=l38 sig_type=std_logic lab=rin3}
N -560 330 -560 350 {lab=rin4}
C {lab_pin.sym} -560 350 0 1 {name=l40 sig_type=std_logic lab=rin4}
C {sg13g2_pr/rppd.sym} -480 300 0 0 {name=RIN5
w=1u
l=58.11u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -480 270 -480 250 {lab=rin4}
C {lab_pin.sym} -480 250 0 1 {name=l43 sig_type=std_logic lab=rin4}
N -480 330 -480 350 {lab=rin5}
C {lab_pin.sym} -480 350 0 1 {name=l45 sig_type=std_logic lab=rin5}
C {sg13g2_pr/rppd.sym} -400 300 0 0 {name=RIN6
w=1u
l=58.11u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -400 270 -400 250 {lab=rin5}
C {lab_pin.sym} -400 250 0 1 {name=l48 sig_type=std_logic lab=rin5}
N -400 330 -400 350 {lab=rin6}
C {lab_pin.sym} -400 350 0 1 {name=l50 sig_type=std_logic lab=rin6}
C {sg13g2_pr/rppd.sym} -320 300 0 0 {name=RIN7
w=1u
l=58.11u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -320 270 -320 250 {lab=rin6}
C {lab_pin.sym} -320 250 0 1 {name=l53 sig_type=std_logic lab=rin6}
N -320 330 -320 350 {lab=rin7}
C {lab_pin.sym} -320 350 0 1 {name=l55 sig_type=std_logic lab=rin7}
C {sg13g2_pr/rppd.sym} -240 300 0 0 {name=RIN8
w=1u
l=58.11u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -240 270 -240 250 {lab=rin7}
C {lab_pin.sym} -240 250 0 1 {name=l58 sig_type=std_logic lab=rin7}
N -240 330 -240 350 {lab=rin8}
C {lab_pin.sym} -240 350 0 1 {name=l60 sig_type=std_logic lab=rin8}
C {sg13g2_pr/rppd.sym} -160 300 0 0 {name=RIN9
w=1u
l=58.11u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -160 270 -160 250 {lab=rin8}
C {lab_pin.sym} -160 250 0 1 {name=l63 sig_type=std_logic lab=rin8}
N -160 330 -160 350 {lab=rin9}
C {lab_pin.sym} -160 350 0 1 {name=l65 sig_type=std_logic lab=rin9}
C {sg13g2_pr/rppd.sym} -80 300 0 0 {name=RIN10
w=1u
l=58.11u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -80 270 -80 250 {lab=rin9}
C {lab_pin.sym} -80 250 0 1 {name=l68 sig_type=std_logic lab=rin9}
N -80 330 -80 350 {lab=sum}
C {lab_pin.sym} -80 350 0 1 {name=l70 sig_type=std_logic lab=sum}
C {sg13g2_pr/rppd.sym} -800 500 0 0 {name=RFB1
w=1u
l=58.11u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -800 470 -800 450 {lab=fb}
C {lab_pin.sym} -800 450 0 1 {name=l73 sig_type=std_logic lab=fb}
N -800 530 -800 550 {lab=rfb1}
C {lab_pin.sym} -800 550 0 1 {name=l75 sig_type=std_logic lab=rfb1}
T {Rfb, 6 x 15k unit} -730 445 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -720 500 0 0 {name=RFB2
w=1u
l=58.11u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -720 470 -720 450 {lab=rfb1}
C {lab_pin.sym} -720 450 0 1 {name=l79 sig_type=std_logic lab=rfb1}
N -720 530 -720 550 {lab=rfb2}
C {lab_pin.sym} -720 550 0 1 {name=l81 sig_type=std_logic lab=rfb2}
C {sg13g2_pr/rppd.sym} -640 500 0 0 {name=RFB3
w=1u
l=58.11u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -640 470 -640 450 {lab=rfb2}
C {lab_pin.sym} -640 450 0 1 {name=l84 sig_type=std_logic lab=rfb2}
N -640 530 -640 550 {lab=rfb3}
C {lab_pin.sym} -640 550 0 1 {name=l86 sig_type=std_logic lab=rfb3}
C {sg13g2_pr/rppd.sym} -560 500 0 0 {name=RFB4
w=1u
l=58.11u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -560 470 -560 450 {lab=rfb3}
C {lab_pin.sym} -560 450 0 1 {name=l89 sig_type=std_logic lab=rfb3}
N -560 530 -560 550 {lab=rfb4}
C {lab_pin.sym} -560 550 0 1 {name=l91 sig_type=std_logic lab=rfb4}
C {sg13g2_pr/rppd.sym} -480 500 0 0 {name=RFB5
w=1u
l=58.11u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -480 470 -480 450 {lab=rfb4}
C {lab_pin.sym} -480 450 0 1 {name=l94 sig_type=std_logic lab=rfb4}
N -480 530 -480 550 {lab=rfb5}
C {lab_pin.sym} -480 550 0 1 {name=l96 sig_type=std_logic lab=rfb5}
C {sg13g2_pr/rppd.sym} -400 500 0 0 {name=RFB6
w=1u
l=58.11u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -400 470 -400 450 {lab=rfb5}
C {lab_pin.sym} -400 450 0 1 {name=l99 sig_type=std_logic lab=rfb5}
N -400 530 -400 550 {lab=sum}
C {lab_pin.sym} -400 550 0 1 {name=l101 sig_type=std_logic lab=sum}
C {sg13g2_pr/cap_cmim.sym} -800 700 0 0 {name=C1_1
model=cap_cmim
w=30.22u
l=30.22u
m=1
spiceprefix=X}
N -800 670 -800 650 {lab=sum}
C {lab_pin.sym} -800 650 0 1 {name=l104 sig_type=std_logic lab=sum}
N -800 730 -800 750 {lab=out}
C {lab_pin.sym} -800 750 0 1 {name=l106 sig_type=std_logic lab=out}
T {C1 unit 1.375p, top plate on sum} -730 645 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -720 700 0 0 {name=C1_2
model=cap_cmim
w=30.22u
l=30.22u
m=1
spiceprefix=X}
N -720 670 -720 650 {lab=sum}
C {lab_pin.sym} -720 650 0 1 {name=l110 sig_type=std_logic lab=sum}
N -720 730 -720 750 {lab=out}
C {lab_pin.sym} -720 750 0 1 {name=l112 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} -640 700 0 0 {name=C1_3
model=cap_cmim
w=30.22u
l=30.22u
m=1
spiceprefix=X}
N -640 670 -640 650 {lab=sum}
C {lab_pin.sym} -640 650 0 1 {name=l115 sig_type=std_logic lab=sum}
N -640 730 -640 750 {lab=out}
C {lab_pin.sym} -640 750 0 1 {name=l117 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} -560 700 0 0 {name=C1_4
model=cap_cmim
w=30.22u
l=30.22u
m=1
spiceprefix=X}
N -560 670 -560 650 {lab=sum}
C {lab_pin.sym} -560 650 0 1 {name=l120 sig_type=std_logic lab=sum}
N -560 730 -560 750 {lab=out}
C {lab_pin.sym} -560 750 0 1 {name=l122 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} -480 700 0 0 {name=C1_5
model=cap_cmim
w=30.22u
l=30.22u
m=1
spiceprefix=X}
N -480 670 -480 650 {lab=sum}
C {lab_pin.sym} -480 650 0 1 {name=l125 sig_type=std_logic lab=sum}
N -480 730 -480 750 {lab=out}
C {lab_pin.sym} -480 750 0 1 {name=l127 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} -400 700 0 0 {name=C1_6
model=cap_cmim
w=30.22u
l=30.22u
m=1
spiceprefix=X}
N -400 670 -400 650 {lab=sum}
C {lab_pin.sym} -400 650 0 1 {name=l130 sig_type=std_logic lab=sum}
N -400 730 -400 750 {lab=out}
C {lab_pin.sym} -400 750 0 1 {name=l132 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} -320 700 0 0 {name=C1_7
model=cap_cmim
w=30.22u
l=30.22u
m=1
spiceprefix=X}
N -320 670 -320 650 {lab=sum}
C {lab_pin.sym} -320 650 0 1 {name=l135 sig_type=std_logic lab=sum}
N -320 730 -320 750 {lab=out}
C {lab_pin.sym} -320 750 0 1 {name=l137 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} -240 700 0 0 {name=C1_8
model=cap_cmim
w=30.22u
l=30.22u
m=1
spiceprefix=X}
N -240 670 -240 650 {lab=sum}
C {lab_pin.sym} -240 650 0 1 {name=l140 sig_type=std_logic lab=sum}
N -240 730 -240 750 {lab=out}
C {lab_pin.sym} -240 750 0 1 {name=l142 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} -160 700 0 0 {name=C1_9
model=cap_cmim
w=30.22u
l=30.22u
m=1
spiceprefix=X}
N -160 670 -160 650 {lab=sum}
C {lab_pin.sym} -160 650 0 1 {name=l145 sig_type=std_logic lab=sum}
N -160 730 -160 750 {lab=out}
C {lab_pin.sym} -160 750 0 1 {name=l147 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} -80 700 0 0 {name=C1_10
model=cap_cmim
w=30.22u
l=30.22u
m=1
spiceprefix=X}
N -80 670 -80 650 {lab=sum}
C {lab_pin.sym} -80 650 0 1 {name=l150 sig_type=std_logic lab=sum}
N -80 730 -80 750 {lab=out}
C {lab_pin.sym} -80 750 0 1 {name=l152 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=C1_11
model=cap_cmim
w=30.22u
l=30.22u
m=1
spiceprefix=X}
N 0 670 0 650 {lab=sum}
C {lab_pin.sym} 0 650 0 1 {name=l155 sig_type=std_logic lab=sum}
N 0 730 0 750 {lab=out}
C {lab_pin.sym} 0 750 0 1 {name=l157 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 80 700 0 0 {name=C1_12
model=cap_cmim
w=30.22u
l=30.22u
m=1
spiceprefix=X}
N 80 670 80 650 {lab=sum}
C {lab_pin.sym} 80 650 0 1 {name=l160 sig_type=std_logic lab=sum}
N 80 730 80 750 {lab=out}
C {lab_pin.sym} 80 750 0 1 {name=l162 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 160 700 0 0 {name=C1_13
model=cap_cmim
w=30.22u
l=30.22u
m=1
spiceprefix=X}
N 160 670 160 650 {lab=sum}
C {lab_pin.sym} 160 650 0 1 {name=l165 sig_type=std_logic lab=sum}
N 160 730 160 750 {lab=out}
C {lab_pin.sym} 160 750 0 1 {name=l167 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 240 700 0 0 {name=C1_14
model=cap_cmim
w=30.22u
l=30.22u
m=1
spiceprefix=X}
N 240 670 240 650 {lab=sum}
C {lab_pin.sym} 240 650 0 1 {name=l170 sig_type=std_logic lab=sum}
N 240 730 240 750 {lab=out}
C {lab_pin.sym} 240 750 0 1 {name=l172 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 320 700 0 0 {name=C1_15
model=cap_cmim
w=30.22u
l=30.22u
m=1
spiceprefix=X}
N 320 670 320 650 {lab=sum}
C {lab_pin.sym} 320 650 0 1 {name=l175 sig_type=std_logic lab=sum}
N 320 730 320 750 {lab=out}
C {lab_pin.sym} 320 750 0 1 {name=l177 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 400 700 0 0 {name=C1_16
model=cap_cmim
w=30.22u
l=30.22u
m=1
spiceprefix=X}
N 400 670 400 650 {lab=sum}
C {lab_pin.sym} 400 650 0 1 {name=l180 sig_type=std_logic lab=sum}
N 400 730 400 750 {lab=out}
C {lab_pin.sym} 400 750 0 1 {name=l182 sig_type=std_logic lab=out}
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
T {C1 reset switch, shorts the integrator while rst_n is low} 450 245 0 0 0.25 0.25 {}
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
C {sg13g2_pr/cap_cmim.sym} 600 700 0 0 {name=CF
model=cap_cmim
w=30.22u
l=30.22u
m=2
spiceprefix=X}
N 600 670 600 650 {lab=rin5}
C {lab_pin.sym} 600 650 0 1 {name=l_cf_0 sig_type=std_logic lab=rin5}
N 600 730 600 750 {lab=vss}
C {lab_pin.sym} 600 750 0 1 {name=l_cf_1 sig_type=std_logic lab=vss}
T {input filter, 2 C1 units at Rin's middle: 100 ns spreads each input edge} 650 645 0 0 0.25 0.25 {}
