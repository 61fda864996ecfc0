# Layout generator of subckt opamp (blocks/opamp/opamp.sp.in): the
# two-stage Miller op-amp with its two switched-capacitor CMFBs and its
# bias, drawn in Magic with the prawn::layout primitives and the kit's
# device generators. Run by prawn::opamplayout::generate through
# prawn::layout::runMagic, which sets:
#   ::devfile   Tcl file setting ::opamp_devices: every kit device of the
#               design's opamp, flattened (name -> type, nets, sizes in um:
#               MOS wf per finger, nf fingers, l; cap_cmim and rppd w, l)
#               and ::opamp_ports, the subckt's ports in order
#   ::mapfile   where this script writes the layout's map (groups, rings,
#               shields, bus lines, pins) for the checks and the planted
#               faults
#   ::tables    (optional) tables in place of the ones below
# No size is typed here: every w, l, finger count and capacitor side comes
# from ::opamp_devices. The tables below say where each device goes
# (group, row pattern) and on which side of the axis each net runs; one
# loop draws them.
#
# Floor plan (bottom to top), every row centred on the vertical axis x = 0,
# half A (inp, d1a, o1a, outp ...) left of it and half B right:
#   ninp   input pair, common centroid ABBA / BAAB over two rows (x1a = A,
#          x1b = B, each four units of nf/4 fingers: both centroids at the
#          array's centre), its follower replica xb9 in a third row
#   ntail  tail (xt), four rows of one unit each
#   nmir   the ibias mirrors (xb0 diode, xb1, xb3, xb12), L as the tail's
#   ncas   NMOS cascodes x3a/x3b cross-coupled AB / BA with the bias
#          cascodes xb1c (an input-device copy), xb3c at the row ends
#          and the diode xb8
#   nout   output cascodes x13a/b (AB / BA) with their replicas xb11c,
#          xb13; output loads x11a/b (AB / BA) with their replica xb11
#   pout   output devices x9a/x9b (AB / BA) with their replicas xb4, xb10
#   pload  stage-1 loads x7a/x7b (AB / BA twice) with the L = 2 bias PMOS
#   passives, mirrored pairs left (A) and right (B) of the axis, the
#          small ones inside: the nulling rppd beside the Miller
#          cap_cmim, CMFB1's caps beside CMFB2's
#   clock wall (shield, see below)
#   nsw, psw  the CMFBs' transmission gates, NMOS and PMOS halves, one row
#          per CMFB, A switches left and B switches right, mirrored
# Each NMOS group sits in a p+ ring on vss, each PMOS group in an n-well
# ring (n+ tap) on vdd, with dummies at both ends of every row; matched
# units share orientation (N) and neighbours. Every net's strap lies on
# its half's side: a net of half A left, its B twin right at the mirrored
# place, so the differential routing mirrors about the axis. Nets joining
# blocks run on Metal5 bus lines beside the blocks (A nets left, B nets
# right, shared nets on the side the table gives, vdd and vss outermost on
# both sides), reached by Metal4 stubs from the straps.
#
# Supply shield (grounded metal on vss, each piece marked in the map as a
# shield the check finds by name, layer and rectangle):
#   ingate    Metal2 tracks on vss beside every gate track of the input
#             pair (below, between and above inp and inn in each row)
#   inroute   inp and inn leave the pair straight down on Metal3 to their
#             pins at the block's bottom edge, each between two vss Metal3
#             lines over a vss Metal2 plate
#   clkwall   a Metal4 band on vss across the block, between the CMFB
#             switch rows (the only place the clocks p1 p1b p2 p2b run)
#             and everything below them, the inputs included
namespace eval opamp {
    namespace import ::prawn::layout::*
    # MOS groups, bottom to top: name, ring kind (n: NMOS in a p+ ring,
    # p: PMOS in an n-well ring), rows (top row first), unit letters ->
    # devices, devices split into near-equal units (the others split
    # exactly), shield net beside the gate tracks. Before the passives:
    # the groups of "below"; after the clock wall: "above". Every unit is
    # drawn in orientation N (mosArray's; gate contacts on top, drain
    # column on the left), so matched units share it. A pair split
    # exactly needs its fingers to divide: the input pair a multiple of 4
    # (ABBA / BAAB), the other AB / BA pairs of 2; the stage-1 loads, the
    # tail and the bias replicas split near, whatever their count (one with
    # fewer fingers than its units leaves its last units to dummies:
    # surplus).
    variable below {
        ninp  {kind n rows {ABBA BAAB F} units {A x1a B x1b F xb9} near {} shield vss}
        ntail {kind n rows {T T T T} units {T xt} near {T} shield {}}
        nmir  {kind n rows {UIV WW} units {I xb0 U xb1 V xb3 W xb12} near {} shield {}}
        ncas  {kind n rows {CABD DBACE} units {A x3a B x3b C xb1c D xb3c E xb8} near {C D} shield {}}
        nout  {kind n rows {HAB BAJ GCD DCG} units {A x13a B x13b H xb11c J xb13 C x11a D x11b G xb11} near {G} shield {}}
        pout  {kind p rows {CAB BAD} units {A x9a B x9b C xb4 D xb10} near {} shield {}}
        pload {kind p rows {CAB BAD AB BAE} units {A x7a B x7b C xb2 D xb7 E xb14} near {A B} shield {}}
    }
    variable above {
        nsw {kind n rows {dcbaABCD hgfeEFGH} near {} shield {} units {
            a xcm1.xs1an b xcm1.xs2an c xcm1.xs3an d xcm1.xs4an A xcm1.xs1bn B xcm1.xs2bn C xcm1.xs3bn D xcm1.xs4bn
            e xcm2.xs1an f xcm2.xs2an g xcm2.xs3an h xcm2.xs4an E xcm2.xs1bn F xcm2.xs2bn G xcm2.xs3bn H xcm2.xs4bn}}
        psw {kind p rows {dcbaABCD hgfeEFGH} near {} shield {} units {
            a xcm1.xs1ap b xcm1.xs2ap c xcm1.xs3ap d xcm1.xs4ap A xcm1.xs1bp B xcm1.xs2bp C xcm1.xs3bp D xcm1.xs4bp
            e xcm2.xs1ap f xcm2.xs2ap g xcm2.xs3ap h xcm2.xs4ap E xcm2.xs1bp F xcm2.xs2bp G xcm2.xs3bp H xcm2.xs4bp}}
    }
    # Passives, rows bottom to top, each row mirrored pairs (A left, B
    # right) from the axis outward: the small ones inside (an rppd
    # innermost: its terminals lie where its contacts are), the large caps
    # outside, whose terminals take the lowest heights a stub pitch clear
    # of the inner pairs' stubs, which pass under them.
    variable passives {
        {{xrza xrzb} {xcca xccb}}
        {{xcm1.xcca xcm1.xccb} {xcm2.xcca xcm2.xccb}}
        {{xcm1.xcsa xcm1.xcsb} {xcm2.xcsa xcm2.xcsb}}
    }
    # The two halves: each A net and its B twin (strap and bus order
    # follows this list on both sides, so the halves mirror).
    variable pairs {
        {inp inn} {d1a d1b} {o1a o1b} {outp outn} {s13a s13b} {za zb}
        {xcm1.ta xcm1.tb} {xcm1.ba xcm1.bb} {xcm2.ta xcm2.tb} {xcm2.ba xcm2.bb}
    }
    # Nets of both halves: the side of their straps and bus line, inner to
    # outer. The CMFB controls cm1, cm2 float on capacitors through each
    # amplify phase: they run innermost, the clocks outermost (beside the
    # supplies), so no clock line runs beside them. With cm2 beside p2 the
    # extraction gave 3.6 fF p2-cm2 (cm1-p1 3.8 fF) and the extracted
    # op-amp's output common mode moved 8-10 mV; innermost: 0.16 fF and
    # 0.8 fF.
    variable shared {
        L {cm1 tail rt xb1d vbnc vbp vbn3 p1 p1b}
        R {cm2 vcmi ibias xb3d vref1 vbn2 s11 vcm p2 p2b vdd}
    }
    # supplies: the ring nets, a bus line each on both sides, outermost
    variable supplies {vdd vss}
    # nets routed straight to a pin at the bottom edge, shielded
    variable direct {inp inn}
    # pins: the edge each port's bus line runs to (the direct ones: bottom)
    variable pinEdge {bottom {vcmi ibias} top {vdd vss outp outn vcm p1 p1b p2 p2b cm1 cm2}}
    # geometry (um), with the rule each keeps:
    #   gap      between two groups' ring outlines (NWell 0.4 beyond an n
    #            ring: 1.6 left, over NW.f 0.24 to a p+ tap and NW.b 0.62)
    #   clear    a ring's hole beyond its array (room for the dummy ties)
    #   axis     between the A and B passives (MIM.b 0.6, Mn.f 0.6 for the
    #            plates over 10 um, TM1.b 1.64 between their top plates 1.6
    #            inside: kept far wider)
    #   capgap   between two rows of passives (Mn.f 0.6 between plates;
    #            TM1.b 1.64: the top plates sit 0.8 inside theirs)
    #   pairgap  between a pair's outer terminal pads (TopMetal1 0.82 beyond
    #            the via) and the next pair's plates: TM1.b 1.64 to its
    #            top plate 0.8 further in, MIM.e 0.6 to its MIM
    #   port     a passive's terminal via beyond its outer edge (the Metal5
    #            pad of the top plate's TopVia1 0.89 from the bottom plate,
    #            over Mn.b 0.21 and Mn.f 0.6)
    #   busgap   from the widest block to the first bus line
    #   pitch    bus line pitch, width w (Mn.a 0.20, Mn.b 0.21)
    #   supw     supply line width, supgap its space (Mn.e 0.24 beside
    #            lines over 0.39 wide)
    #   wall     the clock wall's height; edge: block edge beyond the last
    #            shape; inroute: block edge below the input pair's ring
    #            (the inputs' shielded lines and pins)
    #   stubw, supstub   Metal4 stub widths of signals and supplies
    variable geom {gap 2.0 clear 1.0 axis 4.0 capgap 2.0 pairgap 1.5 port 1.2 busgap 3.0 pitch 0.6 w 0.3
        supw 2.0 supgap 0.6 wall 2.0 edge 2.0 inroute 3.0 stubw 0.3 supstub 0.6}
    # the drawing's state: groups, passives, terminals, bus lines, pins,
    # shields, edges (set by draw and its steps)
    variable S {}
    # Metal shapes of the routing per layer, with their nets: a new one
    # that comes too near another net's is an error here, not a DRC marker
    variable drawn {}
}

