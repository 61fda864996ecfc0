# Layout generator of subckt stage (blocks/stage/stage.sp.in): the whole
# 1.5-bit first stage, drawn in Magic with the prawn::layout primitives,
# the table-driven cells of prawn::blockgen and the kit's device
# generators. Run by prawn::stagelayout::generate through
# prawn::layout::runMagic, which sets:
#   ::devfile   Tcl file setting ::stage_cells (per cell of the stage:
#               its kit devices, flattened, in the generators' form, and
#               its ports: the nets it shares with another cell or the
#               stage's pins), ::stage_ports (the subckt's pins in
#               order), ::stage_opamp (the op-amp instance's nets by the
#               op-amp's pin), and for the op-amp's and the capacitor
#               array's own generators ::opamp_devices, ::opamp_ports,
#               ::caparray_caps, ::caparray_dummy, ::caparray_ports
#   ::mapfile   where this script writes the layout's map
#   ::only      (optional) one cell to draw alone, as cell NAME with its
#               ports as pins (the cells' own sign-off)
# No size is typed here: every device comes from ::stage_cells.
#
# Cells (each drawn once; the partition of the stage's devices into them
# is prawn::stagelayout's table):
#   opamp     the op-amp, by its own generator (blocks/opamp/layout.tcl)
#   caparray  the MDAC's common-centroid MIM array (caparray.tcl)
#   sw        the bottom plates' switches: input (xis*, xif*), feedback
#             (xof*), mid level (xr0*) and the reference transmission
#             gates (xrp*, xrm*), with their bootstraps (xbip, xbin, xbop,
#             xbon, xb0); the p half (vip, bsp, bfp, outp) left of the
#             cell's axis, the n half its mirror image right
#   topsw     the top plates' switches (xtt*) and their dummies (xtd*)
#             with their two bootstraps (xbt, xbtd); tp left, tn right
#             (as the op-amp's inp and inn above it)
#   cmph, cmpl  the sub-ADC's two StrongARM comparators (xch, xcl), each
#             in a cell of its own, its halves mirrored about the cell's
#             axis and its input pairs in common centroid; the threshold
#             inputs' antenna diodes (xda, xdb) a mirrored pair above
#   logic     the decision logic (xap, xa0, xam)
#   decap     the reference pins' decoupling MIM units
# Every MOS group sits in its own guard ring: NMOS in a p+ ring on vss,
# PMOS in an n-well ring with n+ tap on vdd, and each bootstrap's two
# PMOS whose body rides on its capacitor's top plate in a well of their
# own (ring on that node).
namespace eval stage {
    namespace import ::prawn::layout::*
    # geometry of the blockgen cells (um), as the op-amp's (its
    # generator gives each value's rule)
    variable geom {gap 2.0 clear 1.0 axis 4.0 capgap 2.0 pairgap 1.5 port 1.2 busgap 3.0 pitch 0.6 w 0.3
        supw 2.0 supgap 0.6 wall 2.0 edge 2.0 inroute 3.0 stubw 0.3 supstub 0.6}
    # The blockgen cells' tables (see lib/prawn/blockgen.tcl): groups
    # below the passives and above them, passive rows, the two halves'
    # twin nets, the sides of the shared nets (inner to outer), the edge
    # of each port's pin, a vss line between every two bus columns.
    # Letters: upper case the left half (or the first bootstrap), lower
    # case its mirror twin. In the switch cells the bootstrap
    # capacitors come first, then the bootstraps' PMOS, their NMOS and
    # the switches they drive, so that each boosted gate's line runs only
    # between neighbouring groups (in the first extraction, with the caps
    # between bootstraps and switches, gip ran beside outp and gop for
    # 180 um: 13 fF to each, its boost 0.15 V short and the stage's gain
    # error 0.18 %).
    variable cells {
        sw {
            below {}
            passives {{{xbip.xcb xbin.xcb} {xbop.xcb xbon.xcb}} {{xb0.xcb}}}
            above {
                pboot {kind p rows {BACab} near {} shield {} units {A xbip.xm6 a xbin.xm6 B xbop.xm6 b xbon.xm6 C xb0.xm6}}
                wip {kind p ring xbip.cbp rows {AB} near {} shield {} units {A xbip.xm1 B xbip.xm4}}
                win {kind p ring xbin.cbp rows {AB} near {} shield {} units {A xbin.xm1 B xbin.xm4}}
                wop {kind p ring xbop.cbp rows {AB} near {} shield {} units {A xbop.xm1 B xbop.xm4}}
                won {kind p ring xbon.cbp rows {AB} near {} shield {} units {A xbon.xm1 B xbon.xm4}}
                w0 {kind p ring xb0.cbp rows {AB} near {} shield {} units {A xb0.xm1 B xb0.xm4}}
                nboot {kind n rows {EDCBAabcde JIHGFfghij KLMNO} near {} shield {} units {
                    A xbip.xm2 B xbip.xm7 C xbip.xm8 D xbip.xm5 E xbip.xm3
                    a xbin.xm2 b xbin.xm7 c xbin.xm8 d xbin.xm5 e xbin.xm3
                    F xbop.xm2 G xbop.xm7 H xbop.xm8 I xbop.xm5 J xbop.xm3
                    f xbon.xm2 g xbon.xm7 h xbon.xm8 i xbon.xm5 j xbon.xm3
                    K xb0.xm2 L xb0.xm7 M xb0.xm8 N xb0.xm5 O xb0.xm3}}
                nsw {kind n rows {FEDdef CBAabc} near {} shield {} units {
                    A xisp a xisn B xifp b xifn C xofp c xofn
                    D xr0p d xr0n E xrpp.xn e xrpn.xn F xrmp.xn f xrmn.xn}}
                psw {kind p rows {BAab} near {} shield {} units {A xrpp.xp a xrpn.xp B xrmp.xp b xrmn.xp}}
            }
            pairs {{bsp bsn} {bfp bfn} {vip vin} {outp outn} {gip gin} {gop gon}
                {xbip.cbp xbin.cbp} {xbip.cbn xbin.cbn} {xbip.ct xbin.ct} {xbip.x7 xbin.x7}
                {xbop.cbp xbon.cbp} {xbop.cbn xbon.cbn} {xbop.ct xbon.ct} {xbop.x7 xbon.x7}}
            shared {L {refp sp spb p1 p1b} R {g0 refn sm smb vcm s0 s0b p2 p2b}}
            default R
            pinEdge {top {bsp bsn bfp bfn outp outn} bottom {}}
            busShield 1
        }
        topsw {
            below {}
            passives {{{xbt.xcb xbtd.xcb}}}
            above {
                pboot {kind p rows {Aa} near {} shield {} units {A xbt.xm6 a xbtd.xm6}}
                wt {kind p ring xbt.cbp rows {AB} near {} shield {} units {A xbt.xm1 B xbt.xm4}}
                wtd {kind p ring xbtd.cbp rows {AB} near {} shield {} units {A xbtd.xm1 B xbtd.xm4}}
                nboot {kind n rows {EDCBAabcde} near {} shield {} units {
                    A xbt.xm2 B xbt.xm7 C xbt.xm8 D xbt.xm5 E xbt.xm3
                    a xbtd.xm2 b xbtd.xm7 c xbtd.xm8 d xbtd.xm5 e xbtd.xm3}}
                nsw {kind n rows {BAab} near {} shield {} units {A xttn a xttp B xtdn b xtdp}}
            }
            pairs {{tp tn} {xbt.cbp xbtd.cbp} {xbt.cbn xbtd.cbn} {xbt.ct xbtd.ct} {xbt.x7 xbtd.x7}}
            shared {L {gt p1eb} R {gtd vcmi p1e}}
            default R
            pinEdge {top {tn tp} bottom {}}
            busShield 1
        }
        logic {
            below {
                nlog {kind n rows {ABCDEFGHIJKL} near {} shield {} units {
                    A xap.xn.xn1 B xap.xn.xn2 C xap.xn.xn3 D xap.xi.xn
                    E xa0.xn.xn1 F xa0.xn.xn2 G xa0.xn.xn3 H xa0.xi.xn
                    I xam.xn.xn1 J xam.xn.xn2 K xam.xn.xn3 L xam.xi.xn}}
                plog {kind p rows {ABCDEFGHIJKL} near {} shield {} units {
                    A xap.xn.xpa B xap.xn.xpb C xap.xn.xpc D xap.xi.xp
                    E xa0.xn.xpa F xa0.xn.xpb G xa0.xn.xpc H xa0.xi.xp
                    I xam.xn.xpa J xam.xn.xpb K xam.xn.xpc L xam.xi.xp}}
            }
            passives {}
            above {}
            pairs {{dl dh} {dlb dhb}}
            shared {L {p2 sp spb} R {s0 s0b sm smb}}
            default R
            pinEdge {top {} bottom {}}
            busShield 1
        }
    }
}

