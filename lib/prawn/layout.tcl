# Layout primitives for PRAWN's block generators, drawn in Magic with the
# kit's own device generators (magic::gencell sg13g2::...), and the
# KLayout steps that follow a Magic run (the rppd repair of the GDS, the
# guard-ring check). Sourced inside Magic by a generator script, and by
# prawn.tcl in plain tclsh: every Magic command sits inside a proc.
#
# Coordinates are microns in the edit cell; every value is snapped to the
# kit's 5 nm grid. Layer names are Magic's (ihp-sg13g2.tech): m1..m5 are
# Metal1..Metal5, m6 is TopMetal1, m7 TopMetal2; via1..via4 are Via1..Via4,
# via5 TopVia1, via6 TopVia2, mimcc is Vmim.
namespace eval prawn::layout {
    # the primitives a generator script imports (namespace import)
    namespace export mos mosArray mosRow ccPair tapRing ringAround tieToRing strapToRing \
        rppd mim mimPair dantenna wire via route pin rect setbox center grow union fail snap norm touch bboxOf
    variable here [file dirname [file normalize [info script]]]
    # Per metal: min width, min space, min area (um, um2), the kit rule
    # names in the comment. TopMetal has no min-area rule.
    variable metal {
        m1 {w 0.16 s 0.18 a 0.09}
        m2 {w 0.20 s 0.21 a 0.144}
        m3 {w 0.20 s 0.21 a 0.144}
        m4 {w 0.20 s 0.21 a 0.144}
        m5 {w 0.20 s 0.21 a 0.144}
        m6 {w 1.64 s 1.64 a 0}
        m7 {w 2.00 s 2.00 a 0}
    }
    # M1.a 0.16 M1.b 0.18 M1.d 0.09; Mn.a 0.20 Mn.b 0.21 Mn.d 0.144 (Metal2..5);
    # TM1.a/b 1.64; TM2.a/b 2.00.
    #
    # Per via level (the via between metal i and i+1), in Magic's terms:
    # the via area is the cut plus Magic's border, and each metal must
    # extend beyond the via area by lo (metal below) and hi (metal above).
    # via1..4: cut 0.19 (V1.a, Vn.a) + 0.005 border = area 0.20; metal
    #   enclosure of the cut 0.05 on all four sides satisfies both V1.c 0.01
    #   / Vn.c 0.005 and the endcap V1.c1 / Vn.c1 0.05, so 0.045 beyond the area.
    # via5 (TopVia1): cut 0.42 (TV1.a) + 0.10 border = area 0.62; TV1.c: Metal5
    #   encloses the cut by 0.10 (the border), TV1.d: TopMetal1 by 0.42
    #   (0.32 beyond the area).
    # via6 (TopVia2): cut 0.90 + 0.50 border = area 1.90 (TV2.c 0.5).
    # A via area larger than one cut is filled with cuts at the kit's
    # spacing (V1.b 0.22, TV1.b 0.42) by Magic's cifout.
    variable via {
        via1 {lo m1 hi m2 size 0.20 elo 0.045 ehi 0.045}
        via2 {lo m2 hi m3 size 0.20 elo 0.045 ehi 0.045}
        via3 {lo m3 hi m4 size 0.20 elo 0.045 ehi 0.045}
        via4 {lo m4 hi m5 size 0.20 elo 0.045 ehi 0.045}
        via5 {lo m5 hi m6 size 0.62 elo 0.0 ehi 0.32}
        via6 {lo m6 hi m7 size 1.90 elo 0.0 ehi 0.0}
    }
    # Tap rings: the tap diffusion is contact 0.16 (Cnt.a) plus Activ
    # enclosure 0.07 (Cnt.c) each side = 0.30, drawn 0.36; its Metal1 the
    # same width (M1.c1 0.05 endcap over the contacts).
    variable ring {width 0.36 cont 0.16}
    # NWell beyond the n+ ring diffusion: NW.e 0.24 (NWell enclosure of
    # n+ Activ), drawn 0.40.
    variable nwellEncl 0.40
    # MOS arrays (mosArray): the Via1 pad of a track is 0.29 (via area 0.20
    # + 0.045 each side, see via), so a track's end and a column's foot
    # reach half of it past the via centre; Metal2/Metal3 tracks 0.30 wide
    # (Mn.a 0.20) at a 0.60 pitch leave 0.30 between them (Mn.b 0.21; Mn.e
    # 0.24 applies only over 0.39 wide); Metal1 stubs to the gate tracks
    # 0.26 wide like the kit's diffusion-contact Metal1 (M1.a 0.16).
    variable arr {pad 0.29 stub 0.26 pitch 0.6 trackw 0.3 margin 0.5 gap 0.6}
    # gap 0.6 between units: Act.b 0.21 (Activ space) and Gat.b 0.18 (poly
    # space) with room for the Metal1 pads of facing columns (M1.b 0.18).
}

# A user-facing error (prawn::util::fail when PRAWN is loaded, as in tclsh).
proc prawn::layout::fail {msg} {
    if {[info commands ::prawn::util::fail] ne ""} { prawn::util::fail $msg }
    return -code error -errorcode {PRAWN USER} $msg
}

# Snap a length in microns to the 5 nm manufacturing grid.
proc prawn::layout::snap {v} {
    format %.3f [expr {round($v / 0.005) * 0.005}]
}
proc prawn::layout::fmt {v} { format %.3f [snap $v] }

# Normalised rectangle {x1 y1 x2 y2}.
proc prawn::layout::norm {r} {
    lassign $r a b c d
    list [snap [expr {min($a,$c)}]] [snap [expr {min($b,$d)}]] [snap [expr {max($a,$c)}]] [snap [expr {max($b,$d)}]]
}
proc prawn::layout::grow {r d {dy {}}} {
    if {$dy eq ""} { set dy $d }
    lassign $r a b c d2
    list [expr {$a-$d}] [expr {$b-$dy}] [expr {$c+$d}] [expr {$d2+$dy}]
}
proc prawn::layout::union {r1 r2} {
    if {$r1 eq ""} { return $r2 }
    lassign $r1 a b c d; lassign $r2 e f g h
    list [expr {min($a,$e)}] [expr {min($b,$f)}] [expr {max($c,$g)}] [expr {max($d,$h)}]
}
proc prawn::layout::center {r} {
    lassign $r a b c d
    list [expr {($a+$c)/2.0}] [expr {($b+$d)/2.0}]
}
proc prawn::layout::touch {r1 r2} {
    lassign $r1 a b c d; lassign $r2 e f g h
    expr {$a <= $g && $e <= $c && $b <= $h && $f <= $d}
}

# ---------------------------------------------------------------- Magic side
# Magic dispatches a command by the name it was called with: call its
# commands unqualified (box, paint), never as ::box, and name no proc here
# after one of them that this file calls.

# Set Magic's box to a rectangle in microns.
proc prawn::layout::setbox {r} {
    lassign [norm $r] a b c d
    box values [fmt $a]um [fmt $b]um [fmt $c]um [fmt $d]um
}

# Paint one rectangle of a Magic layer.
proc prawn::layout::rect {layer r} {
    setbox $r
    paint $layer
    return [norm $r]
}

