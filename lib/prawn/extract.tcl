# Parasitic extraction of a laid-out block: klayout-pex (kpex) 2.5D with
# the MIM kept as a kit device, its netlist turned into a drop-in
# replacement of the schematic subckt (same name, the schematic's pins in
# its order, kit devices as the kit's models take them, plain R and C,
# node names ngspice takes); checks of the replacement against the
# schematic (pin order, device count and total size per model); a
# cross-check of one net pair's coupling against Magic's own extraction;
# a design folder whose block is the extracted one, for the same benches.
# Every tool run goes through prawn::sim (tools kpex and magic).
namespace eval prawn::extract {
    # the kpex release scripts/deps.sh installs (the same number there)
    variable kpexVersion 0.6.12
    # Per kit model, its count and size as two expressions over its
    # parameters w l ng m (model defaults ng 1, m 1), and the size's unit
    # (its scale to SI): a MOS counts its fingers and sums W (the
    # schematic's W is the total, ng divides it; kpex keeps each finger as
    # a device of W/ng, signoff-notes item 8); a MIM counts its units and
    # sums the area; an rppd counts units and sums its squares; a
    # dantenna counts its diodes and sums their area.
    variable measure {
        sg13_lv_nmos {count {$ng*$m} size {$w*$m} unit um scale 1e-6}
        sg13_lv_pmos {count {$ng*$m} size {$w*$m} unit um scale 1e-6}
        cap_cmim     {count {$m}     size {$w*$l*$m} unit um2 scale 1e-12}
        rppd         {count {$m}     size {$l/$w*$m} unit sq scale 1}
        dantenna     {count {$m}     size {$w*$l*$m} unit um2 scale 1e-12}
    }
    # The one error line of kpex that is no failure: its own LVS compares
    # the split fingers with the schematic's merged devices and reports a
    # mismatch (signoff-notes item 8); the kit's LVS is the sign-off.
    variable kpexBenign {Netlists don't match}
    # what the last pex run measured: seconds, elements, kpex's LVS line
    variable last {}
}

# kpex's command, or a one-line error naming the installer.
proc prawn::extract::kpexExe {} {
    set exe [prawn::sim::kpexExe]
    if {![file executable $exe]} { prawn::util::fail "klayout-pex is not installed at [prawn::sim::kpexVenv] (run scripts/deps.sh)" }
    return $exe
}

# -- reading netlists

# Words of a line, "k = v" glued to k=v.
proc prawn::extract::words {line} {
    regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]
}

# A flat subckt TOP of netlist text (kpex's, PRAWN's extracted or CDL
# form): dict pins {..} devs {{name type {nets} {param value}} ..}
# rs {{name a b ohms} ..} cs {{name a b farads} ..}. Devices are the kit
# models of prawn::spice (X, or the CDL's M, C, R with a kit model);
# parameter values numbers. Anything else is an error naming the line.
proc prawn::extract::readText {text top {what netlist}} {
    set kit $prawn::spice::kit
    set in 0; set found 0
    set res [dict create pins {} devs {} rs {} cs {}]
    foreach l [prawn::spice::lines $text] {
        set w [words $l]
        set first [string tolower [lindex $w 0]]
        if {$first eq ".subckt"} {
            if {$in} { prawn::util::fail "$what: subckt [lindex $w 1] inside $top" }
            if {[string equal -nocase [lindex $w 1] $top]} {
                set in 1; set found 1
                dict set res pins [lmap p [lrange $w 2 end] {expr {[string match *=* $p] ? [continue] : $p}}]
            }
            continue
        }
        if {!$in} continue
        if {$first eq ".ends"} { set in 0; continue }
        if {[string index $first 0] eq "."} continue
        set nodes {}; set params {}
        foreach x [lrange $w 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $x -> k v]} {
                set n [prawn::spice::number $v]
                if {$n eq ""} { prawn::util::fail "$what: $k=$v is not a number in: $l" }
                dict set params [string tolower $k] $n
            } else { lappend nodes $x }
        }
        # a kit model among the words (X: the last; CDL: after the pins)
        set model ""
        foreach x $nodes {
            if {[dict exists $kit [string tolower $x]]} { set model [string tolower $x]; break }
        }
        set letter [string index $first 0]
        if {$model ne ""} {
            set np [dict get $kit $model pins]
            set i [lsearch -exact [string tolower $nodes] $model]
            if {$i != $np || [llength $nodes] != $np + 1} { prawn::util::fail "$what: $model takes $np terminals in: $l" }
            dict lappend res devs [list [lindex $w 0] $model [lrange $nodes 0 end-1] $params]
        } elseif {$letter in {r c} && [llength $params] == 0} {
            # R a b value (kpex before 0.6 wrote a trailing R: issue #151)
            if {$letter eq "r" && [string equal -nocase [lindex $nodes end] r] && [llength $nodes] == 4} { set nodes [lrange $nodes 0 2] }
            set v [prawn::spice::number [lindex $nodes 2]]
            if {[llength $nodes] != 3 || $v eq ""} { prawn::util::fail "$what: not a plain two-terminal $letter: $l" }
            dict lappend res [expr {$letter eq "r" ? "rs" : "cs"}] [list [lindex $w 0] {*}[lrange $nodes 0 1] $v]
        } else {
            prawn::util::fail "$what: an element PRAWN's benches do not take (kit models: [join [dict keys $kit] {, }]): $l"
        }
    }
    if {!$found} { prawn::util::fail "$what: no subckt '$top'" }
    return $res
}

