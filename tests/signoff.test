# Sign-off plumbing (prawn::signoff) on the project's own test cell
# (tests/cases/sotest.tcl, schematic sotest.sp): the CDL writer, the kit's
# full DRC, Magic's DRC as a second opinion and the kit's LVS, each with
# planted faults drawn by variants of the cell's generator. Times on this
# machine (8 cores): a kit DRC run about 18 s, Magic DRC 1.4 s, LVS 5.5 s;
# the whole file about 2 min.
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require fileutil

set so [file join $::env(PRAWN_BUILD) signoff]
set sotcl [file join $::prawnroot tests cases sotest.tcl]
set sosp [file join $::prawnroot tests cases sotest.sp]
file mkdir $so

# The test cell's GDS, "" or one planted fault (see sotest.tcl), made once.
proc layout {{fault ""}} {
    set name [expr {$fault eq "" ? "clean" : $fault}]
    if {![info exists ::gds($name)]} {
        set ::gds($name) [prawn::signoff::generate $::sotcl [file join $::so $name] [list fault $fault]]
    }
    return $::gds($name)
}
proc soCdl {} {
    set f [file join $::so sotest.cdl]
    if {![file exists $f]} { prawn::signoff::cdl [list $::sosp] sotest $f }
    return $f
}
# The names of a list of LVS pairs (nets, pins), both sides, split where
# KLayout joins a net's several labels ("INP,OUTN").
proc pairNames {pairs} {
    set out {}
    foreach p $pairs { lappend out {*}[split [dict get $p layout] ,] {*}[split [dict get $p schematic] ,] }
    lsort -unique [lmap n $out {expr {$n eq "" ? [continue] : [string toupper $n]}}]
}

# --- CDL writer -------------------------------------------------------

# By hand from sotest.sp: wf 2u per finger, so the pair and loads (2
# fingers) have W 4u and the tail (4 fingers) 8u, L 0.5u; M and C
# elements (the deck reads no X instance of a kit device), lengths in
# microns with the u suffix (the deck reads metres).
test signoff-cdl-1 {CDL of the test cell: M and C elements, W the total width, ng the fingers, lengths in microns} -body {
    fileutil::cat [soCdl]
} -result {* sotest, flat, for the kit's KLayout LVS deck: written by PRAWN from
* sotest.sp
.SUBCKT sotest vdd vss inp inn outp outn vbn vbp
Mxmn1 outn inp tail vss sg13_lv_nmos w=4u l=0.5u ng=2
Mxmn2 outp inn tail vss sg13_lv_nmos w=4u l=0.5u ng=2
Mxmn5 tail vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=4
Mxmp3 outn vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
Mxmp4 outp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
Cxc1 outp vss cap_cmim w=5u l=5u m=1
.ENDS sotest
}

# By hand from cdl_hier.sp: xl1 sets rw 1u (rppd w 1u, l 20*rw = 20u), xl2
# keeps 0.5u (l 10u); rppd's body is its third terminal; nets inside a
# leaf are named by its path; ng 1 is written when the netlist omits it;
# the diode a D element, anode (the leaf's sub: vss) first.
test signoff-cdl-2 {CDL of a hierarchy: flattened, instance parameters applied, rppd with its body, m kept, the antenna diode a D element} -body {
    set f [file join $::so hier.cdl]
    prawn::signoff::cdl [list [file join $::prawnroot tests cases cdl_hier.sp]] TOP $f
    lrange [split [string trim [fileutil::cat $f]] \n] 2 end
} -result {{.SUBCKT top in out vss} {Rxl1.xr in xl1.mid vss rppd w=1u l=20u} {Cxl1.xc xl1.mid x cap_cmim w=3u l=3u m=2} {Dxl1.xd vss xl1.mid dantenna w=0.78u l=0.78u} {Mxm x in vss vss sg13_lv_nmos w=3u l=0.13u ng=3 m=2} {Rxl2.xr x xl2.mid vss rppd w=0.5u l=10u} {Cxl2.xc xl2.mid out cap_cmim w=3u l=3u m=2} {Dxl2.xd vss xl2.mid dantenna w=0.78u l=0.78u} {.ENDS top}}

