source [file join [file dirname [info script]] command.tcl]

start follower

# LOOP BREAK
# The follower loop closes through the pass device's gate at vpass, a
# labelled net of the drawn bias_dist. The copy of the netlist moves that
# gate to vpass_loop and puts VLOOP and ILOOP at the break, inside bias_dist,
# so the loop is opened for AC only and both sides keep their load. The
# extracted cell has one device a finger, so every PMOS gate on vpass moves.
proc openLoop {text} {
    set lines [split $text \n]
    set start [lsearch -regexp $lines {(?i)^\.subckt\s+bias_dist\s}]
    if {$start < 0} {
        fail "the netlist has no bias_dist subcircuit"
    }
    set stop [lsearch -start $start -regexp $lines {(?i)^\.ends}]
    if {$stop < 0} {
        fail "bias_dist has no .ends"
    }
    set gates {}
    for {set index $start} {$index < $stop} {incr index} {
        set fields [regexp -all -inline {\S+} [lindex $lines $index]]
        if {[string match -nocase x* [lindex $fields 0]] && [lindex $fields 2] eq "vpass"
                && [string match -nocase sg13_lv_pmos [lindex $fields 5]]} {
            lappend gates $index
        }
    }
    if {![llength $gates]} {
        fail "found no PMOS device in bias_dist with its gate on vpass"
    }
    foreach index $gates {
        lset lines $index [regsub {^(\S+\s+\S+\s+)vpass(\s)} [lindex $lines $index] {\1vpass_loop\2}]
    }
    set break [list "VLOOP vpass_loop vpass dc 0 ac {vloop_ac}" "ILOOP 0 vpass dc 0 ac {iloop_ac}"]
    return [join [linsert $lines $stop {*}$break] \n]
}

set channel [open $netlist r]
set opened [openLoop [read $channel]]
close $channel
set channel [open cells_open.spice w]
puts -nonewline $channel $opened
close $channel

# INJECTION RUNS
# One part for both ranges, MODE altered between the analyses. The input
# is terminated by the source resistors and carries no signal.
foreach {injection voltage current} {voltage 1 0 current 0 1} {
    set body "
.param vloop_ac=$voltage iloop_ac=$current
VEP emfp 0 0
VEN emfn 0 0
VMODE modein 0 {vdd}
XLNA vdd 0 modein emfp emfn inp inn outp outn lna_fixture

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"
    foreach range {hi lo} {
        append body "
alter VMODE dc=[expr {$range eq "hi" ? $supply : 0}]
ac dec 20 1e3 1e10
"
        if {$injection eq "voltage"} {
            append body "let vx_re = real(v(xlna.xlna.xdut.xbdist.vpass_loop))
let vx_im = imag(v(xlna.xlna.xdut.xbdist.vpass_loop))
let vy_re = real(v(xlna.xlna.xdut.xbdist.vpass))
let vy_im = imag(v(xlna.xlna.xdut.xbdist.vpass))
wrdata ${injection}_$range.dat vx_re vx_im vy_re vy_im
"
        } else {
            append body "let iloop_re = real(i(v.xlna.xlna.xdut.xbdist.vloop))
let iloop_im = imag(i(v.xlna.xlna.xdut.xbdist.vloop))
wrdata ${injection}_$range.dat iloop_re iloop_im
"
        }
    }
    deck $injection "caustab follower loop bench, $injection injection" "$body.endc\n" cells_open.spice
}

# FIGURES
if {[catch {
    foreach injection {voltage current} {
        spice $injection
    }
    set figures {}
    foreach range {hi lo} {
        set loop [measure::loopGain voltage_$range.dat current_$range.dat]
        set figures [dict merge $figures [measure::phaseMargin $loop loop_$range]]
    }
} message]} {
    fail $message
}
dict set figures phase_margin_deg [expr {min([dict get $figures loop_hi_pm_deg], [dict get $figures loop_lo_pm_deg])}]
dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
