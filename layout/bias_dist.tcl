# CAUSTAB BIAS DISTRIBUTION
# Input-gate replica and feeds, cascode gate reference, MODE switches, the
# cascode-line follower and the MIM capacitors that hold its lines.

source [file join [file dirname [info script]] primitives.tcl]

# GENERATED CELLS
# The same turned a quarter, so that a resistor lies along its row. The
# first copy is generated upright and replaced.
proc turned {type x y args} {
    set key [list $type {*}$args]
    if {[dict exists $::generated $key]} {
        set cell [dict get $::generated $key]
    } else {
        set cell [device $type $x $y {*}$args]
        select cell device$::devices
        delete
        select clear
        dict set ::generated $key $cell
    }
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell 90
    return $cell
}

proc extent {cell} {
    load $cell
    lassign [property FIXED_BBOX] x1 y1 x2 y2
    load bias_dist
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# A MOS device on its guard-ring centre line at x y. The geometry is kept
# by name for the wiring procs below.
proc mos {name type x y wf l nf args} {
    set options [dict merge {guard 1 conn_gates 1 viasrc 0 viadrn 0} $args]
    set cell [reuse $type $x $y w $wf l $l nf $nf {*}$options]
    lassign [extent $cell] width height
    dict set ::geometry $name [dict create x $x y $y width $width height $height nf $nf]
    return [expr {$x + $width}]
}

# The same hung from its upper ring line at y. The ring is 1.18 um taller
# than the finger, whose diffusion is at least 0.17 um.
proc hang {name type x y wf l nf args} {
    set height [expr {max($wf, 0.17) + 1.18}]
    set x [mos $name $type $x [expr {$y - $height}] $wf $l $nf {*}$args]
    if {abs([top $name] - $y) > 0.001} {
        error "$name: ring height [dict get $::geometry $name height], not $height"
    }
    return $x
}

# x of every source or drain strip of one parity (0 the outer strips)
proc strips {name parity} {
    set g [dict get $::geometry $name]
    set pitch [expr {([dict get $g width] - 1.02) / [dict get $g nf]}]
    set result {}
    for {set k $parity} {$k <= [dict get $g nf]} {incr k 2} {
        lappend result [expr {[dict get $g x] + 0.51 + $k * $pitch}]
    }
    return $result
}

proc top {name} {
    return [expr {[dict get $::geometry $name y] + [dict get $::geometry $name height]}]
}

proc right {name} {
    return [expr {[dict get $::geometry $name x] + [dict get $::geometry $name width]}]
}

# Dummy: Metal1 over the whole device ties every terminal to its ring.
proc dummy {name} {
    set g [dict get $::geometry $name]
    rect m1 [expr {[dict get $g x] - 0.08}] [expr {[dict get $g y] - 0.08}] \
        [expr {[right $name] + 0.08}] [expr {[top $name] + 0.08}]
}

# Metal2 band across the strips of one parity, with Via1 on each of them.
# y1 and y2 are above the device's ring line. x1 and x2 widen the band to
# reach a riser beside the device.
proc band {name parity y1 y2 {x1 {}} {x2 {}}} {
    set xs [strips $name $parity]
    set y0 [dict get $::geometry $name y]
    if {$x1 eq {}} {set x1 [expr {[lindex $xs 0] - 0.105}]}
    if {$x2 eq {}} {set x2 [expr {[lindex $xs end] + 0.105}]}
    rect m2 $x1 [expr {$y0 + $y1}] $x2 [expr {$y0 + $y2}]
    set inset [expr {min(0.05, ($y2 - $y1 - 0.2) / 2)}]
    foreach x $xs {
        vias via1 [expr {$x - 0.105}] [expr {$y0 + $y1 + $inset}] [expr {$x + 0.105}] [expr {$y0 + $y2 - $inset}]
    }
}

# Metal1 from an outer strip to the ring beside it, for a terminal on the
# body's net.
proc tie {name side} {
    set g [dict get $::geometry $name]
    set y1 [expr {[dict get $g y] + 0.66}]
    set y2 [expr {[top $name] - 0.66}]
    if {$side eq "left"} {
        set x [dict get $g x]
        rect m1 [expr {$x - 0.08}] $y1 [expr {$x + 0.66}] $y2
    } else {
        set x [right $name]
        rect m1 [expr {$x - 0.66}] $y1 [expr {$x + 0.08}] $y2
    }
}

# ROUTING
# Risers run on Metal3 up from the NMOS row and on Metal5 down from the PMOS
# row, so the two never cross, and tracks on Metal4 along the channel. Each
# piece is kept by net, and a piece that meets another net's piece on its
# layer stops the drawing.
proc claim {layer net x1 y1 x2 y2} {
    foreach piece [dict get $::pieces $layer] {
        lassign $piece other a1 b1 a2 b2
        if {$other ne $net && $x1 < $a2 + 0.3 && $a1 < $x2 + 0.3 && $y1 < $b2 + 0.3 && $b1 < $y2 + 0.3} {
            error "$net meets $other on $layer near [format "%.2f %.2f" $x1 $y1] ([format "%.2f %.2f %.2f %.2f" $a1 $b1 $a2 $b2])"
        }
    }
    dict lappend ::pieces $layer [list $net $x1 $y1 $x2 $y2]
    rect $layer $x1 $y1 $x2 $y2
}

proc riser {net x y1 y2} {
    lassign [lsort -real [list $y1 $y2]] y1 y2
    claim m3 $net [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# Via2 from a riser onto the Metal2 below it, over y1 to y2. Magic cuts
# only an area of 0.2 um or more, and a gate bar is 0.29 um tall.
proc drop {x y1 y2} {
    set inset [expr {min(0.05, ($y2 - $y1 - 0.2) / 2)}]
    vias via2 [expr {$x - 0.1}] [expr {$y1 + $inset}] [expr {$x + 0.1}] [expr {$y2 - $inset}]
}

proc track {net x1 x2} {
    set y [dict get $::tracks $net]
    claim m4 $net $x1 $y $x2 [expr {$y + 0.4}]
}

# riser from y up or down to the net's track, with Via3 onto it
proc reach {net x y} {
    set ty [dict get $::tracks $net]
    riser $net $x $y [expr {$ty + 0.4}]
    vias via3 [expr {$x - 0.15}] $ty [expr {$x + 0.15}] [expr {$ty + 0.4}]
    dict lappend ::spans $net $x
}

# from a PMOS device's band or bar over y1 to y2, Via2 to Via4 up to Metal5
# and down to the net's track
proc reachDown {net x y1 y2} {
    drop $x $y1 $y2
    set ty [dict get $::tracks $net]
    set y0 [expr {min($y1, $y2 - 0.6)}]
    rect m3 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y2
    rect m4 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y2
    vias {via3 via4} [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y2
    claim m5 $net [expr {$x - 0.15}] $ty [expr {$x + 0.15}] $y2
    vias via4 [expr {$x - 0.15}] $ty [expr {$x + 0.15}] [expr {$ty + 0.4}]
    dict lappend ::spans $net $x
}

# A gate's riser from its upper or lower contact bar
proc gateReach {net name side x} {
    gateLine $name $name $side
    set g [dict get $::geometry $name]
    if {$side eq "top"} {
        set y1 [expr {[top $name] - 0.515}]
    } else {
        set y1 [expr {[dict get $g y] + 0.225}]
    }
    drop $x $y1 [expr {$y1 + 0.29}]
    reach $net $x $y1
}

# Metal2 along the gate contact bars of neighbouring devices, over the
# rings between them and 0.3 um past the outer ends
proc gateLine {first last side} {
    if {$side eq "top"} {
        set y1 [expr {[top $first] - 0.515}]
    } else {
        set y1 [expr {[dict get $::geometry $first y] + 0.225}]
    }
    rect m2 [expr {[dict get $::geometry $first x] + 0.21}] $y1 [expr {[right $last] - 0.21}] [expr {$y1 + 0.29}]
}

# Metal1 stubs 0.28 um wide from a rail to a ring line, every 2 um
proc stubs {x1 x2 y1 y2} {
    for {set x [expr {$x1 + 0.6}]} {$x < $x2 - 0.4} {set x [expr {$x + 2.0}]} {
        rect m1 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
    }
}

# Via1 to Via4 stacked over one spot, for the rails
proc stack {x1 y1 x2 y2 {contacts {via1 via2 via3 via4}}} {
    foreach layer {m2 m3 m4} {rect $layer $x1 $y1 $x2 $y2}
    vias $contacts $x1 $y1 $x2 $y2
}

# TopMetal1 line from a capacitor's top plate to its net's track, landing
# through TopVia1, a Metal5 pad and Via4.
proc landing {net x} {
    set y [dict get $::tracks $net]
    rect m6 [expr {$x - 1.0}] [expr {$y - 0.8}] [expr {$x + 1.0}] [expr {$y + 1.2}]
    vias via5 [expr {$x - 0.68}] [expr {$y - 0.48}] [expr {$x + 0.68}] [expr {$y + 0.88}]
    claim m5 $net [expr {$x - 1.0}] [expr {$y - 0.8}] [expr {$x + 1.0}] [expr {$y + 1.2}]
    vias via4 [expr {$x - 0.95}] $y [expr {$x + 0.95}] [expr {$y + 0.4}]
    dict lappend ::spans $net [expr {$x - 1.0}] [expr {$x + 1.0}]
}

# Manhattan line of half-width half through the points {x1 y1 x2 y2 ...}
proc path {layer points half} {
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq {}} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Metal5 from a track up to the pin at the top edge
proc pinStub {net x} {
    set y [dict get $::tracks $net]
    claim m5 $net [expr {$x - 0.3}] $y [expr {$x + 0.3}] $::edge
    vias via4 [expr {$x - 0.25}] $y [expr {$x + 0.25}] [expr {$y + 0.4}]
    dict lappend ::spans $net [expr {$x - 0.3}] [expr {$x + 0.3}]
    pin $net m5 [expr {$x - 0.3}] [expr {$::edge - 1.0}] [expr {$x + 0.3}] $::edge
}

proc draw {} {
    set ::geometry [dict create]
    set ::pieces [dict create m3 {} m4 {} m5 {}]
    set ::spans [dict create]
    set ::rhigh {}
    set ::rppd {}
    set ::rings {}

    # CAPACITORS
    # Two columns of the 80 um halves, the lower pair of each column reaching
    # the channel between the columns. C1 and C5 stand in a third column.
    set height [expr {[size C2\[1\] l] + 1.2}]
    set width [expr {[size C2\[1\] w] + 1.2}]
    set pitch [expr {$height + 0.6}]
    set xa 51.2
    set xb [expr {$xa + $width + 8.0}]
    foreach {name column row} {C3[0] 0 0 C3[1] 0 1 C2[0] 0 2 C2[1] 0 3 \
            C4[0] 1 0 C4[1] 1 1 C6[0] 1 2 C6[1] 1 3} {
        set x [expr {$column ? $xb : $xa}]
        reuse cap_cmim $x [expr {$row * $pitch}] w [size $name w] l [size $name l] wmax 0 lmax 0
    }
    set captop [expr {3 * $pitch + $height}]
    set c5 [expr {[size C5 w] + 1.2}]
    set c1 [expr {[size C1 w] + 1.2}]
    set x5 4.0
    set y5 [expr {$captop - $c5}]
    set x1 [expr {$xa - 1.0 - $c1}]
    reuse cap_cmim $x5 $y5 w [size C5 w] l [size C5 l] wmax 0 lmax 0
    reuse cap_cmim $x1 0 w [size C1 w] l [size C1 l] wmax 0 lmax 0

    # bottom plates: one vss sheet on Metal5, C5's on vdd
    rect m5 $x1 0 $xb $c1
    rect m5 $xa 0 $xb $captop
    for {set row 0} {$row < 3} {incr row} {
        rect m5 $xa [expr {$row * $pitch + $height}] [expr {$xb + $width}] [expr {($row + 1) * $pitch}]
    }

    # top plates: each pair joined, the lower pairs out between the columns
    foreach x [list $xa $xb] {
        foreach row {0 2} {
            set y [expr {$row * $pitch + $height - 0.8}]
            rect m6 [expr {$x + 10.0}] $y [expr {$x + $width - 10.0}] [expr {$y + 0.6 + 1.6}]
        }
    }
    set gap1 [expr {$xa + $width + 0.9}]
    set gap2 [expr {$gap1 + 3.7}]
    set y [expr {$pitch + 10.0}]
    rect m6 [expr {$xa + $width - 1.0}] $y [expr {$gap1 + 2.0}] [expr {$y + 4.0}]
    rect m6 [expr {$gap2}] $y [expr {$xb + 1.0}] [expr {$y + 4.0}]

    # RAILS AND CHANNEL
    set yn [expr {$captop + 3.4}]
    set base [expr {$yn + 2 * ([lindex [fingers M1] 0] + 1.18) + 1.24}]
    # The follower's loop nets (fd, vrep, vpass) lie between quiet tracks,
    # fd with an empty slot on either side, because fd's capacitance sets
    # the loop's second pole. A dash is an empty slot.
    set order {y ic vss - fd - vref vrep pd vpass vcas comp ig nshift modeb vshift mode vcon vstr}
    set ::tracks [dict create]
    foreach net $order {
        if {$net ne "-"} {dict set ::tracks $net $base}
        set base [expr {$base + 1.0}]
    }
    set yp [expr {$base + [lindex [fingers M3] 0] + 2.18}]
    set ::edge [expr {$yp + 1.6}]

    # NMOS ROW
    set x 6.0

    # Input-gate replica: M2 below, M1 above, dummies at both ends, in the
    # core's finger and ring pitch.
    lassign [fingers M1] w1 l1 nf1
    set nf2 [llength [dict keys $::sizes {M2\[*}]]
    lassign [fingers {M2[0]}] w2 l2
    set x [mos d2l sg13_lv_nmos $x $yn $w2 $l2 2]
    set x [mos M2 sg13_lv_nmos $x $yn $w2 $l2 $nf2]
    set x [mos d2r sg13_lv_nmos $x $yn $w2 $l2 2]
    set ym [expr {[top M2] + 0.6}]
    set x [mos d1l sg13_lv_nmos 6.0 $ym $w1 $l1 2]
    set x [mos M1 sg13_lv_nmos $x $ym $w1 $l1 $nf1]
    set x [mos d1r sg13_lv_nmos $x $ym $w1 $l1 2]
    foreach name {d2l d2r d1l d1r} {dummy $name}
    foreach name {d2l d2r} {
        rect m1 [dict get $::geometry $name x] [top $name] [expr {[right $name] - 0.2}] $ym
    }

    set h [dict get $::geometry M2 height]
    band M2 0 0.8 2.0
    band M2 1 [expr {$h - 2.0}] [expr {$h - 0.8}]
    band M1 0 0.8 2.0
    band M1 1 [expr {$h - 2.0}] [expr {$h - 0.8}]
    tie M2 left
    set s [lindex [strips M2 0] 0]
    set strip [expr {([lindex [strips M2 1] 1] - $s) / 3.0}]

    # xr from M2's drains to M1's sources
    set x [expr {$s + 5 * $strip}]
    drop $x [expr {$yn + $h - 2.0}] [expr {$yn + $h - 0.8}]
    drop $x [expr {$ym + $h - 2.0}] [expr {$ym + $h - 0.8}]
    riser xr $x [expr {$yn + $h - 2.0}] [expr {$ym + $h - 0.8}]
    label xr c m3

    # ig from M2's gates and M1's drains
    set x [expr {$s + 2 * $strip}]
    drop $x [expr {[top M2] - 0.515}] [expr {[top M2] - 0.225}]
    drop $x [expr {$ym + 0.8}] [expr {$ym + 2.0}]
    reach ig $x [expr {[top M2] - 0.515}]
    gateReach vref M1 top [expr {$s + 9 * $strip}]

    # M2's sources down to the rail
    set x [expr {$s + 12 * $strip}]
    drop $x [expr {$yn + 0.8}] [expr {$yn + 2.0}]
    riser vss $x [expr {$yn - 1.2}] [expr {$yn + 2.0}]
    drop $x [expr {$yn - 1.2}] [expr {$yn - 0.3}]

    # vref diode M7 on R3
    set x [expr {[right d2r] + 3.0}]
    lassign [fingers M7] w l nf
    mos M7 sg13_lv_nmos $x $yn $w $l $nf
    set h [dict get $::geometry M7 height]
    band M7 0 0.725 [expr {$h - 0.725}] [expr {$x - 0.4}] [expr {$x + 0.615}]
    rect m2 [expr {$x - 0.4}] [expr {$yn + 0.725}] [expr {$x + 0.6}] [expr {$yn + $h - 0.225}]
    rect m2 [expr {$x - 0.4}] [expr {$yn + $h - 0.515}] [expr {[right M7] - 0.21}] [expr {$yn + $h - 0.225}]
    gateLine M7 M7 bottom
    band M7 1 0.725 [expr {$h - 0.725}] [expr {$x + 0.915}] [expr {$x + 1.93}]
    riser vref [expr {$x - 0.15}] [expr {$yn + 0.725}] [expr {$yn + $h}]
    drop [expr {$x - 0.15}] [expr {$yn + 0.725}] [expr {$yn + $h - 0.725}]
    reach vref [expr {$x - 0.15}] [expr {$yn + $h}]
    drop [expr {$x + 1.68}] [expr {$yn + 0.725}] [expr {$yn + $h - 0.725}]
    reach y [expr {$x + 1.68}] [expr {$yn + 0.725}]

    # Sinks on ic, with M17 at the centre of M20 and M21, and those three on
    # the side of the follower, which keeps fd short.
    set x [expr {[right M7] + 3.0}]
    lassign [fingers M5] ws ls
    foreach name {ds1 M6 M5 M20 M17 M21 ds2} {
        set x [mos $name sg13_lv_nmos $x $yn $ws $ls 1]
    }
    foreach name {ds1 ds2} {dummy $name}
    gateLine M6 M21 top
    set h [dict get $::geometry M6 height]
    foreach {name source net} {M6 left ic M5 left pd M20 right fd M17 right vrep M21 right fd} {
        tie $name $source
        set parity [expr {$source eq "left" ? 1 : 0}]
        set x [lindex [strips $name $parity] 0]
        band $name $parity 0.8 2.0 [expr {$x - 0.35}] [expr {$x + 0.35}]
        drop $x [expr {$yn + 0.8}] [expr {$yn + 2.0}]
        reach $net $x [expr {$yn + 0.8}]
    }
    set x [lindex [strips M6 1] 0]
    drop $x [expr {$yn + $h - 0.515}] [expr {$yn + $h - 0.225}]

    # level-shift sinks M25 and M26
    set x [expr {[right ds2] + 3.0}]
    lassign [fingers M25] w l nf
    set x [mos M25 sg13_lv_nmos $x $yn $w $l $nf]
    set x [mos M26 sg13_lv_nmos $x $yn $w $l $nf]
    gateLine M25 M26 top
    set h [dict get $::geometry M25 height]
    tie M25 right
    tie M26 left
    foreach {name parity net} {M25 0 nshift M26 1 fd} {
        set x [lindex [strips $name $parity] 0]
        band $name $parity 0.8 [expr {$h - 0.8}] [expr {$x - 0.35}] [expr {$x + 0.35}]
        drop $x [expr {$yn + 0.8}] [expr {$yn + $h - 0.8}]
        reach $net $x [expr {$yn + 0.8}]
    }
    set x [lindex [strips M25 0] 0]
    drop $x [expr {$yn + $h - 0.515}] [expr {$yn + $h - 0.225}]

    # Level-shift and pass resistors: R6 on the ring line, R4 and R5 in a
    # row above it with their rings tied down to R6's, each terminal rising
    # at its own end.
    set x [expr {[right M26] + 3.0}]
    set cell [turned rhigh $x $yn w [size R6 w] l [size R6 l] bar 0]
    lassign [extent $cell] rh rw
    set x6 $x
    lappend ::rings [list $x6 [expr {$x6 + $rw}] [expr {$yn - 0.4}] $yn]
    set x4 [expr {$x + 2.0}]
    set y4 [expr {$yn + $rh + 0.6}]
    set cell [turned rhigh $x4 $y4 w [size R4 w] l [size R4 l] bar 0]
    set w4 [lindex [extent $cell] 1]
    set x5 [expr {$x4 + $w4}]
    set cell [turned rhigh $x5 $y4 w [size R5 w] l [size R5 l] bar 0]
    set w5 [lindex [extent $cell] 1]
    foreach x [list [expr {$x4 + $w4 / 2}] [expr {$x5 + $w5 / 2}]] {
        rect m1 [expr {$x - 0.14}] [expr {$yn + $rh}] [expr {$x + 0.14}] $y4
    }
    foreach {left width y a b} [list $x6 $rw $yn vshift vss $x4 $w4 $y4 fd vpass \
            $x5 $w5 $y4 vpass comp] {
        lappend ::rhigh [list [expr {$left + 0.38}] [expr {$y + 0.38}] [expr {$left + $width - 0.38}] [expr {$y + 1.24}]]
        foreach net [list $a $b] px [list [expr {$left + 0.75}] [expr {$left + $width - 0.75}]] {
            rect m2 [expr {$px - 0.25}] [expr {$y + 0.56}] [expr {$px + 0.25}] [expr {$y + 1.06}]
            if {$net eq "vss"} {
                rect m1 [expr {$px - 0.15}] [expr {$y + 0.58}] [expr {$left + $width + 0.08}] [expr {$y + 1.04}]
                continue
            }
            drop $px [expr {$y + 0.63}] [expr {$y + 0.99}]
            reach $net $px [expr {$y + 0.63}]
        }
    }

    # MODE inverter and line switches, NMOS side
    set x [expr {$x5 + $w5 + 3.0}]
    foreach {name gate drain} {M10 mode modeb M12 modeb vcon M14 mode vstr} {
        lassign [fingers $name] w l nf
        mos $name sg13_lv_nmos $x $yn $w $l $nf
        set h [dict get $::geometry $name height]
        tie $name left
        band $name 1 0.725 [expr {$h - 0.725}] [expr {$x + 0.865}] [expr {$x + 1.72}]
        drop [expr {$x + 1.42}] [expr {$yn + 0.725}] [expr {$yn + $h - 0.725}]
        reach $drain [expr {$x + 1.42}] [expr {$yn + 0.725}]
        gateReach $gate $name top [expr {$x + 0.765}]
        gateLine $name $name bottom
        set x [expr {[right $name] + 2.5}]
    }
    set nend [expr {$x - 2.5}]

    # R3 stands at the left edge beside the capacitors, y at its top and
    # its lower terminal on its own ring.
    set cell [reuse rppd 0.5 14.0 w [size R3 w] l [size R3 l] bar 0]
    lassign [extent $cell] rw rh
    set rtop [expr {14.0 + $rh}]
    lappend ::rppd [list 0.88 14.38 2.24 [expr {$rtop - 0.38}]]
    rect m1 1.08 13.92 2.04 14.9
    drop 1.56 [expr {$rtop - 0.935}] [expr {$rtop - 0.565}]
    reach y 1.56 [expr {$rtop - 0.935}]
    rect m1 0.42 [expr {$rtop - 0.08}] 0.82 [expr {$yn - 0.3}]

    # vss rail under the NMOS row, Metal2 for the risers and stacks down to
    # the sheet right of C5. The Metal1 bar meets the rings through narrow
    # stubs, since a wide bar merged with a ring stands closer than the
    # wide-metal space to the gate bars inside it.
    rect m1 0.42 [expr {$yn - 1.2}] $nend [expr {$yn - 0.4}]
    foreach name [dict keys $::geometry] {
        if {abs([dict get $::geometry $name y] - $yn) > 0.001} continue
        stubs [dict get $::geometry $name x] [right $name] [expr {$yn - 0.4}] $yn
    }
    foreach rect $::rings {
        stubs {*}$rect
    }
    rect m2 0.42 [expr {$yn - 1.2}] $nend [expr {$yn - 0.4}]
    for {set x [expr {$xa + 2.0}]} {$x < $nend - 2.0} {set x [expr {$x + 12.0}]} {
        stack $x [expr {$yn - 1.15}] [expr {$x + 1.2}] [expr {$yn - 0.45}]
    }
    rect m5 $xa $captop $nend [expr {$yn - 0.3}]

    # GATE FEEDS
    # R1 and R2 hang under their pins, so that vgp and vgn, which load the
    # input gates, are a pad and a via stack long. ig at the bottom and each
    # substrate ring go down to the channel.
    set x 20.0
    foreach name {R1 R2} net {vgp vgn} {
        set rh [expr {[size $name l] + 1.98}]
        set y [expr {$yp - $rh}]
        set cell [reuse rhigh $x $y w [size $name w] l [size $name l] bar 0]
        if {abs([lindex [extent $cell] 1] - $rh) > 0.001} {
            error "$name: ring height [lindex [extent $cell] 1], not $rh"
        }
        set px [expr {$x + 0.81}]
        rect m2 [expr {$px - 0.25}] [expr {$yp - 1.0}] [expr {$px + 0.25}] [expr {$yp - 0.5}]
        stack [expr {$px - 0.25}] [expr {$yp - 1.0}] [expr {$px + 0.25}] [expr {$yp - 0.5}] {via2 via3 via4}
        claim m5 $net [expr {$px - 0.3}] [expr {$yp - 1.0}] [expr {$px + 0.3}] $::edge
        pin $net m5 [expr {$px - 0.3}] [expr {$::edge - 1.0}] [expr {$px + 0.3}] $::edge
        rect m2 [expr {$px - 0.25}] [expr {$y + 0.5}] [expr {$px + 0.25}] [expr {$y + 1.0}]
        reachDown ig $px [expr {$y + 0.5}] [expr {$y + 1.0}]
        set tx [expr {$x + 2.1}]
        rect m1 [expr {$x + 1.54}] [expr {$y + 2.0}] [expr {$tx + 0.2}] [expr {$y + 2.6}]
        vias via1 [expr {$tx - 0.1}] [expr {$y + 2.2}] [expr {$tx + 0.1}] [expr {$y + 2.4}]
        rect m2 [expr {$tx - 0.2}] [expr {$y + 2.0}] [expr {$tx + 0.2}] [expr {$y + 2.6}]
        reachDown vss $tx [expr {$y + 2.0}] [expr {$y + 2.6}]
        lappend ::rhigh [list [expr {$x + 0.38}] [expr {$y + 0.38}] [expr {$x + 1.24}] [expr {$yp - 0.38}]]
        set x [expr {$x + 4.0}]
    }

    # PMOS ROW
    # Hung from the vdd rail's ring line, every risers goes down to the
    # channel except the vdd ones.
    set x 40.0
    lassign [fingers M3] w l nf
    set x [hang dm1 sg13_lv_pmos $x $yp $w $l 1]
    foreach name {M3 M4 M15} {
        lassign [fingers $name] w l nf
        set x [hang $name sg13_lv_pmos $x $yp $w $l $nf]
    }
    set x [hang dm2 sg13_lv_pmos $x $yp $w $l 1]
    foreach name {dm1 dm2} {dummy $name}
    gateLine M3 M15 bottom
    set h [dict get $::geometry M3 height]
    set y [dict get $::geometry M3 y]
    foreach {name net} {M3 pd M4 vref M15 vref} {
        band $name 1 0.8 2.4
        band $name 0 [expr {$h - 2.4}] [expr {$h - 0.8}]
        tie $name left
        tie $name right
        set drains [strips $name 1]
        set sources [strips $name 0]
        foreach k [list 1 [expr {[llength $drains] - 2}]] {
            set x [lindex $drains $k]
            reachDown $net $x [expr {$y + 0.8}] [expr {$y + 2.4}]
            set x [lindex $sources $k]
            drop $x [expr {$y + $h - 2.4}] [expr {$y + $h - 0.8}]
            riser vdd $x [expr {$y + $h - 2.4}] [expr {$yp + 1.2}]
        }
    }
    set x [lindex [strips M3 1] 1]
    drop $x [expr {$y + 0.225}] [expr {$y + 0.515}]
    rect m3 [expr {$x - 0.15}] [expr {$y + 0.225}] [expr {$x + 0.15}] [expr {$y + 2.4}]

    # Follower pair round its replica, sources outside, drains in the middle
    set x [expr {[right dm2] + 3.0}]
    lassign [fingers M16] w l nf
    set x [hang df1 sg13_lv_pmos $x $yp $w $l 1]
    foreach name {M18 M16 M19} {
        set x [hang $name sg13_lv_pmos $x $yp $w $l $nf]
    }
    set x [hang df2 sg13_lv_pmos $x $yp $w $l 1]
    foreach name {df1 df2} {dummy $name}
    gateLine M18 M19 bottom
    set h [dict get $::geometry M16 height]
    set y [dict get $::geometry M16 y]
    foreach {name source drain side} {M18 vcas fd 0 M16 vref vrep end M19 vcas fd end} {
        band $name 1 0.8 2.0
        band $name 0 2.6 3.8
        set x [lindex [strips $name 1] 0]
        reachDown $drain $x [expr {$y + 0.8}] [expr {$y + 2.0}]
        set x [lindex [strips $name 0] $side]
        reachDown $source $x [expr {$y + 2.6}] [expr {$y + 3.8}]
    }
    set x [lindex [strips M16 1] 0]
    drop $x [expr {$y + 0.225}] [expr {$y + 0.515}]
    rect m3 [expr {$x - 0.15}] [expr {$y + 0.225}] [expr {$x + 0.15}] [expr {$y + 2.0}]

    # Level shift M22, M23 and M24
    set x [expr {[right df2] + 3.0}]
    lassign [fingers M22] w l nf
    foreach name {M22 M23 M24} {
        set x [hang $name sg13_lv_pmos $x $yp $w $l $nf]
    }
    gateLine M22 M24 bottom
    set y [dict get $::geometry M22 y]
    foreach {name source net} {M22 left vshift M23 right vpass M24 left nshift} {
        tie $name $source
        set parity [expr {$source eq "left" ? 1 : 0}]
        set x [lindex [strips $name $parity] 0]
        band $name $parity 0.8 2.0 [expr {$x - 0.35}] [expr {$x + 0.35}]
        reachDown $net $x [expr {$y + 0.8}] [expr {$y + 2.0}]
    }
    set x [lindex [strips M22 1] 0]
    drop $x [expr {$y + 0.225}] [expr {$y + 0.515}]
    rect m3 [expr {$x - 0.15}] [expr {$y + 0.225}] [expr {$x + 0.15}] [expr {$y + 2.0}]

    # Pass device M27
    set x [expr {[right M24] + 3.0}]
    lassign [fingers M27] w l nf
    hang M27 sg13_lv_pmos $x $yp $w $l $nf
    set y [dict get $::geometry M27 y]
    tie M27 left
    tie M27 right
    band M27 1 0.8 2.0 [expr {$x + 0.915}] [expr {$x + 2.6}]
    reachDown vcas [expr {$x + 2.35}] [expr {$y + 0.8}] [expr {$y + 2.0}]
    rect m2 [expr {$x - 0.4}] [expr {$y + 0.225}] [expr {[right M27] - 0.21}] [expr {$y + 0.515}]
    reachDown vpass [expr {$x - 0.1}] [expr {$y + 0.225}] [expr {$y + 0.515}]

    # Weak pull-up M8. At 0.15 um the strips sit between the gate bars, which
    # end short of them only with conn_gates 0, so the drain takes its Via1
    # on a Metal1 tab beyond the bars' ends.
    set x [expr {[right M27] + 3.0}]
    lassign [fingers M8] w l nf
    hang M8 sg13_lv_pmos $x $yp $w $l $nf conn_gates 0
    set y [dict get $::geometry M8 y]
    rect m1 [expr {$x - 0.08}] [expr {$y + 0.595}] [expr {$x + 0.64}] [expr {$y + 0.755}]
    set s [lindex [strips M8 1] 0]
    rect m1 [expr {$s - 0.1}] [expr {$y + 0.5}] [expr {$s + 0.25}] [expr {$y + 0.85}]
    vias via1 [expr {$s - 0.025}] [expr {$y + 0.575}] [expr {$s + 0.175}] [expr {$y + 0.775}]
    rect m2 [expr {$s - 0.07}] [expr {$y + 0.53}] [expr {$s + 0.65}] [expr {$y + 0.83}]
    reachDown mode [expr {$s + 0.45}] [expr {$y + 0.53}] [expr {$y + 0.83}]
    set x [expr {$x + 5.0}]
    reachDown vss $x [expr {$y + 0.225}] [expr {$y + 0.515}]

    # MODE inverter and line switches, PMOS side
    set x [expr {[right M8] + 3.0}]
    foreach {name gate source drain} {M9 mode vdd modeb M11 modeb vcas vcon M13 mode vcas vstr} {
        lassign [fingers $name] w l nf
        hang $name sg13_lv_pmos $x $yp $w $l $nf
        set h [dict get $::geometry $name height]
        set y [dict get $::geometry $name y]
        if {$source eq "vdd"} {
            tie $name left
        } else {
            band $name 0 0.725 [expr {$h - 0.725}] [expr {$x - 0.4}] [expr {$x + 0.615}]
            reachDown $source [expr {$x + 0.1}] [expr {$y + 0.725}] [expr {$y + $h - 0.725}]
        }
        band $name 1 0.725 [expr {$h - 0.725}] [expr {$x + 0.915}] [expr {$x + 1.72}]
        reachDown $drain [expr {$x + 1.42}] [expr {$y + 0.725}] [expr {$y + $h - 0.725}]
        gateLine $name $name bottom
        gateLine $name $name top
        reachDown $gate [expr {$x + 0.765}] [expr {$y + 0.225}] [expr {$y + 0.515}]
        set x [expr {[right $name] + 3.0}]
    }
    set pend $x

    # vdd rail over the PMOS row, met by stubs as the vss rail is
    rect m1 39.0 [expr {$yp + 0.4}] $pend [expr {$yp + 1.2}]
    foreach name [dict keys $::geometry] {
        if {abs([top $name] - $yp) > 0.001} continue
        stubs [dict get $::geometry $name x] [right $name] $yp [expr {$yp + 0.4}]
    }
    foreach layer {m2 m3 m4} {rect $layer 39.0 [expr {$yp + 0.3}] $pend [expr {$yp + 1.2}]}
    for {set x 40.0} {$x < $pend - 1.0} {set x [expr {$x + 10.0}]} {
        vias {via1 via2 via3} $x [expr {$yp + 0.45}] [expr {$x + 1.0}] [expr {$yp + 1.15}]
    }

    # C5's bottom plate rises to the rail on Metal5, and vdd's pin is on it.
    claim m5 vdd 40.0 [expr {$y5 + 1.0}] 44.0 $::edge
    vias via4 40.05 [expr {$yp + 0.35}] 43.95 [expr {$yp + 1.15}]
    pin vdd m5 40.0 [expr {$::edge - 1.0}] 44.0 $::edge

    # vss to the channel for M8's gate, through the gap after the sinks
    set x [expr {[right ds2] + 1.5}]
    drop $x [expr {$yn - 1.2}] [expr {$yn - 0.3}]
    reach vss $x [expr {$yn - 1.2}]

    # CAPACITOR LINES
    # TopMetal1 from each top plate to its track, landing clear of the PMOS
    # risers. The lines from between the columns turn right over the NMOS
    # row, vstr below vcon, so that neither crosses the other. C1's line
    # crosses C5 on TopMetal2.
    set ytop [expr {$captop - 2.0}]
    set low [expr {$yn + 1.0}]
    set high [expr {$low + 3.7}]
    foreach {net points} [list \
            vref [list 64.0 $ytop 64.0 {}] \
            vcas [list 202.0 $ytop 202.0 {}] \
            comp [list 10.0 $ytop 10.0 {}] \
            vcon [list [expr {$gap1 + 1.0}] [expr {$pitch + 10.0}] [expr {$gap1 + 1.0}] $high 192.0 $high 192.0 {}] \
            vstr [list [expr {$gap2 + 1.0}] [expr {$pitch + 10.0}] [expr {$gap2 + 1.0}] $low 197.0 $low 197.0 {}]] {
        lset points end [expr {[dict get $::tracks $net] + 1.2}]
        path m6 $points 1.0
        landing $net [lindex $points end-1]
    }
    set x 30.0
    set y [dict get $::tracks ig]
    rect m6 [expr {$x - 1.0}] 20.0 [expr {$x + 1.0}] 24.0
    vias via6 [expr {$x - 1.0}] 20.0 [expr {$x + 1.0}] 24.0
    rect m7 [expr {$x - 1.0}] 20.0 [expr {$x + 1.0}] [expr {$y + 1.2}]
    vias via6 [expr {$x - 1.0}] [expr {$y - 0.8}] [expr {$x + 1.0}] [expr {$y + 1.2}]
    landing ig $x

    # PINS
    foreach {net x} {ig 33.0 ic 60.0 mode 170.0 vcon 205.0 vstr 207.0 vcas 209.0} {
        pinStub $net $x
    }
    pin vss m5 [expr {$xb + $width - 1.0}] [expr {$captop - 10.0}] [expr {$xb + $width}] $captop

    # TRACKS
    dict for {net xs} $::spans {
        set xs [lsort -real $xs]
        track $net [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}]
        set y [dict get $::tracks $net]
        label $net c m4
    }

    # MARKERS
    # nSD on each rhigh and EXTBlock on both resistor kinds
    set shapes {}
    foreach rect $::rhigh {
        lappend shapes [list 7 0 {*}$rect] [list 111 0 {*}$rect]
    }
    foreach rect $::rppd {
        lappend shapes [list 111 0 {*}$rect]
    }
    set markers [markerCell bias_dist_markers $shapes]
    load bias_dist
    place $markers 0 0
}

build bias_dist draw
