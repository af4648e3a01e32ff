v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {main and steering cascodes are identical, so the step is set by the unit count alone} -120 -120 0 0 0.2 0.2 {}
T {40 um carries 0.43 mA near 10 uA/um, low Vgs for headroom at 1.08 V} -120 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {iopin.sym} 20 30 0 0 {name=p1 lab=d}
C {iopin.sym} 20 -30 0 0 {name=p2 lab=out}
C {iopin.sym} 220 -30 0 0 {name=p3 lab=vdd}
C {ipin.sym} -20 0 0 0 {name=p4 lab=gm}
C {ipin.sym} 180 0 0 0 {name=p5 lab=gs}
C {iopin.sym} 100 100 0 0 {name=p6 lab=vss}
C {lab_pin.sym} 220 30 0 0 {name=l1 lab=d}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l3 lab=vss}
