# bin/prawn check: the op-amp benches over corners and Monte Carlo, every
# figure held against the spec file, one table, one JSON file.
package require math::statistics
package require json::write

namespace eval prawn::check {
    # spec rows this release measures, and the bench each figure comes from
    variable measured {
        noise        ac
        dc_gain      ac
        phase_margin ac
        gbw          ac
        settling     settle
        slew_rate    settle
        gain_error   flip
        gain_sigma   flip
        psrr_dc      ac
        psrr_10m     ac
        current      settle
        output_swing ac
        cm_output    settle
        comp_offset  compoff
        kickback     kick
        sndr         fft
        spur         spur
    }
    # rows with a second figure from the whole stage (real switches): the
    # table gives them a line of their own, corner label suffix "stage"
    variable stageRows {settling gain_error cm_output}
    # benches of the op-amp and of the whole stage
    variable opBenches {ac settle flip}
    variable stBenches {sgain fft spur kick compoff cth}
    # Monte Carlo seeds of the stage benches (offset and gain error) per
    # form: the full form holds the brief's 30; CI's short form a short
    # fixed-seed set (each seed is a whole-stage transient)
    variable stageSeeds {short 10 full 30}
    # the supply-spur bench's seeds: with nominal devices the two halves
    # cancel the ripple, so the spur is a matter of mismatch; each seed is a
    # 35-period transient with the inverter chain switching (about 90 CPU
    # s), so the short form takes three, the full form the brief's 30
    variable spurSeeds {short 3 full 30}
    # the extracted stage's seeds of sgain: the parasitics are the same
    # for every seed, so these hold that the layout changes neither the
    # spread nor the worst seed's settling; the short form takes the first
    # three seeds (each an 85 CPU s transient), the full form the brief's 30
    variable extSeeds {short 3 full 30}
    # CPU seconds of each bench (ngspice at typical, short form; measured
    # 2026-12-16): the batch starts the longest first
    variable cost {spur 180 sgain 130 cth 120 fft 75 flip 40 settle 32 kick 28 compoff 21 ac 2}
    # the short form's corner of each row: the last full form's worst
    variable worstFile reports/worst_corners.tsv
    # the AC bench alone screens the extremes for the short form
    variable screenRows {noise dc_gain phase_margin gbw output_swing psrr_dc psrr_10m}
    # rows held over Monte Carlo seeds at typical by their definition: no
    # nominal line, not counted by the corner rule (thinRows)
    variable seedRows {gain_sigma}
    # distinct corners the full form writes per row and kind of line, and
    # the least a short form holds each row at besides typical (the spec
    # header's "two worst extremes")
    variable nWorst 2
    # the mirror of a corner across the corner box, by parameter (corner
    # list position): every extreme to its other end, typical stays
    variable mirrorOf {0 {ff ss ss ff sf fs fs sf} 1 {bcs wcs wcs bcs} 2 {-40 125 125 -40} 3 {0.9 1.1 1.1 0.9}}
    # a row without a corner of its own in the worst-corner file starts
    # from the slow corner (least drive, most capacitance, hot, low supply)
    variable slowCorner {ss wcs 125 0.9 0}
}

# ---- the picks: every worst, least or largest value that the check
# judges, reports or writes comes from worstN (tests/checkpick.test holds
# each site's proc on unequal inputs given in both orders).

# The n worst of items {value ...} (n = 1: worst), worst first: sense max
# (as a spec row's: larger is worse) from the largest down, sense min from
# the smallest up. With AT, an index into the items: at most one item per
# value there (distinct corners). Ties: a stable sort's order read from
# that end (of equal smallest the first, of equal largest the last).
proc prawn::check::worstN {sense items n {at {}}} {
    if {$sense ni {min max}} { error "bad sense '$sense' (min or max)" }
    set s [lsort -real -index 0 $items]
    if {$sense eq "max"} { set s [lreverse $s] }
    set out {}; set seen {}
    foreach i $s {
        if {[llength $out] >= $n} break
        if {$at ne ""} {
            if {[lindex $i $at] in $seen} continue
            lappend seen [lindex $i $at]
        }
        lappend out $i
    }
    return $out
}

# The worst item of items {value ...} (worstN's sense).
proc prawn::check::worst {sense items} {
    lindex [worstN $sense $items 1] 0
}

# The largest magnitude of numbers (comparator offsets of either sign).
proc prawn::check::largestAbs {values} {
    lindex [worst max [lmap v $values {list [expr {abs($v)}]}]] 0
}

# A margin relative to its limit (double: a limit and a figure may both be
# integers); no margin (no result) is the worst.
proc prawn::check::rel {diff lim} {
    expr {$diff eq "" ? -Inf : double($diff)/abs($lim)}
}

# Per key, the item of least value (a margin: the worst line), items
# {key value payload...}: a dict key -> {value payload...}, keys in the
# order they first come.
proc prawn::check::leastByKey {items} {
    set by {}
    foreach i $items { dict lappend by [lindex $i 0] [lrange $i 1 end] }
    dict map {k l} $by { worst min $l }
}

# Figures of one corner from its bench directories.
proc prawn::check::figures {t base c benchList} {
    set f {}
    foreach b $benchList {
        set dir [benchDir $base $c $b]
        set r [prawn::bench::readResults $dir]
        if {$b in $prawn::check::stBenches} {
            set sf [prawn::stage::figures $t $dir [expr {[lindex $c 3]*[dict get $t vdd]}]]
            switch -- $b {
                sgain {
                    foreach {from to} {settling settling_stage gain_error_worst gain_error_stage gain_error_signed gain_error_stage_signed
                            offset_signed offset_stage_signed cm_output cm_output_stage} {
                        if {[dict exists $sf $from]} { dict set f $to [dict get $sf $from] }
                    }
                }
                cth {
                    if {[dict exists $sf offset_h]} {
                        dict set f comp_offset_stage [largestAbs [list [dict get $sf offset_h] [dict get $sf offset_l]]]
                        dict set f offsets_stage [list [dict get $sf offset_h] [dict get $sf offset_l]]
                    }
                }
                compoff {
                    if {[dict exists $sf offset_h]} {
                        dict set f comp_offset [largestAbs [list [dict get $sf offset_h] [dict get $sf offset_l]]]
                        dict set f offsets [list [dict get $sf offset_h] [dict get $sf offset_l]]
                    }
                }
                default { set f [dict merge $f $sf] }
            }
            continue
        }
        switch -- $b {
            ac {
                foreach k {dc_gain phase_margin gbw psrr_dc psrr_10m fu beta} {
                    if {[dict exists $r $k]} { dict set f $k [dict get $r $k] }
                }
                if {[dict exists $r vno] && [dict exists $r cs]} {
                    set kT [prawn::eqn::kT [expr {[lindex $c 2]+273.15}]]
                    dict set f noise [expr {sqrt(2*$kT/([dict get $r cs]+[dict get $r cf]) + ([dict get $r vno]/2.0)**2)}]
                }
                set sw [prawn::bench::outputRange $dir 1e-3]
                if {$sw ne ""} { dict set f output_swing $sw }
            }
            settle {
                foreach k {settling slew_rate current cm_output} {
                    if {[dict exists $r $k]} { dict set f $k [dict get $r $k] }
                }
            }
            flip {
                # the flip bench runs the stage's worst-case sequences
                set sf [prawn::stage::seqFigures $r $prawn::stage::gSeq [expr {[dict get $t vfs_diff]/2.0**[dict get $t bits]}]]
                foreach {from to} {gain_error_worst gain_error gain_error_signed gain_error_signed} {
                    if {[dict exists $sf $from]} { dict set f $to [dict get $sf $from] }
                }
            }
        }
    }
    return $f
}

