# The op-amp's layout and its sign-off: the design's opamp.sp read as data
# (every size from it, nothing retyped), the Magic generator
# blocks/opamp/layout.tcl run on it, the GDS repaired (rppd), and the kit's
# DRC and LVS, Magic's DRC as a second opinion, the guard-ring check and
# the shield check run on it. bin/prawn signoff drives it.
namespace eval prawn::opamplayout {
    variable top opamp
    # the grid of a drawn size (um): the kit's Magic generators draw a
    # device about its centre on the 5 nm manufacturing grid, so a width,
    # length or side must be a multiple of 10 nm (measured: w 0.235 drew
    # 0.24, a MIM side 22.605 drew 22.61); LVS compares W, L, A exactly
    variable grid 0.01
    # Rules where Magic's drc(full) on the flattened GDS disagrees with the
    # kit's deck, with the reason each was found to be Magic's own; a
    # disagreement on any other rule fails the sign-off until it is
    # understood (nothing is waived: the kit deck is the verdict).
    variable magicReasons {
        MIM.e {Magic's MIM.e (TopMetal1 not reached from the cap's Vmim through TopMetal1, grown 0.6 um, against MIM) does not see a cap_cmim's own top plate as related once the cell is read back from GDS and flattened: it marks the outline of every cap (4 edges each). The kit deck's MIM.e (TopMetal1 separation to MIM, 0.6 um) reports nothing; other nets' TopMetal1 is kept over 0.6 um from every MIM (signoff-notes item 4). Magic's own database, flattened before GDS, shows none.}
    }
}

proc prawn::opamplayout::generator {} {
    prawn::util::root blocks opamp layout.tcl
}

# The design's op-amp as the generator reads it: dict name -> {type nets
# ...}, MOS with wf (um per finger), nf, l; cap_cmim and rppd with w, l
# (um). Sizes off the 5 nm grid are an error naming every such device.
proc prawn::opamplayout::devices {opampSp} {
    variable top
    if {![file isfile $opampSp]} { prawn::util::fail "no op-amp netlist '$opampSp'" }
    if {[catch {prawn::spice::parse [list [prawn::util::slurp $opampSp]]} c]} { prawn::util::fail "$opampSp: $c" }
    if {![dict exists $c subckts $top]} { prawn::util::fail "$opampSp has no subckt $top" }
    if {[catch {prawn::spice::flatten $c $top} devs]} { prawn::util::fail "$opampSp: $devs" }
    genDevices $devs
}

# Kit devices as prawn::spice::flatten gives them ({name type nets vals},
# SI values), in the generators' form: dict name -> {type nets ...}, MOS
# with wf (um per finger), nf, l; cap_cmim, rppd and dantenna with w, l (um), and m
# where allowM names the device (a cap_cmim of m units; else m must be 1).
# Sizes off the 10 nm grid of the kit's generators are an error naming
# every such device.
proc prawn::opamplayout::genDevices {devs {allowM {}}} {
    variable grid
    set out {}
    set off {}
    foreach d $devs {
        lassign $d name type nets vals
        set um {}
        switch -- $type {
            sg13_lv_nmos - sg13_lv_pmos {
                set ng [expr {[dict exists $vals ng] ? [dict get $vals ng] : 1}]
                if {$ng != round($ng) || $ng < 1} { prawn::util::fail "$name: ng $ng is not a whole number of fingers" }
                set ng [expr {int(round($ng))}]
                dict set um wf [expr {[dict get $vals w]*1e6/$ng}]
                dict set um l [expr {[dict get $vals l]*1e6}]
                dict set um nf $ng
            }
            cap_cmim - rppd - dantenna {
                dict set um w [expr {[dict get $vals w]*1e6}]
                dict set um l [expr {[dict get $vals l]*1e6}]
            }
            default { prawn::util::fail "$name: no layout for $type" }
        }
        set m [expr {[dict exists $vals m] ? [dict get $vals m] : 1}]
        if {$m != 1} {
            if {$name ni $allowM || $type ne "cap_cmim" || $m != round($m)} { prawn::util::fail "$name: m [format %g $m] (the layout draws m = 1)" }
            dict set um m [expr {int(round($m))}]
        }
        foreach k {wf w l} {
            if {![dict exists $um $k]} continue
            set v [dict get $um $k]
            if {abs($v/$grid - round($v/$grid)) > 1e-6} { lappend off "$name $k [format %.6g $v]" }
            dict set um $k [format %.2f [expr {round($v/$grid)*$grid}]]
        }
        dict set out $name [dict merge [dict create type $type nets $nets] $um]
    }
    if {[llength $off]} { prawn::util::fail "sizes off the 10 nm grid of the kit's generators (the layout cannot draw them, LVS would not match): [join $off {, }] um" }
    return $out
}