namespace eval stage {
    # One StrongARM comparator in a cell of its own, its two halves twin
    # nets about the cell's axis (branch a left, b right), so that each
    # half sees the same parasitics (in one cell for both comparators, the
    # extracted stage's thresholds sat 17 and 69 mV out: the decision 3.1
    # fF to one integration node and 0.2 fF to the other). Input devices
    # ACDB over BDCA (A xia, B xib on the input pair, C xra, D xrb on the
    # threshold pair, one finger a unit): each pair in common centroid and
    # each row the mirror image of its halves (mirror 1: the right half's
    # units in FN, drain columns and all; alternate 1: the two input rows'
    # tracks in opposite orders). The tail node (tl) and vdd are strapped
    # and bussed on both sides (shared B): strapped on the right only,
    # the tail coupled 1.2 fF to xa and 2.9 fF to xb, and the extracted
    # stage's thresholds sat 7.5 and 19.5 mV low; now 3.60 and 3.64 fF,
    # xa and xb 18.49 and 18.48 fF (balanceCheck holds it in the
    # sign-off). The threshold inputs' antenna diodes (xda on branch a's
    # rn, xdb on b's rp) a mirrored pair in a row above the groups, each
    # on its own side, so that the two halves stay twins. @C@ the
    # comparator, @P@ @N@
    # its branches' inputs, @RA@ @RB@ their thresholds, @O@ @OB@ its
    # outputs.
    variable comparator {
        below {
            ntail {kind n rows {A} near {} shield {} mirror 1 units {A @C@.xt}}
            nin {kind n rows {ACDB BDCA} near {} shield vss alternate 1 mirror 1 units {A @C@.xia B @C@.xib C @C@.xra D @C@.xrb}}
            nlat {kind n rows {CABD} near {} shield {} mirror 1 units {A @C@.xna B @C@.xnb C @C@.xoa.xn D @C@.xob.xn}}
            plat {kind p rows {GCABDH EF} near {} shield {} mirror 1 units {
                A @C@.xpa B @C@.xpb C @C@.xr1 D @C@.xr2 E @C@.xr3 F @C@.xr4 G @C@.xoa.xp H @C@.xob.xp}}
        }
        passives {{{@C@.xda @C@.xdb}}}
        above {}
        pairs {{@P@ @N@} {@RA@ @RB@} {@C@.xa @C@.xb} {@C@.oa @C@.ob} {@O@ @OB@}}
        shared {L {} R {pc} B {@C@.tl vdd}}
        default R
        pinEdge {top {} bottom {}}
        busShield 1
    }
    # the two comparators: the upper (xch: branch a cip with rthn, b cin
    # with rthp) and the lower (xcl: a cip with rthp, b cin with rthn)
    variable comparators {
        cmph {@C@ xch @P@ cip @N@ cin @RA@ rthn @RB@ rthp @O@ dh @OB@ dhb}
        cmpl {@C@ xcl @P@ cip @N@ cin @RA@ rthp @RB@ rthn @O@ dl @OB@ dlb}
    }
}

# The blockgen tables of cell NAME with its devices and ports.
proc stage::cellTables {name} {
    variable cells; variable geom; variable comparator; variable comparators
    if {[dict exists $comparators $name]} { dict set cells $name [string map [dict get $comparators $name] $comparator] }
    if {![dict exists $cells $name]} { fail "stage layout: no cell '$name' in the tables" }
    if {![dict exists $::stage_cells $name]} { fail "stage layout: the design gives no devices for cell '$name'" }
    set c [dict get $::stage_cells $name]
    dict merge [dict get $cells $name] [dict create name $name devices [dict get $c devices] ports [dict get $c ports] geom $geom]
}

# Draw blockgen cell NAME as Magic cell NAME; returns its map.
proc stage::blockCell {name} {
    cellname create $name
    load $name
    set map [prawn::blockgen::draw [cellTables $name]]
    save $name
    return $map
}


# -- the decoupling cell

namespace eval stage {
    # decap: each device's units in columns of at most `rows` units, its
    # columns side by side (the first device leftmost); geometry (um):
    #   gap    between two units' bottom plates (MIM.b 0.6 between the
    #          MIMs, 0.6 beyond them inside the plates: 1.8 apart; TM1.b
    #          1.64 between two columns' top plates)
    #   bar    a Metal5 join of two bottom plates (vss) across the gap, and
    #          a TopMetal1 column strap (TM1.a 1.64)
    #   lead   from the top row's plates to the pin pads (TopVia1 and its
    #          Metal5 pad: Mn.f 0.6 from the plates)
    variable decap {rows 6 gap 2.0 bar 3.0 lead 4.0}
}

