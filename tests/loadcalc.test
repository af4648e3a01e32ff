package require tcltest 2.5
namespace import ::tcltest::*

set ownScratch ""
if {"-tmpdir" ni $argv} {
    set ownScratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
            caustab-loadcalc-[pid]]
    file mkdir $ownScratch
    lappend argv -tmpdir $ownScratch
}
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tools loadcalc.tcl]
source $script

# HELPERS
proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc readText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    file delete $path
    return [string trimright $text \n]
}

# Both streams go to files, because exec folds stdout into its error
# message when the child exits non-zero.
proc runLoadcalc {args} {
    set outputPath [file join [temporaryDirectory] loadcalc-stdout.txt]
    set errorPath [file join [temporaryDirectory] loadcalc-stderr.txt]
    set status [catch {
        exec [info nameofexecutable] $::script {*}$args > $outputPath 2> $errorPath
    } message options]
    set exitCode 0
    if {$status != 0} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "loadcalc did not run: $message"
        }
        set exitCode [lindex [dict get $options -errorcode] 2]
    }
    return [list $exitCode [readText $outputPath] [readText $errorPath]]
}

proc figures {text} {
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^(\S+) = (\S+)$} $line -> name value]
                || ![string is double -strict $value]} {
            error "not a figure line: \"$line\""
        }
        dict set result $name $value
    }
    return $result
}

set caustab {L=3.0n Q=11 F0=2.44e9 RL=90 RU=100}
set reactance [expr {2 * acos(-1) * 2.44e9 * 3.0e-9}]

# NUMBERS
test loadcalc-number-1 {SI suffixes scale the mantissa} -body {
    set matches {}
    foreach {text value} {3.0n 3e-9 2.44g 2.44e9 1meg 1e6 10m 0.01 1.5K 1500 2e3u 2e-3 .5p 5e-13 7 7} {
        lappend matches [within [loadcalc::number $text] $value [expr {1e-12 * $value}]]
    }
    set matches
} -result {1 1 1 1 1 1 1 1}

test loadcalc-number-2 {a unit may follow the suffix, in any case} -body {
    set matches {}
    foreach {text unit value} {3.0nH H 3e-9 2.44GHz Hz 2.44e9 90ohm ohm 90 1megHZ Hz 1e6
            10mOhm ohm 0.01 7H H 7} {
        lappend matches [within [loadcalc::number $text $unit] $value [expr {1e-12 * $value}]]
    }
    set matches
} -result {1 1 1 1 1 1}

test loadcalc-number-3 {a unit that is not the quantity's own is refused} -body {
    set messages {}
    foreach {text unit} {3.0nF H 2.44GHzz Hz 90ohms ohm 11x "" 3.0n-H H nH H} {
        lappend messages [catch {loadcalc::number $text $unit}]
    }
    set messages
} -result {1 1 1 1 1 1}

test loadcalc-number-4 {the receiver team's line with units solves as the plain one} -body {
    set plain [loadcalc::solve [loadcalc::parse {L=3.0n Q=11 F0=2.44e9 RL=90 RU=100}]]
    set units [loadcalc::solve [loadcalc::parse {L=3.0nH Q=11 F0=2.44GHz RL=90ohm RU=100ohm}]]
    list [within [dict get $units n_p] [dict get $plain n_p] 1e-12] \
            [within [dict get $units n_s] [dict get $plain n_s] 1e-12]
} -result {1 1}

# PAPER CASE
test loadcalc-paper-1 {3.75 nH at 2 GHz gives n_p 2.50 and n_s 0.136 within 2%} -body {
    set result [loadcalc::solve [loadcalc::parse {L=3.75n Q=11 F0=2e9 RL=90 RU=100}]]
    list [within [dict get $result n_p] 2.50 0.05] [within [dict get $result n_s] 0.136 0.00272]
} -result {1 1}

test loadcalc-paper-2 {the exact form sits near 2.48 and 0.137} -body {
    set result [loadcalc::solve [loadcalc::parse {L=3.75n Q=11 F0=2e9 RL=90 RU=100}]]
    list [within [dict get $result n_p] 2.48 0.01] [within [dict get $result n_s] 0.137 0.001]
} -result {1 1}

# CAUSTAB CASE
test loadcalc-caustab-1 {3.0 nH at 2.44 GHz gives Rpar near 247 and Rser near 12.8 ohm} -body {
    set result [loadcalc::solve [loadcalc::parse $caustab]]
    list [within [dict get $result rpar] 247.0 1.0] [within [dict get $result rser] 12.8 0.1]
} -result {1 1}