# The subckt's ports in order.
proc prawn::opamplayout::ports {opampSp} {
    variable top
    set c [prawn::spice::parse [list [prawn::util::slurp $opampSp]]]
    dict get $c subckts $top ports
}

# Draw the op-amp of design folder DESIGN in DIR: DIR/opamp.gds (rppd
# repaired, shield markers added), DIR/opamp.map (the generator's map).
# With magic 1 also Magic's own DRC of the cell (runMagic); vars: more
# variables for the generator (tables, see there). Returns a dict: gds
# map seconds rppd (rppd cells repaired) dir.
proc prawn::opamplayout::generate {design dir {magic 0} {vars {}}} {
    variable top
    set sp [file join $design opamp.sp]
    set devs [devices $sp]
    file mkdir $dir
    set dir [file normalize $dir]
    set t0 [clock milliseconds]
    lassign [prawn::layout::runMapped [generator] $top $dir \
        "set ::opamp_devices [list $devs]\nset ::opamp_ports [list [ports $sp]]\n" $magic $vars] gds map
    set n [prawn::layout::fixGds $gds $gds [file join $dir fix]]
    editGds $gds $gds [file join $dir mark] [markerOps $map]
    set secs [expr {([clock milliseconds]-$t0)/1000.0}]
    dict create gds $gds map $map seconds $secs rppd $n dir $dir
}

# Edit a GDS with gdsedit.py (operations, one a line; see there): writes
# OUT; returns the number of operations done. An operation that touches
# nothing is an error.
proc prawn::opamplayout::editGds {in out dir ops} {
    file mkdir $dir
    set f [file join [file normalize $dir] edit.ops]
    prawn::util::writeAtomic $f "[join $ops \n]\n"
    # (new:CELL: an empty layout, gdsedit.py draws it)
    set src [expr {[string match new:* $in] ? $in : [file normalize $in]}]
    set text [prawn::layout::klayoutScript gdsedit.py $dir $src [file normalize $out] $f]
    if {![regexp -line {^done (\d+)$} $text -> n]} { prawn::util::fail "gdsedit.py gave no count (log [prawn::sim::log $dir klayout])" }
    return $n
}

# A GDS layer of a metal by the kit's name (the shield markers' names).
proc prawn::opamplayout::gdsLayer {name} {
    set m {Metal1 8/0 Metal2 10/0 Metal3 30/0 Metal4 50/0 Metal5 67/0 TopMetal1 126/0 TopMetal2 134/0}
    if {![dict exists $m $name]} { prawn::util::fail "no GDS layer for '$name'" }
    dict get $m $name
}

# The shield markers of a map: text operations on TEXT 63/0 at each
# shield's centre, "prawn_shield NAME KIND LAYER X1 Y1 X2 Y2 NETS|NETS2
# @ CLIP" (read by shieldcheck.py; a shield {name kind layer rect nets
# ?nets2? ?clip?}).
proc prawn::opamplayout::markerOps {map} {
    set ops {}
    foreach s [dict get $map shields] {
        lassign $s name kind layer r nets other clip
        lassign $r x1 y1 x2 y2
        set g [join $nets ,]
        if {[llength $other]} { append g "|[join $other ,]" }
        if {[llength $clip]} { append g " @ [join [lmap v $clip {format %.3f $v}] { }]" }
        lappend ops [format "text 63/0 %.3f %.3f prawn_shield %s %s %s %.3f %.3f %.3f %.3f %s" \
            [expr {($x1+$x2)/2.0}] [expr {($y1+$y2)/2.0}] $name $kind $layer $x1 $y1 $x2 $y2 $g]
    }
    return $ops
}

