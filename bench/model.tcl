source [file join [file dirname [info script]] command.tcl]

# SETTINGS
# The single-tone levels are available power from the 50 ohm source, in
# dBm, and the first of each range is the small-signal reference of the
# others. Each level holds 8 periods to settle and 5 to measure.
set frequency 2.44e9
set levels {hi {-30 -16 -10 -6} lo {-30 -10 -4 -2}}
set settlePeriods 8
set windowPeriods 5
set bandDb 0.1

start model

proc complexOf {path} {
    set rows [measure::columns [measure::readTable $path] {frequency re im}]
    if {[llength $rows] != 1} {
        fail "$path: expected one frequency, got [llength $rows]"
    }
    lassign [lindex $rows 0] -> real imaginary
    return [list $real $imaginary]
}

proc magnitude {value} {
    lassign $value real imaginary
    return [expr {hypot($real, $imaginary)}]
}

# BLOCK RUNS
# One part for both ranges, MODE altered between the analyses. Gd is taken
# with each output held at AC ground by 1 F through a sense source, which
# leaves its DC level alone; the capacitors are altered to 1 aF for Z_L and
# the noise run. Z_L is driven by 1 A differential into OUT with the source
# silenced but in place.
set rangeRuns ""
foreach {range modeLevel} [list hi $supply lo 0] {
    append rangeRuns "
* [string toupper $range] RANGE
alter VMODE dc=$modeLevel
alter CSHORTP c=1
alter CSHORTN c=1
alter @VEP\[acmag\]=0.5
alter @VEN\[acmag\]=0.5
alter @IOP\[acmag\]=0
alter @ION\[acmag\]=0
ac lin 1 2.44e9 2.44e9
let gd = (i(vshortp) - i(vshortn)) / 2 / (v(inp) - v(inn))
let re = real(gd)
let im = imag(gd)
wrdata gd_$range.dat re im
alter CSHORTP c=1e-18
alter CSHORTN c=1e-18
alter @VEP\[acmag\]=0
alter @VEN\[acmag\]=0
alter @IOP\[acmag\]=0.5
alter @ION\[acmag\]=0.5
ac lin 1 2.44e9 2.44e9
let zl = (v(outp) - v(outn)) / 0.5
let re = real(zl)
let im = imag(zl)
wrdata zl_$range.dat re im
alter @VEP\[acmag\]=0.5
alter @VEN\[acmag\]=0.5
alter @IOP\[acmag\]=0
alter @ION\[acmag\]=0
noise v(outp,outn) VEP lin 9 2.40e9 2.48e9 1
setplot previous
let onoise_total = onoise_spectrum
let onoise_source = onoise_r.xlna.rsp + onoise_r.xlna.rsn
wrdata noise_$range.dat onoise_total onoise_source
"
}
deck blocks "caustab model bench, block runs" "
VEP emfp 0 dc 0 ac 0.5
VEN emfn 0 dc 0 ac 0.5 180
VMODE modein 0 {vdd}
XLNA vdd 0 modein emfp emfn inp inn outp outn lna_fixture

* OUTPUT SHORTS AND DRIVE
VSHORTP outp shortp 0
CSHORTP shortp 0 1
VSHORTN outn shortn 0
CSHORTN shortn 0 1
IOP 0 outp dc 0 ac 0
ION 0 outn dc 0 ac 0 180

.control
[join $options \n]
$rangeRuns
.endc
"

# MODE EDGES
# A 10 us window after each edge. The DC current into the load follows the
# share of signal current that reaches OUT, so the gain's settling is read
# from VDD less the output common-mode level, against its final value.
deck mode "caustab model bench, MODE edges" "
VMODE modein 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 11u 0 11.001u {vdd})
VEP emfp 0 0
VEN emfn 0 0
XLNA vdd 0 modein emfp emfn inp inn outp outn lna_fixture

.save v(vdd) v(outp) v(outn)

.control
[join $options \n]
tran 1n 21u 0 10n
let vcm = (v(outp) + v(outn)) / 2
meas tran vcm_hi_start avg vcm from=0.5u to=1u
meas tran vcm_lo_end avg vcm from=10u to=11u
meas tran vcm_hi_end avg vcm from=20u to=21u
let error_lo = abs(db((v(vdd) - vcm) / (v(vdd) - vcm_lo_end)))
let error_hi = abs(db((v(vdd) - vcm) / (v(vdd) - vcm_hi_end)))
meas tran tail_lo max error_lo from=9u to=11u
meas tran tail_hi max error_hi from=19u to=21u
meas tran enter_lo when error_lo=$bandDb fall=last from=1u to=11u
meas tran enter_hi when error_hi=$bandDb fall=last from=11u to=21u
let settle_to_lo = (enter_lo - 1u) * 1e6
let settle_to_hi = (enter_hi - 11u) * 1e6
let vcm_hi = vcm_hi_end
let vcm_lo = vcm_lo_end
let vcm_start = vcm_hi_start
let tail_lo_db = tail_lo
let tail_hi_db = tail_hi
print settle_to_lo settle_to_hi vcm_hi vcm_lo vcm_start tail_lo_db tail_hi_db
.endc
"

