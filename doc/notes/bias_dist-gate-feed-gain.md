# bias_dist: gain lost on the gate feeds

With R1 and R2 in the NMOS row, vgp and vgn rose on Metal5 about 45 um to
their pins, and each carried 3.5 fF. The locked gain row read 17.814,
17.808 and 17.557 dB at tt, ss_cold and ff_hot_lowv, against 17.817,
17.811 and 17.561 dB with the schematic bias_dist and the same extracted
core. In a copy of the ff_hot_lowv run with every wiring capacitor of
vgp and vgn removed from the extracted netlist, the gain came back to
17.561 dB, and removing all other wiring capacitors of the cell changed
nothing, so the feeds took all of the loss.

Fix: R1 and R2 now hang under their pins at the top edge, so that vgp
and vgn are a pad, a via stack and 2.6 um of Metal5, 0.56 fF each, and
ig goes down to the channel instead. The row reads 17.817, 17.810 and
17.561 dB, within 0.001 dB of the schematic cell.
