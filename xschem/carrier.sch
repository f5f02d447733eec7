v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=dir}
C {ipin.sym} -600 -570 0 0 {name=p2 lab=rst_n}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=vlogic}
C {opin.sym} -600 -510 0 0 {name=p4 lab=tri}
C {ipin.sym} -600 -480 0 0 {name=p5 lab=ib}
C {iopin.sym} -600 -450 0 0 {name=p6 lab=vbat}
C {iopin.sym} -600 -420 0 0 {name=p7 lab=vss}
C {ota.sym} 0 0 0 0 {name=x1}
N -80 0 -100 0 {lab=mid}
C {lab_pin.sym} -100 0 0 0 {name=l9 sig_type=std_logic lab=mid}
N -80 20 -100 20 {lab=sum}
C {lab_pin.sym} -100 20 0 0 {name=l11 sig_type=std_logic lab=sum}
N 80 0 100 0 {lab=tri}
C {lab_pin.sym} 100 0 0 1 {name=l13 sig_type=std_logic lab=tri}
N -80 40 -100 40 {lab=ib}
C {lab_pin.sym} -100 40 0 0 {name=l15 sig_type=std_logic lab=ib}
N -80 60 -100 60 {lab=vbat}
C {lab_pin.sym} -100 60 0 0 {name=l17 sig_type=std_logic lab=vbat}
N -80 80 -100 80 {lab=vss}
C {lab_pin.sym} -100 80 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -800 300 0 0 {name=RTOP1
w=1u
l=145.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -800 270 -800 250 {lab=vlogic}
C {lab_pin.sym} -800 250 0 1 {name=l22 sig_type=std_logic lab=vlogic}
N -800 330 -800 350 {lab=rtop1}
C {lab_pin.sym} -800 350 0 1 {name=l24 sig_type=std_logic lab=rtop1}
T {divider, 4 x 37.5k a side, low enough that the input pair cannot drag it at power-up} -730 245 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -720 300 0 0 {name=RTOP2
w=1u
l=145.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -720 270 -720 250 {lab=rtop1}
C {lab_pin.sym} -720 250 0 1 {name=l28 sig_type=std_logic lab=rtop1}
N -720 330 -720 350 {lab=rtop2}
C {lab_pin.sym} -720 350 0 1 {name=l30 sig_type=std_logic lab=rtop2}
C {sg13g2_pr/rppd.sym} -640 300 0 0 {name=RTOP3
w=1u
l=145.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -640 270 -640 250 {lab=rtop2}
C {lab_pin.sym} -640 250 0 1 {name=l33 sig_type=std_logic lab=rtop2}
N -640 330 -640 350 {lab=rtop3}
C {lab_pin.sym} -640 350 0 1 {name=l35 sig_type=std_logic lab=rtop3}
C {sg13g2_pr/rppd.sym} -560 300 0 0 {name=RTOP4
w=1u
l=145.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -560 270 -560 250 {lab=rtop3}
C {lab_pin.sym} -560 250 0 1 {name=l38 sig_type=std_logic lab=rtop3}
N -560 330 -560 350 {lab=mid}
C {lab_pin.sym} -560 350 0 1 {name=l40 sig_type=std_logic lab=mid}
C {sg13g2_pr/rppd.sym} -400 300 0 0 {name=RBOT1
w=1u
l=145.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -400 270 -400 250 {lab=mid}
C {lab_pin.sym} -400 250 0 1 {name=l43 sig_type=std_logic lab=mid}
N -400 330 -400 350 {lab=rbot1}
C {lab_pin.sym} -400 350 0 1 {name=l45 sig_type=std_logic lab=rbot1}
C {sg13g2_pr/rppd.sym} -320 300 0 0 {name=RBOT2
w=1u
l=145.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -320 270 -320 250 {lab=rbot1}
C {lab_pin.sym} -320 250 0 1 {name=l48 sig_type=std_logic lab=rbot1}
N -320 330 -320 350 {lab=rbot2}
C {lab_pin.sym} -320 350 0 1 {name=l50 sig_type=std_logic lab=rbot2}
C {sg13g2_pr/rppd.sym} -240 300 0 0 {name=RBOT3
w=1u
l=145.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -240 270 -240 250 {lab=rbot2}
C {lab_pin.sym} -240 250 0 1 {name=l53 sig_type=std_logic lab=rbot2}
N -240 330 -240 350 {lab=rbot3}
C {lab_pin.sym} -240 350 0 1 {name=l55 sig_type=std_logic lab=rbot3}
C {sg13g2_pr/rppd.sym} -160 300 0 0 {name=RBOT4
w=1u
l=145.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -160 270 -160 250 {lab=rbot3}
C {lab_pin.sym} -160 250 0 1 {name=l58 sig_type=std_logic lab=rbot3}
N -160 330 -160 350 {lab=vss}
C {lab_pin.sym} -160 350 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -800 500 0 0 {name=RTRI1
w=1u
l=58.11u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -800 470 -800 450 {lab=dir}
C {lab_pin.sym} -800 450 0 1 {name=l63 sig_type=std_logic lab=dir}
N -800 530 -800 550 {lab=rtri1}
C {lab_pin.sym} -800 550 0 1 {name=l65 sig_type=std_logic lab=rtri1}
T {Rtri, 10 x 15k unit} -730 445 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -720 500 0 0 {name=RTRI2
w=1u
l=58.11u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -720 470 -720 450 {lab=rtri1}
C {lab_pin.sym} -720 450 0 1 {name=l69 sig_type=std_logic lab=rtri1}
N -720 530 -720 550 {lab=rtri2}
C {lab_pin.sym} -720 550 0 1 {name=l71 sig_type=std_logic lab=rtri2}
C {sg13g2_pr/rppd.sym} -640 500 0 0 {name=RTRI3
w=1u
l=58.11u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -640 470 -640 450 {lab=rtri2}
C {lab_pin.sym} -640 450 0 1 {name=l74 sig_type=std_logic lab=rtri2}
N -640 530 -640 550 {lab=rtri3}
C {lab_pin.sym} -640 550 0 1 {name=l76 sig_type=std_logic lab=rtri3}
C {sg13g2_pr/rppd.sym} -560 500 0 0 {name=RTRI4
w=1u
l=58.11u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -560 470 -560 450 {lab=rtri3}
C {lab_pin.sym} -560 450 0 1 {name=l79 sig_type=std_logic lab=rtri3}
N -560 530 -560 550 {lab=rtri4}
C {lab_pin.sym} -560 550 0 1 {name=l81 sig_type=std_logic lab=rtri4}
C {sg13g2_pr/rppd.sym} -480 500 0 0 {name=RTRI5
w=1u
l=58.11u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -480 470 -480 450 {lab=rtri4}
C {lab_pin.sym} -480 450 0 1 {name=l84 sig_type=std_logic lab=rtri4}
N -480 530 -480 550 {lab=rtri5}
C {lab_pin.sym} -480 550 0 1 {name=l86 sig_type=std_logic lab=rtri5}
C {sg13g2_pr/rppd.sym} -400 500 0 0 {name=RTRI6
w=1u
l=58.11u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -400 470 -400 450 {lab=rtri5}
C {lab_pin.sym} -400 450 0 1 {name=l89 sig_type=std_logic lab=rtri5}
N -400 530 -400 550 {lab=rtri6}
C {lab_pin.sym} -400 550 0 1 {name=l91 sig_type=std_logic lab=rtri6}
C {sg13g2_pr/rppd.sym} -320 500 0 0 {name=RTRI7
w=1u
l=58.11u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -320 470 -320 450 {lab=rtri6}
C {lab_pin.sym} -320 450 0 1 {name=l94 sig_type=std_logic lab=rtri6}
N -320 530 -320 550 {lab=rtri7}
C {lab_pin.sym} -320 550 0 1 {name=l96 sig_type=std_logic lab=rtri7}
C {sg13g2_pr/rppd.sym} -240 500 0 0 {name=RTRI8
w=1u
l=58.11u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -240 470 -240 450 {lab=rtri7}
C {lab_pin.sym} -240 450 0 1 {name=l99 sig_type=std_logic lab=rtri7}
N -240 530 -240 550 {lab=rtri8}
C {lab_pin.sym} -240 550 0 1 {name=l101 sig_type=std_logic lab=rtri8}
C {sg13g2_pr/rppd.sym} -160 500 0 0 {name=RTRI9
w=1u
l=58.11u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -160 470 -160 450 {lab=rtri8}
C {lab_pin.sym} -160 450 0 1 {name=l104 sig_type=std_logic lab=rtri8}
N -160 530 -160 550 {lab=rtri9}
C {lab_pin.sym} -160 550 0 1 {name=l106 sig_type=std_logic lab=rtri9}
C {sg13g2_pr/rppd.sym} -80 500 0 0 {name=RTRI10
w=1u
l=58.11u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -80 470 -80 450 {lab=rtri9}
C {lab_pin.sym} -80 450 0 1 {name=l109 sig_type=std_logic lab=rtri9}
N -80 530 -80 550 {lab=sum}
C {lab_pin.sym} -80 550 0 1 {name=l111 sig_type=std_logic lab=sum}
C {sg13g2_pr/rppd.sym} -800 700 0 0 {name=RDC1
w=0.5u
l=492u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -800 670 -800 650 {lab=sum}
C {lab_pin.sym} -800 650 0 1 {name=l114 sig_type=std_logic lab=sum}
N -800 730 -800 750 {lab=rdc1}
C {lab_pin.sym} -800 750 0 1 {name=l116 sig_type=std_logic lab=rdc1}
T {Rdc, 6 x 250k} -730 645 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -720 700 0 0 {name=RDC2
w=0.5u
l=492u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -720 670 -720 650 {lab=rdc1}
C {lab_pin.sym} -720 650 0 1 {name=l120 sig_type=std_logic lab=rdc1}
N -720 730 -720 750 {lab=rdc2}
C {lab_pin.sym} -720 750 0 1 {name=l122 sig_type=std_logic lab=rdc2}
C {sg13g2_pr/rppd.sym} -640 700 0 0 {name=RDC3
w=0.5u
l=492u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -640 670 -640 650 {lab=rdc2}
C {lab_pin.sym} -640 650 0 1 {name=l125 sig_type=std_logic lab=rdc2}
N -640 730 -640 750 {lab=rdc3}
C {lab_pin.sym} -640 750 0 1 {name=l127 sig_type=std_logic lab=rdc3}
C {sg13g2_pr/rppd.sym} -560 700 0 0 {name=RDC4
w=0.5u
l=492u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -560 670 -560 650 {lab=rdc3}
C {lab_pin.sym} -560 650 0 1 {name=l130 sig_type=std_logic lab=rdc3}
N -560 730 -560 750 {lab=rdc4}
C {lab_pin.sym} -560 750 0 1 {name=l132 sig_type=std_logic lab=rdc4}
C {sg13g2_pr/rppd.sym} -480 700 0 0 {name=RDC5
w=0.5u
l=492u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -480 670 -480 650 {lab=rdc4}
C {lab_pin.sym} -480 650 0 1 {name=l135 sig_type=std_logic lab=rdc4}
N -480 730 -480 750 {lab=rdc5}
C {lab_pin.sym} -480 750 0 1 {name=l137 sig_type=std_logic lab=rdc5}
C {sg13g2_pr/rppd.sym} -400 700 0 0 {name=RDC6
w=0.5u
l=492u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -400 670 -400 650 {lab=rdc5}
C {lab_pin.sym} -400 650 0 1 {name=l140 sig_type=std_logic lab=rdc5}
N -400 730 -400 750 {lab=tri}
C {lab_pin.sym} -400 750 0 1 {name=l142 sig_type=std_logic lab=tri}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=CTRI
model=cap_cmim
w=30.17u
l=30.17u
m=14
spiceprefix=X}
N 0 670 0 650 {lab=sum}
C {lab_pin.sym} 0 650 0 1 {name=l145 sig_type=std_logic lab=sum}
N 0 730 0 750 {lab=tri}
C {lab_pin.sym} 0 750 0 1 {name=l147 sig_type=std_logic lab=tri}
T {Ctri, 14 x 1.37p, triangle sets the PWM gain} 70 645 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MRN
l=0.13u
w=10u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 320 370 320 350 {lab=sum}
C {lab_pin.sym} 320 350 0 1 {name=l151 sig_type=std_logic lab=sum}
N 280 400 260 400 {lab=rst}
C {lab_pin.sym} 260 400 0 0 {name=l153 sig_type=std_logic lab=rst}
N 320 430 320 450 {lab=tri}
C {lab_pin.sym} 320 450 0 1 {name=l155 sig_type=std_logic lab=tri}
N 320 400 340 400 {lab=vss}
C {lab_pin.sym} 340 400 0 1 {name=l157 sig_type=std_logic lab=vss}
T {reset switch, low Ron at mid-rail} 370 345 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=MRP
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 520 370 520 350 {lab=sum}
C {lab_pin.sym} 520 350 0 1 {name=l161 sig_type=std_logic lab=sum}
N 480 400 460 400 {lab=rst_n}
C {lab_pin.sym} 460 400 0 0 {name=l163 sig_type=std_logic lab=rst_n}
N 520 430 520 450 {lab=tri}
C {lab_pin.sym} 520 450 0 1 {name=l165 sig_type=std_logic lab=tri}
N 520 400 540 400 {lab=vbat}
C {lab_pin.sym} 540 400 0 1 {name=l167 sig_type=std_logic lab=vbat}
T {reset switch} 570 345 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=MIN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 320 670 320 650 {lab=rst}
C {lab_pin.sym} 320 650 0 1 {name=l171 sig_type=std_logic lab=rst}
N 280 700 260 700 {lab=rst_n}
C {lab_pin.sym} 260 700 0 0 {name=l173 sig_type=std_logic lab=rst_n}
N 320 730 320 750 {lab=vss}
C {lab_pin.sym} 320 750 0 1 {name=l175 sig_type=std_logic lab=vss}
N 320 700 340 700 {lab=vss}
C {lab_pin.sym} 340 700 0 1 {name=l177 sig_type=std_logic lab=vss}
T {reset inverter} 370 645 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 550 0 0 {name=MIP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 320 520 320 500 {lab=vbat}
C {lab_pin.sym} 320 500 0 1 {name=l181 sig_type=std_logic lab=vbat}
N 280 550 260 550 {lab=rst_n}
C {lab_pin.sym} 260 550 0 0 {name=l183 sig_type=std_logic lab=rst_n}
N 320 580 320 600 {lab=rst}
C {lab_pin.sym} 320 600 0 1 {name=l185 sig_type=std_logic lab=rst}
N 320 550 340 550 {lab=vbat}
C {lab_pin.sym} 340 550 0 1 {name=l187 sig_type=std_logic lab=vbat}
C {sg13g2_pr/cap_cpara.sym} 400 0 0 0 {name=CP1 model=cparasitic C=20f spiceprefix=X}
N 400 -30 400 -50 {lab=sum}
C {lab_pin.sym} 400 -50 0 1 {name=l190 sig_type=std_logic lab=sum}
N 400 30 400 50 {lab=vss}
C {lab_pin.sym} 400 50 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 0 0 0 {name=CP2 model=cparasitic C=30f spiceprefix=X}
N 500 -30 500 -50 {lab=tri}
C {lab_pin.sym} 500 -50 0 1 {name=l195 sig_type=std_logic lab=tri}
N 500 30 500 50 {lab=vss}
C {lab_pin.sym} 500 50 0 1 {name=l197 sig_type=std_logic lab=vss}
T {Ctri bottom plate and wire} 570 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=CP3 model=cparasitic C=10f spiceprefix=X}
N 600 -30 600 -50 {lab=mid}
C {lab_pin.sym} 600 -50 0 1 {name=l201 sig_type=std_logic lab=mid}
N 600 30 600 50 {lab=vss}
C {lab_pin.sym} 600 50 0 1 {name=l203 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 0 0 0 {name=CP4 model=cparasitic C=5f spiceprefix=X}
N 700 -30 700 -50 {lab=rst}
C {lab_pin.sym} 700 -50 0 1 {name=l206 sig_type=std_logic lab=rst}
N 700 30 700 50 {lab=vss}
C {lab_pin.sym} 700 50 0 1 {name=l208 sig_type=std_logic lab=vss}
