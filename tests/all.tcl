# Runs every tests/*.test in its own tclsh and sums the counts.
# The last line reads "N passed, N failed" for CI; exit status 1 on any
# failure. Tests are never skipped: a skipped test counts as a failure.
# Before it, a table of each file's wall-clock time and the CPU seconds of
# its tool runs, so that a landing that slows the suite shows where.
#
# The committed design's short check runs first, once, in a folder the
# whole run shares (common.tcl, shortCheck); then the test files run two
# at a time, each file's output printed whole when it ends, so that one
# file's single long simulation overlaps another's instead of leaving a
# core idle.
set here [file dirname [file normalize [info script]]]
# the same default as the Makefile: the kit where this machine keeps it
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
package require fileutil
set env(PRAWN_SHARED) [file join [fileutil::tempdir] prawn-shared-[pid]]
file mkdir $env(PRAWN_SHARED)
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]
# the long files first, so that the short ones fill the other slot
set first {stage.test opamp_layout.test signoff.test check.test views.test extract.test datasheet.test}
set files [lsort -command [list apply {{first a b} {
    set ia [lsearch $first [file tail $a]]; set ib [lsearch $first [file tail $b]]
    if {$ia < 0} { set ia 99 }
    if {$ib < 0} { set ib 99 }
    expr {$ia != $ib ? $ia - $ib : [string compare $a $b]}
}} $first] [glob -nocomplain -directory $here $pattern]]
set slots [expr {[info exists env(PRAWN_SUITE_FILES)] ? $env(PRAWN_SUITE_FILES) : 2}]
set passed 0; set failed 0; set skipped 0; set broken {}; set times {}
set t0 [clock milliseconds]

# the shared short check, streamed (it prints each bench as it ends)
puts "== the committed design's short check (shared by the test files)"; flush stdout
set script [file join $env(PRAWN_SHARED) shared.tcl]
fileutil::writeFile $script "source [list [file join $here common.tcl]]\nlassign \[shortCheck\] rc\nputs \"short check exit code \$rc\"\n"
set env(PRAWN_CPULOG) [file join $env(PRAWN_SHARED) cpu-shared.txt]
set ts [clock milliseconds]
set ch [open |[list [info nameofexecutable] $script 2>@1] r]
while {[gets $ch line] >= 0} { puts $line; flush stdout }
catch {close $ch}
set shared [list "(short check)" [expr {([clock milliseconds]-$ts)/1000.0}] $env(PRAWN_CPULOG) "-"]

# one test file has ended: print its output, count it
proc finish {ch f tf} {
    global passed failed skipped broken times out running
    append out($ch) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set bad [catch {close $ch}]
    puts "== [file tail $f]"; puts -nonewline $out($ch); flush stdout
    set seen 0; set counts "-"
    foreach line [split $out($ch) \n] {
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> t p s fl]} {
            incr passed $p; incr skipped $s; incr failed $fl; set seen 1
            set counts "$t tests, $fl failed"
        }
    }
    unset out($ch)
    if {!$seen} { incr failed; lappend broken [file tail $f] }
    lappend times [list [file tail $f] [expr {([clock milliseconds]-$tf)/1000.0}] [file join $::env(PRAWN_SHARED) cpu-[file tail $f].txt] $counts]
    incr running -1
}

set running 0
set queue $files
while {[llength $queue] || $running} {
    while {[llength $queue] && $running < $slots} {
        set queue [lassign $queue f]
        # every tool run of this file adds its CPU seconds here (prawn::sim)
        set env(PRAWN_CPULOG) [file join $env(PRAWN_SHARED) cpu-[file tail $f].txt]
        set ch [open |[list [info nameofexecutable] $f 2>@1] r]
        fconfigure $ch -blocking 0
        set out($ch) ""
        incr running
        fileevent $ch readable [list finish $ch $f [clock milliseconds]]
    }
    vwait running
}
unset env(PRAWN_CPULOG)

if {[llength $broken]} { puts "test files that did not report: $broken" }
puts "\ntime per test file: wall clock (two files run at once), and CPU seconds of its tool runs (ngspice, ...):"
set ctot 0.0; set rtot 0
foreach r [linsert $times 0 $shared] {
    lassign $r f s log c
    set cpu 0.0; set runs 0
    if {[file exists $log]} {
        foreach l [split [string trim [fileutil::cat $log]] \n] { set cpu [expr {$cpu+[lindex $l 1]}]; incr runs }
    }
    puts [format "  %-16s %7.0f s  %5.1f min   cpu %7.0f s in %4d runs   %s" $f $s [expr {$s/60}] $cpu $runs $c]
    set ctot [expr {$ctot+$cpu}]; incr rtot $runs
}
file delete -force $env(PRAWN_SHARED)
set total [expr {([clock milliseconds]-$t0)/1000.0}]
puts [format "  %-16s %7.0f s  %5.1f min   cpu %7.0f s in %4d runs" total $total [expr {$total/60}] $ctot $rtot]
if {$skipped} {
    puts "$skipped test(s) skipped: tests are never skipped, each counts as a failure"
    incr failed $skipped
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
