#!/usr/bin/env tclsh
#   tclsh tools/datasheet.tcl CONFIG VALUES VALUES_COMMAND CURVES CURVES_COMMAND RECORDS OUT DOC

package require json
set toolsDirectory [file dirname [file normalize [info script]]]
source [file join $toolsDirectory tables.tcl]
source [file join [file dirname $toolsDirectory] bench measure.tcl]

set largestPlot 200000
set ranges {hi high lo low}
set recordNames {model.md mode-change.md rsh-sweep.md linearity.md process-mc.md}

# CONFIGURATION
# The [[KIND]] blocks of a configuration and of the files it includes, each
# a dict of its keys. Quoted strings lose their quotes; arrays and inline
# tables stay as text.
proc configBlocks {path kind} {
    set text [readFile $path]
    set blocks {}
    if {[regexp -line {^include\s*=\s*"([^"]+)"} $text -> included]} {
        set blocks [configBlocks $included $kind]
    }
    set open 0
    foreach line [concat [split $text \n] {{[end]}}] {
        if {[string match {\[*} $line]} {
            if {$open} {
                if {![dict exists $block name] && ![dict exists $block figure]} {
                    error "$path: a \[\[$kind\]\] block has no name"
                }
                lappend blocks $block
            }
            set open [expr {[string trim $line] eq "\[\[$kind\]\]"}]
            set block {}
        } elseif {$open && [regexp {^(\w+)\s*=\s*(.*?)\s*$} $line -> key value]} {
            regexp {^"(.*)"$} $value -> value
            dict set block $key $value
        }
    }
    return $blocks
}

proc libraryCells {path} {
    set text [readFile $path]
    if {![regexp {\[library\][^\[]*?\ncells\s*=\s*\[([^\]]*)\]} $text -> list]} {
        if {[regexp -line {^include\s*=\s*"([^"]+)"} $text -> included]} {
            return [libraryCells $included]
        }
        error "$path has no \[library\] cells"
    }
    return [string map {\" ""} [regexp -all -inline {"[^"]+"} $list]]
}

# Cells that a transistor row sees extracted, the leaf cells that come with
# them, and the cells that stay schematics, from the layout keys.
proc netlistSource {config} {
    set library [libraryCells $config]
    set drawn {}
    set inside {}
    foreach cell [configBlocks $config cell] {
        if {![dict exists $cell layout] || [dict get $cell layout] eq ""} {
            continue
        }
        lappend drawn [dict get $cell name]
        if {![dict exists $cell schematic]} {
            continue
        }
        foreach line [split [readFile [dict get $cell schematic]] \n] {
            if {[regexp -nocase {^x\S*\s} $line]} {
                set last [lindex [lsearch -all -inline -not [regexp -all -inline {\S+} $line] *=*] end]
                if {$last in $library && $last ni $inside} {
                    lappend inside $last
                }
            }
        }
    }
    set schematic {}
    foreach cell $library {
        if {$cell ni $drawn && $cell ni $inside} {
            lappend schematic $cell
        }
    }
    return [dict create drawn $drawn inside $inside schematic $schematic]
}

proc corners {config} {
    set result {}
    foreach corner [configBlocks $config corner] {
        foreach key {name vdd temp} {
            if {![dict exists $corner $key]} {
                error "$config: a corner has no $key"
            }
        }
        lappend result [list [dict get $corner name] [dict get $corner vdd] [dict get $corner temp]]
    }
    if {[llength $result] == 0} {
        error "$config: no corners"
    }
    return $result
}

proc benchOf {config name} {
    foreach bench [configBlocks $config bench] {
        if {[dict get $bench name] eq $name} {
            return $bench
        }
    }
    error "$config has no bench $name"
}

# VALUES
# A place in values.csv: a corner, optionally its temperature and supply,
# and whether it is a sample or a statistic of samples.
proc place {where} {
    if {![regexp {^(\w+)(.*)$} $where -> corner rest]} {
        error "unread place \"$where\""
    }
    set temp ""
    set vdd ""
    regexp {temp=([-+0-9.]+)} $rest -> temp
    regexp {vdd=([-+0-9.]+)} $rest -> vdd
    set sampled [regexp {sample|sigma} $rest]
    return [dict create corner $corner temp $temp vdd $vdd sampled $sampled]
}

# Typical is tt at 27 C and 1.2 V, or tt at its own point, without samples.
# A statistic over the samples at tt counts as typical.
proc typical {where} {
    set point [place $where]
    if {[dict get $point corner] ne "tt" || [dict get $point sampled]} {
        return [regexp {^tt, sigma} $where]
    }
    foreach {key value} {temp 27 vdd 1.2} {
        if {[dict get $point $key] ne "" && [dict get $point $key] != $value} {
            return 0
        }
    }
    return 1
}

# Least, typical and greatest of a row's entries, with the places of the
# least and greatest. Typical is "" where no entry is at the typical point.
proc summary {entries} {
    set least ""
    set greatest ""
    set typical ""
    foreach entry $entries {
        lassign $entry where value
        if {$least eq "" || $value < [lindex $least 0]} {
            set least [list $value $where]
        }
        if {$greatest eq "" || $value > [lindex $greatest 0]} {
            set greatest [list $value $where]
        }
        if {$typical eq "" && [typical $where]} {
            set typical $value
        }
    }
    if {$least eq ""} {
        error "no entries"
    }
    return [dict create least [lindex $least 0] leastAt [lindex $least 1] \
            greatest [lindex $greatest 0] greatestAt [lindex $greatest 1] typical $typical]
}

proc stretch {row} {
    expr {[dict exists $row stretch] && [dict get $row stretch] eq "true"}
}

# A stretch row bounded at 99 or more records a figure and binds nothing.
proc limitText {row unit} {
    set parts {}
    foreach {key words} {min "at least" max "at most"} {
        if {[dict exists $row $key]} {
            set bound [dict get $row $key]
            if {[stretch $row] && abs($bound) >= 99} {
                return "none, recorded"
            }
            lappend parts [string trim "$words $bound $unit"]
        }
    }
    if {![llength $parts]} {
        return "none, recorded"
    }
    set text [join $parts ", "]
    if {[stretch $row]} {
        append text " (stretch)"
    }
    return $text
}

# Room between the worst entry and a binding bound, and that entry, or ""
# for a stretch row.
proc margin {row figures} {
    if {[stretch $row]} {
        return ""
    }
    set room {}
    if {[dict exists $row min]} {
        lappend room [list [expr {[dict get $figures least] - [dict get $row min]}] least [dict get $row min]]
    }
    if {[dict exists $row max]} {
        lappend room [list [expr {[dict get $row max] - [dict get $figures greatest]}] greatest [dict get $row max]]
    }
    if {[llength $room] == 0} {
        return ""
    }
    return [lindex [lsort -real -index 0 $room] 0]
}

proc number {value} {
    if {$value eq ""} {
        return ""
    }
    return [format %.4g $value]
}

# CURVES
proc reflectionDb {real imaginary impedance} {
    set numerator [expr {hypot($real - $impedance, $imaginary)}]
    set denominator [expr {hypot($real + $impedance, $imaginary)}]
    if {$numerator == 0.0 || $denominator == 0.0} {
        error "no finite S11 for Zin = $real + j$imaginary"
    }
    return [expr {20.0 * log10($numerator / $denominator)}]
}

proc curveFile {facts bench corner name} {
    return [file join [runFolder [dict get $facts curves] $bench $corner] $name]
}

proc noiseCurve {path temp} {
    set points {}
    foreach row [measure::columns [measure::readTable $path] {frequency}] {
        set frequency [lindex $row 0]
        lappend points [list [expr {$frequency / 1e9}] [dict get [measure::nf $path $temp $frequency] nf_db]]
    }
    return $points
}

proc matchCurve {path} {
    set points {}
    foreach row [measure::columns [measure::readTable $path] {frequency zin_re zin_im}] {
        lassign $row frequency real imaginary
        lappend points [list [expr {$frequency / 1e9}] [reflectionDb $real $imaginary 50.0]]
    }
    return $points
}

# Columns of a wrdata file, each multiplied by its own scale.
proc scaledCurve {path columns scales} {
    set points {}
    foreach row [measure::columns [measure::readTable $path] $columns] {
        lappend points [lmap value $row scale $scales {expr {$value * $scale}}]
    }
    return $points
}

# PLOTS
proc dataBlock {name points} {
    set lines [list "\$$name << EOD"]
    foreach point $points {
        lappend lines [join [lmap value $point {format %.6g $value}] " "]
    }
    lappend lines EOD
    return [join $lines \n]
}

# A data block's name from the words that set it apart.
proc blockName {args} {
    return d[string map {_ "" - m " " "" . ""} [join $args ""]]
}

# Line type of a corner, in the order of the corners in the limits.
proc cornerStyle {facts corner} {
    set index [lsearch -exact [dict get $facts cornerNames] $corner]
    if {$index < 0} {
        error "$corner is not a corner of [dict get $facts config]"
    }
    return "lt [expr {$index + 1}]"
}

proc rangeDash {range} {
    return "dt [expr {$range eq "hi" ? 1 : 2}]"
}

# Writes OUT/NAME.png from the common settings and the plot's own lines,
# with the command that made its data along the bottom edge.
proc plot {facts name command lines} {
    global toolsDirectory largestPlot
    set out [dict get $facts plots]
    set png [file join $out $name.png]
    set script [file join $out $name.gp]
    file delete $png
    set channel [open $script w]
    puts $channel [readFile [file join $toolsDirectory datasheet.gp]]
    puts $channel "set output '$png'"
    puts $channel "set label 1000 [quoted $command] at screen 0.01, screen 0.02 font ',8' tc rgb '#606060'"
    puts $channel [join $lines \n]
    close $channel
    if {[catch {exec gnuplot $script 2>@1} message]} {
        error "gnuplot failed on $script: $message"
    }
    set size [expr {[file isfile $png] ? [file size $png] : 0}]
    if {$size == 0} {
        error "gnuplot wrote no $png"
    }
    if {$size >= $largestPlot} {
        error "$png is $size bytes, over $largestPlot"
    }
}

# A gnuplot single-quoted string, in which a quote is written twice.
proc quoted {text} {
    return '[string map {' ''} $text]'
}

