# caustab

caustab is a 2.44 GHz differential low-noise amplifier, hard IP on IHP
SG13G2 for a Bluetooth Low Energy and 802.15.4 receiver, and it drives that
receiver's I/Q mixers directly. An inductively degenerated sg13_lv_nmos
pair feeds a centre-tapped 3.0 nH load through eight cascode units a side.
The load is damped by a series and a shunt resistor built from one rppd
unit, which is the gain stabilization technique: the two resistors pull
the tank Q in opposite directions, so the gain at 2.44 GHz has no
first-order dependence on the sheet resistance. The MODE pin steers five
of the eight cascode units a side to VDD for a low range about 8.5 dB down,
with the input match and the load unchanged. A switched MIM trim on each
output puts back the capacitance of the steered cascodes, so both ranges
tune alike. bias_dist drives the cascode line through a replica-biased
follower, so that a MODE edge, which connects one mode line and grounds
the other, takes no charge from the cascodes' bias, and the bias settles
within 0.44 us at every corner, supply and temperature.

The core (the pair, the sixteen cascode units and the unit-resistor
array), the two bias cells and the trim are drawn in Magic Tcl and
simulated after extraction. The coils, the top level's MIM capacitors and
the routes between the cells stay as estimates in spice/caustab.sp and
spice/coils.sp.

```
             VDD ──────────┬──────────────┬───────────────── VDD
                           │        load coil 3.0 nH (CT)
                           │      Rser/2 ┤      ├ Rser/2
  REXT ─┐                  │   OUT_P ────┼ Rpar ┼──── OUT_N ──▶ I/Q mixers
  ┌─────┴──────┐  ┌────────┴───────┐     │ Ctank│
  │ bias_gm    │─▶│ bias_dist      │  ┌──┴──────┴──┐
  │ beta mult. │  │ gate, cascode  │─▶│ core       │  8 cascode units a side,
  │ + start-up │  │ and mode lines │  │ pair + CCs │  5 of them switchable
  └────────────┘  └───────▲────────┘  └──┬──────┬──┘
                       MODE     RFIN_P─Cdc─Lg   Lg─Cdc─RFIN_N
                                         Ls      Ls
                                         VSS     VSS
```

## Results

Every figure comes from the drawn cells (the core, bias_gm, bias_dist and
tank_trim), each extracted with its capacitance only, with the coils, the
top level's MIM capacitors and the routes between the cells as the
estimates of spice/caustab.sp and spice/coils.sp, except where the source
column says model. The rows of run A are the datasheet's table
(doc/datasheet.md, section Results), copied here as they stand; run A is
`signoff run signoff/caustab.toml` of 2026-12-25, and `make datasheet` read
it. Its verdict was SIGNOFF FAIL, because it missed the two part-to-part
rows gain_sigma and gain_samples_lowest, which were put in signoff/pending
after it with the three attempts of the note on part-to-part gain with the
bias cells drawn; with them listed, the same figures give SIGNOFF OPEN.
Least and greatest are over every corner, supply, temperature and sample
at which a row runs: the five corners, and every combination of -40, 27
and 85 C with 1.08, 1.2 and 1.32 V where the row has them. Typical is tt,
27 C and 1.2 V. The margin is the distance from the worst value to a
binding limit. The last rows come from the recorded runs that they name.
runs/linearity.md and runs/mode-change.md are of the design before the
bias cells and the trim were drawn, with the core alone extracted, and
were not remade; their source column says so.
`make corners` gave the same figures as run A for every row that it runs,
which is all but the model's (runs/corners.md).