proc prawn::extract::read {file top} {
    readText [prawn::util::slurp [prawn::signoff::need $file netlist]] $top $file
}

# -- the checks against the schematic

# "" when the extracted subckt's pins are the schematic's in its order,
# else one line naming both lists (names compared without case).
proc prawn::extract::checkPins {schemPins extPins top} {
    set a [string tolower $schemPins]; set b [string tolower $extPins]
    if {$a eq $b} { return "" }
    set why [expr {[lsort $a] eq [lsort $b] ? "in another order" : "not the same"}]
    return "pins of $top $why: schematic {$schemPins}, extracted {$extPins}"
}

# "" when kpex's subckt has every pin of the schematic's and, beside
# them, only nets the schematic names inside the subckt (kpex makes a pin
# of every labelled net: a layout labels internal nets so that they keep
# their names, which the benches probe), else one line naming what is
# missing or unknown. schem, raw: dicts of readText.
proc prawn::extract::rawPins {schem raw top} {
    set sp [string tolower [dict get $schem pins]]
    set rp [string tolower [dict get $raw pins]]
    set inner {}
    foreach d [dict get $schem devs] { foreach n [lindex $d 2] { dict set inner [string tolower $n] 1 } }
    set missing [lmap p $sp {expr {$p in $rp ? [continue] : $p}}]
    set unknown [lmap p $rp {expr {$p in $sp || [dict exists $inner $p] ? [continue] : $p}}]
    set out {}
    if {[llength $missing]} { lappend out "lacks the schematic's pins [join $missing {, }]" }
    if {[llength $unknown]} { lappend out "has pins that are no net of the schematic: [join $unknown {, }]" }
    if {![llength $out]} { return "" }
    return "subckt $top as extracted [join $out {; }]"
}

# The net a node belongs to, by the naming of its netlist (style): kpex
# names a wire's pieces NET.PIECE (NET.$3.Metal1, NET.P0.nSD; an
# unlabelled net \$5), PRAWN's replacement NET__PIECE (writeReplacement);
# plain: the node is the net (schematics, whose dots are hierarchy).
proc prawn::extract::netOf {node style} {
    switch -- $style {
        kpex { regsub {\..*$} [string map {\\ ""} $node] "" n }
        pex { regsub {__.*$} $node "" n }
        plain { set n $node }
        default { error "unknown node naming '$style'" }
    }
    string tolower $n
}

# Devices left out of the comparison: every terminal on one net (dummies;
# the kit's LVS purges them too).
proc prawn::extract::isDummy {dev style} {
    expr {[llength [lsort -unique [lmap n [lindex $dev 2] {netOf $n $style}]]] == 1}
}

