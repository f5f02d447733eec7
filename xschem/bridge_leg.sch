v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=gp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=gn}
C {opin.sym} -200 80 0 0 {name=p3 lab=out}
C {iopin.sym} -200 120 0 0 {name=p4 lab=pvdd}
C {iopin.sym} -200 160 0 0 {name=p5 lab=pvss}
T {PMOS GATE DRIVER} 0 -90 0 0 0.4 0.4 {}
T {Both final stages are skewed, so each switch turns off faster than the other turns on.} 400 -85 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 0 0 0 {name=MNP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 -50 3 0 {name=l_MNP1_1 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 0 0 0 {name=l_MNP1_2 sig_type=std_logic lab=gp}
C {lab_pin.sym} 80 50 1 0 {name=l_MNP1_3 sig_type=std_logic lab=pvss}
C {lab_pin.sym} 100 0 0 1 {name=l_MNP1_4 sig_type=std_logic lab=pvss}
T {taper} 110 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MPP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 50 1 0 {name=l_MPP1_5 sig_type=std_logic lab=p1}
C {lab_pin.sym} 280 0 0 0 {name=l_MPP1_6 sig_type=std_logic lab=gp}
C {lab_pin.sym} 340 -50 3 0 {name=l_MPP1_7 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 360 0 0 1 {name=l_MPP1_8 sig_type=std_logic lab=pvdd}
T {taper} 370 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 0 0 0 {name=MNP2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 600 -50 3 0 {name=l_MNP2_9 sig_type=std_logic lab=p2}
C {lab_pin.sym} 540 0 0 0 {name=l_MNP2_10 sig_type=std_logic lab=p1}
C {lab_pin.sym} 600 50 1 0 {name=l_MNP2_11 sig_type=std_logic lab=pvss}
C {lab_pin.sym} 620 0 0 1 {name=l_MNP2_12 sig_type=std_logic lab=pvss}
T {taper} 630 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MPP2
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 50 1 0 {name=l_MPP2_13 sig_type=std_logic lab=p2}
C {lab_pin.sym} 800 0 0 0 {name=l_MPP2_14 sig_type=std_logic lab=p1}
C {lab_pin.sym} 860 -50 3 0 {name=l_MPP2_15 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 880 0 0 1 {name=l_MPP2_16 sig_type=std_logic lab=pvdd}
T {taper} 890 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MNP3
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -50 3 0 {name=l_MNP3_17 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1060 0 0 0 {name=l_MNP3_18 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1120 50 1 0 {name=l_MNP3_19 sig_type=std_logic lab=pvss}
C {lab_pin.sym} 1140 0 0 1 {name=l_MNP3_20 sig_type=std_logic lab=pvss}
T {taper} 1150 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 0 0 0 {name=MPP3
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 50 1 0 {name=l_MPP3_21 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1320 0 0 0 {name=l_MPP3_22 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1380 -50 3 0 {name=l_MPP3_23 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 1400 0 0 1 {name=l_MPP3_24 sig_type=std_logic lab=pvdd}
T {taper} 1410 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 220 0 0 {name=MNP4
l=0.13u
w=60u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 170 3 0 {name=l_MNP4_25 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 220 0 0 {name=l_MNP4_26 sig_type=std_logic lab=p3}
C {lab_pin.sym} 80 270 1 0 {name=l_MNP4_27 sig_type=std_logic lab=pvss}
C {lab_pin.sym} 100 220 0 1 {name=l_MNP4_28 sig_type=std_logic lab=pvss}
T {weak pull-down, slow turn-on} 110 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 220 0 0 {name=MPP4
l=0.13u
w=240u
ng=48
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 270 1 0 {name=l_MPP4_29 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 280 220 0 0 {name=l_MPP4_30 sig_type=std_logic lab=p3}
C {lab_pin.sym} 340 170 3 0 {name=l_MPP4_31 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 360 220 0 1 {name=l_MPP4_32 sig_type=std_logic lab=pvdd}
T {strong pull-up, fast turn-off} 370 240 0 0 0.2 0.2 {}
T {NMOS GATE DRIVER} 0 510 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 600 0 0 {name=MNN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 550 3 0 {name=l_MNN1_33 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 600 0 0 {name=l_MNN1_34 sig_type=std_logic lab=gn}
C {lab_pin.sym} 80 650 1 0 {name=l_MNN1_35 sig_type=std_logic lab=pvss}
C {lab_pin.sym} 100 600 0 1 {name=l_MNN1_36 sig_type=std_logic lab=pvss}
T {taper} 110 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 600 0 0 {name=MPN1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 650 1 0 {name=l_MPN1_37 sig_type=std_logic lab=n1}
C {lab_pin.sym} 280 600 0 0 {name=l_MPN1_38 sig_type=std_logic lab=gn}
C {lab_pin.sym} 340 550 3 0 {name=l_MPN1_39 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 360 600 0 1 {name=l_MPN1_40 sig_type=std_logic lab=pvdd}
T {taper} 370 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 600 0 0 {name=MNN2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 600 550 3 0 {name=l_MNN2_41 sig_type=std_logic lab=n2}
C {lab_pin.sym} 540 600 0 0 {name=l_MNN2_42 sig_type=std_logic lab=n1}
C {lab_pin.sym} 600 650 1 0 {name=l_MNN2_43 sig_type=std_logic lab=pvss}
C {lab_pin.sym} 620 600 0 1 {name=l_MNN2_44 sig_type=std_logic lab=pvss}
T {taper} 630 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=MPN2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 650 1 0 {name=l_MPN2_45 sig_type=std_logic lab=n2}
C {lab_pin.sym} 800 600 0 0 {name=l_MPN2_46 sig_type=std_logic lab=n1}
C {lab_pin.sym} 860 550 3 0 {name=l_MPN2_47 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 880 600 0 1 {name=l_MPN2_48 sig_type=std_logic lab=pvdd}
T {taper} 890 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=MNN3
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 550 3 0 {name=l_MNN3_49 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1060 600 0 0 {name=l_MNN3_50 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1120 650 1 0 {name=l_MNN3_51 sig_type=std_logic lab=pvss}
C {lab_pin.sym} 1140 600 0 1 {name=l_MNN3_52 sig_type=std_logic lab=pvss}
T {taper} 1150 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 600 0 0 {name=MPN3
l=0.13u
w=24u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 650 1 0 {name=l_MPN3_53 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1320 600 0 0 {name=l_MPN3_54 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1380 550 3 0 {name=l_MPN3_55 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 1400 600 0 1 {name=l_MPN3_56 sig_type=std_logic lab=pvdd}
T {taper} 1410 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 820 0 0 {name=MNN4
l=0.13u
w=60u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 770 3 0 {name=l_MNN4_57 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 820 0 0 {name=l_MNN4_58 sig_type=std_logic lab=n3}
C {lab_pin.sym} 80 870 1 0 {name=l_MNN4_59 sig_type=std_logic lab=pvss}
C {lab_pin.sym} 100 820 0 1 {name=l_MNN4_60 sig_type=std_logic lab=pvss}
T {strong pull-down, fast turn-off} 110 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 820 0 0 {name=MPN4
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 870 1 0 {name=l_MPN4_61 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 280 820 0 0 {name=l_MPN4_62 sig_type=std_logic lab=n3}
C {lab_pin.sym} 340 770 3 0 {name=l_MPN4_63 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 360 820 0 1 {name=l_MPN4_64 sig_type=std_logic lab=pvdd}
T {weak pull-up, slow turn-on} 370 840 0 0 0.2 0.2 {}
T {POWER SWITCHES} 0 1110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1200 0 0 {name=MPWR
l=0.13u
w=2800u
ng=560
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 1250 1 0 {name=l_MPWR_65 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 1200 0 0 {name=l_MPWR_66 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 80 1150 3 0 {name=l_MPWR_67 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 100 1200 0 1 {name=l_MPWR_68 sig_type=std_logic lab=pvdd}
T {high side, 1.2 ohm at slow_hot} 110 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1200 0 0 {name=MNWR
l=0.13u
w=900u
ng=180
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 1150 3 0 {name=l_MNWR_69 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 1200 0 0 {name=l_MNWR_70 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 340 1250 1 0 {name=l_MNWR_71 sig_type=std_logic lab=pvss}
C {lab_pin.sym} 360 1200 0 1 {name=l_MNWR_72 sig_type=std_logic lab=pvss}
T {low side, 1.2 ohm at slow_hot} 370 1220 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 1490 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 60 1580 0 0 {name=CPG model=cparasitic C=200f spiceprefix=X}
C {lab_pin.sym} 60 1530 3 0 {name=l_CPG_a sig_type=std_logic lab=pgate}
C {lab_pin.sym} 60 1630 1 0 {name=l_CPG_b sig_type=std_logic lab=pvss}
C {sg13g2_pr/cap_cpara.sym} 320 1580 0 0 {name=CNG model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 320 1530 3 0 {name=l_CNG_a sig_type=std_logic lab=ngate}
C {lab_pin.sym} 320 1630 1 0 {name=l_CNG_b sig_type=std_logic lab=pvss}
C {sg13g2_pr/cap_cpara.sym} 580 1580 0 0 {name=COUT model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 580 1530 3 0 {name=l_COUT_a sig_type=std_logic lab=out}
C {lab_pin.sym} 580 1630 1 0 {name=l_COUT_b sig_type=std_logic lab=pvss}
C {sg13g2_pr/cap_cpara.sym} 840 1580 0 0 {name=CP3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 840 1530 3 0 {name=l_CP3_a sig_type=std_logic lab=p3}
C {lab_pin.sym} 840 1630 1 0 {name=l_CP3_b sig_type=std_logic lab=pvss}
C {sg13g2_pr/cap_cpara.sym} 1100 1580 0 0 {name=CN3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 1530 3 0 {name=l_CN3_a sig_type=std_logic lab=n3}
C {lab_pin.sym} 1100 1630 1 0 {name=l_CN3_b sig_type=std_logic lab=pvss}
C {sg13g2_pr/cap_cpara.sym} 1360 1580 0 0 {name=CGPI model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1360 1530 3 0 {name=l_CGPI_a sig_type=std_logic lab=gp}
C {lab_pin.sym} 1360 1630 1 0 {name=l_CGPI_b sig_type=std_logic lab=pvss}
C {sg13g2_pr/cap_cpara.sym} 60 1800 0 0 {name=CGNI model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 60 1750 3 0 {name=l_CGNI_a sig_type=std_logic lab=gn}
C {lab_pin.sym} 60 1850 1 0 {name=l_CGNI_b sig_type=std_logic lab=pvss}
N 80 -30 80 -50 {lab=p1}
N 40 0 20 0 {lab=gp}
N 80 30 80 50 {lab=pvss}
N 80 0 100 0 {lab=pvss}
N 340 30 340 50 {lab=p1}
N 300 0 280 0 {lab=gp}
N 340 -30 340 -50 {lab=pvdd}
N 340 0 360 0 {lab=pvdd}
N 600 -30 600 -50 {lab=p2}
N 560 0 540 0 {lab=p1}
N 600 30 600 50 {lab=pvss}
N 600 0 620 0 {lab=pvss}
N 860 30 860 50 {lab=p2}
N 820 0 800 0 {lab=p1}
N 860 -30 860 -50 {lab=pvdd}
N 860 0 880 0 {lab=pvdd}
N 1120 -30 1120 -50 {lab=p3}
N 1080 0 1060 0 {lab=p2}
N 1120 30 1120 50 {lab=pvss}
N 1120 0 1140 0 {lab=pvss}
N 1380 30 1380 50 {lab=p3}
N 1340 0 1320 0 {lab=p2}
N 1380 -30 1380 -50 {lab=pvdd}
N 1380 0 1400 0 {lab=pvdd}
N 80 190 80 170 {lab=pgate}
N 40 220 20 220 {lab=p3}
N 80 250 80 270 {lab=pvss}
N 80 220 100 220 {lab=pvss}
N 340 250 340 270 {lab=pgate}
N 300 220 280 220 {lab=p3}
N 340 190 340 170 {lab=pvdd}
N 340 220 360 220 {lab=pvdd}
N 80 570 80 550 {lab=n1}
N 40 600 20 600 {lab=gn}
N 80 630 80 650 {lab=pvss}
N 80 600 100 600 {lab=pvss}
N 340 630 340 650 {lab=n1}
N 300 600 280 600 {lab=gn}
N 340 570 340 550 {lab=pvdd}
N 340 600 360 600 {lab=pvdd}
N 600 570 600 550 {lab=n2}
N 560 600 540 600 {lab=n1}
N 600 630 600 650 {lab=pvss}
N 600 600 620 600 {lab=pvss}
N 860 630 860 650 {lab=n2}
N 820 600 800 600 {lab=n1}
N 860 570 860 550 {lab=pvdd}
N 860 600 880 600 {lab=pvdd}
N 1120 570 1120 550 {lab=n3}
N 1080 600 1060 600 {lab=n2}
N 1120 630 1120 650 {lab=pvss}
N 1120 600 1140 600 {lab=pvss}
N 1380 630 1380 650 {lab=n3}
N 1340 600 1320 600 {lab=n2}
N 1380 570 1380 550 {lab=pvdd}
N 1380 600 1400 600 {lab=pvdd}
N 80 790 80 770 {lab=ngate}
N 40 820 20 820 {lab=n3}
N 80 850 80 870 {lab=pvss}
N 80 820 100 820 {lab=pvss}
N 340 850 340 870 {lab=ngate}
N 300 820 280 820 {lab=n3}
N 340 790 340 770 {lab=pvdd}
N 340 820 360 820 {lab=pvdd}
N 80 1230 80 1250 {lab=out}
N 40 1200 20 1200 {lab=pgate}
N 80 1170 80 1150 {lab=pvdd}
N 80 1200 100 1200 {lab=pvdd}
N 340 1170 340 1150 {lab=out}
N 300 1200 280 1200 {lab=ngate}
N 340 1230 340 1250 {lab=pvss}
N 340 1200 360 1200 {lab=pvss}
N 60 1550 60 1530 {lab=pgate}
N 60 1610 60 1630 {lab=pvss}
N 320 1550 320 1530 {lab=ngate}
N 320 1610 320 1630 {lab=pvss}
N 580 1550 580 1530 {lab=out}
N 580 1610 580 1630 {lab=pvss}
N 840 1550 840 1530 {lab=p3}
N 840 1610 840 1630 {lab=pvss}
N 1100 1550 1100 1530 {lab=n3}
N 1100 1610 1100 1630 {lab=pvss}
N 1360 1550 1360 1530 {lab=gp}
N 1360 1610 1360 1630 {lab=pvss}
N 60 1770 60 1750 {lab=gn}
N 60 1830 60 1850 {lab=pvss}