# A Manhattan wire of a given width through the points x1 y1 x2 y2 ...,
# each segment extended by half the width so that corners are full.
# Refuses a width under the layer's minimum.
proc prawn::layout::wire {layer width args} {
    variable metal
    if {[dict exists $metal $layer] && $width < [dict get $metal $layer w] - 1e-9} {
        fail "wire on $layer: width $width under the minimum [dict get $metal $layer w]"
    }
    if {[llength $args] < 4 || [llength $args] % 2} { fail "wire on $layer: need two or more x y points" }
    set h [expr {$width/2.0}]
    set out {}
    set segs {}
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        if {abs($x1-$x2) > 1e-9 && abs($y1-$y2) > 1e-9} { fail "wire on $layer: segment $x1,$y1 to $x2,$y2 is not Manhattan" }
        lappend segs [norm [grow [norm [list $x1 $y1 $x2 $y2]] $h]]
        set horiz [expr {abs($x2-$x1) > abs($y2-$y1)}]
    }
    # a one-segment wire shorter than the layer's min area allows is
    # lengthened along itself (M1.d, Mn.d); a point is taken as vertical
    if {[llength $segs] == 1 && [dict exists $metal $layer]} {
        lassign [lindex $segs 0] a b c d
        set ar [dict get $metal $layer a]
        if {($c-$a)*($d-$b) < $ar} {
            if {$horiz} {
                set e [expr {($ar/($d-$b) - ($c-$a))/2.0 + 0.005}]
                set segs [list [norm [grow [lindex $segs 0] $e 0]]]
            } else {
                set e [expr {($ar/($c-$a) - ($d-$b))/2.0 + 0.005}]
                set segs [list [norm [grow [lindex $segs 0] 0 $e]]]
            }
        }
    }
    foreach r $segs {
        rect $layer $r
        set out [union $out $r]
    }
    return $out
}

# Index of a Magic metal (m1 -> 1, metal3 -> 3).
proc prawn::layout::mnum {layer} {
    if {![regexp {^(?:m|metal)([1-7])$} $layer -> n]} { fail "not a metal layer: $layer" }
    return $n
}

# A via stack from metal `from` to metal `to` centred at x y, cuts filling
# an area of at least w x h (default: one cut). Each metal gets a pad
# covering its vias with the enclosure the rules table gives; the metals
# strictly between from and to are grown to their min area (the end
# metals are those the caller wires to). Returns a dict metal -> pad rect.
proc prawn::layout::via {from to x y {w 0} {h 0}} {
    variable via; variable metal
    set a [mnum $from]; set b [mnum $to]
    if {$a > $b} { lassign [list $a $b] b a }
    if {$a == $b} { fail "via from $from to $to: same layer" }
    set pads {}
    for {set i $a} {$i < $b} {incr i} {
        set v [dict get $via via$i]
        set s [dict get $v size]
        set vw [expr {max($w, $s)}]; set vh [expr {max($h, $s)}]
        set vr [list [expr {$x-$vw/2.0}] [expr {$y-$vh/2.0}] [expr {$x+$vw/2.0}] [expr {$y+$vh/2.0}]]
        rect via$i $vr
        foreach {m e} [list m$i [dict get $v elo] m[expr {$i+1}] [dict get $v ehi]] {
            set pr [grow $vr $e]
            # a pad narrower than the metal's min width is widened
            set mw [dict get $metal $m w]
            lassign $pr p1 p2 p3 p4
            if {$p3-$p1 < $mw} { set pr [grow $pr [expr {($mw-($p3-$p1))/2.0}] 0] }
            lassign $pr p1 p2 p3 p4
            if {$p4-$p2 < $mw} { set pr [grow $pr 0 [expr {($mw-($p4-$p2))/2.0}]] }
            dict set pads $m [union [expr {[dict exists $pads $m] ? [dict get $pads $m] : ""}] $pr]
        }
    }
    dict for {m pr} $pads {
        set n [mnum $m]
        if {$n > $a && $n < $b} {
            # square pad grown to the metal's min area (M2.d..M5.d 0.144)
            set ar [dict get $metal $m a]
            lassign $pr p1 p2 p3 p4
            if {($p3-$p1)*($p4-$p2) < $ar} {
                set side [expr {ceil(sqrt($ar)/0.01)*0.01}]
                set pr [grow $pr [expr {max(0,($side-($p3-$p1))/2.0)}] [expr {max(0,($side-($p4-$p2))/2.0)}]]
            }
        }
        set pr [list [snap [lindex $pr 0]] [snap [lindex $pr 1]] [snap [lindex $pr 2]] [snap [lindex $pr 3]]]
        rect $m $pr
        dict set pads $m $pr
    }
    return $pads
}

# A pin: a label with the subckt's pin name on a metal over rectangle r
# (the metal must be there), made a port so that the GDS carries the pin
# shape and the text (Metal1: 8/2 and 8/25).
proc prawn::layout::pin {name layer r} {
    setbox $r
    label $name c $layer
    select area label
    port make
    select clear
    return [norm $r]
}

# The paint of a cell definition, read back from the .mag file Magic
# saves in the current folder: dict layer -> list of rects (microns, in
# the cell's own coordinates). The kit's generators draw the device
# around its own centre; where its terminals lie is read, not guessed.
proc prawn::layout::cellPaint {cell} {
    variable paintCache
    if {[info exists paintCache($cell)]} { return $paintCache($cell) }
    pushstack $cell
    save $cell
    popstack
    set f [open $cell.mag]; set text [read $f]; close $f
    # file units: lambda x a/b for "magscale a b" (none: 1 1)
    set u [magic::l2u 1]
    if {[regexp -line {^magscale (\d+) (\d+)} $text -> ma mb]} { set u [expr {$u*$ma/double($mb)}] }
    set out {}; set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d] && $layer ni {checkpaint ""}} {
            dict lappend out $layer [list [expr {$a*$u}] [expr {$b*$u}] [expr {$c*$u}] [expr {$d*$u}]]
        }
    }
    set paintCache($cell) $out
}

# Bounding box of a set of rects, and the metal1 rects touching a rect
# merged with it (a contact's Metal1: Magic stores it in fragments).
proc prawn::layout::layerRects {paint layer} {
    expr {[dict exists $paint $layer] ? [dict get $paint $layer] : {}}
}
proc prawn::layout::bboxOf {rects} {
    set b ""
    foreach r $rects { set b [union $b $r] }
    return $b
}
proc prawn::layout::metalOver {r m1rects} {
    set b $r; set left $m1rects
    # grow until no fragment touches: the connected Metal1 around r
    while 1 {
        set rest {}; set grew 0
        foreach m $left {
            if {[touch $b $m]} { set b [union $b $m]; set grew 1 } else { lappend rest $m }
        }
        set left $rest
        if {!$grew} break
    }
    return $b
}

# Map a rect in a cell's own coordinates into the parent for an instance
# whose cell bbox cb is placed with lower-left at x y in orientation
# N (as drawn), FN (mirrored left-right), FS (mirrored top-bottom) or S
# (turned 180 degrees).
proc prawn::layout::place {r cb x y orient} {
    lassign $cb c1 c2 c3 c4
    set W [expr {$c3-$c1}]; set H [expr {$c4-$c2}]
    set pts {}
    foreach {px py} [list [lindex $r 0] [lindex $r 1] [lindex $r 2] [lindex $r 3]] {
        set u [expr {$px-$c1}]; set v [expr {$py-$c2}]
        switch -- $orient {
            N  {}
            FN { set u [expr {$W-$u}] }
            FS { set v [expr {$H-$v}] }
            S  { set u [expr {$W-$u}]; set v [expr {$H-$v}] }
        }
        lappend pts [snap [expr {$x+$u}]] [snap [expr {$y+$v}]]
    }
    norm $pts
}

