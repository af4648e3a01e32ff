v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=vstr}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=vcon}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vss}
T {LOW-RANGE TRIM} -60 -520 0 0 0.40 0.40 {}
T {The five steered main cascodes of a half are off in the low range and load OUT with about 99 fF less than when on. Each switch puts that back, so both ranges tune alike.} -60 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=C1
model=cap_cmim
w=7.8e-6
l=7.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 -330 0 1 {name=l1 lab=outp}
C {lab_pin.sym} 0 -270 0 1 {name=l2 lab=tp}
T {sets the on-off difference} 20 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M1
l=0.13e-6
w=20e-6
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -180 0 1 {name=l3 lab=tp}
C {lab_pin.sym} -20 -150 0 0 {name=l4 lab=vstr}
C {lab_pin.sym} 20 -120 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 20 -150 0 1 {name=l6 lab=vss}
T {about 50 ohm on, which adds half a percent to the tank conductance; off, its drain junction leaves about 12 fF a side} -60 -105 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 400 -300 0 0 {name=C2
model=cap_cmim
w=7.8e-6
l=7.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 400 -330 0 1 {name=l7 lab=outn}
C {lab_pin.sym} 400 -270 0 1 {name=l8 lab=tn}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=M2
l=0.13e-6
w=20e-6
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -180 0 1 {name=l9 lab=tn}
C {lab_pin.sym} 380 -150 0 0 {name=l10 lab=vstr}
C {lab_pin.sym} 420 -120 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 -150 0 1 {name=l12 lab=vss}
C {sg13g2_pr/rhigh.sym} 200 -150 0 0 {name=R1
w=0.5e-6
l=20e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -180 0 1 {name=l13 lab=tp}
C {lab_pin.sym} 200 -120 0 1 {name=l14 lab=vcon}
T {55 kohm to vcon, which sits at the cascode level while the switch is off, so the output swing does not turn the switch on. With the switch on, vcon is at VSS and no current flows.} 220 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 600 -150 0 0 {name=R2
w=0.5e-6
l=20e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 -180 0 1 {name=l15 lab=tn}
C {lab_pin.sym} 600 -120 0 1 {name=l16 lab=vcon}
