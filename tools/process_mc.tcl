#!/usr/bin/env tclsh
#   tclsh tools/process_mc.tcl CONFIG OUT JOBS [SEEDS] > runs/process-mc.md

lassign $argv config out jobs seeds
if {$seeds eq ""} {
    set seeds 100
}
if {[llength $argv] ni {3 4} || ![string is integer -strict $jobs] || $jobs < 1
        || ![string is integer -strict $seeds] || $seeds < 2} {
    puts stderr "usage: tclsh tools/process_mc.tcl CONFIG OUT JOBS \[SEEDS\]"
    exit 2
}

set tools [file dirname [info script]]
source [file join $tools sim.tcl]
source [file join $tools .. bench measure.tcl]

# SETTINGS
# tt at the typical point and at the four ends of the supply and temperature.
set points {{27 1.2} {-40 1.08} {-40 1.32} {85 1.08} {85 1.32}}
set names {gain_hi_db "high-range gain" gain_lo_db "low-range gain" step_db "step"}

# Every corner library of the kit that has a statistical section. The
# design holds no hv MOS, HBT or diode, so only the first three move it.
set statistical {
    cornerMOSlv.lib {mos_tt mos_tt_stat}
    cornerRES.lib {res_typ res_typ_stat}
    cornerCAP.lib {cap_typ cap_typ_stat}
    cornerMOShv.lib {mos_tt mos_tt_stat}
    cornerHBT.lib {hbt_typ hbt_typ_stat}
    cornerDIO.lib {dio_tt dio_tt_stat}
}

proc label {point} {
    lassign $point temp vdd
    return "tt, $temp C, $vdd V"
}

proc key {point} {
    lassign $point temp vdd
    return [string map {- m . p} "t${temp}_v$vdd"]
}

# The figures of one ac run, each printed once by meas or print.
proc acFigures {path} {
    set log [readFile $path]
    set values {}
    foreach name [dict keys $::names] {
        set matches [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s*$" $log]
        if {[llength $matches] != 2} {
            error "$name printed [expr {[llength $matches] / 2}] times"
        }
        dict set values $name [measure::number [lindex $matches 1] $name]
    }
    return $values
}

# RUN FOLDERS
# One signoff run of the ac bench a point gives the deck, the cells and the
# kit's .spiceinit, and its figures on the typical libraries.
set commands {}
foreach point $points {
    lassign $point temp vdd
    set base [file join $out [key $point]]
    set command [list signoff sim $config ac --corner tt --at temp=$temp --at vdd=$vdd \
            --samples 0 -j 1 --out $base]
    puts stderr "running: [join $command]"
    signoffSim $command
    lappend commands $command
    set folder [runFolder $base ac tt]
    set typical([key $point]) [acFigures [file join $folder run.log]]
    set deck [readFile [file join $folder run.sp]]

    # SAMPLES
    # The .lib lines go to the statistical sections and the seed changes.
    # signoff writes one .option line with seed=1.
    dict for {library sections} $statistical {
        lassign $sections section statisticalSection
        set pattern "(?n)^(\\.lib \\S+/[string map {. \\.} $library]) $section\$"
        if {[regsub -all $pattern $deck "\\1 $statisticalSection" deck] != 1} {
            error "[file join $folder run.sp]: no single .lib line of $library $section"
        }
    }
    if {[regexp -all -line {^\.option .*\mseed=1\M} $deck] != 1} {
        error "[file join $folder run.sp]: no single .option line with seed=1"
    }
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        set sample [file join $out samples [key $point] $seed]
        file mkdir $sample
        file copy -force [file join $folder cells.spice] $sample
        set channel [open [file join $sample run.sp] w]
        puts -nonewline $channel [regsub -line {^(\.option .*)\mseed=1\M} $deck "\\1seed=$seed"]
        close $channel
        lappend queue [list $sample [file join $base spice] [key $point] $seed]
    }
}

# PARALLEL RUNS
# ngspice runs in each sample's folder, JOBS at a time, with the kit's
# .spiceinit of its point.
set env(PDK) ihp-sg13g2
set running 0
set results {}
set failures {}

proc launch {entry} {
    lassign $entry sample init
    set ::env(SPICE_USERINIT_DIR) [file normalize $init]
    set here [pwd]
    cd $sample
    set channel [open |[list ngspice -b run.sp 2>@1] r]
    cd $here
    fconfigure $channel -blocking 0
    set ::output($channel) ""
    fileevent $channel readable [list collect $channel $entry]
    incr ::running
}

