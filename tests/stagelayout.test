# The whole stage's layout (blocks/stage/layout.tcl) and its sign-off
# (prawn::stagelayout::stageSignoff, the stage step of bin/prawn signoff)
# on the committed design: the suite's one run of `prawn signoff`
# (common.tcl, sharedSignoff) signs off the op-amp, then the whole stage,
# and extracts both into one design folder, which the suite's short check
# runs its benches on. Then the planted faults the brief and issue 13
# name, each on a copy of the signed-off GDS edited by gdsedit.py (inside
# the cell that holds it: the capacitor array, the sub-ADC, the switches)
# and each failing the check it names.
# Time (this file's own runs; the shared sign-off is the suite's): one kit
# DRC of the whole stage (about 25 s), two runs of its antenna rules (the
# diodes deleted; Ant_b lowered: about 8 s each), two of antenna.py (5 s
# each), eleven LVS runs (5 s each), the ring
# and dummy-ring checks (under 1 s), the two comparator cells drawn and
# extracted alone as planted (about 30 s), the logic cell signed off alone
# as planted (about 35 s).
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require fileutil

set dir [file join $::env(PRAWN_BUILD) stagelayout]
file mkdir $dir

lassign [sharedSignoff] rc out so ext design
set res [fileutil::cat [file join $so stage_signoff.tcl]]
set sdir [file join $so stage]
set gds [file join $sdir layout stage.gds]
set map [fileutil::cat [file join $sdir layout stage.map]]
set cdl [file join $sdir stage.cdl]
lassign [prawn::stagelayout::stageDevices $design] ports sdevs

# A planted fault: gdsedit operations on a copy of the signed-off GDS.
proc plant {name ops} {
    set out [file join $::dir fault $name stage.gds]
    file mkdir [file dirname $out]
    prawn::opamplayout::editGds $::gds $out [file join $::dir fault $name edit] $ops
    return $out
}
# The names in a list of LVS pairs, both sides, split where KLayout joins
# a net's several labels.
proc pairNames {pairs} {
    set out {}
    foreach p $pairs { lappend out {*}[split [dict get $p layout] ,] {*}[split [dict get $p schematic] ,] }
    lsort -unique [lmap n $out {expr {$n eq "" ? [continue] : [string tolower $n]}}]
}
# A cell's map inside the stage's.
proc cellMap {c} { dict get $::map cells $c map }
# Centroid {x y} of a device's units in a blockgen cell's map (weighted
# by fingers).
proc centroid {cell group dev} {
    set sx 0; set sy 0; set n 0
    foreach u [dict get [cellMap $cell] groups $group units $dev] {
        lassign $u b nf
        lassign [prawn::layout::center $b] x y
        set sx [expr {$sx + $nf*$x}]; set sy [expr {$sy + $nf*$y}]; incr n $nf
    }
    list [expr {$sx/$n}] [expr {$sy/$n}]
}
# The capacitor array's unit at grid position i j (its own map).
proc unitAt {i j} {
    foreach u [dict get [cellMap caparray] units] {
        if {[dict get $u i] == $i && [dict get $u j] == $j} { return $u }
    }
    error "no unit at $i $j"
}
proc box {r {g 0}} {
    lassign $r a b c d
    format "%.3f %.3f %.3f %.3f" [expr {$a-$g}] [expr {$b-$g}] [expr {$c+$g}] [expr {$d+$g}]
}

test stagelayout-signoff-1 {prawn signoff on the committed design: the stage's verdict PASS, its report written, its extraction in the same folder as the op-amp's (stage.sp holds the extracted stage, opamp.sp the extracted op-amp)} -body {
    list $rc [dict get $res pass] [dict get $res failures] \
        [regexp {Verdict: \*\*PASS\*\*} [fileutil::cat [file join $so stage_signoff.md]]] \
        [dict exists $res extract error] [prawn::check::extractedStage $ext] \
        [regexp {klayout-pex} [fileutil::cat [file join $ext opamp.sp]]]
} -result {0 1 {} 1 0 1 1}

# Every device of the stage in exactly one cell (the partition), every
# MOS of the blockgen cells drawn in units whose fingers add up to its ng.
test stagelayout-gen-1 {every device of the stage in one cell; every MOS of the switch, top-plate, comparator and logic cells drawn with its fingers, every row between two dummies} -body {
    set cells [prawn::stagelayout::cellsOf $sdevs]
    set bad {}
    foreach c {sw topsw cmph cmpl logic} {
        set devs [prawn::opamplayout::genDevices [dict get $cells $c]]
        set units {}
        dict for {g gd} [dict get [cellMap $c] groups] {
            dict for {dn us} [dict get $gd units] {
                set nf 0
                foreach u $us { incr nf [lindex $u 1] }
                dict set units $dn $nf
            }
            if {[dict get $gd dummies] != 2*[llength [dict get $gd rows]]} { lappend bad "$c $g dummies" }
        }
        dict for {n d} $devs {
            if {![string match sg13_* [dict get $d type]]} continue
            if {![dict exists $units $n] || [dict get $units $n] != [dict get $d nf]} { lappend bad $n }
        }
    }
    set n 0
    dict for {c ds} $cells { incr n [llength $ds] }
    list [expr {$n == [llength $sdevs]}] $bad
} -result {1 {}}

