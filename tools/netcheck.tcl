# Nets that the benches name inside a drawn cell, checked in its extracted
# netlist. Magic keeps only labelled nets, so a net that is not labelled in
# the drawn cell comes out under a made-up name, and a start point or probe
# on it would be dropped or stop the run.
#
# usage: tclsh tools/netcheck.tcl TOP.sp EXTRACTED_DIR CELL ...
# TOP.sp gives each instance's cell; every deck under bench/ is read for
# hierarchical names whose last two parts are x<instance>.<net>. The
# command benches' scripts are not read, because they name nets that they
# add to their own copies of the netlist (the follower's vpass_loop).

proc fail {message} {
    puts stderr "netcheck: $message"
    exit 1
}

if {[llength $argv] < 3} {
    fail "usage: tclsh tools/netcheck.tcl TOP.sp EXTRACTED_DIR CELL ..."
}
set cells [lassign $argv top extracted]

proc readFile {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# INSTANCES OF THE TOP LEVEL
# A subcircuit instance's cell is its last field that holds no '='.
set instances [dict create]
foreach line [split [readFile $top] \n] {
    set fields [regexp -all -inline {\S+} $line]
    if {![string match -nocase x* [lindex $fields 0]]} continue
    set cell {}
    foreach field [lrange $fields 1 end] {
        if {[string first = $field] < 0} {set cell $field}
    }
    dict set instances [string tolower [lindex $fields 0]] [string tolower $cell]
}

# NETS THAT THE BENCHES NAME
set wanted [dict create]
set benches [lsort [glob -nocomplain -types f bench/*.sp]]
if {![llength $benches]} {
    fail "no decks under bench/"
}
foreach path $benches {
    set text [string tolower [readFile $path]]
    foreach name [regexp -all -inline {\mx[a-z0-9_]+(?:\.[a-z0-9_]+)+} $text] {
        set instance [lindex [split $name .] end-1]
        set net [lindex [split $name .] end]
        if {![dict exists $instances $instance]} continue
        dict set wanted [dict get $instances $instance] $net [file tail $path]
    }
}

# EACH DRAWN CELL
set missing 0
foreach cell $cells {
    if {![dict exists $wanted $cell]} {
        puts "$cell: no bench names a net inside it"
        continue
    }
    set path [file join $extracted $cell.spice]
    set nets [dict create]
    foreach line [split [string tolower [readFile $path]] \n] {
        if {[regexp {^\s*[*+]} $line]} continue
        foreach field [regexp -all -inline {\S+} $line] {
            if {[string first = $field] < 0} {dict set nets $field 1}
        }
    }
    set found {}
    dict for {net source} [dict get $wanted $cell] {
        if {[dict exists $nets $net]} {
            lappend found $net
        } else {
            puts stderr "netcheck: $cell: net $net, named in bench/$source, is not in $path"
            incr missing
        }
    }
    puts "$cell: [llength $found] named nets found: [lsort $found]"
}
if {$missing} {
    fail "$missing named nets missing; label them on drawn metal in layout/CELL.tcl"
}
