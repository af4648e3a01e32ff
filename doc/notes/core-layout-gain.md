# Core layout: extracted gain short of 17 dB

With the drawn core extracted by Magic and the top level as tuned on the
schematic (gate coil 7.8 nH, tank MIM 26.6 um), the high-range gain is
15.84 dB at tt, 15.11 dB at ss_cold and 16.15 dB at ff_hot_lowv (`signoff
run signoff/core.toml`), where the schematic gives 18.43 dB at tt. The gain
peak moves from 2.46 to 2.28 GHz, and S11 at tt rises to -8.9 dB.

Most of the loss is in the input resonance. We reran the tt deck of that
run with parts of the extracted capacitance left out:

| extracted capacitance kept | gain at tt | peak |
|---|---|---|
| none (extracted devices only) | 17.84 dB | 2.40 GHz |
| on gp and gn | 16.05 dB | 2.27 GHz |
| on sp and sn | 17.43 dB | 2.38 GHz |
| on dp and dn | 16.95 dB | 2.37 GHz |
| on outp, outn, lp and ln | 18.01 dB | 2.39 GHz |
| all | 15.84 dB | 2.28 GHz |

Two causes remain that the layout cannot remove:

- The extracted pair is simulated finger by finger with pre_layout=0,
  which alone moves the peak to 2.40 GHz and costs 0.6 dB.
- 44 of the 66 fF on each gate are inside the generated device: 30 fF from
  the gate to the guard ring and substrate, and 15 fF to the source and
  drain strips (one 18-finger segment extracted alone). A device
  with only the lower contact bar (`topc 0`) fails pSD.j against its guard
  ring, as `botc 0` does.

The first draw had 81 fF on gp and 408 fF on dp. The generator put Metal2
on every source and drain strip, which doubles the coupling between
neighbouring fingers (1.43 against 0.72 fF for a 5 um finger). The pair
and cascode devices are now generated with `viasrc 0 viadrn 0`, and our
own Metal2 rails pick up the strips through Via1. The rails were also
pulled back to 0.675 um from the gate bars, the gate pads cut down to the
width of their stub, the Metal5 source bands kept off the gate bars, and
the two d rails of a cascode unit joined by its Metal4 riser instead of a
Metal3 plate across both gate bars.

| net | total | to vss | largest couplings |
|---|---|---|---|
| gp, gn | 66.4, 64.8 fF | 32.6, 34.9 fF | sp 17.8, dp 10.6, gn 4.7 fF |
| sp, sn | 127.0, 134.1 fF | 11.2, 10.8 fF | dp 68.9, sn 26.3, gp 17.8 fF |
| dp, dn | 265.9, 269.3 fF | 11.0, 10.6 fF | sp 68.9, vdd 68.2, outp 60.3, dn 17.1 fF |
| outp, outn | 208.1, 202.9 fF | 41.2, 45.7 fF | dp 60.3, lp 49.8, outn 15.4, vcas 15.2 fF |

Most of the dp coupling is the finger metal of the devices themselves
(46 to 49 fF per half to each of sp, vdd and outp).

Fix at the top level: copies of the three decks of that run with a 6.6 nH
gate coil and a 25.5 um tank MIM give 17.97, 17.51 and 18.16 dB at tt,
ss_cold and ff_hot_lowv, with the high-range S11 at -18.6, -20.4 and
-17.5 dB. The project's coils and top level are unchanged by this note.