test signoff-cdl-3 {CDL: an unknown subckt, a parameter the deck does not read, a missing file are one-line errors with nothing written} -body {
    set out [file join $::so bad.cdl]
    set bad [file join $::so bad.sp]
    fileutil::writeFile $bad "* a MOS with drain area\n.subckt b d g s\nxm d g s s sg13_lv_nmos w=1u l=0.13u as=1p\n.ends b\n"
    set r {}
    set msgs {}
    foreach call [list [list [list $::sosp] nosuch $out] [list [list $bad] b $out] [list [list [file join $::so none.sp]] b $out]] {
        lappend r [catch {prawn::signoff::cdl {*}$call} e] [llength [split $e \n]] [lindex $::errorCode 1]
        lappend msgs $e
    }
    list $r [file exists $out] [regexp {no subckt 'nosuch'} [lindex $msgs 0]] \
        [regexp {parameter 'as' of sg13_lv_nmos} [lindex $msgs 1]] [regexp {no SPICE file} [lindex $msgs 2]]
} -result {{1 1 USER 1 1 USER 1 1 USER} 0 1 1 1}

# The committed design's op-amp: its two rppd (xrza, xrzb: o1a/o1b to
# za/zb, body vss) come out as 3-terminal R elements.
test signoff-cdl-4 {CDL of the sized op-amp: the nulling rppd as 3-terminal R elements with their body, every MOS an M element} -body {
    set d [file join $::so design]
    exec [info nameofexecutable] [file join $::prawnroot bin prawn] design [file join $::prawnroot targets adc10b20m.tcl] $d
    set f [prawn::signoff::cdl [list [file join $d opamp.sp]] opamp [file join $::so opamp.cdl]]
    set lines [split [fileutil::cat $f] \n]
    set r [lmap l [lsearch -all -inline -regexp $lines {^R}] {lrange $l 0 4}]
    set c [prawn::spice::parse [list [fileutil::cat [file join $d opamp.sp]]]]
    set mos [llength [lsearch -all -inline -index 1 -glob [prawn::spice::flatten $c opamp] sg13_lv_*]]
    list $r [expr {[llength [lsearch -all -regexp $lines {^M\S+ \S+ \S+ \S+ \S+ sg13_lv_[np]mos w=\S+u l=\S+u ng=\d+}]] == $mos}] \
        [llength [lsearch -all -regexp $lines {^X}]]
} -result {{{Rxrza o1a za vss rppd} {Rxrzb o1b zb vss rppd}} 1 0}

# --- kit DRC ----------------------------------------------------------

test signoff-drc-1 {kit DRC, full deck without density: the test cell is clean by its .lyrdb} -body {
    set r [prawn::signoff::drc [layout] sotest [file join $::so clean drc]]
    list [dict get $r clean] [dict get $r total] [dict get $r rules] [file exists [dict get $r lyrdb]]
} -result {1 0 {} 1}

test signoff-drc-2 {planted fault: a Metal1 square 0.15 um from the VDD strap fails M1.b (0.18) and nothing else} -body {
    set r [prawn::signoff::drc [layout m1space] sotest [file join $::so m1space drc]]
    list [dict get $r clean] [dict keys [dict get $r rules]]
} -result {0 M1.b}

# The second cap's plates sit 0.5 um from the first's: MIM.b (0.6 um) and
# their TopMetal1 plates 0.4 um apart (TM1.b, 1.64 um) both fail; the
# bottom plates overlap (one Metal5 shape), so no M5 rule.
test signoff-drc-3 {planted fault: two MIM caps 0.5 um apart fail MIM.b (0.6), which only the maximal deck holds} -body {
    set r [prawn::signoff::drc [layout mimspace] sotest [file join $::so mimspace drc]]
    list [dict get $r clean] [lsort [dict keys [dict get $r rules]]]
} -result {0 {MIM.b TM1.b}}

