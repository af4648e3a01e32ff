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
within 0.36 us at every corner.

The core (the pair, the sixteen cascode units and the unit-resistor array)
is drawn in Magic Tcl and simulated after extraction. The bias cells, the
trim, the MIM capacitors and the coils stay schematic.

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

Every figure comes from signoff sim on the drawn core, extracted with its
capacitance only, with the bias cells, the trim and the top level as
schematics. Typical is tt, 27 C and 1.2 V. The worst case is over the five
corners at every combination of -40, 27 and 85 C with 1.08, 1.2 and 1.32 V
where the row has them. Both columns come from `make corners`
(runs/corners.md, mismatch rows included), except the model's agreement,
which comes from `make model` (runs/model.md). runs/mismatch.md and
runs/spread.md were recorded before the follower went into bias_dist.

| figure | typical | worst case | limit |
|---|---|---|---|
| gain, high range | 17.82 dB | 17.35 dB | at least 17 dB |
| gain, low range | 9.31 dB | 8.90 dB | |
| step between ranges | 8.51 dB | 8.40 to 8.66 dB | 9 plus or minus 1.5 dB |
| gain spread, high and low range | | 0.65 and 0.58 dB | at most 1.5 dB, stretch 0.9 dB |
| noise figure, high range | 2.50 dB | 2.86 dB | at most 4.5 dB, stretch 3 dB at typical |
| worst S11, 2.40 to 2.48 GHz, high and low range | -21.2 and -17.9 dB | -16.3 and -14.2 dB | at most -7 dB |
| two-tone IIP3, high range | -3.3 dBm | -3.9 dBm | at least -14 dBm |
| power at 1.2 V, bias included | 9.53 mW | | at most 10 mW |
| least Rollett K, 0.1 to 10 GHz, high and low range | 18.2 and 84.6 | 14.1 and 76.8 | at least 1 |
| least common-mode K, worse range | 15.2 | 11.5 | at least 1 (our own row) |
| supply settling after the 10 us ramp | 0 us, 7.94 mA | 1.16 us (ss_cold) | within 20 us |
| bias settling after a MODE edge, worse direction | 0.245 us | 0.354 us (ss_cold) | at most 0.5 us (our own row) |
| model gain against the transistors, worse range | 0.041 dB | 0.188 dB (ss_hot_fastpass) | at most 0.3 dB |
| gain imbalance between halves, 10 mismatch samples at tt | | 0.038 dB | at most 0.5 dB |
| high-range gain, sigma over 30 mismatch samples at tt | 0.134 dB | | at most 0.15 dB (our own row) |
| high-range gain, least of 30 samples at ff_cold_slowpass, -40 C, 1.08 V | | 17.05 dB | at least 17 dB (our own row) |

The worst K figures include a sweep of the stability bench over every
supply and temperature (runs/corners.md). On the core's own configuration,
`signoff run signoff/core.toml` finds no DRC error and an LVS match, and its
gain row reads 17.82, 17.83 and 17.56 dB at tt, ss_cold and ff_hot_lowv.

With the core as a schematic and the same top level, the typical gain reads
16.79 dB (runs/corners.md). The top level is tuned for the drawn core, whose
gate and cascode nodes carry more capacitance, so that schematic figure is
detuned and not a design point. The note on the core layout's gain takes
the layout's cost apart net by net.

The core's own configuration lists only the drawn core and the leaf cells
under it, and its ac deck includes the netlists of the cells that stay
schematic, so signoff judges its gain row on the extracted core. The
sheet-resistance sweep and the datasheet are not built yet. They are
listed in signoff/pending.

The follower lowered the least common-mode K by 0.035 at its worst point
(11.517 against 11.552 before, ff_cold_slowpass at 85 C and 1.08 V) and
by 0.10 at tt (runs/corners.md, against its version before the
follower). Eleven times the bound of 1 is left, and the row runs at every
supply and temperature of every corner, so the margin is not taken from
one point.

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

## Getting started

    make typ MODE=hi
    make test

`make typ` netlists the schematics, draws the core and runs every bench at
tt, 27 C and 1.2 V, then prints the rows of the chosen range with signoff's verdict on
each. `make test` runs the tcltest suites and our own layout-rule script, then
`signoff run` on each configuration in signoff/, then prints
signoff/pending. On 8 cores the whole of it took 19 minutes 37 seconds
(`bash .ci/run` on a clean clone, 2026-12-24), most of it the two-tone
transients, the model bench and the planted start-up fault's rerun.

## Make targets

| target | what it does |
|---|---|
| `netlist` | xschem netlists of the leaf cells into build/xschem |
| `loadcalc L=3.0n Q=11 F0=2.44e9 RL=90 RU=rppd_unit` | solves the compensated damped load (RU in ohms or `rppd_unit`) |
| `typ MODE=hi` or `MODE=lo` | every bench at tt, 27 C, 1.2 V, with the rows of that range |
| `layout` | draws the core from layout/core.tcl in Magic into build/gds/core.gds |
| `pex` | extracts the drawn core with its capacitance into build/extracted/core.spice |
| `layout-plot` | a picture of the drawn core, build/plots/core-layout.png |
| `bias` | the bias cells alone on the core's leaf cells, with CORNER_LIBS, TEMP and BIAS_PARAMS set by hand |
| `tcltest` | the tcltest suites of loadcalc, the measurement procedures and the layout-rule script |
| `model-test` | known answers of the real-number model in Icarus (tests/model.tcl) |
| `layout-rules` | our own measurement of LU.b and the wide-metal spacing on build/gds/core.gds (a space reads `none` with no wide line, `clear` with no metal within five times its bound) |
| `signoff` | `signoff run` on each configuration in signoff/ |
| `test` | tcltest, model-test, layout-rules, signoff and the pending list, as CI runs it |
| `corners` | every bench at every corner on the drawn core, and tt with the core's schematic beside it, into runs/corners.md (about 35 minutes on 6 cores) |
| `model` | the model, two-tone and noise benches at each corner's own point, into runs/model.md |
| `mode-change` | a -30 dBm tone through MODE edges at tt and ss_cold, into runs/mode-change.md (over an hour on 2 cores) |
| `spread` | the gain spread split by axis, into build/spread.md for runs/spread.md |
| `mismatch` | 30 mismatch samples at tt and at the lowest-gain point (LOWEST_POINT), into build/mismatch.md for runs/mismatch.md |
| `rsh-sweep` | the rppd sheet at 0.8 to 1.2 of typical at tt, ss_cold and ff_hot_lowv, with a plain shunt load beside it at tt, into runs/rsh-sweep.md (under a minute on 2 cores) |
| `datasheet` | doc/datasheet.md and its plots in doc/datasheet/, from the records in runs/, the last `signoff run`'s spec/values.csv and curve runs of runs/datasheet.toml (about 10 minutes on 2 cores); where build/signoff/caustab/spec/values.csv is missing it runs `signoff run signoff/caustab.toml` first (about 20 minutes on 8 cores), and it installs gnuplot-nox when gnuplot is missing |
| `clean` | removes build/ |

## Tools

The project needs ngspice 45, xschem, Magic, tclsh 8.6 with tcllib, make,
Icarus Verilog (iverilog and vvp, for the model),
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
