#!/usr/bin/env tclsh
namespace eval measure {
    variable standardKelvin 290.0
    variable zeroCelsius 273.15
    variable relativeTolerance 1e-9
}

# ARGUMENTS
# SPICE suffixes are accepted, so that T0 can be given as 20n.
proc measure::number {text what} {
    set pattern {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)(meg|[fpnumkg])?$}
    if {![regexp -nocase $pattern $text -> mantissa suffix]} {
        error "$what is not a number: \"$text\""
    }
    set scale [dict get {
        "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9
    } [string tolower $suffix]]
    set value [expr {double($mantissa) * $scale}]
    if {$value in {Inf -Inf}} {
        error "$what is not a finite number: \"$text\""
    }
    return $value
}

proc measure::figureName {text} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $text]} {
        error "figure name must be an identifier, got \"$text\""
    }
    return $text
}

# WRDATA TABLES
# The first line holds the vector names. A complex vector written by wrdata
# shows up as a repeated name, so repeated names are refused.
proc measure::readTable {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set names {}
    set rows {}
    set lineNumber 0
    foreach line $lines {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $names] == 0} {
            foreach name $fields {
                if {[string is double -strict $name]} {
                    error "$path: first line is not a header of vector names"
                }
                if {$name in $names} {
                    error "$path: column \"$name\" appears twice"
                }
                lappend names $name
            }
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "$path:$lineNumber: [llength $fields] fields, header has [llength $names]"
        }
        foreach field $fields {
            if {![string is double -strict $field]
                    || [string tolower $field] in {inf -inf +inf nan -nan}} {
                error "$path:$lineNumber: not a number: \"$field\""
            }
        }
        lappend rows $fields
    }
    if {[llength $names] == 0} {
        error "$path: empty file"
    }
    if {[llength $rows] == 0} {
        error "$path: no data rows"
    }
    return [dict create path $path names $names rows $rows]
}

# Columns are returned in the order asked for, whatever their order in the file.
proc measure::columns {table wanted} {
    set names [dict get $table names]
    set indices {}
    foreach name $wanted {
        set index [lsearch -exact $names $name]
        if {$index < 0} {
            error "[dict get $table path]: no column \"$name\""
        }
        lappend indices $index
    }
    set result {}
    foreach row [dict get $table rows] {
        set picked {}
        foreach index $indices {
            lappend picked [expr {double([lindex $row $index])}]
        }
        lappend result $picked
    }
    return $result
}

proc measure::checkIncreasing {rows what path} {
    set previous ""
    foreach row $rows {
        set value [lindex $row 0]
        if {$previous ne "" && $value <= $previous} {
            error "$path: $what is not increasing at $value"
        }
        set previous $value
    }
}

# INTERPOLATION AND BANDS
proc measure::interpolate {rows x path} {
    variable relativeTolerance
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    set slack [expr {$relativeTolerance * max(abs($first), abs($last))}]
    if {$x < $first - $slack || $x > $last + $slack} {
        error "$path: $x is outside the data ($first to $last)"
    }
    if {$x <= $first} {
        return [lindex $rows 0]
    }
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        set x1 [lindex $row 0]
        if {$x <= $x1} {
            set x0 [lindex $previous 0]
            set weight [expr {($x - $x0) / ($x1 - $x0)}]
            set result [list $x]
            foreach a [lrange $previous 1 end] b [lrange $row 1 end] {
                lappend result [expr {$a + $weight * ($b - $a)}]
            }
            return $result
        }
        set previous $row
    }
    return [lindex $rows end]
}

# Points of the band: both edges, interpolated when they fall between rows,
# and every row strictly inside.
proc measure::bandRows {rows fmin fmax path} {
    if {!($fmin < $fmax)} {
        error "empty band $fmin to $fmax"
    }
    set result [list [interpolate $rows $fmin $path]]
    foreach row $rows {
        set frequency [lindex $row 0]
        if {$frequency > $fmin && $frequency < $fmax} {
            lappend result $row
        }
    }
    lappend result [interpolate $rows $fmax $path]
    return $result
}

# NOISE FIGURE
# The source resistors are at the circuit temperature T, so their share of
# the output noise is scaled to 290 K before the ratio is taken.
proc measure::nf {path temperatureCelsius {frequency 2.44e9}} {
    variable standardKelvin
    variable zeroCelsius
    set kelvin [expr {[number $temperatureCelsius temperature] + $zeroCelsius}]
    set frequency [number $frequency frequency]
    if {$kelvin <= 0} {
        error "temperature below absolute zero: $temperatureCelsius C"
    }

    set rows [columns [readTable $path] {frequency onoise_total onoise_source}]
    checkIncreasing $rows frequency $path
    lassign [interpolate $rows $frequency $path] -> total source
    if {$source <= 0} {
        error "$path: onoise_source is not positive at $frequency Hz"
    }
    if {$total < $source} {
        error "$path: onoise_total is below onoise_source at $frequency Hz"
    }

    set factor [expr {1.0 + ($total - $source) * $kelvin / ($standardKelvin * $source)}]
    return [dict create nf_db [expr {10.0 * log10($factor)}]]
}

