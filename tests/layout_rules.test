package require tcltest 2.5
namespace import ::tcltest::*

set ownScratch ""
if {"-tmpdir" ni $argv} {
    set ownScratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
            caustab-layout-rules-[pid]]
    file mkdir $ownScratch
    lappend argv -tmpdir $ownScratch
}
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tools layout_rules.py]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python"}]

# TEST LAYOUTS
# A failure here stops the file, so all.tcl counts it as not run to completion.
set layouts [file join [temporaryDirectory] layout-rules]
exec $python [file join $root tests cases layout_rules_cases.py] $layouts
makeFile "this is not a layout" garbled.gds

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

proc runRules {args} {
    set outputPath [file join [temporaryDirectory] rules-stdout.txt]
    set errorPath [file join [temporaryDirectory] rules-stderr.txt]
    set status [catch {
        exec $::python $::script {*}$args > $outputPath 2> $errorPath
    } message options]
    set exitCode 0
    if {$status != 0} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "layout_rules did not run: $message"
        }
        set exitCode [lindex [dict get $options -errorcode] 2]
    }
    return [list $exitCode [readText $outputPath] [readText $errorPath]]
}

# Splits the output into its figures and the verdict line, which must be last.
proc readOutput {text} {
    set lines [split $text \n]
    set figures {}
    foreach line [lrange $lines 0 end-1] {
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} {
            error "not a figure line: \"$line\""
        }
        dict set figures $name $value
    }
    return [list $figures [lindex $lines end]]
}

# LU.b figures carry the inscribed disk's error (under 1 nm at 20 um) and
# the spaces are exact on the 1 nm grid.
proc tolerance {name} {
    expr {$name eq "lu_worst_um" ? 0.002 : 0.0005}
}

# Every figure that a case does not name must read as below.
set defaults {
    lu_nplus_areas 0 lu_ties 0 lu_worst_um none
    m1_wide_space_um none m1_wide10_space_um none
    m2_wide_space_um none m2_wide10_space_um none
    m3_wide_space_um none m3_wide10_space_um none
    m4_wide_space_um none m4_wide10_space_um none
    m5_wide_space_um none m5_wide10_space_um none
    topmetal2_wide_space_um none
}

# Compares every figure, the exit code and the names in the verdict line.
proc check {case code failing figures} {
    lassign [runRules [file join $::layouts $case.gds]] exitCode output errorText
    lassign [readOutput $output] found verdict
    set problems {}
    if {$exitCode != $code} {
        lappend problems "exit $exitCode, expected $code"
    }
    if {$errorText ne ""} {
        lappend problems "stderr: $errorText"
    }
    set expected [dict merge $::defaults $figures]
    if {[lsort [dict keys $found]] ne [lsort [dict keys $expected]]} {
        lappend problems "figures [dict keys $found]"
    }
    dict for {name value} $expected {
        if {![dict exists $found $name]} {
            continue
        }
        set got [dict get $found $name]
        if {[string is double -strict $value] && $value ni {inf}} {
            if {![string is double -strict $got] || ![within $got $value [tolerance $name]]} {
                lappend problems "$name = $got, expected $value"
            }
        } elseif {$got ne $value} {
            lappend problems "$name = $got, expected $value"
        }
    }
    if {$failing eq ""} {
        set expectedVerdict "LAYOUT RULES PASS"
        set verdictOk [expr {$verdict eq $expectedVerdict}]
    } else {
        set expectedVerdict "LAYOUT RULES FAIL naming $failing"
        set named [regexp -all -inline {[a-z0-9_]+_um} $verdict]
        set verdictOk [expr {[string match "LAYOUT RULES FAIL: *" $verdict]
                && [lsort $named] eq [lsort $failing]}]
    }
    if {!$verdictOk} {
        lappend problems "verdict \"$verdict\", expected $expectedVerdict"
    }
    return $problems
}

# LATCH-UP
# Each row is the case, its exit code, the figures it must fail and its
# figures. The N+ of lu_between lies between two ties, so its worst point
# is at neither end. lu_diagonal reads 14 sqrt(2) um to a tie's corner, and
# lu_slant reads sqrt(349) um at an angle that falls between the sides of
# the coarse 32-sided disk.
set latchupCases {
    lu_keep 0 {} {lu_nplus_areas 1 lu_ties 1 lu_worst_um 19.0}
    lu_break 1 lu_worst_um {lu_nplus_areas 1 lu_ties 1 lu_worst_um 21.0}
    lu_diagonal 0 {} {lu_nplus_areas 1 lu_ties 1 lu_worst_um 19.798990}
    lu_slant 0 {} {lu_nplus_areas 1 lu_ties 1 lu_worst_um 18.681542}
    lu_between_keep 0 {} {lu_nplus_areas 1 lu_ties 2 lu_worst_um 19.0}
    lu_between_break 1 lu_worst_um {lu_nplus_areas 1 lu_ties 2 lu_worst_um 21.0}
    lu_order_a 0 {} {lu_nplus_areas 2 lu_ties 1 lu_worst_um 19.0}
    lu_order_b 0 {} {lu_nplus_areas 2 lu_ties 1 lu_worst_um 19.0}
    lu_ring 0 {} {lu_nplus_areas 1 lu_ties 1 lu_worst_um 18.0}
    lu_well 0 {} {lu_nplus_areas 1 lu_ties 1 lu_worst_um 18.0}
    lu_hier 0 {} {lu_nplus_areas 1 lu_ties 2 lu_worst_um 19.0}
    lu_notie 1 lu_worst_um {lu_nplus_areas 1 lu_ties 0 lu_worst_um inf}
    lu_none 0 {} {}
}
foreach {case code failing figures} $latchupCases {
    test layout-rules-$case "$case reads its known figures" -body {
        check $case $code $failing $figures
    } -result {}
}

