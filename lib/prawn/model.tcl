# The stage's behavioural model (blocks/stage/stage_model.va): its
# parameters read from the figures prawn check measured, compiled with
# OpenVAF, and the agreement bench that drives the model and the
# transistor stage with the same inputs and clocks.
package require json

namespace eval prawn::model {
    # model parameter <- figure of check.json at the typical corner
    # (figures.<corner>.<key>[index])
    # (the comparators' offsets: their thresholds inside the stage, bench
    # cth, where the check ran it: there the other comparator's kick
    # through the shared input moves each; else their own bench's)
    variable fromFigures {
        gain_err gain_error_stage_signed 0
        vos      offset_stage_signed     0
        fu       fu                      0
        sr       slew_rate               0
        vn       noise                   0
        voff_h   {offsets_stage offsets} 0
        voff_l   {offsets_stage offsets} 1
    }
    # agreement inputs (differential, V) as {fraction of Vref, offset}:
    # the largest residues (settling, slewing), each side of both
    # comparator thresholds 20 mV away, inside each decision region. In
    # the stage the other comparator's kickback through the source moves
    # each threshold outward by 10-13 mV (0.135 V decided d = 0 there,
    # 0.138 V d = +1), which the model's isolated offsets do not hold:
    # 20 mV from a threshold both must decide alike
    variable inputs {
        {1 -0.01} {-1 0.01} {0.25 0.02} {0.25 -0.02}
        {-0.25 0.02} {-0.25 -0.02} {0.6 0} {-0.1 0}
    }
    # tolerances, input-referred LSB (see README, "The stage model"):
    # residue at the end of a long amplify phase, settling error at the
    # end of the nominal phase, decisions (count of differences)
    variable tolerance {residue 0.25 settling 0.1 decisions 0}
    # amplify phase of each agreement sample: two clock periods, as the
    # sgain bench, so the end of it is the settled residue
    variable longPeriods 2
}

# Model parameters from a check.json: the typical corner's figures (which
# extracted: those the check measured on the extracted op-amp and stage,
# "TYPICAL extracted", over the schematic's where it has them: the
# comparators' offsets come from their own bench, which runs the
# schematic). A missing figure is a one-line error naming it.
proc prawn::model::params {checkjson {which schematic}} {
    variable fromFigures
    if {$which ni {schematic extracted}} { prawn::util::fail "figures are schematic or extracted, not '$which'" }
    if {![file exists $checkjson]} { prawn::util::fail "no $checkjson: run prawn check first (ac, settle, sgain, compoff at typical)" }
    set j [json::json2dict [prawn::util::slurp $checkjson]]
    set tlab [prawn::bench::label [list {*}$prawn::bench::typical 0]]
    if {![dict exists $j figures $tlab]} { prawn::util::fail "$checkjson has no figures of $tlab" }
    set f [dict get $j figures $tlab]
    if {$which eq "extracted"} {
        if {![dict exists $j figures "$tlab extracted"]} { prawn::util::fail "$checkjson has no extracted figures of $tlab (prawn check -extracted)" }
        set f [dict merge $f [dict get $j figures "$tlab extracted"]]
        set tlab "$tlab extracted"
    }
    set p {}
    foreach {name keys i} $fromFigures {
        set found 0
        foreach key $keys {
            if {[dict exists $f $key] && [lindex [dict get $f $key] $i] ni {"" null}} {
                dict set p $name [lindex [dict get $f $key] $i]
                set found 1
                break
            }
        }
        if {!$found} { prawn::util::fail "$checkjson lacks figure [lindex $keys end] at $tlab (for model parameter $name)" }
    }
    # the average supply current when the check ran the FFT bench
    if {[dict exists $f power]} { dict set p idd [expr {[lindex [dict get $f power] 0]/$prawn::bench::vdd0}] }
    return $p
}

# The model's ports, read from its module header.
proc prawn::model::ports {va} {
    set text [prawn::util::slurp $va]
    if {![regexp {module\s+\w+\s*\(([^)]*)\)} $text -> pl]} { prawn::util::fail "$va: no module header" }
    lmap p [split $pl ,] { string trim $p }
}

# Compile the model into dir with OpenVAF (through prawn::sim); returns
# the .osdi path.
proc prawn::model::compile {dir {va {}}} {
    if {$va eq ""} { set va [prawn::util::root blocks stage stage_model.va] }
    file mkdir $dir
    file copy -force $va [file join $dir stage_model.va]
    file delete -force [file join $dir stage_model.osdi]
    if {![prawn::sim::run $dir stage_model.va openvaf] || ![file exists [file join $dir stage_model.osdi]]} {
        prawn::util::fail "openvaf failed on stage_model.va (see [prawn::sim::log $dir openvaf])"
    }
    file join $dir stage_model.osdi
}

