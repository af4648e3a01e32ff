#!/usr/bin/env tclsh
namespace eval loadcalc {
    variable here [file dirname [file normalize [info script]]]
    variable keys {L Q F0 RL RU}
    variable units {L H Q "" F0 Hz RL ohm RU ohm}
    variable scanSteps 20000
    variable bisectSteps 200
}

# NUMBERS WITH SI SUFFIXES
# As in ngspice, a unit may follow the scale suffix (3.0nH, 2.44GHz, 90ohm).
# Only the quantity's own unit is taken, so 3.0nF for an inductance is refused.
proc loadcalc::number {text {unit ""}} {
    set pattern {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)(meg|[fpnumkg])?([a-z]*)$}
    if {![regexp -nocase $pattern $text -> mantissa suffix trailer]} {
        error "not a number: \"$text\""
    }
    if {$trailer ne "" && [string tolower $trailer] ne [string tolower $unit]} {
        if {$unit eq ""} {
            error "not a number: \"$text\""
        }
        error "not a number in $unit: \"$text\""
    }
    set scale [dict get {
        "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9
    } [string tolower $suffix]]
    set value [expr {double($mantissa) * $scale}]
    if {![string is double -strict $value] || $value in {Inf -Inf NaN}} {
        error "not a finite number: \"$text\""
    }
    return $value
}

# ARGUMENTS
proc loadcalc::parse {arguments} {
    variable keys
    variable units
    set result {}
    foreach word $arguments {
        if {![regexp {^([^=]+)=(.*)$} $word -> key text]} {
            error "expected key=value, got \"$word\""
        }
        if {$key ni $keys} {
            error "unknown key \"$key\" (expected [join $keys {, }])"
        }
        if {[dict exists $result $key]} {
            error "key \"$key\" given twice"
        }
        if {$key eq "RU" && ![regexp {^[+-]?[.0-9]} $text]} {
            dict set result RU [unitResistance $text]
            continue
        }
        set value [number $text [dict get $units $key]]
        if {$value <= 0} {
            error "$key must be positive, got \"$text\""
        }
        dict set result $key $value
    }
    foreach key $keys {
        if {![dict exists $result $key]} {
            error "missing key \"$key\""
        }
    }
    return $result
}

