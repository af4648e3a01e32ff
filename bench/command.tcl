source [file join [file dirname [info script]] measure.tcl]

set options [list \
    "set num_threads=1" \
    "set sqrnoise" \
    "set wr_singlescale" \
    "set wr_vecnames"]

# RUN FOLDER
proc fail {message} {
    puts stderr "$::benchName: $message"
    exit 1
}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; the $::benchName bench runs under signoff"
    }
    return $::env($name)
}

# Reads where signoff put the header, the netlist and the run folder, and
# moves into that folder.
proc start {name} {
    set ::benchName $name
    set ::root [pwd]
    set ::dir [environment SIGNOFF_DIR]
    set ::header [environment SIGNOFF_HEADER]
    set ::netlist [environment SIGNOFF_NETLIST]
    set ::corner [environment SIGNOFF_CORNER]
    set ::temperature [measure::number [environment SIGNOFF_TEMP] SIGNOFF_TEMP]
    set ::supply [measure::number [environment SIGNOFF_VDD] SIGNOFF_VDD]
    foreach path [list $::dir $::header $::netlist] {
        if {![file exists $path]} {
            fail "$path does not exist"
        }
    }
    cd $::dir
}

# DECKS
# The netlist brings the extracted core and the schematic cells, so the
# core's own schematic is not included here. A bench that alters the cells
# passes its own copy of them as CELLS.
proc deck {name title body {cells ""}} {
    if {$cells eq ""} {
        set cells $::netlist
    }
    set text "$title\n"
    foreach path [list $::header $cells $::root/spice/coils.sp $::root/spice/caustab.sp \
            $::root/bench/fixture.sp] {
        append text ".include $path\n"
    }
    append text "\nVDD vdd 0 {vdd}\n$body.end\n"
    set channel [open $name.sp w]
    puts -nonewline $channel $text
    close $channel
}

proc readText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A run fails on a non-zero exit and on any error that ngspice reports
# while still exiting 0, such as a failed measurement.
proc spice {name} {
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} message]} {
        fail "ngspice failed on $name.sp (see $::dir/$name.log): [lindex [split $message \n] 0]"
    }
    set log [readText $name.log]
    foreach line [split $log \n] {
        if {[regexp -nocase {error|failed|timestep too small|singular matrix|no convergence} $line]} {
            fail "$name.sp: $line"
        }
    }
    return $log
}

# Figures printed by a deck as 'name = number', each exactly once.
proc printed {log names deckName} {
    set figures {}
    foreach name $names {
        set matches [regexp -all -inline -line "^$name = (\\S+)\\s*$" $log]
        if {[llength $matches] != 2} {
            fail "$deckName.sp printed $name [expr {[llength $matches] / 2}] times, expected once"
        }
        dict set figures $name [measure::number [lindex $matches 1] "$deckName $name"]
    }
    return $figures
}

# SINGLE-TONE STAIRCASE
# The envelope of a tone stepped over LEVELS, each the available power from
# the 50 ohm differential source in dBm, as the EMF of one side. A level
# ramps in over 1 ns and holds SETTLE periods before its window of WINDOW
# periods. Returns the envelope, the windows {level start stop} and the end.
proc staircase {levels frequency settlePeriods windowPeriods start} {
    set period [expr {1.0 / $frequency}]
    set envelope [list 0 0]
    if {$start > 0} {
        lappend envelope [format %.9e $start] 0
    }
    set time $start
    set windows {}
    foreach level $levels {
        set amplitude [expr {sqrt(400.0 * 1e-3 * 10.0 ** ($level / 10.0)) / 2.0}]
        lappend envelope [format %.9e [expr {$time + 1e-9}]] [format %.9e $amplitude]
        set windowStart [expr {$time + $settlePeriods * $period}]
        set time [expr {$windowStart + $windowPeriods * $period}]
        lappend envelope [format %.9e $time] [format %.9e $amplitude]
        lappend windows [list $level $windowStart $time]
    }
    return [dict create envelope $envelope windows $windows stop $time]
}

# The large-signal deck around a staircase. SOURCES drive emfp and emfn from
# v(single). It writes vin and vout to NAME.dat, and the voltage of every
# node in NODES to NAME_nodes.dat on the same grid. Trapezoidal at 8 ps with
# reltol 1e-4 reads single-tone gains within 0.02 dB of 4 ps with 1e-5. KLU
# is faster than SPARSE on the drawn cells; it is kept out of the noise
# decks, which it breaks.
proc toneDeck {name title envelope sources modeLevel step stop {nodes {}}} {
    set probes [lmap node $nodes {string cat "v(" $node ")"}]
    set saves [join [list v(inp) v(inn) v(outp) v(outn) {*}$probes]]
    set nodeFile [expr {[llength $nodes] ? "\nwrdata ${name}_nodes.dat [join $probes]" : ""}]
    deck $name $title "
VSINGLE single 0 pwl([join $envelope { }])$sources
VMODE modein 0 {$modeLevel}
XLNA vdd 0 modein emfp emfn inp inn outp outn lna_fixture

.save $saves
.option reltol=1e-4 vntol=1e-9
.options klu

.control
[join $::options \n]
tran [format %.9e $step] [format %.9e $stop] 0 8p
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
linearize [join [list vout vin {*}$probes]]
wrdata $name.dat vin vout$nodeFile
.endc
"
}
