# ngspice benches of the op-amp in the MDAC loop: the corner set (one
# place for every bench), deck writing from blocks/opamp templates, runs,
# and the figures each bench returns.
namespace eval prawn::bench {
    # Process, capacitor, temperature and supply corners. The resistor
    # corner follows the capacitor corner's name (typ/bcs/wcs both kits).
    variable mos      {tt ff ss sf fs}
    variable cap      {typ bcs wcs}
    variable temps    {27 -40 125}
    variable vddScale {1.0 0.9 1.1}
    variable typical  {tt typ 27 1.0}
    # Monte Carlo: mismatch sections at the typical corner, fixed seeds
    variable mcSeeds  {short 8 full 30}
    # benches, their circuit template and the templates' timing (in clock
    # periods; the amplify phase starts each period)
    variable benches {
        ac     loop
        settle loop
        flip   flip
    }
    # worst-case bench (settle): periods of the CMFB's start from cmfbOffset
    # off its rest with the output held at -0.5 V, full-scale transitions
    # in a row, periods the last residue is held (the CM drifts under a
    # held full-scale residue for about six periods; with 300 fF switched
    # CMFB capacitors the start converges in about four. 16 and 10 with a
    # 20 ps step gave the same figures within 0.3 mV of common mode and
    # 0.001 LSB, for three times the CPU)
    variable settleStart  10
    variable settleToggle 5
    variable settleHold   8
    # the bottom plates' swing of the transitions (V): 0.25 moves the
    # output -+0.5 V, full scale
    variable settleSwing  0.25
    # slew is read after the input edge's capacitive feed-through (1 ns)
    variable slewSkip    1e-9
    variable cmfbOffset  0.05
    # half-range of the bottom-plate sweep for the output range, and step
    variable sweepHalf 0.45
    # nominal supply for corner labels (set from the target)
    variable vdd0 1.2
    variable sweepStep 0.002
}

# A corner is {mos cap temp vddscale seed}; seed 0 means no mismatch.
proc prawn::bench::label {c} {
    lassign $c m k t s seed
    set l [format "%s/%s/%sC/%.2fV" $m $k $t [expr {$s*$prawn::bench::vdd0}]]
    if {$seed} { append l /mc$seed }
    return $l
}

# Corner from its label (mos/cap/TEMPC/VDDV), as printed by a check.
proc prawn::bench::parseLabel {l} {
    variable vdd0; variable vddScale
    if {![regexp {^(\w+)/(\w+)/(-?[0-9.]+)C/([0-9.]+)V$} $l -> m k t v]} {
        prawn::util::fail "bad corner '$l' (expected e.g. tt/typ/27C/1.20V)"
    }
    set s ""
    foreach x $vddScale { if {abs($x*$vdd0-$v) < 1e-3} { set s $x } }
    if {$s eq ""} { prawn::util::fail "bad corner '$l': supply $v V is not one of the corner supplies" }
    set c [list $m $k $t $s 0]
    checkCorner $c
    return $c
}

proc prawn::bench::checkCorner {c} {
    variable mos; variable cap; variable temps; variable vddScale
    lassign $c m k t s seed
    foreach {v set what} [list $m $mos "MOS corner" $k $cap "capacitor corner" $t $temps temperature $s $vddScale "supply scale"] {
        if {$v ni $set} { prawn::util::fail "unknown $what '$v' (known: [join $set {, }])" }
    }
}

# Every extreme: each non-typical MOS corner with the capacitor extremes,
# the temperature extremes and both supply extremes.
proc prawn::bench::extremes {} {
    variable mos; variable cap; variable temps; variable vddScale
    set l {}
    foreach m [lrange $mos 1 end] { foreach k [lrange $cap 1 end] {
        foreach t [lrange $temps 1 end] { foreach s [lrange $vddScale 1 end] {
            lappend l [list $m $k $t $s 0]
        }}
    }}
    return $l
}

# The full form: every combination.
proc prawn::bench::allCorners {} {
    variable mos; variable cap; variable temps; variable vddScale
    set l {}
    foreach m $mos { foreach k $cap { foreach t $temps { foreach s $vddScale {
        lappend l [list $m $k $t $s 0]
    }}}}
    return $l
}

proc prawn::bench::mcCorners {n} {
    variable typical
    set l {}
    for {set i 1} {$i <= $n} {incr i} { lappend l [list {*}$typical $i] }
    return $l
}

# The kit's model libraries of corner c. The diodes (dantenna, the
# comparators' antenna diodes) have one model at every corner: the kit's
# cornerDIO.lib includes the same diodes.lib in each of its sections.
proc prawn::bench::libs {c} {
    lassign $c m k t s seed
    set sfx [expr {$seed ? "_mismatch" : ""}]
    join [list ".lib cornerMOSlv.lib mos_$m$sfx" ".lib cornerCAP.lib cap_$k$sfx" \
        ".lib cornerRES.lib res_$k$sfx" ".include diodes.lib"] \n
}

