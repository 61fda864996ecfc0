# The main job's run record (prawn::timing, issue 30): make stage opens it,
# every prawn command adds its wall and tools' CPU time while PRAWN_TIMES
# names it, and its report is what the README's run times are held to
# (readme-time-2). Hand-made records and one real command run (prawn
# spec, well under a second).
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require fileutil

set dir [file join $::env(PRAWN_BUILD) timing]
file mkdir $dir
set prawn [list [info nameofexecutable] [file join $::prawnroot bin prawn]]

# By hand: a record that began 600 s before its report; the report gives
# the whole run from that start and each step as recorded, and read
# gives them back (the step by its first word).
test timing-record-1 {a record's report: the whole run from its start, each step's wall time and tools' CPU; read gives them back} -body {
    set rec [file join $dir rec1.tsv]
    fileutil::writeFile $rec [join [list "begin\t[expr {[clock milliseconds] - 600000}]" "date\t2026-12-17 10:00" \
        "commit\tabc1234" "cores\t8" "jobs\t8" "processor\tTest CPU" "load\t0.05" \
        "step\tsignoff targets/x.tcl\t577.4\t560.0" "step\tcheck targets/x.tcl\t360.0\t2400.0"] \n]\n
    set md [prawn::timing::report $rec [file join $dir rec1.md]]
    set r [prawn::timing::read $md]
    list [dict get $r date] [dict get $r commit] [dict get $r cores] [expr {abs([dict get $r total] - 600) <= 1}] [dict get $r steps] \
        [regexp {\| signoff targets/x.tcl \| 577 s \(9.6 min\) \| 560 s \|} [fileutil::cat $md]]
} -result {2026-12-17 abc1234 8 1 {signoff 577 check 360} 1}

test timing-record-2 {a real command adds its step while PRAWN_TIMES names the record, and nothing when it names none} -body {
    set rec [file join $dir rec2.tsv]
    exec {*}$prawn times begin $rec
    set env(PRAWN_TIMES) $rec
    exec {*}$prawn spec
    unset env(PRAWN_TIMES)
    exec {*}$prawn spec
    set r [prawn::timing::parse $rec]
    list [llength [dict get $r steps]] [lindex [dict get $r steps] 0 0] [regexp {^\d{4}-\d\d-\d\d \d\d:\d\d$} [dict get $r date]] \
        [expr {[dict get $r cores] >= 1}]
} -result {1 spec 1 1}

# The tools' CPU of a step is prawn::sim::seconds: every run adds to it,
# one at a time (prawn::sim::run, as the sign-off runs its tools) or in a
# batch (runJobs, as the check runs its benches). Planted before this
# test: only batches added, and a sign-off's 500 CPU s read as 4.
test timing-cpu-1 {every tool run adds its CPU seconds to prawn::sim::seconds, one run at a time as well as in a batch} -body {
    array unset prawn::sim::seconds
    set ops [file join $dir ops.txt]
    fileutil::writeFile $ops "text 8/25 0 0 x\n"
    set py [file join $::prawnroot lib prawn gdsedit.py]
    file mkdir [file join $dir one] [file join $dir two]
    prawn::sim::run [file join $dir one] $py klayout [list new:c [file join $dir one.gds] $ops]
    set one [expr {[info exists prawn::sim::seconds(klayout)] ? $prawn::sim::seconds(klayout) : -1}]
    prawn::sim::runJobs [list [list two [file join $dir two] $py klayout [list new:c [file join $dir two.gds] $ops]]]
    set two $prawn::sim::seconds(klayout)
    list [expr {$one > 0}] [expr {$two > $one}]
} -result {1 1}

test timing-input-1 {bad input: a record without its start, a report that is not one, a missing record, a wrong usage: one line each, no report left} -body {
    set rec [file join $dir rec3.tsv]
    fileutil::writeFile $rec "date\t2026-12-17 10:00\ncommit\tabc1234\n"
    set out [file join $dir rec3.md]
    set r [list [catch {prawn::timing::report $rec $out} e] $e [file exists $out]]
    fileutil::writeFile [file join $dir not.md] "# something else\n"
    lappend r [catch {prawn::timing::read [file join $dir not.md]} e] [string match "*not.md is no run-time report" $e]
    lappend r [catch {prawn::timing::parse [file join $dir none.tsv]} e] [string match "no run record *none.tsv (make stage writes it)" $e]
    lappend r [catch {exec {*}$prawn times report $rec} e] $e
} -result {1 {run record *rec3.tsv has no begin line} 0 1 1 1 1 1 {prawn: usage: prawn times begin FILE | prawn times report FILE OUT}} -match glob

cleanupTests
