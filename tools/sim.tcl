# signoff sim for the recorded-sweep tools, and the files and figures of its runs.
# signoff sim exits 1 when a row is missed, which is a result to record;
# any other failure stops the record.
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

proc readFile {path} {
    if {![file isfile $path]} {
        error "missing $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Figures that a bench printed, as 'name = number' lines of its log.
proc figures {path} {
    set values {}
    foreach line [split [readFile $path] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$path: $name is not a number: $value"
            }
            dict set values $name $value
        }
    }
    return $values
}

proc figure {values name path} {
    if {![dict exists $values $name]} {
        error "$path has no $name"
    }
    return [dict get $values $name]
}

# The folder of one run, found by its corner and, where the row sweeps
# them, by its supply and temperature.
proc runFolder {base bench corner} {
    set folders [glob -nocomplain -directory [file join $base spec $bench] -type d "$corner*"]
    set folders [lsearch -all -inline -regexp $folders "/${corner}(_temp_\[^/\]*)?$"]
    if {[llength $folders] != 1} {
        error "expected one $bench run at $corner in $base, found [llength $folders]"
    }
    return [lindex $folders 0]
}
