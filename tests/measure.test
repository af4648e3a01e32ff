package require tcltest 2.5
namespace import ::tcltest::*

set ownScratch ""
if {"-tmpdir" ni $argv} {
    set ownScratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
            caustab-measure-[pid]]
    file mkdir $ownScratch
    lappend argv -tmpdir $ownScratch
}
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root bench measure.tcl]
set cases [file join $root tests cases]
source $script

# HELPERS
proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc decibels {ratio} {
    expr {10.0 * log10($ratio)}
}

# Rows are printed the way wrdata prints them, nine significant digits.
proc writeTable {name header rows} {
    set lines [list " [join $header {  }]"]
    foreach row $rows {
        set line ""
        foreach value $row {
            append line [format " % .8e" $value]
        }
        lappend lines $line
    }
    makeFile [join $lines \n] $name
}

proc readText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    file delete $path
    return [string trimright $text \n]
}

proc runMeasure {args} {
    set outputPath [file join [temporaryDirectory] measure-stdout.txt]
    set errorPath [file join [temporaryDirectory] measure-stderr.txt]
    set status [catch {
        exec [info nameofexecutable] $::script {*}$args > $outputPath 2> $errorPath
    } message options]
    set exitCode 0
    if {$status != 0} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "measure did not run: $message"
        }
        set exitCode [lindex [dict get $options -errorcode] 2]
    }
    return [list $exitCode [readText $outputPath] [readText $errorPath]]
}

# NOISE FIGURE DATA
set sourceNoise 1e-18
writeTable nf_double.dat {frequency onoise_total onoise_source} [list \
        [list 2.0e9 [expr {2 * $sourceNoise}] $sourceNoise] \
        [list 2.5e9 [expr {2 * $sourceNoise}] $sourceNoise] \
        [list 3.0e9 [expr {2 * $sourceNoise}] $sourceNoise]]
writeTable nf_swapped.dat {frequency onoise_source onoise_total} [list \
        [list 2.0e9 $sourceNoise [expr {2 * $sourceNoise}]] \
        [list 3.0e9 $sourceNoise [expr {2 * $sourceNoise}]]]
writeTable nf_slope.dat {frequency onoise_total onoise_source} [list \
        [list 2.0e9 [expr {2 * $sourceNoise}] $sourceNoise] \
        [list 3.0e9 [expr {4 * $sourceNoise}] $sourceNoise]]
writeTable nf_nosource.dat {frequency onoise_total} {{2.0e9 2e-18} {3.0e9 2e-18}}
makeFile " frequency onoise_total onoise_source\n 2.0e9 2e-18 1e-18\n 3.0e9 2e-18 1.0e-1x8" \
        nf_garbled.dat
makeFile "" nf_empty.dat
makeFile " frequency onoise_total onoise_source" nf_header.dat
makeFile " 2.0e9 2e-18 1e-18\n 3.0e9 2e-18 1e-18" nf_noheader.dat
makeFile " frequency onoise_total onoise_source\n 2.0e9 2e-18 1e-18\n 3.0e9 2e-18" nf_short.dat

# NOISE FIGURE
test measure-nf-1 {N_total = 2 N_source at 290 K is 3.01 dB} -body {
    within [dict get [measure::nf [file join [temporaryDirectory] nf_double.dat] 16.85] nf_db] \
            3.0103 1e-4
} -result 1

test measure-nf-2 {excess noise is rescaled to 290 K from the circuit temperature} -body {
    set value [dict get [measure::nf [file join [temporaryDirectory] nf_double.dat] 116.85] nf_db]
    within $value [decibels [expr {1.0 + 390.0 / 290.0}]] 1e-4
} -result 1

test measure-nf-3 {columns are found by name} -body {
    within [dict get [measure::nf [file join [temporaryDirectory] nf_swapped.dat] 16.85] nf_db] \
            3.0103 1e-4
} -result 1

test measure-nf-4 {FREQ defaults to 2.44 GHz and is interpolated} -body {
    set value [dict get [measure::nf [file join [temporaryDirectory] nf_slope.dat] 16.85] nf_db]
    within $value [decibels 2.88] 1e-4
} -result 1

test measure-nf-5 {an explicit FREQ is honoured} -body {
    set value [dict get [measure::nf [file join [temporaryDirectory] nf_slope.dat] 16.85 2.75e9] nf_db]
    within $value [decibels 3.5] 1e-4
} -result 1

test measure-nf-6 {FREQ outside the file is an error} -body {
    measure::nf [file join [temporaryDirectory] nf_slope.dat] 16.85 3.1e9
} -returnCodes error -match glob -result {*outside the data*}

set nfFaults {
    missingFile nf_absent.dat
    missingColumn nf_nosource.dat
    garbledNumber nf_garbled.dat
    emptyFile nf_empty.dat
    headerOnly nf_header.dat
    noHeader nf_noheader.dat
    shortRow nf_short.dat
}
dict for {fault name} $nfFaults {
    test measure-nf-$fault "nf refuses a file with fault $fault" -body {
        measure::nf [file join [temporaryDirectory] $name] 27
    } -returnCodes error -match glob -result *
}

test measure-nf-temperature {a garbled temperature is an error} -body {
    measure::nf [file join [temporaryDirectory] nf_double.dat] 27C
} -returnCodes error -match glob -result {*not a number*}

# RESISTIVE PAD THROUGH NGSPICE
# A deck writes its data files into the working directory, here the
# temporary directory. A missing ngspice fails the case.
proc runDeck {deck outputs} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set here [pwd]
    cd [temporaryDirectory]
    set status [catch {
        exec -ignorestderr ngspice -b [file join $::cases $deck]
    } output]
    cd $here
    if {$status != 0} {
        error "ngspice failed on $deck: $output"
    }
    foreach name $outputs {
        if {![file exists [file join [temporaryDirectory] $name]]} {
            error "ngspice wrote no $name"
        }
    }
}

test measure-nf-pad {a 6.02 dB matched pad reads 1 + 3 T / 290 at -40 C and 85 C} -setup {
    runDeck pad.cir {pad_m40.dat pad_p85.dat}
} -body {
    set errors {}
    foreach {name celsius} {pad_m40.dat -40 pad_p85.dat 85} {
        set kelvin [expr {$celsius + 273.15}]
        set expected [decibels [expr {1.0 + 3.0 * $kelvin / 290.0}]]
        set value [dict get [measure::nf [file join [temporaryDirectory] $name] $celsius] nf_db]
        lappend errors [within $value $expected 0.05]
    }
    set errors
} -cleanup {
    foreach name {pad_m40.dat pad_p85.dat} {
        file delete [file join [temporaryDirectory] $name]
    }
} -result {1 1}

