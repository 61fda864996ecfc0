# Table-driven block layout, drawn in Magic with the prawn::layout
# primitives: MOS groups (rows of units with dummies in a guard ring)
# stacked on the vertical axis x = 0, passives in rows of mirrored pairs
# (or one alone on the axis), every net that joins two blocks or is a
# port on a Metal5 bus line beside them (Metal4 stubs from the
# terminals), the supplies outermost on both sides, pins at the top or
# bottom end of the bus lines. The op-amp (blocks/opamp/layout.tcl) and
# the stage's peripheral cells (blocks/stage/layout.tcl) are drawn with
# it: each gives its tables, then calls the steps of draw (its own
# shields between them). Sourced inside Magic after layout.tcl.
#
# A cell's tables (begin's dict):
#   name      the cell's name (errors say "NAME layout: ...")
#   devices   every kit device of the cell, flattened: name -> {type nets
#             ...}, MOS with wf (um per finger), nf, l; cap_cmim, rppd
#             and dantenna with w, l (um)
#   ports     the cell's pins in order
#   below     MOS groups, bottom to top, before the passives: name ->
#             {kind n|p rows {top row first ...} units {LETTER DEVICE ...}
#             near {LETTERS split near} shield NET ?ring NET?
#             ?alternate 1? ?mirror 1?} (mosArray's options); kind n:
#             NMOS in a p+ ring on vss, kind p: PMOS in an n-well ring on
#             ring (default vdd: the devices' body, a bootstrap's well on
#             its own node too)
#   above     groups after the passives (and after a gap of `wall`, where
#             the op-amp draws its clock wall)
#   passives  rows bottom to top, each a list of pairs {A B} (A left of
#             the axis, B its mirror image right) or of one {X} on the
#             axis: cap_cmim, rppd or dantenna
#   pairs     the two halves' twin nets {A B}: A's strap and bus line
#             left, B's right at the mirrored place
#   shared    nets of both halves: {L {...} R {...} ?B {...}?}, inner to
#             outer; a B net has a strap on both sides of each group, at
#             mirrored places next to the pairs, its tracks running from
#             one to the other (its bus line right), so that it couples
#             alike to the two halves (a comparator's tail node)
#   default   side of a net no table names (L or R; "" refuses it)
#   supplies  the ring nets with a bus line on both sides, outermost
#   direct    nets the cell routes itself (the op-amp's shielded inputs)
#   pinEdge   {top {...} bottom {...}}: the edge each port's bus line
#             runs to (a port named by neither: top)
#   busShield 1: a vss line between every two bus columns (optional)
#   geom      geometry (um), see the op-amp's generator for each value's
#             rule: gap clear axis capgap pairgap port busgap pitch w
#             supw supgap wall edge inroute stubw supstub
namespace eval prawn::blockgen {
    namespace import ::prawn::layout::*
    namespace export reg rwire rvia freeY surplus checkTables placeGroups placePassives groupTerminals \
        bus ringsToSupplies pins mapOut
    # the cell's tables (begin), the drawing's state (groups, passives,
    # terminals, bus lines, pins, shields, edges), and the Metal shapes of
    # the routing per layer with their nets: a new one that comes too
    # near another net's is an error here, not a DRC marker
    variable C {}
    variable S {}
    variable drawn {}
}

# Start a cell: its tables (see the head of this file); clears the state.
proc prawn::blockgen::begin {tables} {
    variable C; variable S; variable drawn
    set C [dict merge {below {} above {} passives {} pairs {} shared {L {} R {}} default {} supplies {vdd vss} busShield 0
        direct {} pinEdge {top {} bottom {}}} $tables]
    foreach k {name devices ports geom} {
        if {![dict exists $C $k]} { fail "block layout: no '$k' in the tables" }
    }
    set S [dict create groups {} pas {} term {} pins {} shields {}]
    set drawn {}
}

proc prawn::blockgen::t {k} { variable C; dict get $C $k }
proc prawn::blockgen::g {k} { variable C; dict get $C geom $k }
proc prawn::blockgen::cfail {msg} { fail "[t name] layout: $msg" }

# A device of the design, by its flattened name; the layout refuses a
# design whose topology lacks one the tables place.
proc prawn::blockgen::dev {name} {
    variable C
    if {![dict exists $C devices $name]} { cfail "the design has no device '$name' (the layout's tables place it)" }
    dict get $C devices $name
}