# INPUT MATCH
proc measure::s11 {path impedance fmin fmax name} {
    set impedance [number $impedance Z0]
    set fmin [number $fmin FMIN]
    set fmax [number $fmax FMAX]
    set name [figureName $name]
    if {$impedance <= 0} {
        error "Z0 must be positive, got $impedance"
    }

    set rows [columns [readTable $path] {frequency zin_re zin_im}]
    checkIncreasing $rows frequency $path
    set worst ""
    foreach row [bandRows $rows $fmin $fmax $path] {
        lassign $row frequency real imaginary
        set numerator [expr {hypot($real - $impedance, $imaginary)}]
        set denominator [expr {hypot($real + $impedance, $imaginary)}]
        if {$numerator == 0.0} {
            continue
        }
        if {$denominator == 0.0} {
            error "$path: Zin = -Z0 at $frequency Hz"
        }
        set decibels [expr {20.0 * log10($numerator / $denominator)}]
        if {$worst eq "" || $decibels > [lindex $worst 0]} {
            set worst [list $decibels $frequency]
        }
    }
    if {$worst eq ""} {
        error "$path: Zin equals Z0 exactly over the whole band"
    }
    return [dict create $name [lindex $worst 0] ${name}_freq [lindex $worst 1]]
}

# TWO-TONE INTERCEPT
# The window is rectangular and must hold whole periods of both F2 - F1 and
# F1, so every tone and every mixing product falls on a bin and the DFT at
# the exact frequencies has no leakage. Off-bin tones would leak the image of
# each fundamental into the third-order bins at about -60 dBc for one period
# of F2 - F1, which is the level being measured.
proc measure::toneAmplitude {samples step frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency * $step}]
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach value $samples {
        set phase [expr {$omega * $index}]
        set real [expr {$real + $value * cos($phase)}]
        set imaginary [expr {$imaginary - $value * sin($phase)}]
        incr index
    }
    return [expr {2.0 * hypot($real, $imaginary) / [llength $samples]}]
}

proc measure::wholeCycles {cycles what} {
    if {abs($cycles - round($cycles)) > 1e-6 || round($cycles) < 1} {
        error [format "window holds %.9g periods of %s, not a whole number" $cycles $what]
    }
}

# UNIFORM WINDOW
# Rows from T0 up to but not including T1, on the uniform grid that linearize
# writes. The allowance covers the nine digits that wrdata prints. The edges
# must be sample times to print precision, because the DFT grid is built
# from T0 and T1 rather than from the printed times.
proc measure::window {rows start stop path} {
    if {!($start < $stop)} {
        error "empty window $start to $stop"
    }
    set step [uniformStep $rows $path]
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    set allowance [expr {1e-4 * $step + 2e-8 * max(abs($start), abs($stop))}]
    set startIndex [expr {round(($start - $first) / $step)}]
    set stopIndex [expr {round(($stop - $first) / $step)}]
    if {$startIndex < 0 || $stopIndex > [llength $rows] - 1} {
        error "$path: window $start to $stop is outside the data ($first to $last)"
    }
    if {abs([lindex $rows $startIndex 0] - $start) > $allowance
            || abs([lindex $rows $stopIndex 0] - $stop) > $allowance} {
        error "$path: window edges $start and $stop are not sample times"
    }
    set count [expr {$stopIndex - $startIndex}]
    return [list [lrange $rows $startIndex [expr {$stopIndex - 1}]] $count]
}

proc measure::iip3 {path f1 f2 inputDbm start stop} {
    set f1 [number $f1 F1]
    set f2 [number $f2 F2]
    set inputDbm [number $inputDbm PIN_DBM]
    set start [number $start T0]
    set stop [number $stop T1]
    if {!(0 < $f1 && $f1 < $f2 && $f2 < 2.0 * $f1)} {
        error "tones must satisfy 0 < F1 < F2 < 2 F1, got $f1 and $f2"
    }
    if {!($start < $stop)} {
        error "empty window $start to $stop"
    }

    set rows [columns [readTable $path] {time vout}]
    lassign [window $rows $start $stop $path] samples count
    wholeCycles [expr {($f2 - $f1) * ($stop - $start)}] "F2 - F1"
    wholeCycles [expr {$f1 * ($stop - $start)}] "F1"
    if {2.0 * $f2 - $f1 >= 0.5 * $count / ($stop - $start)} {
        error "2 F2 - F1 is above half the sample rate"
    }

    # TONES
    set output {}
    foreach row $samples {
        lappend output [lindex $row 1]
    }
    set sampleStep [expr {($stop - $start) / $count}]
    foreach {side tone product} [list \
            lower $f1 [expr {2.0 * $f1 - $f2}] \
            upper $f2 [expr {2.0 * $f2 - $f1}]] {
        set toneAmplitude [toneAmplitude $output $sampleStep $tone]
        set productAmplitude [toneAmplitude $output $sampleStep $product]
        if {$toneAmplitude == 0.0 || $productAmplitude == 0.0} {
            error "$path: no tone or no third-order product on the $side side"
        }
        set $side [expr {$inputDbm + 10.0 * log10($toneAmplitude / $productAmplitude)}]
    }
    return [dict create iip3_dbm [expr {min($lower, $upper)}] \
            iip3_lower_dbm $lower iip3_upper_dbm $upper]
}