# The shield check (shieldcheck.py) of a GDS. Returns a dict: pass,
# shields (list of dicts: name kind layer present net guard), problems.
proc prawn::opamplayout::shieldCheck {gds top dir} {
    if {![file readable $gds]} { prawn::util::fail "no GDS $gds" }
    set text [prawn::layout::klayoutScript shieldcheck.py $dir [file normalize $gds] $top]
    set shields {}; set problems {}; set verdict ""
    foreach line [split $text \n] {
        switch -regexp -matchvar m -- $line {
            {^shield (\S+) kind (\S+) layer (\S+) present (\d) net (\S+) guard (\d)$} {
                lappend shields [dict create name [lindex $m 1] kind [lindex $m 2] layer [lindex $m 3] \
                    present [lindex $m 4] net [lindex $m 5] guard [lindex $m 6]]
            }
            {^problem (.*)$} { lappend problems [lindex $m 1] }
            {^verdict (\S+)$} { set verdict [lindex $m 1] }
        }
    }
    if {$verdict eq ""} { prawn::util::fail "shieldcheck.py gave no verdict (log [prawn::sim::log $dir klayout])" }
    dict create pass [expr {$verdict eq "pass"}] shields $shields problems $problems
}

# The failures of a sign-off, one line each, and Magic's disagreements
# with the kit deck ({rule kit magic reason} ...): kit DRC markers, a
# disagreement without a known reason, no LVS match, an rppd count off the
# schematic's (rppd: {layout N schematic N}), ring or shield problems.
proc prawn::opamplayout::verdict {drc magic lvs rppd ring shield} {
    lassign [toolFailures $drc $magic $lvs] fail dis
    if {[dict get $rppd layout] != [dict get $rppd schematic]} {
        lappend fail "rppd: [dict get $rppd layout] extracted, the schematic has [dict get $rppd schematic]"
    }
    if {![dict get $ring pass]} { lappend fail "ring check: [join [dict get $ring problems] {; }]" }
    if {![dict get $shield pass]} { lappend fail "shield check: [join [dict get $shield problems] {; }]" }
    list $fail $dis
}

# The failures of the kit's DRC and LVS and Magic's DRC, one line each,
# and Magic's disagreements with the kit deck ({rule kit magic reason}
# ...; a disagreement on a rule without a known reason is a failure).
proc prawn::opamplayout::toolFailures {drc magic lvs} {
    variable magicReasons
    set fail {}
    if {![dict get $drc clean]} {
        lappend fail "kit DRC: [dict get $drc total] markers ([join [lmap {r n} [dict get $drc rules] {string cat $r " " $n}] {, }])"
    }
    set dis {}
    foreach d [prawn::signoff::disagree $drc $magic] {
        lassign $d r a b
        set why [expr {[dict exists $magicReasons $r] && $a == 0 ? [dict get $magicReasons $r] : ""}]
        lappend dis [list $r $a $b $why]
        if {$why eq ""} { lappend fail "Magic DRC disagrees with the kit deck on $r (kit $a, Magic $b) for no known reason" }
    }
    if {![dict get $lvs match]} {
        set what [expr {[dict get $lvs error] ne "" ? [dict get $lvs error] : "[llength [dict get $lvs nets]] nets, [llength [dict get $lvs devices]] devices, [llength [dict get $lvs pins]] pins unmatched"}]
        # the pins by name: a pin missing or misnamed is what a user of
        # the block meets first
        foreach p [dict get $lvs pins] {
            append what "; pin [prawn::signoff::pinName $p]: [dict get $p status]"
        }
        lappend fail "kit LVS: no match ($what)"
    }
    list $fail $dis
}

# Statistics of a drawn op-amp from its map and the design: bbox, area,
# MOS per type (units drawn, dummies), caps, rppd, rings, shields.
proc prawn::opamplayout::stats {map devs} {
    lassign [dict get $map bbox] x1 y1 x2 y2
    set out [dict create width [format %.2f [expr {$x2-$x1}]] height [format %.2f [expr {$y2-$y1}]] \
        area [format %.0f [expr {($x2-$x1)*($y2-$y1)}]]]
    set count {}
    dict for {n d} $devs { dict incr count [dict get $d type] }
    set units 0; set dummies 0; set nring 0; set pring 0
    dict for {g gd} [dict get $map groups] {
        dict for {dn us} [dict get $gd units] { incr units [llength $us] }
        incr dummies [dict get $gd dummies]
        if {[dict get $gd kind] eq "n"} { incr pring } else { incr nring }
    }
    dict set out devices $count
    dict set out units $units
    dict set out dummies $dummies
    dict set out rings [dict create p $pring n $nring]
    dict set out shields [llength [dict get $map shields]]
    return $out
}

# CPU seconds (user + system) of the last run of a tool in dir, as
# prawn::sim keeps them (0 when there is none).
proc prawn::opamplayout::cpuOf {dir tool} {
    set f [file join $dir $tool.time]
    if {![file readable $f]} { return 0.0 }
    set l [lindex [split [string trim [prawn::util::slurp $f]] \n] end]
    expr {[llength $l] == 3 && [string is double -strict [lindex $l 1]] ? [lindex $l 1] + [lindex $l 2] : 0.0}
}