# The decoupling cell: every unit of every device of the cell (cap_cmim
# with m units, the top plate on its net, the bottom plate on vss), the
# bottom plates joined into one Metal5 mesh on vss, each device's top
# plates joined on TopMetal1 (a strap down each column, a bar over the
# tops of its columns), each device's net a Metal5 pin at the top edge
# (TopVia1 from its strap), vss a pin at the bottom edge. Returns the map
# (bbox, pins, units).
proc stage::decapCell {} {
    variable decap
    set c [dict get $::stage_cells decap]
    cellname create decap
    load decap
    set R [dict get $decap rows]; set gap [dict get $decap gap]; set bar [dict get $decap bar]
    # columns: {device net unit-side units}
    set cols {}
    foreach name [lsort -command {apply {{a b} {
        set o {xdrp xdrn xdcm xdci xdtp xdtn}
        expr {[lsearch $o $a] - [lsearch $o $b]}
    }}} [dict keys [dict get $c devices]]] {
        set d [dict get $c devices $name]
        if {[dict get $d type] ne "cap_cmim"} { fail "stage layout: decap device $name is a [dict get $d type]" }
        lassign [dict get $d nets] top bot
        if {$bot ne "vss"} { fail "stage layout: decap $name has its bottom plate on $bot, the cell's mesh is vss" }
        if {[dict get $d w] != [dict get $d l]} { fail "stage layout: decap $name is not square" }
        set m [expr {[dict exists $d m] ? [dict get $d m] : 1}]
        set nc [expr {($m + $R - 1)/$R}]
        for {set k 0} {$k < $nc} {incr k} {
            # near-equal columns, the larger first
            set n [expr {$m/$nc + ($k < $m % $nc ? 1 : 0)}]
            lappend cols [list $name $top [dict get $d w] $n]
        }
    }
    set u 0
    foreach col $cols { set u [expr {max($u, [lindex $col 2])}] }
    # a unit's bottom plate: the MIM and 0.6 of Metal5 all round (the
    # kit's cap_cmim cell, MIM.c)
    set b [expr {$u + 1.2}]
    set p [snap [expr {$b + $gap}]]
    set units {}; set tops {}
    set nrow 0
    set i 0
    foreach col $cols {
        lassign $col name net side n
        set x [snap [expr {$i*$p}]]
        set cx [snap [expr {$x + $b/2.0}]]
        for {set j 0} {$j < $n} {incr j} {
            set y [snap [expr {$j*$p}]]
            set off [snap [expr {($u - $side)/2.0}]]
            set mm [mim ${name}_c${i}_$j [expr {$x + $off}] [expr {$y + $off}] $side $side]
            lappend units [dict create name $name net $net i $i j $j plate [dict get $mm bot] mim [dict get $mm mim]]
            # the bottom plates joined: to the unit below and to the left
            if {$j > 0} { rect m5 [list [expr {$cx - $bar/2}] [expr {$y - $gap}] [expr {$cx + $bar/2}] $y] }
        }
        set nrow [expr {max($nrow, $n)}]
        # the top plates of the column: a TopMetal1 strap over their centres
        # up to the lead
        dict lappend tops $name [list $cx [snap [expr {($n-1)*$p + $b/2.0}]]]
        incr i
    }
    # bottom plates joined across the columns in every row both hold
    for {set k 1} {$k < [llength $cols]} {incr k} {
        set n [expr {min([lindex $cols $k-1 3], [lindex $cols $k 3])}]
        for {set j 0} {$j < $n} {incr j} {
            set cy [expr {$j*$p + $b/2.0}]
            rect m5 [list [expr {$k*$p - $gap}] [expr {$cy - $bar/2}] [expr {$k*$p}] [expr {$cy + $bar/2}]]
        }
    }
    set ytop [snap [expr {($nrow-1)*$p + $b}]]
    set ylead [snap [expr {$ytop + [dict get $decap lead]}]]
    set pins {}
    set hw [expr {1.64/2.0}]
    dict for {name cs} $tops {
        set net [dict get $c devices $name nets]
        set net [lindex $net 0]
        set xs {}
        foreach t $cs {
            lassign $t cx -
            # TM1.a 1.64: from the bottom unit's centre past the top plate
            wire m6 $bar $cx [expr {$b/2.0}] $cx $ylead
            lappend xs $cx
        }
        if {[llength $xs] > 1} { wire m6 $bar [lindex $xs 0] $ylead [lindex $xs end] $ylead }
        set px [lindex $xs 0]
        via m5 m6 $px $ylead
        # the pin: a Metal5 pad 1.0 wide, its top at the cell's edge
        set pr [list [expr {$px - 0.5}] [expr {$ylead - 0.5}] [expr {$px + 0.5}] [expr {$ylead + 0.5}]]
        rect m5 $pr
        dict set pins $net [list m5 $pr]
    }
    # vss: a Metal5 tab from the first unit's plate down to the bottom edge
    set ybot -2.0
    set vr [list 0.5 $ybot 2.5 [expr {$ybot + 1.0}]]
    rect m5 [list 0.5 $ybot 2.5 0.1]
    dict set pins vss [list m5 $vr]
    foreach pn [dict get $c ports] {
        if {![dict exists $pins $pn]} { fail "stage layout: decap port $pn has no pin" }
        pin $pn {*}[dict get $pins $pn]
    }
    save decap
    set xr [snap [expr {([llength $cols]-1)*$p + $b}]]
    dict create bbox [list 0 $ybot $xr [expr {$ylead + 0.5}]] pins $pins units $units pitch $p
}


# -- the whole stage

namespace eval stage {
    # Floor plan: rows bottom to top, cells left to right in a row. A row
    # of one cell puts the cell's axis on the stage's axis x = 0 (the
    # op-amp's, the blockgen cells' x = 0, the capacitor array's centre),
    # so that the halves of op-amp, top-plate switches, array and bottom-
    # plate switches mirror about one line; a row of several is centred.
    # The array is mirrored (FN): its tn spine right, under the op-amp's
    # inn, its tp spine left under inp.
    variable floor {
        {logic cmpl cmph decap}
        {sw}
        {caparray}
        {topsw}
        {opamp}
    }
    variable orient {caparray FN}
    # the sub-ADC's cells, inside the guard rings between it and the
    # analog core
    variable subadc {logic cmpl cmph}
    # Routing between the rows (um):
    #   cellgap   between two cells of a row
    #   margin    a channel's edge to its first and last track (a via
    #             stack's pads, the sub-ADC's guard rings inside it)
    #   space     between two tracks' edges (Mn.b 0.21, Mn.e 0.24 beside a
    #             line over 0.39 wide: kept for all)
    #   busgap    from the widest row to the first side bus line
    #   bspace    between two side bus lines' edges
    #   tm1band   the channel under the op-amp: the top plates' TopMetal1
    #             runs (TM1.a 1.64 and room for the TopVia1 stacks)
    #   adcring   the sub-ADC's guard rings: p+ ring on vss at ringgap
    #             from its cell, an n-well ring on vdd outside it
    #   shieldw   a vss shield line's width between two signal tracks or
    #             two side bus columns (Mn.a 0.20)
    variable route {cellgap 8.0 margin 2.0 space 0.3 busgap 4.0 bspace 0.3 tm1band 6.0 ringgap 1.5 nringgap 3.0 shieldw 0.3}
    # Track and bus line widths by net (um; 0.3 otherwise, Mn.a 0.20): the
    # supplies, and the DAC levels, which carry the sampling capacitors'
    # charge
    variable width {vdd 3.0 vss 3.0 refp 1.0 refn 1.0 vcm 1.0}
    # the supplies: a bus line on both sides of the stage, outermost
    variable supplies {vdd vss}
    # each pin's direction and use in the LEF (Magic's port class and
    # use): the supplies, the residue and the decisions out, the CMFB
    # controls both ways (a bench holds them at the start), the rest in
    variable portKind {vdd {inout power} vss {inout ground} outp {output signal} outn {output signal}
        dh {output signal} dl {output signal} cm1 {inout signal} cm2 {inout signal}}
    # nets routed by hand: the top plates (the op-amp's inputs), on
    # TopMetal1 from the array to the op-amp over the top-plate switches
    variable special {tn tp}
    # the drawing's state
    variable T {}
}