# Input values (V) of the agreement bench for a target.
proc prawn::model::inputValues {t} {
    variable inputs
    set vref [expr {[dict get $t vfs_diff]/2.0}]
    lmap i $inputs { expr {[lindex $i 0]*$vref + [lindex $i 1]} }
}

# Deck of one side of the agreement bench in dir: kind "stage" (the
# transistor stage of design, with the check's own instance text) or
# "model" (the Verilog-A model on the same nets, params on its .model).
# Typical corner. Returns the deck path.
proc prawn::model::deck {t kind design dir {params {}} {osdi {}}} {
    variable longPeriods
    set c [list {*}$prawn::bench::typical 0]
    lassign $c m k temp s seed
    set vdd [expr {$s*[dict get $t vdd]}]
    set T [expr {1.0/[dict get $t fs]}]
    set tamp [expr {$T/2-[dict get $t t_nonoverlap]}]
    set vals [inputValues $t]
    set warm $prawn::stage::warmup
    set amps [concat [lrepeat $warm $tamp] [lrepeat [llength $vals] [expr {$longPeriods*$T}]]]
    set clk [prawn::stage::clocks $t $vdd $amps]
    set wave [prawn::stage::stepInput $clk [concat [lrepeat $warm 0.0] $vals]]
    set dut [prawn::stage::dut "" vip vin vip vin]
    if {$kind eq "model"} {
        # the model on the nets the stage instance uses, pin by pin name
        set line [lindex [split $dut \n] 0]
        set nets [lrange $line 1 end-1]
        set sp [prawn::views::design $design]
        set pins [dict get $sp subckts stage ports]
        if {[llength $pins] != [llength $nets]} { prawn::util::fail "stage instance has [llength $nets] nets, subckt stage [llength $pins] pins" }
        set net {}
        foreach p $pins n $nets { dict set net $p $n }
        set mp [ports [prawn::util::root blocks stage stage_model.va]]
        set mnets {}
        foreach p $mp {
            if {![dict exists $net $p]} { prawn::util::fail "model pin $p is not a pin of subckt stage" }
            lappend mnets [dict get $net $p]
        }
        set pl [join [lmap {k v} $params {format %s=%.9g $k $v}] " "]
        set dut "* the stage's behavioural model on the stage instance's nets\nn1 [join $mnets { }] stagemodel\n.model stagemodel prawn_stage $pl"
    }
    set cirmap [list @TITLE@ "agreement of the stage model: $kind" @CORNER@ [prawn::bench::label $c] @LIBS@ [prawn::bench::libs $c] @TEMP@ $temp \
        @VDD@ $vdd @VCM@ [dict get $t vcm] @VCMI@ [dict get $t vcm_in] @VREF@ [expr {[dict get $t vfs_diff]/2.0}] \
        @RSRC@ $prawn::stage::rSource @SUPPLYNOTE@ "ideal (1 mOhm)" @SUPPLY@ "rsup vsup vdd 1m" @IBIAS@ [dict get $t ibias] \
        @CLOCKS@ [dict get $clk text] @INPUT@ [prawn::stage::input $wave] @DUT@ $dut @EXTRA@ "" \
        @REFZNOTE@ "[lindex $prawn::stage::refZ 0] ohm and [expr {[lindex $prawn::stage::refZ 1]*1e9}] nH" @REFS@ [prawn::stage::refSources]]
    set cir [string map $cirmap [prawn::util::slurp [prawn::util::root blocks stage stage.cir.in]]]
    set dsn [file normalize $design]
    foreach f {opamp.sp mdac.sp stage.sp} {
        set cir [string map [list ".include $f" ".include [file join $dsn $f]"] $cir]
    }
    set ctl [list "* PRAWN stage model agreement, $kind side. Writes res.txt." ".control" "set wr_singlescale" "option numdgt=7"]
    if {$kind eq "model"} { lappend ctl "pre_osdi [file normalize $osdi]" }
    lappend ctl "source ckt.cir" "save v(oap) v(oan) v(dh) v(dl)" [format "tran 0.1n %.6e 0 0.1n" [dict get $clk tstop]] \
        "let vd = v(oap)-v(oan)" "let dd = v(dh)+v(dl)" "echo \"bench agree\" > res.txt"
    set i 0
    foreach a [lrange [dict get $clk amp] $warm end] st [lrange [dict get $clk ampStart] $warm end] {
        foreach {name vec at} [list fin$i vd $a amp$i vd [expr {$st+$tamp-0.05e-9}] dec$i dd $a] {
            lappend ctl [format "meas tran %s find %s at=%.5e" $name $vec $at] "echo \"$name \$&$name\" >> res.txt"
        }
        incr i
    }
    lappend ctl "quit" ".endc" ".end"
    prawn::bench::writeDeck $dir $cir [join $ctl \n]\n [list bench agree kind $kind inputs $vals]
}

