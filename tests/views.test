# Hand-over views: the xschem symbols and schematics generated from the
# sized design, netlisted by xschem in batch and held against the SPICE
# the benches simulate (with planted faults), and the stage's Verilog-A
# model with its agreement bench against the transistor stage (with
# planted wrong parameters). The model's parameters come from the suite's
# shared short check; the transistor side of the agreement bench takes
# about 50 s.
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require fileutil

set target [file join $::prawnroot targets adc10b20m.tcl]
set t [prawn::size::readTarget $target]
# the committed design and its short check, shared by the suite: the
# model's parameters are that check's typical-corner figures
lassign [shortCheck] checkRc - checkJson design
set views [file join $::env(PRAWN_BUILD) views]

proc case {name} { fileutil::cat [file join $::prawnroot tests cases $name] }
proc flatCase {name} {
    set c [prawn::spice::parse [list [case $name]]]
    prawn::spice::flatten $c top
}

test views-feature-1 {SPICE values and expressions: suffixes and parameters as SPICE reads them (by hand)} -body {
    set s {w_b0 14e-6 cc_s 5.111}
    set v [list [prawn::spice::value 74.000u {}] [prawn::spice::value 10meg {}] [prawn::spice::value 1m {}] \
        [prawn::spice::value {{2*w_b0}} $s] [prawn::spice::value {{cc_s*1u}} $s]]
    list {*}[lmap x $v {format %.6g $x}] [prawn::spice::refs {{2*w_b0+cc_s*1u}}]
} -result {7.4e-05 1e+07 0.001 2.8e-05 5.111e-06 {cc_s w_b0}}

test views-feature-2 {graph comparison: the same circuit with other names and order is equal; a swapped gate and drain, or one parameter moved to the other instance, are not} -body {
    set a [flatCase graph_a.sp]
    set ports {in out vdd vss}
    list [llength $a] [prawn::spice::compare $a [flatCase graph_b.sp] $ports] \
        [regexp {^connections differ} [prawn::spice::compare $a [flatCase graph_c.sp] $ports]] \
        [regexp {^connections differ} [prawn::spice::compare $a [flatCase graph_d.sp] $ports]]
} -result {7 {} 1 1}

test views-feature-3 {op-amp and stage schematics generated from the sized design, netlisted by xschem, equal the design's SPICE; generation is reproducible} -body {
    set cells [prawn::views::write $design $views]
    set first [lmap f [glob -directory $views *.sch *.sym] {list $f [fileutil::cat $f]}]
    prawn::views::write $design $views
    set again [lmap f [glob -directory $views *.sch *.sym] {list $f [fileutil::cat $f]}]
    set r [prawn::views::check $design $views]
    # by hand: every device of opamp.sp's subckt opamp, with the two CMFB
    # cells (16 switches and 4 MIM each) flattened
    set c [prawn::views::design $design]
    set own [llength [lsearch -all -inline -index 2 [dict get $c subckts opamp elems] sg13_lv_*]]
    set own [expr {$own + [llength [lsearch -all -inline -index 2 [dict get $c subckts opamp elems] rppd]] + [llength [lsearch -all -inline -index 2 [dict get $c subckts opamp elems] cap_cmim]]}]
    list [expr {$first eq $again}] [dict get $r diffs] [expr {[dict get $r devices opamp] == $own + 2*20}] [expr {[dict get $r devices stage] > [dict get $r devices opamp]}]
} -result {1 {opamp {} stage {}} 1 1}

# A planted fault in a generated schematic, netlisted and compared again.
proc plantedView {cell from to} {
    set f [file join $::views $cell.sch]
    set text [fileutil::cat $f]
    if {[string first $from $text] < 0} { error "planted fault: '$from' not in $cell.sch" }
    fileutil::writeFile $f [string map [list $from $to] $text]
    set r [prawn::views::check $::design $::views]
    prawn::views::write $::design $::views
    return $r
}

test views-feature-4 {planted fault: the input pair's gates swapped in the op-amp schematic (a sign error, same devices) fails the op-amp and the stage} -body {
    # the gate label of x1a reads inp and that of x1b inn: swap them
    set text [fileutil::cat [file join $views opamp.sch]]
    regexp {name=M1a [^\n]*\n(?:[^\n]*\n){1}C \{lab_pin.sym\} [^\n]*lab=inp\}} $text blockA
    regexp {name=M1b [^\n]*\n(?:[^\n]*\n){1}C \{lab_pin.sym\} [^\n]*lab=inn\}} $text blockB
    set text [string map [list $blockA [string map {lab=inp lab=inn} $blockA] $blockB [string map {lab=inn lab=inp} $blockB]] $text]
    fileutil::writeFile [file join $views opamp.sch] $text
    set r [prawn::views::check $design $views]
    prawn::views::write $design $views
    list [regexp {^connections differ} [dict get $r diffs opamp]] [regexp {^connections differ} [dict get $r diffs stage]]
} -result {1 1}