proc stage::r {k} { variable route; dict get $route $k }
proc stage::netw {net} {
    variable width
    expr {[dict exists $width $net] ? [dict get $width $net] : 0.3}
}

# The bbox of Magic cell NAME in its own coordinates.
proc stage::cellBox {name} {
    set cur [cellname list self]
    load $name
    select top cell
    set b [box values]
    select clear
    load $cur
    return $b
}

# Place an instance of cell NAME with its bbox's lower-left at x y in
# orientation orient (N or FN); returns {inst cb}: cb the cell's own bbox.
proc stage::placeCell {name x y orient} {
    set cb [cellBox $name]
    setbox [list $x $y $x $y]
    getcell $name
    set inst [lindex [lindex [what -list] 2] 0 0]
    if {$orient eq "FN"} { sideways }
    lassign [box values] bx by
    if {abs($bx-$x) > 1e-6 || abs($by-$y) > 1e-6} { move [fmt [expr {$x-$bx}]]um [fmt [expr {$y-$by}]]um }
    select clear
    list $inst $cb
}
proc stage::fmt {v} { format %.3f [snap $v] }

# A rect of a placed cell (T cells NAME: cb x y orient) in the stage.
proc stage::toStage {name r} {
    variable T
    dict with T cells $name {}
    prawn::layout::place $r $cb $x $y $orient
}
proc stage::xToStage {name x0} {
    lindex [toStage $name [list $x0 0 $x0 0]] 0
}

# Draw every cell of the floor plan; T cells NAME: map, cb (own bbox),
# axis (own x), pins {{net layer rect edge} ...} in own coordinates with
# the stage's nets (special pins and the array's adapters aside).
proc stage::drawCells {} {
    variable T
    set root [file dirname [file dirname $::prawn::layout::here]]
    set keep $::mapfile
    # the op-amp and the array by their own generators (each writes its
    # map where ::mapfile says)
    set ::mapfile [file rootname $keep]_opamp.map
    namespace eval :: [list source [file join $root blocks opamp layout.tcl]]
    set om [stage::readFile $::mapfile]
    set ::mapfile [file rootname $keep]_caparray.map
    namespace eval :: [list source [file join $root blocks stage caparray.tcl]]
    set cm [stage::readFile $::mapfile]
    set ::mapfile $keep
    dict set T cells opamp [dict create map $om axis 0.0]
    set ux {}
    foreach u [dict get $cm units] { lappend ux [center [dict get $u plate]] }
    set xs [lmap p $ux {lindex $p 0}]
    dict set T cells caparray [dict create map $cm axis [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs])/2.0}]]
    foreach c {sw topsw logic cmpl cmph} { dict set T cells $c [dict create map [blockCell $c] axis 0.0] }
    dict set T cells decap [dict create map [decapCell] axis {}]
    dict for {c cd} [dict get $T cells] {
        dict set T cells $c cb [cellBox $c]
    }
}


proc stage::readFile {f} {
    set h [open $f]; set t [read $h]; close $h
    return $t
}

# The pins of each placed cell for the router, in the stage's
# coordinates: T pins, a list of {net layer rect edge cell}. The op-amp's
# pins carry the stage's nets (::stage_opamp); its inputs (Metal3) and
# the array's top plates (TopMetal1) are the special routes' (T spec);
# the array's bottom-plate buses come out on adapters (Metal5 stubs at
# its bottom edge) and its vss mesh on a pad at its top border.
proc stage::collectPins {{draw 0}} {
    variable T; variable special
    set pins {}
    dict for {c cd} [dict get $T cells] {
        set map [dict get $cd map]
        lassign [toStage $c [dict get $cd cb]] - cy1 - cy2
        set mid [expr {($cy1 + $cy2)/2.0}]
        if {$c eq "caparray"} { set pins [concat $pins [arrayPins $draw]]; continue }
        dict for {pn pr} [dict get $map pins] {
            lassign $pr layer r
            set net [expr {$c eq "opamp" ? [dict get $::stage_opamp $pn] : $pn}]
            set sr [toStage $c $r]
            if {$net in $special} { dict set T spec $c $net [list $layer $sr]; continue }
            lassign [center $sr] - ry
            lappend pins [list $net $layer $sr [expr {$ry > $mid ? "top" : "bottom"}] $c]
        }
    }
    dict set T pins $pins
}

# The array's pins: each bottom-plate bus carried past its left end (in
# the array's own coordinates) to its own column, a via stack up to
# Metal5 there and a Metal5 stub down to the array's bottom edge; the
# vss mesh's top border at the array's centre; the top plates' spine
# ends (T spec).
proc stage::arrayPins {{draw 0}} {
    variable T
    set map [dict get $T cells caparray map]
    lassign [dict get $T cells caparray cb] bx1 by1 bx2 by2
    set out {}
    set k 0
    dict for {net y} [dict get $map busY] {
        # the bus's left end (its pin in the array's own sign-off)
        lassign [dict get $map pins $net] - r
        lassign $r x1
        # stacks 1.0 apart left of the first bus's end, each on its bus
        set xa [snap [expr {$x1 - 2.0 - $k*1.0}]]
        set ext [toStage caparray [list $xa [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]]]
        lassign [center [toStage caparray [list $xa $y $xa $y]]] sx sy
        set stub [toStage caparray [list [expr {$xa - 0.15}] [expr {$by1 - 0.5}] [expr {$xa + 0.15}] $y]]
        if {$draw} {
            rect m2 $ext
            via m2 m5 $sx $sy
            rect m5 $stub
            dict lappend T netmarks [list $net Metal5 {*}[center $stub]]
        }
        lassign $stub s1 s2 s3 s4
        lappend out [list $net m5 [list $s1 $s2 $s3 [expr {$s2 + 1.0}]] bottom caparray]
        incr k
    }
    lassign [dict get $map bbox] - - - Y1
    set ax [dict get $T cells caparray axis]
    set vr [toStage caparray [list [expr {$ax - 1.5}] [expr {$Y1 - 1.0}] [expr {$ax + 1.5}] $Y1]]
    lappend out [list vss m5 $vr top caparray]
    foreach net {tn tp} {
        lassign [dict get $map pins $net] layer r
        dict set T spec caparray $net [list $layer [toStage caparray $r]]
    }
    return $out
}


