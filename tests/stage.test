# The whole stage: clock phases, the FFT arithmetic against hand analysis,
# switch and comparator sizing, and planted faults in the stage's own rows
# (comparator offset, kickback, switch, supply spur), each of which the
# check must catch.
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require fileutil
package require json

set target [file join $::prawnroot targets adc10b20m.tcl]
set t [prawn::size::readTarget $target]
set steps [prawn::size::analyse $t]

# High intervals of a PWL clock line, as {rise fall} pairs at mid-swing.
proc highs {text node vdd} {
    if {![regexp -line "^v$node $node 0 pwl\\((.*)\\)\$" $text -> pts]} { error "no clock $node" }
    set iv {}; set prev {}; set up {}
    foreach {tm v} $pts {
        if {$prev ne ""} {
            lassign $prev t0 v0
            if {$v0 < $vdd/2 && $v >= $vdd/2} { set up [expr {($t0+$tm)/2}] }
            if {$v0 >= $vdd/2 && $v < $vdd/2} { lappend iv [list $up [expr {($t0+$tm)/2}]]; set up "" }
        }
        if {$prev eq "" && $v >= $vdd/2} { set up 0 }
        set prev [list $tm $v]
    }
    return $iv
}

test stage-clock-1 {clock phases: p1 and p2 never overlap, p1e opens first, the comparators latch after it and reset before the next sampling} -body {
    set c [prawn::stage::clocks $t 1.2 [list 24e-9 24e-9 100e-9 24e-9]]
    set txt [dict get $c text]
    set p1 [highs $txt p1 1.2]; set p2 [highs $txt p2 1.2]; set p1e [highs $txt p1e 1.2]; set pc [highs $txt pc 1.2]
    set ok {}
    # non-overlap: every p2 interval lies between two p1 intervals, >= 0.9 ns apart
    foreach a $p2 {
        foreach b $p1 {
            lassign $a r2 f2; lassign $b r1 f1
            if {$f1 <= $r2} { lappend ok [expr {$r2-$f1 >= 0.9e-9}] } elseif {$r1 >= $f2} { lappend ok [expr {$r1-$f2 >= 0.9e-9}] } else { lappend ok 0 }
        }
    }
    # p1e falls 0.5 ns before p1; pc rises after p1e falls (compDelay)
    # and falls after the amplify phase, before the next sampling phase
    foreach e $p1e b $p1 { lappend ok [expr {abs(([lindex $b 1]-[lindex $e 1]) - 0.5e-9) < 1e-12}] }
    foreach q $pc e [lrange $p1e 0 end-1] a $p2 b [lrange $p1 1 end] {
        lappend ok [expr {[lindex $q 0] > [lindex $e 1]+0.3e-9 && [lindex $q 1] > [lindex $a 1] && [lindex $q 1] < [lindex $b 0]}]
    }
    # the long third amplify phase: 100 ns
    lappend ok [expr {abs([lindex $p2 2 1]-[lindex $p2 2 0]-100e-9) < 1e-12}]
    list [lsort -unique $ok] [llength $p2] [llength $p1]
} -result {1 4 5}

# A quantized coherent sine: N-bit quantization gives 6.02 N + 1.76 dB.
proc sine {n cyc a {bits {}} {h3 0}} {
    set pi [expr {acos(-1)}]
    set x {}
    for {set i 0} {$i < $n} {incr i} {
        set v [expr {$a*sin(2*$pi*$cyc*$i/$n + 0.3) + $h3*$a*sin(3*(2*$pi*$cyc*$i/$n + 0.3))}]
        if {$bits ne ""} { set q [expr {1.0/2**$bits}]; set v [expr {$q*round($v/$q)}] }
        lappend x $v
    }
    return $x
}

test stage-fft-1 {coherent FFT: a 10-bit quantized full-scale sine gives 61.96 dB, a -60 dBc third harmonic gives 60 dB SFDR} -body {
    # full scale +-0.5 V on a 1 V range: LSB = 1/1024; SNDR = 6.02*10+1.76
    # = 61.96 dB within the spread of one record (+-0.5 dB at 1024 points)
    lassign [prawn::meas::toneFigures [prawn::meas::spectrum [sine 1024 127 0.5 10]] 127] sndr sfdr enob
    # a third harmonic 1e-3 of the tone (no quantization): SFDR = SNDR = 60 dB
    lassign [prawn::meas::toneFigures [prawn::meas::spectrum [sine 256 29 0.5 {} 1e-3]] 29] s2 f2
    # full scale itself is 0 dBFS
    set fs [prawn::meas::dbfs [prawn::meas::spectrum [sine 64 7 0.5]] 7 1.0]
    list [expr {abs($sndr-61.96) < 0.5}] [expr {abs($enob-10) < 0.1}] [format %.2f $f2] [format %.2f $s2] [format %.2f $fs]
} -result {1 1 60.00 60.00 0.00}