# The rppd of an extracted netlist (LVS run folder): their count.
proc prawn::opamplayout::extractedRppd {lvsdir} {
    set f [lindex [glob -nocomplain -directory $lvsdir *_extracted.cir] 0]
    if {$f eq ""} { return 0 }
    # continuation lines joined: long net names wrap a device's line
    set text [regsub -all {\n\+} [prawn::util::slurp $f] " "]
    llength [regexp -all -inline -line -nocase {^R\S*\s+\S+\s+\S+\s+\S+\s+rppd\s} $text]
}

# Sign-off of the op-amp of design folder DESIGN, everything under DIR:
# generation, the kit's full DRC, Magic's DRC (disagreements with their
# reasons), the kit's LVS against the CDL of the design's opamp.sp (rppd
# counted), the ring check, the shield check. Returns a dict: pass,
# failures (one line each), gen, drc, magic, disagree ({rule kit magic
# reason} ...), lvs, rppd {layout N schematic N}, ring, shield, stats,
# design.
proc prawn::opamplayout::signoff {design dir} {
    variable top; variable magicReasons
    set dir [file normalize $dir]
    file mkdir $dir
    set devs [devices [file join $design opamp.sp]]
    set gen [generate $design [file join $dir layout]]
    set gds [dict get $gen gds]
    set cdl [prawn::signoff::cdl [list [file join $design opamp.sp]] $top [file join $dir opamp.cdl]]
    set drc [prawn::signoff::drc $gds $top [file join $dir drc]]
    set magic [prawn::signoff::magicDrc $gds $top [file join $dir magicdrc]]
    set lvs [prawn::signoff::lvs $gds $cdl $top [file join $dir lvs]]
    set ring [prawn::layout::ringCheck $gds $top [file join $dir ring]]
    set shield [shieldCheck $gds $top [file join $dir shield]]
    set cpu {}
    # CPU seconds of each step's tool runs (wall time follows the load)
    foreach {k runs} {gen {layout magic layout/fix klayout layout/mark klayout} drc {drc klayout} magic {magicdrc magic} lvs {lvs klayout lvs/xref klayout}} {
        set sum 0.0
        foreach {d t} $runs { set sum [expr {$sum + [cpuOf [file join $dir $d] $t]}] }
        dict set cpu $k [format %.1f $sum]
    }
    set nr 0
    dict for {n d} $devs { if {[dict get $d type] eq "rppd"} { incr nr } }
    set xr [extractedRppd [file join $dir lvs]]
    lassign [verdict $drc $magic $lvs [dict create layout $xr schematic $nr] $ring $shield] fail dis
    dict create pass [expr {![llength $fail]}] failures $fail gen [dict remove $gen map] drc $drc magic $magic \
        disagree $dis lvs $lvs rppd [dict create layout $xr schematic $nr] ring $ring shield $shield \
        stats [stats [dict get $gen map] $devs] design [file normalize $design] cpu $cpu
}

# Text operations (gdsedit.py) naming the op-amp's internal nets in the
# layout: each net of the subckt's own level that is no port and lies in
# no CMFB (no dot in its name: kpex's node names part a net from its
# pieces at the first dot) gets a label of its name on its Metal5 bus
# line, else on its Metal3 strap in a group, else on a passive's Metal4
# port, on the metal's text datatype 25 that the kit's LVS deck reads.
# The benches probe such nets by name (v(x1.o1a), the CMFB replicas of
# the AC bench); extracted without a label a net is kpex's \$N. Fails
# naming a net that has no place in the map.
proc prawn::opamplayout::netLabelOps {map devs ports} {
    set nets {}
    dict for {n d} $devs {
        foreach x [dict get $d nets] {
            if {[string first . $x] < 0 && $x ni $ports} { dict set nets $x 1 }
        }
    }
    set ops {}
    foreach n [lsort [dict keys $nets]] {
        set at ""
        if {[dict exists $map bus $n]} {
            # the line on the net's own side (the first one the map holds)
            lassign [dict get $map bus $n [lindex [dict keys [dict get $map bus $n]] 0]] x y1 y2
            set at [list Metal5 $x [expr {($y1+$y2)/2.0}]]
        }
        dict for {g gd} [dict get $map groups] {
            if {$at eq "" && [dict exists $gd straps $n]} {
                set at [list Metal3 {*}[prawn::layout::center [dict get $gd straps $n]]]
            }
        }
        dict for {pn pd} [dict get $map passives] {
            foreach t [dict get $pd ports] {
                lassign $t pnet x y
                if {$at eq "" && $pnet eq $n} { set at [list Metal4 $x $y] }
            }
        }
        if {$at eq ""} { prawn::util::fail "net $n of the op-amp has no bus line, strap or port in the layout's map to label" }
        lassign $at layer x y
        lappend ops [format "text %s %.3f %.3f %s" [string map {/0 /25} [gdsLayer $layer]] $x $y $n]
    }
    return $ops
}

