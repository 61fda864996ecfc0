# Sign-off of a layout with the kit's own decks: the schematic netlist
# (CDL) the kit's KLayout LVS deck reads, written from the SPICE the
# benches simulate; the kit's full DRC (verdict from its .lyrdb); Magic's
# drc(full) as a second opinion; the kit's LVS (verdict from the .lvsdb
# cross-reference). Every tool run goes through prawn::sim.
namespace eval prawn::signoff {
    # CDL form of each kit device, found by experiment on the kit's LVS deck
    # (KLayout 0.30.8, tests/cases/sotest.tcl):
    # - the deck's reader (custom_reader.lvs) makes devices only of M, C
    #   and R elements; an X instance of a kit device reads as a call of
    #   an undefined subckt and leaves the schematic empty (LVS fails);
    # - W and L are read in metres: 4u and 4e-6 match, a bare 4 does not;
    # - MOS W is the total width (the deck merges fingers and extracts one
    #   device of W nf*w); ng is written for the reader of the CDL, the deck
    #   does not compare it; m=2 matches two devices in parallel;
    # - cap_cmim needs w and l equal to the layout's (the combiner of
    #   parallel caps requires them; signoff-notes item 11);
    # - rppd is 3-terminal, its body third (R a b body rppd ..., item 12);
    # - dantenna is a D element, anode (the substrate) first: the deck
    #   extracts the diode with A and P and compares them (1 %); its reader
    #   takes A = w*l and P = 2(w+l) from w and l (map_diode_params);
    # - pins are matched by name, not by order; names are case-insensitive
    #   and may hold dots (the flattened paths xl1.xr, xl1.mid are kept);
    #   .SUBCKT/.ENDS are written though the deck also reads a bare top.
    # letter: the element; params: written in this order when present
    # (lengths in microns), any other parameter is an error
    variable cdlForm {
        sg13_lv_nmos {letter M params {w l ng m} defaults {ng 1}}
        sg13_lv_pmos {letter M params {w l ng m} defaults {ng 1}}
        cap_cmim     {letter C params {w l m} defaults {}}
        rppd         {letter R params {w l b m} defaults {}}
        dantenna     {letter D params {w l m} defaults {}}
    }
    variable lengths {w l}
    # The rule groups of the kit's DRC that the sign-off claims, each with
    # rules of its own that the kit writes into the report whenever the
    # group runs (a category with or without markers): the verdict holds
    # a run to them, so that a group left out (--no_feol, --no_beol,
    # --disable_extra_rules, no --antenna, --no_offgrid ...) or a filter
    # on the report is an error, not a clean layout. Read off the kit's
    # report of a run with and without each switch (run_drc.py of the
    # kit installed here: 893 categories with antenna, 590 main only).
    variable drcGroups {
        {front end}    {Act.a Gat.a Gat.b Cnt.a CntB.b1 NW.b pSD.c1}
        {back end}     {M1.a M1.b M2.b M5.b V1.a TV1.a TM1.a TM2.a MIM.c}
        {off-grid and angle} {activ_drw_Offgrid metal1_drw_Offgrid activ_drw_Acute activ_drw_Angle45}
        pins           {Pin.a Pin.b}
        maximal        {M1.d M5.d MIM.a MIM.b MIM.e LU.a NW.a Sal.e Rppd.a Slt.a.M1}
        antenna        {Ant.a Ant.c Ant.b_Metal1 Ant.b_TopMetal1 Ant.b_TopMetal2 Ant.e_TopMetal1 Ant.d_Via1 Ant.f_TopVia2}
    }
}

proc prawn::signoff::kitScript {kind name} {
    prawn::sim::kitFile libs.tech klayout tech $kind $name
}

proc prawn::signoff::need {path what} {
    if {![file isfile $path]} { prawn::util::fail "no $what '$path'" }
    file normalize $path
}