proc opamp::g {k} { variable geom; dict get $geom $k }

# A device of the design, by its flattened name; the layout refuses a
# design whose topology lacks one the tables place.
proc opamp::dev {name} {
    if {![dict exists $::opamp_devices $name]} { fail "opamp layout: the design has no device '$name' (the layout's tables place it)" }
    dict get $::opamp_devices $name
}

# Side of a net: L or R.
proc opamp::side {net} {
    variable pairs; variable shared; variable supplies
    foreach p $pairs {
        if {$net eq [lindex $p 0]} { return L }
        if {$net eq [lindex $p 1]} { return R }
    }
    foreach s {L R} { if {$net in [dict get $shared $s]} { return $s } }
    if {$net in $supplies} { return R }
    fail "opamp layout: net '$net' has no side in the layout's tables"
}

# The twin of a net of one half ("" for a shared net).
proc opamp::twin {net} {
    variable pairs
    foreach p $pairs {
        set i [lsearch -exact $p $net]
        if {$i >= 0} { return [lindex $p [expr {1-$i}]] }
    }
    return ""
}

# Order key of a net for straps and bus lines: pairs first (in the pairs'
# order, the same on both sides), then shared nets, then the direct ones
# (outermost: nothing crosses their way out).
proc opamp::order {net} {
    variable pairs; variable shared; variable direct
    if {$net in $direct} { return [list 2 [lsearch $direct $net]] }
    set i 0
    foreach p $pairs {
        if {$net in $p} { return [list 0 $i] }
        incr i
    }
    return [list 1 [lsearch [concat [dict get $shared L] [dict get $shared R]] $net]]
}
proc opamp::byOrder {nets} {
    lsort -command {apply {{a b} {
        lassign [opamp::order $a] ca ia; lassign [opamp::order $b] cb ib
        expr {$ca != $cb ? $ca - $cb : $ia - $ib}
    }}} $nets
}

