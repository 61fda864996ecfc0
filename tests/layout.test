# Layout primitives (lib/prawn/layout.tcl) proven on a demo cell the
# project draws itself (tests/cases/layout_demo.tcl): clean on the kit's
# full KLayout DRC deck (maximal rules on, density off), matching its
# hand-written schematic (tests/cases/layout_demo.sp) in the kit's KLayout
# LVS with the rppd extracted, guard rings checked on the GDS; planted
# faults: a lone Metal2 square (M2.d, maximal deck only), the GDS without
# the rppd repair, a gap cut in the p+ ring, an n+ ring without contacts,
# a device whose fingers do not split into the common-centroid units.
# Also Magic's own DRC on the demo and where it disagrees with the deck.
# Also mosArray's options the op-amp uses (centred rows, straps on both
# sides, near-equal units, per-row tracks, shield tracks) on a small
# array (tests/cases/layout_array.tcl), with its bad input.
# Time: about 1.5 min on 2 cores (the two DRC runs dominate).
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require fileutil

set dir [file join $::env(PRAWN_BUILD) layout]
set demo [file join $::prawnroot tests cases layout_demo.tcl]
set schem [file join $::prawnroot tests cases layout_demo.sp]

# The rppd of the extracted netlist: list of {w l} in um.
proc extractedRppd {d} {
    set f [lindex [glob -nocomplain -directory $d *_extracted.cir] 0]
    if {$f eq ""} { return {} }
    set out {}
    foreach {- w l} [regexp -all -inline -line -nocase {^R\S*\s+\S+\s+\S+\s+\S+\s+rppd\s+w=([0-9.]+)u\s+l=([0-9.]+)u} [fileutil::cat $f]] {
        lappend out [list $w $l]
    }
    return $out
}

# Build the demo (with Magic's DRC), keep Magic's raw GDS, repair the
# rppd; the schematic's CDL; the kit's decks through prawn::signoff: DRC
# of the demo and of the planted M2.d cell, LVS of the repaired and of
# the raw GDS.
set t0 [clock milliseconds]
set gds [prawn::layout::runMagic $demo demo $dir 1]
set raw [file join $dir demo_raw.gds]
file copy -force $gds $raw
set fixed [prawn::layout::fixGds $gds $gds [file join $dir fix]]
set m2gds [prawn::layout::runMagic [file join $::prawnroot tests cases layout_m2area.tcl] m2area [file join $dir m2area]]
set tmagic [expr {([clock milliseconds]-$t0)/1000.0}]
set cdl [file join $dir demo.cdl]
prawn::signoff::cdl [list $schem] demo $cdl
set drcDemo [prawn::signoff::drc $gds demo [file join $dir drc]]
set drcM2 [prawn::signoff::drc $m2gds m2area [file join $dir drc-m2]]
set lvsDemo [prawn::signoff::lvs $gds $cdl demo [file join $dir lvs]]
set lvsRaw [prawn::signoff::lvs $raw $cdl demo [file join $dir lvs-raw]]
puts "layout.test: Magic and repair [format %.1f $tmagic] s, DRC [dict get $drcDemo seconds] + [dict get $drcM2 seconds] s, LVS [dict get $lvsDemo seconds] + [dict get $lvsRaw seconds] s"

test layout-demo-1 {the demo is drawn by Magic from the primitives; the repair gives GatPoly and EXTBlock to its one rppd} -body {
    list [file exists $gds] $fixed
} -result {1 1}

test layout-drc-1 {the demo is clean on the kit's full DRC deck (main and maximal, density off): no item in the report} -body {
    list [dict get $drcDemo clean] [dict get $drcDemo rules] [llength [glob -nocomplain -directory [file join $dir drc] *maximal*.log]]
} -result {1 {} 1}

test layout-drc-2 {planted fault: a lone 0.3 x 0.3 um Metal2 square (0.09 um2 under 0.144) gives exactly one M2.d, a maximal-deck rule; the via stacks beside it (Metal1 to Metal3, Metal1 to TopMetal2, pads grown to min width and area) give none} -body {
    dict get $drcM2 rules
} -result {M2.d 1}