| figure | least | typical | greatest | unit | limit | margin | source | run |
|---|---|---|---|---|---|---|---|---|
| high-range gain at 2.44 GHz from the 50 ohm differential source, typical corner | 17.82 | 17.82 | 17.82 | dB | at least 17 dB | 0.8175 | extracted cells | A |
| high-range gain at 2.44 GHz, every corner, supply and temperature | 17.35 | 17.82 | 18 | dB | at least 17 dB | 0.3527 | extracted cells | A |
| highest high-range gain, recorded for the spread | 17.35 | 17.82 | 18 | dB | none, recorded |  | extracted cells | A |
| lowest low-range gain, recorded for the spread | 8.892 | 9.305 | 9.478 | dB | none, recorded |  | extracted cells | A |
| highest low-range gain, recorded for the spread | 8.892 | 9.305 | 9.478 | dB | none, recorded |  | extracted cells | A |
| high-range gain minus low-range gain at 2.44 GHz | 8.394 | 8.513 | 8.665 | dB | at least 7.5 dB, at most 10.5 dB | 0.8935 | extracted cells | A |
| noise figure at 2.44 GHz, high range, from .noise | 2.029 | 2.496 | 2.863 | dB | at most 4.5 dB | 1.637 | extracted cells | A |
| noise figure at 2.44 GHz, high range, typical corner | 2.496 | 2.496 | 2.496 | dB | at most 3 dB (stretch) |  | extracted cells | A |
| worst S11 from 2.40 to 2.48 GHz, high range, 50 ohm differential | -22.28 | -21.23 | -16.3 | dB | at most -7 dB | 9.304 | extracted cells | A |
| worst S11 from 2.40 to 2.48 GHz, low range, 50 ohm differential | -21.99 | -17.89 | -14.23 | dB | at most -7 dB | 7.23 | extracted cells | A |
| two-tone IIP3, tones at 2.440 and 2.450 GHz, high range | -3.9 | -3.301 | -1.924 | dBm | at least -14 dBm | 10.1 | extracted cells | A |
| supply power with bias, from a transient, at 1.2 V | 9.531 | 9.531 | 9.531 | mW | at most 10 mW | 0.4686 | extracted cells | A |
| least Rollett K from 0.1 to 10 GHz, high range | 16.01 | 18.19 | 20.08 |  | at least 1 | 15.01 | extracted cells | A |
| least Rollett K from 0.1 to 10 GHz, low range | 84.13 | 84.61 | 88.68 |  | at least 1 | 83.13 | extracted cells | A |
| time from the end of a 10 us supply ramp until the supply current is within 2% of its final value | 0 | 0 | 1.277 | us | at most 20 us | 18.72 | extracted cells | A |
| supply current at the end of the ramp bench; a bias stuck at zero current draws microamps | 6.869 | 7.943 | 8.763 | mA | at least 1 mA | 5.869 | extracted cells | A |
| gain difference between the two halves at 2.44 GHz, high range, mismatch samples | 0.00092 |  | 0.02917 | dB | at most 0.5 dB | 0.4708 | extracted cells | A |
| largest difference, over both ranges, between the model's gain and the transistors' at 2.44 GHz | 0.02761 | 0.04116 | 0.188 | dB | at most 0.3 dB | 0.112 | model against the extracted cells | A |
| least common-mode Rollett K from 0.1 to 10 GHz, worse of the two ranges | 14.29 | 15.22 | 19.67 |  | at least 1 | 13.29 | extracted cells | A |
| peak-to-peak ripple of bias_gm's mirror current over the last 2 us of the start-up run, share of its mean | 0 | 0 | 0 | % | at most 2 % | 2 | extracted cells | A |
| time from a MODE edge until the supply current, vcas and the line switched on stay within 1% of final, worse direction | 0.1182 | 0.256 | 0.4405 | us | at most 0.5 us | 0.05954 | extracted cells | A |
| phase margin of the follower loop that drives the cascode line, worse range | 83.77 | 91.18 | 91.18 | deg | at least 60 deg | 23.77 | extracted cells | A |
| noise figure at 2.44 GHz, low range, from .noise, recorded | 3.888 | 4.613 | 5.185 | dB | none, recorded |  | extracted cells | A |
| two-tone IIP3, low range, tones of -30 dBm at 2.440 and 2.450 GHz, recorded | -3.839 | -2.811 | -1.306 | dBm | none, recorded |  | extracted cells | A |
| sigma of the high-range gain over 30 mismatch samples, so three sigma at most 0.45 dB | 0.1578 | 0.1578 | 0.1578 | dB | at most 0.15 dB | -0.007785 | extracted cells | A |
| high-range gain in every one of 30 mismatch samples at the lowest-gain point | 17 |  | 17.75 | dB | at least 17 dB | -0.00339 | extracted cells | A |
| least Rollett K from 0.1 to 10 GHz, high range, at every supply and temperature of every corner | 14.08 | 18.19 | 24.63 |  | at least 1 | 13.08 | extracted cells | runs/corners.md, `make corners` |
| least Rollett K from 0.1 to 10 GHz, low range, at every supply and temperature of every corner | 76.78 | 84.61 | 93.96 |  | at least 1 | 75.78 | extracted cells | runs/corners.md, `make corners` |
| least common-mode Rollett K, worse range, at every supply and temperature of every corner | 11.53 | 15.22 | 21.77 |  | at least 1 | 10.53 | extracted cells | runs/corners.md, `make corners` |
| time from a MODE edge until a -30 dBm tone's output is within 0.1 dB of its final amplitude, worse direction, at tt and ss_cold | 0.2 | 0.2 | 0.295 | us | none, recorded |  | extracted core | runs/mode-change.md, `make mode-change` |
| largest input inside the kit's 1.6 V device ratings, high range, at the five corners' own points | -11.4 | -8.5 | -5.3 | dBm | none, stated as the maximum input |  | extracted core | runs/linearity.md, `make linearity` |
| largest input inside the kit's 1.6 V device ratings, low range, at the five corners' own points | -3.9 | 3.2 | more than 4 | dBm | none, stated as the maximum input |  | extracted core | runs/linearity.md, `make linearity` |
| input 1 dB compression point of the model, high range, at tt, ss_cold and ff_hot_lowv | -5.1 | -3.87 | -3.87 | dBm | none, recorded |  | model | runs/linearity.md, `make linearity` |
| high-range gain over 500 samples of the kit's statistical libraries at tt, at 27 C and 1.2 V and at the four ends of supply and temperature | 17.29 |  | 18.35 | dB | none, recorded (the gain rows hold at least 17 dB at the corners) |  | extracted cells | runs/process-mc.md, `make process-mc` |
| sigma of the high-range gain over the same 500 samples | 0.184 |  | 0.184 | dB | none, recorded |  | extracted cells | runs/process-mc.md, `make process-mc` |
| high-range gain spread over 0.8 to 1.2 of the rppd sheet, compensated load, at tt, ss_cold and ff_hot_lowv | 0.112 | 0.153 | 0.489 | dB | none, recorded |  | extracted cells | runs/rsh-sweep.md, `make rsh-sweep` |
| high-range gain spread over 0.8 to 1.2 of the rppd sheet, plain shunt load of the same gain at tt, a bench variant | 2.367 | 2.367 | 2.367 | dB | none, recorded |  | extracted cells | runs/rsh-sweep.md, `make rsh-sweep` |

