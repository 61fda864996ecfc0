# The op-amp checker: the probe's arithmetic against hand analysis, corner
# handling, the short check of the committed design, and the planted faults
# of the brief, each of which the check must catch.
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require fileutil
package require json

set prawnbin [file join $::prawnroot bin prawn]
set target [file join $::prawnroot targets adc10b20m.tcl]

# Run the Tian probe deck on the ideal loop; returns {t0_dB fu_Hz pm_deg}.
proc tian {a0 fp cf {formula {}}} {
    set dir [file join $::env(PRAWN_BUILD) tian-[incr ::tianRun]]
    file mkdir $dir
    if {$formula eq ""} { set formula [fileutil::cat [prawn::util::root blocks opamp tian.ctl.in]] }
    set deck [string map [list @A0@ $a0 @FP@ $fp @CF@ $cf @TIAN@ $formula] \
        [fileutil::cat [file join $::prawnroot tests cases tian_ideal.sp.in]]]
    fileutil::writeFile [file join $dir run.sp] $deck
    prawn::sim::spiceinit $dir
    prawn::sim::run $dir run.sp
    # a measurement ngspice could not make is left out of res.txt
    set r [dict create {*}[fileutil::cat [file join $dir res.txt]]]
    lmap k {t0 fu pm} { expr {[dict exists $r $k] ? [dict get $r $k] : ""} }
}
set ::tianRun 0

# Hand analysis for the ideal loop (tian_ideal.sp.in): beta = Cf/(Cs+Cf)
proc tianExpect {a0 fp cf} {
    set beta [expr {$cf/(300e-15+$cf)}]
    list [expr {20*log10($a0*$beta)}] [expr {$a0*$beta*$fp}] 90.0
}

test check-probe-1 {Tian probe on an ideal one-pole loop: T(0), f_u and margin from hand analysis} -body {
    set r {}
    foreach {a0 fp cf} {1e4 1e5 300e-15  3e3 1e5 150e-15} {
        lassign [tian $a0 $fp $cf] t0 fu pm
        lassign [tianExpect $a0 $fp $cf] et0 efu epm
        lappend r [expr {abs($t0-$et0) < 0.01 && abs($fu/$efu-1) < 0.01 && abs($pm-$epm) < 0.5}]
    }
    set r
} -result {1 1}

test check-probe-2 {planted fault: Tian's formula with the other sign convention misses T(0)} -body {
    set wrong [string map {{-v1-i2))} {+v1+i2))}} [fileutil::cat [prawn::util::root blocks opamp tian.ctl.in]]]
    if {$wrong eq [fileutil::cat [prawn::util::root blocks opamp tian.ctl.in]]} { error "fault not planted" }
    lassign [tian 1e4 1e5 300e-15 $wrong] t0
    lassign [tianExpect 1e4 1e5 300e-15] et0
    expr {abs($t0-$et0) > 3}
} -result 1

test check-corner-1 {corner labels round-trip, bad ones give one-line errors} -body {
    set prawn::bench::vdd0 1.2
    list [prawn::bench::parseLabel ff/bcs/125C/1.08V] \
        [catch {prawn::bench::parseLabel zz/typ/27C/1.20V} e1] $e1 \
        [catch {prawn::bench::parseLabel tt/typ/27C/1.50V} e2] $e2
} -result {{ff bcs 125 0.9 0} 1 {unknown MOS corner 'zz' (known: tt, ff, ss, sf, fs)} 1 {bad corner 'tt/typ/27C/1.50V': supply 1.50 V is not one of the corner supplies}}