# SINGLE TONE
# Input and output amplitude of one tone over a window of whole periods, from
# a table with columns time, vin and vout.
proc measure::singleTone {path frequency start stop} {
    set frequency [number $frequency F]
    set start [number $start T0]
    set stop [number $stop T1]
    if {!($frequency > 0)} {
        error "tone frequency must be positive, got $frequency"
    }
    set rows [columns [readTable $path] {time vin vout}]
    lassign [window $rows $start $stop $path] samples count
    wholeCycles [expr {$frequency * ($stop - $start)}] "F"
    if {$frequency >= 0.5 * $count / ($stop - $start)} {
        error "F is above half the sample rate"
    }
    set input {}
    set output {}
    foreach row $samples {
        lappend input [lindex $row 1]
        lappend output [lindex $row 2]
    }
    set step [expr {($stop - $start) / $count}]
    set inputAmplitude [toneAmplitude $input $step $frequency]
    set outputAmplitude [toneAmplitude $output $step $frequency]
    if {$inputAmplitude == 0.0 || $outputAmplitude == 0.0} {
        error "$path: no tone at $frequency Hz between $start and $stop s"
    }
    return [dict create in_amplitude $inputAmplitude out_amplitude $outputAmplitude \
            gain_db [expr {20.0 * log10($outputAmplitude / $inputAmplitude)}]]
}

# TERMINAL VOLTAGES
# The largest voltage between two terminals of any device in each window
# (T0 T1) of a table of node voltages on a uniform grid. A device is {name
# drain gate source bulk}, each terminal a column of the table or 0 for
# ground. The pairs are those that the kit rates (vgs, vgd, vgb, vds, vdb,
# vsb). A tie keeps the device listed first, and its first pair.
proc measure::terminalVoltages {path devices windows} {
    if {[llength $devices] == 0 || [llength $windows] == 0} {
        error "no devices or no windows"
    }
    set pairs {vgs {2 3} vgd {2 1} vgb {2 4} vds {1 3} vdb {1 4} vsb {3 4}}
    set wanted {time}
    foreach device $devices {
        if {[llength $device] != 5} {
            error "a device is a name and four terminals, got \"$device\""
        }
        foreach node [lrange $device 1 end] {
            if {$node ne "0" && $node ni $wanted} {
                lappend wanted $node
            }
        }
    }
    set rows [columns [readTable $path] $wanted]
    set columnPairs [lmap device $devices {
        lmap {pair terminals} $pairs {
            lmap terminal $terminals {lsearch -exact $wanted [lindex $device $terminal]}
        }
    }]

    # Each pair of columns is swept once, however many devices share it.
    set results {}
    foreach window $windows {
        if {[llength $window] != 2} {
            error "a window is a start and a stop, got \"$window\""
        }
        lassign $window start stop
        lassign [window $rows [number $start T0] [number $stop T1] $path] samples
        set swept {}
        set worst ""
        foreach device $devices devicePairs $columnPairs {
            foreach {pair terminals} $pairs columns $devicePairs {
                if {![dict exists $swept $columns]} {
                    lassign $columns first second
                    set largest [list -1.0 0.0 0.0]
                    foreach row $samples {
                        set value [expr {($first < 0 ? 0.0 : [lindex $row $first])
                                - ($second < 0 ? 0.0 : [lindex $row $second])}]
                        if {abs($value) > [lindex $largest 0]} {
                            set largest [list [expr {abs($value)}] $value [lindex $row 0]]
                        }
                    }
                    dict set swept $columns $largest
                }
                lassign [dict get $swept $columns] voltage value time
                if {$worst eq "" || $voltage > [dict get $worst voltage]} {
                    set worst [dict create voltage $voltage value $value pair $pair \
                            device [lindex $device 0] time $time]
                }
            }
        }
        lappend results $worst
    }
    return $results
}

