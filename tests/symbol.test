package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

# A receiver's schematic places xschem/caustab.sym. Each pin of the case's
# instance carries a label named after the pin, so the netlisted instance
# line shows whether xschem writes the pins in the order of the top level's
# .subckt line. xschem exits 10 on any top-level schematic that is not a
# subcircuit, so the written netlist is judged and not the exit code.

set root [file dirname [file dirname [file normalize [info script]]]]
set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
set output [file join [temporaryDirectory] symbol]
file delete -force $output
file mkdir $output [file join $::env(HOME) .xschem]

proc subcktPorts {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.subckt\\s+$name\\s+(.*)$" $text -> ports]} {
        error "$path has no .subckt $name line"
    }
    return [regexp -all -inline {\S+} $ports]
}

proc instanceLine {} {
    global root rcfile output
    catch {
        exec xschem -n -s -q -x --rcfile $rcfile \
            --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :[file join $root xschem]" \
            -o $output [file join $root tests cases caustab_use.sch] 2>@1
    }
    set path [file join $output caustab_use.spice]
    if {![file exists $path]} {
        error "xschem wrote no netlist of tests/cases/caustab_use.sch"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set found [lsearch -all -inline -regexp $lines {^xlna\s}]
    if {[llength $found] != 1} {
        error "expected one xlna line in $path, found [llength $found]"
    }
    return [regexp -all -inline {\S+} [lindex $found 0]]
}

set ports [subcktPorts [file join $root spice caustab.sp] caustab]

test symbol-1 {the symbol's instance names its pins in the order of the .subckt line} -body {
    instanceLine
} -result [list xlna {*}[lmap port $ports {string cat net_ $port}] caustab]

cleanupTests
