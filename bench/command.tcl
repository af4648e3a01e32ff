# Shared by the command benches, which write their own decks around the
# netlist that signoff supplies and run ngspice themselves.
source [file join [file dirname [info script]] measure.tcl]

set benchName [file rootname [file tail $::argv0]]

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

# RUN SETTINGS
set root [pwd]
set dir [environment SIGNOFF_DIR]
set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set corner [environment SIGNOFF_CORNER]
set temperature [measure::number [environment SIGNOFF_TEMP] SIGNOFF_TEMP]
set supply [measure::number [environment SIGNOFF_VDD] SIGNOFF_VDD]
foreach path [list $dir $header $netlist] {
    if {![file exists $path]} {
        fail "$path does not exist"
    }
}
cd $dir

# DECKS
# The netlist brings the extracted core and the schematic cells, so the
# core's own schematic is not included here.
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

# A run fails on a non-zero exit and on any error that ngspice reports
# while still exiting 0, such as a failed measurement.
proc spice {name} {
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} message]} {
        fail "ngspice failed on $name.sp (see $::dir/$name.log): [lindex [split $message \n] 0]"
    }
    set channel [open $name.log r]
    set log [read $channel]
    close $channel
    foreach line [split $log \n] {
        if {[regexp -nocase {error|failed|timestep too small|singular matrix|no convergence} $line]} {
            fail "$name.sp: $line"
        }
    }
    return $log
}