# Side-by-side or stacked panels, each a title and a plot command.
proc panels {layout title settings panels} {
    set lines [list "set multiplot layout $layout title [quoted $title]" {*}$settings]
    foreach {panelTitle command} $panels {
        lappend lines "set title [quoted $panelTitle]" $command
    }
    lappend lines "unset multiplot"
    return $lines
}

proc plotFrequency {facts} {
    global ranges
    set lines {}
    set series {}
    foreach corner [dict get $facts curveCorners] {
        foreach {range name} $ranges {
            set block [blockName gain $corner $range]
            lappend lines [dataBlock $block \
                    [scaledCurve [curveFile $facts ac_curve $corner gain_$range.dat] {frequency gain} {1e-9 1}]]
            lappend series "\$$block using 1:2 with lines [cornerStyle $facts $corner] [rangeDash $range]\
                    title '$corner, $name range'"
        }
    }
    lappend lines "set xlabel 'frequency (GHz)'" "set ylabel 'gain (dB)'" "set bmargin 5" \
            "set title 'Gain from the 50 ohm differential source to the mixer gates'" \
            "plot [join $series {, }]"
    plot $facts gain-frequency [dict get $facts curvesCommand] $lines
}

proc plotNoise {facts} {
    global ranges
    set lines {}
    set noise {}
    set match {}
    foreach corner [dict get $facts curveCorners] {
        set style "[cornerStyle $facts $corner]"
        foreach {range name} $ranges {
            set block [blockName noise $corner $range]
            lappend lines [dataBlock $block [noiseCurve [curveFile $facts noise_curve $corner noise_$range.dat] \
                    [dict get $facts cornerTemp $corner]]]
            lappend noise "\$$block using 1:2 with linespoints $style [rangeDash $range] title '$corner, $name range'"
            set block [blockName match $corner $range]
            lappend lines [dataBlock $block [matchCurve [curveFile $facts ac_curve $corner zin_$range.dat]]]
            lappend match "\$$block using 1:2 with lines $style [rangeDash $range] notitle"
        }
    }
    lappend lines {*}[panels 1,2 "Noise figure and input match over the band" \
            {"set key inside top left font ',8'" "set lmargin 9" "set bmargin 5" "set xlabel 'frequency (GHz)'"} \
            [list "noise figure" "set ylabel 'noise figure (dB)'; set yrange \[1.5:6.5\]; plot [join $noise {, }]" \
                  "input match" "set ylabel 'S11 (dB)'; set autoscale y; plot [join $match {, }]"]]
    plot $facts noise-match [dict get $facts curvesCommand] $lines
}

