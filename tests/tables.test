package require tcltest 2.5
namespace import ::tcltest::*

set ownScratch ""
if {"-tmpdir" ni $argv} {
    set ownScratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
            caustab-tables-[pid]]
    file mkdir $ownScratch
    lappend argv -tmpdir $ownScratch
}
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools tables.tcl]

# RECORDS
# The second section's table must never be read as the first's, and its
# columns come in another order.
makeFile [join {
    "# A record"
    ""
    "## Gain"
    ""
    "Some words."
    ""
    "| corner | range | gain (dB) |"
    "|---|---|---|"
    "| tt | high | 17.82 |"
    "| ss_cold | low | -9.3e0 |"
    ""
    "| corner | step (dB) |"
    "|---|---|"
    "| tt | 8.51 |"
    ""
    "## Match"
    ""
    "| S11 (dB) | corner |"
    "|---|---|"
    "| -21.2 | tt |"
} \n] known.md
makeFile [join {
    "## Gain"
    ""
    "| corner | range | gain (dB) |"
    "|---|---|---|"
    "| tt | high | 17.82 |"
    "| ss_cold | low | 9,3 |"
    "| ff_hot_lowv | high |"
} \n] garbled.md

proc known {heading columns} {
    recordTable [file join [temporaryDirectory] known.md] $heading $columns
}

test tables-record-1 {rows of the named section, by column name} -body {
    set rows [known Gain {corner {gain (dB)}}]
    list [llength $rows] [dict get [lindex $rows 0] corner] [recordNumber [lindex $rows 0] {gain (dB)}] \
            [recordNumber [lindex $rows 1] {gain (dB)}]
} -result {2 tt 17.82 -9.3}

test tables-record-2 {the table holding every column is chosen within a section} -body {
    set rows [known Gain {{step (dB)}}]
    list [llength $rows] [recordNumber [lindex $rows 0] {step (dB)}]
} -result {1 8.51}

test tables-record-3 {the next section's table is not read} -body {
    known Gain {{S11 (dB)}}
} -returnCodes error -match glob -result {*no column "S11 (dB)"*}

test tables-record-4 {columns in another order} -body {
    recordNumber [lindex [known Match {corner {S11 (dB)}}] 0] {S11 (dB)}
} -result -21.2

test tables-record-5 {a row is selected by its cells} -body {
    set rows [recordSelect [known Gain {corner range {gain (dB)}}] corner ss_cold range low]
    list [llength $rows] [recordNumber [lindex $rows 0] {gain (dB)}]
} -result {1 -9.3}

test tables-record-6 {a row says where it stands} -body {
    dict get [lindex [known Gain corner] 1] @where
} -match glob -result {*known.md:10}

makeFile [join {
    "# caustab MODE change with a tone"
    ""
    "| corner | edge | tone within 0.1 dB (us) |"
    "|---|---|---|"
    "| tt | high to low | 0.200 |"
} \n] titled.md

test tables-record-7 {a record without sections is read under its title} -body {
    set rows [recordTable [file join [temporaryDirectory] titled.md] {caustab MODE change with a tone} \
            {corner {tone within 0.1 dB (us)}}]
    list [llength $rows] [recordNumber [lindex $rows 0] {tone within 0.1 dB (us)}]
} -result {1 0.2}

test tables-missing-record {a missing record is an error} -body {
    recordTable [file join [temporaryDirectory] absent.md] Gain corner
} -returnCodes error -match glob -result {*absent.md is missing}

test tables-missing-heading {a missing heading is an error} -body {
    known Noise corner
} -returnCodes error -match glob -result {*no section "## Noise"}

test tables-missing-column {a missing column is an error} -body {
    known Gain {corner {peak (GHz)}}
} -returnCodes error -match glob -result {*no column "peak (GHz)"*}

test tables-garbled-number {a garbled number is an error} -body {
    set rows [recordTable [file join [temporaryDirectory] garbled.md] Gain {corner {gain (dB)}}]
} -returnCodes error -match glob -result {*garbled.md:7: 2 cells under a header of 3}

test tables-garbled-cell {a comma for a decimal point is not a number} -body {
    recordNumber [dict create @where x.md:6 {gain (dB)} 9,3] {gain (dB)}
} -returnCodes error -match glob -result {x.md:6: "gain (dB)" is not a number: "9,3"}

foreach text {- nan Inf {} {none to 0 dBm} 17.8dB} {
    test tables-not-number-$text "\"$text\" is not a number" -body {
        recordNumber [dict create @where x.md:1 value $text] value
    } -returnCodes error -match glob -result {*is not a number*}
}

# SIGNOFF VALUES
makeFile [join {
    row,where,value,unit,netlist
    {gain,tt temp=27 vdd=1.2,17.81727,dB,schematic}
    {gain,ss_cold temp=-40 vdd=1.08,17.81084,dB,schematic}
    {gain_sigma,"tt, sigma of 30 samples",0.134,dB,schematic}
} \n] values.csv
makeFile "row,where,value,unit,netlist\ngain,tt,17.8.1,dB,schematic" values_garbled.csv
makeFile "row,value,unit\ngain,17.8,dB" values_header.csv

test tables-values-1 {rows of values.csv, quoted places included} -body {
    set values [signoffValues [file join [temporaryDirectory] values.csv]]
    list [llength [dict get $values gain]] [lindex [dict get $values gain] 1] \
            [lindex [dict get $values gain_sigma] 0 0]
} -result {2 {{ss_cold temp=-40 vdd=1.08} 17.81084 dB schematic} {tt, sigma of 30 samples}}

test tables-values-missing-row {a row that values.csv lacks is an error} -body {
    set path [file join [temporaryDirectory] values.csv]
    signoffRow [signoffValues $path] nf $path
} -returnCodes error -match glob -result {*values.csv has no row nf}

test tables-values-garbled {a garbled value is an error} -body {
    signoffValues [file join [temporaryDirectory] values_garbled.csv]
} -returnCodes error -match glob -result {*values_garbled.csv:2: the value of gain at tt is not a number*}

test tables-values-header {another header is an error} -body {
    signoffValues [file join [temporaryDirectory] values_header.csv]
} -returnCodes error -match glob -result {*first line*}

test tables-values-missing {a missing values.csv is an error} -body {
    signoffValues [file join [temporaryDirectory] absent.csv]
} -returnCodes error -match glob -result {*absent.csv is missing}

cleanupTests
if {$ownScratch ne ""} {
    file delete -force $ownScratch
}
