# CAUSTAB CONSTANT-GM BIAS
# Degeneration array with C1, the PMOS mirror rows, the cascodes and the
# interdigitated unit and K devices, the start-up path and R6.

source [file join [file dirname [info script]] primitives.tcl]

# GENERATED CELLS
# One generated cell for each set of parameters, placed by its centre.
proc generate {type cx cy hx hy args} {
    return [reuse $type [expr {$cx - $hx}] [expr {$cy - $hy}] {*}$args]
}

proc mos {type cx cy w l nf args} {
    generate $type $cx $cy [halfwidth $l $nf] [expr {$w / 2 + 0.59}] \
        w $w l $l nf $nf guard 1 conn_gates 1 {*}$args
}

proc pitch {l} {return [expr {$l + 0.38}]}
proc halfwidth {l nf} {return [expr {$nf * [pitch $l] / 2 + 0.51}]}
proc strip {cx l nf m} {return [expr {$cx + ($m - $nf / 2.0) * [pitch $l]}]}

# WIRES
# Metal3 and Metal4 shapes are recorded with their net, so that a short
# between two nets stops the script before LVS does.
proc wire {layer net x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    lappend ::wires [list $layer $net $x1 $y1 $x2 $y2]
}

proc clashes {} {
    set found {}
    set count [llength $::wires]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $::wires $i] layer net x1 y1 x2 y2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $::wires $j] other onet u1 v1 u2 v2
            if {$other ne $layer || $onet eq $net} continue
            if {$u1 < $x2 + 0.25 && $x1 < $u2 + 0.25 && $v1 < $y2 + 0.25 && $y1 < $v2 + 0.25} {
                lappend found "$layer $net ($x1 $y1 $x2 $y2) against $onet ($u1 $v1 $u2 $v2)"
            }
        }
    }
    if {[llength $found]} {
        error "[llength $found] clashes:\n[join [lrange $found 0 19] \n]"
    }
}

# BUSES
# A bus is a horizontal Metal3 line drawn at the end over the span of its
# taps, plus any reach given to a pin.
proc bus {name y} {
    dict set ::buses $name [list $y [expr {$y + 1.2}]]
}

proc tap {name x1 x2} {
    dict lappend ::taps $name $x1 $x2
}

proc drawbuses {ports} {
    dict for {name span} $::buses {
        if {![dict exists $::taps $name] || $name in {vdd sb}} continue
        set xs [lsort -real [dict get $::taps $name]]
        lassign $span y1 y2
        wire m3 $name [lindex $xs 0] $y1 [lindex $xs end] $y2
        if {$name ni $ports} {label $name c m3}
    }
}