# Each corner is a group along x, with the supplies from left to right and
# the temperatures a little apart within each supply.
proc plotCorners {facts} {
    set names [dict get $facts cornerNames]
    set values [dict get $facts values]
    set path [dict get $facts valuesPath]
    set lines {}
    set commands {}
    foreach {row label} {gain "high range" gain_lo_floor "low range"} {
        set groups {}
        foreach entry [signoffRow $values $row $path] {
            set point [place [lindex $entry 0]]
            if {[dict get $point temp] eq "" || [dict get $point vdd] eq ""} {
                error "$path: row $row at [lindex $entry 0] names no supply and temperature"
            }
            set index [lsearch -exact $names [dict get $point corner]]
            set x [expr {$index + ([dict get $point vdd] - 1.2) * 2.0 + ([dict get $point temp] - 27) / 1000.0}]
            dict lappend groups [format %g [dict get $point temp]] [list $x [lindex $entry 1]]
        }
        set series [expr {$row eq "gain" ? [list "17 with lines lt 3 dt 3 title 'specification, 17 dB'"] : {}}]
        foreach temp [lsort -real [dict keys $groups]] {
            set block [blockName $row $temp]
            lappend lines [dataBlock $block [dict get $groups $temp]]
            set type [expr {$temp < 0 ? 2 : $temp > 50 ? 3 : 1}]
            lappend series "\$$block using 1:2 with points lt $type title '$temp C'"
        }
        lappend commands $label "[expr {$row eq "gain" ? "" : "set bmargin 4; "}]plot [join $series {, }]"
    }
    set tics [join [lmap corner $names {format "'%s' %d" $corner [lsearch -exact $names $corner]}] ", "]
    lappend lines {*}[panels 2,1 "Gain at 2.44 GHz at every corner point, 1.08 V to 1.32 V from left to right in each group" \
            [list "set xtics ($tics)" "set xrange \[-0.6:[expr {[llength $names] - 0.4}]\]" \
                  "set ylabel 'gain (dB)'" "set lmargin 9" "set key outside right top font ',8'" "set rmargin at screen 0.8"] \
            $commands]
    plot $facts gain-corners [dict get $facts valuesCommand] $lines
}

proc plotSheet {facts} {
    global ranges
    set sheet [dict get $facts sheet]
    set lines {}
    set commands {}
    foreach {range name} $ranges {
        set series {}
        foreach load {compensated {plain shunt}} {
            foreach corner [dict get $facts cornerNames] {
                set rows [recordSelect $sheet load $load corner $corner range $name]
                if {[llength $rows] == 0} {
                    continue
                }
                set block [blockName sheet $load $corner $range]
                lappend lines [dataBlock $block [lsort -real -index 0 [lmap row $rows {
                    list [recordNumber $row {sheet (ohm/sq)}] [recordNumber $row {gain (dB)}]
                }]]]
                set style [expr {$load eq "compensated" ? [cornerStyle $facts $corner] : "lt 4 dt 2"}]
                lappend series "\$$block using 1:2 with linespoints $style title '$load, $corner'"
            }
        }
        if {[llength $series] == 0} {
            error "[dict get $facts records]/rsh-sweep.md: no $name-range rows"
        }
        lappend commands "$name range" "plot [join $series {, }]"
    }
    lappend lines {*}[panels 1,2 "Gain at 2.44 GHz over the rppd sheet resistance" \
            {"set xlabel 'sheet resistance (ohm/sq)'" "set ylabel 'gain (dB)'" "set bmargin 5"
             "set key inside bottom center font ',8'"} $commands]
    plot $facts sheet-resistance [recordCitation $facts rsh-sweep.md] $lines
}

# A transistor point is drawn at the model's curve plus the point's own
# difference from the model, so both share the model's small-signal gain.
proc plotCompression {facts} {
    global ranges
    set compression [dict get $facts compression]
    set lines {}
    set commands {}
    foreach {range name} $ranges {
        set series {}
        foreach corner [dict get $facts compressionCorners] {
            set curve [lsort -real -index 0 [lmap row $compression {
                list [recordNumber $row {input (dBm)}] [recordNumber $row "$corner $name"]
            }]]
            set block [blockName model $corner $range]
            lappend lines [dataBlock $block $curve]
            lappend series "\$$block using 1:2 with lines [cornerStyle $facts $corner] title '$corner, model'"
            set marks {}
            foreach row [recordSelect [dict get $facts points] corner $corner range $name] {
                set input [recordNumber $row {input (dBm)}]
                set change [lindex [measure::interpolate $curve $input [dict get $row @where]] 1]
                lappend marks [list $input [expr {$change + [recordNumber $row {transistors (dB)}]
                        - [recordNumber $row {model (dB)}]}]]
            }
            if {[llength $marks] == 0} {
                error "[dict get $facts records]/linearity.md: no transistor points at $corner, $name range"
            }
            set block [blockName points $corner $range]
            lappend lines [dataBlock $block $marks]
            lappend series "\$$block using 1:2 with points [cornerStyle $facts $corner] title '$corner, transistors'"
        }
        lappend commands "$name range" "plot [join $series {, }]"
    }
    lappend lines {*}[panels 1,2 "Gain change against input power, from the model's small-signal gain" \
            {"set xlabel 'available input power (dBm)'" "set ylabel 'gain change (dB)'" "set bmargin 5"
             "set key inside bottom left font ',8'"} $commands]
    plot $facts compression [recordCitation $facts linearity.md] $lines
}