# A device from the kit's generator sg13g2::DEV as instance INST, drawn
# at x y with the generator's parameters ARGS. Returns {cell paint cb}:
# its cell, its paint read back (cellPaint), its extent in its own
# coordinates.
proc prawn::layout::kitCell {dev inst x y args} {
    setbox [list $x $y $x $y]
    magic::gencell sg13g2::$dev $inst {*}$args
    set cell [instance list celldef $inst]
    set paint [cellPaint $cell]
    set cb ""
    dict for {lay rs} $paint { set cb [union $cb [bboxOf $rs]] }
    list $cell $paint $cb
}

# Instance INST turned to orientation N, FN, FS or S and moved so that
# its box's lower-left lies at x y.
proc prawn::layout::moveTo {inst x y {orient N}} {
    select cell $inst
    switch -- $orient {
        FN { sideways }
        FS { upsidedown }
        S  { sideways; upsidedown }
    }
    # the flips keep the selection's box; put its lower-left back at x y
    lassign [box values] bx by
    if {abs($bx-$x) > 1e-6 || abs($by-$y) > 1e-6} {
        move [fmt [expr {$x-$bx}]]um [fmt [expr {$y-$by}]]um
    }
    select clear
}

# Primitive 1: one MOS device from the kit's generator, placed with its
# bounding box's lower-left at x y, orientation N, FN, FS or S.
#   type: sg13_lv_nmos or sg13_lv_pmos; params: the generator's (w is
#   per finger, nf fingers, l); PRAWN's defaults: no ports (doports 0),
#   no vias on the terminals (routing places its own), gates of all
#   fingers joined by a Metal1 bar over the top poly contacts
#   (conn_gates 1, topc 1, botc 0), no guard ring of the generator's own.
# Returns a dict: inst, cell, bbox, sd (list of {role rect}: the
# diffusion contact columns' Metal1 from left to right, role D or S; the
# kit draws the drain on the left of finger 0, so columns alternate
# D S D ... from the left as drawn), gate (the Metal1 of the gate
# contacts), diff (the diffusion rect), type, w, l, nf.
proc prawn::layout::mos {inst type x y {orient N} args} {
    if {$type ni {sg13_lv_nmos sg13_lv_pmos}} { fail "mos $inst: unknown device type '$type'" }
    if {$orient ni {N FN FS S}} { fail "mos $inst: unknown orientation '$orient' (N FN FS S)" }
    set p [dict merge {w 1 l 0.13 nf 1 doports 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1 topc 1 botc 0 guard 0} $args]
    foreach k {w l nf} {
        if {![string is double -strict [dict get $p $k]] || [dict get $p $k] <= 0} { fail "mos $inst: $k must be a positive number" }
    }
    if {![string is integer -strict [dict get $p nf]]} { fail "mos $inst: nf must be a whole number of fingers" }
    lassign [kitCell $type $inst $x $y {*}$p] cell paint cb
    set dtype [expr {$type eq "sg13_lv_nmos" ? "ndiffc" : "pdiffc"}]
    set gtype [expr {$type eq "sg13_lv_nmos" ? "nmos" : "pmos"}]
    moveTo $inst $x $y $orient
    set m1 [expr {[dict exists $paint metal1] ? [dict get $paint metal1] : {}}]
    # Metal1 with the contacts it sits on: one bar joins the gate contacts
    lappend m1 {*}[dict get $paint polycont]
    set cols [lsort -real -index 0 [dict get $paint $dtype]]
    set sd {}; set role D
    foreach c $cols {
        lappend sd [list $role [place [metalOver $c $m1] $cb $x $y $orient]]
        set role [expr {$role eq "D" ? "S" : "D"}]
    }
    if {$orient in {FN S}} { set sd [lreverse $sd] }
    set gate {}
    foreach c [dict get $paint polycont] {
        set g [place [metalOver $c $m1] $cb $x $y $orient]
        if {$g ni $gate} { lappend gate $g }
    }
    set diff [place [bboxOf [concat [dict get $paint $gtype] [dict get $paint $dtype]]] $cb $x $y $orient]
    dict create inst $inst cell $cell type $type bbox [place $cb $cb $x $y $orient] \
        sd $sd gate $gate diff $diff w [dict get $p w] l [dict get $p l] nf [dict get $p nf] orient $orient
}

