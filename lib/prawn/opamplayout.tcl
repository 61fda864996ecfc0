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
    variable grid; variable top
    if {![file isfile $opampSp]} { prawn::util::fail "no op-amp netlist '$opampSp'" }
    if {[catch {prawn::spice::parse [list [prawn::util::slurp $opampSp]]} c]} { prawn::util::fail "$opampSp: $c" }
    if {![dict exists $c subckts $top]} { prawn::util::fail "$opampSp has no subckt $top" }
    if {[catch {prawn::spice::flatten $c $top} devs]} { prawn::util::fail "$opampSp: $devs" }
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
            cap_cmim - rppd {
                dict set um w [expr {[dict get $vals w]*1e6}]
                dict set um l [expr {[dict get $vals l]*1e6}]
            }
            default { prawn::util::fail "$name: no layout for $type" }
        }
        if {[dict exists $vals m] && [dict get $vals m] != 1} { prawn::util::fail "$name: m [format %g [dict get $vals m]] (the layout draws m = 1)" }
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
    set devfile [file join $dir opamp_devices.tcl]
    prawn::util::writeAtomic $devfile "set ::opamp_devices [list $devs]\nset ::opamp_ports [list [ports $sp]]\n"
    set mapfile [file join $dir $top.map]
    file delete $mapfile
    set t0 [clock milliseconds]
    set gds [prawn::layout::runMagic [generator] $top $dir $magic [concat [list devfile $devfile mapfile $mapfile] $vars]]
    set n [prawn::layout::fixGds $gds $gds [file join $dir fix]]
    if {![file exists $mapfile]} { prawn::util::fail "the op-amp generator wrote no map $mapfile" }
    set map [prawn::util::slurp $mapfile]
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
    set text [prawn::layout::klayoutScript gdsedit.py $dir [file normalize $in] [file normalize $out] $f]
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
# shield's centre, "prawn_shield NAME KIND LAYER X1 Y1 X2 Y2 NETS|NETS2"
# (read by shieldcheck.py).
proc prawn::opamplayout::markerOps {map} {
    set ops {}
    foreach s [dict get $map shields] {
        lassign $s name kind layer r nets other
        lassign $r x1 y1 x2 y2
        set g [join $nets ,]
        if {[llength $other]} { append g "|[join $other ,]" }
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
        lappend fail "kit LVS: no match ($what)"
    }
    if {[dict get $rppd layout] != [dict get $rppd schematic]} {
        lappend fail "rppd: [dict get $rppd layout] extracted, the schematic has [dict get $rppd schematic]"
    }
    if {![dict get $ring pass]} { lappend fail "ring check: [join [dict get $ring problems] {; }]" }
    if {![dict get $shield pass]} { lappend fail "shield check: [join [dict get $shield problems] {; }]" }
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

# Short Markdown report of a sign-off result.
proc prawn::opamplayout::report {res {title "op-amp layout sign-off"}} {
    set st [dict get $res stats]
    set L [list "# $title" "" \
        "Design: `[file tail [dict get $res design]]/opamp.sp`; layout `opamp` drawn by `blocks/opamp/layout.tcl` (Magic, the kit's generators)." "" \
        "| check | result | wall time, CPU |" "|---|---|---|"]
    set c [dict get $res cpu]
    set ok {{v} {expr {$v ? "pass" : "**FAIL**"}}}
    lappend L [format "| generation (Magic, rppd repair, shield markers) | done | %.1f s, %.1f s |" [dict get $res gen seconds] [dict get $c gen]]
    set d [dict get $res drc]
    lappend L [format "| kit DRC, full deck (main + maximal), no density | %s, %d markers | %.1f s, %.1f s |" \
        [apply $ok [dict get $d clean]] [dict get $d total] [dict get $d seconds] [dict get $c drc]]
    set m [dict get $res magic]
    lappend L [format "| Magic drc(full), flattened GDS (second opinion) | %d markers | %.1f s, %.1f s |" [dict get $m total] [dict get $m seconds] [dict get $c magic]]
    set l [dict get $res lvs]
    lappend L [format "| kit LVS against the CDL of opamp.sp | %s | %.1f s, %.1f s |" [expr {[dict get $l match] ? "match" : "**NO MATCH**"}] [dict get $l seconds] [dict get $c lvs]]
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
    if {[llength [dict get $res disagree]]} {
        lappend L "" "Where Magic's DRC disagrees with the kit deck:"
        foreach x [dict get $res disagree] {
            lassign $x r a b why
            lappend L "- $r: kit $a, Magic $b. [expr {$why eq "" ? "No known reason." : $why}]"
        }
    }
    join $L \n
}

# bin/prawn signoff TARGET ?-design DIR? ?-out DIR? ?-commit 1?: the
# design (written from the target unless given), its sign-off under
# -out (default build/signoff/<target>), the report there
# (opamp_signoff.md) and the result (signoff.tcl); -commit 1 also writes
# reports/opamp_signoff.md. Returns the result.
proc prawn::opamplayout::run {target args} {
    set o [dict merge {-design {} -out {} -commit 0} $args]
    set t [prawn::size::readTarget $target]
    set design [dict get $o -design]
    if {$design eq ""} {
        set design [prawn::util::build design [dict get $t name]]
        prawn::bench::writeDesign $t [prawn::size::analyse $t] $design
    }
    set out [dict get $o -out]
    if {$out eq ""} { set out [prawn::util::build signoff [dict get $t name]] }
    set res [signoff $design $out]
    set rep [report $res "op-amp layout sign-off, target [dict get $t name]"]
    prawn::util::writeAtomic [file join $out opamp_signoff.md] "$rep\n"
    prawn::util::writeAtomic [file join $out signoff.tcl] "$res\n"
    if {[dict get $o -commit]} { prawn::util::writeAtomic [prawn::util::root reports opamp_signoff.md] "$rep\n" }
    puts $rep
    return $res
}