# Microns with a u suffix (the deck reads metres), ten significant
# digits, so that the CDL carries every size as the netlist the benches
# simulate gives it: the kit compares MOS W and L without a tolerance of
# its own (measured: 80.0001u against a drawn 80u is a mismatch; KLayout
# takes 80.00001u for equal).
proc prawn::signoff::microns {v} {
    format %.10gu [expr {$v*1e6}]
}

# Write OUTFILE: subckt SUBCKT of the SPICE files, flat, every device with
# numbers in the form the kit's LVS deck matches (see cdlForm).
proc prawn::signoff::cdl {spicefiles subckt outfile} {
    variable cdlForm; variable lengths
    set texts {}
    foreach f $spicefiles { lappend texts [prawn::util::slurp [need $f "SPICE file"]] }
    if {[catch {prawn::spice::parse $texts} c]} { prawn::util::fail "cdl: [join $spicefiles {, }]: $c" }
    set subckt [string tolower $subckt]
    if {![dict exists $c subckts $subckt]} { prawn::util::fail "cdl: no subckt '$subckt' in [join $spicefiles {, }]" }
    if {[catch {prawn::spice::flatten $c $subckt} devs]} { prawn::util::fail "cdl: $subckt: $devs" }
    set out [list "* $subckt, flat, for the kit's KLayout LVS deck: written by PRAWN from" \
        "* [join [lmap f $spicefiles {file tail $f}] {, }]" \
        ".SUBCKT $subckt [join [dict get $c subckts $subckt ports] { }]"]
    foreach d $devs {
        lassign $d path type nets vals
        if {![dict exists $cdlForm $type]} { prawn::util::fail "cdl: $path: no CDL form for kit device $type" }
        set form [dict get $cdlForm $type]
        foreach k [dict keys $vals] {
            if {$k ni [dict get $form params]} { prawn::util::fail "cdl: $path: parameter '$k' of $type is not one the deck reads ([join [dict get $form params] {, }])" }
        }
        set vals [dict merge [dict get $form defaults] $vals]
        set words [list [dict get $form letter]$path {*}$nets $type]
        foreach k [dict get $form params] {
            if {![dict exists $vals $k]} continue
            set v [dict get $vals $k]
            lappend words $k=[expr {$k in $lengths ? [microns $v] : [format %.10g $v]}]
        }
        lappend out [join $words " "]
    }
    lappend out ".ENDS $subckt"
    prawn::util::writeAtomic $outfile "[join $out \n]\n"
    return $outfile
}

# Run a Magic layout generator SCRIPT in DIR: it finds the array gen set
# (gen(out) = DIR, and the words of PARAMS) and writes one GDS to
# gen(out). Returns the GDS's path.
proc prawn::signoff::generate {script dir {params {}}} {
    set script [need $script "layout script"]
    file mkdir $dir
    set dir [file normalize $dir]
    foreach g [glob -nocomplain -directory $dir *.gds] { file delete $g }
    prawn::util::writeAtomic [file join $dir gen.tcl] \
        "array set gen [list [list out $dir {*}$params]]\nsource [list $script]\n"
    set ok [prawn::sim::run $dir gen.tcl magic]
    set gds [glob -nocomplain -directory $dir *.gds]
    if {!$ok || [llength $gds] != 1} { prawn::util::fail "layout script [file tail $script] wrote no GDS (see [prawn::sim::log $dir magic])" }
    lindex $gds 0
}

