# CAUSTAB TANK TRIM
# Trim MIM, switch and rhigh feed of each output. The two halves are mirror
# images about the centre line, with the feeds side by side in the middle.

source [file join [file dirname [info script]] primitives.tcl]

# Sizes of one half. The layout is mirror-symmetric, so the halves must agree.
proc half {} {
    set sizes {}
    foreach {device keys} {C {w l} M {w l ng} R {w l}} {
        foreach key $keys {
            foreach index {1 2} {
                if {![dict exists $::sizes $device$index $key]} {
                    error "no $key for $device$index in the schematic's netlist"
                }
            }
            set value [size ${device}1 $key]
            if {$value != [size ${device}2 $key]} {
                error "${device}1 and ${device}2 differ in $key"
            }
            dict set sizes $device $key $value
        }
    }
    return $sizes
}

# A generated device cell with the instance that the generator leaves at
# the origin removed
proc generate {type args} {
    set cell [device $type 0 0 {*}$args]
    select cell device$::devices
    delete
    select clear
    return $cell
}

proc extent {cell} {
    load $cell
    select top cell
    set values [box values]
    load tank_trim
    return $values
}

proc draw {} {
    set sizes [half]
    set ng [dict get $sizes M ng]
    set finger [expr {[dict get $sizes M w] / $ng}]

    # DEVICES
    set cap [generate cap_cmim w [dict get $sizes C w] l [dict get $sizes C l]]
    set switch [generate sg13_lv_nmos w [format %.3f $finger] l [dict get $sizes M l] \
        nf $ng guard 1 conn_gates 1 viasrc 0 viadrn 0]
    set feed [generate rhigh w [dict get $sizes R w] l [dict get $sizes R l] bar 0 guard 0]

    # The feed's markers lie 0.18 um outside its poly, as on the kit's own
    # rhigh: EXTBlock as a mask hint, nSD in a read-only marker cell. The
    # feed has no guard ring, as the kit's rhigh has none. With the ring,
    # pSD spread over it and the kit's deck failed Rhi.b and Rhi.d.
    lassign [extent $feed] x1 y1 x2 y2
    set bound [list [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]]
    load $feed
    property MASKHINTS_EXTBLOCK [join $bound]
    load tank_trim
    set nsd [markerCell tank_trim_nsd [list [list 7 0 {*}$bound]]]
    load tank_trim

    # FLOORPLAN
    # Feeds in the middle with their upper heads under the MIM plates, each
    # switch under its MIM, and the vss and vstr buses along the bottom.
    lassign [extent $cap] x1 y1 x2 y2
    set plate [expr {$x2 - $x1}]
    set plateheight [expr {$y2 - $y1}]
    lassign [extent $feed] x1 y1 x2 y2
    set feedlength [expr {$y2 - $y1}]
    set feedwidth [expr {$x2 - $x1}]
    load $switch
    lassign [property FIXED_BBOX] x1 y1 ringx ringy
    load tank_trim

    # The ring's centre line lies one finger pitch outside the outer strips.
    set pitch [expr {$ringx / ($ng / 2.0 + 1)}]
    set span [expr {$pitch * $ng / 2.0}]
    set strip [expr {$finger / 2.0 - 0.135}]

    # The height is the longer of the two columns: the feed, or the MIM
    # above the switch and the buses.
    lassign {2.2 3.0} vstr1 vstr2
    lassign {3.6 4.4} vss1 vss2
    set feedx 1.0
    set platex [expr {$feedx - 0.3}]
    set width [expr {2 * ($platex + $plate)}]
    set xc [expr {$width / 2.0}]
    set capx [expr {$platex + $plate / 2.0}]
    set height [expr {max($feedlength + 1.15, $vss2 + 1.61 + 2 * $ringy + $plateheight)}]
    set platey [expr {$height - $plateheight}]
    set ys [expr {$platey - 0.6 - $ringy}]
    set head [expr {$height - 0.5}]
    set feedy [expr {$head + 0.15 - $feedlength}]
    set low [expr {$feedy + 0.15}]

    # BUSES
    rect m3 0 $vss1 $width $vss2
    rect m4 0 $vstr1 $width $vstr2
    pin vss m3 [expr {$width - 1.0}] $vss1 $width $vss2
    pin vstr m4 0 $vstr1 1.0 $vstr2

    # vcon joins the lower heads and runs down to the bottom edge on Metal2,
    # under the buses where the feeds end above them
    rect m2 [expr {$xc - $feedx - 0.3}] [expr {$low - 0.3}] [expr {$xc + $feedx + 0.3}] [expr {$low + 0.3}]
    rect m2 [expr {$xc - 0.9}] 0 [expr {$xc + 0.9}] [expr {$low + 0.3}]
    vias via2 [expr {$xc - 0.85}] 0.05 [expr {$xc + 0.85}] 0.95
    pin vcon m3 [expr {$xc - 0.9}] 0 [expr {$xc + 0.9}] 1.0

    # HALVES
    # outp on the left. Each x of a half is its distance from the centre
    # line times the half's side.
    foreach side {-1 1} out {outp outn} node {tp tn} {
        set x [expr {$xc + $side * $feedx}]
        set cx [expr {$xc + $side * $capx}]

        # feed, its upper head stacked up to the plate
        place $feed [expr {$x - $feedwidth / 2.0}] $feedy
        place $nsd $x [expr {$feedy + $feedlength / 2.0}]
        foreach layer {m2 m3 m4} {
            rect $layer [expr {$x - 0.3}] [expr {$head - 0.3}] [expr {$x + 0.3}] [expr {$head + 0.3}]
        }
        vias {via2 via3 via4} [expr {$x - 0.2}] [expr {$head - 0.2}] [expr {$x + 0.2}] [expr {$head + 0.2}]

        # MIM, its top plate out to the top edge on TopMetal1
        place $cap [expr {$cx - $plate / 2.0}] $platey
        set tab [list [expr {$cx - 1.5}] [expr {$height - 1.5}] [expr {$cx + 1.5}] $height]
        rect m6 {*}$tab
        pin $out m6 {*}$tab

        # SWITCH
        place $switch [expr {$cx - $ringx}] [expr {$ys - $ringy}]

        # outer source strips joined to the ring on Metal1
        foreach sign {-1 1} {
            set edge [expr {$cx + $sign * $span}]
            lassign [lsort -real [list [expr {$edge + $sign * 0.08}] [expr {$edge + $sign * 0.46}]]] x1 x2
            rect m1 $x1 [expr {$ys - $strip}] $x2 [expr {$ys + $strip}]
        }

        # Drains (odd strips) rise to a Metal3 strap over the upper half and
        # sources (even strips) to one over the lower half. Via1 and Metal2
        # stay under their own strap, because Metal2 the length of every
        # strip added 2.7 fF from tp to vss.
        for {set k 0} {$k <= $ng} {incr k} {
            set sx [expr {$cx - $span + $k * $pitch}]
            if {$k % 2} {
                set y1 [expr {$ys + 0.35}]
                set y2 [expr {$ys + $strip - 0.1}]
            } else {
                set y1 [expr {$ys - $strip + 0.1}]
                set y2 [expr {$ys - 0.35}]
            }
            rect m2 [expr {$sx - 0.1}] [expr {$y1 - 0.05}] [expr {$sx + 0.1}] [expr {$y2 + 0.05}]
            vias {via1 via2} [expr {$sx - 0.1}] $y1 [expr {$sx + 0.1}] $y2
        }

        # drain strap up to the plate
        set drain [expr {$span - $pitch + 0.15}]
        rect m3 [expr {$cx - $drain}] [expr {$ys + 0.3}] [expr {$cx + $drain}] [expr {$ys + $strip - 0.05}]
        vias via3 [expr {$cx - $drain + 0.05}] [expr {$ys + 0.35}] [expr {$cx + $drain - 0.05}] [expr {$ys + $strip - 0.1}]
        netlabel $node m4 [expr {$cx - $drain}] [expr {$ys + 0.3}] [expr {$cx + $drain}] [expr {$platey + 1.0}]
        vias via4 [expr {$cx - $drain + 0.05}] [expr {$platey + 0.2}] [expr {$cx + $drain - 0.05}] [expr {$platey + 0.95}]

        # source strap out on the outer side and down to vss
        set inner [expr {$cx - $side * ($span + 0.15)}]
        set outer [expr {$cx + $side * ($ringx + 0.75)}]
        lassign [lsort -real [list $inner $outer]] x1 x2
        rect m3 $x1 [expr {$ys - $strip + 0.05}] $x2 [expr {$ys - 0.3}]
        lassign [lsort -real [list $outer [expr {$outer - $side * 0.5}]]] x1 x2
        rect m3 $x1 $vss1 $x2 [expr {$ys - 0.3}]

        # gate from the lower bar down to vstr
        set bar [expr {$ys - $finger / 2.0 - 0.22}]
        rect m3 [expr {$cx - $span}] [expr {$ys - $ringy - 0.41}] [expr {$cx + $span}] [expr {$bar + 0.145}]
        vias via2 [expr {$cx - $span + 0.07}] [expr {$bar - 0.1}] [expr {$cx + $span - 0.07}] [expr {$bar + 0.1}]
        rect m4 [expr {$cx - $span}] $vstr1 [expr {$cx + $span}] [expr {$ys - $ringy + 0.1}]
        vias via3 [expr {$cx - $span + 0.05}] [expr {$ys - $ringy - 0.36}] [expr {$cx + $span - 0.05}] [expr {$ys - $ringy + 0.05}]
    }
}

build tank_trim draw