# Count and total size per kit model of a device list: dict model ->
# {count N size S} (size in SI units of the measure table), dummies aside
# (nets read by node naming style).
proc prawn::extract::tally {devs {style plain}} {
    variable measure
    set out {}
    foreach d $devs {
        lassign $d name type nets vals
        if {[isDummy $d $style]} continue
        set p [dict merge {w 0 l 0 ng 1 m 1} $vals]
        set f [dict get $measure $type]
        set vars [list w [dict get $p w] l [dict get $p l] ng [dict get $p ng] m [dict get $p m]]
        set n [expr {round([apply [list {w l ng m} [list expr [dict get $f count]]] {*}[dict values $vars]])}]
        set s [apply [list {w l ng m} [list expr [dict get $f size]]] {*}[dict values $vars]]
        if {![dict exists $out $type]} { dict set out $type {count 0 size 0.0} }
        dict set out $type count [expr {[dict get $out $type count] + $n}]
        dict set out $type size [expr {[dict get $out $type size] + $s}]
    }
    return $out
}

# "" when both device lists have per model the same count and total size
# (within 1e-6, the rounding of the netlists' numbers), else one line per
# model that differs. style: the extracted list's node naming (netOf).
proc prawn::extract::checkDevices {schemDevs extDevs {style pex}} {
    variable measure
    set a [tally $schemDevs plain]; set b [tally $extDevs $style]
    set out {}
    foreach t [lsort -unique [concat [dict keys $a] [dict keys $b]]] {
        set ca [expr {[dict exists $a $t] ? [dict get $a $t count] : 0}]
        set cb [expr {[dict exists $b $t] ? [dict get $b $t count] : 0}]
        set sa [expr {[dict exists $a $t] ? [dict get $a $t size] : 0.0}]
        set sb [expr {[dict exists $b $t] ? [dict get $b $t size] : 0.0}]
        if {$ca != $cb || abs($sa-$sb) > 1e-6*max(abs($sa),abs($sb))} {
            set u [dict get $measure $t unit]; set k [dict get $measure $t scale]
            lappend out [format "%s: %s devices, size %.6g %s in the schematic; %s devices, size %.6g %s extracted" \
                $t [expr {$ca == int($ca) ? int($ca) : $ca}] [expr {$sa/$k}] $u [expr {$cb == int($cb) ? int($cb) : $cb}] [expr {$sb/$k}] $u]
        }
    }
    join $out \n
}

# -- kpex's netlist made a drop-in replacement

# A node name ngspice takes: letters, digits, underscore (kpex writes
# \$5, NET.$3.Metal1, NET.P0.nSD: the backslash, the dollar and the dot).
proc prawn::extract::cleanName {n} {
    set s [string tolower [regsub -all {[^A-Za-z0-9_]+} [string map {\\ "" $ ""} $n] _]]
    # single underscores only: a double one parts net and piece (netOf)
    set s [string trim [regsub -all {_+} $s _] _]
    if {$s eq "" || [string is digit [string index $s 0]]} { set s n$s }
    return $s
}

# A device's terminals as a key that does not depend on how it was drawn:
# a MOS's drain and source either way round, an rppd's two ends either
# way; nets without case (writeReplacement's names, the schematic's).
proc prawn::extract::deviceKey {type nets} {
    set nets [string tolower $nets]
    switch -glob -- $type {
        sg13_lv_* { lassign $nets d g s b; list $type $g $b [lsort [list $d $s]] }
        rppd { lassign $nets a b body; list $type [lsort [list $a $b]] $body }
        default { list $type $nets }
    }
}

# Instance names for the devices of a replacement from the schematic's
# devices (readText's, CDL names: the element letter and the path): each
# extracted device whose key (deviceKey) one schematic device alone has,
# and no other extracted device has, takes that device's name (x1a from
# Mx1a), so that a bench that probes a device of the schematic by name
# (@n.x1.x1a...) probes it in the extracted block too. Names with a dot
# (a device inside a subckt of the schematic) are not taken. Returns a
# dict: index in devs -> name.
proc prawn::extract::schematicNames {devs schemDevs} {
    set sk {}
    foreach d $schemDevs {
        lassign $d n type nets
        dict lappend sk [deviceKey $type $nets] [string tolower [string range $n 1 end]]
    }
    set ek {}
    set i 0
    foreach d $devs { dict lappend ek [deviceKey [lindex $d 1] [lindex $d 2]] $i; incr i }
    set out {}
    dict for {k is} $ek {
        if {[llength $is] != 1 || ![dict exists $sk $k] || [llength [dict get $sk $k]] != 1} continue
        set n [dict get $sk $k]
        if {[regexp {^x[a-z0-9_]+$} $n]} { dict set out [lindex $is 0] $n }
    }
    return $out
}