# By hand: each comparator's four input devices (A xia, B xib on the
# inputs, C xra, D xrb on the thresholds), two one-finger units each in
# the rows ACDB over BDCA (positions 0 to 3): A at 0 and 3, B at 3 and 0,
# C at 1 and 2, D at 2 and 1, all at 1.5 and between the rows, the row's
# centre: one centroid, on the cell's axis. Each row is its halves' mirror
# image (A opposite B, C opposite D), and so are the branches' straps (xa
# left, xb right) and the inputs' (cip, cin).
test stagelayout-gen-2 {the comparators' input pairs in common centroid on each comparator's own axis, each comparator's two halves mirrored about it (its branch nets' and inputs' straps)} -body {
    set out {}
    foreach {cell c} {cmph xch cmpl xcl} {
        set cs [lmap d {xia xib xra xrb} {centroid $cell nin $c.$d}]
        lappend out [expr {[llength [lmap p $cs {expr {abs([lindex $p 0]) < 0.01 && abs([lindex $p 1]-[lindex $cs 0 1]) < 0.01 ? 1 : [continue]}}]] == 4}]
        set st [dict get [cellMap $cell] groups nin straps]
        set ok 1
        foreach {a b} [list $c.xa $c.xb cip cin] {
            lassign [dict get $st $a] a1 - a3 -
            lassign [dict get $st $b] b1 - b3 -
            if {abs($a1 + $b3) > 0.011 || abs($a3 + $b1) > 0.011} { set ok 0 }
        }
        lappend out $ok
    }
    set out
} -result {1 1 1 1}

test stagelayout-gen-3 {one axis: the op-amp's axis, the top-plate switches' and the bottom-plate switches' axes and the capacitor array's centre at x = 0; the top plates' TopMetal1 runs mirror each other} -body {
    set out {}
    foreach c {opamp topsw sw} {
        set cd [dict get $map cells $c]
        lassign [prawn::layout::place {0 0 0 0} [dict get $cd cb] [dict get $cd x] [dict get $cd y] [dict get $cd orient]] x
        lappend out [expr {abs($x) < 0.01}]
    }
    lassign [dict get $map cells caparray bbox] a1 - a3 -
    lappend out [expr {abs($a1 + $a3) < 0.02}]
    lassign [dict get $map topRun tn] n1 ny n3
    lassign [dict get $map topRun tp] p1 py p3
    lappend out [expr {abs($n1 + $p3) < 0.01 && abs($n3 + $p1) < 0.01 && $ny == $py}]
} -result {1 1 1 1 1}

test stagelayout-drc-1 {the kit's full DRC (main and maximal decks and the antenna rules, density off) finds nothing on the whole stage: no antenna marker either (case c-antenna)} -body {
    set d [dict get $res drc]
    list [dict get $d clean] [dict get $d total] [llength [glob -nocomplain -directory [file join $sdir drc] *maximal*.log]] \
        [llength [glob -nocomplain -directory [file join $sdir drc] *antenna*.log]]
} -result {1 0 1 1}

# The kit's antenna rules alone (run_drc.py --antenna_only, 7 s on the
# stage against 70 s for the sign-off's whole deck, which holds them too)
# on a stage GDS: the count of each rule's markers, from the deck's
# .lyrdb. The signed-off stage itself is held to 0 by stagelayout-drc-1.
proc antennaRules {g name} {
    set d [file join $::dir antenna $name]
    file mkdir $d
    prawn::sim::run $d [prawn::signoff::kitScript drc run_drc.py] klayout [list --path=$g --topcell=stage --run_dir=$d --antenna_only]
    prawn::signoff::lyrdbCounts [lindex [glob -directory $d *_antenna.lyrdb] 0]
}

# By hand: rthp and rthn each reach four gates of 0.5 x 2 um (the
# threshold pair's units, xra and xrb, two one-finger units a device, in
# both comparators: 4 um2 a net) and the top plates of their decoupling
# (xdtp, xdtn: m_dt = 2 units of cdu_s = 20 um, 800 um2 of TopMetal1, at
# the Ant.b limit of 200 already, straps and lower metals beside). With a
# diode on the net the limit is Ant.e's 20000: no marker. The four
# diodes deleted: each of the eight gates marked at TopMetal1 and again
# at TopMetal2 (the cumulative sum carries on): 8 + 8, nothing else.
# The signed-off stage with the comparators' four antenna diodes deleted
# (planted once, read by two tests).
proc noDiodeGds {} {
    set g [file join $::dir fault nodiode stage.gds]
    if {[file exists $g]} { return $g }
    set ops {}
    foreach {cell c} {cmph xch cmpl xcl} {
        lappend ops "cell $cell"
        foreach dn {xda xdb} { lappend ops "delinst [box [dict get [cellMap $cell] passives $c.$dn bbox] 0.01]" }
    }
    plant nodiode $ops
}
test stagelayout-antenna-1 {planted: the comparators' antenna diodes deleted from the signed-off stage (which stagelayout-drc-1 holds to 0 markers), Ant.b at TopMetal1 and TopMetal2 on the eight threshold gates} -body {
    antennaRules [noDiodeGds] nodiode
} -result {Ant.b_TopMetal1 8 Ant.b_TopMetal2 8}

