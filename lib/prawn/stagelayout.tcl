# The stage's layout, first piece (issue 13): the MDAC's common-centroid
# MIM array (blocks/stage/caparray.tcl) drawn from the design's stage.sp
# and mdac.sp (every size read, nothing retyped), its LVS reference, and
# its sign-off: the kit's full DRC, Magic's DRC beside it, the kit's LVS,
# the dummy-ring check (capring.py) and the shield check (shieldcheck.py).
namespace eval prawn::stagelayout {
    # the array's capacitors: the pattern's letters -> the stage's
    # instances (blocks/stage/stage.sp.in) and the sizing's parameter of
    # each (mdac.sp: the square side it stands for)
    variable caps {A {xcsp cs_s} B {xcfp cf_s} C {xcsn cs_s} D {xcfn cf_s}}
    # units per capacitor: four, the fewest that lets the 4 x 4 Latin
    # square give each capacitor one unit in every row and column (the
    # generator's pattern). For the committed design (cs_s = cf_s = 20.35)
    # a unit is 10.15 um, where the perimeter term is 2.5 % of a unit's
    # capacitance (5 % at 5 um with 16 units): the kit's MIM is efficient
    # and its edge variation small there, and the array stays 4 x 4.
    variable units 4
    # the dummies' net (both plates)
    variable dummyNet vss
    variable top caparray
}

# The side (um, on the 10 nm grid of the kit's generator) of one of
# `units` equal square units holding a square MIM of side S (um): the
# kit's area and perimeter terms (prawn::bench::mimCap).
proc prawn::stagelayout::unitSide {s} {
    variable units
    format %.2f [prawn::bench::mimSide [expr {[prawn::bench::mimCap $s]/$units}]]
}

proc prawn::stagelayout::generator {} {
    prawn::util::root blocks stage caparray.tcl
}

# The four capacitors of the design folder DESIGN's stage (stage.sp with
# mdac.sp and opamp.sp), as the stage writes them: n unit instances of
# side u each (NAME_1 .. NAME_n; mdac.sp's csu_s, cfu_s,
# prawn::bench::writeDesign), beside the square side the sizing gave
# (cs_s, cf_s): dict letter -> {name top bot side (um, the sizing's square
# side) c (F, the kit's area and perimeter terms) n (units) u (unit side,
# um) cu (F, n units of side u)}. A capacitor not written as `units` equal
# squares on one pair of nets is refused: the array's pattern places
# that many.
proc prawn::stagelayout::capacitors {design} {
    variable caps; variable units
    set files [lmap f {stage.sp mdac.sp opamp.sp} {file join $design $f}]
    foreach f $files { if {![file isfile $f]} { prawn::util::fail "no design file '$f' (prawn design writes it)" } }
    if {[catch {prawn::spice::parse [lmap f $files {prawn::util::slurp $f}]} c]} { prawn::util::fail "$design: $c" }
    if {[catch {prawn::spice::flatten $c stage} devs]} { prawn::util::fail "$design: stage: $devs" }
    set mdac [prawn::util::slurp [file join $design mdac.sp]]
    set out {}
    dict for {letter nameParam} $caps {
        lassign $nameParam name param
        set us [lsearch -all -inline -glob -index 0 $devs ${name}_*]
        if {![llength $us]} { prawn::util::fail "the design's stage has no capacitor '$name' (units ${name}_1 ...)" }
        set shapes {}
        foreach d $us {
            lassign $d dn type nets vals
            if {$type ne "cap_cmim"} { prawn::util::fail "$dn is a $type, not a cap_cmim" }
            set m [expr {[dict exists $vals m] ? [dict get $vals m] : 1}]
            lappend shapes [list $nets [format %.4f [expr {[dict get $vals w]*1e6}]] [format %.4f [expr {[dict get $vals l]*1e6}]] $m]
        }
        set shapes [lsort -unique $shapes]
        lassign [lindex $shapes 0] nets w l m
        if {[llength $shapes] != 1 || $w != $l || $m != 1 || [llength $us] != $units} {
            prawn::util::fail "$name: [llength $us] units of [join [lmap x $shapes {lrange $x 1 3}] {, }] (w l m) (the array takes $units equal square units)"
        }
        if {![regexp -line "^\\.param $param=(\\S+)\$" $mdac -> side]} { prawn::util::fail "$design/mdac.sp has no .param $param" }
        lassign $nets top bot
        dict set out $letter [dict create name $name top $top bot $bot side [format %.2f $side] \
            c [prawn::bench::mimCap $side] n $units u [format %.2f $w] cu [expr {$units*[prawn::bench::mimCap $w]}]]
    }
    return $out
}

# The cell's ports: the top-plate nets, the bottom-plate nets, the
# dummies' net.
proc prawn::stagelayout::ports {caps} {
    variable dummyNet
    set t {}; set b {}
    foreach l [lsort [dict keys $caps]] {
        set c [dict get $caps $l]
        if {[dict get $c top] ni $t} { lappend t [dict get $c top] }
        if {[dict get $c bot] ni $b} { lappend b [dict get $c bot] }
    }
    concat $t $b [list $dummyNet]
}

# The dummy unit: the first capacitor's unit side, on the dummies' net.
proc prawn::stagelayout::dummy {caps} {
    variable dummyNet
    dict create u [dict get $caps [lindex [lsort [dict keys $caps]] 0] u] net $dummyNet
}

# Dummy units of the ring around an R x C array: 2(R + C) + 4.
proc prawn::stagelayout::ringCount {rows cols} { expr {2*($rows + $cols) + 4} }

# The LVS reference of the array (SPICE, written to FILE): the four
# capacitors as the stage writes them (instance, top net, bottom net),
# each as its n units of side u, m = n (the kit's LVS combines parallel
# units of equal w and l into one device with m); the dummies as the kit
# extracts them: not at all. Measured (KLayout 0.30, the kit's deck, with
# and without --no_simplify): a cap_cmim whose two plates lie on one net
# is dropped from the extracted netlist, so the 20 dummies on vss leave
# no device (the extracted devices are numbered around the gaps they
# leave), and a reference that lists them as "xdummy vss vss cap_cmim
# m=20" does not match (one device and the net vss unmatched). They are
# written here as a comment; the ring check (capring.py) holds them.
proc prawn::stagelayout::reference {caps rows cols file} {
    variable top
    set d [dummy $caps]
    set L [list "* $top: the MDAC capacitors as units (PRAWN, prawn::stagelayout::reference)" \
        ".subckt $top [join [ports $caps] { }]"]
    foreach l [lsort [dict keys $caps]] {
        set c [dict get $caps $l]
        lappend L [format "%s %s %s cap_cmim w=%su l=%su m=%d" [dict get $c name] [dict get $c top] [dict get $c bot] \
            [dict get $c u] [dict get $c u] [dict get $c n]]
    }
    lappend L [format "* dummies, both plates on %s, not extracted by the kit's LVS: %d units of w=%su l=%su" \
        [dict get $d net] [ringCount $rows $cols] [dict get $d u] [dict get $d u]]
    lappend L ".ends $top"
    prawn::util::writeAtomic $file "[join $L \n]\n"
    return $file
}

