# One job runner for every external tool run: ngspice benches and the
# characterization, xschem netlisting, OpenVAF, Magic, KLayout,
# klayout-pex and gnuplot (the datasheet's plots). Every job goes through runJobs: progress on stdout, exit
# status, a log beside its deck.
namespace eval prawn::sim {
    # tool  log file  environment  command line (@DECK@: the job's deck,
    # see deckWord, for kpex the GDS; @ARGS@: the job's own extra words;
    # @KPEX@: kpexExe). The kit's .spiceinit reads PDK;
    # this ngspice is built with OpenMP, whose spinning threads make two
    # runs sharing two cores 50x slower, so waiting threads must sleep.
    variable tools {
        ngspice {log ngspice.log env {PDK=ihp-sg13g2 OMP_WAIT_POLICY=passive} argv {ngspice -b @DECK@ @ARGS@}}
        magic   {log magic.log   env {PDK=ihp-sg13g2} argv {magic -dnull -noconsole -rcfile @MAGICRC@ @DECK@ @ARGS@}}
        klayout {log klayout.log env {PDK=ihp-sg13g2} argv {@PYTHON@ @DECK@ @ARGS@}}
        openvaf {log openvaf.log env {} argv {openvaf @DECK@ @ARGS@}}
        xschem  {log xschem.log  env {PDK=ihp-sg13g2} argv {xschem -n -s -q -x --rcfile @XSCHEMRC@ -o . @DECK@ @ARGS@}}
        kpex    {log kpex.log    env {PDK=ihp-sg13g2 KPEX_KLAYOUT_EXE=klayout} argv {@KPEX@ extract --gds @DECK@ @ARGS@}}
        gnuplot {log gnuplot.log env {} argv {gnuplot @DECK@}}
    }
    variable pending 0
    variable lastDone {}
    # CPU seconds of the tool runs of this process, per tool (every run,
    # one at a time or in a batch: the run record's tools' CPU)
    variable seconds
    array set seconds {}
}

# Parallel slots: PRAWN_JOBS, else the machine's cores.
proc prawn::sim::ncores {} {
    if {[info exists ::env(PRAWN_JOBS)]} { return $::env(PRAWN_JOBS) }
    if {![catch {exec nproc} n]} { return $n }
    return 2
}

# Environment words (NAME=VALUE) of a tool's runs.
proc prawn::sim::env {{tool ngspice}} {
    variable tools
    if {![dict exists $tools $tool]} { prawn::util::fail "unknown tool '$tool' (known: [join [dict keys $tools] {, }])" }
    dict get $tools $tool env
}

# klayout-pex's command in its venv, where scripts/deps.sh installs it:
# PRAWN_KPEX_VENV, else the user's cache (kept out of the repository).
proc prawn::sim::kpexVenv {} {
    if {[info exists ::env(PRAWN_KPEX_VENV)]} { return $::env(PRAWN_KPEX_VENV) }
    set cache [expr {[info exists ::env(XDG_CACHE_HOME)] ? $::env(XDG_CACHE_HOME) : [file join $::env(HOME) .cache]}]
    file join $cache prawn kpex-venv
}
proc prawn::sim::kpexExe {} { file join [kpexVenv] bin kpex }

proc prawn::sim::kitFile {args} {
    file join $::env(PDK_ROOT) ihp-sg13g2 {*}$args
}

# The kit's .spiceinit beside an ngspice deck in dir.
proc prawn::sim::spiceinit {dir} {
    file mkdir $dir
    file copy -force [kitFile libs.tech ngspice .spiceinit] [file join $dir .spiceinit]
}

# The deck as the tool is given it from the job's folder: its name when it
# lies there (or is given relative), else its absolute path (a script of
# the kit, run where it lies).
proc prawn::sim::deckWord {dir deck} {
    if {[file pathtype $deck] ne "absolute" || [file dirname [file normalize $deck]] eq [file normalize $dir]} {
        return [file tail $deck]
    }
    return $deck
}

# Shell command of one job: run in dir, output to the tool's log, and the
# exit status printed last.
proc prawn::sim::command {dir deck tool extra} {
    variable tools
    if {![dict exists $tools $tool]} { prawn::util::fail "unknown tool '$tool' (known: [join [dict keys $tools] {, }])" }
    set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set rc [kitFile libs.tech magic ihp-sg13g2.magicrc]
    set words {}
    foreach w [dict get $tools $tool argv] {
        switch -- $w {
            @DECK@ { lappend words [deckWord $dir $deck] }
            @ARGS@ { lappend words {*}$extra }
            @MAGICRC@ { lappend words $rc }
            @XSCHEMRC@ { lappend words [kitFile libs.tech xschem xschemrc] }
            @PYTHON@ { lappend words $py }
            @KPEX@ { lappend words [kpexExe] }
            default { lappend words $w }
        }
    }
    set log [dict get $tools $tool log]
    set envw [join [lmap e [env $tool] {string cat [list $e]}] " "]
    # /usr/bin/time keeps the run's CPU seconds beside its log: wall time
    # says little on a shared machine, CPU time what a run costs
    return "cd [list $dir] && env $envw /usr/bin/time -f '%e %U %S' -o $tool.time [join [lmap w $words {list $w}] { }] > $log 2>&1; echo \$?"
}

