v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -700 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 0 0 1 {name=p2 lab=vss}
C {ipin.sym} 80 -330 0 0 {name=p3 lab=ig}
C {ipin.sym} 680 -360 0 0 {name=p4 lab=ic}
C {ipin.sym} 1800 -450 0 0 {name=p5 lab=mode}
C {opin.sym} 460 -110 0 0 {name=p6 lab=vgp}
C {opin.sym} 560 -110 0 0 {name=p7 lab=vgn}
C {opin.sym} 4900 -620 0 0 {name=p8 lab=vcas}
C {opin.sym} 2420 -380 0 0 {name=p9 lab=vcon}
C {opin.sym} 2720 -380 0 0 {name=p10 lab=vstr}
N 220 -220 220 -175 {lab=xr}
N 220 -175 220 -130 {lab=xr}
N 220 -70 220 0 {lab=vss}
N 220 -100 240 -100 {lab=vss}
N 240 -100 240 0 {lab=vss}
N 220 -250 240 -250 {lab=vss}
N 240 -250 240 -100 {lab=vss}
N 160 -250 180 -250 {lab=vref}
N 220 -280 220 -330 {lab=ig}
N 120 -330 120 -100 {lab=ig}
N 120 -100 180 -100 {lab=ig}
N 80 -330 560 -330 {lab=ig}
N 360 -230 360 -330 {lab=ig}
N 460 -230 460 -330 {lab=ig}
N 560 -230 560 -330 {lab=ig}
N 360 -170 360 0 {lab=vss}
N 460 -170 460 -110 {lab=vgp}
N 560 -170 560 -110 {lab=vgn}
N 780 -300 880 -300 {lab=ic}
N 740 -330 740 -360 {lab=ic}
N 740 -360 830 -360 {lab=ic}
N 830 -360 830 -300 {lab=ic}
N 680 -360 740 -360 {lab=ic}
N 740 -270 740 0 {lab=vss}
N 740 -300 720 -300 {lab=vss}
N 720 -300 720 0 {lab=vss}
N 920 -270 920 0 {lab=vss}
N 920 -300 940 -300 {lab=vss}
N 940 -300 940 0 {lab=vss}
N 960 -550 1080 -550 {lab=pd}
N 1010 -500 1200 -500 {lab=pd}
N 1200 -500 1200 -550 {lab=pd}
N 1200 -550 1220 -550 {lab=pd}
N 920 -520 920 -330 {lab=pd}
N 920 -490 1010 -490 {lab=pd}
N 1010 -490 1010 -550 {lab=pd}
N 920 -580 920 -700 {lab=vdd}
N 920 -550 900 -550 {lab=vdd}
N 900 -550 900 -700 {lab=vdd}
N 1120 -580 1120 -700 {lab=vdd}
N 1120 -550 1140 -550 {lab=vdd}
N 1140 -550 1140 -700 {lab=vdd}
N 1260 -580 1260 -700 {lab=vdd}
N 1260 -550 1280 -550 {lab=vdd}
N 1280 -550 1280 -700 {lab=vdd}
N 1120 -520 1120 -470 {lab=vref}
N 1260 -520 1260 -470 {lab=vref}
N 1400 -410 1400 -470 {lab=vref}
N 1360 -380 1340 -380 {lab=vref}
N 1340 -380 1340 -440 {lab=vref}
N 1340 -440 1400 -440 {lab=vref}
N 1400 -350 1400 -315 {lab=y}
N 1400 -315 1400 -280 {lab=y}
N 1400 -220 1400 0 {lab=vss}
N 1400 -380 1420 -380 {lab=vss}
N 1420 -380 1420 0 {lab=vss}
N 1120 -470 1640 -470 {lab=vref}
N 1640 -330 1640 -470 {lab=vref}
N 1640 -270 1640 0 {lab=vss}
N 1920 -580 1920 -700 {lab=vdd}
N 1920 -550 1940 -550 {lab=vdd}
N 1940 -550 1940 -700 {lab=vdd}
N 1880 -550 1860 -550 {lab=vss}
N 1860 -550 1860 0 {lab=vss}
N 1920 -520 1920 -450 {lab=mode}
N 2080 -520 2080 -330 {lab=modeb}
N 2040 -550 2020 -550 {lab=mode}
N 2020 -550 2020 -300 {lab=mode}
N 2020 -300 2040 -300 {lab=mode}
N 1800 -450 2020 -450 {lab=mode}
N 2280 -520 2280 -330 {lab=vcon}
N 2240 -550 2220 -550 {lab=modeb}
N 2220 -550 2220 -300 {lab=modeb}
N 2220 -300 2240 -300 {lab=modeb}
N 2080 -425 2220 -425 {lab=modeb}
N 2580 -520 2580 -330 {lab=vstr}
N 2540 -550 2520 -550 {lab=mode}
N 2520 -550 2520 -300 {lab=mode}
N 2520 -300 2540 -300 {lab=mode}
N 2020 -450 2520 -450 {lab=mode}
N 2080 -550 2100 -550 {lab=vdd}
N 2100 -550 2100 -700 {lab=vdd}
N 2280 -550 2300 -550 {lab=vdd}
N 2300 -550 2300 -700 {lab=vdd}
N 2580 -550 2600 -550 {lab=vdd}
N 2600 -550 2600 -700 {lab=vdd}
N 2080 -270 2080 0 {lab=vss}
N 2080 -300 2100 -300 {lab=vss}
N 2100 -300 2100 0 {lab=vss}
N 2280 -270 2280 0 {lab=vss}
N 2280 -300 2300 -300 {lab=vss}
N 2300 -300 2300 0 {lab=vss}
N 2580 -270 2580 0 {lab=vss}
N 2580 -300 2600 -300 {lab=vss}
N 2600 -300 2600 0 {lab=vss}
N 2080 -580 2080 -700 {lab=vdd}
N 2280 -580 2280 -620 {lab=vcas}
N 2580 -580 2580 -620 {lab=vcas}
N 2280 -380 2380 -380 {lab=vcon}
N 2380 -380 2380 -230 {lab=vcon}
N 2580 -380 2680 -380 {lab=vstr}
N 2680 -380 2680 -230 {lab=vstr}
N 2380 -170 2380 0 {lab=vss}
N 2680 -170 2680 0 {lab=vss}
N 2380 -380 2420 -380 {lab=vcon}
N 2680 -380 2720 -380 {lab=vstr}
N 3160 -450 3240 -450 {lab=vrep}
N 3200 -390 3360 -390 {lab=vrep}
N 3360 -390 3360 -450 {lab=vrep}
N 3360 -450 3380 -450 {lab=vrep}
N 3120 -420 3120 -280 {lab=vrep}
N 3120 -390 3200 -390 {lab=vrep}
N 3200 -390 3200 -450 {lab=vrep}
N 3280 -420 3280 -280 {lab=fd}
N 3420 -420 3420 -280 {lab=fd}
N 3280 -350 3420 -350 {lab=fd}
N 3120 -480 3120 -520 {lab=vref}
N 3280 -480 3280 -620 {lab=vcas}
N 3420 -480 3420 -620 {lab=vcas}
N 3160 -250 3160 -200 {lab=ic}
N 3240 -250 3240 -200 {lab=ic}
N 3380 -250 3380 -200 {lab=ic}
N 3160 -200 3380 -200 {lab=ic}
N 3380 -200 3500 -200 {lab=ic}
N 3120 -450 3100 -450 {lab=vdd}
N 3100 -450 3100 -700 {lab=vdd}
N 3280 -450 3300 -450 {lab=vdd}
N 3300 -450 3300 -700 {lab=vdd}
N 3420 -450 3440 -450 {lab=vdd}
N 3440 -450 3440 -700 {lab=vdd}
N 3120 -220 3120 0 {lab=vss}
N 3120 -250 3100 -250 {lab=vss}
N 3100 -250 3100 0 {lab=vss}
N 3280 -220 3280 0 {lab=vss}
N 3280 -250 3300 -250 {lab=vss}
N 3300 -250 3300 0 {lab=vss}
N 3420 -220 3420 0 {lab=vss}
N 3420 -250 3440 -250 {lab=vss}
N 3440 -250 3440 0 {lab=vss}
N 3820 -550 3920 -550 {lab=vshift}
N 3860 -500 4060 -500 {lab=vshift}
N 4060 -500 4060 -550 {lab=vshift}
N 4060 -550 4080 -550 {lab=vshift}
N 3780 -490 3860 -490 {lab=vshift}
N 3860 -490 3860 -550 {lab=vshift}
N 3780 -520 3780 -330 {lab=vshift}
N 3780 -270 3780 0 {lab=vss}
N 3960 -520 3960 -380 {lab=vpass}
N 3960 -320 3960 -290 {lab=fd}
N 4120 -520 4120 -330 {lab=nshift}
N 4160 -300 4240 -300 {lab=nshift}
N 4120 -400 4200 -400 {lab=nshift}
N 4200 -400 4200 -300 {lab=nshift}
N 4280 -330 4280 -380 {lab=fd}
N 3780 -580 3780 -700 {lab=vdd}
N 3780 -550 3760 -550 {lab=vdd}
N 3760 -550 3760 -700 {lab=vdd}
N 3960 -580 3960 -700 {lab=vdd}
N 3960 -550 3980 -550 {lab=vdd}
N 3980 -550 3980 -700 {lab=vdd}
N 4120 -580 4120 -700 {lab=vdd}
N 4120 -550 4140 -550 {lab=vdd}
N 4140 -550 4140 -700 {lab=vdd}
N 4120 -270 4120 0 {lab=vss}
N 4120 -300 4100 -300 {lab=vss}
N 4100 -300 4100 0 {lab=vss}
N 4280 -270 4280 0 {lab=vss}
N 4280 -300 4300 -300 {lab=vss}
N 4300 -300 4300 0 {lab=vss}
N 3960 -450 4560 -450 {lab=vpass}
N 4560 -450 4560 -550 {lab=vpass}
N 4560 -550 4620 -550 {lab=vpass}
N 4500 -450 4500 -380 {lab=vpass}
N 4500 -320 4500 -275 {lab=comp}
N 4500 -275 4500 -230 {lab=comp}
N 4500 -170 4500 -130 {lab=vdd}
N 4500 -130 4440 -130 {lab=vdd}
N 4440 -130 4440 -700 {lab=vdd}
N 4660 -580 4660 -700 {lab=vdd}
N 4660 -550 4680 -550 {lab=vdd}
N 4680 -550 4680 -700 {lab=vdd}
N 4660 -520 4660 -480 {lab=vcas}
N 4660 -480 4740 -480 {lab=vcas}
N 4740 -480 4740 -620 {lab=vcas}
N 4840 -330 4840 -620 {lab=vcas}
N 4840 -270 4840 0 {lab=vss}
N 2280 -620 4900 -620 {lab=vcas}
N 0 -700 4900 -700 {lab=vdd}
N 0 0 4900 0 {lab=vss}
T {INPUT-GATE REPLICA} 60 -780 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -250 0 0 {name=M1
l=0.13e-6
w=60e-6
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M2[12:0]
l=0.13e-6
w=5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {cascode near the core cascode density} 250 -290 0 0 0.25 0.25 {}
T {input-device fingers, one instance each as in layout} 250 -60 0 0 0.25 0.25 {}
C {lab_wire.sym} 220 -175 0 0 {name=l1 lab=xr}
C {lab_pin.sym} 160 -250 0 0 {name=l2 lab=vref}
C {sg13g2_pr/cap_cmim.sym} 360 -200 0 0 {name=C1
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 460 -200 0 0 {name=R1
w=0.5e-6
l=12e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 560 -200 0 0 {name=R2
w=0.5e-6
l=12e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {39 kohm, above 25 kohm at every corner} 380 -160 0 0 0.25 0.25 {}
T {CASCODE GATE} 700 -780 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -300 0 1 {name=M6
l=12e-6
w=5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=M5
l=12e-6
w=5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {long, its drain follows VDD} 950 -290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -550 0 1 {name=M3
l=2e-6
w=80e-6
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -550 0 0 {name=M4
l=2e-6
w=160e-6
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -550 0 0 {name=M15
l=2e-6
w=80e-6
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {wide and undegenerated, 0.1 V below VDD at ss_cold and 1.08 V} 1080 -660 0 0 0.25 0.25 {}
T {one more unit into vref, for the replica} 1290 -540 0 0 0.25 0.25 {}
C {lab_wire.sym} 1010 -490 0 0 {name=l3 lab=pd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -380 0 0 {name=M7
l=0.13e-6
w=1.05e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {cascode finger at the core cascode density, sets vref} 1430 -390 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1400 -250 0 0 {name=R3
w=1e-6
l=150e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {input drain 0.35 V at ss_cold, 0.4 V at tt} 1430 -260 0 0 0.25 0.25 {}
C {lab_wire.sym} 1400 -470 0 0 {name=l4 lab=vref}
C {lab_wire.sym} 1400 -315 0 0 {name=l5 lab=y}
C {sg13g2_pr/cap_cmim.sym} 1640 -300 0 0 {name=C2[1:0]
model=cap_cmim
w=80e-6
l=40e-6
m=1
spiceprefix=X
}
T {two 80u x 40u halves, each under the kit's 5625 um2 a MIM device} 1650 -140 0 0 0.25 0.25 {}
T {MODE} 1840 -780 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -550 0 0 {name=M8
l=10e-6
w=0.15e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {weak pull-up} 1950 -660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 -550 0 0 {name=M9
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 -300 0 0 {name=M10
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -550 0 0 {name=M11
l=0.13e-6
w=2e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 -300 0 0 {name=M12
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {inverters run from the follower} 2300 -660 0 0 0.25 0.25 {}
C {lab_wire.sym} 2220 -425 0 0 {name=l6 lab=modeb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -550 0 0 {name=M13
l=0.13e-6
w=2e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -300 0 0 {name=M14
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2380 -200 0 0 {name=C3[1:0]
model=cap_cmim
w=80e-6
l=40e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2680 -200 0 0 {name=C4[1:0]
model=cap_cmim
w=80e-6
l=40e-6
m=1
spiceprefix=X
}
T {two 80u x 40u halves, each under the kit's 5625 um2 a MIM device} 2390 -120 0 0 0.25 0.25 {}
T {two 80u x 40u halves, each under the kit's 5625 um2 a MIM device} 2690 -60 0 0 0.25 0.25 {}
T {CASCODE LINE FOLLOWER} 2940 -780 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 -450 0 1 {name=M16
l=1e-6
w=10e-6
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 -450 0 0 {name=M18
l=1e-6
w=10e-6
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -450 0 0 {name=M19
l=1e-6
w=10e-6
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {replica of M18 and M19 at one unit, 1 um long against drain-voltage offset} 2900 -660 0 0 0.25 0.25 {}
T {follower, two replica instances at one unit each, so vcas sits at vref} 3460 -540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 -250 0 1 {name=M17
l=12e-6
w=5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 -250 0 0 {name=M20
l=12e-6
w=5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -250 0 0 {name=M21
l=12e-6
w=5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {unit sink, as M5} 2990 -260 0 0 0.25 0.25 {}
T {two unit sinks, one a follower} 3460 -260 0 0 0.25 0.25 {}
C {lab_wire.sym} 3200 -390 0 0 {name=l7 lab=vrep}
C {lab_wire.sym} 3420 -350 0 0 {name=l8 lab=fd}
C {lab_pin.sym} 3120 -520 0 0 {name=l9 lab=vref}
C {lab_pin.sym} 3500 -200 0 1 {name=l10 lab=ic}
T {LEVEL SHIFT} 3640 -780 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -550 0 1 {name=M22
l=1e-6
w=8e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3940 -550 0 0 {name=M23
l=1e-6
w=8e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -550 0 0 {name=M24
l=1e-6
w=8e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_wire.sym} 3860 -490 0 0 {name=l11 lab=vshift}
C {sg13g2_pr/rhigh.sym} 3780 -300 0 0 {name=R6
w=0.5e-6
l=30e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {82 kohm. The current follows VDD less a PMOS Vsg, as vpass does} 3790 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 3960 -350 0 0 {name=R4
w=0.5e-6
l=15e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {41 kohm, half of R6, so fd sits near half of VDD less Vsg and the follower stays saturated at 1.32 V} 3970 -330 0 0 0.25 0.25 {}
C {lab_pin.sym} 3960 -290 0 0 {name=l12 lab=fd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4140 -300 0 1 {name=M25
l=4e-6
w=2e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 4260 -300 0 0 {name=M26
l=4e-6
w=2e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {M26 takes back from fd what M23 puts through R4, so the follower keeps two units} 4310 -250 0 0 0.25 0.25 {}
C {lab_wire.sym} 4200 -400 0 0 {name=l13 lab=nshift}
C {lab_pin.sym} 4280 -380 0 1 {name=l14 lab=fd}
T {PASS DEVICE} 4400 -780 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4640 -550 0 0 {name=M27
l=0.13e-6
w=10e-6
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {sources the charge of a line that switches on} 4690 -560 0 0 0.25 0.25 {}
C {lab_wire.sym} 4560 -450 0 0 {name=l15 lab=vpass}
C {sg13g2_pr/rhigh.sym} 4500 -350 0 0 {name=R5
w=0.5e-6
l=12e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 4500 -200 0 0 {name=C5
model=cap_cmim
w=45e-6
l=45e-6
m=1
spiceprefix=X
}
T {3 pF and 33 kohm, phase margin above 80 degrees at every corner} 4515 -165 0 0 0.25 0.25 {}
C {lab_wire.sym} 4500 -275 0 0 {name=l16 lab=comp}
C {sg13g2_pr/cap_cmim.sym} 4840 -300 0 0 {name=C6[1:0]
model=cap_cmim
w=80e-6
l=40e-6
m=1
spiceprefix=X
}
T {RF ground of the fixed units and reservoir for the switched lines} 4850 -320 0 0 0.25 0.25 {}
T {two 80u x 40u halves, each under the kit's 5625 um2 a MIM device} 4850 -295 0 0 0.25 0.25 {}
