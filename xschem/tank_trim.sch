v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LOW-RANGE TRIM} -300 -600 0 0 0.40 0.40 {}
T {The five steered main cascodes of a half are off in the low range and load OUT
with about 99 fF less than when on. Each switch puts that back, so both ranges tune alike.} -300 -560 0 0 0.25 0.25 {}
N -20 -380 -20 -330 {lab=outp}
N -20 -270 -20 -220 {lab=tp}
N -20 -220 -20 -180 {lab=tp}
N -140 -220 -20 -220 {lab=tp}
N -140 -220 -140 -180 {lab=tp}
N -140 -120 -140 -80 {lab=vcon}
N 20 -150 200 -150 {lab=vstr}
N 200 -150 380 -150 {lab=vstr}
N 200 -220 200 -150 {lab=vstr}
N -40 -150 -20 -150 {lab=vss}
N -40 -150 -40 -120 {lab=vss}
N -40 -120 -20 -120 {lab=vss}
N -20 -120 -20 -60 {lab=vss}
N -20 -60 200 -60 {lab=vss}
N 200 -60 420 -60 {lab=vss}
N 200 -60 200 -20 {lab=vss}
N 420 -380 420 -330 {lab=outn}
N 420 -270 420 -220 {lab=tn}
N 420 -220 420 -180 {lab=tn}
N 420 -220 540 -220 {lab=tn}
N 540 -220 540 -180 {lab=tn}
N 420 -150 440 -150 {lab=vss}
N 440 -150 440 -120 {lab=vss}
N 420 -120 440 -120 {lab=vss}
N 420 -120 420 -60 {lab=vss}
N 540 -120 540 -80 {lab=vcon}
C {iopin.sym} -20 -380 3 0 {name=p1 lab=outp}
C {iopin.sym} 420 -380 3 0 {name=p2 lab=outn}
C {ipin.sym} 200 -220 1 0 {name=p3 lab=vstr}
C {ipin.sym} -140 -80 3 0 {name=p5 lab=vcon}
C {iopin.sym} 200 -20 1 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -20 -300 0 0 {name=C1
model=cap_cmim
w=7.8e-6
l=7.8e-6
m=1
spiceprefix=X
}
T {sets the on-off difference} -240 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 1 {name=M1
l=0.13e-6
w=20e-6
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {about 50 ohm on, which adds half a percent
to the tank conductance; off, its drain
junction leaves about 12 fF a side} 40 -135 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} -140 -150 0 1 {name=R1
w=0.5e-6
l=20e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {55 kohm to vcon, which sits at the cascode level
while the switch is off, so the output swing does
not turn the switch on. With the switch on, vcon
is at VSS and no current flows.} -560 -40 0 0 0.25 0.25 {}
C {lab_wire.sym} -80 -220 0 0 {name=l1 lab=tp}
C {sg13g2_pr/cap_cmim.sym} 420 -300 0 0 {name=C2
model=cap_cmim
w=7.8e-6
l=7.8e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=M2
l=0.13e-6
w=20e-6
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 540 -150 0 0 {name=R2
w=0.5e-6
l=20e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_wire.sym} 480 -220 0 0 {name=l2 lab=tn}
C {lab_pin.sym} 540 -80 0 0 {name=l3 lab=vcon}