test stage-fft-2 {planted fault: a window-free FFT off a coherent bin leaks, and the SNDR shows it} -body {
    # 7.5 cycles in 64 points is not coherent: the tone leaks across bins
    set pi [expr {acos(-1)}]
    set x [lmap i [lsearch -all [lrepeat 64 x] x] {expr {0.5*sin(2*$pi*7.5*$i/64)}}]
    lassign [prawn::meas::toneFigures [prawn::meas::spectrum $x] 7] sndr
    expr {$sndr < 20}
} -result 1

test stage-decode-1 {reconstruction: vin = (residue + d Vref)/2 with d from the two comparator outputs} -body {
    # residues 0.2 at d = +1, 0.2 at d = 0, -0.3 at d = -1, Vref = 0.5:
    # inputs 0.35, 0.1, -0.4
    set r {r0 0.2 dr0 2.4 r1 0.2 dr1 1.2 r2 -0.3 dr2 0.0}
    lmap v [prawn::stage::reconstruct $r r 3 0.5 1.2] { format %.3f $v }
} -result {0.350 0.100 -0.400}

lassign [prawn::stage::sizes $t $steps] sp sst
proc sv {k} { prawn::size::value $::sst $k }

test stage-size-1 {comparator input devices from the kit's Pelgrom coefficient, by hand} -body {
    # sigma aimed = 20 mV/3 = 6.667 mV; four input devices: sigma^2 =
    # 4 A^2/(W L) with A = 3.9 mV um: W L = 4*3.9^2/6.667^2 = 1.369 um2;
    # L = 0.5 um: W = 2.74 um, rounded up to whole 2 um fingers: 4 um
    list [format %.3f [sv comp_wl]] [format %.2f [expr {[dict get $sp w_ci]*1e6}]] [dict get $sp ng_ci]
} -result {1.369 4.00 2}

test stage-size-2 {input switch: the transmission gate is refused for linearity, the bootstrapped switch is sized from its spread} -body {
    # width = pi fs Cs A dR/(LSB/4) with fs = 20 MHz, Cs from the sizing,
    # A = 0.25 V per side and dR the measured spread for 1 um
    set cs [prawn::size::value $steps cs]
    set lsb [expr {1.0/1024}]
    set w [expr {acos(-1)*20e6*$cs*0.25*[sv sw_dr_bs]/($lsb/4)}]
    list [sv sw_kind] [expr {[sv w_tg_need] > 50}] [expr {abs([sv w_bs_need]/$w-1) < 1e-9}] \
        [expr {[sv w_si] >= [sv w_bs_need] && [sv w_si] < [sv w_bs_need] + 2}]
} -result {1 1 1 1}

# ---- planted faults in the stage's own rows. Each runs the benches of
# the rows concerned at the typical corner on a copy of the sized design
# and returns the failing rows; the nominal design passes the same rows in
# the short check (check.test, check-short-1).
# the committed design as the suite's short check wrote it (shared)
set nominal [lindex [shortCheck] 3]
set typ tt/typ/27C/1.20V

proc plantStage {name edits opts {file stage.sp}} {
    set dir [file join $::env(PRAWN_BUILD) sfault-$name]
    file delete -force $dir
    file mkdir $dir
    file copy -force $::nominal [file join $dir design]
    foreach {re new} $edits {
        set f [file join $dir design $file]
        set text [fileutil::cat $f]
        if {![regsub -line $re $text $new text]} { error "fault $name: no match for $re" }
        fileutil::writeFile $f $text
    }
    prawn::check::run $::target -design [file join $dir design] -out $dir -corners $::typ {*}$opts
    failing [file join $dir check.json]
}

test stage-fault-1 {comparator input pairs shrunk to minimum: the offset row fails over Monte Carlo} -body {
    # 0.15 x 0.13 um: sigma = 2*3.9 mV/sqrt(0.0195) = 56 mV against 20 mV
    # (one-value lines only: the subckt's own default line also starts
    # with .param w_ci=). 8 seeds, 16 offsets: the estimate of a 56 mV
    # sigma spreads by about 56/sqrt(2*15) = 10 mV, far from 20 mV
    plantStage cmpmin {{^\.param w_ci=[0-9.]+u$} {.param w_ci=0.15u} {^\.param ng_ci=[0-9]+$} {.param ng_ci=1}
        {^\.param l_ci=[0-9.]+u$} {.param l_ci=0.13u}} {-benches compoff -seeds 8}
} -result comp_offset

