# bias_dist: the 0.15 um pull-up M8

M8 is 0.15 um wide and 10 um long. With `conn_gates 1` the generator puts
its source and drain strips between the two gate contact bars, with
0.12 um of Metal1 between them (M1.b) and no room for Metal2 within
0.21 um of the bars. With `topc 0` the kit's deck fails pSD.i, as it did
for the NMOS devices in the known traps.

Fix: M8 is generated with `conn_gates 0`, whose gate bars end 0.33 um
short of the strips. The source strip joins the ring (vdd) on Metal1. The
drain strip gets a Metal1 tab 0.35 um tall beyond the bars' ends, which
holds its Via1, and a Metal2 pad that reaches over the ring to the drain's
riser. DRC passes and LVS matches M8.
