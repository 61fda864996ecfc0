# The worst-case sequences matter (issue 11): on a design with a planted
# weakness, each worst-case bench must read a larger error than the easy
# sequence the benches used before (a step from rest, a residue near zero
# before the gain input, no residue carried). A bench that reverted to the
# easy sequence would hide the weakness; these tests catch that.
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require fileutil

set target [file join $::prawnroot targets adc10b20m.tcl]
set t [prawn::size::readTarget $target]
set steps [prawn::size::analyse $t]
set prawn::bench::vdd0 [dict get $t vdd]
set typ {tt typ 27 1.0 0}
set design [file join $::env(PRAWN_BUILD) design]
prawn::bench::writeDesign $t $steps $design

# A copy of the design with regsub edits on one file; returns its folder.
proc planted {name file edits} {
    set dir [file join $::env(PRAWN_BUILD) planted-$name]
    file delete -force $dir
    file copy $::design $dir
    set f [file join $dir $file]
    set text [fileutil::cat $f]
    foreach {re new} $edits {
        if {![regsub -line -all $re $text $new text]} { error "planted $name: no match for $re" }
    }
    fileutil::writeFile $f $text
    return $dir
}

# The op-amp's worst-case (settle) bench with some of its variables set;
# returns its results.
proc settle {name design vars {corner {}}} {
    if {$corner eq ""} { set corner $::typ }
    set keep {}
    foreach {v x} $vars { lappend keep $v [set prawn::bench::$v]; set prawn::bench::$v $x }
    try {
        set dir [file join $::env(PRAWN_BUILD) settle-$name]
        prawn::bench::deck $::t settle $corner $design $dir
        prawn::sim::run $dir run.sp
        prawn::bench::readResults $dir
    } finally {
        foreach {v x} $keep { set prawn::bench::$v $x }
    }
}

# The stage's sequence bench with the given sequence table; returns its
# figures.
proc stageSeq {name design seq} {
    set keep $prawn::stage::gainSeq
    set prawn::stage::gainSeq $seq
    try {
        set dir [file join $::env(PRAWN_BUILD) sgain-$name]
        prawn::stage::deck $::t sgain $::typ $design $dir
        prawn::sim::run $dir run.sp
        prawn::stage::figures $::t $dir [dict get $::t vdd]
    } finally {
        set prawn::stage::gainSeq $keep
    }
}

test worst-fault-1 {settling: with the tail at 60 %, full-scale transitions settle worse than half-scale ones} -body {
    # the tail slews the Miller capacitor: at 60 % the full-scale step
    # (1 V differential) slews for longer and starts its linear settling
    # from farther out than a half-scale one; linear settling scales the
    # error with the step, slewing adds to it
    # 60 % of the design's own tail fingers, each finger as wide as before
    set sp [fileutil::cat [file join $::design opamp.sp]]
    regexp -line {^\.param ng_t=([0-9]+)$} $sp -> ng
    regexp -line {^\.param w_t=([0-9.]+)u$} $sp -> w
    set ng6 [expr {round(0.6*$ng)}]
    set slow [planted tail opamp.sp [list {^\.param ng_t=([0-9]+)$} ".param ng_t=$ng6" \
        {^\.param w_t=([0-9.]+)u$} [format ".param w_t=%.2fu" [expr {$w*$ng6/$ng}]]]]
    set full [dict get [settle full $slow {}] settling]
    set half [dict get [settle half $slow {settleSwing 0.125}] settling]
    list [expr {$full > 2*$half}] [expr {$half >= 0}]
} -result {1 1}

test worst-fault-2 {output common mode: with the CMFB switches too narrow to settle in a phase, full-scale residues pull the common mode further than no residue at the slow, cold, low-supply corner} -body {
    # 1 um NMOS / 2 um PMOS transmission gates at mid-rail, ss/-40 C/1.08 V:
    # about 72 kOhm for the NMOS alone (the stage's switch
    # characterization: 72 kOhm um), some 40 kOhm with the PMOS, against
    # the 300 fF switched capacitors: 12-22 ns, one or two time constants
    # in the 23 ns phase (the design's 3.5/7 um settle them to 1 %). The two
    # sides' charge transfer then differs with the residue (one output near
    # 0.35 V, where the NMOS conducts, the other near 0.85 V), and the
    # difference lands in the common mode; with no residue the two sides
    # are alike. (Measured: 52 mV against 3 mV. At 0.15/0.30 um the gates
    # hardly conduct, tau near 150 ns: the CMFB barely refreshes with or
    # without residue, 25 against 22 mV, which is why the weakness is a
    # partial one.)
    set cold {ss wcs -40 0.9 0}
    set weak [planted cmsw opamp.sp {{^\.param w_cms=[0-9.]+u$} {.param w_cms=1.0u} {^\.param w_cmsp=[0-9.]+u$} {.param w_cmsp=2.0u}}]
    set full [dict get [settle cmfull $weak {} $cold] cm_output]
    set none [dict get [settle cmnone $weak {settleSwing 0.0} $cold] cm_output]
    list [expr {$full > $none + 5e-3}]
} -result 1

test worst-feature-1 {supply current: full-scale transitions every period draw more than the same bench at rest} -body {
    # the class-A output stage sources its slewing current on top of its
    # rest current on one side while the other side's sink stays on
    set full [dict get [settle curfull $::design {}] current]
    set rest [dict get [settle currest $::design {settleSwing 0.0}] current]
    list [expr {$full > $rest}]
} -result 1

test worst-fault-3 {gain error: without the top-plate dummies and with a wide top switch the residue remembers the previous one, and only the sequences with a full-scale residue before see it} -body {
    # the top switch's channel charge moves the op-amp's input common mode
    # at each amplify phase by an amount that depends on the previous
    # residue: the held and easy sequences have (almost) no previous
    # residue to remember, the extremes do. The design's narrow top switch
    # (top_tau_ratio 2) leaves too little charge for the memory to show
    # even without the dummies (measured at typical: worst 0.0428 % against
    # easy 0.0419 %); at twice its width 0.0725 against 0.0563 %, at four
    # times 0.0784 against 0.0584 %: the plant removes the dummies and
    # widens the switch four times
    set sp [fileutil::cat [file join $::design stage.sp]]
    regexp -line {^\.param w_st=([0-9.]+)u$} $sp -> wst
    regexp -line {^\.param ng_st=([0-9]+)$} $sp -> ngst
    set nodummy [planted nodummy stage.sp [list {^xtd[pn] .*$} {} \
        {^\.param w_st=.*$} [format ".param w_st=%.2fu" [expr {4*$wst}]] {^\.param ng_st=.*$} ".param ng_st=[expr {4*$ngst}]"]]
    set worst [stageSeq worst $nodummy {hp {g} g hm {-g} -g pp {fs} g mm {-fs} -g}]
    set easy [stageSeq easy $nodummy {hp {0} g hm {0} -g}]
    list [expr {[dict get $worst gain_error_worst] > [dict get $easy gain_error_worst] + 1e-4}]
} -result 1

cleanupTests