# Primitive 2: rows of MOS units with a dummy at both ends of each row,
# every unit's gate, drains and sources brought to per-net straps.
#   devs: dict letter -> {type T w W l L nf NF g NET d NET s NET ?split
#     exact|near?}, w per finger, nf the device's total fingers; rows:
#     one pattern string per row, top row first (e.g. {ABBA BAAB}). Each
#     letter is one unit. split exact (the default): a device's fingers
#     must split evenly over its units; split near: units differ by one
#     finger at most, the larger ones first in pattern order (top row
#     first, left to right), so that two devices of equal fingers in a
#     mirrored pattern get equal units row by row.
#   options: -x -y lower-left corner; -centre X: each row centred on
#     x = X instead of starting at -x; -gap space between units (um);
#     -dummy 0 for no dummies; -pitch track pitch; -trackw track width;
#     -straps {left {NET ...} right {NET ...}}: the nets whose strap lies
#     left of the rows and the order of the straps on each side, inner
#     to outer (nets not named go right, after the named ones; "-" keeps
#     a strap's place empty, so that two nets can sit at mirrored places;
#     a net named on both sides gets a strap on each, its tracks running
#     from one to the other, so that it couples alike to both halves);
#     -shield NET: Metal2 tracks of NET beside every gate track (one
#     between each two, one below the first and one above the last),
#     reaching as far as the gate tracks do, with NET's strap;
#     -alternate 1: the source/drain tracks of every second row in the
#     reverse order, so that over two rows of a mirrored pattern each
#     net's Metal1 drops cross the other nets' tracks alike; -mirror 1:
#     the right half of each row (units and dummy) in orientation FN,
#     so that a pattern whose right half mirrors its left (twin devices
#     at mirrored places) is the mirror image of itself, drain columns
#     and all.
# Each row, bottom to top: source/drain tracks (Metal2, one per net the
# row uses), the units (orientation N: gate contacts on top, drain column
# on the left of each unit), gate tracks (Metal2). Each diffusion column
# runs down in Metal1 to its net's track (Via1 there); each gate bar runs
# up in Metal1 to its gate net's track. Beside the rows one Metal3 strap
# per net joins that net's tracks in every row (Via2): the per-net
# straps.
# A dummy is one finger of the neighbouring unit's w and l with its gate,
# drain and source joined in Metal1; ties lists the point on each dummy
# where tieToRing joins it to the ring's rail (the rail that keeps the
# dummy off: the p+ ring's ground for NMOS, the n-well ring's supply for
# PMOS, as the body is).
# Returns a dict: bbox, straps (net -> Metal3 rect; a net of both sides:
# the right one), sides (net -> L, R or B for both), tracks (net -> list of Metal2 rects), shields (the -shield tracks:
# list of {rect {gate nets of the row}}),
# ties, units (list of mos dicts with letter), dummies, type.
proc prawn::layout::mosArray {name devs rows args} {
    variable arr
    variable metal
    set o [dict merge [dict create -x 0 -y 0 -centre {} -gap [dict get $arr gap] -dummy 1 -pitch [dict get $arr pitch] \
        -trackw [dict get $arr trackw] -margin [dict get $arr margin] -straps {} -shield {} -alternate 0 -mirror 0] $args]
    foreach k [dict keys $o] {
        if {$k ni {-x -y -centre -gap -dummy -pitch -trackw -margin -straps -shield -alternate -mirror}} { fail "mosArray $name: unknown option '$k'" }
    }
    set hp [expr {[dict get $arr pad]/2.0}]
    set hs [expr {[dict get $arr stub]/2.0}]
    set pitch [dict get $o -pitch]; set tw [dict get $o -trackw]; set gap [dict get $o -gap]; set margin [dict get $o -margin]
    # tracks (Metal2) and straps (Metal3) side by side at the pitch
    foreach m {m2 m3} {
        if {$pitch - max($tw, [dict get $arr pad]) < [dict get $metal $m s] - 1e-9 || $tw < [dict get $metal $m w] - 1e-9} {
            fail "mosArray $name: tracks $tw wide at pitch $pitch break $m's width [dict get $metal $m w] or space [dict get $metal $m s]"
        }
    }
    if {![llength $rows]} { fail "mosArray $name: no rows" }
    # units per letter, and the one device type of the array
    set count {}
    foreach r $rows {
        foreach c [split $r ""] {
            if {![dict exists $devs $c]} { fail "mosArray $name: row '$r' names unit '$c', which is not a device" }
            dict incr count $c
        }
    }
    set types {}
    set sizes {}
    dict for {c d} $devs {
        foreach k {type w l nf g d s} {
            if {![dict exists $d $k]} { fail "mosArray $name: device $c lacks '$k'" }
        }
        if {![dict exists $count $c]} { fail "mosArray $name: device $c has no unit in the rows" }
        set n [dict get $count $c]
        set nf [dict get $d nf]
        set split [expr {[dict exists $d split] ? [dict get $d split] : "exact"}]
        if {$split ni {exact near}} { fail "mosArray $name: device $c: split must be exact or near, not '$split'" }
        if {![string is integer -strict $nf] || $nf < 1 || ($split eq "exact" && $nf % $n)} {
            fail "mosArray $name: device $c has $nf fingers, which do not split into $n equal units"
        }
        if {$nf < $n} { fail "mosArray $name: device $c has $nf fingers, fewer than its $n units" }
        set base [expr {$nf / $n}]; set extra [expr {$nf % $n}]
        dict set sizes $c [concat [lrepeat $extra [expr {$base+1}]] [lrepeat [expr {$n-$extra}] $base]]
        lappend types [dict get $d type]
    }
    set types [lsort -unique $types]
    if {[llength $types] != 1} { fail "mosArray $name: one device type per array (got [join $types {, }])" }
    # fingers of each unit in pattern order: row index, position -> nf
    set unitNf {}
    set taken {}
    set ri 0
    foreach r $rows {
        set p 0
        foreach c [split $r ""] {
            set k [expr {[dict exists $taken $c] ? [dict get $taken $c] : 0}]
            dict set unitNf $ri,$p [lindex [dict get $sizes $c] $k]
            dict set taken $c [incr k]
            incr p
        }
        incr ri
    }
    # nets: gate nets, then drain and source nets, each once
    set gnets {}; set sdnets {}
    dict for {c d} $devs {
        if {[dict get $d g] ni $gnets} { lappend gnets [dict get $d g] }
        foreach k {d s} { if {[dict get $d $k] ni $sdnets} { lappend sdnets [dict get $d $k] } }
    }
    set shield [dict get $o -shield]
    # strap sides and order (inner to outer)
    set so [dict get $o -straps]
    foreach k [dict keys $so] { if {$k ni {left right}} { fail "mosArray $name: -straps takes left and right, not '$k'" } }
    set leftNets [expr {[dict exists $so left] ? [dict get $so left] : {}}]
    set rightNets [expr {[dict exists $so right] ? [dict get $so right] : {}}]
    foreach n [concat $gnets $sdnets $shield] {
        if {$n ni $leftNets && $n ni $rightNets} { lappend rightNets $n }
    }
    foreach n [concat $leftNets $rightNets] {
        if {$n ne "-" && $n ni $gnets && $n ni $sdnets && $n ne $shield} { fail "mosArray $name: -straps names '$n', which no unit uses" }
    }
    set tracks {}   ;# net -> list of {y x...}: per row, the track height and via x's
    set shieldRows {} ;# per row: the shield tracks' heights and the gate nets of the row
    set units {}; set dummies {}; set ties {}
    set ycur [dict get $o -y]
    set x0 [dict get $o -x]
    set xmin {}; set xmax {}
    set ui 0
    for {set ri [expr {[llength $rows]-1}]} {$ri >= 0} {incr ri -1} {
        set letters [split [lindex $rows $ri] ""]
        # the row's nets, in the array's order
        set rg {}; set rsd {}
        foreach c $letters {
            set d [dict get $devs $c]
            lappend rg [dict get $d g]; lappend rsd [dict get $d d] [dict get $d s]
        }
        set rowSd [lmap n $sdnets {expr {$n in $rsd ? $n : [continue]}}]
        if {[dict get $o -alternate] && $ri % 2} { set rowSd [lreverse $rowSd] }
        set rowG [lmap n $gnets {expr {$n in $rg ? $n : [continue]}}]
        # source/drain tracks, the first nearest the devices
        set sdy {}
        set i 0
        foreach n $rowSd {
            dict set sdy $n [snap [expr {$ycur + ([llength $rowSd]-1-$i)*$pitch + $pitch/2.0}]]
            incr i
        }
        set ydev [snap [expr {$ycur + [llength $rowSd]*$pitch + $margin}]]
        set x $x0
        set rowunits {}
        set top $ydev
        # left dummy, units, right dummy
        set pos 0
        set seq {}
        foreach c $letters { lappend seq [list $c [dict get $unitNf $ri,$pos] 0]; incr pos }
        if {[dict get $o -dummy]} {
            set seq [list [list [lindex $letters 0] 1 1] {*}$seq [list [lindex $letters end] 1 1]]
        }
        set si 0
        foreach s $seq {
            lassign $s c nf dummy
            set d [dict get $devs $c]
            set inst ${name}_[expr {$dummy ? "dum" : $c}][incr ui]
            # -mirror: the right half's units (and dummy) mirrored
            set or [expr {[dict get $o -mirror] && 2*$si >= [llength $seq] ? "FN" : "N"}]
            incr si
            set u [mos $inst [dict get $d type] $x $ydev $or w [dict get $d w] l [dict get $d l] nf $nf]
            dict set u letter $c
            dict set u dummy $dummy
            lassign [dict get $u bbox] b1 b2 b3 b4
            set top [expr {max($top, $b4)}]
            set x [snap [expr {$b3 + $gap}]]
            lappend rowunits $u
        }
        # centred rows: moved as a whole
        set w [expr {$x - $gap - $x0}]
        if {[dict get $o -centre] ne ""} {
            set dx [snap [expr {[dict get $o -centre] - $w/2.0 - $x0}]]
            set rowunits [lmap u $rowunits {shiftMos $u $dx}]
        } else {
            set dx 0
        }
        set rl [expr {$x0 + $dx}]; set rr [expr {$x0 + $dx + $w}]
        set xmin [expr {$xmin eq "" ? $rl : min($xmin, $rl)}]
        set xmax [expr {$xmax eq "" ? $rr : max($xmax, $rr)}]
        # gate tracks above the tallest unit, shield tracks beside them
        set band $rowG
        if {$shield ne ""} {
            set band [list $shield]
            foreach n $rowG { lappend band $n $shield }
        }
        set gy {}; set sy {}
        set i 0
        foreach n $band {
            set y [snap [expr {$top + $margin + $i*$pitch + $pitch/2.0}]]
            if {$shield ne "" && $i % 2 == 0} { lappend sy $y } else { dict set gy $n $y }
            incr i
        }
        if {$shield ne ""} { lappend shieldRows [list $sy $rowG $rl] }
        set ycur [snap [expr {$top + $margin + [llength $band]*$pitch + $margin}]]
        # wire each unit's columns down and gate up to their tracks
        set rowvias {}
        foreach u $rowunits {
            if {[dict get $u dummy]} {
                tieDummy $u
                # the dummy's outer column: leftmost of the left one, rightmost of the right one
                set cols [lsort -real -index 0 [lmap col [dict get $u sd] {center [lindex $col 1]}]]
                lassign [expr {[dict get $u inst] eq [dict get [lindex $rowunits 0] inst] ? [lindex $cols 0] : [lindex $cols end]}] cx cy
                lappend ties [list $cx $cy]
                lappend dummies $u
                continue
            }
            lappend units $u
            set d [dict get $devs [dict get $u letter]]
            foreach col [dict get $u sd] {
                lassign $col role cr
                set net [dict get $d [string tolower $role]]
                set ty [dict get $sdy $net]
                lassign $cr c1 c2 c3 c4
                set cx [snap [expr {($c1+$c3)/2.0}]]
                rect m1 [list $c1 [expr {$ty - $hp}] $c3 $c2]
                via m1 m2 $cx $ty
                dict lappend rowvias $net [list $ty $cx]
            }
            set gnet [dict get $d g]
            set ty [dict get $gy $gnet]
            set gb [bboxOf [dict get $u gate]]
            lassign $gb g1 g2 g3 g4
            set gx [snap [expr {($g1+$g3)/2.0}]]
            rect m1 [list [expr {$gx-$hs}] $g2 [expr {$gx+$hs}] [expr {$ty+$hp}]]
            via m1 m2 $gx $ty
            dict lappend rowvias $gnet [list $ty $gx]
        }
        dict for {net vs} $rowvias {
            foreach v $vs { dict lappend tracks $net $v }
        }
    }
    # the straps: Metal3 beside the rows, inner to outer on each side,
    # joined to their nets' tracks
    set straps {}; set sides {}; set trackRects {}
    set bbox ""
    foreach u [concat $units $dummies] { set bbox [union $bbox [dict get $u bbox]] }
    set sx(L) [snap [expr {$xmin - $margin - $pitch/2.0}]]
    set sx(R) [snap [expr {$xmax + $margin + $pitch/2.0}]]
    set step(L) [expr {-$pitch}]; set step(R) $pitch
    foreach side {L R} nets [list $leftNets $rightNets] {
        foreach net $nets {
            if {$net eq "-"} { set sx($side) [snap [expr {$sx($side) + $step($side)}]]; continue }
            if {![dict exists $tracks $net] && $net ne $shield} continue
            set x $sx($side)
            dict set sides $net [expr {[dict exists $sides $net] ? "B" : $side}]
            dict set strapX $net $side $x
            set sx($side) [snap [expr {$x + $step($side)}]]
        }
    }
    if {$shield ne "" && [dict exists $sides $shield] && [dict get $sides $shield] eq "B"} {
        fail "mosArray $name: the shield net $shield takes one side"
    }
    set bothStraps {}
    dict for {net vs} $tracks {
        set ys {}
        set byy {}
        foreach v $vs {
            lassign $v ty tx
            dict lappend byy $ty $tx
            lappend ys $ty
        }
        set ends [dict get $strapX $net]
        dict for {ty xs} $byy {
            set x1 [expr {([dict exists $ends L] ? [dict get $ends L] : [tcl::mathfunc::min {*}$xs]) - $hp}]
            set x2 [expr {([dict exists $ends R] ? [dict get $ends R] : [tcl::mathfunc::max {*}$xs]) + $hp}]
            dict lappend trackRects $net [wire m2 $tw $x1 $ty $x2 $ty]
            dict for {side x} $ends { via m2 m3 $x $ty }
        }
        set y1 [tcl::mathfunc::min {*}$ys]; set y2 [tcl::mathfunc::max {*}$ys]
        dict for {side x} $ends {
            set s [wire m3 $tw $x $y1 $x $y2]
            if {$side eq "L" && [dict exists $ends R]} { dict set bothStraps $net $s } else { dict set straps $net $s }
            set bbox [union $bbox $s]
        }
    }
    # shield tracks: from the outer end of the row's gate tracks (or the
    # row's left end) to the shield net's strap
    set shields {}
    if {$shield ne ""} {
        set x [dict values [dict get $strapX $shield]]
        set ys {}
        foreach sr $shieldRows {
            lassign $sr sy rowG rl
            set lo [tcl::mathfunc::min {*}$sy]; set hi [tcl::mathfunc::max {*}$sy]
            set left [expr {min($rl, $x) - $hp}]; set right [expr {max($rl, $x) + $hp}]
            foreach n $rowG {
                foreach r [dict get $trackRects $n] {
                    lassign [center $r] -  ty
                    if {$ty < $lo || $ty > $hi} continue
                    set left [expr {min($left, [lindex $r 0])}]; set right [expr {max($right, [lindex $r 2])}]
                }
            }
            if {[dict get $sides $shield] eq "R"} { set right [expr {$x + $hp}] } else { set left [expr {$x - $hp}] }
            foreach y $sy {
                lappend shields [list [wire m2 $tw $left $y $right $y] $rowG]
                via m2 m3 $x $y
                lappend ys $y
            }
        }
        set s [wire m3 $tw $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]]
        if {[dict exists $straps $shield]} { set s [union $s [dict get $straps $shield]] }
        dict set straps $shield $s
        set bbox [union $bbox $s]
        foreach r $shields { set bbox [union $bbox [lindex $r 0]] }
    }
    set bbox [union $bbox [list $xmin [dict get $o -y] $xmax $ycur]]
    dict create name $name bbox $bbox straps $straps bothStraps $bothStraps sides $sides tracks $trackRects shields $shields \
        ties $ties units $units dummies $dummies type [lindex $types 0]
}