# The straps of a group's nets, inner to outer on each side: {left
# right}. Pairs first, each A net left at the same place as its B twin
# right (a place kept empty where a twin is absent), then the shared nets
# of each side, then the direct nets, again at mirrored places: the two
# halves' straps mirror about the axis.
proc opamp::strapOrder {nets} {
    variable pairs; variable direct; variable shared
    set left {}; set right {}
    foreach p $pairs {
        lassign $p a b
        if {$a in $direct || ($a ni $nets && $b ni $nets)} continue
        lappend left [expr {$a in $nets ? $a : "-"}]
        lappend right [expr {$b in $nets ? $b : "-"}]
    }
    foreach s {L R} {
        set sh($s) [byOrder [lmap n $nets {expr {[side $n] eq $s && [twin $n] eq "" ? $n : [continue]}}]]
    }
    lappend left {*}$sh(L); lappend right {*}$sh(R)
    while {[llength $left] < [llength $right]} { lappend left - }
    while {[llength $right] < [llength $left]} { lappend right - }
    foreach p $pairs {
        lassign $p a b
        if {$a ni $direct || ($a ni $nets && $b ni $nets)} continue
        lappend left [expr {$a in $nets ? $a : "-"}]
        lappend right [expr {$b in $nets ? $b : "-"}]
    }
    list $left $right
}

