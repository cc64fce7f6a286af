v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PARIX REFERENCES} 0 -600 0 0 0.5 0.5 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -460 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -420 0 0 {name=p3 lab=iref}
C {opin.sym} -400 -380 0 0 {name=p4 lab=ret}
C {opin.sym} -400 -340 0 0 {name=p5 lab=vcmp}
T {Every resistor of the string is the rppd unit of R1 (w 1u, l 7.5u, b 0), so ret and vcmp track R1 and the DAC unit.} 0 -540 0 0 0.2 0.2 {}
T {The gate bias replica returns the flat share of igb, about 3.4 uA, into ret, so the string carries 25 uA and RB sees 28.4 uA in the channel. Both are flat I*R currents, like the DAC unit.} 0 -510 0 0 0.2 0.2 {}
T {MIRROR} 0 -300 0 0 0.3 0.3 {}
T {Each mirror unit drops 0.15 V across its own source resistor. This cuts the noise that the units and the filter resistor put on ret, and the mirror ratio still follows the unit count.} 0 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -200 0 0 {name=MPD[1:0]
l=4u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 80 -230 0 0 {name=l500 sig_type=std_logic lab=sd[1:0]}
C {lab_pin.sym} 40 -200 0 0 {name=l501 sig_type=std_logic lab=iref}
C {lab_pin.sym} 80 -170 0 0 {name=l502 sig_type=std_logic lab=iref}
C {lab_pin.sym} 80 -200 0 0 {name=l503 sig_type=std_logic lab=vdd}
T {two 5 uA units, wide so that iref keeps its headroom} 20 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 60 -50 0 0 {name=RSD[1:0]
w=1e-6
l=112.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 60 -80 0 0 {name=l504 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 -20 0 0 {name=l505 sig_type=std_logic lab=sd[1:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -200 0 0 {name=MPO[4:0]
l=4u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 400 -230 0 0 {name=l506 sig_type=std_logic lab=so[4:0]}
C {lab_pin.sym} 360 -200 0 0 {name=l507 sig_type=std_logic lab=pf}
C {lab_pin.sym} 400 -170 0 0 {name=l508 sig_type=std_logic lab=vcmp}
C {lab_pin.sym} 400 -200 0 0 {name=l509 sig_type=std_logic lab=vdd}
T {five units, 25 uA} 340 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 380 -50 0 0 {name=RSO[4:0]
w=1e-6
l=112.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 380 -80 0 0 {name=l510 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -20 0 0 {name=l511 sig_type=std_logic lab=so[4:0]}
T {30 k each, matched to RSD} 340 0 0 0 0.15 0.15 {}
T {GATE FILTER} 0 -1000 0 0 0.3 0.3 {}
T {The mirror gate is filtered near 6 kHz, since the bias core noise would otherwise reach ret above its budget.} 0 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 -850 0 0 {name=RF[15:0]
w=0.5e-6
l=150e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 60 -880 0 0 {name=l512 sig_type=std_logic lab=iref,rf[14:0]}
C {lab_pin.sym} 60 -820 0 0 {name=l513 sig_type=std_logic lab=rf[14:0],pf}
T {sixteen 0.5 um strips, 1.3 M, low enough that the gate leakage of MPO moves ret by less than 0.5 %} 20 -800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 380 -850 0 0 {name=CF[15:0]
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 380 -880 0 0 {name=l514 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -820 0 0 {name=l515 sig_type=std_logic lab=pf}
T {21.6 pF to vdd, so supply steps reach both gate and source} 340 -800 0 0 0.15 0.15 {}
T {FAST START} 1000 -1000 0 0 0.3 0.3 {}
T {The supply ramp lifts tm through CT, and a small copy of iref discharges it. Until then a transmission gate shorts RF, so ret and vcmp settle with the core instead of with the 28 us filter.} 1000 -970 0 0 0.2 0.2 {}
T {tm rests at ground in DC, so the operating point search never sees the gate change state. On a ramp much slower than 0.1 V/us tm falls soon after the core starts, and the filter then follows the supply by itself.} 1000 -945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -850 0 0 {name=MBN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1080 -880 0 0 {name=l516 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1040 -850 0 0 {name=l517 sig_type=std_logic lab=tmb}
C {lab_pin.sym} 1080 -820 0 0 {name=l518 sig_type=std_logic lab=pf}
C {lab_pin.sym} 1080 -850 0 0 {name=l519 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -850 0 0 {name=MBP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1360 -880 0 0 {name=l520 sig_type=std_logic lab=pf}
C {lab_pin.sym} 1320 -850 0 0 {name=l521 sig_type=std_logic lab=tmn}
C {lab_pin.sym} 1360 -820 0 0 {name=l522 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1360 -850 0 0 {name=l523 sig_type=std_logic lab=vdd}
T {both halves, since iref sits mid-rail} 1030 -800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1620 -850 0 0 {name=CT[1:0]
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1620 -880 0 0 {name=l524 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -820 0 0 {name=l525 sig_type=std_logic lab=tm}
T {2.7 pF, lifts tm with the supply} 1580 -800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -850 0 0 {name=MTC
l=16u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1920 -880 0 0 {name=l526 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 -850 0 0 {name=l527 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1920 -820 0 0 {name=l528 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1920 -850 0 0 {name=l529 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 -850 0 0 {name=MTD
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2200 -880 0 0 {name=l530 sig_type=std_logic lab=tb}
C {lab_pin.sym} 2160 -850 0 0 {name=l531 sig_type=std_logic lab=tb}
C {lab_pin.sym} 2200 -820 0 0 {name=l532 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 -850 0 0 {name=l533 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 -850 0 0 {name=MTS
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2480 -880 0 0 {name=l534 sig_type=std_logic lab=tm}
C {lab_pin.sym} 2440 -850 0 0 {name=l535 sig_type=std_logic lab=tb}
C {lab_pin.sym} 2480 -820 0 0 {name=l536 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 -850 0 0 {name=l537 sig_type=std_logic lab=vss}
T {small copy of iref discharges tm} 1870 -800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 -850 0 0 {name=MTP
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2760 -880 0 0 {name=l538 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 -850 0 0 {name=l539 sig_type=std_logic lab=tm}
C {lab_pin.sym} 2760 -820 0 0 {name=l540 sig_type=std_logic lab=tmn}
C {lab_pin.sym} 2760 -850 0 0 {name=l541 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 -850 0 0 {name=MTN
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 3040 -880 0 0 {name=l542 sig_type=std_logic lab=tmn}
C {lab_pin.sym} 3000 -850 0 0 {name=l543 sig_type=std_logic lab=tm}
C {lab_pin.sym} 3040 -820 0 0 {name=l544 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3040 -850 0 0 {name=l545 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -850 0 0 {name=MTP2
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 3320 -880 0 0 {name=l546 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3280 -850 0 0 {name=l547 sig_type=std_logic lab=tmn}
C {lab_pin.sym} 3320 -820 0 0 {name=l548 sig_type=std_logic lab=tmb}
C {lab_pin.sym} 3320 -850 0 0 {name=l549 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 -850 0 0 {name=MTN2
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 3600 -880 0 0 {name=l550 sig_type=std_logic lab=tmb}
C {lab_pin.sym} 3560 -850 0 0 {name=l551 sig_type=std_logic lab=tmn}
C {lab_pin.sym} 3600 -820 0 0 {name=l552 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3600 -850 0 0 {name=l553 sig_type=std_logic lab=vss}
T {timer buffer, so both halves switch at mid-supply} 2710 -800 0 0 0.15 0.15 {}
T {STRING} 0 100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 60 200 0 0 {name=RT[13:0]
w=1e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 60 170 0 0 {name=l554 sig_type=std_logic lab=vcmp,rt[12:0]}
C {lab_pin.sym} 60 230 0 0 {name=l555 sig_type=std_logic lab=rt[12:0],ret}
T {14 units, the last shunted below} 20 250 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 60 330 0 0 {name=RTS[2:0]
w=1e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 60 300 0 0 {name=l560 sig_type=std_logic lab=rt[0],rts[1:0]}
C {lab_pin.sym} 60 360 0 0 {name=l561 sig_type=std_logic lab=rts[1:0],ret}
T {Three units in series across the last one make the string 13 3/4 units (0.675 V), so vcmp centres near 0.70 V in its window over the corners and the crossings.} 20 380 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 380 200 0 0 {name=RB[4:0]
w=1e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 380 170 0 0 {name=l556 sig_type=std_logic lab=ret}
C {lab_pin.sym} 380 230 0 0 {name=l557 sig_type=std_logic lab=rbm}
C {sg13g2_pr/rppd.sym} 700 200 0 0 {name=RBL[5:0]
w=1e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 700 170 0 0 {name=l558 sig_type=std_logic lab=rbm}
C {lab_pin.sym} 700 230 0 0 {name=l559 sig_type=std_logic lab=vss}
T {a fifth plus a sixth of a unit, 0.73 k, so that ret still centres the trim with 28.4 uA in RB, and its own noise stays near 4 nV/rtHz at 125 C} 340 250 0 0 0.15 0.15 {}
T {DECOUPLING} 0 400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 60 500 0 0 {name=CR[8:0]
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 60 470 0 1 {name=l19 sig_type=std_logic lab=ret}
C {lab_pin.sym} 60 530 0 1 {name=l20 sig_type=std_logic lab=vss}
T {12 pF, RF ground of the antenna} 20 550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 380 500 0 0 {name=CV[1:0]
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 380 470 0 1 {name=l21 sig_type=std_logic lab=vcmp}
C {lab_pin.sym} 380 530 0 1 {name=l22 sig_type=std_logic lab=vss}
T {comparator kick-back} 340 550 0 0 0.15 0.15 {}
T {WIRE LOADS} 0 650 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 60 750 0 0 {name=CW1
model=cparasitic
C=20f
spiceprefix=X}
C {lab_pin.sym} 60 720 0 1 {name=l23 sig_type=std_logic lab=iref}
C {lab_pin.sym} 60 780 0 1 {name=l24 sig_type=std_logic lab=vss}
T {iref} 20 800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 380 750 0 0 {name=CW2
model=cparasitic
C=50f
spiceprefix=X}
C {lab_pin.sym} 380 720 0 1 {name=l25 sig_type=std_logic lab=ret}
C {lab_pin.sym} 380 780 0 1 {name=l26 sig_type=std_logic lab=vss}
T {ret} 340 800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 700 750 0 0 {name=CW3
model=cparasitic
C=20f
spiceprefix=X}
C {lab_pin.sym} 700 720 0 1 {name=l27 sig_type=std_logic lab=vcmp}
C {lab_pin.sym} 700 780 0 1 {name=l28 sig_type=std_logic lab=vss}
T {vcmp} 660 800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1020 750 0 0 {name=CW4
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 1020 720 0 1 {name=l29 sig_type=std_logic lab=pf}
C {lab_pin.sym} 1020 780 0 1 {name=l30 sig_type=std_logic lab=vss}
T {pf} 980 800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1340 750 0 0 {name=CW5
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 1340 720 0 0 {name=l560 sig_type=std_logic lab=tm}
C {lab_pin.sym} 1340 780 0 0 {name=l561 sig_type=std_logic lab=vss}
T {tm} 1300 800 0 0 0.15 0.15 {}
