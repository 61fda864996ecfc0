# An array of prawn::layout::mosArray with the options the comparators
# use (tests/layout.test, layout-array-3): rows {AB BA} centred on x = 0,
# A and B twins (one finger a unit, drains DA and DB, the source T they
# share), -mirror 1 (the right half of each row in orientation FN),
# -alternate 1 (every second row's source/drain tracks in reverse order),
# T strapped on both sides. ::out names the file the results go to;
# ::fault plants: shield (T, strapped on both sides, given as -shield).
namespace eval mirdemo { namespace import ::prawn::layout::* }
if {![info exists ::fault]} { set ::fault "" }
cellname create mirdemo
load mirdemo
namespace eval mirdemo {
    set devs [dict create \
        A {type sg13_lv_nmos w 1 l 0.13 nf 2 g GA d DA s T} \
        B {type sg13_lv_nmos w 1 l 0.13 nf 2 g GB d DB s T}]
    set opts [list -centre 0 -y 0 -straps {left {GA DA T} right {GB DB T}} -alternate 1 -mirror 1]
    if {$::fault eq "shield"} { lappend opts -shield T }
    set a [mosArray arr $devs {AB BA} {*}$opts]
    set f [open $::out w]
    # per row (bottom first): letter and orientation, left to right
    set rows {}
    foreach u [concat [dict get $a units] [dict get $a dummies]] {
        lassign [dict get $u bbox] x1 y1
        dict lappend rows [format %.3f $y1] [list $x1 [expr {[dict get $u dummy] ? "-" : [dict get $u letter]}] [dict get $u orient]]
    }
    puts $f [lmap y [lsort -real [dict keys $rows]] {lmap e [lsort -real -index 0 [dict get $rows $y]] {lrange $e 1 2}}]
    # strap sides; T's two straps' centres (x), their sum
    puts $f [lsort -stride 2 [dict get $a sides]]
    lassign [center [dict get $a straps T]] xr
    lassign [center [dict get $a bothStraps T]] xl
    puts $f [format "%.3f %.3f" [expr {$xl + $xr}] [expr {$xr - $xl}]]
    # T's tracks reach both straps
    puts $f [lsort -unique [lmap r [dict get $a tracks T] {expr {[lindex $r 0] < $xl && [lindex $r 2] > $xr}}]]
    # per row (bottom first): the source/drain nets from the devices down
    set ys {}
    foreach n {DA DB T} {
        foreach r [dict get $a tracks $n] { lassign [center $r] - y; lappend ys [list $y $n] }
    }
    set rowsY [lmap u [lsort -real -index 1 [lmap u [dict get $a units] {list [dict get $u letter] [lindex [dict get $u bbox] 1]}]] {lindex $u 1}]
    set order {}
    foreach yr [lsort -real -unique $rowsY] {
        set below [lmap e [lsort -real -decreasing -index 0 $ys] {expr {[lindex $e 0] < $yr && [lindex $e 0] > $yr - 3 ? [lindex $e 1] : [continue]}}]
        lappend order $below
    }
    puts $f $order
    # the drain columns' centres (x) of A's units and, negated, B's
    set dx {}
    foreach u [dict get $a units] {
        foreach col [dict get $u sd] {
            lassign $col role r
            if {$role ne "D"} continue
            lassign [center $r] cx
            dict lappend dx [dict get $u letter] [format %.3f [expr {[dict get $u letter] eq "A" ? $cx : -$cx}]]
        }
    }
    puts $f [expr {[lsort -real [dict get $dx A]] eq [lsort -real [dict get $dx B]]}]
    close $f
}
save mirdemo
