Design review
=============

The plan was read by reviewers who had no part in it, with the requirements
and the locked limits beside it. They worked cases by hand and reported only
faults they could show. Each case below changed the plan or the circuit, and
each names the test or run that covers it. A second reading of the plan
added C1 and C2. The first circuit was then measured one axis at a time and
with mismatch left in one group of cells at a time, which added V1 to V5.
The new bias architecture and the tank trim were then reviewed against the
requirements before they landed, which added B1, B2 and T1. A review of the
drawn core added V6 to V9, and the follower that V7 brought into bias_dist
was reviewed against the requirements before it landed, which added F1.
A second review of the drawn core added V10 and V11, which the linearity
record and the process Monte Carlo cover, and our own runs of the
follower's loop and of the MODE settling at every supply and temperature
added V12 and V13, and the review of the landed model added V14. The plan
beyond the specification was reviewed before the bias cells and the trim
were drawn, which added P3 to P6, and a review of the datasheet added V15
to V19. A reading of the datasheet against the bench fixture added V20.
Rows marked "not changed" added a bench or a row and left the circuit as
it was.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The gain was written Gm ``|Z_L|`` with a per-half Gm and the differential
       load, which reads 6 dB high.
     - serious
     - Av = Gm ``|Z_L|`` / 2. The model works with Gd = Gm / 2, so Av = Gd ``|Z_L|``.
     - model known-answer test in make test (0.1 S into 90 ohm gives
       19.08 dB, with the ranges given different values); model row
   * - R2
     - ngspice adds the nominal temperature to a resistor's own temp= for
       noise, so a source resistor meant for 290 K makes 317 K and the noise
       figure reads low.
     - serious
     - Source resistors stay at the circuit temperature and the noise factor
       is rescaled to 290 K in the measurement procedure.
     - tcltest of the rescaling; resistive pad of known noise figure run at
       -40 and 85 C in the tcltest suite
   * - R3
     - The source coil is small, and a source lead inside the drawn core adds
       inductance that a capacitance-only extraction does not see.
     - serious
     - A short, wide source strap, its estimated inductance taken from the
       lumped coil. Rser leg wiring counts inside Rser.
     - gain on the extracted core (signoff/core.toml); the strap and Rser
       wiring estimates in their notes
   * - R4
     - The beta multiplier can ring or oscillate near 100 MHz with the REXT
       pad capacitance, which no AC bench sees.
     - serious
     - Dominant pole on the PMOS mirror line of bias_gm, and 5 pF on REXT in
       every bench.
     - startup row and project row bias_ripple; bias block bench at 1, 5
       and 20 pF at ss_cold and ff_hot_lowv
   * - R5
     - Kind models runs no DRC or LVS, so a broken drawn core would pass.
     - serious
     - The drawn core gets its own configuration of kind analog.
     - drc, lvs and pex of signoff/core.toml; the layout fault (an Rser
       unit left open, caught by lvs)
   * - R6
     - The low range carries the high range's spread plus the step's own
       variation and can exceed 1.5 dB.
     - serious
     - Spread budget split over input, load, supply and temperature, and
       step. Main and steering cascodes are identical.
     - gain_spread_lo_db goal
   * - R7
     - An NMOS pass device from a 1.08 V MODE level cannot give a cascode
       gate the 0.8 V it needs at ss_cold, so the step collapses.
     - minor
     - CMOS mode switches supplied from the cascode bias line, and one
       inverter for MODE's complement.
     - step row at every corner
   * - R8
     - The pseudo-differential pair amplifies the common mode, and a
       differential K cannot see a common-mode resonance of the load.
     - minor
     - Coupled coil halves and Rpar split with its midpoint decoupled to VDD.
     - project row k_cm on the common-mode K of the stability bench
   * - R9
     - Two tones of -30 dBm compress under a cubic law and read IIP3 low.
     - minor
     - Tones of -40 dBm.
     - tcltest of the IIP3 procedure on a known cubic at -40 dBm
   * - R10
     - The DC block raises the input inductance and its loss, and a gate
       resistor at the gate node adds noise.
     - minor
     - The budget carries the larger coil, and the gate bias is fed at the
       port side of the gate coil.
     - nf row and nf_typ stretch row
   * - R11
     - The tank holds the output's own capacitance, so a full 1.25 pF MIM
       detunes the load at the capacitor corners.
     - minor
     - Tank MIM sized with the output capacitance in place.
     - gain rows at every corner; model row
   * - R12
     - With REXT shorted the beta multiplier runs to many times its nominal
       current.
     - minor
     - Source degeneration of the PMOS mirror.
     - bias block bench with REXT shorted, outside CI (3.1 times nominal
       at tt, 4.9 times at the worst corner, see B2)
   * - C1
     - Magic extracts no inductance, so once the core is drawn and the lumped
       source coil is reduced by the strap's share, every extracted run
       simulates less source inductance than the silicon has and the gain
       reads high.
     - serious
     - Add the strap's estimated inductance as an explicit element in series
       with the reduced coil wherever the extracted core is simulated.
     - strap elements of 3.6 and 5.2 pH in the top level, in series with
       the reduced source coils; gain rows on the extracted core
   * - C2
     - A bias loop oscillating at 100 MHz can stay inside the 2% band of the
       total supply current, since bias_gm draws little of it.
     - serious
     - The startup bench also records bias_gm's own mirror current at a time
       step of 1 ns and its late ripple is held by a project row.
     - project row bias_ripple on the startup bench
   * - V1
     - The ac and noise benches built the two ranges as two instances, each
       with its own mismatch draw, so the step compared two chips (sigma
       0.52 dB over 10 samples at tt).
     - serious
     - One instance per bench, MODE altered between the analyses.
     - step's sigma over 30 samples in runs/mismatch.md (0.053 dB before the
       bias changes)
   * - V2
     - A part's high-range gain varied by sigma 0.43 dB over 10 samples at
       tt, almost all from the bias cells, whose unit and replica devices
       were single 5 um fingers with 0.1 V across REXT.
     - serious
     - Loop unit device and replica split into 12 and 13 input-device
       fingers, one instance each, K device of twelve 0.2 um instances,
       REXT 1.24 kohm with 0.11 V across it, long mirror units.
     - project rows gain_3sigma (at most 0.45 dB over 30 samples at tt) and
       gain_samples_lowest (at least 17 dB in all 30 samples at
       ff_cold_slowpass, -40 C, 1.08 V); runs/mismatch.md
   * - V3
     - The low range peaked 30 MHz above the high range. The steered main
       cascodes load OUT with about 99 fF less a half when off, and both
       ranges sat on the inductive side of the tank, so the low range moved
       three times as much with the MIM corner.
     - serious
     - A switched MIM trim on each output, on in the low range only, and the
       tank MIM retuned to zero phase at 2.44 GHz. The ac bench prints each
       range's output admittance and gain peak.
     - gain_spread_lo_db goal; bout_hi_ms and bout_lo_ms of the ac bench
   * - V4
     - The high-range gain rose 0.88 dB from -40 to 85 C at ff and 0.26 to
       0.44 dB from 1.08 to 1.32 V, from the input stage's fT and from a
       bias loop and cascode line that followed the supply.
     - serious
     - The loop's temperature law blended by a K device longer than the
       unit fingers. Loop cascodes 0.5 um long, and a cascode gate
       generator that stays out of triode at 1.08 V.
     - gain_spread_hi_db and gain_spread_lo_db goals; runs/spread.md split
       by axis
   * - V5
     - Power was 8.82 mW at tt against 10 mW, and the fixes for V2 add
       current.
     - minor
     - The added replica and loop current budgeted at 9.5 mW.
     - power row (9.49 mW at tt and 1.2 V)
   * - B1
     - The gain floor and its temperature law rest on the threshold
       difference between the 0.13 um unit fingers and the 0.2 um K device,
       which no corner varies (61 to 82 mV from -40 to 85 C at every process
       corner). The gain moves about 0.06 dB a millivolt, so 2 mV less would
       put a part at ff_cold_slowpass, -40 C, 1.08 V below 17 dB.
     - minor
     - Not changed. The sensitivity is recorded here and in the note on the
       bias architecture. The kit's corners hold the design. The kit's
       statistical libraries do move that difference, through the NMOS ctl
       and dphibo, and the process Monte Carlo records what this does to
       the gain (V11).
     - gain_samples_lowest row (17.11 dB least of 30 samples);
       runs/process-mc.md (make process-mc)
   * - B2
     - With REXT shorted the core current reaches 4.9 times nominal at ff,
       res bcs, -40 C and 1.32 V, against about three times at tt.
     - minor
     - Worst corner stated in the note on the bias architecture. The bound
       is kept, since a shorted REXT is a board fault.
     - bias block bench with rext=1, recorded by the review run
   * - T1
     - The note on the low range's tuning gave the schematic-core sizes of
       the trim and tank MIMs only.
     - minor
     - Note updated with the extracted-core sizes.
     - ac bench bout_hi_ms and bout_lo_ms
   * - V6
     - The core's own configuration listed bias_gm, bias_dist and tank_trim
       with no layout, which holds its gain row to the schematic, so the row
       failed although its runs simulated the extracted core.
     - minor
     - The configuration lists only the drawn core and its leaf cells, and
       the ac deck includes the netlists of the cells that stay schematic.
     - gain row of signoff/core.toml (17.556 to 17.834 dB over tt, ss_cold
       and ff_hot_lowv, extracted core)
   * - V7
     - A MODE edge connected a 9.6 pF mode line at VSS to vcas, which held
       9.6 pF behind about 42 kohm. vcas fell by about 0.3 V, the input
       devices went into triode and the bias took microseconds to return,
       against a gain change that must settle within a packet's preamble.
     - serious
     - The old generator becomes vref and supplies no charge. A replica-biased
       PMOS follower with a PMOS pass device drives vcas, which feeds the
       fixed units and both mode inverters. The mode bench toggles MODE with
       1 ns edges through the fixture.
     - project row mode_settle (at most 0.5 us at every corner; 0.118 to
       0.354 us in runs/corners.md); runs/mode-change.md with a tone; the
       note on the mode lines' charge. The least common-mode K fell from
       11.552 to 11.517 at its worst point and from 15.28 to 15.18 at tt
       (runs/corners.md), eleven times its bound of 1
   * - V8
     - The node between a trim MIM and its off switch had no DC path, so
       large outputs turned the switch on at their negative peaks and pumped
       the node to +0.30 V at -6 dBm.
     - minor
     - Each node goes through about 55 kohm of rhigh to vcon, which sits at
       the cascode level in the high range and at VSS in the low range,
       where the switch is on and no current flows.
     - trim_pump deck of runs/trim-pump.toml at -10 and -6 dBm (node mean
       0.939 V, lowest 0.356 V); gain and step rows
   * - V9
     - The transistors' single-tone gain rises before it compresses (by
       0.36 dB at tt and by up to 1.44 dB at ff_cold_slowpass in the high
       range, runs/linearity.md), so a cubic law fitted to the IIP3's
       magnitude would put the wrong sign on the model's large-signal law.
     - minor
     - The model's law is fitted, with its sign, to single-tone runs that
       the model bench makes at each corner. The two-tone IIP3 is carried as
       a figure of its own.
     - model bench (law_gain figures and law_fit_error per range);
       runs/model.md; the note on the model's large-signal law
   * - V10
     - The output swings well above the supply at large inputs: at -6 dBm,
       high range, tt, it peaks at 1.74 V on a 1.2 V supply. The voltage
       across the off main cascodes and across the mixer gates had not been
       checked against the kit's ratings for sg13_lv devices (1.6 V between
       any two terminals on the model cards, which the PSP model does not
       check with the kit's SWSOA of 0).
     - serious
     - Not changed; the datasheet states a maximum input. The tones bench
       takes every MOS device of the LNA and the mixer gates from ngspice's
       expanded netlist and finds, level by level, the largest voltage
       between two terminals of any of them. At the worst corner,
       ff_cold_slowpass at -40 C and 1.32 V, it reaches 1.6 V at -11.4 dBm
       in the high range (drain to bulk of an output cascode) and at
       -3.9 dBm in the low range (gate to drain of an off main cascode).
       These are the datasheet's maximum inputs.
     - runs/linearity.md, section Largest input inside the device ratings
       (make linearity, bench/tones.tcl at the five corners' own points);
       the datasheet's operating conditions
   * - V11
     - The corners understate the process spread. The ac deck run outside
       signoff with the kit's global statistical libraries gave a
       high-range gain of 17.51 to 18.33 dB over 100 samples at tt, 27 C
       and 1.2 V, where the ss and ff corners span 17.77 to 18.08 dB at the
       same point. The largest terms are the NMOS ctl, toxo and dphibo,
       which the ss and ff cards move together in directions whose effects
       on the gain cancel.
     - serious
     - Not changed in this issue; the design change that would make the
       gain follow these parameters less is open. make process-mc runs the
       ac bench on the extracted core over seeds 1 to 100 of the
       statistical libraries at tt, 27 C and 1.2 V and at the four ends of
       supply and temperature. Over the 500 samples the high-range gain
       reads 17.294 to 18.351 dB (sigma 0.184 dB), least at -40 C and
       1.08 V, so no sample misses 17 dB; the low-range gain reads 8.751 to
       9.834 dB and the step 8.429 to 8.622 dB. The datasheet states this
       spread beside the corner spread.
     - runs/process-mc.md (make process-mc); the datasheet's section Gain
       spread
   * - F1
     - In the first form of the follower the followers' drain followed VDD
       while vcas did not. At ff, bcs, 85 C and 1.32 V, a point of the gain
       rows, the followers were in triode, vcas sat 38 mV above vref and the
       gain read 0.19 dB high.
     - serious
     - A level shift whose current is (VDD - Vsg) / R6 holds the followers'
       drain near half of VDD less Vsg, with the same current taken back
       out of that node by a mirror.
     - the note on the follower's supply tracking (operating points at both
       supply ends); mode bench at ff_hot_lowv with 1.32 V (0.230 us);
       gain rows at every supply

   * - V12
     - The follower that drives vcas is a loop through the pass device, the
       followers and R4 back to the pass device's gate. Its phase margin
       had been taken once in a scratch copy, and no bench reran it, so a
       later change to bias_dist could take it away unseen.
     - minor
     - Not changed. The follower bench breaks the loop at the pass
       device's gate and measures the loop gain by double injection at
       each corner.
     - project row follower_pm (at least 60 degrees; 86.9 to 94.1 degrees
       at the five corners' own points in the note on the follower's loop
       gain); the run at every supply and temperature in runs/corners.md
   * - V13
     - mode_settle ran only at the five corners' own points, where the
       slowest settling was 0.354 us. At ss_cold, 85 C and 1.08 V, a point
       that no corner holds, the vcas dip is deepest (171 mV) and the bias
       takes 0.434 us, 0.066 us inside the 0.5 us of the row.
     - minor
     - Not changed. The row runs at every supply and temperature of every
       corner, like the gain rows, so CI holds the worst crossing.
     - project row mode_settle at 45 points; the note on MODE settling at
       the crossings of supply and temperature; runs/corners.md
   * - V14
     - An earlier entry here said that the single-tone gain rises by up to
       0.3 dB before it compresses, while the model record showed the high range
       1.41 dB up at -6 dBm and the low range 1.00 dB up at -4 dBm at
       ff_cold_slowpass.
     - minor
     - Not changed. The entry was corrected, and the expansion is stated
       per corner for the model and the transistors.
     - runs/linearity.md, section Compression point, IIP3 and expansion;
       the datasheet's section Linearity
   * - P3
     - Magic keeps only labelled nets and renumbers devices. The fixture
       sets twelve inner nets of bias_gm and bias_dist, the start-up deck
       reads xbgm.ps and the follower's loop bench edited the line of
       XM27. Renamed, those nets stop every ac run with a nodeset error,
       and a missing node with a plain value is dropped with a warning
       alone.
     - serious
     - Every net that a bench deck names inside a drawn cell is labelled
       on drawn metal, and `make pex` fails, naming the net and the deck,
       when one is missing from an extracted netlist (tools/netcheck.tcl).
       The follower's bench opens the loop at the labelled net vpass and
       moves the gate of every PMOS finger on it.
     - make pex in make test, with its own cases in tests/netcheck.test;
       the benches at every corner
   * - P4
     - A configuration that lists only bias_dist takes the schematic core,
       whose gain is 16.77 dB at tt, so the locked 17 dB row would fail at
       two of its three corners.
     - serious
     - Each new configuration (signoff/bias_gm.toml, bias_dist.toml,
       tank_trim.toml) lists its cell and the drawn core with the core's
       leaf cells, and its decks include the netlists of the cells that
       stay schematic in it.
     - the new configurations' locked rows, judged on the layout
   * - P5
     - bias_dist's C2, C3, C4 and C6 were 80 um squares (6400 um2), over
       the kit's 5625 um2 a MIM device (MIM.g).
     - serious
     - Each is two 80 um by 40 um devices in the schematic and the layout.
       The cell holds 28,525 um2 of MIM in ten devices, the largest
       3200 um2.
     - DRC of bias_dist in signoff/bias_dist.toml
   * - P6
     - The step cannot see a fault in the trim. With the trim MIM shrunk
       or doubled the step stays 8.42 to 8.74 dB, while the low range's
       output susceptance moves by about 0.7 mS at tt.
     - minor
     - A project row in tank_trim's configuration bounds the difference
       of the output susceptance between the ranges at tt to 0.3 mS, about
       20 fF across the output.
     - project row bout_step (0.062 mS at tt on the drawn trim); the
       planted fault that doubles the trim MIM, which passes DRC and LVS
       and moves the step by 0.2 dB, fails that row at 0.72 mS
   * - V15
     - At ff_cold_slowpass, -40 C and 1.08 V the gain was 17.35 dB and the
       least of 30 mismatch samples 17.04 dB, 0.045 dB above the row, with
       a sigma of 0.134 dB, so a part three sigma down reads about
       16.95 dB.
     - serious
     - The raise of the floor is the later gain-law work. In this issue
       the drawn cells were not let lower it. The bias cells moved the
       gain at that point by under 0.001 dB. The drawn trim's wiring adds
       capacitance to the high range and cost 0.007 dB there, so the tank
       MIM was reduced by the same 3.7 fF (the note on retuning the tank
       for the drawn trim), and the point reads 17.353 dB with every cell
       extracted. The mismatch rows, with one draw a finger of the drawn
       cells, missed: sigma 0.158 dB at tt and 16.997 dB least of 30
       samples at that point. The spread comes from bias_dist's replica
       and bias_gm's unit and K devices, and three recorded attempts to
       shrink it cost more than the 10 mW or moved the loop's law (the
       note on part-to-part gain with the bias cells drawn). Both rows are
       pending until the gain-law work.
     - gain row at every corner point (17.353 dB least); gain_sigma and
       gain_samples_lowest rows, pending; runs/mismatch.md
   * - V16
     - The low range's noise figure and IIP3 were in no table, and no
       bench measured the low range's IIP3.
     - minor
     - Two project rows with no limit: nf_lo from the noise bench at every
       corner, supply and temperature, and iip3_lo from a two-tone bench
       of its own with -30 dBm tones at the corners' own points. A first
       form ran the low range after the high range in one deck and read
       up to 9 dB low at ss_cold; the range is now set from the start.
     - rows nf_lo (3.89 to 5.19 dB) and iip3_lo (-3.84 to -1.31 dBm,
       -2.81 dBm at tt) in run A and the datasheet's table
   * - V17
     - B1's entry said that nothing in the kit can tell how far silicon
       moves the threshold difference between bias_gm's unit and K
       devices, while the kit's statistical libraries move it through the
       NMOS ctl and dphibo.
     - minor
     - B1 corrected and pointed at the process Monte Carlo.
     - runs/process-mc.md (make process-mc)
   * - V18
     - `make typ` printed "schematic" in its header while its figures came
       from the extracted core.
     - minor
     - `make typ` prints the netlists that every row runs on: the cells
       extracted from their layouts, any cell from its schematic, and the
       estimates of the top level.
     - make typ MODE=hi and MODE=lo
   * - V19
     - The leaf schematics joined their devices by net labels alone, so a
       reader saw no mirror, loop or stack.
     - minor
     - bias_gm, bias_dist and tank_trim are redrawn with wires in the
       circuit's own arrangement, labels only at ports and where a run
       crosses the sheet. Each netlist, with its lines sorted, equals the
       one before the redraw apart from the changes made for the layout
       (R4 and R5 as 23 series units, and P5).
     - LVS of each cell against its layout in its own configuration
   * - V20
     - The datasheet gave the mixer load as 20 um devices, the benches' are
       10 um, and a MODE pull-up current that no run measures.
     - minor
     - Not changed. Load corrected, current withdrawn.
     - bench fixture's mixer load
