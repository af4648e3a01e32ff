# Drawing primitives shared by the cell scripts: boxes on the kit's 5 nm
# grid, contact fills, port labels and the kit's device generators. Each
# cell script sources this file, draws its cell in a proc and hands that
# proc to build, which writes the GDS and the LEF abstract under build/.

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

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# A label on drawn metal names an inner net, so that the extracted netlist
# keeps the name that the benches and the start points use.
proc netlabel {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# A generated device is placed by the lower left corner of its guard-ring
# centre line (MOS) or of its body (resistors, capacitors).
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

# Generated cells get random names, so the seed keeps the GDS repeatable.
# Magic exits 0 after most errors, so an error in the drawing exits 1 here
# and the Makefile checks that both files were written.
proc build {cell drawing} {
    set ::devices 0
    if {[catch {
        random seed 1
        load $cell
        $drawing
        select top cell
        gds write build/gds/$cell.gds
        lef write build/lef/$cell -hide
    } message]} {
        puts stderr "$cell: $message"
        exit 1
    }
    quit -noprompt
}