# Draw the array of design folder DESIGN in DIR: DIR/caparray.gds (shield
# markers added), DIR/caparray.map. With magic 1 also Magic's own DRC of
# the cell; vars: more variables for the generator (pattern). Returns a
# dict: gds map caps seconds dir.
proc prawn::stagelayout::generate {design dir {magic 0} {vars {}}} {
    variable top
    set caps [capacitors $design]
    file mkdir $dir
    set dir [file normalize $dir]
    set t0 [clock milliseconds]
    lassign [prawn::layout::runMapped [generator] $top $dir \
        "set ::caparray_caps [list $caps]\nset ::caparray_dummy [list [dummy $caps]]\nset ::caparray_ports [list [ports $caps]]\n" \
        $magic $vars] gds map
    prawn::opamplayout::editGds $gds $gds [file join $dir mark] [prawn::opamplayout::markerOps $map]
    dict create gds $gds map $map caps $caps seconds [expr {([clock milliseconds]-$t0)/1000.0}] dir $dir
}

# The dummy-ring check (capring.py) of a GDS (with box {x1 y1 x2 y2}: of
# the array inside it, in a larger layout). Returns a dict: pass, units
# (count), active, dummies, ring {positions N held M}, problems.
proc prawn::stagelayout::ringCheck {gds top dir {box {}}} {
    variable dummyNet
    if {![file readable $gds]} { prawn::util::fail "no GDS $gds" }
    set text [prawn::layout::klayoutScript capring.py $dir [file normalize $gds] $top $dummyNet {*}$box]
    set res [dict create pass 0 units 0 active 0 dummies 0 ring {} problems {}]
    set verdict ""
    foreach line [split $text \n] {
        switch -regexp -matchvar m -- $line {
            {^units (\d+) active (\d+) dummies (\d+)$} {
                dict set res units [lindex $m 1]; dict set res active [lindex $m 2]; dict set res dummies [lindex $m 3]
            }
            {^ring positions (\d+) held (\d+)$} { dict set res ring [dict create positions [lindex $m 1] held [lindex $m 2]] }
            {^problem (.*)$} { dict lappend res problems [lindex $m 1] }
            {^verdict (\S+)$} { set verdict [lindex $m 1] }
        }
    }
    if {$verdict eq ""} { prawn::util::fail "capring.py gave no verdict (log [prawn::sim::log $dir klayout])" }
    dict set res pass [expr {$verdict eq "pass"}]
    return $res
}

# The failures of a sign-off, one line each, and Magic's disagreements
# with the kit deck ({rule kit magic reason} ...; the reasons are the
# op-amp sign-off's: a rule without one fails).
proc prawn::stagelayout::verdict {drc magic lvs ring shield} {
    lassign [prawn::opamplayout::toolFailures $drc $magic $lvs] fail dis
    if {![dict get $ring pass]} { lappend fail "dummy ring: [join [dict get $ring problems] {; }]" }
    if {![dict get $shield pass]} { lappend fail "shield: [join [dict get $shield problems] {; }]" }
    list $fail $dis
}

# Sign-off of the array of design folder DESIGN, everything under DIR:
# generation, the reference, the kit's full DRC, Magic's DRC, the kit's
# LVS, the ring and shield checks. Returns a dict: pass failures gen drc
# magic disagree lvs ring shield cpu reference.
proc prawn::stagelayout::signoff {design dir} {
    variable top
    set dir [file normalize $dir]
    file mkdir $dir
    set gen [generate $design [file join $dir layout]]
    set gds [dict get $gen gds]
    lassign [dict get $gen map grid] cols rows
    set sp [reference [dict get $gen caps] [expr {$rows-2}] [expr {$cols-2}] [file join $dir $top.sp]]
    set cdl [prawn::signoff::cdl [list $sp] $top [file join $dir $top.cdl]]
    set drc [prawn::signoff::drc $gds $top [file join $dir drc]]
    set magic [prawn::signoff::magicDrc $gds $top [file join $dir magicdrc]]
    set lvs [prawn::signoff::lvs $gds $cdl $top [file join $dir lvs]]
    set ring [ringCheck $gds $top [file join $dir ring]]
    set shield [prawn::opamplayout::shieldCheck $gds $top [file join $dir shield]]
    set cpu {}
    foreach {k runs} {gen {layout magic layout/mark klayout} drc {drc klayout} magic {magicdrc magic} lvs {lvs klayout lvs/xref klayout} checks {ring klayout shield klayout}} {
        set sum 0.0
        foreach {d t} $runs { set sum [expr {$sum + [prawn::opamplayout::cpuOf [file join $dir $d] $t]}] }
        dict set cpu $k [format %.1f $sum]
    }
    lassign [verdict $drc $magic $lvs $ring $shield] fail dis
    dict create pass [expr {![llength $fail]}] failures $fail gen [dict remove $gen map] drc $drc magic $magic \
        disagree $dis lvs $lvs ring $ring shield $shield cpu $cpu reference $sp cdl $cdl
}

