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
#             with their two bootstraps (xbt, xbtd); tn left, tp right
#   adc       the sub-ADC: the two StrongARM comparators (xcl left, xch
#             right: their input pairs in common centroid) and the
#             decision logic (xap, xa0, xam)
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
    # of each port's pin. Letters: upper case the left half (or the
    # first bootstrap), lower case its mirror twin.
    variable cells {
        sw {
            below {
                nboot {kind n rows {EDCBAabcde JIHGFfghij KLMNO} near {} shield {} units {
                    A xbip.xm2 B xbip.xm7 C xbip.xm8 D xbip.xm5 E xbip.xm3
                    a xbin.xm2 b xbin.xm7 c xbin.xm8 d xbin.xm5 e xbin.xm3
                    F xbop.xm2 G xbop.xm7 H xbop.xm8 I xbop.xm5 J xbop.xm3
                    f xbon.xm2 g xbon.xm7 h xbon.xm8 i xbon.xm5 j xbon.xm3
                    K xb0.xm2 L xb0.xm7 M xb0.xm8 N xb0.xm5 O xb0.xm3}}
                pboot {kind p rows {BACab} near {} shield {} units {A xbip.xm6 a xbin.xm6 B xbop.xm6 b xbon.xm6 C xb0.xm6}}
                wip {kind p ring xbip.cbp rows {AB} near {} shield {} units {A xbip.xm1 B xbip.xm4}}
                win {kind p ring xbin.cbp rows {AB} near {} shield {} units {A xbin.xm1 B xbin.xm4}}
                wop {kind p ring xbop.cbp rows {AB} near {} shield {} units {A xbop.xm1 B xbop.xm4}}
                won {kind p ring xbon.cbp rows {AB} near {} shield {} units {A xbon.xm1 B xbon.xm4}}
                w0 {kind p ring xb0.cbp rows {AB} near {} shield {} units {A xb0.xm1 B xb0.xm4}}
            }
            passives {{{xbip.xcb xbin.xcb} {xbop.xcb xbon.xcb}} {{xb0.xcb}}}
            above {
                psw {kind p rows {BAab} near {} shield {} units {A xrpp.xp a xrpn.xp B xrmp.xp b xrmn.xp}}
                nsw {kind n rows {FEDdef CBAabc} near {} shield {} units {
                    A xisp a xisn B xifp b xifn C xofp c xofn
                    D xr0p d xr0n E xrpp.xn e xrpn.xn F xrmp.xn f xrmn.xn}}
            }
            pairs {{bsp bsn} {bfp bfn} {vip vin} {outp outn} {gip gin} {gop gon}
                {xbip.cbp xbin.cbp} {xbip.cbn xbin.cbn} {xbip.ct xbin.ct} {xbip.x7 xbin.x7}
                {xbop.cbp xbon.cbp} {xbop.cbn xbon.cbn} {xbop.ct xbon.ct} {xbop.x7 xbon.x7}}
            shared {L {refp sp spb p1 p1b} R {g0 refn sm smb vcm s0 s0b p2 p2b}}
            default R
            pinEdge {top {bsp bsn bfp bfn outp outn} bottom {}}
        }
        topsw {
            below {
                nboot {kind n rows {EDCBAabcde} near {} shield {} units {
                    A xbt.xm2 B xbt.xm7 C xbt.xm8 D xbt.xm5 E xbt.xm3
                    a xbtd.xm2 b xbtd.xm7 c xbtd.xm8 d xbtd.xm5 e xbtd.xm3}}
                pboot {kind p rows {Aa} near {} shield {} units {A xbt.xm6 a xbtd.xm6}}
                wt {kind p ring xbt.cbp rows {AB} near {} shield {} units {A xbt.xm1 B xbt.xm4}}
                wtd {kind p ring xbtd.cbp rows {AB} near {} shield {} units {A xbtd.xm1 B xbtd.xm4}}
            }
            passives {{{xbt.xcb xbtd.xcb}}}
            above {
                nsw {kind n rows {BAab} near {} shield {} units {A xttp a xttn B xtdp b xtdn}}
            }
            pairs {{tn tp} {xbt.cbp xbtd.cbp} {xbt.cbn xbtd.cbn} {xbt.ct xbtd.ct} {xbt.x7 xbtd.x7}}
            shared {L {gt p1eb} R {gtd vcmi p1e}}
            default R
            pinEdge {top {tn tp} bottom {}}
        }
        adc {
            below {
                nlog {kind n rows {ABCDEFGHIJKL} near {} shield {} units {
                    A xap.xn.xn1 B xap.xn.xn2 C xap.xn.xn3 D xap.xi.xn
                    E xa0.xn.xn1 F xa0.xn.xn2 G xa0.xn.xn3 H xa0.xi.xn
                    I xam.xn.xn1 J xam.xn.xn2 K xam.xn.xn3 L xam.xi.xn}}
                plog {kind p rows {ABCDEFGHIJKL} near {} shield {} units {
                    A xap.xn.xpa B xap.xn.xpb C xap.xn.xpc D xap.xi.xp
                    E xa0.xn.xpa F xa0.xn.xpb G xa0.xn.xpc H xa0.xi.xp
                    I xam.xn.xpa J xam.xn.xpb K xam.xn.xpc L xam.xi.xp}}
                ntail {kind n rows {aA} near {} shield {} units {A xch.xt a xcl.xt}}
                nin {kind n rows {dcbaABCD abcdDCBA} near {} shield {} units {
                    A xch.xia B xch.xib C xch.xra D xch.xrb a xcl.xia b xcl.xib c xcl.xra d xcl.xrb}}
                nlat {kind n rows {dcbaABCD} near {} shield {} units {
                    A xch.xna B xch.xnb C xch.xoa.xn D xch.xob.xn a xcl.xna b xcl.xnb c xcl.xoa.xn d xcl.xob.xn}}
                plat {kind p rows {dcbaABCD hgfeEFGH} near {} shield {} units {
                    A xch.xpa B xch.xpb C xch.xr1 D xch.xr2 E xch.xr3 F xch.xr4 G xch.xoa.xp H xch.xob.xp
                    a xcl.xpa b xcl.xpb c xcl.xr1 d xcl.xr2 e xcl.xr3 f xcl.xr4 g xcl.xoa.xp h xcl.xob.xp}}
            }
            passives {}
            above {}
            pairs {{dl dh} {dlb dhb} {xcl.tl xch.tl} {xcl.xa xch.xa} {xcl.xb xch.xb} {xcl.oa xch.oa} {xcl.ob xch.ob}}
            shared {L {cip rthp p2 sp spb} R {cin rthn pc s0 s0b sm smb}}
            default R
            pinEdge {top {} bottom {}}
        }
    }
}

# The blockgen tables of cell NAME with its devices and ports.
proc stage::cellTables {name} {
    variable cells; variable geom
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
    prawn::layout::fail "stage layout: the whole stage is not drawn yet (give ::only)"
}
set f [open $::mapfile.tmp w]
puts $f $map
close $f
file rename -force $::mapfile.tmp $::mapfile