test signoff-drc-4 {planted fault: a run that leaves no report (a top cell the GDS lacks) is an error, never clean} -body {
    list [catch {prawn::signoff::drc [layout] nosuch [file join $::so clean drcbad]} e] [lindex $::errorCode 1] \
        [regexp {left no sotest_nosuch_full.lyrdb: the run failed} $e]
} -result {1 USER 1}

test signoff-drc-5 {the .lyrdb reader counts items per category; a file that is no report is an error} -body {
    set f [file join $::so two.lyrdb]
    fileutil::writeFile $f "<?xml version='1.0'?>\n<report-database>\n <items>\n  <item>\n   <category>'M1.b'</category>\n  </item>\n  <item>\n   <category>'M1.b'</category>\n  </item>\n  <item>\n   <category>'V1.b'</category>\n  </item>\n </items>\n</report-database>\n"
    set g [file join $::so junk.lyrdb]
    fileutil::writeFile $g "Traceback (most recent call last):\n"
    list [prawn::signoff::lyrdbCounts $f] [catch {prawn::signoff::lyrdbCounts $g} e] $e
} -match glob -result {{M1.b 2 V1.b 1} 1 {unreadable DRC report *junk.lyrdb}}

# --- every rule group the sign-off claims -----------------------------
# The kit's deck is read in groups (run_drc.py: --no_feol, --no_beol,
# --disable_extra_rules, --antenna, --no_offgrid ...); a planted fault in
# each group must come out of PRAWN's verdict, so that a group left out
# of the call, or a rule filtered from the report, fails here. Back end:
# signoff-drc-2 (M1.b); maximal: signoff-drc-3 (MIM.b, only the maximal
# deck holds it); front end, antenna and off-grid below.

# A cell of boxes (tests/fixtures: the issues' cases; tests/cases: ours).
proc boxCell {file cell} {
    prawn::layout::boxesGds $file $cell [file join $::so boxes $cell.gds] [file join $::so boxes $cell-edit]
}

# By hand: a line of five words, one with a word for a number, no box:
# each a one-line error naming the file, and no GDS written.
test signoff-drc-10 {bad input: a box file with a short line, a word for a number, or no box is refused in one line, and no GDS is left} -body {
    set out {}
    foreach {name text} {short "8 0 0 0 1\n" word "8 0 0 0 one 1\n" empty "# only a comment\n"} {
        set f [file join $::so badboxes $name.boxes]
        file mkdir [file dirname $f]
        fileutil::writeFile $f [subst -nocommands -novariables $text]
        set g [file join $::so badboxes $name.gds]
        lappend out [catch {prawn::layout::boxesGds $f bad $g [file join $::so badboxes $name-edit]} e] \
            [llength [split $e \n]] [expr {[string first $f $e] >= 0}] [file exists $g]
    }
    set out
} -result {1 1 1 0 1 1 1 0 1 1 1 0}

# c-drcgroups (issue 24): two GatPoly lines 0.10 um apart, the kit's Gat.b
# asks 0.18 um; nothing else is drawn, so nothing else fails.
test signoff-drc-6 {planted fault in the front end (case c-drcgroups): two GatPoly lines 0.10 um apart fail Gat.b (0.18), and nothing else} -body {
    set r [prawn::signoff::drc [boxCell [file join $::prawnroot tests fixtures c-drcgroups feolcut.boxes] feolcut] feolcut [file join $::so feolcut drc]]
    list [dict get $r clean] [dict get $r rules]
} -result {0 {Gat.b 1}}

