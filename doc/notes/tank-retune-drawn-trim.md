# Tank MIM retuned for the drawn trim

With tank_trim drawn and extracted, the high-range gain at the lowest-gain
point (ff_cold_slowpass, -40 C, 1.08 V) read 17.345 dB against 17.352 dB
with the trim's schematic. The bias cells moved it by less than 0.001 dB.

The trim's switch is off in the high range, so the wiring on tp and tn adds
to the switch's drain junction in series with the trim MIM, and the high
range sees more output capacitance than the schematic gave. At tt the
high-range output susceptance moved from -0.208 to -0.151 mS, about 3.7 fF
across the output. At the lowest-gain point the high range already
resonates below 2.44 GHz (1.42 mS), so the added capacitance costs gain
there.

The tank MIM is sized as the resonating capacitance less the output's own,
so it was reduced by that much: 24.95 um square in place of 25 um (2.5 um2,
3.7 fF). With every cell extracted the lowest point reads 17.353 dB and the
high-range susceptance at tt -0.209 mS again (`signoff sim
signoff/caustab.toml ac`, one run at that point and one at each of tt,
ss_cold and ff_hot_lowv over their supplies and temperatures). The trim's
own difference between the ranges is unchanged, since the tank MIM loads
both ranges alike.