# The full form's worst-corner file, from a hand-made table: one op-amp
# line, one stage line and the stage line's reserve line (same corner,
# less margin against the reserve). The reserve line must not become the
# row's op-amp corner: its label ends in "reserve", not "stage".
test check-worst-1 {writeWorst: a stage reserve line is not read as an op-amp line} -body {
    set keep $prawn::check::worstFile
    set prawn::check::worstFile [file join $::env(PRAWN_BUILD) worst.tsv]
    file mkdir $::env(PRAWN_BUILD)
    try {
        prawn::check::writeWorst {name adc10b20m} {
            {gain_error ff/bcs/125C/1.08V 0.0008 0.001 0.001 % 0.0002 1 max 0}
            {gain_error {ss/bcs/-40C/1.08V stage} 0.0012 0.001 0.001 % -0.0002 0 max 1}
            {gain_error {ss/bcs/-40C/1.08V stage reserve} 0.0012 0.0008 0.001 % -0.0004 0 max 1}
        } test
        lsort [lmap l [split [fileutil::cat $prawn::check::worstFile] \n] {
            if {![string match gain_error\t* $l]} continue
            join [lrange [split $l \t] 0 3]
        }]
    } finally { set prawn::check::worstFile $keep }
} -result {{gain_error opamp ff/bcs/125C/1.08V flip} {gain_error stage ss/bcs/-40C/1.08V sgain}}

test check-corner-2 {one corner set: 4 MOS x 2 cap x 2 temp x 2 supply extremes, 5x3x3x3 in full} -body {
    list [llength [prawn::bench::extremes]] [llength [prawn::bench::allCorners]]
} -result {32 135}

test check-mc-1 {Monte Carlo seeds: a seed gives the same figures twice, another seed others} -body {
    set t [prawn::size::readTarget $::target]
    set steps [prawn::size::analyse $t]
    set prawn::bench::vdd0 [dict get $t vdd]
    set base [file join $::env(PRAWN_BUILD) mc]
    prawn::bench::writeDesign $t $steps [file join $base design]
    set r {}
    foreach {run seed} {a 3 b 3 c 4} {
        set dir [file join $base $run]
        prawn::bench::deck $t ac [list tt typ 27 1.0 $seed] [file join $base design] $dir
        prawn::sim::run $dir run.sp
        dict set r $run [dict get [prawn::bench::readResults $dir] psrr_dc]
    }
    # mismatch is what limits PSRR: identical for one seed, not across seeds
    list [expr {[dict get $r a] == [dict get $r b]}] [expr {[dict get $r a] != [dict get $r c]}] \
        [expr {[dict get $r a] < 150}]
} -result {1 1 1}

# Synthetic closed-loop transfer as the ac bench writes it: the bottom
# plates move +-x about vcm, so out = -2x differential, clipped at +-clip.
proc sweepFile {clip} {
    set dir [file join $::env(PRAWN_BUILD) sweep-$clip]
    file mkdir $dir
    set lines {"v(bp) v(oap)-v(oan)"}
    for {set i -225} {$i <= 225} {incr i} {
        set x [expr {$i*0.002}]
        lappend lines "$x [expr {max(-$clip, min($clip, -2*$x))}]"
    }
    fileutil::writeFile [file join $dir sweep.txt] [join $lines \n]\n
    return $dir
}

test check-swing-1 {output range: the span of unit incremental gain, against hand analysis and a planted clip} -body {
    set rows [prawn::spec::load [prawn::spec::default]]
    # hand: gain -2 from -0.6 to +0.6 V out; the 2 mV steps that touch a clip
    # corner lose gain, so the span is 1.2 V less at most two steps
    set good [prawn::bench::outputRange [sweepFile 0.6] 1e-3]
    # planted fault: clipping at +-0.4 V leaves 0.8 Vpp, under the 1 Vpp row
    set bad [prawn::bench::outputRange [sweepFile 0.4] 1e-3]
    list [expr {$good > 1.196 && $good <= 1.2}] [lindex [prawn::spec::judge $rows output_swing $good] 0] \
        [lindex [prawn::spec::judge $rows output_swing $bad] 0]
} -result {1 1 0}