test loadcalc-caustab-2 {resonating capacitance is about 1.25 pF} -body {
    set result [loadcalc::solve [loadcalc::parse $caustab]]
    within [dict get $result c_res] 1.25e-12 0.01e-12
} -result 1

test loadcalc-caustab-3 {the load meets RL at the nominal unit} -body {
    set result [loadcalc::solve [loadcalc::parse $caustab]]
    within [dict get $result zl_s1.0] 90.0 1e-6
} -result 1

test loadcalc-caustab-4 {the resonating capacitance tunes out the damped coil} -body {
    set result [loadcalc::solve [loadcalc::parse $caustab]]
    set omega [expr {2 * acos(-1) * 2.44e9}]
    set r [expr {[dict get $result rls] + [dict get $result rser]}]
    set admittanceImaginary [expr {-$reactance / ($r * $r + $reactance * $reactance)
            + $omega * [dict get $result c_res]}]
    within $admittanceImaginary 0.0 1e-12
} -result 1

test loadcalc-caustab-5 {the load at 0.8 and 1.2 of the unit scales Rser and Rpar, not Rls} -body {
    set result [loadcalc::solve [loadcalc::parse $caustab]]
    set matches {}
    foreach scale {0.8 1.2} {
        set r [expr {[dict get $result rls] + $scale * [dict get $result rser]}]
        set conductance [expr {1.0 / ($scale * [dict get $result rpar])
                + $r / ($r * $r + $reactance * $reactance)}]
        lappend matches [within [dict get $result zl_s$scale] [expr {1.0 / $conductance}] 1e-6] \
                [expr {[dict get $result zl_s$scale] < 90.0}]
    }
    set matches
} -result {1 1 1 1}

# ZERO DERIVATIVE
test loadcalc-derivative-1 {|Z_L| at 0.99 and 1.01 of the unit agree} -body {
    set result [loadcalc::solve [loadcalc::parse $caustab]]
    set rls [dict get $result rls]
    set values {}
    foreach scale {0.99 1.01} {
        lappend values [loadcalc::loadMagnitude $rls $reactance \
                [expr {$scale * [dict get $result rser]}] [expr {$scale * [dict get $result rpar]}]]
    }
    within [lindex $values 0] [lindex $values 1] 1e-3
} -result 1

test loadcalc-derivative-2 {the same bound is broken by an undamped Rser} -body {
    set result [loadcalc::solve [loadcalc::parse $caustab]]
    set rls [dict get $result rls]
    set rser [expr {0.5 * [dict get $result rser]}]
    set r [expr {$rls + $rser}]
    set d [expr {$r * $r + $reactance * $reactance}]
    set rpar [expr {90.0 * $d / ($d - 90.0 * $r)}]
    set values {}
    foreach scale {0.99 1.01} {
        lappend values [loadcalc::loadMagnitude $rls $reactance \
                [expr {$scale * $rser}] [expr {$scale * $rpar}]]
    }
    within [lindex $values 0] [lindex $values 1] 1e-3
} -result 0

# PLAIN SHUNT
test loadcalc-plain-1 {the plain shunt for 90 ohm across the coil alone is 109.3 ohm} -body {
    within [dict get [loadcalc::solve [loadcalc::parse $caustab]] rpar_plain] 109.3 0.1
} -result 1

test loadcalc-plain-2 {the plain shunt meets RL at the unit and moves with it} -body {
    set result [loadcalc::solve [loadcalc::parse $caustab]]
    set moves {}
    foreach scale {0.8 1.2} expected {-1.63 1.28} {
        lappend moves [within [expr {20 * log10([dict get $result zl_plain_s$scale] / 90.0)}] \
                $expected 0.01]
    }
    list [within [dict get $result zl_plain_s1.0] 90.0 1e-6] {*}$moves
} -result {1 1 1}

test loadcalc-plain-3 {the plain shunt moves ten times as far as the compensated load} -body {
    set result [loadcalc::solve [loadcalc::parse $caustab]]
    set matches {}
    foreach scale {0.8 1.2} {
        set plain [expr {abs(log10([dict get $result zl_plain_s$scale] / 90.0))}]
        set compensated [expr {abs(log10([dict get $result zl_s$scale] / 90.0))}]
        lappend matches [expr {$plain > 10 * $compensated}]
    }
    set matches
} -result {1 1}