# c-antenna (issue 20), by hand: the gate is 0.5 x 2 = 1 um2 and the net
# carries the 30 x 30 um TopMetal1 plate, 900 um2, no diode: ratio 900
# against Ant.b's 200 (sg13g2_tech_default.json), at TopMetal1 and, the
# ratio being cumulative, at TopMetal2; Metal1-Metal5 carry 0.6 x 0.6 to
# 2 x 2 um pads (under 5 um2, ratio under 200).
test signoff-drc-7 {planted fault for the antenna rules (case c-antenna): a 1 um2 gate on a 900 um2 TopMetal1 plate without a diode fails Ant.b at TopMetal1 and TopMetal2, and nothing else} -body {
    set r [prawn::signoff::drc [boxCell [file join $::prawnroot tests fixtures c-antenna antplate.boxes] antplate] antplate [file join $::so antplate drc]]
    list [dict get $r clean] [dict get $r rules]
} -result {0 {Ant.b_TopMetal1 1 Ant.b_TopMetal2 1}}

# By hand: three of the square's corners carry 1.002 (in x, y or both),
# one marker each.
test signoff-drc-8 {planted fault for the off-grid rules: a Metal1 square 1.002 um wide (off the 5 nm grid) fails metal1_drw_Offgrid at its three corners, and nothing else} -body {
    set r [prawn::signoff::drc [boxCell [file join $::prawnroot tests cases offgrid.boxes] offgrid] offgrid [file join $::so offgrid drc]]
    list [dict get $r clean] [dict get $r rules]
} -result {0 {metal1_drw_Offgrid 3}}

# A report whose run left a group out: the clean cell's report (every
# group checked) with rules taken out of its list of categories.
proc cutRules {x rules} {
    foreach r $rules { set x [string map [list <name>$r</name> <name>cut</name> <name>'$r'</name> <name>cut</name>] $x] }
    set f [file join $::so cut.lyrdb]
    fileutil::writeFile $f $x
    return $f
}
test signoff-drc-9 {the verdict holds a run to every rule group: a report without one group's rules (each group in turn), or without one rule of it, is an error naming that group; the whole report passes} -body {
    set rdb [dict get [prawn::signoff::drc [layout] sotest [file join $::so clean drc]] lyrdb]
    set x [fileutil::cat $rdb]
    set out [list [dict get [prawn::signoff::drcVerdict $rdb sotest] clean]]
    dict for {g rules} $prawn::signoff::drcGroups {
        foreach cut [list $rules [lindex $rules end]] {
            set bad [catch {prawn::signoff::drcVerdict [cutRules $x $cut] sotest} e]
            lappend out [expr {$bad && [string first "did not check every rule group: $g (" $e] >= 0}]
        }
    }
    set out
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1}

# --- Magic DRC, second opinion ----------------------------------------

# Magic reports MIM.e ("MiM cap spacing to unrelated metal6") on the
# kit's own cap_cmim cell with a TopMetal1 strap of the same net, which
# the kit deck does not (signoff-notes item 4): its only marks on the
# clean cell, and the one disagreement.
test signoff-magic-1 {Magic drc(full) on the clean cell: only its known MIM.e false positive, listed as a disagreement with the kit deck} -body {
    set m [prawn::signoff::magicDrc [layout] sotest [file join $::so clean mdrc]]
    # the kit deck on the clean cell: nothing (signoff-drc-1)
    set k [dict create clean 1 total 0 rules {} seconds 0]
    list [dict keys [dict get $m rules]] [prawn::signoff::disagree $k $m] \
        [regexp {disagree: MIM.e: kit 0, Magic \d+} [prawn::signoff::report sotest $k $m ""]]
} -match glob -result {MIM.e {{MIM.e 0 *}} 1}

test signoff-magic-2 {planted fault: Magic also catches the Metal1 spacing (M1.b); a GDS that is not there is a one-line error} -body {
    set m [prawn::signoff::magicDrc [layout m1space] sotest [file join $::so m1space mdrc]]
    list [dict get $m clean] [lsort [dict keys [dict get $m rules]]] \
        [catch {prawn::signoff::magicDrc [file join $::so nosuch.gds] sotest [file join $::so mdrcbad]} e] $e
} -match glob -result {0 {M1.b MIM.e} 1 {no GDS '*nosuch.gds'}}

# --- kit LVS ----------------------------------------------------------