# UNIT CELL FROM THE SCHEMATIC AND THE KIT
proc loadcalc::readFile {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc loadcalc::attribute {block name path} {
    if {![regexp -line "^\\s*$name=(\\S+)\\s*\$" $block -> value]} {
        error "no $name= in $path"
    }
    return $value
}

proc loadcalc::unitResistance {name} {
    variable here
    if {$name ne "rppd_unit"} {
        error "unknown unit \"$name\" (expected a number or rppd_unit)"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }

    set schematic [file join $here .. xschem runit.sch]
    set text [readFile $schematic]
    if {![regexp {C \{sg13g2_pr/rppd\.sym\}[^\{]*\{([^\}]*)\}} $text -> block]} {
        error "no rppd instance in $schematic"
    }
    set width [number [attribute $block w $schematic]]
    set length [number [attribute $block l $schematic]]

    # The head and width terms below hold for a single straight body only.
    foreach {key wanted} {b 0 m 1} {
        if {[attribute $block $key $schematic] != $wanted} {
            error "$schematic: $key must be $wanted for this unit model"
        }
    }

    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set cornerPath [file join $models cornerRES.lib]
    set corner [readFile $cornerPath]
    if {![regexp -nocase {\.LIB res_typ\s(.*?)\.ENDL res_typ\s} $corner -> section]
            || ![regexp -nocase {rsh_rppd\s*=\s*(\S+)} $section -> sheet]} {
        error "no rsh_rppd in the res_typ section of $cornerPath"
    }

    set modelPath [file join $models resistors_mod.lib]
    set model [readFile $modelPath]
    if {![regexp -nocase {\.subckt rppd\s(.*?)\.ends rppd} $model -> subckt]} {
        error "no rppd subcircuit in $modelPath"
    }
    if {![regexp -nocase {rzspec\s*=\s*(\S+)} $subckt -> rzspec]
            || ![regexp -nocase {weff\s*=\s*w\s*\+\s*(\S+)} $subckt -> widening]} {
        error "no rzspec or weff in the rppd subcircuit of $modelPath"
    }

    set sheet [number $sheet]
    set weff [expr {$width + [number $widening]}]
    return [expr {$sheet * $length / $weff + 2.0 * [number $rzspec] / $width}]
}

# LOAD AT RESONANCE
# Compensated damped load after Sivonen, Vilander and Parssinen, "A Gain
# Stabilization Technique for Tuned RF Low-Noise Amplifiers", IEEE TCAS-I,
# 2004, Sections III to V. The exact series-to-parallel form is solved, not
# the high-Q approximations (18) and (19).
proc loadcalc::loadMagnitude {rls x rser rpar} {
    set r [expr {$rls + $rser}]
    set d [expr {$r * $r + $x * $x}]
    return [expr {$rpar * $d / ($rpar * $r + $d)}]
}

# Zero of this residual gives both |Z_L| = RL and d|Z_L|/ds = 0 at s = 1,
# after Rpar = RL D / (D - RL R) is put into Rpar Rser = D^2 / (X^2 - R^2).
proc loadcalc::residual {rls x rl rser} {
    set r [expr {$rls + $rser}]
    set d [expr {$r * $r + $x * $x}]
    return [expr {$d * ($d - $rl * $r) - $rl * $rser * ($x * $x - $r * $r)}]
}

proc loadcalc::bisect {rls x rl low high} {
    variable bisectSteps
    set valueLow [residual $rls $x $rl $low]
    for {set step 0} {$step < $bisectSteps} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {$middle == $low || $middle == $high} {
            break
        }
        set valueMiddle [residual $rls $x $rl $middle]
        if {($valueMiddle > 0) == ($valueLow > 0)} {
            set low $middle
            set valueLow $valueMiddle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

proc loadcalc::solve {inputs} {
    variable scanSteps
    dict with inputs {}
    set omega [expr {2.0 * acos(-1) * $F0}]
    set x [expr {$omega * $L}]
    set rls [expr {$x / $Q}]

    # ROOT SCAN
    # Only R = Rls + Rser < X is searched, because Rpar Rser > 0 needs it.
    set span [expr {$x - $rls}]
    if {$span <= 0} {
        error "no solution: Q = $Q leaves no room for Rser below w0 L"
    }
    set roots {}
    set previousRser 0.0
    set previous [residual $rls $x $RL 0.0]
    for {set step 1} {$step < $scanSteps} {incr step} {
        set rser [expr {$span * $step / $scanSteps}]
        set value [residual $rls $x $RL $rser]
        if {$value == 0.0} {
            lappend roots $rser
        } elseif {$previous != 0.0 && ($value > 0) != ($previous > 0)} {
            lappend roots [bisect $rls $x $RL $previousRser $rser]
        }
        set previousRser $rser
        set previous $value
    }

    # SMALLER RPAR
    set best {}
    foreach rser $roots {
        set r [expr {$rls + $rser}]
        set d [expr {$r * $r + $x * $x}]
        if {$d <= $RL * $r} {
            continue
        }
        set rpar [expr {$RL * $d / ($d - $RL * $r)}]
        if {$best eq "" || $rpar < [dict get $best rpar]} {
            set best [dict create rser $rser rpar $rpar]
        }
    }
    if {$best eq ""} {
        error [format "no solution for RL = %.4g ohm with w0 L = %.4g ohm and Q = %.4g" \
                $RL $x $Q]
    }
    dict with best {}

    # RESULTS
    # C resonates the parallel equivalent of L in series with Rls + Rser.
    set r [expr {$rls + $rser}]
    set d [expr {$r * $r + $x * $x}]
    set result [dict create \
            ru $RU rls $rls n_p [expr {$rpar / $RU}] n_s [expr {$rser / $RU}] \
            rpar $rpar rser $rser c_res [expr {$x / ($omega * $d)}]]
    foreach scale {0.8 1.0 1.2} {
        dict set result zl_s$scale [loadMagnitude $rls $x \
                [expr {$scale * $rser}] [expr {$scale * $rpar}]]
    }

    # PLAIN SHUNT
    # The same RL from a shunt alone across the coil, for comparison.
    set d [expr {$rls * $rls + $x * $x}]
    set rparPlain [expr {$RL * $d / ($d - $RL * $rls)}]
    dict set result rpar_plain $rparPlain
    foreach scale {0.8 1.0 1.2} {
        dict set result zl_plain_s$scale [loadMagnitude $rls $x 0.0 [expr {$scale * $rparPlain}]]
    }
    return $result
}

proc loadcalc::report {result} {
    set lines {}
    dict for {name value} $result {
        lappend lines [format "%s = %.6g" $name $value]
    }
    return [join $lines \n]
}

# MAIN
if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {puts [loadcalc::report [loadcalc::solve [loadcalc::parse $::argv]]]} message]} {
        puts stderr "loadcalc: [lindex [split $message \n] 0]"
        exit 1
    }
}
