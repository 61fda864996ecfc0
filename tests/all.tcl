# Runs every tests/*.test in its own tclsh and sums the counts.
# The last line reads "N passed, N failed" for CI; exit status 1 on any failure.
set here [file dirname [file normalize [info script]]]
# the same default as the Makefile: the kit where this machine keeps it
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]
set passed 0; set failed 0; set skipped 0; set broken {}
foreach f [lsort [glob -nocomplain -directory $here $pattern]] {
    puts "== [file tail $f]"; flush stdout
    set chan [open |[list [info nameofexecutable] $f 2>@1] r]
    set seen 0
    while {[gets $chan line] >= 0} {
        puts $line; flush stdout
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> t p s fl]} {
            incr passed $p; incr skipped $s; incr failed $fl; set seen 1
        }
    }
    if {[catch {close $chan}] && !$seen} { incr failed; lappend broken [file tail $f] }
    if {!$seen && [file tail $f] ni $broken} { incr failed; lappend broken [file tail $f] }
}
if {[llength $broken]} { puts "test files that did not report: $broken" }
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