# Per input: decision d (-1, 0, 1), settled residue, residue at the end
# of the nominal amplify phase; "" when the run gave none.
proc prawn::model::readings {dir n vdd} {
    set r [prawn::bench::readResults $dir]
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        foreach k [list fin$i amp$i dec$i] {
            if {![dict exists $r $k]} { return "" }
        }
        lappend out [list [expr {round([dict get $r dec$i]/$vdd) - 1}] [dict get $r fin$i] [dict get $r amp$i]]
    }
    return $out
}

# Agreement figures of two readings: largest residue difference and
# largest settling-error difference (input-referred LSB), the number of
# decisions that differ, and one table line per input.
proc prawn::model::compare {t vals rs rm} {
    set lsb [expr {[dict get $t vfs_diff]/2.0**[dict get $t bits]}]
    set fr 0; set fs 0; set nd 0; set lines {}
    foreach v $vals a $rs b $rm {
        lassign $a ds fs_ as_
        lassign $b dm fm am
        set er [expr {abs($fs_-$fm)/2.0/$lsb}]
        set ss [expr {abs($as_-$fs_)/2.0/$lsb}]
        set sm [expr {abs($am-$fm)/2.0/$lsb}]
        set fr [expr {max($fr, $er)}]
        set fs [expr {max($fs, abs($ss-$sm))}]
        if {$ds != $dm} { incr nd }
        lappend lines [format "%8.4f %3d %3d %10.6f %10.6f %8.4f %8.4f %8.4f" $v $ds $dm $fs_ $fm $er $ss $sm]
    }
    dict create residue $fr settling $fs decisions $nd lines $lines
}

# The agreement bench: compile the model, run both sides (the stage side
# is skipped when its deck is unchanged and has results), compare. params
# overrides replace parameters read from the check (a planted fault).
# Returns the figures of compare plus pass (per figure and all), params.
proc prawn::model::agree {target args} {
    variable tolerance
    set opts [dict merge {-design {} -check {} -out {} -params {} -figures schematic} $args]
    set t [prawn::size::readTarget $target]
    set prawn::bench::vdd0 [dict get $t vdd]
    set design [dict get $opts -design]
    if {$design eq ""} { set design [prawn::util::build design [dict get $t name]] }
    foreach f {opamp.sp mdac.sp stage.sp} {
        if {![file exists [file join $design $f]]} { prawn::util::fail "design folder $design lacks $f (run prawn design)" }
    }
    set chk [dict get $opts -check]
    if {$chk eq ""} { set chk [prawn::util::build check [dict get $t name] check.json] }
    set out [dict get $opts -out]
    if {$out eq ""} { set out [prawn::util::build model [dict get $t name]] }
    set p [params $chk [dict get $opts -figures]]
    dict for {k v} [dict get $opts -params] {
        if {![dict exists $p $k]} { prawn::util::fail "unknown model parameter '$k' (known: [join [dict keys $p] {, }])" }
        dict set p $k $v
    }
    set osdi [compile [file join $out va]]
    set sdir [file join $out stage]; set mdir [file join $out model]
    # the stage side again only when its deck changed
    set old {}
    foreach f {ckt.cir run.sp} {
        set pf [file join $sdir $f]
        lappend old [expr {[file exists $pf] ? [prawn::util::slurp $pf] : ""}]
    }
    set had [file exists [file join $sdir res.txt]]
    set hadRes [expr {$had ? [prawn::util::slurp [file join $sdir res.txt]] : ""}]
    set sdeck [deck $t stage $design $sdir]
    set same [expr {$had && $old eq [list [prawn::util::slurp [file join $sdir ckt.cir]] [prawn::util::slurp [file join $sdir run.sp]]]}]
    if {$same} { prawn::util::writeAtomic [file join $sdir res.txt] $hadRes }
    # the model side reads only the stage's pins from its design: an
    # extracted stage (parasitic C) is the schematic's pins on the
    # schematic's folder
    set mdesign $design
    if {[prawn::check::extractedStage $design]} {
        set mdesign [prawn::util::build design [dict get $t name]]
        if {![file exists [file join $mdesign stage.sp]]} { prawn::util::fail "no schematic design folder $mdesign for the model side (prawn design)" }
    }
    set mdeck [deck $t model $mdesign $mdir $p $osdi]
    set jobs [list [list "agreement: model" $mdir $mdeck]]
    if {!$same} { lappend jobs [list "agreement: transistor stage" $sdir $sdeck] } else { puts "  agreement: transistor stage unchanged, its results reused" }
    set failed [prawn::sim::runJobs $jobs]
    if {[llength $failed]} { prawn::util::fail "agreement bench failed: [join $failed {, }] (logs in $out)" }
    set vals [inputValues $t]
    set vdd [dict get $t vdd]
    set rs [readings $sdir [llength $vals] $vdd]
    set rm [readings $mdir [llength $vals] $vdd]
    if {$rs eq "" || $rm eq ""} { prawn::util::fail "agreement bench gave no result ([expr {$rs eq "" ? $sdir : $mdir}])" }
    set res [compare $t $vals $rs $rm]
    set all 1
    dict for {k lim} $tolerance {
        set ok [expr {[dict get $res $k] <= $lim}]
        dict set res pass $k $ok
        if {!$ok} { set all 0 }
    }
    dict set res pass all $all
    dict set res params $p
    return $res
}