# The worst-case bench's supply current at tt for a target (everything
# from VDD, the ibias source included); returns amperes and the hand
# estimate from the mirror ratios.
proc benchCurrent {tfile name {ibench {}}} {
    set t [prawn::size::readTarget $tfile]
    set steps [prawn::size::analyse $t]
    set tb $t
    if {$ibench ne ""} { dict set tb ibias $ibench }
    set prawn::bench::vdd0 [dict get $t vdd]
    set base [file join $::env(PRAWN_BUILD) cur-$name]
    prawn::bench::writeDesign $t $steps [file join $base design]
    set dir [file join $base run]
    prawn::bench::deck $tb settle {tt typ 27 1.0 0} [file join $base design] $dir
    prawn::sim::run $dir run.sp
    set net [fileutil::cat [file join $base design opamp.sp]]
    foreach k {t b0 bh out b4} { regexp -line "^\\.param ng_$k=(\\d+)$" $net -> n($k) }
    # the pin, the branches at ng_bh/ng_b0 of it (b1, b3, b7, b9 with b8,
    # b14, b10: six), the tail at ng_t/ng_b0, two output branches at
    # ng_out/ng_b4 of a branch's current
    set ib [dict get $t ibias]
    set ibr [expr {$ib*double($n(bh))/$n(b0)}]
    list [dict get [prawn::bench::readResults $dir] current] \
        [expr {$ib + 6*$ibr + $ib*double($n(t))/$n(b0) + 2.0*$ibr*$n(out)/$n(b4)}]
}

test check-current-1 {supply current: the mirror ratios by hand, and a planted doubled bias} -body {
    set rows [prawn::spec::load [prawn::spec::default]]
    # hand: every branch mirrors ibias by finger ratio (benchCurrent); the
    # bench's full-scale transitions add the output stage's slewing
    # current, and channel-length modulation moves each mirror: the
    # simulation within 15 % of the mirror sum
    lassign [benchCurrent $::target nominal] i hand
    # planted fault: the design sized for 10 uA fed twice that: every
    # branch doubles
    lassign [benchCurrent $::target bias2 20e-6] i2
    list [expr {abs($i/$hand-1) < 0.15}] [lindex [prawn::spec::judge $rows current $i] 0] \
        [lindex [prawn::spec::judge $rows current $i2] 0]
} -result {1 1 0}

# ---- the short check of the committed design (shared by the suite), then
# the planted faults on copies of its sized netlist

test check-short-1 {bin/prawn check passes every row of the short form on the committed target, or lists it in spec/unmet.md} -body {
    lassign [shortCheck] rc out json design
    set j [json::json2dict [fileutil::cat $json]]
    # every failing line is one that spec/unmet.md names (UNMET)
    set bad [lmap r [dict get $j rows] {expr {![dict get $r pass] && ![dict get $r unmet] ? [dict get $r corner] : [continue]}}]
    list $rc $bad [expr {[llength [dict get $j corners]] > 3}]
} -result {0 {} 1}

# The corner rule (spec/stage1.spec's header; issue 21, case
# tests/fixtures/c-corners): every row but gain_sigma has nominal
# schematic lines at typical and at two other corners. The shared short
# check must hold it; a copy of its lines with one row cut to typical and
# one other corner (noise, an op-amp row; kickback, a stage row whose file
# gives it one corner) must be named.
test check-corner-6 {the corner rule on the shared short check: every row at typical and two other corners; a planted check.json with noise and kickback cut to one other corner names both, and the check's output names no row} -body {
    lassign [shortCheck] rc out json
    set j [json::json2dict [fileutil::cat $json]]
    set labs [lmap r [dict get $j rows] {list [dict get $r row] [dict get $r corner]}]
    set specrows [prawn::spec::load [prawn::spec::default]]
    set ok [prawn::check::thinRows $specrows $labs]
    # the plant: of each cut row's nominal lines keep typical and the
    # first other corner; write the cut rows as a check.json and read it
    # back as the test reads the check's
    set typ tt/typ/27C/1.20V
    set keep {}
    set rows {}
    foreach l $labs {
        lassign $l k lab
        set c [lindex $lab 0]
        if {$k in {noise kickback} && [regexp {^[a-z]{2}/[a-z]{3}/-?\d+C/[\d.]+V( stage)?$} $lab] && $c ne $typ} {
            if {[dict exists $keep $k] && [dict get $keep $k] ne $c} continue
            dict set keep $k $c
        }
        lappend rows [json::write object row [json::write string $k] corner [json::write string $lab]]
    }
    set planted [file join $::env(PRAWN_BUILD) corners-planted check.json]
    file mkdir [file dirname $planted]
    fileutil::writeFile $planted [json::write object rows [json::write array {*}$rows]]
    set pj [json::json2dict [fileutil::cat $planted]]
    set cut [prawn::check::thinRows $specrows [lmap r [dict get $pj rows] {list [dict get $r row] [dict get $r corner]}]]
    list $ok [lmap s $cut {lindex [split $s :] 0}] [expr {[llength $cut] == 2 && [llength [lindex [split [lindex $cut 0] :] 1]] == 2}] \
        [regexp {corner rule} $out]
} -result {{} {noise kickback} 1 0}