# The labels of netLabelOps checked on the kit's LVS of the labelled
# GDS: every device of the schematic's own level (CDL: no dot in its
# path) whose nets all lie on that level must appear in LVS's extracted
# netlist CIR with just those nets (prawn::extract::deviceKey: drain and
# source either way). A label on another net's metal moves a name, and
# the devices of both nets fail. Returns the failing devices' names.
proc prawn::opamplayout::labelCheck {cir cdl} {
    variable top
    set have {}
    foreach d [dict get [prawn::extract::read $cir $top] devs] {
        dict set have [prawn::extract::deviceKey [lindex $d 1] [lindex $d 2]] 1
    }
    set bad {}
    foreach d [dict get [prawn::extract::read $cdl $top] devs] {
        lassign $d n type nets
        set name [string tolower [string range $n 1 end]]
        if {[string first . $name] >= 0 || [string first . $nets] >= 0} continue
        if {![dict exists $have [prawn::extract::deviceKey $type $nets]]} { lappend bad $name }
    }
    return $bad
}

# The net pairs whose coupling the extraction reports, kpex 2.5D beside
# Magic: the first is the cross-check. The stage-2 CMFB's sense node and
# the output it senses: Metal5 bus lines side by side over the block's
# height (same-layer sidewall coupling, where Magic 8.3.629 and kpex are
# known to part, signoff-notes item 14), a pair of signal nets (a pair
# with vss would add Magic's substrate, which it merges into vss, to
# kpex's vss). Then the two halves' twins and the clocks.
namespace eval prawn::opamplayout {
    variable crossPairs {{cm2 outn} {inp inn} {outp outn} {o1a o1b} {p1 p2}}
}

# The extraction of a signed-off op-amp, in DIR: its GDS with the
# internal nets labelled (netLabelOps; a copy: in the sign-off's GDS the
# kit's LVS would make pins of them), the design folder OUT
# (prawn::extract::designFolder: opamp.sp holding the extracted subckt
# opamp with the schematic's pins, kpex 2.5D CC, the MIM kept as
# cap_cmim; the rest of DESIGN as it is), the coupling of each of PAIRS
# by kpex and by Magic's flat extraction (prawn::extract::crossCheck on
# the first). Returns a dict: folder labels (nets labelled) elements
# (pex's counts) seconds cpu (kpex; magic) cross {a b kpex magic ratio}
# pairs {{a b kpex magic} ...}.
proc prawn::opamplayout::extract {design gds map dir out {pairs {}}} {
    variable top; variable crossPairs
    if {$pairs eq ""} { set pairs $crossPairs }
    set dir [file normalize $dir]
    set sp [file join $design opamp.sp]
    set ops [netLabelOps $map [devices $sp] [ports $sp]]
    # named as the cell: kpex's output folder is GDS-STEM__CELL
    set named [file join $dir named $top.gds]
    editGds $gds $named [file join $dir named edit] $ops
    # the labels on their nets: the kit's LVS of the labelled copy
    set cdl [prawn::signoff::cdl [list $sp] $top [file join $dir named $top.cdl]]
    set lvs [prawn::signoff::lvs $named $cdl $top [file join $dir named lvs] -extrapins 1]
    if {![dict get $lvs match]} { prawn::util::fail "the op-amp with its nets labelled does not match its schematic (kit LVS in [file join $dir named lvs])" }
    set bad [labelCheck [lindex [glob -directory [file join $dir named lvs] *_extracted.cir] 0] $cdl]
    if {[llength $bad]} { prawn::util::fail "net labels off their nets: the labelled op-amp lacks [join $bad {, }] with the schematic's nets" }
    set t0 [clock milliseconds]
    set folder [prawn::extract::designFolder $design $named $top $out]
    set secs [expr {([clock milliseconds]-$t0)/1000.0}]
    set last $prawn::extract::last
    set kpex [file join $out.work ${top}_pex.sp]
    lassign [lindex $pairs 0] a b
    set t1 [clock milliseconds]
    set x [prawn::extract::crossCheck $named [file join $out.work $top.cdl] $top $a $b [file join $dir cross] -kpex $kpex]
    set msecs [expr {([clock milliseconds]-$t1)/1000.0}]
    set rows {}
    foreach p $pairs {
        lassign $p pa pb
        lappend rows [list $pa $pb [prawn::extract::coupling $kpex $pa $pb] [prawn::extract::coupling [dict get $x magicNetlist] $pa $pb]]
    }
    dict create folder $folder labels [llength $ops] elements [dict filter $last key fingers devices r c named] \
        seconds [dict create kpex $secs magic $msecs] \
        cpu [dict create kpex [cpuOf $out.work kpex] magic [cpuOf [file join $dir cross magic] magic]] \
        cross [dict create a $a b $b kpex [dict get $x kpex] magic [dict get $x magic] ratio [dict get $x ratio]] \
        pairs $rows
}