proc plotStartup {facts} {
    set lines {}
    set supply {}
    set current {}
    foreach corner [dict get $facts curveCorners] {
        set block [blockName ramp $corner]
        lappend lines [dataBlock $block \
                [scaledCurve [curveFile $facts startup_curve $corner ramp.dat] {time vdd idd} {1e6 1 1e3}]]
        lappend supply "\$$block using 1:2 with lines [cornerStyle $facts $corner] title '$corner'"
        lappend current "\$$block using 1:3 with lines [cornerStyle $facts $corner] notitle"
    }
    lappend lines {*}[panels 2,1 "Start-up on a supply ramp of 10 us" \
            {"set xrange [0:20]" "set lmargin 9" "set key inside bottom right"} \
            [list "supply" "set ylabel 'VDD (V)'; plot [join $supply {, }]" \
                  "supply current" "set xlabel 'time (us)'; set ylabel 'current (mA)'; set bmargin 5; plot [join $current {, }]"]]
    plot $facts startup [dict get $facts curvesCommand] $lines
}

proc plotMode {facts} {
    set lines {}
    set series {mode {} idd {} vcas {}}
    foreach corner [dict get $facts curveCorners] {
        set block [blockName mode $corner]
        set style [cornerStyle $facts $corner]
        lappend lines [dataBlock $block \
                [scaledCurve [curveFile $facts mode_curve $corner mode.dat] {time mode idd vcas} {1e6 1 1e3 1}]]
        dict lappend series mode "\$$block using 1:2 with lines $style title '$corner'"
        dict lappend series idd "\$$block using 1:3 with lines $style notitle"
        dict lappend series vcas "\$$block using 1:4 with lines $style notitle"
    }
    lappend lines {*}[panels 3,1 "MODE to the low range and back, through 1 kohm with 1 ns edges" \
            {"set lmargin 9" "set key inside right center"} \
            [list "MODE" "set ylabel 'MODE (V)'; plot [join [dict get $series mode] {, }]" \
                  "supply current" "set ylabel 'current (mA)'; plot [join [dict get $series idd] {, }]" \
                  "cascode line" "set xlabel 'time (us)'; set ylabel 'vcas (V)'; set ytics 0.1; set bmargin 5;\
                          plot [join [dict get $series vcas] {, }]"]]
    plot $facts mode-change [dict get $facts curvesCommand] $lines
}

proc copyLayout {facts} {
    global largestPlot
    foreach cell [dict get $facts netlists drawn] {
        set picture build/plots/$cell-layout.png
        if {![file isfile $picture] || [file size $picture] == 0} {
            error "$picture is missing; make layout-plot draws it"
        }
        if {[file size $picture] >= $largestPlot} {
            error "$picture is [file size $picture] bytes, over $largestPlot"
        }
        file copy -force $picture [file join [dict get $facts plots] $cell-layout.png]
    }
}

# DRAWN CELLS
# Area and wiring capacitance from each cell's own sign-off run, and the MIM
# area from its extracted netlist. The top level's MIM capacitors are not
# drawn, so their area comes from its SPICE level.
proc mimArea {path} {
    set area 0.0
    foreach line [split [readFile $path] \n] {
        if {![regexp -nocase {^x\S*\s.*\scap_cmim\s} $line]} continue
        set w {}
        set l {}
        foreach field [regexp -all -inline {\S+} $line] {
            regexp -nocase {^w=([0-9.eE+-]+)u?$} $field -> w
            regexp -nocase {^l=([0-9.eE+-]+)u?$} $field -> l
        }
        if {$w eq "" || $l eq ""} {
            error "$path: a cap_cmim line without w and l: $line"
        }
        foreach name {w l} {
            set value [set $name]
            set $name [expr {$value < 1e-3 ? $value * 1e6 : $value}]
        }
        set area [expr {$area + $w * $l}]
    }
    return $area
}

proc drawnCells {drawn top} {
    set cells {}
    foreach cell $drawn {
        set reportPath build/signoff/$cell/report.json
        if {![file isfile $reportPath]} {
            error "$reportPath is missing; signoff run signoff/$cell.toml writes it"
        }
        set report [json::json2dict [readFile $reportPath]]
        foreach key [list verdict figures] {
            if {![dict exists $report $key]} {
                error "$reportPath has no $key"
            }
        }
        set figures [dict get $report figures]
        foreach figure [list $cell.area_um2 $cell.wiring_fF] {
            if {![dict exists $figures $figure]} {
                error "$reportPath has no figure $figure"
            }
        }
        lappend cells [dict create name $cell verdict [dict get $report verdict] \
                area [dict get $figures $cell.area_um2] wiring [dict get $figures $cell.wiring_fF] \
                mim [mimArea build/extracted/$cell.spice]]
    }
    return [dict create cells $cells topMim [mimArea $top]]
}