# Side of a net: L or R.
proc prawn::blockgen::side {net} {
    foreach p [t pairs] {
        if {$net eq [lindex $p 0]} { return L }
        if {$net eq [lindex $p 1]} { return R }
    }
    foreach s {L R} { if {$net in [dict get [t shared] $s]} { return $s } }
    if {$net in [both]} { return R }
    if {$net in [t supplies]} { return R }
    if {[t default] ne ""} { return [t default] }
    cfail "net '$net' has no side in the layout's tables"
}

# The nets strapped on both sides (shared B).
proc prawn::blockgen::both {} {
    expr {[dict exists [t shared] B] ? [dict get [t shared] B] : {}}
}

# The twin of a net of one half ("" for a shared net).
proc prawn::blockgen::twin {net} {
    foreach p [t pairs] {
        set i [lsearch -exact $p $net]
        if {$i >= 0} { return [lindex $p [expr {1-$i}]] }
    }
    return ""
}

# Order key of a net for straps and bus lines: pairs first (in the pairs'
# order, the same on both sides), then shared nets (a net no table names,
# a supply or one of the default side, before them), then the direct ones
# (outermost: nothing crosses their way out); ties by name.
proc prawn::blockgen::order {net} {
    set direct [t direct]
    if {$net in $direct} { return [list 2 [lsearch $direct $net] $net] }
    set i 0
    foreach p [t pairs] {
        if {$net in $p} { return [list 0 $i $net] }
        incr i
    }
    return [list 1 [lsearch [concat [both] [dict get [t shared] L] [dict get [t shared] R]] $net] $net]
}
proc prawn::blockgen::byOrder {nets} {
    lsort -command {apply {{a b} {
        lassign [prawn::blockgen::order $a] ca ia na; lassign [prawn::blockgen::order $b] cb ib nb
        expr {$ca != $cb ? $ca - $cb : ($ia != $ib ? $ia - $ib : [string compare $na $nb])}
    }}} $nets
}

# The straps of a group's nets, inner to outer on each side: {left
# right}. Pairs first, each A net left at the same place as its B twin
# right (a place kept empty where a twin is absent), then the shared nets
# of each side, then the direct nets, again at mirrored places: the two
# halves' straps mirror about the axis.
proc prawn::blockgen::strapOrder {nets} {
    set direct [t direct]
    set left {}; set right {}
    foreach p [t pairs] {
        lassign $p a b
        if {$a in $direct || ($a ni $nets && $b ni $nets)} continue
        lappend left [expr {$a in $nets ? $a : "-"}]
        lappend right [expr {$b in $nets ? $b : "-"}]
    }
    # the nets of both sides next, at mirrored places
    set bn [byOrder [lmap n $nets {expr {$n in [both] ? $n : [continue]}}]]
    if {[llength $bn]} {
        while {[llength $left] < [llength $right]} { lappend left - }
        while {[llength $right] < [llength $left]} { lappend right - }
        lappend left {*}$bn; lappend right {*}$bn
    }
    foreach s {L R} {
        set sh($s) [byOrder [lmap n $nets {expr {[side $n] eq $s && [twin $n] eq "" && $n ni $direct && $n ni $bn ? $n : [continue]}}]]
    }
    lappend left {*}$sh(L); lappend right {*}$sh(R)
    while {[llength $left] < [llength $right]} { lappend left - }
    while {[llength $right] < [llength $left]} { lappend right - }
    foreach p [t pairs] {
        lassign $p a b
        if {$a ni $direct || ($a ni $nets && $b ni $nets)} continue
        lappend left [expr {$a in $nets ? $a : "-"}]
        lappend right [expr {$b in $nets ? $b : "-"}]
    }
    list $left $right
}

# Record a routing shape; refuse it when it comes within the layer's
# space of another net's shape on the same layer.
proc prawn::blockgen::reg {layer net r} {
    variable drawn
    # Mn.b 0.21 (M1.b 0.18), with 0.04 kept for Mn.e beside wide lines
    set s 0.25
    set rr [norm $r]
    if {[dict exists $drawn $layer]} {
        foreach e [dict get $drawn $layer] {
            lassign $e n q
            if {$n ne $net && [touch [grow $rr [expr {$s - 0.001}]] $q]} {
                cfail "$layer of $net at [join $rr { }] comes within $s um of $n at [join $q { }]"
            }
        }
    }
    dict lappend drawn $layer [list $net $rr]
    return $rr
}

