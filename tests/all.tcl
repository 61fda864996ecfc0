# Runs every tests/*.test in its own tclsh and sums the counts.
# The last line reads "N passed, N failed" for CI; exit status 1 on any
# failure. Tests are never skipped: a skipped test counts as a failure.
# Before it, a table of each file's wall-clock time, so that a landing
# that slows the suite shows where.
set here [file dirname [file normalize [info script]]]
# the same default as the Makefile: the kit where this machine keeps it
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
# one scratch folder for the whole run: the committed design's short
# check runs once in it and every test file that reads its figures shares
# it (common.tcl, shortCheck)
package require fileutil
set env(PRAWN_SHARED) [file join [fileutil::tempdir] prawn-shared-[pid]]
file mkdir $env(PRAWN_SHARED)
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]
set passed 0; set failed 0; set skipped 0; set broken {}; set times {}
set t0 [clock milliseconds]
foreach f [lsort [glob -nocomplain -directory $here $pattern]] {
    puts "== [file tail $f]"; flush stdout
    set tf [clock milliseconds]
    # every tool run of this file adds its CPU seconds here (prawn::sim)
    set env(PRAWN_CPULOG) [file join $env(PRAWN_SHARED) cpu-[file tail $f].txt]
    set chan [open |[list [info nameofexecutable] $f 2>@1] r]
    set seen 0; set counts "-"
    while {[gets $chan line] >= 0} {
        puts $line; flush stdout
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> t p s fl]} {
            incr passed $p; incr skipped $s; incr failed $fl; set seen 1
            set counts "$t tests, $fl failed"
        }
    }
    if {[catch {close $chan}] && !$seen} { incr failed; lappend broken [file tail $f] }
    if {!$seen && [file tail $f] ni $broken} { incr failed; lappend broken [file tail $f] }
    set cpu 0.0; set runs 0
    if {[file exists $env(PRAWN_CPULOG)]} {
        foreach l [split [string trim [fileutil::cat $env(PRAWN_CPULOG)]] \n] { set cpu [expr {$cpu+[lindex $l 1]}]; incr runs }
    }
    lappend times [list [file tail $f] [expr {([clock milliseconds]-$tf)/1000.0}] $cpu $runs $counts]
}
unset env(PRAWN_CPULOG)
file delete -force $env(PRAWN_SHARED)
if {[llength $broken]} { puts "test files that did not report: $broken" }
puts "\ntime per test file: wall clock, and CPU seconds of its tool runs (ngspice, ...):"
set ctot 0.0; set rtot 0
foreach r $times {
    lassign $r f s cpu runs c
    puts [format "  %-16s %7.0f s  %5.1f min   cpu %7.0f s in %4d runs   %s" $f $s [expr {$s/60}] $cpu $runs $c]
    set ctot [expr {$ctot+$cpu}]; incr rtot $runs
}
set total [expr {([clock milliseconds]-$t0)/1000.0}]
puts [format "  %-16s %7.0f s  %5.1f min   cpu %7.0f s in %4d runs" total $total [expr {$total/60}] $ctot $rtot]
if {$skipped} {
    puts "$skipped test(s) skipped: tests are never skipped, each counts as a failure"
    incr failed $skipped
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
