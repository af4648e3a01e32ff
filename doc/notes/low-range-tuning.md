# Low range tuned 30 MHz above the high range

In the low range the five steered main cascodes of each half are off. An
off device loads OUT with less capacitance than one that conducts, about
99 fF a half in all (48 fF differential). The tank was also left on its
inductive side in both ranges, so the low range sat twice as far from
resonance and moved three times as much with the MIM corner (0.34 dB
against 0.10 dB).

Measured at 2.44 GHz with the input terminated (the ac bench's output
admittance analyses, tt, 27 C, 1.2 V, core without wire-load estimates):

| | G high | B high | G low | B low |
|---|---|---|---|---|
| first cut, tank 26 um | 11.46 mS | -0.87 mS | 11.31 mS | -1.63 mS |
| trim and tank 26.6 um | 11.46 mS | -0.05 mS | 11.38 mS | -0.07 mS |

Fix: a trim cell (tank_trim) on each output, a MIM in series with a 20 um
NMOS switch to VSS whose gate is vstr, which is at the cascode gate level in
the low range only. It puts back the missing capacitance. On the schematic
core an 8.5 um trim MIM and a 26.6 um tank MIM brought both ranges to zero
phase at 2.44 GHz. The switch's 50 ohm or so adds half a percent to the low range's
tank conductance.

Over the MIM corners at tt the low range now spans 0.13 dB instead of
0.34 dB, and the low-range spread over every corner, supply and temperature
fell from 1.55 dB to 1.31 dB (runs/spread.md). The gain peaks still differ
(2.461 and 2.487 GHz at tt), because the peak of Vout over the port voltage
also holds the input network, whose match differs between the ranges
through the reverse feedback of the output swing.

On the extracted core the outputs carry more capacitance of their own, and
the off and on cascodes differ by less. There the trim MIM is 7.8 um and the
tank MIM 25 um, with 10 fF of estimated route capacitance on each output,
which leaves -0.21 mS (high) and -0.11 mS (low) at tt
(`signoff sim signoff/caustab.toml ac --corner tt --samples 0`).