test signoff-lvs-1 {kit LVS: the test cell matches its CDL; device counts of the extracted netlist} -body {
    set r [prawn::signoff::lvs [layout] [soCdl] sotest [file join $::so clean lvs]]
    list [dict get $r match] [dict get $r error] [dict get $r nets] [dict get $r devices] [dict get $r counts]
} -result {1 {} {} {} {cap_cmim 1 sg13_lv_nmos 3 sg13_lv_pmos 2}}

test signoff-lvs-2 {planted fault: OUTN shorted to INP fails LVS, naming both nets} -body {
    set r [prawn::signoff::lvs [layout short] [soCdl] sotest [file join $::so short lvs]]
    set names [pairNames [dict get $r nets]]
    list [dict get $r match] [expr {"INP" in $names}] [expr {"OUTN" in $names}]
} -result {0 1 1}

test signoff-lvs-3 {planted fault: the OUTP wire to MP4 cut fails LVS, naming OUTP} -body {
    set r [prawn::signoff::lvs [layout open] [soCdl] sotest [file join $::so open lvs]]
    list [dict get $r match] [expr {"OUTP" in [pairNames [dict get $r nets]]}]
} -result {0 1}

# By hand: the tail drawn with 2 fingers of 2 um extracts W 4u; the
# schematic's is 8u.
test signoff-lvs-4 {planted fault: the tail at half its fingers fails LVS, the W on both sides reported} -body {
    set r [prawn::signoff::lvs [layout tail] [soCdl] sotest [file join $::so tail lvs]]
    list [dict get $r match] [lmap d [dict get $r devices] {dict get $d diff}] \
        [lmap d [dict get $r devices] {lindex [dict get $d schematic] 0}]
} -result {0 {{W 4u vs 8u}} XMN5}

# The pair is symmetric: with INP and INN exchanged (the labels alone),
# KLayout finds a match by topology that pairs layout INP with the
# schematic's INN and the reverse, each pair with status Match. Their
# names tell (issue 19).
test signoff-lvs-6 {planted fault: the pin labels INP and INN exchanged: LVS fails, naming both pins as paired under another name} -body {
    set g [file join $::so inswap sotest.gds]
    file mkdir [file dirname $g]
    prawn::opamplayout::editGds [layout] $g [file join $::so inswap edit] [list "retext 10/25 INP INN INN INP"]
    set r [prawn::signoff::lvs $g [soCdl] sotest [file join $::so inswap lvs]]
    list [dict get $r match] [pairNames [dict get $r pins]] [lsort -unique [lmap p [dict get $r pins] {dict get $p status}]]
} -result {0 {INN INP} {{Match under another name}}}

# By hand, the rule: every name the layout gives a net (its labels,
# joined by commas; $N is KLayout's name for an unlabelled net), read
# through a labelled copy's renames, must be the schematic's, case aside.
test signoff-lvs-7 {a pair of nets or pins may match only under the same name: labels against the schematic's name (through a labelled copy's renames), an unlabelled net by topology alone} -body {
    set r [lmap {l s} {rthp RTHP rthn RTHP $12 XA.N1 {} VSS vss,sub VSS inp,outn INP VSS,vss VSS $3,inp INN} {prawn::signoff::sameName $l $s}]
    lappend r [prawn::signoff::sameName xoa_vbp XOA.VBP {xoa_vbp xoa.vbp}] [prawn::signoff::sameName xoa_vbp XOA.VBN2 {xoa_vbp xoa.vbp}] \
        [prawn::signoff::sameName xoa_vbp XOA.VBP]
} -result {1 0 1 1 0 0 1 0 1 0 0}