proc prawn::check::benchDir {base c b} {
    file join $base runs [string map {/ _} [prawn::bench::label $c]] $b
}

# The bench that measures a row's line of a kind (opamp or stage).
proc prawn::check::rowBench {row kind} {
    variable measured; variable stageRows
    if {$kind eq "stage" && $row in $stageRows} { return sgain }
    if {$kind eq "instage"} { return cth }
    dict get $measured $row
}

# The last full form's worst corner of every row, as
# {row kind where bench}: kind opamp or stage with a corner label, or seed
# with a Monte Carlo seed. Empty when there is no file for this target.
proc prawn::check::readWorst {name} {
    variable worstFile
    set f [prawn::util::root $worstFile]
    if {![file exists $f]} { return {} }
    set out {}; set tgt ""
    foreach line [split [prawn::util::slurp $f] \n] {
        if {[regexp {^# target (\S+)} $line -> tgt]} continue
        if {$line eq "" || [string index $line 0] eq "#" || [string match row\t* $line]} continue
        lassign [split $line \t] row kind where bench
        lappend out [list $row $kind $where $bench]
    }
    expr {$tgt eq $name ? $out : {}}
}

# Each row's worst lines of a full form (least margin relative to the
# limit), written for the next short forms: per row and kind of line
# (op-amp bench, whole stage, comparators in the stage) its nWorst worst
# distinct corners other than typical (which every short form runs), worst
# first; per "worst (seed N)" line its worst seed.
proc prawn::check::writeWorst {t table commit} {
    variable worstFile; variable stBenches; variable nWorst
    set typ [prawn::bench::label [list {*}$prawn::bench::typical 0]]
    set items {}
    foreach r $table {
        lassign $r k lab v lim bv unit diff pass sense
        # a reserve line repeats its row's least-margin line against the
        # design reserve: the corner is that line's, and its label would
        # read as an op-amp line
        if {[string match "* reserve" $lab]} continue
        # the extracted runs take the schematic's corners
        if {[string match "* extracted" $lab]} continue
        set rel [rel $diff $lim]
        if {[regexp {/mc\d+.* worst \(seed (\d+)\)} $lab -> seed]} {
            set kind seed; set where $seed
            set bench [expr {[string match "* stage *" $lab] ? "sgain" : [rowBench $k opamp]}]
        } elseif {[string match */mc* $lab]} {
            continue
        } else {
            set where [lindex $lab 0]
            if {$where eq $typ} continue
            set kind [expr {[string match "* stage" $lab] || [rowBench $k opamp] in $stBenches ? "stage" : "opamp"}]
            # the comparators' thresholds inside the stage (cth), apart
            # from their own bench's (compoff)
            if {$k eq "comp_offset" && [string match "* stage" $lab]} { set kind instage }
            set bench [rowBench $k $kind]
        }
        dict lappend items [list $k $kind] [list $rel $where $bench $v $diff]
    }
    set out [list "# Each row's worst lines in the last full form of PRAWN's check: the short" \
        "# form runs typical plus these (prawn::check::readWorst), $nWorst distinct corners" \
        "# per row and kind worst first, one seed per worst-seed line. Written by" \
        "# prawn check -form full on [clock format [clock seconds] -format %Y-%m-%d], commit $commit." \
        "# target [dict get $t name]" [join {row kind where bench measured margin} \t]]
    dict for {key l} $items {
        lassign $key k kind
        foreach w [worstN min $l [expr {$kind eq "seed" ? 1 : $nWorst}] 1] {
            lassign $w rel where bench v diff
            lappend out [join [list $k $kind $where $bench $v $diff] \t]
        }
    }
    prawn::util::writeAtomic [prawn::util::root $worstFile] [join $out \n]\n
    puts "written: [prawn::util::root $worstFile]"
}

# Run {corner bench} pairs as one batch of jobs, the longest benches first
# so that no core idles at the end of the batch.
proc prawn::check::runBenches {t base design pairs {form short}} {
    variable stBenches; variable cost
    set jobs {}
    foreach p [lsort -command [list apply {{cost a b} {
        expr {[dict get $cost [lindex $b 1]] - [dict get $cost [lindex $a 1]]}
    }} $cost] $pairs] {
        # a pair may carry its own design folder and results folder (the
        # extracted op-amp's runs)
        lassign $p c b pdesign pbase
        set dsn [expr {$pdesign eq "" ? $design : $pdesign}]
        set dir [benchDir [expr {$pbase eq "" ? $base : $pbase}] $c $b]
        if {$b eq "compoff"} {
            set deck [prawn::stage::compDeck $t $c $dsn $dir]
        } elseif {$b in $stBenches} {
            set deck [prawn::stage::deck $t $b $c $dsn $dir -form $form]
        } else {
            set deck [prawn::bench::deck $t $b $c $dsn $dir]
        }
        lappend jobs [list "$b [prawn::bench::label $c][expr {$pdesign eq "" ? "" : " extracted"}]" $dir $deck]
    }
    prawn::sim::runJobs $jobs
}

# Every {corner bench} pair of corners x benches.
proc prawn::check::pairs {corners benches} {
    set l {}
    foreach c $corners { foreach b $benches { lappend l [list $c $b] } }
    return $l
}

# Smallest margin of a corner over the given rows, relative to the limit;
# a missing figure counts as the worst.
proc prawn::check::worstMargin {specrows f rows} {
    set m {}
    foreach k $rows {
        if {![dict exists $f $k]} { return -Inf }
        lassign [prawn::spec::judge $specrows $k [dict get $f $k]] pass diff
        lappend m [list [rel $diff [prawn::spec::limit $specrows $k]]]
    }
    expr {[llength $m] ? [lindex [worst min $m] 0] : Inf}
}

# The short form's screening without a worst-corner file, from the AC
# bench's figures at each extreme (byCorner: corner -> figures): the
# corner of least margin over the AC rows, and the other corner of least
# GBW margin (the slowest, where settling and slew are tightest).
proc prawn::check::screenPick {specrows byCorner} {
    variable screenRows
    set ranked {}
    dict for {c f} $byCorner { lappend ranked [list [worstMargin $specrows $f $screenRows] $c] }
    set first [lindex [worst min $ranked] 1]
    set slow {}
    dict for {c f} $byCorner {
        if {$c ne $first} { lappend slow [list [worstMargin $specrows $f gbw] $c] }
    }
    list $first [lindex [worst min $slow] 1]
}

# The benches whose lines at a corner are a row's nominal lines.
proc prawn::check::rowBenches {k} {
    variable stageRows
    set l [list [rowBench $k opamp]]
    if {$k in $stageRows} { lappend l [rowBench $k stage] }
    if {$k eq "comp_offset"} { lappend l [rowBench $k instage] }
    return $l
}

# The mirror of a corner across the corner box (mirrorOf).
proc prawn::check::mirror {c} {
    variable mirrorOf
    dict for {i m} $mirrorOf {
        if {[dict exists $m [lindex $c $i]]} { lset c $i [dict get $m [lindex $c $i]] }
    }
    return $c
}

# The pairs that make a short form's plan hold every row at typical and
# at least nWorst distinct other corners, whatever the worst-corner file
# holds: a row the plan holds at fewer takes, with its own bench (the
# cheapest that gives its nominal line), the mirror of each corner the
# file gives it, worst first, then the slow corner and its mirror. The
# mirror sets every parameter that moved the figure to its worst to the
# other end of the box, so it is the corner farthest from the worst one,
# where the figure's other limiting mechanism (fast against slow, hot
# against cold) is largest; two such corners span the box's diagonal.
proc prawn::check::coverPairs {plan worstList run} {
    variable measured; variable seedRows; variable nWorst; variable slowCorner
    set typ [list {*}$prawn::bench::typical 0]
    set added {}
    dict for {k b} $measured {
        if {$k in $seedRows || $b ni $run} continue
        set benches [rowBenches $k]
        set have [lsort -unique [lmap p [concat $plan $added] {
            expr {[lindex $p 1] in $benches && [lindex $p 0] ne $typ ? [lindex $p 0] : [continue]}
        }]]
        set cands {}
        foreach w $worstList {
            lassign $w row kind where
            if {$row eq $k && $kind ne "seed"} { lappend cands [mirror [prawn::bench::parseLabel $where]] }
        }
        lappend cands $slowCorner [mirror $slowCorner]
        foreach c $cands {
            if {[llength $have] >= $nWorst} break
            if {$c eq $typ || $c in $have} continue
            lappend added [list $c $b]
            lappend have $c
        }
    }
    return $added
}

# Main entry. Options: -form short|full, -design DIR (use this sized
# design instead of sizing the target), -out DIR, -corners LABELS (skip
# the screening: run these corners, as labels of an earlier check),
# -extracted DIR (a design folder whose op-amp is the laid-out one's
# extraction, prawn extract: the op-amp's benches run on it too at the
# same nominal corners, its lines labelled "... extracted").
proc prawn::check::run {target args} {
    variable measured; variable seedRows
    set opts [dict merge {-form short -design {} -out {} -corners {} -benches {} -seeds {} -extracted {}} $args]
    set form [dict get $opts -form]
    if {$form ni {short full}} { prawn::util::fail "unknown check form '$form' (short or full)" }
    set t0 [clock milliseconds]
    set t [prawn::size::readTarget $target]
    set specrows [prawn::spec::load [prawn::util::root [dict get $t spec]]]
    set steps [prawn::size::analyse $t]
    set prawn::bench::vdd0 [dict get $t vdd]
    # options and given corners are checked before anything is written
    variable opBenches; variable stBenches; variable stageSeeds; variable stageRows; variable worstFile; variable spurSeeds
    set allBenches [concat $opBenches $stBenches]
    set run [dict get $opts -benches]
    if {$run eq ""} { set run $allBenches }
    foreach b $run {
        if {$b ni $allBenches} { prawn::util::fail "unknown bench '$b' (known: [join $allBenches {, }])" }
    }
    # -seeds N: N Monte Carlo seeds for every bench (0: none)
    set n [dict get $opts -seeds]
    if {$n ne "" && (![string is integer -strict $n] || $n < 0)} { prawn::util::fail "bad seed count '$n'" }
    set given {}
    foreach l [dict get $opts -corners] { lappend given [prawn::bench::parseLabel $l] }
    set ext [dict get $opts -extracted]
    if {$ext ne "" && ![file exists [file join $ext opamp.sp]]} { prawn::util::fail "extracted design folder $ext lacks opamp.sp (run prawn extract)" }
    set base [dict get $opts -out]
    if {$base eq ""} { set base [prawn::util::build check [dict get $t name]] }
    file delete -force [file join $base runs] [file join $base check.json] [file join $base check.txt]
    set design [dict get $opts -design]
    if {$design eq ""} {
        # the same place as bin/prawn design: one sized netlist per target
        set design [prawn::util::build design [dict get $t name]]
        prawn::bench::writeDesign $t $steps $design
    } elseif {![file exists [file join $design opamp.sp]] || ![file exists [file join $design mdac.sp]]} {
        prawn::util::fail "design folder $design lacks opamp.sp or mdac.sp"
    }
    if {"stage.sp" ni [lmap f [glob -nocomplain -directory $design -tails *.sp] {set f}] && [llength [lsearch -all -inline -regexp $run {sgain|fft|spur|kick|compoff}]]} {
        prawn::util::fail "design folder $design lacks stage.sp"
    }

    # corners: a plan of {corner bench} pairs
    set opRun [lmap b $opBenches {expr {$b in $run ? $b : [continue]}}]
    set stRun [lmap b $stBenches {expr {$b in $run ? $b : [continue]}}]
    set typ [list {*}$prawn::bench::typical 0]
    set worstList [readWorst [dict get $t name]]
    set extraSeeds {}
    # the short form's pairs added by the corner rule (coverPairs)
    set added {}
    if {[dict get $opts -corners] ne ""} {
        set plan [pairs $given $run]
        puts "corners given: [join [dict get $opts -corners] {, }]"
    } elseif {$form eq "short" && $worstList ne ""} {
        # typical for every bench, and each row's worst corner of the last
        # full form for the benches that measure that row
        set plan [pairs [list $typ] $run]
        foreach w $worstList {
            lassign $w row kind where b
            if {$kind eq "seed"} { dict lappend extraSeeds $b $where; continue }
            if {$b ni $run} continue
            set p [list [prawn::bench::parseLabel $where] $b]
            if {$p ni $plan} { lappend plan $p }
        }
        # every row at two corners besides typical, whatever the file holds
        set added [coverPairs $plan $worstList $run]
        lappend plan {*}$added
        set nc [llength [lsort -unique [lmap p $plan {lindex $p 0}]]]
        puts "short form: typical and each row's worst corners of the last full form ([prawn::util::root $worstFile])\
 and [llength $added] mirrored (a row at two corners besides typical): $nc corners, [llength $plan] bench runs"
    } elseif {$form eq "short"} {
        set xc [prawn::bench::extremes]
        puts "no worst-corner file for [dict get $t name]: screening [llength $xc] extreme corners with the AC bench"
        runBenches $t $base $design [pairs $xc ac]
        set byCorner {}
        foreach c $xc { dict set byCorner $c [figures $t $base $c ac] }
        lassign [screenPick $specrows $byCorner] first second
        set plan [pairs [list $typ $first $second] $run]
        puts "worst extreme: [prawn::bench::label $first]; slowest other: [prawn::bench::label $second]"
    } else {
        # the stage's transients at typical and every extreme (the full
        # 135 would take hours on two cores)
        set plan [concat [pairs [prawn::bench::allCorners] $opRun] \
            [pairs [linsert [prawn::bench::extremes] 0 $typ] $stRun]]
    }
    set nmc [dict get $prawn::bench::mcSeeds $form]
    # a local copy: -seeds must not change the next run of this process
    set nst [dict get $stageSeeds $form]
    set nsp [dict get $spurSeeds $form]
    if {[dict get $opts -seeds] ne ""} { set nmc [dict get $opts -seeds]; set nst $nmc; set nsp $nmc }
    set opMc [lmap b {ac flip} {expr {$b in $run && $nmc ? $b : [continue]}}]
    set stMc [lmap b {sgain compoff} {expr {$b in $run && $nst ? $b : [continue]}}]
    set spMc [expr {"spur" in $run && $nsp ? "spur" : ""}]
    # seeds 1..n, and a bench's worst seed of the last full form beyond them
    set mcPairs {}
    foreach {benches n} [list $opMc $nmc $stMc $nst $spMc $nsp] {
        foreach b $benches {
            set seeds [lsort -integer -unique [concat [lmap i [lsearch -all [lrepeat $n x] x] {expr {$i+1}}] \
                [expr {$n && [dict exists $extraSeeds $b] ? [dict get $extraSeeds $b] : {}}]]]
            foreach i $seeds { lappend mcPairs [list [list {*}$prawn::bench::typical $i] $b] }
        }
    }
    set mc [lsort -unique [lmap p $mcPairs {expr {[lindex $p 1] in $opMc ? [lindex $p 0] : [continue]}}]]
    set smc [lsort -unique [lmap p $mcPairs {expr {[lindex $p 1] in [concat $stMc $spMc] ? [lindex $p 0] : [continue]}}]]
    set nomCorners [lsort -unique [lmap p $plan {lindex $p 0}]]
    puts "running [llength $plan] bench runs at [llength $nomCorners] corners;\
 Monte Carlo: [join $opMc {, }] over [llength $mc] seeds, [join [concat $stMc $spMc] {, }] over [llength $smc] seeds"
    # the extracted op-amp: its benches at the nominal corners of the plan;
    # the extracted stage (when the folder holds one): the stage benches
    # at those corners too but compoff, which benches the comparators
    # alone, and the stage's Monte Carlo seeds of sgain. Neither takes the
    # short form's mirrored corners: the corner rule is the schematic's;
    # the rows mirrored today (kickback, sndr, spur) keep most of their
    # margin extracted at their worst corners (0.0085 of 0.24 mV, 76.7
    # against 62 dB, -105.5 against -70 dBFS), and their extracted runs
    # would cost 333 CPU s beside the schematic's 289 (README, "The checker")
    set extPairs {}
    set extMc {}
    set extStage [expr {$ext ne "" && [extractedStage $ext]}]
    if {$ext ne ""} {
        set ebase [file join $base extracted]
        file delete -force $ebase
        foreach p $plan {
            lassign $p c b
            if {$p in $added} continue
            if {$b in $opBenches || ($extStage && $b in $stBenches && $b ne "compoff")} {
                lappend extPairs [list $c $b [file normalize $ext] $ebase]
            }
        }
        if {$extStage} {
            variable extSeeds
            set nx [dict get $extSeeds $form]
            if {[dict get $opts -seeds] ne ""} { set nx [dict get $opts -seeds] }
            foreach p $mcPairs {
                if {[lindex $p 1] eq "sgain" && [lindex $p 0 4] <= $nx} { lappend extMc [list {*}$p [file normalize $ext] $ebase] }
            }
            # the comparators' thresholds inside the extracted stage, over
            # the same seeds (the comparators alone: compoff's seeds)
            if {"cth" in $run} {
                for {set i 1} {$i <= $nx} {incr i} {
                    lappend extMc [list [list {*}$prawn::bench::typical $i] cth [file normalize $ext] $ebase]
                }
            }
        }
        puts "extracted [expr {$extStage ? "op-amp and stage" : "op-amp"}] ($ext): [llength $extPairs] bench runs,\
 [llength $extMc] Monte Carlo"
    }
    runBenches $t $base $design [concat $plan $mcPairs $extPairs $extMc] $form

    # rows: {row corner measured ?limit?}; a row's benches that did not
    # run give no line
    set lines {}
    set info {}
    # every figure of every corner as measured (signed), for the views
    # (the behavioural model's parameters) and the datasheet
    set allFigures {}
    foreach c $nomCorners {
        set benches [lmap p $plan {expr {[lindex $p 0] eq $c ? [lindex $p 1] : [continue]}}]
        set f [figures $t $base $c $benches]
        set lab [prawn::bench::label $c]
        dict set allFigures $lab $f
        foreach k {gain_error gain_error_stage} {
            if {![dict exists $f $k] && [dict exists $f ${k}_signed]} { dict set f $k [expr {abs([dict get $f ${k}_signed])}] }
        }
        dict for {k b} $measured {
            if {$k in $seedRows || $b ni $benches} continue
            lappend lines [list $k $lab [expr {[dict exists $f $k] ? [dict get $f $k] : ""}]]
        }
        foreach k $stageRows {
            if {"sgain" ni $benches} continue
            lappend lines [list $k "$lab stage" [expr {[dict exists $f ${k}_stage] ? [dict get $f ${k}_stage] : ""}]]
        }
        # the comparators' thresholds inside the stage
        if {"cth" in $benches} {
            lappend lines [list comp_offset "$lab stage" [expr {[dict exists $f comp_offset_stage] ? [dict get $f comp_offset_stage] : ""}]]
        }
        foreach k {kick_input sfdr enob power noise} {
            if {[dict exists $f $k]} { dict set info $lab $k [dict get $f $k] }
        }
        if {[dict exists $f sndr]} { dict set info $lab sndr [dict get $f sndr] }
    }
    # the extracted op-amp's lines: every op-amp row at each corner
    set extLines {}
    foreach c [lsort -unique [lmap p $extPairs {lindex $p 0}]] {
        set benches [lmap p $extPairs {expr {[lindex $p 0] eq $c ? [lindex $p 1] : [continue]}}]
        set f [figures $t [file join $base extracted] $c $benches]
        if {[dict exists $f gain_error_signed] && ![dict exists $f gain_error]} { dict set f gain_error [expr {abs([dict get $f gain_error_signed])}] }
        set lab [prawn::bench::label $c]
        dict set allFigures "$lab extracted" $f
        dict for {k b} $measured {
            if {$k in $seedRows || $b ni $benches} continue
            lappend lines [list $k "$lab extracted" [expr {[dict exists $f $k] ? [dict get $f $k] : ""}]]
            lappend extLines [list $k $lab]
        }
        foreach k $stageRows {
            if {"sgain" ni $benches} continue
            lappend lines [list $k "$lab stage extracted" [expr {[dict exists $f ${k}_stage] ? [dict get $f ${k}_stage] : ""}]]
            lappend extLines [list $k "$lab stage"]
        }
        if {"cth" in $benches} {
            lappend lines [list comp_offset "$lab stage extracted" [expr {[dict exists $f comp_offset_stage] ? [dict get $f comp_offset_stage] : ""}]]
            lappend extLines [list comp_offset "$lab stage"]
        }
    }
    # the extracted stage's Monte Carlo of its gain and of the
    # comparators' thresholds inside it
    set xres [lmap p $extMc {list [lindex $p 0] [lindex $p 1] [figures $t [file join $base extracted] [lindex $p 0] [list [lindex $p 1]]]}]
    lappend lines {*}[extMcLines $t $xres]
    # Monte Carlo rows, each from its own bench's seeds
    set nseeds [dict create ac 0 flip 0 sgain 0 compoff 0 spur 0]
    # every figure of every seed as measured (signed), for the datasheet's
    # histograms: one entry per seed label, its benches' figures merged
    set seedFigures {}
    set res {}
    foreach p $mcPairs {
        lassign $p c b
        dict incr nseeds $b
        set f [figures $t $base $c [list $b]]
        set slab [prawn::bench::label $c]
        dict set seedFigures $slab [dict merge [expr {[dict exists $seedFigures $slab] ? [dict get $seedFigures $slab] : {}}] $f]
        lappend res [list $c $b $f]
    }
    lappend lines {*}[mcLines $t $res $opMc $stMc $spMc]
    set tlab [prawn::bench::label [list {*}$prawn::bench::typical 0]]

    # the design's reserve for layout parasitics (target keys reserve_ROW,
    # a tightened limit in the row's SI unit): one more line per row, its
    # least-margin line held against the reserve
    lappend lines {*}[reserveLines $t $specrows $lines]

    # judge, print, write
    set order [dict keys $specrows]
    set lines [lsort -command [list apply {{order a b} {
        expr {[lsearch $order [lindex $a 0]] - [lsearch $order [lindex $b 0]]}
    }} $order] $lines]
    set table {}; set nfail 0; set json {}
    # a failing line that spec/unmet.md names is UNMET: shown, not counted
    set unmet [prawn::spec::unmet {} $specrows]
    foreach l $lines {
        lassign $l k lab v lim
        set r [dict get $specrows $k]
        set unit [dict get $r unit]
        # a line may carry its own limit (the redundancy for the largest
        # comparator offset); otherwise the row's
        if {$lim eq ""} { set lim [dict get $r limit] }
        if {$v eq ""} {
            set pass 0; set diff ""
        } else {
            set diff [expr {[dict get $r sense] eq "min" ? $v-$lim : $lim-$v}]
            set pass [expr {$diff >= 0}]
        }
        set um [expr {!$pass && [prawn::spec::listed $unmet $k $lab]}]
        if {!$pass && !$um} { incr nfail }
        lappend table [list $k $lab $v $lim [dict get $r brief_value] $unit $diff $pass [dict get $r sense] $um]
    }
    # the corner rule (spec header) on a whole form's lines: each row
    # that lacks typical or two other corners fails the check
    set whole [expr {[dict get $opts -corners] eq "" && [dict get $opts -benches] eq "" && [dict get $opts -seeds] eq ""}]
    set thin [expr {$whole ? [thinRows $specrows [lmap r $table {lrange $r 0 1}]] : {}}]
    incr nfail [llength $thin]
    set secs [expr {([clock milliseconds]-$t0)/1000.0}]
    set text [formatTable $t $form $table [infoText $t $info $tlab] $secs]
    foreach s $thin { append text "\nFAIL corner rule (typical and $prawn::check::nWorst other corners per row): $s" }
    if {[llength $extLines]} { append text \n [sideBySide $table $extLines] }
    puts $text
    prawn::util::writeAtomic [file join $base check.txt] $text\n
    prawn::util::writeAtomic [file join $base check.json] [jsonTable $t $form $nomCorners [list [dict get $nseeds ac] [dict get $nseeds compoff]] $table $secs $allFigures $seedFigures]\n
    set sum [summary $t $form $table $secs [llength $nomCorners] \
        "[join [lmap b {ac flip sgain compoff spur} {string cat [dict get $nseeds $b] " ($b)"}] {, }]"]
    puts $sum
    prawn::util::writeAtomic [file join $base summary.md] $sum\n
    # a full form over every bench and the default seeds names each row's
    # worst corner for the short forms to come
    if {$form eq "full" && $whole} {
        if {[catch {exec git -C [prawn::util::root] rev-parse --short HEAD} commit]} { set commit unknown }
        writeWorst $t $table $commit
    }
    set nun [llength [lsearch -all -index 9 $table 1]]
    if {$nun} { puts "$nun failing line(s) listed in spec/unmet.md (UNMET)" }
    # the list is true both ways: an entry this run contradicts is named;
    # only a whole form can contradict it (a run restricted to some
    # corners, benches or seeds misses the lines it does not run)
    if {$whole} {
        foreach s [prawn::spec::stale $unmet [lmap r $table {list [lindex $r 0] [lindex $r 1] [lindex $r 7]}]] {
            if {![string match view:* $s]} { puts "spec/unmet.md no longer holds: $s" }
        }
    }
    puts "written: [file join $base check.txt], [file join $base check.json], [file join $base summary.md]"
    return $nfail
}

# The corner rule (spec/stage1.spec's header) on a check's lines, labs:
# {row label} each. Every row of the spec but those held over seeds
# (seedRows) needs nominal schematic lines (a corner label, alone or with
# " stage": no Monte Carlo, reserve or extracted line) at typical and at
# nWorst distinct other corners. Returns "ROW: CORNERS" of each row that
# lacks them.
proc prawn::check::thinRows {specrows labs} {
    variable seedRows; variable nWorst
    set typ [prawn::bench::label [list {*}$prawn::bench::typical 0]]
    set at {}
    foreach l $labs {
        lassign $l k lab
        if {[regexp {^([a-z]{2}/[a-z]{3}/-?\d+C/[\d.]+V)( stage)?$} $lab -> c]} { dict lappend at $k $c }
    }
    set out {}
    foreach k [dict keys $specrows] {
        if {$k in $seedRows} continue
        set cs [expr {[dict exists $at $k] ? [lsort -unique [dict get $at $k]] : {}}]
        if {$typ ni $cs || [llength [lsearch -all -exact -not $cs $typ]] < $nWorst} {
            lappend out "$k: [expr {[llength $cs] ? [join $cs {, }] : {no nominal line}}]"
        }
    }
    return $out
}

# 1 when design folder DIR's stage.sp holds an extracted stage (written by
# prawn::extract::pex), 0 when its stage is the schematic's.
proc prawn::check::extractedStage {dir} {
    set f [file join $dir stage.sp]
    if {![file isfile $f]} { return 0 }
    regexp -line {^\* stage: parasitic extraction by klayout-pex} [prawn::util::slurp $f]
}

# Reserve lines: for every row the target gives a reserve_ROW for, the
# row's line with the least margin to its limit (relative), again as
# "LABEL reserve" against the reserve. Lines with their own limit (the
# largest comparator offset against the redundancy) and lines without a
# result are left out: the limit lines judge those. So are the extracted
# op-amp's lines: the reserve is the schematic's margin for the layout's
# parasitics, which the extracted lines already hold (against the limit).
proc prawn::check::reserveLines {t specrows lines} {
    set items {}
    foreach l $lines {
        lassign $l k lab v lim
        if {$v eq "" || $lim ne "" || ![dict exists $t reserve_$k] || [string match "* extracted" $lab]} continue
        lassign [prawn::spec::judge $specrows $k $v] pass diff
        lappend items [list $k [rel $diff [prawn::spec::limit $specrows $k]] $lab $v]
    }
    set out {}
    dict for {k w} [leastByKey $items] {
        lassign $w rel lab v
        lappend out [list $k "$lab reserve" $v [dict get $t reserve_$k]]
    }
    return $out
}

# The Monte Carlo lines of the schematic's seeds, res: {corner bench
# figures} of each seed's run; opMc, stMc, spMc: the benches run over
# seeds. Each row is held at its worst seed: PSRR at the least, the
# stage's settling and the spur at the largest (a seed without a PSRR or
# spur figure counts as the worst), the comparators at the largest
# |offset|; gain error at |mean|, gain_sigma at sigma.
proc prawn::check::mcLines {t res opMc stMc spMc} {
    set ge {}; set geop {}; set psrr {}; set offs {}; set sset {}; set spurs {}
    set nseeds [dict create ac 0 flip 0 sgain 0 compoff 0 spur 0]
    foreach r $res {
        lassign $r c b f
        set seed [lindex $c 4]
        dict incr nseeds $b
        if {[dict exists $f gain_error_signed]} { lappend geop [dict get $f gain_error_signed] }
        if {$b eq "ac"} {
            foreach k {psrr_dc psrr_10m} {
                dict lappend psrr $k [list [expr {[dict exists $f $k] ? [dict get $f $k] : -Inf}] $seed]
            }
        }
        if {[dict exists $f gain_error_stage_signed]} { lappend ge [dict get $f gain_error_stage_signed] }
        if {[dict exists $f settling_stage]} { lappend sset [list [dict get $f settling_stage] $seed] }
        if {[dict exists $f offsets]} { lappend offs {*}[dict get $f offsets] }
        if {$b eq "spur"} { lappend spurs [list [expr {[dict exists $f spur] ? [dict get $f spur] : Inf}] $seed] }
    }
    set lines {}
    set nmc [dict get $nseeds flip]
    set nst [dict get $nseeds sgain]
    set tlab [prawn::bench::label [list {*}$prawn::bench::typical 0]]
    # gain over seeds: the op-amp's flip-around cycle with ideal bench
    # switches (nmc seeds), and the whole stage (nst)
    if {"flip" in $opMc} { lappend lines {*}[gainLines "$tlab/mc$nmc" $geop $nmc] }
    if {"sgain" in $stMc} {
        lappend lines {*}[gainLines "$tlab/mc$nst stage" $ge $nst]
        # the op-amp's offset drives its outputs open loop while sampling:
        # the settling of each seed, worst one in the table
        lappend lines [settleLine "$tlab/mc$nst stage" "" $sset $nst]
    }
    if {"compoff" in $stMc} {
        lappend lines {*}[offsetLines $t "$tlab/mc[dict get $nseeds compoff]" "" $offs [dict get $nseeds compoff]]
    }
    if {$spMc ne ""} {
        lassign [worst max $spurs] v seed
        lappend lines [list spur "$tlab/mc[dict get $nseeds spur] worst (seed $seed)" [expr {$v == Inf ? "" : $v}]]
    }
    if {"ac" in $opMc} {
        set mclab "$tlab/mc[dict get $nseeds ac]"
        foreach k {psrr_dc psrr_10m} {
            lassign [worst min [dict get $psrr $k]] v seed
            lappend lines [list $k "$mclab worst (seed $seed)" [expr {$v == -Inf ? "" : $v}]]
        }
    }
    return $lines
}

# The extracted stage's Monte Carlo lines, res: {corner bench figures} of
# each seed's run (sgain, cth): gain error at |mean| and sigma, the worst
# seed's settling, the comparators' thresholds' sigma and largest |offset|.
proc prawn::check::extMcLines {t res} {
    set lines {}
    set tl [prawn::bench::label [list {*}$prawn::bench::typical 0]]
    set xg [lmap r $res {expr {[lindex $r 1] eq "sgain" ? $r : [continue]}}]
    if {[llength $xg]} {
        set xge {}; set xset {}
        foreach r $xg {
            lassign $r c b f
            if {[dict exists $f gain_error_stage_signed]} { lappend xge [dict get $f gain_error_stage_signed] }
            if {[dict exists $f settling_stage]} { lappend xset [list [dict get $f settling_stage] [lindex $c 4]] }
        }
        set n [llength $xg]
        foreach l [gainLines "$tl/mc$n stage" $xge $n] {
            lset l 1 "[lindex $l 1] extracted"
            lappend lines $l
        }
        lappend lines [settleLine "$tl/mc$n stage" " extracted" $xset $n]
    }
    set xc [lmap r $res {expr {[lindex $r 1] eq "cth" ? $r : [continue]}}]
    if {[llength $xc]} {
        set xoff {}
        foreach r $xc {
            if {[dict exists [lindex $r 2] offsets_stage]} { lappend xoff {*}[dict get [lindex $r 2] offsets_stage] }
        }
        lappend lines {*}[offsetLines $t "$tl/mc[llength $xc] stage" " extracted" $xoff [llength $xc]]
    }
    return $lines
}

# The worst seed's settling line of the stage over n seeds, from
# {settling seed} pairs (no result unless every seed gave one).
proc prawn::check::settleLine {lab sfx sset n} {
    if {[llength $sset] != $n} { return [list settling "$lab worst$sfx" ""] }
    lassign [worst max $sset] v seed
    list settling "$lab worst (seed $seed)$sfx" $v
}

# The comparators' offset lines over n seeds (two comparators each): sigma,
# and the largest |offset| against the redundancy (vfs_diff/8, its own
# limit); sigma without a result unless every seed gave both.
proc prawn::check::offsetLines {t lab sfx offs n} {
    if {[llength $offs] != 2*$n} { return [list [list comp_offset "$lab sigma (2 comparators)$sfx" ""]] }
    list [list comp_offset "$lab sigma (2 comparators)$sfx" [math::statistics::stdev $offs]] \
        [list comp_offset "$lab largest |offset|$sfx" [largestAbs $offs] [expr {[dict get $t vfs_diff]/8.0}]]
}

# Gain-error lines over Monte Carlo seeds: |mean| and sigma, or no result
# when a seed gave none.
proc prawn::check::gainLines {lab ge n} {
    if {[llength $ge] != $n} {
        return [list [list gain_error "$lab |mean|" ""] [list gain_sigma "$lab sigma" ""]]
    }
    list [list gain_error "$lab |mean|" [expr {abs([math::statistics::mean $ge])}]] \
        [list gain_sigma "$lab sigma" [math::statistics::stdev $ge]]
}

# Schematic and extracted op-amp side by side: one line per row and
# corner, each with its margin to the limit (positive: inside), and the
# extracted line's verdict.
proc prawn::check::sideBySide {table extLines} {
    set byKey {}
    foreach r $table { dict set byKey [list [lindex $r 0] [lindex $r 1]] $r }
    set f "%-13s %-20s %11s %11s %11s %11s %10s %-5s %s"
    set out [list "op-amp rows, schematic and extracted (layout with parasitics):" \
        [format $f row corner schematic margin extracted margin limit unit extracted]]
    foreach e $extLines {
        lassign $e k lab
        if {![dict exists $byKey [list $k $lab]] || ![dict exists $byKey [list $k "$lab extracted"]]} continue
        lassign [dict get $byKey [list $k $lab]] - - vs lim bv unit ds pass sense
        lassign [dict get $byKey [list $k "$lab extracted"]] - - ve - - - de pe - ue
        set s [expr {$sense eq "min" ? ">=" : "<="}]
        lappend out [format $f $k $lab [fmt $vs $unit] [fmt $ds $unit] [fmt $ve $unit] [fmt $de $unit] "$s[fmt $lim $unit]" $unit \
            [expr {$pe ? "pass" : ($ue ? "UNMET" : "FAIL")}]]
    }
    join $out \n
}

proc prawn::check::fmt {v unit} {
    if {$v eq ""} { return "no result" }
    format %.4g [prawn::spec::display $v $unit]
}

# Figures beside the table, not rows of the spec: the disturbance at the
# comparator input, SFDR, ENOB, and the stage's power against the paper's
# bound with the converter FOM it projects.
proc prawn::check::infoText {t info tlab} {
    set out {}
    dict for {lab d} $info {
        set parts {}
        if {[dict exists $d kick_input]} { lappend parts [format "kickback at the comparator input %.3g mV" [expr {[dict get $d kick_input]*1e3}]] }
        if {[dict exists $d sfdr]} { lappend parts [format "SFDR %.1f dB, ENOB %.2f (stage alone, noise-free transient)" [dict get $d sfdr] [dict get $d enob]] }
        if {[llength $parts]} { lappend out "$lab: [join $parts {; }]" }
    }
    if {[dict exists $info $tlab power] && [dict exists $info $tlab sndr] && [dict exists $info $tlab noise]} {
        set x [projection $t [dict get $info $tlab]]
        lappend out [format "power at %s: stage %.3g mW (op-amp, CMFB, bias, comparators, logic, bootstraps; clock drivers are the bench's), P/fs = %.3g pJ against (P/fs)min = 4kT*SNR = %.3g pJ (SNR %.1f dB from the noise row), %.0fx the bound" \
            $tlab [expr {[dict get $x power]*1e3}] [expr {[dict get $x pfs]*1e12}] [expr {[dict get $x pfsmin]*1e12}] [dict get $x snr] [dict get $x ratio]]
        lappend out [format "projected converter: SNDR %.1f dB (stage distortion + thermal noise + %d-bit quantization), ENOB %.2f, power %.3g mW (back end %.1fx the stage), FOM = P/(fs 2^ENOB) = %.3g fJ/conversion-step" \
            [dict get $x sndr] [dict get $t bits] [dict get $x enob] [expr {[dict get $x ptot]*1e3}] [dict get $t backend_power_factor] [expr {[dict get $x fom]*1e15}]]
    }
    join $out \n
}

# The stage's power against the paper's bound and the converter it
# projects, from one corner's figures d (power, sndr: the FFT's; noise:
# the noise row): a dict power (W), pfs (J), pfsmin = 4kT*SNR (J), snr
# (dB, from the noise row), ratio (P/fs over the bound), sndr (dB: the
# stage's distortion, its thermal noise and an ideal N-bit quantizer),
# enob, ptot (W: the back end drawing backend_power_factor times the
# stage), fom (J per conversion step, P/(fs 2^ENOB)).
proc prawn::check::projection {t d} {
    set p [dict get $d power]
    set fs [dict get $t fs]
    set kT [prawn::eqn::kT 300.0]
    set psig [expr {([dict get $t vfs_diff]/2.0)**2/2}]
    set lsb [expr {[dict get $t vfs_diff]/2.0**[dict get $t bits]}]
    set pn [expr {$psig*10**(-[dict get $d sndr]/10.0) + [dict get $d noise]**2 + $lsb*$lsb/12}]
    set sndr [expr {10*log10($psig/$pn)}]
    set enob [expr {($sndr-1.76)/6.02}]
    set snr [expr {$psig/([dict get $d noise]**2)}]
    set pmin [expr {4*$kT*$snr}]
    set ptot [expr {$p*(1+[dict get $t backend_power_factor])}]
    dict create power $p pfs [expr {$p/$fs}] pfsmin $pmin snr [expr {10*log10($snr)}] ratio [expr {$p/$fs/$pmin}] \
        sndr $sndr enob $enob ptot $ptot fom [expr {$ptot/($fs*2**$enob)}]
}

proc prawn::check::formatTable {t form table info secs} {
    set out [list "PRAWN check: [dict get $t name], $form form, [format %.0f $secs] s" \
        [format "%-13s %-32s %10s %10s %8s %-6s %10s  %s" row corner measured limit brief unit margin result]]
    set nfail 0; set nun 0
    foreach row $table {
        lassign $row k lab v lim bv unit diff pass sense um
        set s [expr {$sense eq "min" ? ">=" : "<="}]
        set bf [expr {$bv eq "-" ? "-" : [fmt $bv $unit]}]
        if {!$pass && !$um} { incr nfail }
        if {$um} { incr nun }
        lappend out [format "%-13s %-32s %10s %10s %8s %-6s %10s  %s" $k $lab [fmt $v $unit] "$s[fmt $lim $unit]" \
            $bf $unit [expr {$diff eq "" ? "-" : [fmt $diff $unit]}] [expr {$pass ? "pass" : ($um ? "UNMET" : "FAIL")}]]
    }
    lappend out "[llength $table] figures, $nfail failing, $nun unmet (listed in spec/unmet.md)"
    if {$info ne ""} { lappend out $info }
    join $out \n
}

# figures: every figure of every nominal corner ({LABEL {KEY VALUE ...}
# ...}, a value may be a list); seeds: the same of every Monte Carlo seed,
# written as seed_figures (a key readers before it ignore).
proc prawn::check::jsonTable {t form corners nmc table secs {figures {}} {seeds {}}} {
    set rows {}
    foreach row $table {
        lassign $row k lab v lim bv unit diff pass sense um
        lappend rows [json::write object row [json::write string $k] corner [json::write string $lab] \
            measured [expr {$v eq "" ? "null" : $v}] limit $lim sense [json::write string $sense] \
            brief [expr {$bv eq "-" ? "null" : $bv}] unit [json::write string $unit] \
            margin [expr {$diff eq "" ? "null" : $diff}] pass [expr {$pass ? "true" : "false"}] \
            unmet [expr {$um ? "true" : "false"}]]
    }
    set cl {}
    foreach c $corners { lappend cl [json::write string [prawn::bench::label $c]] }
    json::write object target [json::write string [dict get $t name]] form [json::write string $form] \
        seconds $secs corners [json::write array {*}$cl] mc_seeds [lindex $nmc 0] \
        stage_mc_seeds [lindex $nmc 1] rows [json::write array {*}$rows] \
        figures [jsonFigures $figures] seed_figures [jsonFigures $seeds]
}

# {LABEL {KEY VALUES ...} ...} as a JSON object of objects of arrays.
proc prawn::check::jsonFigures {figures} {
    json::write object {*}[dict map {lab f} $figures {
        json::write object {*}[dict map {k v} $f {
            json::write array {*}[lmap x $v {prawn::check::jsonNumber $x}]
        }]
    }]
}

# A number as JSON: null when it is none (Inf, NaN, text).
proc prawn::check::jsonNumber {x} {
    expr {[string is double -strict $x] && ![regexp -nocase {inf|nan} $x] ? $x : "null"}
}

# One line per row: its worst corner (least margin), how many of its
# figures pass; a Markdown table short enough to commit as a report.
proc prawn::check::summary {t form table secs ncorners nmc} {
    set items {}; set count {}
    foreach row $table {
        lassign $row k lab v lim bv unit diff pass sense
        dict incr count $k
        if {$pass} { dict lappend passed $k 1 }
        lappend items [list $k [rel $diff $lim] $row]
    }
    set worst [leastByKey $items]
    set out [list "PRAWN check summary: [dict get $t name], $form form, $ncorners corners, Monte Carlo seeds: $nmc, [format %.0f $secs] s" "" \
        "| row | worst corner | measured | limit | brief | margin | figures passing |" \
        "|---|---|---|---|---|---|---|"]
    dict for {k w} $worst {
        lassign [lindex $w 1] k lab v lim bv unit diff pass sense
        set s [expr {$sense eq "min" ? ">=" : "<="}]
        set np [expr {[info exists passed] && [dict exists $passed $k] ? [llength [dict get $passed $k]] : 0}]
        lappend out [format "| %s | %s | %s %s | %s %s | %s | %s | %d of %d |" $k $lab [fmt $v $unit] $unit \
            "$s[fmt $lim $unit]" $unit [expr {$bv eq "-" ? "-" : "[fmt $bv $unit] $unit"}] \
            [expr {$diff eq "" ? "-" : "[fmt $diff $unit] $unit"}] $np [dict get $count $k]]
    }
    join $out \n
}
