# MODE change drew the cascode bias down for microseconds

The mode switches were CMOS inverters supplied from vcas, the cascode gate
line that M4 feeds into M7 and R3. A MODE edge connects the line that was at
VSS (vcon or vstr, 9.6 pF) to vcas, which held 9.6 pF of its own behind
about 42 kohm. The two capacitors shared their charge, so vcas fell by
nearly half and came back with a time constant near 0.8 us. The input
devices' drains went into triode and the supply current dropped with it.

On the mode bench at tt, extracted core, the old bias_dist dipped vcas by
298 mV and had not settled to 1% when the opposite edge came 3 us later
(`signoff sim signoff/caustab.toml mode --corner tt`, with bias_dist,
tank_trim and the top level of the commit before the change).

## Fix

vcas no longer makes the bias. The old generator is kept as vref, which
supplies no charge, and a follower copies it to a low-impedance line that
keeps the port name vcas. The fixed cascode units and both mode inverters
take that line, so fixed and switched units share one gate voltage and an
offset of the follower moves every cascode alike.

- M16 is a PMOS diode from vref at one unit, and M18 and M19 are two
  instances of it at one unit each with their sources on vcas. vcas then
  sits at vref to within the offset of the pair (-4 to +6 mV over the
  corners and both supply ends).
- M27 (PMOS, 10 um) sources the charge. When a line switches on, vcas dips,
  the followers turn down, fd and vpass fall and M27 turns on hard.
- R5 and C5 (33 kohm, 3 pF) compensate the loop at vpass. C6 (9.6 pF) on
  vcas is the RF ground of the fixed units and the reservoir for the line
  that switches on. vcon and vstr keep their 9.6 pF, so the cascode gates'
  impedance near 200 MHz, where the common mode is least damped, is as
  before.
- A level shift between vpass and fd keeps the followers saturated over the
  supply range (see the note on the follower's supply tracking).

The change adds about 30 uA at tt and 1.2 V. It was reviewed against the
specification before it landed; the review's one fault is in the note on
the follower's supply tracking and in the design review table (F1).

## Figures

Mode bench, extracted core, each corner at its own supply and temperature
(`signoff sim signoff/caustab.toml mode`):

| corner | settling, worse edge (us) | vcas dip (mV) | overshoot (% of the dip) |
|---|---|---|---|
| tt | 0.245 | 116 | 6.7 |
| ss_cold | 0.354 | 139 | 3.8 |
| ff_hot_lowv | 0.255 | 135 | 10.0 |
| ss_hot_fastpass | 0.274 | 115 | 12.9 |
| ff_cold_slowpass | 0.118 | 84 | 5.4 |

Loop gain of the follower by double injection at M27's drain, in a scratch
copy with the injection sources added there only (the loop is broken
nowhere in the product):

| point | low-frequency gain | crossover | phase margin |
|---|---|---|---|
| tt, 1.2 V | 33.4 dB | 7.2 MHz | 94 deg |
| ss, wcs, -40 C, 1.08 V | 32.9 dB | 9.4 MHz | 93 deg |
| ss, wcs, -40 C, 1.32 V | 34.8 dB | 11.5 MHz | 89 deg |
| ff, bcs, 85 C, 1.08 V | 30.6 dB | 4.8 MHz | 87 deg |
| ff, bcs, 85 C, 1.32 V | 30.2 dB | 5.1 MHz | 88 deg |
| ff, wcs, -40 C, 1.32 V | 34.3 dB | 10.5 MHz | 88 deg |
| ss, bcs, 85 C, 1.32 V | 32.3 dB | 5.3 MHz | 89 deg |

No row gates the phase margin. The mode bench prints vcas's overshoot after
each edge, which a loop short of margin would raise.
