# The specification table: every row of the brief, revisions marked, and a
# loader that refuses a silently changed limit.
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require fileutil

set rows [prawn::spec::load [prawn::spec::default]]

test spec-brief-1 {every row of the brief's table is there, with the brief's own figure} -body {
    # The brief's figures, typed from ../shared/refs/brief.md (inputs, not results).
    set brief {noise 0.2e-3 dc_gain 66 phase_margin 60 gbw 150e6 settling 0.5
               gain_error 1e-3 psrr_dc 50 psrr_10m 30 current 600e-6 comp_offset 20e-3}
    set bad {}
    dict for {k v} $brief {
        if {![dict exists $rows $k]} { lappend bad missing:$k; continue }
        if {[dict get $rows $k brief_value] != $v} { lappend bad brief:$k }
    }
    set bad
} -result {}

test spec-review-1 {every row is discussed in spec/REVIEW.md} -body {
    set txt [fileutil::cat [prawn::util::root spec REVIEW.md]]
    lmap k [dict keys $rows] { if {[string first "`$k`" $txt] < 0} { set k } else continue }
} -result {}

test spec-revised-1 {the rows that differ from the brief are exactly the revised ones} -body {
    set rev {}
    dict for {k r} $rows {
        if {[dict get $r brief_value] ne "-" && [dict get $r brief_value] != [dict get $r limit]} { lappend rev $k }
    }
    set rev
} -result {dc_gain}

test spec-judge-1 {judge: a min row passes above its limit, a max row below} -body {
    list [prawn::spec::judge $rows phase_margin 65] [prawn::spec::judge $rows phase_margin 55] \
         [lindex [prawn::spec::judge $rows current 500e-6] 0] [lindex [prawn::spec::judge $rows current 700e-6] 0]
} -result {{1 5} {0 -5} 1 0}

test spec-fault-1 {planted fault: a limit changed without being marked revised is refused} -body {
    # the noise limit moved to 0.3 mV while the row still says confirmed
    set f [variant spec/stage1.spec unmarked_change.spec {{limit      0.2e-3} {limit      0.3e-3}}]
    catch {prawn::spec::load $f} msg
    set msg
} -match glob -result {*row 'noise' differs from the brief but is not marked revised*}

test spec-report-1 {the printed table carries the brief's figure beside the one in force} -body {
    set line [lsearch -inline [split [prawn::spec::report $rows] \n] dc_gain*]
    regexp {>=\s+72\s+66\s+dB\s+revised} $line
} -result 1

cleanupTests
