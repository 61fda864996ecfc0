# One NMOS (w 2, l 0.5, nf 3) from prawn::layout::mos in each of the four
# orientations, 5 um apart; the returned dicts are written to the file
# ::out names, for tests/layout.test to hold against hand analysis.
namespace eval mosdemo { namespace import ::prawn::layout::* }
cellname create mosdemo
load mosdemo
set f [open $::out w]
foreach o {N FN FS S} x {0 5 10 15} {
    set d [mosdemo::mos m$o sg13_lv_nmos $x 0 $o w 2 l 0.5 nf 3]
    puts $f [list $o [dict get $d bbox] [dict get $d sd] [dict get $d gate]]
}
close $f
save mosdemo
