# The MDAC's common-centroid MIM array (blocks/stage/caparray.tcl) and its
# sign-off (prawn::stagelayout) on the committed design, as `prawn design`
# writes it from targets/adc10b20m.tcl: generation, the kit's full DRC,
# Magic's DRC, the kit's LVS against the capacitors as units, the
# dummy-ring check (capring.py), the shield check (shieldcheck.py). Then a
# perturbed design (other capacitors) drawn and signed off the same way;
# then the planted faults, each on a copy of the signed-off GDS edited by
# gdsedit.py: two units closer than MIM.b (DRC), a bottom plate strapped
# to the other half (LVS), dummies removed (ring check), a piece of the
# top-plate shield removed (shield check); then bad input.
# Time: 1 min 17 s on 2 cores with the machine loaded (three kit DRC runs
# of 10-18 s, three LVS runs of 4-6 s, the rest a few seconds).
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require fileutil

set dir [file join $::env(PRAWN_BUILD) caparray]
set target [file join $::prawnroot targets adc10b20m.tcl]
set design [file join $dir design]
file mkdir $dir
exec [info nameofexecutable] [file join $::prawnroot bin prawn] design $target $design
set t0 [clock milliseconds]
set res [prawn::stagelayout::signoff $design [file join $dir so]]
puts "caparray.test: sign-off [format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]] s"
puts [prawn::stagelayout::report $res]
set so [file join $dir so]
set gds [file join $so layout caparray.gds]
set map [fileutil::cat [file join $so layout caparray.map]]
set cdl [dict get $res cdl]
set caps [dict get $res gen caps]

# A planted fault: gdsedit operations on a copy of the signed-off GDS.
proc plant {name ops} {
    set out [file join $::dir fault $name caparray.gds]
    file mkdir [file dirname $out]
    prawn::opamplayout::editGds $::gds $out [file join $::dir fault $name edit] $ops
    return $out
}
# The map's unit at grid position i j.
proc unitAt {i j} {
    foreach u [dict get $::map units] {
        if {[dict get $u i] == $i && [dict get $u j] == $j} { return $u }
    }
    error "no unit at $i $j"
}
proc box {r {d 0}} {
    lassign $r a b c e
    format "%.3f %.3f %.3f %.3f" [expr {$a-$d}] [expr {$b-$d}] [expr {$c+$d}] [expr {$e+$d}]
}

# By hand, from the kit's cmim model (cap_carea 1.5 fF/um2, CJSW 0.04
# fF/um): the design's 20.35 um square is 1.5 x 414.12 + 4 x 0.04 x 20.35
# = 624.44 fF; a quarter, 156.11 fF, is a square of side u with
# 1.5 u^2 + 0.16 u = 156.11: u = (-0.16 + sqrt(0.0256 + 6 x 156.11))/3 =
# 10.148, drawn 10.15 (the 10 nm grid): four units give 624.63 fF, 0.03 %
# more.
test caparray-feature-1 {units from the sizing: each of the four capacitors (20.35 um square in mdac.sp) as 4 units of 10.15 um, within 0.05 % of its capacitance; the nets as stage.sp writes them} -body {
    set out {}
    dict for {l c} $caps {
        lappend out [list [dict get $c name] [dict get $c top] [dict get $c bot] [dict get $c side] [dict get $c n] [dict get $c u] \
            [expr {abs([dict get $c cu]/[dict get $c c]-1) < 5e-4}]]
    }
    set out
} -result {{xcsp tn bsp 20.35 4 10.15 1} {xcfp tn bfp 20.35 4 10.15 1} {xcsn tp bsn 20.35 4 10.15 1} {xcfn tp bfn 20.35 4 10.15 1}}