# Short text report of a sign-off result.
proc prawn::stagelayout::report {res} {
    set g [dict get $res gen]
    set L [list "caparray sign-off (blocks/stage/caparray.tcl)"]
    dict for {l c} [dict get $g caps] {
        lappend L [format "  %s %s %s: %s um square (%.1f fF) as %d units of %s um, m = %d (%.1f fF, %+.3f %%)" \
            [dict get $c name] [dict get $c top] [dict get $c bot] [dict get $c side] [expr {[dict get $c c]*1e15}] \
            [dict get $c n] [dict get $c u] [dict get $c n] [expr {[dict get $c cu]*1e15}] \
            [expr {100*([dict get $c cu]/[dict get $c c]-1)}]]
    }
    set ok {{v} {expr {$v ? "pass" : "FAIL"}}}
    set d [dict get $res drc]; set m [dict get $res magic]; set v [dict get $res lvs]; set c [dict get $res cpu]
    lappend L [format "  kit DRC (main + maximal, no density): %s, %d markers (%.1f s wall, %s s CPU)" \
        [apply $ok [dict get $d clean]] [dict get $d total] [dict get $d seconds] [dict get $c drc]]
    dict for {r n} [dict get $d rules] { lappend L "    $r: $n" }
    lappend L [format "  Magic drc(full), flattened: %d markers (%.1f s)" [dict get $m total] [dict get $m seconds]]
    foreach x [dict get $res disagree] {
        lassign $x r a b why
        lappend L "    disagree: $r: kit $a, Magic $b[expr {$why eq "" ? " (no known reason)" : " (known: the op-amp sign-off's reason)"}]"
    }
    lappend L [format "  kit LVS: %s (%.1f s); extracted: %s" [expr {[dict get $v match] ? "match" : "NO MATCH"}] \
        [dict get $v seconds] [dict get $v counts]]
    set r [dict get $res ring]
    lappend L "  dummy ring: [apply $ok [dict get $r pass]], [dict get $r units] units ([dict get $r active] active, [dict get $r dummies] dummies), ring [dict get $r ring]"
    lappend L "  shield: [apply $ok [dict get $res shield pass]], [llength [dict get $res shield shields]] pieces"
    lappend L "  verdict: [expr {[dict get $res pass] ? "PASS" : "FAIL"}]"
    foreach f [dict get $res failures] { lappend L "    - $f" }
    join $L \n
}

# bin/prawn caparray TARGET ?-design DIR? ?-out DIR?: the design (written
# from the target unless given), the array's sign-off under -out (default
# build/caparray/<target>); prints the report, returns the result.
proc prawn::stagelayout::run {target args} {
    set o [dict merge {-design {} -out {}} $args]
    set t [prawn::size::readTarget $target]
    set design [dict get $o -design]
    if {$design eq ""} {
        set design [prawn::util::build design [dict get $t name]]
        prawn::bench::writeDesign $t [prawn::size::analyse $t] $design
    }
    set out [file normalize [expr {[dict get $o -out] ne "" ? [dict get $o -out] : [prawn::util::build caparray [dict get $t name]]}]]
    set res [signoff $design $out]
    set rep [report $res]
    prawn::util::writeAtomic [file join $out caparray_signoff.txt] "$rep\n"
    puts $rep
    return $res
}

# -- the whole stage (blocks/stage/layout.tcl)

namespace eval prawn::stagelayout {
    # The partition of the stage's devices (flattened names) into the
    # cells of its layout, by glob; every device in exactly one cell.
    variable partition {
        opamp    {xoa.*}
        caparray {xcsp_* xcfp_* xcsn_* xcfn_*}
        topsw    {xbt.* xbtd.* xttp xttn xtdp xtdn}
        sw       {xbip.* xbin.* xbop.* xbon.* xb0.* xisp xifp xisn xifn xofp xofn xr0p xr0n xrpp.* xrmp.* xrpn.* xrmn.*}
        cmph     {xch.*}
        cmpl     {xcl.*}
        logic    {xap.* xa0.* xam.*}
        decap    {xdrp xdrn xdcm xdci xdtp xdtn}
    }
}

proc prawn::stagelayout::stageGenerator {} {
    prawn::util::root blocks stage layout.tcl
}

# The stage of design folder DESIGN (stage.sp, mdac.sp, opamp.sp): its
# pins and its kit devices, flattened ({name type nets vals}, SI).
proc prawn::stagelayout::stageDevices {design} {
    set files [lmap f {stage.sp mdac.sp opamp.sp} {file join $design $f}]
    foreach f $files { if {![file isfile $f]} { prawn::util::fail "no design file '$f' (prawn design writes it)" } }
    if {[catch {prawn::spice::parse [lmap f $files {prawn::util::slurp $f}]} c]} { prawn::util::fail "$design: $c" }
    if {![dict exists $c subckts stage]} { prawn::util::fail "$design/stage.sp has no subckt stage" }
    if {[catch {prawn::spice::flatten $c stage} devs]} { prawn::util::fail "$design: stage: $devs" }
    list [dict get $c subckts stage ports] $devs
}

# The stage's devices by cell: dict cell -> list of devices; a device in
# no cell or in two is an error naming it.
proc prawn::stagelayout::cellsOf {devs} {
    variable partition
    set out [dict map {k v} $partition {list}]
    foreach d $devs {
        set n [lindex $d 0]
        set in [dict keys [dict filter $partition script {c globs} {
            expr {[llength [lmap g $globs {expr {[string match $g $n] ? 1 : [continue]}}]] > 0}
        }]]
        if {[llength $in] != 1} {
            prawn::util::fail "stage layout: device $n lies in [expr {[llength $in] ? "cells [join $in {, }]" : "no cell"}] of the partition"
        }
        dict lappend out [lindex $in 0] $d
    }
    return $out
}

# The ports of each cell: the nets of its devices that are a pin of the
# stage or a net of another cell's device; the stage's pins first in the
# stage's order, then by name. dict cell -> ports.
proc prawn::stagelayout::cellPorts {cells stagePorts} {
    set users {}
    dict for {c ds} $cells {
        foreach d $ds { foreach n [lindex $d 2] { dict set users $n $c 1 } }
    }
    set out {}
    dict for {c ds} $cells {
        set nets {}
        foreach d $ds { foreach n [lindex $d 2] { dict set nets $n 1 } }
        set ext [lmap n [dict keys $nets] {expr {$n in $stagePorts || [dict size [dict get $users $n]] > 1 ? $n : [continue]}}]
        dict set out $c [concat [lmap p $stagePorts {expr {$p in $ext ? $p : [continue]}}] \
            [lsort [lmap n $ext {expr {$n in $stagePorts ? [continue] : $n}}]]]
    }
    return $out
}

# A SPICE value as the design files write it (prawn::spice reads it), to
# ten digits as the CDL (prawn::signoff::microns): no size rounded away.
proc prawn::stagelayout::spiceVal {k v} {
    expr {$k in {w l} ? [prawn::signoff::microns $v] : [format %.10g $v]}
}

# Write FILE: subckt NAME with PORTS holding the devices DEVS (flattened:
# instance names with their dots made underscores), the LVS reference of
# one cell drawn alone.
proc prawn::stagelayout::cellSpice {name ports devs file} {
    set L [list "* cell $name of the stage, flat (PRAWN, prawn::stagelayout::cellSpice)" ".subckt $name [join $ports { }]"]
    foreach d $devs {
        lassign $d n type nets vals
        set ws [list [string map {. _} $n] {*}$nets $type]
        dict for {k v} $vals { lappend ws $k=[spiceVal $k $v] }
        lappend L [join $ws " "]
    }
    lappend L ".ends $name"
    prawn::util::writeAtomic $file "[join $L \n]\n"
    return $file
}

# The devfile text of the stage generator for design folder DESIGN:
# ::stage_cells (the blockgen cells' and the decaps' devices and ports),
# ::stage_ports, ::stage_opamp, and the op-amp's and capacitor array's
# own generators' variables.
proc prawn::stagelayout::devText {design} {
    lassign [stageDevices $design] ports devs
    set cells [cellsOf $devs]
    set cp [cellPorts $cells $ports]
    set sc {}
    foreach c {sw topsw cmph cmpl logic decap} {
        set allowM [expr {$c eq "decap" ? [lmap d [dict get $cells $c] {lindex $d 0}] : {}}]
        dict set sc $c [dict create devices [prawn::opamplayout::genDevices [dict get $cells $c] $allowM] ports [dict get $cp $c]]
    }
    set sp [file join $design stage.sp]
    set c [prawn::spice::parse [list [prawn::util::slurp $sp]]]
    set inst [lsearch -inline -index 0 [dict get $c subckts stage elems] xoa]
    set caps [capacitors $design]
    set opsp [file join $design opamp.sp]
    set oports [prawn::opamplayout::ports $opsp]
    if {$inst eq "" || [llength [lindex $inst 1]] != [llength $oports]} { prawn::util::fail "the design's stage has no op-amp instance xoa with the op-amp's [llength $oports] pins" }
    set onets {}
    foreach p $oports n [lindex $inst 1] { dict set onets $p $n }
    join [list "set ::stage_cells [list $sc]" "set ::stage_ports [list $ports]" "set ::stage_opamp [list $onets]" \
        "set ::opamp_devices [list [prawn::opamplayout::devices $opsp]]" "set ::opamp_ports [list [prawn::opamplayout::ports $opsp]]" \
        "set ::caparray_caps [list $caps]" "set ::caparray_dummy [list [dummy $caps]]" "set ::caparray_ports [list [ports $caps]]"] \n
}

# Draw one cell of the stage alone (blockgen cells sw, topsw, cmph, cmpl,
# logic; decap) in DIR
# from design folder DESIGN, and write its LVS reference: returns a dict
# gds map spice ports.
proc prawn::stagelayout::generateCell {design cell dir {magic 0}} {
    set dir [file normalize $dir]
    file mkdir $dir
    lassign [stageDevices $design] ports devs
    set cells [cellsOf $devs]
    if {![dict exists $cells $cell]} { prawn::util::fail "stage layout: no cell '$cell'" }
    set cp [dict get [cellPorts $cells $ports] $cell]
    lassign [prawn::layout::runMapped [stageGenerator] $cell $dir [devText $design] $magic [list only $cell]] gds map
    set sp [cellSpice $cell $cp [dict get $cells $cell] [file join $dir $cell.sp]]
    dict create gds $gds map $map spice $sp ports $cp
}

# Sign-off of one cell alone: generation, kit DRC, kit LVS against its
# reference, ring check. Returns a dict: pass failures drc lvs ring gen.
proc prawn::stagelayout::cellSignoff {design cell dir} {
    set dir [file normalize $dir]
    set gen [generateCell $design $cell [file join $dir layout]]
    set gds [dict get $gen gds]
    set cdl [prawn::signoff::cdl [list [dict get $gen spice]] $cell [file join $dir $cell.cdl]]
    set drc [prawn::signoff::drc $gds $cell [file join $dir drc]]
    set lvs [prawn::signoff::lvs $gds $cdl $cell [file join $dir lvs]]
    set ring [expr {$cell eq "decap" ? {pass 1 problems {}} : [prawn::layout::ringCheck $gds $cell [file join $dir ring]]}]
    set fail {}
    if {![dict get $drc clean]} { lappend fail "kit DRC: [dict get $drc total] markers ([join [lmap {r n} [dict get $drc rules] {string cat $r " " $n}] {, }])" }
    if {![dict get $lvs match]} { lappend fail "kit LVS: no match" }
    if {![dict get $ring pass]} { lappend fail "ring check: [join [dict get $ring problems] {; }]" }
    dict create pass [expr {![llength $fail]}] failures $fail drc $drc lvs $lvs ring $ring gen $gen
}

# Draw the whole stage of design folder DESIGN in DIR: DIR/stage.gds (the
# op-amp's rppd repaired), DIR/stage.map. Returns a dict: gds map seconds.
proc prawn::stagelayout::generateStage {design dir {magic 0}} {
    set dir [file normalize $dir]
    file mkdir $dir
    set t0 [clock milliseconds]
    file delete [file join $dir stage.lef]
    lassign [prawn::layout::runMapped [stageGenerator] stage $dir [devText $design] $magic] gds map
    if {![file isfile [file join $dir stage.lef]]} { prawn::util::fail "the stage's generator wrote no LEF (log [prawn::sim::log $dir magic])" }
    set n [prawn::layout::fixGds $gds $gds [file join $dir fix]]
    # the cells' own pins made plain metal: the stage's pins are its own
    prawn::opamplayout::editGds $gds $gds [file join $dir unpin] {unpin}
    dict create gds $gds map $map rppd $n lef [file join $dir stage.lef] seconds [expr {([clock milliseconds]-$t0)/1000.0}]
}

# The shield markers of the whole stage: the op-amp's and the array's
# own (their maps' shields, carried into the stage's coordinates) and the
# stage's (the top plates' spines over the channels). Returns the list of
# shields ({name kind layer rect nets ?nets2?}).
proc prawn::stagelayout::stageShields {map} {
    set out [dict get $map shields]
    foreach c {opamp caparray} {
        set cd [dict get $map cells $c]
        foreach s [dict get $cd map shields] {
            lassign $s name kind layer r nets other
            set r [prawn::layout::place $r [dict get $cd cb] [dict get $cd x] [dict get $cd y] [dict get $cd orient]]
            # the op-amp's nets by the stage's names (its inputs are tp, tn)
            if {$c eq "opamp"} {
                set nets [lmap n $nets {expr {[dict exists $map opampNets $n] ? [dict get $map opampNets $n] : $n}}]
                set other [lmap n $other {expr {[dict exists $map opampNets $n] ? [dict get $map opampNets $n] : $n}}]
            }
            # "between" read inside the block: its nets run on outside it
            lappend out [list $c-$name $kind $layer $r $nets $other [dict get $cd bbox]]
        }
    }
    return $out
}

# Marker operations naming the stage's inner nets the shields guard
# (prawn_net texts on 63/0, read by shieldcheck.py).
proc prawn::stagelayout::netMarkOps {map} {
    set out {}
    set done {}
    # the special routes' marks, then every inner net at a cell's pin on
    # it (the stage's pins carry their own labels)
    set marks [dict get $map netmarks]
    foreach p [dict get $map cellPins] {
        lassign $p net layer r
        lappend marks [list $net Metal5 {*}[prawn::layout::center $r]]
    }
    foreach m $marks {
        lassign $m net layer x y
        if {[dict exists $done $net] || $net in [dict keys [dict get $map pins]] || [string first . $net] >= 0} continue
        dict set done $net 1
        lappend out [format "text 63/0 %.3f %.3f prawn_net %s %s %.3f %.3f" $x $y $net $layer $x $y]
    }
    return $out
}

# Sign-off of the whole stage of design folder DESIGN, everything under
# DIR: generation; the kit's full DRC; Magic's DRC beside it; the kit's
# LVS against the CDL of the stage the benches simulate (stage.sp with
# mdac.sp and opamp.sp), its pins the stage's own, the rppd counted; the
# guard-ring check (every ring closed, every MOS inside one); the shield
# check (the op-amp's, the array's and the top plates' shields); the
# array's dummy ring inside the stage; each pin's antenna ratio (the kit's
# formula). Returns a dict: pass failures gen drc magic disagree lvs pins
# rppd ring shield capring balance antenna cells cpu.
proc prawn::stagelayout::stageSignoff {design dir} {
    set dir [file normalize $dir]
    file mkdir $dir
    set gen [generateStage $design [file join $dir layout]]
    set gds [dict get $gen gds]
    set map [dict get $gen map]
    set shields [stageShields $map]
    prawn::opamplayout::editGds $gds $gds [file join $dir layout mark] \
        [concat [prawn::opamplayout::markerOps [dict create shields $shields]] [netMarkOps $map]]
    set cdl [prawn::signoff::cdl [lmap f {stage.sp mdac.sp opamp.sp} {file join $design $f}] stage [file join $dir stage.cdl]]
    set drc [prawn::signoff::drc $gds stage [file join $dir drc]]
    set magic [prawn::signoff::magicDrc $gds stage [file join $dir magicdrc]]
    set lvs [prawn::signoff::lvs $gds $cdl stage [file join $dir lvs]]
    set ring [prawn::layout::ringCheck $gds stage [file join $dir ring]]
    set shield [prawn::opamplayout::shieldCheck $gds stage [file join $dir shield]]
    set cap [ringCheck $gds stage [file join $dir capring] [dict get $map cells caparray bbox]]
    set bal [balanceCheck $design [file join $dir balance]]
    # each pin's antenna ratio by the kit's formula: the DRC says only
    # that none crosses its limit, this how far the bare ones are from it
    set ant [prawn::signoff::antenna $gds stage [file join $dir antenna]]
    # every generated cell alone too (the op-amp and the array have their
    # own sign-offs): kit DRC, LVS against its part of the netlist, rings
    set cells {}
    foreach c $prawn::stagelayout::signedCells {
        set r [cellSignoff $design $c [file join $dir cells $c]]
        dict set cells $c [dict create pass [dict get $r pass] failures [dict get $r failures] \
            drc [dict get $r drc total] rules [dict get $r drc rules] lvs [dict get $r lvs match] \
            devices [dict get $r lvs counts] rings [expr {[dict exists $r ring rings] ? [llength [dict get $r ring rings]] : 0}]]
    }
    # pins: the extracted stage's against the schematic's, by name (the
    # LVS verdict holds them, prawn::signoff::lvs; kept here for the report)
    set spins [lsort [dict get $lvs schematicpins]]
    set xpins [lsort [dict get $lvs layoutpins]]
    set nr 0
    foreach d [dict get [prawn::extract::read $cdl stage] devs] { if {[lindex $d 1] eq "rppd"} { incr nr } }
    set xr [prawn::opamplayout::extractedRppd [file join $dir lvs]]
    lassign [prawn::opamplayout::toolFailures $drc $magic $lvs] fail dis
    if {$xr != $nr} { lappend fail "rppd: $xr extracted, the schematic has $nr" }
    if {![dict get $ring pass]} { lappend fail "ring check: [join [dict get $ring problems] {; }]" }
    set guard [adcGuard $ring [dict get $map subadc] [lmap c {opamp caparray sw topsw decap} {dict get $map cells $c bbox}]]
    if {[llength $guard] != 2} { lappend fail "guard rings: the sub-ADC lies in [llength $guard] closed rings of its own (a p+ ring and an n-well ring wanted)" }
    if {![dict get $shield pass]} { lappend fail "shield check: [join [dict get $shield problems] {; }]" }
    if {![dict get $cap pass]} { lappend fail "dummy ring: [join [dict get $cap problems] {; }]" }
    if {![dict get $bal pass]} { lappend fail "comparator balance: [join [dict get $bal problems] {; }]" }
    lappend fail {*}[prawn::signoff::antennaFailures $ant]
    dict for {c r} $cells {
        if {![dict get $r pass]} { lappend fail "cell $c alone: [join [dict get $r failures] {; }]" }
    }
    set cpu {}
    set cellRuns [concat {*}[lmap c $prawn::stagelayout::signedCells {list cells/$c/layout magic cells/$c/drc klayout cells/$c/lvs klayout cells/$c/ring klayout}]]
    foreach {k runs} [list gen {layout magic layout/fix klayout layout/unpin klayout layout/mark klayout} drc {drc klayout} \
            magic {magicdrc magic} lvs {lvs klayout lvs/xref klayout} checks {ring klayout shield klayout capring klayout} \
            antenna {antenna klayout} \
            balance {balance/cmph/layout magic balance/cmph/pex kpex balance/cmpl/layout magic balance/cmpl/pex kpex} \
            cells $cellRuns] {
        set sum 0.0
        foreach {d t} $runs { set sum [expr {$sum + [prawn::opamplayout::cpuOf [file join $dir $d] $t]}] }
        dict set cpu $k [format %.1f $sum]
    }
    dict create pass [expr {![llength $fail]}] failures $fail gen [dict remove $gen map] drc $drc magic $magic \
        disagree $dis lvs $lvs pins [dict create schematic $spins layout $xpins] rppd [dict create layout $xr schematic $nr] \
        ring $ring guard $guard shield $shield capring $cap balance $bal antenna $ant cells $cells cpu $cpu design [file normalize $design] map $map
}

# The roles of a comparator's nets in its extracted netlist FILE (the
# cell alone, its pins named): the tail (the node the four input devices
# share), xa/xb (the other node of the cip/cin devices), oa/ob (the latch
# node whose NMOS has its other end on xa/xb), and every C element.
# Returns a dict: names (role -> node), caps (list of {a b F}).
proc prawn::stagelayout::comparatorNets {file} {
    set devs {}; set caps {}
    foreach l [prawn::spice::lines [prawn::util::slurp $file]] {
        set w [prawn::extract::words $l]
        switch -glob -- [string tolower [lindex $w 0]] {
            x* { if {[string match sg13_lv_* [lindex $w 5]]} { lappend devs [lrange $w 1 4] } }
            c* { lappend caps [list [lindex $w 1] [lindex $w 2] [prawn::spice::number [lindex $w 3]]] }
        }
    }
    foreach in {cip cin} {
        set ends($in) {}
        foreach d $devs { lassign $d dn gn sn; if {$gn eq $in} { lappend ends($in) $dn $sn } }
    }
    set tail [lmap n [lsort -unique $ends(cip)] {expr {$n in $ends(cin) ? $n : [continue]}}]
    if {[llength $tail] != 1} { prawn::util::fail "$file: no single tail node shared by the cip and cin devices" }
    set names [dict create tail $tail]
    foreach {in x} {cip xa cin xb} {
        set o [lsort -unique [lmap n $ends($in) {expr {$n ne $tail ? $n : [continue]}}]]
        if {[llength $o] != 1} { prawn::util::fail "$file: the $in devices have [llength $o] other nodes" }
        dict set names $x $o
    }
    foreach {x o} {xa oa xb ob} {
        set xn [dict get $names $x]
        set on [lsort -unique [lmap d $devs {
            lassign $d dn gn sn
            expr {$dn eq $xn && $sn ni [list $tail $xn] && $gn ne "pc" ? $sn : ($sn eq $xn && $dn ni [list $tail $xn] && $gn ne "pc" ? $dn : [continue])}
        }]]
        if {[llength $on] != 1} { prawn::util::fail "$file: no single latch node on $x" }
        dict set names $o $on
    }
    dict create names $names caps $caps
}

# Capacitance (F) of node N to everything else, and to node M.
proc prawn::stagelayout::capOf {caps n {m ""}} {
    set sum 0.0
    foreach c $caps {
        lassign $c a b v
        if {($a eq $n && ($m eq "" || $b eq $m)) || ($b eq $n && ($m eq "" || $a eq $m))} { set sum [expr {$sum + $v}] }
    }
    return $sum
}

# The balance of each comparator cell (cmph, cmpl) of design folder
# DESIGN, each drawn and extracted alone in DIR/<cell>: its twin nodes'
# capacitance and the tail's coupling to xa and xb, against the limits of
# `balance`. Returns a dict: pass problems cells (cell -> figures).
proc prawn::stagelayout::balanceCheck {design dir} {
    variable balance; variable tailSwing
    set problems {}; set cells {}
    foreach cell {cmph cmpl} {
        set d [file join $dir $cell]
        set gen [generateCell $design $cell [file join $d layout]]
        set cdl [prawn::signoff::cdl [list [dict get $gen spice]] $cell [file join $d $cell.cdl]]
        set net [comparatorNets [prawn::extract::pex [dict get $gen gds] $cdl $cell [file join $d pex]]]
        set nm [dict get $net names]; set caps [dict get $net caps]
        set f {}
        foreach r {xa xb oa ob} { dict set f c_$r [capOf $caps [dict get $nm $r]] }
        foreach r {xa xb} { dict set f tail_$r [capOf $caps [dict get $nm $r] [dict get $nm tail]] }
        foreach {a b} {xa xb oa ob} {
            set ca [dict get $f c_$a]; set cb [dict get $f c_$b]
            set mis [expr {abs($ca - $cb)/(($ca + $cb)/2.0)}]
            dict set f mis_${a}_$b $mis
            if {$mis > [dict get $balance ${a}_$b]} {
                lappend problems [format "%s: %s %.2f fF, %s %.2f fF (%.1f %%, limit %.0f %%)" $cell $a [expr {$ca*1e15}] $b [expr {$cb*1e15}] \
                    [expr {$mis*100}] [expr {[dict get $balance ${a}_$b]*100}]]
            }
        }
        set kick [expr {abs([dict get $f tail_xa] - [dict get $f tail_xb])*$tailSwing/(([dict get $f c_xa] + [dict get $f c_xb])/2.0)}]
        dict set f kick $kick
        if {$kick > [dict get $balance kick]} {
            lappend problems [format "%s: the tail couples %.2f fF to xa, %.2f fF to xb (%.1f mV of kick difference, limit %.0f mV)" $cell \
                [expr {[dict get $f tail_xa]*1e15}] [expr {[dict get $f tail_xb]*1e15}] [expr {$kick*1e3}] [expr {[dict get $balance kick]*1e3}]]
        }
        dict set cells $cell $f
    }
    dict create pass [expr {![llength $problems]}] problems $problems cells $cells
}

# The guard rings between the sub-ADC and the analog core, from the ring
# check's rings: each closed ring with contacts and a closed Metal1 ring
# whose box holds the sub-ADC's cell box and none of the OTHERS (the
# other cells' boxes). Returns their kinds (p, nband ...) in order.
proc prawn::stagelayout::adcGuard {ring adc others} {
    set out {}
    lassign $adc a1 a2 a3 a4
    foreach r [dict get $ring rings] {
        if {![dict get $r closed] || ![dict get $r contacts] || ![dict get $r m1closed] || [dict get $r wellok] eq "0"} continue
        lassign [dict get $r bbox] b1 b2 b3 b4
        if {!($b1 < $a1 && $b2 < $a2 && $b3 > $a3 && $b4 > $a4)} continue
        set alone 1
        foreach o $others { if {[prawn::layout::touch [list $b1 $b2 $b3 $b4] $o]} { set alone 0 } }
        if {$alone} { lappend out [dict get $r kind] }
    }
    lsort $out
}

namespace eval prawn::stagelayout {
    # The comparators' balance (each comparator cell extracted alone,
    # klayout-pex 2.5D CC): a StrongARM's offset follows the difference
    # of its twin nodes' capacitance. Integration nodes xa/xb: a
    # mismatch dC/C gives about (VGS-VT)/2 * dC/C at the input (about
    # 0.1 V here): 2 % -> 2 mV, a tenth of the 20 mV offset row. Latch
    # nodes oa/ob: their share is divided by the integration's gain
    # (2 to 4): 4 %. The tail node swings about 0.5 V when the clock
    # rises and kicks xa and xb through their coupling to it: the
    # difference over the node's capacitance times 0.5 V at most 2 mV
    # (the first extraction of the split sub-ADC: 1.74 fF, 48 mV; the
    # in-stage thresholds then sat 7.5 and 19.5 mV out).
    variable balance {xa_xb 0.02 oa_ob 0.04 kick 2e-3}
    # the stage's own cells signed off alone as well as in the stage
    variable signedCells {sw topsw cmph cmpl logic decap}
    variable tailSwing 0.5
    # The op-amp's inner nets a stage bench probes by name (the DC start
    # of the CMFB controls, prawn::stage::dut: x1.xoa.NET): labelled in
    # the extraction's copy of the layout so the extracted stage keeps
    # them (kpex takes no dot in a label: xoa_NET, renamed back after)
    variable probes {vbp o1a o1b vref1 vbn2}
}

# The extraction of a signed-off stage, in DIR: a copy of its GDS with
# the probed op-amp nets labelled (on the op-amp's own places for them,
# prawn::opamplayout::netLabelOps, carried into the stage), the kit's LVS
# of that copy (it must still match), then klayout-pex 2.5D CC with the
# MIM kept as cap_cmim (prawn::extract::designFolder) into design folder
# OUT: BASE's files with subckt stage replaced by the extracted stage
# (BASE: the op-amp's extracted folder, so one folder holds both). Returns
# a dict: folder labels elements seconds cpu.
proc prawn::stagelayout::extractStage {design base gds map dir out} {
    variable probes
    variable stagePortsCache [lindex [stageDevices $design] 0]
    set dir [file normalize $dir]
    file mkdir $dir
    set cd [dict get $map cells opamp]
    set opsp [file join $design opamp.sp]
    set ops {}
    set rename {}
    foreach op [prawn::opamplayout::netLabelOps [dict get $cd map] [prawn::opamplayout::devices $opsp] [prawn::opamplayout::ports $opsp]] {
        lassign $op - layer x y net
        if {$net ni $probes} continue
        lassign [prawn::layout::place [list $x $y $x $y] [dict get $cd cb] [dict get $cd x] [dict get $cd y] [dict get $cd orient]] sx sy
        lappend ops [format "text %s %.3f %.3f xoa_%s" $layer $sx $sy $net]
        dict set rename xoa_$net xoa.$net
    }
    if {[dict size $rename] != [llength $probes]} {
        prawn::util::fail "the op-amp's layout has no place to label [join [lmap n $probes {expr {[dict exists $rename xoa_$n] ? [continue] : $n}}] {, }]"
    }
    # the stage's own inner nets keep their names too (the top plates, the
    # bottom plates, the boosted gates, the decisions): each labelled at a
    # cell's pin on it
    set done {}
    foreach p [dict get $map cellPins] {
        lassign $p net layer r
        if {$net in $::prawn::stagelayout::stagePortsCache || [dict exists $done $net] || [string first . $net] >= 0} continue
        dict set done $net 1
        lassign [prawn::layout::center $r] cx cy
        lappend ops [format "text %s %.3f %.3f %s" [string map {/0 /25} [prawn::opamplayout::gdsLayer Metal5]] $cx $cy $net]
    }
    foreach m [dict get $map netmarks] {
        lassign $m net layer x y
        if {[dict exists $done $net]} continue
        dict set done $net 1
        lappend ops [format "text %s %.3f %.3f %s" [string map {/0 /25} [prawn::opamplayout::gdsLayer $layer]] $x $y $net]
    }
    set named [file join $dir named stage.gds]
    prawn::opamplayout::editGds $gds $named [file join $dir named edit] $ops
    set cdl [prawn::signoff::cdl [lmap f {stage.sp mdac.sp opamp.sp} {file join $design $f}] stage [file join $dir named stage.cdl]]
    set lvs [prawn::signoff::lvs $named $cdl stage [file join $dir named lvs] -rename $rename -extrapins 1]
    if {![dict get $lvs match]} { prawn::util::fail "the stage with its probed nets labelled does not match its schematic (kit LVS in [file join $dir named lvs])" }
    # BASE's extracted op-amp kept aside (OUT may be BASE): the folder is
    # the design's with the stage extracted, then the op-amp extracted
    set keep [file join $dir base_opamp.sp]
    file delete $keep
    if {$base ne ""} {
        if {![file isfile [file join $base opamp.sp]]} { prawn::util::fail "no extracted op-amp in $base" }
        file copy -force [file join $base opamp.sp] $keep
    }
    set t0 [clock milliseconds]
    set folder [prawn::extract::designFolder $design $named stage $out -with {mdac.sp opamp.sp} \
        -work [file join $dir kpex] -rename $rename]
    if {$base ne ""} { file copy -force $keep [file join $folder opamp.sp] }
    set secs [expr {([clock milliseconds]-$t0)/1000.0}]
    dict create folder $folder labels [dict size $rename] elements [dict filter $prawn::extract::last key fingers devices r c named] \
        seconds $secs cpu [prawn::opamplayout::cpuOf [file join $dir kpex] kpex]
}

# Short Markdown report of a stage sign-off result.
proc prawn::stagelayout::stageReport {res {title "stage layout sign-off"}} {
    set ok {{v} {expr {$v ? "pass" : "**FAIL**"}}}
    set L [list "# $title" "" \
        "Design: `[file tail [dict get $res design]]/stage.sp` (with mdac.sp, opamp.sp); layout `stage` drawn by\
        `blocks/stage/layout.tcl` (Magic: the op-amp's and the capacitor array's own generators, the blockgen cells\
        sw, topsw, cmph, cmpl, logic, the decoupling cell, the channels and side bus between them)." ""]
    if {[dict exists $res when]} {
        lappend L [format "Run %s at commit %s; the whole run %.0f s wall." [dict get $res when] [dict get $res commit] [dict get $res seconds]] ""
    }
    set c [dict get $res cpu]
    lappend L "| check | result | wall time, CPU |" "|---|---|---|"
    lappend L [format "| generation (Magic, rppd repair, cells' pins to metal, markers) | done | %.1f s, %.1f s |" [dict get $res gen seconds] [dict get $c gen]]
    set d [dict get $res drc]
    lappend L [format "| kit DRC, full deck (main + maximal + antenna), no density | %s, %d markers | %.1f s, %.1f s |" \
        [apply $ok [dict get $d clean]] [dict get $d total] [dict get $d seconds] [dict get $c drc]]
    set m [dict get $res magic]
    lappend L [format "| Magic drc(full), flattened GDS (second opinion) | %d markers | %.1f s, %.1f s |" [dict get $m total] [dict get $m seconds] [dict get $c magic]]
    set l [dict get $res lvs]
    lappend L [format "| kit LVS against the CDL of stage.sp (with mdac.sp, opamp.sp) | %s | %.1f s, %.1f s |" \
        [expr {[dict get $l match] ? "match" : "**NO MATCH**"}] [dict get $l seconds] [dict get $c lvs]]
    lappend L "| pins of the extracted stage against the schematic's | [apply $ok [expr {[dict get $res pins layout] eq [dict get $res pins schematic]}]], [llength [dict get $res pins layout]] pins | |"
    lappend L [format "| rppd in the extracted netlist | %d (schematic %d) | |" [dict get $res rppd layout] [dict get $res rppd schematic]]
    lappend L "| guard rings (closed, contacts, Metal1, well; every MOS in one) | [apply $ok [dict get $res ring pass]], [llength [dict get $res ring rings]] rings | |"
    lappend L "| the sub-ADC's own rings between it and the analog core | [apply $ok [expr {[llength [dict get $res guard]] == 2}]], [join [dict get $res guard] { and }] | |"
    lappend L "| supply shield (present, on vss, guarding) | [apply $ok [dict get $res shield pass]], [llength [dict get $res shield shields]] pieces | |"
    set r [dict get $res capring]
    lappend L "| the array's dummy ring (capring.py in the stage) | [apply $ok [dict get $r pass]], [dict get $r ring] | [format %.1f [dict get $c checks]] s CPU (three checks) |"
    if {[dict exists $res cells]} {
        set cs [dict get $res cells]
        set bad [lmap {cn r} $cs {expr {[dict get $r pass] ? [continue] : $cn}}]
        lappend L "| each cell alone (kit DRC full deck, LVS against its part of the netlist, rings): [join [dict keys $cs] {, }] |\
            [expr {[llength $bad] ? "**FAIL** [join $bad {, }]" : "pass"}], DRC markers [join [lmap {cn r} $cs {dict get $r drc}] /] | [format %.1f [dict get $c cells]] s CPU |"
    }
    if {[dict exists $res balance]} {
        set b [dict get $res balance]
        set fig [join [lmap {cn f} [dict get $b cells] {format "%s: xa/xb %.1f %%, oa/ob %.1f %%, tail kick %.2f mV" $cn \
            [expr {[dict get $f mis_xa_xb]*100}] [expr {[dict get $f mis_oa_ob]*100}] [expr {[dict get $f kick]*1e3}]}] "; "]
        lappend L "| the comparators' balance (each cell extracted alone: twin nodes' capacitance, the tail's kick) | [apply $ok [dict get $b pass]], $fig | [format %.1f [dict get $c balance]] s CPU |"
    }
    if {[dict exists $res antenna]} {
        set a [dict get $res antenna]
        set bare [prawn::signoff::bareAntennas $a]
        set worst [lindex $bare 1]
        lappend L "| antenna ratio of each pin whose gates have no diode (antenna.py, the kit's Ant.b formula; limit [dict get $a limits b]) |\
            [apply $ok [expr {$worst eq "" || $worst < [dict get $a limits b]}]], [join [lmap {n r} $bare {format "%s %.1f" $n $r}] {, }] |\
            [format %.1f [dict get $c antenna]] s CPU |"
    }
    lappend L "" "Verdict: **[expr {[dict get $res pass] ? "PASS" : "FAIL"}]**"
    foreach f [dict get $res failures] { lappend L "- $f" }
    set map [dict get $res map]
    lassign [dict get $map bbox] x1 y1 x2 y2
    lappend L "" [format "Layout: %.1f x %.1f um (%.0f um²); extracted devices: %s." [expr {$x2-$x1}] [expr {$y2-$y1}] \
        [expr {($x2-$x1)*($y2-$y1)}] [join [lmap {k v} [dict get $l counts] {string cat $v " " $k}] {, }]]
    lappend L "" "| cell | row | orientation | lower-left (um) | size (um) |" "|---|---|---|---|---|"
    dict for {cn cd} [dict get $map cells] {
        lassign [dict get $cd bbox] b1 b2 b3 b4
        lappend L [format "| %s | %d | %s | %.1f, %.1f | %.1f x %.1f |" $cn [dict get $cd row] [dict get $cd orient] $b1 $b2 [expr {$b3-$b1}] [expr {$b4-$b2}]]
    }
    if {[llength [dict get $res disagree]]} {
        lappend L "" "Where Magic's DRC disagrees with the kit deck:"
        foreach x [dict get $res disagree] {
            lassign $x rr a b why
            lappend L "- $rr: kit $a, Magic $b. [expr {$why eq "" ? "No known reason." : $why}]"
        }
    }
    if {[dict exists $res extract]} {
        set x [dict get $res extract]
        lappend L "" "## Extraction"
        if {[dict exists $x error]} {
            lappend L "" "Not extracted: [dict get $x error]"
        } else {
            set e [dict get $x elements]
            lappend L "" "klayout-pex $prawn::extract::kpexVersion 2.5D, mode CC, the MIM kept as cap_cmim, on the layout with the\
                op-amp's [dict get $x labels] probed nets labelled; design folder `[prawn::opamplayout::relPath [dict get $x folder]]`\
                (its stage.sp holds the extracted stage, its opamp.sp the extracted op-amp): [dict get $e fingers] MOS fingers merged\
                into [dict get $e devices] devices, [dict get $e c] capacitors; [format %.0f [dict get $x seconds]] s\
                ([format %.0f [dict get $x cpu]] s CPU)."
        }
    }
    join $L \n
}

# The stage step of bin/prawn signoff: the whole stage's sign-off under
# OUT/stage, then (extract 1, when it passed) its extraction into the
# extracted design folder build/extracted/<target>, on top of the op-amp's
# extraction there. The report (stage_signoff.md) and the result
# (stage_signoff.tcl) go to OUT; commit 1 also writes
# reports/stage_signoff.md. Returns the result.
proc prawn::stagelayout::runStage {target design out {commit 0} {extract 1}} {
    set t0 [clock milliseconds]
    set t [prawn::size::readTarget $target]
    set out [file normalize $out]
    set res [stageSignoff $design [file join $out stage]]
    dict set res when [clock format [clock seconds] -format "%Y-%m-%d %H:%M %Z"]
    dict set res commit [prawn::opamplayout::commitOf]
    if {$extract} {
        if {![dict get $res pass]} {
            dict set res extract [dict create error "the stage's sign-off failed"]
        } else {
            set ext [prawn::util::build extracted [dict get $t name]]
            set base [expr {[file isfile [file join $ext opamp.sp]] ? $ext : ""}]
            if {[catch {extractStage $design $base [dict get $res gen gds] [dict get $res map] [file join $out stage extract] $ext} x eo]} {
                if {[lindex [dict get $eo -errorcode] 0] ne "PRAWN"} { return -options $eo $x }
                set x [dict create error $x]
            }
            dict set res extract $x
        }
    }
    dict set res seconds [expr {([clock milliseconds]-$t0)/1000.0}]
    set rep [stageReport $res "stage layout sign-off, target [dict get $t name]"]
    prawn::util::writeAtomic [file join $out stage_signoff.md] "$rep\n"
    prawn::util::writeAtomic [file join $out stage_signoff.tcl] "[dict remove $res map]\n"
    if {$commit} {
        prawn::util::writeAtomic [prawn::util::root reports stage_signoff.md] "$rep\n"
        # the LEF view, committed when the sign-off passed
        if {[dict get $res pass]} { file copy -force [dict get $res gen lef] [prawn::util::root blocks stage stage.lef] }
    }
    puts $rep
    return $res
}