# The op-amp rows of one bench at one corner for the schematic design
# and the extracted one (prawn check's own run, its check.json read
# back), in DIR: dict corner, rows {ROW {unit U schematic X extracted Y}
# ...} (measured figures in the check's SI units; "" when a run gave no
# figure).
proc prawn::opamplayout::simulate {target schematic extracted dir {bench ac} {corner {}}} {
    package require json
    set t [prawn::size::readTarget $target]
    # a label is spelt with the target's supply (as prawn check spells it)
    set prawn::bench::vdd0 [dict get $t vdd]
    if {$corner eq ""} { set corner [prawn::bench::label [list {*}$prawn::bench::typical 0]] }
    set rows {}
    foreach {k design} [list schematic $schematic extracted $extracted] {
        set out [file join $dir $k]
        prawn::check::run $target -design $design -out $out -benches $bench -corners [list $corner] -seeds 0
        set j [json::json2dict [prawn::util::slurp [file join $out check.json]]]
        foreach r [dict get $j rows] {
            if {[dict get $r corner] ne $corner} continue
            set m [dict get $r measured]
            dict set rows [dict get $r row] unit [dict get $r unit]
            dict set rows [dict get $r row] $k [expr {[string is double -strict $m] ? $m : ""}]
        }
    }
    dict create corner $corner bench $bench rows $rows
}

# Short Markdown report of a sign-off result.
proc prawn::opamplayout::report {res {title "op-amp layout sign-off"}} {
    set st [dict get $res stats]
    set L [list "# $title" "" \
        "Design: `[file tail [dict get $res design]]/opamp.sp`; layout `opamp` drawn by `blocks/opamp/layout.tcl` (Magic, the kit's generators)." ""]
    if {[dict exists $res when]} {
        lappend L [format "Run %s at commit %s; the whole run %.0f s wall." [dict get $res when] [dict get $res commit] [dict get $res seconds]] ""
    }
    lappend L \
        "| check | result | wall time, CPU |" "|---|---|---|"
    set c [dict get $res cpu]
    set ok {{v} {expr {$v ? "pass" : "**FAIL**"}}}
    lappend L [format "| generation (Magic, rppd repair, shield markers) | done | %.1f s, %.1f s |" [dict get $res gen seconds] [dict get $c gen]]
    set d [dict get $res drc]
    lappend L [format "| kit DRC, full deck (main + maximal + antenna), no density | %s, %d markers | %.1f s, %.1f s |" \
        [apply $ok [dict get $d clean]] [dict get $d total] [dict get $d seconds] [dict get $c drc]]
    set m [dict get $res magic]
    lappend L [format "| Magic drc(full), flattened GDS (second opinion) | %d markers | %.1f s, %.1f s |" [dict get $m total] [dict get $m seconds] [dict get $c magic]]
    set l [dict get $res lvs]
    lappend L [format "| kit LVS against the CDL of opamp.sp (pins by name, both ways) | %s, %d of the schematic's %d pins | %.1f s, %.1f s |" \
        [expr {[dict get $l match] ? "match" : "**NO MATCH**"}] \
        [llength [lmap p [dict get $l schematicpins] {if {$p ni [dict get $l layoutpins]} continue; set p}]] \
        [llength [dict get $l schematicpins]] [dict get $l seconds] [dict get $c lvs]]
    foreach p [dict get $l pins] {
        lappend L "| - pin [prawn::signoff::pinName $p] | [dict get $p status] | |"
    }
    lappend L [format "| rppd in the extracted netlist | %d (schematic %d) | |" [dict get $res rppd layout] [dict get $res rppd schematic]]
    lappend L "| guard rings (closed, contacts, Metal1, well) | [apply $ok [dict get $res ring pass]], [llength [dict get $res ring rings]] rings | |"
    lappend L "| supply shield (present, on vss, guarding) | [apply $ok [dict get $res shield pass]], [llength [dict get $res shield shields]] pieces | |"
    lappend L "" "Verdict: **[expr {[dict get $res pass] ? "PASS" : "FAIL"}]**"
    foreach f [dict get $res failures] { lappend L "- $f" }
    lappend L "" "Layout: [dict get $st width] x [dict get $st height] um ([dict get $st area] um²);\
        [join [lmap {k v} [dict get $st devices] {string cat $v " " $k}] {, }];\
        [dict get $st units] MOS units and [dict get $st dummies] dummies;\
        [dict get $st rings p] p+ rings, [dict get $st rings n] n-well rings; [dict get $st shields] shield pieces."
    if {[dict size [dict get $l counts]]} { lappend L "Extracted devices: [join [lmap {k v} [dict get $l counts] {string cat $v " " $k}] {, }]." }
    if {[dict exists $res extract]} { lappend L "" {*}[extractReport [dict get $res extract]] }
    if {[llength [dict get $res disagree]]} {
        lappend L "" "Where Magic's DRC disagrees with the kit deck:"
        foreach x [dict get $res disagree] {
            lassign $x r a b why
            lappend L "- $r: kit $a, Magic $b. [expr {$why eq "" ? "No known reason." : $why}]"
        }
    }
    join $L \n
}