# Counts per category of a KLayout report database (.lyrdb), or an error
# when the file is not one. Each item is one marker.
proc prawn::signoff::lyrdbCounts {path} {
    set x [prawn::util::slurp $path]
    if {![regexp {<report-database>} $x] || ![regexp {<items\s*/>|<items>(.*)</items>} $x -> body]} {
        prawn::util::fail "unreadable DRC report $path"
    }
    set rules {}
    foreach {- item} [regexp -all -inline {<item>(.*?)</item>} $body] {
        if {![regexp {<category>([^<]*)</category>} $item -> cat]} { prawn::util::fail "DRC report $path: an item without category" }
        dict incr rules [string map {' ""} $cat]
    }
    return $rules
}

# The rule categories a KLayout report database names (every rule the
# run checked, whether or not it found a marker).
proc prawn::signoff::lyrdbCategories {path} {
    set x [prawn::util::slurp $path]
    if {![regexp {<report-database>} $x]} { prawn::util::fail "unreadable DRC report $path" }
    lsort -unique [lmap {- n} [regexp -all -inline {<category>\s*<name>([^<]*)</name>} $x] {string map {' ""} $n}]
}

# The rule groups of drcGroups that a run did not check: {GROUP {RULE
# ...}} for each group with rules absent from CATEGORIES.
proc prawn::signoff::missingGroups {categories} {
    variable drcGroups
    set out {}
    dict for {g rules} $drcGroups {
        set miss [lmap r $rules {expr {$r in $categories ? [continue] : $r}}]
        if {[llength $miss]} { lappend out [list $g $miss] }
    }
    return $out
}

proc prawn::signoff::total {rules} {
    set n 0
    foreach c [dict values $rules] { incr n $c }
    return $n
}

# The kit's full DRC of cell TOP of GDS, run in DIR: main deck (front
# end, back end, off-grid and angle, pins), sg13g2_maximal (which holds
# min-area, MIM.a/b/e-h, LU, Sal... : never --disable_extra_rules) and the
# antenna rules (--antenna: Ant.a-f are main rules of the kit's own list,
# docs/main_rules.md, which run_drc.py runs only when asked), density off
# for a block (--no_density). The run must have checked every group of
# drcGroups (an error names what it left out). Returns a dict: clean
# total rules {RULE COUNT ...} categories (how many rules ran) lyrdb
# seconds.
# Option -threads N: KLayout's threads in each deck, 1 unless given. With
# 8 threads the maximal deck crashed (signal 11) in 2 of 10 runs on the
# test cell, with 1 in none and no slower (KLayout issue #1907 is the
# like of it); run_drc.py sets the threads of every deck from its
# --density_thr despite the name.
proc prawn::signoff::drc {gds top dir args} {
    if {[llength $args] % 2} { prawn::util::fail "drc: options are -threads N, not '$args'" }
    set o [dict merge {-threads 1} $args]
    if {[dict size $o] != 1 || ![string is integer -strict [dict get $o -threads]] || [dict get $o -threads] < 1} {
        prawn::util::fail "drc: options are -threads N (N >= 1), not '$args'"
    }
    set gds [need $gds GDS]
    file mkdir $dir
    set dir [file normalize $dir]
    # a report left by an earlier run must not stand for this one
    foreach f [glob -nocomplain -directory $dir *.lyrdb] { file delete $f }
    set t0 [clock milliseconds]
    set ok [prawn::sim::run $dir [kitScript drc run_drc.py] klayout \
        [list --path=$gds --topcell=$top --run_dir=$dir --no_density --antenna --density_thr=[dict get $o -threads]]]
    set secs [expr {([clock milliseconds]-$t0)/1000.0}]
    # run_drc.py merges the main, maximal and antenna reports into this
    # one file (and deletes them); which rule groups ran, drcVerdict reads
    # from its categories
    set rdb [file join $dir "[file rootname [file tail $gds]]_${top}_full.lyrdb"]
    if {![file exists $rdb]} { prawn::util::fail "kit DRC of $top left no [file tail $rdb]: the run failed (see [prawn::sim::log $dir klayout])" }
    set res [drcVerdict $rdb $top]
    # the script exits 1 on violations; non-zero with none reported is a crash
    if {!$ok && [dict get $res total] == 0} { prawn::util::fail "kit DRC of $top exited non-zero with an empty report (see [prawn::sim::log $dir klayout])" }
    dict set res seconds $secs
}

# The verdict of a kit DRC report RDB of cell TOP: its markers per rule,
# and an error when the run did not check every group of drcGroups.
# Returns a dict: clean total rules categories lyrdb.
proc prawn::signoff::drcVerdict {rdb top} {
    set rules [lyrdbCounts $rdb]
    set n [total $rules]
    set cats [lyrdbCategories $rdb]
    set miss [missingGroups $cats]
    if {[llength $miss]} {
        prawn::util::fail "kit DRC of $top did not check every rule group: [join [lmap m $miss {string cat [lindex $m 0] " ([join [lindex $m 1] {, }] absent)"}] {; }] (see $rdb)"
    }
    dict create clean [expr {$n == 0}] total $n rules $rules categories [llength $cats] lyrdb $rdb
}

# Magic's drc(full) on the same GDS, run in DIR, the cell flattened (so
# that errors inside device cells and between them count alike). Rules
# are named by the kit rule Magic's description ends with, "(M1.b)", else
# by the whole description. Same dict as drc, the report in key lyrdb.
proc prawn::signoff::magicDrc {gds top dir} {
    set gds [need $gds GDS]
    file mkdir $dir
    set dir [file normalize $dir]
    set res [file join $dir magicdrc.txt]
    file delete $res
    prawn::util::writeAtomic [file join $dir drc.tcl] [string map [list @GDS@ [list $gds] @TOP@ [list $top]] {
        gds read @GDS@
        load @TOP@
        flatten prawn_flat
        load prawn_flat
        select top cell
        drc style drc(full)
        drc check
        drc catchup
        set f [open magicdrc.tmp w]
        foreach {why boxes} [drc listall why] { puts $f [list [llength $boxes] $why] }
        puts $f END
        close $f
        file rename -force magicdrc.tmp magicdrc.txt
        quit -noprompt
    }]
    set t0 [clock milliseconds]
    prawn::sim::run $dir drc.tcl magic
    set secs [expr {([clock milliseconds]-$t0)/1000.0}]
    if {![file exists $res] || [lindex [split [string trim [prawn::util::slurp $res]] \n] end] ne "END"} {
        prawn::util::fail "Magic DRC of $top left no result (see [prawn::sim::log $dir magic])"
    }
    set rules {}
    foreach line [lrange [split [string trim [prawn::util::slurp $res]] \n] 0 end-1] {
        lassign $line n why
        set rule [expr {[regexp {\(([^()]+)\)\s*$} $why -> r] ? $r : $why}]
        dict incr rules $rule $n
    }
    set n [total $rules]
    dict create clean [expr {$n == 0}] total $n rules $rules lyrdb $res seconds $secs
}

# Rules where the kit deck and Magic disagree: {RULE KITCOUNT MAGICCOUNT}
# for each rule that one of them reports and the other does not.
proc prawn::signoff::disagree {kit magic} {
    set out {}
    set k [dict get $kit rules]; set m [dict get $magic rules]
    foreach r [lsort -unique [concat [dict keys $k] [dict keys $m]]] {
        set a [expr {[dict exists $k $r] ? [dict get $k $r] : 0}]
        set b [expr {[dict exists $m $r] ? [dict get $m $r] : 0}]
        if {($a == 0) != ($b == 0)} { lappend out [list $r $a $b] }
    }
    return $out
}

# A parameter value as the deck holds it (lengths in microns).
proc prawn::signoff::showParam {k v} {
    expr {[string tolower $k] in {w l} ? "[format %.10g $v]u" : [format %.10g $v]}
}

# "W 4u vs 8u, ..." for the parameters whose values differ (layout first).
proc prawn::signoff::paramDiff {lp sp} {
    set out {}
    foreach k [lsort -unique [concat [dict keys $lp] [dict keys $sp]]] {
        if {![dict exists $lp $k] || ![dict exists $sp $k]} continue
        set a [dict get $lp $k]; set b [dict get $sp $k]
        if {abs($a-$b) > 1e-9*max(abs($a),abs($b))} { lappend out "$k [showParam $k $a] vs [showParam $k $b]" }
    }
    join $out ", "
}

# The kit's LVS of cell TOP of GDS against CDL, run in DIR; the verdict
# from the .lvsdb cross-reference (run_lvs.py exits 0 on a mismatch).
# Returns a dict:
#   match     1 when every circuit, subcircuit, net, pin and device pair
#             is Match and every named net and pin is paired with the
#             schematic's of the same name (sameName); 0 on anything
#             else, a missing or unreadable lvsdb too
#   error     why there is no verdict ("" when there is one)
#   nets      mismatched nets {layout NAME schematic NAME status S} ...
#   pins      mismatched pins, same form; circuits likewise. Pins are
#             read twice: from the cross-reference (a schematic pin that
#             KLayout pairs with no layout pin is a mismatch, though
#             KLayout calls it Match) and from the netlists (pinDiff of
#             the layout's extracted subckt against the CDL's)
#   layoutpins, schematicpins  the two subckts' pins, lower case (the
#             schematic's that reach a device: subcktPins)
#   devices   mismatched devices {layout {NAME CLASS PARAMS} schematic
#             {NAME CLASS PARAMS} status S diff "W 4u vs 8u"} ...
#   counts    devices of the extracted netlist by model {MODEL N ...}
#   lvsdb     the database's path; seconds: LVS wall time
proc prawn::signoff::lvs {gds cdl top dir args} {
    set o [lvsOptions {*}$args]
    set gds [need $gds GDS]
    set cdl [need $cdl "CDL netlist"]
    file mkdir $dir
    set dir [file normalize $dir]
    foreach f [glob -nocomplain -directory $dir *.lvsdb *_extracted.cir] { file delete $f }
    set db [file join $dir [file rootname [file tail $gds]].lvsdb]
    set res [dict create match 0 error "" nets {} pins {} circuits {} devices {} counts {} lvsdb $db seconds 0 \
        layoutpins {} schematicpins {}]
    set t0 [clock milliseconds]
    prawn::sim::run $dir [kitScript lvs run_lvs.py] klayout \
        [list --layout=$gds --netlist=$cdl --topcell=$top --run_dir=$dir]
    dict set res seconds [expr {([clock milliseconds]-$t0)/1000.0}]
    if {![file exists $db]} {
        dict set res error "LVS of $top left no [file tail $db] (see [prawn::sim::log $dir klayout])"
        return $res
    }
    set res [dict merge $res [readLvsdb $db [file join $dir xref] {*}$args]]
    # a second reading of the pins, from the netlists themselves: the
    # layout's extracted subckt against the schematic's, name by name
    set xcir [lindex [glob -nocomplain -directory $dir *_extracted.cir] 0]
    if {$xcir eq ""} {
        if {[dict get $res error] eq ""} { dict set res error "LVS of $top left no extracted netlist in $dir" }
        dict set res match 0
        return $res
    }
    # a pin the cross-reference named already is listed once
    set listed [lmap p [dict get $res pins] {string tolower [pinName $p]}]
    dict set res layoutpins [subcktPins $xcir $top]
    dict set res schematicpins [subcktPins $cdl $top 1]
    foreach p [pinDiff [dict get $res layoutpins] [dict get $res schematicpins] [dict get $o -extrapins]] {
        if {[pinName $p] in $listed} continue
        dict lappend res pins $p
        dict set res match 0
    }
    return $res
}

# The pins of subckt TOP in a SPICE or CDL netlist (continuation lines
# joined), lower case; {} when the netlist has no such subckt. USED 1:
# only the pins that an element line of the subckt names (KLayout purges
# a net that reaches no device, on both sides: the capacitor array's vss,
# which only its unextracted dummies reach, is a pin of neither netlist).
proc prawn::signoff::subcktPins {file top {used 0}} {
    set text [regsub -all {\n\+} [prawn::util::slurp $file] " "]
    set pins {}; set inside 0; set seen {}
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $w 0]]
        if {$first eq ".subckt"} {
            set inside [string equal -nocase [lindex $w 1] $top]
            if {!$inside} continue
            set pins {}
            foreach p [lrange $w 2 end] {
                if {[string match -nocase params:* $p] || [string first = $p] >= 0} break
                lappend pins [string tolower $p]
            }
            continue
        }
        if {!$inside} continue
        if {$first eq ".ends"} break
        if {$first eq "" || [string index $first 0] in {* .}} continue
        foreach t [lrange $w 1 end] {
            if {[string first = $t] < 0} { dict set seen [string tolower $t] 1 }
        }
    }
    if {!$used} { return $pins }
    lmap p $pins {expr {[dict exists $seen $p] ? $p : [continue]}}
}

# The name of a pin pair: the schematic's, else the layout's.
proc prawn::signoff::pinName {p} {
    expr {[dict get $p schematic] ne "" ? [dict get $p schematic] : [dict get $p layout]}
}

# Pins of the layout's subckt (LAYOUT, names) against the schematic's
# (SCHEMATIC): a schematic pin the layout lacks is a mismatch, a layout
# pin the schematic has not too unless EXTRA (a labelled copy). Returns
# the mismatched pins as lvs lists them.
proc prawn::signoff::pinDiff {layout schematic {extra 0}} {
    set out {}
    foreach p $schematic {
        if {$p ni $layout} { lappend out [dict create layout "" schematic $p status "a schematic pin the layout lacks (extracted subckt)"] }
    }
    if {!$extra} {
        foreach p $layout {
            if {$p ni $schematic} { lappend out [dict create layout $p schematic "" status "a pin the schematic has not (extracted subckt)"] }
        }
    }
    return $out
}

# Options of lvs and readLvsdb, checked: -rename {LABEL NAME ...} (a
# labelled copy's labels that stand for the schematic's NAME: the
# extraction writes xoa_vbp for xoa.vbp) and -extrapins 0|1 (1: a labelled
# copy, whose labels on inner nets make pins the schematic has not).
proc prawn::signoff::lvsOptions {args} {
    if {[llength $args] % 2} { prawn::util::fail "lvs: options are -rename DICT -extrapins 0|1, not '$args'" }
    set o [dict merge {-rename {} -extrapins 0} $args]
    if {[dict size $o] != 2 || [dict get $o -extrapins] ni {0 1} || [llength [dict get $o -rename]] % 2} {
        prawn::util::fail "lvs: options are -rename DICT -extrapins 0|1, not '$args'"
    }
    return $o
}

# 1 when a layout net (or pin) of name L may pair with the schematic's of
# name S: every name the layout gives it (its labels; KLayout joins
# several with commas), read through RENAME (label -> schematic name), is
# S's, case aside. A net without a label (KLayout names it $N) pairs by
# topology alone.
proc prawn::signoff::sameName {l s {rename {}}} {
    foreach n [split $l ,] {
        if {$n eq "" || [regexp {^\$\d+$} $n]} continue
        if {[dict exists $rename $n]} { set n [dict get $rename $n] }
        if {![string equal -nocase $n $s]} { return 0 }
    }
    return 1
}

# The cross-reference of an LVS database, read by lvsdb.py (KLayout's
# Python) run in DIR: the keys match error nets pins circuits devices
# counts of lvs. An unreadable database gives match 0 and the error.
proc prawn::signoff::readLvsdb {db dir args} {
    set o [lvsOptions {*}$args]
    set res [dict create match 0 error "" nets {} pins {} circuits {} devices {} counts {}]
    file mkdir $dir
    prawn::sim::run $dir [file join $::prawn::libdir lvsdb.py] klayout [list [file normalize $db]]
    set lines [split [string trim [prawn::util::slurp [prawn::sim::log $dir klayout]]] \n]
    if {[lindex $lines end] ne "END"} {
        dict set res error "unreadable [file tail $db] (see [prawn::sim::log $dir klayout])"
        return $res
    }
    set pairs 0
    set bad 0
    foreach line $lines {
        set f [split $line \t]
        switch -- [lindex $f 0] {
            REFERENCE {
                if {[lindex $f 1] == 0} { dict set res error "the schematic read as empty (the deck makes devices of M, C, R elements only)" }
            }
            PAIR {
                lassign $f - kind status circuit l s
                incr pairs
                # a Match by topology is no match of a named net or pin
                # that KLayout paired with another name (a symmetric
                # circuit pairs two exchanged pins either way round)
                if {$status eq "Match" && $kind in {net pin}} {
                    if {$kind eq "pin" && $l eq "" && $s ne ""} {
                        # a schematic pin with no layout pin (KLayout
                        # calls it a match: its net is there, unlabelled)
                        set status "a schematic pin the layout lacks"
                    } elseif {$kind eq "pin" && $s eq ""} {
                        # a layout pin the schematic has not (KLayout
                        # calls it a match): only a labelled copy's
                        if {![dict get $o -extrapins]} { set status "a pin the schematic has not" }
                    } elseif {![sameName $l $s [dict get $o -rename]]} {
                        set status "Match under another name"
                    }
                }
                if {$status eq "Match"} continue
                incr bad
                set key [dict get {circuit circuits subcircuit circuits net nets pin pins} $kind]
                dict lappend res $key [dict create layout $l schematic $s status $status]
            }
            DEVICE {
                lassign $f - status circuit ln lc lp sn sc sp
                incr pairs
                if {$status eq "Match"} continue
                incr bad
                set lp [string map {= " "} $lp]; set sp [string map {= " "} $sp]
                dict lappend res devices [dict create layout [list $ln $lc $lp] schematic [list $sn $sc $sp] \
                    status $status diff [paramDiff $lp $sp]]
            }
            COUNT { dict set res counts [lindex $f 1] [lindex $f 2] }
        }
    }
    dict set res match [expr {[dict get $res error] eq "" && $pairs > 0 && $bad == 0}]
    return $res
}

# The antenna ratios of cell TOP of GDS by the kit's own formula
# (antenna.py with the kit's rule file; the reasons there), run in DIR.
# The kit's deck says only whether a gate crosses its limit; this gives
# each pin's ratio, so that a report can say how far it is from it.
# THRESHOLD: also every gate whose metal ratio reaches it. Returns a dict:
#   limits  {b B d D e E f F}   the kit's Ant_b, Ant_d, Ant_e, Ant_f
#   pins    {NAME {ratio R vias V diode 0|1 limit L gates N at {X Y}} ...}
#           (the largest ratio over the gates on the pin's net; limit:
#           Ant_e with a diode on the net, else Ant_b; gates 0: no gate)
#   gates   {{X Y ratio vias diode} ...}  (with THRESHOLD)
#   problems, seconds
proc prawn::signoff::antenna {gds top dir {threshold ""}} {
    set gds [need $gds GDS]
    set rules [prawn::sim::kitFile libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
    set t0 [clock milliseconds]
    set text [prawn::layout::klayoutScript antenna.py $dir $gds $top $rules {*}$threshold]
    set res [dict create limits {} pins {} gates {} problems {} seconds [expr {([clock milliseconds]-$t0)/1000.0}]]
    set end 0
    foreach line [split $text \n] {
        switch -regexp -matchvar m -- $line {
            {^limits b (\S+) d (\S+) e (\S+) f (\S+)$} {
                dict set res limits [dict create b [lindex $m 1] d [lindex $m 2] e [lindex $m 3] f [lindex $m 4]]
            }
            {^gate (\S+) (\S+) ratio (\S+) vias (\S+) diode (\d)$} { dict lappend res gates [lrange $m 1 end] }
            {^pin (\S+) ratio (\S+) vias (\S+) diode (\d) limit (\S+) gates (\d+) at (\S+) (\S+)$} {
                lassign $m - n r v d l g x y
                dict set res pins $n [dict create ratio $r vias $v diode $d limit $l gates $g at [list $x $y]]
            }
            {^problem (.*)$} { dict lappend res problems [lindex $m 1] }
            {^END$} { set end 1 }
        }
    }
    if {!$end} { prawn::util::fail "antenna.py gave no END (log [prawn::sim::log $dir klayout])" }
    return $res
}

# The failures of an antenna result, one line each: its problems, every
# pin whose metal ratio reaches its limit (Ant.b, with a diode Ant.e) and
# every pin whose via ratio reaches its own (Ant.d, with a diode Ant.f).
proc prawn::signoff::antennaFailures {ant} {
    set fail [lmap pr [dict get $ant problems] {string cat "antenna ratios: " $pr}]
    set lim [dict get $ant limits]
    dict for {n p} [dict get $ant pins] {
        set d [dict get $p diode]
        foreach {what key rule} [list ratio [expr {$d ? "e" : "b"}] [expr {$d ? "Ant.e" : "Ant.b"}] \
                vias [expr {$d ? "f" : "d"}] [expr {$d ? "Ant.f" : "Ant.d"}]] {
            if {[dict get $p $what] >= [dict get $lim $key]} {
                lappend fail "antenna [expr {$what eq "vias" ? "via ratio" : "ratio"}] of pin $n: [dict get $p $what] (limit [dict get $lim $key], $rule)"
            }
        }
    }
    return $fail
}

# The pins of an antenna result that reach gates without a diode, largest
# ratio first: {NAME RATIO ...}.
proc prawn::signoff::bareAntennas {ant} {
    set out {}
    dict for {n p} [dict get $ant pins] {
        if {[dict get $p gates] > 0 && ![dict get $p diode]} { lappend out [list $n [dict get $p ratio]] }
    }
    concat {*}[lsort -real -decreasing -index 1 $out]
}

# Text report of a sign-off: kit DRC, Magic DRC and where they disagree,
# LVS. Any of the dicts may be "" (not run).
proc prawn::signoff::report {top kit magic lvs} {
    set out [list "sign-off of $top"]
    if {$kit ne ""} {
        lappend out [format "  kit DRC (full deck with antenna rules, no density): %s, %d markers, %d rules checked (%.1f s)" \
            [expr {[dict get $kit clean] ? "clean" : "FAILS"}] [dict get $kit total] \
            [expr {[dict exists $kit categories] ? [dict get $kit categories] : 0}] [dict get $kit seconds]]
        dict for {r n} [dict get $kit rules] { lappend out "    $r: $n" }
    }
    if {$magic ne ""} {
        lappend out [format "  Magic drc(full), second opinion: %d markers (%.1f s)" [dict get $magic total] [dict get $magic seconds]]
        dict for {r n} [dict get $magic rules] { lappend out "    $r: $n" }
    }
    if {$kit ne "" && $magic ne ""} {
        foreach d [disagree $kit $magic] {
            lassign $d r a b
            lappend out "    disagree: $r: kit $a, Magic $b"
        }
    }
    if {$lvs ne ""} {
        set v [expr {[dict get $lvs match] ? "match" : "NO MATCH"}]
        lappend out [format "  kit LVS: %s (%.1f s)%s" $v [dict get $lvs seconds] \
            [expr {[dict get $lvs error] ne "" ? ": [dict get $lvs error]" : ""}]]
        foreach k {circuits nets pins} {
            foreach p [dict get $lvs $k] {
                lappend out "    [string range $k 0 end-1] [dict get $p status]: layout '[dict get $p layout]', schematic '[dict get $p schematic]'"
            }
        }
        foreach d [dict get $lvs devices] {
            lappend out "    device [dict get $d status]: layout [lrange [dict get $d layout] 0 1], schematic [lrange [dict get $d schematic] 0 1]: [dict get $d diff]"
        }
        lappend out "    extracted devices: [dict get $lvs counts]"
    }
    join $out \n
}