# INPUT MATCH DATA
# A series RLC of R = Z0 resonates at 2.44 GHz. Its reflection magnitude is
# |X| / sqrt((2 Z0)^2 + X^2), which grows away from resonance on both sides.
set matchImpedance 100.0
set inductance 10e-9
set capacitance [expr {1.0 / (pow(2 * acos(-1) * 2.44e9, 2) * $inductance)}]
proc seriesReactance {frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    expr {$omega * $::inductance - 1.0 / ($omega * $::capacitance)}
}
proc seriesS11 {frequency resistance} {
    set x [seriesReactance $frequency]
    set z0 $::matchImpedance
    expr {10.0 * log10((pow($resistance - $z0, 2) + $x * $x) / (pow($resistance + $z0, 2) + $x * $x))}
}
set rlcRows {}
foreach frequency {2.0e9 2.1e9 2.2e9 2.3e9 2.44e9 2.5e9 2.6e9 2.7e9 2.8e9} {
    lappend rlcRows [list $frequency $matchImpedance [seriesReactance $frequency]]
}
writeTable rlc.dat {frequency zin_re zin_im} $rlcRows
set mismatchRows {}
foreach frequency {2.0e9 2.44e9 2.8e9} {
    lappend mismatchRows [list $frequency 50.0 [seriesReactance $frequency]]
}
writeTable rlc_mismatch.dat {frequency zin_re zin_im} $mismatchRows
writeTable rlc_reordered.dat {zin_im frequency zin_re} [lmap row $rlcRows {
    list [lindex $row 2] [lindex $row 0] [lindex $row 1]
}]
writeTable rlc_noim.dat {frequency zin_re} [lmap row $rlcRows {lrange $row 0 1}]
makeFile " frequency zin_re zin_im\n 2.0e9 100 -20\n 2.44e9 1O0 0\n 2.8e9 100 20" rlc_garbled.dat

# INPUT MATCH
test measure-s11-1 {worst point first in the band} -body {
    set result [measure::s11 [file join [temporaryDirectory] rlc.dat] 100 2.2e9 2.44e9 s11_max]
    list [within [dict get $result s11_max] [seriesS11 2.2e9 100] 1e-6] [dict get $result s11_max_freq]
} -result {1 2200000000.0}

test measure-s11-2 {worst point last in the band} -body {
    set result [measure::s11 [file join [temporaryDirectory] rlc.dat] 100 2.44e9 2.7e9 s11_max]
    list [within [dict get $result s11_max] [seriesS11 2.7e9 100] 1e-6] [dict get $result s11_max_freq]
} -result {1 2700000000.0}

test measure-s11-3 {the known values are far apart, so the edges cannot be confused} -body {
    list [expr {[seriesS11 2.2e9 100] - [seriesS11 2.3e9 100] > 3.0}] \
            [expr {[seriesS11 2.7e9 100] - [seriesS11 2.6e9 100] > 1.0}]
} -result {1 1}

test measure-s11-4 {R of Z0 / 2 at resonance reflects exactly one third} -body {
    set result [measure::s11 [file join [temporaryDirectory] rlc_mismatch.dat] 100 2.0e9 2.8e9 s11]
    list [within [seriesS11 2.44e9 50] [expr {20.0 * log10(1.0 / 3.0)}] 1e-9] \
            [within [dict get $result s11] [seriesS11 2.0e9 50] 1e-6] [dict get $result s11_freq]
} -result {1 1 2000000000.0}

test measure-s11-5 {columns are found by name} -body {
    measure::s11 [file join [temporaryDirectory] rlc_reordered.dat] 100 2.44e9 2.7e9 s11_max
} -result [measure::s11 [file join [temporaryDirectory] rlc.dat] 100 2.44e9 2.7e9 s11_max]

test measure-s11-6 {an edge between rows is interpolated and can be the worst} -body {
    set result [measure::s11 [file join [temporaryDirectory] rlc.dat] 100 2.44e9 2.65e9 s11_max]
    list [dict get $result s11_max_freq] \
            [expr {[dict get $result s11_max] > [seriesS11 2.6e9 100]}] \
            [expr {[dict get $result s11_max] < [seriesS11 2.7e9 100]}]
} -result {2650000000.0 1 1}

test measure-s11-7 {the script prints both figures} -body {
    lassign [runMeasure s11 [file join [temporaryDirectory] rlc.dat] 100 2.2e9 2.44e9 s11_max] \
            code output errorText
    list $code $errorText [regexp {^s11_max = -?[0-9.]+\ns11_max_freq = 2200000000$} $output]
} -result {0 {} 1}

set s11Faults {
    missingFile {rlc_absent.dat 100 2.2e9 2.44e9 s11}
    missingColumn {rlc_noim.dat 100 2.2e9 2.44e9 s11}
    garbledNumber {rlc_garbled.dat 100 2.2e9 2.44e9 s11}
    emptyBand {rlc.dat 100 2.44e9 2.44e9 s11}
    reversedBand {rlc.dat 100 2.7e9 2.44e9 s11}
    uncoveredBelow {rlc.dat 100 1.9e9 2.44e9 s11}
    uncoveredAbove {rlc.dat 100 2.44e9 2.9e9 s11}
    badImpedance {rlc.dat 0 2.2e9 2.44e9 s11}
    badName {rlc.dat 100 2.2e9 2.44e9 {s11 max}}
}
dict for {fault arguments} $s11Faults {
    test measure-s11-$fault "s11 refuses fault $fault" -body {
        set arguments [lreplace $arguments 0 0 [file join [temporaryDirectory] [lindex $arguments 0]]]
        measure::s11 {*}$arguments
    } -returnCodes error -match glob -result *
}

# STABILITY DATA
# A resistive T of series arms Ra, Rb and shunt Rc has z11 = Ra + Rc,
# z22 = Rb + Rc and z12 = z21 = Rc, so K = 2 (Ra + Rc) (Rb + Rc) / Rc^2 - 1.
proc teeRow {frequency seriesA seriesB shunt} {
    list $frequency [expr {$seriesA + $shunt}] 0 $shunt 0 $shunt 0 [expr {$seriesB + $shunt}] 0
}
set zHeader {frequency z11_re z11_im z12_re z12_im z21_re z21_im z22_re z22_im}
writeTable tee_last.dat $zHeader [list \
        [teeRow 1e9 50 50 50] [teeRow 2e9 25 0 50] [teeRow 3e9 0 0 50]]
writeTable tee_first.dat $zHeader [list \
        [teeRow 1e9 0 0 50] [teeRow 2e9 25 0 50] [teeRow 3e9 50 50 50]]

# z12 z21 = (j10)(j10) = -100 with z11 = z22 = 10 gives K = (200 + 100) / 100 = 3,
# and a wrong sign on Re(z12 z21) would give 1.
writeTable imaginary.dat $zHeader {
    {1e9 10 5 0 10 0 10 10 -3}
    {2e9 10 5 0 10 0 10 10 -3}
}

# A unilateral point never sets the least K.
writeTable unilateral.dat $zHeader [list \
        {1e9 10 0 0 0 5 0 10 0} [teeRow 2e9 25 0 50] {3e9 10 0 0 0 5 0 10 0}]
writeTable unilateral_all.dat $zHeader {
    {1e9 10 0 0 0 5 0 10 0}
    {2e9 10 0 0 0 5 0 10 0}
}
writeTable unilateral_negative.dat $zHeader {
    {1e9 -10 0 0 0 5 0 10 0}
    {2e9 -10 0 0 0 5 0 10 0}
}