# SAMPLE STATISTICS
# Least, greatest, mean and sigma (n - 1) of a list of numbers.
proc measure::statistics {values} {
    if {[llength $values] < 2} {
        error "sigma needs at least two values, got [llength $values]"
    }
    set numbers [lmap value $values {number $value value}]
    set mean [expr {[tcl::mathop::+ {*}$numbers] / double([llength $numbers])}]
    set sum 0.0
    foreach value $numbers {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [dict create least [tcl::mathfunc::min {*}$numbers] \
            greatest [tcl::mathfunc::max {*}$numbers] mean $mean \
            sigma [expr {sqrt($sum / ([llength $numbers] - 1))}]]
}

# FIRST CROSSING
# The first level at which a curve of points {level value}, in rising level,
# reaches THRESHOLD going up (rising) or down (falling), interpolated
# between the points on either side. Returns "" when it never does. A curve
# that starts at or beyond the threshold has nothing to bracket the crossing
# and is refused.
proc measure::firstCrossing {points threshold direction} {
    set threshold [number $threshold THRESHOLD]
    if {$direction ni {rising falling}} {
        error "direction must be rising or falling, got \"$direction\""
    }
    if {[llength $points] < 2} {
        error "a curve needs at least two points, got [llength $points]"
    }
    set curve {}
    foreach point $points {
        if {[llength $point] != 2} {
            error "a point is a level and a value, got \"$point\""
        }
        lassign $point level value
        set level [number $level level]
        set value [number $value value]
        if {[llength $curve] && $level <= [lindex $curve end 0]} {
            error "levels must rise, got $level after [lindex $curve end 0]"
        }
        lappend curve [list $level $value]
    }

    set sign [expr {$direction eq "rising" ? 1.0 : -1.0}]
    if {$sign * ([lindex $curve 0 1] - $threshold) >= 0} {
        error "the curve starts at or beyond $threshold"
    }
    set previous [lindex $curve 0]
    foreach point [lrange $curve 1 end] {
        lassign $point level value
        if {$sign * ($value - $threshold) >= 0} {
            lassign $previous level0 value0
            return [expr {$level0 + ($threshold - $value0) / ($value - $value0) * ($level - $level0)}]
        }
        set previous $point
    }
    return ""
}

# ODD LAW
# Fits y = x (1 + c3 x^2 + c5 x^4 + c7 x^6) to single-tone gains. Each point
# is an input amplitude A and the tone's gain over the small-signal gain,
# which for this law is 1 + 3/4 c3 A^2 + 5/8 c5 A^4 + 35/64 c7 A^6. Three
# points fix the law; more are fitted by least squares.
proc measure::oddLaw {points} {
    if {[llength $points] < 3} {
        error "an odd law needs at least three points, got [llength $points]"
    }
    set amplitudes {}
    set normal {{0 0 0 0} {0 0 0 0} {0 0 0 0}}
    foreach point $points {
        if {[llength $point] != 2} {
            error "a point is an amplitude and a gain ratio, got \"$point\""
        }
        lassign $point amplitude ratio
        set amplitude [number $amplitude amplitude]
        set ratio [number $ratio "gain ratio"]
        if {!($amplitude > 0) || !($ratio > 0)} {
            error "amplitude and gain ratio must be positive, got $amplitude and $ratio"
        }
        if {$amplitude in $amplitudes} {
            error "amplitude $amplitude appears twice"
        }
        lappend amplitudes $amplitude
        set square [expr {$amplitude * $amplitude}]
        set basis [list [expr {0.75 * $square}] [expr {0.625 * $square ** 2}] \
                [expr {35.0 / 64.0 * $square ** 3}]]
        set target [expr {$ratio - 1.0}]
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 3} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
            }
            lset normal $i 3 [expr {[lindex $normal $i 3] + [lindex $basis $i] * $target}]
        }
    }

    # Gaussian elimination with partial pivoting on the normal equations.
    for {set column 0} {$column < 3} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            if {abs([lindex $normal $row $column]) > abs([lindex $normal $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $normal $pivot $column] == 0.0} {
            error "the points do not fix an odd law"
        }
        set swap [lindex $normal $pivot]
        lset normal $pivot [lindex $normal $column]
        lset normal $column $swap
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            set factor [expr {[lindex $normal $row $column] / [lindex $normal $column $column]}]
            for {set k $column} {$k < 4} {incr k} {
                lset normal $row $k [expr {[lindex $normal $row $k] - $factor * [lindex $normal $column $k]}]
            }
        }
    }
    set solution {0 0 0}
    for {set row 2} {$row >= 0} {incr row -1} {
        set sum [lindex $normal $row 3]
        for {set k [expr {$row + 1}]} {$k < 3} {incr k} {
            set sum [expr {$sum - [lindex $normal $row $k] * [lindex $solution $k]}]
        }
        lset solution $row [expr {$sum / [lindex $normal $row $row]}]
    }
    lassign $solution c3 c5 c7

    # The worst point of the fit, and whether the law rises monotonically up
    # to the largest amplitude.
    set worst 0.0
    foreach point $points {
        lassign $point amplitude ratio
        set square [expr {double($amplitude) ** 2}]
        set law [expr {1.0 + 0.75 * $c3 * $square + 0.625 * $c5 * $square ** 2
                + 35.0 / 64.0 * $c7 * $square ** 3}]
        if {$law <= 0} {
            set worst Inf
            break
        }
        set worst [expr {max($worst, abs(20.0 * log10($law / $ratio)))}]
    }
    set limit [tcl::mathfunc::max {*}$amplitudes]
    set monotonic 1
    for {set i 0} {$i <= 200} {incr i} {
        set x [expr {$limit * $i / 200.0}]
        set slope [expr {1.0 + 3.0 * $c3 * $x ** 2 + 5.0 * $c5 * $x ** 4 + 7.0 * $c7 * $x ** 6}]
        if {$slope <= 0} {
            set monotonic 0
            break
        }
    }
    return [dict create law_c3 $c3 law_c5 $c5 law_c7 $c7 law_limit_v $limit \
            law_fit_error_db $worst law_monotonic $monotonic]
}

