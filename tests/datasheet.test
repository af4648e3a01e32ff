package require tcltest 2.5
namespace import ::tcltest::*

set ownScratch ""
if {"-tmpdir" ni $argv} {
    set ownScratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
            caustab-datasheet-[pid]]
    file mkdir $ownScratch
    lappend argv -tmpdir $ownScratch
}
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools datasheet.tcl]

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# S11
test datasheet-s11-1 {100 and 25 ohm both reflect a third of the wave} -body {
    list [within [reflectionDb 100 0 50] -9.5424 1e-4] [within [reflectionDb 25 0 50] -9.5424 1e-4]
} -result {1 1}

test datasheet-s11-2 {a reactive part counts} -body {
    within [reflectionDb 50 50 50] [expr {20 * log10(50 / hypot(100, 50))}] 1e-9
} -result 1

test datasheet-s11-3 {a short reflects everything} -body {
    within [reflectionDb 0 0 50] 0 1e-12
} -result 1

test datasheet-s11-4 {a perfect match has no finite S11} -body {
    reflectionDb 50 0 50
} -returnCodes error -match glob -result {*no finite S11*}

# LEAST, TYPICAL, GREATEST
test datasheet-summary-1 {least and greatest in either order} -body {
    set one [summary {{{ss_cold temp=85 vdd=1.08} 17.4} {{tt temp=27 vdd=1.2} 17.8} {{ff_hot_lowv temp=-40 vdd=1.32} 18.1}}]
    set two [summary {{{ff_hot_lowv temp=-40 vdd=1.32} 18.1} {{tt temp=27 vdd=1.2} 17.8} {{ss_cold temp=85 vdd=1.08} 17.4}}]
    list [dict get $one least] [dict get $one leastAt] [dict get $one greatest] [dict get $one typical] \
            [expr {$one eq $two}]
} -result {17.4 {ss_cold temp=85 vdd=1.08} 18.1 17.8 1}

test datasheet-summary-2 {a sample at tt is not typical, and no typical entry leaves it blank} -body {
    dict get [summary {{{tt sample 1} 0.03} {{tt sample 2} 0.01}}] typical
} -result {}

test datasheet-summary-3 {typical is tt at 27 C and 1.2 V, or tt at its own point} -body {
    list [typical tt] [typical {tt temp=27 vdd=1.2}] [typical {tt temp=27.0 vdd=1.20}] \
            [typical {tt temp=85 vdd=1.2}] [typical {tt temp=27 vdd=1.08}] [typical ss_cold] \
            [typical {tt, sigma of 30 samples}] [typical {ff_cold_slowpass temp=-40 vdd=1.08 sample 13}]
} -result {1 1 1 0 0 0 1 0}

test datasheet-summary-4 {no entries is an error} -body {
    summary {}
} -returnCodes error -result {no entries}

# LIMITS AND MARGINS
test datasheet-margin-1 {a lower bound counts from the least value} -body {
    lassign [margin {min 17} {least 17.35 greatest 18.0}] distance side bound
    list [within $distance 0.35 1e-12] $side $bound
} -result {1 least 17}

test datasheet-margin-2 {an upper bound counts from the greatest value} -body {
    lassign [margin {max 10} {least 7.4 greatest 9.53}] distance side bound
    list [within $distance 0.47 1e-12] $side $bound
} -result {1 greatest 10}

test datasheet-margin-3 {a band takes the nearer bound, from either side} -body {
    set low [margin {min 7.5 max 10.5} {least 8.4 greatest 8.7}]
    set high [margin {min 7.5 max 10.5} {least 9.0 greatest 10.2}]
    list [within [lindex $low 0] 0.9 1e-12] [lindex $low 1] [within [lindex $high 0] 0.3 1e-12] [lindex $high 1]
} -result {1 least 1 greatest}

test datasheet-margin-4 {a missed row has a negative margin} -body {
    within [lindex [margin {max 0.3} {least 0.1 greatest 0.35}] 0] -0.05 1e-12
} -result 1

test datasheet-margin-5 {a stretch row has none} -body {
    margin {max 3 stretch true} {least 2 greatest 2.5}
} -result {}

test datasheet-limit-1 {bounds and their unit} -body {
    list [limitText {min 7.5 max 10.5} dB] [limitText {max 3 stretch true} dB] [limitText {min 1} ""] \
            [limitText {max 99 stretch true} dB] [limitText {stretch true} dBm]
} -result {{at least 7.5 dB, at most 10.5 dB} {at most 3 dB (stretch)} {at least 1} {none, recorded} {none, recorded}}

# PLACES
test datasheet-place-1 {corner, temperature, supply and sample} -body {
    list [place {ff_cold_slowpass temp=-40 vdd=1.08 sample 13}] [place tt]
} -result {{corner ff_cold_slowpass temp -40 vdd 1.08 sampled 1} {corner tt temp {} vdd {} sampled 0}}

# SOURCE FROM THE CONFIGURATION
makeFile [join {
    {include = "limits.toml"}
    {[library]}
    {cells = ["core", "bias", "unit"]}
    {schematic = "build/{cell}.spice"}
    {[[cell]]}
    {name = "core"}
    {layout = "core.gds"}
    {schematic = "SCHEMATIC"}
    {[[bench]]}
    {name = "ac"}
    {deck = "ac.sp"}
} \n] config.toml
makeFile [join {
    {no_liberty = "its [[spec]] rows judge it"}
    {[[corner]]}
    {name = "tt"}
    {vdd = 1.2}
    {temp = 27}
    {[[spec]]}
    {name = "gain"}
    {figure = "ac.gain_db"}
    {min = 17}
} \n] limits.toml
makeFile [join {
    {.subckt core a b}
    {XU1 a b unit w=1u}
    {XU2 b a unit}
    {.ends}
} \n] core.sp

proc inScratch {script} {
    set here [pwd]
    cd [temporaryDirectory]
    set code [catch {uplevel 1 $script} result]
    cd $here
    return -code $code $result
}

test datasheet-source-1 {drawn, inside and schematic cells} -body {
    inScratch {
        set text [string map {SCHEMATIC core.sp} [readFile config.toml]]
        set channel [open config.toml w]
        puts $channel $text
        close $channel
        netlistSource config.toml
    }
} -result {drawn core inside unit schematic bias}

test datasheet-source-2 {blocks of an included file, and a marker inside a string is no block} -body {
    inScratch {
        list [llength [configBlocks config.toml spec]] [dict get [lindex [configBlocks config.toml spec] 0] min] \
                [corners config.toml]
    }
} -result {1 17 {{tt 1.2 27}}}

test datasheet-source-3 {a bench that the configuration lacks is an error} -body {
    inScratch {benchOf config.toml noise}
} -returnCodes error -match glob -result {*has no bench noise}

# MIM AREA

test datasheet-mim-1 {extracted sizes in um and schematic sizes in m both count} -body {
    set path [makeFile "* cells\nX2 outp tp cap_cmim l=7.8u w=7.8u\nXC1 vdd pg cap_cmim w=60e-6 l=60e-6 m=1\nXR1 a b vss rppd w=3u l=18u\n" mim.spice]
    within [mimArea $path] [expr {7.8 * 7.8 + 3600}] 1e-6
} -result 1

test datasheet-mim-2 {a MIM line without its size is an error} -body {
    mimArea [makeFile "XC1 a b cap_cmim m=1\n" mimbad.spice]
} -returnCodes error -match glob -result {*without w and l*}

cleanupTests
if {$ownScratch ne ""} {
    file delete -force $ownScratch
}
