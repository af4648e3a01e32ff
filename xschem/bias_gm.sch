v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=rext}
C {opin.sym} -400 -280 0 0 {name=p4 lab=ig}
C {opin.sym} -400 -240 0 0 {name=p5 lab=ic}
T {BETA MULTIPLIER} -400 -560 0 0 0.40 0.40 {}
T {REXT 1.24 kohm holds 0.11 V at 92 uA} -400 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 20 -460 0 0 {name=R1
w=3e-6
l=18e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 20 -490 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -430 0 1 {name=l2 lab=s1}
T {Rdeg 1.6 kohm bounds a shorted REXT} 40 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -350 0 0 {name=M1
l=2e-6
w=240e-6
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -380 0 1 {name=l3 lab=s1}
C {lab_pin.sym} -20 -350 0 0 {name=l4 lab=pg}
C {lab_pin.sym} 20 -320 0 1 {name=l5 lab=vn}
C {lab_pin.sym} 20 -350 0 1 {name=l6 lab=vdd}
C {sg13g2_pr/rppd.sym} 420 -460 0 0 {name=R2
w=3e-6
l=18e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 420 -490 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 -430 0 1 {name=l8 lab=s2}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -350 0 0 {name=M2
l=2e-6
w=240e-6
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -380 0 1 {name=l9 lab=s2}
C {lab_pin.sym} 380 -350 0 0 {name=l10 lab=pg}
C {lab_pin.sym} 420 -320 0 1 {name=l11 lab=pg}
C {lab_pin.sym} 420 -350 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/rppd.sym} 820 -460 0 0 {name=R3[6:0]
w=3e-6
l=18e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 820 -490 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 820 -430 0 1 {name=l14 lab=ps}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -350 0 0 {name=M3[6:0]
l=2e-6
w=240e-6
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -380 0 1 {name=l15 lab=ps}
C {lab_pin.sym} 780 -350 0 0 {name=l16 lab=pg}
C {lab_pin.sym} 820 -320 0 1 {name=l17 lab=ig}
C {lab_pin.sym} 820 -350 0 1 {name=l18 lab=vdd}
T {seven units feed the 13 replica fingers} 740 -305 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1220 -460 0 0 {name=R4
w=3e-6
l=420e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1220 -490 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 -430 0 1 {name=l20 lab=s4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -350 0 0 {name=M4
l=4e-6
w=30e-6
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -380 0 1 {name=l21 lab=s4}
C {lab_pin.sym} 1180 -350 0 0 {name=l22 lab=pg}
C {lab_pin.sym} 1220 -320 0 1 {name=l23 lab=ic}
C {lab_pin.sym} 1220 -350 0 1 {name=l24 lab=vdd}
T {about 5 uA, long against the supply} 1140 -305 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1620 -460 0 0 {name=R5
w=3e-6
l=420e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1620 -490 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1620 -430 0 1 {name=l26 lab=s5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -350 0 0 {name=M5
l=4e-6
w=30e-6
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -380 0 1 {name=l27 lab=s5}
C {lab_pin.sym} 1580 -350 0 0 {name=l28 lab=pg}
C {lab_pin.sym} 1620 -320 0 1 {name=l29 lab=vcb}
C {lab_pin.sym} 1620 -350 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2000 -350 0 0 {name=C1
model=cap_cmim
w=60e-6
l=60e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2000 -380 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 2000 -320 0 1 {name=l32 lab=pg}
T {dominant pole, stable with 20 pF on REXT} 2020 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=M6
l=0.5e-6
w=10e-6
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -80 0 1 {name=l33 lab=vn}
C {lab_pin.sym} -20 -50 0 0 {name=l34 lab=vcb}
C {lab_pin.sym} 20 -20 0 1 {name=l35 lab=d1}
C {lab_pin.sym} 20 -50 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M7[11:0]
l=0.13e-6
w=5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 1 {name=l37 lab=d1}
C {lab_pin.sym} -20 100 0 0 {name=l38 lab=vn}
C {lab_pin.sym} 20 130 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l40 lab=vss}
T {input-device fingers, one instance each as in layout} -60 145 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -50 0 0 {name=M8
l=0.5e-6
w=20e-6
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -80 0 1 {name=l41 lab=pg}
C {lab_pin.sym} 380 -50 0 0 {name=l42 lab=vcb}
C {lab_pin.sym} 420 -20 0 1 {name=l43 lab=d2}
C {lab_pin.sym} 420 -50 0 1 {name=l44 lab=vss}
T {0.5 um cascodes keep pg off the K device} 340 -5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M9[11:0]
l=0.2e-6
w=25e-6
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 70 0 1 {name=l45 lab=d2}
C {lab_pin.sym} 380 100 0 0 {name=l46 lab=vn}
C {lab_pin.sym} 420 130 0 1 {name=l47 lab=rext}
C {lab_pin.sym} 420 100 0 1 {name=l48 lab=vss}
T {K device at 0.2 um, its lower threshold adds to V(REXT)} 340 145 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -50 0 0 {name=M10
l=0.13e-6
w=5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -80 0 1 {name=l49 lab=vcb}
C {lab_pin.sym} 1580 -50 0 0 {name=l50 lab=vcb}
C {lab_pin.sym} 1620 -20 0 1 {name=l51 lab=sb}
C {lab_pin.sym} 1620 -50 0 1 {name=l52 lab=vss}
C {sg13g2_pr/rppd.sym} 1620 100 0 0 {name=R6
w=1e-6
l=195e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1620 70 0 1 {name=l53 lab=sb}
C {lab_pin.sym} 1620 130 0 1 {name=l54 lab=vss}
T {M7 and M9 drains near 0.2 V} 1540 145 0 0 0.25 0.25 {}
T {START-UP} 740 200 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M11
l=10e-6
w=0.15e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 270 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 820 330 0 1 {name=l57 lab=sx}
C {lab_pin.sym} 820 300 0 1 {name=l58 lab=vdd}
T {weak pull-up, under 1 uA} 740 345 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=M12
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 420 0 1 {name=l59 lab=sx}
C {lab_pin.sym} 780 450 0 0 {name=l60 lab=vcb}
C {lab_pin.sym} 820 480 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 820 450 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 450 0 0 {name=M13
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 420 0 1 {name=l63 lab=pg}
C {lab_pin.sym} 1180 450 0 0 {name=l64 lab=sx}
C {lab_pin.sym} 1220 480 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1220 450 0 1 {name=l66 lab=vss}
T {pulls pg down until vcb is up} 1140 495 0 0 0.25 0.25 {}