test layout-lvs-1 {the demo matches its hand-written schematic in the kit's LVS (verdict from the .lvsdb); the rppd is extracted once, w 1 l 5 as in the schematic} -body {
    # the schematic's: XR1 RA RB VSS rppd w=1u l=5u
    regexp -line {^XR1 .* rppd w=([0-9.]+)u l=([0-9.]+)u} [fileutil::cat $schem] -> sw sl
    list [dict get $lvsDemo match] [extractedRppd [file join $dir lvs]] [list $sw $sl] [lsort -stride 2 [dict get $lvsDemo counts]]
} -result {1 {{1 5}} {1 5} {cap_cmim 2 rppd 1 sg13_lv_nmos 4 sg13_lv_pmos 4}}

test layout-lvs-2 {planted fault: Magic's GDS without the repair loses the rppd in extraction and the LVS fails} -body {
    list [dict get $lvsRaw match] [extractedRppd [file join $dir lvs-raw]] [dict exists $lvsRaw counts rppd]
} -result {0 {} 0}

test layout-mos-1 {one MOS from the kit's generator in the four orientations: bounding box, diffusion contact columns (drain on the left of finger 0 as drawn) and gate bar where hand analysis puts them} -body {
    # By hand, w 2 l 0.5 nf 3, from the kit's ruleset (ihp-sg13g2.tcl):
    # contact centre 0.25 + 0.19 (gate_to_diffcont) from each gate centre,
    # so columns 0.88 apart at -1.32 -0.44 0.44 1.32 about the device
    # centre; the diffusion 0.08 + 0.07 beyond the outer contacts: width
    # 2 x 1.47 = 2.94. Height: gate bar centre 1.0 + 0.22 above the
    # centre, poly to 1.37 (+0.08 contact, +0.07 surround); below, poly
    # 0.18 beyond the diffusion: -1.18; 2.55 in all. A column's Metal1 is
    # the contact (0.16 x (2 - 2 x 0.07)) with 0.05 each side: 0.26 x 1.86;
    # the gate bar joins the fingers over +-(0.88 + 0.44), 0.16 high.
    # Placed at x0 0: centre (1.47, 1.18). FN mirrors x (roles read S D S D
    # from the left), FS mirrors y about the box's middle 1.275.
    set out [file join $dir mos mos.txt]
    prawn::layout::runMagic [file join $::prawnroot tests cases layout_mos.tcl] mosdemo [file join $dir mos] 0 [list out $out]
    split [string trim [fileutil::cat $out]] \n
} -result {{N {0.000 0.000 2.940 2.550} {{D {0.020 0.250 0.280 2.110}} {S {0.900 0.250 1.160 2.110}} {D {1.780 0.250 2.040 2.110}} {S {2.660 0.250 2.920 2.110}}} {{0.150 2.320 2.790 2.480}}} {FN {5.000 0.000 7.940 2.550} {{S {5.020 0.250 5.280 2.110}} {D {5.900 0.250 6.160 2.110}} {S {6.780 0.250 7.040 2.110}} {D {7.660 0.250 7.920 2.110}}} {{5.150 2.320 7.790 2.480}}} {FS {10.000 0.000 12.940 2.550} {{D {10.020 0.440 10.280 2.300}} {S {10.900 0.440 11.160 2.300}} {D {11.780 0.440 12.040 2.300}} {S {12.660 0.440 12.920 2.300}}} {{10.150 0.070 12.790 0.230}}} {S {15.000 0.000 17.940 2.550} {{S {15.020 0.440 15.280 2.300}} {D {15.900 0.440 16.160 2.300}} {S {16.780 0.440 17.040 2.300}} {D {17.660 0.440 17.920 2.300}}} {{15.150 0.070 17.790 0.230}}}}