# The extracted op-amp (the suite's shared sign-off, klayout-pex) in the
# same benches: every op-amp row at every nominal corner where its bench
# ran gets an "extracted" line, and the two are printed side by side
# with their margins.
test check-extracted-1 {the shared short check ran every op-amp row on the extracted op-amp too: for each schematic line of an op-amp bench at a nominal corner, a line "... extracted"; the side-by-side table lists them with both margins} -body {
    lassign [shortCheck] rc out json
    set j [json::json2dict [fileutil::cat $json]]
    set labs [lmap r [dict get $j rows] {list [dict get $r row] [dict get $r corner]}]
    set missing {}; set n 0
    foreach l $labs {
        lassign $l row lab
        if {[dict get $prawn::check::measured $row] ni $prawn::check::opBenches} continue
        # nominal corners only: no Monte Carlo, reserve or stage line
        if {![regexp {^[a-z]{2}/[a-z]{3}/-?\d+C/[\d.]+V$} $lab]} continue
        incr n
        if {[list $row "$lab extracted"] ni $labs} { lappend missing "$row $lab" }
    }
    set side [regexp -line {^op-amp rows, schematic and extracted} $out]
    set head [regexp -line {^row\s+corner\s+schematic\s+margin\s+extracted\s+margin\s+limit} $out]
    list [expr {$n > 40}] $missing $side $head
} -result {1 {} 1 1}

test check-extracted-2 {planted fault, extracted only: 1 pF on each stage-1 output (o1a, o1b) in a copy of the extracted op-amp (the output pole gm2 Cc/(C1 CL + Cc (C1 + CL)) falls with C1 about 5x: phase margin goes, GBW = gm1/Cc holds to first order); at ss/bcs/27C/1.08V the schematic lines pass, the extracted phase margin fails alone and the check exits 1 naming it FAIL side by side} -body {
    lassign [sharedSignoff] - - - ext
    lassign [shortCheck] - - - nominal
    set dir [file join $::env(PRAWN_BUILD) fault-extracted]
    file delete -force $dir
    file mkdir $dir
    file copy $ext [file join $dir ext]
    set f [file join $dir ext opamp.sp]
    set text [fileutil::cat $f]
    if {![regsub {\n\.ends opamp} $text "\ncplanta o1a vss 1p\ncplantb o1b vss 1p\n.ends opamp" text]} { error "no .ends opamp" }
    fileutil::writeFile $f $text
    set rc [catch {exec env PRAWN_BUILD=$dir [info nameofexecutable] $::prawnbin check $::target -design $nominal \
        -extracted [file join $dir ext] -corners ss/bcs/27C/1.08V -benches ac -seeds 0} out]
    set json [file join $dir check adc10b20m check.json]
    set j [json::json2dict [fileutil::cat $json]]
    set schem [lmap r [dict get $j rows] {expr {[dict get $r corner] eq "ss/bcs/27C/1.08V" && ![dict get $r pass] ? [dict get $r row] : [continue]}}]
    list $rc $schem [failingPairs $json] [regexp -line {^phase_margin\s+ss/bcs/27C/1.08V\s.*FAIL$} $out]
} -result {1 {} {{phase_margin {ss/bcs/27C/1.08V extracted}}} 1}

