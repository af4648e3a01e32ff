# Tables of the records in runs/ and of signoff's spec/values.csv.
package require csv
source [file join [file dirname [info script]] sim.tcl]

# MARKDOWN TABLES
# The first table under "## HEADING" whose header holds every column named,
# as a list of dicts from column to cell. A record without sections, such as
# runs/mode-change.md, is read under its title "# HEADING". Each dict also
# holds "@where", the file and line of its row, for messages.
proc recordTable {path heading columns} {
    if {![file isfile $path]} {
        error "record $path is missing"
    }
    set lines [split [readFile $path] \n]
    set start [lsearch -exact $lines "## $heading"]
    if {$start < 0} {
        set start [lsearch -exact $lines "# $heading"]
    }
    if {$start < 0} {
        error "$path has no section \"## $heading\""
    }

    set tables {}
    set table {}
    set number [expr {$start + 1}]
    foreach line [lrange $lines $number end] {
        incr number
        set line [string trim $line]
        if {[regexp {^#+ } $line]} {
            break
        }
        if {[string match "|*" $line]} {
            lappend table [list $number $line]
        } elseif {[llength $table]} {
            lappend tables $table
            set table {}
        }
    }
    if {[llength $table]} {
        lappend tables $table
    }
    if {[llength $tables] == 0} {
        error "$path, section \"$heading\": no table"
    }

    foreach table $tables {
        set header [tableCells [lindex $table 0 1]]
        set missing {}
        foreach column $columns {
            if {$column ni $header} {
                lappend missing $column
            }
        }
        if {[llength $missing] == 0} {
            break
        }
    }
    if {[llength $missing]} {
        error "$path, section \"$heading\": no column \"[lindex $missing 0]\" in a table\
                headed [join $header { | }]"
    }
    if {[llength $table] < 2 || ![regexp {^\|(\s*:?-+:?\s*\|)+$} [lindex $table 1 1]]} {
        error "$path:[lindex $table 0 0]: the table's header is not followed by its rule"
    }

    set rows {}
    foreach entry [lrange $table 2 end] {
        lassign $entry number line
        set cells [tableCells $line]
        if {[llength $cells] != [llength $header]} {
            error "$path:$number: [llength $cells] cells under a header of [llength $header]"
        }
        set row [dict create @where $path:$number]
        foreach column $header cell $cells {
            dict set row $column $cell
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path, section \"$heading\": the table has no rows"
    }
    return $rows
}

proc tableCells {line} {
    set cells {}
    foreach cell [lrange [split $line |] 1 end-1] {
        lappend cells [string trim $cell]
    }
    return $cells
}

# A finite decimal number: no blank, no comma for a point, no inf or nan.
proc finiteNumber {text} {
    return [expr {[string is double -strict $text] && [string tolower [string trimleft $text +-]] ni {inf nan}}]
}

proc recordNumber {row column} {
    set text [dict get $row $column]
    if {![finiteNumber $text]} {
        error "[dict get $row @where]: \"$column\" is not a number: \"$text\""
    }
    return [expr {double($text)}]
}

# The rows whose cells in COLUMN equal VALUE, in order.
proc recordSelect {rows args} {
    set result {}
    foreach row $rows {
        set match 1
        foreach {column value} $args {
            if {[dict get $row $column] ne $value} {
                set match 0
                break
            }
        }
        if {$match} {
            lappend result $row
        }
    }
    return $result
}

# SIGNOFF VALUES
# spec/values.csv as a dict from row to a list of {where value unit netlist}.
proc signoffValues {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set lines [split [string trim [readFile $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: first line is not row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path:$number: [llength $fields] fields, not 5"
        }
        lassign $fields row where value unit netlist
        if {![finiteNumber $value]} {
            error "$path:$number: the value of $row at $where is not a number: \"$value\""
        }
        dict lappend values $row [list $where $value $unit $netlist]
    }
    return $values
}

proc signoffRow {values row path} {
    if {![dict exists $values $row]} {
        error "$path has no row $row"
    }
    return [dict get $values $row]
}
