v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -500 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 -460 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -380 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 -340 0 0 {name=p5 lab=inn}
C {opin.sym} -300 -300 0 0 {name=p6 lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -300 0 0 {name=M7
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 -300 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} -20 -270 0 1 {name=l3 sig_type=std_logic lab=lat_p}
C {lab_pin.sym} -20 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=M5
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -330 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -300 0 0 {name=l6 sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 120 -270 0 1 {name=l7 sig_type=std_logic lab=lat_p}
C {lab_pin.sym} 120 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M6
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -330 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -300 0 0 {name=l10 sig_type=std_logic lab=lat_p}
C {lab_pin.sym} 320 -270 0 1 {name=l11 sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 320 -300 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -300 0 0 {name=M8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 460 -330 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -300 0 0 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 460 -270 0 1 {name=l15 sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 460 -300 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -180 0 0 {name=M3
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -210 0 1 {name=l17 sig_type=std_logic lab=lat_p}
C {lab_pin.sym} 80 -180 0 0 {name=l18 sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 120 -150 0 1 {name=l19 sig_type=std_logic lab=fp}
C {lab_pin.sym} 120 -180 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -180 0 0 {name=M4
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -210 0 1 {name=l21 sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 280 -180 0 0 {name=l22 sig_type=std_logic lab=lat_p}
C {lab_pin.sym} 320 -150 0 1 {name=l23 sig_type=std_logic lab=fn}
C {lab_pin.sym} 320 -180 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -60 0 0 {name=M9
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -90 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 -60 0 0 {name=l26 sig_type=std_logic lab=clk}
C {lab_pin.sym} -20 -30 0 1 {name=l27 sig_type=std_logic lab=fp}
C {lab_pin.sym} -20 -60 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -60 0 0 {name=M10
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 460 -90 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -60 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 460 -30 0 1 {name=l31 sig_type=std_logic lab=fn}
C {lab_pin.sym} 460 -60 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=M1
l=0.5u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 30 0 1 {name=l33 sig_type=std_logic lab=fp}
C {lab_pin.sym} 80 60 0 0 {name=l34 sig_type=std_logic lab=gp}
C {lab_pin.sym} 120 90 0 1 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 60 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M2
l=0.5u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 30 0 1 {name=l37 sig_type=std_logic lab=fn}
C {lab_pin.sym} 280 60 0 0 {name=l38 sig_type=std_logic lab=gn}
C {lab_pin.sym} 320 90 0 1 {name=l39 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 60 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 180 0 0 {name=M0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 150 0 1 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 180 0 0 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 210 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 180 0 1 {name=l44 sig_type=std_logic lab=vss}
T {reset switches, minimum length} -200 -360 0 0 0.2 0.2 {}
T {cross pairs at L = 0.5 um, since latch
mismatch dominated the offset at 0.3 um} 140 -380 0 0 0.2 0.2 {}
T {input pair 16 x 0.5 um, 8 fingers:
sigma(dVth) 1.95 mV from the kit's
mismatch model} 360 20 0 0 0.2 0.2 {}
T {small tail: slower common-mode fall, more
integration gain and a shallow loser dip} 240 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -160 0 0 {name=M11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 680 -190 0 1 {name=l45 sig_type=std_logic lab=set}
C {lab_pin.sym} 640 -160 0 0 {name=l46 sig_type=std_logic lab=lat_p}
C {lab_pin.sym} 680 -130 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -160 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -260 0 0 {name=M13
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 680 -290 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -260 0 0 {name=l50 sig_type=std_logic lab=lat_p}
C {lab_pin.sym} 680 -230 0 1 {name=l51 sig_type=std_logic lab=set}
C {lab_pin.sym} 680 -260 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -160 0 0 {name=M12
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 -190 0 1 {name=l53 sig_type=std_logic lab=rst}
C {lab_pin.sym} 740 -160 0 0 {name=l54 sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 780 -130 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 -160 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -260 0 0 {name=M14
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -290 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 -260 0 0 {name=l58 sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 780 -230 0 1 {name=l59 sig_type=std_logic lab=rst}
C {lab_pin.sym} 780 -260 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 -240 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 840 -260 0 0 {name=l61 sig_type=std_logic lab=rst}
C {lab_pin.sym} 840 -220 0 0 {name=l62 sig_type=std_logic lab=qb}
C {lab_pin.sym} 960 -240 0 1 {name=l63 sig_type=std_logic lab=q}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 -120 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 840 -140 0 0 {name=l64 sig_type=std_logic lab=set}
C {lab_pin.sym} 840 -100 0 0 {name=l65 sig_type=std_logic lab=q}
C {lab_pin.sym} 960 -120 0 1 {name=l66 sig_type=std_logic lab=qb}
T {inverters give lat_p and lat_n the same load
whatever q holds, to avoid hysteresis. Their weak
PMOS puts the threshold near 0.4 V, below the
loser's dip, so q never glitches at the clock edge} 620 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 560 20 0 0 {name=R1
w=0.5u
l=34u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 560 -10 0 1 {name=l67 sig_type=std_logic lab=inp}
C {lab_pin.sym} 560 50 0 1 {name=l68 sig_type=std_logic lab=gp}
C {sg13g2_pr/rhigh.sym} 660 20 0 0 {name=R2
w=0.5u
l=34u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 660 -10 0 1 {name=l69 sig_type=std_logic lab=inn}
C {lab_pin.sym} 660 50 0 1 {name=l70 sig_type=std_logic lab=gn}
C {sg13g2_pr/cap_cmim.sym} 560 120 0 0 {name=C1
model=cap_cmim
w=26.0e-6
l=26.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 560 90 0 1 {name=l71 sig_type=std_logic lab=gp}
C {lab_pin.sym} 560 150 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 660 120 0 0 {name=C2
model=cap_cmim
w=26.0e-6
l=26.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 660 90 0 1 {name=l73 sig_type=std_logic lab=gn}
C {lab_pin.sym} 660 150 0 1 {name=l74 sig_type=std_logic lab=vss}
T {100 kOhm and 1 pF on each gate. Kick-back then lands on
equal capacitors and decays slower than the decision,
whatever drives inp and inn} 720 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 40 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 10 0 1 {name=l75 sig_type=std_logic lab=inn}
C {lab_pin.sym} 900 70 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 980 40 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 980 10 0 1 {name=l77 sig_type=std_logic lab=inp}
C {lab_pin.sym} 980 70 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1060 40 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1060 10 0 1 {name=l79 sig_type=std_logic lab=lat_p}
C {lab_pin.sym} 1060 70 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 40 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 10 0 1 {name=l81 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1300 70 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1380 40 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1380 10 0 1 {name=l83 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1380 70 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1140 40 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1140 10 0 1 {name=l85 sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 1140 70 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1220 40 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1220 10 0 1 {name=l87 sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 70 0 1 {name=l88 sig_type=std_logic lab=vss}
T {wire loads} 900 -20 0 0 0.2 0.2 {}