# LARGE SIGNAL
# The high range first takes two tones of -40 dBm at 2.44 and 2.48 GHz for
# IIP3: the 40 MHz spacing needs a 25 ns window, where 2.440 and 2.450 GHz
# would need 100 ns.
set period [expr {1.0 / $frequency}]
set step [expr {$period / 200.0}]
set twoToneSettle 8e-9
set twoToneStop 33e-9
set tone [expr {sqrt(400.0 * 1e-7) / 2.0}]
foreach range {hi lo} {
    set start [expr {$range eq "hi" ? $twoToneStop + 0.5e-9 : 0.0}]
    set stair [staircase [dict get $levels $range] $frequency $settlePeriods $windowPeriods $start]
    dict set stairs $range [dict get $stair windows]
    if {$range eq "hi"} {
        set twoTone "
VTWO pair 0 pwl(0 $tone [format %.9e $twoToneStop] $tone [format %.9e $start] 0)
BEP emfp 0 V = v(pair) * (sin(6.283185307179586 * 2.44e9 * time) + sin(6.283185307179586 * 2.48e9 * time)) + v(single) * sin(6.283185307179586 * $frequency * time)
BEN emfn 0 V = -v(pair) * (sin(6.283185307179586 * 2.44e9 * time) + sin(6.283185307179586 * 2.48e9 * time)) - v(single) * sin(6.283185307179586 * $frequency * time)"
        set modeLevel {vdd}
    } else {
        set twoTone "
BEP emfp 0 V = v(single) * sin(6.283185307179586 * $frequency * time)
BEN emfn 0 V = -v(single) * sin(6.283185307179586 * $frequency * time)"
        set modeLevel 0
    }
    toneDeck tones_$range "caustab model bench, large signal, $range range" \
            [dict get $stair envelope] $twoTone $modeLevel $step [dict get $stair stop]
}

# WHOLE CIRCUIT
deck whole "caustab model bench, whole circuit" "
VEP emfp 0 dc 0 ac 0.5
VEN emfn 0 dc 0 ac 0.5 180
VMODE modein 0 {vdd}
XLNA vdd 0 modein emfp emfn inp inn outp outn lna_fixture

.save v(inp) v(inn) v(outp) v(outn)

.control
[join $options \n]
ac lin 1 2.44e9 2.44e9
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let re = real(gain)
let im = imag(gain)
wrdata whole_hi.dat re im
alter VMODE dc=0
ac lin 1 2.44e9 2.44e9
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let re = real(gain)
let im = imag(gain)
wrdata whole_lo.dat re im
.endc
"

# TRANSISTOR RUNS
if {[catch {
    spice blocks
    foreach range {hi lo} {
        set gd($range) [magnitude [complexOf gd_$range.dat]]
        set zl($range) [magnitude [complexOf zl_$range.dat]]
        set nf($range) [dict get [measure::nf noise_$range.dat $temperature] nf_db]
    }

    set modeFigures [printed [spice mode] \
            {settle_to_lo settle_to_hi vcm_hi vcm_lo vcm_start tail_lo_db tail_hi_db} mode]
    foreach range {lo hi} {
        if {[dict get $modeFigures tail_${range}_db] > $bandDb / 2} {
            fail "the output level has not settled 8 us after the MODE edge to the $range range"
        }
    }
    if {abs([dict get $modeFigures vcm_start] - [dict get $modeFigures vcm_hi]) > 1e-3} {
        fail "the high range's output level before and after the MODE edges differ by more than 1 mV"
    }

    foreach range {hi lo} {
        spice tones_$range
        set points {}
        set reference ""
        foreach window [dict get $stairs $range] {
            lassign $window level start stop
            set tone [measure::singleTone tones_$range.dat $frequency $start $stop]
            if {$reference eq ""} {
                set reference [dict get $tone gain_db]
                continue
            }
            set changeDb [expr {[dict get $tone gain_db] - $reference}]
            lappend points [list [dict get $tone in_amplitude] [expr {10.0 ** ($changeDb / 20.0)}]]
            dict set lawFigures ${range}_[string map {- m} $level] $changeDb
        }
        set law($range) [measure::oddLaw $points]
    }
    set iip3 [measure::iip3 tones_hi.dat 2.44e9 2.48e9 -40 $twoToneSettle $twoToneStop]
} message]} {
    fail $message
}

