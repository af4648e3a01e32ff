v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {5 um fingers keep the gate resistance low; 360 um gives Cgs plus Miller near 0.6 pF at 3.4 mA, an effective fT near 12 GHz} -120 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=360u
ng=72
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2
l=0.13u
w=360u
ng=72
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {ipin.sym} -20 0 0 0 {name=p1 lab=gp}
C {ipin.sym} 180 0 0 0 {name=p2 lab=gn}
C {iopin.sym} 20 -30 0 0 {name=p3 lab=dp}
C {iopin.sym} 220 -30 0 0 {name=p4 lab=dn}
C {iopin.sym} 20 30 0 0 {name=p5 lab=sp}
C {iopin.sym} 220 30 0 0 {name=p6 lab=sn}
C {iopin.sym} 100 100 0 0 {name=p7 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l2 lab=vss}
