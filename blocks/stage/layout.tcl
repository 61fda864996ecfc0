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

if {[info exists ::procsOnly]} return
foreach v {devfile mapfile} {
    if {![info exists ::$v]} { prawn::layout::fail "stage layout: ::$v is not set (run by prawn::stagelayout::generate)" }
}
if {![namespace exists ::prawn::blockgen]} { source [file join $::prawn::layout::here blockgen.tcl] }
source $::devfile
if {[info exists ::only]} {
    set map [stage::blockCell $::only]
    load $::only
} else {
    prawn::layout::fail "stage layout: the whole stage is not drawn yet (give ::only)"
}
set f [open $::mapfile.tmp w]
puts $f $map
close $f
file rename -force $::mapfile.tmp $::mapfile
