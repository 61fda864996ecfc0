# The check's picks (issue 23) and its corner rule (issue 21), on
# hand-made inputs: no simulation, a few seconds. Every worst, least or
# largest value that prawn check judges, reports or writes comes from the
# procs run calls (worstN, worst, largestAbs, leastByKey; mcLines,
# extMcLines, reserveLines, summary, writeWorst, worstMargin, screenPick,
# and the datasheet's worstTable); each is held here on unequal inputs
# given in both orders, so that a pick that kept the best value instead of
# the worst fails a test. The expected answers are the worst of a few
# numbers, read off by hand (the worst is named beside each case).
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require fileutil

set t [prawn::size::readTarget [file join $::prawnroot targets adc10b20m.tcl]]
set specrows [prawn::spec::load [prawn::spec::default]]
set prawn::bench::vdd0 [dict get $t vdd]

# Seed runs {corner bench figures} for mcLines, in the given seed order:
# spec is {seed figures ...}.
proc seedRuns {bench spec} {
    lmap {seed f} $spec {list [list tt typ 27 1.0 $seed] $bench $f}
}
# The same runs, seeds in the reverse order.
proc reversed {bench spec} {
    set l {}
    foreach {seed f} $spec { set l [linsert $l 0 $seed $f] }
    seedRuns $bench $l
}

# The case of tests/fixtures/c-minmax/expected.md: PSRR at DC per seed
# (sense min): 95.0, 80.0, 110.0 dB, worst 80.0 dB at seed 2; at 10 MHz
# (added here) 60.0, 75.0, 70.0 dB, worst 60.0 dB at seed 1.
set psrrCase {1 {psrr_dc 95.0 psrr_10m 60.0} 2 {psrr_dc 80.0 psrr_10m 75.0} 3 {psrr_dc 110.0 psrr_10m 70.0}}
test check-pick-1 {PSRR rows over seeds (c-minmax): the least, 80.0 dB at seed 2 (at 10 MHz 60.0 dB at seed 1), in both orders} -body {
    lmap res [list [seedRuns ac $psrrCase] [reversed ac $psrrCase]] {
        prawn::check::mcLines $t $res ac {} {}
    }
} -result [lrepeat 2 {{psrr_dc {tt/typ/27C/1.20V/mc3 worst (seed 2)} 80.0} {psrr_10m {tt/typ/27C/1.20V/mc3 worst (seed 1)} 60.0}}]

test check-pick-2 {PSRR: a seed without a result is the worst one (no figure, its seed named)} -body {
    set c {1 {psrr_dc 95.0 psrr_10m 60.0} 2 {psrr_10m 75.0} 3 {psrr_dc 110.0 psrr_10m 70.0}}
    lmap res [list [seedRuns ac $c] [reversed ac $c]] { lindex [prawn::check::mcLines $t $res ac {} {}] 0 }
} -result [lrepeat 2 {psrr_dc {tt/typ/27C/1.20V/mc3 worst (seed 2)} {}}]

# c-minmax: spur per seed (sense max) -112, -98, -120 dBFS: worst -98 at
# seed 2; a seed without a spur figure is the worst.
set spurCase {1 {spur -112.0} 2 {spur -98.0} 3 {spur -120.0}}
test check-pick-3 {spur over seeds (c-minmax): the largest, -98.0 dBFS at seed 2, in both orders; a seed without a result is the worst} -body {
    set miss {1 {spur -112.0} 2 {} 3 {spur -120.0}}
    lmap res [list [seedRuns spur $spurCase] [reversed spur $spurCase] [seedRuns spur $miss] [reversed spur $miss]] {
        prawn::check::mcLines $t $res {} {} spur
    }
} -result [list {{spur {tt/typ/27C/1.20V/mc3 worst (seed 2)} -98.0}} {{spur {tt/typ/27C/1.20V/mc3 worst (seed 2)} -98.0}} \
    {{spur {tt/typ/27C/1.20V/mc3 worst (seed 2)} {}}} {{spur {tt/typ/27C/1.20V/mc3 worst (seed 2)} {}}}]

