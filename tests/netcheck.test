package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

# tools/netcheck.tcl on a made-up top level, deck and extracted netlist.

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tools netcheck.tcl]

proc writeCase {folder extracted} {
    file delete -force $folder
    file mkdir [file join $folder bench] [file join $folder extracted]
    makeFile "XBGM vdd vss rext ig ic bias_gm\nXCORE gp gn core\n" top.sp $folder
    makeFile ".nodeset v(xdut.xbgm.pg)=0.5\n.save v(xhi.xlna.xdut.xbgm.ps)\n" [file join bench fixture.sp] $folder
    makeFile $extracted [file join extracted bias_gm.spice] $folder
    makeFile "* core\n.subckt core gp gn\n.ends\n" [file join extracted core.spice] $folder
}

proc check {folder} {
    set here [pwd]
    cd $folder
    set code [catch {exec [info nameofexecutable] $::script top.sp extracted bias_gm core 2>@1} output]
    cd $here
    return [list $code $output]
}

test netcheck-1 {both named nets present} -body {
    set folder [file join [temporaryDirectory] netcheck1]
    writeCase $folder "* bias_gm\n.subckt bias_gm vdd vss rext ig ic\nX1 pg pg ps vdd sg13_lv_pmos w=1u l=1u\n.ends\n"
    check $folder
} -match glob -result {0 {bias_gm: 2 named nets found: pg ps*core: no bench names a net inside it}}

test netcheck-2 {a net renamed by extraction fails and is named} -body {
    set folder [file join [temporaryDirectory] netcheck2]
    writeCase $folder "* bias_gm\n.subckt bias_gm vdd vss rext ig ic\nX1 net_3_4 net_3_4 ps vdd sg13_lv_pmos w=1u l=1u\n.ends\n"
    check $folder
} -match glob -result {1 {*net pg, named in bench/fixture.sp, is not in*}}

test netcheck-3 {a name only in a comment does not count} -body {
    set folder [file join [temporaryDirectory] netcheck3]
    writeCase $folder "* bias_gm pg\n.subckt bias_gm vdd vss rext ig ic\nX1 a b ps vdd sg13_lv_pmos w=1u l=1u\n.ends\n"
    lindex [check $folder] 0
} -result 1

cleanupTests
