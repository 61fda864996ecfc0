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
# the table-driven block layout every step below is drawn with
if {![namespace exists ::prawn::blockgen]} { source [file join $::prawn::layout::here blockgen.tcl] }
namespace eval opamp {
    namespace import ::prawn::layout::* ::prawn::blockgen::*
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
}

# The tables as prawn::blockgen takes them (devices and ports: the design's,
# or none when only the procs are wanted).
proc opamp::tables {} {
    variable below; variable above; variable passives; variable pairs; variable shared
    variable supplies; variable direct; variable pinEdge; variable geom
    set devs [expr {[info exists ::opamp_devices] ? $::opamp_devices : {}}]
    set ports [expr {[info exists ::opamp_ports] ? $::opamp_ports : {}}]
    dict create name opamp devices $devs ports $ports below $below above $above passives $passives \
        pairs $pairs shared $shared supplies $supplies direct $direct pinEdge $pinEdge geom $geom
}
proc opamp::g {k} { prawn::blockgen::g $k }

# The supply shield (see the head of this file). S shields: list of
# {name kind layer rect guarded-nets ?nets-below?} (shieldcheck.py's
# markers); S pins: the direct nets' pins.
proc opamp::shields {} {
    upvar #0 ::prawn::blockgen::S S
    variable direct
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

proc opamp::draw {} {
    variable below; variable above
    prawn::blockgen::begin [tables]
    upvar #0 ::prawn::blockgen::S S
    checkTables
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
    mapOut [list wallY [dict get $S wallY]]
}

# ::procsOnly: define the procs and stop (a test calls them one by one)
if {[info exists ::procsOnly]} { prawn::blockgen::begin [opamp::tables]; return }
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
cellname create opamp
load opamp
set map [opamp::draw]
save opamp
set f [open $::mapfile.tmp w]
puts $f $map
close $f
file rename -force $::mapfile.tmp $::mapfile
