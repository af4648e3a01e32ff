# Bias: gain spread of one part from single-finger bias devices

On the extracted core the first-cut bias gave a high-range gain of 15.19 to
18.79 dB over 30 mismatch samples at tt (sigma 0.63 dB). With mismatch only
in the core the sigma is 0.04 dB. Two single 5 um by 0.13 um fingers set the
input gate voltage: the loop's unit device, with 0.1 V across REXT, and the
replica. Each has 4.8 mV of threshold spread and a 2 nm length draw, and
the gain moves by about 0.08 dB per millivolt at the input gate.

Area in the replica only helps at the input device's current density, so
every finger costs 49 uA. We spent the power budget as follows:

- replica of thirteen fingers, one instance each, 627 uA
- loop unit device of twelve fingers at about 7.5 uA each, with a 0.2 um
  K device that raises V(REXT) to 0.11 V, 180 uA for both branches
- mirror units of 240 um by 2 um on 3 um by 18 um rppd, so that the
  replica ratio and the loop ratio add little

Fewer loop fingers cost more than the power they save. In one trial, eight
unit fingers in place of twelve at the same current raised the sigma at tt
from 0.12 to 0.18 dB.

The first-cut schematic of the input pair, a single 72-finger instance,
draws one length for the whole device and overstated the core's share
(0.11 dB instead of 0.04 dB). The extracted core has one instance a finger.
