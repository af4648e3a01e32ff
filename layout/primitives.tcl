# Drawing primitives shared by the cell scripts: boxes on the kit's 5 nm
# grid, contact fills, port labels, the kit's device generators, sizes from
# the schematic and marker cells. Each cell script sources this file, draws
# its cell in a proc and hands that proc to build, which reads the sizes and
# writes the GDS and the LEF abstract under build/.

set root [file dirname [file dirname [file normalize [info script]]]]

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

# One generated cell for each set of parameters, placed again where the
# same device repeats.
proc reuse {type x y args} {
    set key [list $type {*}$args]
    if {[dict exists $::generated $key]} {
        place [dict get $::generated $key] $x $y
    } else {
        dict set ::generated $key [device $type $x $y {*}$args]
    }
    return [dict get $::generated $key]
}

# SIZES FROM THE SCHEMATIC
# A leaf cell is drawn from the sizes in its schematic's netlist, so that a
# size changed there redraws without rework. w and l are kept in um to 1 nm,
# and ng is 1 where the netlist gives none. The core has no such netlist;
# its script holds its own sizes.
proc readSizes {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set sizes [dict create]
    foreach line [split $text \n] {
        if {![regexp {^X(\S+)\s} $line -> name]} continue
        set values [dict create ng 1]
        foreach {-> key value} [regexp -all -inline {(\w+)=(\S+)} $line] {
            if {$key in {w l}} {
                set value [expr {round($value * 1e9) / 1000.0}]
            }
            dict set values $key $value
        }
        dict set sizes $name $values
    }
    return $sizes
}

proc size {name key} {
    return [dict get $::sizes $name $key]
}

# finger width, length and finger count of a MOS instance
proc fingers {name} {
    set ng [size $name ng]
    return [list [expr {[size $name w] / $ng}] [size $name l] $ng]
}

# MARKER CELLS
# Magic writes rhigh without nSD and both poly resistors without EXTBlock,
# and no mask hint gives nSD. Such layers go into a one-cell GDS file of
# plain rectangles, each {layer datatype x1 y1 x2 y2} in um, written record
# by record (units of 1 nm) and read back read-only, so that Magic copies
# them into its output unchanged.
proc gdsRecord {type data} {
    return [binary format SS [expr {4 + [string length $data]}] $type]$data
}

proc gdsText {text} {
    if {[string length $text] % 2} {append text \0}
    return $text
}

proc markerCell {name shapes} {
    set date [binary format S12 {125 1 1 0 0 0 125 1 1 0 0 0}]
    set data [gdsRecord 0x0002 [binary format S 600]]
    append data [gdsRecord 0x0102 $date]
    append data [gdsRecord 0x0206 [gdsText markers]]
    append data [gdsRecord 0x0305 [binary format H* 3E4189374BC6A7EF3944B82FA09B5A51]]
    append data [gdsRecord 0x0502 $date]
    append data [gdsRecord 0x0606 [gdsText $name]]
    foreach shape $shapes {
        lassign $shape layer datatype
        lassign [lmap value [lrange $shape 2 end] {expr {round($value * 1000)}}] x1 y1 x2 y2
        append data [gdsRecord 0x0800 {}]
        append data [gdsRecord 0x0D02 [binary format S $layer]]
        append data [gdsRecord 0x0E02 [binary format S $datatype]]
        append data [gdsRecord 0x1003 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]]
        append data [gdsRecord 0x1100 {}]
    }
    append data [gdsRecord 0x0700 {}]
    append data [gdsRecord 0x0400 {}]
    set path [file join $::root build gds $name.gds]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    gds readonly true
    gds read $path
    gds readonly false
    return $name
}

# Generated cells get random names, so the seed keeps the GDS repeatable.
# Magic exits 0 after most errors, so an error in the drawing exits 1 here
# and the Makefile checks that both files were written.
proc build {cell drawing} {
    set ::devices 0
    set ::generated [dict create]
    if {[catch {
        random seed 1
        set netlist [file join $::root build xschem $cell.spice]
        set ::sizes [expr {[file exists $netlist] ? [readSizes $netlist] : {}}]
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