# Metal3 pad with Via2 and Via3 on a Metal2 shape (Via3 alone on a Metal3
# line), and a Metal4 riser from it to a bus, where it lands with Via3.
proc riser {net x1 x2 y1 y2 {stack {via2 via3}}} {
    set name $net
    lassign [dict get $::buses $name] b1 b2
    wire m3 $net $x1 $y1 $x2 $y2
    vias $stack [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    wire m4 $net $x1 [expr {min($y1, $b1)}] $x2 [expr {max($y2, $b2)}]
    vias via3 [expr {$x1 + 0.05}] [expr {$b1 + 0.05}] [expr {$x2 - 0.05}] [expr {$b2 - 0.05}]
    tap $name $x1 $x2
}

# Riser from a resistor terminal, moved along the terminal where another
# net's Metal4 is in the way.
proc drop {net x y1 y2} {
    lassign [dict get $::buses $net] b1 b2
    foreach offset {0 -0.8 0.8} {
        set x1 [expr {$x + $offset - 0.6}]
        set x2 [expr {$x + $offset + 0.6}]
        set free 1
        foreach shape $::wires {
            lassign $shape layer other u1 v1 u2 v2
            if {$layer eq "m4" && $other ne $net && $u1 < $x2 + 0.25 && $x1 < $u2 + 0.25
                    && $v1 < max($y2, $b2) + 0.25 && min($y1, $b1) < $v2 + 0.25} {
                set free 0
                break
            }
        }
        if {$free} break
    }
    riser $net $x1 $x2 $y1 $y2
}

# Metal2 rail across the fingers of one device, with Via1 on the strips
# that belong to it (every other strip from the first).
proc rail {cx l nf first y1 y2} {
    set x1 [expr {[strip $cx $l $nf 0] - 0.13}]
    set x2 [expr {[strip $cx $l $nf $nf] + 0.13}]
    rect m2 $x1 $y1 $x2 $y2
    for {set m $first} {$m <= $nf} {incr m 2} {
        set x [strip $cx $l $nf $m]
        vias via1 [expr {$x - 0.105}] [expr {$y1 + 0.05}] [expr {$x + 0.105}] [expr {$y2 - 0.05}]
    }
}

# Metal2 over both gate bars of a one-finger device, whose own bars are
# under the kit's minimum Metal2 area
proc widebars {cx cy w} {
    foreach y [list [expr {$cy + $w / 2 + 0.12}] [expr {$cy - $w / 2 - 0.32}]] {
        rect m2 [expr {$cx - 0.4}] $y [expr {$cx + 0.4}] [expr {$y + 0.2}]
    }
}

# Via2 along a gate bar, under a Metal3 line
proc gatevia {cx l nf y} {
    set reach [expr {max($nf * [pitch $l] / 2 - 0.3, 0.2)}]
    vias via2 [expr {$cx - $reach}] $y [expr {$cx + $reach}] [expr {$y + 0.2}]
}

proc draw {} {
    set ::wires {}
    set ::buses [dict create]
    set ::taps [dict create]

    lassign [fingers M1] pw pl png
    foreach name {M2 M3[0]} {
        if {[fingers $name] ne [list $pw $pl $png]} {
            error "$name differs from M1, but the mirror rows expect equal devices"
        }
    }
    if {$png % 4} {error "M1 needs a finger count divisible by 4 to split into even halves"}
    set pnf [expr {$png / 2}]
    lassign [fingers M4] fw fl fnf
    if {[fingers M5] ne [list $fw $fl $fnf]} {error "M5 differs from M4"}
    lassign [fingers {M7[0]}] aw al anf
    lassign [fingers {M9[0]}] bw bl bnf
    if {$aw != $bw} {error "M7 and M9 need equal finger widths to share a row"}
    lassign [fingers M6] cw cl c6
    lassign [fingers M8] - - c8
    lassign [fingers M10] tw tl tnf
    set rw [size R1 w]
    set rl [size R1 l]
    foreach name [dict keys $::sizes R*] {
        if {$name ne "R6" && ([size $name w] != $rw || [size $name l] != $rl)} {
            error "$name is not a unit of the degeneration array"
        }
    }

    # FLOOR PLAN
    # From the bottom: R6, the rext bus, the unit and K row, the d buses,
    # the cascode row, channel D, two mirror rows, channel S, the array and
    # the vdd band. C1 sits beside the array.
    set hp [halfwidth $pl $pnf]
    set h4 [halfwidth $fl $fnf]
    set ph [expr {$pw / 2 + 0.59}]
    set px 4.0
    set yN2 10.5
    set yN1 22.0
    set yD [expr {$yN1 + 4.5}]
    set yP2 [expr {$yD + 9.2 + 0.8 + $ph + 0.46}]
    set yP1 [expr {$yP2 + 2 * $ph}]
    set yS [expr {$yP1 + $ph + 0.46 + 0.8}]
    set ay [expr {$yS + 10.2}]
    set uhx [expr {$rw / 2 + 0.56}]
    set uhy [expr {$rl / 2 + 0.99}]
    set top [expr {$ay + 6 * $uhy + 1.0}]
    set gap 1.0
    set pright [expr {$px + 2 * $h4 + $gap + 18 * $hp}]
    set ax 68.0
    set columns 57
    set right [expr {max($pright, $ax + 2 * $uhx * $columns) + 3.5}]
    lassign [list [size C1 w] [size C1 l]] cw1 cl1
    set cx [expr {$cw1 / 2 + 2.6}]
    set cy [expr {$top - 1.0 - $cl1 / 2 - 0.6}]

    foreach {name offset} {vn 0 pg 2 vcb 4 ic 6 ig 8} {bus $name [expr {$yD + $offset}]}
    foreach {name offset} {s5 0 s4 2 s2 4 s1 6 ps 8} {bus $name [expr {$yS + $offset}]}
    bus d2 [expr {$yN2 + 4.0}]
    bus d1 [expr {$yN2 + 6.0}]
    bus rext [expr {$yN2 - 5.4}]
    dict set ::buses vdd [list $top [expr {$top + 3.0}]]

    # VDD BAND
    rect m3 0 $top $right [expr {$top + 3.0}]
    rect m4 0 $top $right [expr {$top + 3.0}]
    rect m5 0 $top $right [expr {$top + 3.0}]
    vias via4 0.05 [expr {$top + 0.05}] [expr {$right - 0.05}] [expr {$top + 2.95}]
    pin vdd m5 0 $top 1.5 [expr {$top + 3.0}]

    # MIRROR ROWS
    # Nine columns of half devices on each row, M1 and M2 cross-coupled in
    # the middle. M4 heads the upper row and M5 the lower one. Sources take
    # the upper half of each row and drains the lower half. M4 and M5 are
    # shorter than the halves, so their rings stand apart from the halves'
    # rings, where the contacts of a shared side would not line up.
    set rows [list \
        [list $yP1 M4 s4 ic {ps ig ps ig ps ig ps ig s1 vn s2 pg ps ig ps ig ps ig}] \
        [list $yP2 M5 s5 vcb {ps ig ps ig ps ig ps ig s2 pg s1 vn ps ig ps ig ps ig}]]
    rect nwell [expr {$px - 0.46}] [expr {$yP2 - $ph - 0.46}] [expr {$pright + 0.46}] [expr {$yP1 + $ph + 0.46}]
    foreach row $rows upper {1 0} {
        lassign $row yc name source drain nets
        set placed [list [list [expr {$px + $h4}] $fw $fl $fnf $source $drain]]
        for {set j 0} {$j < 9} {incr j} {
            lappend placed [list [expr {$px + 2 * $h4 + $gap + (2 * $j + 1) * $hp}] $pw $pl $pnf \
                [lindex $nets [expr {2 * $j}]] [lindex $nets [expr {2 * $j + 1}]]]
        }
        set edge [expr {$px + 2 * $h4}]
        rect m1 [expr {$edge - 0.08}] [expr {$yc - 0.3}] [expr {$edge + $gap + 0.08}] [expr {$yc + 0.3}]
        foreach column $placed {
            lassign $column x w l nf s d
            mos sg13_lv_pmos $x $yc $w $l $nf viasrc 0 viadrn 0
            set inner [expr {$w / 2 - 0.4}]
            rail $x $l $nf 0 [expr {$yc + 0.3}] [expr {$yc + $inner}]
            rail $x $l $nf 1 [expr {$yc - $inner}] [expr {$yc - 0.3}]
            set sy [list [expr {$yc + 0.3}] [expr {$yc + $inner}]]
            set dy [list [expr {$yc - $inner}] [expr {$yc - 0.3}]]
            if {$upper} {
                foreach offset {-10 10} {riser $s [expr {$x + $offset - 0.75}] [expr {$x + $offset + 0.75}] {*}$sy}
                riser $d [expr {$x + 2.75}] [expr {$x + 4.25}] {*}$dy
            } else {
                riser $s [expr {$x - 4.25}] [expr {$x - 2.75}] {*}$sy
                foreach offset {-10 10} {riser $d [expr {$x + $offset - 0.75}] [expr {$x + $offset + 0.75}] {*}$dy}
            }

            # gate bar toward the pg line, through a stub where the row is
            # taller than the device
            set bar [expr {$upper ? $yc - $w / 2 - 0.32 : $yc + $w / 2 + 0.12}]
            if {$w == $pw} {
                gatevia $x $l $nf $bar
            } else {
                set line [expr {$yP1 - $ph}]
                vias via2 [expr {$x - 7.45}] $bar [expr {$x - 5.55}] [expr {$bar + 0.2}]
                wire m3 pg [expr {$x - 7.5}] [expr {min($bar, $line)}] [expr {$x - 5.5}] [expr {max($bar + 0.2, $line)}]
            }
        }
    }

    # PG LINE AND C1 STRAP
    # The gate line lies over the ring between the rows. A Metal5 strap on
    # the left edge joins C1's plate, the gate line and the pg bus.
    set g1 [expr {$yP1 - $ph - 0.52}]
    set g2 [expr {$yP1 - $ph + 0.52}]
    wire m3 pg 1.7 $g1 $pright $g2
    netlabel pg m3 $px $g1 [expr {$px + 1.0}] $g2
    lassign [dict get $::buses pg] b1 b2
    rect m5 1.7 $b1 3.3 [expr {$cy - $cl1 / 2 + 1.0}]
    foreach {y1 y2} [list $g1 $g2 $b1 $b2] {
        wire m4 pg 1.7 $y1 3.3 $y2
        vias {via3 via4} 1.75 [expr {$y1 + 0.05}] 3.25 [expr {$y2 - 0.05}]
    }
    tap pg 1.7 3.3

    # DEGENERATION ARRAY
    # One row of 55 units (R4 chain, the mirror units, R5 chain) with a
    # dummy at each end. Every unit sees the same open space above and
    # below, so rows of dummies there would match nothing better, and each
    # would be one more resistor in every simulation of the extracted cell.
    # The chains run as serpentines with their vdd ends next to the mirror
    # units.
    set y [expr {$ay + 3 * $uhy}]
    set unit [generate rppd [expr {$ax + $uhx}] $y $uhx $uhy w $rw l $rl bar 0]

    # Magic writes rppd without its EXTBlock, so the unit carries the marker
    # as a mask hint, 0.18 um outside its poly.
    load $unit
    property MASKHINTS_EXTBLOCK [format "%.3f %.3f %.3f %.3f" \
        [expr {-$rw / 2 - 0.18}] [expr {-$rl / 2 - 0.61}] [expr {$rw / 2 + 0.18}] [expr {$rl / 2 + 0.61}]]
    load bias_gm

    set mirror {ps ps ps ps s1 s2 ps ps ps}
    set tx [expr {$rw / 2 - 0.07}]
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {$ax + $uhx + 2 * $uhx * $c}]
        if {$c > 0} {place $unit [expr {$x - $uhx}] [expr {$y - $uhy}]}
        if {$c == 0 || $c == $columns - 1} {
            rect m1 [expr {$x - $uhx - 0.08}] [expr {$y - $uhy - 0.08}] [expr {$x + $uhx + 0.08}] [expr {$y + $uhy + 0.08}]
        }
    }
    set high [list [expr {$y + $rl / 2 + 0.055}] [expr {$y + $rl / 2 + 0.425}]]
    set low [list [expr {$y - $rl / 2 - 0.425}] [expr {$y - $rl / 2 - 0.055}]]
    for {set k 0} {$k < 55} {incr k} {
        set x [expr {$ax + $uhx + 2 * $uhx * ($k + 1)}]
        set next [expr {$x + 2 * $uhx}]
        if {$k < 23 || $k > 31} {
            # chain unit: j counts from the s4 or s5 end
            set chain [expr {$k < 23 ? "r4" : "r5"}]
            set j [expr {$k < 23 ? $k : 54 - $k}]
            if {$j == 0} {
                lassign $low y1 y2
                drop [expr {$k < 23 ? "s4" : "s5"}] $x $y1 $y2
            }
            if {$j == 22} {
                lassign $high y1 y2
                drop vdd $x $y1 $y2
            }
            # link to the unit on the right, inside the chain
            if {$k != 22 && $k != 54} {
                set n [expr {$k < 23 ? $k + 1 : 54 - $k}]
                set jj [expr {$k < 23 ? $j : $j - 1}]
                lassign [expr {$jj % 2 ? $low : $high}] y1 y2
                netlabel ${chain}_$n m2 [expr {$x - $tx}] $y1 [expr {$next + $tx}] $y2
            }
        } else {
            set net [lindex $mirror [expr {$k - 23}]]
            lassign $high y1 y2
            drop vdd $x $y1 $y2
            lassign $low y1 y2
            drop $net $x $y1 $y2
        }
    }

    # C1
    # The bottom plate is pg and the top plate vdd, which reaches the band
    # on TopMetal1. The generator caps a cmim at 30 um a side, well under the
    # kit's 5625 um2 a device (MIM.g), so C1 is given limits of 75 um.
    generate cap_cmim $cx $cy [expr {$cw1 / 2 + 0.6}] [expr {$cl1 / 2 + 0.6}] w $cw1 l $cl1 wmax 75 lmax 75
    rect m6 [expr {$cx - $cw1 / 3}] [expr {$cy + $cl1 / 2 - 1.0}] [expr {$cx + $cw1 / 3}] [expr {$top + 3.0}]
    vias via5 [expr {$cx - $cw1 / 3 + 0.5}] [expr {$top + 0.3}] [expr {$cx + $cw1 / 3 - 0.5}] [expr {$top + 2.7}]

    # VDD STRAP
    # The right edge carries vdd from the band to the wells and to M11.
    set vx1 [expr {$right - 2.0}]
    set vx2 $right
    wire m4 vdd $vx1 [expr {$yN1 - 1.0}] $vx2 [expr {$top + 3.0}]
    foreach yc [list $yP1 $yP2] {
        rect m1 $pright [expr {$yc - 0.6}] $vx2 [expr {$yc + 0.6}]
        rect m2 $vx1 [expr {$yc - 0.6}] $vx2 [expr {$yc + 0.6}]
        rect m3 $vx1 [expr {$yc - 0.6}] $vx2 [expr {$yc + 0.6}]
        vias {via1 via2 via3} [expr {$vx1 + 0.05}] [expr {$yc - 0.55}] [expr {$vx2 - 0.05}] [expr {$yc + 0.55}]
    }

    # UNIT AND K ROW
    # M7 and M9 in the order A B B A, each instance one placed device, with
    # a dummy at each end. Drains take the upper rail, sources the lower.
    # M7's source joins its guard ring on Metal1.
    set ha [halfwidth $al $anf]
    set hb [halfwidth $bl $bnf]
    set order {dummy}
    for {set i 0} {$i < 6} {incr i} {lappend order a b b a}
    lappend order dummy
    set x 18.0
    set inner [expr {$aw / 2 - 0.4}]
    set drainy [list [expr {$yN2 + 0.3}] [expr {$yN2 + $inner}]]
    set sourcey [list [expr {$yN2 - $inner}] [expr {$yN2 - 0.3}]]
    set vnline [list [expr {$yN2 - $aw / 2 - 0.85}] [expr {$yN2 - $aw / 2 + 0.05}]]
    set last 0
    foreach kind $order {
        set h [expr {$kind eq "b" ? $hb : $ha}]
        set x [expr {$x + $h}]
        if {$kind eq "b"} {
            mos sg13_lv_nmos $x $yN2 $bw $bl $bnf viasrc 0 viadrn 0
            rail $x $bl $bnf 0 {*}$drainy
            rail $x $bl $bnf 1 {*}$sourcey
            riser d2 [expr {$x - 0.9}] [expr {$x + 0.9}] {*}$drainy
            riser rext [expr {$x - 0.9}] [expr {$x + 0.9}] {*}$sourcey
            gatevia $x $bl $bnf [expr {$yN2 - $bw / 2 - 0.32}]
            set last $x
        } else {
            mos sg13_lv_nmos $x $yN2 $aw $al $anf viasrc 0 viadrn 0
            if {$anf == 1} {widebars $x $yN2 $aw}
            if {$kind eq "dummy"} {
                rect m1 [expr {$x - $h - 0.08}] [expr {$yN2 - $aw / 2 - 0.67}] [expr {$x + $h + 0.08}] [expr {$yN2 + $aw / 2 + 0.67}]
            } else {
                rail $x $al $anf 0 {*}$drainy
                set s [strip $x $al $anf 1]
                rect m1 [expr {$s - 0.13}] [expr {$yN2 - 1.5}] [expr {$x + $h + 0.08}] [expr {$yN2 - 1.0}]
                set r1 [expr {[strip $x $al $anf 0] - 0.13}]
                riser d1 $r1 [expr {$x + $h - 0.38}] {*}$drainy
                gatevia $x $al $anf [expr {$yN2 - $aw / 2 - 0.32}]
                set last $x
            }
        }
        set x [expr {$x + $h}]
    }
    set n2right $x
    wire m3 vn 14.0 [lindex $vnline 0] [expr {$last + 1.5}] [lindex $vnline 1]
    riser vn 14.0 15.5 {*}$vnline via3
    netlabel vn m3 16.0 {*}[lindex $vnline 0] 17.0 [lindex $vnline 1]

    # CASCODE ROW
    # M6, M8 and M10 abut. Drains rise to channel D, sources fall to the d
    # buses, and the gates share the vcb line on the lower gate bars.
    set x 84.0
    set inner [expr {$cw / 2 - 0.4}]
    set drainy [list [expr {$yN1 + 0.3}] [expr {$yN1 + $inner}]]
    set sourcey [list [expr {$yN1 - $inner}] [expr {$yN1 - 0.3}]]
    set cascodes [list [list $cw $cl $c6 vn d1 0.6] [list $cw $cl $c8 pg d2 0.9] [list $tw $tl $tnf vcb sb 0.385]]
    foreach device $cascodes {
        lassign $device w l nf d s reach
        set h [halfwidth $l $nf]
        set x [expr {$x + $h}]
        mos sg13_lv_nmos $x $yN1 $w $l $nf viasrc 0 viadrn 0
        if {$nf == 1} {widebars $x $yN1 $w}
        if {$nf % 2} {
            rail $x $l $nf 0 {*}$drainy
            rail $x $l $nf 1 {*}$sourcey
        } else {
            rail $x $l $nf 1 {*}$drainy
            rail $x $l $nf 0 {*}$sourcey
        }
        riser $d [expr {$x - $reach}] [expr {$x + $reach}] {*}$drainy
        if {$s ne "sb"} {
            riser $s [expr {$x - $reach}] [expr {$x + $reach}] {*}$sourcey
        }
        gatevia $x $l $nf [expr {$yN1 - $w / 2 - 0.32}]
        set x10 $x
        set x [expr {$x + $h}]
    }
    set n1right $x
    set vcbline [list [expr {$yN1 - $cw / 2 - 0.85}] [expr {$yN1 - $cw / 2 + 0.05}]]
    wire m3 vcb 84.0 [lindex $vcbline 0] [expr {$n1right + 3.0}] [lindex $vcbline 1]
    riser vcb [expr {$n1right + 1.5}] [expr {$n1right + 3.0}] {*}$vcbline via3

    # R6
    # Drawn across the bottom, turned on its side, with sb at the left end
    # under M10 and the right end on its guard ring.
    set r6w [size R6 w]
    set r6l [size R6 l]
    set r6cell [device rppd 0 -300 w $r6w l $r6l bar 0]
    select cell device$::devices
    delete
    load $r6cell
    property MASKHINTS_EXTBLOCK [format "%.3f %.3f %.3f %.3f" \
        [expr {-$r6w / 2 - 0.18}] [expr {-$r6l / 2 - 0.61}] [expr {$r6w / 2 + 0.18}] [expr {$r6l / 2 + 0.61}]]
    load bias_gm
    set half [expr {$r6l / 2 + 0.99}]
    set thick [expr {$r6w / 2 + 0.56}]
    set ry [expr {2.0 + $thick}]
    set rx [expr {$x10 + 1.2 + $half}]
    box [um [expr {$rx - $half}]] [um [expr {$ry - $thick}]] [um [expr {$rx - $half}]] [um [expr {$ry - $thick}]]
    getcell $r6cell 90
    set t [expr {$r6w / 2 - 0.07}]
    set end [expr {$rx - $r6l / 2 - 0.055}]
    rect m2 [expr {$x10 - 0.385}] [expr {$ry - $t}] $end [expr {$ry + $t}]
    dict set ::buses sb [list [expr {$ry - $t}] [expr {$ry + $t}]]
    rect m3 [expr {$x10 - 0.385}] [expr {$ry - $t}] [expr {$x10 + 0.385}] [expr {$ry + $t}]
    vias via2 [expr {$x10 - 0.335}] [expr {$ry - $t + 0.05}] [expr {$x10 + 0.335}] [expr {$ry + $t - 0.05}]
    riser sb [expr {$x10 - 0.385}] [expr {$x10 + 0.385}] {*}$sourcey
    netlabel sb m2 [expr {$x10 + 0.4}] [expr {$ry - $t}] [expr {$x10 + 0.9}] [expr {$ry + $t}]
    rect m1 [expr {$rx + $r6l / 2}] [expr {$ry - 0.6}] [expr {$rx + $half + 0.08}] [expr {$ry + 0.6}]

    # START-UP
    # M12 and M13 beside M11 at the right end of the cascode row. sx runs
    # on Metal3 above them. M11's source and well go to the vdd strap and
    # its gate to M13's guard ring.
    set x12 [expr {$right - 37.0}]
    set x13 [expr {$right - 29.0}]
    set x11 [expr {$right - 15.0}]
    set sx [list [expr {$yN1 + 2.2}] [expr {$yN1 + 2.8}]]
    lassign [fingers M12] w12 l12 -
    lassign [fingers M13] w13 l13 -
    lassign [fingers M11] w11 l11 -
    set h12 [expr {$w12 / 2 + 0.59}]
    set h13 [expr {$w13 / 2 + 0.59}]
    generate sg13_lv_nmos $x12 $yN1 [halfwidth $l12 1] $h12 w $w12 l $l12 nf 1 guard 1 conn_gates 1 viasrc 0 viadrn 0
    generate sg13_lv_nmos $x13 $yN1 [halfwidth $l13 1] $h13 w $w13 l $l13 nf 1 guard 1 conn_gates 1 viasrc 0 viadrn 0
    widebars $x12 $yN1 $w12
    widebars $x13 $yN1 $w13

    # At w = 0.15 um the generator puts the gate contacts 0.095 um from the
    # source and drain metal, so M11's gate contacts are moved out to
    # 0.4 um from the channel's centre line.
    set h11 [expr {$l11 / 2 + 0.73}]
    generate sg13_lv_pmos $x11 $yN1 $h11 [expr {$w11 / 2 + 0.77}] w $w11 l $l11 nf 1 guard 1 conn_gates 1 \
        gate_to_polycont 0.4 viasrc 0 viadrn 0

    foreach {x w l} [list $x12 $w12 $l12 $x13 $w13 $l13] {
        set s [strip $x $l 1 1]
        set edge [expr {[halfwidth $l 1] + 0.08}]
        rect m1 [expr {$s - 0.13}] [expr {$yN1 - 0.1}] [expr {$x + $edge}] [expr {$yN1 + 0.1}]
        set d [strip $x $l 1 0]
        rect m2 [expr {$x - 2.0}] [expr {$yN1 - 0.1}] [expr {$d + 0.16}] [expr {$yN1 + 0.1}]
        vias via1 [expr {$d - 0.105}] [expr {$yN1 - 0.1}] [expr {$d + 0.105}] [expr {$yN1 + 0.1}]
    }
    # M12: drain up to sx, gate to the vcb bus
    rect m2 [expr {$x12 - 2.0}] [expr {$yN1 - 0.1}] [expr {$x12 - 1.5}] [lindex $sx 1]
    wire m3 sx [expr {$x12 - 2.0}] {*}[lindex $sx 0] [expr {$x11 - $h11 - 0.9}] [lindex $sx 1]
    vias via2 [expr {$x12 - 1.95}] [expr {[lindex $sx 0] + 0.05}] [expr {$x12 - 1.55}] [expr {[lindex $sx 1] - 0.05}]
    netlabel sx m3 [expr {$x12 + 2.0}] {*}[lindex $sx 0] [expr {$x12 + 3.0}] [lindex $sx 1]
    set bar [expr {$yN1 + $w12 / 2 + 0.12}]
    vias via2 [expr {$x12 - 0.2}] $bar [expr {$x12 + 0.2}] [expr {$bar + 0.2}]
    wire m3 vcb [expr {$x12 - 0.3}] $bar [expr {$x12 + 0.3}] [expr {$yN1 + 1.6}]
    riser vcb [expr {$x12 - 0.3}] [expr {$x12 + 0.3}] [expr {$yN1 + 0.95}] [expr {$yN1 + 1.6}] via3
    # M13: drain to the pg bus, gate up to sx
    rect m2 [expr {$x13 - 2.0}] [expr {$yN1 - 0.35}] [expr {$x13 - 1.3}] [expr {$yN1 + 0.35}]
    riser pg [expr {$x13 - 2.0}] [expr {$x13 - 1.3}] [expr {$yN1 - 0.35}] [expr {$yN1 + 0.35}]
    set bar [expr {$yN1 + $w13 / 2 + 0.12}]
    vias via2 [expr {$x13 - 0.2}] $bar [expr {$x13 + 0.2}] [expr {$bar + 0.2}]
    wire m3 sx [expr {$x13 - 0.3}] $bar [expr {$x13 + 0.3}] [lindex $sx 1]
    # guard rings of M12 and M13 to R6's ring
    rect m1 [expr {$x12 + [halfwidth $l12 1]}] [expr {$yN1 - 0.3}] [expr {$x13 - [halfwidth $l13 1]}] [expr {$yN1 + 0.3}]
    rect m1 [expr {$x12 - 0.4}] [expr {$ry + $thick}] [expr {$x12 + 0.4}] [expr {$yN1 - $h12}]

    # M11: drain to sx, source and well to vdd, gate to M13's ring
    set d [expr {$x11 - $l11 / 2 - 0.22}]
    set s [expr {$x11 + $l11 / 2 + 0.22}]
    rect m1 [expr {$d - 0.23}] [expr {$yN1 - 0.15}] [expr {$d + 0.27}] [expr {$yN1 + 0.15}]
    rect m1 [expr {$s - 0.27}] [expr {$yN1 - 0.15}] [expr {$s + 0.23}] [expr {$yN1 + 0.15}]
    foreach x [list $d $s] {
        vias via1 [expr {$x - 0.105}] [expr {$yN1 - 0.1}] [expr {$x + 0.105}] [expr {$yN1 + 0.1}]
    }
    rect m2 [expr {$x11 - $h11 - 1.3}] [expr {$yN1 - 0.1}] [expr {$d + 0.16}] [expr {$yN1 + 0.1}]
    rect m2 [expr {$x11 - $h11 - 1.3}] [expr {$yN1 - 0.1}] [expr {$x11 - $h11 - 0.8}] [lindex $sx 1]
    vias via2 [expr {$x11 - $h11 - 1.25}] [expr {[lindex $sx 0] + 0.05}] [expr {$x11 - $h11 - 0.85}] [expr {[lindex $sx 1] - 0.05}]
    wire m3 sx [expr {$x11 - $h11 - 1.3}] {*}[lindex $sx 0] [expr {$x11 - $h11 - 0.8}] [lindex $sx 1]
    rect m2 [expr {$s - 0.16}] [expr {$yN1 - 0.1}] [expr {$x11 + $h11 + 1.3}] [expr {$yN1 + 0.1}]
    rect m2 [expr {$x11 + $h11 + 1.3}] [expr {$yN1 - 0.5}] $vx2 [expr {$yN1 + 0.5}]
    rect m1 [expr {$x11 + $h11 - 0.08}] [expr {$yN1 - 0.3}] [expr {$x11 + $h11 + 1.9}] [expr {$yN1 + 0.3}]
    vias via1 [expr {$x11 + $h11 + 1.35}] [expr {$yN1 - 0.25}] [expr {$x11 + $h11 + 1.85}] [expr {$yN1 + 0.25}]
    rect m3 $vx1 [expr {$yN1 - 0.5}] $vx2 [expr {$yN1 + 0.5}]
    vias {via2 via3} [expr {$vx1 + 0.05}] [expr {$yN1 - 0.45}] [expr {$vx2 - 0.05}] [expr {$yN1 + 0.45}]
    set g [expr {$x11 - 3.0}]
    rect m2 $g [expr {$yN1 - 1.9}] [expr {$g + 0.4}] [expr {$yN1 - 0.375}]
    rect m2 [expr {$x13 + 1.0}] [expr {$yN1 - 1.9}] [expr {$g + 0.4}] [expr {$yN1 - 1.5}]
    rect m2 [expr {$x13 + 1.0}] [expr {$yN1 - 1.9}] [expr {$x13 + 1.45}] [expr {$yN1 + 0.3}]
    set edge [expr {[halfwidth $l13 1] + 0.08}]
    rect m1 [expr {$x13 + $edge - 0.16}] [expr {$yN1 - 0.3}] [expr {$x13 + 1.5}] [expr {$yN1 + 0.3}]
    vias via1 [expr {$x13 + 1.0}] [expr {$yN1 - 0.25}] [expr {$x13 + 1.45}] [expr {$yN1 + 0.25}]

    # SUBSTRATE
    # A Metal1 spine on the left edge joins the array, both NMOS rows and
    # R6's ring.
    rect m1 0 2.0 1.2 [expr {$ay + $uhy + 0.5}]
    rect m1 0 [expr {$ay + $uhy - 0.5}] [expr {$ax + 0.08}] [expr {$ay + $uhy + 0.5}]
    rect m1 0 [expr {$yN2 - 0.5}] 18.08 [expr {$yN2 + 0.5}]
    rect m1 0 [expr {$yN1 - 0.5}] 84.08 [expr {$yN1 + 0.5}]
    rect m1 0 [expr {$ry - 0.4}] [expr {$rx - $half + 0.08}] [expr {$ry + 0.4}]
    rect m2 0 2.0 1.2 3.2
    vias {via1 via2} 0.05 2.05 1.15 3.15
    pin vss m3 0 2.0 1.2 3.2

    # PINS
    foreach name {ig ic rext} {
        lassign [dict get $::buses $name] y1 y2
        tap $name 0 1.5
        pin $name m3 0 $y1 1.5 $y2
    }

    drawbuses {ig ic rext}
    clashes
}

build bias_gm draw