# Ra rises linearly with frequency, so K is least at the lower edge, here
# between rows at 1.5 GHz where Ra = 25.
writeTable tee_slope.dat $zHeader [list [teeRow 1e9 0 0 50] [teeRow 2e9 50 0 50] [teeRow 3e9 100 0 50]]
writeTable tee_noz22.dat [lrange $zHeader 0 6] [lmap row [list [teeRow 1e9 0 0 50] [teeRow 2e9 0 0 50]] {
    lrange $row 0 6
}]
makeFile " [join $zHeader { }]\n 1e9 50 0 50 0 50 0 50 0\n 2e9 50 0 50 0 5O 0 50 0" tee_garbled.dat

# STABILITY
test measure-k-1 {least K is last in the band} -body {
    set result [measure::k [file join [temporaryDirectory] tee_last.dat] 1e9 3e9 k_min]
    list [within [dict get $result k_min] 1.0 1e-9] [dict get $result k_min_freq]
} -result {1 3000000000.0}

test measure-k-2 {least K is first in the band} -body {
    set result [measure::k [file join [temporaryDirectory] tee_first.dat] 1e9 3e9 k_min]
    list [within [dict get $result k_min] 1.0 1e-9] [dict get $result k_min_freq]
} -result {1 1000000000.0}

test measure-k-3 {a narrower band finds the next value} -body {
    set result [measure::k [file join [temporaryDirectory] tee_last.dat] 1e9 2e9 k_min]
    list [within [dict get $result k_min] 2.0 1e-9] [dict get $result k_min_freq]
} -result {1 2000000000.0}

test measure-k-4 {a negative Re(z12 z21) raises K} -body {
    within [dict get [measure::k [file join [temporaryDirectory] imaginary.dat] 1e9 2e9 k] k] 3.0 1e-9
} -result 1

test measure-k-5 {unilateral points are passed over} -body {
    set result [measure::k [file join [temporaryDirectory] unilateral.dat] 1e9 3e9 k]
    list [within [dict get $result k] 2.0 1e-9] [dict get $result k_freq]
} -result {1 2000000000.0}

test measure-k-6 {an edge between rows is interpolated} -body {
    set result [measure::k [file join [temporaryDirectory] tee_slope.dat] 1.5e9 3e9 k]
    list [within [dict get $result k] [expr {2.0 * 75.0 * 50.0 / 2500.0 - 1.0}] 1e-9] \
            [dict get $result k_freq]
} -result {1 1500000000.0}

set kFaults {
    missingFile {tee_absent.dat 1e9 2e9 k}
    missingColumn {tee_noz22.dat 1e9 2e9 k}
    garbledNumber {tee_garbled.dat 1e9 2e9 k}
    emptyBand {tee_last.dat 2e9 2e9 k}
    uncovered {tee_last.dat 1e9 4e9 k}
    allUnilateral {unilateral_all.dat 1e9 2e9 k}
    unilateralNegative {unilateral_negative.dat 1e9 2e9 k}
}
dict for {fault arguments} $kFaults {
    test measure-k-$fault "k refuses fault $fault" -body {
        set arguments [lreplace $arguments 0 0 [file join [temporaryDirectory] [lindex $arguments 0]]]
        measure::k {*}$arguments
    } -returnCodes error -match glob -result *
}

# TWO-TONE DATA
# Tones of 2.44 GHz and 2.45 GHz, a 100 ns window from 20 ns holding 244
# periods of F1 and one of F2 - F1, and 4000 steps per window.
set toneLow 2.44e9
set toneHigh 2.45e9
set timeStep 25e-12
set windowStart 20e-9
set windowStop 120e-9
set sampleCount 5201

# The source is 50 ohm, and the available power of a tone of open-circuit
# amplitude A is A^2 / (8 50).
proc amplitudeFor {dbm} {
    expr {sqrt(8.0 * 50.0 * 1e-3 * pow(10.0, $dbm / 10.0))}
}

# The signal is a lambda of the two tone phases. Steps listed in jitter are
# moved by the given fraction of a step.
proc twoToneRows {signal {jitter {}}} {
    set twoPi [expr {2 * acos(-1)}]
    set rows {}
    for {set index 0} {$index < $::sampleCount} {incr index} {
        set t [expr {$index * $::timeStep}]
        if {[dict exists $jitter $index]} {
            set t [expr {$t + [dict get $jitter $index] * $::timeStep}]
        }
        lappend rows [list $t [apply $signal \
                [expr {$twoPi * $::toneLow * $t}] [expr {$twoPi * $::toneHigh * $t}]]]
    }
    return $rows
}

# Cubic y = a x + c x^2 - b x^3 + d with an intercept of -14 dBm, driven by
# two -40 dBm tones. Compression of the tones reads the intercept
# 10 log10(1 - 3 (A / A_IIP3)^2) low, which is -0.033 dB here.
set gain 10.0
set interceptDbm -14.0
set inputDbm -40.0
set cubic [expr {4.0 * $gain / (3.0 * pow([amplitudeFor $interceptDbm], 2))}]
set inputAmplitude [amplitudeFor $inputDbm]
set cubicRows [twoToneRows {{w1 w2} {
    set x [expr {$::inputAmplitude * (cos($w1 + 0.3) + cos($w2 + 1.1))}]
    expr {$::gain * $x + 3.0 * $x * $x - $::cubic * $x * $x * $x + 0.2}
}}]
writeTable cubic.dat {time vout} $cubicRows
set cubicExpected [expr {$interceptDbm
        + 10.0 * log10(1.0 - 3.0 * pow($inputAmplitude / [amplitudeFor $interceptDbm], 2))}]

# Tones of unit amplitude with third-order products set on their own, so
# that either side can be the worse one.
proc productRows {lowProduct highProduct} {
    twoToneRows [list {w1 w2} [format {
        expr {cos($w1 + 0.7) + cos($w2 - 0.4) + %s * cos(2.0 * $w1 - $w2 + 1.3)
                + %s * cos(2.0 * $w2 - $w1 - 2.1) + 0.05 * cos(2.0 * $w1) + 0.5}
    } $lowProduct $highProduct]]
}
writeTable lower_worse.dat {time vout} [productRows 1e-2 1e-3]
writeTable upper_worse.dat {time vout} [productRows 1e-3 1e-2]
writeTable uneven.dat {time vout} [twoToneRows {{w1 w2} {
    expr {cos($w1) + cos($w2) + 1e-3 * cos(2.0 * $w1 - $w2)}
}} {2600 0.1}]
writeTable twotone_nocolumn.dat {time v_out} $cubicRows
set garbledRows [join [lmap row $cubicRows {format " %.8e % .8e" {*}$row}] \n]
makeFile " time vout\n[string map {e-01 e-0l} $garbledRows]" twotone_garbled.dat

