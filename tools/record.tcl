#!/usr/bin/env tclsh
# Recorded ac-bench sweeps as markdown tables, from signoff sim runs, with
# the command behind each figure.
#
#   tclsh tools/record.tcl spread CONFIG AXES_CONFIG OUT JOBS
#   tclsh tools/record.tcl mismatch CONFIG CORNER TEMP VDD OUT JOBS

set usage "usage: tclsh tools/record.tcl spread CONFIG AXES_CONFIG OUT JOBS\n       tclsh tools/record.tcl mismatch CONFIG CORNER TEMP VDD OUT JOBS"
set jobs [lindex $argv end]
if {[lindex $argv 0] ni {spread mismatch} || ![string is integer -strict $jobs] || $jobs < 1
        || [llength $argv] != ([lindex $argv 0] eq "spread" ? 5 : 7)} {
    puts stderr $usage
    exit 2
}

source [file join [file dirname [info script]] sim.tcl]

# SIM RUN
# Returns a dict from run label to a dict of figures, or, for a mismatch
# run, to a dict of {low high sigma} lists.
proc sim {command} {
    lassign [signoffSim $command] verdict output
    set runs {}
    foreach line [split $output \n] {
        if {![regexp {^ac (.+?): (.+)$} $line -> label figures]} {
            continue
        }
        set values {}
        foreach item [split $figures ,] {
            set item [string trim $item]
            if {[regexp {^(\w+)=([-+0-9.e]+)\.\.([-+0-9.e]+)\(sigma ([-+0-9.e]+)\)$} \
                    $item -> name low high sigma]} {
                dict set values $name [list $low $high $sigma]
            } elseif {[regexp {^(\w+)=([-+0-9.e]+)$} $item -> name value]} {
                dict set values $name $value
            } else {
                error "unread figure \"$item\" in: $line"
            }
        }
        dict set runs $label $values
    }
    if {[dict size $runs] == 0} {
        error "no ac figures in the output of: $command"
    }
    return $runs
}

proc span {runs figure} {
    set values {}
    dict for {label figures} $runs {
        if {[string match "* mismatch" $label]} {
            continue
        }
        if {![dict exists $figures $figure]} {
            error "run $label has no $figure"
        }
        lappend values [dict get $figures $figure]
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    return [format "%.2f to %.2f (%.2f)" $low $high [expr {$high - $low}]]
}

# SPREAD
proc spread {config axesConfig out jobs} {
    # AXES
    set base [list signoff sim $axesConfig ac --samples 0 -j $jobs]
    set typical [list --at temp=27 --at vdd=1.2]
    set axes [list \
        process     [list {*}$base --corner tt,ss_only,ff_only {*}$typical --out $out/process] \
        res         [list {*}$base --corner tt,res_wcs,res_bcs {*}$typical --out $out/res] \
        cap         [list {*}$base --corner tt,cap_wcs,cap_bcs {*}$typical --out $out/cap] \
        "temperature at tt" [list {*}$base --corner tt --at temp=-40,27,85 --at vdd=1.2 --out $out/temp_tt] \
        "temperature at ss" [list {*}$base --corner ss_only --at temp=-40,27,85 --at vdd=1.2 --out $out/temp_ss] \
        "temperature at ff" [list {*}$base --corner ff_only --at temp=-40,27,85 --at vdd=1.2 --out $out/temp_ff] \
        "supply at tt" [list {*}$base --corner tt --at temp=27 --at vdd=1.08,1.2,1.32 --out $out/supply] \
        "every corner, supply and temperature" \
            [list signoff sim $config ac --samples 0 -j $jobs --out $out/all] \
    ]

    puts "| axis | high range (dB) | low range (dB) | step (dB) | command |"
    puts "|---|---|---|---|---|"
    foreach {axis command} $axes {
        set runs [sim $command]
        puts [format "| %s | %s | %s | %s | `%s` |" $axis [span $runs gain_hi_db] \
                [span $runs gain_lo_db] [span $runs step_db] [join $command]]
    }

    set command [list signoff sim $config ac --corner tt {*}$typical --samples 30 -j $jobs --out $out/mismatch]
    set figures [samples $command]
    set cells {}
    foreach figure {gain_hi_db gain_lo_db step_db} {
        lassign [dict get $figures $figure] low high sigma
        lappend cells [format "%.2f to %.2f, sigma %.3f" $low $high $sigma]
    }
    puts [format "| mismatch, 30 samples at tt | %s | %s | %s | `%s` |" \
            {*}$cells [join $command]]
}

# MISMATCH
# The one run of a mismatch sweep, whose figures are {least greatest sigma}.
proc samples {command} {
    set runs [sim $command]
    set labels [lsearch -all -inline [dict keys $runs] "* mismatch"]
    if {[llength $labels] != 1} {
        error "[llength $labels] mismatch runs in the output of: [join $command]"
    }
    return [dict get $runs [lindex $labels 0]]
}

proc mismatch {config corner temp vdd out jobs} {
    set command [list signoff sim $config ac --corner $corner --at temp=$temp --at vdd=$vdd \
            --samples 30 -j $jobs --out $out]
    set figures [samples $command]
    puts "`[join $command]`\n"
    puts "| figure | least | greatest | sigma | 3 sigma |"
    puts "|---|---|---|---|---|"
    foreach figure {gain_hi_db gain_lo_db step_db imbalance_db} {
        lassign [dict get $figures $figure] low high sigma
        puts [format "| %s | %.3f | %.3f | %.3f | %.3f |" $figure $low $high $sigma [expr {3 * $sigma}]]
    }
}

if {[lindex $argv 0] eq "spread"} {
    spread {*}[lrange $argv 1 end]
} else {
    mismatch {*}[lrange $argv 1 end]
}