# A MOS dict (mos) with its instance moved by dx in x.
proc prawn::layout::shiftMos {u dx} {
    if {$dx == 0} { return $u }
    select cell [dict get $u inst]
    move [fmt $dx]um 0um
    select clear
    # the lambda runs in this namespace: Magic has a command snap too
    set sh {{r dx} {lassign $r a b c d; list [snap [expr {$a+$dx}]] $b [snap [expr {$c+$dx}]] $d} ::prawn::layout}
    dict set u bbox [apply $sh [dict get $u bbox] $dx]
    dict set u diff [apply $sh [dict get $u diff] $dx]
    dict set u gate [lmap g [dict get $u gate] {apply $sh $g $dx}]
    dict set u sd [lmap c [dict get $u sd] {list [lindex $c 0] [apply $sh [lindex $c 1] $dx]}]
    return $u
}

# A dummy's gate, drain and source joined: one Metal1 plate from the
# tops of its diffusion columns over its gate contact.
proc prawn::layout::tieDummy {u} {
    set cols [lmap c [dict get $u sd] {lindex $c 1}]
    set cb [bboxOf $cols]
    set gb [bboxOf [dict get $u gate]]
    lassign $cb c1 c2 c3 c4
    lassign $gb g1 g2 g3 g4
    # from 0.2 below the columns' tops: the plate overlaps each column's
    # Metal1 by more than the M1.a width 0.16 (one shape, no notch)
    rect m1 [list [expr {min($c1,$g1)}] [expr {$c4 - 0.2}] [expr {max($c3,$g3)}] $g4]
}

