v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PARIX READOUT AMPLIFIER} 0 -1400 0 0 0.5 0.5 {}
T {Folded-cascode first stage into an NMOS common-source second stage, Miller compensated.} 0 -1340 0 0 0.2 0.2 {}
T {The first stage folds because the pair sources sit only about 0.6 V above ground.} 0 -1310 0 0 0.2 0.2 {}
T {Every device that carries signal current keeps 50 mV over its saturation voltage at ff, 1.14 V and 125 C with out from 0.25 to 0.70 V.} 0 -1280 0 0 0.2 0.2 {}
T {A self-biased cascode mirror on top could not, so the mirror is a plain diode pair with one cascode on its output side.} 0 -1250 0 0 0.2 0.2 {}
T {Fingers are 20 um wide or less, since each finger is a device to simulate in the extraction.} 0 -1220 0 0 0.2 0.2 {}
C {iopin.sym} -300 -1200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -1160 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -1120 0 0 {name=p3 lab=ib}
C {ipin.sym} -300 -1080 0 0 {name=p4 lab=inp}
C {ipin.sym} -300 -1040 0 0 {name=p5 lab=inn}
C {opin.sym} -300 -1000 0 0 {name=p6 lab=out}
T {BIAS} 0 -1143.0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1000 0 0 {name=MD
l=4u
w=40u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -1000 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -970 0 1 {name=l3 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -1000 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {ib diode, one 10 uA unit} -60 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -1000 0 0 {name=MBN
l=4u
w=40u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 340 -1030 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -1000 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 340 -970 0 1 {name=l7 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 -1000 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {sink bias leg} 260 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -1000 0 0 {name=MBC
l=4u
w=40u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 660 -1030 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -1000 0 0 {name=l10 sig_type=std_logic lab=ib}
C {lab_pin.sym} 660 -970 0 1 {name=l11 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 660 -1000 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {NMOS cascode bias leg} 580 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -1000 0 0 {name=MBF
l=4u
w=40u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 980 -1030 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 -1000 0 0 {name=l14 sig_type=std_logic lab=ib}
C {lab_pin.sym} 980 -970 0 1 {name=l15 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 980 -1000 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {follower sink bias leg} 900 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -740 0 0 {name=MNBN
l=8u
w=60u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 340 -770 0 1 {name=l17 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 300 -740 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 -710 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -740 0 1 {name=l20 sig_type=std_logic lab=vss}
T {sink diode, one NMOS unit, wide so that a sink needs about 0.21 V at ff and 125 C} 260 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 -740 0 0 {name=RC[6:0]
w=1e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 640 -770 0 1 {name=l21 sig_type=std_logic lab=vcn,rcn[5:0]}
C {lab_pin.sym} 640 -710 0 1 {name=l22 sig_type=std_logic lab=rcn[5:0],xc}
T {7 units, s3 midway between the sinks and the pair at ff, 1.14 V, 125 C} 580 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -480 0 0 {name=MNBC
l=2u
w=12u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 660 -510 0 1 {name=l23 sig_type=std_logic lab=xc}
C {lab_pin.sym} 620 -480 0 0 {name=l24 sig_type=std_logic lab=xc}
C {lab_pin.sym} 660 -450 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 -480 0 1 {name=l26 sig_type=std_logic lab=vss}
T {cascode replica, its width trims s3 by less than one unit} 580 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -740 0 0 {name=MNBF
l=0.8u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 980 -770 0 1 {name=l27 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 940 -740 0 0 {name=l28 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 980 -710 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -740 0 1 {name=l30 sig_type=std_logic lab=vss}
T {follower sink diode, in weak inversion} 900 -690 0 0 0.2 0.2 {}
T {INPUT PAIR} 1440.0 -1143.0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -1000 0 0 {name=MT[17:0]
l=4u
w=40u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1620 -1030 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -1000 0 0 {name=l32 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1620 -970 0 1 {name=l33 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1620 -1000 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {tail, 18 units, 180 uA} 1540 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -740 0 0 {name=M1
l=2u
w=240u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1460 -770 0 1 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1420 -740 0 0 {name=l36 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1460 -710 0 1 {name=l37 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1460 -740 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {moderate inversion, area set by flicker noise at 100 kHz, 16 fingers of 15 um for a two-row common centroid} 1380 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -740 0 0 {name=M2
l=2u
w=240u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1780 -770 0 1 {name=l39 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1740 -740 0 0 {name=l40 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1780 -710 0 1 {name=l41 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1780 -740 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {well at vdd lifts the tail by the body effect} 1700 -690 0 0 0.2 0.2 {}
T {FOLDED CASCODE} 2240 -1143.0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -1000 0 0 {name=M9
l=4u
w=60u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2260 -1030 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -1000 0 0 {name=l44 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2260 -970 0 1 {name=l45 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2260 -1000 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {mirror diode, 10 uA, dense so that d1 stays below vdd by its Vsg only} 2180 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -1000 0 0 {name=M10
l=4u
w=60u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2580 -1030 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 -1000 0 0 {name=l48 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2580 -970 0 1 {name=l49 sig_type=std_logic lab=t2}
C {lab_pin.sym} 2580 -1000 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -740 0 0 {name=M12
l=1u
w=160u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2580 -770 0 1 {name=l51 sig_type=std_logic lab=t2}
C {lab_pin.sym} 2540 -740 0 0 {name=l52 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2580 -710 0 1 {name=l53 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2580 -740 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {output cascode on vcn, weak inversion, for gain at d2} 2500 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -480 0 0 {name=M3C
l=8u
w=160u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2260 -510 0 1 {name=l55 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2220 -480 0 0 {name=l56 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2260 -450 0 1 {name=l57 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2260 -480 0 1 {name=l58 sig_type=std_logic lab=vss}
T {NMOS cascodes, 8 um long for ro at 125 C} 2180 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -480 0 0 {name=M4C
l=8u
w=160u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2580 -510 0 1 {name=l59 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2540 -480 0 0 {name=l60 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2580 -450 0 1 {name=l61 sig_type=std_logic lab=s4}
C {lab_pin.sym} 2580 -480 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -220 0 0 {name=M3[9:0]
l=8u
w=60u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2260 -250 0 1 {name=l63 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2220 -220 0 0 {name=l64 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2260 -190 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 -220 0 1 {name=l66 sig_type=std_logic lab=vss}
T {sinks, 10 units, 100 uA, wide for a low saturation voltage, long for ro and flicker} 2180 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -220 0 0 {name=M4[9:0]
l=8u
w=60u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2580 -250 0 1 {name=l67 sig_type=std_logic lab=s4}
C {lab_pin.sym} 2540 -220 0 0 {name=l68 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2580 -190 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 -220 0 1 {name=l70 sig_type=std_logic lab=vss}
T {OUTPUT STAGE} 3200 -1143.0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -1000 0 0 {name=M7[13:0]
l=4u
w=40u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 3220 -1030 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3180 -1000 0 0 {name=l72 sig_type=std_logic lab=ib}
C {lab_pin.sym} 3220 -970 0 1 {name=l73 sig_type=std_logic lab=out}
C {lab_pin.sym} 3220 -1000 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {load, 14 units, 140 uA} 3140 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -480 0 0 {name=M6
l=2u
w=164u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 3220 -510 0 1 {name=l75 sig_type=std_logic lab=out}
C {lab_pin.sym} 3180 -480 0 0 {name=l76 sig_type=std_logic lab=g6}
C {lab_pin.sym} 3220 -450 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 -480 0 1 {name=l78 sig_type=std_logic lab=vss}
T {2 um long for gain at out = 0.25 V, wide so that it stays saturated there when hot} 3140 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3520 -792.0 0 0 {name=CC
model=cap_cmim
w=27u
l=27u
m=1
spiceprefix=X}
C {lab_pin.sym} 3520 -822 0 1 {name=l79 sig_type=std_logic lab=out}
C {lab_pin.sym} 3520 -762 0 1 {name=l80 sig_type=std_logic lab=cz}
T {Cc about 1.1 pF, GBW near 135 MHz at gain 100} 3460 -742.0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3520 -532 0 0 {name=RZ
w=1e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 3520 -562 0 1 {name=l81 sig_type=std_logic lab=cz}
C {lab_pin.sym} 3520 -502 0 1 {name=l82 sig_type=std_logic lab=d2}
T {nulling resistor, one matched unit} 3460 -482 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -740 0 0 {name=MF
l=2.5u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 4220 -770 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4180 -740 0 0 {name=l84 sig_type=std_logic lab=d2}
C {lab_pin.sym} 4220 -710 0 1 {name=l85 sig_type=std_logic lab=g6}
C {lab_pin.sym} 4220 -740 0 1 {name=l86 sig_type=std_logic lab=vss}
T {level shift, sized to keep d2 between the needs of M4C and M12} 4140 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -480 0 0 {name=MFS
l=0.8u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 4220 -510 0 1 {name=l87 sig_type=std_logic lab=g6}
C {lab_pin.sym} 4180 -480 0 0 {name=l88 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 4220 -450 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 -480 0 1 {name=l90 sig_type=std_logic lab=vss}
T {follower sink, 0.8 um long and on its own diode, so that it needs only 0.15 V hot} 4140 -430 0 0 0.2 0.2 {}