# Record a routing shape; refuse it when it comes within the layer's
# space of another net's shape on the same layer.
proc opamp::reg {layer net r} {
    variable drawn
    # Mn.b 0.21 (M1.b 0.18), with 0.04 kept for Mn.e beside wide lines
    set s 0.25
    set rr [norm $r]
    if {[dict exists $drawn $layer]} {
        foreach e [dict get $drawn $layer] {
            lassign $e n q
            if {$n ne $net && [touch [grow $rr [expr {$s - 0.001}]] $q]} {
                fail "opamp layout: $layer of $net at [join $rr { }] comes within $s um of $n at [join $q { }]"
            }
        }
    }
    dict lappend drawn $layer [list $net $rr]
    return $rr
}

# A wire and a via stack, both recorded.
proc opamp::rwire {layer net width args} {
    reg $layer $net [wire $layer $width {*}$args]
}
proc opamp::rvia {from to net x y {w 0} {h 0}} {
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
proc opamp::surplus {devs rows rnet} {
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
# starting at y; dummies tied to the ring, the ring's supply sources
# strapped to it. Returns the group dict (array, ring, kind, net).
proc opamp::group {name spec y} {
    set kind [dict get $spec kind]
    set type [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set rnet [expr {$kind eq "n" ? "vss" : "vdd"}]
    set devs {}
    set nets {}
    foreach {letter name0} [dict get $spec units] {
        set d [dev $name0]
        if {[dict get $d type] ne $type} { fail "opamp layout: $name0 is [dict get $d type], group $name holds $type" }
        lassign [dict get $d nets] dn gn sn bn
        if {$bn ne $rnet} { fail "opamp layout: $name0 has its body on $bn, its ring is on $rnet" }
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
        -straps [list left $left right $right] -shield $shield]
    # NMOS in a p+ substrate-tap ring, PMOS in an n+ ring in its well
    set r [ringAround [expr {$kind eq "n" ? "p" : "n"}] [dict get $a bbox] $rnet [g clear]]
    foreach t [dict get $a ties] { tieToRing $r $t }
    # the ring's supply: sources and shield tracks go straight to it
    if {[dict exists $a straps $rnet]} { strapToRing $r [dict get $a straps $rnet] }
    dict create name $name kind $kind net $rnet array $a ring $r
}

# The lowest height from y up that keeps a stub pitch from every height
# of used (the Metal4 stubs of the row's inner pairs pass there).
proc opamp::freeY {y used} {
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
# rppd's are where its contacts lie, and must be clear of used. Returns
# {bbox ports {{net x y} ...} dev}.
proc opamp::passive {name x y dir {used {}}} {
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
            if {$yt > $t4 - 0.82} { fail "opamp layout: cap $name too small for its two terminal straps" }
            set tin [expr {$dir < 0 ? $t1 + 1.0 : $t3 - 1.0}]
            wire m6 1.64 $tin $yt $px $yt
            rvia m4 m6 [lindex $nets 0] $px $yt
            set ports [list [list [lindex $nets 1] $px $yb] [list [lindex $nets 0] $px $yt]]
            set bb [union [dict get $c bbox] [list [expr {$px - 0.82}] $b2 [expr {$px + 0.82}] $b4]]
        }
        rppd {
            set r [rppd $name $x $y [dict get $d w] [dict get $d l]]
            set ports {}
            foreach t {a b} net [lrange $nets 0 1] {
                lassign [center [dict get $r $t]] cx cy
                if {[freeY $cy $used] != [snap $cy]} { fail "opamp layout: rppd $name's terminal at [snap $cy] meets an inner pair's stub (the passives table puts an rppd innermost in its row)" }
                rvia m1 m4 $net $cx $cy
                lappend ports [list $net $cx $cy]
            }
            set bb [dict get $r bbox]
        }
        default { fail "opamp layout: $name is no passive" }
    }
    dict create bbox $bb ports $ports dev $name
}

# Width of a passive as drawn (um): the cap's bottom plate (w + 1.2, the
# generator's Metal5 0.6 beyond the MIM), the rppd's body (w).
proc opamp::passiveWidth {name} {
    set d [dev $name]
    expr {[dict get $d type] eq "cap_cmim" ? [dict get $d w] + 1.2 : [dict get $d w]}
}
# Every device of the design placed by the tables, once.
proc opamp::checkTables {} {
    variable below; variable above; variable passives
    set placed {}
    foreach tbl [list $below $above] {
        dict for {gname spec} $tbl { foreach {l n} [dict get $spec units] { lappend placed $n } }
    }
    foreach row $passives { foreach p $row { lappend placed {*}$p } }
    set missing [lmap n [dict keys $::opamp_devices] {expr {$n in $placed ? [continue] : $n}}]
    if {[llength $missing]} { fail "opamp layout: the tables place no [join $missing {, }]" }
    set dup [lmap n [lsort -unique $placed] {expr {[llength [lsearch -all $placed $n]] > 1 ? $n : [continue]}}]
    if {[llength $dup]} { fail "opamp layout: the tables place [join $dup {, }] twice" }
}

# Groups from y up, one above the other; returns the height reached.
proc opamp::placeGroups {tbl y} {
    variable S
    dict for {gname spec} $tbl {
        set gr [group $gname $spec $y]
        dict set S groups $gname $gr
        lassign [dict get $gr ring outer] - - - top
        # an n ring's NWell reaches 0.4 beyond it (nwellEncl)
        set y [expr {$top + [g gap] + ([dict get $gr kind] eq "p" ? 0.4 : 0)}]
    }
    return $y
}

# The passives from y up, row by row: each pair mirrored about the axis,
# the first pair of a row next to it, each further pair beyond the last
# one's terminals; each pair is one block. Returns the height reached.
proc opamp::placePassives {y} {
    variable passives; variable S
    set y [expr {$y + [g capgap]}]
    set i 0
    foreach row $passives {
        set inner [expr {[g axis]/2.0}]
        set top $y
        # heights of the stubs of the row's pairs placed so far (both
        # sides alike: the pairs mirror)
        set used {}
        foreach p $row {
            lassign $p na nb
            set pa [passive $na [snap [expr {-$inner - [passiveWidth $na]}]] $y -1 $used]
            set pb [passive $nb [snap $inner] $y 1 $used]
            foreach n [list $na $nb] pp [list $pa $pb] {
                dict set S pas $n $pp
                foreach t [dict get $pp ports] {
                    lassign $t net px py
                    addTerm $net [list pair$i $px $py port]
                    lappend used $py
                }
            }
            incr i
            lassign [dict get $pb bbox] - - bx b4
            set inner [snap [expr {$bx + [g pairgap]}]]
            set top [expr {max($top, $b4)}]
        }
        set y [snap [expr {$top + [g capgap]}]]
    }
    return $y
}

# One terminal {block x y kind} more of a net (S term).
proc opamp::addTerm {net t} {
    variable S
    set ts [expr {[dict exists $S term $net] ? [dict get $S term $net] : {}}]
    dict set S term $net [lappend ts $t]
}

# The groups' terminals (S term: net -> {block x y kind}): each strap's
# stub at the net's track nearest the strap's middle; a B net whose A
# twin has a strap in the same group takes the twin's height, both straps
# reaching it, so that the two stubs mirror.
proc opamp::groupTerminals {} {
    variable S; variable direct
    dict for {gname gr} [dict get $S groups] {
        set a [dict get $gr array]
        set ty {}
        dict for {net s} [dict get $a straps] {
            if {![dict exists $a tracks $net]} continue
            lassign [center $s] sx sy
            set best ""
            foreach t [dict get $a tracks $net] {
                lassign [center $t] - y0
                if {$best eq "" || abs($y0 - $sy) < abs($best - $sy)} { set best $y0 }
            }
            dict set ty $net $best
        }
        dict for {net s} [dict get $a straps] {
            # the ring's own supply is strapped to the ring
            if {$net eq [dict get $gr net] || $net in $direct} continue
            lassign [center $s] sx sy
            set y0 [dict get $ty $net]
            set tw [twin $net]
            if {$tw ne "" && [dict exists $ty $tw]} {
                set y0 [dict get $ty [expr {[side $net] eq "L" ? $net : $tw}]]
                lassign $s - s2 - s4
                if {$y0 < $s2 + 0.15 || $y0 > $s4 - 0.15} { wire m3 [g w] $sx $sy $sx $y0 }
            }
            addTerm $net [list $gname $sx $y0 strap]
        }
    }
}

# The bus: a Metal5 line for each net of two or more blocks or a port, on
# its side, packed into columns from the blocks outward (lines of one
# column 1 um apart in y), the supplies outermost over the whole height;
# Metal4 stubs from the terminals. S lineX: net -> side -> {x y1 y2}.
proc opamp::bus {} {
    variable S; variable supplies; variable pinEdge
    set xl 0; set xr 0
    dict for {gname gr} [dict get $S groups] {
        lassign [dict get $gr ring outer] X1 - X2 -
        set xl [expr {min($xl, $X1 - 0.4)}]; set xr [expr {max($xr, $X2 + 0.4)}]
    }
    dict for {pname pa} [dict get $S pas] {
        lassign [dict get $pa bbox] X1 - X2 -
        set xl [expr {min($xl, $X1)}]; set xr [expr {max($xr, $X2)}]
    }
    set ybot [dict get $S ybot]; set ytop [dict get $S ytop]
    set busNets {}
    dict for {net ts} [dict get $S term] {
        set blks [lsort -unique [lmap t $ts {lindex $t 0}]]
        if {[llength $blks] > 1 || $net in $::opamp_ports} { lappend busNets $net }
    }
    # the bus starts at the same distance from the axis on both sides
    set half [expr {max(-$xl, $xr) + [g busgap]}]
    set xin(L) [snap [expr {-$half}]]; set xin(R) [snap $half]
    set dirn(L) -1; set dirn(R) 1
    set lineX {}
    foreach s {L R} {
        set cols {}   ;# per column: list of {y1 y2}
        foreach net [byOrder [lmap n $busNets {expr {[side $n] eq $s && $n ni $supplies ? $n : [continue]}}]] {
            set ys [lmap t [dict get $S term $net] {lindex $t 2}]
            set y1 [tcl::mathfunc::min {*}$ys]; set y2 [tcl::mathfunc::max {*}$ys]
            if {$net in [dict get $pinEdge top]} { set y2 $ytop }
            if {$net in [dict get $pinEdge bottom]} { set y1 $ybot }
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
            dict set lineX $net $s [list [snap [expr {$xin($s) + $dirn($s)*$k*[g pitch]}]] $y1 $y2]
        }
        set x [expr {$xin($s) + $dirn($s)*([llength $cols]*[g pitch] - [g pitch]/2.0 + [g supgap] + [g supw]/2.0)}]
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
        lassign [dict get $lineX $net [side $net]] lx
        foreach t [dict get $S term $net] {
            lassign $t blk x ty kind
            if {$kind eq "strap"} { rvia m3 m4 $net $x $ty }
            rwire m4 $net [g stubw] $x $ty $lx $ty
            rvia m4 m5 $net $lx $ty
        }
    }
    dict set S lineX $lineX
}

# Each ring to both supply lines of its net: a via stack on each side of
# the ring at a dummy's height (no track there), a Metal4 stub out.
proc opamp::ringsToSupplies {} {
    variable S
    dict for {gname gr} [dict get $S groups] {
        set net [dict get $gr net]
        set ty [lindex [dict get $gr array ties] 0 1]
        lassign [dict get $gr ring sides] - - sl sr
        foreach s {L R} side [list $sl $sr] {
            lassign [center $side] cx -
            lassign [dict get $S lineX $net $s] lx
            rvia m1 m4 $net $cx $ty
            rwire m4 $net [g supstub] $cx $ty $lx $ty
            rvia m4 m5 $net $lx $ty [g supw] 0
        }
    }
}

# The supply shield (see the head of this file). S shields: list of
# {name kind layer rect guarded-nets ?nets-below?} (shieldcheck.py's
# markers); S pins: the direct nets' pins.
proc opamp::shields {} {
    variable S; variable direct
    set shields {}
    # ingate: the input pair's vss tracks beside its gate tracks
    set i 0
    foreach sh [dict get $S groups ninp array shields] {
        lassign $sh r nets
        lappend shields [list ingate[incr i] beside Metal2 $r $nets]
    }
    # inroute: inp and inn straight down from their straps on Metal3
    # between vss Metal3 lines over a vss Metal2 plate; the plate sits on
    # the ring's bottom side (Via1 there) and the lines on the plate
    set ybot [dict get $S ybot]
    set a [dict get $S groups ninp array]
    lassign [dict get $a bbox] - ab - -
    lassign [dict get $S groups ninp ring outer] - RY1 - -
    lassign [dict get $S groups ninp ring hole] - ry1 - -
    # the plate from 0.4 below the array's last track (Mn.b 0.21 to it)
    set ytopS [snap [expr {$ab - 0.4}]]
    foreach net $direct {
        set s [dict get $a straps $net]
        lassign [center $s] x -
        lassign $s - sy1 - -
        reg m3 $net [wire m3 [g w] $x [expr {$sy1 + 0.15}] $x $ybot]
        dict set S pins $net [list m3 [list [expr {$x - 0.15}] $ybot [expr {$x + 0.15}] [expr {$ybot + 1.0}]]]
        # plate 1.5 wide: the lines' Via2 pads (0.29) 0.6 off the centre
        # stay inside it
        set plate [norm [list [expr {$x - 0.75}] $ybot [expr {$x + 0.75}] $ytopS]]
        reg m2 vss [rect m2 $plate]
        via m1 m2 $x [expr {($RY1 + $ry1)/2.0}] 0.6 0
        lappend shields [list inroute-$net-plate under Metal2 $plate [list $net]]
        foreach dx {-0.6 0.6} k {a b} {
            set lx [snap [expr {$x + $dx}]]
            set line [reg m3 vss [wire m3 [g w] $lx $ybot $lx $ytopS]]
            via m2 m3 $lx [expr {$ytopS - 0.3}]
            via m2 m3 $lx [expr {$ybot + 0.3}]
            lappend shields [list inroute-$net-$k beside Metal3 $line [list $net]]
        }
    }
    # clkwall: Metal4 across the block between the two vss lines
    lassign [dict get $S lineX vss L] wl; lassign [dict get $S lineX vss R] wr
    set wy [expr {[dict get $S wallY] + [g wall]/2.0}]
    set wallR [rwire m4 vss [g wall] $wl $wy $wr $wy]
    foreach lx [list $wl $wr] { rvia m4 m5 vss $lx $wy [g supw] [expr {[g wall] - 0.2}] }
    lappend shields [list clkwall between Metal4 $wallR {p1 p1b p2 p2b} $direct]
    dict set S shields $shields
}

# Pins: every port on its bus line's end at its edge (the direct nets on
# their Metal3 lines), labelled with the subckt's name.
proc opamp::pins {} {
    variable S; variable supplies; variable pinEdge
    foreach net $::opamp_ports {
        if {![dict exists $S pins $net]} {
            if {![dict exists $S lineX $net]} { fail "opamp layout: port $net has no bus line" }
            set s [expr {[dict exists $S lineX $net L] ? "L" : "R"}]
            lassign [dict get $S lineX $net $s] x y1 y2
            set hw [expr {($net in $supplies ? [g supw] : [g w])/2.0}]
            set y [expr {$net in [dict get $pinEdge bottom] ? $y1 : $y2 - 1.0}]
            dict set S pins $net [list m5 [list [expr {$x - $hw}] $y [expr {$x + $hw}] [expr {$y + 1.0}]]]
        }
        pin $net {*}[dict get $S pins $net]
    }
}

# The map the checks and tests read: bbox, groups (ring outline and
# hole, units per device with their fingers, dummies, rows, straps),
# passives,
# shields, bus lines (net -> side -> {x y1 y2 stub-heights}), pins, the
# clock wall's height.
proc opamp::mapOut {} {
    variable S
    set map [dict create bbox [list [dict get $S xout L] [dict get $S ybot] [dict get $S xout R] [dict get $S ytop]]]
    dict for {gname gr} [dict get $S groups] {
        set spec [dict get $::opamp_spec $gname]
        set units {}
        # the surplus units (devices 0, 1, ...: surplus) count with the dummies
        set nd [llength [dict get $gr array dummies]]
        foreach u [dict get $gr array units] {
            if {[string is digit [dict get $u letter]]} { incr nd; continue }
            dict lappend units [dict get $spec units [dict get $u letter]] [list [dict get $u bbox] [dict get $u nf]]
        }
        dict set map groups $gname [dict create kind [dict get $gr kind] net [dict get $gr net] \
            outer [dict get $gr ring outer] hole [dict get $gr ring hole] units $units \
            dummies $nd rows [dict get $spec rows] straps [dict get $gr array straps]]
    }
    dict for {pname pa} [dict get $S pas] { dict set map passives $pname [dict remove $pa dev] }
    dict set map shields [dict get $S shields]
    dict for {net bySide} [dict get $S lineX] {
        dict for {s l} $bySide {
            set ys [expr {[dict exists $S term $net] && [side $net] eq $s ? [lmap t [dict get $S term $net] {lindex $t 2}] : {}}]
            dict set map bus $net $s [list {*}$l [lsort -real $ys]]
        }
    }
    dict set map pins [dict get $S pins]
    dict set map wallY [dict get $S wallY]
    return $map
}

# The whole op-amp, bottom to top; returns the map.
proc opamp::draw {} {
    variable below; variable above; variable S
    checkTables
    set S [dict create groups {} pas {} term {} pins {}]
    set y [placeGroups $below 0.0]
    set y [placePassives $y]
    # the clock wall's place, drawn once the bus is known
    dict set S wallY [snap [expr {$y + [g gap]}]]
    set y [placeGroups $above [expr {[dict get $S wallY] + [g wall] + [g gap]}]]
    groupTerminals
    lassign [dict get $S groups ninp ring outer] - y0 - -
    dict set S ybot [snap [expr {$y0 - [g inroute]}]]
    dict set S ytop [snap [expr {$y - [g gap] + [g edge]}]]
    bus
    ringsToSupplies
    shields
    pins
    mapOut
}

# ::procsOnly: define the procs and stop (a test calls them one by one)
if {[info exists ::procsOnly]} return
foreach v {devfile mapfile} {
    if {![info exists ::$v]} { prawn::layout::fail "opamp layout: ::$v is not set (run by prawn::opamplayout::generate)" }
}
# ::tables: tables given in place of this file's (name value ...: below
# above passives pairs shared), to try a floor plan or plant a fault
if {[info exists ::tables]} {
    foreach {k v} $::tables {
        if {$k ni {below above passives pairs shared}} { prawn::layout::fail "opamp layout: no table '$k' (below above passives pairs shared)" }
        set ::opamp::$k $v
    }
}
source $::devfile
set ::opamp_spec [dict merge $::opamp::below $::opamp::above]
cellname create opamp
load opamp
set map [opamp::draw]
save opamp
set f [open $::mapfile.tmp w]
puts $f $map
close $f
file rename -force $::mapfile.tmp $::mapfile
