# An array of prawn::layout::mosArray with the options the op-amp's
# generator uses, for tests/layout.test to hold against hand analysis:
# rows {AB BA C} centred on x = 10 (-centre), A of 5 fingers split near
# (units of 3 and 2), B of 4 split exactly (2 and 2), C alone in its row;
# straps of D1 and G1 left of the rows, the others right (-straps);
# Metal2 tracks of VSS beside the gate tracks (-shield). ::out names the
# file the results go to; ::fault plants bad input:
#   few     A of 1 finger over its 2 units (split near)
#   side    -straps with a key other than left and right
#   option  an unknown option
#   ghost   -straps naming a net no unit uses
namespace eval arrdemo { namespace import ::prawn::layout::* }
if {![info exists ::fault]} { set ::fault "" }
cellname create arrdemo
load arrdemo
namespace eval arrdemo {
    set nfA [expr {$::fault eq "few" ? 1 : 5}]
    set devs [dict create \
        A [list type sg13_lv_nmos w 1 l 0.13 nf $nfA g G1 d D1 s S split near] \
        B {type sg13_lv_nmos w 1 l 0.13 nf 4 g G2 d D2 s S} \
        C {type sg13_lv_nmos w 1 l 0.13 nf 1 g G3 d D3 s S}]
    set opts [list -centre 10 -y 0 -straps {left {D1 G1}} -shield VSS]
    switch -- $::fault {
        side   { lappend opts -straps {up {D1}} }
        option { lappend opts -flip 1 }
        ghost  { lappend opts -straps {left {D1 G1 NOPE}} }
    }
    set a [mosArray arr $devs {AB BA C} {*}$opts]
    set f [open $::out w]
    # units: letter, fingers, bbox; rows' centres; strap sides and x;
    # the rows each net has a track in; the shields' nets
    puts $f [lmap u [dict get $a units] {list [dict get $u letter] [dict get $u nf]}]
    set rows {}
    foreach u [concat [dict get $a units] [dict get $a dummies]] {
        lassign [dict get $u bbox] x1 y1 x2 y2
        dict lappend rows $y1 $x1 $x2
    }
    puts $f [lsort -unique [lmap {y xs} $rows {format %.3f [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs])/2.0}]}]]
    set unitsX [lmap u [dict get $a units] {lindex [dict get $u bbox] 0}]
    set left [tcl::mathfunc::min {*}$unitsX]
    puts $f [lmap {n s} [dict get $a sides] {list $n $s [expr {[lindex [dict get $a straps $n] 0] < $left}]}]
    puts $f [lmap {n ts} [dict get $a tracks] {list $n [llength $ts]}]
    puts $f [list [llength [dict get $a shields]] [lsort -unique [lmap s [dict get $a shields] {lindex $s 1}]]]
    close $f
}
save arrdemo