# NO SOLUTION
test loadcalc-refuse-1 {RL of 1.5 w0 L has no root at Q 11} -body {
    loadcalc::solve [loadcalc::parse [list L=3.0n Q=11 F0=2.44e9 RL=[expr {1.5 * $reactance}] RU=100]]
} -returnCodes error -match glob -result {no solution*}

test loadcalc-refuse-2 {RL of 1.65 w0 L still has a root} -body {
    set result [loadcalc::solve [loadcalc::parse \
            [list L=3.0n Q=11 F0=2.44e9 RL=[expr {1.65 * $reactance}] RU=100]]]
    within [dict get $result zl_s1.0] [expr {1.65 * $reactance}] 1e-6
} -result 1

test loadcalc-refuse-3 {RL of 1.5 w0 L exits non-zero with one line} -body {
    lassign [runLoadcalc L=3.0n Q=11 F0=2.44e9 RL=[expr {1.5 * $reactance}] RU=100] \
            code output errorText
    list [expr {$code != 0}] $output [llength [split $errorText \n]] \
            [string match "loadcalc: no solution*" $errorText]
} -result {1 {} 1 1}

# GARBLED ARGUMENTS
set garbled {
    missing       {L=3.0n Q=11}
    unknown       {L=3.0n Q=11 F0=2.44e9 RL=90 RU=100 C=1p}
    repeated      {L=3.0n Q=11 F0=2.44e9 RL=90 RU=100 L=3.0n}
    notNumber     {L=3.0x Q=11 F0=2.44e9 RL=90 RU=100}
    wrongUnit     {L=3.0nF Q=11 F0=2.44e9 RL=90 RU=100}
    unitOnQ       {L=3.0n Q=11ohm F0=2.44e9 RL=90 RU=100}
    emptyValue    {L= Q=11 F0=2.44e9 RL=90 RU=100}
    noEquals      {L 3.0n Q=11 F0=2.44e9 RL=90 RU=100}
    negative      {L=3.0n Q=-11 F0=2.44e9 RL=90 RU=100}
    zero          {L=3.0n Q=11 F0=2.44e9 RL=0 RU=100}
    zeroUnit      {L=3.0n Q=11 F0=2.44e9 RL=90 RU=0}
    unknownUnit   {L=3.0n Q=11 F0=2.44e9 RL=90 RU=rhigh_unit}
    noArguments   {}
}
dict for {form arguments} $garbled {
    test loadcalc-garbled-$form "$form arguments are refused by parse" -body {
        loadcalc::solve [loadcalc::parse $arguments]
    } -returnCodes error -match glob -result *

    test loadcalc-garbled-$form-script "$form arguments exit non-zero with one line" -body {
        lassign [runLoadcalc {*}$arguments] code output errorText
        list [expr {$code != 0}] $output [llength [split $errorText \n]] \
                [string match "loadcalc: ?*" $errorText]
    } -result {1 {} 1 1}
}

test loadcalc-garbled-messages {each garbled form names its fault} -body {
    set messages {}
    foreach form {missing unknown repeated notNumber negative unknownUnit} {
        catch {loadcalc::parse [dict get $garbled $form]} message
        lappend messages [lindex $message 0]
    }
    set messages
} -result {missing unknown key not Q unknown}

# UNIT CELL
test loadcalc-unit-1 {rppd_unit of 8 um by 1.6 um is 60.7 ohm} -body {
    within [loadcalc::unitResistance rppd_unit] 60.7 0.05
} -result 1

test loadcalc-unit-2 {rppd_unit through the script prints every figure} -body {
    lassign [runLoadcalc L=3.0n Q=11 F0=2.44e9 RL=90 RU=rppd_unit] code output errorText
    set result [figures $output]
    list $code $errorText [lsort [dict keys $result]] \
            [within [dict get $result ru] 60.7 0.05] \
            [within [dict get $result n_p] [expr {[dict get $result rpar] / [dict get $result ru]}] 1e-4]
} -result {0 {} {c_res n_p n_s rls rpar rpar_plain rser ru zl_plain_s0.8 zl_plain_s1.0 zl_plain_s1.2 zl_s0.8 zl_s1.0 zl_s1.2} 1 1}

cleanupTests
if {$ownScratch ne ""} {
    file delete -force $ownScratch
}