# A path under the project's root as a relative one (the report names
# build/... so, wherever the tree lies); another as it is.
proc prawn::opamplayout::relPath {path} {
    set r [file split [file normalize [prawn::util::root]]]
    set p [file split [file normalize $path]]
    if {[lrange $p 0 [llength $r]-1] eq $r} { return [file join {*}[lrange $p [llength $r] end]] }
    return $path
}

# Report lines of an extraction (dict: extract's, with sim from
# simulate, or error: why there is none).
proc prawn::opamplayout::extractReport {x} {
    set L [list "## Extraction"]
    if {[dict exists $x error]} { return [concat $L [list "" "Not extracted: [dict get $x error]"]] }
    set e [dict get $x elements]
    lappend L "" "klayout-pex $prawn::extract::kpexVersion 2.5D, mode CC (coupling capacitances, nets whole), the MIM kept as\
        cap_cmim (`--blackbox true`), on the layout with its [dict get $x labels] internal nets labelled; design folder\
        `[relPath [dict get $x folder]]` (its opamp.sp holds the extracted subckt with the schematic's pins,\
        the rest of the design unchanged): [dict get $e fingers] MOS fingers merged into [dict get $e devices] devices\
        ([dict get $e named] named as the schematic's), [dict get $e c] capacitors. kpex\
        [format %.1f [dict get $x seconds kpex]] s ([format %.1f [dict get $x cpu kpex]] s CPU), Magic's flat extraction\
        [format %.1f [dict get $x seconds magic]] s ([format %.1f [dict get $x cpu magic]] s CPU)."
    set c [dict get $x cross]
    lappend L "" [format "Cross-check, coupling of %s to %s: kpex 2.5D %.3f fF, Magic %.3f fF, Magic/kpex %s." \
        [dict get $c a] [dict get $c b] [expr {[dict get $c kpex]*1e15}] [expr {[dict get $c magic]*1e15}] \
        [expr {[dict get $c ratio] eq "" ? "-" : [format %.2f [dict get $c ratio]]}]]
    lappend L "" "kpex's figures are the ones simulated; Magic 8.3.629 counts same-layer sidewall coupling off the kit's\
        coefficients (about 2x, signoff-notes item 14), so pairs that couple side by side on one layer read higher there."
    lappend L "" "| nets | kpex 2.5D (fF) | Magic (fF) | Magic/kpex |" "|---|---|---|---|"
    foreach p [dict get $x pairs] {
        lassign $p a b k m
        lappend L [format "| %s, %s | %.3f | %.3f | %s |" $a $b [expr {$k*1e15}] [expr {$m*1e15}] [expr {$k > 0 ? [format %.2f [expr {$m/$k}]] : "-"}]]
    }
    if {[dict exists $x sim]} {
        set sm [dict get $x sim]
        lappend L "" "The extracted design in prawn check's [dict get $sm bench] bench at [dict get $sm corner], beside the schematic's:" \
            "" "| row | schematic | extracted | unit |" "|---|---|---|---|"
        dict for {row r} [dict get $sm rows] {
            set u [dict get $r unit]
            set v [lmap k {schematic extracted} {expr {[dict exists $r $k] && [dict get $r $k] ne "" ? [format %.4g [prawn::spec::display [dict get $r $k] $u]] : "no result"}}]
            lappend L "| $row | [lindex $v 0] | [lindex $v 1] | $u |"
        }
    }
    return $L
}

