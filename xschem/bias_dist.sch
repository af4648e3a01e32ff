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
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=vref}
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
C {lab_pin.sym} 1220 -370 0 1 {name=l21 lab=vref}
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
C {lab_pin.sym} 1220 -280 0 1 {name=l31 lab=vref}
C {lab_pin.sym} 1180 -250 0 0 {name=l32 lab=vref}
C {lab_pin.sym} 1220 -220 0 1 {name=l33 lab=y}
C {lab_pin.sym} 1220 -250 0 1 {name=l34 lab=vss}
T {cascode finger at the core cascode density, sets vref} 1140 -205 0 0 0.25 0.25 {}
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
C {lab_pin.sym} 1600 -280 0 1 {name=l37 lab=vref}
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
T {inverters run from the follower} 2340 -205 0 0 0.25 0.25 {}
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
T {CASCODE LINE FOLLOWER} 3240 -520 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -400 0 0 {name=M15
l=2e-6
w=80e-6
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3320 -430 0 1 {name=lf1 lab=vdd}
C {lab_pin.sym} 3280 -400 0 0 {name=lf2 lab=pd}
C {lab_pin.sym} 3320 -370 0 1 {name=lf3 lab=vref}
C {lab_pin.sym} 3320 -400 0 1 {name=lf4 lab=vdd}
T {one more unit into vref, for the replica} 3240 -355 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -250 0 0 {name=M16
l=1e-6
w=10e-6
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3320 -280 0 1 {name=lf5 lab=vref}
C {lab_pin.sym} 3280 -250 0 0 {name=lf6 lab=vrep}
C {lab_pin.sym} 3320 -220 0 1 {name=lf7 lab=vrep}
C {lab_pin.sym} 3320 -250 0 1 {name=lf8 lab=vdd}
T {replica of M18 and M19 at one unit, 1 um long against drain-voltage offset} 3240 -205 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -100 0 0 {name=M17
l=12e-6
w=5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3320 -130 0 1 {name=lf9 lab=vrep}
C {lab_pin.sym} 3280 -100 0 0 {name=lf10 lab=ic}
C {lab_pin.sym} 3320 -70 0 1 {name=lf11 lab=vss}
C {lab_pin.sym} 3320 -100 0 1 {name=lf12 lab=vss}
T {unit sink, as M5} 3240 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -250 0 0 {name=M18
l=1e-6
w=10e-6
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4020 -280 0 1 {name=lf13 lab=vcas}
C {lab_pin.sym} 3980 -250 0 0 {name=lf14 lab=vrep}
C {lab_pin.sym} 4020 -220 0 1 {name=lf15 lab=fd}
C {lab_pin.sym} 4020 -250 0 1 {name=lf16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -250 0 0 {name=M19
l=1e-6
w=10e-6
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4320 -280 0 1 {name=lf17 lab=vcas}
C {lab_pin.sym} 4280 -250 0 0 {name=lf18 lab=vrep}
C {lab_pin.sym} 4320 -220 0 1 {name=lf19 lab=fd}
C {lab_pin.sym} 4320 -250 0 1 {name=lf20 lab=vdd}
T {follower, two replica instances at one unit each, so vcas sits at vref} 3940 -205 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -100 0 0 {name=M20
l=12e-6
w=5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4020 -130 0 1 {name=lf21 lab=fd}
C {lab_pin.sym} 3980 -100 0 0 {name=lf22 lab=ic}
C {lab_pin.sym} 4020 -70 0 1 {name=lf23 lab=vss}
C {lab_pin.sym} 4020 -100 0 1 {name=lf24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 -100 0 0 {name=M21
l=12e-6
w=5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4320 -130 0 1 {name=lf25 lab=fd}
C {lab_pin.sym} 4280 -100 0 0 {name=lf26 lab=ic}
C {lab_pin.sym} 4320 -70 0 1 {name=lf27 lab=vss}
C {lab_pin.sym} 4320 -100 0 1 {name=lf28 lab=vss}
T {two unit sinks, one a follower} 3940 -55 0 0 0.25 0.25 {}
T {LEVEL SHIFT} 4840 -520 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -400 0 0 {name=M22
l=1e-6
w=8e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4920 -430 0 1 {name=lf29 lab=vdd}
C {lab_pin.sym} 4880 -400 0 0 {name=lf30 lab=vshift}
C {lab_pin.sym} 4920 -370 0 1 {name=lf31 lab=vshift}
C {lab_pin.sym} 4920 -400 0 1 {name=lf32 lab=vdd}
C {sg13g2_pr/rhigh.sym} 4900 -250 0 0 {name=R6
w=0.5e-6
l=30e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4900 -280 0 1 {name=lf33 lab=vshift}
C {lab_pin.sym} 4900 -220 0 1 {name=lf34 lab=vss}
T {82 kohm. The current follows VDD less a PMOS Vsg, as vpass does} 4840 -205 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5300 -400 0 0 {name=M23
l=1e-6
w=8e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5320 -430 0 1 {name=lf35 lab=vdd}
C {lab_pin.sym} 5280 -400 0 0 {name=lf36 lab=vshift}
C {lab_pin.sym} 5320 -370 0 1 {name=lf37 lab=vpass}
C {lab_pin.sym} 5320 -400 0 1 {name=lf38 lab=vdd}
C {sg13g2_pr/rhigh.sym} 5300 -250 0 0 {name=R4
w=0.5e-6
l=15e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 5300 -280 0 1 {name=lf39 lab=vpass}
C {lab_pin.sym} 5300 -220 0 1 {name=lf40 lab=fd}
T {41 kohm, half of R6, so fd sits near half of VDD less Vsg and the follower stays saturated at 1.32 V} 5240 -205 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 -400 0 0 {name=M24
l=1e-6
w=8e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5720 -430 0 1 {name=lf41 lab=vdd}
C {lab_pin.sym} 5680 -400 0 0 {name=lf42 lab=vshift}
C {lab_pin.sym} 5720 -370 0 1 {name=lf43 lab=nshift}
C {lab_pin.sym} 5720 -400 0 1 {name=lf44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 -100 0 0 {name=M25
l=4e-6
w=2e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5720 -130 0 1 {name=lf45 lab=nshift}
C {lab_pin.sym} 5680 -100 0 0 {name=lf46 lab=nshift}
C {lab_pin.sym} 5720 -70 0 1 {name=lf47 lab=vss}
C {lab_pin.sym} 5720 -100 0 1 {name=lf48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 -100 0 0 {name=M26
l=4e-6
w=2e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6020 -130 0 1 {name=lf49 lab=fd}
C {lab_pin.sym} 5980 -100 0 0 {name=lf50 lab=nshift}
C {lab_pin.sym} 6020 -70 0 1 {name=lf51 lab=vss}
C {lab_pin.sym} 6020 -100 0 1 {name=lf52 lab=vss}
T {M26 takes back from fd what M23 puts through R4, so the follower keeps two units} 5640 -55 0 0 0.25 0.25 {}
T {PASS DEVICE} 6440 -520 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6500 -400 0 0 {name=M27
l=0.13e-6
w=10e-6
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 6520 -430 0 1 {name=lf53 lab=vdd}
C {lab_pin.sym} 6480 -400 0 0 {name=lf54 lab=vpass}
C {lab_pin.sym} 6520 -370 0 1 {name=lf55 lab=vcas}
C {lab_pin.sym} 6520 -400 0 1 {name=lf56 lab=vdd}
T {sources the charge of a line that switches on} 6440 -355 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 6500 -250 0 0 {name=R5
w=0.5e-6
l=12e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 6500 -280 0 1 {name=lf57 lab=vpass}
C {lab_pin.sym} 6500 -220 0 1 {name=lf58 lab=comp}
C {sg13g2_pr/cap_cmim.sym} 6500 -100 0 0 {name=C5
model=cap_cmim
w=45e-6
l=45e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 6500 -130 0 1 {name=lf59 lab=comp}
C {lab_pin.sym} 6500 -70 0 1 {name=lf60 lab=vdd}
T {3 pF and 33 kohm, phase margin above 80 degrees at every corner} 6520 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 6900 -250 0 0 {name=C6
model=cap_cmim
w=80e-6
l=80e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 6900 -280 0 1 {name=lf61 lab=vcas}
C {lab_pin.sym} 6900 -220 0 1 {name=lf62 lab=vss}
T {RF ground of the fixed units and reservoir for the switched lines} 6920 -205 0 0 0.25 0.25 {}