The thin margins are stated as they are (run A). The high-range gain is
17.35 dB at its worst point (ff_cold_slowpass, -40 C, 1.08 V) against the
specification's 17 dB, 0.35 dB to spare. Two of our own rows are missed:
over 30 mismatch samples the gain's sigma is 0.158 dB at tt against
0.15 dB, and the least sample at the worst point reads 16.997 dB against
17 dB. Most of that spread comes from bias_dist's input-gate replica and
bias_gm's unit and K devices, and the three attempts to shrink it either
took the power over 10 mW or moved the bias loop's law (the note on
part-to-part gain with the bias cells drawn); both rows wait in
signoff/pending for the gain-law work that the plan puts next. The supply
power is 9.53 mW at 1.2 V against 10 mW. The bias settling after a MODE
edge, our own row, is 0.440 us against 0.5 us at ss_cold, 85 C and 1.08 V.

The process spread is wider than the corners show. Over 500 samples of the
kit's statistical libraries the high-range gain reads 17.29 to 18.35 dB
(sigma 0.184 dB), against 17.35 to 18.00 dB over every corner point; no
sample is below 17 dB, and its least is at -40 C and 1.08 V
(runs/process-mc.md, and V11 in the design review). The ss and ff cards move the NMOS
parameters that set this gain together in directions whose effects cancel.
The design change that would make the gain follow them less is open.

The largest input is -11.4 dBm available in the high range and -3.9 dBm
in the low range, both at ff_cold_slowpass (-40 C, 1.32 V). Beyond them an
output cascode's drain to bulk (high range) or gate to drain (low range)
exceeds the kit's 1.6 V rating for sg13_lv devices (runs/linearity.md,
section Largest input inside the device ratings, and V10 in the design
review). At that corner the model compresses by 1 dB only at -2.39 dBm in
the high range and not at all up to 0 dBm in the low range, so the rating,
not compression, sets the largest input.

The gain stabilization shows on the whole LNA. With every rppd of the LNA
at 0.8 to 1.2 of its typical sheet, the high-range gain moves by 0.153 dB
at tt with the compensated load and by 2.367 dB with a plain shunt load of
the same gain, a bench variant (runs/rsh-sweep.md). The widest compensated
spread is 0.509 dB, at ff_hot_lowv in the low range. At 1.08 V and 85 C
the bias cells' own rppd resistors move the cascode line and the current
with the sheet, and the note on the sheet-resistance sweep finds half of
the high-range movement there in the bias cells. That sensitivity of the
bias is open; the corners' own res cards span 234 to 286 ohm/sq and do not
reach the ends of the sweep.