# Plant a fault in a copy of the sized design and run only what its named
# rows need: their op-amp benches at each named row's worst corner of the
# last full form (reports/worst_corners.tsv, the first of the row's
# corners there), no Monte Carlo. Returns the
# rows that fail there.
proc plant {name rows edits} {
    lassign [shortCheck] rc out json nominal
    set corners {}; set benches {}; set seen {}
    foreach w [prawn::check::readWorst adc10b20m] {
        lassign $w row kind where b
        # the row's worst corner: the file's first line of the row
        if {$row in $rows && $kind eq "opamp" && $row ni $seen} { lappend corners $where; lappend benches $b; lappend seen $row }
    }
    if {![llength $corners]} { error "fault $name: no worst corner for $rows" }
    set dir [file join $::env(PRAWN_BUILD) fault-$name]
    file mkdir $dir
    file copy -force $nominal [file join $dir design]
    foreach {file re script} $edits {
        set f [file join $dir design $file]
        set text [fileutil::cat $f]
        if {![regexp -line $re $text -> v]} { error "fault $name: no match for $re" }
        set new [apply [list v $script] $v]
        regsub -line $re $text $new text
        fileutil::writeFile $f $text
    }
    prawn::check::run $::target -design [file join $dir design] -out $dir \
        -corners [lsort -unique $corners] -benches [lsort -unique $benches] -seeds 0
    failing [file join $dir check.json]
}

# Each planted fault must fail its named row. A real circuit answers a
# fault with more than one figure, so the other rows that fail at the same
# corners are listed with their reason; anything beyond them also fails
# the test.
test check-fault-1 {Miller capacitor cut to a quarter: phase margin fails} -body {
    # side of a square MIM halved: a quarter of the capacitance
    plant miller phase_margin {opamp.sp {^\.param cc_s=([0-9.]+)$} {format ".param cc_s=%.3f" [expr {$v/2}]}}
} -result [lsort {phase_margin noise}]
# phase margin near 11 deg: the loop's gain peaks near its crossover, which
# widens the op-amp's noise bandwidth (noise)

test check-fault-2 {tail device shrunk: GBW and settling fail} -body {
    plant tail {gbw settling} {opamp.sp {^\.param ng_t=([0-9]+)$} {format ".param ng_t=%d" [expr {round($v*0.6)}]}
                opamp.sp {^\.param w_t=([0-9.]+)u$} {format ".param w_t=%.3fu" [expr {$v*0.6}]}}
} -result [lsort {gbw settling slew_rate phase_margin cm_output}]
# 60 % of the tail current: gm1 and GBW fall (gbw), the step does not
# settle in the amplify phase (settling), the tail no longer slews the
# Miller capacitor at the required rate (slew_rate). The stage-1 loads now
# source more than the tail sinks, so the stage-1 CMFB lifts the first-
# stage output: the output device loses current, gm2 and the second pole
# fall (phase_margin), and the switched-capacitor CMFB of the output, which
# has no gain, takes the output loads' lower current as a common-mode
# error (cm_output).

test check-fault-3 {sampling capacitors halved: noise fails} -body {
    # Cs and Cf both sample the input in a flip-around MDAC: both halved;
    # kT/C noise up by sqrt 2 at the hot corner where the row is tightest
    # (the capacitance values beside the sides halve too: the bench's DC
    # paths keep their time constant)
    plant cs noise {mdac.sp {^\.param cs_s=([0-9.]+)$} {format ".param cs_s=%.3f" [expr {$v/sqrt(2)}]}
              mdac.sp {^\.param cf_s=([0-9.]+)$} {format ".param cf_s=%.3f" [expr {$v/sqrt(2)}]}
              mdac.sp {^\.param cs=([0-9.e+-]+) } {format ".param cs=%.4g " [expr {$v/2}]}
              mdac.sp {cf=([0-9.e+-]+) cx=} {format "cf=%.4g cx=" [expr {$v/2}]}}
} -result [lsort {noise dc_gain}]
# (dc_gain: the bench's DC paths across the capacitors are R = 1 ms/C, so
# with the capacitors halved the input pair's gate leakage at 125 C moves
# the inputs' operating point twice as far; the probe reads 71.7 dB
# against 72.4 dB, and the row's margin at this corner is 0.4 dB)

cleanupTests