# Write OUT: kpex's flat subckt (dict from readText) as subckt TOP with the
# schematic's PINS in order. Nodes renamed: a net's pins spelt as the
# schematic spells them, "0" kept, other nets cleaned (cleanName) and
# unique; a piece of a net (kpex NET.PIECE) is NET__PIECE. Parallel C
# between the same two nodes summed; R below 1 mOhm written as 1 mOhm
# (ngspice replaces a zero resistor by that, with a warning). header:
# comment lines. Devices are x1, x2, ...; with schemDevs (the schematic's,
# readText's) a device the schematic names by its nets takes that name
# (schematicNames). Returns the element counts and named (devices named
# after the schematic's).
proc prawn::extract::writeReplacement {raw top pins out header {schemDevs {}}} {
    set nets {}; set used {}; set map {}
    foreach p $pins { dict set nets [string tolower $p] $p; dict set used [string tolower $p] 1 }
    dict set nets 0 0; dict set used 0 1
    set name {{n} {
        upvar nets nets used used map map
        set k [string tolower $n]
        if {[dict exists $map $k]} { return [dict get $map $k] }
        set net [prawn::extract::netOf $n kpex]
        if {![dict exists $nets $net]} {
            set s [prawn::extract::cleanName $net]
            set base $s; set i 1
            while {[dict exists $used $s]} { set s ${base}_[incr i] }
            dict set used $s 1
            dict set nets $net $s
        }
        set s [dict get $nets $net]
        set piece [string range [string map {\\ ""} $n] [string length $net]+1 end]
        if {$piece ne ""} {
            set s [dict get $nets $net]__[prawn::extract::cleanName $piece]
            set base $s; set i 1
            while {[dict exists $used $s]} { set s ${base}_[incr i] }
            dict set used $s 1
        }
        dict set map $k $s
        return $s
    }}
    set lines {}
    set i 0
    set devs [lmap d [dict get $raw devs] {
        lassign $d n type terms vals
        list $n $type [lmap t $terms {apply $name $t}] $vals
    }]
    set devs [mergeFingers $devs]
    set named [schematicNames $devs $schemDevs]
    set taken [dict values $named]
    set di 0
    foreach d $devs {
        lassign $d - type terms vals
        if {[dict exists $named $di]} {
            set dn [dict get $named $di]
        } else {
            # the next free number: a schematic name may be x<N>
            while {"x[incr i]" in $taken} {}
            set dn x$i
        }
        incr di
        set ws [list $dn {*}$terms $type]
        dict for {k v} $vals { lappend ws $k=[format %.6g $v] }
        lappend lines [join $ws " "]
    }
    set i 0
    foreach r [dict get $raw rs] {
        lassign $r - a b v
        lappend lines [format "r%d %s %s %.6g" [incr i] [apply $name $a] [apply $name $b] [expr {max($v, 1e-3)}]]
    }
    # C: one element per node pair (kpex writes a pair once per
    # contribution, e.g. to the substrate and to a VSS wire)
    set cs {}; set order {}
    foreach c [dict get $raw cs] {
        lassign $c - a b v
        set a [apply $name $a]; set b [apply $name $b]
        if {$a eq $b} continue
        set key [lsort [list $a $b]]
        if {![dict exists $cs $key]} { lappend order $key; dict set cs $key 0.0 }
        dict set cs $key [expr {[dict get $cs $key] + $v}]
    }
    set i 0
    foreach key $order { lappend lines [format "c%d %s %s %.6g" [incr i] {*}$key [dict get $cs $key]] }
    set text [join [lmap h $header {string cat "* " $h}] \n]
    append text \n ".subckt $top [join $pins { }]" \n [join $lines \n] \n ".ends $top" \n
    prawn::util::writeAtomic $out $text
    dict create fingers [llength [dict get $raw devs]] devices [llength $devs] r [llength [dict get $raw rs]] c [llength $order] \
        named [dict size $named]
}