# A text "tail" on the tail's Metal3 bar (sotest.tcl: y -0.75 to -0.45
# from X1 - 0.2, MN1 at X1 = 0), on the Metal3 label layer.
proc tailLabel {} { return "text 30/25 0.0 -0.6 tail" }
# A layout pin the schematic has not (a label on an inner net at the top
# level): KLayout pairs it with nothing and calls that a match. The
# sign-off's verdict does not; a labelled copy's (-extrapins 1) does.
test signoff-lvs-9 {planted fault: a label on an inner net (the tail) makes a pin the schematic has not: LVS fails, naming it; a labelled copy (-extrapins 1) passes} -body {
    set g [file join $::so tailpin sotest.gds]
    file mkdir [file dirname $g]
    set ext [lindex [glob -directory [file join $::so clean lvs] *_extracted.cir] 0]
    prawn::opamplayout::editGds [layout] $g [file join $::so tailpin edit] [list [tailLabel]]
    set a [prawn::signoff::lvs $g [soCdl] sotest [file join $::so tailpin lvs]]
    set b [prawn::signoff::readLvsdb [dict get $a lvsdb] [file join $::so tailpin xref2] -extrapins 1]
    list [dict get $a match] [lmap p [dict get $a pins] {list [dict get $p layout] [dict get $p status]}] [dict get $b match] \
        [catch {prawn::signoff::lvs $g [soCdl] sotest [file join $::so tailpin lvs3] -extrapins 2} e] $e
} -result {0 {{tail {a pin the schematic has not}}} 1 1 {lvs: options are -rename DICT -extrapins 0|1, not '-extrapins 2'}}

# A schematic pin the layout lacks (issue 28): the pin's text deleted,
# its metal left. KLayout pairs the schematic pin with no layout pin and
# calls the pair Match; the verdict reads the pins twice, from the
# cross-reference and from the two subckts' pin lists, each alone failing
# it, and lists the pin once.
test signoff-lvs-10 {planted fault: the pin text INP deleted (metal left): LVS fails naming INP; the cross-reference alone and the extracted subckt's pins alone each fail it} -body {
    set g [file join $::so nopin sotest.gds]
    file mkdir [file dirname $g]
    prawn::opamplayout::editGds [layout] $g [file join $::so nopin edit] [list "untext 10/25 INP"]
    set a [prawn::signoff::lvs $g [soCdl] sotest [file join $::so nopin lvs]]
    set b [prawn::signoff::readLvsdb [dict get $a lvsdb] [file join $::so nopin xref2]]
    list [dict get $a match] [lmap p [dict get $a pins] {list [prawn::signoff::pinName $p] [dict get $p status]}] \
        [dict get $b match] [lmap p [dict get $b pins] {list [prawn::signoff::pinName $p] [dict get $p status]}] \
        [prawn::signoff::pinDiff [dict get $a layoutpins] [dict get $a schematicpins]] \
        [expr {[llength [dict get $a schematicpins]] - [llength [dict get $a layoutpins]]}]
} -result {0 {{INP {a schematic pin the layout lacks}}} 0 {{INP {a schematic pin the layout lacks}}} {{layout {} schematic inp status {a schematic pin the layout lacks (extracted subckt)}}} 1}

# By hand: the pins of a subckt line (continuation joined, PARAMS: and
# name=value dropped, lower case; with USED, vdd, which only another
# subckt's device and a comment name, left out); pinDiff both ways, the extra layout
# pin allowed for a labelled copy only.
test signoff-lvs-11 {subcktPins reads a subckt's pins by name (with USED, only those a device line names: KLayout purges the rest on both sides); pinDiff names a missing and an extra pin, the extra one not for a labelled copy} -body {
    set f [file join $::so pins.cir]
    fileutil::writeFile $f ".subckt other a b\nM0 vdd a b b n\n.ends\n.SUBCKT Top VDD inp\n+ OUT vss PARAMS: w=1\n* vdd in a comment\nM1 out inp vss vss n w=1u\n.ends\n.subckt plain x y=2\n.ends\n"
    list [prawn::signoff::subcktPins $f top] [prawn::signoff::subcktPins $f top 1] [prawn::signoff::subcktPins $f plain] [prawn::signoff::subcktPins $f none] \
        [lmap p [prawn::signoff::pinDiff {vdd out vss tail} {vdd inp out vss}] {list [prawn::signoff::pinName $p] [dict get $p status]}] \
        [lmap p [prawn::signoff::pinDiff {vdd out vss tail} {vdd inp out vss} 1] {prawn::signoff::pinName $p}] \
        [prawn::signoff::pinDiff {a b} {b a}]
} -result {{vdd inp out vss} {inp out vss} x {} {{inp {a schematic pin the layout lacks (extracted subckt)}} {tail {a pin the schematic has not (extracted subckt)}}} inp {}}

