#!/usr/bin/env tclsh
#   tclsh tools/rsh_sweep.tcl CONFIG PATCH OUT JOBS > runs/rsh-sweep.md

lassign $argv config patch out jobs
if {[llength $argv] != 4 || ![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "usage: tclsh tools/rsh_sweep.tcl CONFIG PATCH OUT JOBS"
    exit 2
}

source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] loadcalc.tcl]

set root [pwd]
set typicalSheet 260.0
set corners {tt ss_cold ff_hot_lowv}
set plainCorner tt
set copy $out/plain-shunt

# SWEEP POINTS
# Each [[corner]] of the sweep's configuration, named CORNER_rshPERCENT, as
# {name scale temp vdd sheet}, by the corner it scales.
proc points {path typicalSheet} {
    set blocks {}
    set inCorner 0
    foreach line [split [readFile $path] \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            set inCorner [expr {$line eq "\[\[corner\]\]"}]
            if {$inCorner} {
                lappend blocks {}
            }
        } elseif {$inCorner && [regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            lset blocks end [dict replace [lindex $blocks end] $key [string trim $value \"]]
        }
    }

    set result {}
    foreach block $blocks {
        foreach key {name temp vdd params} {
            if {![dict exists $block $key]} {
                error "$path: a corner has no $key"
            }
        }
        dict with block {}
        if {![regexp {^(\w+)_rsh(\d{3})$} $name -> corner percent]} {
            error "$path: corner $name is not named CORNER_rshPERCENT"
        }
        if {![regexp {^\{\s*rsh_rppd\s*=\s*([0-9.]+)\s*\}$} $params -> sheet]} {
            error "$path: corner $name sets no rsh_rppd alone"
        }
        set scale [expr {[scan $percent %d] / 100.0}]
        if {abs($sheet - $scale * $typicalSheet) > 0.05} {
            error "$path: corner $name has $sheet ohm/sq, not $scale of $typicalSheet"
        }
        dict lappend result $corner [list $name $scale $temp $vdd $sheet]
    }
    return $result
}

# RUNS
# The command that sweeps one corner, at that corner's own supply and
# temperature.
proc sweepCommand {config points out jobs} {
    set names {}
    foreach point $points {
        lappend names [lindex $point 0]
    }
    lassign [lindex $points 0] name scale temp vdd
    return [list signoff sim $config ac --corner [join $names ,] --at temp=$temp --at vdd=$vdd \
            --samples 0 -j $jobs --out $out]
}

# Figures of every ac run that signoff sim printed, by corner, and the rows
# that it missed.
proc acRuns {command} {
    puts stderr "running: [join $command]"
    lassign [signoffSim $command] verdict output
    set runs {}
    set missed {}
    foreach line [split $output \n] {
        if {[regexp {^row (\w+), missed.* at (\w+) temp=} $line -> row name]} {
            lappend missed "$row at $name"
        }
        if {![regexp {^ac (\w+) [^:]*: (.+)$} $line -> name text]} {
            continue
        }
        set values {}
        foreach item [split $text ,] {
            if {![regexp {^\s*(\w+)=(\S+)$} $item -> figureName value]
                    || ![string is double -strict $value]} {
                error "unread figure \"$item\" in: $line"
            }
            dict set values $figureName $value
        }
        dict set runs $name $values
    }
    if {$verdict eq "missed" && [llength $missed] == 0} {
        error "signoff sim missed a row and named none: [join $command]"
    }
    return [list $runs $missed]
}

# The sheet must be set after the kit's res card, or the card's value holds.
proc checkSheet {folder sheet} {
    set path [file join $folder run.sp]
    set lines [split [readFile $path] \n]
    set card [lindex [lsearch -all -regexp $lines {^\.lib .*cornerRES\.lib }] end]
    if {$card eq ""} {
        error "$path has no cornerRES.lib line"
    }
    set index [lsearch -regexp [lrange $lines $card end] {^\.param rsh_rppd=}]
    if {$index < 0 || ![regexp {=(\S+)$} [lindex $lines [expr {$card + $index}]] -> value]
            || ![string is double -strict $value] || abs($value - $sheet) > 0.05} {
        error "$path does not set rsh_rppd to $sheet after its res card"
    }
}

proc inFolder {folder body} {
    set here [pwd]
    cd $folder
    set status [catch {uplevel 1 $body} result options]
    cd $here
    return -options $options $result
}

proc run {command folder} {
    inFolder $folder {
        if {[catch {exec {*}$command 2>@1} output]} {
            error "failed in $folder: [join $command]\n[lindex [split $output \n] end]"
        }
    }
}

set sweep [points $config $typicalSheet]
foreach corner $corners {
    if {![dict exists $sweep $corner] || [llength [dict get $sweep $corner]] != 5} {
        error "$config: $corner needs five scales"
    }
}

set commands {}
foreach corner $corners {
    set command [sweepCommand $config [dict get $sweep $corner] $out/$corner $jobs]
    dict set results compensated $corner [acRuns $command]
    lappend commands compensated $corner $command
}

# PLAIN-SHUNT COPY
# The variant lives in a copy of the project under OUT, so that the product's
# own netlist never carries it.
file delete -force $copy
file mkdir $copy
set files [inFolder $root {exec git ls-files --cached --others --exclude-standard}]
exec tar -C $root -cf - -T - << $files | tar -xf - -C $copy
run [list patch -p1 --batch -i [file normalize $patch]] $copy
run [list make netlist layout] $copy
set command [sweepCommand $config [dict get $sweep $plainCorner] build/plain $jobs]
set outcome [inFolder $copy {acRuns $command}]
dict set results "plain shunt" $plainCorner $outcome
lappend commands "plain shunt" $plainCorner $command

# TABLES
proc verdicts {commands results copy patch} {
    foreach {load corner command} $commands {
        set missed [lindex [dict get $results $load $corner] 1]
        set where [expr {$load eq "compensated" ? "" \
                : " in $copy, a copy of the project with $patch applied and `make netlist layout` run"}]
        set verdict [expr {[llength $missed] ? "no, missed [join $missed {, }]" : "yes"}]
        puts "- `[join $command]`$where. Every row met: $verdict."
    }
    puts ""
}

puts "# caustab over the rppd sheet resistance\n"
puts "Generated by `make rsh-sweep` (tools/rsh_sweep.tcl) from the runs named"
puts "above each table, with the drawn cells extracted.\n"
puts "Each corner sets rsh_rppd after its own res card ($config), and"
puts "each run's deck is checked for it. Every rppd in the LNA follows the"
puts "sheet, the bias cells' included, while rhigh and rsil stay at the"
puts "corner's card. The 1.0 point of ss_cold is therefore 260 ohm/sq and not"
puts "the wcs card's 286, and that of ff_hot_lowv is 260 and not the bcs card's"
puts "234. The plain shunt load takes Rser out and puts two chains of seven"
puts "units across the tank ($patch), tuned at tt for the product's gain"
puts "and peak. It is a testbench variant, never a part of the product.\n"

puts "## Gain over the sheet resistance\n"
verdicts $commands $results $copy $patch
puts "| load | corner | range | scale | sheet (ohm/sq) | gain (dB) | peak (GHz) |"
puts "|---|---|---|---|---|---|---|"
set spreads {}
foreach {load corner command} $commands {
    set runs [lindex [dict get $results $load $corner] 0]
    set base [lindex $command [expr {[lsearch $command --out] + 1}]]
    if {$load ne "compensated"} {
        set base [file join $copy $base]
    }
    foreach range {hi lo} label {high low} {
        set gains {}
        foreach point [dict get $sweep $corner] {
            lassign $point name scale temp vdd sheet
            set where "the ac run at $name ([join $command])"
            if {![dict exists $runs $name]} {
                error "no ac figures for $where"
            }
            set values [dict get $runs $name]
            checkSheet [runFolder $base ac $name] $sheet
            set gain [figure $values gain_${range}_db $where]
            lappend gains $gain
            dict set gainAt [list $load $corner $label $scale] $gain
            puts [format "| %s | %s | %s | %.1f | %.0f | %.3f | %.4f |" $load $corner $label \
                    $scale $sheet $gain [figure $values peak_${range}_ghz $where]]
        }
        set least [tcl::mathfunc::min {*}$gains]
        set greatest [tcl::mathfunc::max {*}$gains]
        lappend spreads [list $load $corner $label $least $greatest [expr {$greatest - $least}]]
    }
}

puts "\n## Spread over the sweep\n"
puts "From the runs of the table above.\n"
verdicts $commands $results $copy $patch
puts "| load | corner | range | least (dB) | greatest (dB) | spread (dB) |"
puts "|---|---|---|---|---|---|"
foreach entry $spreads {
    puts [format "| %s | %s | %s | %.3f | %.3f | %.3f |" {*}$entry]
}

# COMPARISON
# Gain at 0.8 and 1.2 less that at 1.0, high range at tt.
proc moves {gainAt load} {
    set middle [dict get $gainAt [list $load tt high 1.0]]
    return [list [expr {[dict get $gainAt [list $load tt high 0.8]] - $middle}] \
            [expr {[dict get $gainAt [list $load tt high 1.2]] - $middle}]]
}

proc spread {spreads load corner range} {
    foreach entry $spreads {
        if {[lrange $entry 0 2] eq [list $load $corner $range]} {
            return [lindex $entry 5]
        }
    }
    error "no spread for $load at $corner, $range range"
}

set plan [loadcalc::solve [loadcalc::parse {L=3.0n Q=11 F0=2.44e9 RL=90 RU=rppd_unit}]]
set planMoves {}
foreach key {zl_s0.8 zl_s1.2 zl_plain_s0.8 zl_plain_s1.2} {
    lappend planMoves [expr {20 * log10([dict get $plan $key] / 90.0)}]
}
set compensatedTt [spread $spreads compensated tt high]
set plainTt [spread $spreads "plain shunt" tt high]
set worst [lindex [lsort -real -decreasing -index 5 [lsearch -all -inline -index 0 $spreads compensated]] 0]

puts ""
puts [format "`make loadcalc` puts the compensated |Z_L| at %+.2f and %+.2f dB for 0.8 and" {*}[lrange $planMoves 0 1]]
puts [format "1.2 of the unit, and a plain %.0f ohm shunt across the undamped coil at" [dict get $plan rpar_plain]]
puts [format "%+.2f and %+.2f dB. At tt the high-range gain moves by %+.3f and %+.3f dB" \
        {*}[lrange $planMoves 2 3] {*}[moves $gainAt compensated]]
puts [format "with the compensated load and by %+.3f and %+.3f dB with the plain shunt," \
        {*}[moves $gainAt "plain shunt"]]
puts "for 0.8 and 1.2 of the sheet. Over the sweep at tt the plain shunt spreads"
puts [format "%.3f dB in the high range, %.0f times the compensated load's %.3f dB. The" \
        $plainTt [expr {$plainTt / $compensatedTt}] $compensatedTt]
puts [format "widest compensated spread is %.3f dB (%s, %s range)." \
        [lindex $worst 5] [lindex $worst 1] [lindex $worst 2]]
puts ""
puts "The unit's head resistance does not follow the sheet, so a sheet of 0.8 to"
puts "1.2 of typical moves the unit by about 17%, not by the 20% of the"
puts "calculation. The note on the sheet-resistance sweep compares the two at the"
puts "unit's own scale and splits the movement between the load and the bias cells."
puts ""
puts "We ran the ac bench alone at each corner's own supply and temperature,"
puts "without mismatch. The plain shunt ran at tt only. No other bench, corner,"
puts "supply or temperature was swept over the sheet, and the sweep is not part"
puts "of CI."
