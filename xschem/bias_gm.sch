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
T {BETA MULTIPLIER} -400 -520 0 0 0.40 0.40 {}
T {REXT 2.2 kohm puts about 48 uA in M7, the input-device density at 3.6 mA a half} -400 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 20 -360 0 0 {name=R1
w=1e-6
l=13e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 20 -390 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=s1}
T {Rdeg 3.4 kohm, a shorted REXT gives about 2.6x} 40 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 420 -360 0 0 {name=R2
w=1e-6
l=13e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 420 -390 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 420 -330 0 1 {name=l4 lab=s2}
C {sg13g2_pr/rppd.sym} 820 -360 0 0 {name=R3
w=1e-6
l=13e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 820 -390 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 820 -330 0 1 {name=l6 lab=ps}
C {sg13g2_pr/rppd.sym} 1220 -600 0 0 {name=R41
w=1e-6
l=13e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1220 -630 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 1220 -570 0 1 {name=l8 lab=r41}
C {sg13g2_pr/rppd.sym} 1220 -520 0 0 {name=R42
w=1e-6
l=13e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1220 -550 0 1 {name=l9 lab=r41}
C {lab_pin.sym} 1220 -490 0 1 {name=l10 lab=r42}
C {sg13g2_pr/rppd.sym} 1220 -440 0 0 {name=R43
w=1e-6
l=13e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1220 -470 0 1 {name=l11 lab=r42}
C {lab_pin.sym} 1220 -410 0 1 {name=l12 lab=r43}
C {sg13g2_pr/rppd.sym} 1220 -360 0 0 {name=R44
w=1e-6
l=13e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1220 -390 0 1 {name=l13 lab=r43}
C {lab_pin.sym} 1220 -330 0 1 {name=l14 lab=s4}
C {sg13g2_pr/rppd.sym} 1620 -600 0 0 {name=R51
w=1e-6
l=13e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1620 -630 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1620 -570 0 1 {name=l16 lab=r51}
C {sg13g2_pr/rppd.sym} 1620 -520 0 0 {name=R52
w=1e-6
l=13e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1620 -550 0 1 {name=l17 lab=r51}
C {lab_pin.sym} 1620 -490 0 1 {name=l18 lab=r52}
C {sg13g2_pr/rppd.sym} 1620 -440 0 0 {name=R53
w=1e-6
l=13e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1620 -470 0 1 {name=l19 lab=r52}
C {lab_pin.sym} 1620 -410 0 1 {name=l20 lab=r53}
C {sg13g2_pr/rppd.sym} 1620 -360 0 0 {name=R54
w=1e-6
l=13e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1620 -390 0 1 {name=l21 lab=r53}
C {lab_pin.sym} 1620 -330 0 1 {name=l22 lab=s5}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=M1
l=1e-6
w=40e-6
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -280 0 1 {name=l23 lab=s1}
C {lab_pin.sym} -20 -250 0 0 {name=l24 lab=pg}
C {lab_pin.sym} 20 -220 0 1 {name=l25 lab=vn}
C {lab_pin.sym} 20 -250 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 0 0 {name=M2
l=1e-6
w=40e-6
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -280 0 1 {name=l27 lab=s2}
C {lab_pin.sym} 380 -250 0 0 {name=l28 lab=pg}
C {lab_pin.sym} 420 -220 0 1 {name=l29 lab=pg}
C {lab_pin.sym} 420 -250 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -250 0 0 {name=M3
l=1e-6
w=40e-6
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -280 0 1 {name=l31 lab=ps}
C {lab_pin.sym} 780 -250 0 0 {name=l32 lab=pg}
C {lab_pin.sym} 820 -220 0 1 {name=l33 lab=ig}
C {lab_pin.sym} 820 -250 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -250 0 0 {name=M4
l=1e-6
w=10e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -280 0 1 {name=l35 lab=s4}
C {lab_pin.sym} 1180 -250 0 0 {name=l36 lab=pg}
C {lab_pin.sym} 1220 -220 0 1 {name=l37 lab=ic}
C {lab_pin.sym} 1220 -250 0 1 {name=l38 lab=vdd}
T {one unit on four Rdeg gives ig/4} 1140 -205 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -250 0 0 {name=M5
l=1e-6
w=10e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -280 0 1 {name=l39 lab=s5}
C {lab_pin.sym} 1580 -250 0 0 {name=l40 lab=pg}
C {lab_pin.sym} 1620 -220 0 1 {name=l41 lab=vcb}
C {lab_pin.sym} 1620 -250 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2000 -250 0 0 {name=C1
model=cap_cmim
w=60e-6
l=60e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2000 -280 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2000 -220 0 1 {name=l44 lab=pg}
T {dominant pole, stable with 20 pF on REXT} 2020 -210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=M6
l=0.13e-6
w=5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -80 0 1 {name=l45 lab=vn}
C {lab_pin.sym} -20 -50 0 0 {name=l46 lab=vcb}
C {lab_pin.sym} 20 -20 0 1 {name=l47 lab=d1}
C {lab_pin.sym} 20 -50 0 1 {name=l48 lab=vss}
T {M7 gate taken from the top of its cascode} -60 -5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M7
l=0.13e-6
w=5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 1 {name=l49 lab=d1}
C {lab_pin.sym} -20 100 0 0 {name=l50 lab=vn}
C {lab_pin.sym} 20 130 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l52 lab=vss}
T {one input-device finger at the core density} -60 145 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -50 0 0 {name=M8
l=0.13e-6
w=40e-6
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -80 0 1 {name=l53 lab=pg}
C {lab_pin.sym} 380 -50 0 0 {name=l54 lab=vcb}
C {lab_pin.sym} 420 -20 0 1 {name=l55 lab=d2}
C {lab_pin.sym} 420 -50 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M9
l=0.13e-6
w=40e-6
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 70 0 1 {name=l57 lab=d2}
C {lab_pin.sym} 380 100 0 0 {name=l58 lab=vn}
C {lab_pin.sym} 420 130 0 1 {name=l59 lab=rext}
C {lab_pin.sym} 420 100 0 1 {name=l60 lab=vss}
T {K = 8, cascoded because its DIBL set the supply dependence} 340 145 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -50 0 0 {name=M10
l=0.13e-6
w=5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -80 0 1 {name=l61 lab=vcb}
C {lab_pin.sym} 1580 -50 0 0 {name=l62 lab=vcb}
C {lab_pin.sym} 1620 -20 0 1 {name=l63 lab=sb}
C {lab_pin.sym} 1620 -50 0 1 {name=l64 lab=vss}
T {holds M7 and M9 drains near 0.15 V} 1540 -5 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1620 100 0 0 {name=R6
w=1e-6
l=80e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1620 70 0 1 {name=l65 lab=sb}
C {lab_pin.sym} 1620 130 0 1 {name=l66 lab=vss}
T {START-UP} 740 200 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M11
l=10e-6
w=0.15e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 270 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 820 330 0 1 {name=l69 lab=sx}
C {lab_pin.sym} 820 300 0 1 {name=l70 lab=vdd}
T {weak pull-up, under 1 uA} 740 345 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=M12
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 420 0 1 {name=l71 lab=sx}
C {lab_pin.sym} 780 450 0 0 {name=l72 lab=vcb}
C {lab_pin.sym} 820 480 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 820 450 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 450 0 0 {name=M13
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 420 0 1 {name=l75 lab=pg}
C {lab_pin.sym} 1180 450 0 0 {name=l76 lab=sx}
C {lab_pin.sym} 1220 480 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1220 450 0 1 {name=l78 lab=vss}
T {pulls pg down until vcb is up} 1140 495 0 0 0.25 0.25 {}
