v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PARIX DETECTOR} 0 -600 0 0 0.5 0.5 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=rf}
C {ipin.sym} -400 -460 0 0 {name=p2 lab=vg}
C {iopin.sym} -400 -420 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -380 0 0 {name=p4 lab=vss}
T {The drain and the gate are AC grounds at the carrier, so only the source is driven.} 0 -540 0 0 0.2 0.2 {}
T {DETECTOR} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -200 0 0 {name=MD
l=0.26u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 80 -230 0 1 {name=l1 sig_type=std_logic lab=out}
C {lab_pin.sym} 40 -200 0 0 {name=l2 sig_type=std_logic lab=vg}
C {lab_pin.sym} 80 -170 0 1 {name=l3 sig_type=std_logic lab=rf}
C {lab_pin.sym} 80 -200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {2/0.26, the W/L of 1/0.13 with a flatter response over temperature, channel 1.2k to 6k over PVT} 20 -150 0 0 0.15 0.15 {}
T {AC GROUNDS} 0 -50 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 60 50 0 0 {name=CG
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 60 20 0 1 {name=l5 sig_type=std_logic lab=vg}
C {lab_pin.sym} 60 80 0 1 {name=l6 sig_type=std_logic lab=vss}
T {1.35 pF gate ground} 20 100 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 380 50 0 0 {name=CD[5:0]
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 380 20 0 1 {name=l7 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 80 0 1 {name=l8 sig_type=std_logic lab=vss}
T {8.1 pF, 100 ohm at 200 MHz} 340 100 0 0 0.15 0.15 {}
T {WIRE LOADS} 0 200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 60 300 0 0 {name=CW1
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 60 270 0 1 {name=l9 sig_type=std_logic lab=rf}
C {lab_pin.sym} 60 330 0 1 {name=l10 sig_type=std_logic lab=vss}
T {rf} 20 350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 380 300 0 0 {name=CW2
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 380 270 0 1 {name=l11 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 330 0 1 {name=l12 sig_type=std_logic lab=vss}
T {out} 340 350 0 0 0.15 0.15 {}