# TWO-TONE INTERCEPT
test measure-iip3-1 {-40 dBm tones on a cubic of -14 dBm read within 0.05 dB} -body {
    set result [measure::iip3 [file join [temporaryDirectory] cubic.dat] $toneLow $toneHigh \
            $inputDbm $windowStart $windowStop]
    list [within [dict get $result iip3_dbm] $interceptDbm 0.05] \
            [within [dict get $result iip3_lower_dbm] $interceptDbm 0.05] \
            [within [dict get $result iip3_upper_dbm] $interceptDbm 0.05]
} -result {1 1 1}

test measure-iip3-2 {the cubic reads its compressed value to 0.005 dB} -body {
    set result [measure::iip3 [file join [temporaryDirectory] cubic.dat] $toneLow $toneHigh \
            $inputDbm $windowStart $windowStop]
    within [dict get $result iip3_dbm] $cubicExpected 0.005
} -result 1

test measure-iip3-3 {lower side worse} -body {
    set result [measure::iip3 [file join [temporaryDirectory] lower_worse.dat] $toneLow $toneHigh \
            -40 $windowStart $windowStop]
    list [within [dict get $result iip3_dbm] -20.0 1e-3] \
            [within [dict get $result iip3_lower_dbm] -20.0 1e-3] \
            [within [dict get $result iip3_upper_dbm] -10.0 1e-3]
} -result {1 1 1}

test measure-iip3-4 {upper side worse} -body {
    set result [measure::iip3 [file join [temporaryDirectory] upper_worse.dat] $toneLow $toneHigh \
            -40 $windowStart $windowStop]
    list [within [dict get $result iip3_dbm] -20.0 1e-3] \
            [within [dict get $result iip3_lower_dbm] -10.0 1e-3] \
            [within [dict get $result iip3_upper_dbm] -20.0 1e-3]
} -result {1 1 1}

test measure-iip3-5 {the script prints the three figures} -body {
    lassign [runMeasure iip3 [file join [temporaryDirectory] upper_worse.dat] $toneLow $toneHigh \
            -40 $windowStart $windowStop] code output errorText
    list $code $errorText [lmap line [split $output \n] {lindex $line 0}]
} -result {0 {} {iip3_dbm iip3_lower_dbm iip3_upper_dbm}}

set iip3Faults [list \
    missingFile [list twotone_absent.dat $toneLow $toneHigh -40 $windowStart $windowStop] \
    missingColumn [list twotone_nocolumn.dat $toneLow $toneHigh -40 $windowStart $windowStop] \
    garbledNumber [list twotone_garbled.dat $toneLow $toneHigh -40 $windowStart $windowStop] \
    emptyFile [list nf_empty.dat $toneLow $toneHigh -40 $windowStart $windowStop] \
    unevenStep [list uneven.dat $toneLow $toneHigh -40 $windowStart $windowStop] \
    partPeriod [list cubic.dat $toneLow $toneHigh -40 $windowStart 70e-9] \
    offBinTones [list cubic.dat 2.435e9 2.445e9 -40 $windowStart $windowStop] \
    edgeOffSample [list cubic.dat $toneLow $toneHigh -40 20.01e-9 120.01e-9] \
    outsideData [list cubic.dat $toneLow $toneHigh -40 $windowStart 220e-9] \
    emptyWindow [list cubic.dat $toneLow $toneHigh -40 $windowStop $windowStart] \
    swappedTones [list cubic.dat $toneHigh $toneLow -40 $windowStart $windowStop] \
]
dict for {fault arguments} $iip3Faults {
    test measure-iip3-$fault "iip3 refuses fault $fault" -body {
        set arguments [lreplace $arguments 0 0 [file join [temporaryDirectory] [lindex $arguments 0]]]
        measure::iip3 {*}$arguments
    } -returnCodes error -match glob -result *
}

test measure-iip3-offBinMessage {off-bin tones are refused for F1, not for F2 - F1} -body {
    measure::iip3 [file join [temporaryDirectory] cubic.dat] 2.435e9 2.445e9 -40 \
            $windowStart $windowStop
} -returnCodes error -match glob -result {*periods of F1,*}

test measure-iip3-ngspice {an ngspice transient of the cubic reads its intercept} -setup {
    runDeck cubic.cir cubic_tran.dat
} -body {
    set result [measure::iip3 [file join [temporaryDirectory] cubic_tran.dat] \
            2.44g 2.45g -40 20n 120n]
    list [within [dict get $result iip3_dbm] $interceptDbm 0.05] \
            [within [dict get $result iip3_dbm] $cubicExpected 0.005]
} -cleanup {
    file delete [file join [temporaryDirectory] cubic_tran.dat]
} -result {1 1}

# MODE-CHANGE SETTLING
# MODE falls at 2 us and rises at 5 us, with 1 ns edges. Each waveform
# recovers as F (1 - A exp(-t / tau)) after its edge, so it enters a band B
# at tau ln(A / B). The line that switched off sits at zero.
set modeFinal {idd 7.9e-3 vcas 0.93 vcon 0.93 vstr 0.93}

proc modeLevel {time} {
    if {$time < 2e-6} {
        return 1.2
    } elseif {$time < 2.001e-6} {
        return [expr {1.2 * (2.001e-6 - $time) / 1e-9}]
    } elseif {$time < 5e-6} {
        return 0.0
    } elseif {$time < 5.001e-6} {
        return [expr {1.2 * ($time - 5e-6) / 1e-9}]
    }
    return 1.2
}

# RECOVERY maps each waveform to {A tau} per direction, hl then lh, and
# RING gives vcas a damped cosine of {depth tau period} in place of its
# exponential.
proc modeRows {recovery {ring {}} {stop 8e-6} {drift 0.0}} {
    set rows {}
    for {set step 0} {$step <= round($stop / 1e-9)} {incr step} {
        set time [expr {$step * 1e-9}]
        set row [list $time [modeLevel $time]]
        foreach name {idd vcas vcon vstr} {
            set final [dict get $::modeFinal $name]
            set value [expr {$final * (1.0 + $drift * $time / 1e-6)}]
            foreach edge {2e-6 5e-6} index {0 1} next {5e-6 1} {
                if {$time < $edge || ($next != 1 && $time >= $next)} {
                    continue
                }
                set since [expr {$time - $edge}]
                if {($name eq "vcon" && $index == 0) || ($name eq "vstr" && $index == 1)} {
                    set value 0.0
                } elseif {$name eq "vcas" && $ring ne ""} {
                    lassign $ring depth tau period
                    set value [expr {$final - $depth * exp(-$since / $tau)
                            * cos(2.0 * acos(-1) * $since / $period)}]
                } else {
                    lassign [lindex [dict get $recovery $name] $index] amplitude tau
                    set value [expr {$final * (1.0 - $amplitude * exp(-$since / $tau))}]
                }
            }
            if {$time < 2e-6 && $name eq "vstr"} {
                set value 0.0
            }
            lappend row $value
        }
        lappend rows $row
    }
    return $rows
}

proc settleOf {name rows} {
    writeTable $name {time mode idd vcas vcon vstr} $rows
    measure::settle [file join [temporaryDirectory] $name]
}

proc expectedUs {amplitude tau} {
    expr {1e6 * $tau * log($amplitude / 0.01)}
}