# c-minmax: comparator offsets +3.0, -29.0, +12.0 mV: largest |offset|
# 29.0 mV. In the benches two comparators a seed: (+3.0, -1.0), (-29.0,
# +2.0), (+12.0, -4.0) mV, largest 29.0 mV; the limit is the redundancy,
# vfs_diff/8 = 0.125 V.
set offCase {1 {3.0e-3 -1.0e-3} 2 {-29.0e-3 2.0e-3} 3 {12.0e-3 -4.0e-3}}
test check-pick-4 {largest |offset| (c-minmax): 29.0 mV in both orders, alone and over the comparator bench's seeds (compoff) and the extracted stage's (cth)} -body {
    set r [list [prawn::check::largestAbs {3.0 -29.0 12.0}] [prawn::check::largestAbs {12.0 -29.0 3.0}]]
    foreach {b key} {compoff offsets cth offsets_stage} {
        set spec [concat {*}[lmap {s o} $offCase {list $s [list $key $o]}]]
        foreach res [list [seedRuns $b $spec] [reversed $b $spec]] {
            set lines [expr {$b eq "compoff" ? [prawn::check::mcLines $t $res {} compoff {}] : [prawn::check::extMcLines $t $res]}]
            lappend r [lrange [lsearch -inline -glob -index 1 $lines *largest*] 1 3]
        }
    }
    set r
} -result {29.0 29.0 {{tt/typ/27C/1.20V/mc3 largest |offset|} 0.029 0.125} {{tt/typ/27C/1.20V/mc3 largest |offset|} 0.029 0.125} {{tt/typ/27C/1.20V/mc3 stage largest |offset| extracted} 0.029 0.125} {{tt/typ/27C/1.20V/mc3 stage largest |offset| extracted} 0.029 0.125}}

# The stage's settling over seeds (sense max): 0.02, 0.09, 0.05 LSB:
# worst 0.09 at seed 2, schematic and extracted.
set setCase {1 {settling_stage 0.02 gain_error_stage_signed 1e-4} 2 {settling_stage 0.09 gain_error_stage_signed 2e-4} 3 {settling_stage 0.05 gain_error_stage_signed 3e-4}}
test check-pick-5 {worst seed's settling of the stage: 0.09 LSB at seed 2, schematic and extracted, in both orders} -body {
    set r {}
    foreach res [list [seedRuns sgain $setCase] [reversed sgain $setCase]] {
        lappend r [lsearch -inline -index 0 [prawn::check::mcLines $t $res {} sgain {}] settling]
        lappend r [lsearch -inline -index 0 [prawn::check::extMcLines $t $res] settling]
    }
    set r
} -result [lrepeat 2 {settling {tt/typ/27C/1.20V/mc3 stage worst (seed 2)} 0.09} {settling {tt/typ/27C/1.20V/mc3 stage worst (seed 2) extracted} 0.09}]

# Reserve lines: per row the line of least margin relative to the limit.
# noise (sense max, limit 0.2 mV): 0.15, 0.19, 0.12 mV: least margin at
# 0.19 mV (b); gbw (sense min, 150 MHz): 170, 160, 200 MHz: 160 MHz (e);
# an extracted line (worse still) and a line with its own limit are not
# held against a reserve.
set resLines {
    {noise a 0.15e-3} {noise b 0.19e-3} {noise c 0.12e-3} {noise {d extracted} 0.199e-3}
    {gbw d 170e6} {gbw e 160e6} {gbw f 200e6} {gbw {g extracted} 151e6}
}
test check-pick-6 {reserve lines: each row's least-margin line (noise 0.19 mV, gbw 160 MHz), in both orders} -body {
    lmap l [list $resLines [lreverse $resLines]] { lsort [prawn::check::reserveLines $t $specrows $l] }
} -result [lrepeat 2 [lsort {{noise {b reserve} 0.19e-3 0.19e-3} {gbw {e reserve} 160e6 165e6}}]]