# A wire and a via stack, both recorded.
proc prawn::blockgen::rwire {layer net width args} {
    reg $layer $net [wire $layer $width {*}$args]
}
proc prawn::blockgen::rvia {from to net x y {w 0} {h 0}} {
    set pads [via $from $to $x $y $w $h]
    dict for {m r} $pads { if {$m ni {m1}} { reg $m $net $r } }
    return $pads
}

# A device split near with fewer fingers than its units in the rows (a
# replica of one finger where the pattern places it twice): its last
# units in pattern order (top row first, left to right) become units of
# a dummy device (letters 0, 1, ...: one a device), one finger of its w
# and l each, every terminal on the ring's net rnet, so that every row
# keeps its pattern's geometry. Returns {devs rows}.
proc prawn::blockgen::surplus {devs rows rnet} {
    set k 0
    dict for {c d} $devs {
        set extra 0
        set z [string index 0123456789 $k]
        set n [llength [regexp -all -inline $c [join $rows ""]]]
        set cut [expr {[dict get $d split] eq "near" ? $n - [dict get $d nf] : 0}]
        if {$cut <= 0} continue
        # the last cut units of c: from the end of the pattern backwards
        for {set ri [expr {[llength $rows]-1}]} {$ri >= 0 && $cut > 0} {incr ri -1} {
            set r [lindex $rows $ri]
            for {set i [expr {[string length $r]-1}]} {$i >= 0 && $cut > 0} {incr i -1} {
                if {[string index $r $i] eq $c} { set r [string replace $r $i $i $z]; incr cut -1; incr extra }
            }
            lset rows $ri $r
        }
        dict set devs $z [dict create type [dict get $d type] w [dict get $d w] l [dict get $d l] nf $extra \
            g $rnet d $rnet s $rnet split exact]
        incr k
    }
    list $devs $rows
}