# MIM side (um) for a capacitance: area and perimeter terms of the kit's
# cmim_core model, both read from the kit.
proc prawn::bench::mimSide {c} {
    lassign [prawn::size::mimParams] dens
    set sw [mimPerimeter]
    # dens*s^2 + 4*sw*s - c = 0
    expr {(-4*$sw + sqrt(16*$sw*$sw + 4*$dens*$c))/(2*$dens)}
}

# Capacitance of a square MIM of side s (um): the kit's area and
# perimeter terms.
proc prawn::bench::mimCap {s} {
    lassign [prawn::size::mimParams] dens
    expr {$dens*$s*$s + 4*[mimPerimeter]*$s}
}

proc prawn::bench::mimPerimeter {} {
    set d [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set t [prawn::util::slurp [file join $d capacitors_mod.lib]]
    if {![regexp {model cmim_core C \([^)]*CJSW=([0-9.eE+-]+)} $t -> sw]} {
        prawn::util::fail "cannot read CJSW of cmim_core from the kit's capacitors_mod.lib"
    }
    return $sw
}

# The design under test: sized op-amp netlist and the MDAC capacitors.
proc prawn::bench::writeDesign {t steps dir} {
    file mkdir $dir
    prawn::util::writeAtomic [file join $dir opamp.sp] [prawn::netlist::opamp $t $steps]\n
    set cs [prawn::size::value $steps cs]
    set cf [prawn::size::value $steps cf]
    set cl [expr {[dict get $t next_stage_scale]*($cs+$cf)}]
    set lines [list "* MDAC capacitors per side, sized by PRAWN for [dict get $t name]" \
        "* (square MIM sides in um; cx: comparator and switch parasitics)"]
    foreach {n v} [list cs $cs cf $cf cl $cl] {
        lappend lines ".param ${n}_s=[prawn::netlist::side [mimSide $v]]"
    }
    # the stage draws Cs and Cf as prawn::stagelayout::units equal units
    # each (the common-centroid array): the unit side of each
    lappend lines "* the stage's Cs and Cf as $prawn::stagelayout::units units of these sides (its layout's array)" \
        ".param csu_s=[prawn::stagelayout::unitSide [prawn::netlist::side [mimSide $cs]]] cfu_s=[prawn::stagelayout::unitSide [prawn::netlist::side [mimSide $cf]]]"
    lappend lines [format ".param cs=%.4g cf=%.4g cx=%.4g" $cs $cf [dict get $t c_out_extra]]
    prawn::util::writeAtomic [file join $dir mdac.sp] [join $lines \n]\n
    prawn::util::writeAtomic [file join $dir stage.sp] [prawn::stage::netlist $t $steps]\n
}

# Deck text of one bench at one corner in directory dir.
proc prawn::bench::deck {t bench c design dir} {
    variable benches; variable settleStart; variable settleToggle; variable settleHold; variable settleSwing; variable slewSkip; variable cmfbOffset
    variable sweepHalf; variable sweepStep
    lassign $c m k temp s seed
    set vdd [expr {$s*[dict get $t vdd]}]
    set vcm [dict get $t vcm]
    set tper [expr {1.0/[dict get $t fs]}]
    set tno [dict get $t t_nonoverlap]
    set tamp [expr {$tper/2-$tno}]
    set gain 2.0
    set lsb [expr {[dict get $t vfs_diff]/2.0**[dict get $t bits]}]
    set cmoff 0; set thold 1; set vb0 0; set bpwave ""; set flipClocks ""; set flipWave ""
    set map [list @CIR@ ckt.cir @RES@ res.txt @SWEEP@ sweep.txt @CORNER@ [label $c] \
        @SEED@ [expr {$seed ? "setseed $seed" : "* nominal devices"}] @GAIN@ $gain @LSB@ $lsb]
    switch -- $bench {
        ac {
            lappend map @TIAN@ [prawn::util::slurp [prawn::util::root blocks opamp tian.ctl.in]]
            lappend map @VSWEEP@ [format "%.4f %.4f %g" [expr {$vcm-$sweepHalf}] [expr {$vcm+$sweepHalf}] $sweepStep]
        }
        settle {
            # the bottom plates of Cs step by -+2 vb0 at the start of each
            # toggling amplify phase: the output swings -+1 V differential
            set vb0 $settleSwing
            set cmoff $cmfbOffset
            set thold 0.5e-9
            set pts [list 0 [expr {$vcm+$vb0}]]
            set v $vb0
            for {set i 0} {$i < $settleToggle} {incr i} {
                set ts [expr {($settleStart+$i)*$tper}]
                lappend pts [format %.6e $ts] [expr {$vcm+$v}]
                set v [expr {-$v}]
                lappend pts [format %.6e [expr {$ts+50e-12}]] [expr {$vcm+$v}]
            }
            set bpwave "pwl([join $pts { }])"
            set tlast [expr {($settleStart+$settleToggle-1)*$tper}]
            set nper [expr {$settleStart+$settleToggle+$settleHold}]
            set cm {}
            for {set i $settleStart} {$i < $nper} {incr i} {
                lappend cm [format "meas tran cm%d find vocm at=%.6e" $i [expr {$i*$tper+$tamp-0.1e-9}]] \
                    "if abs(cm$i) > cm_output" "  let cm_output = abs(cm$i)" "end"
            }
            lappend map @NSTART@ $settleStart @NTOGGLE@ $settleToggle @NHOLD@ $settleHold @CMOFF@ $cmoff \
                @TSTEP@ [expr {$tlast+$slewSkip}] @TMEAS@ [expr {$tlast+$tamp}] @TFINAL@ [expr {$tlast+$tper+$tamp}] \
                @TI0@ [expr {$settleStart*$tper}] @TI1@ [expr {($settleStart+$settleToggle)*$tper}] \
                @CMMEAS@ [join $cm \n] @TSTOP@ [expr {$nper*$tper}]
        }
        flip {
            # the stage's sequences and phases; inputs are half the
            # residues (no sub-ADC): g as the stage's, fs = 0.24 V (0.48 V
            # residues)
            set names [expr {$seed ? $prawn::stage::gainSeqMc : [lmap {n b l} $prawn::stage::gainSeq {set n}]}]
            lassign [prawn::stage::seqPlan $t $names [dict create g $prawn::stage::gSeq fs 0.24]] amps ins at
            set clk [prawn::stage::clocks $t $vdd $amps]
            set flipClocks [dict get $clk text]
            set flipWave [prawn::stage::stepInput $clk $ins]
            set thold 0.5e-9
            lappend map @SEQMEAS@ [join [prawn::stage::seqMeas $t $clk $at 0] \n] @TSTOP@ [dict get $clk tstop]
        }
        default { prawn::util::fail "unknown bench '$bench'" }
    }
    set cirmap [list @CORNER@ [label $c] @LIBS@ [libs $c] @TEMP@ $temp @VDD@ $vdd @VCM@ $vcm @VCMI@ [dict get $t vcm_in] \
        @TPER@ $tper @TNO@ $tno @VB0@ $vb0 @TDC@ 1e-3 @VDDAC@ 0 @IBIAS@ [dict get $t ibias] \
        @CMOFF@ [if {$cmoff} {string cat + $cmoff}] @THOLD@ $thold @THOLD2@ [expr {$thold+0.1e-9}] \
        @BPWAVE@ $bpwave @CLOCKS@ $flipClocks @INWAVE@ $flipWave]
    set dsn [file normalize $design]
    set cir [string map $cirmap [prawn::util::slurp [prawn::util::root blocks opamp [dict get $benches $bench].cir.in]]]
    set cir [string map [list ".include opamp.sp" ".include [file join $dsn opamp.sp]" \
        ".include mdac.sp" ".include [file join $dsn mdac.sp]"] $cir]
    set ctl [string map $map [prawn::util::slurp [prawn::util::root blocks opamp $bench.ctl.in]]]
    writeDeck $dir $cir $ctl
}

# A bench folder: circuit, control deck, optional meta data, the kit's
# .spiceinit beside them, no stale results. Returns the deck's path.
proc prawn::bench::writeDeck {dir cir ctl {meta {}}} {
    file mkdir $dir
    prawn::util::writeAtomic [file join $dir ckt.cir] $cir
    prawn::util::writeAtomic [file join $dir run.sp] $ctl
    if {$meta ne ""} { prawn::util::writeAtomic [file join $dir meta.txt] $meta\n }
    prawn::sim::spiceinit $dir
    file delete -force [file join $dir res.txt]
    return [file join $dir run.sp]
}

proc prawn::bench::readResults {dir} {
    set f [file join $dir res.txt]
    if {![file exists $f]} { return {} }
    set r {}
    foreach line [split [prawn::util::slurp $f] \n] {
        if {[llength $line] == 2 && [string is double -strict [lindex $line 1]]} {
            dict set r {*}$line
        }
    }
    return $r
}

# Differential output range over which the incremental closed-loop gain
# stays within tol of its value at zero (from the ac bench's DC sweep).
proc prawn::bench::outputRange {dir tol} {
    set f [file join $dir sweep.txt]
    if {![file exists $f]} { return {} }
    set xs {}; set ys {}
    foreach line [lrange [split [string trim [prawn::util::slurp $f]] \n] 1 end] {
        lassign $line x y
        lappend xs $x; lappend ys $y
    }
    set n [llength $xs]
    if {$n < 5} { return {} }
    set g {}
    for {set i 0} {$i < $n-1} {incr i} {
        lappend g [expr {([lindex $ys $i+1]-[lindex $ys $i])/([lindex $xs $i+1]-[lindex $xs $i])}]
    }
    # reference gain at the point nearest zero output
    set i0 0; set best Inf
    foreach y $ys i [lsearch -all $ys *] {
        if {abs($y) < $best} { set best [expr {abs($y)}]; set i0 $i }
    }
    set i0 [expr {min($i0, $n-2)}]
    set g0 [lindex $g $i0]
    set lo $i0; set hi $i0
    while {$lo > 0 && abs([lindex $g $lo-1]/$g0-1) <= $tol} { incr lo -1 }
    while {$hi < $n-2 && abs([lindex $g $hi+1]/$g0-1) <= $tol} { incr hi }
    expr {abs([lindex $ys $hi+1]-[lindex $ys $lo])}
}