# Table lines as run judges them: {row label measured limit brief unit
# margin pass sense unmet}.
proc tableLine {k lab v} {
    set r [dict get $::specrows $k]
    set lim [dict get $r limit]
    if {$v eq ""} { set pass 0; set diff "" } else { lassign [prawn::spec::judge $::specrows $k $v] pass diff }
    list $k $lab $v $lim [dict get $r brief_value] [dict get $r unit] $diff $pass [dict get $r sense] 0
}
# The first two cells of a Markdown table line (row, worst corner).
proc cells {l} { lmap x [lrange [split $l |] 1 2] {string trim $x} }
# noise 0.15, 0.19, 0.12 mV: worst b; gbw 170, 160, 200 MHz: worst e; a
# psrr_dc line without a result is its row's worst (h).
set table [list [tableLine noise a 0.15e-3] [tableLine noise b 0.19e-3] [tableLine noise c 0.12e-3] \
    [tableLine gbw d 170e6] [tableLine gbw e 160e6] [tableLine gbw f 200e6] \
    [tableLine psrr_dc g 90.0] [tableLine psrr_dc h ""]]
test check-pick-7 {summary: each row's worst corner is its least-margin line (noise b, gbw e, a line without a result: h), in both orders} -body {
    lmap tb [list $table [lreverse $table]] {
        lsort [lmap l [lrange [split [prawn::check::summary $t short $tb 0 1 0] \n] 4 end] {cells $l}]
    }
} -result [lrepeat 2 {{gbw e} {noise b} {psrr_dc h}}]

test check-pick-8 {the datasheet's worst table: each row's least-margin line, in both orders} -body {
    set rows [lmap r $table {
        lassign $r k lab v lim bv unit diff pass sense um
        dict create row $k corner $lab measured $v limit $lim brief [expr {$bv eq "-" ? "" : $bv}] unit $unit margin $diff pass $pass sense $sense unmet $um
    }]
    lmap rs [list $rows [lreverse $rows]] {
        lsort [lmap l [lrange [prawn::datasheet::worstTable [dict create rows $rs]] 2 end] {cells $l}]
    }
} -result [lrepeat 2 {{gbw e} {noise b} {psrr_dc h}}]

# The worst-corner file of a full form: per row and kind the two worst
# distinct corners other than typical, worst first, and the worst seed.
# noise (op-amp, limit 0.2 mV): typical 0.199 (worst, but every short form
# runs typical), ff/bcs/125C/1.08V 0.198, ss/wcs/125C/1.08V 0.150,
# ff/bcs/125C/1.32V 0.196: file ff/bcs/125C/1.08V then ff/bcs/125C/1.32V.
# settling stage lines 0.05, 0.30, 0.10 LSB: sf/wcs/125C/1.32V (0.30),
# then ss/bcs/-40C/1.08V (0.10); seeds of psrr_dc 95, 80, 110 dB: seed 2.
set full [list [tableLine noise tt/typ/27C/1.20V 0.199e-3] [tableLine noise ff/bcs/125C/1.08V 0.198e-3] \
    [tableLine noise ss/wcs/125C/1.08V 0.150e-3] [tableLine noise ff/bcs/125C/1.32V 0.196e-3] \
    [tableLine settling {ff/bcs/125C/1.32V stage} 0.05] [tableLine settling {sf/wcs/125C/1.32V stage} 0.30] \
    [tableLine settling {ss/bcs/-40C/1.08V stage} 0.10] \
    [tableLine psrr_dc {tt/typ/27C/1.20V/mc3 worst (seed 1)} 95.0] [tableLine psrr_dc {tt/typ/27C/1.20V/mc3 worst (seed 2)} 80.0] \
    [tableLine psrr_dc {tt/typ/27C/1.20V/mc3 worst (seed 3)} 110.0]]