The model's gain agrees with the transistors within 0.188 dB at every
corner (runs/model.md). Its compression follows the transistors within
0.3 dB up to -6 dBm in the high range at tt and ff_hot_lowv and up to
-10 dBm at ss_cold, and in the low range up to -3 dBm at tt and
ff_hot_lowv and -6 dBm at ss_cold, and parts from them above that
(runs/linearity.md). Its law's IIP3 is not the two-tone IIP3 of the
transistors; the model carries the transistors' IIP3 as its output
iip3_hi_dbm.

Each drawn cell's own configuration finds no DRC error, an LVS match and
a true LEF abstract, and judges its locked row on the extracted cell and
core (2026-12-25, each SIGNOFF PASS, run by `make datasheet` in a clone of
2198e5d):

| configuration | locked row | tt, ss_cold, ff_hot_lowv | cell area (um2) | extracted wiring (fF) |
|---|---|---|---|---|
| signoff/core.toml | high-range gain, at least 17 dB | 17.82, 17.82, 17.56 dB | 6111 | 1266 |
| signoff/bias_gm.toml | start-up settling, at most 20 us | 0, 1.24, 0 us | 40713 | 2515 |
| signoff/bias_dist.toml | high-range gain, at least 17 dB | 17.82, 17.82, 17.56 dB | 47881 | 796 |
| signoff/tank_trim.toml | step, 7.5 to 10.5 dB | 8.51, 8.52, 8.58 dB | 427 | 31 |

tank_trim's configuration also holds our row on the difference of the
output susceptance between the ranges at tt (0.062 mS against 0.3 mS),
which a trim MIM doubled in the schematic and the layout fails while the
step stays in its window. Each configuration lists only its drawn cell and
the drawn core with the core's leaf cells, and its decks include the
netlists of the cells that stay schematic in it, so signoff judges its row
on the layout.

With every cell as a schematic and the same top level, the typical gain
reads 16.77 dB (runs/corners.md, section Typical corner, schematics and
drawn cells). The top level is tuned for the drawn cells, and the drawn
core's gate and cascode nodes carry more capacitance, so that schematic
figure is detuned and not a design point. The note on the core layout's
gain takes the core's cost apart net by net; the drawn bias cells move the
gain by under 0.001 dB and the drawn trim by 0.007 dB before the tank's
retune.

The least common-mode K is 11.53 at its worst point (ff_cold_slowpass at
85 C and 1.08 V) with every cell drawn (runs/corners.md). The follower had
lowered it by 0.035 there (11.517 against 11.552 before it, with the bias
cells as schematics). Ten times the bound of 1 is left, and the row runs at
every supply and temperature of every corner, so the margin is not taken
from one point.

With a -30 dBm tone on the extracted core, the output amplitude is within
0.1 dB of its final value 0.200 us after a MODE edge at tt and 0.295 us at
ss_cold, the worse direction in each, and within 0.5 dB after 0.145 and
0.220 us (`make mode-change`, runs/mode-change.md). Before the follower it
took 3 us to come within 0.1 dB on the schematic core at tt.

## Model

model/caustab.sv is a real-number SystemVerilog model of the amplifier for
a receiver's system simulation in Icarus Verilog. Per range it holds Gd,
one half's drain current over the differential port voltage, and Z_L, the
differential impedance at OUT with the core biased, and its gain is
20 log10 |Gd Z_L|. It also carries the noise figure, a large-signal law
fitted with its sign to single tones (the gain expands before it
compresses), the two-tone IIP3, the output common-mode level per range and
the settling of a MODE change. Its parameters come from a file that the
model bench writes at each corner (bench/model.tcl, run by signoff as the
bench model); a missing or garbled file stops the model with a message.
`make model-test` checks known answers in Icarus.

## Drawn cells and views

Each drawn cell has a Magic Tcl script of its own (layout/CELL.tcl) that
takes the device sizes from the cell's schematic netlist, so that a size
changed in the schematic redraws without rework. Each is signed off in a
configuration of its own with DRC, LVS, its LEF abstract and one locked
row, judged on the extracted cell together with the extracted core. The
cells that such a configuration does not draw enter its decks as
schematics.

