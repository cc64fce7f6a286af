v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -440 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -120 0 0 {name=p3 lab=iamp}
C {opin.sym} -400 -80 0 0 {name=p4 lab=igb}
C {opin.sym} -400 -40 0 0 {name=p5 lab=idac}
C {opin.sym} -400 0 0 0 {name=p6 lab=iref}
C {opin.sym} -400 40 0 0 {name=p7 lab=iptat}
C {opin.sym} -400 80 0 0 {name=p8 lab=drive}
C {ipin.sym} -400 120 0 0 {name=p9 lab=pg}
T {Bipolar self-heating is off (selft=0) since the kit model stalls transients at microamp currents, where it would heat a device by 0.02 K.} 0 -370 0 0 0.2 0.2 {}
T {Every resistor is the matched rppd unit (w 1u, l 7.5u, b 0), so I*R of the flat branch is a ratio of units.} 0 -400 0 0 0.2 0.2 {}

T {FLAT I*R CORE} 0 -310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -200 0 0 {name=MPA
l=2u
w=12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 80 -230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 -200 0 0 {name=l2 sig_type=std_logic lab=pg}
C {lab_pin.sym} 80 -170 0 0 {name=l3 sig_type=std_logic lab=a}
C {lab_pin.sym} 80 -200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {12/2, wide so that pg stays above the loop tail at 1.06 V, slow and cold} 30 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -200 0 0 {name=MPB
l=2u
w=12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 360 -230 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -200 0 0 {name=l6 sig_type=std_logic lab=pg}
C {lab_pin.sym} 360 -170 0 0 {name=l7 sig_type=std_logic lab=b}
C {lab_pin.sym} 360 -200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {matched to MPA} 310 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -200 0 0 {name=MPN
l=2u
w=12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 640 -230 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -200 0 0 {name=l10 sig_type=std_logic lab=pg}
C {lab_pin.sym} 640 -170 0 0 {name=l11 sig_type=std_logic lab=nd}
C {lab_pin.sym} 640 -200 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {copy into the NMOS diode} 590 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 900 -200 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx="1 selft=0"}
C {lab_pin.sym} 920 -230 0 0 {name=l13 sig_type=std_logic lab=a}
C {lab_pin.sym} 880 -200 0 0 {name=l14 sig_type=std_logic lab=a}
C {lab_pin.sym} 920 -170 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {one emitter} 870 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1180 -200 0 0 {name=Q2[7:0]
model=npn13G2
spiceprefix=X
Nx="1 selft=0"}
C {lab_pin.sym} 1200 -230 0 0 {name=l17 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1160 -200 0 0 {name=l18 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1200 -170 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 -200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {eight emitters, ratio 8} 1150 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1460 -200 0 0 {name=RA[110:0]
w=1e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1460 -230 0 0 {name=l21 sig_type=std_logic lab=a,ra[109:0]}
C {lab_pin.sym} 1460 -170 0 0 {name=l22 sig_type=std_logic lab=ra[109:0],vss}
T {111 units, VBE/R share of the current} 1430 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1740 -200 0 0 {name=RB[110:0]
w=1e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1740 -230 0 0 {name=l23 sig_type=std_logic lab=b,rb[109:0]}
C {lab_pin.sym} 1740 -170 0 0 {name=l24 sig_type=std_logic lab=rb[109:0],vss}
T {111 units, matched to XRA} 1710 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2020 -200 0 0 {name=R1[14:0]
w=1e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2020 -230 0 0 {name=l25 sig_type=std_logic lab=b,r1[13:0]}
C {lab_pin.sym} 2020 -170 0 0 {name=l26 sig_type=std_logic lab=r1[13:0],r1h}
T {delta-VBE resistor, 15 units} 1990 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2300 -200 0 0 {name=R1H[1:0]
w=1e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2300 -230 0 0 {name=l27 sig_type=std_logic lab=r1h}
C {lab_pin.sym} 2300 -170 0 0 {name=l28 sig_type=std_logic lab=e2}
T {half unit trims the PTAT share for zero slope} 2270 -150 0 0 0.15 0.15 {}

T {LOOP AMPLIFIER} 0 40 0 0 0.3 0.3 {}
T {The amplifier output (drive) and the mirror gates (pg) are two ports, joined one level up, so that a bench can open the loop between them.} 0 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 150 0 0 {name=MO1
l=4u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 80 120 0 0 {name=l29 sig_type=std_logic lab=od}
C {lab_pin.sym} 40 150 0 0 {name=l30 sig_type=std_logic lab=b}
C {lab_pin.sym} 80 180 0 0 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 80 150 0 0 {name=l32 sig_type=std_logic lab=vss}
T {8/4 pair, since its offset moves delta-VBE and so every output} 30 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 150 0 0 {name=MO2
l=4u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 360 120 0 0 {name=l33 sig_type=std_logic lab=drive}
C {lab_pin.sym} 320 150 0 0 {name=l34 sig_type=std_logic lab=a}
C {lab_pin.sym} 360 180 0 0 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 360 150 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 150 0 0 {name=MO3
l=2u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 640 120 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 150 0 0 {name=l38 sig_type=std_logic lab=od}
C {lab_pin.sym} 640 180 0 0 {name=l39 sig_type=std_logic lab=od}
C {lab_pin.sym} 640 150 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {density of MPA, so od sits at pg. Kept small, since od is the loop's second pole} 590 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 150 0 0 {name=MO4
l=2u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 920 120 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 150 0 0 {name=l42 sig_type=std_logic lab=od}
C {lab_pin.sym} 920 180 0 0 {name=l43 sig_type=std_logic lab=drive}
C {lab_pin.sym} 920 150 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 150 0 0 {name=MOT
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1200 120 0 0 {name=l45 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1160 150 0 0 {name=l46 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1200 180 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 150 0 0 {name=l48 sig_type=std_logic lab=vss}
T {quarter of the diode current, so od tracks pg} 1150 200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1460 150 0 0 {name=CP
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1460 120 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 180 0 0 {name=l50 sig_type=std_logic lab=drive}
T {loop dominant pole} 1430 200 0 0 0.15 0.15 {}

T {FLAT OUTPUTS} 0 390 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 500 0 0 {name=MND
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 80 470 0 0 {name=l51 sig_type=std_logic lab=nd}
C {lab_pin.sym} 40 500 0 0 {name=l52 sig_type=std_logic lab=nd}
C {lab_pin.sym} 80 530 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 500 0 0 {name=l54 sig_type=std_logic lab=vss}
T {unit 2/4, long for output resistance} 30 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 500 0 0 {name=MNDAC
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 640 470 0 0 {name=l59 sig_type=std_logic lab=idac}
C {lab_pin.sym} 600 500 0 0 {name=l60 sig_type=std_logic lab=nd}
C {lab_pin.sym} 640 530 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 500 0 0 {name=l62 sig_type=std_logic lab=vss}
T {idac, one unit} 590 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MNREF[1:0]
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l63 sig_type=std_logic lab=iref}
C {lab_pin.sym} 880 500 0 0 {name=l64 sig_type=std_logic lab=nd}
C {lab_pin.sym} 920 530 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 500 0 0 {name=l66 sig_type=std_logic lab=vss}
T {iref, two units} 870 550 0 0 0.15 0.15 {}

T {LADDER CURRENT} 1150 370 0 0 0.3 0.3 {}
T {igb is a flat share from MPLF plus a PTAT share from MPP, so the ladder voltage rises with temperature and makes up most of the VGS - Vth that the replica loses. idac and iref stay flat.} 1150 400 0 0 0.2 0.2 {}
T {Each igb mirror device is a long NMOS under a wide one on the same gate. Both long devices then sit at the same small VDS, so igb follows neither the supply nor the ladder load.} 1150 425 0 0 0.2 0.2 {}
T {The PTAT share is sized for the 2/0.26 replica, whose VGS - Vth loses less with temperature than a 1/0.13 one. The overdrive at code 4 then stays within 3 mV from -40 to 125 C at typical.} 1150 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 540 0 0 {name=MPLF
l=2u
w=8.03u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1200 510 0 0 {name=l500 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 540 0 0 {name=l501 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1200 570 0 0 {name=l502 sig_type=std_logic lab=ngb}
C {lab_pin.sym} 1200 540 0 0 {name=l503 sig_type=std_logic lab=vdd}
T {0.67 of the flat unit, the replica's whole current} 1150 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 590 0 0 {name=MNLD
l=16u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1480 560 0 0 {name=l504 sig_type=std_logic lab=ngs}
C {lab_pin.sym} 1440 590 0 0 {name=l505 sig_type=std_logic lab=ngb}
C {lab_pin.sym} 1480 620 0 0 {name=l506 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 590 0 0 {name=l507 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 510 0 0 {name=MNLDC
l=4u
w=16u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1480 480 0 0 {name=l508 sig_type=std_logic lab=ngb}
C {lab_pin.sym} 1440 510 0 0 {name=l509 sig_type=std_logic lab=ngb}
C {lab_pin.sym} 1480 540 0 0 {name=l510 sig_type=std_logic lab=ngs}
C {lab_pin.sym} 1480 510 0 0 {name=l511 sig_type=std_logic lab=vss}
T {composite diode, long 4/16 under wide 16/4} 1430 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 590 0 0 {name=MNGB
l=16u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1760 560 0 0 {name=l512 sig_type=std_logic lab=igs}
C {lab_pin.sym} 1720 590 0 0 {name=l513 sig_type=std_logic lab=ngb}
C {lab_pin.sym} 1760 620 0 0 {name=l514 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 590 0 0 {name=l515 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 510 0 0 {name=MNGBC
l=4u
w=16u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1760 480 0 0 {name=l516 sig_type=std_logic lab=igb}
C {lab_pin.sym} 1720 510 0 0 {name=l517 sig_type=std_logic lab=ngb}
C {lab_pin.sym} 1760 540 0 0 {name=l518 sig_type=std_logic lab=igs}
C {lab_pin.sym} 1760 510 0 0 {name=l519 sig_type=std_logic lab=vss}
T {flat share of igb, copy of the diode} 1710 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 540 0 0 {name=MPP
l=4u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2040 510 0 0 {name=l600 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 540 0 0 {name=l601 sig_type=std_logic lab=sd}
C {lab_pin.sym} 2040 570 0 0 {name=l602 sig_type=std_logic lab=ngb}
C {lab_pin.sym} 2040 540 0 0 {name=l603 sig_type=std_logic lab=vdd}
T {PTAT share, 0.64 of the Q3 current in MPSD, sized with the 2/0.26 replica} 1990 640 0 0 0.15 0.15 {}

T {PTAT OUTPUT} 1430 740 0 0 0.3 0.3 {}
T {iptat is a copy of the PTAT share of igb. The gate bias sinks it at the replica's top node, so the ladder still carries all of igb while only its flat share returns into ret.} 1430 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 850 0 0 {name=MPPS
l=4u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1480 820 0 0 {name=l700 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 850 0 0 {name=l701 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1480 880 0 0 {name=l702 sig_type=std_logic lab=iptat}
C {lab_pin.sym} 1480 850 0 0 {name=l703 sig_type=std_logic lab=vdd}
T {matched to MPP, so it carries the same PTAT share} 1430 900 0 0 0.15 0.15 {}

T {FLAT START-UP} 0 740 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 60 850 0 0 {name=Q3[7:0]
model=npn13G2
spiceprefix=X
Nx="1 selft=0"}
C {lab_pin.sym} 80 820 0 0 {name=l67 sig_type=std_logic lab=sd}
C {lab_pin.sym} 40 850 0 0 {name=l68 sig_type=std_logic lab=e2}
C {lab_pin.sym} 80 880 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 850 0 0 {name=l70 sig_type=std_logic lab=vss}
T {eight units on e2 copy the Q2 current. The kit draws each emitter's area apart, and a copy of Q1 carried its error twice.} 30 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 850 0 0 {name=MPSD
l=4u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 360 820 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 850 0 0 {name=l72 sig_type=std_logic lab=sd}
C {lab_pin.sym} 360 880 0 0 {name=l73 sig_type=std_logic lab=sd}
C {lab_pin.sym} 360 850 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {2.5/4, long, since MPP copies it into igb} 310 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 850 0 0 {name=MPSM
l=4u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 640 820 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 850 0 0 {name=l76 sig_type=std_logic lab=sd}
C {lab_pin.sym} 640 880 0 0 {name=l77 sig_type=std_logic lab=sy}
C {lab_pin.sym} 640 850 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 850 0 0 {name=MNSP
l=40u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 920 820 0 0 {name=l79 sig_type=std_logic lab=sy}
C {lab_pin.sym} 880 850 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 880 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 850 0 0 {name=l82 sig_type=std_logic lab=vss}
T {weak pull-down, about 0.1 uA} 870 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 850 0 0 {name=MPSI
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1200 820 0 0 {name=l83 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1160 850 0 0 {name=l84 sig_type=std_logic lab=sy}
C {lab_pin.sym} 1200 880 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 850 0 0 {name=l86 sig_type=std_logic lab=vdd}
T {pulls pg down until the core conducts} 1150 900 0 0 0.15 0.15 {}

T {CONSTANT-GM BRANCH} 0 1090 0 0 0.3 0.3 {}
T {The PMOS core runs in weak inversion, so its current is Vt ln 4 / R, PTAT over rppd. That roughly holds the gm of the amplifier's input pair} 0 1130 0 0 0.2 0.2 {}
T {over temperature and keeps iamp within 6.5 to 13.6 uA. A strong-inversion core rose to 17 uA at ff, 125 C and 1.14 V and took the amplifier's headroom.} 0 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1250 0 0 {name=MPG2
l=4u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 80 1220 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 1250 0 0 {name=l88 sig_type=std_logic lab=pgm}
C {lab_pin.sym} 80 1280 0 0 {name=l89 sig_type=std_logic lab=pgm}
C {lab_pin.sym} 80 1250 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {diode, the amplifier's 40/4 PMOS unit} 30 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1250 0 0 {name=MPG1[3:0]
l=4u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 360 1220 0 0 {name=l91 sig_type=std_logic lab=rs}
C {lab_pin.sym} 320 1250 0 0 {name=l92 sig_type=std_logic lab=pgm}
C {lab_pin.sym} 360 1280 0 0 {name=l93 sig_type=std_logic lab=ng}
C {lab_pin.sym} 360 1250 0 0 {name=l94 sig_type=std_logic lab=vdd}
T {four units, K = 4, well at vdd} 310 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 620 1250 0 0 {name=RS[11:0]
w=1e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 620 1220 0 0 {name=l103 sig_type=std_logic lab=vdd,rsc[10:0]}
C {lab_pin.sym} 620 1280 0 0 {name=l104 sig_type=std_logic lab=rsc[10:0],rs}
T {12 units, 2.4 uA at typical} 590 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1250 0 0 {name=MNG1
l=8u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 920 1220 0 0 {name=l95 sig_type=std_logic lab=ng}
C {lab_pin.sym} 880 1250 0 0 {name=l96 sig_type=std_logic lab=ng}
C {lab_pin.sym} 920 1280 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1250 0 0 {name=l98 sig_type=std_logic lab=vss}
T {unit 2/8, long so the mirror ratio holds at 125 C} 870 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1250 0 0 {name=MNG2
l=8u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1200 1220 0 0 {name=l99 sig_type=std_logic lab=pgm}
C {lab_pin.sym} 1160 1250 0 0 {name=l100 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1200 1280 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 1250 0 0 {name=l102 sig_type=std_logic lab=vss}
T {one unit} 1150 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1250 0 0 {name=MNAMP0
l=8u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1480 1220 0 0 {name=l900 sig_type=std_logic lab=iamp}
C {lab_pin.sym} 1440 1250 0 0 {name=l901 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1480 1280 0 0 {name=l902 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 1250 0 0 {name=l903 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 1250 0 0 {name=MNAMP1
l=8u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1760 1220 0 0 {name=l904 sig_type=std_logic lab=iamp}
C {lab_pin.sym} 1720 1250 0 0 {name=l905 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1760 1280 0 0 {name=l906 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 1250 0 0 {name=l907 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1250 0 0 {name=MNAMP2
l=8u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2040 1220 0 0 {name=l908 sig_type=std_logic lab=iamp}
C {lab_pin.sym} 2000 1250 0 0 {name=l909 sig_type=std_logic lab=ng}
C {lab_pin.sym} 2040 1280 0 0 {name=l910 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 1250 0 0 {name=l911 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1250 0 0 {name=MNAMP3
l=8u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2320 1220 0 0 {name=l912 sig_type=std_logic lab=iamp}
C {lab_pin.sym} 2280 1250 0 0 {name=l913 sig_type=std_logic lab=ng}
C {lab_pin.sym} 2320 1280 0 0 {name=l914 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 1250 0 0 {name=l915 sig_type=std_logic lab=vss}
T {iamp, four units with names that a bench can probe} 1430 1300 0 0 0.15 0.15 {}

T {CONSTANT-GM START-UP} 0 1440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1550 0 0 {name=MPSU
l=20u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 80 1520 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 1550 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1580 0 0 {name=l111 sig_type=std_logic lab=sx}
C {lab_pin.sym} 80 1550 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {weak pull-up} 30 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1550 0 0 {name=MNSS
l=8u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 360 1520 0 0 {name=l113 sig_type=std_logic lab=sx}
C {lab_pin.sym} 320 1550 0 0 {name=l114 sig_type=std_logic lab=ng}
C {lab_pin.sym} 360 1580 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1550 0 0 {name=l116 sig_type=std_logic lab=vss}
T {off while ng is low, the core's NMOS unit} 310 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1550 0 0 {name=MNSI
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 640 1520 0 0 {name=l117 sig_type=std_logic lab=pgm}
C {lab_pin.sym} 600 1550 0 0 {name=l118 sig_type=std_logic lab=sx}
C {lab_pin.sym} 640 1580 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1550 0 0 {name=l120 sig_type=std_logic lab=vss}
T {pulls pgm down at power-up} 590 1600 0 0 0.15 0.15 {}

T {WIRE LOADS} 0 1790 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 60 1900 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 60 1870 0 0 {name=l121 sig_type=std_logic lab=pg}
C {lab_pin.sym} 60 1930 0 0 {name=l122 sig_type=std_logic lab=vss}
T {pg} 30 1950 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 340 1900 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 340 1870 0 0 {name=l123 sig_type=std_logic lab=nd}
C {lab_pin.sym} 340 1930 0 0 {name=l124 sig_type=std_logic lab=vss}
T {nd} 310 1950 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 620 1900 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 620 1870 0 0 {name=l125 sig_type=std_logic lab=ng}
C {lab_pin.sym} 620 1930 0 0 {name=l126 sig_type=std_logic lab=vss}
T {ng} 590 1950 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 1900 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 1870 0 0 {name=l127 sig_type=std_logic lab=pgm}
C {lab_pin.sym} 900 1930 0 0 {name=l128 sig_type=std_logic lab=vss}
T {pgm} 870 1950 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1180 1900 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1180 1870 0 0 {name=l129 sig_type=std_logic lab=a}
C {lab_pin.sym} 1180 1930 0 0 {name=l130 sig_type=std_logic lab=vss}
T {a} 1150 1950 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1460 1900 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1460 1870 0 0 {name=l131 sig_type=std_logic lab=b}
C {lab_pin.sym} 1460 1930 0 0 {name=l132 sig_type=std_logic lab=vss}
T {b} 1430 1950 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1740 1900 0 0 {name=CW7
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 1740 1870 0 0 {name=l542 sig_type=std_logic lab=ngb}
C {lab_pin.sym} 1740 1930 0 0 {name=l543 sig_type=std_logic lab=vss}
T {ngb} 1710 1950 0 0 0.15 0.15 {}