test check-pick-9 {writeWorst: the two worst distinct corners per row and kind but typical, worst first, and the worst seed, in both orders; readWorst gives them back} -body {
    set keep $prawn::check::worstFile
    set prawn::check::worstFile [file join $::env(PRAWN_BUILD) worst-pick.tsv]
    file mkdir $::env(PRAWN_BUILD)
    try {
        lmap tb [list $full [lreverse $full]] {
            prawn::check::writeWorst {name adc10b20m} $tb test
            lsort -index 0 [prawn::check::readWorst adc10b20m]
        }
    } finally { set prawn::check::worstFile $keep }
} -result [lrepeat 2 {{noise opamp ff/bcs/125C/1.08V ac} {noise opamp ff/bcs/125C/1.32V ac} {psrr_dc seed 2 ac} {settling stage sf/wcs/125C/1.32V sgain} {settling stage ss/bcs/-40C/1.08V sgain}}]

# Screening without a worst-corner file: three corners' AC figures.
# Relative margins by hand (noise: (0.2 - x)/0.2; gbw: (x - 150)/150;
# phase margin: (x - 60)/60):
#   A ff/bcs/125C/1.08V: noise 0.190 (0.05), gbw 200 (0.33), pm 70 (0.17): least 0.05
#   B ss/wcs/125C/1.08V: noise 0.150 (0.25), gbw 165 (0.10), pm 66 (0.10): least 0.10
#   C ff/bcs/125C/1.32V: noise 0.196 (0.02), gbw 180 (0.20), pm 80 (0.33): least 0.02
# worst corner C; of the others the least GBW margin is B's (0.10).
set scr [dict create {ff bcs 125 0.9 0} {noise 0.190e-3 gbw 200e6 phase_margin 70} \
    {ss wcs 125 0.9 0} {noise 0.150e-3 gbw 165e6 phase_margin 66} \
    {ff bcs 125 1.1 0} {noise 0.196e-3 gbw 180e6 phase_margin 80}]
test check-pick-10 {screening: the worst corner over the AC rows (C) and the slowest other (B), corners in both orders; worstMargin is the least of a corner's rows (B: 0.10), rows in both orders, a missing figure the worst} -body {
    set keep $prawn::check::screenRows
    set prawn::check::screenRows {noise gbw phase_margin}
    try {
        set rev {}
        foreach c [lreverse [dict keys $scr]] { dict set rev $c [dict get $scr $c] }
        set r [lmap s [list $scr $rev] { prawn::check::screenPick $specrows $s }]
    } finally { set prawn::check::screenRows $keep }
    set f [dict get $scr {ss wcs 125 0.9 0}]
    lappend r [format %.4f [prawn::check::worstMargin $specrows $f {noise gbw phase_margin}]] \
        [format %.4f [prawn::check::worstMargin $specrows $f {phase_margin gbw noise}]] \
        [prawn::check::worstMargin $specrows $f {noise current}]
} -result {{{ff bcs 125 1.1 0} {ss wcs 125 0.9 0}} {{ff bcs 125 1.1 0} {ss wcs 125 0.9 0}} 0.1000 0.1000 -Inf}

test check-pick-11 {worstN: the n worst of either sense, distinct by a field, ties as a stable sort's ends; a bad sense is refused} -body {
    set l {{3 a} {1 b} {2 c} {1 d} {3 e}}
    list [prawn::check::worstN min $l 2] [prawn::check::worstN max $l 2] [prawn::check::worstN min {{1 x} {1 x} {2 y}} 2 1] \
        [catch {prawn::check::worstN best $l 1} e] $e
} -result {{{1 b} {1 d}} {{3 e} {3 a}} {{1 x} {2 y}} 1 {bad sense 'best' (min or max)}}

# ---- the corner rule (issue 21)

test check-corner-3 {mirror across the corner box: ff/bcs/-40C/1.08V to ss/wcs/125C/1.32V, sf to fs, typical values stay, twice gives back every one of the 135 corners} -body {
    set back 0
    foreach c [prawn::bench::allCorners] { incr back [expr {[prawn::check::mirror [prawn::check::mirror $c]] eq $c}] }
    list [prawn::bench::label [prawn::check::mirror [prawn::bench::parseLabel ff/bcs/-40C/1.08V]]] \
        [prawn::bench::label [prawn::check::mirror [prawn::bench::parseLabel sf/typ/27C/1.32V]]] \
        [prawn::bench::label [prawn::check::mirror [prawn::bench::parseLabel tt/typ/27C/1.20V]]] $back
} -result {ss/wcs/125C/1.32V fs/typ/27C/1.08V tt/typ/27C/1.20V 135}