test stage-fault-2 {input, feedback and DAC switches shrunk to minimum width: settling fails, at the corner and in the Monte Carlo settling line} -body {
    # 0.15 um: about 15 kOhm at the slow corner's 2.3 kOhm um, 7 ns with
    # Cs in the sampling phase and a pole near the loop's unity-gain
    # frequency with Cf in the amplify phase. Two seeds put the Monte
    # Carlo settling line (worst seed) under the same fault. (The FFT's
    # SNDR also fails with it, 48 dB; the test runs the named row's bench.)
    set f [plantStage swmin {{^\.param w_si=[0-9.]+u$} {.param w_si=0.15u} {^\.param ng_si=[0-9]+$} {.param ng_si=1}
        {^\.param w_sip=[0-9.]+u$} {.param w_sip=0.3u} {^\.param ng_sip=[0-9]+$} {.param ng_sip=1}} {-benches sgain -seeds 2}]
    # the reserve line repeats the least-margin line of the two, whichever
    # the seeds make it (the nominal one or the worst seed)
    list $f [failingLines [file join $::env(PRAWN_BUILD) sfault-swmin check.json] settling]
} -match glob -result {{gain_error settling} {{tt/typ/27C/1.20V stage} {tt/typ/27C/1.20V/mc2 stage worst (seed *)} {tt/typ/27C/1.20V* stage* reserve}}}
# (gain_error: the input no longer settles on the capacitors in the
# sampling phase, 7 ns against 22 ns, so the long amplify phase amplifies
# a wrong sample; the reserve line is the settling line against 0.4 LSB)

test stage-fault-5 {feedback capacitor 1 % too large: the stage's gain-error lines fail, at the corner and as the Monte Carlo mean} -body {
    # the stage's Cf units (cfu_s) * 1.005 give 1.01 x the area (the
    # perimeter term a little less), so Cs/Cf = 0.99 and the flip-around
    # gain 1 + Cs/Cf = 1.990: 0.5 % low, five times the 0.1 % row, before
    # the op-amp's own share
    regexp -line {cfu_s=([0-9.]+)} [fileutil::cat [file join $::nominal mdac.sp]] -> cf
    set f [plantStage cfbig [list {cfu_s=[0-9.]+} [format "cfu_s=%.4f" [expr {$cf*1.005}]]] \
        {-benches sgain -seeds 2} mdac.sp]
    # (the reserve line repeats whichever of the two has the less margin)
    list $f [failingLines [file join $::env(PRAWN_BUILD) sfault-cfbig check.json] gain_error]
} -match glob -result {gain_error {{tt/typ/27C/1.20V stage} {tt/typ/27C/1.20V/mc2 stage |mean|} {tt/typ/27C/1.20V* stage* reserve}}}

test stage-fault-6 {one comparator input device four times too wide: the comparator's nominal offset line fails} -body {
    # Branch a carries 4 I at the balance point where branch b carries I
    # on the input devices. In weak inversion (the least offset for a
    # given width ratio) 4 exp(-u) = exp(u) gives u = ln 2, so the input
    # offset is 2 n kT/q ln 2 = 54 mV with n = 1.5, against 20 mV.
    plantStage cmpskew {{^(xia xa inp tl vss sg13_lv_nmos) w=\{w_ci\}} {\1 w={4*w_ci}}} {-benches compoff -seeds 0}
} -result comp_offset

test stage-fault-3 {comparators latching before the top-plate switch opens: the kickback row fails} -body {
    # the bench's comparator clock 0.2 ns before the fall of p1e: the
    # regeneration kicks the input while the charge is still being sampled
    set keep $prawn::stage::compDelay
    set prawn::stage::compDelay -0.2e-9
    try {
        plantStage early {} {-benches kick -seeds 0}
    } finally {
        set prawn::stage::compDelay $keep
    }
} -result kickback

test stage-fault-4 {a tone at the inverter chain's frequency on the input: the spur row reads it at its hand level and fails} -body {
    # The stage itself rejects the chain's supply ripple far below the row
    # (about -140 dBFS nominal; with a larger chain, -120 dBFS, and -78
    # dBFS with a top-plate switch gated straight from the clock on one
    # side, the worst single fault found), so the
    # planted fault is a known spur: 1 mV differential at the chain's
    # frequency on the input, sampled like any input. By hand: it aliases
    # onto the spur bin with its full amplitude, 20 log(1 mV/0.5 V) =
    # -53.98 dBFS (the sampling network's 0.1 ns time constant attenuates
    # 64 MHz by under 0.1 dB)
    set keep $prawn::stage::spurProbe
    set prawn::stage::spurProbe 1e-3
    try {
        set f [plantStage probe {} {-benches spur -seeds 0}]
    } finally {
        set prawn::stage::spurProbe $keep
    }
    set j [json::json2dict [fileutil::cat [file join $::env(PRAWN_BUILD) sfault-probe check.json]]]
    set v [dict get [lindex [dict get $j rows] 0] measured]
    list $f [expr {abs($v - -53.98) < 0.3}]
} -result {spur 1}

cleanupTests
