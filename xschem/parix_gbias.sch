v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PARIX GATE BIAS} 0 -600 0 0 0.5 0.5 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -460 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -420 0 0 {name=p3 lab=ib}
C {iopin.sym} -400 -380 0 0 {name=p4 lab=ret}
C {ipin.sym} -400 -340 0 0 {name=p5 lab=ov0}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=ov1}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=ov2}
C {opin.sym} -400 -220 0 0 {name=p8 lab=vg}
C {iopin.sym} -400 -180 0 0 {name=p9 lab=iptat}
T {Every ladder resistor is the rppd unit of the bias block, so one unit at igb is about 9 mV and the ladder keeps the flat I*R of the bias.} 0 -540 0 0 0.2 0.2 {}
T {MIRROR} 0 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -300 0 0 {name=MPD
l=4u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 80 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 -300 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 80 -270 0 1 {name=l3 sig_type=std_logic lab=ib}
C {lab_pin.sym} 80 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {igb diode, 5 uA} 20 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -300 0 0 {name=MPL
l=4u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 400 -330 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 -300 0 0 {name=l6 sig_type=std_logic lab=pf}
C {lab_pin.sym} 400 -270 0 1 {name=l7 sig_type=std_logic lab=t7}
C {lab_pin.sym} 400 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {ladder source, matched to MPD} 340 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 700 -300 0 0 {name=RF[15:0]
w=0.5e-6
l=150e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 700 -330 0 0 {name=l500 sig_type=std_logic lab=ib,rf[14:0]}
C {lab_pin.sym} 700 -270 0 0 {name=l501 sig_type=std_logic lab=rf[14:0],pf}
T {sixteen 0.5 um strips, 1.3 M} 660 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1020 -300 0 0 {name=CF[7:0]
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -270 0 1 {name=l12 sig_type=std_logic lab=pf}
T {10.8 pF gate filter} 980 -250 0 0 0.15 0.15 {}
T {FAST START} 1340 -400 0 0 0.3 0.3 {}
T {The supply ramp lifts tm through CT, and a small copy of ib discharges it. Until then a transmission gate shorts RF, so vg settles with the mirror instead of with the 14 us filter.} 1340 -570 0 0 0.2 0.2 {}
T {tm rests at ground in DC, so the operating point search never sees the gate change state.} 1340 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=MBN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l502 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1380 -300 0 0 {name=l503 sig_type=std_logic lab=tmb}
C {lab_pin.sym} 1420 -270 0 0 {name=l504 sig_type=std_logic lab=pf}
C {lab_pin.sym} 1420 -300 0 0 {name=l505 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -300 0 0 {name=MBP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 -330 0 0 {name=l506 sig_type=std_logic lab=pf}
C {lab_pin.sym} 1660 -300 0 0 {name=l507 sig_type=std_logic lab=tmn}
C {lab_pin.sym} 1700 -270 0 0 {name=l508 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1700 -300 0 0 {name=l509 sig_type=std_logic lab=vdd}
T {both halves, since ib sits mid-rail} 1370 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1960 -300 0 0 {name=CT[1:0]
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1960 -330 0 0 {name=l510 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1960 -270 0 0 {name=l511 sig_type=std_logic lab=tm}
T {2.7 pF, lifts tm with the supply} 1920 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -300 0 0 {name=MTC
l=8u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2260 -330 0 0 {name=l512 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -300 0 0 {name=l513 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2260 -270 0 0 {name=l514 sig_type=std_logic lab=tb}
C {lab_pin.sym} 2260 -300 0 0 {name=l515 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 -300 0 0 {name=MTD
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2540 -330 0 0 {name=l516 sig_type=std_logic lab=tb}
C {lab_pin.sym} 2500 -300 0 0 {name=l517 sig_type=std_logic lab=tb}
C {lab_pin.sym} 2540 -270 0 0 {name=l518 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 -300 0 0 {name=l519 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -300 0 0 {name=MTS
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2820 -330 0 0 {name=l520 sig_type=std_logic lab=tm}
C {lab_pin.sym} 2780 -300 0 0 {name=l521 sig_type=std_logic lab=tb}
C {lab_pin.sym} 2820 -270 0 0 {name=l522 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 -300 0 0 {name=l523 sig_type=std_logic lab=vss}
T {small copy of ib discharges tm} 2210 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 -300 0 0 {name=MTP
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 3100 -330 0 0 {name=l524 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3060 -300 0 0 {name=l525 sig_type=std_logic lab=tm}
C {lab_pin.sym} 3100 -270 0 0 {name=l526 sig_type=std_logic lab=tmn}
C {lab_pin.sym} 3100 -300 0 0 {name=l527 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 -300 0 0 {name=MTN
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 3380 -330 0 0 {name=l528 sig_type=std_logic lab=tmn}
C {lab_pin.sym} 3340 -300 0 0 {name=l529 sig_type=std_logic lab=tm}
C {lab_pin.sym} 3380 -270 0 0 {name=l530 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3380 -300 0 0 {name=l531 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 -300 0 0 {name=MTP2
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 3660 -330 0 0 {name=l532 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3620 -300 0 0 {name=l533 sig_type=std_logic lab=tmn}
C {lab_pin.sym} 3660 -270 0 0 {name=l534 sig_type=std_logic lab=tmb}
C {lab_pin.sym} 3660 -300 0 0 {name=l535 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 -300 0 0 {name=MTN2
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 3940 -330 0 0 {name=l536 sig_type=std_logic lab=tmb}
C {lab_pin.sym} 3900 -300 0 0 {name=l537 sig_type=std_logic lab=tmn}
C {lab_pin.sym} 3940 -270 0 0 {name=l538 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3940 -300 0 0 {name=l539 sig_type=std_logic lab=vss}
T {timer buffer, so both halves switch at mid-supply} 3050 -250 0 0 0.15 0.15 {}
T {The replica current returns into ret, so the mirror gate is filtered near 11 kHz to keep the bias noise off the antenna return.} 0 -200 0 0 0.2 0.2 {}
T {LADDER} 0 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 60 0 0 0 {name=RL7[3:0]
w=1e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 60 -30 0 1 {name=l13 sig_type=std_logic lab=t7,l7[2:0]}
C {lab_pin.sym} 60 30 0 1 {name=l14 sig_type=std_logic lab=l7[2:0],t6}
T {36 mV step} 20 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 380 0 0 0 {name=RL6[3:0]
w=1e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 380 -30 0 1 {name=l15 sig_type=std_logic lab=t6,l6[2:0]}
C {lab_pin.sym} 380 30 0 1 {name=l16 sig_type=std_logic lab=l6[2:0],t5}
T {36 mV step} 340 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=RL5[3:0]
w=1e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 700 -30 0 1 {name=l17 sig_type=std_logic lab=t5,l5[2:0]}
C {lab_pin.sym} 700 30 0 1 {name=l18 sig_type=std_logic lab=l5[2:0],t4}
T {36 mV step} 660 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1020 0 0 0 {name=RL4[3:0]
w=1e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1020 -30 0 1 {name=l19 sig_type=std_logic lab=t4,l4[2:0]}
C {lab_pin.sym} 1020 30 0 1 {name=l20 sig_type=std_logic lab=l4[2:0],t3}
T {36 mV step} 980 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1340 0 0 0 {name=RL3[3:0]
w=1e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1340 -30 0 1 {name=l21 sig_type=std_logic lab=t3,l3[2:0]}
C {lab_pin.sym} 1340 30 0 1 {name=l22 sig_type=std_logic lab=l3[2:0],t2}
T {36 mV step} 1300 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1660 0 0 0 {name=RL2[3:0]
w=1e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1660 -30 0 1 {name=l23 sig_type=std_logic lab=t2,l2[2:0]}
C {lab_pin.sym} 1660 30 0 1 {name=l24 sig_type=std_logic lab=l2[2:0],t1}
T {36 mV step} 1620 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1980 0 0 0 {name=RL1[3:0]
w=1e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1980 -30 0 1 {name=l25 sig_type=std_logic lab=t1,l1[2:0]}
C {lab_pin.sym} 1980 30 0 1 {name=l26 sig_type=std_logic lab=l1[2:0],t0}
T {36 mV step} 1940 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2300 0 0 0 {name=RL0[3:0]
w=1e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2300 -30 0 1 {name=l27 sig_type=std_logic lab=t0,l0[2:0]}
C {lab_pin.sym} 2300 30 0 1 {name=l28 sig_type=std_logic lab=l0[2:0],lo}
T {code 0 step} 2260 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2620 0 0 0 {name=RO[6:0]
w=1e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2620 -30 0 1 {name=l29 sig_type=std_logic lab=lo,o[5:0]}
C {lab_pin.sym} 2620 30 0 1 {name=l30 sig_type=std_logic lab=o[5:0],lp}
C {sg13g2_pr/rppd.sym} 2940 0 0 0 {name=ROH[3:0]
w=1e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2940 -30 0 1 {name=l31 sig_type=std_logic lab=lp}
C {lab_pin.sym} 2940 30 0 1 {name=l32 sig_type=std_logic lab=rep}
T {seven units in series} 2580 50 0 0 0.15 0.15 {}
T {four in parallel for a quarter unit, so 7.25 units make up the replica error at typical} 2900 50 0 0 0.15 0.15 {}
T {REPLICA} 0 150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 250 0 0 {name=MR[3:0]
l=0.26u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 80 220 0 1 {name=l33 sig_type=std_logic lab=rep}
C {lab_pin.sym} 40 250 0 0 {name=l34 sig_type=std_logic lab=rep}
C {lab_pin.sym} 80 280 0 1 {name=l35 sig_type=std_logic lab=ret}
C {lab_pin.sym} 80 250 0 1 {name=l36 sig_type=std_logic lab=vss}
T {four 2/0.26 detector units, 0.84 uA each of the flat share} 20 300 0 0 0.15 0.15 {}
T {PTAT SINK} 340 150 0 0 0.3 0.3 {}
T {The sink takes iptat, a copy of the PTAT share of igb, out of rep. The ladder still carries all of igb, but the replica carries only the flat share, so ret stays flat like vcmp and the DAC unit.} 340 180 0 0 0.2 0.2 {}
T {The sink's noise reaches ret without the mirror filter, so its gate has its own, and the fast-start gates short it as they short RF. Unfiltered, it raised the noise on ret from 3.8 to 4.6 nV/rtHz at typical.} 340 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MPTD
l=8u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l600 sig_type=std_logic lab=iptat}
C {lab_pin.sym} 380 250 0 0 {name=l601 sig_type=std_logic lab=iptat}
C {lab_pin.sym} 420 280 0 1 {name=l602 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 250 0 1 {name=l603 sig_type=std_logic lab=vss}
T {iptat diode, 4/8 for a Vdsat near 0.1 V} 360 300 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 700 250 0 0 {name=RS[15:0]
w=0.5e-6
l=150e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 700 220 0 0 {name=l604 sig_type=std_logic lab=iptat,rs[14:0]}
C {lab_pin.sym} 700 280 0 0 {name=l605 sig_type=std_logic lab=rs[14:0],sf}
T {sixteen 0.5 um strips, 1.3 M} 660 300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1020 250 0 0 {name=CS[3:0]
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=l606 sig_type=std_logic lab=sf}
C {lab_pin.sym} 1020 280 0 1 {name=l607 sig_type=std_logic lab=vss}
T {5.4 pF, 23 kHz gate filter} 980 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 250 0 0 {name=MSN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1420 220 0 0 {name=l608 sig_type=std_logic lab=iptat}
C {lab_pin.sym} 1380 250 0 0 {name=l609 sig_type=std_logic lab=tmb}
C {lab_pin.sym} 1420 280 0 0 {name=l610 sig_type=std_logic lab=sf}
C {lab_pin.sym} 1420 250 0 0 {name=l611 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 250 0 0 {name=MSP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 220 0 0 {name=l612 sig_type=std_logic lab=sf}
C {lab_pin.sym} 1660 250 0 0 {name=l613 sig_type=std_logic lab=tmn}
C {lab_pin.sym} 1700 280 0 0 {name=l614 sig_type=std_logic lab=iptat}
C {lab_pin.sym} 1700 250 0 0 {name=l615 sig_type=std_logic lab=vdd}
T {fast-start gate, as MBN and MBP} 1370 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 250 0 0 {name=MPTS
l=8u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1980 220 0 1 {name=l616 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1940 250 0 0 {name=l617 sig_type=std_logic lab=sf}
C {lab_pin.sym} 1980 280 0 1 {name=l618 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 250 0 1 {name=l619 sig_type=std_logic lab=vss}
T {matched to MPTD, drain at rep near its VDS} 1920 300 0 0 0.15 0.15 {}
T {CODE INVERTERS} 0 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 500 0 0 {name=MIP0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 80 470 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 500 0 0 {name=l38 sig_type=std_logic lab=ov0}
C {lab_pin.sym} 80 530 0 1 {name=l39 sig_type=std_logic lab=ob0}
C {lab_pin.sym} 80 500 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 500 0 0 {name=MIN0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 400 470 0 1 {name=l41 sig_type=std_logic lab=ob0}
C {lab_pin.sym} 360 500 0 0 {name=l42 sig_type=std_logic lab=ov0}
C {lab_pin.sym} 400 530 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 500 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 500 0 0 {name=MIP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 720 470 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 500 0 0 {name=l46 sig_type=std_logic lab=ov1}
C {lab_pin.sym} 720 530 0 1 {name=l47 sig_type=std_logic lab=ob1}
C {lab_pin.sym} 720 500 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 500 0 0 {name=MIN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1040 470 0 1 {name=l49 sig_type=std_logic lab=ob1}
C {lab_pin.sym} 1000 500 0 0 {name=l50 sig_type=std_logic lab=ov1}
C {lab_pin.sym} 1040 530 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 500 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 500 0 0 {name=MIP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1360 470 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 500 0 0 {name=l54 sig_type=std_logic lab=ov2}
C {lab_pin.sym} 1360 530 0 1 {name=l55 sig_type=std_logic lab=ob2}
C {lab_pin.sym} 1360 500 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 500 0 0 {name=MIN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1680 470 0 1 {name=l57 sig_type=std_logic lab=ob2}
C {lab_pin.sym} 1640 500 0 0 {name=l58 sig_type=std_logic lab=ov2}
C {lab_pin.sym} 1680 530 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 500 0 1 {name=l60 sig_type=std_logic lab=vss}
T {SWITCH TREE} 0 650 0 0 0.3 0.3 {}
T {Transmission gates pass taps between 0.45 and 0.9 V, where a lone NMOS would not turn on at slow and cold.} 0 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 800 0 0 {name=MS000N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 80 770 0 1 {name=l61 sig_type=std_logic lab=a0}
C {lab_pin.sym} 40 800 0 0 {name=l62 sig_type=std_logic lab=ob0}
C {lab_pin.sym} 80 830 0 1 {name=l63 sig_type=std_logic lab=t0}
C {lab_pin.sym} 80 800 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 800 0 0 {name=MS000P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 400 770 0 1 {name=l65 sig_type=std_logic lab=t0}
C {lab_pin.sym} 360 800 0 0 {name=l66 sig_type=std_logic lab=ov0}
C {lab_pin.sym} 400 830 0 1 {name=l67 sig_type=std_logic lab=a0}
C {lab_pin.sym} 400 800 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=MS001N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l69 sig_type=std_logic lab=a0}
C {lab_pin.sym} 680 800 0 0 {name=l70 sig_type=std_logic lab=ov0}
C {lab_pin.sym} 720 830 0 1 {name=l71 sig_type=std_logic lab=t1}
C {lab_pin.sym} 720 800 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 800 0 0 {name=MS001P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1040 770 0 1 {name=l73 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1000 800 0 0 {name=l74 sig_type=std_logic lab=ob0}
C {lab_pin.sym} 1040 830 0 1 {name=l75 sig_type=std_logic lab=a0}
C {lab_pin.sym} 1040 800 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 800 0 0 {name=MS010N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1360 770 0 1 {name=l77 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1320 800 0 0 {name=l78 sig_type=std_logic lab=ob0}
C {lab_pin.sym} 1360 830 0 1 {name=l79 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1360 800 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 800 0 0 {name=MS010P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1680 770 0 1 {name=l81 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1640 800 0 0 {name=l82 sig_type=std_logic lab=ov0}
C {lab_pin.sym} 1680 830 0 1 {name=l83 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1680 800 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 800 0 0 {name=MS011N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2000 770 0 1 {name=l85 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1960 800 0 0 {name=l86 sig_type=std_logic lab=ov0}
C {lab_pin.sym} 2000 830 0 1 {name=l87 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2000 800 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 800 0 0 {name=MS011P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2320 770 0 1 {name=l89 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2280 800 0 0 {name=l90 sig_type=std_logic lab=ob0}
C {lab_pin.sym} 2320 830 0 1 {name=l91 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2320 800 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 800 0 0 {name=MS020N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2640 770 0 1 {name=l93 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2600 800 0 0 {name=l94 sig_type=std_logic lab=ob0}
C {lab_pin.sym} 2640 830 0 1 {name=l95 sig_type=std_logic lab=t4}
C {lab_pin.sym} 2640 800 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 800 0 0 {name=MS020P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2960 770 0 1 {name=l97 sig_type=std_logic lab=t4}
C {lab_pin.sym} 2920 800 0 0 {name=l98 sig_type=std_logic lab=ov0}
C {lab_pin.sym} 2960 830 0 1 {name=l99 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2960 800 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 800 0 0 {name=MS021N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 3280 770 0 1 {name=l101 sig_type=std_logic lab=a2}
C {lab_pin.sym} 3240 800 0 0 {name=l102 sig_type=std_logic lab=ov0}
C {lab_pin.sym} 3280 830 0 1 {name=l103 sig_type=std_logic lab=t5}
C {lab_pin.sym} 3280 800 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 800 0 0 {name=MS021P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 3600 770 0 1 {name=l105 sig_type=std_logic lab=t5}
C {lab_pin.sym} 3560 800 0 0 {name=l106 sig_type=std_logic lab=ob0}
C {lab_pin.sym} 3600 830 0 1 {name=l107 sig_type=std_logic lab=a2}
C {lab_pin.sym} 3600 800 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 800 0 0 {name=MS030N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 3920 770 0 1 {name=l109 sig_type=std_logic lab=a3}
C {lab_pin.sym} 3880 800 0 0 {name=l110 sig_type=std_logic lab=ob0}
C {lab_pin.sym} 3920 830 0 1 {name=l111 sig_type=std_logic lab=t6}
C {lab_pin.sym} 3920 800 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4220 800 0 0 {name=MS030P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 4240 770 0 1 {name=l113 sig_type=std_logic lab=t6}
C {lab_pin.sym} 4200 800 0 0 {name=l114 sig_type=std_logic lab=ov0}
C {lab_pin.sym} 4240 830 0 1 {name=l115 sig_type=std_logic lab=a3}
C {lab_pin.sym} 4240 800 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4540 800 0 0 {name=MS031N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 4560 770 0 1 {name=l117 sig_type=std_logic lab=a3}
C {lab_pin.sym} 4520 800 0 0 {name=l118 sig_type=std_logic lab=ov0}
C {lab_pin.sym} 4560 830 0 1 {name=l119 sig_type=std_logic lab=t7}
C {lab_pin.sym} 4560 800 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4860 800 0 0 {name=MS031P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 4880 770 0 1 {name=l121 sig_type=std_logic lab=t7}
C {lab_pin.sym} 4840 800 0 0 {name=l122 sig_type=std_logic lab=ob0}
C {lab_pin.sym} 4880 830 0 1 {name=l123 sig_type=std_logic lab=a3}
C {lab_pin.sym} 4880 800 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1000 0 0 {name=MS100N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 80 970 0 1 {name=l125 sig_type=std_logic lab=b0}
C {lab_pin.sym} 40 1000 0 0 {name=l126 sig_type=std_logic lab=ob1}
C {lab_pin.sym} 80 1030 0 1 {name=l127 sig_type=std_logic lab=a0}
C {lab_pin.sym} 80 1000 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1000 0 0 {name=MS100P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 400 970 0 1 {name=l129 sig_type=std_logic lab=a0}
C {lab_pin.sym} 360 1000 0 0 {name=l130 sig_type=std_logic lab=ov1}
C {lab_pin.sym} 400 1030 0 1 {name=l131 sig_type=std_logic lab=b0}
C {lab_pin.sym} 400 1000 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1000 0 0 {name=MS101N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 720 970 0 1 {name=l133 sig_type=std_logic lab=b0}
C {lab_pin.sym} 680 1000 0 0 {name=l134 sig_type=std_logic lab=ov1}
C {lab_pin.sym} 720 1030 0 1 {name=l135 sig_type=std_logic lab=a1}
C {lab_pin.sym} 720 1000 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1000 0 0 {name=MS101P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1040 970 0 1 {name=l137 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1000 1000 0 0 {name=l138 sig_type=std_logic lab=ob1}
C {lab_pin.sym} 1040 1030 0 1 {name=l139 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1040 1000 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1000 0 0 {name=MS110N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1360 970 0 1 {name=l141 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1320 1000 0 0 {name=l142 sig_type=std_logic lab=ob1}
C {lab_pin.sym} 1360 1030 0 1 {name=l143 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1360 1000 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 1000 0 0 {name=MS110P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1680 970 0 1 {name=l145 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1640 1000 0 0 {name=l146 sig_type=std_logic lab=ov1}
C {lab_pin.sym} 1680 1030 0 1 {name=l147 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1680 1000 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 1000 0 0 {name=MS111N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2000 970 0 1 {name=l149 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1960 1000 0 0 {name=l150 sig_type=std_logic lab=ov1}
C {lab_pin.sym} 2000 1030 0 1 {name=l151 sig_type=std_logic lab=a3}
C {lab_pin.sym} 2000 1000 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1000 0 0 {name=MS111P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2320 970 0 1 {name=l153 sig_type=std_logic lab=a3}
C {lab_pin.sym} 2280 1000 0 0 {name=l154 sig_type=std_logic lab=ob1}
C {lab_pin.sym} 2320 1030 0 1 {name=l155 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2320 1000 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1200 0 0 {name=MS200N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 80 1170 0 1 {name=l157 sig_type=std_logic lab=vg}
C {lab_pin.sym} 40 1200 0 0 {name=l158 sig_type=std_logic lab=ob2}
C {lab_pin.sym} 80 1230 0 1 {name=l159 sig_type=std_logic lab=b0}
C {lab_pin.sym} 80 1200 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1200 0 0 {name=MS200P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 400 1170 0 1 {name=l161 sig_type=std_logic lab=b0}
C {lab_pin.sym} 360 1200 0 0 {name=l162 sig_type=std_logic lab=ov2}
C {lab_pin.sym} 400 1230 0 1 {name=l163 sig_type=std_logic lab=vg}
C {lab_pin.sym} 400 1200 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1200 0 0 {name=MS201N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=l165 sig_type=std_logic lab=vg}
C {lab_pin.sym} 680 1200 0 0 {name=l166 sig_type=std_logic lab=ov2}
C {lab_pin.sym} 720 1230 0 1 {name=l167 sig_type=std_logic lab=b1}
C {lab_pin.sym} 720 1200 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1200 0 0 {name=MS201P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1040 1170 0 1 {name=l169 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1000 1200 0 0 {name=l170 sig_type=std_logic lab=ob2}
C {lab_pin.sym} 1040 1230 0 1 {name=l171 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1040 1200 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {WIRE LOADS} 0 1500 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 60 1600 0 0 {name=CW1
model=cparasitic
C=20f
spiceprefix=X}
C {lab_pin.sym} 60 1570 0 1 {name=l173 sig_type=std_logic lab=vg}
C {lab_pin.sym} 60 1630 0 1 {name=l174 sig_type=std_logic lab=vss}
T {vg} 20 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 380 1600 0 0 {name=CW2
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 380 1570 0 1 {name=l175 sig_type=std_logic lab=rep}
C {lab_pin.sym} 380 1630 0 1 {name=l176 sig_type=std_logic lab=vss}
T {rep} 340 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 700 1600 0 0 {name=CW3
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 700 1570 0 1 {name=l177 sig_type=std_logic lab=pf}
C {lab_pin.sym} 700 1630 0 1 {name=l178 sig_type=std_logic lab=vss}
T {pf} 660 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1020 1600 0 0 {name=CW4
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=l540 sig_type=std_logic lab=tm}
C {lab_pin.sym} 1020 1630 0 0 {name=l541 sig_type=std_logic lab=vss}
T {tm} 980 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1340 1600 0 0 {name=CW5
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 1340 1570 0 0 {name=l620 sig_type=std_logic lab=sf}
C {lab_pin.sym} 1340 1630 0 0 {name=l621 sig_type=std_logic lab=vss}
T {sf} 1300 1650 0 0 0.15 0.15 {}
