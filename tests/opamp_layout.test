# The op-amp's layout (blocks/opamp/layout.tcl) and its sign-off
# (prawn::opamplayout, bin/prawn signoff): one run of `prawn signoff` on
# a test copy of the sized design, shared by every test here (generation,
# the kit's full DRC, Magic's DRC, LVS, ring and shield checks); then the
# planted faults, each on a copy of that GDS edited by gdsedit.py, each
# failing the check it names; then bad input.
# The test copy: the design as `prawn design` writes it, with the input
# pair's fingers rounded to a multiple of 4 and the other matched pairs'
# to a multiple of 2 (w kept at its finger width), and every size rounded
# to the kit generators' 10 nm grid: what the sizing is to do itself
# (issue 11); until it does, `prawn signoff` refuses the committed design
# for its sizes off that grid (as opamp_layout-input-1 a planted one).
# Time: about 3 min on 2 cores, 165 s of CPU (the sign-off 1.5 min, the
# planted DRC fault 45 s, three planted LVS faults 20 s).
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require fileutil

set dir [file join $::env(PRAWN_BUILD) opamp_layout]
set target [file join $::prawnroot targets adc10b20m.tcl]
file mkdir $dir

# The matched pairs of the op-amp (the ng parameters of both halves) and
# the finger multiple each must have for its row pattern.
set pairNg {ng_in 4 ng_nc 2 ng_ld 2 ng_out 2 ng_oc 2 ng_o2 2}

# Write the test copy of design folder src to dst (opamp.sp only).
proc testCopy {src dst {extra {}}} {
    file mkdir $dst
    set t [fileutil::cat [file join $src opamp.sp]]
    set params {}
    foreach {- k v} [regexp -all -inline -line {^\.param (\w+)=(\S+)$} $t] { dict set params $k $v }
    set new {}
    dict for {k v} $params {
        set n [prawn::spice::number $v]
        if {[dict exists $::pairNg $k]} {
            # nearest multiple (ties up), the finger width kept
            set m [dict get $::pairNg $k]
            set ng [expr {int(round($n/double($m)))*$m}]
            set w [string replace $k 0 1 w]
            set wf [expr {[prawn::spice::number [dict get $params $w]]/$n}]
            dict set new $k $ng
            dict set new $w [format %.3fu [expr {round($ng*$wf*1e8)/100.0}]]
        } elseif {[regexp {^(w|l|rz)_} $k] && [string match *u $v]} {
            dict set new $k [format %.3fu [expr {round($n*1e8)/100.0}]]
        } elseif {[string match *_s $k]} {
            dict set new $k [format %.3f [expr {round($n*100)/100.0}]]
        }
    }
    set new [dict merge $new $extra]
    dict for {k v} $new {
        regsub -line "^\\.param $k=\\S+\$" $t ".param $k=$v" t
    }
    fileutil::writeFile [file join $dst opamp.sp] $t
    return $dst
}

set design [file join $dir design]
exec [info nameofexecutable] [file join $::prawnroot bin prawn] design $target $design
set copy [testCopy $design [file join $dir copy]]
set so [file join $dir so]
# the sign-off as a user runs it; its result is read from signoff.tcl
set rc [catch {exec [info nameofexecutable] [file join $::prawnroot bin prawn] signoff $target -design $copy -out $so 2>@1} out]
puts $out
set res [fileutil::cat [file join $so signoff.tcl]]
set gds [file join $so layout opamp.gds]
set map [fileutil::cat [file join $so layout opamp.map]]
set cdl [file join $so opamp.cdl]
set devs [prawn::opamplayout::devices [file join $copy opamp.sp]]