set quick {0.3 10e-9}
set highSlow [dict create idd [list {0.3 100e-9} $quick] vcas [list {0.3 20e-9} $quick] \
        vcon [list $quick {0.3 40e-9}] vstr [list {0.3 60e-9} $quick]]
set lowSlow [dict create idd [list $quick {0.3 90e-9}] vcas [list $quick {0.2 150e-9}] \
        vcon [list $quick {0.5 30e-9}] vstr [list {0.3 60e-9} $quick]]

test measure-settle-1 {each direction reads its slowest waveform, high to low worse} -body {
    set result [settleOf settle_hl.dat [modeRows $highSlow]]
    list [within [dict get $result mode_settle_hl_us] [expectedUs 0.3 100e-9] 0.002] \
            [within [dict get $result mode_settle_lh_us] [expectedUs 0.3 40e-9] 0.002] \
            [within [dict get $result mode_settle_us] [expectedUs 0.3 100e-9] 0.002]
} -result {1 1 1}

test measure-settle-2 {low to high worse} -body {
    set result [settleOf settle_lh.dat [modeRows $lowSlow]]
    list [within [dict get $result mode_settle_hl_us] [expectedUs 0.3 60e-9] 0.002] \
            [within [dict get $result mode_settle_lh_us] [expectedUs 0.2 150e-9] 0.002] \
            [within [dict get $result mode_settle_us] [expectedUs 0.2 150e-9] 0.002]
} -result {1 1 1}

test measure-settle-3 {the line that switched on is watched, not the other} -body {
    set recovery [dict create idd [list $quick $quick] vcas [list $quick $quick] \
            vcon [list {0.3 300e-9} {0.3 50e-9}] vstr [list {0.3 70e-9} {0.3 300e-9}]]
    set result [settleOf settle_line.dat [modeRows $recovery]]
    list [within [dict get $result mode_settle_hl_us] [expectedUs 0.3 70e-9] 0.002] \
            [within [dict get $result mode_settle_lh_us] [expectedUs 0.3 50e-9] 0.002]
} -result {1 1}

test measure-settle-4 {vcas dip and overshoot of a damped ring} -body {
    set recovery [dict create idd [list $quick $quick] vcas [list $quick $quick] \
            vcon [list $quick $quick] vstr [list $quick $quick]]
    set result [settleOf settle_ring.dat [modeRows $recovery {0.05 200e-9 200e-9}]]
    # The first maximum above the final value falls near half a period.
    list [within [dict get $result vcas_dip_hl_mv] 50.0 0.01] \
            [within [dict get $result vcas_dip_lh_mv] 50.0 0.01] \
            [within [dict get $result vcas_overshoot_pct] [expr {100 * exp(-0.5)}] 2.0]
} -result {1 1 1}

test measure-settle-5 {a waveform still outside the band at the next edge reads the whole interval} -body {
    set recovery [dict create idd [list {0.3 2e-6} $quick] vcas [list $quick $quick] \
            vcon [list $quick $quick] vstr [list $quick $quick]]
    set result [settleOf settle_slow.dat [modeRows $recovery]]
    within [dict get $result mode_settle_hl_us] 3.0 0.002
} -result 1

test measure-settle-6 {a bias that still moves before the first edge is refused} -body {
    settleOf settle_drift.dat [modeRows $highSlow {} 8e-6 0.02]
} -returnCodes error -match glob -result {*bias moves by*before the first edge}

test measure-settle-7 {MODE that rises first is refused} -body {
    set rows {}
    foreach row [modeRows $highSlow] {
        lappend rows [lreplace $row 1 1 [expr {1.2 - [lindex $row 1]}]]
    }
    settleOf settle_swapped.dat $rows
} -returnCodes error -match glob -result {*expected MODE to fall and then rise*}

writeTable settle_noline.dat {time mode idd vcas vcon} {{0 1.2 1 1 1} {1e-6 0 1 1 1}}
makeFile " time mode idd vcas vcon vstr\n 0 1.2 1e-3 0.9 0.9 0\n 1e-9 1.2 1e-3 0.9 0.9 O.1" \
        settle_garbled.dat
makeFile "" settle_empty.dat
foreach fault {noline garbled empty missing} {
    test measure-settle-$fault "settle refuses fault $fault" -body {
        measure::settle [file join [temporaryDirectory] settle_$fault.dat]
    } -returnCodes error -match glob -result *
}

# COMMAND LINE
test measure-cli-1 {nf prints one figure line} -body {
    runMeasure nf [file join [temporaryDirectory] nf_double.dat] 16.85
} -match regexp -result {^0 {nf_db = 3\.010[0-9]*} {}$}

test measure-cli-2 {an error is one line on stderr and a non-zero exit} -body {
    lassign [runMeasure nf [file join [temporaryDirectory] nf_nosource.dat] 27] code output errorText
    list [expr {$code != 0}] $output [llength [split $errorText \n]] \
            [string match {measure: *no column "onoise_source"} $errorText]
} -result {1 {} 1 1}

foreach {form arguments} {
    unknownVerb {gain x}
    noVerb {}
    tooFew {nf}
    tooMany {k a 1 2 n extra}
} {
    test measure-cli-$form "command line fault $form exits non-zero with one line" -body {
        lassign [runMeasure {*}$arguments] code output errorText
        list [expr {$code != 0}] $output [llength [split $errorText \n]]
    } -result {1 {} 1}
}

# SINGLE TONE DATA
# 2.44 GHz at 200 samples a period, 0.1 V in and 0.5 V out with a phase
# shift, so the gain is 13.979 dB.
set toneFrequency 2.44e9
set toneStep [expr {1.0 / ($toneFrequency * 200)}]
set toneRows {}
set toneSwapped {}
for {set i 0} {$i <= 2600} {incr i} {
    set time [expr {$i * $toneStep}]
    set phase [expr {2.0 * acos(-1) * $toneFrequency * $time}]
    set in [expr {0.1 * cos($phase)}]
    set out [expr {0.5 * cos($phase + 0.3) + 0.002}]
    lappend toneRows [list $time $in $out]
    lappend toneSwapped [list $time $out $in]
}
writeTable tone.dat {time vin vout} $toneRows
writeTable tone_swapped.dat {time vout vin} $toneSwapped
writeTable tone_noinput.dat {time vout} [lmap row $toneRows {lrange $row 0 1}]
makeFile " time vin vout\n 0 0 0\n 1e-12 0.1 0.x5\n 2e-12 0 0" tone_garbled.dat
set toneStop [expr {10 * 200 * $toneStep}]

# SINGLE TONE
test measure-tone-1 {a 0.1 V tone out at 0.5 V reads 13.979 dB} -body {
    set result [measure::singleTone [file join [temporaryDirectory] tone.dat] $toneFrequency 0 $toneStop]
    list [within [dict get $result in_amplitude] 0.1 1e-6] \
            [within [dict get $result out_amplitude] 0.5 1e-6] \
            [within [dict get $result gain_db] 13.9794 1e-4]
} -result {1 1 1}