# PARAMETER FILE
set parameters [file join $dir caustab.param]
set channel [open $parameters w]
puts $channel "# Written by bench/model.tcl at $corner, $temperature C, $supply V."
foreach {name value} [list \
        gd_hi_s $gd(hi) gd_lo_s $gd(lo) zl_hi_ohm $zl(hi) zl_lo_ohm $zl(lo) \
        nf_hi_db $nf(hi) nf_lo_db $nf(lo) iip3_hi_dbm [dict get $iip3 iip3_dbm] \
        law_c3_hi [dict get $law(hi) law_c3] law_c5_hi [dict get $law(hi) law_c5] \
        law_c7_hi [dict get $law(hi) law_c7] law_limit_hi_v [dict get $law(hi) law_limit_v] \
        law_c3_lo [dict get $law(lo) law_c3] law_c5_lo [dict get $law(lo) law_c5] \
        law_c7_lo [dict get $law(lo) law_c7] law_limit_lo_v [dict get $law(lo) law_limit_v] \
        vcm_hi_v [dict get $modeFigures vcm_hi] vcm_lo_v [dict get $modeFigures vcm_lo] \
        settle_to_hi_us [dict get $modeFigures settle_to_hi] \
        settle_to_lo_us [dict get $modeFigures settle_to_lo] settle_band_db $bandDb] {
    puts $channel [format "%s = %.10g" $name $value]
}
close $channel

# MODEL
if {[catch {
    exec iverilog -g2012 -I $root/bench -o model.vvp $root/model/caustab.sv $root/bench/model_run.sv \
            > iverilog.log 2>@1
} message]} {
    fail "iverilog failed (see $dir/iverilog.log): [lindex [split $message \n] 0]"
}
if {[catch {exec vvp -n model.vvp +caustab_parameters=$parameters > vvp.log 2>@1} message]} {
    fail "the model failed in vvp (see $dir/vvp.log): [lindex [split $message \n] 0]"
}
set channel [open vvp.log r]
set modelLog [read $channel]
close $channel
if {[regexp -line {^(FATAL|ERROR|WARNING).*$} $modelLog line]} {
    fail "vvp: $line"
}
set model [printed $modelLog {gain_model_hi_db gain_model_lo_db nf_model_db nf_model_lo_db
    vcm_model_hi_v vcm_model_lo_v iip3_model_dbm iip3_law_dbm settle_model_to_lo_us
    settle_model_to_hi_us} vvp]

# WHOLE-CIRCUIT GAIN
if {[catch {
    spice whole
    foreach range {hi lo} {
        set spiceDb($range) [expr {20.0 * log10([magnitude [complexOf whole_$range.dat]])}]
    }
} message]} {
    fail $message
}

# FIGURES
foreach range {hi lo} {
    set errorDb($range) [expr {abs([dict get $model gain_model_${range}_db] - $spiceDb($range))}]
}
set figures [list \
    gain_model_hi_db [dict get $model gain_model_hi_db] \
    gain_spice_hi_db $spiceDb(hi) \
    error_hi_db $errorDb(hi) \
    gain_model_lo_db [dict get $model gain_model_lo_db] \
    gain_spice_lo_db $spiceDb(lo) \
    error_lo_db $errorDb(lo) \
    error_db [expr {max($errorDb(hi), $errorDb(lo))}] \
    gd_hi_ms [expr {$gd(hi) * 1e3}] \
    gd_lo_ms [expr {$gd(lo) * 1e3}] \
    zl_hi_ohm $zl(hi) \
    zl_lo_ohm $zl(lo) \
    nf_db [dict get $model nf_model_db] \
    nf_lo_db [dict get $model nf_model_lo_db] \
    iip3_dbm [dict get $model iip3_model_dbm] \
    iip3_law_dbm [dict get $model iip3_law_dbm] \
    vcm_hi_v [dict get $model vcm_model_hi_v] \
    vcm_lo_v [dict get $model vcm_model_lo_v] \
    settle_to_lo_us [dict get $model settle_model_to_lo_us] \
    settle_to_hi_us [dict get $model settle_model_to_hi_us] \
    settle_spice_to_lo_us [dict get $modeFigures settle_to_lo] \
    settle_spice_to_hi_us [dict get $modeFigures settle_to_hi]]
foreach range {hi lo} {
    foreach name {law_c3 law_c5 law_c7 law_limit_v law_fit_error_db law_monotonic} {
        set suffix [string map {law_limit_v law_limit law_fit_error_db law_fit_error} $name]
        lappend figures ${suffix}_$range[expr {$name eq "law_limit_v" ? "_v" : ($name eq "law_fit_error_db" ? "_db" : "")}] \
                [dict get $law($range) $name]
    }
}
dict for {name value} $lawFigures {
    lappend figures law_gain_${name}dbm_db $value
}
foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