# Halo of a cell (um): room kept around it in its row (the sub-ADC's
# guard rings).
proc stage::halo {c} {
    variable subadc
    expr {$c in $subadc ? [r ringgap] + 0.36 + [r nringgap] + 0.36 + 0.4 + 0.5 : 0.0}
}

# The sub-ADC's cells' box in the stage (the union of its cells').
proc stage::subadcBox {} {
    variable T; variable subadc
    set bb ""
    foreach c $subadc { set bb [union $bb [toStage $c [dict get $T cells $c cb]]] }
    return $bb
}

# x placement of every row (T cells C: x orient row; y 0 for now): a row
# of one cell on the stage's axis (its own axis), a row of several
# centred. T rows: per row {cells height}.
proc stage::placeRows {} {
    variable T; variable floor; variable orient
    set rows {}
    set ri 0
    foreach row $floor {
        set h 0
        foreach c $row {
            set o [expr {[dict exists $orient $c] ? [dict get $orient $c] : "N"}]
            lassign [dict get $T cells $c cb] x1 y1 x2 y2
            dict set T cells $c orient $o
            dict set T cells $c row $ri
            dict set T cells $c y [halo $c]
            set h [expr {max($h, $y2 - $y1 + 2*[halo $c])}]
        }
        if {[llength $row] == 1} {
            set c [lindex $row 0]
            lassign [dict get $T cells $c cb] x1 y1 x2 y2
            set a [dict get $T cells $c axis]
            dict set T cells $c x [snap [expr {[dict get $T cells $c orient] eq "FN" ? $a - $x2 : $x1 - $a}]]
        } else {
            set w [expr {([llength $row]-1)*[r cellgap]}]
            foreach c $row { lassign [dict get $T cells $c cb] x1 - x2 -; set w [expr {$w + $x2 - $x1 + 2*[halo $c]}] }
            set x [expr {-$w/2.0}]
            foreach c $row {
                lassign [dict get $T cells $c cb] x1 - x2 -
                dict set T cells $c x [snap [expr {$x + [halo $c]}]]
                set x [expr {$x + $x2 - $x1 + 2*[halo $c] + [r cellgap]}]
            }
        }
        lappend rows [dict create cells $row height $h]
        incr ri
    }
    dict set T rows $rows
}

# The channels (0 below the first row ... N above the last): each
# channel's pins, the nets that need the side bus (a supply, a pin of
# the stage, or a net in two channels or more), the side of each bus net
# (the table's, else where its pins lie on average), and each channel's
# tracks in order bottom to top: a track under another wherever a pin
# from below and a pin from above would otherwise meet (their Metal5
# stubs on one column). T chans: per channel {pins tracks height}; T bus:
# net -> side (L R, or both for the supplies).
proc stage::pinsByChannel {} {
    variable T
    set N [llength [dict get $T rows]]
    set chans [lrepeat [expr {$N+1}] {}]
    foreach p [dict get $T pins] {
        lassign $p net layer r edge c
        if {[dict exists $T direct] && [dict exists $T direct $net]} continue
        set k [expr {[dict get $T cells $c row] + ($edge eq "top" ? 1 : 0)}]
        lset chans $k [concat [lindex $chans $k] [list $p]]
    }
    return $chans
}

proc stage::planChannels {} {
    variable T; variable supplies; variable special
    set chans [pinsByChannel]
    set inChan {}
    set k 0
    foreach ps $chans {
        foreach p $ps { dict set inChan [lindex $p 0] $k 1 }
        incr k
    }
    # a pin of the stage whose every cell pin faces the stage's top edge
    # from the top row (or its bottom edge from the bottom row) goes
    # straight to that edge: no track beside other nets' (the op-amp's
    # CMFB controls cm1, cm2, which float on capacitors while it
    # amplifies: a track beside outn gave cm2 16 fF to it, and the
    # extracted stage's output common mode moved 25 mV)
    set N [expr {[llength $chans] - 1}]
    set direct {}
    dict for {net ks} $inChan {
        if {$net ni $::stage_ports || $net in $supplies || [dict size $ks] != 1} continue
        set k [lindex [dict keys $ks] 0]
        set edges [lsort -unique [lmap p [lindex $chans $k] {expr {[lindex $p 0] eq $net ? [lindex $p 3] : [continue]}}]]
        if {($k == $N && $edges eq "top") || ($k == 0 && $edges eq "bottom")} { dict set direct $net $edges }
    }
    dict set T direct $direct
    set chans [lmap ps $chans {lmap p $ps {expr {[dict exists $direct [lindex $p 0]] ? [continue] : $p}}}]
    set bus {}
    dict for {net ks} $inChan {
        if {$net in $supplies} { dict set bus $net both; continue }
        if {[dict exists $direct $net]} continue
        if {$net in $::stage_ports || [dict size $ks] > 1} {
            set xs {}
            foreach p [dict get $T pins] { if {[lindex $p 0] eq $net} { lappend xs [lindex [center [lindex $p 2]] 0] } }
            set mx [expr {[tcl::mathfunc::max {*}$xs]}]; set mn [expr {[tcl::mathfunc::min {*}$xs]}]
            dict set bus $net [expr {$mx + $mn < 0 ? "L" : "R"}]
        }
    }
    # ports with no pin of a cell (none expected: every pin of the stage
    # reaches a device) are an error
    foreach p $::stage_ports {
        if {![dict exists $bus $p] && ![dict exists $direct $p] && $p ni $special} { fail "stage layout: pin $p of the stage reaches no cell" }
    }
    set out {}
    set k 0
    foreach ps $chans {
        set nets [lsort -unique [lmap p $ps {lindex $p 0}]]
        # every channel carries both supplies across the stage
        foreach sn $supplies { if {$sn ni $nets} { lappend nets $sn } }
        set below [lmap p $ps {expr {[lindex $p 3] eq "top" ? $p : [continue]}}]
        set above [lmap p $ps {expr {[lindex $p 3] eq "bottom" ? $p : [continue]}}]
        # constraints: net of a pin below under the net of a pin above on
        # the same column (stubs 0.3 apart at least)
        set after {}
        foreach a $below {
            foreach b $above {
                lassign [lindex $a 2] a1 - a3 -
                lassign [lindex $b 2] b1 - b3 -
                if {[lindex $a 0] ne [lindex $b 0] && $a1 < $b3 + [r space] && $b1 < $a3 + [r space]} {
                    dict set after [lindex $b 0] [lindex $a 0] 1
                }
            }
        }
        # order: Kahn's, nets with pins only below first, then by name
        set rank {}
        foreach n $nets {
            set hasB [llength [lmap p $below {expr {[lindex $p 0] eq $n ? 1 : [continue]}}]]
            set hasA [llength [lmap p $above {expr {[lindex $p 0] eq $n ? 1 : [continue]}}]]
            dict set rank $n [expr {$hasB && !$hasA ? 0 : ($hasB ? 1 : 2)}]
        }
        set order {}
        set left $nets
        while {[llength $left]} {
            set ready [lmap n $left {
                set ok 1
                if {[dict exists $after $n]} { foreach m [dict keys [dict get $after $n]] { if {$m in $left} { set ok 0 } } }
                expr {$ok ? $n : [continue]}
            }]
            if {![llength $ready]} { fail "stage layout: channel $k: the stubs of [join $left {, }] cross each other whatever their tracks' order" }
            set ready [lsort -command [list apply {{rank a b} {
                set d [expr {[dict get $rank $a] - [dict get $rank $b]}]
                expr {$d != 0 ? $d : [string compare $a $b]}
            }} $rank] $ready]
            set n [lindex $ready 0]
            lappend order $n
            set left [lsearch -all -inline -not -exact $left $n]
        }
        # a vss track between every two signal tracks: the outputs, the
        # references and the inputs run the channels beside clocks and
        # decisions (a track beside another couples about 0.1 fF/um)
        set y [r margin]
        set tracks {}
        set shields {}
        set prev ""
        foreach n $order {
            if {$prev ne "" && $prev ni $supplies && $n ni $supplies} {
                lappend shields [list [expr {$y + [r shieldw]/2.0}] $prev $n]
                set y [expr {$y + [r shieldw] + [r space]}]
            }
            set w [netw $n]
            dict set tracks $n [expr {$y + $w/2.0}]
            set y [expr {$y + $w + [r space]}]
            set prev $n
        }
        set h [expr {$y - [r space] + [r margin]}]
        # the channel under the op-amp: the top plates' TopMetal1 band
        if {$k == [dict get $T cells opamp row]} { set h [expr {$h + [r tm1band]}] }
        lappend out [dict create pins $ps tracks $tracks shields $shields height [snap $h]]
        incr k
    }
    dict set T chans $out
    dict set T bus $bus
}

