# The job runner of every external tool run (prawn::sim).
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require fileutil

# The job runner frees a slot when any job ends, and reports a run whose
# ngspice exits non-zero (a deck with a bad value that quits with 1). Two slots: one slow transient and two quick ones; the
# quick ones must finish first. (Planted: with the old runner, whose pipe
# closed at once and whose blocking close waited in launch order, the
# slow job was reported first.)
test sim-jobs-1 {runJobs: jobs end in their own order, a failing deck is reported} -setup {
    set d [fileutil::maketempdir]
    set jobs {}
    foreach {name stop} {slow 1m quick1 1u quick2 1u} {
        file mkdir [file join $d $name]
        fileutil::writeFile [file join $d $name run.sp] "* $name\nv1 a 0 sin(0 1 1meg)\nr1 a b 1k\nc1 b 0 1n\n.control\ntran 1n $stop\n.endc\n.end\n"
        lappend jobs [list $name [file join $d $name] run.sp]
    }
    file mkdir [file join $d bad]
    fileutil::writeFile [file join $d bad run.sp] "* bad\nv1 a 0 1\nr1 a 0 nosuchvalue\n.control\nop\nquit 1\n.endc\n.end\n"
    lappend jobs [list bad [file join $d bad] run.sp]
    set keep [expr {[info exists ::env(PRAWN_JOBS)] ? $::env(PRAWN_JOBS) : ""}]
    set ::env(PRAWN_JOBS) 2
} -body {
    set failed [prawn::sim::runJobs $jobs]
} -cleanup {
    if {$keep eq ""} { unset ::env(PRAWN_JOBS) } else { set ::env(PRAWN_JOBS) $keep }
    file delete -force $d
} -match regexp -output {quick1 done.*quick2 done.*slow done} -result {^bad$}

test sim-tool-1 {an unknown tool is a one-line error} -body {
    list [catch {prawn::sim::runJobs [list [list x /tmp run.sp nosuch]]} e] $e
} -result {1 {unknown tool 'nosuch' (known: ngspice, magic, klayout, openvaf, xschem, kpex, gnuplot)}}

cleanupTests
