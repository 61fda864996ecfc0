# The command-line front end: exact forms other tools depend on, and clean
# one-line errors with nothing half-written.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set prawnbin [file join $::prawnroot bin prawn]
proc run {args} {
    set rc [catch {exec [info nameofexecutable] $::prawnbin {*}$args 2>@1} out opts]
    if {$rc} {
        set code [lindex [dict get $opts -errorcode] 2]
        return [list $code [regsub {\nchild process exited abnormally$} $out {}]]
    }
    list 0 $out
}
package require fileutil
set tmpbuild $env(PRAWN_BUILD)

test cli-lookup-1 {prawn lookup nmos tt 0.2 gmid=15 ft prints one number equal to the library's} -body {
    lassign [run lookup nmos tt 0.2 gmid=15 ft] rc out
    list $rc [expr {abs($out/[prawn::tables::lookup nmos tt 0.2 gmid 15 ft]-1) < 1e-5}] [llength [split $out \n]]
} -result {0 1 1}

test cli-lookup-2 {vds= and every quantity} -body {
    set r {}
    foreach q {ft gmgds idw vgs vth gmid} {
        lassign [run lookup pmos ff 0.3 gmid=12 $q vds=0.9] rc out
        lappend r [expr {$rc == 0 && [string is double -strict $out]}]
    }
    set r
} -result {1 1 1 1 1 1}

test cli-lookup-3 {gmid lookup returns the asked gm/ID} -body {
    lassign [run lookup nmos ss 1 gmid=18 gmid] rc out
    expr {abs($out-18) < 1e-6}
} -result 1

test cli-error-1 {unknown corner: one line, exit 1} -body {
    run lookup nmos zz 0.2 gmid=15 ft
} -result {1 {prawn: unknown corner 'zz' (tables have: tt, ff, ss)}}

test cli-error-3 {missing kit: one line naming the missing file, exit 1} -body {
    set keep [array get env PDK_ROOT]
    set env(PDK_ROOT) /nonexistent
    set r [run char]
    unset env(PDK_ROOT)
    array set env $keep
    list [lindex $r 0] [string match {prawn: kit not found: /nonexistent/*cornerMOSlv.lib is missing} [lindex $r 1]]
} -result {1 1}

test cli-error-2 {unknown command} -body {
    lindex [run frobnicate] 0
} -result 1

test cli-help-1 {help lists the subcommands} -body {
    lassign [run --help] rc out
    list $rc [regexp {char.*lookup.*gmidmax.*paper.*size.*spec} $out]
} -result {0 1}

test cli-size-1 {size writes a JSON result under build/size} -body {
    lassign [run size [file join $::prawnroot targets adc10b20m.tcl]] rc out
    package require json
    set d [json::json2dict [fileutil::cat [file join $tmpbuild size adc10b20m.json]]]
    list $rc [dict get $d target bits] [expr {[dict get $d steps csum value] > 0}] [regexp {Cs\+Cf per side} $out]
} -result {0 10 1 1}

# 2 GS/s needs f_T = 100 GHz, beyond the kit (and a non-overlap that fits)
variant targets/adc10b20m.tcl impossible_fs.tcl {
    {^fs .*} {fs 2e9} {^name .*} {name impossible_fs} {^t_nonoverlap .*} {t_nonoverlap 1e-11}}
# the noise row at a tenth of the brief: 100x the capacitor, beyond 600 uA
set tight [variant spec/stage1.spec tight_noise.spec {
    {limit      0.2e-3} {limit      0.02e-3} {status     confirmed} {status     revised}}]
variant targets/adc10b20m.tcl impossible_noise.tcl [list {^name .*} {name impossible_noise} {^spec .*} "spec $tight"]
file copy -force [file join $::prawnroot tests cases malformed.tcl] [file join $::prawnroot tests cases odd.tcl] \
    [file join $env(PRAWN_BUILD) cases]

foreach {n case pattern} {
    2 impossible_fs    {prawn: impossible target: fs=2e+09 Hz needs f_T = 50 fs*}
    3 impossible_noise {prawn: impossible target: the noise target 2e-05 V rms needs*budget*}
    4 malformed        {prawn: malformed target *'bits' = 'ten'*}
    5 odd              {prawn: malformed target *key value*}
} {
    test cli-size-$n "bad target $case: one-line error, exit 1, no output left" -body {
        set name [string map {malformed adc10b20m_bad odd broken} $case]
        lassign [run size [file join $env(PRAWN_BUILD) cases $case.tcl]] rc out
        list $rc [llength [split $out \n]] [string match $pattern $out] \
            [file exists [file join $tmpbuild size $name.json]]
    } -result {1 1 1 0}
}

test cli-paper-1 {paper prints every relation, the two E_Q,in examples as compared} -body {
    lassign [run paper] rc out
    list $rc [regexp -all {\(tested\)} $out] [regexp -all {\(compared\)} $out]
} -result {0 6 2}

test cli-gmidmax-1 {gmidmax reports all devices, corners and temperatures} -body {
    lassign [run gmidmax] rc out
    list $rc [llength [lsearch -all -regexp [split $out \n] {^(nmos|pmos) }]]
} -result {0 18}

test cli-check-1 {prawn check: unknown form, option or corner is one line, exit 1, nothing written} -body {
    set r {}
    foreach args {{-form medium} {-fast 1} {-corners zz/typ/27C/1.20V} {-benches fft2} {-seeds -3}} {
        lappend r [run check [file join $::prawnroot targets adc10b20m.tcl] {*}$args]
    }
    lappend r [file exists [file join $tmpbuild check]]
} -result {{1 {prawn: unknown check form 'medium' (short or full)}} {1 {prawn: unknown option '-fast' (-form, -design, -corners, -benches, -seeds or -extracted)}} {1 {prawn: unknown MOS corner 'zz' (known: tt, ff, ss, sf, fs)}} {1 {prawn: unknown bench 'fft2' (known: ac, settle, flip, sgain, fft, spur, kick, compoff, cth)}} {1 {prawn: bad seed count '-3'}} 0}

test cli-design-1 {prawn design writes the sized netlists with every parameter the topologies use} -body {
    set dir [file join $tmpbuild dsn]
    lassign [run design [file join $::prawnroot targets adc10b20m.tcl] $dir] rc out
    set r [list $rc]
    # every {name} each topology refers to is defined in a written .param
    # line (the stage also uses the MDAC capacitors of mdac.sp)
    foreach {f extra} {opamp.sp {} stage.sp mdac.sp} {
        set net [fileutil::cat [file join $dir $f]]
        set defs $net
        foreach e $extra { append defs \n [fileutil::cat [file join $dir $e]] }
        set missing {}
        foreach {- name} [regexp -all -inline {\{([a-z][a-z0-9_]*)\}} $net] {
            if {![regexp -line "^\\.param (.* )?$name=" $defs]} { lappend missing $name }
        }
        lappend r [lsort -unique $missing]
    }
    lappend r [file exists [file join $dir mdac.sp]]
} -result {0 {} {} 1}

cleanupTests