# STABILITY FACTOR
# A point with z12 z21 = 0 exactly is unilateral. Its K is taken as +Inf when
# Re z11 Re z22 > 0, so it never sets the least K, and is an error otherwise.
proc measure::k {path fmin fmax name} {
    set fmin [number $fmin FMIN]
    set fmax [number $fmax FMAX]
    set name [figureName $name]

    set rows [columns [readTable $path] {
        frequency z11_re z11_im z12_re z12_im z21_re z21_im z22_re z22_im
    }]
    checkIncreasing $rows frequency $path
    set least ""
    foreach row [bandRows $rows $fmin $fmax $path] {
        lassign $row frequency z11r z11i z12r z12i z21r z21i z22r z22i
        set productReal [expr {$z12r * $z21r - $z12i * $z21i}]
        set productImaginary [expr {$z12r * $z21i + $z12i * $z21r}]
        set magnitude [expr {hypot($productReal, $productImaginary)}]
        if {$magnitude == 0.0} {
            if {$z11r * $z22r > 0} {
                continue
            }
            error "$path: unilateral point with Re z11 Re z22 <= 0 at $frequency Hz"
        }
        set factor [expr {(2.0 * $z11r * $z22r - $productReal) / $magnitude}]
        if {$least eq "" || $factor < [lindex $least 0]} {
            set least [list $factor $frequency]
        }
    }
    if {$least eq ""} {
        error "$path: every point in the band is unilateral, K is unbounded"
    }
    return [dict create $name [lindex $least 0] ${name}_freq [lindex $least 1]]
}

# LOOP GAIN
# Middlebrook's double injection at one break, so the loading of either side
# is kept. The voltage run drives VLOOP (x = y + v) and gives Tv = -v_y/v_x.
# The current run drives 1 A into y with VLOOP at zero, and i(VLOOP), the
# current from x into the source, gives Ti = i_y/i_x with i_x = -i(VLOOP)
# and i_y = 1 - i_x. Then T = (Tv Ti - 1) / (Tv + Ti + 2), positive at low
# frequency for negative feedback.
proc measure::complexDivide {ar ai br bi} {
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0.0} {
        error "division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $denominator}] \
            [expr {($ai * $br - $ar * $bi) / $denominator}]]
}

proc measure::loopGain {voltagePath currentPath} {
    set voltageRows [columns [readTable $voltagePath] {frequency vx_re vx_im vy_re vy_im}]
    set currentRows [columns [readTable $currentPath] {frequency iloop_re iloop_im}]
    checkIncreasing $voltageRows frequency $voltagePath
    if {[llength $voltageRows] != [llength $currentRows]} {
        error "$currentPath: [llength $currentRows] frequencies, $voltagePath has [llength $voltageRows]"
    }
    set result {}
    foreach voltageRow $voltageRows currentRow $currentRows {
        lassign $voltageRow frequency vxr vxi vyr vyi
        lassign $currentRow currentFrequency ilr ili
        if {abs($currentFrequency - $frequency) > 1e-6 * $frequency} {
            error "$currentPath: frequency $currentFrequency where $voltagePath has $frequency"
        }
        if {[catch {
            lassign [complexDivide [expr {-$vyr}] [expr {-$vyi}] $vxr $vxi] tvr tvi
            lassign [complexDivide [expr {1.0 + $ilr}] $ili [expr {-$ilr}] [expr {-$ili}]] tir tii
            set numeratorReal [expr {$tvr * $tir - $tvi * $tii - 1.0}]
            set numeratorImaginary [expr {$tvr * $tii + $tvi * $tir}]
            lassign [complexDivide $numeratorReal $numeratorImaginary \
                    [expr {$tvr + $tir + 2.0}] [expr {$tvi + $tii}]] tr ti
        }]} {
            error "$voltagePath: loop gain undefined at $frequency Hz"
        }
        lappend result [list $frequency $tr $ti]
    }
    return $result
}

# Phase is unwrapped from the lowest frequency, where the loop gain must be
# above 1 and positive. Every downward crossing of 1 counts, and the least
# margin is kept.
proc measure::phaseMargin {rows name} {
    set name [figureName $name]
    lassign [lindex $rows 0] frequency real imaginary
    set magnitude [expr {hypot($real, $imaginary)}]
    if {$magnitude <= 1.0} {
        error "loop gain is $magnitude at $frequency Hz, not above 1"
    }
    if {$real <= 0.0} {
        error "loop gain at $frequency Hz is not positive, the feedback is not negative"
    }
    set result [dict create ${name}_dc_db [expr {20.0 * log10($magnitude)}]]
    set pi [expr {acos(-1)}]
    set angle [expr {atan2($imaginary, $real)}]
    set previous [list $frequency $magnitude $angle $angle]
    set least ""
    foreach row [lrange $rows 1 end] {
        lassign $previous lastFrequency lastMagnitude lastPhase lastAngle
        lassign $row frequency real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        set angle [expr {atan2($imaginary, $real)}]
        set step [expr {$angle - $lastAngle}]
        set phase [expr {$lastPhase + $step - 2.0 * $pi * round($step / (2.0 * $pi))}]
        if {$lastMagnitude > 1.0 && $magnitude <= 1.0} {
            set fraction [expr {log($lastMagnitude) / (log($lastMagnitude) - log($magnitude))}]
            set crossing [expr {exp(log($lastFrequency) + $fraction * (log($frequency) - log($lastFrequency)))}]
            set crossingPhase [expr {$lastPhase + $fraction * ($phase - $lastPhase)}]
            set margin [expr {180.0 + $crossingPhase * 180.0 / $pi}]
            if {$least eq "" || $margin < [lindex $least 0]} {
                set least [list $margin $crossing]
            }
        }
        set previous [list $frequency $magnitude $phase $angle]
    }
    if {$least eq ""} {
        error "loop gain never falls to 1 below [lindex $previous 0] Hz"
    }
    if {[lindex $previous 1] > 1.0} {
        error "loop gain is above 1 again at [lindex $previous 0] Hz"
    }
    dict set result ${name}_pm_deg [lindex $least 0]
    dict set result ${name}_crossover_hz [lindex $least 1]
    return $result
}

