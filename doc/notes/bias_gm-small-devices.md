# bias_gm: kit DRC on the small start-up devices

The first drawing of bias_gm passed LVS but failed the kit's DRC on the
devices that the generator draws below a finger width of about 1 um, and on
every one-finger device.

- M11 (sg13_lv_pmos, w = 0.15 um, l = 10 um). The generator places the gate
  contact bars 0.2 um from the channel's centre line and widens the source
  and drain contacts to 0.105 um, which leaves 0.095 um of Metal1 spacing
  where the bars overlap the contacts (M1.b, 0.18 um). The contact metal is
  also 0.063 um2 against a minimum of 0.09 um2 (M1.d).
- M13 (sg13_lv_nmos, w = 0.5 um). With the generator's Via1 on source and
  drain, the Metal2 on the contacts is 0.105 um from the gate bar's tab
  (M2.b, 0.21 um).
- Every one-finger device (M7, the row's end dummies, M10, M12, M13). Its
  gate bar's Metal2 is 0.51 um by 0.2 um, under the minimum Metal2 area of
  0.144 um2 (M2.d).

The fix is in layout/bias_gm.tcl. M11 is generated with
`gate_to_polycont 0.4`, which the generator takes as a parameter and which
moves the gate contacts 0.18 um further from the channel. Its source and
drain get a Metal1 patch of 0.5 um by 0.3 um with our own Via1. M12 and M13
are generated without source and drain vias, and our Via1 on the drain
lands on a Metal2 escape 0.2 um high, so it clears the gate bar's tabs.
One-finger devices get 0.8 um of Metal2 over each gate bar. The endcaps of
the new Via1 need 0.05 um of Metal2 and Metal1 beyond the cut (M2.c1,
V1.c1), so each escape runs 0.16 um past the contact's centre.

`signoff run signoff/bias_gm.toml --only drc` then passes.
