# Demo cell for tests/layout.test, drawn with every primitive of
# prawn::layout (run inside Magic by prawn::layout::runMagic, which has
# sourced lib/prawn/layout.tcl). Its schematic is layout_demo.sp.
#   - NMOS pair A/B, common centroid over two rows (ABBA / BAAB), four
#     units of 2 fingers x 2 um, L 0.5, dummies at the row ends, in a p+
#     ring on VSS;
#   - PMOS loads C/D in one row (ABBA), two units of 2 fingers x 2 um,
#     dummies, in an n-well ring on VDD; their source strap joined to the
#     ring;
#   - OUTN and OUTP routed from the NMOS straps to the PMOS straps;
#   - an rppd 1 x 5 um, a symmetric cap_cmim pair of 6 x 6 um;
#   - small switch-like devices: an NMOS row (AB: L 0.13, 0.5 um fingers,
#     2 and 1 fingers) in a second p+ ring, a PMOS row (AAB: 2 x 1 um
#     fingers at L 0.13, 3 x 0.6 um at L 0.2) in a second n-well ring on
#     VDDS; pins on every port.
# ::fault (set by the test) plants one fault:
#   gap      - a 1 um gap cut through the p+ ring's left side (diffusion,
#              contacts and Metal1)
#   nocont   - the n+ ring drawn without contacts
#   split    - device A of 37 fingers: the common-centroid pair refuses it
namespace eval demo {
    namespace import ::prawn::layout::*
}
if {![info exists ::fault]} { set ::fault "" }
cellname create demo
load demo
namespace eval demo {
    # fault split: 37 fingers cannot split into the pattern's four units
    set nfA [expr {$::fault eq "split" ? 37 : 8}]
    set nA [list type sg13_lv_nmos w 2 l 0.5 nf $nfA g INP d OUTN s TAIL]
    set nB {type sg13_lv_nmos w 2 l 0.5 nf 8 g INN d OUTP s TAIL}
    set nmos [ccPair ncc $nA $nB -x 0 -y 0]
    set pr [ringAround p [dict get $nmos bbox] VSS]
    foreach t [dict get $nmos ties] { tieToRing $pr $t }

    set pC {type sg13_lv_pmos w 2 l 0.5 nf 4 g VB d OUTN s VDD}
    set pD {type sg13_lv_pmos w 2 l 0.5 nf 4 g VB d OUTP s VDD}
    lassign [dict get $pr outer] - - - ptop
    set pmos [mosRow prow [dict create A $pC B $pD] ABBA -x 0 -y [expr {$ptop + 4}]]
    set nr [ringAround n [dict get $pmos bbox] VDD]
    foreach t [dict get $pmos ties] { tieToRing $nr $t }
    strapToRing $nr [dict get $pmos straps VDD]

    # OUTN, OUTP: from the top of the NMOS straps to the bottom of the
    # PMOS straps, horizontal runs in the channel between the rings
    set ych [expr {$ptop + 1.0}]
    foreach net {OUTN OUTP} {
        lassign [dict get $nmos straps $net] a1 a2 a3 a4
        lassign [dict get $pmos straps $net] b1 b2 b3 b4
        route m3 [expr {($a1+$a3)/2}] [expr {$a4-0.15}] [expr {($b1+$b3)/2}] [expr {$b2+0.15}] $ych
        set ych [expr {$ych + 1.0}]
    }
    foreach net {INP INN TAIL OUTN OUTP} { pin $net m3 [dict get $nmos straps $net] }
    pin VB m3 [dict get $pmos straps VB]

    # passives right of the rings, clear of every device (signoff-notes
    # item 11: no MIM over Activ)
    lassign [dict get $nr outer] - - nx2 -
    lassign [dict get $pr outer] - - px2 -
    set x0 [expr {max($nx2, $px2) + 3}]
    set r [rppd R1 $x0 0 1 5]
    foreach t {a b} net {RA RB} {
        lassign [center [dict get $r $t]] cx cy
        set pads [via m1 m2 $cx $cy 0.6 0]
        pin $net m2 [dict get $pads m2]
    }
    set caps [mimPair CM [expr {$x0 + 4}] 4 6 6]
    foreach k {A B} {
        pin CT$k m6 [dict get $caps $k tstrap]
        pin CB$k m5 [dict get $caps $k bstrap]
    }

    # small switch-like devices (the CMFB's transmission gates): minimum
    # length, narrow fingers, odd finger counts, above the MIM pair
    set ys [expr {[lindex [dict get $caps bbox] 3] + 3}]
    # NW.b1: NWells on different nets 1.8 um apart; this well (VDDS)
    # starts 1.76 um left of its array, the loads' well (VDD) ends 0.4 um
    # right of its ring
    set xs [expr {$x0 + 3}]
    set sN [mosRow srow [dict create \
        A {type sg13_lv_nmos w 0.5 l 0.13 nf 2 g CK d X s Y} \
        B {type sg13_lv_nmos w 0.5 l 0.13 nf 1 g CKB d Y s Z}] AB -x $xs -y $ys]
    set sr [ringAround p [dict get $sN bbox] VSS]
    foreach t [dict get $sN ties] { tieToRing $sr $t }
    lassign [dict get $sr outer] - - - ytop
    set sP [mosRow sprow [dict create \
        A {type sg13_lv_pmos w 1 l 0.13 nf 2 g CKP d PX s PY} \
        B {type sg13_lv_pmos w 0.6 l 0.2 nf 3 g CKBP d PY s PZ}] AAB -x $xs -y [expr {$ytop + 3}]]
    set spr [ringAround n [dict get $sP bbox] VDDS]
    foreach t [dict get $sP ties] { tieToRing $spr $t }
    foreach a [list $sN $sP] {
        dict for {net s} [dict get $a straps] { pin $net m3 $s }
    }

    switch -- $::fault {
        gap {
            # cut the p+ ring's left side: tap diffusion, contacts, Metal1
            lassign [dict get $pr outer] X1 Y1 - -
            lassign [dict get $pr hole] x1 y1 - -
            setbox [list [expr {$X1-0.1}] [expr {$y1+2}] [expr {$x1+0.01}] [expr {$y1+3}]]
            erase psd; erase psc; erase m1
        }
        nocont {
            lassign [dict get $nr outer] X1 Y1 X2 Y2
            setbox [list $X1 $Y1 $X2 $Y2]
            erase nsc
            foreach s [dict get $nr sides] { rect nsd $s; rect m1 $s }
        }
        "" - split {}
        default { fail "demo: unknown fault '$::fault'" }
    }
}
save demo