# MODE-CHANGE SETTLING
# MODE falls to the low range and rises back. After a falling edge the
# steering line (vstr) is the one switched on, after a rising edge the
# main line (vcon). A figure is settled from the last time that the supply
# current, vcas or that line lies outside BAND of its final value, which is
# the mean over the last TAIL seconds before the next edge or the end.
# Each interval stops short of the sample at the next edge.
proc measure::average {rows column start stop} {
    set area 0.0
    set previous ""
    foreach row $rows {
        set time [lindex $row 0]
        if {$time < $start || $time >= $stop} {
            continue
        }
        if {$previous ne ""} {
            set area [expr {$area + 0.5 * ($time - [lindex $previous 0])
                    * ([lindex $row $column] + [lindex $previous $column])}]
        }
        set previous $row
    }
    set first ""
    foreach row $rows {
        if {[lindex $row 0] >= $start} {
            set first [lindex $row 0]
            break
        }
    }
    if {$previous eq "" || $first eq "" || [lindex $previous 0] <= $first} {
        error "fewer than two samples from $start to $stop s"
    }
    return [expr {$area / ([lindex $previous 0] - $first)}]
}

proc measure::edges {rows} {
    set levels {}
    foreach row $rows {
        lappend levels [lindex $row 1]
    }
    set high [tcl::mathfunc::max {*}$levels]
    set low [tcl::mathfunc::min {*}$levels]
    if {!($high - $low > 0.1)} {
        error "mode does not switch"
    }
    set middle [expr {0.5 * ($high + $low)}]
    set margin [expr {0.05 * ($high - $low)}]

    # An edge is dated from where MODE leaves its old level, found when it
    # crosses the middle of its swing.
    set edges {}
    set previous ""
    set lastHigh ""
    set lastLow ""
    foreach row $rows {
        lassign $row time level
        if {$previous ne ""} {
            set level0 [lindex $previous 1]
            if {$level0 >= $middle && $level < $middle && $lastHigh ne ""} {
                lappend edges [list $lastHigh hl]
            } elseif {$level0 < $middle && $level >= $middle && $lastLow ne ""} {
                lappend edges [list $lastLow lh]
            }
        }
        if {$level >= $high - $margin} {
            set lastHigh $time
        }
        if {$level <= $low + $margin} {
            set lastLow $time
        }
        set previous $row
    }
    return $edges
}

# Time from EDGE until COLUMN stays within BAND of FINAL, interpolated where
# it last enters the band, and zero when it never leaves it.
proc measure::settleTime {rows column edge stop final band tail} {
    set limit [expr {$band * abs($final)}]

    # A waveform that still moves by half the band within the tail has no
    # final value yet, so it reads the whole interval.
    foreach row $rows {
        set time [lindex $row 0]
        if {$time >= $stop - $tail && $time < $stop
                && abs([lindex $row $column] - $final) > 0.5 * $limit} {
            return [expr {$stop - $edge}]
        }
    }

    set exit ""
    set previous ""
    foreach row $rows {
        set time [lindex $row 0]
        if {$time < $edge || $time >= $stop} {
            continue
        }
        set error [expr {abs([lindex $row $column] - $final)}]
        if {$error > $limit} {
            set exit [list $row $error]
        } elseif {$exit ne "" && [llength $exit] == 2} {
            lassign $exit outside outsideError
            set time0 [lindex $outside 0]
            set weight [expr {($outsideError - $limit) / ($outsideError - $error)}]
            set exit [list $outside $outsideError [expr {$time0 + $weight * ($time - $time0)}]]
        }
        set previous $row
    }
    if {$exit eq ""} {
        return 0.0
    }
    if {[llength $exit] == 2} {
        return [expr {$stop - $edge}]
    }
    return [expr {[lindex $exit 2] - $edge}]
}