test measure-tone-2 {columns are found by name, so swapped columns keep the gain's sign} -body {
    set result [measure::singleTone [file join [temporaryDirectory] tone_swapped.dat] $toneFrequency 0 $toneStop]
    within [dict get $result gain_db] 13.9794 1e-4
} -result 1

test measure-tone-3 {a later window of whole periods reads the same} -body {
    set start [expr {3 * 200 * $toneStep}]
    set result [measure::singleTone [file join [temporaryDirectory] tone.dat] $toneFrequency \
            $start [expr {$start + 5 * 200 * $toneStep}]]
    within [dict get $result gain_db] 13.9794 1e-4
} -result 1

set toneFaults [list \
        partCycle [list tone.dat $toneFrequency 0 [expr {10.5 * 200 * $toneStep}]] \
        outside [list tone.dat $toneFrequency 0 [expr {20 * 200 * $toneStep}]] \
        offGrid [list tone.dat $toneFrequency [expr {0.5 * $toneStep}] [expr {(10 * 200 + 0.5) * $toneStep}]] \
        noInput [list tone_noinput.dat $toneFrequency 0 $toneStop] \
        garbled [list tone_garbled.dat $toneFrequency 0 1e-12] \
        missingFile [list tone_absent.dat $toneFrequency 0 $toneStop] \
        badFrequency [list tone.dat 2.44x9 0 $toneStop]]
dict for {fault arguments} $toneFaults {
    test measure-tone-$fault "singleTone refuses fault $fault" -body {
        lset arguments 0 [file join [temporaryDirectory] [lindex $arguments 0]]
        measure::singleTone {*}$arguments
    } -returnCodes error -match glob -result *
}

# ODD LAW
proc lawRatio {amplitude c3 c5 c7} {
    set square [expr {$amplitude * $amplitude}]
    expr {1.0 + 0.75 * $c3 * $square + 0.625 * $c5 * $square ** 2 + 35.0 / 64.0 * $c7 * $square ** 3}
}

proc lawPoints {amplitudes c3 c5 c7} {
    lmap amplitude $amplitudes {list $amplitude [lawRatio $amplitude $c3 $c5 $c7]}
}

test measure-law-1 {three points of a known law give back its coefficients} -body {
    set result [measure::oddLaw [lawPoints {0.05 0.1 0.16} 5 -40 -7000]]
    list [within [dict get $result law_c3] 5 1e-6] [within [dict get $result law_c5] -40 1e-3] \
            [within [dict get $result law_c7] -7000 1e-1] \
            [within [dict get $result law_limit_v] 0.16 1e-12] \
            [within [dict get $result law_fit_error_db] 0 1e-9] [dict get $result law_monotonic]
} -result {1 1 1 1 1 1}

test measure-law-2 {the points in the other order give the same law} -body {
    set result [measure::oddLaw [lreverse [lawPoints {0.05 0.1 0.16} 5 -40 -7000]]]
    list [within [dict get $result law_c3] 5 1e-6] [within [dict get $result law_limit_v] 0.16 1e-12]
} -result {1 1}

test measure-law-3 {a compressing cubic keeps its negative sign} -body {
    set result [measure::oddLaw [lawPoints {0.05 0.1 0.16} -8 0 0]]
    list [within [dict get $result law_c3] -8 1e-6] [within [dict get $result law_c5] 0 1e-3]
} -result {1 1}

test measure-law-4 {a factor of two in the amplitudes moves c3 by four} -body {
    set result [measure::oddLaw [lawPoints {0.025 0.05 0.08} 20 0 0]]
    within [dict get $result law_c3] 20 1e-6
} -result 1

test measure-law-5 {four points are fitted and the worst point is reported} -body {
    set points [lawPoints {0.05 0.1 0.13 0.16} 5 -40 -7000]
    lset points 2 1 [expr {[lindex $points 2 1] * 1.01}]
    set result [measure::oddLaw $points]
    set error [dict get $result law_fit_error_db]
    expr {$error > 0.01 && $error < 0.0864}
} -result 1

test measure-law-6 {a law that folds back before its limit is flagged} -body {
    dict get [measure::oddLaw [lawPoints {0.05 0.1 0.2} -30 0 0]] law_monotonic
} -result 0

set lawFaults {
    twoPoints {{0.05 1.0} {0.1 1.01}}
    negativeAmplitude {{-0.05 1.0} {0.1 1.01} {0.16 1.02}}
    zeroRatio {{0.05 0} {0.1 1.01} {0.16 1.02}}
    repeated {{0.05 1.0} {0.05 1.01} {0.16 1.02}}
    garbled {{0.05 1.0} {0.1 1.0x1} {0.16 1.02}}
    shortPoint {{0.05} {0.1 1.01} {0.16 1.02}}
}
dict for {fault points} $lawFaults {
    test measure-law-$fault "oddLaw refuses fault $fault" -body {
        measure::oddLaw $points
    } -returnCodes error -match glob -result *
}


# TERMINAL VOLTAGE DATA
# 5 GHz at 200 samples a period. The first two periods swing OUT by 0.5 V
# about 1.2 V and OUT2 by 0.6 V, the next two by 0.7 and 0.4 V. GATE sits at
# 0.6 V and SRC swings 0.1 V in antiphase about 0.3 V.
set stressStep 1e-12
set stressRows {}
for {set i 0} {$i <= 800} {incr i} {
    set time [expr {$i * $stressStep}]
    set phase [expr {2.0 * acos(-1) * 5e9 * $time}]
    set late [expr {$i >= 400}]
    lappend stressRows [list $time [expr {1.2 + ($late ? 0.7 : 0.5) * cos($phase)}] \
            [expr {1.2 + ($late ? 0.4 : 0.6) * cos($phase)}] 0.6 [expr {0.3 - 0.1 * cos($phase)}]]
}
writeTable stress.dat {time v(out) v(out2) v(gate) v(src)} $stressRows
writeTable stress_swapped.dat {time v(src) v(gate) v(out2) v(out)} \
        [lmap row $stressRows {list [lindex $row 0] {*}[lreverse [lrange $row 1 end]]}]
makeFile " time v(out) v(gate)\n 0 1.2 0.6\n 1e-12 1.x2 0.6\n 2e-12 1.2 0.6" stress_garbled.dat

# A cascode with its drain on OUT reads VDB = OUT. A device with its gate
# grounded and its drain on OUT2 reads VGD = -OUT2.
set cascode {mc v(out) v(gate) v(src) 0}
set offDevice {moff v(out2) 0 v(src) 0}
set stressEarly [list 0 [expr {400 * $stressStep}]]
set stressLate [list [expr {400 * $stressStep}] [expr {800 * $stressStep}]]

proc stress {file devices windows} {
    measure::terminalVoltages [file join [temporaryDirectory] $file] $devices $windows
}

# TERMINAL VOLTAGES
test measure-stress-1 {the cascode alone reads VDB, 1.7 V at the peak} -body {
    set result [lindex [stress stress.dat [list $cascode] [list $stressEarly]] 0]
    list [within [dict get $result voltage] 1.7 1e-9] [within [dict get $result value] 1.7 1e-9] \
            [dict get $result pair] [dict get $result device] [within [dict get $result time] 0 1e-15]
} -result {1 1 vdb mc 1}