# The nominal {row label} pairs a plan of {corner bench} pairs gives, as
# run writes them (a row's bench at a corner gives "CORNER", sgain a
# stage row's "CORNER stage", cth the comparators' "CORNER stage").
proc planLabs {plan} {
    set labs {}
    foreach p $plan {
        lassign $p c b
        set lab [prawn::bench::label $c]
        dict for {k mb} $prawn::check::measured {
            if {$k in $prawn::check::seedRows} continue
            if {$mb eq $b} { lappend labs [list $k $lab] }
            if {$b eq "sgain" && $k in $prawn::check::stageRows} { lappend labs [list $k "$lab stage"] }
            if {$b eq "cth" && $k eq "comp_offset"} { lappend labs [list $k "$lab stage"] }
        }
    }
    return $labs
}

test check-corner-4 {short form: a plan whose file gives a row one corner (kickback), none (sndr) or two (noise) is completed to typical and two other corners per row, with the row's own bench: the mirror, the slow corner and its mirror; the corner rule then holds} -body {
    set run {ac settle flip sgain fft spur kick compoff cth}
    set typ {tt typ 27 1.0 0}
    set wl {{kickback stage ff/bcs/-40C/1.08V kick} {noise opamp ff/bcs/125C/1.32V ac} {noise opamp ss/wcs/125C/1.08V ac} {psrr_dc seed 30 ac}}
    # every other row (but sndr) at two corners of its own already
    set plan [prawn::check::pairs [list $typ] $run]
    foreach w $wl {
        lassign $w row kind where b
        if {$kind ne "seed"} { lappend plan [list [prawn::bench::parseLabel $where] $b] }
    }
    dict for {k b} $prawn::check::measured {
        if {$k in {noise kickback sndr}} continue
        lappend plan [list {tt typ 125 0.9 0} $b] [list {tt typ -40 1.1 0} $b]
    }
    set before [prawn::check::thinRows $specrows [planLabs $plan]]
    set added [prawn::check::coverPairs $plan $wl $run]
    list $before [lmap p $added {list [prawn::bench::label [lindex $p 0]] [lindex $p 1]}] \
        [prawn::check::thinRows $specrows [planLabs [concat $plan $added]]]
} -result {{{kickback: ff/bcs/-40C/1.08V, tt/typ/27C/1.20V} {sndr: tt/typ/27C/1.20V}} {{ss/wcs/125C/1.32V kick} {ss/wcs/125C/1.08V fft} {ff/bcs/-40C/1.32V fft}} {}}

test check-corner-5 {corner rule on hand-made lines: Monte Carlo, reserve and extracted lines do not count, stage lines do; each row lacking typical or two other corners is named, gain_sigma is not} -body {
    set labs {}
    dict for {k b} $prawn::check::measured {
        lappend labs [list $k tt/typ/27C/1.20V] [list $k ff/bcs/125C/1.08V] [list $k ss/wcs/-40C/1.32V]
    }
    set ok [prawn::check::thinRows $specrows $labs]
    # noise: its second extreme only as reserve, extracted and mc lines;
    # settling: its second as a stage line (counts); gbw: no typical
    set cut [lmap l $labs {expr {[lindex $l 0] in {noise settling} && [lindex $l 1] eq "ss/wcs/-40C/1.32V" ? [continue] : $l}}]
    set cut [lmap l $cut {expr {$l eq {gbw tt/typ/27C/1.20V} ? [continue] : $l}}]
    lappend cut {noise {ss/wcs/-40C/1.32V reserve}} {noise {ss/wcs/-40C/1.32V extracted}} {noise {ss/wcs/-40C/1.32V stage extracted}} \
        {noise tt/typ/27C/1.20V/mc3} {settling {ss/wcs/-40C/1.32V stage}}
    list $ok [prawn::check::thinRows $specrows $cut]
} -result {{} {{noise: ff/bcs/125C/1.08V, tt/typ/27C/1.20V} {gbw: ff/bcs/125C/1.08V, ss/wcs/-40C/1.32V}}}