# Run a list of jobs, ncores at a time: each {label dir deck ?tool? ?args?}
# (tool ngspice unless given). Prints [done/total] label done|FAILED (seconds) as
# each ends; returns the labels of the jobs whose tool exited non-zero.
proc prawn::sim::runJobs {jobs} {
    variable pending; variable seconds
    set pending 0
    set queue $jobs
    set done 0; set total [llength $jobs]; set failed {}
    set max [ncores]
    while {[llength $queue] || $pending} {
        while {[llength $queue] && $pending < $max} {
            set queue [lassign $queue job]
            lassign $job label dir deck tool extra
            if {$tool eq ""} { set tool ngspice }
            # the shell stays on the pipe and prints the tool's exit
            # status: the pipe reaches eof when the run has ended, so any
            # finished job frees its slot (with exec, eof came at once and
            # the blocking close waited for the jobs in launch order)
            set ch [open |[list sh -c [command $dir $deck $tool $extra]] r]
            fconfigure $ch -blocking 0
            incr pending
            fileevent $ch readable [list prawn::sim::jobDone $ch $label $dir $tool [clock milliseconds]]
        }
        vwait prawn::sim::pending
        variable lastDone
        incr done
        lassign $lastDone label ok secs cpu
        if {!$ok} { lappend failed $label }
        puts [format "  \[%2d/%2d\] %s %s (%.1f s, cpu %.1f s)" $done $total $label [expr {$ok ? "done" : "FAILED"}] $secs $cpu]
        flush stdout
    }
    return $failed
}

proc prawn::sim::jobDone {ch label dir tool t0} {
    variable pending; variable lastDone; variable out; variable seconds
    append out($ch) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set ok [expr {![catch {close $ch}] && [string trim $out($ch)] eq "0"}]
    unset out($ch)
    set secs [expr {([clock milliseconds]-$t0)/1000.0}]
    set cpu [cpuSeconds $dir $tool]
    set lastDone [list $label $ok $secs $cpu]
    incr pending -1
}

# CPU seconds (user + system) of the last run of a tool in dir; also added
# to seconds(TOOL) and to the file PRAWN_CPULOG names (the suite's time
# table reads it). Called once a run.
proc prawn::sim::cpuSeconds {dir tool} {
    variable seconds
    set f [file join $dir $tool.time]
    set cpu 0.0
    if {[file exists $f]} {
        # the last line: /usr/bin/time puts a note before it when the run failed
        set l [lindex [split [string trim [prawn::util::slurp $f]] \n] end]
        if {[llength $l] == 3 && [string is double -strict [lindex $l 1]]} { set cpu [expr {[lindex $l 1]+[lindex $l 2]}] }
    }
    if {![info exists seconds($tool)]} { set seconds($tool) 0.0 }
    set seconds($tool) [expr {$seconds($tool) + $cpu}]
    if {[info exists ::env(PRAWN_CPULOG)]} {
        set ch [open $::env(PRAWN_CPULOG) a]
        puts $ch "$tool $cpu"
        close $ch
    }
    return $cpu
}

# One job, waited for; returns 1 when the tool exited 0. An ngspice run
# is quiet (a single short deck, such as a characterization point); the
# layout tools' runs (Magic, KLayout, kpex: up to minutes each in a
# sign-off) print one progress line when they end.
proc prawn::sim::run {dir deck {tool ngspice} {extra {}}} {
    set t0 [clock milliseconds]
    set out [exec sh -c [command $dir $deck $tool $extra]]
    set cpu [cpuSeconds $dir $tool]
    set ok [expr {[string trim $out] eq "0"}]
    if {$tool ne "ngspice"} {
        puts [format "  %s %s in %s %s (%.1f s, cpu %.1f s)" $tool [file tail $deck] \
            [file join {*}[lrange [file split $dir] end-1 end]] [expr {$ok ? "done" : "FAILED"}] \
            [expr {([clock milliseconds]-$t0)/1000.0}] $cpu]
        flush stdout
    }
    return $ok
}

# The log of a tool's run in dir.
proc prawn::sim::log {dir {tool ngspice}} {
    variable tools
    file join $dir [dict get $tools $tool log]
}
