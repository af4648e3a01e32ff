# tank_trim: switch drain coupled to vss through its Metal2 strips

The first drawing took the switch from the generator with Via1 and Metal2
over the whole length of every source and drain strip, and joined the
strips with Metal3 straps in either half of the device. The extracted
netlist then had 8.17 fF from tp to vss. Split into its parts, each of the
two drain strips alone carried 2.94 fF, mostly sidewall coupling to the
source strips beside it on Metal1 and on Metal2, while the MIM bottom plate
carried 1.32 fF and the drain strap and riser 0.74 fF.

In the high range the switch is off, so this capacitance adds to the drain
junction (about 12 fF) in series with the trim MIM and loads the output
only then, which moves the high range against the low range.

Fix: the switch is generated with `viasrc 0 viadrn 0`, and tank_trim.tcl
puts Via1 and Metal2 on each strip only under its own strap, the drains in
the upper half and the sources in the lower half. Metal2 of a drain then
no longer runs beside Metal2 of a source. tp to vss fell to 5.44 fF: each
drain strip now carries 1.63 fF, mostly its Metal1 beside the source
strips, and the plate, strap, riser and feed head 2.21 fF. We leave the
generator's Metal1 strips as they are.

Measured with the ac bench on the extracted core, the high-range output
susceptance at tt moves by +0.057 mS against the schematic trim. Of this,
+0.040 mS comes from the tp and tn wiring and +0.012 mS from outp and
outn, found by deleting those capacitors from a copy of the run folder.
The high-range gain moves by -0.001 dB at tt, -0.007 dB at ss_cold and
+0.005 dB at ff_hot_lowv.