# A row: mosArray with one row (e.g. {ABBA}).
proc prawn::layout::mosRow {name devs pattern args} {
    mosArray $name $devs [list $pattern] {*}$args
}

# A common-centroid matched pair over two rows, cross-coupled:
#     top row     A B B A
#     bottom row  B A A B
# Each device is four equal units of nf/4 fingers: both devices have
# their centroid at the array's centre in x and in y, and each sees the
# same neighbours. devA, devB: {type w l nf g d s} as mosArray's.
proc prawn::layout::ccPair {name devA devB args} {
    mosArray $name [dict create A $devA B $devB] {ABBA BAAB} {*}$args
}

# Primitive 3: a guard ring around the rectangle hole {x1 y1 x2 y2}:
# kind p: a p+ substrate-tap ring (Magic psd/psc) for NMOS; kind n: an
# n+ tap ring (nsd/nsc) in an NWell that covers the ring and all of the
# hole, for PMOS. The tap diffusion is a closed loop, contacts run along
# each side (not in the corners), and a closed Metal1 ring lies over it;
# a pin with the net's name sits on the bottom side (ispin 0: none, for a
# ring on a net that is no port of the cell). band 1 (kind n): the NWell
# only under the ring, 0.4 each side of it (a closed well band around a
# hole that holds NMOS too). Returns a dict:
# kind, net, hole, outer, sides (the four Metal1 rects: bottom top left
# right).
proc prawn::layout::tapRing {kind hole net {width {}} {ispin 1} {band 0}} {
    variable ring; variable nwellEncl
    if {$kind ni {p n}} { fail "tapRing: kind must be p or n, not '$kind'" }
    if {$width eq ""} { set width [dict get $ring width] }
    lassign [norm $hole] x1 y1 x2 y2
    if {$x2-$x1 < 1 || $y2-$y1 < 1} { fail "tapRing $net: hole smaller than 1 um" }
    set outer [grow [list $x1 $y1 $x2 $y2] $width]
    lassign $outer X1 Y1 X2 Y2
    set sides [list \
        [list $X1 $Y1 $X2 $y1] [list $X1 $y2 $X2 $Y2] \
        [list $X1 $y1 $x1 $y2] [list $x2 $y1 $X2 $y2]]
    lassign [expr {$kind eq "p" ? {psd psc} : {nsd nsc}}] diff cont
    if {$kind eq "n" && !$band} { rect nwell [grow $outer $nwellEncl] }
    if {$kind eq "n" && $band} {
        foreach sd $sides { rect nwell [grow $sd $nwellEncl] }
    }
    foreach s $sides { rect $diff $s }
    # contact strips: centred across the ring, none in the corners; the
    # horizontal strips end 0.16 inside the hole's width, so that the
    # strips of two sides stay Cnt.b 0.18 apart as contact areas (Magic's
    # check), not only as the cuts cifout places in them (KLayout's)
    set e [expr {($width - [dict get $ring cont])/2.0}]
    set c [dict get $ring cont]
    foreach s [list \
        [list [expr {$x1+$c}] [expr {$Y1+$e}] [expr {$x2-$c}] [expr {$y1-$e}]] \
        [list [expr {$x1+$c}] [expr {$y2+$e}] [expr {$x2-$c}] [expr {$Y2-$e}]] \
        [list [expr {$X1+$e}] $y1 [expr {$x1-$e}] $y2] [list [expr {$x2+$e}] $y1 [expr {$X2-$e}] $y2]] {
        rect $cont $s
    }
    foreach s $sides { rect m1 $s }
    set mid [expr {($x1+$x2)/2.0}]
    if {$ispin} { pin $net m1 [list [expr {$mid-0.1}] $Y1 [expr {$mid+0.1}] $y1] }
    dict create kind $kind net $net hole [list $x1 $y1 $x2 $y2] outer $outer sides $sides
}

# A ring around an array (or any bbox) with a clearance (um); ispin as
# tapRing's.
proc prawn::layout::ringAround {kind bbox net {clear 1.0} {ispin 1}} {
    tapRing $kind [grow $bbox $clear] $net {} $ispin
}

# Join a point (a dummy's tie) to the ring in Metal1, straight left or
# right to the nearer vertical side.
proc prawn::layout::tieToRing {ring pt {width 0.26}} {
    # width 0.26: the dummy column's Metal1 width (M1.a 0.16)
    lassign $pt x y
    lassign [dict get $ring hole] x1 y1 x2 y2
    set to [expr {$x - $x1 < $x2 - $x ? $x1 : $x2}]
    wire m1 $width $x $y $to $y
}

# Join a net's Metal3 strap to the ring (a supply net that is also the
# rail): the strap runs on to the nearer horizontal side, where a via
# stack goes down to the ring's Metal1.
proc prawn::layout::strapToRing {ring strap {width 0.3}} {
    # width 0.3: the straps' width (Mn.a 0.20)
    lassign [center $strap] x y
    lassign $strap s1 s2 s3 s4
    lassign [dict get $ring hole] x1 y1 x2 y2
    lassign [dict get $ring outer] X1 Y1 X2 Y2
    if {$s2 - $y1 < $y2 - $s4} {
        set ty [expr {($Y1+$y1)/2.0}]; set from $s2
    } else {
        set ty [expr {($Y2+$y2)/2.0}]; set from $s4
    }
    wire m3 $width $x $from $x $ty
    via m1 m3 $x $ty
}

# Primitive 4: an rppd resistor from the kit's generator (straight body,
# no guard ring of its own, no vias), lower-left at x y, body vertical.
# Magic's GDS of it lacks GatPoly and EXTBlock under the body, so the
# KLayout LVS would drop it: fixGds adds them after the GDS is written
# (signoff-notes items 9, 12). The generator's end contacts are ContBar
# with Metal1 short of CntB.h1 (Metal1 enclosure of ContBar 0.05): a
# Metal1 rect 0.05 around each contact is painted here.
# Returns a dict: bbox, a (top terminal Metal1), b (bottom terminal
# Metal1), body, w, l.
proc prawn::layout::rppd {inst x y w l} {
    foreach {k v} [list w $w l $l] {
        if {![string is double -strict $v] || $v <= 0} { fail "rppd $inst: $k must be a positive number" }
    }
    # Rppd.a: GatPoly width 0.50 at least
    if {$w < 0.5} { fail "rppd $inst: w $w under the minimum 0.5 (Rppd.a)" }
    lassign [kitCell rppd $inst $x $y w $w l $l guard 0 vias 0 doports 0 snake 0 nx 1 m 1] cell paint cb
    set conts [lsort -real -index 1 [dict get $paint polycont]]
    set m1 {}
    foreach c $conts {
        # CntB.h1: Metal1 enclosure of ContBar 0.05
        lappend m1 [rect m1 [place [grow $c 0.05] $cb $x $y N]]
    }
    set body [place [bboxOf [dict get $paint ppolyres]] $cb $x $y N]
    dict create inst $inst cell $cell bbox [place $cb $cb $x $y N] b [lindex $m1 0] a [lindex $m1 end] \
        body $body w $w l $l
}