test signoff-lvs-5 {planted faults: no lvsdb (a top cell the GDS lacks), an unreadable lvsdb, a schematic of X instances: each a failure with its reason} -body {
    set a [prawn::signoff::lvs [layout] [soCdl] nosuch [file join $::so clean lvsbad]]
    set junk [file join $::so junk.lvsdb]
    fileutil::writeFile $junk "#%lvsdb-klayout\nJ(\n"
    set b [prawn::signoff::readLvsdb $junk [file join $::so junkxref]]
    # the simulation netlist itself, X instances: the deck reads no device
    set c [prawn::signoff::lvs [layout] $::sosp sotest [file join $::so clean lvsx]]
    lmap r [list $a $b $c] {list [dict get $r match] [dict get $r error]}
} -match regexp -result {^\{0 \{LVS of nosuch left no sotest.lvsdb .*\}\} \{0 \{unreadable junk.lvsdb .*\}\} \{0 \{the schematic read as empty .*\}\}$}

# The antenna ratio by the kit's formula (antenna.py), on a cell of two
# gates whose wires join on Metal3 only (tests/cases/antenna_stack.boxes).
# By hand: G1 (gate 1 um2) alone up to Metal2: Metal1 2/1 + Metal2 4/1;
# at Metal3 both gates on one net (3 um2): 44/3; so 2 + 4 + 14.667 =
# 20.667. G2 (2 um2): 3/2 + 6/2 + 44/3 = 19.167. Vias: G1 Via1 0.04/1 +
# Via2 0.04/1 = 0.08, G2 0.04/2 + 0.04/2 = 0.04. (One net over all
# layers, the reading this replaces, gives both 59/3 = 19.667.) The pin
# text on the Metal3: the larger, G1's, no diode, limit Ant_b = 200.
proc antStack {name {extra {}}} {
    set g [prawn::layout::boxesGds [file join $::prawnroot tests cases antenna_stack.boxes] antstack \
        [file join $::so $name antstack.gds] [file join $::so $name boxes]]
    prawn::opamplayout::editGds $g $g [file join $::so $name edit] [concat [list "text 30/25 26 3 join"] $extra]
    return $g
}
test signoff-antenna-1 {antenna ratios by the kit's formula on two gates joined on Metal3 only: each gate's own lower metals over its own gate area (by hand 20.667 and 19.167, vias 0.08 and 0.04); the pin's ratio the larger, limit Ant_b} -body {
    set a [prawn::signoff::antenna [antStack antstack] antstack [file join $::so antstack run] 0]
    list [lmap g [dict get $a gates] {lmap v $g {format %.3f $v}}] [dict get $a pins join] [dict get $a limits b] [prawn::signoff::bareAntennas $a]
} -result {{{1.500 0.500 20.670 0.080 0.000} {21.500 1.000 19.170 0.040 0.000}} {ratio 20.67 vias 0.080 diode 0 limit 200 gates 2 at {1.500 0.500}} 200 {join 20.67}}

