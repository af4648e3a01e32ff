v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {caustab.sym} 0 0 0 0 {name=xlna}
C {lab_pin.sym} -120 -80 0 0 {name=l1 lab=net_rfinp}
C {lab_pin.sym} -120 -40 0 0 {name=l2 lab=net_rfinn}
C {lab_pin.sym} 120 -40 0 1 {name=l3 lab=net_outp}
C {lab_pin.sym} 120 40 0 1 {name=l4 lab=net_outn}
C {lab_pin.sym} -120 40 0 0 {name=l5 lab=net_mode}
C {lab_pin.sym} -120 80 0 0 {name=l6 lab=net_rext}
C {lab_pin.sym} 0 -140 3 0 {name=l7 lab=net_vdd}
C {lab_pin.sym} 0 140 1 0 {name=l8 lab=net_vss}