proc measure::settle {path {band 0.01} {tail 0.5e-6}} {
    set band [number $band BAND]
    set tail [number $tail TAIL]
    if {!($band > 0 && $band < 1)} {
        error "BAND must lie between 0 and 1, got $band"
    }
    if {!($tail > 0)} {
        error "TAIL must be positive, got $tail"
    }

    set rows [columns [readTable $path] {time mode idd vcas vcon vstr}]
    checkIncreasing $rows time $path
    set edges [edges $rows]
    if {[llength $edges] != 2 || [lindex $edges 0 1] ne "hl" || [lindex $edges 1 1] ne "lh"} {
        error "$path: expected MODE to fall and then rise, found [llength $edges] edges\
                ([join [lmap edge $edges {lindex $edge 1}] {, }])"
    }
    set start [lindex $rows 0 0]
    set end [lindex $rows end 0]
    set columnOf {idd 2 vcas 3 vcon 4 vstr 5}

    # BIAS BEFORE THE FIRST EDGE
    # The operating point of a self-biased loop can be wrong or still moving,
    # so the bias must be flat from half to nine tenths of the time before
    # the first edge. The last tenth holds the edge's own feedthrough.
    set edge [lindex $edges 0 0]
    set quiet [expr {$start + 0.5 * ($edge - $start)}]
    set first [expr {$start + 0.9 * ($edge - $start)}]
    set drift 0.0
    foreach name {idd vcas} {
        set column [dict get $columnOf $name]
        set mean [average $rows $column $quiet $first]
        foreach row $rows {
            if {[lindex $row 0] >= $quiet && [lindex $row 0] < $first} {
                set drift [expr {max($drift, abs([lindex $row $column] - $mean) / abs($mean))}]
            }
        }
    }
    if {$drift > 0.25 * $band} {
        error [format "%s: bias moves by %.3g%% before the first edge" $path [expr {100 * $drift}]]
    }
    set result [dict create mode_idd_ma \
            [expr {1e3 * [average $rows 2 $quiet $first]}] \
            mode_start_drift_pct [expr {100 * $drift}]]

    # EACH EDGE
    set overshoot 0.0
    foreach index {0 1} direction {hl lh} line {vstr vcon} {
        set edge [lindex $edges $index 0]
        set stop [expr {$index == 0 ? [lindex $edges 1 0] : $end}]
        if {$stop - $edge <= 2.0 * $tail} {
            error "$path: less than twice TAIL after the $direction edge"
        }
        set worst 0.0
        foreach name [list idd vcas $line] {
            set column [dict get $columnOf $name]
            set final [average $rows $column [expr {$stop - $tail}] $stop]
            if {$final == 0.0} {
                error "$path: $name settles at zero after the $direction edge"
            }
            set worst [expr {max($worst, [settleTime $rows $column $edge $stop $final $band $tail])}]
            if {$name eq "vcas"} {
                set vcasFinal $final
            }
        }
        dict set result mode_settle_${direction}_us [expr {1e6 * $worst}]

        # VCAS DIP AND OVERSHOOT
        # The line that switches on draws charge from vcas, so it dips first.
        # A follower loop short of phase margin swings back above its final
        # value by a share of the dip.
        set dip 0.0
        set dipTime $edge
        foreach row $rows {
            set time [lindex $row 0]
            if {$time >= $edge && $time < $stop && $vcasFinal - [lindex $row 3] > $dip} {
                set dip [expr {$vcasFinal - [lindex $row 3]}]
                set dipTime $time
            }
        }
        if {!($dip > 0)} {
            error "$path: vcas does not dip after the $direction edge"
        }
        set rise 0.0
        foreach row $rows {
            set time [lindex $row 0]
            if {$time >= $dipTime && $time < $stop} {
                set rise [expr {max($rise, [lindex $row 3] - $vcasFinal)}]
            }
        }
        dict set result vcas_dip_${direction}_mv [expr {1e3 * $dip}]
        set overshoot [expr {max($overshoot, 100.0 * $rise / $dip)}]
    }
    dict set result mode_settle_us [expr {max([dict get $result mode_settle_hl_us],
            [dict get $result mode_settle_lh_us])}]
    dict set result vcas_overshoot_pct $overshoot
    return $result
}

# OUTPUT ENVELOPE AFTER A MODE CHANGE
# The tone's amplitude is taken over each whole period (a DFT at F0 on the
# samples of that period), which needs a uniform step that divides the
# period. Each edge reads the time until the envelope stays within 0.5 dB and
# within 0.1 dB of its final value, the mean over the last TAIL seconds
# before the next edge or the end.
proc measure::uniformStep {rows path} {
    if {[llength $rows] < 3} {
        error "$path: too few samples"
    }
    set first [lindex $rows 0 0]
    set step [expr {([lindex $rows end 0] - $first) / ([llength $rows] - 1)}]
    if {!($step > 0)} {
        error "$path: time is not increasing"
    }
    set previous ""
    foreach row $rows {
        set time [lindex $row 0]
        if {$previous ne ""
                && abs($time - $previous - $step) > 1e-3 * $step + 2e-8 * abs($time)} {
            error "$path: time step is not uniform at $time s"
        }
        set previous $time
    }
    return $step
}