# y placement: channel 0 from y = 0, each row above its channel, each
# cell at its row's base plus its halo. T chanY: each channel's bottom.
proc stage::placeY {} {
    variable T
    set y 0.0
    set cy {}
    set ri 0
    foreach row [dict get $T rows] {
        lappend cy $y
        set y [snap [expr {$y + [dict get [lindex [dict get $T chans] $ri] height]}]]
        foreach c [dict get $row cells] {
            lassign [dict get $T cells $c cb] - y1 - -
            dict set T cells $c y [snap [expr {$y + [halo $c]}]]
        }
        set y [snap [expr {$y + [dict get $row height]}]]
        incr ri
    }
    lappend cy $y
    dict set T chanY $cy
    dict set T ytop [snap [expr {$y + [dict get [lindex [dict get $T chans] end] height]}]]
}

# The side bus: a Metal5 line per bus net on its side, packed into
# columns from the widest row outward (lines of a column 2 um apart in
# y), the supplies outermost on both sides over the whole height. A pin
# of the stage runs on to the nearer edge. T lineX: net -> side -> {x y1
# y2}; T xout: the stage's outer x on each side.
proc stage::sideBus {} {
    variable T; variable supplies
    dict set T busShields {}
    set xl 0; set xr 0
    dict for {c cd} [dict get $T cells] {
        lassign [toStage $c [dict get $cd cb]] x1 - x2 -
        set xl [expr {min($xl, $x1 - [halo $c])}]; set xr [expr {max($xr, $x2 + [halo $c])}]
    }
    # the special routes' TopMetal1 beside the rows
    dict for {c sp} [dict get $T spec] {
        dict for {net lr} $sp { lassign [lindex $lr 1] x1 - x2 -; set xl [expr {min($xl, $x1 - 2)}]; set xr [expr {max($xr, $x2 + 2)}] }
    }
    set ytop [dict get $T ytop]
    # each bus net's track heights
    set ys {}
    set k 0
    foreach ch [dict get $T chans] {
        set y0 [lindex [dict get $T chanY] $k]
        dict for {n ty} [dict get $ch tracks] { dict lappend ys $n [expr {$y0 + $ty}] }
        incr k
    }
    set lineX {}
    set xin(L) [snap [expr {$xl - [r busgap]}]]; set xin(R) [snap [expr {$xr + [r busgap]}]]
    set dirn(L) -1; set dirn(R) 1
    foreach s {L R} {
        set cols {}   ;# per column: its width and its intervals
        set nets [lsort [dict keys [dict filter [dict get $T bus] value $s]]]
        foreach net $nets {
            set y1 [tcl::mathfunc::min {*}[dict get $ys $net]]; set y2 [tcl::mathfunc::max {*}[dict get $ys $net]]
            if {$net in $::stage_ports} {
                if {($y1 + $y2)/2.0 < $ytop/2.0} { set y1 0.0 } else { set y2 $ytop }
            }
            set w [netw $net]
            for {set k 0} {$k < [llength $cols]} {incr k} {
                lassign [lindex $cols $k] cw ivs
                set free [expr {$cw == $w}]
                foreach iv $ivs {
                    lassign $iv a b
                    if {$y1 < $b + 2.0 && $a < $y2 + 2.0} { set free 0; break }
                }
                if {$free} break
            }
            if {$k == [llength $cols]} { lappend cols [list $w {}] }
            lset cols $k 1 [concat [lindex $cols $k 1] [list [list $y1 $y2]]]
            dict set col $net $k
            dict set span $net [list $y1 $y2]
        }
        # a vss shield line beside every column, over the whole height
        set x $xin($s)
        set cx {}
        foreach cl $cols {
            set w [lindex $cl 0]
            lappend cx [snap [expr {$x + $dirn($s)*$w/2.0}]]
            set x [expr {$x + $dirn($s)*($w + [r bspace])}]
            set bs [dict get $T busShields]
            dict lappend bs $s [snap [expr {$x + $dirn($s)*[r shieldw]/2.0}]]
            dict set T busShields $bs
            set x [expr {$x + $dirn($s)*([r shieldw] + [r bspace])}]
        }
        foreach net $nets {
            lassign [dict get $span $net] y1 y2
            dict set lineX $net $s [list [lindex $cx [dict get $col $net]] $y1 $y2]
        }
        foreach net $supplies {
            set w [netw $net]
            set x [expr {$x + $dirn($s)*(0.3)}]
            dict set lineX $net $s [list [snap [expr {$x + $dirn($s)*$w/2.0}]] 0.0 $ytop]
            set x [expr {$x + $dirn($s)*($w + [r bspace])}]
        }
        dict set T xout $s [snap [expr {$x + $dirn($s)*1.0}]]
    }
    dict set T lineX $lineX
}


# A Metal5 stub from a pin's rect to y, and the via to the Metal4 track
# there (track width tw).
proc stage::stub {net r y tw} {
    lassign $r x1 y1 x2 y2
    set x [expr {($x1 + $x2)/2.0}]
    set w [expr {$x2 - $x1}]
    set yc [expr {($y1 + $y2)/2.0}]
    rect m5 [list $x1 [expr {min($yc, $y - $tw/2.0)}] $x2 [expr {max($yc, $y + $tw/2.0)}]]
    via m4 m5 $x $y [expr {max(0.2, $w - 0.1)}] [expr {max(0.2, $tw - 0.1)}]
    return $x
}