# RECORDS
# The make target named in a record's opening lines.
proc recordCommand {path} {
    if {[regexp {`(make [^`]+)`} [string range [readFile $path] 0 600] -> command]} {
        return $command
    }
    return ""
}

# Whether a record's core was extracted, in its own words.
proc recordSource {path} {
    set text [readFile $path]
    if {[string match *--schematic* $text] || [regexp -nocase {schematic core} $text]} {
        return "schematic core"
    }
    if {[regexp -nocase {extracted cells|drawn cells extracted|drawn and extracted} $text]} {
        return "extracted cells"
    }
    if {[regexp -nocase {extracted} $text]} {
        return "extracted core"
    }
    error "$path does not say whether its core was extracted"
}

proc recordCitation {facts name} {
    set path [file join [dict get $facts records] $name]
    set made [dict get $facts made $name]
    return [expr {$made eq "" ? $path : "$path, `$made`"}]
}

proc readRecords {records} {
    global recordNames ranges
    foreach name $recordNames {
        set path [file join $records $name]
        if {![file isfile $path]} {
            error "record $path is missing"
        }
        dict set facts made $name [recordCommand $path]
        dict set facts source $name [recordSource $path]
    }
    dict set facts model [recordTable $records/model.md Gain \
            {corner range {model (dB)} {transistors (dB)} {error (dB)}}]
    dict set facts modeTone [recordTable $records/mode-change.md {caustab MODE change with a tone} \
            {corner edge {tone within 0.1 dB (us)} {bias within 1% (us)}}]
    dict set facts sheet [recordTable $records/rsh-sweep.md {Gain over the sheet resistance} \
            {load corner range scale {sheet (ohm/sq)} {gain (dB)} {peak (GHz)}}]
    dict set facts sheetSpread [recordTable $records/rsh-sweep.md {Spread over the sweep} \
            {load corner range {least (dB)} {greatest (dB)} {spread (dB)}}]
    set columns {{input (dBm)}}
    dict set facts compressionCorners {tt ss_cold ff_hot_lowv}
    foreach corner [dict get $facts compressionCorners] {
        foreach {range name} $ranges {
            lappend columns "$corner $name"
        }
    }
    dict set facts compression [recordTable $records/linearity.md {Compression curves of the model} $columns]
    dict set facts points [recordTable $records/linearity.md {Transistor points} \
            {corner range {input (dBm)} {transistors (dB)} {model (dB)} {difference (dB)}}]
    dict set facts expansion [recordTable $records/linearity.md {Compression point, IIP3 and expansion} \
            {corner range {model input P1dB (dBm)} {model IIP3 (dBm)} {transistor IIP3 (dBm)}
             {largest expansion, model (dB)} {largest expansion, transistors (dB)}}]
    dict set facts ratings [recordTable $records/linearity.md {Largest input inside the device ratings} \
            {range corner {largest input (dBm)} {limiting device} voltage {rating (V)}}]
    dict set facts process [recordTable $records/process-mc.md {Gain over the statistical libraries} \
            {point figure samples {least (dB)} {greatest (dB)} {sigma (dB)}}]
    return $facts
}

# PAGE
proc table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

proc figureLine {facts file caption command} {
    return "!\[$caption\]([dict get $facts folder]/$file)\n\n*$caption.* Made from $command."
}

proc span {values} {
    set least [tcl::mathfunc::min {*}$values]
    set greatest [tcl::mathfunc::max {*}$values]
    return [list $least $greatest]
}

proc extracted {facts} {
    set drawn [dict get $facts netlists drawn]
    if {![llength $drawn]} {
        return schematic
    }
    return [expr {$drawn eq "core" ? "extracted core" : "extracted cells"}]
}

proc pageOpening {facts} {
    set lines [list "# caustab datasheet" ""]
    lappend lines "Generated by `make datasheet` (tools/datasheet.tcl) from the runs A and B and\
            the records listed at the end, with its plots in [dict get $facts folder]/. Edit the\
            generator and its inputs, not this page."
    set command [dict get $facts valuesCommand]
    set verdict [dict get $facts verdict]
    if {$verdict eq ""} {
        lappend lines "" "The results come from `$command`, which is not a sign-off and gives no verdict."
    } else {
        lappend lines "" "The results come from the last `$command`, whose verdict was SIGNOFF $verdict."
    }
    set covered [dict get $facts valuesCorners]
    set missing [lmap corner [dict get $facts cornerNames] {expr {$corner in $covered ? [continue] : $corner}}]
    if {[llength $missing]} {
        lappend lines "That run covers [join $covered { and }] only, not [join $missing {, }], so its least\
                and greatest values are not those of every corner."
    }
    lappend lines "" [string trim [dict get $facts introduction]] "" "```" [dict get $facts diagram] "```" ""
    lappend lines "## Ports" "" [table {port direction function} [lmap row [dict get $facts ports] {
        list [dict get $row port] [dict get $row direction] [dict get $row function]
    }]] ""
    return $lines
}

proc pageConditions {facts} {
    set cornerList [dict get $facts cornerList]
    lassign [span [lmap entry $cornerList {lindex $entry 1}]] lowSupply highSupply
    lassign [span [lmap entry $cornerList {lindex $entry 2}]] lowTemp highTemp
    if {![regexp -line {^\.param rext_value=(\S+)} [readFile bench/fixture.sp] -> rext]} {
        error "bench/fixture.sp has no rext_value"
    }
    set rows [list \
        [list "supply, VDD to VSS" "$lowSupply to $highSupply V"] \
        [list "temperature" "$lowTemp to $highTemp C"] \
        [list "REXT" "[string map {k " kohm"} $rext] 0.1% to VSS, with up to 20 pF of pad and board capacitance"] \
        [list "MODE, high range" "at VDD"] \
        [list "MODE, low range" "at VSS"] \
        [list "MODE pull-up" "a 0.15 um by 10 um PMOS from VDD"] \
        [list "source" "50 ohm differential"] \
        [list "load" "the mixers' switch-quad gates, four sg13_lv_nmos of 10 um by 0.13 um (two fingers) on each output, with drains and sources at 0.6 V"]]
    foreach range {high low} {
        set worst ""
        foreach row [recordSelect [dict get $facts ratings] range $range] {
            if {$worst eq "" || [recordNumber $row {largest input (dBm)}] < [recordNumber $worst {largest input (dBm)}]} {
                set worst $row
            }
        }
        if {$worst eq ""} {
            error "[dict get $facts records]/linearity.md: no $range-range row under the device ratings"
        }
        set corner [dict get $worst corner]
        set index [lsearch -exact -index 0 $cornerList $corner]
        if {$index < 0} {
            error "[dict get $worst @where]: $corner is not a corner of [dict get $facts config]"
        }
        set terminals {VGS gate-to-source VGD gate-to-drain VGB gate-to-bulk VDS drain-to-source
                       VDB drain-to-bulk VSB source-to-bulk}
        set voltage [dict get $worst voltage]
        if {![dict exists $terminals $voltage]} {
            error "[dict get $worst @where]: unknown terminal voltage \"$voltage\""
        }
        lappend rows [list "largest input, $range range" [format \
                "%s dBm available; beyond it, at %s (%s C, %s V), the %s voltage of %s exceeds its %s V rating" \
                [number [recordNumber $worst {largest input (dBm)}]] $corner [lindex $cornerList $index 2] \
                [lindex $cornerList $index 1] [dict get $terminals $voltage] [dict get $worst {limiting device}] \
                [dict get $worst {rating (V)}]]]
    }
    set lines [list "## Operating conditions" ""]
    lappend lines "MODE is a CMOS input of the VDD domain, driven to either rail. The benches\
            drive it through 1 kohm with 1 ns edges, and its weak pull-up holds an open pin in the\
            high range. The REXT capacitance was run at 1, 5 and 20 pF at ss_cold and ff_hot_lowv\
            (runs/bias-rext-load.md). The largest input is the least over the corners in\
            [recordCitation $facts linearity.md], section Largest input inside the device ratings." ""
    lappend lines [table {condition value} $rows] ""
    return $lines
}

proc pageResults {facts} {
    set config [dict get $facts config]
    set values [dict get $facts values]
    set netlists [dict get $facts netlists]
    set extracted [extracted $facts]
    set lines [list "## Results" ""]
    set labels [join [lmap label [dict get $facts labels] {format `%s` $label}] { or }]
    if {[llength [dict get $netlists drawn]] && [llength [dict get $netlists schematic]]} {
        lappend lines "Each transistor row runs with the [join [dict get $netlists drawn] {, }] extracted\
                from its layout (its layout key in $config), [join [dict get $netlists inside] {, }]\
                included, while [join [dict get $netlists schematic] {, }], the top level, the coils\
                and the bench fixture stay schematics. signoff's values.csv labels every row\
                $labels in its netlist column because some cells stay schematic. The model row\
                compares the real-number model with the same circuit."
    } elseif {[llength [dict get $netlists drawn]]} {
        lappend lines "Each transistor row runs with every cell of $config extracted from its layout\
                ([join [dict get $netlists drawn] {, }], with [join [dict get $netlists inside] {, }]\
                inside the core), while the top level's coils, MIM capacitors and routes and the\
                bench fixture are SPICE. signoff's values.csv labels every row $labels in its netlist\
                column. The model row compares the real-number model with the same circuit."
    } else {
        lappend lines "No cell of $config has a layout, so every transistor row runs on schematics."
    }
    lappend lines "" "Least and greatest are over every corner, supply, temperature and sample at which\
            the row runs in run A. Typical is tt, 27 C and 1.2 V. The margin is the distance from\
            the worst value to a binding limit." ""

    set rows {}
    set margins {}
    foreach spec [configBlocks $config spec] {
        set name [dict get $spec name]
        set entries [signoffRow $values $name [dict get $facts valuesPath]]
        set figures [summary $entries]
        set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : [lindex $entries 0 2]}]
        set bench [benchOf $config [lindex [split [dict get $spec figure] .] 0]]
        # The model bench compares the real-number model with the circuit;
        # every other bench, the follower's loop included, runs transistors.
        set kind [expr {[dict get $bench name] eq "model" ? "model against the $extracted" : $extracted}]
        set room [margin $spec $figures]
        lappend rows [list [dict get $spec about] [number [dict get $figures least]] \
                [number [dict get $figures typical]] [number [dict get $figures greatest]] $unit \
                [limitText $spec $unit] [number [lindex $room 0]] $kind A]
        if {$room ne ""} {
            lassign $room distance side bound
            lappend margins [list [expr {$distance / max(abs($bound), 1e-12)}] $name \
                    [dict get $figures $side] [dict get $figures ${side}At] $unit [limitText $spec $unit] $distance \
                    [dict get $spec about]]
        }
    }
    lappend lines [table {figure least typical greatest unit limit margin source run} $rows] ""

    # MARGINS
    set missed {}
    set thin {}
    foreach item [lsort -real -index 0 $margins] {
        if {[lindex $item 0] < 0} {
            lappend missed $item
        } elseif {[lindex $item 0] < 0.15} {
            lappend thin $item
        }
    }
    lappend lines "### Margins" ""
    if {[llength $missed]} {
        lappend lines "These rows are missed in run A:" ""
        foreach item $missed {
            lassign $item share name worst where unit limit distance about
            lappend lines "- $about ($name): [number $worst] $unit at $where, against $limit"
        }
        lappend lines ""
    }
    if {[llength $thin]} {
        lappend lines "These rows are met with less than 15% of their limit to spare:" ""
        foreach item $thin {
            lassign $item share name worst where unit limit distance about
            lappend lines "- $about ($name): [number $worst] $unit at $where, against $limit, [number $distance] $unit to spare"
        }
    } else {
        lappend lines "Every binding row is met with at least 15% of its limit to spare."
    }
    lappend lines ""
    return $lines
}

proc pageSpread {facts} {
    set values [dict get $facts values]
    set path [dict get $facts valuesPath]
    set rows {}
    foreach {figure low high goal} {
        "high-range gain" gain gain_peak gain_spread_hi_db
        "low-range gain" gain_lo_floor gain_lo_peak gain_spread_lo_db
        "step" step step ""
    } {
        set least [dict get [summary [signoffRow $values $low $path]] least]
        set greatest [dict get [summary [signoffRow $values $high $path]] greatest]
        set limit ""
        foreach block [configBlocks [dict get $facts config] goal] {
            if {[dict get $block figure] eq $goal && [dict exists $block max]} {
                set limit "at most [dict get $block max] dB"
            }
        }
        lappend rows [list $figure "[number $least] to [number $greatest]" \
                [number [expr {$greatest - $least}]] $limit A]
    }
    set lines [list "## Gain spread" ""]
    lappend lines "The spread over the corners is that of run A, and the specification's stretch\
            spread is 0.9 dB. The process spread over the kit's statistical libraries stands\
            beside it, from [recordCitation $facts process-mc.md] on the\
            [dict get $facts source process-mc.md]." ""
    lappend lines [table {figure "over the corners (dB)" "spread (dB)" limit run} $rows] ""
    lappend lines [table {point figure samples "least (dB)" "greatest (dB)" "spread (dB)" "sigma (dB)"} \
            [lmap row [dict get $facts process] {
        set least [recordNumber $row {least (dB)}]
        set greatest [recordNumber $row {greatest (dB)}]
        list [dict get $row point] [dict get $row figure] [dict get $row samples] [number $least] \
                [number $greatest] [number [expr {$greatest - $least}]] [number [recordNumber $row {sigma (dB)}]]
    }]] ""
    lappend lines [figureLine $facts gain-corners.png \
            "Gain at every corner point in both ranges, from the rows gain and gain_lo_floor" \
            "run A, `[dict get $facts valuesCommand]`"] ""
    return $lines
}

proc pageCurves {facts} {
    set command "run B, `[dict get $facts curvesCommand]`"
    set lines [list "## Gain, noise and match against frequency" ""]
    lappend lines "The curves come from run B at [join [dict get $facts curveCorners] {, }], each at its\
            own supply and temperature, on the [extracted $facts]. Solid lines are the high range and\
            dashed lines the low range." ""
    lappend lines [figureLine $facts gain-frequency.png "Gain against frequency in both ranges" $command] ""
    lappend lines [figureLine $facts noise-match.png "Noise figure and S11 over the band in both ranges" $command] ""
    return $lines
}

proc pageSheet {facts} {
    set lines [list "## Sheet resistance" ""]
    lappend lines "The series and shunt damping resistors are built from one rppd unit, so the load\
            at 2.44 GHz has no first-order dependence on the sheet resistance. The sweep scales the\
            sheet by plus and minus 20% and compares the compensated load with a plain shunt, from\
            [recordCitation $facts rsh-sweep.md] on the [dict get $facts source rsh-sweep.md]." ""
    lappend lines [table {load corner range "least (dB)" "greatest (dB)" "spread (dB)"} \
            [lmap row [dict get $facts sheetSpread] {
        list [dict get $row load] [dict get $row corner] [dict get $row range] \
                [number [recordNumber $row {least (dB)}]] [number [recordNumber $row {greatest (dB)}]] \
                [number [recordNumber $row {spread (dB)}]]
    }]] ""
    lappend lines [figureLine $facts sheet-resistance.png "Gain over the rppd sheet resistance" \
            [recordCitation $facts rsh-sweep.md]] ""
    return $lines
}

proc pageLinearity {facts} {
    set lines [list "## Linearity" ""]
    lappend lines "The compression curves are the model's, with transistor points on the\
            [dict get $facts source linearity.md] beside them, from [recordCitation $facts linearity.md].\
            Each transistor point is drawn at the model's curve plus its own difference from the\
            model. The gain expands before it compresses, and the largest expansion at each corner\
            is given below. A P1dB of `none to 0 dBm` means that the model does not compress by\
            1 dB up to 0 dBm." ""
    set gaps {}
    foreach row [dict get $facts expansion] {
        if {[dict get $row {transistor IIP3 (dBm)}] ne "-"} {
            lappend gaps [expr {[recordNumber $row {model IIP3 (dBm)}] - [recordNumber $row {transistor IIP3 (dBm)}]}]
        }
    }
    if {[llength $gaps] == 0} {
        error "[dict get $facts records]/linearity.md: no transistor IIP3"
    }
    lassign [span $gaps] least greatest
    if {$least >= 0} {
        set against "reads [number $least] to [number $greatest] dB above"
    } elseif {$greatest <= 0} {
        set against "reads [number [expr {-$greatest}]] to [number [expr {-$least}]] dB below"
    } else {
        set against "reads from [number [expr {-$least}]] dB below to [number $greatest] dB above"
    }
    lappend lines "The model's IIP3 is that of its law, which is fitted to single tones and follows\
            their compression, not the two-tone intermodulation of the transistors: in the high range\
            it $against the transistors' IIP3. For\
            intermodulation a system simulation takes the model's output iip3_hi_dbm instead, the\
            IIP3 that the model bench measures on the transistors at the same corner with tones at\
            2.44 and 2.48 GHz." ""
    lappend lines [table {corner range "P1dB, model (dBm)" "IIP3, model (dBm)" "IIP3, transistors (dBm)"
            "largest expansion, model (dB)" "largest expansion, transistors (dB)"} \
            [lmap row [dict get $facts expansion] {
        list [dict get $row corner] [dict get $row range] [dict get $row {model input P1dB (dBm)}] \
                [dict get $row {model IIP3 (dBm)}] [dict get $row {transistor IIP3 (dBm)}] \
                [dict get $row {largest expansion, model (dB)}] [dict get $row {largest expansion, transistors (dB)}]
    }]] ""
    lappend lines [figureLine $facts compression.png "Gain change against input power, model and transistors" \
            [recordCitation $facts linearity.md]] ""
    return $lines
}

proc pageModel {facts} {
    set model [dict get $facts model]
    set errors [lmap row $model {recordNumber $row {error (dB)}}]
    set worst [lindex $model [lsearch -exact -real $errors [tcl::mathfunc::max {*}$errors]]]
    set lines [list "## Model" ""]
    lappend lines "model/caustab.sv computes the gain from Gd and Z_L of each range, which the model\
            bench fits at each corner on the [dict get $facts source model.md]. Its gain agrees with\
            the transistors within [number [recordNumber $worst {error (dB)}]] dB, worst at\
            [dict get $worst corner] in the [dict get $worst range] range, from\
            [recordCitation $facts model.md]." ""
    lappend lines [table {corner range "model (dB)" "transistors (dB)" "difference (dB)"} [lmap row $model {
        list [dict get $row corner] [dict get $row range] [number [recordNumber $row {model (dB)}]] \
                [number [recordNumber $row {transistors (dB)}]] [number [recordNumber $row {error (dB)}]]
    }]] ""
    return $lines
}

proc pageTransients {facts} {
    set command "run B, `[dict get $facts curvesCommand]`"
    set lines [list "## Start-up and MODE change" ""]
    lappend lines "The supply ramps from 0 V to the corner's VDD in 10 us and the bias starts on its\
            own. A MODE edge switches five cascode units a side through bias_dist's follower. With\
            a -30 dBm tone, the output is within 0.1 dB of its final amplitude after the times below,\
            from [recordCitation $facts mode-change.md] on the [dict get $facts source mode-change.md]." ""
    lappend lines [table {corner edge "tone within 0.1 dB (us)" "bias within 1% (us)"} \
            [lmap row [dict get $facts modeTone] {
        list [dict get $row corner] [dict get $row edge] [number [recordNumber $row {tone within 0.1 dB (us)}]] \
                [number [recordNumber $row {bias within 1% (us)}]]
    }]] ""
    lappend lines [figureLine $facts startup.png "Supply and supply current during the ramp" $command] ""
    lappend lines [figureLine $facts mode-change.png "MODE, supply current and cascode line through a MODE change" \
            $command] ""
    return $lines
}

proc pageDrawn {facts} {
    set drawn [dict get $facts drawnCells]
    set schematic [dict get $facts netlists schematic]
    set lines [list "## Drawn cells" ""]
    set names [lmap cell [dict get $drawn cells] {dict get $cell name}]
    set listed [expr {[llength $names] > 1 ? "[join [lrange $names 0 end-1] {, }] and [lindex $names end]" : $names}]
    lappend lines "The cells $listed are drawn in Magic Tcl, one script a cell (layout/CELL.tcl), and\
            each is signed off in a configuration of its own (signoff/CELL.toml) with DRC, LVS, its LEF\
            abstract and its locked row on the extracted cell and core."
    if {[llength $schematic]} {
        lappend lines "[join $schematic {, }] [expr {[llength $schematic] > 1 ? "stay" : "stays"}] schematic."
    } else {
        lappend lines "No cell of the LNA stays schematic."
    }
    lappend lines "The coils, the top level's MIM capacitors (DC blocks, tank and Rpar decoupling) and the\
            routes between the cells are not drawn and stay the estimates of spice/caustab.sp and\
            spice/coils.sp. An integrator places each cell from its LEF (build/lef/CELL.lef, written by\
            `make layout`) and the whole LNA from the symbol xschem/caustab.sym." ""
    set rows {}
    set cellMim 0.0
    foreach cell [dict get $drawn cells] {
        set name [dict get $cell name]
        set cellMim [expr {$cellMim + [dict get $cell mim]}]
        lappend rows [list $name [format %.0f [dict get $cell area]] [format %.0f [dict get $cell mim]] \
                [format %.0f [dict get $cell wiring]] "`signoff run signoff/$name.toml` (SIGNOFF [dict get $cell verdict])"]
    }
    lappend lines [table {cell "area (um2)" "MIM in the cell (um2)" "extracted wiring (fF)" run} $rows] ""
    set topMim [dict get $drawn topMim]
    lappend lines "The drawn cells hold [format %.0f $cellMim] um2 of MIM and the top level\
            [format %.0f $topMim] um2, [format %.0f [expr {$cellMim + $topMim}]] um2 in all, counted\
            from the extracted netlists and spice/caustab.sp. No MIM device is larger than the kit's\
            5625 um2." ""
    foreach name $names {
        lappend lines [figureLine $facts $name-layout.png "The drawn $name" "`make layout-plot`"] ""
    }
    return $lines
}

proc pageRuns {facts} {
    global recordNames
    set verdict [dict get $facts verdict]
    set lines [list "## Runs" ""]
    lappend lines "- A: `[dict get $facts valuesCommand]`\
            ([expr {$verdict eq "" ? "not a sign-off" : "SIGNOFF $verdict"}]), read from [dict get $facts valuesPath]"
    lappend lines "- B: `[dict get $facts curvesCommand]`"
    foreach name $recordNames {
        lappend lines "- [recordCitation $facts $name]"
    }
    lappend lines ""
    return $lines
}

# MAIN
proc main {arguments} {
    if {[llength $arguments] != 8} {
        error "usage: tclsh tools/datasheet.tcl CONFIG VALUES VALUES_COMMAND CURVES CURVES_COMMAND RECORDS OUT DOC"
    }
    lassign $arguments config valuesDirectory valuesCommand curves curvesCommand records out doc

    # INPUTS
    set facts [readRecords $records]
    set cornerList [corners $config]
    set cornerNames [lmap entry $cornerList {lindex $entry 0}]
    dict set facts config $config
    dict set facts cornerList $cornerList
    dict set facts cornerNames $cornerNames
    dict set facts netlists [netlistSource $config]
    dict set facts drawnCells [drawnCells [dict get $facts netlists drawn] spice/caustab.sp]
    dict set facts records $records
    dict set facts folder [file tail $doc]
    dict set facts plots [file join $out plots]

    set valuesPath [file join $valuesDirectory spec values.csv]
    set values [signoffValues $valuesPath]
    dict set facts values $values
    dict set facts valuesPath $valuesPath
    dict set facts valuesCommand $valuesCommand
    set verdict ""
    set reportPath [file join $valuesDirectory report.json]
    if {[file isfile $reportPath]} {
        set report [json::json2dict [readFile $reportPath]]
        if {![dict exists $report verdict]} {
            error "$reportPath has no verdict"
        }
        set verdict [dict get $report verdict]
    }
    dict set facts verdict $verdict
    set covered {}
    set labels {}
    dict for {row entries} $values {
        foreach entry $entries {
            set corner [dict get [place [lindex $entry 0]] corner]
            if {$corner ni $covered} {
                lappend covered $corner
            }
            if {[lindex $entry 3] ni $labels} {
                lappend labels [lindex $entry 3]
            }
        }
    }
    dict set facts valuesCorners $covered
    dict set facts labels $labels

    set at [lsearch -exact $curvesCommand --corner]
    if {$at < 0} {
        error "the curve command names no --corner: $curvesCommand"
    }
    dict set facts curves $curves
    dict set facts curvesCommand $curvesCommand
    dict set facts curveCorners [split [lindex $curvesCommand [expr {$at + 1}]] ,]
    foreach corner [dict get $facts curveCorners] {
        set index [lsearch -exact $cornerNames $corner]
        if {$index < 0} {
            error "curve corner $corner is not a corner of $config"
        }
        dict set facts cornerTemp $corner [lindex $cornerList $index 2]
    }

    set readme [readFile README.md]
    if {![regexp {^# caustab\n\n(.*?)\n```\n(.*?)\n```} $readme -> introduction diagram]} {
        error "README.md has no introduction and block diagram under its title"
    }
    dict set facts introduction $introduction
    dict set facts diagram $diagram
    dict set facts ports [recordTable README.md Ports {port direction function}]

    # PLOTS
    file delete -force [dict get $facts plots]
    file mkdir [dict get $facts plots]
    foreach step {plotFrequency plotNoise plotCorners plotSheet plotCompression plotStartup plotMode copyLayout} {
        $step $facts
    }

    # PAGE
    set lines {}
    foreach step {pageOpening pageConditions pageResults pageSpread pageCurves pageSheet pageLinearity
            pageModel pageTransients pageDrawn pageRuns} {
        lappend lines {*}[$step $facts]
    }
    set markdown [file join $out datasheet.md]
    set channel [open $markdown w]
    puts -nonewline $channel [join $lines \n]
    close $channel

    # INSTALL
    file mkdir $doc
    foreach old [glob -nocomplain -directory $doc *.png] {
        file delete $old
    }
    foreach new [glob -directory [dict get $facts plots] *.png] {
        file copy -force $new $doc
    }
    file copy -force $markdown $doc.md
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {main $::argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