# Text report of an agreement result.
proc prawn::model::report {res} {
    variable tolerance
    set out [list "stage model parameters: [join [lmap {k v} [dict get $res params] {format %s=%.4g $k $v}] {, }]" \
        "     vin  d_st d_mod  res_stage  res_model  diff/LSB set_st/LSB set_mod/LSB" {*}[dict get $res lines]]
    foreach {k what} {residue "residue difference" settling "settling-error difference" decisions "decisions differing"} {
        lappend out [format "%-26s %8.4g %s (tolerance %s) %s" $what [dict get $res $k] \
            [expr {$k eq "decisions" ? "" : "LSB"}] [dict get $tolerance $k] [expr {[dict get $res pass $k] ? "pass" : "FAIL"}]]
    }
    join $out \n
}

# .noise of the model alone in its amplify phase: the integrated output
# noise divided by the gain, input-referred (V rms). A check of the
# model's noise source against its vn parameter.
proc prawn::model::noiseDeck {dir osdi p} {
    # nets by pin name; clocks not named here sit low
    set byName {vdd vdd vip vip vin vin cip vip cin vin refp refp refn refn vcm vcm vcmi vcm
        rthp rthp rthn rthn ibias ib pc pc p2 p2 outp op outn on dh dh dl dl cm1 c1 cm2 c2}
    set nets [lmap pin [ports [prawn::util::root blocks stage stage_model.va]] {
        expr {[dict exists $byName $pin] ? [dict get $byName $pin] : 0}
    }]
    set pl [join [lmap {k v} $p {format %s=%.9g $k $v}] " "]
    set cir [join [list "* PRAWN stage model: input-referred noise in the amplify phase" \
        "vdd vdd 0 1.2" "vcm vcm 0 0.6" "vip vip 0 0.6 ac 1" "vin vin 0 0.6" "vrp refp 0 0.85" "vrn refn 0 0.35" \
        "vtp rthp 0 0.6625" "vtn rthn 0 0.5375" "vp2 p2 0 1.2" "vpc pc 0 1.2" "vp1e p1e 0 0" \
        "n1 [join $nets { }] stagemodel" \
        ".model stagemodel prawn_stage $pl" "rl op 0 1meg" "rl2 on 0 1meg" ".end"] \n]
    set ctl [list "* PRAWN stage model noise" ".control" "pre_osdi [file normalize $osdi]" "source ckt.cir" \
        "noise v(op,on) vip dec 50 1k 100g" "setplot noise2" "echo \"onoise \$&onoise_total\" > res.txt" "quit" ".endc" ".end"]
    prawn::bench::writeDeck $dir $cir [join $ctl \n]\n
}

proc prawn::model::noise {dir p {va {}}} {
    set osdi [compile [file join $dir va] $va]
    set deck [noiseDeck [file join $dir noise] $osdi $p]
    if {![prawn::sim::run [file join $dir noise] [file tail $deck]]} { prawn::util::fail "model noise run failed (see $dir/noise)" }
    set r [prawn::bench::readResults [file join $dir noise]]
    if {![dict exists $r onoise]} { prawn::util::fail "model noise run gave no result" }
    expr {[dict get $r onoise]/(2*(1+[dict get $p gain_err]))}
}