# Case c-antratio (issue 29): the pins whose gates carry no diode (the
# clocks, the comparators' inputs) and their antenna ratios, which the
# sign-off computes by the kit's formula (antenna.py, held by hand in
# signoff-antenna-1/-2 and against the kit's own deck in
# stagelayout-antratio-2). The README names every such pin with its
# ratio in one sentence ("`p1e` 167, ... here"): each figure within 1 %
# of the sign-off's, no bare pin left out, and the report's row lists
# them.
test stagelayout-antratio-1 {case c-antratio: the README's antenna ratios of the stage's bare pins (p1e, p1eb, p2, p1 and the rest) are the sign-off's by the kit's formula within 1 %, none left out; the case's four within 1 % too; the sign-off report lists them} -body {
    set a [dict get $res antenna]
    set bare [prawn::signoff::bareAntennas $a]
    set readme [regsub -all {\s+} [fileutil::cat [file join $::prawnroot README.md]] " "]
    if {![regexp {no diode: their ratios by the kit's formula are ((?:`[a-z0-9]+` [0-9.]+,? ?)+) here} $readme -> said]} {
        error "README: no sentence of the bare pins' antenna ratios"
    }
    set out {}
    foreach {- pin v} [regexp -all -inline {`([a-z0-9]+)` ([0-9.]+)} $said] {
        set r [expr {[dict exists $bare $pin] ? [dict get $bare $pin] : "absent"}]
        if {$r eq "absent" || abs($v - $r) > 0.01*$r} { lappend out "$pin: README $v, sign-off $r" }
    }
    foreach {pin r} $bare {
        if {![regexp "`$pin` " $said]} { lappend out "$pin ($r) not in the README" }
    }
    # the case's own four ratios (two computations of its own) too
    set case {}
    foreach line [split [fileutil::cat [file join $::prawnroot tests fixtures c-antratio expected.md]] \n] {
        if {[regexp {^\| (p[0-9a-z]+) \| ([0-9.]+) \|$} $line -> pin v]} {
            set r [dict get $bare $pin]
            lappend case $pin [expr {abs($v - $r) <= 0.01*$r}]
        }
    }
    set rep [fileutil::cat [file join $so stage_signoff.md]]
    list $out [lrange $bare 0 7] $case [regexp {antenna ratio of each pin whose gates have no diode[^|]*\| pass, p1e 167} $rep]
} -match glob -result {{} {p1e 167.* p1eb 166.* p2 111.* p1 94.*} {p1e 1 p1eb 1 p2 1 p1 1} 1}

# The ratios against the kit's own deck: a copy of its DRC folder (in
# the test's build folder) with Ant_b lowered to 30 flags every gate
# without a diode whose ratio reaches 30, and writes the ratio it
# computed (sum_m1_tm2) beside each marker. antenna.py must list the
# same gates (by their boxes' centres) with the same ratios (0.1 %).
test stagelayout-antratio-2 {the antenna ratios of antenna.py against the kit's own antenna deck with Ant_b lowered to 30: the same gates without a diode, the same ratios within 0.1 %} -body {
    set kit [file join $dir kitdrc]
    file delete -force $kit
    file copy [file dirname [prawn::signoff::kitScript drc run_drc.py]] $kit
    set json [file join $kit rule_decks sg13g2_tech_default.json]
    set t [fileutil::cat $json]
    if {![regsub {"Ant_b": 200.0} $t {"Ant_b": 30.0} t]} { error "the kit's Ant_b is not 200.0" }
    fileutil::writeFile $json $t
    set d [file join $dir antenna low]
    file mkdir $d
    prawn::sim::run $d [file join $kit run_drc.py] klayout [list --path=$gds --topcell=stage --run_dir=$d --antenna_only]
    set kitGates {}
    foreach {- item} [regexp -all -inline {<item>(.*?)</item>} [fileutil::cat [lindex [glob -directory $d *_antenna.lyrdb] 0]]] {
        if {![string match *'Ant.b_TopMetal2'* $item]} continue
        regexp {polygon: \(([^)]*)\)} $item -> poly
        regexp {\[#sum_m1_tm2\] float: ([0-9.eE+-]+)} $item -> r
        set xs {}; set ys {}
        foreach pt [split $poly ";"] { lassign [split $pt ,] x y; lappend xs $x; lappend ys $y }
        set xs [lsort -real $xs]; set ys [lsort -real $ys]
        dict set kitGates [format "%.3f %.3f" [expr {([lindex $xs 0]+[lindex $xs end])/2}] [expr {([lindex $ys 0]+[lindex $ys end])/2}]] $r
    }
    set ours {}
    foreach g [dict get [prawn::signoff::antenna $gds stage [file join $dir antenna ours] 30] gates] {
        lassign $g x y r - diode
        if {!$diode} { dict set ours [format "%.3f %.3f" $x $y] $r }
    }
    set off {}
    foreach k [lsort -unique [concat [dict keys $kitGates] [dict keys $ours]]] {
        if {![dict exists $kitGates $k] || ![dict exists $ours $k]} { lappend off "$k: only one side"; continue }
        set a [dict get $kitGates $k]; set b [dict get $ours $k]
        if {abs($a - $b) > 1e-3*$a} { lappend off "$k: kit $a, antenna.py $b" }
    }
    list [expr {[dict size $kitGates] >= 40}] [dict size $kitGates] [dict size $ours] $off
} -match glob -result {1 * * {}}

# The sign-off's own reading of the same plant (stagelayout-antenna-1's
# copy without the four diodes): rthp and rthn reach their gates with no
# diode, so their limit is Ant.b's 200, which the decoupling's 800 um2 of
# TopMetal1 over 4 um2 of gate already passes (by hand, above): the
# failures name both pins, and nothing else.
test stagelayout-antratio-3 {planted: the comparators' antenna diodes deleted: the sign-off's antenna failures name rthp and rthn, over Ant.b's 200, and no other pin} -body {
    set f [prawn::signoff::antennaFailures [prawn::signoff::antenna [noDiodeGds] stage [file join $dir antenna nodiode-ratio]]]
    list [llength $f] [lsort [lmap l $f {lindex [regexp -inline {pin (\w+)} $l] 1}]] [llength [lsearch -all -regexp $f {: (2\d\d|[3-9]\d\d)\.\d+ \(limit 200, Ant\.b\)$}]] \
        [prawn::signoff::antennaFailures [dict get $res antenna]]
} -result {2 {rthn rthp} 2 {}}

# By hand: Magic's MIM.e on a cap read back from GDS marks its outline,
# four edges a MIM unit: the array's units (its grid), the decoupling
# units (the devices' m), the bootstraps' and the op-amp's caps (one unit
# each).
test stagelayout-magic-1 {Magic's DRC disagrees on MIM.e only, four marks a MIM unit, and the reason is given} -body {
    lassign [dict get [cellMap caparray] grid] gc gr
    set n [expr {$gc*$gr}]
    foreach d $sdevs {
        lassign $d name type nets vals
        if {$type ne "cap_cmim" || [string match {xc[sf][pn]_*} $name]} continue
        incr n [expr {[dict exists $vals m] ? int([dict get $vals m]) : 1}]
    }
    list [dict keys [dict get $res magic rules]] [expr {[dict get $res magic rules MIM.e] == 4*$n}] \
        [llength [dict get $res disagree]] [expr {[lindex [dict get $res disagree] 0 3] ne ""}]
} -result {MIM.e 1 1 1}

test stagelayout-lvs-1 {the kit's LVS matches the stage the benches simulate, its pins the stage's 26 by name, both rppd extracted} -body {
    list [dict get $res lvs match] [expr {[dict get $res pins layout] eq [lsort [string tolower $ports]]}] [llength $ports] \
        [dict get $res rppd layout] [dict get $res rppd schematic]
} -result {1 1 26 2 2}

test stagelayout-rings-1 {the guard-ring check: every ring closed with contacts, every MOS of the stage inside a ring; the sub-ADC inside a p+ ring and an n-well band ring of its own; the array's dummy ring complete} -body {
    set r [dict get $res ring]
    list [dict get $r pass] [dict get $res guard] [dict get $res capring pass] [dict get $res capring ring]
} -result {1 {nband p} 1 {positions 20 held 20}}

test stagelayout-shield-1 {the shield check on the whole stage: the op-amp's and the array's shields in place, and a vss strip under each top-plate spine where it crosses a channel's tracks} -body {
    set s [dict get $res shield]
    set names [lmap x [dict get $s shields] {dict get $x name}]
    list [dict get $s pass] [llength [lsearch -all $names opamp-*]] [llength [lsearch -all $names caparray-*]] \
        [expr {[llength [lsearch -all $names spine-*]] >= 4}]
} -result {1 15 26 1}

# The committed LEF (blocks/stage/stage.lef, written by prawn signoff
# -commit 1) read as text: size, origin, each pin's direction, use,
# layer and rectangles.
proc lefRead {f} {
    set t [fileutil::cat $f]
    set out [dict create pins {}]
    regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $t -> w h
    regexp {ORIGIN\s+(\S+)\s+(\S+)\s*;} $t -> ox oy
    dict set out size [list $w $h]; dict set out origin [list $ox $oy]
    foreach {- name body} [regexp -all -inline {PIN (\S+)\n(.*?)\n\s*END \1\n} $t] {
        set d [dict create dir "" use "" rects {}]
        regexp {DIRECTION (\S+) ;} $body -> dir; regexp {USE (\S+) ;} $body -> use
        dict set d dir [expr {[info exists dir] ? $dir : ""}]; dict set d use [expr {[info exists use] ? $use : ""}]
        unset -nocomplain dir use
        set layer ""
        foreach l [split $body \n] {
            if {[regexp {LAYER (\S+) ;} $l -> layer]} continue
            if {[regexp {RECT (\S+) (\S+) (\S+) (\S+) ;} $l -> a b c e]} { dict lappend d rects [list $layer $a $b $c $e] }
        }
        dict set out pins $name $d
    }
    return $out
}

# By hand: the LEF's origin is minus the layout's lower-left corner, its
# size the layout's; every pin of the stage there with the direction and
# use the generator's table gives (vdd, vss power and ground; outp, outn,
# dh, dl out; cm1, cm2 both ways; the rest in), on the layer of the
# layout's pin and covering it.
test stagelayout-lef-1 {the committed LEF of the stage: its size and origin the layout's, its pins the stage's 26 with their directions and uses, each pin's shape on the layout's pin} -body {
    set lef [lefRead [file join $::prawnroot blocks stage stage.lef]]
    lassign [dict get $map bbox] x1 y1 x2 y2
    lassign [dict get $lef size] w h
    lassign [dict get $lef origin] ox oy
    set bad {}
    if {abs($w - ($x2-$x1)) > 0.006 || abs($h - ($y2-$y1)) > 0.006} { lappend bad "size $w $h" }
    if {abs($ox + $x1) > 0.006 || abs($oy + $y1) > 0.006} { lappend bad "origin $ox $oy" }
    set kinds {vdd {INOUT POWER} vss {INOUT GROUND} outp {OUTPUT SIGNAL} outn {OUTPUT SIGNAL} dh {OUTPUT SIGNAL} dl {OUTPUT SIGNAL} cm1 {INOUT SIGNAL} cm2 {INOUT SIGNAL}}
    set lname {m5 Metal5 m4 Metal4 m3 Metal3 m6 TopMetal1}
    foreach p $ports {
        if {![dict exists $lef pins $p]} { lappend bad "no pin $p"; continue }
        set d [dict get $lef pins $p]
        set want [expr {[dict exists $kinds $p] ? [dict get $kinds $p] : {INPUT SIGNAL}}]
        if {[list [dict get $d dir] [dict get $d use]] ne $want} { lappend bad "$p [dict get $d dir] [dict get $d use]" }
        lassign [dict get $map pins $p] ml mr
        lassign $mr a b c e
        set cover 0
        foreach r [dict get $d rects] {
            lassign $r l r1 r2 r3 r4
            if {$l eq [dict get $lname $ml] && $r1 <= $a + 0.006 && $r2 <= $b + 0.006 && $r3 >= $c - 0.006 && $r4 >= $e - 0.006} { set cover 1 }
        }
        if {!$cover} { lappend bad "$p not on the layout's pin" }
    }
    list [llength [dict keys [dict get $lef pins]]] $bad
} -result {26 {}}

# --- planted faults ---------------------------------------------------

# By hand (tests/caparray.test, caparray-fault-1): one unit moved by the
# pitch less the unit and 0.5 um comes 0.5 um from its neighbour's MIM.
test stagelayout-fault-1 {planted fault: the MiM spacing cut in the array inside the stage (a unit moved 0.5 um from its neighbour): the kit DRC fails naming MIM.b} -body {
    set u [unitAt 1 4]
    lassign [dict get [cellMap caparray] pitch] px py
    set d [format %.3f [expr {$px - [dict get [cellMap caparray] unit] - 0.5}]]
    set g [plant mimspace [list "cell caparray" "moveinst [box [dict get $u plate] 0.01] $d 0"]]
    set r [prawn::signoff::drc $g stage [file join $dir fault mimspace drc]]
    list [dict get $r clean] [dict exists [dict get $r rules] MIM.b]
} -result {0 1}

# By hand (caparray-fault-2): a unit of Cs+ (bsp) strapped to bsn: the
# layout holds tn-bsp three times and tn-bsn once.
test stagelayout-fault-2 {planted fault: a cap unit's bottom plate connected to the wrong half (a Cs+ unit strapped to bsn): LVS fails, naming a capacitor} -body {
    set cm [cellMap caparray]
    set u [unitAt 1 4]
    lassign [dict get $u jog] - y1 - y2
    set y [expr {($y1+$y2)/2.0}]
    set xs [dict get $cm lineX [dict get $u channel]]
    set xp [dict get $xs bsp]; set xn [dict get $xs bsn]
    set line [lsearch -inline -exact -index 1 [lsearch -all -inline -exact -index 0 [dict get $cm m3] bsn] [dict get $u channel]]
    lassign [lindex $line 2] - ly1 - ly2
    set g [plant wronghalf [list "cell caparray" \
        [format "cut 49/0 %.3f %.3f %.3f %.3f" [expr {$xp-0.15}] [expr {$y-0.15}] [expr {$xp+0.15}] [expr {$y+0.15}]] \
        [format "add 50/0 %.3f %.3f %.3f %.3f" [expr {$xn-0.15}] [expr {$y-0.15}] $xp [expr {$y+0.15}]] \
        [format "add 30/0 %.3f %.3f %.3f %.3f" [expr {$xn-0.15}] [expr {$ly2-1.0}] [expr {$xn+0.15}] [expr {$y+0.15}]] \
        [format "add 49/0 %.3f %.3f %.3f %.3f" [expr {$xn-0.095}] [expr {$y-0.095}] [expr {$xn+0.095}] [expr {$y+0.095}]]]]
    set l [prawn::signoff::lvs $g $cdl stage [file join $dir fault wronghalf lvs]]
    set x [fileutil::cat [lindex [glob -directory [file join $dir fault wronghalf lvs] *_extracted.cir] 0]]
    set caps [lsort [lmap {- t b m} [regexp -all -inline -line {^C\S+ (\S+) (\S+) cap_cmim w=10\.15u .* m=(\d+)} $x] {list $t $b $m}]]
    list [dict get $l match] [expr {[llength [lsearch -all -regexp [lmap d [dict get $l devices] {lindex [dict get $d schematic] 0}] {^XC[SF][PN](_\d+)?$}]] > 0}] \
        [llength [lsearch -all -glob $caps {* 3}]] [llength [lsearch -all -glob $caps {* 1}]]
} -result {0 1 1 1}

# By hand: xch.xia is two one-finger units of w_ci/2; one deleted leaves
# W = w_ci/2 against w_ci.
test stagelayout-fault-3 {planted fault: a comparator input device mis-sized in the layout (one of its two units deleted): LVS reports that device with both widths} -body {
    set us [dict get [cellMap cmph] groups nin units xch.xia]
    lassign [lindex $us 0] b nf
    set g [plant cmpsize [list "cell cmph" "delinst [box $b 0.05]"]]
    set l [prawn::signoff::lvs $g $cdl stage [file join $dir fault cmpsize lvs]]
    set w [dict get [prawn::opamplayout::genDevices [list [lsearch -inline -index 0 $sdevs xch.xia]]] xch.xia wf]
    set nfall [llength $us]
    set diffs [lmap d [dict get $l devices] {dict get $d diff}]
    list [dict get $l match] [expr {[format "W %gu vs %gu" [expr {($nfall-1)*$w}] [expr {$nfall*$w}]] in $diffs}]
} -result {0 1}

test stagelayout-fault-4 {planted fault: the input switch opened (the bsp strap of the switch array cut between its two rows, parting xisp from the rest of bsp): LVS fails, naming bsp} -body {
    set gd [dict get [cellMap sw] groups nsw]
    lassign [dict get $gd straps bsp] x1 y1 x2 y2
    # the strap runs between the rows' bsp tracks: cut it in the middle
    set m [expr {($y1 + $y2)/2.0}]
    set g [plant swopen [list "cell sw" [format "cut 30/0 %.3f %.3f %.3f %.3f" [expr {$x1-0.1}] [expr {$m-0.3}] [expr {$x2+0.1}] [expr {$m+0.3}]]]]
    set l [prawn::signoff::lvs $g $cdl stage [file join $dir fault swopen lvs]]
    list [dict get $l match] [expr {"bsp" in [pairNames [dict get $l nets]]}]
} -result {0 1}

# --- LVS: pins by name, and damages only LVS can see (issues 19, 25) --
# Each on a copy: of the signed-off GDS (its labels), or of the netlists
# the benches simulate (the stage's CDL written again from the copy, as
# the sign-off writes it). Only the layout or only the netlist changes,
# so neither the specification check nor DRC can see the damage: LVS must.

# The stage's CDL from a netlist folder; the kit's LVS of GDS against it.
proc stageCdl {d} { prawn::signoff::cdl [lmap f {stage.sp mdac.sp opamp.sp} {file join $d $f}] stage [file join $d stage.cdl] }
proc lvsOf {name g c} { prawn::signoff::lvs $g $c stage [file join $::dir fault $name lvs] }
# The status of the pairs that name any of NAMES (pins and nets).
proc statusOf {l names} {
    lsort -unique [lmap p [concat [dict get $l pins] [dict get $l nets]] {
        expr {[llength [lmap n [split "[dict get $p layout],[dict get $p schematic]" ,] {expr {[string tolower $n] in $names ? 1 : [continue]}}]] ? [dict get $p status] : [continue]}
    }]
}

# The two threshold nets carry the same devices (four threshold-pair
# gates and m_dt decoupling units each), so the graph is symmetric under
# their exchange and KLayout pairs them either way round: only their
# names tell (issue 19).
test stagelayout-lvspins-1 {planted fault (case c-lvspins, 1): the stage's pin labels rthp and rthn exchanged (67/25, top level): LVS fails, naming both pins as paired under another name} -body {
    set g [plant thswap [list "retext 67/25 rthp rthn rthn rthp"]]
    set l [lvsOf thswap $g $cdl]
    list [dict get $l match] [pairNames [dict get $l pins]] [statusOf $l {rthp rthn}]
} -result {0 {rthn rthp} {{Match under another name}}}

test stagelayout-lvspins-2 {planted fault (case c-lvspins, 2): the comparator's threshold ports exchanged in its subckt line (psacomp ... rn rp ...): both comparators compare against the other threshold; LVS fails, naming rthp and rthn} -body {
    set d [netlistCopy $design [file join $dir netl cmpswap] stage.sp {swapPorts psacomp rp rn}]
    set l [lvsOf cmpswap $gds [stageCdl $d]]
    list [dict get $l match] [pairNames [dict get $l pins]] [statusOf $l {rthp rthn}]
} -result {0 {rthn rthp} {{Match under another name}}}

# Case c-lvsnopin (issue 28), runs 5 and 6, and a clock pin: one pin
# text deleted at the stage's top level (67/25), its metal left. KLayout
# pairs the schematic's pin with no layout pin and calls the pair Match;
# the verdict reads the pin as missing from the cross-reference and from
# the extracted subckt (25 pins against 26).
test stagelayout-lvsnopin-1 {planted faults (case c-lvsnopin, runs 5-6, and p1e): one top-level pin text deleted (vcm, rthp, p1e on 67/25): LVS fails each time naming that pin alone; the layout's subckt has 25 of 26 pins} -body {
    set out {}
    foreach {layer pin} [concat [noPinRuns stage] 67/25 p1e] {
        set g [plant nopin_$pin [list "untext $layer $pin"]]
        set l [lvsOf nopin_$pin $g $cdl]
        lappend out $pin [dict get $l match] \
            [lmap p [dict get $l pins] {list [string tolower [prawn::signoff::pinName $p]] [dict get $p status]}] \
            [llength [dict get $l layoutpins]] [llength [dict get $l schematicpins]]
    }
    set out
} -result {vcm 0 {{vcm {a schematic pin the layout lacks}}} 25 26 rthp 0 {{rthp {a schematic pin the layout lacks}}} 25 26 p1e 0 {{p1e {a schematic pin the layout lacks}}} 25 26}

# By hand: the CDL writes each size to ten digits (prawn::signoff::microns)
# and the kit compares MOS W and L without tolerance, so one step of the
# layout's 10 nm grid in W, and 1 nm in L, of one comparator input device
# (psacomp's xia: xch.xia and xcl.xia) is a mismatch naming it with both
# sizes.
test stagelayout-lvsplant-1 {planted faults (case c-lvsplant, 1): a comparator input device 10 nm wider, and separately 1 nm longer, in a copy of stage.sp: LVS fails each time, naming xch.xia and xcl.xia with both sizes} -body {
    set v [lindex [lsearch -inline -index 0 [flatDevices $design {stage.sp mdac.sp opamp.sp} stage] xch.xia] 3]
    set out {}
    foreach {tag key step} {wide w 10e-9 long l 1e-9} {
        set was [dict get $v $key]
        set now [expr {$was + $step}]
        set d [netlistCopy $design [file join $dir netl cmp$tag] stage.sp [list setParam xia $key [prawn::signoff::microns $now]]]
        set l [lvsOf cmp$tag $gds [stageCdl $d]]
        set want "[string toupper $key] [prawn::signoff::showParam $key [expr {$was*1e6}]] vs [prawn::signoff::showParam $key [expr {$now*1e6}]]"
        lappend out [dict get $l match] [lsort [lmap x [dict get $l devices] {
            expr {[dict get $x diff] eq $want ? [string tolower [lindex [dict get $x schematic] 0]] : [continue]}}]]
    }
    set out
} -result {0 {xch.xia xcl.xia} 0 {xch.xia xcl.xia}}

# The op-amp's inputs exchanged turn the MDAC's feedback positive: the
# devices LVS names lie in the op-amp (xoa). A reference gate's enables
# exchanged put each NMOS on the complement and each PMOS on the true
# enable: by hand the four gates' eight devices (xrpp, xrmp, xrpn, xrmn,
# each xn and xp) differ, nothing else.
test stagelayout-lvsplant-2 {planted faults (case c-lvsplant, 2): ports exchanged in a subckt line of the netlists the benches simulate, the stage's CDL written again: the op-amp's inputs (opamp inp inn: LVS names op-amp devices only) and a reference gate's enables (ptg en enb: LVS names the four gates' eight devices)} -body {
    set out {}
    foreach {tag file sub a b} {opin opamp.sp opamp inp inn tgen stage.sp ptg en enb} {
        set d [netlistCopy $design [file join $dir netl $tag] $file [list swapPorts $sub $a $b]]
        set l [lvsOf $tag $gds [stageCdl $d]]
        lappend out [dict get $l match] [lsort [lmap x [dict get $l devices] {string tolower [lindex [dict get $x schematic] 0]}]]
    }
    lassign $out m1 d1 m2 d2
    list $m1 [expr {[llength $d1] > 0 && [llength [lsearch -all -not -glob $d1 xoa.*]] == 0}] $m2 $d2
} -result {0 1 0 {xrmn.xn xrmn.xp xrmp.xn xrmp.xp xrpn.xn xrpn.xp xrpp.xn xrpp.xp}}

test stagelayout-fault-5 {planted faults: a dummy of the array's ring removed (the dummy-ring check names its position), and the sub-ADC's p+ guard ring cut open (the ring check names it open, the guard check finds one ring left)} -body {
    set u [unitAt 0 0]
    set g [plant nodummy [list "cell caparray" "delinst [box [dict get $u plate] 0.01]"]]
    set c [prawn::stagelayout::ringCheck $g stage [file join $dir fault nodummy check] [dict get $map cells caparray bbox]]
    # (the array is mirrored in the stage: its corner 0,0 is the stage
    # lattice's other bottom corner; one position empty either way)
    set p1 [lsearch -all -inline -glob [dict get $c problems] "dummy ring position *holds no MIM unit"]
    set pr [lindex [dict get $map rings] 0]
    lassign [dict get $pr outer] X1 Y1 X2 Y2
    lassign [dict get $pr hole] x1 y1 x2 y2
    set b [format "%.3f %.3f %.3f %.3f" [expr {$X1-0.1}] [expr {($y1+$y2)/2.0}] [expr {$x1+0.01}] [expr {($y1+$y2)/2.0 + 0.6}]]
    set g2 [plant noguard [lmap l {1/0 14/0 6/0 8/0} {string cat "cut $l " $b}]]
    set r [prawn::layout::ringCheck $g2 stage [file join $dir fault noguard check]]
    set guard [prawn::stagelayout::adcGuard $r [dict get $map subadc] [lmap x {opamp caparray sw topsw decap} {dict get $map cells $x bbox}]]
    list [dict get $c pass] [llength $p1] [dict get $r pass] [llength [lsearch -all -glob [dict get $r problems] "p+ ring * is open*"]] $guard
} -result {0 1 0 1 nband}

test stagelayout-balance-1 {the comparators' balance in the sign-off (each comparator cell extracted alone): its figures recomputed from the capacitances it read (mismatch |a-b| over the mean; kick: the tail's coupling difference times 0.5 V over the integration node's capacitance), each within the limits prawn::stagelayout::balance states with their reasons} -body {
    set b [dict get $res balance]
    set bad {}
    dict for {cell f} [dict get $b cells] {
        foreach {x y lim} {xa xb 0.02 oa ob 0.04} {
            set ca [dict get $f c_$x]; set cb [dict get $f c_$y]
            set m [expr {abs($ca-$cb)/(($ca+$cb)/2.0)}]
            if {abs($m - [dict get $f mis_${x}_$y]) > 1e-9 || $m > $lim || $ca < 5e-15} { lappend bad "$cell $x/$y $m" }
        }
        set k [expr {abs([dict get $f tail_xa]-[dict get $f tail_xb])*0.5/(([dict get $f c_xa]+[dict get $f c_xb])/2.0)}]
        if {abs($k - [dict get $f kick]) > 1e-12 || $k > 2e-3} { lappend bad "$cell kick $k" }
    }
    list [dict get $b pass] [lsort [dict keys [dict get $b cells]]] $bad
} -result {1 {cmph cmpl} {}}

test stagelayout-fault-6 {planted fault: the comparators drawn as before their balance (the tail strapped on the right only, the halves' units not mirrored): the balance check fails, naming the tail's kick in both comparators} -body {
    set gen [file join $dir fault unbalanced layout.tcl]
    file mkdir [file dirname $gen]
    set text [fileutil::cat [prawn::stagelayout::stageGenerator]]
    set planted [string map {" B {@C@.tl vdd}" "" " mirror 1 " " "} $text]
    fileutil::writeFile $gen $planted
    rename prawn::stagelayout::stageGenerator keepGen
    proc prawn::stagelayout::stageGenerator {} [list return $gen]
    try {
        set b [prawn::stagelayout::balanceCheck $design [file join $dir fault unbalanced check]]
    } finally {
        rename prawn::stagelayout::stageGenerator {}
        rename keepGen prawn::stagelayout::stageGenerator
    }
    list [expr {$planted ne $text}] [dict get $b pass] [lsort [lmap p [dict get $b problems] {expr {[string match "*: the tail couples*" $p] ? [lindex [split $p :] 0] : [continue]}}]]
} -result {1 0 {cmph cmpl}}

test stagelayout-cells-1 {every generated cell of the stage signed off alone as well (the op-amp and the array have their own sign-offs): kit DRC 0 markers, LVS match against its part of the netlist, for sw, topsw, cmph, cmpl, logic, decap} -body {
    set cs [dict get $res cells]
    list [lsort [dict keys $cs]] [lmap {c r} $cs {expr {[dict get $r pass] && [dict get $r drc] == 0 && [dict get $r lvs] ? [continue] : $c}}]
} -result {{cmph cmpl decap logic sw topsw} {}}

test stagelayout-fault-7 {planted fault: the blockgen cells' ring clearance cut from 1.0 to 0.1 um in a copy of the generator: the logic cell signed off alone fails the kit DRC (Metal3 spacing between the straps and the ring's Metal stack)} -body {
    set gen [file join $dir fault clearance layout.tcl]
    file mkdir [file dirname $gen]
    set text [fileutil::cat [prawn::stagelayout::stageGenerator]]
    set planted [string map [list "variable geom \{gap 2.0 clear 1.0 " "variable geom \{gap 2.0 clear 0.1 "] $text]
    fileutil::writeFile $gen $planted
    rename prawn::stagelayout::stageGenerator keepGen
    proc prawn::stagelayout::stageGenerator {} [list return $gen]
    try {
        set r [prawn::stagelayout::cellSignoff $design logic [file join $dir fault clearance logic]]
    } finally {
        rename prawn::stagelayout::stageGenerator {}
        rename keepGen prawn::stagelayout::stageGenerator
    }
    list [expr {$planted ne $text}] [dict get $r pass] [dict get $r lvs match] [dict keys [dict get $r drc rules]]
} -result {1 0 1 M3.b}

cleanupTests
