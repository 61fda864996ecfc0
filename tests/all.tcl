# Runs every tests/*.test in its own tclsh and sums the counts.
# The last line reads "N passed, N failed" for CI; exit status 1 on any
# failure. Tests are never skipped: a skipped test counts as a failure.
# Before it, a table of each file's wall-clock time and the CPU seconds of
# its tool runs, so that a landing that slows the suite shows where.
#
# The committed design's sign-off (layout, DRC, LVS, extraction) and then
# its short check (schematic and extracted op-amp) run once, in a folder
# the whole run shares (common.tcl: sharedSignoff, shortCheck), in the
# background from the start. Test files run two at a time (the shared run
# taking one of the two slots while it lasts), each file's output printed
# whole when it ends, so that one file's single long simulation overlaps
# another's instead of leaving a core idle. A file that reads the shared
# check (it calls shortCheck) starts when the check has ended, one that
# reads only the sign-off (sharedSignoff) when the sign-off has ended,
# the others at once.
set here [file dirname [file normalize [info script]]]
# the same default as the Makefile: the kit where this machine keeps it
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
package require fileutil
set env(PRAWN_SHARED) [file join [fileutil::tempdir] prawn-shared-[pid]]
file mkdir $env(PRAWN_SHARED)
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]
# the long files first, so that the short ones fill the other slot
set first {stage.test worst.test opamp_layout.test signoff.test check.test extract.test layout.test views.test caparray.test datasheet.test}
set files [lsort -command [list apply {{first a b} {
    set ia [lsearch $first [file tail $a]]; set ib [lsearch $first [file tail $b]]
    if {$ia < 0} { set ia 99 }
    if {$ib < 0} { set ib 99 }
    expr {$ia != $ib ? $ia - $ib : [string compare $a $b]}
}} $first] [glob -nocomplain -directory $here $pattern]]
set slots [expr {[info exists env(PRAWN_SUITE_FILES)] ? $env(PRAWN_SUITE_FILES) : 2}]
set passed 0; set failed 0; set skipped 0; set broken {}; set times {}
set t0 [clock milliseconds]

# the shared run, streamed (it prints each step, bench and corner as it
# ends); "ready" holds what it has finished: signoff, then check
puts "== the committed design's sign-off and short check (shared by the test files), in the background"; flush stdout
set script [file join $env(PRAWN_SHARED) shared.tcl]
fileutil::writeFile $script "source [list [file join $here common.tcl]]
lassign \[sharedSignoff\] rc
puts \"== shared sign-off exit code \$rc\"
flush stdout
lassign \[shortCheck\] rc
puts \"== shared short check exit code \$rc\"
"
set env(PRAWN_CPULOG) [file join $env(PRAWN_SHARED) cpu-shared.txt]
set ready {}
set sharedTs [clock milliseconds]
set sharedCh [open |[list [info nameofexecutable] $script 2>@1] r]
fconfigure $sharedCh -blocking 0 -buffering line
proc sharedLine {} {
    global sharedCh ready running sharedTs sharedEnd
    while {[gets $sharedCh line] >= 0} {
        puts "  (shared) $line"
        if {[string match "== shared sign-off exit code*" $line]} { lappend ready signoff }
    }
    flush stdout
    if {[eof $sharedCh]} {
        fconfigure $sharedCh -blocking 1
        catch {close $sharedCh}
        lappend ready signoff check
        set sharedEnd [expr {([clock milliseconds]-$sharedTs)/1000.0}]
    }
    # wakes the scheduler below
    incr running 0
}
fileevent $sharedCh readable sharedLine

# What a test file waits for: the shared check, the shared sign-off, or
# nothing.
proc needs {f} {
    set text [fileutil::cat $f]
    if {[string match *shortCheck* $text]} { return check }
    if {[string match *sharedSignoff* $text]} { return signoff }
    return ""
}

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
set queue [lmap f $files {list $f [needs $f]}]
while {[llength $queue] || $running || "check" ni $ready} {
    # the shared run holds one slot while it lasts
    set free [expr {$slots - ("check" ni $ready) - $running}]
    while {$free > 0} {
        # the first file in the queue whose shared result is there
        set pick -1
        set j 0
        foreach q $queue {
            if {[lindex $q 1] eq "" || [lindex $q 1] in $ready} { set pick $j; break }
            incr j
        }
        if {$pick < 0} break
        set f [lindex $queue $pick 0]
        set queue [lreplace $queue $pick $pick]
        # every tool run of this file adds its CPU seconds here (prawn::sim)
        set env(PRAWN_CPULOG) [file join $env(PRAWN_SHARED) cpu-[file tail $f].txt]
        set ch [open |[list [info nameofexecutable] $f 2>@1] r]
        fconfigure $ch -blocking 0
        set out($ch) ""
        incr running
        fileevent $ch readable [list finish $ch $f [clock milliseconds]]
        incr free -1
    }
    vwait running
}
unset env(PRAWN_CPULOG)
set shared [list "(shared run)" $sharedEnd [file join $env(PRAWN_SHARED) cpu-shared.txt] "-"]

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
