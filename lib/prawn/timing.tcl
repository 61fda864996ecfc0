# The record of a run of the main job (`make stage`): when and where it
# ran, and each step's wall time and its tools' CPU time, so that the
# README's run times are those of a run, with its date and commit
# (issue 30). The Makefile opens the record (begin), bin/prawn appends
# each command it runs while PRAWN_TIMES names the record (step), and the
# Makefile's last step writes the report (report). read gives a report's
# figures back to the test that holds the README to them.
namespace eval prawn::timing {}

# Opens the record FILE: date, commit, cores, simulation jobs (PRAWN_JOBS
# or the cores), processor, load at start.
proc prawn::timing::begin {file} {
    set cpu ""
    catch {
        foreach l [split [prawn::util::slurp /proc/cpuinfo] \n] {
            if {[regexp {^model name\s*:\s*(.*)$} $l -> cpu]} break
        }
    }
    set load ""
    catch { set load [lindex [prawn::util::slurp /proc/loadavg] 0] }
    set lines [list "begin\t[clock milliseconds]" \
        "date\t[clock format [clock seconds] -format {%Y-%m-%d %H:%M} -timezone :UTC]" \
        "commit\t[prawn::opamplayout::commitOf]" "cores\t[expr {[catch {exec nproc} n] ? "?" : $n}]" \
        "jobs\t[prawn::sim::ncores]" "processor\t$cpu" "load\t$load"]
    prawn::util::writeAtomic $file [join $lines \n]\n
}

# One step of the record: its name, wall seconds, its tools' CPU seconds.
proc prawn::timing::step {file name wall cpu} {
    if {![file exists $file]} return
    set f [open $file a]
    puts $f [format "step\t%s\t%.1f\t%.1f" $name $wall $cpu]
    close $f
}

# The record read: dict begin date commit cores processor load steps
# {{NAME WALL CPU} ...}.
proc prawn::timing::parse {file} {
    if {![file readable $file]} { prawn::util::fail "no run record $file (make stage writes it)" }
    set r [dict create steps {}]
    foreach l [split [string trim [prawn::util::slurp $file]] \n] {
        set w [split $l \t]
        if {[lindex $w 0] eq "step"} { dict lappend r steps [lrange $w 1 3]; continue }
        dict set r [lindex $w 0] [lindex $w 1]
    }
    foreach k {begin date commit cores jobs processor load} {
        if {![dict exists $r $k]} { prawn::util::fail "run record $file has no $k line" }
    }
    return $r
}

# The report of the record FILE, the run ended now, written to OUT:
# Markdown with the whole run's wall time and each step's.
proc prawn::timing::report {file out} {
    set r [parse $file]
    set total [expr {([clock milliseconds] - [dict get $r begin])/1000.0}]
    set L [list "# The main job's run time (`make stage`)" "" \
        "Run [dict get $r date] UTC at commit [dict get $r commit] on [dict get $r cores] cores\
        ([dict get $r processor]; [dict get $r jobs] simulation jobs at a time), load average [dict get $r load] at its start." "" \
        [format "Whole run: %.0f s wall (%.1f min), from the first step to the datasheet (the installs and tables before it not counted)." $total [expr {$total/60.0}]] "" \
        "| step | wall | tools' CPU |" "|---|---|---|"]
    foreach s [dict get $r steps] {
        lassign $s n w c
        lappend L [format "| %s | %.0f s (%.1f min) | %.0f s |" $n $w [expr {$w/60.0}] $c]
    }
    prawn::util::writeAtomic $out [join $L \n]\n
    return $out
}

# A report's figures: dict date commit cores total {STEP WALL ...}
# (seconds). STEP is the step's first word (signoff, check, ...).
proc prawn::timing::read {md} {
    set t [prawn::util::slurp $md]
    if {![regexp {Run (\S+) \S+ UTC at commit (.+?) on (\d+) cores} $t -> date commit cores]
        || ![regexp {Whole run: (\d+) s wall} $t -> total]} {
        prawn::util::fail "$md is no run-time report"
    }
    set steps {}
    foreach {- n w} [regexp -all -inline -line {^\| (\S+)[^|]* \| (\d+) s \(} $t] { dict set steps $n $w }
    dict create date $date commit $commit cores $cores total $total steps $steps
}