# By hand: in the Latin square every capacitor has one unit in each row
# and column, so on a uniform grid its centroid is the mean of the four
# row and four column centres: the array's centre, for all four.
test caparray-feature-2 {common centroid: each capacitor has one unit in every row and every column of the 4 x 4 units, and the four centroids (of the drawn MIMs) coincide with the active array's centre within 5 nm; the ring's 20 units on the same pitch} -body {
    set sums {}; set rows {}; set cols {}; set all {}; set dummies 0
    foreach u [dict get $map units] {
        lassign [prawn::layout::center [dict get $u mim]] x y
        if {[dict get $u letter] eq "dummy"} { incr dummies; continue }
        set c [dict get $u cap]
        dict lappend sums $c [list $x $y]
        dict lappend rows [dict get $u j] $c
        dict lappend cols [dict get $u i] $c
        lappend all [list $x $y]
    }
    set mean {{pts} {
        set sx 0; set sy 0
        foreach p $pts { set sx [expr {$sx + [lindex $p 0]}]; set sy [expr {$sy + [lindex $p 1]}] }
        list [expr {$sx/[llength $pts]}] [expr {$sy/[llength $pts]}]
    }}
    lassign [apply $mean $all] cx cy
    set off 0
    dict for {c pts} $sums {
        lassign [apply $mean $pts] x y
        set off [expr {max($off, abs($x-$cx), abs($y-$cy))}]
    }
    set latin [expr {[lsort -unique [lmap {k v} [concat $rows $cols] {lsort $v}]] eq [list [lsort [dict keys $sums]]]}]
    list $latin [expr {$off < 0.005}] $dummies [dict get $map grid]
} -result {1 1 20 {6 6}}

