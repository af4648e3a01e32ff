# signoff sim for the recorded-sweep tools (tools/corners.tcl and
# tools/record.tcl). signoff sim exits 1 when a row is missed, which is a
# result to record; any other failure stops the record.
# Returns {met OUTPUT} or {missed OUTPUT}.
proc signoffSim {command} {
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS" || [lindex $code 2] != 1} {
            error "failed: [join $command]\n[lindex [split $output \n] end]"
        }
        return [list missed $output]
    }
    return [list met $output]
}
