package require tcltest 2.5
namespace import ::tcltest::*

set ownScratch ""
if {"-tmpdir" ni $argv} {
    set ownScratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
            caustab-model-[pid]]
    file mkdir $ownScratch
    lappend argv -tmpdir $ownScratch
}
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set image [file join [temporaryDirectory] model_tb.vvp]

# BUILD
# A missing iverilog or vvp, or a model that does not compile, fails every
# case below rather than skipping it.
set built [expr {![catch {
    exec iverilog -g2012 -I [file join $root bench] -o $image \
            [file join $root model caustab.sv] [file join $root tests model_tb.sv] 2>@1
} buildMessage]}]

proc runModel {args} {
    if {!$::built} {
        error "model testbench did not build: $::buildMessage"
    }
    set status [catch {exec vvp -n $::image {*}$args 2>@1} output options]
    set code 0
    if {$status != 0} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "vvp did not run: $output"
        }
        set code [lindex [dict get $options -errorcode] 2]
    }
    return [list $code $output]
}

# A copy of the known-answer parameters with one line changed or dropped.
proc variant {name pattern replacement} {
    set channel [open [file join $::cases model.param] r]
    set text [read $channel]
    close $channel
    set lines {}
    set changed 0
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp $pattern $line]} {
            set changed 1
            if {$replacement eq ""} {
                continue
            }
            set line $replacement
        }
        lappend lines $line
    }
    if {!$changed} {
        error "no line of model.param matches $pattern"
    }
    return [makeFile [join $lines \n] $name]
}

# KNOWN ANSWERS
test model-known-answers {gain per range, third-order products of both signs and MODE settling} -body {
    lassign [runModel +caustab_parameters=[file join $cases model.param]] code output
    list $code [regexp {model_tb: \d+ checks passed} $output]
} -result {0 1}

# REFUSED PARAMETER FILES
set refusals [list \
    noPlusarg {} {no parameter file} \
    absent [list +caustab_parameters=[file join [temporaryDirectory] absent.param]] {cannot open} \
    missingKey [list +caustab_parameters=[variant missing.param {^settle_band_db } ""]] \
            {lacks settle_band_db} \
    garbledNumber [list +caustab_parameters=[variant garbled.param {^zl_hi_ohm } "zl_hi_ohm = 9O"]] \
            {zl_hi_ohm is not a number: 9O} \
    trailingText [list +caustab_parameters=[variant trailing.param {^gd_hi_s } "gd_hi_s = 0.1 S"]] \
            {is not a line 'name = number'} \
    negative [list +caustab_parameters=[variant negative.param {^gd_lo_s } "gd_lo_s = -0.05"]] \
            {gd_lo_s must be positive} \
    negativeSettling [list +caustab_parameters=[variant settle.param {^settle_to_hi_us } "settle_to_hi_us = -1"]] \
            {settle_to_hi_us must not be negative} \
    unknownKey [list +caustab_parameters=[variant unknown.param {^nf_lo_db } "nf_low_db = 3.1"]] \
            {unknown name nf_low_db} \
    twice [list +caustab_parameters=[variant twice.param {^nf_lo_db } "nf_hi_db = 3.1"]] \
            {nf_hi_db is given twice}]
foreach {fault arguments message} $refusals {
    test model-refuses-$fault "the model refuses fault $fault with a message" -body {
        lassign [runModel {*}$arguments] code output
        list [expr {$code != 0}] [string match "*FATAL*$message*" $output]
    } -result {1 1}
}

set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
set total $::tcltest::numTests(Total)
cleanupTests
if {$ownScratch ne ""} {
    file delete -force $ownScratch
}
exit [expr {$failed > 0 || $total == 0}]
