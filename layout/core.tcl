# CAUSTAB CORE
# Input pair, cascode units and the compensated load's unit-resistor array.

source [file join [file dirname [info script]] primitives.tcl]

# Metal4 strap doubled on Metal5
proc strap {x1 y1 x2 y2} {
    rect m4 $x1 $y1 $x2 $y2
    rect m5 $x1 $y1 $x2 $y2
    vias via4 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

# TopVia1 from a strap to the TopMetal1 bus of its net
proc landing {buses net x1 x2} {
    lassign [dict get $buses $net] y height
    vias via5 $x1 [expr {$y + 0.32}] $x2 [expr {$y + $height - 0.32}]
}

proc draw {} {
    set xc 42.84

    # INPUT PAIR
    # Eight segments of 18 fingers in the order A B B A B A A B, which is
    # common-centroid and the mirror image of itself with the halves swapped.
    set yp 11.0
    set pattern {p n n p n p p n}
    set segment [device sg13_lv_nmos 2.04 [expr {$yp - 3.09}] w 5 l 0.13 nf 18 guard 1 conn_gates 1 viasrc 0 viadrn 0]
    set dummy [device sg13_lv_nmos 0 [expr {$yp - 3.09}] w 5 l 0.13 nf 2 guard 1 conn_gates 1]
    place $dummy 83.64 [expr {$yp - 3.09}]

    # end dummies, every terminal on the ring
    foreach x {1.02 84.66} {
        rect m1 [expr {$x - 1.1}] [expr {$yp - 3.17}] [expr {$x + 1.1}] [expr {$yp + 3.17}]
    }

    set gpbus [expr {$yp - 7.6}]
    set gnbus [expr {$yp - 10.8}]
    set ys [expr {$yp + 14.6}]
    set ym [expr {$ys + 6.18}]
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {7.14 + 10.2 * $k}]
        set half [lindex $pattern $k]
        if {$k > 0} {place $segment [expr {$x - 5.1}] [expr {$yp - 3.09}]}

        # The drain rail takes one Via1 a strip, because its resistance is in
        # series with the pair's output current, and the source rail takes
        # the rest of the finger.
        rect m2 [expr {$x - 4.7}] [expr {$yp - 1.9}] [expr {$x + 4.7}] [expr {$yp + 0.95}]
        rect m3 [expr {$x - 4.7}] [expr {$yp - 1.9}] [expr {$x + 4.7}] [expr {$yp + 0.95}]
        vias via2 [expr {$x - 4.65}] [expr {$yp - 1.85}] [expr {$x + 4.65}] [expr {$yp + 0.9}]
        rect m2 [expr {$x - 4.7}] [expr {$yp + 1.3}] [expr {$x + 4.7}] [expr {$yp + 1.9}]
        for {set m 0} {$m <= 18} {incr m} {
            set strip [expr {$x + ($m - 9) * 0.51}]
            if {$m % 2 == 0} {
                vias via1 [expr {$strip - 0.105}] [expr {$yp - 1.85}] [expr {$strip + 0.105}] [expr {$yp + 0.9}]
            } else {
                vias via1 [expr {$strip - 0.105}] [expr {$yp + 1.35}] [expr {$strip + 0.105}] [expr {$yp + 1.85}]
            }
        }

        # Gate from the lower gate bar down to its bus on Metal3, which
        # couples less to the P source pad above it than Metal4 would.
        set bus [expr {$half eq "p" ? $gpbus : $gnbus}]
        rect m3 [expr {$x - 1.05}] $bus [expr {$x + 1.05}] [expr {$yp - 2.575}]
        vias via2 [expr {$x - 1.0}] [expr {$yp - 2.82}] [expr {$x + 1.0}] [expr {$yp - 2.62}]
        rect m4 [expr {$x - 1.05}] $bus [expr {$x + 1.05}] [expr {$bus + 1.6}]
        vias {via3 via4} [expr {$x - 1.0}] [expr {$bus + 0.05}] [expr {$x + 1.0}] [expr {$bus + 1.55}]

        # Each drain rises straight to the two cascode units above it, so
        # dp and dn need no wide bus.
        foreach {x1 x2} [list [expr {$x - 4.6}] [expr {$x - 3.6}] [expr {$x + 3.6}] [expr {$x + 4.6}]] {
            rect m3 $x1 [expr {$yp + 1.3}] $x2 [expr {$yp + 1.9}]
            vias {via2 via3} [expr {$x1 + 0.05}] [expr {$yp + 1.35}] [expr {$x2 - 0.05}] [expr {$yp + 1.85}]
            rect m4 $x1 [expr {$yp + 1.3}] $x2 [expr {$ym - 1.05}]
        }

        # SOURCE STACK
        # Metal4 and Metal5 cover the whole rail. The P pad reaches down under
        # the sp band and the N pad up under the sn band, each with four rows
        # of TopVia1.
        rect m4 [expr {$x - 4.64}] [expr {$yp - 1.9}] [expr {$x + 4.64}] [expr {$yp + 0.95}]
        vias {via3 via4} [expr {$x - 4.59}] [expr {$yp - 1.85}] [expr {$x + 4.59}] [expr {$yp + 0.9}]
        if {$half eq "p"} {
            rect m5 [expr {$x - 4.64}] [expr {$yp - 4.78}] [expr {$x + 4.64}] [expr {$yp + 0.95}]
            vias via5 [expr {$x - 4.64}] [expr {$yp - 4.78}] [expr {$x + 4.64}] [expr {$yp - 1.615}]
        } else {
            rect m5 [expr {$x - 4.64}] [expr {$yp - 1.9}] [expr {$x + 4.64}] [expr {$yp + 3.825}]
            vias via5 [expr {$x - 4.64}] [expr {$yp + 0.665}] [expr {$x + 4.64}] [expr {$yp + 3.825}]
        }
    }

    # DP AND DN LINKS
    # Narrow Metal5 lines join the segments of each half. By symmetry they
    # carry almost no signal current.
    foreach {first last y} [list 0 6 [expr {$yp + 5.6}] 1 7 [expr {$yp + 7.6}]] {
        set x1 [expr {7.14 + 10.2 * $first - 4.6}]
        set x2 [expr {7.14 + 10.2 * $last + 4.6}]
        rect m5 $x1 $y $x2 [expr {$y + 0.4}]
        foreach k {0 1 2 3 4 5 6 7} {
            if {[lindex $pattern $k] ne [lindex $pattern $first]} continue
            set x [expr {7.14 + 10.2 * $k}]
            vias via4 [expr {$x - 4.55}] [expr {$y + 0.005}] [expr {$x - 3.65}] [expr {$y + 0.395}]
            vias via4 [expr {$x + 3.65}] [expr {$y + 0.005}] [expr {$x + 4.55}] [expr {$y + 0.395}]
        }
    }

    # SOURCE BANDS AND STRAPS
    # TopMetal1 bands on either side of the rails' centre line, so that the
    # P and N pads overlap the other band alike. Each band lands on a
    # TopMetal2 strap through a TopMetal1 pad: sp below its band and sn
    # above, with equal TopVia2 areas.
    set sp [list [expr {$yp - 5.1}] [expr {$yp - 1.295}] 2.18 73.3]
    set sn [list [expr {$yp + 0.345}] [expr {$yp + 4.145}] 12.38 83.5]
    foreach band [list $sp $sn] {
        lassign $band y1 y2 x1 x2
        rect m6 $x1 $y1 $x2 $y2
    }
    set spstrap [list [expr {$xc + 2}] [expr {$xc + 20}]]
    set snstrap [list [expr {$xc - 20}] [expr {$xc - 2}]]
    lassign $spstrap x1 x2
    rect m6 $x1 0.2 $x2 [lindex $sp 1]
    rect m7 $x1 0 $x2 [lindex $sp 1]
    vias via6 $x1 0.2 $x2 [lindex $sp 1]
    lassign $snstrap x1 x2
    rect m6 $x1 [lindex $sn 0] $x2 [expr {$yp + 8.5}]
    rect m7 $x1 0 $x2 [expr {$yp + 8.5}]
    vias via6 $x1 [lindex $sn 0] $x2 [expr {$yp + 8.5}]

    # GATE LINES
    rect m5 0 $gpbus 69.5 [expr {$gpbus + 1.6}]
    rect m5 16.2 $gnbus 85.68 [expr {$gnbus + 1.6}]
    pin gp m5 0 $gpbus 1.0 [expr {$gpbus + 1.6}]
    pin gn m5 84.68 $gnbus 85.68 [expr {$gnbus + 1.6}]

    # CASCODE ROW
    # Each segment of the pair feeds the two units above it, so the units
    # follow the pair: P P N N N N P P N N P P P P N N. Odd units are
    # mirrored, so that both drain risers of a segment sit at its ends.
    set outpbus [expr {$ym + 8.0}]
    set outnbus [expr {$ym + 10.4}]
    set pattern {p p n n n n p p n n p p p p n n}
    set fixed {1 10 11 4 5 14}  ;# units 6 to 8 of each half
    set unit [device sg13_lv_nmos 2.04 [expr {$ys - 3.09}] w 5 l 0.13 nf 8 guard 1 conn_gates 1 viasrc 0 viadrn 0]
    foreach x {0 83.64} {
        place $dummy $x [expr {$ys - 3.09}]
        place $dummy $x [expr {$ym - 3.09}]
        rect m1 [expr {$x - 0.08}] [expr {$ys - 3.17}] [expr {$x + 2.12}] [expr {$ym + 3.17}]
    }
    foreach {net y1 y2} [list vstr [expr {$ys - 4.79}] [expr {$ys - 3.99}] \
            vdd [expr {$ys - 2.3}] [expr {$ys - 0.3}] \
            vcon [expr {$ym + 4.0}] [expr {$ym + 4.8}] \
            vcas [expr {$ym + 5.6}] [expr {$ym + 6.4}]] {
        rect m5 0 $y1 83.68 $y2
        pin $net m5 0 $y1 1.0 $y2
    }
    rect m5 2.4 $outpbus 73.1 [expr {$outpbus + 0.8}]
    rect m5 12.6 $outnbus 83.3 [expr {$outnbus + 0.8}]
    for {set j 0} {$j < 16} {incr j} {
        set x [expr {4.59 + 5.1 * $j}]
        set half [lindex $pattern $j]
        set switched [expr {[lsearch $fixed $j] < 0}]
        set s [expr {$j % 2 ? -1 : 1}]
        if {$j > 0} {
            place $unit [expr {$x - 2.55}] [expr {$ys - 3.09}]
        }
        place $unit [expr {$x - 2.55}] [expr {$ym - 3.09}]

        # RAILS
        # Only the d rails, which carry the cascode's source, take two Via1
        # rows and Metal3. The vdd and out rails are narrow and kept far from
        # d, because their resistance is in series with a current source.
        foreach {y1 y2} [list [expr {$ys + 1.05}] [expr {$ys + 1.9}] [expr {$ym - 1.9}] [expr {$ym - 1.05}]] {
            rect m2 [expr {$x - 2.2}] $y1 [expr {$x + 2.2}] $y2
            rect m3 [expr {$x - 2.2}] $y1 [expr {$x + 2.2}] $y2
            vias via2 [expr {$x - 2.15}] [expr {$y1 + 0.05}] [expr {$x + 2.15}] [expr {$y2 - 0.05}]
        }
        rect m2 [expr {$x - 2.2}] [expr {$ys - 1.9}] [expr {$x + 2.2}] [expr {$ys - 1.3}]
        rect m2 [expr {$x - 2.2}] [expr {$ym + 1.3}] [expr {$x + 2.2}] [expr {$ym + 1.9}]
        for {set m 0} {$m <= 8} {incr m} {
            set strip [expr {$x + ($m - 4) * 0.51}]
            if {$m % 2 == 0} {
                vias via1 [expr {$strip - 0.105}] [expr {$ys - 1.85}] [expr {$strip + 0.105}] [expr {$ys - 1.35}]
                vias via1 [expr {$strip - 0.105}] [expr {$ym + 1.35}] [expr {$strip + 0.105}] [expr {$ym + 1.85}]
            } else {
                vias via1 [expr {$strip - 0.105}] [expr {$ys + 1.1}] [expr {$strip + 0.105}] [expr {$ys + 1.85}]
                vias via1 [expr {$strip - 0.105}] [expr {$ym - 1.85}] [expr {$strip + 0.105}] [expr {$ym - 1.1}]
            }
        }

        # risers on the outer side of the unit, gates and vdd on the inner
        set outer [lsort -real [list [expr {$x - 2.05 * $s}] [expr {$x - 1.05 * $s}]]]
        set inner [lsort -real [list [expr {$x + 0.25 * $s}] [expr {$x + 2.05 * $s}]]]
        set gate [lsort -real [list [expr {$x + 0.25 * $s}] [expr {$x + 1.85 * $s}]]]
        lassign $outer o1 o2
        lassign $inner i1 i2
        lassign $gate g1 g2

        vias via3 [expr {$o1 + 0.05}] [expr {$ys + 1.1}] [expr {$o2 - 0.05}] [expr {$ys + 1.85}]
        vias via3 [expr {$o1 + 0.05}] [expr {$ym - 1.85}] [expr {$o2 - 0.05}] [expr {$ym - 1.1}]

        set bus [expr {$half eq "p" ? $outpbus : $outnbus}]
        rect m3 $o1 [expr {$ym + 1.3}] $o2 [expr {$ym + 1.9}]
        vias {via2 via3} [expr {$o1 + 0.05}] [expr {$ym + 1.35}] [expr {$o2 - 0.05}] [expr {$ym + 1.85}]
        rect m4 $o1 [expr {$ym + 1.3}] $o2 [expr {$bus + 0.8}]
        vias via4 [expr {$o1 + 0.05}] [expr {$bus + 0.05}] [expr {$o2 - 0.05}] [expr {$bus + 0.75}]

        rect m3 $i1 [expr {$ys - 1.9}] $i2 [expr {$ys - 1.3}]
        vias {via2 via3} [expr {$i1 + 0.05}] [expr {$ys - 1.85}] [expr {$i2 - 0.05}] [expr {$ys - 1.35}]
        rect m4 $i1 [expr {$ys - 2.3}] $i2 [expr {$ys - 0.3}]
        vias via4 [expr {$i1 + 0.05}] [expr {$ys - 2.25}] [expr {$i2 - 0.05}] [expr {$ys - 0.35}]

        set line [expr {$switched ? $ym + 4.0 : $ym + 5.6}]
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
    # column holds the Rpar chain from outn at the top to outp, with its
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

    # RSER COLUMNS
    # Each terminal bar gets a Metal1 plate toward the body with more Via1,
    # three rows of Via2 and a Metal3 island, and each column carries two
    # straps of Metal4 and Metal5, the one for lp or ln on the outer side.
    # The straps land on TopMetal1 buses that lie across the array and reach
    # the top edge without a via. The N buses lie above the P buses, so that
    # only the lowest bus, outp, has to go round the others.
    set edge [expr {$ay + 25.02}]
    set buses [dict create \
        outp [list [expr {$ay + 0.1}] 6.0 24.5 85.5] \
        lp [list [expr {$ay + 7.74}] 6.0 14.0 65.8] \
        ln [list [expr {$ay + 15.38}] 4.0 29.0 62.0] \
        outn [list [expr {$ay + 21.02}] 4.0 33.6 52.1]]
    dict for {net bus} $buses {
        lassign $bus y height x1 x2
        rect m6 $x1 $y $x2 [expr {$y + $height}]
    }
    foreach {net x1 x2} {outp 67.5 85.5 lp 14.0 27.3 ln 53.8 62.0 outn 33.6 52.1} {
        rect m6 $x1 [lindex [dict get $buses $net] 0] $x2 $edge
        pin $net m6 $x1 [expr {$edge - 0.5}] $x2 $edge
    }

    set low [expr {$ay + 5.37}]
    set high [expr {$low + 14.32}]
    foreach {c t b link} {0 lp outp 25.5 1 ln outn 35.2 3 ln outn 48.98 4 lp outp 58.68} {
        set x [expr {$ax + 13.68 + 9.12 * $c}]
        set s [expr {$c < 2 ? 1 : -1}]
        lassign [lsort -real [list [expr {$x - 4.35 * $s}] [expr {$x - 0.21 * $s}]]] t1 t2
        lassign [lsort -real [list [expr {$x + 0.21 * $s}] [expr {$x + 4.35 * $s}]]] b1 b2
        lassign [dict get $buses $t] ty th
        lassign [dict get $buses $b] by bh
        strap $t1 [expr {min($low + 0.105, $ty)}] $t2 [expr {max($high + 1.685, $ty + $th)}]
        strap $b1 [expr {min($ay + 0.5, $by)}] $b2 [expr {max($high - 0.105, $by + $bh)}]
        landing $buses $t $t1 $t2
        landing $buses $b $b1 $b2
        for {set r 0} {$r < 5} {incr r} {
            set y [expr {$low + 3.58 * $r}]
            foreach sign {1 -1} x1 [list $t1 $b1] x2 [list $t2 $b2] {
                set span {}
                foreach {name near far} {plate 0.115 1.185 via1 0.125 0.705 m2 0.12 1.6 via2 0.17 1.555 m3 0.12 1.67 via3 0.17 1.59} {
                    dict set span $name [lsort -real [list [expr {$y + $near * $sign}] [expr {$y + $far * $sign}]]]
                }
                rect m1 [expr {$x - 3.98}] [lindex [dict get $span plate] 0] [expr {$x + 3.98}] [lindex [dict get $span plate] 1]
                vias via1 [expr {$x - 3.93}] [lindex [dict get $span via1] 0] [expr {$x + 3.93}] [lindex [dict get $span via1] 1]
                rect m2 [expr {$x - 3.93}] [lindex [dict get $span m2] 0] [expr {$x + 3.93}] [lindex [dict get $span m2] 1]
                vias via2 [expr {$x - 3.88}] [lindex [dict get $span via2] 0] [expr {$x + 3.88}] [lindex [dict get $span via2] 1]
                rect m3 [expr {$x - 4.35}] [lindex [dict get $span m3] 0] [expr {$x + 4.35}] [lindex [dict get $span m3] 1]
                vias via3 [expr {$x1 + 0.05}] [lindex [dict get $span via3] 0] [expr {$x2 - 0.05}] [lindex [dict get $span via3] 1]
            }
        }

        # The link to the cascode drains is narrow and placed clear of the
        # risers of the other half.
        set bus [expr {$b eq "outp" ? $outpbus : $outnbus}]
        rect m4 $link $bus [expr {$link + 1.5}] [expr {$ay + 0.6}]
        vias via4 [expr {$link + 0.05}] [expr {$bus + 0.05}] [expr {$link + 1.45}] [expr {$bus + 0.75}]
    }

    # Rpar column: RPN1, RPN2, RPP2 and RPP1 from the top down.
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
    landing $buses outn [expr {$x - 3.93}] [expr {$x - 0.3}]
    rect m4 [expr {$x + 0.3}] [expr {$r2 + 0.3}] [expr {$x + 3.93}] $edge
    vias via3 [expr {$x + 0.35}] [expr {$r2 + 0.35}] [expr {$x + 3.88}] [expr {$r3 - 0.35}]
    pin rmid m4 [expr {$x + 0.3}] [expr {$edge - 0.5}] [expr {$x + 3.93}] $edge
    rect m4 [expr {$x - 3.93}] $outpbus [expr {$x - 0.3}] [expr {$r1 - 0.3}]
    strap [expr {$x - 3.93}] [expr {$ay + 0.1}] [expr {$x - 0.3}] [expr {$r1 - 0.3}]
    vias via3 [expr {$x - 3.88}] [expr {$r1 - 1.25}] [expr {$x - 0.35}] [expr {$r1 - 0.35}]
    vias via4 [expr {$x - 3.88}] [expr {$outpbus + 0.05}] [expr {$x - 0.35}] [expr {$outpbus + 0.75}]
    landing $buses outp [expr {$x - 3.93}] [expr {$x - 0.3}]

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
    pin sp m7 [lindex $spstrap 0] 0 [lindex $spstrap 1] 1.0
    pin sn m7 [lindex $snstrap 0] 0 [lindex $snstrap 1] 1.0
}

build core draw
