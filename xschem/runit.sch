v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {8 um wide so that the unshared heads stay below 15% of the unit} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1
w=8e-6
l=1.6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {iopin.sym} 0 -30 0 0 {name=p1 lab=p}
C {iopin.sym} 0 30 0 0 {name=p2 lab=m}
C {iopin.sym} -80 -60 0 0 {name=p3 lab=vss}
