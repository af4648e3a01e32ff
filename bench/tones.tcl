source [file join [file dirname [info script]] command.tcl]

# SETTINGS
# Single-tone levels in dBm of available power from the 50 ohm source. Each
# range takes the model's fitted levels, -20 dBm, which the model was not
# fitted on, and 1 dB steps where the output nears the device ratings.
set frequency 2.44e9
set levels {
    hi {-30 -20 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0}
    lo {-30 -20 -10 -8 -6 -5 -4 -3 -2 -1 0 1 2 3 4}
}
set settlePeriods 8
set windowPeriods 5

start tones

# A check of the settling runs one level in both ranges (--at level=L) and
# holds it longer (--at settle=N periods).
foreach {name variable} {SIGNOFF_LEVEL level SIGNOFF_SETTLE settlePeriods} {
    if {[info exists env($name)]} {
        if {![string is integer -strict $env($name)]} {
            fail "$name must be a whole number, got \"$env($name)\""
        }
        set $variable $env($name)
    }
}
if {[info exists level]} {
    set levels [dict create hi $level lo $level]
}
puts [format "supply_v = %.6g" $supply]
puts [format "temperature_c = %.6g" $temperature]

# DEVICES
# Every MOS device of the LNA (xdut) and the mixer gates of the fixture
# (xmx), with the nets of its drain, gate, source and bulk, from ngspice's
# expanded listing. ngspice cuts long lines of that listing and warns on
# stderr for each, so stderr is kept apart and only those warnings pass.
deck devices "caustab tones bench, device list" "
VMODE modein 0 {vdd}
VEP emfp 0 0
VEN emfn 0 0
XLNA vdd 0 modein emfp emfn inp inn outp outn lna_fixture

.control
set num_threads=1
listing expand
quit 0
.endc
"
if {[catch {exec ngspice -b devices.sp > devices.log 2> devices.err} message]} {
    fail "ngspice failed on devices.sp (see $dir/devices.err): [lindex [split $message \n] 0]"
}
foreach line [split [readText devices.err] \n] {
    if {[string trim $line] ne "" && ![string match "*output of command 'listing' will be truncated*" $line]} {
        fail "devices.sp: $line"
    }
}
set devices {}
set listed 0
foreach line [split [readText devices.log] \n] {
    if {![regexp {^\s*\d+ : n\.(\S+)\.nsg13_(?:lv|hv)_[np]mos } $line -> name]} {
        continue
    }
    incr listed
    if {![regexp {^\s*\d+ : n\.\S+ (\S+) (\S+) (\S+) (\S+) \S+:sg13g2_} $line -> drain gate source bulk]} {
        fail "devices.log: unread device line: [string range $line 0 200]"
    }
    if {[regexp {^xlna\.xlna\.(xdut\.|xmx)} $name]} {
        lappend devices [list [regsub {^xlna\.xlna\.(xdut\.)?} $name ""] $drain $gate $source $bulk]
    }
}
if {[llength $devices] == 0 || ![llength [lsearch -all -regexp $devices {^xmx}]]} {
    fail "devices.log: no LNA or mixer devices among $listed listed"
}
set nodes [lsort -unique [lsearch -all -inline -not -exact [concat {*}[lmap device $devices {lrange $device 1 end}]] 0]]
set devices [lmap device $devices {
    lassign $device name drain gate source bulk
    list $name {*}[lmap node [list $drain $gate $source $bulk] {expr {$node eq "0" ? 0 : "v($node)"}}]
}]

# STAIRCASES
set step [expr {1.0 / $frequency / 200.0}]
foreach {range modeLevel} {hi {vdd} lo 0} {
    set stair [staircase [dict get $levels $range] $frequency $settlePeriods $windowPeriods 0.0]
    dict set stairs $range [dict get $stair windows]
    toneDeck tones_$range "caustab tones bench, $range range" [dict get $stair envelope] "
BEP emfp 0 V = v(single) * sin(6.283185307179586 * $frequency * time)
BEN emfn 0 V = -v(single) * sin(6.283185307179586 * $frequency * time)" \
            $modeLevel $step [dict get $stair stop] $nodes
}

# FIGURES
# Each level's gain, and the largest terminal voltage over the devices in
# its window, which worst.txt names by device and terminal pair.
set worstFile [open worst.txt w]
puts $worstFile "range level_dbm voltage_v pair device drain gate source bulk time_s"
if {[catch {
    foreach range {hi lo} {
        spice tones_$range
        set windows [dict get $stairs $range]
        set worst [measure::terminalVoltages tones_${range}_nodes.dat $devices \
                [lmap window $windows {lrange $window 1 2}]]
        foreach window $windows result $worst {
            lassign $window level start stop
            set tone [measure::singleTone tones_$range.dat $frequency $start $stop]
            set label ${range}_[string map {- m} $level]dbm
            puts [format "gain_%s_db = %.6f" $label [dict get $tone gain_db]]
            puts [format "in_%s_v = %.6g" $label [dict get $tone in_amplitude]]
            puts [format "worst_%s_v = %.6f" $label [dict get $result voltage]]
            set device [lsearch -inline -exact -index 0 $devices [dict get $result device]]
            set nets [lmap node [lrange $device 1 end] {string map {v( "" ) "" xlna.xlna.xdut. "" xlna.xlna. ""} $node}]
            puts $worstFile [format "%s %s %.6f %s %s %s %.6e" $range $level [dict get $result voltage] \
                    [dict get $result pair] [dict get $result device] [join $nets] [dict get $result time]]
        }
    }
} message]} {
    fail $message
}
close $worstFile