| cell | configuration | locked row | matching |
|---|---|---|---|
| core | signoff/core.toml | high-range gain at least 17 dB | input pair in common-centroid segments, cascode units following the pair, the load's unit-resistor array with dummies |
| bias_gm | signoff/bias_gm.toml | start-up settling within 20 us | unit and K devices interdigitated with end dummies, the 55 rppd units of the degeneration in one row with a dummy at each end, the mirror devices in halves with M1 and M2 cross-coupled |
| bias_dist | signoff/bias_dist.toml | high-range gain at least 17 dB | the input-gate replica's two rows with dummies, the follower pair with its replica between them, the five current sinks in one row |
| tank_trim | signoff/tank_trim.toml | step 9 plus or minus 1.5 dB, and our own row on the difference of the output susceptance between the ranges at tt | two mirror-image halves |

The areas and MIM areas are in the datasheet's section Drawn cells. An
integrator places each cell from its LEF abstract (build/lef/CELL.lef,
written by `make layout` and judged by signoff's lef check) and puts the
whole LNA into a receiver's schematic from xschem/caustab.sym, whose pins
follow the .subckt line of spice/caustab.sp (tests/symbol.test netlists an
instance of it and checks that order).

## Getting started

    make typ MODE=hi
    make test

`make typ` netlists the schematics, draws the cells and runs every bench at
tt, 27 C and 1.2 V, then prints which netlist every row runs on and the
rows of the chosen range with signoff's verdict on each. `make test` runs
the tcltest suites (a case listed in tests/misses runs and is printed but
does not fail them), the model's known answers, `make pex` with its net
check and our own layout-rule script, then `signoff run` on each
configuration in signoff/, side by side, then prints signoff/pending. The
configurations of the drawn cells end in SIGNOFF PASS; signoff/caustab.toml
ends in SIGNOFF OPEN, with its two missed part-to-part rows on the pending
list. On 8 cores the whole of it took 28 minutes 6 seconds (`bash .ci/run`
on a clean clone of d57826d with an empty HOME, 2026-12-25), most of it the
two-tone transients of both ranges and the model bench on the drawn cells.

## Commands of the specification

The specification names seven commands. The times in brackets are of
runs on this machine with 8 cores: `make typ` and `make layout pex` as a
new user would type them on a clean clone of 6cf43fe after its CI run,
`make corners`, `make rsh-sweep` and `make model datasheet` in a clone of
2198e5d, which holds the same circuit, layouts and benches, and `make
loadcalc` in the working tree.

| command | what it does |
|---|---|
| `make loadcalc L=3.0n Q=11 F0=2.44e9 RL=90 RU=rppd_unit` | solves the compensated damped load for a 3.0 nH coil of Q 11 tuned to 2.44 GHz with a 90 ohm differential load, from the kit's rppd unit: the unit, the shunt and series resistors, the tank capacitance, the load at 0.8, 1.0 and 1.2 of the unit, and the plain shunt of the same load beside it (under a second) |
| `make typ MODE=hi` | netlists the schematics, draws the cells, then runs every bench at tt, 27 C and 1.2 V on the extracted cells and prints the netlists that every row runs on and the high range's rows with signoff's verdict on each (8 minutes 19 seconds) |
| `make typ MODE=lo` | the same, with the low range's rows (8 minutes 34 seconds, on the clean clone of d57826d after its CI run) |
| `make corners` | every bench at every corner, the gain, stability, power, start-up and MODE rows at every supply and temperature, and tt with every cell's schematic beside it, into runs/corners.md (28 minutes 19 seconds) |
| `make layout pex` | draws the core, bias_gm, bias_dist and tank_trim from layout/CELL.tcl in Magic into build/gds/CELL.gds with each cell's LEF abstract in build/lef/, extracts each with its capacitance into build/extracted/CELL.spice through its own configuration, and fails, naming the net, when a net that a bench names is missing from an extracted netlist (15 seconds) |
| `make rsh-sweep` | the rppd sheet at 0.8 to 1.2 of typical on the whole LNA at tt, ss_cold and ff_hot_lowv, with a plain shunt load beside it at tt, into runs/rsh-sweep.md (58 seconds) |
| `make model datasheet` | the model, two-tone and noise benches at each corner's own point into runs/model.md (10 minutes 19 seconds), then doc/datasheet.md and its plots from the records in runs/, the last `signoff run` of signoff/caustab.toml, each drawn cell's own `signoff run`, which it makes where missing, and the datasheet's curve runs (4 minutes 35 seconds) |

## Make targets

| target | what it does |
|---|---|
| `netlist` | xschem netlists of the leaf cells into build/xschem |
| `loadcalc L=3.0n Q=11 F0=2.44e9 RL=90 RU=rppd_unit` | solves the compensated damped load (RU in ohms or `rppd_unit`) |
| `typ MODE=hi` or `MODE=lo` | every bench at tt, 27 C, 1.2 V, with the rows of that range |
| `layout` | draws each cell that has a script, layout/CELL.tcl, in Magic into build/gds/CELL.gds and its LEF abstract build/lef/CELL.lef; `layout-CELL` draws one |
| `pex` | extracts each drawn cell with its capacitance into build/extracted/CELL.spice, then checks that every net a bench deck names inside a drawn cell is in its extracted netlist (tools/netcheck.tcl) |
| `layout-plot` | a picture of each drawn cell, build/plots/CELL-layout.png |
| `bias` | the bias cells alone on the core's leaf cells, with CORNER_LIBS, TEMP and BIAS_PARAMS set by hand |
| `tcltest` | the tcltest suites in tests/: loadcalc, the measurement procedures, the record tables, the datasheet's generator, the README's results against the datasheet's, and the layout-rule script |
| `model-test` | known answers of the real-number model in Icarus (tests/model.tcl) |
| `layout-rules` | our own measurement of LU.b and the wide-metal spacing on build/gds/core.gds (a space reads `none` with no wide line, `clear` with no metal within five times its bound) |
| `signoff` | `signoff run` on each configuration in signoff/ |
| `test` | tcltest, model-test, pex with its net check, layout-rules, signoff and the pending list, as CI runs it |
| `corners` | every bench at every corner on the drawn cells, and tt with every cell's schematic beside it, into runs/corners.md (28 minutes on 8 cores) |
| `model` | the model, two-tone and noise benches at each corner's own point, into runs/model.md |
| `mode-change` | a -30 dBm tone through MODE edges at tt and ss_cold, into runs/mode-change.md (over an hour on 2 cores) |
| `spread` | the gain spread split by axis, into build/spread.md for runs/spread.md |
| `mismatch` | 30 mismatch samples at tt and at the lowest-gain point (LOWEST_POINT), into build/mismatch.md for runs/mismatch.md |
| `linearity` | after `model`, the model's compression curves in Icarus beside single-tone staircases on the extracted core at each corner's own point, and the largest input inside the device ratings, into runs/linearity.md (25 minutes on 8 cores with the model, while a `signoff run` shared them) |
| `process-mc` | the ac bench over seeds 1 to 100 of the kit's statistical libraries at tt, at 27 C and 1.2 V and at the four ends of supply and temperature, into runs/process-mc.md (7 minutes on 8 cores) |
| `rsh-sweep` | the rppd sheet at 0.8 to 1.2 of typical at tt, ss_cold and ff_hot_lowv, with a plain shunt load beside it at tt, into runs/rsh-sweep.md (a minute on 8 cores) |
| `datasheet` | doc/datasheet.md and its plots in doc/datasheet/, from the records in runs/, the last `signoff run`'s spec/values.csv, each drawn cell's own sign-off report and curve runs of runs/datasheet.toml (5 minutes on 8 cores, with the drawn cells' own runs); where build/signoff/caustab/spec/values.csv is missing it runs `signoff run signoff/caustab.toml` first (20 minutes on 8 cores), and it installs gnuplot-nox when gnuplot is missing |
| `clean` | removes build/ |

## Tools

The project needs ngspice 45, xschem, Magic, tclsh 8.6 with tcllib, make,
Icarus Verilog (iverilog and vvp, for the model), gnuplot for the
datasheet's plots (`make datasheet` installs Debian's gnuplot-nox where it
is missing),
a Python with the klayout module ($PYTHON_EXE, by default
/opt/eda/bin/python) for tools/layout_rules.py, the IHP SG13G2 kit under
$PDK_ROOT and the sign-off command `signoff`. signoff is
the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on the
list in signoff/pending, which CI prints.

## Ports

| port | direction | function |
|---|---|---|
| RFIN_P, RFIN_N | input | RF input, 50 ohm differential, DC-blocked on chip |
| OUT_P, OUT_N | output | differential output to the mixers' switch-quad gates, DC level VDD less about 30 mV |
| MODE | input | 1 selects the high range, 0 the low range; a weak pull-up holds an open pin high |
| REXT | analog | off-chip 1.24 kohm 0.1% resistor to VSS that sets the bias (0.11 V across it); pad and board capacitance up to 20 pF (checked with the bias block bench at ss_cold and ff_hot_lowv) |
| VDD, VSS | supply | 1.08 to 1.32 V, -40 to 85 C |
