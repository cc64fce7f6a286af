v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PARIX FEEDBACK DIVIDER} 0 -500 0 0 0.5 0.5 {}
T {Every resistor is the matched rppd unit (w 1 um, l 7.5 um, b 0), so the gain of 100 is a count of units.} 0 -440 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=out}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -250 0 0 {name=R2[98:0]
w=1e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 -280 0 1 {name=l1 sig_type=std_logic lab=out,chain[97:0]}
C {lab_pin.sym} 0 -220 0 1 {name=l2 sig_type=std_logic lab=chain[97:0],inn}
T {R2, 99 units in series from out to inn} -60 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 350 -250 0 0 {name=R1
w=1e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 350 -280 0 1 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 350 -220 0 1 {name=l4 sig_type=std_logic lab=vss}
T {R1, one unit from inn to vss} 290 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -250 0 0 {name=RD[3:0]
w=1e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 700 -280 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 -220 0 1 {name=l6 sig_type=std_logic lab=vss}
T {dummies, two at each end of the array} 640 -200 0 0 0.2 0.2 {}
