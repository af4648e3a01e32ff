# Core layout: extracted gain

With the drawn core extracted by Magic and the top level retuned for it
(gate coil 6.7 nH, tank MIM 25.1 um), the high-range gain is 17.60 dB at
tt, 17.18 dB at ss_cold and 17.76 dB at ff_hot_lowv (`signoff run
signoff/core.toml`, with the strap and Rser-wiring estimates of the first
draw still in spice/caustab.sp). The schematic gives 18.43 dB at tt.

Two causes of the gap remain that the layout cannot remove:

- The extracted pair is simulated finger by finger with pre_layout=0,
  which alone moves the peak to 2.40 GHz and costs 0.6 dB.
- 44 of the 66 fF on each gate are inside the generated device: 30 fF from
  the gate to the guard ring and substrate, and 15 fF to the source and
  drain strips (one 18-finger segment extracted alone). A device
  with only the lower contact bar (`topc 0`) fails pSD.j against its guard
  ring, as `botc 0` does.

## Wiring

The devices are generated with `viasrc 0 viadrn 0`, and our own Metal2
rails pick up the strips through Via1, because the generator's Metal2 on
every strip doubles the coupling between neighbouring fingers. The second
draw cut the wiring on dp, dn and the outputs further:

- Each pair segment feeds the two cascode units above it through two
  1 um Metal4 risers, so the cascode units follow the pair (P P N N N N P P
  N N P P P P N N), and the 82 um Metal5 dp and dn buses are gone. Narrow
  Metal5 links join the segments of each half.
- Rails whose resistance is in series with a current source (the pair's
  drain, the cascode's out and the steering device's vdd) take one Via1 a
  strip. The d rails keep two rows and stay 2.6 um from the out and vdd
  rails, against 0.4 um before.
- The out buses are 0.8 um wide and 1.6 um from vcas.
- The gate stubs of the pair run on Metal3 under the P source pads.

| net | total | to vss | largest couplings |
|---|---|---|---|
| gp, gn | 66.6, 65.0 fF | 34.0, 36.4 fF | own source 18.7, 12.7; own drain 10.1, 10.0; gp-gn 2.8 fF |
| sp, sn | 118.6, 120.2 fF | 13.9, 14.2 fF | own drain 65.4, 69.6; sp-sn 17.5 fF |
| dp, dn | 222.3, 223.9 fF | 8.2, 8.0 fF | own source 65.4, 69.6; vdd 55.1; own output 50.5; vstr 9.1, 11.0; dp-dn 9.4 fF |
| outp, outn | 238.5, 225.0 fF | 46.5, 40.3 fF | own coil end 91.8, 88.9; own cascode node 50.5; outp-outn 15.4 fF |

The first draw had 265.9 and 269.3 fF on dp and dn, with 60.3 fF from each
to its output, and 66.4 and 64.8 fF on the gates. The coupling from each
output to its coil end (lp or ln) lies across the 6.1 ohm of Rser and
costs nothing. Without it the outputs carry 146.7 and 136.1 fF, against
158.3 and 152.0 fF before. Most of what is left on dp and dn is the finger
metal of the devices themselves.

The dp-outp coupling also feeds the output swing back to the cascode
node. In ss copies of the ac deck at -40 and 85 C, the step between ranges
moves by 0.001 dB, against 0.008 dB with the first draw.

## Gain with the new estimates

Copies of the ac decks from `signoff sim signoff/core.toml ac --corner
NAME`, with the new strap (3.6 and 5.2 pH, 0.16 ohm) and Rser-wiring
(0.39 and 0.38 ohm) estimates and the top level otherwise unchanged, give
17.78 dB at tt, 17.36 dB at ss_cold and 17.94 dB at ff_hot_lowv. With
ss_cold's process and passives at 85 C and 1.08 V, the copy gives
17.27 dB, against 16.96 dB for the first draw with its own estimates.
Retuning the gate coil and tank MIM in the tt copy gains 0.02 dB
(6.65 nH, 24.7 um), so the present tuning still fits.
