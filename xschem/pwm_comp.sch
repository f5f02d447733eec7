v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=inm}
C {ipin.sym} -300 40 0 0 {name=p_rst lab=rst_n}
C {opin.sym} -200 80 0 0 {name=p3 lab=gp}
C {opin.sym} -200 120 0 0 {name=p4 lab=gn}
C {ipin.sym} -200 160 0 0 {name=p5 lab=ib}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vbat}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vss}
T {INPUT STAGE} 0 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 0 0 0 {name=MB
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 -50 3 0 {name=l_MB_1 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 0 0 0 {name=l_MB_2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 80 50 1 0 {name=l_MB_3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 0 0 1 {name=l_MB_4 sig_type=std_logic lab=vss}
T {bias diode, 1 uA} 110 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MT
l=1u
w=1u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 -50 3 0 {name=l_MT_5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l_MT_6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 340 50 1 0 {name=l_MT_7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 0 0 1 {name=l_MT_8 sig_type=std_logic lab=vss}
T {tail, 8 uA} 370 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 0 0 0 {name=M1
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 600 -50 3 0 {name=l_M1_9 sig_type=std_logic lab=d1}
C {lab_pin.sym} 540 0 0 0 {name=l_M1_10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 600 50 1 0 {name=l_M1_11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 0 0 1 {name=l_M1_12 sig_type=std_logic lab=vss}
T {input pair} 630 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M2
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 -50 3 0 {name=l_M2_13 sig_type=std_logic lab=o1}
C {lab_pin.sym} 800 0 0 0 {name=l_M2_14 sig_type=std_logic lab=inm}
C {lab_pin.sym} 860 50 1 0 {name=l_M2_15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 880 0 0 1 {name=l_M2_16 sig_type=std_logic lab=vss}
T {input pair} 890 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M3
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 50 1 0 {name=l_M3_17 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1060 0 0 0 {name=l_M3_18 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1120 -50 3 0 {name=l_M3_19 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 1140 0 0 1 {name=l_M3_20 sig_type=std_logic lab=vbat}
T {mirror load} 1150 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 0 0 0 {name=M4
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 50 1 0 {name=l_M4_21 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1320 0 0 0 {name=l_M4_22 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1380 -50 3 0 {name=l_M4_23 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 1400 0 0 1 {name=l_M4_24 sig_type=std_logic lab=vbat}
T {mirror load} 1410 20 0 0 0.2 0.2 {}
T {GAIN STAGE} 0 290 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 380 0 0 {name=M5
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 430 1 0 {name=l_M5_25 sig_type=std_logic lab=o2}
C {lab_pin.sym} 20 380 0 0 {name=l_M5_26 sig_type=std_logic lab=o1}
C {lab_pin.sym} 80 330 3 0 {name=l_M5_27 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 100 380 0 1 {name=l_M5_28 sig_type=std_logic lab=vbat}
T {gain stage, 10 uA at balance} 110 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 380 0 0 {name=M6
l=1u
w=1u
ng=1
m=10
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 330 3 0 {name=l_M6_29 sig_type=std_logic lab=o2}
C {lab_pin.sym} 280 380 0 0 {name=l_M6_30 sig_type=std_logic lab=ib}
C {lab_pin.sym} 340 430 1 0 {name=l_M6_31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 380 0 1 {name=l_M6_32 sig_type=std_logic lab=vss}
T {sink, 10 uA} 370 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 380 0 0 {name=MNX
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 600 330 3 0 {name=l_MNX_33 sig_type=std_logic lab=x}
C {lab_pin.sym} 540 380 0 0 {name=l_MNX_34 sig_type=std_logic lab=o2}
C {lab_pin.sym} 600 430 1 0 {name=l_MNX_35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 380 0 1 {name=l_MNX_36 sig_type=std_logic lab=vss}
T {squaring inverter} 630 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 380 0 0 {name=MPX
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 430 1 0 {name=l_MPX_37 sig_type=std_logic lab=x}
C {lab_pin.sym} 800 380 0 0 {name=l_MPX_38 sig_type=std_logic lab=o2}
C {lab_pin.sym} 860 330 3 0 {name=l_MPX_39 sig_type=std_logic lab=xs}
C {lab_pin.sym} 880 380 0 1 {name=l_MPX_40 sig_type=std_logic lab=vbat}
T {squaring NOR, 2u as it is stacked with MPXR} 890 400 0 0 0.2 0.2 {}
T {NON-OVERLAP LOGIC} 0 670 0 0 0.4 0.4 {}
T {gp falls only once gn has been low for the interlock delay, and gn rises only once gp has been high for it.} 400 675 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 760 0 0 {name=MPA1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 810 1 0 {name=l_MPA1_41 sig_type=std_logic lab=pa}
C {lab_pin.sym} 20 760 0 0 {name=l_MPA1_42 sig_type=std_logic lab=x}
C {lab_pin.sym} 80 710 3 0 {name=l_MPA1_43 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 100 760 0 1 {name=l_MPA1_44 sig_type=std_logic lab=vbat}
T {PMOS enable NAND} 110 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 760 0 0 {name=MPA2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 810 1 0 {name=l_MPA2_45 sig_type=std_logic lab=pa}
C {lab_pin.sym} 280 760 0 0 {name=l_MPA2_46 sig_type=std_logic lab=ndn}
C {lab_pin.sym} 340 710 3 0 {name=l_MPA2_47 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 360 760 0 1 {name=l_MPA2_48 sig_type=std_logic lab=vbat}
T {PMOS enable NAND} 370 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 760 0 0 {name=MNA1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 600 710 3 0 {name=l_MNA1_49 sig_type=std_logic lab=pa}
C {lab_pin.sym} 540 760 0 0 {name=l_MNA1_50 sig_type=std_logic lab=x}
C {lab_pin.sym} 600 810 1 0 {name=l_MNA1_51 sig_type=std_logic lab=sa}
C {lab_pin.sym} 620 760 0 1 {name=l_MNA1_52 sig_type=std_logic lab=vss}
T {PMOS enable NAND} 630 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 760 0 0 {name=MNA2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 710 3 0 {name=l_MNA2_53 sig_type=std_logic lab=sa}
C {lab_pin.sym} 800 760 0 0 {name=l_MNA2_54 sig_type=std_logic lab=ndn}
C {lab_pin.sym} 860 810 1 0 {name=l_MNA2_55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 760 0 1 {name=l_MNA2_56 sig_type=std_logic lab=vss}
T {PMOS enable NAND} 890 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 760 0 0 {name=MPO1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 810 1 0 {name=l_MPO1_57 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1060 760 0 0 {name=l_MPO1_58 sig_type=std_logic lab=x}
C {lab_pin.sym} 1120 710 3 0 {name=l_MPO1_59 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 1140 760 0 1 {name=l_MPO1_60 sig_type=std_logic lab=vbat}
T {NMOS enable NOR} 1150 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 760 0 0 {name=MPO2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 810 1 0 {name=l_MPO2_61 sig_type=std_logic lab=na}
C {lab_pin.sym} 1320 760 0 0 {name=l_MPO2_62 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1380 710 3 0 {name=l_MPO2_63 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1400 760 0 1 {name=l_MPO2_64 sig_type=std_logic lab=vbat}
T {NMOS enable NOR} 1410 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 980 0 0 {name=MNO1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 930 3 0 {name=l_MNO1_65 sig_type=std_logic lab=na}
C {lab_pin.sym} 20 980 0 0 {name=l_MNO1_66 sig_type=std_logic lab=x}
C {lab_pin.sym} 80 1030 1 0 {name=l_MNO1_67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 980 0 1 {name=l_MNO1_68 sig_type=std_logic lab=vss}
T {NMOS enable NOR} 110 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 980 0 0 {name=MNO2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 930 3 0 {name=l_MNO2_69 sig_type=std_logic lab=na}
C {lab_pin.sym} 280 980 0 0 {name=l_MNO2_70 sig_type=std_logic lab=dp}
C {lab_pin.sym} 340 1030 1 0 {name=l_MNO2_71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 980 0 1 {name=l_MNO2_72 sig_type=std_logic lab=vss}
T {NMOS enable NOR} 370 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 980 0 0 {name=MNP1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 600 930 3 0 {name=l_MNP1_73 sig_type=std_logic lab=pb}
C {lab_pin.sym} 540 980 0 0 {name=l_MNP1_74 sig_type=std_logic lab=pa}
C {lab_pin.sym} 600 1030 1 0 {name=l_MNP1_75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 980 0 1 {name=l_MNP1_76 sig_type=std_logic lab=vss}
T {gp buffer} 630 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 980 0 0 {name=MPP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 1030 1 0 {name=l_MPP1_77 sig_type=std_logic lab=pb}
C {lab_pin.sym} 800 980 0 0 {name=l_MPP1_78 sig_type=std_logic lab=pa}
C {lab_pin.sym} 860 930 3 0 {name=l_MPP1_79 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 880 980 0 1 {name=l_MPP1_80 sig_type=std_logic lab=vbat}
T {gp buffer} 890 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 980 0 0 {name=MNP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 930 3 0 {name=l_MNP2_81 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1060 980 0 0 {name=l_MNP2_82 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1120 1030 1 0 {name=l_MNP2_83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 980 0 1 {name=l_MNP2_84 sig_type=std_logic lab=vss}
T {gp driver} 1150 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 980 0 0 {name=MPP2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 1030 1 0 {name=l_MPP2_85 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1320 980 0 0 {name=l_MPP2_86 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1380 930 3 0 {name=l_MPP2_87 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 1400 980 0 1 {name=l_MPP2_88 sig_type=std_logic lab=vbat}
T {gp driver} 1410 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1200 0 0 {name=MNN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 1150 3 0 {name=l_MNN1_89 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 1200 0 0 {name=l_MNN1_90 sig_type=std_logic lab=na}
C {lab_pin.sym} 80 1250 1 0 {name=l_MNN1_91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 1200 0 1 {name=l_MNN1_92 sig_type=std_logic lab=vss}
T {gn buffer} 110 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1200 0 0 {name=MPN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 1250 1 0 {name=l_MPN1_93 sig_type=std_logic lab=nb}
C {lab_pin.sym} 280 1200 0 0 {name=l_MPN1_94 sig_type=std_logic lab=na}
C {lab_pin.sym} 340 1150 3 0 {name=l_MPN1_95 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 360 1200 0 1 {name=l_MPN1_96 sig_type=std_logic lab=vbat}
T {gn buffer} 370 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1200 0 0 {name=MNN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 600 1150 3 0 {name=l_MNN2_97 sig_type=std_logic lab=gn}
C {lab_pin.sym} 540 1200 0 0 {name=l_MNN2_98 sig_type=std_logic lab=nb}
C {lab_pin.sym} 600 1250 1 0 {name=l_MNN2_99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1200 0 1 {name=l_MNN2_100 sig_type=std_logic lab=vss}
T {gn driver} 630 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1200 0 0 {name=MPN2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 1250 1 0 {name=l_MPN2_101 sig_type=std_logic lab=gn}
C {lab_pin.sym} 800 1200 0 0 {name=l_MPN2_102 sig_type=std_logic lab=nb}
C {lab_pin.sym} 860 1150 3 0 {name=l_MPN2_103 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 880 1200 0 1 {name=l_MPN2_104 sig_type=std_logic lab=vbat}
T {gn driver} 890 1220 0 0 0.2 0.2 {}
T {INTERLOCK DELAYS} 0 1490 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1580 0 0 {name=MNDP1
l=1.8u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 1530 3 0 {name=l_MNDP1_105 sig_type=std_logic lab=dp1}
C {lab_pin.sym} 20 1580 0 0 {name=l_MNDP1_106 sig_type=std_logic lab=gp}
C {lab_pin.sym} 80 1630 1 0 {name=l_MNDP1_107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 1580 0 1 {name=l_MNDP1_108 sig_type=std_logic lab=vss}
T {interlock delay, long L} 110 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1580 0 0 {name=MPDP1
l=1.8u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 1630 1 0 {name=l_MPDP1_109 sig_type=std_logic lab=dp1}
C {lab_pin.sym} 280 1580 0 0 {name=l_MPDP1_110 sig_type=std_logic lab=gp}
C {lab_pin.sym} 340 1530 3 0 {name=l_MPDP1_111 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 360 1580 0 1 {name=l_MPDP1_112 sig_type=std_logic lab=vbat}
T {interlock delay, long L} 370 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1580 0 0 {name=MNDP2
l=1.8u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 600 1530 3 0 {name=l_MNDP2_113 sig_type=std_logic lab=dp2}
C {lab_pin.sym} 540 1580 0 0 {name=l_MNDP2_114 sig_type=std_logic lab=dp1}
C {lab_pin.sym} 600 1630 1 0 {name=l_MNDP2_115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1580 0 1 {name=l_MNDP2_116 sig_type=std_logic lab=vss}
T {interlock delay, long L} 630 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1580 0 0 {name=MPDP2
l=1.8u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 1630 1 0 {name=l_MPDP2_117 sig_type=std_logic lab=dp2}
C {lab_pin.sym} 800 1580 0 0 {name=l_MPDP2_118 sig_type=std_logic lab=dp1}
C {lab_pin.sym} 860 1530 3 0 {name=l_MPDP2_119 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 880 1580 0 1 {name=l_MPDP2_120 sig_type=std_logic lab=vbat}
T {interlock delay, long L} 890 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1580 0 0 {name=MNDP3
l=1.8u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 1530 3 0 {name=l_MNDP3_121 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1060 1580 0 0 {name=l_MNDP3_122 sig_type=std_logic lab=dp2}
C {lab_pin.sym} 1120 1630 1 0 {name=l_MNDP3_123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 1580 0 1 {name=l_MNDP3_124 sig_type=std_logic lab=vss}
T {interlock delay, long L} 1150 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1580 0 0 {name=MPDP3
l=1.8u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 1630 1 0 {name=l_MPDP3_125 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1320 1580 0 0 {name=l_MPDP3_126 sig_type=std_logic lab=dp2}
C {lab_pin.sym} 1380 1530 3 0 {name=l_MPDP3_127 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 1400 1580 0 1 {name=l_MPDP3_128 sig_type=std_logic lab=vbat}
T {interlock delay, long L} 1410 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1800 0 0 {name=MNDN1
l=1.8u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 1750 3 0 {name=l_MNDN1_129 sig_type=std_logic lab=ndn1}
C {lab_pin.sym} 20 1800 0 0 {name=l_MNDN1_130 sig_type=std_logic lab=gn}
C {lab_pin.sym} 80 1850 1 0 {name=l_MNDN1_131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 1800 0 1 {name=l_MNDN1_132 sig_type=std_logic lab=vss}
T {interlock delay, long L} 110 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1800 0 0 {name=MPDN1
l=1.8u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 1850 1 0 {name=l_MPDN1_133 sig_type=std_logic lab=ndn1}
C {lab_pin.sym} 280 1800 0 0 {name=l_MPDN1_134 sig_type=std_logic lab=gn}
C {lab_pin.sym} 340 1750 3 0 {name=l_MPDN1_135 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 360 1800 0 1 {name=l_MPDN1_136 sig_type=std_logic lab=vbat}
T {interlock delay, long L} 370 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1800 0 0 {name=MNDN2
l=1.8u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 600 1750 3 0 {name=l_MNDN2_137 sig_type=std_logic lab=ndn2}
C {lab_pin.sym} 540 1800 0 0 {name=l_MNDN2_138 sig_type=std_logic lab=ndn1}
C {lab_pin.sym} 600 1850 1 0 {name=l_MNDN2_139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1800 0 1 {name=l_MNDN2_140 sig_type=std_logic lab=vss}
T {interlock delay, long L} 630 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1800 0 0 {name=MPDN2
l=1.8u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 1850 1 0 {name=l_MPDN2_141 sig_type=std_logic lab=ndn2}
C {lab_pin.sym} 800 1800 0 0 {name=l_MPDN2_142 sig_type=std_logic lab=ndn1}
C {lab_pin.sym} 860 1750 3 0 {name=l_MPDN2_143 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 880 1800 0 1 {name=l_MPDN2_144 sig_type=std_logic lab=vbat}
T {interlock delay, long L} 890 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1800 0 0 {name=MNDN3
l=1.8u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 1750 3 0 {name=l_MNDN3_145 sig_type=std_logic lab=ndn}
C {lab_pin.sym} 1060 1800 0 0 {name=l_MNDN3_146 sig_type=std_logic lab=ndn2}
C {lab_pin.sym} 1120 1850 1 0 {name=l_MNDN3_147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 1800 0 1 {name=l_MNDN3_148 sig_type=std_logic lab=vss}
T {interlock delay, long L} 1150 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1800 0 0 {name=MPDN3
l=1.8u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 1850 1 0 {name=l_MPDN3_149 sig_type=std_logic lab=ndn}
C {lab_pin.sym} 1320 1800 0 0 {name=l_MPDN3_150 sig_type=std_logic lab=ndn2}
C {lab_pin.sym} 1380 1750 3 0 {name=l_MPDN3_151 sig_type=std_logic lab=vbat}
C {lab_pin.sym} 1400 1800 0 1 {name=l_MPDN3_152 sig_type=std_logic lab=vbat}
T {interlock delay, long L} 1410 1820 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 2090 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 60 2180 0 0 {name=CO1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 60 2130 3 0 {name=l_CO1_a sig_type=std_logic lab=o1}
C {lab_pin.sym} 60 2230 1 0 {name=l_CO1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 2180 0 0 {name=CO2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 320 2130 3 0 {name=l_CO2_a sig_type=std_logic lab=o2}
C {lab_pin.sym} 320 2230 1 0 {name=l_CO2_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 580 2180 0 0 {name=CGP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 580 2130 3 0 {name=l_CGP_a sig_type=std_logic lab=gp}
C {lab_pin.sym} 580 2230 1 0 {name=l_CGP_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 2180 0 0 {name=CGN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 840 2130 3 0 {name=l_CGN_a sig_type=std_logic lab=gn}
C {lab_pin.sym} 840 2230 1 0 {name=l_CGN_b sig_type=std_logic lab=vss}
N 80 -30 80 -50 {lab=ib}
N 40 0 20 0 {lab=ib}
N 80 30 80 50 {lab=vss}
N 80 0 100 0 {lab=vss}
N 340 -30 340 -50 {lab=tail}
N 300 0 280 0 {lab=ib}
N 340 30 340 50 {lab=vss}
N 340 0 360 0 {lab=vss}
N 600 -30 600 -50 {lab=d1}
N 560 0 540 0 {lab=inp}
N 600 30 600 50 {lab=tail}
N 600 0 620 0 {lab=vss}
N 860 -30 860 -50 {lab=o1}
N 820 0 800 0 {lab=inm}
N 860 30 860 50 {lab=tail}
N 860 0 880 0 {lab=vss}
N 1120 30 1120 50 {lab=d1}
N 1080 0 1060 0 {lab=d1}
N 1120 -30 1120 -50 {lab=vbat}
N 1120 0 1140 0 {lab=vbat}
N 1380 30 1380 50 {lab=o1}
N 1340 0 1320 0 {lab=d1}
N 1380 -30 1380 -50 {lab=vbat}
N 1380 0 1400 0 {lab=vbat}
N 80 410 80 430 {lab=o2}
N 40 380 20 380 {lab=o1}
N 80 350 80 330 {lab=vbat}
N 80 380 100 380 {lab=vbat}
N 340 350 340 330 {lab=o2}
N 300 380 280 380 {lab=ib}
N 340 410 340 430 {lab=vss}
N 340 380 360 380 {lab=vss}
N 600 350 600 330 {lab=x}
N 560 380 540 380 {lab=o2}
N 600 410 600 430 {lab=vss}
N 600 380 620 380 {lab=vss}
N 860 410 860 430 {lab=x}
N 820 380 800 380 {lab=o2}
N 860 350 860 330 {lab=xs}
N 860 380 880 380 {lab=vbat}
N 80 790 80 810 {lab=pa}
N 40 760 20 760 {lab=x}
N 80 730 80 710 {lab=vbat}
N 80 760 100 760 {lab=vbat}
N 340 790 340 810 {lab=pa}
N 300 760 280 760 {lab=ndn}
N 340 730 340 710 {lab=vbat}
N 340 760 360 760 {lab=vbat}
N 600 730 600 710 {lab=pa}
N 560 760 540 760 {lab=x}
N 600 790 600 810 {lab=sa}
N 600 760 620 760 {lab=vss}
N 860 730 860 710 {lab=sa}
N 820 760 800 760 {lab=ndn}
N 860 790 860 810 {lab=vss}
N 860 760 880 760 {lab=vss}
N 1120 790 1120 810 {lab=sb}
N 1080 760 1060 760 {lab=x}
N 1120 730 1120 710 {lab=vbat}
N 1120 760 1140 760 {lab=vbat}
N 1380 790 1380 810 {lab=na}
N 1340 760 1320 760 {lab=dp}
N 1380 730 1380 710 {lab=sb}
N 1380 760 1400 760 {lab=vbat}
N 80 950 80 930 {lab=na}
N 40 980 20 980 {lab=x}
N 80 1010 80 1030 {lab=vss}
N 80 980 100 980 {lab=vss}
N 340 950 340 930 {lab=na}
N 300 980 280 980 {lab=dp}
N 340 1010 340 1030 {lab=vss}
N 340 980 360 980 {lab=vss}
N 600 950 600 930 {lab=pb}
N 560 980 540 980 {lab=pa}
N 600 1010 600 1030 {lab=vss}
N 600 980 620 980 {lab=vss}
N 860 1010 860 1030 {lab=pb}
N 820 980 800 980 {lab=pa}
N 860 950 860 930 {lab=vbat}
N 860 980 880 980 {lab=vbat}
N 1120 950 1120 930 {lab=gp}
N 1080 980 1060 980 {lab=pb}
N 1120 1010 1120 1030 {lab=vss}
N 1120 980 1140 980 {lab=vss}
N 1380 1010 1380 1030 {lab=gp}
N 1340 980 1320 980 {lab=pb}
N 1380 950 1380 930 {lab=vbat}
N 1380 980 1400 980 {lab=vbat}
N 80 1170 80 1150 {lab=nb}
N 40 1200 20 1200 {lab=na}
N 80 1230 80 1250 {lab=vss}
N 80 1200 100 1200 {lab=vss}
N 340 1230 340 1250 {lab=nb}
N 300 1200 280 1200 {lab=na}
N 340 1170 340 1150 {lab=vbat}
N 340 1200 360 1200 {lab=vbat}
N 600 1170 600 1150 {lab=gn}
N 560 1200 540 1200 {lab=nb}
N 600 1230 600 1250 {lab=vss}
N 600 1200 620 1200 {lab=vss}
N 860 1230 860 1250 {lab=gn}
N 820 1200 800 1200 {lab=nb}
N 860 1170 860 1150 {lab=vbat}
N 860 1200 880 1200 {lab=vbat}
N 80 1550 80 1530 {lab=dp1}
N 40 1580 20 1580 {lab=gp}
N 80 1610 80 1630 {lab=vss}
N 80 1580 100 1580 {lab=vss}
N 340 1610 340 1630 {lab=dp1}
N 300 1580 280 1580 {lab=gp}
N 340 1550 340 1530 {lab=vbat}
N 340 1580 360 1580 {lab=vbat}
N 600 1550 600 1530 {lab=dp2}
N 560 1580 540 1580 {lab=dp1}
N 600 1610 600 1630 {lab=vss}
N 600 1580 620 1580 {lab=vss}
N 860 1610 860 1630 {lab=dp2}
N 820 1580 800 1580 {lab=dp1}
N 860 1550 860 1530 {lab=vbat}
N 860 1580 880 1580 {lab=vbat}
N 1120 1550 1120 1530 {lab=dp}
N 1080 1580 1060 1580 {lab=dp2}
N 1120 1610 1120 1630 {lab=vss}
N 1120 1580 1140 1580 {lab=vss}
N 1380 1610 1380 1630 {lab=dp}
N 1340 1580 1320 1580 {lab=dp2}
N 1380 1550 1380 1530 {lab=vbat}
N 1380 1580 1400 1580 {lab=vbat}
N 80 1770 80 1750 {lab=ndn1}
N 40 1800 20 1800 {lab=gn}
N 80 1830 80 1850 {lab=vss}
N 80 1800 100 1800 {lab=vss}
N 340 1830 340 1850 {lab=ndn1}
N 300 1800 280 1800 {lab=gn}
N 340 1770 340 1750 {lab=vbat}
N 340 1800 360 1800 {lab=vbat}
N 600 1770 600 1750 {lab=ndn2}
N 560 1800 540 1800 {lab=ndn1}
N 600 1830 600 1850 {lab=vss}
N 600 1800 620 1800 {lab=vss}
N 860 1830 860 1850 {lab=ndn2}
N 820 1800 800 1800 {lab=ndn1}
N 860 1770 860 1750 {lab=vbat}
N 860 1800 880 1800 {lab=vbat}
N 1120 1770 1120 1750 {lab=ndn}
N 1080 1800 1060 1800 {lab=ndn2}
N 1120 1830 1120 1850 {lab=vss}
N 1120 1800 1140 1800 {lab=vss}
N 1380 1830 1380 1850 {lab=ndn}
N 1340 1800 1320 1800 {lab=ndn2}
N 1380 1770 1380 1750 {lab=vbat}
N 1380 1800 1400 1800 {lab=vbat}
N 60 2150 60 2130 {lab=o1}
N 60 2210 60 2230 {lab=vss}
N 320 2150 320 2130 {lab=o2}
N 320 2210 320 2230 {lab=vss}
N 580 2150 580 2130 {lab=gp}
N 580 2210 580 2230 {lab=vss}
N 840 2150 840 2130 {lab=gn}
N 840 2210 840 2230 {lab=vss}
T {HYSTERESIS} 0 2500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 2600 0 0 {name=MHP1
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 2630 0 1 {name=l_MHP1_d sig_type=std_logic lab=hp}
C {lab_pin.sym} 40 2600 0 0 {name=l_MHP1_g sig_type=std_logic lab=d1}
C {lab_pin.sym} 80 2570 0 1 {name=l_MHP1_s sig_type=std_logic lab=vbat}
C {lab_pin.sym} 80 2600 0 1 {name=l_MHP1_b sig_type=std_logic lab=vbat}
T {hysteresis source, 2 uA from the load mirror} 110 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 2760 0 0 {name=MHP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 2790 0 1 {name=l_MHP2_d sig_type=std_logic lab=o1}
C {lab_pin.sym} 40 2760 0 0 {name=l_MHP2_g sig_type=std_logic lab=o2}
C {lab_pin.sym} 80 2730 0 1 {name=l_MHP2_s sig_type=std_logic lab=hp}
C {lab_pin.sym} 80 2760 0 1 {name=l_MHP2_b sig_type=std_logic lab=vbat}
T {on while the output is high} 110 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2600 0 0 {name=MHN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 2570 0 1 {name=l_MHN2_d sig_type=std_logic lab=o1}
C {lab_pin.sym} 300 2600 0 0 {name=l_MHN2_g sig_type=std_logic lab=o2}
C {lab_pin.sym} 340 2630 0 1 {name=l_MHN2_s sig_type=std_logic lab=hn}
C {lab_pin.sym} 340 2600 0 1 {name=l_MHN2_b sig_type=std_logic lab=vss}
T {on while the output is low} 370 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2760 0 0 {name=MHN1
l=1u
w=1u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 2730 0 1 {name=l_MHN1_d sig_type=std_logic lab=hn}
C {lab_pin.sym} 300 2760 0 0 {name=l_MHN1_g sig_type=std_logic lab=ib}
C {lab_pin.sym} 340 2790 0 1 {name=l_MHN1_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 2760 0 1 {name=l_MHN1_b sig_type=std_logic lab=vss}
T {hysteresis sink, 2 uA} 370 2780 0 0 0.2 0.2 {}
T {RESET} 0 2990 0 0 0.4 0.4 {}
T {While rst_n is low, x is held low, so the interlock turns the PMOS switch off and only then the NMOS switch on.} 400 2995 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 3100 0 0 {name=MPXR
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 3130 0 1 {name=l_MPXR_d sig_type=std_logic lab=xs}
C {lab_pin.sym} 40 3100 0 0 {name=l_MPXR_g sig_type=std_logic lab=rst}
C {lab_pin.sym} 80 3070 0 1 {name=l_MPXR_s sig_type=std_logic lab=vbat}
C {lab_pin.sym} 80 3100 0 1 {name=l_MPXR_b sig_type=std_logic lab=vbat}
T {squaring NOR, reset input, as MPX} 110 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3100 0 0 {name=MNXR
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 3070 0 1 {name=l_MNXR_d sig_type=std_logic lab=x}
C {lab_pin.sym} 300 3100 0 0 {name=l_MNXR_g sig_type=std_logic lab=rst}
C {lab_pin.sym} 340 3130 0 1 {name=l_MNXR_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 3100 0 1 {name=l_MNXR_b sig_type=std_logic lab=vss}
T {squaring NOR, reset input, as MNX} 370 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 3100 0 0 {name=MPR
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 600 3130 0 1 {name=l_MPR_d sig_type=std_logic lab=rst}
C {lab_pin.sym} 560 3100 0 0 {name=l_MPR_g sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 600 3070 0 1 {name=l_MPR_s sig_type=std_logic lab=vbat}
C {lab_pin.sym} 600 3100 0 1 {name=l_MPR_b sig_type=std_logic lab=vbat}
T {reset inverter, minimum size, off the signal path} 630 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3100 0 0 {name=MNR
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 3070 0 1 {name=l_MNR_d sig_type=std_logic lab=rst}
C {lab_pin.sym} 820 3100 0 0 {name=l_MNR_g sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 860 3130 0 1 {name=l_MNR_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 3100 0 1 {name=l_MNR_b sig_type=std_logic lab=vss}
T {reset inverter, minimum size, off the signal path} 890 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 3100 0 0 {name=MPO1R
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 3130 0 1 {name=l_MPO1R_d sig_type=std_logic lab=o1}
C {lab_pin.sym} 1080 3100 0 0 {name=l_MPO1R_g sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 1120 3070 0 1 {name=l_MPO1R_s sig_type=std_logic lab=vbat}
C {lab_pin.sym} 1120 3100 0 1 {name=l_MPO1R_b sig_type=std_logic lab=vbat}
T {holds o1 high, and so the comparator in its leg-high state, while rst_n is low; outpulls the 8 uA tail} 1150 3120 0 0 0.2 0.2 {}
T {Unbiased, o1 and o2 float, and the hysteresis kept whichever state the last bias left, so the first edge after release came up to a frame late.} 400 3015 0 0 0.25 0.25 {}
T {wire loads of the inner nets, without which a regenerating transition could stop the solver} 60 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 60 3400 0 0 {name=CW_D1 model=cparasitic C=2f spiceprefix=X}
N 60 3370 60 3350 {}
N 60 3430 60 3450 {}
C {lab_pin.sym} 60 3350 3 0 {name=l_CW_D1_a sig_type=std_logic lab=d1}
C {lab_pin.sym} 60 3450 1 0 {name=l_CW_D1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 3400 0 0 {name=CW_TAIL model=cparasitic C=2f spiceprefix=X}
N 320 3370 320 3350 {}
N 320 3430 320 3450 {}
C {lab_pin.sym} 320 3350 3 0 {name=l_CW_TAIL_a sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 3450 1 0 {name=l_CW_TAIL_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 580 3400 0 0 {name=CW_HP model=cparasitic C=2f spiceprefix=X}
N 580 3370 580 3350 {}
N 580 3430 580 3450 {}
C {lab_pin.sym} 580 3350 3 0 {name=l_CW_HP_a sig_type=std_logic lab=hp}
C {lab_pin.sym} 580 3450 1 0 {name=l_CW_HP_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 3400 0 0 {name=CW_HN model=cparasitic C=2f spiceprefix=X}
N 840 3370 840 3350 {}
N 840 3430 840 3450 {}
C {lab_pin.sym} 840 3350 3 0 {name=l_CW_HN_a sig_type=std_logic lab=hn}
C {lab_pin.sym} 840 3450 1 0 {name=l_CW_HN_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 3400 0 0 {name=CW_X model=cparasitic C=2f spiceprefix=X}
N 1100 3370 1100 3350 {}
N 1100 3430 1100 3450 {}
C {lab_pin.sym} 1100 3350 3 0 {name=l_CW_X_a sig_type=std_logic lab=x}
C {lab_pin.sym} 1100 3450 1 0 {name=l_CW_X_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1360 3400 0 0 {name=CW_XS model=cparasitic C=2f spiceprefix=X}
N 1360 3370 1360 3350 {}
N 1360 3430 1360 3450 {}
C {lab_pin.sym} 1360 3350 3 0 {name=l_CW_XS_a sig_type=std_logic lab=xs}
C {lab_pin.sym} 1360 3450 1 0 {name=l_CW_XS_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1620 3400 0 0 {name=CW_PA model=cparasitic C=2f spiceprefix=X}
N 1620 3370 1620 3350 {}
N 1620 3430 1620 3450 {}
C {lab_pin.sym} 1620 3350 3 0 {name=l_CW_PA_a sig_type=std_logic lab=pa}
C {lab_pin.sym} 1620 3450 1 0 {name=l_CW_PA_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1880 3400 0 0 {name=CW_SA model=cparasitic C=2f spiceprefix=X}
N 1880 3370 1880 3350 {}
N 1880 3430 1880 3450 {}
C {lab_pin.sym} 1880 3350 3 0 {name=l_CW_SA_a sig_type=std_logic lab=sa}
C {lab_pin.sym} 1880 3450 1 0 {name=l_CW_SA_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 60 3600 0 0 {name=CW_SB model=cparasitic C=2f spiceprefix=X}
N 60 3570 60 3550 {}
N 60 3630 60 3650 {}
C {lab_pin.sym} 60 3550 3 0 {name=l_CW_SB_a sig_type=std_logic lab=sb}
C {lab_pin.sym} 60 3650 1 0 {name=l_CW_SB_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 3600 0 0 {name=CW_NA model=cparasitic C=2f spiceprefix=X}
N 320 3570 320 3550 {}
N 320 3630 320 3650 {}
C {lab_pin.sym} 320 3550 3 0 {name=l_CW_NA_a sig_type=std_logic lab=na}
C {lab_pin.sym} 320 3650 1 0 {name=l_CW_NA_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 580 3600 0 0 {name=CW_PB model=cparasitic C=2f spiceprefix=X}
N 580 3570 580 3550 {}
N 580 3630 580 3650 {}
C {lab_pin.sym} 580 3550 3 0 {name=l_CW_PB_a sig_type=std_logic lab=pb}
C {lab_pin.sym} 580 3650 1 0 {name=l_CW_PB_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 3600 0 0 {name=CW_NB model=cparasitic C=2f spiceprefix=X}
N 840 3570 840 3550 {}
N 840 3630 840 3650 {}
C {lab_pin.sym} 840 3550 3 0 {name=l_CW_NB_a sig_type=std_logic lab=nb}
C {lab_pin.sym} 840 3650 1 0 {name=l_CW_NB_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 3600 0 0 {name=CW_DP1 model=cparasitic C=2f spiceprefix=X}
N 1100 3570 1100 3550 {}
N 1100 3630 1100 3650 {}
C {lab_pin.sym} 1100 3550 3 0 {name=l_CW_DP1_a sig_type=std_logic lab=dp1}
C {lab_pin.sym} 1100 3650 1 0 {name=l_CW_DP1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1360 3600 0 0 {name=CW_DP2 model=cparasitic C=2f spiceprefix=X}
N 1360 3570 1360 3550 {}
N 1360 3630 1360 3650 {}
C {lab_pin.sym} 1360 3550 3 0 {name=l_CW_DP2_a sig_type=std_logic lab=dp2}
C {lab_pin.sym} 1360 3650 1 0 {name=l_CW_DP2_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1620 3600 0 0 {name=CW_DP model=cparasitic C=2f spiceprefix=X}
N 1620 3570 1620 3550 {}
N 1620 3630 1620 3650 {}
C {lab_pin.sym} 1620 3550 3 0 {name=l_CW_DP_a sig_type=std_logic lab=dp}
C {lab_pin.sym} 1620 3650 1 0 {name=l_CW_DP_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1880 3600 0 0 {name=CW_NDN1 model=cparasitic C=2f spiceprefix=X}
N 1880 3570 1880 3550 {}
N 1880 3630 1880 3650 {}
C {lab_pin.sym} 1880 3550 3 0 {name=l_CW_NDN1_a sig_type=std_logic lab=ndn1}
C {lab_pin.sym} 1880 3650 1 0 {name=l_CW_NDN1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 60 3800 0 0 {name=CW_NDN2 model=cparasitic C=2f spiceprefix=X}
N 60 3770 60 3750 {}
N 60 3830 60 3850 {}
C {lab_pin.sym} 60 3750 3 0 {name=l_CW_NDN2_a sig_type=std_logic lab=ndn2}
C {lab_pin.sym} 60 3850 1 0 {name=l_CW_NDN2_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 3800 0 0 {name=CW_NDN model=cparasitic C=2f spiceprefix=X}
N 320 3770 320 3750 {}
N 320 3830 320 3850 {}
C {lab_pin.sym} 320 3750 3 0 {name=l_CW_NDN_a sig_type=std_logic lab=ndn}
C {lab_pin.sym} 320 3850 1 0 {name=l_CW_NDN_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 580 3800 0 0 {name=CW_RST model=cparasitic C=2f spiceprefix=X}
N 580 3770 580 3750 {}
N 580 3830 580 3850 {}
C {lab_pin.sym} 580 3750 3 0 {name=l_CW_RST_a sig_type=std_logic lab=rst}
C {lab_pin.sym} 580 3850 1 0 {name=l_CW_RST_b sig_type=std_logic lab=vss}
