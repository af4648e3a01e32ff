# Bias: cascode gate following the supply

In the first cut vcas moved by 85 mV from 1.08 to 1.32 V at tt, and by
176 mV in a trial with more current in the generator. The PMOS
output M4 sits only 0.1 to 0.15 V below VDD at 1.08 V and ran into triode,
and the turnaround NMOS M5 has its drain on a node that follows VDD. The
input device's drain followed vcas, while the replica's drain, held by a
cascode whose drain is the gate line, moved less. The difference in drain
voltage moved the core current by about 1.5% over the supply range.

Fix: the generator now runs 15 uA into a 1.05 um cascode finger at the core
cascode density and a 1 um by 150 um rppd. M3 and M4 are 2 um long and wide
enough to stay in weak inversion at ss_cold and 1.08 V, and M5 and M6 are
12 um long. vcas moves by 26 mV over the supply range at tt, and the input
drain stays between 0.34 and 0.40 V at every corner and supply (bias block
bench).