# A planted fault: gdsedit operations on a copy of the signed-off GDS.
proc plant {name ops} {
    set out [file join $::dir fault $name opamp.gds]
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
# Centroid {x y} of a device's units in the map (weighted by fingers).
proc centroid {group dev} {
    set sx 0; set sy 0; set n 0
    foreach u [dict get $::map groups $group units $dev] {
        lassign $u b nf
        lassign [prawn::layout::center $b] x y
        set sx [expr {$sx + $nf*$x}]; set sy [expr {$sy + $nf*$y}]; incr n $nf
    }
    list [expr {$sx/$n}] [expr {$sy/$n}]
}

test opamp_layout-copy-1 {the test copy: input pair fingers a multiple of 4, the other matched pairs of 2, every drawn size on the 10 nm grid; devices reads it} -body {
    set bad {}
    dict for {n d} $devs {
        foreach k {wf l w} {
            if {[dict exists $d $k] && abs([dict get $d $k]*100 - round([dict get $d $k]*100)) > 1e-6} { lappend bad $n.$k }
        }
    }
    list [expr {[dict get $devs x1a nf] % 4}] [lsort -unique [lmap n {x3a x7a x9a x13a x11a} {expr {[dict get $devs $n nf] % 2}}]] $bad
} -result {0 0 {}}

test opamp_layout-signoff-1 {prawn signoff on the test copy: exit 0, report and result written, verdict PASS} -body {
    list $rc [dict get $res pass] [dict get $res failures] [file exists [file join $so opamp_signoff.md]] \
        [regexp {Verdict: \*\*PASS\*\*} [fileutil::cat [file join $so opamp_signoff.md]]]
} -result {0 1 {} 1 1}

test opamp_layout-gen-1 {every MOS of the design drawn in units whose fingers add up to its ng, every row between two dummies, every passive once} -body {
    set bad {}
    set units {}
    dict for {g gd} [dict get $map groups] {
        dict for {dn us} [dict get $gd units] {
            set nf 0
            foreach u $us { incr nf [lindex $u 1] }
            dict set units $dn $nf
        }
        if {[dict get $gd dummies] != 2*[llength [dict get $gd rows]]} { lappend bad "$g dummies" }
    }
    dict for {n d} $devs {
        if {[string match sg13_* [dict get $d type]]} {
            if {![dict exists $units $n] || [dict get $units $n] != [dict get $d nf]} { lappend bad $n }
        } elseif {![dict exists $map passives $n]} { lappend bad $n }
    }
    set bad
} -result {}

# By hand: ABBA over BAAB with four equal units per device puts both
# centroids at the array's centre; AB over BA (cross-coupled) puts them
# at one point too, the rows' extra units (replicas) moving both alike.
test opamp_layout-gen-2 {matched pairs: the input pair in common centroid (ABBA / BAAB, units of ng/4), and every cross-coupled pair with both centroids within 10 nm} -body {
    set out {}
    foreach {g a b} {ninp x1a x1b ncas x3a x3b nout x13a x13b nout x11a x11b pout x9a x9b pload x7a x7b} {
        lassign [centroid $g $a] xa ya; lassign [centroid $g $b] xb yb
        lappend out [expr {abs($xa-$xb) < 0.01 && abs($ya-$yb) < 0.01}]
    }
    list [dict get $map groups ninp rows] [expr {[lsort -unique [lmap u [dict get $map groups ninp units x1a] {lindex $u 1}]] == [dict get $devs x1a nf]/4}] $out
} -result {{ABBA BAAB F} 1 {1 1 1 1 1 1}}

test opamp_layout-gen-3 {mirrored halves: each passive of half A is the mirror image of its twin about x = 0, each A net's strap and bus line the mirror of its B twin's, the input pins too} -body {
    set bad {}
    set twins {inp inn d1a d1b o1a o1b outp outn s13a s13b za zb xcm1.ta xcm1.tb xcm1.ba xcm1.bb xcm2.ta xcm2.tb xcm2.ba xcm2.bb}
    dict for {g gd} [dict get $map groups] {
        foreach {a b} $twins {
            if {![dict exists $gd straps $a]} continue
            lassign [dict get $gd straps $a] a1 - a3 -
            lassign [dict get $gd straps $b] b1 - b3 -
            if {abs($a1+$b3) > 0.011 || abs($a3+$b1) > 0.011} { lappend bad "$g $a" }
        }
    }
    lassign [dict get $map pins inp] - {a1 - a3 -}
    lassign [dict get $map pins inn] - {b1 - b3 -}
    if {abs($a1+$b3) > 0.011} { lappend bad pins }
    foreach {a b} {xrza xrzb xcca xccb xcm2.xcca xcm2.xccb xcm2.xcsa xcm2.xcsb xcm1.xcca xcm1.xccb xcm1.xcsa xcm1.xcsb} {
        lassign [dict get $map passives $a bbox] a1 a2 a3 a4
        lassign [dict get $map passives $b bbox] b1 b2 b3 b4
        if {abs($a1+$b3) > 0.011 || abs($a3+$b1) > 0.011 || abs($a2-$b2) > 0.001 || abs($a4-$b4) > 0.001} { lappend bad $a }
    }
    foreach {a b} {d1a d1b o1a o1b outp outn za zb xcm1.ta xcm1.tb xcm2.ba xcm2.bb} {
        lassign [dict get $map bus $a L] xa ya1 ya2
        lassign [dict get $map bus $b R] xb yb1 yb2
        if {abs($xa+$xb) > 0.011 || $ya1 != $yb1 || $ya2 != $yb2} { lappend bad "$a [list $xa $ya1 $ya2] $b [list $xb $yb1 $yb2]" }
    }
    set bad
} -result {}

test opamp_layout-drc-1 {the kit's full DRC (main and maximal decks, density off) finds nothing} -body {
    set d [dict get $res drc]
    list [dict get $d clean] [dict get $d total] [file exists [dict get $d lyrdb]] \
        [llength [glob -nocomplain -directory [file join $so drc] *maximal*.log]]
} -result {1 0 1 1}

# By hand: Magic's MIM.e on a cap read back from GDS marks its outline,
# four edges a cap, and the design has 10 caps (2 Miller, 4 per CMFB).
test opamp_layout-magic-1 {Magic's DRC disagrees on MIM.e only, four marks a cap, and the reason is given} -body {
    set ncap 0
    dict for {n d} $devs { if {[dict get $d type] eq "cap_cmim"} { incr ncap } }
    list [dict keys [dict get $res magic rules]] [expr {[dict get $res magic rules MIM.e] == 4*$ncap}] $ncap \
        [llength [dict get $res disagree]] [expr {[lindex [dict get $res disagree] 0 3] ne ""}]
} -result {MIM.e 1 10 1 1}

test opamp_layout-lvs-1 {LVS matches the design's CDL; the extracted netlist has every device of the design by type, the two rppd among them} -body {
    set want {}
    dict for {n d} $devs { dict incr want [dict get $d type] }
    set l [dict get $res lvs]
    list [dict get $l match] [expr {[lsort -stride 2 [dict get $l counts]] eq [lsort -stride 2 $want]}] \
        [dict get $res rppd layout] [dict get $res rppd schematic]
} -result {1 1 2 2}

test opamp_layout-ring-1 {ring check: a closed p+ ring on vss around each NMOS group, an n+ ring in NWell on vdd around each PMOS group, every device (dummies too) inside its own} -body {
    set r [dict get $res ring]
    set want {}
    dict for {g gd} [dict get $map groups] { lappend want [expr {[dict get $gd kind] eq "n" ? "p vss" : "n vdd"}] }
    set got [lmap x [dict get $r rings] {list [dict get $x kind] [dict get $x net]}]
    set free [lmap d [dict get $r devices] {expr {[dict get $d ring] eq "none" ? $d : [continue]}}]
    list [dict get $r pass] [expr {[lsort $got] eq [lsort $want]}] $free
} -result {1 1 {}}

# By hand: ingate 8 (three tracks in each ABBA / BAAB row around inp and
# inn, two around vcmi in the replica's row), inroute 6 (a plate and two
# lines for each input), clkwall 1.
test opamp_layout-shield-1 {shield check: every marked piece present, on vss, beside, under or between what it guards} -body {
    set s [dict get $res shield]
    list [dict get $s pass] [lsort -unique [lmap x [dict get $s shields] {list [dict get $x present] [dict get $x net] [dict get $x guard]}]] \
        [llength [dict get $s shields]] [llength [dict get $map shields]]
} -result {1 {{1 vss 1}} 15 15}

# --- planted faults ---------------------------------------------------

test opamp_layout-fault-1 {planted fault: CMFB2's sense node cm2 shorted to outn by Metal5 between the two terminal pads of its cap: LVS fails, naming both nets} -body {
    set ports [dict get $map passives xcm2.xccb ports]
    lassign [lsearch -inline -index 0 $ports cm2] - x yb
    lassign [lsearch -inline -index 0 $ports outn] - - yt
    set g [plant short [list [format "add 67/0 %.3f %.3f %.3f %.3f" [expr {$x-0.15}] $yb [expr {$x+0.15}] $yt]]]
    set l [prawn::signoff::lvs $g $cdl opamp [file join $dir fault short lvs]]
    set names [pairNames [dict get $l nets]]
    list [dict get $l match] [expr {"cm2" in $names}] [expr {"outn" in $names}]
} -result {0 1 1}

test opamp_layout-fault-2 {planted fault: o1a's bus line cut between its two lowest stubs: LVS fails, naming o1a} -body {
    lassign [dict get $map bus o1a L] x y1 y2 ys
    set ys [lsort -unique -real $ys]
    set m [expr {([lindex $ys 0] + [lindex $ys 1])/2.0}]
    set g [plant open [list [format "cut 67/0 %.3f %.3f %.3f %.3f" [expr {$x-0.3}] [expr {$m-0.3}] [expr {$x+0.3}] [expr {$m+0.3}]]]]
    set l [prawn::signoff::lvs $g $cdl opamp [file join $dir fault open lvs]]
    list [dict get $l match] [expr {"o1a" in [pairNames [dict get $l nets]]}]
} -result {0 1}

# By hand: the tail keeps the units of half its fingers (ng_t/2 of wf
# each), so its W is half the schematic's.
test opamp_layout-fault-3 {planted fault: the tail at half its fingers (its units of ng/2 fingers deleted): LVS reports XT with both widths} -body {
    set us [lsort -index 1 -integer -decreasing [dict get $map groups ntail units xt]]
    set half [expr {[dict get $devs xt nf]/2}]
    set ops {}; set sum 0
    foreach u $us {
        lassign $u b nf
        if {$sum + $nf > $half} continue
        incr sum $nf
        lappend ops [format "delinst %.3f %.3f %.3f %.3f" {*}[prawn::layout::grow $b 0.05]]
    }
    set g [plant tail $ops]
    set l [prawn::signoff::lvs $g $cdl opamp [file join $dir fault tail lvs]]
    set wf [dict get $devs xt wf]
    set d [lsearch -inline -regexp [lmap x [dict get $l devices] {list [lindex [dict get $x schematic] 0] [dict get $x diff]}] {^XT }]
    list [dict get $l match] [expr {$sum == $half}] [expr {[lindex $d 1] eq [format "W %gu vs %gu" [expr {$sum*$wf}] [expr {[dict get $devs xt nf]*$wf}]]}]
} -result {0 1 1}

# By hand: a 0.5 x 0.5 um Metal5 square (0.25 um2, over M5.d 0.144)
# 0.15 um beside the left vss line, nothing else within 1 um: only the
# space rule M5.b (0.21) can fail, once; the run along the line is 0.5
# um, under the 1 um of the wide-line rule.
test opamp_layout-fault-4 {planted fault: a Metal5 square 0.15 um from the vss line (Metal5 space 0.21): the kit DRC fails with M5.b, once, and nothing else} -body {
    lassign [dict get $map bus vss L] x y1 y2
    set e [expr {$x - 1.0 - 0.15}]
    set m [expr {($y1+$y2)/2.0}]
    set g [plant space [list [format "add 67/0 %.3f %.3f %.3f %.3f" [expr {$e-0.5}] $m $e [expr {$m+0.5}]]]]
    set d [prawn::signoff::drc $g opamp [file join $dir fault space drc]]
    list [dict get $d clean] [dict get $d rules]
} -result {0 {M5.b 1}}

test opamp_layout-fault-5 {planted fault: the input pair's p+ ring cut open on its left side (diffusion, implant, contacts, Metal1): the ring check fails, naming that ring open and its devices unguarded; the other rings stay whole} -body {
    lassign [dict get $map groups ninp outer] X1 Y1 X2 Y2
    lassign [dict get $map groups ninp hole] x1 y1 x2 y2
    set b [format "%.3f %.3f %.3f %.3f" [expr {$X1-0.1}] [expr {$y1+0.2}] [expr {$x1+0.01}] [expr {$y1+0.8}]]
    set g [plant ring [lmap l {1/0 14/0 6/0 8/0} {string cat "cut $l " $b}]]
    set r [prawn::layout::ringCheck $g opamp [file join $dir fault ring check]]
    set p [dict get $r problems]
    set box [format "%.3f %.3f %.3f %.3f" $X1 $Y1 $X2 $Y2]
    set ndev 0
    dict for {dn us} [dict get $map groups ninp units] { incr ndev [llength $us] }
    incr ndev [dict get $map groups ninp dummies]
    list [dict get $r pass] [llength [lsearch -all -glob $p "p+ ring * (vss) at $box is open*"]] \
        [expr {[llength [lsearch -all -regexp $p {^NMOS device \d+ at .* is not inside}]] == $ndev}] \
        [llength [lsearch -all -regexp $p {^PMOS}]]
} -result {0 1 1 0}

test opamp_layout-fault-6 {planted fault: the input pair's gate shield tracks removed: the shield check fails, naming each of them missing, and nothing else} -body {
    set ops {}; set names {}
    foreach s [dict get $map shields] {
        lassign $s name kind layer r
        if {![string match ingate* $name]} continue
        lappend ops [format "cut 10/0 %.3f %.3f %.3f %.3f" {*}$r]
        lappend names $name
    }
    set g [plant noshield $ops]
    set s [prawn::opamplayout::shieldCheck $g opamp [file join $dir fault noshield check]]
    set p [dict get $s problems]
    list [dict get $s pass] [expr {[lsort [lmap x $p {lindex $x 1}]] eq [lsort [lmap n $names {string cat $n :}]]}] \
        [lsort -unique [lmap x $p {regsub {^shield \S+: no Metal2 at [-0-9. ]+ covers its place$} $x OK}]]
} -result {0 1 OK}

test opamp_layout-fault-7 {planted fault: the inp route's vss plate loses its Via1 to the ring: plate and lines float, the shield check names the three pieces as not on vss} -body {
    lassign [dict get $map groups ninp outer] X1 Y1 X2 Y2
    lassign [dict get $map groups ninp hole] x1 y1 x2 y2
    set plate [lindex [lsearch -inline -index 0 [dict get $map shields] inroute-inp-plate] 3]
    lassign [prawn::layout::center $plate] x -
    set g [plant float [list [format "cut 19/0 %.3f %.3f %.3f %.3f" [expr {$x-0.6}] $Y1 [expr {$x+0.6}] $y1]]]
    set s [prawn::opamplayout::shieldCheck $g opamp [file join $dir fault float check]]
    list [dict get $s pass] [lsort [lmap x [dict get $s problems] {regsub {^shield (\S+): the Metal\d at [-0-9. ]+ is on no named net, not vss$} $x {\1}}]]
} -result {0 {inroute-inp-a inroute-inp-b inroute-inp-plate}}

test opamp_layout-fault-8 {planted fault: a clock line run on down below the clock wall: the shield check fails, the wall no longer parting the clocks from the inputs} -body {
    set wallY [dict get $map wallY]
    set ops {}
    foreach c {p1 p1b p2 p2b} {
        dict for {s l} [dict get $map bus $c] {
            lassign $l x y1 y2
            # the next line below in the same column, if any, bounds the run
            set stop [expr {$wallY - 1.0}]
            dict for {n bs} [dict get $map bus] {
                dict for {s2 l2} $bs {
                    lassign $l2 x2 a2 b2
                    if {$n ne $c && abs($x2-$x) < 0.01 && $b2 < $y1} { set stop [expr {max($stop, $b2 + 0.5)}] }
                }
            }
            if {$stop < $wallY && $ops eq ""} {
                set ops [list [format "add 67/0 %.3f %.3f %.3f %.3f" [expr {$x-0.15}] $stop [expr {$x+0.15}] $y1]]
                set clock $c
            }
        }
    }
    set g [plant clock $ops]
    set s [prawn::opamplayout::shieldCheck $g opamp [file join $dir fault clock check]]
    list [dict get $s pass] [dict get $s problems]
} -match glob -result {0 {{shield clkwall: the Metal4 at * does not part p1,p1b,p2,p2b (above) from inp,inn (below)}}}

test opamp_layout-fault-9 {planted faults in the shield markers: a GDS without them; a marker that names no layer; one of an unknown kind; one beside a net that is not near; one under a net that does not run over it: each fails the shield check with that reason} -body {
    set sh [dict get $map shields]
    set g1 [lindex [lsearch -inline -index 0 $sh ingate1] 3]
    set pl [lindex [lsearch -inline -index 0 $sh inroute-inp-plate] 3]
    set mk {{kind layer r nets} {format "text 63/0 %.3f %.3f prawn_shield fake %s %s %.3f %.3f %.3f %.3f %s" {*}[prawn::layout::center $r] $kind $layer {*}$r $nets}}
    set r {}
    foreach {name ops} [list nomark {{clear 63/0}} \
            badmark {{text 63/0 0 0 prawn_shield bad beside Nometal 0 0 1 1 inp}} \
            kind [list [apply $mk aside Metal2 $g1 inp]] \
            beside [list [apply $mk beside Metal2 $g1 vcm]] \
            under [list [apply $mk under Metal2 $pl vcm]]] {
        set g [plant $name $ops]
        set c [prawn::opamplayout::shieldCheck $g opamp [file join $dir fault $name check]]
        lappend r [dict get $c pass] [regsub -all {[-0-9.]+ [-0-9.]+ [-0-9.]+ [-0-9.]+} [dict get $c problems] X]
    }
    set r
} -result {0 {{no shield markers (prawn_shield texts on 63/0) in opamp}} 0 {{unreadable shield marker 'prawn_shield bad beside Nometal X inp'}} 0 {{shield fake: unknown kind 'aside'} {shield fake: the Metal2 at X guards nothing}} 0 {{shield fake: the Metal2 at X has none of vcm beside it}} 0 {{shield fake: the Metal2 at X has none of vcm over it}}}

test opamp_layout-fault-10 {planted faults in the verdict: a Magic rule the kit deck does not report and no reason covers, MIM.e when the kit deck reports it too, an extracted netlist short of one rppd, no LVS match, ring and shield problems: each fails the sign-off} -body {
    set m [dict get $res magic]
    dict set m rules M1.e 3
    set k [dict get $res drc]
    set v1 [lindex [prawn::opamplayout::verdict $k $m [dict get $res lvs] [dict get $res rppd] [dict get $res ring] [dict get $res shield]] 0]
    set k [dict merge $k {clean 0 total 2 rules {MIM.e 2}}]
    set v2 [lindex [prawn::opamplayout::verdict $k [dict merge $m {rules {}}] [dict get $res lvs] [dict get $res rppd] [dict get $res ring] [dict get $res shield]] 0]
    # the extracted netlist without its first rppd
    set d [file join $dir fault norppd]
    file mkdir $d
    set x [regsub -all {\n\+} [fileutil::cat [lindex [glob -directory [file join $so lvs] *_extracted.cir] 0]] " "]
    regsub -line {^R\S*\s+\S+\s+\S+\s+\S+\s+rppd\s.*$} $x "" x
    fileutil::writeFile [file join $d opamp_extracted.cir] $x
    set rp [dict create layout [prawn::opamplayout::extractedRppd $d] schematic [dict get $res rppd schematic]]
    set v3 [lindex [prawn::opamplayout::verdict [dict get $res drc] [dict get $res magic] [dict get $res lvs] $rp [dict get $res ring] [dict get $res shield]] 0]
    set l [dict merge [dict get $res lvs] {match 0 nets {{layout a schematic b status Mismatch}}}]
    set ri [dict merge [dict get $res ring] {pass 0 problems {{ring open}}}]
    set sh [dict merge [dict get $res shield] {pass 0 problems {{shield gone}}}]
    set v4 [lindex [prawn::opamplayout::verdict [dict get $res drc] [dict get $res magic] $l [dict get $res rppd] $ri $sh] 0]
    list $v1 $v2 $v3 $v4
} -result {{{Magic DRC disagrees with the kit deck on M1.e (kit 0, Magic 3) for no known reason}} {{kit DRC: 2 markers (MIM.e 2)} {Magic DRC disagrees with the kit deck on MIM.e (kit 2, Magic 0) for no known reason}} {{rppd: 1 extracted, the schematic has 2}} {{kit LVS: no match (1 nets, 0 devices, 0 pins unmatched)} {ring check: ring open} {shield check: shield gone}}}

test opamp_layout-fault-11 {planted fault in the faults: an edit that touches nothing (a cut where no Metal5 lies) is an error, not a fault planted} -body {
    list [catch {plant nothing {{cut 67/0 -1000 -1000 -999 -999}}} e] [regexp {gdsedit.py: 'cut 67/0 -1000 -1000 -999 -999' touches nothing} $e]
} -result {1 1}

# --- bad input --------------------------------------------------------

test opamp_layout-input-1 {bad input: a size off the generators' 10 nm grid is one line naming the device, and nothing is drawn} -body {
    set d [testCopy $design [file join $dir offgrid] {w_b13 0.237u}]
    set out [file join $dir offgrid-run]
    list [catch {prawn::opamplayout::generate $d $out} e] [lindex $::errorCode 1] $e [llength [split $e \n]] \
        [file exists [file join $out opamp.gds]]
} -result {1 USER {sizes off the 10 nm grid of the kit's generators (the layout cannot draw them, LVS would not match): xb13 wf 0.237 um} 1 0}

test opamp_layout-input-2 {bad input: a design with a device the tables do not place, without one they place, or with a MOS body off its ring's net, is refused with one line naming it, and no GDS is left} -body {
    set r {}
    foreach {name edit} {
        extra {regsub {(\.ends opamp)} $t "xextra outp outn vss vss sg13_lv_nmos w=1u l=0.13u ng=1\n\\1" t}
        missing {regsub -line {^xb13 .*$} $t "" t}
        body {regsub -line {^(xb9 vdd vcmi rt) vss} $t {\1 rt} t}
    } {
        set d [file join $dir $name]
        file mkdir $d
        set t [fileutil::cat [file join $copy opamp.sp]]
        eval $edit
        fileutil::writeFile [file join $d opamp.sp] $t
        set out [file join $dir $name-run]
        lappend r [catch {prawn::opamplayout::generate $d $out} e] [regsub { \(log .*$} $e {}] [file exists [file join $out opamp.gds]]
    }
    set r
} -result {1 {layout: Magic run of layout.tcl failed: opamp layout: the tables place no xextra} 0 1 {layout: Magic run of layout.tcl failed: opamp layout: the design has no device 'xb13' (the layout's tables place it)} 0 1 {layout: Magic run of layout.tcl failed: opamp layout: xb9 has its body on rt, its ring is on vss} 0}

test opamp_layout-input-6 {bad design netlists: fingers that are no whole number, m other than 1, no subckt opamp, no file: one line each} -body {
    set r {}
    set t [fileutil::cat [file join $copy opamp.sp]]
    foreach {name edit} {
        ng {regsub -line {^\.param ng_b9=\S+$} $t ".param ng_b9=2.5" t}
        m {regsub {(xcca za outp cap_cmim [^\n]*)m=1} $t {\1m=2} t}
        sub {regsub -all {\.subckt opamp|\.ends opamp} $t {*} t}
    } {
        set x $t
        eval [string map {$t $x { t} { x}} $edit]
        set f [file join $dir bad-$name.sp]
        fileutil::writeFile $f $x
        lappend r [catch {prawn::opamplayout::devices $f} e] [regsub {^\S+/} $e {}]
    }
    lappend r [catch {prawn::opamplayout::devices [file join $dir none.sp]} e] [regsub {'\S+/} $e {'}]
} -result {1 {xb9: ng 2.5 is not a whole number of fingers} 1 {xcca: m 2 (the layout draws m = 1)} 1 {bad-sub.sp has no subckt opamp} 1 {no op-amp netlist 'none.sp'}}

# By hand: a 2 um MIM side leaves its top plate 1.6 tall (0.2 inside the
# MIM); the two straps need the top one 1.9 above the plate's foot (the
# bottom strap 0.6 up, 1.3 between them), past the plate's last 0.82
# (half the 1.64 TopMetal1 strap) at 1.58.
test opamp_layout-input-7 {a cap too small for its two terminal straps is refused, naming it, and nothing is drawn} -body {
    set d [testCopy $design [file join $dir smallcap] {csm1_s 2.000}]
    set out [file join $dir smallcap-run]
    list [catch {prawn::opamplayout::generate $d $out} e] [regsub {^layout: Magic run of layout.tcl failed: (.*) \(log .*$} $e {\1}] \
        [file exists [file join $out opamp.gds]]
} -result {1 {opamp layout: cap xcm1.xcsa too small for its two terminal straps} 0}

# The generator's own tables, read by sourcing it without drawing.
proc generatorTables {} {
    set ::procsOnly 1
    namespace eval :: [list source [prawn::opamplayout::generator]]
    unset ::procsOnly
    dict create below $::opamp::below passives $::opamp::passives shared $::opamp::shared
}

test opamp_layout-input-4 {bad tables: a device placed twice, a PMOS in an NMOS group, a net the tables give no side, a table that is not one; each one line naming it, no GDS} -body {
    set t [generatorTables]
    set below [dict get $t below]
    set twice [list passives [linsert [dict get $t passives] 0 {{xrza xrzb}}]]
    dict set below ntail rows {T T T T P}
    dict set below ntail units {T xt P x9a}
    dict set below pout rows {CB BD}
    dict set below pout units {B x9b C xb4 D xb10}
    set wrong [list below $below]
    set shared [dict get $t shared]
    dict set shared L [lsearch -all -inline -not [dict get $shared L] rt]
    set r {}
    foreach {name tb} [list twice $twice wrong $wrong noside [list shared $shared] bad {nosuch 1}] {
        set out [file join $dir tables-$name]
        lappend r [catch {prawn::opamplayout::generate $copy $out 0 [list tables $tb]} e] [regsub {^layout: Magic run of layout.tcl failed: (.*) \(log .*$} $e {\1}] \
            [file exists [file join $out opamp.gds]]
    }
    set r
} -result {1 {opamp layout: the tables place xrza, xrzb twice} 0 1 {opamp layout: x9a is sg13_lv_pmos, group ntail holds sg13_lv_nmos} 0 1 {opamp layout: net 'rt' has no side in the layout's tables} 0 1 {opamp layout: no table 'nosuch' (below above passives pairs shared)} 0}

test opamp_layout-input-5 {the generator's routing record refuses a shape within 0.25 um of another net's on the same layer, naming both} -body {
    set d [file join $dir reg]
    list [catch {prawn::layout::runMagic [file join $::prawnroot tests cases opamp_reg.tcl] regdemo $d 0 [list generator [prawn::opamplayout::generator]]} e] \
        [regsub {^layout: Magic run of opamp_reg.tcl failed: (.*) \(log .*$} $e {\1}] [file exists [file join $d regdemo.gds]]
} -result {1 {opamp layout: m4 of b at 0.000 1.000 1.000 1.300 comes within 0.25 um of a at 0.000 0.500 1.000 0.800} 0}

test opamp_layout-input-3 {bad input at the command line: an unknown option, and a design folder without opamp.sp, are one line and exit 1} -body {
    set p [file join $::prawnroot bin prawn]
    list [catch {exec [info nameofexecutable] $p signoff $target -nosuch 1} e1] $e1 \
        [catch {exec [info nameofexecutable] $p signoff $target -design [file join $dir none] -out [file join $dir none-so]} e2] $e2
} -match glob -result {1 {prawn: unknown option '-nosuch' (-design, -out, -commit)} 1 {prawn: no op-amp netlist '*none/opamp.sp'}}

cleanupTests