# By hand (tests/cases/layout_array.tcl): rows are built bottom up, so
# the units come C, then B A (middle row), then A B (top row); A's 5
# fingers split near over its 2 units, the larger first in pattern order
# (top row first): 3 on top, 2 in the middle; B's 4 split 2 and 2.
# Every row (dummies included) centred on x = 10. D1 and G1 strapped left
# of the units, the rest right. Tracks only in the rows that use a net:
# S in all 3, D1 D2 G1 G2 in the two AB rows, D3 G3 in C's. Shield tracks
# of VSS: below, between and above the gate tracks, 3 in each AB row
# (G1, G2) and 2 in C's (G3).
test layout-array-1 {mosArray with centred rows, straps on both sides, near-equal units, per-row tracks and shield tracks, against hand analysis} -body {
    set out [file join $dir array array.txt]
    prawn::layout::runMagic [file join $::prawnroot tests cases layout_array.tcl] arrdemo [file join $dir array] 0 [list out $out]
    split [string trim [fileutil::cat $out]] \n
} -result {{{C 1} {B 2} {A 2} {A 3} {B 2}} 10.000 {{D1 L 1} {G1 L 1} {G2 R 0} {G3 R 0} {S R 0} {D2 R 0} {D3 R 0} {VSS R 0}} {{D3 1} {S 3} {G3 1} {D2 2} {G2 2} {D1 2} {G1 2}} {8 {{G1 G2} G3}}}