# The channels' tracks (Metal4), the pins' stubs (Metal5) and the tracks'
# ends on their bus lines.
proc stage::drawChannels {} {
    variable T; variable supplies
    set k 0
    foreach ch [dict get $T chans] {
        set y0 [lindex [dict get $T chanY] $k]
        dict for {net ty} [dict get $ch tracks] {
            set y [snap [expr {$y0 + $ty}]]
            set tw [netw $net]
            set xs {}
            foreach p [dict get $ch pins] {
                if {[lindex $p 0] ne $net} continue
                lappend xs [stub $net [lindex $p 2] $y $tw]
            }
            if {[dict exists $T bus $net]} {
                foreach s [expr {$net in $supplies ? {L R} : [list [dict get $T bus $net]]}] {
                    lassign [dict get $T lineX $net $s] lx
                    lappend xs $lx
                    via m4 m5 $lx $y [expr {max(0.2, [netw $net] - 0.1)}] [expr {max(0.2, $tw - 0.1)}]
                }
            }
            if {[llength $xs] < 2} { fail "stage layout: channel $k: net $net has one end only" }
            set x1 [tcl::mathfunc::min {*}$xs]; set x2 [tcl::mathfunc::max {*}$xs]
            set ext [expr {max($tw, [netw $net])/2.0 + 0.1}]
            rect m4 [list [expr {$x1 - $ext}] [expr {$y - $tw/2.0}] [expr {$x2 + $ext}] [expr {$y + $tw/2.0}]]
            set ty0 [expr {[dict exists $T trackY $net] ? [dict get $T trackY $net] : {}}]
            dict set T trackY $net [lappend ty0 [list $k $y]]
        }
        incr k
    }
    dict for {net bySide} [dict get $T lineX] {
        dict for {s l} $bySide {
            lassign $l x y1 y2
            set w [netw $net]
            rect m5 [list [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2]
        }
    }
    # the shields: each channel's vss tracks between its signal tracks,
    # across the stage from one vss line to the other, and the bus's vss
    # lines beside its columns, joined to every vss track they cross
    set sw [r shieldw]
    lassign [dict get $T lineX vss L] xl
    lassign [dict get $T lineX vss R] xr
    set vssY [lmap e [dict get $T trackY vss] {lindex $e 1}]
    set k 0
    foreach ch [dict get $T chans] {
        set y0 [lindex [dict get $T chanY] $k]
        foreach sh [dict get $ch shields] {
            lassign $sh ty a b
            set y [snap [expr {$y0 + $ty}]]
            rect m4 [list [expr {$xl - 0.2}] [expr {$y - $sw/2.0}] [expr {$xr + 0.2}] [expr {$y + $sw/2.0}]]
            foreach x [list $xl $xr] { via m4 m5 $x $y [expr {[netw vss] - 0.1}] 0.2 }
            lappend vssY $y
            set cs [dict get $T chanShields]
            lappend cs [list [list [expr {$xl - 0.2}] [expr {$y - $sw/2.0}] [expr {$xr + 0.2}] [expr {$y + $sw/2.0}]] $a $b]
            dict set T chanShields $cs
        }
        incr k
    }
    dict set T vssY $vssY
    foreach s {L R} {
        if {![dict exists $T busShields $s]} continue
        foreach x [dict get $T busShields $s] {
            rect m5 [list [expr {$x - $sw/2.0}] 0.0 [expr {$x + $sw/2.0}] [dict get $T ytop]]
            foreach y $vssY { via m4 m5 $x $y 0.2 0.2 }
        }
    }
}

# The top plates tn and tp (T spec): the array's spine on TopMetal1 up to
# a run under the op-amp, the top-plate switches' pin up on Metal5 and a
# TopVia1, the op-amp's input down on Metal3 and a via stack; the run on
# TopMetal1 joins the three. Where a spine crosses a channel's tracks, a
# Metal5 strip on vss lies between them (tied to the channel's vss
# track): the switched lines never run under a top plate unshielded.
# Returns the shield markers.
proc stage::topPlates {} {
    variable T; variable special
    set ro [dict get $T cells opamp row]
    set yT [snap [expr {[lindex [dict get $T chanY] $ro] + [dict get [lindex [dict get $T chans] $ro] height] - [r tm1band]/2.0}]]
    set hw 0.82
    set shields {}
    foreach net $special {
        set xs {}
        # the array's spine end: TopMetal1 up
        lassign [dict get $T spec caparray $net] - r
        lassign [center $r] sx sy
        lassign $r - - - ry2
        set spine [wire m6 1.64 $sx $sy $sx $yT]
        lappend xs $sx
        # the switches' pin: Metal5 up, TopVia1 (and its pads)
        lassign [dict get $T spec topsw $net] - r
        lassign [center $r] tx ty
        rect m5 [list [lindex $r 0] $ty [lindex $r 2] $yT]
        via m5 m6 $tx $yT
        lappend xs $tx
        # the op-amp's input: Metal3 down, the stack up to TopMetal1
        lassign [dict get $T spec opamp $net] - r
        lassign [center $r] ox oy
        rect m3 [list [lindex $r 0] $yT [lindex $r 2] $oy]
        via m3 m6 $ox $yT
        lappend xs $ox
        wire m6 1.64 [tcl::mathfunc::min {*}$xs] $yT [tcl::mathfunc::max {*}$xs] $yT
        dict set T topRun $net [list [tcl::mathfunc::min {*}$xs] $yT [tcl::mathfunc::max {*}$xs] $sx]
        dict lappend T netmarks [list $net TopMetal1 $sx $yT]
        # shields where the spine crosses a channel's tracks
        set k 0
        foreach ch [dict get $T chans] {
            set c0 [lindex [dict get $T chanY] $k]
            set ys [lmap ty [dict values [dict get $ch tracks]] {expr {$c0 + $ty}}]
            set lo [expr {[tcl::mathfunc::min {*}$ys] - 2.0}]; set hi [expr {[tcl::mathfunc::max {*}$ys] + 2.0}]
            # the spine runs from the array's top to yT
            if {$hi > $ry2 && $lo < $yT} {
                set hi [expr {min($hi, $yT - 1.5)}]
                set sr [norm [list [expr {$sx - $hw - 0.6}] $lo [expr {$sx + $hw + 0.6}] $hi]]
                rect m5 $sr
                set vy [lindex [lmap e [dict get $T trackY vss] {expr {[lindex $e 0] == $k ? [lindex $e 1] : [continue]}}] 0]
                via m4 m5 $sx $vy 1.5 [expr {[netw vss] - 0.1}]
                set nets [lmap n [dict keys [dict get $ch tracks]] {expr {$n eq "vss" ? [continue] : $n}}]
                # the strip lies under the top plate and over the tracks
                lappend shields [list spine-$net-ch$k-top under Metal5 $sr [list $net]] \
                    [list spine-$net-ch$k-tracks over Metal5 $sr $nets]
            }
            incr k
        }
    }
    return $shields
}

# The sub-ADC's guard rings: a p+ ring on vss around its cell, an n-well
# ring with n+ tap on vdd around that (the well a band under the ring
# only), each tied by a via stack and a Metal5 stub to its supply's track
# in the channel above. Returns the two rings.
proc stage::adcRings {} {
    variable T; variable subadc
    set c [lindex $subadc 0]
    set bb [subadcBox]
    set pr [tapRing p [grow $bb [r ringgap]] vss {} 0]
    set nr [tapRing n [grow [dict get $pr outer] [r nringgap]] vdd {} 0 1]
    set k [expr {[dict get $T cells $c row] + 1}]
    foreach ring [list $pr $nr] net {vss vdd} {
        lassign [dict get $ring hole] hx1 - - hy2
        lassign [dict get $ring outer] - - - Y2
        set x [snap [expr {$hx1 + 0.6}]]
        set yr [snap [expr {($hy2 + $Y2)/2.0}]]
        via m1 m5 $x $yr
        set ty [lindex [lmap e [dict get $T trackY $net] {expr {[lindex $e 0] == $k ? [lindex $e 1] : [continue]}}] 0]
        rect m5 [list [expr {$x - 0.3}] $yr [expr {$x + 0.3}] [expr {$ty + [netw $net]/2.0}]]
        via m4 m5 $x $ty 0.5 [expr {[netw $net] - 0.1}]
    }
    list $pr $nr
}

# The markers of the bus's and the channels' shields: each side bus
# line's outer neighbour (a vss line beside it over its length), each
# channel's vss track between two signal tracks (beside both).
proc stage::shieldMarkers {} {
    variable T; variable supplies
    set out {}
    set sw [r shieldw]
    dict for {net bySide} [dict get $T lineX] {
        if {$net in $supplies} continue
        dict for {s l} $bySide {
            lassign $l x y1 y2
            set dir [expr {$s eq "L" ? -1 : 1}]
            set best ""
            foreach xs [dict get $T busShields $s] {
                if {($xs - $x)*$dir > 0 && ($best eq "" || abs($xs - $x) < abs($best - $x))} { set best $xs }
            }
            if {$best eq ""} { fail "stage layout: bus line $net has no shield beside it" }
            lappend out [list bus-$net-$s beside Metal5 [list [expr {$best - $sw/2.0}] $y1 [expr {$best + $sw/2.0}] $y2] [list $net]]
        }
    }
    set i 0
    foreach sh [dict get $T chanShields] {
        lassign $sh r a b
        lappend out [list chan-[incr i] beside Metal4 $r [list $a $b]]
    }
    return $out
}

# The stage's pins: each on its bus line's end at the stage's edge (the
# supplies on the left line's bottom end).
proc stage::stagePins {} {
    variable T; variable supplies; variable portKind
    set pins {}
    # the direct ones: a Metal5 stub from the cell's pin to the edge
    foreach p [dict get $T pins] {
        lassign $p net layer r edge c
        if {![dict exists $T direct $net]} continue
        lassign $r x1 y1 x2 y2
        set ye [expr {$edge eq "top" ? [dict get $T ytop] : 0.0}]
        rect m5 [list $x1 [expr {min($y1, $ye)}] $x2 [expr {max($y2, $ye)}]]
        set pr [list $x1 [expr {$edge eq "top" ? $ye - 1.0 : $ye}] $x2 [expr {$edge eq "top" ? $ye : $ye + 1.0}]]
        dict set pins $net [list m5 $pr]
        pin $net m5 $pr
    }
    foreach net $::stage_ports {
        if {[dict exists $pins $net]} continue
        if {![dict exists $T lineX $net]} { fail "stage layout: pin $net of the stage has no bus line" }
        set s [expr {[dict exists $T lineX $net L] ? "L" : "R"}]
        lassign [dict get $T lineX $net $s] x y1 y2
        set hw [expr {[netw $net]/2.0}]
        set y [expr {$y1 <= 0.0 || $net in $supplies ? $y1 : $y2 - 1.0}]
        dict set pins $net [list m5 [list [expr {$x - $hw}] $y [expr {$x + $hw}] [expr {$y + 1.0}]]]
        pin $net {*}[dict get $pins $net]
    }
    # the LEF's direction and use of each pin
    dict for {net p} $pins {
        lassign [expr {[dict exists $portKind $net] ? [dict get $portKind $net] : {input signal}}] cl use
        setbox [lindex $p 1]
        select area label
        port class $cl
        port use $use
        select clear
    }
    return $pins
}

# The whole stage; returns its map.
proc stage::drawStage {} {
    variable T
    set T [dict create cells {} spec {} pins {} trackY {} netmarks {} direct {} busShields {} chanShields {}]
    drawCells
    cellname create stage
    load stage
    placeRows
    collectPins
    planChannels
    placeY
    # the pins again where the rows now lie, the array's adapters drawn
    dict set T spec {}
    collectPins 1
    set k 0
    foreach ps [pinsByChannel] {
        dict set T chans [lreplace [dict get $T chans] $k $k [dict replace [lindex [dict get $T chans] $k] pins $ps]]
        incr k
    }
    sideBus
    dict for {c cd} [dict get $T cells] {
        dict with cd {}
        dict set T cells $c inst [lindex [placeCell $c $x $y $orient] 0]
    }
    drawChannels
    set shields [concat [topPlates] [shieldMarkers]]
    set rings [adcRings]
    set pins [stagePins]
    save stage
    set cells {}
    dict for {c cd} [dict get $T cells] {
        dict set cells $c [dict create bbox [toStage $c [dict get $cd cb]] orient [dict get $cd orient] row [dict get $cd row] \
            x [dict get $cd x] y [dict get $cd y] cb [dict get $cd cb] map [dict get $cd map]]
    }
    # the block's box: the drawn cell's (the LEF's size and origin)
    dict create bbox [cellBox stage] cells $cells \
        pins $pins shields $shields rings $rings subadc [subadcBox] lineX [dict get $T lineX] chanY [dict get $T chanY] \
        chans [lmap ch [dict get $T chans] {dict remove $ch pins}] topRun [dict get $T topRun] \
        netmarks [dict get $T netmarks] opampNets $::stage_opamp \
        cellPins [lmap p [dict get $T pins] {lrange $p 0 2}]
}

if {[info exists ::procsOnly]} return
foreach v {devfile mapfile} {
    if {![info exists ::$v]} { prawn::layout::fail "stage layout: ::$v is not set (run by prawn::stagelayout::generate)" }
}
if {![namespace exists ::prawn::blockgen]} { source [file join $::prawn::layout::here blockgen.tcl] }
source $::devfile
if {[info exists ::only]} {
    set map [expr {$::only eq "decap" ? [stage::decapCell] : [stage::blockCell $::only]}]
    load $::only
} else {
    set map [stage::drawStage]
    load stage
    # the LEF view: pins with their shapes, each layer's obstruction over
    # the rest of the block (-hide)
    lef write [file join [file dirname $::mapfile] stage.lef] -hide
}
set f [open $::mapfile.tmp w]
puts $f $map
close $f
file rename -force $::mapfile.tmp $::mapfile