proc collect {channel entry} {
    append ::output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel} message]
    lassign $entry sample init point seed
    set log [open [file join $sample run.log] w]
    puts -nonewline $log $::output($channel)
    close $log
    unset ::output($channel)
    if {$failed} {
        dict set ::failures "$point $seed" "ngspice: [lindex [split $message \n] 0]"
    } elseif {[catch {acFigures [file join $sample run.log]} values]} {
        dict set ::failures "$point $seed" $values
    } else {
        dict set ::results $point $seed $values
    }
    incr ::running -1
}

puts stderr "running [llength $queue] samples, $jobs at a time"
while {[llength $queue] || $running} {
    while {$running < $jobs && [llength $queue]} {
        launch [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    vwait running
}

# CHECKS
# Two seeds must give two parts, and a sample must differ from the typical
# libraries, or the statistical sections were not read.
foreach point $points {
    set key [key $point]
    if {![dict exists $results $key 1] || ![dict exists $results $key 2]} {
        error "[label $point]: seed 1 or 2 failed, so the draw cannot be checked"
    }
    set first [dict get $results $key 1 gain_hi_db]
    if {$first == [dict get $results $key 2 gain_hi_db] || $first == [dict get $typical($key) gain_hi_db]} {
        error "[label $point]: seeds 1 and 2 or the typical libraries read the same gain"
    }
}

# RECORD
puts "# caustab gain over the kit's statistical libraries\n"
puts "Generated by `make process-mc` (tools/process_mc.tcl) from the runs named"
puts "below. The ac bench runs on the extracted cells at tt with the kit's global"
puts "statistical sections in place of the typical ones, seeds 1 to $seeds, one"
puts "`.option seed` a sample and no mismatch. Each point's deck and cells come"
puts "from one signoff run of the ac bench, whose .lib lines are turned as"
puts "follows, and each sample is run by ngspice itself with the kit's .spiceinit"
puts "and PDK=ihp-sg13g2, $jobs at a time.\n"
puts "| library | typical section | statistical section |"
puts "|---|---|---|"
dict for {library sections} $statistical {
    puts "| $library | [lindex $sections 0] | [lindex $sections 1] |"
}
puts "\nThe design holds no hv MOS, HBT or diode, so only the low-voltage MOS,"
puts "the resistors and the MIM capacitors draw anything that moves its gain.\n"
foreach command $commands {
    puts "`[join $command]`\n"
}

puts "## Gain over the statistical libraries\n"
puts "Sigma is that of the samples (n - 1).\n"
puts "| point | figure | samples | least (dB) | greatest (dB) | sigma (dB) |"
puts "|---|---|---|---|---|---|"
set rows [lmap point $points {list [label $point] [list [key $point]]}]
lappend rows [list "all five points" [lmap point $points {key $point}]]
foreach row $rows {
    lassign $row name keys
    dict for {figure text} $names {
        set values {}
        foreach key $keys {
            if {[dict exists $results $key]} {
                dict for {seed figures} [dict get $results $key] {
                    lappend values [dict get $figures $figure]
                }
            }
        }
        set spread [measure::statistics $values]
        puts [format "| %s | %s | %d | %.3f | %.3f | %.3f |" $name $text [llength $values] \
                [dict get $spread least] [dict get $spread greatest] [dict get $spread sigma]]
    }
}

puts "\n## Typical libraries at the same points\n"
puts "| point | high-range gain (dB) | low-range gain (dB) | step (dB) |"
puts "|---|---|---|---|"
foreach point $points {
    set figures $typical([key $point])
    puts [format "| %s | %.3f | %.3f | %.3f |" [label $point] \
            [dict get $figures gain_hi_db] [dict get $figures gain_lo_db] [dict get $figures step_db]]
}

puts "\n## Failed samples\n"
if {[dict size $failures] == 0} {
    puts "Every sample ran and printed its three figures."
} else {
    puts "These samples are left out of the table above.\n"
    puts "| point | seed | failure |"
    puts "|---|---|---|"
    foreach point $points {
        dict for {entry reason} $failures {
            lassign $entry key seed
            if {$key eq [key $point]} {
                puts "| [label $point] | $seed | [string map {| /} $reason] |"
            }
        }
    }
}
