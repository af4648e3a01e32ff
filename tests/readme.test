package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

# The README's results table holds the datasheet's rows of run A as they
# stand, so that a datasheet remade from a new sign-off run leaves no
# stale figure in the README. Rows of other runs are the README's own.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools tables.tcl]

set columns {figure least typical greatest unit limit margin source run}

proc rowsOf {path} {
    global columns
    return [lmap row [recordTable $path Results $columns] {
        lmap column $columns {dict get $row $column}
    }]
}

set sheetRows [rowsOf [file join $root doc datasheet.md]]
set readmeRows [rowsOf [file join $root README.md]]

test readme-results-1 {every datasheet row stands in the README as it is} -body {
    lmap row $sheetRows {expr {$row in $readmeRows ? [continue] : [lindex $row 0]}}
} -result {}

test readme-results-2 {the README has no row of run A that the datasheet lacks} -body {
    lmap row $readmeRows {
        expr {[lindex $row end] ne "A" || $row in $sheetRows ? [continue] : [lindex $row 0]}
    }
} -result {}

test readme-results-3 {every other row names a record and its command} -body {
    lmap row $readmeRows {
        expr {[lindex $row end] eq "A" || [regexp {^runs/[a-z-]+\.md, `make [a-z-]+`$} [lindex $row end]]
              ? [continue] : [lindex $row 0]}
    }
} -result {}

test readme-results-4 {run A is the datasheet's run A} -body {
    set sheet [readFile [file join $root doc datasheet.md]]
    regsub -all {\s+} [readFile [file join $root README.md]] { } readme
    regexp -line {^- A: `([^`]+)` \(SIGNOFF (\w+)\)} $sheet -> command verdict
    list [string first "run A is `$command`" $readme] $verdict
} -match regexp -result {^[0-9]+ PASS$}

cleanupTests