# kpex keeps every finger of a MOS as a device (signoff-notes item 8).
# Fingers on the same nodes (gate, bulk, the two diffusions either way
# round) with the same W and L become one device of ng fingers, W the
# sum, areas and perimeters the sums (a finger drawn the other way round
# gives its source side to the drain): the kit's model takes them so
# (as given, ng divides nothing else), and ngspice evaluates one PSP
# instance instead of ng. Other devices pass as they are.
proc prawn::extract::mergeFingers {devs} {
    set order {}; set groups {}
    foreach d $devs {
        lassign $d n type terms vals
        if {![string match sg13_lv_* $type] || [dict exists $vals ng] || [dict exists $vals m]} {
            lappend order [list one $d]
            continue
        }
        lassign $terms dr g sr b
        set key [list $type $g $b [lsort [list $dr $sr]] [dict get $vals w] [dict get $vals l]]
        if {![dict exists $groups $key]} { lappend order [list group $key] }
        dict lappend groups $key $d
    }
    set out {}
    foreach o $order {
        lassign $o kind x
        if {$kind eq "one"} { lappend out $x; continue }
        set fingers [dict get $groups $x]
        lassign [lindex $fingers 0] n type terms vals
        if {[llength $fingers] == 1} { lappend out [lindex $fingers 0]; continue }
        set sum [dict create w 0.0 as 0.0 ad 0.0 ps 0.0 pd 0.0]
        foreach f $fingers {
            set v [lindex $f 3]
            # the other way round: its source is the first finger's drain
            set flip [expr {[lindex $f 2 0] ne [lindex $terms 0]}]
            foreach {k kf} [expr {$flip ? {w w as ad ad as ps pd pd ps} : {w w as as ad ad ps ps pd pd}}] {
                if {[dict exists $v $kf]} { dict set sum $k [expr {[dict get $sum $k] + [dict get $v $kf]}] }
            }
        }
        set merged [dict create w [dict get $sum w] l [dict get $vals l] ng [llength $fingers]]
        foreach k {as ad ps pd} { if {[dict exists $vals $k]} { dict set merged $k [dict get $sum $k] } }
        lappend out [list $n $type $terms $merged]
    }
    return $out
}

# kpex's log: "" when it ran clean, else the first error line. Its LVS
# mismatch line (kpexBenign) is no error.
proc prawn::extract::kpexErrors {log} {
    variable kpexBenign
    if {![file readable $log]} { return "no log $log" }
    foreach l [split [prawn::util::slurp $log] \n] {
        if {[regexp {Traceback|\mERROR\M|\mCRITICAL\M} $l] && [string first $kpexBenign $l] < 0} { return [string trim $l] }
    }
    return ""
}

