v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist caustab"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 100 -40 120 -40 {}
L 4 100 40 120 40 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=rfinp dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=rfinn dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=outp dir=out}
B 5 117.5 37.5 122.5 42.5 {name=outn dir=out}
B 5 -122.5 37.5 -117.5 42.5 {name=mode dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=rext dir=inout}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {rfinp} -95 -87 0 0 0.2 0.2 {}
T {rfinn} -95 -47 0 0 0.2 0.2 {}
T {outp} 95 -47 0 1 0.2 0.2 {}
T {outn} 95 33 0 1 0.2 0.2 {}
T {mode} -95 33 0 0 0.2 0.2 {}
T {rext} -95 73 0 0 0.2 0.2 {}
T {vdd} 5 -115 0 0 0.2 0.2 {}
T {vss} 5 100 0 0 0.2 0.2 {}
T {caustab} -30 -10 0 0 0.3 0.3 {}
T {2.44 GHz LNA} -40 10 0 0 0.2 0.2 {}
T {@name} 105 -135 0 0 0.2 0.2 {}