test caparray-drc-1 {the array is clean on the kit's full DRC deck (main and maximal, density off); Magic's drc(full) disagrees only on MIM.e, 4 markers per unit (the op-amp sign-off's known reason: the outline of every cap_cmim read back from GDS)} -body {
    list [dict get $res drc clean] [dict get $res drc rules] [dict get $res disagree] \
        [expr {[dict get $res magic total] == 4*36 && [dict keys [dict get $res magic rules]] eq "MIM.e"}] \
        [expr {[lindex [dict get $res disagree] 0 3] ne ""}]
} -match glob -result {1 {} {{MIM.e 0 144 *}} 1 1}

test caparray-lvs-1 {the kit's LVS matches the reference (each capacitor as one device of 4 units, m = 4; verdict from the .lvsdb); the 20 dummies, both plates on vss, are not extracted} -body {
    set x [fileutil::cat [lindex [glob -directory [file join $so lvs] *_extracted.cir] 0]]
    set devs [lsort [lmap {- t b w m} [regexp -all -inline -line {^C\S+ (\S+) (\S+) cap_cmim w=(\S+) l=\S+ .* m=(\d+)} $x] {list $t $b $w $m}]]
    list [dict get $res lvs match] [dict get $res lvs counts] $devs
} -result {1 {cap_cmim 4} {{tn bfp 10.15u 4} {tn bsp 10.15u 4} {tp bfn 10.15u 4} {tp bsn 10.15u 4}}}

# By hand: the ring around R x C units holds 2(R + C) + 4 = 20 for 4 x 4.
test caparray-ring-1 {the dummy-ring check on the GDS: 36 MIM units on one grid, the 16 active ones a full block, all 20 ring positions held by dummies of the active units' size with both plates on vss} -body {
    set r [dict get $res ring]
    list [dict get $r pass] [dict get $r units] [dict get $r active] [dict get $r dummies] [dict get $r ring] [dict get $r problems]
} -result {1 36 16 20 {positions 20 held 20} {}}

# By hand: 4 tn lines and 4 tp lines (one per row, each in its own
# channel) and 2 spines over the mesh; 4 bottom nets in each of the 4
# channels the columns tap into: 16 Metal3 lines under it. 26 pieces.
test caparray-shield-1 {the top-plate shield: every TopMetal1 line of tn and tp (8 channel lines, 2 spines) lies over Metal5 on vss, every Metal3 line of the bottom plates (16) under it} -body {
    set s [dict get $res shield]
    set kinds {}
    foreach p [dict get $s shields] { dict incr kinds [dict get $p kind] }
    list [dict get $s pass] $kinds [lsort -unique [lmap p [dict get $s shields] {dict get $p net}]] [dict get $res pass]
} -result {1 {under 10 over 16} vss 1}

# By hand, as in caparray-feature-1: noise_split 0.16 sizes Cs = Cf =
# 859 fF, a 23.88 um square (mdac.sp): 1.5 x 570.25 + 0.16 x 23.88 =
# 859.20 fF; a quarter, 214.80 fF, is u = (-0.16 + sqrt(0.0256 + 6 x
# 214.80))/3 = 11.913, drawn 11.91.
test caparray-robust-1 {a perturbed design (noise_split 0.16: Cs = Cf = 23.88 um in mdac.sp) drawn by the same generator: units of 11.91 um, the array larger; the kit's full DRC finds nothing, LVS matches, the ring and the shield checks pass} -body {
    set pert [variant targets/adc10b20m.tcl pert.tcl {{^name\s.*$} {name adc10b20m_pert} {^noise_split\s.*$} {noise_split     0.16}}]
    set pdesign [file join $dir pdesign]
    exec [info nameofexecutable] [file join $::prawnroot bin prawn] design $pert $pdesign
    set p [prawn::stagelayout::signoff $pdesign [file join $dir pert]]
    list [lsort -unique [lmap {l c} [dict get $p gen caps] {list [dict get $c side] [dict get $c u]}]] \
        [dict get $p drc clean] [dict get $p lvs match] [dict get $p ring pass] [dict get $p shield pass] [dict get $p pass]
} -result {{{23.88 11.91}} 1 1 1 1 1}

# By hand: the two MIMs sit px - u = 16.85 - 10.15 = 6.70 apart (the
# map's pitch); moving the left one 6.20 to the right leaves 0.50 < 0.60
# (MIM.b). The cell moves with its TopMetal1 plate, 0.2 inside its MIM,
# so the two plates come 0.9 apart, under TM1.b 1.64; and the moved plate
# comes 0.505 from the top-plate strap left where the cell was (strap
# 1.64 wide at the old centre; the plate 9.75 wide, moved 6.2:
# 6.2 - 4.875 - 0.82), under TM1.b, with the moved MIM 0.305 from that
# strap (MIM.e 0.6). The Metal5 plate that now overlaps the mesh merges
# with it (a short, not a DRC error).
test caparray-fault-1 {planted fault: one unit moved 6.2 um towards its neighbour, MIMs 0.5 um apart: the kit DRC fails naming MIM.b, once, beside TM1.b and MIM.e from the moved plate (hand analysis above)} -body {
    set u [unitAt 1 4]
    lassign [dict get $map pitch] px py
    set d [format %.3f [expr {$px - [dict get $map unit] - 0.5}]]
    set g [plant mimspace [list "moveinst [box [dict get $u plate] 0.01] $d 0"]]
    set r [prawn::signoff::drc $g caparray [file join $dir fault mimspace drc]]
    list $d [dict get $r clean] [dict exists [dict get $r rules] MIM.b] [expr {[dict exists [dict get $r rules] MIM.b] ? [dict get $r rules MIM.b] : 0}] \
        [lsort [dict keys [dict get $r rules]]]
} -result {6.200 0 1 1 {MIM.b MIM.e TM1.b}}

# The unit of xcsp (bsp) at the top left taps into channel 0, whose
# Metal3 lines run bsp bfp bsn bfn outward from the unit: its Metal4 jog
# is carried on over bfp to bsn's line, which is carried up to it (it
# ends at the highest bsn unit of the channel), and its Via3 moved
# there. By hand
# the layout then holds tn-bsp three times and tn-bsn once: xcsp does not
# match (m 3) and a device tn-bsn has no partner.
test caparray-fault-2 {planted fault: one unit of Cs+ (bsp) strapped to Cs- of the other half (bsn) by its Metal4 jog: LVS fails, naming bsp or bsn and the capacitor} -body {
    set u [unitAt 1 4]
    lassign [dict get $u jog] - y1 - y2
    set y [expr {($y1+$y2)/2.0}]
    set xs [dict get $map lineX [dict get $u channel]]
    set xp [dict get $xs bsp]; set xn [dict get $xs bsn]
    set line [lsearch -inline -exact -index 1 [lsearch -all -inline -exact -index 0 [dict get $map m3] bsn] [dict get $u channel]]
    lassign [lindex $line 2] - ly1 - ly2
    set g [plant wronghalf [list \
        [format "cut 49/0 %.3f %.3f %.3f %.3f" [expr {$xp-0.15}] [expr {$y-0.15}] [expr {$xp+0.15}] [expr {$y+0.15}]] \
        [format "add 50/0 %.3f %.3f %.3f %.3f" [expr {$xn-0.15}] [expr {$y-0.15}] $xp [expr {$y+0.15}]] \
        [format "add 30/0 %.3f %.3f %.3f %.3f" [expr {$xn-0.15}] [expr {$ly2-1.0}] [expr {$xn+0.15}] [expr {$y+0.15}]] \
        [format "add 49/0 %.3f %.3f %.3f %.3f" [expr {$xn-0.095}] [expr {$y-0.095}] [expr {$xn+0.095}] [expr {$y+0.095}]]]]
    set l [prawn::signoff::lvs $g $cdl caparray [file join $dir fault wronghalf lvs]]
    set x [fileutil::cat [lindex [glob -directory [file join $dir fault wronghalf lvs] *_extracted.cir] 0]]
    set devs [lsort [lmap {- t b m} [regexp -all -inline -line {^C\S+ (\S+) (\S+) cap_cmim .* m=(\d+)} $x] {list $t $b $m}]]
    list [dict get $l match] $devs [expr {[llength [dict get $l devices]] > 0}]
} -result {0 {{tn bfp 4} {tn bsn 1} {tn bsp 3} {tp bfn 4} {tp bsn 4}} 1}

test caparray-fault-3 {planted fault: one dummy removed, at a corner and at a side: the ring check fails naming that ring position empty, and only it} -body {
    set out {}
    foreach {name i j} {corner 0 0 side 0 3} {
        set u [unitAt $i $j]
        set g [plant dummy-$name [list "delinst [box [dict get $u plate] 0.01]"]]
        set r [prawn::stagelayout::ringCheck $g caparray [file join $dir fault dummy-$name ring]]
        lassign [prawn::layout::center [dict get $u mim]] x y
        set named [expr {[regexp {^dummy ring position \d+,\d+ at (\S+) (\S+) holds no MIM unit$} [lindex [dict get $r problems] 0] -> px py]
            && abs($px-$x) < 0.01 && abs($py-$y) < 0.01}]
        lappend out [dict get $r pass] [dict get $r ring] [llength [dict get $r problems]] $named
    }
    set out
} -result {0 {positions 20 held 19} 1 1 0 {positions 20 held 19} 1 1}

test caparray-fault-5 {planted fault: a 2 x 2 um Activ rectangle under one unit's MIM: the ring check fails naming MIM over Activ at that rectangle, and only that} -body {
    lassign [prawn::layout::center [dict get [unitAt 2 2] mim]] x y
    set b [format "%.3f %.3f %.3f %.3f" [expr {$x-1}] [expr {$y-1}] [expr {$x+1}] [expr {$y+1}]]
    set g [plant active [list "add 1/0 $b"]]
    set r [prawn::stagelayout::ringCheck $g caparray [file join $dir fault active ring]]
    list [dict get $r pass] [llength [dict get $r problems]] [expr {[lindex [dict get $r problems] 0] eq "MIM over Activ at $b"}]
} -result {0 1 1}

test caparray-fault-4 {planted fault: the Metal5 mesh cut for 3 um under one tn channel line (at a unit column's centre): the shield check fails naming that piece, and only it} -body {
    set t [lsearch -inline -index 1 [dict get $map lines] line]
    lassign $t net - r
    lassign $r x1 y1 x2 y2
    # at the first active column's centre, where only the channel's
    # horizontal strip lies under the line
    lassign [prawn::layout::center [dict get [unitAt 1 1] plate]] xm
    set g [plant shield [list [format "cut 67/0 %.3f %.3f %.3f %.3f" [expr {$xm-1.5}] [expr {$y1-1.0}] [expr {$xm+1.5}] [expr {$y2+1.0}]]]]
    set s [prawn::opamplayout::shieldCheck $g caparray [file join $dir fault shield check]]
    set p [dict get $s problems]
    list $net [dict get $s pass] [llength $p] [string match "shield tm1-$net: no Metal5 *" [lindex $p 0]]
} -result {tn 0 1 1}

test caparray-input-1 {bad input: a pattern that gives a capacitor five units is refused by the generator, naming it} -body {
    list [catch {prawn::stagelayout::generate $design [file join $dir bad] 0 {pattern {ABCA CDAB BADC DCBA}}} msg] \
        [string match "*xcsp has 4 units, the pattern places 5*" $msg]
} -result {1 1}

cleanupTests
