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
T {The gate bias replica returns its 5 uA igb into ret, so the string carries 15 uA and RB sees 20 uA in the channel.} 0 -510 0 0 0.2 0.2 {}
T {MIRROR} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -200 0 0 {name=MPD[1:0]
l=4u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 80 -230 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 -200 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 80 -170 0 1 {name=l3 sig_type=std_logic lab=iref}
C {lab_pin.sym} 80 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {two 5 uA units, long for low 1/f} 20 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -200 0 0 {name=MPO[2:0]
l=4u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 400 -230 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 -200 0 0 {name=l6 sig_type=std_logic lab=pf}
C {lab_pin.sym} 400 -170 0 1 {name=l7 sig_type=std_logic lab=vcmp}
C {lab_pin.sym} 400 -200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {three units, 15 uA} 340 -150 0 0 0.15 0.15 {}
T {GATE FILTER} 0 -900 0 0 0.3 0.3 {}
T {The mirror gate is filtered near 45 kHz because the bias current noise would otherwise reach ret threefold over budget.} 0 -870 0 0 0.2 0.2 {}
T {Its 3.5 us time constant still lets ret settle before calibration starts.} 0 -845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 -750 0 0 {name=RF[7:0]
w=1e-6
l=150e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 60 -780 0 1 {name=l9 sig_type=std_logic lab=iref,rf[6:0]}
C {lab_pin.sym} 60 -720 0 1 {name=l10 sig_type=std_logic lab=rf[6:0],pf}
T {eight 150 um strips, 320 k} 20 -700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 380 -750 0 0 {name=CF[7:0]
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 380 -780 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -720 0 1 {name=l12 sig_type=std_logic lab=pf}
T {10.8 pF to vdd, so supply steps reach both gate and source} 340 -700 0 0 0.15 0.15 {}
T {STRING} 0 -50 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 60 50 0 0 {name=RT[21:0]
w=1e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 60 20 0 1 {name=l13 sig_type=std_logic lab=vcmp,rt[20:0]}
C {lab_pin.sym} 60 80 0 1 {name=l14 sig_type=std_logic lab=rt[20:0],mid}
T {22 units} 20 100 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 380 50 0 0 {name=RTH[1:0]
w=1e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 380 20 0 1 {name=l15 sig_type=std_logic lab=mid}
C {lab_pin.sym} 380 80 0 1 {name=l16 sig_type=std_logic lab=ret}
T {half unit, vcmp is 22.5 units above ret} 340 100 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 700 50 0 0 {name=RB[1:0]
w=1e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 700 20 0 1 {name=l17 sig_type=std_logic lab=ret}
C {lab_pin.sym} 700 80 0 1 {name=l18 sig_type=std_logic lab=vss}
T {two units in parallel, 1 k} 660 100 0 0 0.15 0.15 {}
T {DECOUPLING} 0 200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 60 300 0 0 {name=CR[8:0]
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 60 270 0 1 {name=l19 sig_type=std_logic lab=ret}
C {lab_pin.sym} 60 330 0 1 {name=l20 sig_type=std_logic lab=vss}
T {12 pF, RF ground of the antenna} 20 350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 380 300 0 0 {name=CV[1:0]
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 380 270 0 1 {name=l21 sig_type=std_logic lab=vcmp}
C {lab_pin.sym} 380 330 0 1 {name=l22 sig_type=std_logic lab=vss}
T {comparator kick-back} 340 350 0 0 0.15 0.15 {}
T {WIRE LOADS} 0 450 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 60 550 0 0 {name=CW1
model=cparasitic
C=20f
spiceprefix=X}
C {lab_pin.sym} 60 520 0 1 {name=l23 sig_type=std_logic lab=iref}
C {lab_pin.sym} 60 580 0 1 {name=l24 sig_type=std_logic lab=vss}
T {iref} 20 600 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 380 550 0 0 {name=CW2
model=cparasitic
C=50f
spiceprefix=X}
C {lab_pin.sym} 380 520 0 1 {name=l25 sig_type=std_logic lab=ret}
C {lab_pin.sym} 380 580 0 1 {name=l26 sig_type=std_logic lab=vss}
T {ret} 340 600 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 700 550 0 0 {name=CW3
model=cparasitic
C=20f
spiceprefix=X}
C {lab_pin.sym} 700 520 0 1 {name=l27 sig_type=std_logic lab=vcmp}
C {lab_pin.sym} 700 580 0 1 {name=l28 sig_type=std_logic lab=vss}
T {vcmp} 660 600 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1020 550 0 0 {name=CW4
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 1020 520 0 1 {name=l29 sig_type=std_logic lab=pf}
C {lab_pin.sym} 1020 580 0 1 {name=l30 sig_type=std_logic lab=vss}
T {pf} 980 600 0 0 0.15 0.15 {}
