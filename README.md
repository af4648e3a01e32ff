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
with the input match and the load unchanged.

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

## Results at the typical corner

Every figure below comes from `signoff run signoff/caustab.toml` on the
schematic (the core is not drawn yet) at tt, 27 C and 1.2 V, except where a
row says otherwise.

| figure | result | limit |
|---|---|---|
| gain, high range | 18.43 dB | at least 17 dB |
| gain, low range | 9.99 dB | |
| step between ranges | 8.44 dB | 9 plus or minus 1.5 dB |
| noise figure, high range | 2.52 dB | at most 4.5 dB, stretch 3 dB |
| worst S11, 2.40 to 2.48 GHz, high and low range | -20.5 and -17.2 dB | at most -7 dB |
| two-tone IIP3, high range | -4.4 dBm | at least -14 dBm |
| power at 1.2 V, bias included | 8.82 mW | at most 10 mW |
| least Rollett K, 0.1 to 10 GHz, high and low range | 18.3 and 130 | at least 1 |
| least common-mode K, worse range | 17.7 | at least 1 (our own row) |
| supply current after the start-up ramp | 7.35 mA, settled by the end of the ramp | settled within 20 us |
| gain imbalance between halves, 10 mismatch samples | 0.30 dB at worst | at most 0.5 dB |
| gain spread over every corner, supply and temperature, high range | 1.33 dB | at most 1.5 dB |
| gain spread over every corner, supply and temperature, low range | 1.55 dB, not met | at most 1.5 dB |

The low-range spread and the model's agreement are open and listed in
signoff/pending, with every part that is not built yet.

## Getting started

    make typ MODE=hi
    make test

`make typ` netlists the schematics and runs every bench at tt, 27 C and
1.2 V, then prints the rows of the chosen range with signoff's verdict on
each. `make test` runs the tcltest suites, then `signoff run` on each
configuration in signoff/, then prints signoff/pending.

## Make targets

| target | what it does |
|---|---|
| `netlist` | xschem netlists of the leaf cells into build/xschem |
| `loadcalc L=3.0n Q=11 F0=2.44e9 RL=90 RU=rppd_unit` | solves the compensated damped load (RU in ohms or `rppd_unit`) |
| `typ MODE=hi` or `MODE=lo` | every bench at tt, 27 C, 1.2 V, with the rows of that range |
| `layout` | draws the core from layout/core.tcl in Magic into build/gds/core.gds |
| `pex` | extracts the drawn core with its capacitance into build/extracted/core.spice |
| `layout-plot` | a picture of the drawn core, build/plots/core-layout.png |
| `tcltest` | the tcltest suites of loadcalc and the measurement procedures |
| `layout-rules` | our own measurement of LU.b and the wide-metal spacing on build/gds/core.gds (a space reads `none` with no wide line, `clear` with no metal within five times its bound) |
| `signoff` | `signoff run` on each configuration in signoff/ |
| `test` | tcltest, signoff and the pending list, as CI runs it |
| `clean` | removes build/ |

## Tools

The project needs ngspice 45, xschem, tclsh 8.6 with tcllib, make, the IHP
SG13G2 kit under $PDK_ROOT and the sign-off command `signoff`. signoff is
the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on the
list in signoff/pending, which CI prints.

## Ports

| port | direction | function |
|---|---|---|
| RFIN_P, RFIN_N | input | RF input, 50 ohm differential, DC-blocked on chip |
| OUT_P, OUT_N | output | differential output to the mixers' switch-quad gates, DC level VDD less about 30 mV |
| MODE | input | 1 selects the high range, 0 the low range; a weak pull-up holds an open pin high |
| REXT | analog | off-chip 2.2 kohm precision resistor to VSS that sets the bias; pad and board capacitance up to 20 pF (checked with the bias block bench at ss_cold and ff_hot_lowv) |
| VDD, VSS | supply | 1.08 to 1.32 V, -40 to 85 C |