# Primitive 5: a cap_cmim unit from the kit's generator (one unit, no
# ports), lower-left at x y. Bottom plate: the Metal5 around the MIM;
# top plate: TopMetal1 over the Vmim array. Returns a dict: bbox, bot
# (Metal5 rect), top (TopMetal1 rect), mim, w, l.
proc prawn::layout::mim {inst x y w l} {
    foreach {k v} [list w $w l $l] {
        if {![string is double -strict $v] || $v < 2 || $v > 30} { fail "mim $inst: $k must lie in 2..30 um (the generator's range)" }
    }
    lassign [kitCell cap_cmim $inst $x $y w $w l $l nx 1 ny 1 doports 0] cell paint cb
    dict create inst $inst cell $cell bbox [place $cb $cb $x $y N] \
        bot [place [bboxOf [dict get $paint metal5]] $cb $x $y N] \
        top [place [bboxOf [concat [layerRects $paint metal6] [layerRects $paint mimcapcontact]]] $cb $x $y N] \
        mim [place [bboxOf [concat [dict get $paint mimcap] [dict get $paint mimcapcontact]]] $cb $x $y N] w $w l $l
}

# Primitive 6: a dantenna (n+ diffusion to substrate: the kit's antenna
# diode) from the kit's generator, lower-left of its bounding box at x y:
# the n+ square w x l under the diode recognition layer (the kit's LVS
# extracts it as dantenna with A and P, its DRC counts it as a
# protection diode), its contacts with Metal1 and a Via1 to a Metal2
# pad (the cathode), and the generator's own p+ substrate ring with
# Metal1 around it (the anode: the substrate, vss). Returns a dict: bbox,
# cathode (the Metal2 pad), ring (the ring's Metal1 outline), w, l.
proc prawn::layout::dantenna {inst x y w l} {
    foreach {k v} [list w $w l $l] {
        # the generator's minimum (lmin, wmin)
        if {![string is double -strict $v] || $v < 0.45} { fail "dantenna $inst: $k must be a number of at least 0.45 um" }
    }
    # the cell's extent holds Magic's pwell (no mask layer) too
    lassign [kitCell dantenna $inst $x $y w $w l $l nx 1 ny 1 doports 0] cell paint cb
    moveTo $inst $x $y
    dict create inst $inst cell $cell bbox [place $cb $cb $x $y N] \
        cathode [place [bboxOf [layerRects $paint metal2]] $cb $x $y N] \
        ring [place [bboxOf [layerRects $paint metal1]] $cb $x $y N] w $w l $l
}

# A symmetric MIM pair: two units side by side, gap um apart (bottom
# plates; MIM.b keeps MIMs 0.6 apart, Mn.f Metal5 0.6 at widths over
# 10 um), mirror images about the vertical line between them: each top
# plate's TopMetal1 strap leaves outward (A left, B right), each bottom
# plate's Metal5 strap leaves downward. Units stay apart: abutting units
# sharing a plate are not extracted (signoff-notes item 11).
# Returns a dict: A, B (the mim dicts, each with tstrap and bstrap, the
# far end rects of its straps), bbox.
proc prawn::layout::mimPair {name x y w l {gap 1.0} {reach 3.0}} {
    # TM1.a: TopMetal1 width 1.64
    set tw 1.64
    # Mn.f: Metal5 space 0.6 where both plates are over 10 um wide and run
    # side by side over 10 um; kept for every size
    if {$gap < 0.6} { fail "mimPair $name: gap $gap under 0.6 um between the bottom plates (Mn.f)" }
    set a [mim ${name}_A [expr {$x + $reach}] $y $w $l]
    lassign [dict get $a bbox] a1 a2 a3 a4
    set b [mim ${name}_B [snap [expr {$a3 + $gap}]] $y $w $l]
    set out [dict create]
    foreach k {A B} d [list $a $b] dir {-1 1} {
        lassign [dict get $d top] t1 t2 t3 t4
        lassign [dict get $d bot] b1 b2 b3 b4
        set ty [snap [expr {($t2+$t4)/2.0}]]
        set tx [expr {$dir < 0 ? $t1 + $tw/2.0 : $t3 - $tw/2.0}]
        set tend [snap [expr {$dir < 0 ? $b1 - $reach + $tw/2.0 : $b3 + $reach - $tw/2.0}]]
        dict set d tstrap [wire m6 $tw $tx $ty $tend $ty]
        set bx [snap [expr {($b1+$b3)/2.0}]]
        # bottom strap 1.0 wide: over Mn.a 0.20 with room for a via stack
        dict set d bstrap [wire m5 1.0 $bx $b2 $bx [expr {$b2 - $reach}]]
        dict set out $k $d
    }
    set bb ""
    foreach k {A B} { foreach r [list [dict get $out $k bbox] [dict get $out $k tstrap] [dict get $out $k bstrap]] { set bb [union $bb $r] } }
    dict set out bbox $bb
    return $out
}

# Route between two points on straps of metal `from` (e.g. two Metal3
# straps): up or down on vlayer to height ychan, across on hlayer, then
# on vlayer to the second point; via stacks at the ends and the corners.
# Vertical and horizontal runs on two layers never short where two such
# routes cross. Returns the list of wire rects.
proc prawn::layout::route {from x1 y1 x2 y2 ychan {vlayer m4} {hlayer m5} {width 0.3}} {
    # width 0.3 (Mn.a 0.20): the via pads (0.29) sit inside it
    set out {}
    via $from $vlayer $x1 $y1
    via $from $vlayer $x2 $y2
    lappend out [wire $vlayer $width $x1 $y1 $x1 $ychan]
    lappend out [wire $vlayer $width $x2 $ychan $x2 $y2]
    via $vlayer $hlayer $x1 $ychan
    via $vlayer $hlayer $x2 $ychan
    lappend out [wire $hlayer $width $x1 $ychan $x2 $ychan]
    return $out
}

# ---------------------------------------------------------------- tclsh side
# These run in PRAWN (plain tclsh): every tool run goes through prawn::sim.