# Planted: G1's source contacted to its Metal1 (1 um2 of n diffusion,
# over the kit's 0.16): the net has a diode, the limit is Ant_e (20000)
# for both gates, and the pin no longer counts as bare. The new Metal1
# (1 x 1.6 um, abutting the old at x = 1 um: 1.6 um2 more) changes G1's
# ratio by hand to (2 + 1.6)/1 + 4 + 14.667 = 22.267.
test signoff-antenna-2 {planted fault: a contact from G1's source diffusion to its Metal1 puts a diode on the net: limit Ant_e, not bare; a missing cell is one line} -body {
    set agds [antStack antdiode {"add 6/0 0.3 0.3 0.7 0.7" "add 8/0 0 0.2 1 1.8"}]
    set a [prawn::signoff::antenna $agds antstack [file join $::so antdiode run] 0]
    list [lmap g [dict get $a gates] {lindex $g 2}] [lmap g [dict get $a gates] {lindex $g 4}] [dict get $a pins join limit] \
        [prawn::signoff::bareAntennas $a] [dict get $a problems] \
        [string match "no cell nosuch in *antstack.gds" [lindex [dict get [prawn::signoff::antenna $agds nosuch [file join $::so antdiode none]] problems] 0]]
} -result {{22.27 19.17} {1 1} 20000 {} {} 1}

# Planted: G1's Metal1 grown to 7 x 4 um and covered by Via1 (28 um2,
# the old 0.04 um2 via inside it). By hand: G1's via ratio 28/1 + Via2
# 0.04/1 = 28.04, over Ant_d = 20 (no diode); its metal ratio 28/1 + 4/1
# + 44/3 = 46.67, under Ant_b. The failures name the pin's via ratio
# alone; the clean cell has none.
test signoff-antenna-3 {planted fault: a 28 um2 Via1 on a 1 um2 gate: the antenna failures name the pin's via ratio (Ant.d, 20) and not its metal ratio; the clean cell fails nothing} -body {
    set vgds [antStack antvia {"add 8/0 1 1.4 8 5.4" "add 19/0 1 1.4 8 5.4"}]
    set a [prawn::signoff::antenna $vgds antstack [file join $::so antvia run] 0]
    list [lmap g [dict get $a gates] {lrange $g 2 3}] [prawn::signoff::antennaFailures $a] \
        [prawn::signoff::antennaFailures [prawn::signoff::antenna [antStack antstack] antstack [file join $::so antstack run2]]]
} -result {{{46.67 28.040} {19.17 0.040}} {{antenna via ratio of pin join: 28.040 (limit 20, Ant.d)}} {}}

# The antenna diode (the comparators' dantenna): the layout primitive's
# cell (tests/cases/diode_cell.tcl) against the CDL D element of
# diode_cell.sp. By hand: w = l = 0.78 um gives A = 0.6084 um2 and P =
# 3.12 um on both sides; the planted schematic's 1 um square, A = 1 um2
# and P = 4 um, is 64 % off in area (the deck compares A and P to 1 %).
test signoff-lvs-8 {the kit's antenna diode drawn by prawn::layout::dantenna matches its CDL D element (A and P from w and l); planted: the schematic's diode a 1 um square fails, its A and P against the layout's} -body {
    set d [file join $::so diode]
    set g [prawn::layout::runMagic [file join $::prawnroot tests cases diode_cell.tcl] diode [file join $d layout] 0 {dw 0.78 dl 0.78}]
    set cdl [prawn::signoff::cdl [list [file join $::prawnroot tests cases diode_cell.sp]] diode [file join $d diode.cdl]]
    set ok [prawn::signoff::lvs $g $cdl diode [file join $d lvs]]
    set big [file join $d big.sp]
    fileutil::writeFile $big [string map {0.78u 1u} [fileutil::cat [file join $::prawnroot tests cases diode_cell.sp]]]
    set bad [prawn::signoff::lvs $g [prawn::signoff::cdl [list $big] diode [file join $d big.cdl]] diode [file join $d lvsbig]]
    set sizes [lsort [lmap p [dict get $bad devices] {
        foreach side {layout schematic} { if {[lindex [dict get $p $side] 1] ne ""} { break } }
        list $side [lindex [dict get $p $side] 2]
    }]]
    list [lindex [split [fileutil::cat $cdl] \n] 3] [dict get $ok match] [dict get $ok counts] [dict get $bad match] $sizes
} -result {{Dxd vss c dantenna w=0.78u l=0.78u} 1 {dantenna 1} 0 {{layout {A 0.6084 P 3.12 m 1}} {schematic {A 1 P 4 m 1}}}}

cleanupTests
