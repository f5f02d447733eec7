v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=iref}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=bias_ext}
C {ipin.sym} -400 -270 0 0 {name=p12 lab=en}
C {opin.sym} -400 -540 0 0 {name=p3 lab=ib0}
C {opin.sym} -400 -510 0 0 {name=p4 lab=ib1}
C {opin.sym} -400 -480 0 0 {name=p5 lab=ib2}
C {opin.sym} -400 -450 0 0 {name=p6 lab=ib3}
C {opin.sym} -400 -420 0 0 {name=p7 lab=ib4}
C {opin.sym} -400 -390 0 0 {name=p8 lab=ib5}
C {opin.sym} -400 -360 0 0 {name=p9 lab=ib6}
C {iopin.sym} -400 -330 0 0 {name=p10 lab=vbat}
C {iopin.sym} -400 -300 0 0 {name=p11 lab=vss}
T {BETA MULTIPLIER} 0 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=M3 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -630 20 -650 {lab=vbat}
C {lab_pin.sym} 20 -650 0 0 {name=l14 sig_type=std_logic lab=vbat}
N 20 -570 20 -550 {lab=vn}
C {lab_pin.sym} 20 -550 0 0 {name=l16 sig_type=std_logic lab=vn}
N -20 -600 -40 -600 {lab=vp}
C {lab_pin.sym} -40 -600 0 0 {name=l18 sig_type=std_logic lab=vp}
N 20 -600 40 -600 {lab=vbat}
C {lab_pin.sym} 40 -600 0 1 {name=l20 sig_type=std_logic lab=vbat}
T {mirror unit, long L} -40 -540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -600 0 0 {name=M4 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 260 -630 260 -650 {lab=vbat}
C {lab_pin.sym} 260 -650 0 0 {name=l24 sig_type=std_logic lab=vbat}
N 260 -570 260 -550 {lab=vp}
C {lab_pin.sym} 260 -550 0 0 {name=l26 sig_type=std_logic lab=vp}
N 220 -600 200 -600 {lab=vp}
C {lab_pin.sym} 200 -600 0 0 {name=l28 sig_type=std_logic lab=vp}
N 260 -600 280 -600 {lab=vbat}
C {lab_pin.sym} 280 -600 0 1 {name=l30 sig_type=std_logic lab=vbat}
T {mirror unit} 200 -540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -600 0 0 {name=M5 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 500 -630 500 -650 {lab=vbat}
C {lab_pin.sym} 500 -650 0 0 {name=l34 sig_type=std_logic lab=vbat}
N 500 -570 500 -550 {lab=vc}
C {lab_pin.sym} 500 -550 0 0 {name=l36 sig_type=std_logic lab=vc}
N 460 -600 440 -600 {lab=vp}
C {lab_pin.sym} 440 -600 0 0 {name=l38 sig_type=std_logic lab=vp}
N 500 -600 520 -600 {lab=vbat}
C {lab_pin.sym} 520 -600 0 1 {name=l40 sig_type=std_logic lab=vbat}
T {cascode bias branch} 440 -540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -380 0 0 {name=M2C l=1u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 260 -410 260 -430 {lab=vp}
C {lab_pin.sym} 260 -430 0 0 {name=l44 sig_type=std_logic lab=vp}
N 260 -350 260 -330 {lab=vd2}
C {lab_pin.sym} 260 -330 0 0 {name=l46 sig_type=std_logic lab=vd2}
N 220 -380 200 -380 {lab=vc}
C {lab_pin.sym} 200 -380 0 0 {name=l48 sig_type=std_logic lab=vc}
N 260 -380 280 -380 {lab=vss}
C {lab_pin.sym} 280 -380 0 1 {name=l50 sig_type=std_logic lab=vss}
T {holds M2 drain near vn} 200 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=M1 l=1u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -190 20 -210 {lab=vn}
C {lab_pin.sym} 20 -210 0 0 {name=l54 sig_type=std_logic lab=vn}
N 20 -130 20 -110 {lab=vss}
C {lab_pin.sym} 20 -110 0 0 {name=l56 sig_type=std_logic lab=vss}
N -20 -160 -40 -160 {lab=vn}
C {lab_pin.sym} -40 -160 0 0 {name=l58 sig_type=std_logic lab=vn}
N 20 -160 40 -160 {lab=vss}
C {lab_pin.sym} 40 -160 0 1 {name=l60 sig_type=std_logic lab=vss}
T {weak inversion} -40 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -160 0 0 {name=M2 l=1u w=12u ng=3 m=4 model=sg13_lv_nmos spiceprefix=X}
N 260 -190 260 -210 {lab=vd2}
C {lab_pin.sym} 260 -210 0 0 {name=l64 sig_type=std_logic lab=vd2}
N 260 -130 260 -110 {lab=vr}
C {lab_pin.sym} 260 -110 0 0 {name=l66 sig_type=std_logic lab=vr}
N 220 -160 200 -160 {lab=vn}
C {lab_pin.sym} 200 -160 0 0 {name=l68 sig_type=std_logic lab=vn}
N 260 -160 280 -160 {lab=vss}
C {lab_pin.sym} 280 -160 0 1 {name=l70 sig_type=std_logic lab=vss}
T {4x M1} 200 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 260 60 0 0 {name=R1 w=0.5u l=41u model=rppd body=vss spiceprefix=X b=0 m=1}
N 260 30 260 10 {lab=vr}
C {lab_pin.sym} 260 10 0 0 {name=l74 sig_type=std_logic lab=vr}
N 260 90 260 110 {lab=vra}
C {lab_pin.sym} 260 110 0 0 {name=l76 sig_type=std_logic lab=vra}
T {2 x 21 kohm, sets 1 uA} 280 50 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 260 200 0 0 {name=R2 w=0.5u l=41u model=rppd body=vss spiceprefix=X b=0 m=1}
N 260 170 260 150 {lab=vra}
C {lab_pin.sym} 260 150 0 0 {name=l80 sig_type=std_logic lab=vra}
N 260 230 260 250 {lab=vss}
C {lab_pin.sym} 260 250 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -380 0 0 {name=M6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 -410 500 -430 {lab=vc}
C {lab_pin.sym} 500 -430 0 0 {name=l85 sig_type=std_logic lab=vc}
N 500 -350 500 -330 {lab=vdiode}
C {lab_pin.sym} 500 -330 0 0 {name=l87 sig_type=std_logic lab=vdiode}
N 460 -380 440 -380 {lab=vc}
C {lab_pin.sym} 440 -380 0 0 {name=l89 sig_type=std_logic lab=vc}
N 500 -380 520 -380 {lab=vss}
C {lab_pin.sym} 520 -380 0 1 {name=l91 sig_type=std_logic lab=vss}
T {two Vgs for M2C gate} 440 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -160 0 0 {name=M7 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 -190 500 -210 {lab=vdiode}
C {lab_pin.sym} 500 -210 0 0 {name=l95 sig_type=std_logic lab=vdiode}
N 500 -130 500 -110 {lab=vss}
C {lab_pin.sym} 500 -110 0 0 {name=l97 sig_type=std_logic lab=vss}
N 460 -160 440 -160 {lab=vdiode}
C {lab_pin.sym} 440 -160 0 0 {name=l99 sig_type=std_logic lab=vdiode}
N 500 -160 520 -160 {lab=vss}
C {lab_pin.sym} 520 -160 0 1 {name=l101 sig_type=std_logic lab=vss}
T {as M6} 440 -100 0 0 0.25 0.25 {}
T {START-UP} 760 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -600 0 0 {name=M8 l=80u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 780 -630 780 -650 {lab=vbat}
C {lab_pin.sym} 780 -650 0 0 {name=l106 sig_type=std_logic lab=vbat}
N 780 -570 780 -550 {lab=start}
C {lab_pin.sym} 780 -550 0 0 {name=l108 sig_type=std_logic lab=start}
N 740 -600 720 -600 {lab=vss}
C {lab_pin.sym} 720 -600 0 0 {name=l110 sig_type=std_logic lab=vss}
N 780 -600 800 -600 {lab=vbat}
C {lab_pin.sym} 800 -600 0 1 {name=l112 sig_type=std_logic lab=vbat}
T {tens of nA pull-up} 720 -540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -160 0 0 {name=M9 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 -190 780 -210 {lab=start}
C {lab_pin.sym} 780 -210 0 0 {name=l116 sig_type=std_logic lab=start}
N 780 -130 780 -110 {lab=vss}
C {lab_pin.sym} 780 -110 0 0 {name=l118 sig_type=std_logic lab=vss}
N 740 -160 720 -160 {lab=vn}
C {lab_pin.sym} 720 -160 0 0 {name=l120 sig_type=std_logic lab=vn}
N 780 -160 800 -160 {lab=vss}
C {lab_pin.sym} 800 -160 0 1 {name=l122 sig_type=std_logic lab=vss}
T {M1 copy, outpulls M8} 720 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -380 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 -410 1020 -430 {lab=vp}
C {lab_pin.sym} 1020 -430 0 0 {name=l126 sig_type=std_logic lab=vp}
N 1020 -350 1020 -330 {lab=kick}
C {lab_pin.sym} 1020 -330 0 0 {name=l128 sig_type=std_logic lab=kick}
N 980 -380 960 -380 {lab=start}
C {lab_pin.sym} 960 -380 0 0 {name=l130 sig_type=std_logic lab=start}
N 1020 -380 1040 -380 {lab=vss}
C {lab_pin.sym} 1040 -380 0 1 {name=l132 sig_type=std_logic lab=vss}
T {kick into vp} 960 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 760 -380 0 0 {name=C12 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
N 760 -410 760 -430 {lab=start}
C {lab_pin.sym} 760 -430 0 0 {name=l136 sig_type=std_logic lab=start}
N 760 -350 760 -330 {lab=vbat}
C {lab_pin.sym} 760 -330 0 0 {name=l138 sig_type=std_logic lab=vbat}
T {kicks start on a fast ramp} 780 -400 0 0 0.25 0.25 {}
T {BENCH CURRENT} 1280 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -160 0 0 {name=M11 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1300 -190 1300 -210 {lab=iref}
C {lab_pin.sym} 1300 -210 0 0 {name=l143 sig_type=std_logic lab=iref}
N 1300 -130 1300 -110 {lab=vss}
C {lab_pin.sym} 1300 -110 0 0 {name=l145 sig_type=std_logic lab=vss}
N 1260 -160 1240 -160 {lab=iref}
C {lab_pin.sym} 1240 -160 0 0 {name=l147 sig_type=std_logic lab=iref}
N 1300 -160 1320 -160 {lab=vss}
C {lab_pin.sym} 1320 -160 0 1 {name=l149 sig_type=std_logic lab=vss}
T {iref diode} 1240 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -160 0 0 {name=M12 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1540 -190 1540 -210 {lab=vsel}
C {lab_pin.sym} 1540 -210 0 0 {name=l153 sig_type=std_logic lab=vsel}
N 1540 -130 1540 -110 {lab=vss}
C {lab_pin.sym} 1540 -110 0 0 {name=l155 sig_type=std_logic lab=vss}
N 1500 -160 1480 -160 {lab=iref}
C {lab_pin.sym} 1480 -160 0 0 {name=l157 sig_type=std_logic lab=iref}
N 1540 -160 1560 -160 {lab=vss}
C {lab_pin.sym} 1560 -160 0 1 {name=l159 sig_type=std_logic lab=vss}
T {into M2C source} 1480 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -380 0 0 {name=M13 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1540 -410 1540 -430 {lab=vd2}
C {lab_pin.sym} 1540 -430 0 0 {name=l163 sig_type=std_logic lab=vd2}
N 1540 -350 1540 -330 {lab=vsel}
C {lab_pin.sym} 1540 -330 0 0 {name=l165 sig_type=std_logic lab=vsel}
N 1500 -380 1480 -380 {lab=bias_ext}
C {lab_pin.sym} 1480 -380 0 0 {name=l167 sig_type=std_logic lab=bias_ext}
N 1540 -380 1560 -380 {lab=vss}
C {lab_pin.sym} 1560 -380 0 1 {name=l169 sig_type=std_logic lab=vss}
T {switch} 1480 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -380 0 0 {name=M14 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1300 -410 1300 -430 {lab=vn}
C {lab_pin.sym} 1300 -430 0 0 {name=l173 sig_type=std_logic lab=vn}
N 1300 -350 1300 -330 {lab=vss}
C {lab_pin.sym} 1300 -330 0 0 {name=l175 sig_type=std_logic lab=vss}
N 1260 -380 1240 -380 {lab=bias_ext}
C {lab_pin.sym} 1240 -380 0 0 {name=l177 sig_type=std_logic lab=bias_ext}
N 1300 -380 1320 -380 {lab=vss}
C {lab_pin.sym} 1320 -380 0 1 {name=l179 sig_type=std_logic lab=vss}
T {stops the core} 1240 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -160 0 0 {name=M15 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 -190 1020 -210 {lab=start}
C {lab_pin.sym} 1020 -210 0 0 {name=l183 sig_type=std_logic lab=start}
N 1020 -130 1020 -110 {lab=kick}
C {lab_pin.sym} 1020 -110 0 0 {name=l185 sig_type=std_logic lab=kick}
N 980 -160 960 -160 {lab=bias_ext}
C {lab_pin.sym} 960 -160 0 0 {name=l187 sig_type=std_logic lab=bias_ext}
N 1020 -160 1040 -160 {lab=vss}
C {lab_pin.sym} 1040 -160 0 1 {name=l189 sig_type=std_logic lab=vss}
T {stops the kick} 960 -100 0 0 0.25 0.25 {}
T {ENABLE} 1760 -760 0 0 0.25 0.25 {}
T {en comes from the logic rail, up to 0.18 V under the battery, so it is restored on vbat first.} 1760 -730 0 0 0.2 0.2 {}
T {Low: vp at vbat, vn and the kick path open, start charged and the outputs at vss, so nothing conducts.} 1760 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -600 0 0 {name=ME1P l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1780 -630 1780 -650 {lab=vbat}
C {lab_pin.sym} 1780 -650 0 0 {name=l401 sig_type=std_logic lab=vbat}
N 1780 -570 1780 -550 {lab=enb}
C {lab_pin.sym} 1780 -550 0 0 {name=l402 sig_type=std_logic lab=enb}
N 1740 -600 1720 -600 {lab=en}
C {lab_pin.sym} 1720 -600 0 0 {name=l403 sig_type=std_logic lab=en}
N 1780 -600 1800 -600 {lab=vbat}
C {lab_pin.sym} 1800 -600 0 1 {name=l404 sig_type=std_logic lab=vbat}
T {long L, small leak when en sits under vbat} 1720 -540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -380 0 0 {name=ME1N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1780 -410 1780 -430 {lab=enb}
C {lab_pin.sym} 1780 -430 0 0 {name=l405 sig_type=std_logic lab=enb}
N 1780 -350 1780 -330 {lab=vss}
C {lab_pin.sym} 1780 -330 0 0 {name=l406 sig_type=std_logic lab=vss}
N 1740 -380 1720 -380 {lab=en}
C {lab_pin.sym} 1720 -380 0 0 {name=l407 sig_type=std_logic lab=en}
N 1780 -380 1800 -380 {lab=vss}
C {lab_pin.sym} 1800 -380 0 1 {name=l408 sig_type=std_logic lab=vss}
T {input inverter} 1720 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -600 0 0 {name=ME2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2020 -630 2020 -650 {lab=vbat}
C {lab_pin.sym} 2020 -650 0 0 {name=l409 sig_type=std_logic lab=vbat}
N 2020 -570 2020 -550 {lab=ena}
C {lab_pin.sym} 2020 -550 0 0 {name=l410 sig_type=std_logic lab=ena}
N 1980 -600 1960 -600 {lab=enb}
C {lab_pin.sym} 1960 -600 0 0 {name=l411 sig_type=std_logic lab=enb}
N 2020 -600 2040 -600 {lab=vbat}
C {lab_pin.sym} 2040 -600 0 1 {name=l412 sig_type=std_logic lab=vbat}
T {vbat-level en} 1960 -540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -380 0 0 {name=ME2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 -410 2020 -430 {lab=ena}
C {lab_pin.sym} 2020 -430 0 0 {name=l413 sig_type=std_logic lab=ena}
N 2020 -350 2020 -330 {lab=vss}
C {lab_pin.sym} 2020 -330 0 0 {name=l414 sig_type=std_logic lab=vss}
N 1980 -380 1960 -380 {lab=enb}
C {lab_pin.sym} 1960 -380 0 0 {name=l415 sig_type=std_logic lab=enb}
N 2020 -380 2040 -380 {lab=vss}
C {lab_pin.sym} 2040 -380 0 1 {name=l416 sig_type=std_logic lab=vss}
T {second inverter} 1960 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -600 0 0 {name=MEP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2260 -630 2260 -650 {lab=vbat}
C {lab_pin.sym} 2260 -650 0 0 {name=l417 sig_type=std_logic lab=vbat}
N 2260 -570 2260 -550 {lab=vp}
C {lab_pin.sym} 2260 -550 0 0 {name=l418 sig_type=std_logic lab=vp}
N 2220 -600 2200 -600 {lab=ena}
C {lab_pin.sym} 2200 -600 0 0 {name=l419 sig_type=std_logic lab=ena}
N 2260 -600 2280 -600 {lab=vbat}
C {lab_pin.sym} 2280 -600 0 1 {name=l420 sig_type=std_logic lab=vbat}
T {mirrors off, vp to vbat in ns} 2200 -540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -380 0 0 {name=MEN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2260 -410 2260 -430 {lab=vn}
C {lab_pin.sym} 2260 -430 0 0 {name=l421 sig_type=std_logic lab=vn}
N 2260 -350 2260 -330 {lab=vss}
C {lab_pin.sym} 2260 -330 0 0 {name=l422 sig_type=std_logic lab=vss}
N 2220 -380 2200 -380 {lab=enb}
C {lab_pin.sym} 2200 -380 0 0 {name=l423 sig_type=std_logic lab=enb}
N 2260 -380 2280 -380 {lab=vss}
C {lab_pin.sym} 2280 -380 0 1 {name=l424 sig_type=std_logic lab=vss}
T {core off, as M14} 2200 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -600 0 0 {name=MES l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2500 -630 2500 -650 {lab=vbat}
C {lab_pin.sym} 2500 -650 0 0 {name=l425 sig_type=std_logic lab=vbat}
N 2500 -570 2500 -550 {lab=start}
C {lab_pin.sym} 2500 -550 0 0 {name=l426 sig_type=std_logic lab=start}
N 2460 -600 2440 -600 {lab=ena}
C {lab_pin.sym} 2440 -600 0 0 {name=l427 sig_type=std_logic lab=ena}
N 2500 -600 2520 -600 {lab=vbat}
C {lab_pin.sym} 2520 -600 0 1 {name=l428 sig_type=std_logic lab=vbat}
T {start charged, kicks at the next en edge} 2440 -540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -380 0 0 {name=MEK l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2500 -410 2500 -430 {lab=kick}
C {lab_pin.sym} 2500 -430 0 0 {name=l429 sig_type=std_logic lab=kick}
N 2500 -350 2500 -330 {lab=vss}
C {lab_pin.sym} 2500 -330 0 0 {name=l430 sig_type=std_logic lab=vss}
N 2460 -380 2440 -380 {lab=ena}
C {lab_pin.sym} 2440 -380 0 0 {name=l431 sig_type=std_logic lab=ena}
N 2500 -380 2520 -380 {lab=vss}
C {lab_pin.sym} 2520 -380 0 1 {name=l432 sig_type=std_logic lab=vss}
T {kick path, wide so M10 still pulls hard} 2440 -320 0 0 0.25 0.25 {}
T {OUTPUTS} 0 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 460 0 0 {name=MO0 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 430 20 410 {lab=vbat}
C {lab_pin.sym} 20 410 0 0 {name=l194 sig_type=std_logic lab=vbat}
N 20 490 20 510 {lab=ib0}
C {lab_pin.sym} 20 510 0 0 {name=l196 sig_type=std_logic lab=ib0}
N -20 460 -40 460 {lab=vp}
C {lab_pin.sym} -40 460 0 0 {name=l198 sig_type=std_logic lab=vp}
N 20 460 40 460 {lab=vbat}
C {lab_pin.sym} 40 460 0 1 {name=l200 sig_type=std_logic lab=vbat}
T {1 uA, M4 unit} -40 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 460 0 0 {name=MO1 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 260 430 260 410 {lab=vbat}
C {lab_pin.sym} 260 410 0 0 {name=l204 sig_type=std_logic lab=vbat}
N 260 490 260 510 {lab=ib1}
C {lab_pin.sym} 260 510 0 0 {name=l206 sig_type=std_logic lab=ib1}
N 220 460 200 460 {lab=vp}
C {lab_pin.sym} 200 460 0 0 {name=l208 sig_type=std_logic lab=vp}
N 260 460 280 460 {lab=vbat}
C {lab_pin.sym} 280 460 0 1 {name=l210 sig_type=std_logic lab=vbat}
T {1 uA, M4 unit} 200 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 460 0 0 {name=MO2 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 500 430 500 410 {lab=vbat}
C {lab_pin.sym} 500 410 0 0 {name=l214 sig_type=std_logic lab=vbat}
N 500 490 500 510 {lab=ib2}
C {lab_pin.sym} 500 510 0 0 {name=l216 sig_type=std_logic lab=ib2}
N 460 460 440 460 {lab=vp}
C {lab_pin.sym} 440 460 0 0 {name=l218 sig_type=std_logic lab=vp}
N 500 460 520 460 {lab=vbat}
C {lab_pin.sym} 520 460 0 1 {name=l220 sig_type=std_logic lab=vbat}
T {1 uA, M4 unit} 440 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 460 0 0 {name=MO3 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 430 740 410 {lab=vbat}
C {lab_pin.sym} 740 410 0 0 {name=l224 sig_type=std_logic lab=vbat}
N 740 490 740 510 {lab=ib3}
C {lab_pin.sym} 740 510 0 0 {name=l226 sig_type=std_logic lab=ib3}
N 700 460 680 460 {lab=vp}
C {lab_pin.sym} 680 460 0 0 {name=l228 sig_type=std_logic lab=vp}
N 740 460 760 460 {lab=vbat}
C {lab_pin.sym} 760 460 0 1 {name=l230 sig_type=std_logic lab=vbat}
T {1 uA, M4 unit} 680 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 460 0 0 {name=MO4 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 980 430 980 410 {lab=vbat}
C {lab_pin.sym} 980 410 0 0 {name=l234 sig_type=std_logic lab=vbat}
N 980 490 980 510 {lab=ib4}
C {lab_pin.sym} 980 510 0 0 {name=l236 sig_type=std_logic lab=ib4}
N 940 460 920 460 {lab=vp}
C {lab_pin.sym} 920 460 0 0 {name=l238 sig_type=std_logic lab=vp}
N 980 460 1000 460 {lab=vbat}
C {lab_pin.sym} 1000 460 0 1 {name=l240 sig_type=std_logic lab=vbat}
T {1 uA, M4 unit} 920 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 460 0 0 {name=MO5 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 430 1220 410 {lab=vbat}
C {lab_pin.sym} 1220 410 0 0 {name=l244 sig_type=std_logic lab=vbat}
N 1220 490 1220 510 {lab=ib5}
C {lab_pin.sym} 1220 510 0 0 {name=l246 sig_type=std_logic lab=ib5}
N 1180 460 1160 460 {lab=vp}
C {lab_pin.sym} 1160 460 0 0 {name=l248 sig_type=std_logic lab=vp}
N 1220 460 1240 460 {lab=vbat}
C {lab_pin.sym} 1240 460 0 1 {name=l250 sig_type=std_logic lab=vbat}
T {1 uA, M4 unit} 1160 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 460 0 0 {name=MO6 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 430 1460 410 {lab=vbat}
C {lab_pin.sym} 1460 410 0 0 {name=l254 sig_type=std_logic lab=vbat}
N 1460 490 1460 510 {lab=ib6}
C {lab_pin.sym} 1460 510 0 0 {name=l256 sig_type=std_logic lab=ib6}
N 1420 460 1400 460 {lab=vp}
C {lab_pin.sym} 1400 460 0 0 {name=l258 sig_type=std_logic lab=vp}
N 1460 460 1480 460 {lab=vbat}
C {lab_pin.sym} 1480 460 0 1 {name=l260 sig_type=std_logic lab=vbat}
T {1 uA, M4 unit} 1400 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 620 0 0 {name=MOD0 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 590 20 570 {lab=ib0}
C {lab_pin.sym} 20 570 0 0 {name=l601 sig_type=std_logic lab=ib0}
N 20 650 20 670 {lab=vss}
C {lab_pin.sym} 20 670 0 0 {name=l602 sig_type=std_logic lab=vss}
N -20 620 -40 620 {lab=enb}
C {lab_pin.sym} -40 620 0 0 {name=l603 sig_type=std_logic lab=enb}
N 20 620 40 620 {lab=vss}
C {lab_pin.sym} 40 620 0 1 {name=l604 sig_type=std_logic lab=vss}
T {output to vss in off} -40 680 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 620 0 0 {name=MOD1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 260 590 260 570 {lab=ib1}
C {lab_pin.sym} 260 570 0 0 {name=l605 sig_type=std_logic lab=ib1}
N 260 650 260 670 {lab=vss}
C {lab_pin.sym} 260 670 0 0 {name=l606 sig_type=std_logic lab=vss}
N 220 620 200 620 {lab=enb}
C {lab_pin.sym} 200 620 0 0 {name=l607 sig_type=std_logic lab=enb}
N 260 620 280 620 {lab=vss}
C {lab_pin.sym} 280 620 0 1 {name=l608 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 620 0 0 {name=MOD2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 590 500 570 {lab=ib2}
C {lab_pin.sym} 500 570 0 0 {name=l609 sig_type=std_logic lab=ib2}
N 500 650 500 670 {lab=vss}
C {lab_pin.sym} 500 670 0 0 {name=l610 sig_type=std_logic lab=vss}
N 460 620 440 620 {lab=enb}
C {lab_pin.sym} 440 620 0 0 {name=l611 sig_type=std_logic lab=enb}
N 500 620 520 620 {lab=vss}
C {lab_pin.sym} 520 620 0 1 {name=l612 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 620 0 0 {name=MOD3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 590 740 570 {lab=ib3}
C {lab_pin.sym} 740 570 0 0 {name=l613 sig_type=std_logic lab=ib3}
N 740 650 740 670 {lab=vss}
C {lab_pin.sym} 740 670 0 0 {name=l614 sig_type=std_logic lab=vss}
N 700 620 680 620 {lab=enb}
C {lab_pin.sym} 680 620 0 0 {name=l615 sig_type=std_logic lab=enb}
N 740 620 760 620 {lab=vss}
C {lab_pin.sym} 760 620 0 1 {name=l616 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 620 0 0 {name=MOD4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 980 590 980 570 {lab=ib4}
C {lab_pin.sym} 980 570 0 0 {name=l617 sig_type=std_logic lab=ib4}
N 980 650 980 670 {lab=vss}
C {lab_pin.sym} 980 670 0 0 {name=l618 sig_type=std_logic lab=vss}
N 940 620 920 620 {lab=enb}
C {lab_pin.sym} 920 620 0 0 {name=l619 sig_type=std_logic lab=enb}
N 980 620 1000 620 {lab=vss}
C {lab_pin.sym} 1000 620 0 1 {name=l620 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 620 0 0 {name=MOD5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 590 1220 570 {lab=ib5}
C {lab_pin.sym} 1220 570 0 0 {name=l621 sig_type=std_logic lab=ib5}
N 1220 650 1220 670 {lab=vss}
C {lab_pin.sym} 1220 670 0 0 {name=l622 sig_type=std_logic lab=vss}
N 1180 620 1160 620 {lab=enb}
C {lab_pin.sym} 1160 620 0 0 {name=l623 sig_type=std_logic lab=enb}
N 1220 620 1240 620 {lab=vss}
C {lab_pin.sym} 1240 620 0 1 {name=l624 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 620 0 0 {name=MOD6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 590 1460 570 {lab=ib6}
C {lab_pin.sym} 1460 570 0 0 {name=l625 sig_type=std_logic lab=ib6}
N 1460 650 1460 670 {lab=vss}
C {lab_pin.sym} 1460 670 0 0 {name=l626 sig_type=std_logic lab=vss}
N 1420 620 1400 620 {lab=enb}
C {lab_pin.sym} 1400 620 0 0 {name=l627 sig_type=std_logic lab=enb}
N 1460 620 1480 620 {lab=vss}
C {lab_pin.sym} 1480 620 0 1 {name=l628 sig_type=std_logic lab=vss}
T {WIRE LOADS} 0 700 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 820 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
N 0 790 0 770 {lab=vp}
C {lab_pin.sym} 0 770 0 0 {name=l265 sig_type=std_logic lab=vp}
N 0 850 0 870 {lab=vss}
C {lab_pin.sym} 0 870 0 0 {name=l267 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 820 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
N 160 790 160 770 {lab=vn}
C {lab_pin.sym} 160 770 0 0 {name=l270 sig_type=std_logic lab=vn}
N 160 850 160 870 {lab=vss}
C {lab_pin.sym} 160 870 0 0 {name=l272 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 820 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
N 320 790 320 770 {lab=vc}
C {lab_pin.sym} 320 770 0 0 {name=l275 sig_type=std_logic lab=vc}
N 320 850 320 870 {lab=vss}
C {lab_pin.sym} 320 870 0 0 {name=l277 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 820 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
N 480 790 480 770 {lab=start}
C {lab_pin.sym} 480 770 0 0 {name=l280 sig_type=std_logic lab=start}
N 480 850 480 870 {lab=vss}
C {lab_pin.sym} 480 870 0 0 {name=l282 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 820 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
N 640 790 640 770 {lab=ib0}
C {lab_pin.sym} 640 770 0 0 {name=l285 sig_type=std_logic lab=ib0}
N 640 850 640 870 {lab=vss}
C {lab_pin.sym} 640 870 0 0 {name=l287 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 820 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
N 800 790 800 770 {lab=ib1}
C {lab_pin.sym} 800 770 0 0 {name=l290 sig_type=std_logic lab=ib1}
N 800 850 800 870 {lab=vss}
C {lab_pin.sym} 800 870 0 0 {name=l292 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 820 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
N 960 790 960 770 {lab=ib2}
C {lab_pin.sym} 960 770 0 0 {name=l295 sig_type=std_logic lab=ib2}
N 960 850 960 870 {lab=vss}
C {lab_pin.sym} 960 870 0 0 {name=l297 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 820 0 0 {name=C8 model=cparasitic C=20f spiceprefix=X}
N 1120 790 1120 770 {lab=ib3}
C {lab_pin.sym} 1120 770 0 0 {name=l300 sig_type=std_logic lab=ib3}
N 1120 850 1120 870 {lab=vss}
C {lab_pin.sym} 1120 870 0 0 {name=l302 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 820 0 0 {name=C9 model=cparasitic C=20f spiceprefix=X}
N 1280 790 1280 770 {lab=ib4}
C {lab_pin.sym} 1280 770 0 0 {name=l305 sig_type=std_logic lab=ib4}
N 1280 850 1280 870 {lab=vss}
C {lab_pin.sym} 1280 870 0 0 {name=l307 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 820 0 0 {name=C10 model=cparasitic C=20f spiceprefix=X}
N 1440 790 1440 770 {lab=ib5}
C {lab_pin.sym} 1440 770 0 0 {name=l310 sig_type=std_logic lab=ib5}
N 1440 850 1440 870 {lab=vss}
C {lab_pin.sym} 1440 870 0 0 {name=l312 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 820 0 0 {name=C11 model=cparasitic C=20f spiceprefix=X}
N 1600 790 1600 770 {lab=ib6}
C {lab_pin.sym} 1600 770 0 0 {name=l315 sig_type=std_logic lab=ib6}
N 1600 850 1600 870 {lab=vss}
C {lab_pin.sym} 1600 870 0 0 {name=l317 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 820 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
N 1760 790 1760 770 {lab=enb}
C {lab_pin.sym} 1760 770 0 0 {name=l500 sig_type=std_logic lab=enb}
N 1760 850 1760 870 {lab=vss}
C {lab_pin.sym} 1760 870 0 0 {name=l501 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 820 0 0 {name=C14 model=cparasitic C=3f spiceprefix=X}
N 1920 790 1920 770 {lab=ena}
C {lab_pin.sym} 1920 770 0 0 {name=l502 sig_type=std_logic lab=ena}
N 1920 850 1920 870 {lab=vss}
C {lab_pin.sym} 1920 870 0 0 {name=l503 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2080 820 0 0 {name=C15 model=cparasitic C=2f spiceprefix=X}
N 2080 790 2080 770 {lab=kick}
C {lab_pin.sym} 2080 770 0 0 {name=l504 sig_type=std_logic lab=kick}
N 2080 850 2080 870 {lab=vss}
C {lab_pin.sym} 2080 870 0 0 {name=l505 sig_type=std_logic lab=vss}
