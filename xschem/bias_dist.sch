v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=ig}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=ic}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=mode}
C {opin.sym} -400 -200 0 0 {name=p6 lab=vgp}
C {opin.sym} -400 -160 0 0 {name=p7 lab=vgn}
C {opin.sym} -400 -120 0 0 {name=p8 lab=vcas}
C {opin.sym} -400 -80 0 0 {name=p9 lab=vcon}
C {opin.sym} -400 -40 0 0 {name=p10 lab=vstr}
T {INPUT-GATE REPLICA} -60 -520 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M1
l=0.13e-6
w=60e-6
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=ig}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=vcas}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=xr}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vss}
T {cascode near the core cascode density} -60 -255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M2[12:0]
l=0.13e-6
w=5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -180 0 1 {name=l5 lab=xr}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=ig}
C {lab_pin.sym} 20 -120 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -150 0 1 {name=l8 lab=vss}
T {input-device fingers, one instance each as in layout} -60 -105 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 400 -300 0 0 {name=C1
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 400 -330 0 1 {name=l9 lab=ig}
C {lab_pin.sym} 400 -270 0 1 {name=l10 lab=vss}
C {sg13g2_pr/rhigh.sym} 600 -300 0 0 {name=R1
w=0.5e-6
l=12e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 -330 0 1 {name=l11 lab=ig}
C {lab_pin.sym} 600 -270 0 1 {name=l12 lab=vgp}
T {39 kohm, above 25 kohm at every corner} 620 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 700 -300 0 0 {name=R2
w=0.5e-6
l=12e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 700 -330 0 1 {name=l13 lab=ig}
C {lab_pin.sym} 700 -270 0 1 {name=l14 lab=vgn}
T {CASCODE GATE} 740 -520 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=M3
l=2e-6
w=80e-6
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -430 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 780 -400 0 0 {name=l16 lab=pd}
C {lab_pin.sym} 820 -370 0 1 {name=l17 lab=pd}
C {lab_pin.sym} 820 -400 0 1 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=M4
l=2e-6
w=160e-6
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -430 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l20 lab=pd}
C {lab_pin.sym} 1220 -370 0 1 {name=l21 lab=vcas}
C {lab_pin.sym} 1220 -400 0 1 {name=l22 lab=vdd}
T {wide and undegenerated, 0.1 V below VDD at ss_cold and 1.08 V} 1140 -355 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -150 0 0 {name=M5
l=12e-6
w=5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -180 0 1 {name=l23 lab=pd}
C {lab_pin.sym} 780 -150 0 0 {name=l24 lab=ic}
C {lab_pin.sym} 820 -120 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 820 -150 0 1 {name=l26 lab=vss}
T {long, its drain follows VDD} 740 -105 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -150 0 0 {name=M6
l=12e-6
w=5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 570 -180 0 1 {name=l27 lab=ic}
C {lab_pin.sym} 530 -150 0 0 {name=l28 lab=ic}
C {lab_pin.sym} 570 -120 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 570 -150 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -250 0 0 {name=M7
l=0.13e-6
w=1.05e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -280 0 1 {name=l31 lab=vcas}
C {lab_pin.sym} 1180 -250 0 0 {name=l32 lab=vcas}
C {lab_pin.sym} 1220 -220 0 1 {name=l33 lab=y}
C {lab_pin.sym} 1220 -250 0 1 {name=l34 lab=vss}
T {cascode finger at the core cascode density} 1140 -205 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1220 -100 0 0 {name=R3
w=1e-6
l=150e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1220 -130 0 1 {name=l35 lab=y}
C {lab_pin.sym} 1220 -70 0 1 {name=l36 lab=vss}
T {input drain 0.35 V at ss_cold, 0.4 V at tt} 1240 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -250 0 0 {name=C2
model=cap_cmim
w=80e-6
l=80e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1600 -280 0 1 {name=l37 lab=vcas}
C {lab_pin.sym} 1600 -220 0 1 {name=l38 lab=vss}
T {MODE} 1940 -520 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=M8
l=10e-6
w=0.15e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -430 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1980 -400 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 2020 -370 0 1 {name=l41 lab=mode}
C {lab_pin.sym} 2020 -400 0 1 {name=l42 lab=vdd}
T {weak pull-up, about 1 uA with MODE low} 1940 -355 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -250 0 0 {name=M9
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -280 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1980 -250 0 0 {name=l44 lab=mode}
C {lab_pin.sym} 2020 -220 0 1 {name=l45 lab=modeb}
C {lab_pin.sym} 2020 -250 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -150 0 0 {name=M10
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -180 0 1 {name=l47 lab=modeb}
C {lab_pin.sym} 1980 -150 0 0 {name=l48 lab=mode}
C {lab_pin.sym} 2020 -120 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 2020 -150 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -250 0 0 {name=M11
l=0.13e-6
w=2e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -280 0 1 {name=l51 lab=vcas}
C {lab_pin.sym} 2380 -250 0 0 {name=l52 lab=modeb}
C {lab_pin.sym} 2420 -220 0 1 {name=l53 lab=vcon}
C {lab_pin.sym} 2420 -250 0 1 {name=l54 lab=vdd}
T {inverters run from vcas} 2340 -205 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -150 0 0 {name=M12
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -180 0 1 {name=l55 lab=vcon}
C {lab_pin.sym} 2380 -150 0 0 {name=l56 lab=modeb}
C {lab_pin.sym} 2420 -120 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 2420 -150 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -250 0 0 {name=M13
l=0.13e-6
w=2e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2820 -280 0 1 {name=l59 lab=vcas}
C {lab_pin.sym} 2780 -250 0 0 {name=l60 lab=mode}
C {lab_pin.sym} 2820 -220 0 1 {name=l61 lab=vstr}
C {lab_pin.sym} 2820 -250 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -150 0 0 {name=M14
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 -180 0 1 {name=l63 lab=vstr}
C {lab_pin.sym} 2780 -150 0 0 {name=l64 lab=mode}
C {lab_pin.sym} 2820 -120 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 2820 -150 0 1 {name=l66 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2550 0 0 0 {name=C3
model=cap_cmim
w=80e-6
l=80e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2550 -30 0 1 {name=l67 lab=vcon}
C {lab_pin.sym} 2550 30 0 1 {name=l68 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2950 0 0 0 {name=C4
model=cap_cmim
w=80e-6
l=80e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2950 -30 0 1 {name=l69 lab=vstr}
C {lab_pin.sym} 2950 30 0 1 {name=l70 lab=vss}