test measure-stress-2 {the off device is worse early, in either order, with its negative sign} -body {
    set results {}
    foreach devices [list [list $cascode $offDevice] [list $offDevice $cascode]] {
        set result [lindex [stress stress.dat $devices [list $stressEarly]] 0]
        lappend results [dict get $result device] [dict get $result pair] \
                [within [dict get $result value] -1.8 1e-9]
    }
    set results
} -result {moff vgd 1 moff vgd 1}

test measure-stress-3 {the cascode is worse late, in either order} -body {
    set results {}
    foreach devices [list [list $cascode $offDevice] [list $offDevice $cascode]] {
        set result [lindex [stress stress.dat $devices [list $stressLate]] 0]
        lappend results [dict get $result device] [within [dict get $result voltage] 1.9 1e-9]
    }
    set results
} -result {mc 1 mc 1}

test measure-stress-4 {each window reads its own worst} -body {
    lmap result [stress stress.dat [list $cascode $offDevice] [list $stressEarly $stressLate]] {
        format "%s %.6f" [dict get $result device] [dict get $result voltage]
    }
} -result {{moff 1.800000} {mc 1.900000}}

test measure-stress-5 {columns are found by name} -body {
    set result [lindex [stress stress_swapped.dat [list $cascode $offDevice] [list $stressEarly]] 0]
    list [dict get $result device] [within [dict get $result voltage] 1.8 1e-9]
} -result {moff 1}

test measure-stress-6 {drain to source counts the antiphase swing of both} -body {
    set result [lindex [stress stress.dat {{mds v(out) v(gate) v(src) v(gate)}} [list $stressLate]] 0]
    list [dict get $result pair] [within [dict get $result voltage] 1.7 1e-9]
} -result {vds 1}

test measure-stress-7 {a tie keeps the device listed first} -body {
    set twin {mtwin v(out) v(gate) v(src) 0}
    dict get [lindex [stress stress.dat [list $twin $cascode] [list $stressEarly]] 0] device
} -result mtwin

set stressFaults [list \
    missingColumn [list stress.dat {{mx v(out) v(absent) 0 0}} [list $stressEarly]] \
    garbled [list stress_garbled.dat {{mx v(out) v(gate) 0 0}} {{0 2e-12}}] \
    missingFile [list stress_absent.dat [list $cascode] [list $stressEarly]] \
    shortDevice [list stress.dat {{mx v(out) v(gate) 0}} [list $stressEarly]] \
    noDevices [list stress.dat {} [list $stressEarly]] \
    noWindows [list stress.dat [list $cascode] {}] \
    outside [list stress.dat [list $cascode] {{0 1e-9}}] \
    offGrid [list stress.dat [list $cascode] {{0.5e-12 100.5e-12}}] \
    badWindow [list stress.dat [list $cascode] {{0 1e-10 2e-10}}]]
dict for {fault arguments} $stressFaults {
    test measure-stress-$fault "terminalVoltages refuses fault $fault" -body {
        stress {*}$arguments
    } -returnCodes error -match glob -result *
}

# FIRST CROSSING
set rampPoints {{-4 1.0} {-3 1.2} {-2 1.4} {-1 1.6} {0 1.8}}

test measure-cross-1 {a rising ramp reaches 1.5 halfway between its points} -body {
    within [measure::firstCrossing $rampPoints 1.5 rising] -1.5 1e-12
} -result 1

test measure-cross-2 {a point on the threshold is the crossing} -body {
    within [measure::firstCrossing $rampPoints 1.6 rising] -1 1e-12
} -result 1

test measure-cross-3 {the same points cross each way at their own place} -body {
    set points {{0 0} {1 -2} {2 2}}
    list [within [measure::firstCrossing $points 1 rising] 1.75 1e-12] \
            [within [measure::firstCrossing $points -1 falling] 0.5 1e-12]
} -result {1 1}

test measure-cross-4 {the first of two crossings is read} -body {
    within [measure::firstCrossing {{0 1} {1 2} {2 1} {3 2}} 1.5 rising] 0.5 1e-12
} -result 1

test measure-cross-5 {a curve that never reaches the threshold reads empty} -body {
    list [measure::firstCrossing $rampPoints 2.0 rising] \
            [measure::firstCrossing {{-40 0} {-10 0.3} {0 -0.4}} -1 falling]
} -result {{} {}}

test measure-cross-6 {a compression curve reads its 1 dB point} -body {
    within [measure::firstCrossing {{-40 0} {-10 -0.5} {-5 -1.5} {0 -3}} -1 falling] -7.5 1e-12
} -result 1

set crossFaults {
    onePoint {{{-4 1.0}} 1.5 rising}
    falling {{{-4 1.0} {-5 1.2}} 1.5 rising}
    repeated {{{-4 1.0} {-4 1.2}} 1.5 rising}
    garbled {{{-4 1.0} {-3 1.x2}} 1.5 rising}
    shortPoint {{{-4 1.0} {-3}} 1.5 rising}
    direction {{{-4 1.0} {-3 1.2}} 1.5 up}
    threshold {{{-4 1.0} {-3 1.2}} 1.x5 rising}
    startsBeyond {{{-4 1.6} {-3 1.8}} 1.5 rising}
}
dict for {fault arguments} $crossFaults {
    test measure-cross-$fault "firstCrossing refuses fault $fault" -body {
        measure::firstCrossing {*}$arguments
    } -returnCodes error -match glob -result *
}


# SAMPLE STATISTICS
test measure-stats-1 {1 to 4 has sigma sqrt(5/3) over n - 1} -body {
    set result [measure::statistics {1 2 3 4}]
    list [dict get $result least] [dict get $result greatest] \
            [within [dict get $result mean] 2.5 1e-12] \
            [within [dict get $result sigma] 1.2909944487 1e-9]
} -result {1.0 4.0 1 1}

test measure-stats-2 {the other order and twice the spread} -body {
    set result [measure::statistics {8 6 4 2}]
    list [dict get $result least] [dict get $result greatest] \
            [within [dict get $result sigma] 2.5819888975 1e-9]
} -result {2.0 8.0 1}

test measure-stats-3 {equal values have no spread} -body {
    dict get [measure::statistics {17.8 17.8 17.8}] sigma
} -result 0.0

set statsFaults {
    empty {}
    oneValue {17.8}
    garbled {17.8 17.x9}
}
dict for {fault values} $statsFaults {
    test measure-stats-$fault "statistics refuses fault $fault" -body {
        measure::statistics $values
    } -returnCodes error -match glob -result *
}

