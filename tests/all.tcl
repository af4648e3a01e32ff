#!/usr/bin/env tclsh
# Each test file runs in its own tclsh. A file counts as failed when it exits
# non-zero or never prints its totals line, so a file that cannot load is
# never taken as passed. Skipped cases count as failures too.

set testsDirectory [file dirname [file normalize [info script]]]
set shell [info nameofexecutable]

# SCRATCH DIRECTORY
set scratchRoot [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $scratchRoot caustab-tcltest-[pid]]
file mkdir $scratch

# LISTED MISSES
# tests/misses names cases that fail for a reason written beside them. They
# still run and are printed, and do not fail the suite.
set misses [dict create]
set missesFile [file join $testsDirectory misses]
if {[file exists $missesFile]} {
    set channel [open $missesFile r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        if {![regexp {^(\S+)\s+(.+)$} $line -> name reason]} {
            puts "tests/misses: unreadable line: $line"
            exit 1
        }
        dict set misses $name $reason
    }
    close $channel
}
set missed {}

# RUN EVERY FILE
array set totals {Total 0 Passed 0 Skipped 0 Failed 0}
set brokenFiles {}
set failingFiles {}
set files [lsort [glob -nocomplain -directory $testsDirectory *.test]]
if {[llength $files] == 0} {
    puts "no test files in $testsDirectory"
    exit 1
}
foreach file $files {
    set name [file tail $file]
    puts $name
    flush stdout
    set status [catch {
        exec $shell $file -tmpdir $scratch {*}$argv 2>@1
    } output]
    # tcltest prints each failed case before the file's totals line.
    set counted 0
    set listedHere 0
    foreach line [split $output \n] {
        if {[regexp {^==== (\S+) .* FAILED$} $line -> case] && [dict exists $misses $case]} {
            lappend missed $case
            incr listedHere
        }
        if {[regexp {^[^:]+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)} \
                $line -> total passed skipped failed]} {
            incr totals(Total) $total
            incr totals(Passed) $passed
            incr totals(Skipped) $skipped
            incr totals(Failed) [expr {$failed - $listedHere}]
            if {$failed > $listedHere} {
                lappend failingFiles $name
            }
            set counted 1
        } elseif {$line ne ""} {
            puts $line
        }
    }
    if {$status != 0 || !$counted} {
        puts "$name: did not run to completion"
        lappend brokenFiles $name
    }
}

# TOTALS
file delete -force $scratch
puts [format "all.tcl:\tTotal\t%d\tPassed\t%d\tSkipped\t%d\tFailed\t%d" \
        $totals(Total) $totals(Passed) $totals(Skipped) $totals(Failed)]
puts [format "tcltest: %d passed, %d failed, %d listed misses" $totals(Passed) \
        [expr {$totals(Failed) + $totals(Skipped)}] [llength $missed]]
foreach case [lsort [dict keys $misses]] {
    if {$case in $missed} {
        puts "listed miss: $case ([dict get $misses $case])"
    } else {
        puts "listed miss that passed or did not run: $case"
    }
}
if {[llength $failingFiles] > 0} {
    puts "Files with failing tests: [join $failingFiles]"
}
if {[llength $brokenFiles] > 0} {
    puts "Files that did not run to completion: [join $brokenFiles]"
}
exit [expr {$totals(Failed) > 0 || $totals(Skipped) > 0
        || [llength $brokenFiles] > 0 || $totals(Total) == 0}]