# WIDE-METAL SPACING
# A line of exactly the rule's width or a run of exactly its length is not
# taken. m2_width puts a 0.35 um line on Metal1 and on Metal2, where only
# the Metal1 one is wide. In m2_stack the nearest neighbour lies below the
# wide line, with a second one further down and a third above.
set spacingCases {
    m1_keep 0 {} {m1_wide_space_um 0.23}
    m1_break 1 m1_wide_space_um {m1_wide_space_um 0.21}
    m1_width030 0 {} {}
    m1_width031 1 m1_wide_space_um {m1_wide_space_um 0.2}
    m1_run100 0 {} {m1_wide_space_um clear}
    m1_run101 1 m1_wide_space_um {m1_wide_space_um 0.2}
    m1_notch 1 m1_wide_space_um {m1_wide_space_um 0.2}
    m1_narrow_pair 0 {} {m1_wide_space_um 0.5}
    m1_wide10_keep 0 {} {m1_wide_space_um 0.62 m1_wide10_space_um 0.62}
    m1_wide10_break 1 m1_wide10_space_um {m1_wide_space_um 0.58 m1_wide10_space_um 0.58}
    m2_keep 0 {} {m2_wide_space_um 0.25}
    m2_break 1 m2_wide_space_um {m2_wide_space_um 0.23}
    m2_width 0 {} {m1_wide_space_um 0.23}
    m2_order_a 0 {} {m2_wide_space_um 0.25}
    m2_order_b 0 {} {m2_wide_space_um 0.25}
    m2_stack 0 {} {m2_wide_space_um 0.25}
    m2_wide10_keep 0 {} {m2_wide_space_um 0.6 m2_wide10_space_um 0.6}
    m2_wide10_break 1 m2_wide10_space_um {m2_wide_space_um 0.59 m2_wide10_space_um 0.59}
    m2_wide10_width 0 {} {m2_wide_space_um 0.59}
    m2_wide10_run 0 {} {m2_wide_space_um 0.59 m2_wide10_space_um clear}
    m3_break 1 m3_wide_space_um {m3_wide_space_um 0.23}
    m4_keep 0 {} {m4_wide_space_um 0.24}
    m5_break 1 m5_wide_space_um {m5_wide_space_um 0.23}
    tm2_keep 0 {} {topmetal2_wide_space_um 5.0}
    tm2_break 1 topmetal2_wide_space_um {topmetal2_wide_space_um 4.9}
    tm2_width 0 {} {}
    tm2_run 0 {} {topmetal2_wide_space_um clear}
}
foreach {case code failing figures} $spacingCases {
    test layout-rules-$case "$case reads its known figures" -body {
        check $case $code $failing $figures
    } -result {}
}

# INPUT FAULTS
# Each fails with exit code 2, one line on stderr and nothing on stdout.
set faults [list \
    missingFile [list [file join $layouts absent.gds]] \
    garbledFile [list [file join [temporaryDirectory] garbled.gds]] \
    truncatedFile [list [file join $layouts truncated.gds]] \
    emptyTopCell [list [file join $layouts empty.gds]] \
    twoTopCells [list [file join $layouts two_tops.gds]] \
    unknownTopCell [list [file join $layouts two_tops.gds] --top nocell] \
    angledMetal [list [file join $layouts m1_angle.gds]] \
]
dict for {fault arguments} $faults {
    test layout-rules-$fault "fault $fault exits 2" -body {
        lassign [runRules {*}$arguments] code output errorText
        list $code $output [llength [split $errorText \n]] [string match {layout_rules: *} $errorText]
    } -result {2 {} 1 1}
}

test layout-rules-noArguments {no file on the command line fails} -body {
    lassign [runRules] code output errorText
    list [expr {$code != 0}] $output
} -result {1 {}}

test layout-rules-chosenTop {--top picks one of two top cells} -body {
    lassign [runRules [file join $layouts two_tops.gds] --top core] code output errorText
    lassign [readOutput $output] found verdict
    list $code [dict get $found lu_ties] [dict get $found lu_worst_um] $verdict
} -result {0 1 none {LAYOUT RULES PASS}}

cleanupTests
if {$ownScratch ne ""} {
    file delete -force $ownScratch
}