# Run a Magic generator script that draws cell top; write dir/top.gds.
# The driver deck sources this file, then the script, inside a catch; it
# writes the GDS under a temporary name and a marker only when all went
# well, so a failed run leaves no GDS. With drc 1 it also runs Magic's
# own DRC (style drc(full)) on the cell and writes dir/top.magicdrc: one
# line per rule, "COUNT<tab>rule text"; and the same for the cell
# flattened (after the GDS is written) in dir/top.magicdrc.flat. vars: global variables the script
# reads (name value ...; a variant such as a planted fault). Returns the
# GDS path.
proc prawn::layout::runMagic {script top dir {drc 0} {vars {}}} {
    variable here
    if {![file readable $script]} { fail "layout: no generator script $script" }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $top]} { fail "layout: bad cell name '$top'" }
    if {[catch {llength $vars} n] || $n % 2} { fail "layout: variables must be name value pairs, not '$vars'" }
    file mkdir $dir
    set gds [file join $dir $top.gds]
    set tmp [file join $dir ${top}_tmp]
    foreach f [list $gds $tmp.gds [file join $dir $top.ok] [file join $dir $top.magicdrc] [file join $dir $top.magicdrc.flat]] { file delete -force $f }
    set deck [file join $dir ${top}_run.tcl]
    prawn::util::writeAtomic $deck [string map [list @LAYOUT@ [list [file join $here layout.tcl]] \
        @SCRIPT@ [list [file normalize $script]] @TOP@ $top @TMP@ [list $tmp] @DRC@ $drc \
        @OK@ [list [file join $dir $top.ok]] @MDRC@ [list [file join $dir $top.magicdrc]] @VARS@ [list $vars]] {
# written by prawn::layout::runMagic
if {[catch {
    foreach {k v} @VARS@ { set ::$k $v }
    source @LAYOUT@
    source @SCRIPT@
    load @TOP@
    select top cell
    # extract nothing before GDS (signoff-notes item 10): GDS only
    # the extension given: Magic appends .gds only to a path without a dot
    # anywhere (a folder such as run_1.5 made it write opamp_tmp bare)
    gds write @TMP@.gds
    if {@DRC@} {
        drc style drc(full)
        drc check
        drc catchup
        set f [open @MDRC@ w]
        foreach {why boxes} [drc listall why] { puts $f "[llength $boxes]\t$why" }
        close $f
        # the same cell flattened: what Magic's hierarchical check adds
        flatten @TOP@_flat
        load @TOP@_flat
        drc check
        drc catchup
        set f [open @MDRC@.flat w]
        foreach {why boxes} [drc listall why] { puts $f "[llength $boxes]\t$why" }
        close $f
    }
    close [open @OK@ w]
} err]} {
    puts stderr "PRAWN-LAYOUT-ERROR: $err"
    puts stderr $::errorInfo
}
quit -noprompt
}]
    prawn::sim::run $dir $deck magic
    if {![file exists [file join $dir $top.ok]] || ![file exists $tmp.gds]} {
        set log [prawn::sim::log $dir magic]
        set why ""
        if {[file readable $log]} { regexp -line {PRAWN-LAYOUT-ERROR: (.*)$} [prawn::util::slurp $log] -> why }
        if {$why ne ""} { set why ": $why" }
        fail "layout: Magic run of [file tail $script] failed$why (log $log)"
    }
    file rename -force $tmp.gds $gds
    return $gds
}

# Run a table-driven generator SCRIPT (runMagic) that reads ::devfile
# (written here: DIR/TOP_devices.tcl holding DEVTEXT) and writes its
# layout's map to ::mapfile (DIR/TOP.map). Returns {gds map}.
proc prawn::layout::runMapped {script top dir devText {drc 0} {vars {}}} {
    file mkdir $dir
    set dir [file normalize $dir]
    set devfile [file join $dir ${top}_devices.tcl]
    prawn::util::writeAtomic $devfile $devText
    set mapfile [file join $dir $top.map]
    file delete $mapfile
    set gds [runMagic $script $top $dir $drc [concat [list devfile $devfile mapfile $mapfile] $vars]]
    if {![file exists $mapfile]} { fail "layout: [file tail $script] wrote no map $mapfile" }
    list $gds [prawn::util::slurp $mapfile]
}

# Magic's DRC counts written by runMagic: dict rule-text -> count (flat 1:
# those of the flattened cell).
proc prawn::layout::magicDrc {dir top {flat 0}} {
    set f [file join $dir $top.magicdrc[expr {$flat ? ".flat" : ""}]]
    if {![file readable $f]} { fail "layout: no Magic DRC results $f" }
    set out {}
    foreach line [split [string trim [prawn::util::slurp $f]] \n] {
        if {$line eq ""} continue
        lassign [split $line \t] n why
        dict incr out $why $n
    }
    return $out
}

# Run one of this folder's KLayout Python scripts where it lies, in run
# folder dir, with args; returns its printout. Fails with the log's last
# line when the script fails.
proc prawn::layout::klayoutScript {name dir args} {
    variable here
    file mkdir $dir
    set ok [prawn::sim::run $dir [file join $here $name] klayout $args]
    set log [prawn::sim::log $dir klayout]
    set out [expr {[file readable $log] ? [prawn::util::slurp $log] : ""}]
    if {!$ok} {
        fail "layout: $name failed: [lindex [split [string trim $out] \n] end] (log $log)"
    }
    return $out
}

# A GDS of one cell CELL drawn from a file of boxes (one a line: layer
# datatype x1 y1 x2 y2 in um; # comments): a test cell handed over as
# boxes, written to OUT through gdsedit.py. Returns OUT.
proc prawn::layout::boxesGds {boxes cell out dir} {
    if {![file readable $boxes]} { fail "layout: no box file $boxes" }
    set ops {}
    foreach line [split [prawn::util::slurp $boxes] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] != 6 || ![string is integer -strict [lindex $w 0]] || ![string is integer -strict [lindex $w 1]]
            || [llength [lmap v [lrange $w 2 end] {expr {[string is double -strict $v] ? $v : [continue]}}]] != 4} {
            fail "layout: $boxes: not a box line (layer datatype x1 y1 x2 y2): '$line'"
        }
        lassign $w l d x1 y1 x2 y2
        lappend ops "add $l/$d $x1 $y1 $x2 $y2"
    }
    if {![llength $ops]} { fail "layout: $boxes holds no box" }
    file mkdir [file dirname $out]
    prawn::opamplayout::editGds new:$cell $out $dir $ops
    return $out
}

# The rppd repair (gdsfix.py) of a Magic GDS: writes out (may equal in);
# returns the number of rppd bodies given GatPoly and EXTBlock.
proc prawn::layout::fixGds {in out dir} {
    if {![file readable $in]} { fail "layout: no GDS $in" }
    set text [klayoutScript gdsfix.py $dir [file normalize $in] [file normalize $out]]
    if {![regexp -line {^done (\d+)$} $text -> n]} { fail "layout: gdsfix.py gave no count (log [prawn::sim::log $dir klayout])" }
    return $n
}

# The guard-ring check (ringcheck.py) of a GDS. Returns a dict: pass
# (1/0), rings (list of dicts: kind net closed contacts m1closed wellok
# bbox), devices (list of dicts: type fingers bbox ring), problems (list
# of lines naming each ring or device at fault).
proc prawn::layout::ringCheck {gds top dir} {
    if {![file readable $gds]} { fail "layout: no GDS $gds" }
    set text [klayoutScript ringcheck.py $dir [file normalize $gds] $top]
    set rings {}; set devices {}; set problems {}; set verdict ""
    foreach line [split $text \n] {
        switch -regexp -matchvar m -- $line {
            {^ring (\d+) kind (\S+) net (\S+) closed (\d) contacts (\d+) m1closed (\d) wellok (\S+) bbox (.*)$} {
                lappend rings [dict create id [lindex $m 1] kind [lindex $m 2] net [lindex $m 3] closed [lindex $m 4] \
                    contacts [lindex $m 5] m1closed [lindex $m 6] wellok [lindex $m 7] bbox [lindex $m 8]]
            }
            {^device (\d+) type (\S+) fingers (\d+) bbox (.*) ring (\S+)$} {
                lappend devices [dict create id [lindex $m 1] type [lindex $m 2] fingers [lindex $m 3] \
                    bbox [lindex $m 4] ring [lindex $m 5]]
            }
            {^problem (.*)$} { lappend problems [lindex $m 1] }
            {^verdict (\S+)$} { set verdict [lindex $m 1] }
        }
    }
    if {$verdict eq ""} { fail "layout: ringcheck.py gave no verdict (log [prawn::sim::log $dir klayout])" }
    dict create pass [expr {$verdict eq "pass"}] rings $rings devices $devices problems $problems
}
