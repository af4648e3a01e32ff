v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} -100 -150 0 1 {name=p2 lab=vss}
C {iopin.sym} 220 -170 0 0 {name=p3 lab=rext}
C {opin.sym} 420 -360 0 0 {name=p4 lab=ig}
C {opin.sym} 620 -360 0 0 {name=p5 lab=ic}
T {BETA MULTIPLIER} -100 -700 0 0 0.4 0.4 {}
T {REXT 1.24 kohm holds 0.11 V at 92 uA} -100 -660 0 0 0.25 0.25 {}
N -100 -600 20 -600 {}
N 20 -600 220 -600 {}
N 220 -600 420 -600 {}
N 420 -600 1000 -600 {}
N 1000 -600 1220 -600 {}
N -100 -150 20 -150 {}
N 20 -150 820 -150 {}
N 820 -150 1220 -150 {}
N 1220 -150 1420 -150 {}
C {sg13g2_pr/rppd.sym} 20 -530 0 0 {name=R1
w=3e-6
l=18e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 20 -600 20 -560 {}
N 20 -500 20 -470 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=M1
l=2e-6
w=240e-6
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 220 -530 0 0 {name=R2
w=3e-6
l=18e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 220 -600 220 -560 {}
N 220 -500 220 -470 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -440 0 0 {name=M2
l=2e-6
w=240e-6
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 420 -530 0 0 {name=R3[6:0]
w=3e-6
l=18e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 420 -600 420 -560 {}
N 420 -500 420 -470 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -440 0 0 {name=M3[6:0]
l=2e-6
w=240e-6
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_wire.sym} 20 -485 0 0 {name=l1 lab=s1}
C {lab_wire.sym} 220 -485 0 0 {name=l2 lab=s2}
C {lab_wire.sym} 420 -485 0 0 {name=l3 lab=ps}
T {Rdeg 1.6 kohm bounds a shorted REXT} 30 -545 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 620 -530 0 0 {name=R4[22:0]
w=3e-6
l=18e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 620 -560 0 1 {name=l4 lab=vdd,r4_22,r4_21,r4_20,r4_19,r4_18,r4_17,r4_16,r4_15,r4_14,r4_13,r4_12,r4_11,r4_10,r4_9,r4_8,r4_7,r4_6,r4_5,r4_4,r4_3,r4_2,r4_1}
C {lab_pin.sym} 620 -500 0 1 {name=l5 lab=r4_22,r4_21,r4_20,r4_19,r4_18,r4_17,r4_16,r4_15,r4_14,r4_13,r4_12,r4_11,r4_10,r4_9,r4_8,r4_7,r4_6,r4_5,r4_4,r4_3,r4_2,r4_1,s4}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -440 0 0 {name=M4
l=4e-6
w=30e-6
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -470 0 1 {name=l6 lab=s4}
C {sg13g2_pr/rppd.sym} 820 -530 0 0 {name=R5[22:0]
w=3e-6
l=18e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 820 -560 0 1 {name=l7 lab=vdd,r5_22,r5_21,r5_20,r5_19,r5_18,r5_17,r5_16,r5_15,r5_14,r5_13,r5_12,r5_11,r5_10,r5_9,r5_8,r5_7,r5_6,r5_5,r5_4,r5_3,r5_2,r5_1}
C {lab_pin.sym} 820 -500 0 1 {name=l8 lab=r5_22,r5_21,r5_20,r5_19,r5_18,r5_17,r5_16,r5_15,r5_14,r5_13,r5_12,r5_11,r5_10,r5_9,r5_8,r5_7,r5_6,r5_5,r5_4,r5_3,r5_2,r5_1,s5}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -440 0 0 {name=M5
l=4e-6
w=30e-6
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -470 0 1 {name=l9 lab=s5}
T {23 units of 18 um in series (36.41 kohm} 640 -580 0 0 0.25 0.25 {}
T {against 36.42 kohm for one 420 um body)} 640 -565 0 0 0.25 0.25 {}
T {share the degeneration array} 640 -550 0 0 0.25 0.25 {}
C {lab_pin.sym} 20 -440 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 220 -440 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 420 -440 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 620 -440 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 820 -440 0 1 {name=l14 lab=vdd}
N -20 -440 -20 -390 {}
N 180 -440 180 -390 {}
N 380 -440 380 -390 {}
N 580 -440 580 -390 {}
N 780 -440 780 -390 {}
N -20 -390 180 -390 {}
N 180 -390 220 -390 {}
N 220 -390 380 -390 {}
N 380 -390 580 -390 {}
N 580 -390 780 -390 {}
N 780 -390 1000 -390 {}
N 220 -410 220 -390 {}
N 220 -390 220 -370 {}
C {lab_wire.sym} 100 -390 0 0 {name=l15 lab=pg}
C {sg13g2_pr/cap_cmim.sym} 1000 -440 0 0 {name=C1
model=cap_cmim
w=60e-6
l=60e-6
m=1
spiceprefix=X
}
N 1000 -600 1000 -470 {}
N 1000 -410 1000 -390 {}
T {dominant pole, stable with 20 pF on REXT} 1020 -470 0 0 0.25 0.25 {}
N 420 -410 420 -360 {}
T {seven units feed the 13 replica fingers} 430 -345 0 0 0.25 0.25 {}
N 620 -410 620 -360 {}
T {about 5 uA, long against the supply} 630 -345 0 0 0.25 0.25 {}
N 20 -410 20 -380 {}
N 20 -380 20 -370 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -340 0 0 {name=M6
l=0.5e-6
w=10e-6
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -310 20 -270 {}
C {lab_wire.sym} 20 -290 0 0 {name=l16 lab=d1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 0 {name=M7[11:0]
l=0.13e-6
w=5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -210 20 -150 {}
T {input-device fingers, one instance each as in layout} -60 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -340 0 0 {name=M8
l=0.5e-6
w=20e-6
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 -310 220 -270 {}
C {lab_wire.sym} 220 -290 0 0 {name=l17 lab=d2}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -240 0 0 {name=M9[11:0]
l=0.2e-6
w=25e-6
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 -210 220 -170 {}
T {0.5 um cascodes keep pg off the K device} 240 -330 0 0 0.25 0.25 {}
T {K device at 0.2 um, its lower threshold adds to V(REXT)} 240 -250 0 0 0.25 0.25 {}
C {lab_pin.sym} 20 -340 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 20 -240 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 220 -340 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 220 -240 0 1 {name=l21 lab=vss}
N 20 -380 -60 -380 {}
N -60 -380 -60 -240 {}
N -60 -240 -60 -190 {}
N -60 -190 160 -190 {}
N 160 -190 160 -240 {}
N 160 -240 180 -240 {}
N -60 -240 -20 -240 {}
C {lab_wire.sym} -60 -320 0 0 {name=l22 lab=vn}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -340 0 0 {name=M10
l=0.13e-6
w=5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 -410 820 -380 {}
N 820 -380 820 -370 {}
N 820 -380 780 -380 {}
N 780 -380 780 -340 {}
N 780 -340 780 -300 {}
N -20 -340 -20 -300 {}
N -20 -300 180 -300 {}
N 180 -300 780 -300 {}
N 180 -340 180 -300 {}
C {lab_wire.sym} 700 -300 0 0 {name=l23 lab=vcb}
C {lab_pin.sym} 820 -340 0 1 {name=l24 lab=vss}
N 820 -310 820 -290 {}
C {lab_wire.sym} 820 -300 0 0 {name=l25 lab=sb}
C {sg13g2_pr/rppd.sym} 820 -260 0 0 {name=R6
w=1e-6
l=195e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 820 -230 820 -150 {}
T {M7 and M9 drains near 0.2 V} 840 -250 0 0 0.25 0.25 {}
T {START-UP} 1160 -540 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -440 0 0 {name=M11
l=10e-6
w=0.15e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 -600 1220 -470 {}
C {lab_pin.sym} 1180 -440 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1220 -440 0 1 {name=l27 lab=vdd}
T {weak pull-up, under 1 uA} 1240 -470 0 0 0.25 0.25 {}
N 1220 -410 1220 -390 {}
N 1220 -390 1220 -370 {}
N 1220 -390 1380 -390 {}
N 1380 -390 1380 -340 {}
C {lab_wire.sym} 1300 -390 0 0 {name=l28 lab=sx}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -340 0 0 {name=M12
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -340 0 0 {name=l29 lab=vcb}
C {lab_pin.sym} 1220 -340 0 1 {name=l30 lab=vss}
N 1220 -310 1220 -150 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -340 0 0 {name=M13
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -370 0 1 {name=l31 lab=pg}
C {lab_pin.sym} 1420 -340 0 1 {name=l32 lab=vss}
N 1420 -310 1420 -150 {}
T {pulls pg down until vcb is up} 1440 -330 0 0 0.25 0.25 {}