# LOOP GAIN
# A forward gain A(f) = A0 / ((1 + jf/p1)(1 + jf/p2)) drives a 1 kohm output
# into the 1 pF input of the other side, so the true loop gain is
# A Zx / (Zx + Zo). The two injection runs are written as a simulator would
# see them.
proc complexProduct {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc complexQuotient {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc twoPole {frequency gain first second} {
    complexQuotient [list $gain 0.0] \
            [complexProduct [list 1.0 [expr {$frequency / $first}]] [list 1.0 [expr {$frequency / $second}]]]
}

proc loadedLoop {frequencies gain first second} {
    set voltageRows {}
    set currentRows {}
    set expected {}
    foreach frequency $frequencies {
        set forward [twoPole $frequency $gain $first $second]
        set zx [list 0.0 [expr {-1.0 / (2.0 * acos(-1) * $frequency * 1e-12)}]]
        set zo {1000.0 0.0}
        lassign $forward ar ai
        lassign [complexQuotient $zo $zx] qr qi
        set vx [complexQuotient {1.0 0.0} [list [expr {1.0 + $ar + $qr}] [expr {$ai + $qi}]]]
        set vy [list [expr {[lindex $vx 0] - 1.0}] [lindex $vx 1]]
        lassign [complexQuotient {1.0 0.0} $zx] yxr yxi
        lassign [complexQuotient [list [expr {1.0 + $ar}] $ai] $zo] yor yoi
        set common [complexQuotient {1.0 0.0} [list [expr {$yxr + $yor}] [expr {$yxi + $yoi}]]]
        set ix [complexProduct $common [list $yxr $yxi]]
        lappend voltageRows [list $frequency {*}$vx {*}$vy]
        lappend currentRows [list $frequency [expr {-[lindex $ix 0]}] [expr {-[lindex $ix 1]}]]
        lappend expected [complexQuotient [complexProduct $forward $zx] \
                [list [expr {[lindex $zx 0] + 1000.0}] [lindex $zx 1]]]
    }
    writeTable loop_voltage.dat {frequency vx_re vx_im vy_re vy_im} $voltageRows
    writeTable loop_current.dat {frequency iloop_re iloop_im} $currentRows
    return $expected
}

proc decades {low high perDecade} {
    set frequencies {}
    set count [expr {int(round(log10($high / $low) * $perDecade))}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend frequencies [expr {$low * 10.0 ** (double($index) / $perDecade)}]
    }
    return $frequencies
}

# Rows from magnitude and phase in degrees.
proc polarRows {points} {
    set rows {}
    foreach {frequency magnitude degrees} $points {
        set radians [expr {$degrees * acos(-1) / 180.0}]
        lappend rows [list $frequency [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]]
    }
    return $rows
}

test measure-loop-1 {the loop gain keeps the loading of both sides} -body {
    set frequencies [decades 1e3 1e10 20]
    set expected [loadedLoop $frequencies 1000.0 1e3 1e6]
    set rows [measure::loopGain [file join [temporaryDirectory] loop_voltage.dat] \
            [file join [temporaryDirectory] loop_current.dat]]
    set worst 0.0
    foreach row $rows truth $expected {
        lassign $row -> real imaginary
        lassign $truth trueReal trueImaginary
        set size [expr {hypot($trueReal, $trueImaginary)}]
        set error [expr {hypot($real - $trueReal, $imaginary - $trueImaginary) / ($size + 1e-3)}]
        set worst [expr {max($worst, $error)}]
    }
    expr {$worst < 1e-4}
} -result 1

test measure-loop-2 {a two-pole loop's margin and crossover} -body {
    set frequencies [decades 1e2 1e9 100]
    set rows {}
    foreach frequency $frequencies {
        lappend rows [list $frequency {*}[twoPole $frequency 1000.0 1e3 1e6]]
    }
    set result [measure::phaseMargin $rows loop]

    # Crossover of |T| = 1 by bisection on the closed form.
    set low 1e3
    set high 1e8
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        lassign [twoPole $middle 1000.0 1e3 1e6] real imaginary
        if {hypot($real, $imaginary) > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set crossing [expr {sqrt($low * $high)}]
    set margin [expr {180.0 - (atan($crossing / 1e3) + atan($crossing / 1e6)) * 180.0 / acos(-1)}]
    list [within [dict get $result loop_pm_deg] $margin 0.05] \
            [within [dict get $result loop_crossover_hz] $crossing [expr {0.002 * $crossing}]] \
            [within [dict get $result loop_dc_db] [expr {60.0 - 10.0 * log10(1.0101)}] 0.001] \
            [expr {$margin > 45 && $margin < 60}]
} -result {1 1 1 1}

test measure-loop-3 {of two crossings the smaller margin is kept, later} -body {
    set rows [polarRows {1e3 10 0  1e4 2 -60  1e5 0.5 -90  1e6 2 -100  1e7 0.5 -150  1e8 0.1 -170}]
    set result [measure::phaseMargin $rows loop]
    list [within [dict get $result loop_pm_deg] 55.0 1e-9] [within [dict get $result loop_crossover_hz] 3.16227766e6 1e1]
} -result {1 1}

test measure-loop-4 {of two crossings the smaller margin is kept, earlier} -body {
    set rows [polarRows {1e3 10 0  1e4 2 -140  1e5 0.5 -150  1e6 2 -100  1e7 0.5 -110  1e8 0.1 -170}]
    set result [measure::phaseMargin $rows loop]
    list [within [dict get $result loop_pm_deg] 35.0 1e-9] [within [dict get $result loop_crossover_hz] 3.16227766e4 1e-1]
} -result {1 1}

test measure-loop-5 {phase is unwrapped through -180 degrees} -body {
    set rows [polarRows {1e3 10 0  1e4 5 -120  1e5 2 -170  1e6 0.5 -200  1e7 0.1 -250}]
    within [dict get [measure::phaseMargin $rows loop] loop_pm_deg] -5.0 1e-9
} -result 1

set loopFaults {
    belowOne {1e3 0.5 0  1e4 0.2 -90}
    positiveFeedback {1e3 10 180  1e4 0.5 90}
    neverCrosses {1e3 10 0  1e4 5 -90}
    risesAgain {1e3 10 0  1e4 0.5 -90  1e5 2 -120}
}
dict for {fault points} $loopFaults {
    test measure-loop-$fault "phaseMargin refuses fault $fault" -body {
        measure::phaseMargin [polarRows $points] loop
    } -returnCodes error -match glob -result *
}

test measure-loop-frequencies {injection runs at other frequencies are refused} -body {
    writeTable loop_voltage.dat {frequency vx_re vx_im vy_re vy_im} {{1e3 1 0 -9 0} {1e4 1 0 -9 0}}
    writeTable loop_current.dat {frequency iloop_re iloop_im} {{1e3 -0.1 0} {2e4 -0.1 0}}
    measure::loopGain [file join [temporaryDirectory] loop_voltage.dat] \
            [file join [temporaryDirectory] loop_current.dat]
} -returnCodes error -match glob -result {*frequency*}

test measure-loop-column {a missing current column is refused} -body {
    writeTable loop_voltage.dat {frequency vx_re vx_im vy_re vy_im} {{1e3 1 0 -9 0}}
    writeTable loop_current.dat {frequency iloop_re} {{1e3 -0.1}}
    measure::loopGain [file join [temporaryDirectory] loop_voltage.dat] \
            [file join [temporaryDirectory] loop_current.dat]
} -returnCodes error -match glob -result {*iloop_im*}

cleanupTests
if {$ownScratch ne ""} {
    file delete -force $ownScratch
}
