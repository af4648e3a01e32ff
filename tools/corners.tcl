#!/usr/bin/env tclsh
# Every bench at every corner, supply and temperature, with signoff sim, as a
# markdown record; the typical corner on the schematic and on what is current
# side by side.
#
#   tclsh tools/corners.tcl CONFIG OUT JOBS > runs/corners.md

lassign $argv config out jobs
if {[llength $argv] != 3 || ![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "usage: tclsh tools/corners.tcl CONFIG OUT JOBS"
    exit 2
}
set benches {ac noise iip3 power stability startup}
set sweep {--at temp=-40,27,85 --at vdd=1.08,1.2,1.32}

proc run {command} {
    puts stderr "running: [join $command]"
    if {[catch {exec {*}$command 2>@1} output]} {
        error "failed: [join $command]\n[lindex [split $output \n] end]"
    }
    return $output
}

proc readFile {path} {
    if {![file isfile $path]} {
        error "missing $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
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
foreach command [list $rows $extra $current $schematic] {
    run $command
}

# RECORD
puts "# caustab at every corner\n"
puts "Made by `make corners` (tools/corners.tcl) with signoff sim. Each table is"
puts "signoff's own spec/table.md of the run named above it, failures included.\n"
puts "## Every row at its corners, supplies and temperatures\n"
puts "`[join $rows]`\n"
puts [string trim [readFile $out/rows/spec/table.md]]
puts "\n## Stability at every supply and temperature\n"
puts "The stability rows name no supply or temperature, so this run adds every"
puts "combination of -40, 27 and 85 C with 1.08, 1.2 and 1.32 V at each corner."
puts "The two-tone and start-up benches run at the five corners' own supply and"
puts "temperature only, because one run takes four to five minutes and all 225"
puts "points would take about 35 CPU hours.\n"
puts "`[join $extra]`\n"
puts [string trim [readFile $out/sweep/spec/table.md]]

puts "\n## Typical corner, schematic and current netlist\n"
puts "`[join $schematic]`\n"
puts "`[join $current]`\n"
set before [typical $out/tt_schematic]
set after [typical $out/tt]
puts "| row | schematic | current | netlist | difference | unit |"
puts "|---|---|---|---|---|---|"
dict for {row entry} $before {
    lassign $entry value unit
    if {![dict exists $after $row]} {
        error "row $row is missing from the current run"
    }
    lassign [dict get $after $row] now unitNow netlist
    puts [format "| %s | %.4g | %.4g | %s | %+.3g | %s |" $row $value $now $netlist \
            [expr {$now - $value}] $unit]
}
