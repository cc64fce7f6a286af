v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PARIX TRIM DAC} 0 -1300 0 0 0.5 0.5 {}
T {Binary groups of one PMOS unit each steer to iout or dump to vss. The dump sits 20 mV from iout,} 0 -1240 0 0 0.2 0.2 {}
T {so the common drain of a group barely moves when its bit changes.} 0 -1210 0 0 0.2 0.2 {}
C {iopin.sym} -300 -1100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -1060 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -1020 0 0 {name=p3 lab=ib}
C {ipin.sym} -300 -980 0 0 {name=p4 lab=t0}
C {ipin.sym} -300 -940 0 0 {name=p5 lab=t1}
C {ipin.sym} -300 -900 0 0 {name=p6 lab=t2}
C {ipin.sym} -300 -860 0 0 {name=p7 lab=t3}
C {ipin.sym} -300 -820 0 0 {name=p8 lab=t4}
C {ipin.sym} -300 -780 0 0 {name=p9 lab=t5}
C {ipin.sym} -300 -740 0 0 {name=p10 lab=half}
C {opin.sym} -300 -700 0 0 {name=p11 lab=iout}
T {UNIT SOURCES} 0 -1043.0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -900 0 0 {name=MD[23:0]
l=16u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 -930 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -900 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -870 0 1 {name=l3 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -900 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {diode, 24 units, so a unit carries 5 uA / 24 = 208 nA} -60 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -900 0 0 {name=MU0
l=16u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 340 -930 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -900 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 340 -870 0 1 {name=l7 sig_type=std_logic lab=c[0]}
C {lab_pin.sym} 340 -900 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {t0, 1 unit} 260 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -900 0 0 {name=MU1[1:0]
l=16u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 660 -930 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -900 0 0 {name=l10 sig_type=std_logic lab=ib}
C {lab_pin.sym} 660 -870 0 1 {name=l11 sig_type=std_logic lab=c[1]}
C {lab_pin.sym} 660 -900 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {t1, 2 units} 580 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -900 0 0 {name=MU2[3:0]
l=16u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 980 -930 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 -900 0 0 {name=l14 sig_type=std_logic lab=ib}
C {lab_pin.sym} 980 -870 0 1 {name=l15 sig_type=std_logic lab=c[2]}
C {lab_pin.sym} 980 -900 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {t2, 4 units} 900 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -900 0 0 {name=MU3[7:0]
l=16u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1300 -930 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 -900 0 0 {name=l18 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1300 -870 0 1 {name=l19 sig_type=std_logic lab=c[3]}
C {lab_pin.sym} 1300 -900 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {t3, 8 units} 1220 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -900 0 0 {name=MU4[15:0]
l=16u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1620 -930 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -900 0 0 {name=l22 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1620 -870 0 1 {name=l23 sig_type=std_logic lab=c[4]}
C {lab_pin.sym} 1620 -900 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {t4, 16 units} 1540 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -900 0 0 {name=MU5[31:0]
l=16u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1940 -930 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 -900 0 0 {name=l26 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1940 -870 0 1 {name=l27 sig_type=std_logic lab=c[5]}
C {lab_pin.sym} 1940 -900 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {t5, 32 units} 1860 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -900 0 0 {name=MH1
l=16u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2260 -930 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -900 0 0 {name=l30 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2260 -870 0 1 {name=l31 sig_type=std_logic lab=hm}
C {lab_pin.sym} 2260 -900 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {half unit, two units in series} 2180 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -640 0 0 {name=MH2
l=16u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2260 -670 0 1 {name=l33 sig_type=std_logic lab=hm}
C {lab_pin.sym} 2220 -640 0 0 {name=l34 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2260 -610 0 1 {name=l35 sig_type=std_logic lab=c[6]}
C {lab_pin.sym} 2260 -640 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -900 0 0 {name=MDU[3:0]
l=16u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2580 -930 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 -900 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 -870 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 -900 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {dummy units at the array ends} 2500 -850 0 0 0.2 0.2 {}
T {Long units in strong inversion keep the unit sigma under 1%.} 0 -588.0 0 0 0.2 0.2 {}
T {STEERING} 0 -523.0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -380 0 0 {name=MSO[6:0]
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 340 -410 0 1 {name=l41 sig_type=std_logic lab=c[6:0]}
C {lab_pin.sym} 300 -380 0 0 {name=l42 sig_type=std_logic lab=tb[6:0]}
C {lab_pin.sym} 340 -350 0 1 {name=l43 sig_type=std_logic lab=iout}
C {lab_pin.sym} 340 -380 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {to iout while the bit is high} 260 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -380 0 0 {name=MSD[6:0]
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 660 -410 0 1 {name=l45 sig_type=std_logic lab=c[6:0]}
C {lab_pin.sym} 620 -380 0 0 {name=l46 sig_type=std_logic lab=td[6:0]}
C {lab_pin.sym} 660 -350 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 -380 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {to the dump while the bit is low} 580 -330 0 0 0.2 0.2 {}
T {COMPLEMENTS} 1280 -523.0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -380 0 0 {name=MPI[6:0]
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1300 -410 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 -380 0 0 {name=l50 sig_type=std_logic lab=half,t5,t4,t3,t2,t1,t0}
C {lab_pin.sym} 1300 -350 0 1 {name=l51 sig_type=std_logic lab=tb[6:0]}
C {lab_pin.sym} 1300 -380 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {first inverter gives tb} 1220 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -120 0 0 {name=MNI[6:0]
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1300 -150 0 1 {name=l53 sig_type=std_logic lab=tb[6:0]}
C {lab_pin.sym} 1260 -120 0 0 {name=l54 sig_type=std_logic lab=half,t5,t4,t3,t2,t1,t0}
C {lab_pin.sym} 1300 -90 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -120 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -380 0 0 {name=MPD[6:0]
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1620 -410 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -380 0 0 {name=l58 sig_type=std_logic lab=tb[6:0]}
C {lab_pin.sym} 1620 -350 0 1 {name=l59 sig_type=std_logic lab=td[6:0]}
C {lab_pin.sym} 1620 -380 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {second inverter gives td, one gate later} 1540 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -120 0 0 {name=MND[6:0]
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1620 -150 0 1 {name=l61 sig_type=std_logic lab=td[6:0]}
C {lab_pin.sym} 1580 -120 0 0 {name=l62 sig_type=std_logic lab=tb[6:0]}
C {lab_pin.sym} 1620 -90 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -120 0 1 {name=l64 sig_type=std_logic lab=vss}