test layout-array-3 {mosArray's options for twin devices (tests/cases/layout_mirror.tcl): -mirror puts each row's right half (unit and dummy) in FN, so that the twins' drain columns mirror about the axis; a net strapped on both sides has a strap at mirrored places and tracks reaching both; -alternate reverses the second row's source/drain tracks; a shield net may not take both sides} -body {
    set out [file join $dir mirror mirror.txt]
    prawn::layout::runMagic [file join $::prawnroot tests cases layout_mirror.tcl] mirdemo [file join $dir mirror] 0 [list out $out]
    set r [split [string trim [fileutil::cat $out]] \n]
    set d [file join $dir mirror-shield]
    lappend r [catch {prawn::layout::runMagic [file join $::prawnroot tests cases layout_mirror.tcl] mirdemo $d 0 [list out [file join $d x.txt] fault shield]} e] \
        [regsub {^layout: Magic run of layout_mirror.tcl failed: (.*) \(log .*$} $e {\1}]
    lset r 2 [lindex [lindex $r 2] 0]
    set r
} -result [list {{{- N} {B N} {A FN} {- FN}} {{- N} {A N} {B FN} {- FN}}} {DA L DB R GA L GB R T B} 0.000 1 {{DB T DA} {DA T DB}} 1 \
    1 {mosArray arr: the shield net T takes one side}]

test layout-array-2 {bad input to mosArray: fewer fingers than units, a strap side other than left or right, an unknown option, a strap for a net no unit uses: one line each, no GDS} -body {
    set r {}
    foreach f {few side option ghost} {
        set d [file join $dir array-$f]
        lappend r [catch {prawn::layout::runMagic [file join $::prawnroot tests cases layout_array.tcl] arrdemo $d 0 [list out [file join $d x.txt] fault $f]} e] \
            [regsub {^layout: Magic run of layout_array.tcl failed: (.*) \(log .*$} $e {\1}] [file exists [file join $d arrdemo.gds]]
    }
    set r
} -result {1 {mosArray arr: device A has 1 fingers, fewer than its 2 units} 0 1 {mosArray arr: -straps takes left and right, not 'up'} 0 1 {mosArray arr: unknown option '-flip'} 0 1 {mosArray arr: -straps names 'NOPE', which no unit uses} 0}

test layout-ring-1 {ring check on the demo: two closed p+ rings on VSS guard the 16 NMOS (pair: 8 units, 4 dummies; switches: 2 units, 2 dummies), closed n+ rings in NWell on VDD and VDDS the 11 PMOS (loads: 4 units, 2 dummies; switches: 3 units, 2 dummies), all with contacts and a closed Metal1 ring} -body {
    set r [prawn::layout::ringCheck $gds demo [file join $dir ring]]
    set rings [lmap g [dict get $r rings] {list [dict get $g kind] [dict get $g net] [dict get $g closed] [expr {[dict get $g contacts] > 0}] [dict get $g m1closed] [dict get $g wellok]}]
    set guard {}
    foreach d [dict get $r devices] { dict lappend guard [dict get $d type] [dict get $d ring] }
    list [dict get $r pass] $rings [llength [dict get $guard nmos]] [lsort -unique [dict get $guard nmos]] \
        [llength [dict get $guard pmos]] [lsort -unique [dict get $guard pmos]] [dict get $r problems]
} -result {1 {{p VSS 1 1 1 -} {p VSS 1 1 1 -} {n VDD 1 1 1 1} {n VDDS 1 1 1 1}} 16 {1 2} 11 {3 4} {}}

test layout-ring-2 {planted fault: a 1 um gap cut through the pair's p+ ring: the check fails and names that ring (open, no closed Metal1; its box by hand: the array from 0 0 grown by 1 um clearance and the 0.36 um ring) and the 12 NMOS it no longer guards; the switches' NMOS and all PMOS stay guarded} -body {
    set g [prawn::layout::runMagic $demo demo [file join $dir gap] 0 {fault gap}]
    set r [prawn::layout::ringCheck $g demo [file join $dir gap ring]]
    set p [dict get $r problems]
    list [dict get $r pass] \
        [llength [lsearch -all -regexp $p {^p\+ ring \d+ \(VSS\) at -1.360 -1.360 \S+ \S+ is open}]] \
        [llength [lsearch -all -regexp $p {^p\+ ring \d+ \(VSS\) at -1.360 -1.360 \S+ \S+ has no closed Metal1 ring}]] \
        [llength [lsearch -all -regexp $p {^NMOS device \d+ at .* is not inside}]] \
        [llength [lsearch -all -regexp $p {^PMOS}]] [llength $p]
} -result {0 1 1 12 0 14}

test layout-ring-3 {planted fault: the loads' n+ ring without contacts: the check fails, names that ring and the 6 PMOS in it, nothing else} -body {
    set g [prawn::layout::runMagic $demo demo [file join $dir nocont] 0 {fault nocont}]
    set r [prawn::layout::ringCheck $g demo [file join $dir nocont ring]]
    set p [dict get $r problems]
    list [dict get $r pass] [llength [lsearch -all -regexp $p {^n\+ ring \d+ \(VDD\) at .* has no contacts$}]] \
        [llength [lsearch -all -regexp $p {^PMOS device \d+ at .* is not inside}]] \
        [llength [lsearch -all -regexp $p {^NMOS}]] [llength $p]
} -result {0 1 6 0 7}

test layout-magic-1 {Magic's DRC on the demo disagrees with the kit deck on one rule only, MIM.e, at the two top-plate straps, and not once the cell is flattened} -body {
    # Why: Magic's MIM.e (cifout drc style: metal6 not reached by
    # bloat-all from Vmim through metal6, grown 0.6, and MIM) does not
    # follow the top plate's TopMetal1 out of the cap_cmim cell into the
    # strap drawn in the parent, so the strap reads as unrelated
    # TopMetal1 within 0.6 um of the MIM; one error per strap, two straps.
    # Flattened, the strap is the plate's own metal and Magic is clean;
    # KLayout's deck (layout-drc-1) checks flat and reports nothing.
    list [prawn::layout::magicDrc $dir demo] [prawn::layout::magicDrc $dir demo 1]
} -result {{{MiM cap spacing to unrelated metal6 < 0.6um (MIM.e)} 2} {}}

test layout-input-1 {bad input: a device of 37 fingers in the common-centroid pair is refused with one line naming it, and the run leaves no GDS} -body {
    set d [file join $dir split]
    set rc [catch {prawn::layout::runMagic $demo demo $d 0 {fault split}} msg opts]
    list $rc [dict get $opts -errorcode] [regexp {^layout: Magic run of layout_demo.tcl failed: mosArray ncc: device A has 37 fingers, which do not split into 4 equal units \(log } $msg] \
        [llength [split $msg \n]] [file exists [file join $d demo.gds]]
} -result {1 {PRAWN USER} 1 1 0}

test layout-input-2 {bad input at the PRAWN side: a missing generator script, a GDS that is not there, variables that are not pairs} -body {
    list [catch {prawn::layout::runMagic /nonexistent.tcl demo $dir} m1] $m1 \
        [catch {prawn::layout::ringCheck /nonexistent.gds demo $dir} m2] $m2 \
        [catch {prawn::layout::runMagic $demo demo $dir 0 {fault}} m3] $m3
} -result {1 {layout: no generator script /nonexistent.tcl} 1 {layout: no GDS /nonexistent.gds} 1 {layout: variables must be name value pairs, not 'fault'}}

cleanupTests