# One MOS group: its array centred on the axis with its ring's outline
# starting at y; dummies tied to the ring, the ring's net's straps
# strapped to it. The ring's net: vss for NMOS (the substrate), the
# group's ring (default vdd) for PMOS, which every device's body must
# be; the ring is a pin only when its net is a port of the cell.
# Returns the group dict (array, ring, kind, net).
proc prawn::blockgen::group {name spec y} {
    set kind [dict get $spec kind]
    set type [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set rnet [expr {$kind eq "n" ? "vss" : ([dict exists $spec ring] ? [dict get $spec ring] : "vdd")}]
    set devs {}
    set nets {}
    foreach {letter name0} [dict get $spec units] {
        set d [dev $name0]
        if {[dict get $d type] ne $type} { cfail "$name0 is [dict get $d type], group $name holds $type" }
        lassign [dict get $d nets] dn gn sn bn
        if {$bn ne $rnet} { cfail "$name0 has its body on $bn, its ring is on $rnet" }
        set u [dict create type $type w [dict get $d wf] l [dict get $d l] nf [dict get $d nf] g $gn d $dn s $sn \
            split [expr {$letter in [dict get $spec near] ? "near" : "exact"}]]
        dict set devs $letter $u
        lappend nets $gn $dn $sn
    }
    lassign [surplus $devs [dict get $spec rows] $rnet] devs rows
    if {[llength [dict keys $devs {[0-9]}]]} { lappend nets $rnet }
    set shield [dict get $spec shield]
    lassign [strapOrder [lsort -unique [concat $nets $shield]]] left right
    # the array first at a trial height, to learn its size: it is drawn
    # once, where its ring's outline starts at y
    set rw [expr {[dict get $::prawn::layout::ring width] + [g clear]}]
    set a [mosArray $name $devs $rows -centre 0 -y [expr {$y + $rw}] \
        -straps [list left $left right $right] -shield $shield \
        -alternate [expr {[dict exists $spec alternate] && [dict get $spec alternate]}] \
        -mirror [expr {[dict exists $spec mirror] && [dict get $spec mirror]}]]
    # NMOS in a p+ substrate-tap ring, PMOS in an n+ ring in its well
    set r [ringAround [expr {$kind eq "n" ? "p" : "n"}] [dict get $a bbox] $rnet [g clear] [expr {$rnet in [t ports]}]]
    foreach tie [dict get $a ties] { tieToRing $r $tie }
    # the ring's net: sources and shield tracks go straight to it
    if {[dict exists $a straps $rnet]} { strapToRing $r [dict get $a straps $rnet] }
    dict create name $name kind $kind net $rnet array $a ring $r
}

# The lowest height from y up that keeps a stub pitch from every height
# of used (the Metal4 stubs of the row's inner pairs pass there).
proc prawn::blockgen::freeY {y used} {
    set y [snap $y]
    set moved 1
    while {$moved} {
        set moved 0
        foreach u $used {
            if {abs($y - $u) < [g pitch] - 1e-6} { set y [snap [expr {$u + [g pitch]}]]; set moved 1 }
        }
    }
    return $y
}

# A passive at x y (lower-left), its two terminals brought out to Metal4
# ports beyond the edge on its side (dir -1: left, 1: right). A cap's
# terminals take the lowest heights that keep a stub pitch from the
# heights in used (the inner pairs' stubs, which pass under it); an
# rppd's are where its contacts lie, and must be clear of used; a
# dantenna has one, its cathode, where it lies (its anode the substrate).
# Returns {bbox ports {{net x y} ...} dev}.
proc prawn::blockgen::passive {name x y dir {used {}}} {
    set d [dev $name]
    set nets [dict get $d nets]
    set out [expr {[g port]}]
    switch -- [dict get $d type] {
        cap_cmim {
            set c [mim $name $x $y [dict get $d w] [dict get $d l]]
            lassign [dict get $c bbox] b1 b2 b3 b4
            lassign [dict get $c top] t1 t2 t3 t4
            set edge [expr {$dir < 0 ? $b1 : $b3}]
            set px [snap [expr {$edge + $dir*$out}]]
            # bottom plate (Metal5, second terminal): a 1.0 wide strap
            # out of the plate's side (Mn.a 0.20), Via4 down to Metal4
            set yb [freeY [expr {$b2 + 0.6}] $used]
            # from halfway between the plate's edge and the MIM's, short of
            # the MIM: kpex's LVS deck takes the Metal5 under the MIM as the
            # bottom terminal, and a strap piece there makes it two pieces
            # and no device ("btmmetal is 2, should be 1"); 0.5 beyond the
            # via as a wire's end
            lassign [dict get $c mim] m1 - m3 -
            set ein [expr {$dir < 0 ? ($b1 + $m1)/2.0 : ($b3 + $m3)/2.0}]
            reg m5 [lindex $nets 1] [rect m5 [list $ein [expr {$yb - 0.5}] [expr {$px + $dir*0.5}] [expr {$yb + 0.5}]]]
            rvia m4 m5 [lindex $nets 1] $px $yb
            # top plate (TopMetal1, first terminal): a strap 1.64 wide
            # (TM1.a) out over the plate's edge to a TopVia1 and Via4
            # stack; 1.3 above the bottom strap: its 1.0 Metal5 and the
            # 0.62 TopVia1 pad keep Mn.b 0.21
            set yt [freeY [expr {max($yb + 1.3, $t2 + 0.82)}] $used]
            if {$yt > $t4 - 0.82} { cfail "cap $name too small for its two terminal straps" }
            set tin [expr {$dir < 0 ? $t1 + 1.0 : $t3 - 1.0}]
            wire m6 1.64 $tin $yt $px $yt
            rvia m4 m6 [lindex $nets 0] $px $yt
            set ports [list [list [lindex $nets 1] $px $yb] [list [lindex $nets 0] $px $yt]]
            set bb [union [dict get $c bbox] [list [expr {$px - 0.82}] $b2 [expr {$px + 0.82}] $b4]]
        }
        rppd {
            set r [rppd $name $x $y [dict get $d w] [dict get $d l]]
            set ports {}
            foreach tm {a b} net [lrange $nets 0 1] {
                lassign [center [dict get $r $tm]] cx cy
                if {[freeY $cy $used] != [snap $cy]} { cfail "rppd $name's terminal at [snap $cy] meets an inner pair's stub (the passives table puts an rppd innermost in its row)" }
                rvia m1 m4 $net $cx $cy
                lappend ports [list $net $cx $cy]
            }
            set bb [dict get $r bbox]
        }
        dantenna {
            # the anode is the generator's p+ ring, on the substrate (vss,
            # which every NMOS group's ring ties); the cathode's Metal2 pad
            # up to Metal4 where it lies, a port there, as an rppd's
            if {[lindex $nets 0] ne "vss"} { cfail "dantenna $name has its anode on [lindex $nets 0], not on the substrate (vss)" }
            set r [dantenna $name $x $y [dict get $d w] [dict get $d l]]
            lassign [dict get $r bbox] b1 - b3 -
            if {abs(($b3 - $b1) - [passiveWidth $name]) > 0.006} { cfail "dantenna $name drawn [expr {$b3 - $b1}] um wide, not the [passiveWidth $name] um its place was given" }
            set net [lindex $nets 1]
            lassign [center [dict get $r cathode]] cx cy
            if {[freeY $cy $used] != [snap $cy]} { cfail "dantenna $name's cathode at [snap $cy] meets an inner pair's stub" }
            rvia m2 m4 $net $cx $cy
            set ports [list [list $net $cx $cy]]
            set bb [dict get $r bbox]
        }
        default { cfail "$name is no passive" }
    }
    dict create bbox $bb ports $ports dev $name
}

# Width of a passive as drawn (um): the cap's bottom plate (w + 1.2, the
# generator's Metal5 0.6 beyond the MIM), the rppd's body (w), the
# dantenna's cell (w + 1.64: the generator's p+ ring and Magic's pwell
# around it reach 0.82 beyond the diode; passive checks it as drawn).
proc prawn::blockgen::passiveWidth {name} {
    set d [dev $name]
    switch -- [dict get $d type] {
        cap_cmim { expr {[dict get $d w] + 1.2} }
        dantenna { expr {[dict get $d w] + 1.64} }
        default { dict get $d w }
    }
}

# Every device of the design placed by the tables, once.
proc prawn::blockgen::checkTables {} {
    variable C
    set placed {}
    foreach tbl [list [t below] [t above]] {
        dict for {gname spec} $tbl { foreach {l n} [dict get $spec units] { lappend placed $n } }
    }
    foreach row [t passives] { foreach p $row { lappend placed {*}$p } }
    set missing [lmap n [dict keys [t devices]] {expr {$n in $placed ? [continue] : $n}}]
    if {[llength $missing]} { cfail "the tables place no [join $missing {, }]" }
    set dup [lmap n [lsort -unique $placed] {expr {[llength [lsearch -all $placed $n]] > 1 ? $n : [continue]}}]
    if {[llength $dup]} { cfail "the tables place [join $dup {, }] twice" }
}

# Groups of table tbl from y up, one above the other; returns the height
# reached.
proc prawn::blockgen::placeGroups {tbl y} {
    variable S
    set last {}
    dict for {gname spec} $tbl {
        # NW.b1: NWells on different nets 1.8 apart (two n rings: 2.4
        # between their outlines less 0.4 of NWell beyond each leaves
        # 1.6; 0.4 more, 2.0)
        if {[dict get $spec kind] eq "p" && [llength $last] && [lindex $last 0] eq "p" \
                && [lindex $last 1] ne [expr {[dict exists $spec ring] ? [dict get $spec ring] : "vdd"}]} {
            set y [expr {$y + 0.4}]
        }
        set gr [group $gname $spec $y]
        set last [list [dict get $gr kind] [dict get $gr net]]
        dict set S groups $gname $gr
        lassign [dict get $gr ring outer] - - - top
        # an n ring's NWell reaches 0.4 beyond it (nwellEncl)
        set y [expr {$top + [g gap] + ([dict get $gr kind] eq "p" ? 0.4 : 0)}]
    }
    return $y
}

# The passives from y up, row by row: each pair mirrored about the axis,
# the first pair of a row next to it, each further pair beyond the last
# one's terminals; each pair is one block; a passive alone sits on the
# axis, its terminals on its first net's side. Returns the height
# reached.
proc prawn::blockgen::placePassives {y} {
    variable S
    set y [expr {$y + [g capgap]}]
    set i 0
    foreach row [t passives] {
        set inner [expr {[g axis]/2.0}]
        set top $y
        # heights of the stubs of the row's pairs placed so far (both
        # sides alike: the pairs mirror)
        set used {}
        foreach p $row {
            if {[llength $p] == 1} {
                set n [lindex $p 0]
                set dir [expr {[side [lindex [dict get [dev $n] nets] 0]] eq "L" ? -1 : 1}]
                set pp [passive $n [snap [expr {-[passiveWidth $n]/2.0}]] $y $dir $used]
                set placed [list $n $pp]
            } else {
                lassign $p na nb
                set pa [passive $na [snap [expr {-$inner - [passiveWidth $na]}]] $y -1 $used]
                set pb [passive $nb [snap $inner] $y 1 $used]
                set placed [list $na $pa $nb $pb]
            }
            foreach {n pp} $placed {
                dict set S pas $n $pp
                foreach tm [dict get $pp ports] {
                    lassign $tm net px py
                    addTerm $net [list pair$i $px $py port]
                    lappend used $py
                }
            }
            incr i
            lassign [dict get [lindex $placed end] bbox] - - bx b4
            set inner [snap [expr {$bx + [g pairgap]}]]
            set top [expr {max($top, $b4)}]
        }
        set y [snap [expr {$top + [g capgap]}]]
    }
    return $y
}

# One terminal {block x y kind} more of a net (S term).
proc prawn::blockgen::addTerm {net tm} {
    variable S
    set ts [expr {[dict exists $S term $net] ? [dict get $S term $net] : {}}]
    dict set S term $net [lappend ts $tm]
}

# The groups' terminals (S term: net -> {block x y kind}): each strap's
# stub at the net's track nearest the strap's middle; a B net whose A
# twin has a strap in the same group takes the twin's height, both straps
# reaching it, so that the two stubs mirror. A ring on a net that is no
# supply is a terminal of its net too (its right side, at a dummy's
# height).
proc prawn::blockgen::groupTerminals {} {
    variable S
    dict for {gname gr} [dict get $S groups] {
        set a [dict get $gr array]
        set ty {}
        dict for {net s} [dict get $a straps] {
            if {![dict exists $a tracks $net]} continue
            lassign [center $s] sx sy
            set best ""
            foreach tr [dict get $a tracks $net] {
                lassign [center $tr] - y0
                if {$best eq "" || abs($y0 - $sy) < abs($best - $sy)} { set best $y0 }
            }
            dict set ty $net $best
        }
        dict for {net s} [dict get $a straps] {
            # the ring's own net is strapped to the ring
            if {$net eq [dict get $gr net] || $net in [t direct]} continue
            lassign [center $s] sx sy
            set y0 [dict get $ty $net]
            set tw [twin $net]
            if {$tw ne "" && [dict exists $ty $tw]} {
                set y0 [dict get $ty [expr {[side $net] eq "L" ? $net : $tw}]]
                lassign $s - s2 - s4
                if {$y0 < $s2 + 0.15 || $y0 > $s4 - 0.15} { wire m3 [g w] $sx $sy $sx $y0 }
            }
            addTerm $net [list $gname $sx $y0 strap]
            # a net of both sides: its left strap a terminal too, at the
            # same height (its own bus line left)
            if {[dict exists $a bothStraps $net]} {
                lassign [center [dict get $a bothStraps $net]] bx -
                addTerm $net [list $gname $bx $y0 strap]
            }
        }
        set rnet [dict get $gr net]
        if {$rnet ni [t supplies]} {
            set ty [lindex [dict get $gr array ties] 0 1]
            lassign [dict get $gr ring sides] - - sl sr
            lassign [center [expr {[side $rnet] eq "L" ? $sl : $sr}]] cx -
            # up to Metal4, where the bus's stub starts (the Metal2 and
            # Metal3 pads between grown to their min area, Mn.d)
            rvia m1 m4 $rnet $cx $ty
            addTerm $rnet [list $gname $cx $ty port]
        }
    }
}

# The bus: a Metal5 line for each net of two or more blocks or a port, on
# its side, packed into columns from the blocks outward (lines of one
# column 1 um apart in y), the supplies outermost over the whole height;
# Metal4 stubs from the terminals. S lineX: net -> side -> {x y1 y2}.
proc prawn::blockgen::bus {} {
    variable S
    set supplies [t supplies]; set pinEdge [t pinEdge]
    set xl 0; set xr 0
    dict for {gname gr} [dict get $S groups] {
        lassign [dict get $gr ring outer] X1 - X2 -
        # 0.4: an n ring's NWell beyond it
        set xl [expr {min($xl, $X1 - 0.4)}]; set xr [expr {max($xr, $X2 + 0.4)}]
    }
    dict for {pname pa} [dict get $S pas] {
        lassign [dict get $pa bbox] X1 - X2 -
        set xl [expr {min($xl, $X1)}]; set xr [expr {max($xr, $X2)}]
    }
    set ybot [dict get $S ybot]; set ytop [dict get $S ytop]
    set busNets {}
    dict for {net ts} [dict get $S term] {
        set blks [lsort -unique [lmap tm $ts {lindex $tm 0}]]
        if {[llength $blks] > 1 || $net in [t ports]} { lappend busNets $net }
    }
    # the bus starts at the same distance from the axis on both sides
    set half [expr {max(-$xl, $xr) + [g busgap]}]
    set xin(L) [snap [expr {-$half}]]; set xin(R) [snap $half]
    set dirn(L) -1; set dirn(R) 1
    set lineX {}
    # the column pitch: with a shield line between every two columns, two
    # pitches (busShield 1: long lines beside each other, such as a
    # bootstrapped gate beside the output it switches, couple about 0.07
    # fF/um)
    set sh [t busShield]
    set cp [expr {$sh ? 2*[g pitch] : [g pitch]}]
    set shieldX {}
    foreach s {L R} {
        set cols {}   ;# per column: list of {y1 y2}
        foreach net [byOrder [lmap n $busNets {expr {([side $n] eq $s || $n in [both]) && $n ni $supplies ? $n : [continue]}}]] {
            # a net of both sides: each side's line from that side's terminals
            set tms [lmap tm [dict get $S term $net] {expr {$net ni [both] || ($s eq "L") == ([lindex $tm 1] < 0) ? $tm : [continue]}}]
            set ys [lmap tm $tms {lindex $tm 2}]
            set y1 [tcl::mathfunc::min {*}$ys]; set y2 [tcl::mathfunc::max {*}$ys]
            if {$net in [t ports]} {
                if {$net in [dict get $pinEdge bottom]} { set y1 $ybot } else { set y2 $ytop }
            }
            for {set k 0} {$k < [llength $cols]} {incr k} {
                set free 1
                foreach iv [lindex $cols $k] {
                    lassign $iv a b
                    if {$y1 < $b + 1.0 && $a < $y2 + 1.0} { set free 0; break }
                }
                if {$free} break
            }
            if {$k == [llength $cols]} { lappend cols {} }
            lset cols $k [concat [lindex $cols $k] [list [list $y1 $y2]]]
            dict set lineX $net $s [list [snap [expr {$xin($s) + $dirn($s)*$k*$cp}]] $y1 $y2]
        }
        # busShield: a vss line beside every column, the whole height
        if {$sh} {
            for {set k 0} {$k < [llength $cols]} {incr k} {
                dict lappend shieldX $s [snap [expr {$xin($s) + $dirn($s)*($k*$cp + [g pitch])}]]
            }
        }
        set x [expr {$xin($s) + $dirn($s)*([llength $cols]*$cp - [g pitch]/2.0 + [g supgap] + [g supw]/2.0)}]
        foreach net $supplies {
            dict set lineX $net $s [list [snap $x] $ybot $ytop]
            set x [expr {$x + $dirn($s)*([g supw] + [g supgap])}]
        }
        dict set S xout $s [snap [expr {$x - $dirn($s)*[g supgap]}]]
    }
    dict for {net bySide} $lineX {
        dict for {s l} $bySide {
            lassign $l x y1 y2
            rwire m5 $net [expr {$net in $supplies ? [g supw] : [g w]}] $x $y1 $x $y2
        }
    }
    foreach net $busNets {
        foreach tm [dict get $S term $net] {
            lassign $tm blk x ty kind
            lassign [dict get $lineX $net [expr {$net in [both] ? ($x < 0 ? "L" : "R") : [side $net]}]] lx
            if {$kind eq "strap"} { rvia m3 m4 $net $x $ty }
            rwire m4 $net [g stubw] $x $ty $lx $ty
            rvia m4 m5 $net $lx $ty
        }
    }
    # the shield lines, tied to the vss line by a Metal4 rail under the
    # lowest terminal (0.6 above the block's bottom edge)
    dict for {s xs} $shieldX {
        set ry [snap [expr {$ybot + 0.6}]]
        lassign [dict get $lineX vss $s] vx
        foreach x $xs {
            rwire m5 vss [g w] $x $ybot $x $ytop
            rvia m4 m5 vss $x $ry
        }
        rwire m4 vss [g stubw] [lindex $xs 0] $ry $vx $ry
        rvia m4 m5 vss $vx $ry [g supw] 0
    }
    dict set S lineX $lineX
    dict set S shieldX $shieldX
}

# Each ring of a supply net to both supply lines of its net: a via stack
# on each side of the ring at a dummy's height (no track there), a Metal4
# stub out.
proc prawn::blockgen::ringsToSupplies {} {
    variable S
    dict for {gname gr} [dict get $S groups] {
        set net [dict get $gr net]
        if {$net ni [t supplies]} continue
        set ty [lindex [dict get $gr array ties] 0 1]
        lassign [dict get $gr ring sides] - - sl sr
        foreach s {L R} sd [list $sl $sr] {
            lassign [center $sd] cx -
            lassign [dict get $S lineX $net $s] lx
            rvia m1 m4 $net $cx $ty
            rwire m4 $net [g supstub] $cx $ty $lx $ty
            rvia m4 m5 $net $lx $ty [g supw] 0
        }
    }
}

# Pins: every port on its bus line's end at its edge (or where S pins
# already puts it), labelled with the subckt's name.
proc prawn::blockgen::pins {} {
    variable S
    set supplies [t supplies]
    foreach net [t ports] {
        if {![dict exists $S pins $net]} {
            if {![dict exists $S lineX $net]} { cfail "port $net has no bus line" }
            set s [expr {[dict exists $S lineX $net L] ? "L" : "R"}]
            lassign [dict get $S lineX $net $s] x y1 y2
            set hw [expr {($net in $supplies ? [g supw] : [g w])/2.0}]
            set y [expr {$net in [dict get [t pinEdge] bottom] ? $y1 : $y2 - 1.0}]
            dict set S pins $net [list m5 [list [expr {$x - $hw}] $y [expr {$x + $hw}] [expr {$y + 1.0}]]]
        }
        pin $net {*}[dict get $S pins $net]
    }
}

# The map the checks and tests read: bbox, groups (ring outline and
# hole, units per device with their fingers, dummies, rows, straps),
# passives, shields, bus lines (net -> side -> {x y1 y2 stub-heights}),
# pins, and what the cell adds (extra: key value ...).
proc prawn::blockgen::mapOut {{extra {}}} {
    variable S
    set spec [dict merge [t below] [t above]]
    set map [dict create bbox [list [dict get $S xout L] [dict get $S ybot] [dict get $S xout R] [dict get $S ytop]]]
    dict for {gname gr} [dict get $S groups] {
        set units {}
        # the surplus units (devices 0, 1, ...: surplus) count with the dummies
        set nd [llength [dict get $gr array dummies]]
        foreach u [dict get $gr array units] {
            if {[string is digit [dict get $u letter]]} { incr nd; continue }
            dict lappend units [dict get $spec $gname units [dict get $u letter]] [list [dict get $u bbox] [dict get $u nf]]
        }
        dict set map groups $gname [dict create kind [dict get $gr kind] net [dict get $gr net] \
            outer [dict get $gr ring outer] hole [dict get $gr ring hole] units $units \
            dummies $nd rows [dict get $spec $gname rows] straps [dict get $gr array straps]]
    }
    dict set map passives {}
    dict for {pname pa} [dict get $S pas] { dict set map passives $pname [dict remove $pa dev] }
    dict set map shields [dict get $S shields]
    dict for {net bySide} [dict get $S lineX] {
        dict for {s l} $bySide {
            set ys [expr {[dict exists $S term $net] && [side $net] eq $s ? [lmap tm [dict get $S term $net] {lindex $tm 2}] : {}}]
            dict set map bus $net $s [list {*}$l [lsort -real $ys]]
        }
    }
    dict set map pins [dict get $S pins]
    dict merge $map $extra
}

# The state's value of key k (a cell's own steps read and set it).
proc prawn::blockgen::state {k args} {
    variable S
    if {[llength $args]} { dict set S $k {*}$args }
    dict get $S $k
}

# A whole cell without shields, bottom to top: groups below, passives,
# groups above (wall: the gap left between them), the bus, rings to the
# supplies, pins. Returns the map.
proc prawn::blockgen::draw {tables} {
    begin $tables
    checkTables
    set y [placeGroups [t below] 0.0]
    set y [placePassives $y]
    if {[dict size [t above]]} { set y [placeGroups [t above] [expr {$y + [g gap]}]] }
    groupTerminals
    set y0 0.0
    dict for {gname gr} [state groups] { lassign [dict get $gr ring outer] - gy - -; set y0 [expr {min($y0, $gy)}] }
    state ybot [snap [expr {$y0 - [g edge]}]]
    state ytop [snap [expr {$y - [g gap] + [g edge]}]]
    bus
    ringsToSupplies
    pins
    mapOut
}