# --- the stage's own picks (prawn::stage): the worst of a bench's
# sequences and decisions, before the check sees a figure

# seqFigures, by hand: with the gain input g = 0.25 a pair's error is
# (fin_a - fin_b)/(2g)/2 - 1 = (fin_a - fin_b) - 1. Every final level
# +-0.5 V gives 0; one level moved makes the pairs with it the worst:
# fin_hp 0.503 gives 0.003 on (hp,*), fin_mm -0.501 gives 0.001 on
# (*,mm), so (hp,mm) 0.004, the first pair's row (order A); fin_mp 0.503
# with fin_hm -0.501 puts it on (mp,hm) (order B, a later pair). Settling
# |amp - fin|/2/lsb with lsb 1 mV: up 0.6 mV off (0.3 LSB), down 0.2 mV
# (0.1 LSB), then the reverse: 0.3 LSB both times.
test check-pick-stage-1 {the stage's gain error is the worst of its input pairs and its settling the worse of its two transitions, wherever the worst one lies} -body {
    set base {fin_hp 0.5 fin_pp 0.5 fin_mp 0.5 fin_hm -0.5 fin_pm -0.5 fin_mm -0.5}
    set out {}
    foreach {moves amp} {{fin_hp 0.503 fin_mm -0.501} {amp_up 0.1006 fin_up 0.1 amp_dn 0.1002 fin_dn 0.1}
                         {fin_mp 0.503 fin_hm -0.501} {amp_up 0.1002 fin_up 0.1 amp_dn 0.1006 fin_dn 0.1}} {
        set f [prawn::stage::seqFigures [dict merge $base $moves $amp] 0.25 1e-3]
        lappend out [format %.6f [dict get $f gain_error_worst]] [format %.3f [dict get $f settling]]
    }
    set out
} -result {0.004000 0.300 0.004000 0.300}

# kickFigures, by hand: residue differences 0.8, 0.2 and 0.4 mV (halves
# 0.4, 0.1, 0.2 mV: the largest 0.4 mV, first), then in the reverse order; the
# comparator input 1 mV above and 3 mV below its level (3 mV), then 3 mV
# above and 1 mV below.
test check-pick-stage-2 {the kickback is the largest residue disturbance over the decisions, and the input kick the larger excursion, in both orders} -body {
    set out {}
    foreach {rs kin} {{0.8e-3 0.2e-3 0.4e-3} {0.501 0.497} {0.4e-3 0.2e-3 0.8e-3} {0.503 0.499}} {
        set r {}
        set i 0
        foreach d $rs { dict set r r$i [expr {0.3 + $d}]; dict set r rk$i 0.3; incr i }
        lassign $kin mx mn
        set r [dict merge $r [dict create kick_in_max $mx kick_in_min $mn kick_in_ref 0.5]]
        set f [prawn::stage::kickFigures $r]
        lappend out [format %.4f [expr {[dict get $f kickback]*1e3}]] [format %.4f [expr {[dict get $f kick_input]*1e3}]]
    }
    set out
} -result {0.4000 3.0000 0.4000 3.0000}

# toneFigures, by hand: the tone's power 1 on bin 3, spurs of 1e-6 and
# 1e-4 on bins 5 and 7 (then on 7 and 5): SFDR 10 log10(1/1e-4) = 40 dB,
# SNDR 10 log10(1/(1e-6 + 1e-4)) = 39.957 dB either way.
test check-pick-stage-3 {the FFT's SFDR is set by the largest spur, wherever it lies} -body {
    set out {}
    foreach {a b} {1e-6 1e-4 1e-4 1e-6} {
        set p [lrepeat 9 0.0]
        lset p 3 1.0; lset p 5 $a; lset p 7 $b
        lassign [prawn::meas::toneFigures $p 3] sndr sfdr
        lappend out [format %.3f $sndr] [format %.3f $sfdr]
    }
    set out
} -result {39.957 40.000 39.957 40.000}

cleanupTests
