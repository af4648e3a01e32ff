proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Magic fills a contact area with cuts at the kit's size and pitch.
proc vias {types x1 y1 x2 y2} {
    foreach type $types {
        rect $type $x1 $y1 $x2 $y2
    }
}

# Metal4 strap doubled on Metal5
proc strap {x1 y1 x2 y2} {
    rect m4 $x1 $y1 $x2 $y2
    rect m5 $x1 $y1 $x2 $y2
    vias via4 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

# TopVia1 from a strap to the TopMetal1 bus of its net
proc landing {buses net x1 x2} {
    set y [lindex [dict get $buses $net] 0]
    vias via5 $x1 [expr {$y + 0.32}] $x2 [expr {$y + 4.68}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# A generated device is placed by the lower left corner of its guard-ring
# centre line, so devices at a pitch of that ring share their rings.
proc device {type x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    set name device[incr ::devices]
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    set cell [instance list celldef]
    select clear
    return $cell
}

proc place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell
}

proc draw {output} {
    # Generated cells get random names, so the seed keeps the GDS repeatable.
    random seed 1
    load core
    set xc 42.84

    # INPUT PAIR
    # Eight segments of 18 fingers in the order A B B A B A A B, which is
    # common-centroid and the mirror image of itself with the halves swapped.
    set yp 9.0
    set dpbus [expr {$yp + 3.9}]
    set dnbus [expr {$yp + 7.1}]
    set pattern {p n n p n p p n}
    set segment [device sg13_lv_nmos 2.04 [expr {$yp - 3.09}] w 5 l 0.13 nf 18 guard 1 conn_gates 1 viasrc 0 viadrn 0]
    set dummy [device sg13_lv_nmos 0 [expr {$yp - 3.09}] w 5 l 0.13 nf 2 guard 1 conn_gates 1]
    place $dummy 83.64 [expr {$yp - 3.09}]

    # end dummies, every terminal on the ring
    foreach x {1.02 84.66} {
        rect m1 [expr {$x - 1.1}] [expr {$yp - 3.17}] [expr {$x + 1.1}] [expr {$yp + 3.17}]
    }
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {7.14 + 10.2 * $k}]
        set half [lindex $pattern $k]
        if {$k > 0} {place $segment [expr {$x - 5.1}] [expr {$yp - 3.09}]}

        # source rail below, drain rail above
        foreach {y1 y2} [list [expr {$yp - 1.9}] [expr {$yp + 0.6}] [expr {$yp + 0.95}] [expr {$yp + 1.9}]] {
            rect m2 [expr {$x - 4.7}] $y1 [expr {$x + 4.7}] $y2
            rect m3 [expr {$x - 4.7}] $y1 [expr {$x + 4.7}] $y2
            vias via2 [expr {$x - 4.65}] [expr {$y1 + 0.05}] [expr {$x + 4.65}] [expr {$y2 - 0.05}]
        }
        for {set m 0} {$m <= 18} {incr m} {
            set strip [expr {$x + ($m - 9) * 0.51}]
            if {$m % 2 == 0} {
                vias via1 [expr {$strip - 0.105}] [expr {$yp - 1.85}] [expr {$strip + 0.105}] [expr {$yp + 0.55}]
            } else {
                vias via1 [expr {$strip - 0.105}] [expr {$yp + 1.0}] [expr {$strip + 0.105}] [expr {$yp + 1.85}]
            }
        }

        # gate from the lower gate bar down to its bus
        rect m3 [expr {$x - 1.05}] [expr {$yp - 3.5}] [expr {$x + 1.05}] [expr {$yp - 2.575}]
        vias via2 [expr {$x - 1.0}] [expr {$yp - 2.82}] [expr {$x + 1.0}] [expr {$yp - 2.62}]
        set bus [expr {$half eq "p" ? $yp - 5.6 : $yp - 8.2}]
        rect m4 [expr {$x - 1.05}] $bus [expr {$x + 1.05}] [expr {$yp - 2.95}]
        vias via3 [expr {$x - 1.0}] [expr {$yp - 3.45}] [expr {$x + 1.0}] [expr {$yp - 3.0}]
        vias via4 [expr {$x - 1.0}] [expr {$bus + 0.05}] [expr {$x + 1.0}] [expr {$bus + 1.55}]

        # drain up to the dp and dn buses
        set bus [expr {$half eq "p" ? $dpbus : $dnbus}]
        rect m4 [expr {$x - 1.4}] [expr {$yp + 1.0}] [expr {$x + 1.4}] [expr {$bus + 1.6}]
        vias via3 [expr {$x - 1.35}] [expr {$yp + 1.05}] [expr {$x + 1.35}] [expr {$yp + 1.85}]
        vias via4 [expr {$x - 1.35}] [expr {$bus + 0.05}] [expr {$x + 1.35}] [expr {$bus + 1.55}]

        # source into the sp band below the centre line or the sn band above it
        if {$half eq "p"} {
            rect m4 [expr {$x - 4.64}] [expr {$yp - 1.9}] [expr {$x + 4.64}] [expr {$yp + 0.6}]
            vias via3 [expr {$x - 4.59}] [expr {$yp - 1.85}] [expr {$x + 4.59}] [expr {$yp + 0.55}]
            vias via4 [expr {$x - 4.59}] [expr {$yp - 1.85}] [expr {$x + 4.59}] [expr {$yp + 0.2}]
        } else {
            foreach {x1 x2} [list [expr {$x - 4.64}] [expr {$x - 1.9}] [expr {$x + 1.9}] [expr {$x + 4.64}]] {
                rect m4 $x1 [expr {$yp - 1.9}] $x2 [expr {$yp + 2.2}]
                vias via3 [expr {$x1 + 0.05}] [expr {$yp - 1.85}] [expr {$x2 - 0.05}] [expr {$yp + 0.55}]
                vias via4 [expr {$x1 + 0.05}] [expr {$yp + 0.6}] [expr {$x2 - 0.05}] [expr {$yp + 2.15}]
            }
        }
    }

    # SOURCE BANDS AND STRAPS
    # Each band is Metal5 under TopMetal1. The straps to the sp and sn pins
    # are TopMetal2 from equal TopVia2 landings, so that sn can cross sp.
    foreach {half y1 y2 t1 t2 x1 x2} [list \
            p [expr {$yp - 1.9}] [expr {$yp + 0.25}] [expr {$yp - 3.3}] [expr {$yp - 0.82}] 2.45 73.03 \
            n [expr {$yp + 0.55}] [expr {$yp + 2.2}] [expr {$yp + 0.82}] [expr {$yp + 3.3}] 12.65 83.23] {
        rect m5 $x1 $y1 $x2 $y2
        rect m6 $x1 $t1 $x2 $t2
        vias via5 [expr {$x1 + 0.32}] [expr {max($y1, $t1 + 0.32)}] [expr {$x2 - 0.32}] [expr {min($y2, $t2 - 0.32)}]
    }
    rect m6 [expr {$xc - 13}] 0.18 [expr {$xc - 1}] [expr {$yp - 0.82}]
    rect m6 [expr {$xc + 1}] [expr {$yp + 0.82}] [expr {$xc + 13}] [expr {$yp + 8.82}]
    vias via6 [expr {$xc - 13}] 0.18 [expr {$xc - 1}] [expr {$yp - 0.82}]
    vias via6 [expr {$xc + 1}] [expr {$yp + 0.82}] [expr {$xc + 13}] [expr {$yp + 8.82}]
    rect m7 [expr {$xc - 13}] 0 [expr {$xc - 1}] [expr {$yp - 0.82}]
    rect m7 [expr {$xc + 1}] 0 [expr {$xc + 13}] [expr {$yp + 8.82}]

    # GATE, DRAIN AND BIAS LINES
    rect m5 0 [expr {$yp - 5.6}] 69.5 [expr {$yp - 4.0}]
    rect m5 16.2 [expr {$yp - 8.2}] 85.68 [expr {$yp - 6.6}]
    pin gp m5 0 [expr {$yp - 5.6}] 1.0 [expr {$yp - 4.0}]
    pin gn m5 84.68 [expr {$yp - 8.2}] 85.68 [expr {$yp - 6.6}]
    rect m5 2.0 $dpbus 83.68 [expr {$dpbus + 1.6}]
    rect m5 2.0 $dnbus 83.68 [expr {$dnbus + 1.6}]

    # CASCODE ROW
    # Units in the order P N N P N P P N P N N P N P P N. Odd units are
    # mirrored, which keeps each P source riser clear of the N drain risers
    # of the pair that cross the dp bus.
    set ys [expr {$yp + 14.09}]
    set ym [expr {$ys + 6.18}]
    set outpbus [expr {$ym + 6.8}]
    set outnbus [expr {$ym + 10.4}]
    set pattern {p n n p n p p n p n n p n p p n}
    set fixed {3 8 11 4 7 12}  ;# units 6 to 8 of each half
    set unit [device sg13_lv_nmos 2.04 [expr {$ys - 3.09}] w 5 l 0.13 nf 8 guard 1 conn_gates 1 viasrc 0 viadrn 0]
    foreach x {0 83.64} {
        place $dummy $x [expr {$ys - 3.09}]
        place $dummy $x [expr {$ym - 3.09}]
        rect m1 [expr {$x - 0.08}] [expr {$ys - 3.17}] [expr {$x + 2.12}] [expr {$ym + 3.17}]
    }
    foreach {net y1 y2} [list vstr [expr {$ys - 4.79}] [expr {$ys - 3.99}] \
            vdd [expr {$ys - 2.3}] [expr {$ys - 0.2}] \
            vcon [expr {$ym + 4.0}] [expr {$ym + 4.8}] \
            vcas [expr {$ym + 5.4}] [expr {$ym + 6.2}]] {
        rect m5 0 $y1 83.68 $y2
        pin $net m5 0 $y1 1.0 $y2
    }
    rect m5 2.0 $outpbus 83.68 [expr {$outpbus + 2.0}]
    rect m5 2.0 $outnbus 83.68 [expr {$outnbus + 2.0}]
    for {set j 0} {$j < 16} {incr j} {
        set x [expr {4.59 + 5.1 * $j}]
        set half [lindex $pattern $j]
        set switched [expr {[lsearch $fixed $j] < 0}]
        set s [expr {$j % 2 ? -1 : 1}]
        if {$j > 0} {
            place $unit [expr {$x - 2.55}] [expr {$ys - 3.09}]
        }
        place $unit [expr {$x - 2.55}] [expr {$ym - 3.09}]

        # vdd rail, the two d rails and the out rail
        foreach {y1 y2} [list [expr {$ys - 2.3}] [expr {$ys - 0.2}] [expr {$ys + 0.2}] [expr {$ys + 1.9}] \
                [expr {$ym - 1.9}] [expr {$ym - 0.2}] [expr {$ym + 0.2}] [expr {$ym + 1.9}]] {
            rect m2 [expr {$x - 2.2}] $y1 [expr {$x + 2.2}] $y2
            rect m3 [expr {$x - 2.2}] $y1 [expr {$x + 2.2}] $y2
            vias via2 [expr {$x - 2.15}] [expr {$y1 + 0.05}] [expr {$x + 2.15}] [expr {$y2 - 0.05}]
        }
        for {set m 0} {$m <= 8} {incr m} {
            set strip [expr {$x + ($m - 4) * 0.51}]
            if {$m % 2 == 0} {
                vias via1 [expr {$strip - 0.105}] [expr {$ys - 2.25}] [expr {$strip + 0.105}] [expr {$ys - 0.25}]
                vias via1 [expr {$strip - 0.105}] [expr {$ym + 0.25}] [expr {$strip + 0.105}] [expr {$ym + 1.85}]
            } else {
                vias via1 [expr {$strip - 0.105}] [expr {$ys + 0.25}] [expr {$strip + 0.105}] [expr {$ys + 1.85}]
                vias via1 [expr {$strip - 0.105}] [expr {$ym - 1.85}] [expr {$strip + 0.105}] [expr {$ym - 0.25}]
            }
        }

        # risers on the outer side of the unit, gates and vdd on the inner
        set outer [lsort -real [list [expr {$x - 2.05 * $s}] [expr {$x - 0.25 * $s}]]]
        set inner [lsort -real [list [expr {$x + 0.25 * $s}] [expr {$x + 2.05 * $s}]]]
        set gate [lsort -real [list [expr {$x + 0.25 * $s}] [expr {$x + 1.85 * $s}]]]
        lassign $outer o1 o2
        lassign $inner i1 i2
        lassign $gate g1 g2

        set bus [expr {$half eq "p" ? $dpbus : $dnbus}]
        rect m4 $o1 $bus $o2 [expr {$ym - 0.2}]
        vias via3 [expr {$o1 + 0.05}] [expr {$ys + 0.25}] [expr {$o2 - 0.05}] [expr {$ys + 1.85}]
        vias via3 [expr {$o1 + 0.05}] [expr {$ym - 1.85}] [expr {$o2 - 0.05}] [expr {$ym - 0.25}]
        vias via4 [expr {$o1 + 0.05}] [expr {$bus + 0.05}] [expr {$o2 - 0.05}] [expr {$bus + 1.55}]

        set bus [expr {$half eq "p" ? $outpbus : $outnbus}]
        rect m4 $o1 [expr {$ym + 0.2}] $o2 [expr {$bus + 2.0}]
        vias via3 [expr {$o1 + 0.05}] [expr {$ym + 0.25}] [expr {$o2 - 0.05}] [expr {$ym + 1.85}]
        vias via4 [expr {$o1 + 0.05}] [expr {$bus + 0.05}] [expr {$o2 - 0.05}] [expr {$bus + 1.95}]

        rect m4 $i1 [expr {$ys - 2.3}] $i2 [expr {$ys - 0.2}]
        vias {via3 via4} [expr {$i1 + 0.05}] [expr {$ys - 2.25}] [expr {$i2 - 0.05}] [expr {$ys - 0.25}]

        set line [expr {$switched ? $ym + 4.0 : $ym + 5.4}]
        rect m3 [expr {$x - 2.04}] [expr {$ym + 2.575}] [expr {$x + 2.04}] [expr {$ym + 3.5}]
        vias via2 [expr {$x - 1.95}] [expr {$ym + 2.62}] [expr {$x + 1.95}] [expr {$ym + 2.82}]
        rect m4 $g1 [expr {$ym + 2.95}] $g2 [expr {$line + 0.8}]
        vias via3 [expr {$g1 + 0.05}] [expr {$ym + 3.0}] [expr {$g2 - 0.05}] [expr {$ym + 3.45}]
        vias via4 [expr {$g1 + 0.05}] [expr {$line + 0.05}] [expr {$g2 - 0.05}] [expr {$line + 0.75}]

        # steering gate to vstr, or to its own guard ring on a fixed unit
        if {$switched} {
            rect m3 [expr {$x - 2.04}] [expr {$ys - 3.5}] [expr {$x + 2.04}] [expr {$ys - 2.575}]
            vias via2 [expr {$x - 1.95}] [expr {$ys - 2.82}] [expr {$x + 1.95}] [expr {$ys - 2.62}]
            rect m4 $g1 [expr {$ys - 4.79}] $g2 [expr {$ys - 2.95}]
            vias via3 [expr {$g1 + 0.05}] [expr {$ys - 3.45}] [expr {$g2 - 0.05}] [expr {$ys - 3.0}]
            vias via4 [expr {$g1 + 0.05}] [expr {$ys - 4.74}] [expr {$g2 - 0.05}] [expr {$ys - 4.04}]
        } else {
            rect m1 [expr {$x - 0.5}] [expr {$ys - 3.1}] [expr {$x + 0.5}] [expr {$ys - 2.7}]
        }
    }

    # RESISTOR ARRAY
    # Five columns of five units (P N R N P) in a ring of dummies. The R
    # column holds the Rpar chain from outp at the top to outn, with its
    # dummy at the bottom.
    set ax [expr {$xc - 31.92}]
    set ay [expr {$ym + 13.33}]
    set runit [device rppd $ax $ay w 8 l 1.6 bar 0]

    # Magic writes rppd without its EXTBlock, so the unit carries the marker
    # as a mask hint, 0.18 um outside its poly.
    load $runit
    property MASKHINTS_EXTBLOCK "-4.18 -1.41 4.18 1.41"
    load core
    for {set i 0} {$i < 7} {incr i} {
        for {set j 0} {$j < 7} {incr j} {
            set x [expr {$ax + 4.56 + 9.12 * $i}]
            set y [expr {$ay + 1.79 + 3.58 * $j}]
            if {$i + $j > 0} {place $runit [expr {$x - 4.56}] [expr {$y - 1.79}]}
            if {$i == 0 || $i == 6 || $j == 0 || $j == 6 || ($i == 3 && $j == 1)} {
                rect m1 [expr {$x - 4.64}] [expr {$y - 1.87}] [expr {$x + 4.64}] [expr {$y + 1.87}]
            }
        }
    }

    # Rser columns: a Metal3 island on each terminal bar and two straps of
    # Metal4 and Metal5, the one for lp or ln on the outer side. The straps
    # land on TopMetal1 buses that lie across the array and reach the top
    # edge without a via, because vias cost more than metal in this leg.
    set edge [expr {$ay + 25.02}]
    set buses [dict create \
        outn [list [expr {$ay + 0.1}] 33.52 85.0] \
        ln [list [expr {$ay + 6.74}] 29.29 74.36] \
        lp [list [expr {$ay + 13.38}] 5.0 65.51] \
        outp [list [expr {$ay + 20.02}] 24.4 61.28]]
    dict for {net bus} $buses {
        lassign $bus y x1 x2
        rect m6 $x1 $y $x2 [expr {$y + 5.0}]
    }
    foreach {net x1 x2} {outn 76.0 85.0 ln 67.2 74.36 lp 5.0 19.0} {
        rect m6 $x1 [lindex [dict get $buses $net] 0] $x2 $edge
        pin $net m6 $x1 [expr {$edge - 0.5}] $x2 $edge
    }
    pin outp m6 [expr {$xc - 8}] [expr {$edge - 0.5}] [expr {$xc - 4}] $edge

    foreach {c t b link} {0 lp outp 25.5 1 ln outn 35.2 3 ln outn 48.98 4 lp outp 58.68} {
        set x [expr {$ax + 13.68 + 9.12 * $c}]
        set s [expr {$c < 2 ? 1 : -1}]
        lassign [lsort -real [list [expr {$x - 3.93 * $s}] [expr {$x - 0.3 * $s}]]] t1 t2
        lassign [lsort -real [list [expr {$x + 0.3 * $s}] [expr {$x + 3.93 * $s}]]] b1 b2
        set low [expr {$ay + 5.37}]
        strap $t1 [expr {$low + 0.25}] $t2 [expr {$low + 16.0}]
        strap $b1 [expr {$ay + 0.5}] $b2 [expr {$b eq "outp" ? $edge : $low + 14.07}]
        landing $buses $t $t1 $t2
        landing $buses $b $b1 $b2
        for {set r 0} {$r < 5} {incr r} {
            set y [expr {$low + 3.58 * $r}]
            foreach sign {1 -1} x1 [list $t1 $b1] x2 [list $t2 $b2] {
                lassign [lsort -real [list [expr {$y + 0.855 * $sign}] [expr {$y + 1.6 * $sign}]]] m1 m2
                lassign [lsort -real [list [expr {$y + 0.25 * $sign}] [expr {$y + 1.65 * $sign}]]] i1 i2
                rect m2 [expr {$x - 3.93}] $m1 [expr {$x + 3.93}] $m2
                rect m3 [expr {$x - 3.93}] $i1 [expr {$x + 3.93}] $i2
                vias via2 [expr {$x - 3.88}] [expr {$m1 + 0.045}] [expr {$x + 3.88}] [expr {$m2 - 0.05}]
                vias via3 [expr {$x1 + 0.05}] [expr {$i1 + 0.05}] [expr {$x2 - 0.05}] [expr {$i2 - 0.05}]
            }
        }

        # The link to the cascode drains is narrow and placed clear of the
        # risers of the other half.
        set bus [expr {$b eq "outp" ? $outpbus : $outnbus}]
        rect m4 $link $bus [expr {$link + 1.5}] [expr {$ay + 0.6}]
        vias via4 [expr {$link + 0.05}] [expr {$bus + 0.05}] [expr {$link + 1.45}] [expr {$bus + 1.95}]
    }

    # Rpar column: RPP1, RPP2, RPN2 and RPN1 from the top down.
    set x $xc
    set rows {}
    for {set r 4} {$r >= 1} {incr r -1} {lappend rows [expr {$ay + 5.37 + 3.58 * $r}]}
    lassign $rows r4 r3 r2 r1
    foreach {y1 y2} [list [expr {$r4 + 0.3}] [expr {$r4 + 1.3}] \
            [expr {$r3 + 0.3}] [expr {$r4 - 0.3}] \
            [expr {$r2 + 0.3}] [expr {$r3 - 0.3}] \
            [expr {$r1 + 0.3}] [expr {$r2 - 0.3}] \
            [expr {$r1 - 1.3}] [expr {$r1 - 0.3}]] {
        rect m3 [expr {$x - 3.93}] $y1 [expr {$x + 3.93}] $y2
    }
    foreach y $rows {
        vias via2 [expr {$x - 3.88}] [expr {$y + 0.9}] [expr {$x + 3.88}] [expr {$y + 1.18}]
        vias via2 [expr {$x - 3.88}] [expr {$y - 1.18}] [expr {$x + 3.88}] [expr {$y - 0.9}]
    }
    strap [expr {$x - 3.93}] [expr {$r4 + 0.3}] [expr {$x - 0.3}] $edge
    vias via3 [expr {$x - 3.88}] [expr {$r4 + 0.35}] [expr {$x - 0.35}] [expr {$r4 + 1.25}]
    landing $buses outp [expr {$x - 3.93}] [expr {$x - 0.3}]
    rect m4 [expr {$x + 0.3}] [expr {$r2 + 0.3}] [expr {$x + 3.93}] $edge
    vias via3 [expr {$x + 0.35}] [expr {$r2 + 0.35}] [expr {$x + 3.88}] [expr {$r3 - 0.35}]
    pin rmid m4 [expr {$x + 0.3}] [expr {$edge - 0.5}] [expr {$x + 3.93}] $edge
    rect m4 [expr {$x - 3.93}] $outnbus [expr {$x - 0.3}] [expr {$r1 - 0.3}]
    strap [expr {$x - 3.93}] [expr {$ay + 0.5}] [expr {$x - 0.3}] [expr {$r1 - 0.3}]
    vias via3 [expr {$x - 3.88}] [expr {$r1 - 1.25}] [expr {$x - 0.35}] [expr {$r1 - 0.35}]
    vias via4 [expr {$x - 3.88}] [expr {$outnbus + 0.05}] [expr {$x - 0.35}] [expr {$outnbus + 1.95}]
    landing $buses outn [expr {$x - 3.93}] [expr {$x - 0.3}]

    # SUBSTRATE
    # The guard rings meet in each row and in the array. A Metal1 spine on
    # the left joins the three through their end dummies.
    set arrayrow [expr {$ay + 1.79}]
    rect m1 -1.0 [expr {$yp - 3.17}] -0.08 [expr {$yp + 3.17}]
    rect m1 -1.0 [expr {$ys - 3.17}] -0.08 [expr {$ym + 3.17}]
    rect m1 -1.0 [expr {$yp - 3.17}] -0.3 [expr {$arrayrow + 0.9}]
    rect m1 -1.0 [expr {$arrayrow - 0.9}] [expr {$ax + 1.0}] [expr {$arrayrow + 0.9}]
    pin vss m1 -1.0 [expr {$yp - 3.17}] -0.3 [expr {$yp - 2.17}]

    # PINS ON THE SOURCE STRAPS
    pin sp m7 [expr {$xc - 13}] 0 [expr {$xc - 1}] 1.0
    pin sn m7 [expr {$xc + 1}] 0 [expr {$xc + 13}] 1.0

    select top cell
    gds write $output
}

set devices 0
if {[catch {draw build/gds/core.gds} message]} {
    puts stderr "core.tcl: $message"
    exit 1
}
quit -noprompt