# The extraction step of a sign-off result RES (signoff's, run in OUT on
# DESIGN of TARGET): extract and simulate into key extract, or there
# {error MSG} when LVS did not match or a step failed with a user-facing
# error (kpex missing, labels off their nets); anything else is a bug
# and raised. Returns RES.
proc prawn::opamplayout::extractStep {res target design out} {
    if {![dict get $res lvs match]} {
        dict set res extract [dict create error "the layout does not match its schematic (kit LVS)"]
        return $res
    }
    set t [prawn::size::readTarget $target]
    if {[catch {
        set map [prawn::util::slurp [file join $out layout opamp.map]]
        set x [extract $design [dict get $res gen gds] $map [file join $out extract] [prawn::util::build extracted [dict get $t name]]]
        dict set x sim [simulate $target $design [dict get $x folder] [file join $out sim]]
    } msg eo]} {
        if {[lindex [dict get $eo -errorcode] 0] ne "PRAWN"} { return -options $eo $msg }
        set x [dict create error $msg]
    }
    dict set res extract $x
    return $res
}

# The tree's commit as a report names it: short hash, "+ changes" when
# the work tree differs from it; "unknown" outside a git checkout.
# (the views prawn signoff -commit 1 writes itself are not changes to
# the design: the stage's report, written after the op-amp's, would name
# its own run's op-amp report)
proc prawn::opamplayout::commitOf {} {
    if {[catch {exec git -C [prawn::util::root] rev-parse --short HEAD} h]} { return unknown }
    set own {reports/opamp_signoff.md reports/stage_signoff.md blocks/stage/stage.lef}
    if {![catch {exec git -C [prawn::util::root] status --porcelain --untracked-files=no -- . {*}[lmap f $own {string cat :! $f}]} st] && [string trim $st] ne ""} {
        append h " + uncommitted changes"
    }
    return $h
}

# bin/prawn signoff TARGET ?-design DIR? ?-out DIR? ?-commit 1? ?-extract
# 0|1?: the design (written from the target unless given), its sign-off
# under -out (default build/signoff/<target>), then (-extract 1, the
# default; only when LVS matched) its extraction: the design folder
# build/extracted/<target>, the coupling cross-check, and prawn check's
# AC bench at the typical corner on the extracted design beside the
# schematic's; an extraction that fails is reported (extract {error
# MSG}) and bin/prawn exits 1. The report (opamp_signoff.md, with the
# date, the commit and the run times) and the result (signoff.tcl) go to
# -out; -commit 1 also writes reports/opamp_signoff.md. Returns the
# result.
proc prawn::opamplayout::run {target args} {
    set o [dict merge {-design {} -out {} -commit 0 -extract 1} $args]
    foreach k {-commit -extract} {
        if {[dict get $o $k] ni {0 1}} { prawn::util::fail "$k takes 0 or 1, not '[dict get $o $k]'" }
    }
    set t0 [clock milliseconds]
    set t [prawn::size::readTarget $target]
    set design [dict get $o -design]
    if {$design eq ""} {
        set design [prawn::util::build design [dict get $t name]]
        prawn::bench::writeDesign $t [prawn::size::analyse $t] $design
    }
    set out [file normalize [expr {[dict get $o -out] ne "" ? [dict get $o -out] : [prawn::util::build signoff [dict get $t name]]}]]
    set res [signoff $design $out]
    dict set res when [clock format [clock seconds] -format "%Y-%m-%d %H:%M %Z"]
    dict set res commit [commitOf]
    if {[dict get $o -extract]} { set res [extractStep $res $target $design $out] }
    dict set res seconds [expr {([clock milliseconds]-$t0)/1000.0}]
    set rep [report $res "op-amp layout sign-off, target [dict get $t name]"]
    prawn::util::writeAtomic [file join $out opamp_signoff.md] "$rep\n"
    prawn::util::writeAtomic [file join $out signoff.tcl] "$res\n"
    if {[dict get $o -commit]} { prawn::util::writeAtomic [prawn::util::root reports opamp_signoff.md] "$rep\n" }
    puts $rep
    return $res
}