test views-feature-5 {planted fault: one top-plate switch 2.5 % too wide in the stage schematic fails the stage, the size named on both sides} -body {
    set text [fileutil::cat [file join $views stage.sch]]
    if {![regexp {name=Mttp model=sg13_lv_nmos spiceprefix=X w=(\S+)} $text line w]} { error "no Mttp in stage.sch" }
    set w0 [prawn::spice::value $w {}]
    set w1 [expr {1.025*$w0}]
    set r [plantedView stage $line [string map [list w=$w w=[prawn::views::eng $w1]] $line]]
    list [dict get $r diffs opamp] [regexp "w=[format %.6g $w0]: 2 in spice, 1 in schematic" [dict get $r diffs stage]] \
        [regexp "w=[format %.6g $w1]: 0 in spice, 1 in schematic" [dict get $r diffs stage]]
} -result {{} 1 1}

test views-feature-6 {committed symbols of the op-amp and the stage are the ones the design gives (pins in the subckts' order)} -body {
    prawn::views::write $design $views
    lmap c {opamp stage} {
        expr {[fileutil::cat [file join $views $c.sym]] eq [fileutil::cat [file join $::prawnroot blocks $c $c.sym]]}
    }
} -result {1 1}

test views-feature-7 {stage model: OpenVAF compiles it, its pins are subckt stage's in order, and its .noise in the amplify phase gives back vn; a noise source without its factor 4 gives half} -body {
    set pins [dict get [prawn::views::design $design] subckts stage ports]
    set va [prawn::util::root blocks stage stage_model.va]
    # by hand: a first-order band of time constant tau carries
    # S*tau/4 of a white density S, so S = 4 (g vn)^2/tau gives (g vn)^2;
    # the band above 100 GHz, (2/pi) fu/100 GHz, is under 0.1 %
    set p {gain_err -0.0004 vos 0 fu 9e7 sr 1e8 vn 1.6e-4 voff_h 0 voff_l 0}
    set n [prawn::model::noise [file join $::env(PRAWN_BUILD) mnoise] $p]
    set bad [file join $::env(PRAWN_BUILD) stage_model_nofour.va]
    set text [fileutil::cat $va]
    if {![regsub {white_noise\(4 \* } $text {white_noise(} text]} { error "planted fault: no noise factor in the model" }
    fileutil::writeFile $bad $text
    set nb [prawn::model::noise [file join $::env(PRAWN_BUILD) mnoise2] $p $bad]
    list [expr {[prawn::model::ports $va] eq $pins}] [expr {abs($n/1.6e-4-1) < 0.01}] [expr {abs($nb/0.8e-4-1) < 0.01}]
} -result {1 1 1}

# The model's parameters: the typical corner of the short check (ac: fu,
# noise; settle: slew rate; sgain: gain error and offset; compoff:
# comparator offsets).

test views-feature-8 {agreement bench: the model with the check's figures and the transistor stage agree in residue, settling error and decisions within the stated tolerances} -body {
    set res [prawn::model::agree $target -design $design -check $checkJson]
    puts [prawn::model::report $res]
    list $checkRc [dict get $res pass]
} -result {0 {residue 1 settling 1 decisions 1 all 1}}

# Figures that fail with a planted wrong parameter (the transistor side
# is reused: its deck is unchanged).
proc plantedModel {params} {
    set res [prawn::model::agree $::target -design $::design -check $::checkJson -params $params]
    puts [prawn::model::report $res]
    lmap k {residue settling decisions} { expr {[dict get $res pass $k] ? [continue] : $k} }
}

test views-feature-9 {planted wrong parameters: the loop four times slower fails settling; 0.5 % more gain fails the residue; a 30 mV comparator offset fails the decision and the residue that follows it} -body {
    set p [prawn::model::params $checkJson]
    # by hand: tau = 1/(2 pi fu/4) = 6.8 ns leaves exp(-24/6.8) = 3 % of
    # a 0.48 V step, about 7 LSB (slewing only adds); 0.5 % of a 0.48 V
    # residue is 1.2 LSB at the input; +30 mV on the upper threshold
    # turns d = +1 at Vref/4 + 20 mV into d = 0, a residue Vref away
    list [plantedModel [list fu [expr {[dict get $p fu]/4}]]] \
        [plantedModel [list gain_err [expr {[dict get $p gain_err]+0.005}]]] \
        [plantedModel {voff_h 0.03}]
} -result {settling residue {residue decisions}}

cleanupTests
