#!/usr/bin/env tclsh
#   tclsh tools/linearity.tcl CONFIG MODEL_RUNS OUT JOBS > runs/linearity.md
# MODEL_RUNS is the folder that `make model` (tools/model.tcl) ran into.

lassign $argv config modelRuns out jobs
if {[llength $argv] != 4 || ![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "usage: tclsh tools/linearity.tcl CONFIG MODEL_RUNS OUT JOBS"
    exit 2
}

set tools [file dirname [info script]]
source [file join $tools sim.tcl]
source [file join $tools .. bench measure.tcl]

# SETTINGS
# The kit's rating of every terminal pair of its low-voltage MOS devices.
set rating 1.6
set curveCorners {tt ss_cold ff_hot_lowv}
set pointLevels {-30 -20 -10 -6 -3 0}
set rangeNames {hi high lo low}

proc level {value} {
    return [format %+.0f $value]
}

# TRANSISTOR RUNS
# The model bench and the iip3 bench are those of `make model`, which ran
# just before with the same configuration and jobs.
set modelCommand [list signoff sim $config model iip3 --samples 0 -j $jobs --out $modelRuns/main]
set tonesCommand [list signoff sim runs/linearity.toml tones --samples 0 -j $jobs --out $out/tones]
puts stderr "running: [join $tonesCommand]"
lassign [signoffSim $tonesCommand] verdict output
set corners {}
foreach line [split $output \n] {
    if {[regexp {^tones (\S+): } $line -> corner] && $corner ni $corners} {
        lappend corners $corner
    }
}
foreach corner $curveCorners {
    if {$corner ni $corners} {
        error "the tones runs have no $corner"
    }
}

# Gains, port amplitudes and the worst device of each level, per corner.
foreach corner $corners {
    set folder [runFolder $out/tones tones $corner]
    set log [file join $folder command.log]
    set values [figures $log]
    set cornerPoint($corner) [list [figure $values supply_v $log] [figure $values temperature_c $log]]
    set worstPath [file join $folder worst.txt]
    set lines [lrange [split [string trim [readFile $worstPath]] \n] 1 end]
    foreach line $lines {
        if {[llength $line] != 10} {
            error "$worstPath: unread line: $line"
        }
        lassign $line range levelDbm voltage pair device drain gate source bulk time
        set name ${range}_[string map {- m} $levelDbm]dbm
        dict set transistor $corner $range $levelDbm [dict create \
                gain [figure $values gain_${name}_db $log] \
                worst [figure $values worst_${name}_v $log] \
                pair $pair device $device nets [list $drain $gate $source $bulk]]
        if {abs($voltage - [dict get $transistor $corner $range $levelDbm worst]) > 1e-5} {
            error "$worstPath: $name disagrees with $log"
        }
    }
    foreach range {hi lo} {
        if {![dict exists $transistor $corner $range]} {
            error "$worstPath: no $range range"
        }
        foreach levelDbm $pointLevels {
            if {![dict exists $transistor $corner $range $levelDbm]} {
                error "$worstPath: no $range range at $levelDbm dBm"
            }
        }
    }
}

# MODEL RUNS
# Each corner's parameters drive the model in Icarus. A run prints the
# small-signal gain, the single-tone gain at each level and the two-tone IIP3
# of each range.
file mkdir $out
set vvp [file join $out linearity.vvp]
set compile [list iverilog -g2012 -I bench -o $vvp model/caustab.sv bench/linearity_run.sv]
if {[catch {exec {*}$compile 2>@1} message]} {
    error "failed: [join $compile]\n$message"
}
set modelCommands {}
foreach corner $corners {
    set parameters [file join [runFolder $modelRuns/main model $corner] caustab.param]
    if {![file isfile $parameters]} {
        error "missing $parameters"
    }
    set command [list vvp -n $vvp +caustab_parameters=$parameters]
    lappend modelCommands $command
    if {[catch {exec {*}$command 2>@1} text]} {
        error "failed: [join $command]\n$text"
    }
    if {[regexp -line {^(FATAL|ERROR|WARNING).*$} $text line]} {
        error "[join $command]: $line"
    }
    foreach range {hi lo} {
        set small [regexp -all -inline -line "^small $range (\\S+)$" $text]
        set tones [regexp -all -inline -line "^tone $range (\\S+) (\\S+)$" $text]
        set intercept [regexp -all -inline -line "^iip3 $range (\\S+)$" $text]
        if {[llength $small] != 2 || [llength $tones] != 3 * 161 || [llength $intercept] != 2} {
            error "[join $command]: expected one small-signal gain, 161 tones and one IIP3 in the $range range"
        }
        set reference [measure::number [lindex $small 1] "small-signal gain"]
        set curve {}
        foreach {-> levelDbm gain} $tones {
            lappend curve [list [measure::number $levelDbm level] \
                    [measure::number $gain gain] [expr {$gain - $reference}]]
        }
        dict set model $corner $range [dict create curve $curve \
                iip3 [measure::number [lindex $intercept 1] IIP3]]
    }
}

# The model's {level gain change} at a level of its 0.25 dB grid.
proc modelAt {corner range levelDbm} {
    foreach point [dict get $::model $corner $range curve] {
        if {abs([lindex $point 0] - $levelDbm) < 1e-6} {
            return $point
        }
    }
    error "the model was not run at $levelDbm dBm"
}

proc device {entry} {
    lassign [dict get $entry nets] drain gate source bulk
    return "[dict get $entry device] (D $drain, G $gate, S $source, B $bulk)"
}

# RECORD
puts "# caustab linearity, model and transistors\n"
puts "Generated by `make linearity` (tools/linearity.tcl) from the runs named"
puts "above each table. The model (model/caustab.sv) runs in Icarus on the"
puts "parameters that the model bench wrote at each corner's own supply and"
puts "temperature, so each model figure is of the corner it stands beside. The"
puts "transistor figures are single-tone staircases at 2.44 GHz on the"
puts "extracted core (bench/tones.tcl), 8 periods to settle and 5 to measure a"
puts "level, at 8 ps with reltol 1e-4.\n"
puts "Levels are available power from the 50 ohm differential source. The"
puts "model is driven with the port voltage of a matched source, and the"
puts "transistors' gain is taken against the port voltage that they load.\n"
puts "| corner | supply (V) | temperature (C) |"
puts "|---|---|---|"
foreach corner $corners {
    puts [format "| %s | %.2f | %.0f |" $corner {*}$cornerPoint($corner)]
}

puts "\n## Compression curves of the model\n"
puts "`[join $modelCommand]`\n"
puts "`[join $compile]`\n"
foreach command $modelCommands corner $corners {
    if {$corner in $curveCorners} {
        puts "`[join $command]`\n"
    }
}
puts "Each cell is the model's single-tone gain at that input less its"
puts "small-signal gain, in dB. A positive cell is expansion. The law is"
puts "fitted at -30, -16, -10 and -6 dBm in the high range and at -30, -10, -4"
puts "and -2 dBm in the low range, and held beyond its largest fitted amplitude.\n"
set header "| input (dBm) |"
set rule "|---|"
foreach corner $curveCorners {
    foreach {range name} $rangeNames {
        append header " $corner $name |"
        append rule "---|"
    }
}
puts $header
puts $rule
for {set levelDbm -40} {$levelDbm <= 0} {incr levelDbm} {
    set row "| $levelDbm |"
    foreach corner $curveCorners {
        foreach range {hi lo} {
            append row [format " %+.3f |" [lindex [modelAt $corner $range $levelDbm] 2]]
        }
    }
    puts $row
}

puts "\n## Transistor points\n"
puts "`[join $tonesCommand]`\n"
puts "Absolute single-tone gain from the port to the output, in dB, and the"
puts "model less the transistors.\n"
puts "| corner | range | input (dBm) | transistors (dB) | model (dB) | difference (dB) |"
puts "|---|---|---|---|---|---|"
foreach corner $curveCorners {
    foreach {range name} $rangeNames {
        foreach levelDbm $pointLevels {
            set spice [dict get $transistor $corner $range $levelDbm gain]
            set modelDb [lindex [modelAt $corner $range $levelDbm] 1]
            puts [format "| %s | %s | %d | %.3f | %.3f | %+.3f |" $corner $name $levelDbm \
                    $spice $modelDb [expr {$modelDb - $spice}]]
        }
    }
}
# Where they part: the highest level up to which every point agrees within
# the model's bound on the gain, and the largest difference above it.
set agreement 0.3
puts "\nThe model and the transistors part where their difference first exceeds"
puts "$agreement dB, the specification's bound on the model's gain. The law is"
puts "fitted at four levels a range and held beyond the largest of them, so"
puts "near and above that level it follows the transistors less closely.\n"
puts "| corner | range | within $agreement dB up to (dBm) | first level beyond (dBm) | largest difference beyond (dB) |"
puts "|---|---|---|---|---|"
foreach corner $curveCorners {
    foreach {range name} $rangeNames {
        set within -
        set beyond -
        set largest 0.0
        foreach levelDbm $pointLevels {
            set difference [expr {[lindex [modelAt $corner $range $levelDbm] 1]
                    - [dict get $transistor $corner $range $levelDbm gain]}]
            if {$beyond eq "-" && abs($difference) <= $agreement} {
                set within $levelDbm
            } elseif {$beyond eq "-"} {
                set beyond $levelDbm
            }
            if {$beyond ne "-" && abs($difference) > abs($largest)} {
                set largest $difference
            }
        }
        if {$beyond ne "-"} {
            set largest [format %+.3f $largest]
        } else {
            set largest -
        }
        puts [format "| %s | %s | %s | %s | %s |" $corner $name $within $beyond $largest]
    }
}

puts "\n## Compression point, IIP3 and expansion\n"
puts "`[join $modelCommand]`\n"
puts "`[join $tonesCommand]`\n"
puts "The model's IIP3 is that of its law, from two tones of -40 dBm at 2.440"
puts "and 2.450 GHz. The transistor IIP3 is the iip3 bench's at the same tones."
puts "The model also carries that figure as iip3_hi_dbm for a system simulation,"
puts "but its output's intermodulation follows the law. The largest expansion"
puts "is the largest rise of the single-tone gain over its small-signal value"
puts "up to 0 dBm, against -30 dBm for the transistors, and 0 where it never rises.\n"
puts "| corner | range | model input P1dB (dBm) | model IIP3 (dBm) | transistor IIP3 (dBm) | largest expansion, model (dB) | largest expansion, transistors (dB) |"
puts "|---|---|---|---|---|---|---|"
foreach corner $corners {
    foreach {range name} $rangeNames {
        set curve [dict get $model $corner $range curve]
        set compression [measure::firstCrossing [lmap point $curve {lreplace $point 1 1}] -1 falling]
        set p1db [expr {$compression eq "" ? "none to 0 dBm" : [format %.2f $compression]}]
        set modelRise [tcl::mathfunc::max 0.0 {*}[lmap point $curve {lindex $point 2}]]
        set levels [dict get $transistor $corner $range]
        set reference [dict get $levels -30 gain]
        set spiceRise 0.0
        dict for {levelDbm entry} $levels {
            if {$levelDbm <= 0} {
                set spiceRise [expr {max($spiceRise, [dict get $entry gain] - $reference)}]
            }
        }
        set spiceIip3 -
        if {$range eq "hi"} {
            set iip3Log [file join [runFolder $modelRuns/main iip3 $corner] post.log]
            set spiceIip3 [format %.2f [figure [figures $iip3Log] iip3_dbm $iip3Log]]
        }
        puts [format "| %s | %s | %s | %.2f | %s | %.2f | %.2f |" $corner $name $p1db \
                [dict get $model $corner $range iip3] $spiceIip3 $modelRise $spiceRise]
    }
}

puts "\n## Largest input inside the device ratings\n"
puts "`[join $tonesCommand]`\n"
puts [format "The kit rates its low-voltage MOS devices at %.1f V between any two" $rating]
puts "terminals (VGS_MAX, VGD_MAX, VGB_MAX, VDS_MAX, VDB_MAX and VSB_MAX on the"
puts "model cards of sg13g2_moslv_parm.lib). The PSP model checks them only"
puts "with SWSOA above 0, which the kit's libraries set to 0, and ngspice's"
puts "own check does not reach OSDI devices, so the tones bench measures them."
puts "It takes every MOS device of the LNA and the mixer gates of the fixture"
puts "(xmx) from ngspice's expanded netlist and, over each level's window, the"
puts "largest difference between two terminals of any of them. The largest"
puts "input is where that first reaches the rating, interpolated between the"
puts "levels on either side, which are 1 dB apart. Devices are named below the"
puts "LNA (xdut), by drain, gate, source and bulk.\n"
puts "| corner | range | at -6 dBm (V) | largest input (dBm) | limiting device | voltage |"
puts "|---|---|---|---|---|---|"
set limits {}
foreach corner $corners {
    foreach {range name} $rangeNames {
        set levels [dict get $transistor $corner $range]
        set curve {}
        dict for {levelDbm entry} $levels {
            lappend curve [list $levelDbm [dict get $entry worst]]
        }
        set curve [lsort -real -index 0 $curve]
        set crossing [measure::firstCrossing $curve $rating rising]
        set top [lindex $curve end 0]
        if {$crossing eq ""} {
            set entry [dict get $levels $top]
            set largest "none to [level $top] dBm"
            set order [expr {$top + 100.0}]
        } else {
            foreach item $curve {
                if {[lindex $item 1] >= $rating} {
                    set entry [dict get $levels [lindex $item 0]]
                    break
                }
            }
            set largest [format %.1f $crossing]
            set order $crossing
        }
        set row [list $corner $name $largest [device $entry] [string toupper [dict get $entry pair]]]
        dict lappend limits $range [list $order $row]
        puts [format "| %s | %s | %.3f | %s | %s | %s |" $corner $name \
                [dict get $levels -6 worst] $largest [device $entry] [string toupper [dict get $entry pair]]]
    }
}
puts ""
puts "| range | corner | largest input (dBm) | limiting device | voltage | rating (V) |"
puts "|---|---|---|---|---|---|"
foreach {range name} $rangeNames {
    lassign [lindex [lsort -real -index 0 [dict get $limits $range]] 0 1] corner -> largest deviceText pair
    puts [format "| %s | %s | %s | %s | %s | %.1f |" $name $corner $largest $deviceText $pair $rating]
}

puts "\nLargest terminal voltage over the devices at each level (V):\n"
set header "| input (dBm) |"
set rule "|---|"
set allLevels {}
foreach corner $corners {
    foreach {range name} $rangeNames {
        append header " $corner $name |"
        append rule "---|"
        lappend allLevels {*}[dict keys [dict get $transistor $corner $range]]
    }
}
puts $header
puts $rule
foreach levelDbm [lsort -real -unique $allLevels] {
    set row "| [level $levelDbm] |"
    foreach corner $corners {
        foreach range {hi lo} {
            if {[dict exists $transistor $corner $range $levelDbm]} {
                append row [format " %.3f |" [dict get $transistor $corner $range $levelDbm worst]]
            } else {
                append row " - |"
            }
        }
    }
    puts $row
}
