# Figures that the decks leave as data files, computed by measure.tcl.
source [file join [file dirname [info script]] measure.tcl]

proc emit {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.10g" $name $value]
    }
}

proc data {name} {
    return [file join $::env(SIGNOFF_DIR) $name]
}

set bench [lindex $argv 0]
if {[catch {
    switch -- $bench {
        ac {
            emit [measure::s11 [data zin_hi.dat] 50 2.40e9 2.48e9 s11_hi_db]
            emit [measure::s11 [data zin_lo.dat] 50 2.40e9 2.48e9 s11_lo_db]
        }
        noise {
            emit [measure::nf [data noise_hi.dat] $::env(SIGNOFF_TEMP)]
            set low [measure::nf [data noise_lo.dat] $::env(SIGNOFF_TEMP)]
            emit [dict create nf_lo_db [dict get $low nf_db]]
        }
        iip3 {
            emit [measure::iip3 [data tones.dat] 2.440e9 2.450e9 -40 20n 120n]
        }
        iip3_lo {
            set low [measure::iip3 [data tones.dat] 2.440e9 2.450e9 -30 20n 120n]
            emit [dict create iip3_lo_dbm [dict get $low iip3_dbm]]
        }
        stability {
            emit [measure::k [data z_hi.dat] 1e8 1e10 k_min_hi]
            emit [measure::k [data z_lo.dat] 1e8 1e10 k_min_lo]
            set high [measure::k [data z_cm_hi.dat] 1e8 1e10 k_cm_hi]
            set low [measure::k [data z_cm_lo.dat] 1e8 1e10 k_cm_lo]
            emit $high
            emit $low
            emit [dict create k_cm_min [expr {min([dict get $high k_cm_hi], [dict get $low k_cm_lo])}]]
        }
        mode {
            emit [measure::settle [data mode.dat]]
        }
        mode_tone {
            emit [measure::toneSettle [data tone.dat] 2.44e9]
        }
        default {
            error "no figures for bench \"$bench\""
        }
    }
} message]} {
    puts stderr "post: [lindex [split $message \n] 0]"
    exit 1
}
