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
        current      cmfb
        output_swing ac
        cm_output    cmfb
    }
    # rows whose bench comes with the whole stage (release 0.2, part 2)
    variable later {comp_offset kickback sndr spur}
    # the AC bench alone screens the extremes for the short form
    variable screenRows {noise dc_gain phase_margin gbw output_swing psrr_dc psrr_10m}
}

# Figures of one corner from its bench directories.
proc prawn::check::figures {t base c benchList} {
    set f {}
    foreach b $benchList {
        set dir [benchDir $base $c $b]
        set r [prawn::bench::readResults $dir]
        switch -- $b {
            ac {
                foreach k {dc_gain phase_margin gbw psrr_dc psrr_10m} {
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
                foreach k {settling slew_rate} {
                    if {[dict exists $r $k]} { dict set f $k [dict get $r $k] }
                }
            }
            flip {
                if {[dict exists $r gain_error]} { dict set f gain_error_signed [dict get $r gain_error] }
            }
            cmfb {
                foreach k {cm_output current} {
                    if {[dict exists $r $k]} { dict set f $k [dict get $r $k] }
                }
            }
        }
    }
    return $f
}

proc prawn::check::benchDir {base c b} {
    file join $base runs [string map {/ _} [prawn::bench::label $c]] $b
}

proc prawn::check::runBenches {t base design corners benchList} {
    set jobs {}
    foreach c $corners {
        foreach b $benchList {
            set dir [benchDir $base $c $b]
            set deck [prawn::bench::deck $t $b $c $design $dir]
            lappend jobs [list "$b [prawn::bench::label $c]" $dir $deck]
        }
    }
    prawn::tables::runJobs $jobs
}

# Smallest margin of a corner over the given rows, relative to the limit;
# a missing figure counts as the worst.
proc prawn::check::worstMargin {specrows f rows} {
    set w Inf
    foreach k $rows {
        if {![dict exists $f $k]} { return -Inf }
        lassign [prawn::spec::judge $specrows $k [dict get $f $k]] pass diff
        set w [expr {min($w, $diff/abs([prawn::spec::limit $specrows $k]))}]
    }
    return $w
}

# Main entry. Options: -form short|full, -design DIR (use this sized
# design instead of sizing the target), -out DIR, -corners LABELS (skip
# the screening: run these corners, as labels of an earlier check).
proc prawn::check::run {target args} {
    variable measured; variable later; variable screenRows
    set opts [dict merge {-form short -design {} -out {} -corners {}} $args]
    set form [dict get $opts -form]
    if {$form ni {short full}} { prawn::util::fail "unknown check form '$form' (short or full)" }
    set t0 [clock milliseconds]
    set t [prawn::size::readTarget $target]
    set specrows [prawn::spec::load [prawn::util::root [dict get $t spec]]]
    set steps [prawn::size::analyse $t]
    set prawn::bench::vdd0 [dict get $t vdd]
    # given corners are checked before anything is written
    set given {}
    foreach l [dict get $opts -corners] { lappend given [prawn::bench::parseLabel $l] }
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
    set allBenches [dict keys $prawn::bench::benches]

    # corners
    if {[dict get $opts -corners] ne ""} {
        set corners $given
        puts "corners given: [join [dict get $opts -corners] {, }]"
    } elseif {$form eq "short"} {
        set ext [prawn::bench::extremes]
        puts "screening [llength $ext] extreme corners with the AC bench"
        runBenches $t $base $design $ext ac
        set ranked {}
        foreach c $ext {
            lappend ranked [list [worstMargin $specrows [figures $t $base $c ac] $screenRows] $c]
        }
        # the worst corner over every AC row, and the slowest (least GBW)
        # other corner, where settling and slew are tightest
        set ranked [lsort -real -index 0 $ranked]
        set first [lindex $ranked 0 1]
        set slow {}
        foreach c $ext {
            if {$c eq $first} continue
            lappend slow [list [worstMargin $specrows [figures $t $base $c ac] gbw] $c]
        }
        set second [lindex [lsort -real -index 0 $slow] 0 1]
        set corners [list [list {*}$prawn::bench::typical 0] $first $second]
        puts "worst extreme: [prawn::bench::label $first]; slowest other: [prawn::bench::label $second]"
    } else {
        set corners [prawn::bench::allCorners]
    }
    set nmc [dict get $prawn::bench::mcSeeds $form]
    set mc [prawn::bench::mcCorners $nmc]
    puts "running [llength $allBenches] benches at [llength $corners] corners and ac, flip over $nmc Monte Carlo seeds"
    runBenches $t $base $design $corners $allBenches
    runBenches $t $base $design $mc {ac flip}

    # rows: {row corner measured}
    set lines {}
    foreach c $corners {
        set f [figures $t $base $c $allBenches]
        if {[dict exists $f gain_error_signed]} { dict set f gain_error [expr {abs([dict get $f gain_error_signed])}] }
        dict for {k b} $measured {
            if {$k eq "gain_sigma"} continue
            lappend lines [list $k [prawn::bench::label $c] [expr {[dict exists $f $k] ? [dict get $f $k] : ""}]]
        }
    }
    # Monte Carlo rows
    set ge {}; set worst {}
    foreach c $mc {
        set f [figures $t $base $c {ac flip}]
        if {[dict exists $f gain_error_signed]} { lappend ge [dict get $f gain_error_signed] }
        foreach k {psrr_dc psrr_10m} {
            set v [expr {[dict exists $f $k] ? [dict get $f $k] : -Inf}]
            if {![dict exists $worst $k] || $v < [lindex [dict get $worst $k] 0]} {
                dict set worst $k [list $v [lindex $c 4]]
            }
        }
    }
    set mclab "[prawn::bench::label [list {*}$prawn::bench::typical 0]]/mc$nmc"
    if {[llength $ge] == $nmc} {
        lappend lines [list gain_error "$mclab |mean|" [expr {abs([math::statistics::mean $ge])}]]
        lappend lines [list gain_sigma "$mclab sigma" [math::statistics::stdev $ge]]
    } else {
        lappend lines [list gain_error "$mclab |mean|" ""] [list gain_sigma "$mclab sigma" ""]
    }
    foreach k {psrr_dc psrr_10m} {
        lassign [dict get $worst $k] v seed
        lappend lines [list $k "$mclab worst (seed $seed)" [expr {$v == -Inf ? "" : $v}]]
    }

    # judge, print, write
    set order [dict keys $specrows]
    set lines [lsort -command [list apply {{order a b} {
        expr {[lsearch $order [lindex $a 0]] - [lsearch $order [lindex $b 0]]}
    }} $order] $lines]
    set table {}; set nfail 0; set json {}
    foreach l $lines {
        lassign $l k lab v
        set r [dict get $specrows $k]
        set unit [dict get $r unit]
        if {$v eq ""} {
            set pass 0; set diff ""
        } else {
            lassign [prawn::spec::judge $specrows $k $v] pass diff
        }
        if {!$pass} { incr nfail }
        lappend table [list $k $lab $v [dict get $r limit] [dict get $r brief_value] $unit $diff $pass [dict get $r sense]]
    }
    set secs [expr {([clock milliseconds]-$t0)/1000.0}]
    set text [formatTable $t $form $table $later $secs]
    puts $text
    prawn::util::writeAtomic [file join $base check.txt] $text\n
    prawn::util::writeAtomic [file join $base check.json] [jsonTable $t $form $corners $nmc $table $secs]\n
    set sum [summary $t $form $table $secs [llength $corners] $nmc]
    puts $sum
    prawn::util::writeAtomic [file join $base summary.md] $sum\n
    puts "written: [file join $base check.txt], [file join $base check.json], [file join $base summary.md]"
    return $nfail
}

proc prawn::check::fmt {v unit} {
    if {$v eq ""} { return "no result" }
    format %.4g [prawn::spec::display $v $unit]
}

proc prawn::check::formatTable {t form table later secs} {
    set out [list "PRAWN check: [dict get $t name], $form form, [format %.0f $secs] s" \
        [format "%-13s %-32s %10s %10s %8s %-6s %10s  %s" row corner measured limit brief unit margin result]]
    set nfail 0
    foreach row $table {
        lassign $row k lab v lim bv unit diff pass sense
        set s [expr {$sense eq "min" ? ">=" : "<="}]
        set bf [expr {$bv eq "-" ? "-" : [fmt $bv $unit]}]
        if {!$pass} { incr nfail }
        lappend out [format "%-13s %-32s %10s %10s %8s %-6s %10s  %s" $k $lab [fmt $v $unit] "$s[fmt $lim $unit]" \
            $bf $unit [expr {$diff eq "" ? "-" : [fmt $diff $unit]}] [expr {$pass ? "pass" : "FAIL"}]]
    }
    lappend out "[llength $table] figures, $nfail failing"
    lappend out "not benched in this release (whole stage, release 0.2 part 2): [join $later {, }]"
    join $out \n
}

proc prawn::check::jsonTable {t form corners nmc table secs} {
    set rows {}
    foreach row $table {
        lassign $row k lab v lim bv unit diff pass sense
        lappend rows [json::write object row [json::write string $k] corner [json::write string $lab] \
            measured [expr {$v eq "" ? "null" : $v}] limit $lim sense [json::write string $sense] \
            brief [expr {$bv eq "-" ? "null" : $bv}] unit [json::write string $unit] \
            margin [expr {$diff eq "" ? "null" : $diff}] pass [expr {$pass ? "true" : "false"}]]
    }
    set cl {}
    foreach c $corners { lappend cl [json::write string [prawn::bench::label $c]] }
    json::write object target [json::write string [dict get $t name]] form [json::write string $form] \
        seconds $secs corners [json::write array {*}$cl] mc_seeds $nmc rows [json::write array {*}$rows]
}

# One line per row: its worst corner (least margin), how many of its
# figures pass; a Markdown table short enough to commit as a report.
proc prawn::check::summary {t form table secs ncorners nmc} {
    set worst {}; set count {}
    foreach row $table {
        lassign $row k lab v lim bv unit diff pass sense
        dict incr count $k
        if {$pass} { dict lappend passed $k 1 }
        set rel [expr {$diff eq "" ? -Inf : $diff/abs($lim)}]
        if {![dict exists $worst $k] || $rel < [lindex [dict get $worst $k] 0]} {
            dict set worst $k [list $rel $row]
        }
    }
    set out [list "PRAWN check summary: [dict get $t name], $form form, $ncorners corners, $nmc Monte Carlo seeds, [format %.0f $secs] s" "" \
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
