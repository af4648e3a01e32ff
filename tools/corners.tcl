#!/usr/bin/env tclsh
# Every bench at every corner, supply and temperature, with signoff sim, as a
# markdown record; the typical corner with the schematics and with the drawn
# cells side by side.
#
#   tclsh tools/corners.tcl CONFIG OUT JOBS > runs/corners.md

lassign $argv config out jobs
if {[llength $argv] != 3 || ![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "usage: tclsh tools/corners.tcl CONFIG OUT JOBS"
    exit 2
}
set benches {ac noise iip3 iip3_lo power stability startup mode follower}
set sweep {--at temp=-40,27,85 --at vdd=1.08,1.2,1.32}

source [file join [file dirname [info script]] sim.tcl]

# A missed row is a result; a missed run that leaves no table stops the
# record.
proc run {command} {
    puts stderr "running: [join $command]"
    set out [lindex $command [expr {[lsearch $command --out] + 1}]]
    lassign [signoffSim $command] verdict output
    if {$verdict eq "missed" && ![file isfile $out/spec/table.md]} {
        error "failed: [join $command]\n[lindex [split $output \n] end]"
    }
    return $verdict
}

# Values at the typical corner alone, by row.
proc typical {folder} {
    set values {}
    set lines [lrange [split [string trim [readFile $folder/spec/values.csv]] \n] 1 end]
    foreach line $lines {
        lassign [split $line ,] row where value unit netlist
        if {$where eq "tt" || [regexp {^tt temp=27(\.0)? vdd=1\.2$} $where]} {
            dict set values $row [list $value $unit $netlist]
        }
    }
    if {[dict size $values] == 0} {
        error "no typical-corner values in $folder"
    }
    return $values
}

# RUNS
set rows [list signoff sim $config {*}$benches -j $jobs --out $out/rows]
set extra [list signoff sim $config stability {*}$sweep -j $jobs --out $out/sweep]
set current [list signoff sim $config {*}$benches --corner tt -j $jobs --samples 0 --out $out/tt]
set schematic [list signoff sim $config {*}$benches --corner tt --schematic -j $jobs --samples 0 --out $out/tt_schematic]
foreach name {rows extra current schematic} {
    set verdict($name) [run [set $name]]
}

# RECORD
puts "# caustab at every corner\n"
puts "Made by `make corners` (tools/corners.tcl) with signoff sim. Each table is"
puts "signoff's own spec/table.md of the run named above it, failures included.\n"
puts "## Every row at its corners, supplies and temperatures\n"
puts "`[join $rows]`\n"
puts "Every row met: [expr {$verdict(rows) eq "met" ? "yes" : "no"}].\n"
puts [string trim [readFile $out/rows/spec/table.md]]
puts "\n## Stability at every supply and temperature\n"
puts "The stability rows name no supply or temperature, so this run adds every"
puts "combination of -40, 27 and 85 C with 1.08, 1.2 and 1.32 V at each corner."
puts "The two-tone and start-up benches run at the five corners' own supply and"
puts "temperature only, because one run takes five to ten minutes and all 225"
puts "points of both would take about 50 CPU hours.\n"
puts "`[join $extra]`\n"
puts "Every row met: [expr {$verdict(extra) eq "met" ? "yes" : "no"}].\n"
puts [string trim [readFile $out/sweep/spec/table.md]]

puts "\n## Typical corner, schematics and drawn cells\n"
puts "The top level is tuned for the cells as drawn, so the schematics run"
puts "detuned here; the difference is the layouts' cost at this tuning.\n"
puts "`[join $schematic]`\n"
puts "`[join $current]`\n"
set before [typical $out/tt_schematic]
set after [typical $out/tt]
puts "| row | schematics | drawn cells | difference | unit |"
puts "|---|---|---|---|---|"
dict for {row entry} $before {
    lassign $entry value unit
    if {![dict exists $after $row]} {
        error "row $row is missing from the current run"
    }
    set now [lindex [dict get $after $row] 0]
    puts [format "| %s | %.4g | %.4g | %+.3g | %s |" $row $value $now \
            [expr {$now - $value}] $unit]
}
