# ac and noise benches: the two ranges came from two parts

The first ac and noise benches built the high and the low range as two
lna_fixture instances. Each subcircuit instance draws its own mismatch, so
with mismatch on, the step compared two different chips. Over 10 samples at
tt the step read 7.65 to 9.65 dB (sigma 0.52 dB), while the step of one part
was never measured.

Fix: one instance in each bench, with MODE driven by a source that is
altered to 0 V between the analyses. A run keeps its mismatch across both.
The step is now the difference of two analyses of the same part. Over 10
samples at tt it reads 8.32 to 8.59 dB, sigma 0.073 dB
(`signoff sim signoff/caustab.toml ac --corner tt --at temp=27 --at vdd=1.2 --samples 10`,
before the tank trim). Without mismatch the figures are unchanged (18.432
and 9.989 dB at tt).