proc measure::envelopeSettle {blocks edge stop final decibels tail} {
    set worst 0.0
    foreach block $blocks {
        lassign $block start end amplitude
        if {$start < $edge || $end > $stop} {
            continue
        }
        set error [expr {abs(20.0 * log10($amplitude / $final))}]
        if {$start >= $stop - $tail && $error > 0.5 * $decibels} {
            return [expr {$stop - $edge}]
        }
        if {$error > $decibels} {
            set worst [expr {$end - $edge}]
        }
    }
    return $worst
}

proc measure::meanAmplitude {blocks start stop} {
    set sum 0.0
    set count 0
    foreach block $blocks {
        if {[lindex $block 0] >= $start && [lindex $block 1] <= $stop} {
            set sum [expr {$sum + [lindex $block 2]}]
            incr count
        }
    }
    if {$count == 0} {
        error "no whole period from $start to $stop s"
    }
    return [expr {$sum / $count}]
}

proc measure::toneSettle {path frequency {tail 0.2e-6}} {
    set frequency [number $frequency F0]
    set tail [number $tail TAIL]
    if {!($frequency > 0 && $tail > 0)} {
        error "F0 and TAIL must be positive"
    }

    set rows [columns [readTable $path] {time mode vout}]
    set step [uniformStep $rows $path]
    set perPeriod [expr {1.0 / ($frequency * $step)}]
    if {abs($perPeriod - round($perPeriod)) > 1e-3 || round($perPeriod) < 4} {
        error [format "%s: a period of F0 holds %.6g steps, not a whole number of at least 4" \
                $path $perPeriod]
    }
    set perPeriod [expr {int(round($perPeriod))}]

    set edges [edges $rows]
    if {[llength $edges] != 2 || [lindex $edges 0 1] ne "hl" || [lindex $edges 1 1] ne "lh"} {
        error "$path: expected MODE to fall and then rise, found [llength $edges] edges"
    }

    # ENVELOPE
    set blocks {}
    for {set index 0} {$index + $perPeriod <= [llength $rows]} {incr index $perPeriod} {
        set samples {}
        foreach row [lrange $rows $index [expr {$index + $perPeriod - 1}]] {
            lappend samples [lindex $row 2]
        }
        set amplitude [toneAmplitude $samples $step $frequency]
        if {!($amplitude > 0)} {
            error "$path: no tone at [lindex $rows $index 0] s"
        }
        lappend blocks [list [lindex $rows $index 0] \
                [expr {[lindex $rows $index 0] + $perPeriod * $step}] $amplitude]
    }

    # TONE BEFORE THE FIRST EDGE
    # The input network and the bias must have settled before the first
    # edge, so its second half must hold the envelope within 0.05 dB.
    set start [lindex $rows 0 0]
    set first [lindex $edges 0 0]
    set quiet [expr {$start + 0.5 * ($first - $start)}]
    set before [meanAmplitude $blocks $quiet $first]
    foreach block $blocks {
        if {[lindex $block 0] >= $quiet && [lindex $block 1] <= $first
                && abs(20.0 * log10([lindex $block 2] / $before)) > 0.05} {
            error "$path: the envelope moves by more than 0.05 dB before the first edge"
        }
    }

    set result {}
    set finals {}
    foreach index {0 1} direction {hl lh} {
        set edge [lindex $edges $index 0]
        set stop [expr {$index == 0 ? [lindex $edges 1 0] : [lindex $rows end 0]}]
        if {$stop - $edge <= 2.0 * $tail} {
            error "$path: less than twice TAIL after the $direction edge"
        }
        set final [meanAmplitude $blocks [expr {$stop - $tail}] $stop]
        lappend finals $final
        foreach decibels {0.5 0.1} label {05db 01db} {
            dict set result tone_settle_${label}_${direction}_us \
                    [expr {1e6 * [envelopeSettle $blocks $edge $stop $final $decibels $tail]}]
        }
    }
    dict set result tone_step_db [expr {20.0 * log10([lindex $finals 1] / [lindex $finals 0])}]
    dict set result tone_start_step_db [expr {20.0 * log10($before / [lindex $finals 0])}]
    return $result
}

# COMMAND LINE
proc measure::main {arguments} {
    set usage {
        nf {FILE TEMP_C ?FREQ?}
        s11 {FILE Z0 FMIN FMAX NAME}
        iip3 {FILE F1 F2 PIN_DBM T0 T1}
        k {FILE FMIN FMAX NAME}
        settle {FILE ?BAND? ?TAIL?}
        toneSettle {FILE F0 ?TAIL?}
    }
    set verb [lindex $arguments 0]
    if {![dict exists $usage $verb]} {
        error "unknown verb \"$verb\" (expected [join [dict keys $usage] {, }])"
    }
    set given [lrange $arguments 1 end]
    set form [dict get $usage $verb]
    set needed [llength [lsearch -all -inline -not -regexp $form {^\?}]]
    if {[llength $given] < $needed || [llength $given] > [llength $form]} {
        error "usage: $verb $form"
    }
    set lines {}
    dict for {name value} [$verb {*}$given] {
        lappend lines [format "%s = %.10g" $name $value]
    }
    return [join $lines \n]
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {puts [measure::main $::argv]} message]} {
        puts stderr "measure: [lindex [split $message \n] 0]"
        exit 1
    }
}