# Run kpex 2.5D on cell TOP of GDS with the schematic CDL (PRAWN's CDL
# writer's form: prawn::signoff::cdl) in DIR, the MIM kept as the kit's
# device (--blackbox true: otherwise kpex replaces it by its geometric
# capacitance, signoff-notes item 15). -mode CC (default): coupling
# capacitances only, nets whole; RC: wires cut into R networks too.
# CC is the default because ngspice runs it: two layout-demo cells (90
# devices; RC 1,017 R and 2,565 C each) in a 2 us transient took 10 CPU s
# as the schematic, 17 s in CC (fingers merged; 60 s kept apart), 464 s
# in RC and 138 s in RC reduced by kpex's TICER; the wires' R moved the
# outputs by 5 mV at 60 uA of tail current (tests/extract.test: 3 mV).
# Returns the path of DIR/TOP_pex.sp, the drop-in replacement of the
# schematic's subckt TOP, written only when its pins and its devices
# (count and total size per model, dummies aside) agree with the CDL.
proc prawn::extract::pex {gds cdl top dir args} {
    variable last; variable kpexVersion
    if {[llength $args] % 2} { prawn::util::fail "pex: options are -mode CC|RC and -rename MAP, not '$args'" }
    set o [dict merge {-mode CC -rename {}} $args]
    if {[dict size $o] != 2 || [dict get $o -mode] ni {CC RC} || [llength [dict get $o -rename]] % 2} {
        prawn::util::fail "pex: options are -mode CC|RC and -rename MAP, not '$args'"
    }
    set mode [dict get $o -mode]
    set rename [dict get $o -rename]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $top]} { prawn::util::fail "pex: bad cell name '$top'" }
    set gds [prawn::signoff::need $gds GDS]
    set cdl [prawn::signoff::need $cdl "CDL netlist"]
    set schem [read $cdl $top]
    foreach p [dict get $schem pins] {
        # the replacement parts a net from its pieces by a double underscore
        if {[string first __ $p] >= 0} { prawn::util::fail "pex: pin '$p' of $top holds '__', which names a net's pieces" }
    }
    set exe [kpexExe]
    file mkdir $dir
    set dir [file normalize $dir]
    set out [file join $dir ${top}_pex.sp]
    set run [file join $dir kpex]
    # nothing of an earlier run may stand for this one
    file delete -force $out $run
    set t0 [clock milliseconds]
    set ok [prawn::sim::run $dir $gds kpex [list --pdk ihp-sg13g2 --2.5D --mode $mode --blackbox true \
        --schematic $cdl --cell $top --out-dir $run --cache-lvs false]]
    set secs [expr {([clock milliseconds]-$t0)/1000.0}]
    set log [prawn::sim::log $dir kpex]
    set err [kpexErrors $log]
    set rawf [file join $run ${top}__$top ${top}_k25d_pex_netlist.spice]
    if {!$ok || $err ne "" || ![file exists $rawf]} {
        prawn::util::fail "kpex on $top failed[expr {$err ne "" ? ": $err" : ""}] (log $log)"
    }
    set raw [read $rawf $top]
    # labels spelt for kpex (no dot: it parts a net from its pieces there)
    # are the schematic's names again (-rename: label -> net)
    set rpins [lmap p [dict get $raw pins] {expr {[dict exists $rename [string tolower $p]] ? [dict get $rename [string tolower $p]] : $p}}]
    set why [rawPins $schem [dict replace $raw pins $rpins] $top]
    if {$why ne ""} { prawn::util::fail "pex: kpex's $why" }
    set why [checkDevices [dict get $schem devs] [dict get $raw devs] kpex]
    if {$why ne ""} { prawn::util::fail "pex: $top as extracted differs from its schematic: [join [split $why \n] {; }]" }
    set lvs [expr {[regexp -line {Netlists don't match|Congratulations! Netlists match} [prawn::util::slurp $log] m] ? $m : "no verdict"}]
    set n [writeReplacement $raw $top [dict get $schem pins] $out [list \
        "$top: parasitic extraction by klayout-pex $kpexVersion, 2.5D, mode $mode, the MIM kept as" \
        "cap_cmim; from [file tail $gds] and [file tail $cdl]. Written by PRAWN (prawn::extract::pex):" \
        "the schematic's pins in its order, node names ngspice takes, the fingers of" \
        "a MOS on the same nodes one device of ng fingers (W, areas, perimeters summed);" \
        "a device the schematic names by its nets (labelled in the layout) takes its name."] [dict get $schem devs]]
    if {[dict size $rename]} {
        # whole node names only: a label's net and its pieces (NET__PIECE)
        set text [prawn::util::slurp $out]
        dict for {from to} $rename {
            set text [regsub -all -line -nocase "(^|\[ \t\])[string tolower $from](__\[^ \t\]*)?(?=\[ \t\]|\$)" $text "\\1$to\\2"]
        }
        prawn::util::writeAtomic $out $text
    }
    # the file as written, read back: what a bench will include
    set ext [read $out $top]
    set why [string trim "[checkPins [dict get $schem pins] [dict get $ext pins] $top]\n[checkDevices [dict get $schem devs] [dict get $ext devs]]"]
    if {$why ne ""} {
        file delete $out
        prawn::util::fail "pex: the written $top differs from its schematic: [join [split $why \n] {; }]"
    }
    set last [dict merge $n [dict create mode $mode seconds $secs kpexLvs $lvs raw $rawf]]
    return $out
}

# -- the cross-check with Magic

# Magic's flat extraction of cell TOP of GDS in DIR (extract do
# capacitance and coupling, no resistance; ext2spice with no threshold):
# returns the path of its SPICE netlist DIR/TOP_magic.spice.
proc prawn::extract::magicExtract {gds top dir} {
    set gds [prawn::signoff::need $gds GDS]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $top]} { prawn::util::fail "magic extraction: bad cell name '$top'" }
    file mkdir $dir
    set dir [file normalize $dir]
    set out [file join $dir ${top}_magic.spice]
    file delete $out
    # flat (signoff-notes item 17: ext2spice hierarchy moves substrate caps
    # onto other nets); written under another name, renamed when done
    prawn::util::writeAtomic [file join $dir extract.tcl] [string map [list @GDS@ [list $gds] @TOP@ $top] {
        gds read @GDS@
        load @TOP@
        flatten prawn_flat
        load prawn_flat
        select top cell
        extract do capacitance
        extract do coupling
        extract no resistance
        extract no length
        extract all
        ext2spice format ngspice
        ext2spice cthresh 0
        ext2spice -o prawn_magic.tmp
        file rename -force prawn_magic.tmp @TOP@_magic.spice
        quit -noprompt
    }]
    prawn::sim::run $dir extract.tcl magic
    if {![file exists $out]} { prawn::util::fail "Magic extraction of $top wrote no netlist (log [prawn::sim::log $dir magic])" }
    return $out
}

# Capacitance (F) between nets A and B of a SPICE netlist: the sum of its
# C elements with one end on each (names without case). Only C elements
# are read, so Magic's and kpex's netlists alike.
proc prawn::extract::coupling {file a b} {
    set a [string tolower $a]; set b [string tolower $b]
    set sum 0.0
    foreach l [prawn::spice::lines [prawn::util::slurp [prawn::signoff::need $file netlist]]] {
        set w [words $l]
        if {[string tolower [string index [lindex $w 0] 0]] ne "c" || [llength $w] < 4} continue
        set n [lsort [string tolower [lrange $w 1 2]]]
        if {$n ne [lsort [list $a $b]]} continue
        set v [prawn::spice::number [lindex $w 3]]
        if {$v eq ""} { prawn::util::fail "$file: capacitor value '[lindex $w 3]' is not a number" }
        set sum [expr {$sum + $v}]
    }
    return $sum
}

# Capacitance (F) on net NET of a replacement netlist (pex's, nodes NET
# and its pieces NET__PIECE): the sum of the C elements with one end on
# a node of the net that matches one of the glob patterns NODES (all its
# nodes by default) and the other end off the net.
proc prawn::extract::netCap {file net {nodes *}} {
    set net [string tolower $net]
    set sum 0.0
    foreach l [prawn::spice::lines [prawn::util::slurp [prawn::signoff::need $file netlist]]] {
        set w [words $l]
        if {[string tolower [string index [lindex $w 0] 0]] ne "c" || [llength $w] != 4} continue
        lassign [string tolower $w] - a b v
        set on [lmap n [list $a $b] {expr {[netOf $n pex] eq $net}}]
        # one end on the net, the other off it
        if {[lsort -unique $on] ne "0 1"} continue
        set mine [expr {[lindex $on 0] ? $a : $b}]
        if {![llength [lmap p $nodes {expr {[string match $p $mine] ? 1 : [continue]}}]]} continue
        set v [prawn::spice::number $v]
        if {$v eq ""} { prawn::util::fail "$file: capacitor value in '$l' is not a number" }
        set sum [expr {$sum + $v}]
    }
    return $sum
}

# The coupling capacitance of nets A and B of cell TOP from kpex 2.5D (CC)
# and from Magic's flat extraction (notes items 14, 17: Magic 8.3.629
# counts same-layer sidewall coupling about 2x off), in DIR. -kpex FILE:
# an extracted netlist (CC) to read instead of running kpex. Returns a
# dict: kpex magic (F) ratio (Magic over kpex; "" when kpex gives 0).
proc prawn::extract::crossCheck {gds cdl top a b dir args} {
    if {[llength $args] % 2 || [dict size [set o [dict merge {-kpex {}} $args]]] != 1} {
        prawn::util::fail "crossCheck: options are -kpex FILE, not '$args'"
    }
    set k [dict get $o -kpex]
    if {$k eq ""} { set k [pex $gds $cdl $top [file join $dir kpex]] }
    set m [magicExtract $gds $top [file join $dir magic]]
    set ck [coupling $k $a $b]
    set cm [coupling $m $a $b]
    dict create kpex $ck magic $cm ratio [expr {$ck > 0 ? $cm/$ck : ""}] kpexNetlist $k magicNetlist $m
}

# -- a design folder with the extracted block

# The .sp file of design folder DESIGN that defines subckt TOP.
proc prawn::extract::holder {design top} {
    set hits {}
    foreach f [lsort [glob -nocomplain -directory $design *.sp]] {
        # top is a plain name (checked by the caller)
        if {[regexp -nocase -line "^\\s*\\.subckt\\s+$top\\M" [prawn::util::slurp $f]]} { lappend hits $f }
    }
    if {[llength $hits] != 1} {
        prawn::util::fail "design $design: [expr {[llength $hits] ? "several files define" : "no file defines"}] subckt $top"
    }
    lindex $hits 0
}

# Text of FILE with subckt TOP's lines (.subckt to its .ends, comments
# within) replaced by REPLACEMENT.
proc prawn::extract::swapSubckt {text top replacement} {
    set out {}; set in 0; set done 0
    foreach l [split $text \n] {
        set w [string tolower [lindex [regexp -all -inline {\S+} $l] 0]]
        if {!$in && $w eq ".subckt" && [string equal -nocase [lindex [regexp -all -inline {\S+} $l] 1] $top]} {
            set in 1
            lappend out [string trimright $replacement \n]
            continue
        }
        if {$in} {
            if {$w eq ".ends"} { set in 0; set done 1 }
            continue
        }
        lappend out $l
    }
    if {!$done} { prawn::util::fail "subckt $top has no .ends" }
    join $out \n
}

# Write design folder OUT: DESIGN (opamp.sp, mdac.sp, stage.sp, ...) with
# subckt TOP replaced, in the file that defines it, by its extraction
# from cell TOP of GDS (pex, mode CC unless -mode); every other subckt and
# parameter left as it is, so `prawn check TARGET -design OUT` runs the
# same benches on the extracted block. Work goes to OUT.work; OUT appears
# whole or not at all. Returns OUT.
proc prawn::extract::designFolder {design gds top out args} {
    if {![file isdirectory $design]} { prawn::util::fail "no design folder '$design'" }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $top]} { prawn::util::fail "designFolder: bad cell name '$top'" }
    # -with FILES: the other files of DESIGN its subckt needs (the stage:
    # mdac.sp, opamp.sp); -work DIR: where the extraction runs
    set o [dict merge {-with {} -work {}} $args]
    set with [dict get $o -with]
    set args [dict remove $o -with -work]
    set src [holder $design $top]
    set out [file normalize $out]
    set work [expr {[dict get $o -work] ne "" ? [file normalize [dict get $o -work]] : "$out.work"}]
    file mkdir $work
    set cdl [prawn::signoff::cdl [concat [list $src] [lmap f $with {file join $design $f}]] $top [file join $work $top.cdl]]
    set ext [pex $gds $cdl $top $work {*}$args]
    set tmp $out.tmp[pid]
    file delete -force $tmp
    file mkdir $tmp
    foreach f [glob -nocomplain -directory $design *] {
        if {[file isfile $f]} { file copy $f $tmp }
    }
    set text [swapSubckt [prawn::util::slurp $src] $top [prawn::util::slurp $ext]]
    prawn::util::writeAtomic [file join $tmp [file tail $src]] $text
    file delete -force $out
    file rename $tmp $out
    return $out
}
