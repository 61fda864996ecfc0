# The whole 1.5-bit stage around the op-amp: switch and comparator sizing,
# the sized stage netlist, the bench-fed clock phases, and the stage
# benches (comparator offset and kickback, gain and settling with the real
# switches, coherent FFT, supply spur).
package require math::statistics

namespace eval prawn::stage {
    # Switch characterization corner: the slow, low-supply corner at both
    # temperature extremes (the worst on-resistance and the largest spread)
    variable swCorner {ss 0.9 {-40 125}}
    # its sweep of the input level (V: from, to, step)
    variable ronSweep {0.3 0.9 0.01}
    # PMOS/NMOS width ratio of the reference transmission gates
    variable pratio 2
    # comparator latch, precharge and tail widths (um): minimum-length
    # devices well above minimum width, so their mismatch sits behind the
    # input pairs' gain; the tail passes both pairs' current
    variable compFixed {w_cn 2 w_cp 2 w_cr 1}
    # bootstrap circuit device width (um)
    variable wBoot 2
    # bench: source resistance per side of the input (ohm) and the supply
    # impedance of the spur bench (ohm, H)
    variable rSource 100
    variable zSupply {0.5 1e-9}
    # inverter chain of the spur bench: kit cell, stages and the wiring
    # load of each stage's output (F, 0: none); its clock aliases onto the
    # spur bin, not synchronous with fs. 32 sg13g2_inv_8 with 100 fF each
    # (about 5 pC per edge) gave -120 dBFS against -142 dBFS for this
    # chain, but took 10x the simulation time
    variable spurCell sg13g2_inv_4
    variable spurStages 16
    variable spurLoad 0
    # test probe of the spur bench: a differential tone of this amplitude
    # (V) at the chain's frequency added to its input (0: none)
    variable spurProbe 0
    # comparator offset bench: clock period, ramp half-range around the
    # threshold and the number of decisions along it
    variable compTper 5e-9
    variable compRamp 0.15
    # (100 decisions: 3 mV steps; 200 steps of 1.5 mV gave sigma 14.0 mV
    # and the largest offset 28.6 mV over 3 seeds, 100 gave 13.9 and 30.2
    # mV, for 35 % less CPU)
    variable compSteps 100
    # FFT record: points and input cycles (prime), short and full form
    variable fft {short {32 7} full {128 29}}
    # the supply-spur record: the chain's spur lands on one bin whatever
    # the record's length; a shorter record reads it higher, not lower
    # (16 points: -137.3 dBFS nominal at typical and -112.1 worst of three
    # seeds, against -143.5 and -124.0 with 32), the other residue patterns
    # folding into the bin, for half the simulation: the inverter chain's
    # edges make it the costliest bench
    variable spurRec {short {16 3} full {32 7}}
    # the residue transfer (the datasheet's): inputs across the full
    # scale, one per period in a rising staircase, at the centres of n
    # equal parts of +-VFS/2 (24: 41.7 mV apart, none within 20 mV of a
    # threshold +-Vref/4)
    variable residuePoints 24
    # warm-up clock periods before any record: the CMFB starts at its rest
    # level (bench hold), so 3 give the same figures as 6 (sgain at
    # ff/bcs/125 C/1.08 V, to the last digit)
    variable warmup 3
    # The worst-case sequences of the gain and settling benches (the op-amp's
    # flip bench with ideal switches, the stage's sgain with its own): name,
    # the inputs of the nominal periods before, the input of the long
    # amplify phase (seqLong amplify times) whose end is the settled value
    # and whose nominal end is what the next stage samples. g: inside the
    # d = 0 segment (residue +-2g); fs: the largest residues (+-0.48 V).
    # Gain: held input (h), previous residue at either extreme (p, m);
    # settling: from one full-scale residue to the other after alternating
    # ones (up) and after a settled one (dn).
    variable gainSeq {
        hp {g g g}     g
        hm {-g -g -g}  -g
        pp {fs}        g
        mp {-fs}       g
        pm {fs}        -g
        mm {-fs}       -g
        up {-fs fs -fs} fs
        dn {fs}        -fs
    }
    # the Monte Carlo seeds run the held gain pair and the transition only
    variable gainSeqMc {hp hm dn}
    variable seqLong 4
    # the gain input: 45 mV inside the thresholds (+-Vref/4), beyond the
    # largest comparator offset over the seeds (28.6 mV in 60): at 0.1 V
    # (25 mV inside) a seed decided d = -1 and its residue carried the DAC
    variable gSeq 0.08
    # reference pins of the stage benches: ideal sources through this
    # impedance each (ohm, H: a pad, a bond wire and an off-chip reference)
    variable refZ {10 1e-9}
    # the comparators' thresholds inside the stage (bench cth): a rising
    # staircase of inputs, one per period, across each threshold over
    # +-cthRange in steps of cthStep (V differential); the threshold is
    # the middle between the last input below it and the first above it
    # (resolution +-cthStep/2). 3 mV steps over +-30 mV: 42 periods after
    # the warm-up, about as long as sgain; a threshold beyond the ramp
    # reads as the ramp's half-range and a step (outside the 20 mV row
    # either way)
    variable cthRange 0.03
    variable cthStep 0.003
    # comparator clock after the fall of p1e: the bootstrapped top-plate
    # switch needs about 0.3 ns to turn off (sgain bench: a 0.1 ns delay let
    # the kickback into the sampled charge, 0.3 % gain error)
    variable compDelay 0.4e-9
}

# -- sizing

# Bootstrap gate boost as a fraction of VDD: Cb against the gate load
proc prawn::stage::kboot {t} {
    set r [dict get $t boot_ratio]
    expr {$r/(1.0+$r)}
}

# On-resistance (ohm for 1 um) of the transmission gate and of the
# bootstrapped NMOS over the input swing, per temperature, from ngspice.
# Returns dict temp -> {tg {v r ...} bs {v r ...}}.
proc prawn::stage::switchChar {t} {
    variable swCorner; variable pratio; variable ronSweep
    lassign $swCorner mos sc temps
    lassign $ronSweep vlo vhi vstep
    set vdd [expr {$sc*[dict get $t vdd]}]
    set dir [prawn::util::build char switch]
    file mkdir $dir
    set out [file join $dir ron.txt]
    file delete -force $out
    set map [list @MOS@ $mos @VDD@ $vdd @PRATIO@ $pratio @KBOOT@ [format %.4f [kboot $t]] \
        @OUT@ ron.txt @TEMPS@ $temps @VLO@ $vlo @VHI@ $vhi @VSTEP@ $vstep]
    prawn::util::writeAtomic [file join $dir ron.sp] [string map $map [prawn::util::slurp [prawn::util::root blocks stage ron.sp.in]]]
    prawn::sim::spiceinit $dir
    prawn::sim::run $dir ron.sp
    if {![file exists $out]} { prawn::util::fail "switch characterization failed: see [prawn::sim::log $dir]" }
    set rows [split [string trim [prawn::util::slurp $out]] \n]
    set r {}; set block -1; set last Inf
    foreach line $rows {
        lassign $line v rtg rbs
        if {$v < $last} { incr block }
        set last $v
        set tc [lindex $temps $block]
        dict lappend r $tc tg $v $rtg
        dict lappend r $tc bs $v $rbs
    }
    # dict lappend gives {tg v r tg v r ...}: regroup
    set res {}
    dict for {tc l} $r {
        set tg {}; set bs {}
        foreach {k v x} $l { if {$k eq "tg"} { lappend tg $v $x } else { lappend bs $v $x } }
        dict set res $tc [dict create tg $tg bs $bs]
    }
    return $res
}

# Largest R and largest spread of R (ohm for 1 um) within [lo, hi] over
# every temperature of a characterization, for switch kind tg or bs; and
# R at a given level.
proc prawn::stage::rStats {char kind lo hi} {
    set rmax 0; set dr 0
    dict for {tc d} $char {
        set mx 0; set mn Inf
        foreach {v r} [dict get $d $kind] {
            if {$v < $lo-1e-9 || $v > $hi+1e-9} continue
            set mx [expr {max($mx,$r)}]; set mn [expr {min($mn,$r)}]
        }
        set rmax [expr {max($rmax,$mx)}]
        set dr [expr {max($dr,$mx-$mn)}]
    }
    list $rmax $dr
}

# Pelgrom threshold coefficient of sg13_lv_nmos (V um), from the kit's
# mismatch parameters: sigma(dVT) of one device = A/sqrt(W L).
proc prawn::stage::avt {} {
    set d [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set m [prawn::util::slurp [file join $d sg13g2_moslv_mismatch.lib]]
    if {![regexp {sg13g2_lv_nmos_delvto_mm\s*=\s*([0-9.eE+-]+)} $m -> a]} {
        prawn::util::fail "cannot read sg13g2_lv_nmos_delvto_mm from the kit's sg13g2_moslv_mismatch.lib"
    }
    return $a
}

# Stage sizes: switches for linearity and settling, bootstrap capacitors,
# comparator input pairs for the offset row. Returns {params steps}: the
# netlist parameters (SI) and report steps like prawn::size::analyse's.
proc prawn::stage::sizes {t opsteps} {
    variable compFixed; variable wBoot; variable pratio
    set specrows [prawn::spec::load [prawn::util::root [dict get $t spec]]]
    set steps {}
    set S $prawn::size::recorder
    set pi [expr {acos(-1)}]
    set fs [dict get $t fs]; set vcm [dict get $t vcm]
    set cs [prawn::size::value $opsteps cs]; set cf [prawn::size::value $opsteps cf]
    set lsb [expr {[dict get $t vfs_diff]/2.0**[dict get $t bits]}]
    set a [expr {[dict get $t vfs_diff]/4.0}]
    set wf [dict get $t wfinger]
    set char [switchChar $t]
    # -- sampling switch: the signal-dependent part of the tracking delay,
    # w*C*dR*A at the Nyquist frequency, kept under a fraction of an LSB
    set eps [expr {[dict get $t sw_lsb_fraction]*$lsb}]
    set w [expr {$pi*$fs}]
    lassign [rStats $char tg [expr {$vcm-$a}] [expr {$vcm+$a}]] tgmax tgdr
    lassign [rStats $char bs [expr {$vcm-$a}] [expr {$vcm+$a}]] bsmax bsdr
    {*}$S sw_dr_tg "transmission gate: R spread over the swing, 1 um" $tgdr ohm "ss, 0.9 VDD, -40/125 C (ngspice)"
    {*}$S sw_dr_bs "bootstrapped NMOS: R spread over the swing, 1 um" $bsdr ohm "gate [format %.2f [kboot $t]] VDD above the input"
    set wtg [{*}$S w_tg_need "transmission gate width for linearity" [expr {$w*$cs*$a*$tgdr/$eps}] um \
        "pi fs * Cs * A * dR(1um)/W <= sw_lsb_fraction * LSB"]
    set wbs [expr {$w*$cs*$a*$bsdr/$eps}]
    {*}$S w_bs_need "bootstrapped switch width for linearity" $wbs um "same, bootstrapped"
    # settling of the sampling network to a quarter LSB in the sampling phase
    set ts [expr {0.5/$fs - 2*[dict get $t t_nonoverlap]}]
    set tau [expr {$ts/log(4*2.0**[dict get $t bits])}]
    set wtau [{*}$S w_bs_tau "bootstrapped width for tracking settling" [expr {$bsmax*($cs+$cf)/$tau}] um \
        "Rmax(1um)/W * (Cs+Cf) <= t_sample/ln(4*2^N) (top switch in series)"]
    set wsi [expr {max($wbs, $wtau)}]
    set choice [expr {$wtg <= [dict get $t sw_tg_wmax] ? "tg" : "bootstrapped"}]
    # the topology has the bootstrapped form only; where a gate would do,
    # the report says so rather than pretending to switch topology
    {*}$S sw_kind "transmission gate refused for linearity (1) / would do (0); bootstrapped either way" \
        [expr {$choice eq "tg" ? 0 : 1}] - "a transmission gate only if its width <= sw_tg_wmax ([dict get $t sw_tg_wmax] um)"
    # whole fingers, rounded up: both widths are minima
    set ngsi [expr {max(1, int(ceil($wsi/$wf - 1e-9)))}]
    set wsi [expr {$ngsi*$wf*1e-6}]
    {*}$S w_si "input, feedback and DAC switch width" [expr {$wsi*1e6}] um "fingers of wfinger, rounded up"
    # top switch: both capacitors through one device at the constant vcmi.
    # It needs no linearity (its level is constant) and little width for
    # settling (w_bs_tau), but its channel charge, released while it turns
    # off with the bottom plates still on the input, flows partly through
    # the input switches, whose on-resistance differs between the halves
    # and with the previous residue (the bootstrap's gate charge): so it is
    # given top_tau_ratio times the input switch's time constant (1 before
    # the sgain bench's split of the stage's gain error: 48 um, 0.12 % at
    # ss/bcs/-40C/1.08V; 2: 24 um, 0.04 %)
    lassign [rStats $char bs [dict get $t vcm_in] [dict get $t vcm_in]] rtop
    # an even finger count: the top-plate dummies are half of it
    lassign [prawn::netlist::quantize [expr {$rtop*($cs+$cf)/($bsmax*$cs)*$wsi/[dict get $t top_tau_ratio]}] [expr {$wf*1e-6}] 2] wst ngst
    {*}$S w_st "top-plate switch width" [expr {$wst*1e6}] um "R(vcmi)/W_st*(Cs+Cf) = top_tau_ratio * Rmax/W_si*Cs"
    # bootstrap capacitor against the gates it lifts (two switches), the
    # bootstrap devices on that node and the node's wiring in the layout
    # (boot_wire_cap: measured on the extracted stage)
    set corner [dict get $t corner]
    set cgw [prawn::tables::lookup nmos $corner 0.13 gmid 5 cggw]
    set cwire [dict get $t boot_wire_cap]
    set cg [expr {(2*$wsi + 3*$wBoot*1e-6)*$cgw + $cwire}]
    set cb [{*}$S cboot "bootstrap capacitor" [expr {[dict get $t boot_ratio]*$cg}] F "boot_ratio * ((2 W_si + 3 W_boot) * Cgg/W + boot_wire_cap)"]
    set cgt [expr {(2*$wst + 3*$wBoot*1e-6)*$cgw + $cwire}]
    set cbt [{*}$S cboot_top "bootstrap capacitor, top switch" [expr {[dict get $t boot_ratio]*$cgt}] F "same, two top switches"]
    # -- comparator: four input devices (two pairs) add their threshold
    # mismatch: sigma^2 = 4 A^2/(W L), for a share of the offset row
    set avt [avt]
    set sig [expr {[prawn::spec::limit $specrows comp_offset]/[dict get $t comp_margin]}]
    {*}$S avt "NMOS threshold mismatch coefficient (kit)" [expr {$avt*1e-6}] V*m "sigma(dVT) = A/sqrt(WL), sg13g2_moslv_mismatch.lib"
    {*}$S comp_sigma "input-pair offset aimed for" $sig V "spec comp_offset / comp_margin"
    set lc [dict get $t comp_l]
    set wl [expr {4*($avt/$sig)**2}]
    {*}$S comp_wl "comparator input device area" $wl um2 "4 A^2 / sigma^2 (two pairs)"
    set ngci [expr {max(1, int(ceil($wl/$lc/$wf - 1e-9)))}]
    set wci [expr {$ngci*$wf*1e-6}]
    {*}$S w_ci "comparator input device width" [expr {$wci*1e6}] um "W L / comp_l, fingers of wfinger"
    # -- on-chip decoupling of the reference pins, in MIM units of one
    # side: a DAC level gives one sampling capacitor's charge per cycle,
    # at most Cs*Vref, which may move it by ref_kick at most; the
    # thresholds and vcmi carry only gate and top-plate charge
    set cdu [prawn::bench::mimCap [dict get $t decap_unit]]
    set vref [expr {[dict get $t vfs_diff]/2.0}]
    set qdac [{*}$S q_dac "charge a DAC level gives per cycle" [expr {$cs*$vref}] C "Cs * Vref"]
    set mdd [expr {int(ceil($qdac/[dict get $t ref_kick]/$cdu - 1e-9))}]
    {*}$S c_dec_dac "decoupling per DAC level" [expr {$mdd*$cdu}] F "Q_dac / ref_kick, in units of [dict get $t decap_unit] um"
    set mdt [expr {max(1, int(ceil([dict get $t ref_decap_min]/$cdu - 1e-9)))}]
    {*}$S c_dec_th "decoupling per threshold and vcmi" [expr {$mdt*$cdu}] F "ref_decap_min, in units"
    # -- parameters
    set p [dict create cdu_s [dict get $t decap_unit] m_dd $mdd m_dt $mdt w_si $wsi ng_si $ngsi w_sip [expr {$pratio*$wsi}] ng_sip $ngsi \
        w_st $wst ng_st $ngst cbs_s [prawn::bench::mimSide $cb] cbf_s [prawn::bench::mimSide $cb] \
        cbt_s [prawn::bench::mimSide $cbt] w_b [expr {$wBoot*1e-6}] \
        w_ci $wci ng_ci $ngci l_ci [expr {$lc*1e-6}] w_ct [expr {2*$wci}] ng_ct [expr {2*$ngci}]]
    foreach {k v} $compFixed { dict set p $k [expr {$v*1e-6}] }
    list $p $steps
}

# The sized stage netlist text.
proc prawn::stage::netlist {t steps} {
    lassign [sizes $t $steps] p st
    set lines {}
    dict for {k v} $p {
        if {[string match *_s $k]} {
            lappend lines ".param $k=[prawn::netlist::side $v]"
        } elseif {[string match ng_* $k] || [string match m_* $k]} {
            lappend lines ".param $k=$v"
        } else {
            lappend lines ".param $k=[prawn::netlist::um $v]"
        }
    }
    # the MDAC capacitors come from mdac.sp, included beside this file
    set hdr "* sized by PRAWN for target [dict get $t name]"
    string map [list @PARAMS@ "$hdr\n[join $lines \n]"] [prawn::util::slurp [prawn::util::root blocks stage stage.sp.in]]
}

proc prawn::stage::report {t steps} {
    lassign [sizes $t $steps] p st
    set r [split [prawn::size::report $t $st] \n]
    join [linsert [lrange $r 1 end] 0 "PRAWN stage sizing: switches, bootstraps, comparators"] \n
}

# -- clocks

# Bench-fed non-overlapping phases. The bench starts inside a sampling
# phase (a clean DC state: every sampling switch on, every amplify switch
# off), then runs one period per element of amps: amplify for that long
# (s), non-overlap, sample for T/2 - 2 tno, 2 tno. p1e falls 0.5 ns before
# p1 (bottom-plate sampling); the comparators evaluate from compDelay
# after p1e starts to fall (once the top-plate switch is off, so their
# kickback cannot reach the sampled charge) to 0.5 ns after the amplify
# phase ends.
# Returns dict: text (PWL sources), sample (sampling instants: the first
# is the DC start's), amp (times just before each amplify phase ends),
# ampStart, tstop.
proc prawn::stage::clocks {t vdd amps} {
    set tno [dict get $t t_nonoverlap]
    set T [expr {1.0/[dict get $t fs]}]
    set S [expr {$T/2 - 2*$tno}]
    variable compDelay
    set early 0.5e-9; set tr 0.1e-9
    set p1 {}; set p1e {}; set p2 {}; set pc {}
    set sample {}; set amp {}; set ampStart {}
    # first sampling phase from t = 0
    set ts 0.0
    lappend p1 [list -1 [expr {$ts+$S}]]
    lappend p1e [list -1 [expr {$ts+$S-$early}]]
    lappend sample [expr {$ts+$S-$early}]
    set tc [expr {$ts+$S-$early+$compDelay}]
    set t0 [expr {$ts+$S+2*$tno}]
    foreach a $amps {
        lappend p2 [list $t0 [expr {$t0+$a}]]
        lappend ampStart $t0
        lappend amp [expr {$t0+$a-0.05e-9}]
        lappend pc [list $tc [expr {$t0+$a+$early}]]
        set ts [expr {$t0+$a+$tno}]
        lappend p1 [list $ts [expr {$ts+$S}]]
        lappend p1e [list $ts [expr {$ts+$S-$early}]]
        lappend sample [expr {$ts+$S-$early}]
        set tc [expr {$ts+$S-$early+$compDelay}]
        set t0 [expr {$ts+$S+2*$tno}]
    }
    set tstop [expr {$t0 - 2*$tno}]
    set lines {}
    foreach {name iv} [list p1 $p1 p1e $p1e p2 $p2 pc $pc] {
        lappend lines [pwlLine v$name $name $iv $vdd $tr 0]
        if {$name ne "pc"} { lappend lines [pwlLine v${name}b ${name}b $iv $vdd $tr 1] }
    }
    dict create text [join $lines \n] sample $sample amp $amp ampStart $ampStart tstop $tstop
}

# One PWL source high during each interval {rise fall} (rise -1: high
# from the start); inverted when inv is 1.
proc prawn::stage::pwlLine {src node intervals vdd tr inv} {
    set hi [expr {$inv ? 0 : $vdd}]; set lo [expr {$inv ? $vdd : 0}]
    set pts {}
    set first [lindex $intervals 0 0]
    lappend pts 0 [expr {$first < 0 ? $hi : $lo}]
    foreach iv $intervals {
        lassign $iv r f
        if {$r >= 0} { lappend pts [format %.4e $r] $lo [format %.4e [expr {$r+$tr}]] $hi }
        lappend pts [format %.4e $f] $hi [format %.4e [expr {$f+$tr}]] $lo
    }
    return "$src $node 0 pwl([join $pts { }])"
}

# -- benches

# The stage instance of a bench with its DC-start helpers and the next
# stage's load. sfx names a second instance; vip/vin feed its MDAC,
# cip/cin its sub-ADC.
proc prawn::stage::dut {sfx vip vin cip cin} {
    set x x1$sfx; set op oap$sfx; set on oan$sfx
    set l [list "$x vdd 0 $vip $vin $cip $cin refp refn vcm vcmi rthp rthn ibias p1 p1b p1e p1eb pc p2 p2b $op $on dh$sfx dl$sfx cm1$sfx cm2$sfx stage" \
        "* DC level of the op-amp's CMFB controls at the start (the rest state" \
        "* of the switched-capacitor CMFB), released 0.5 ns into the run" \
        "eh1$sfx h1$sfx 0 vol='v($x.xoa.vbp)+0.5*(v($x.xoa.o1a)+v($x.xoa.o1b))-v($x.xoa.vref1)'" \
        "eh2$sfx h2$sfx 0 vol='v($x.xoa.vbn2)+0.5*(v($op)+v($on))-v(vcm)'" \
        "sh1$sfx h1$sfx cm1$sfx hold 0 swhold" "sh2$sfx h2$sfx cm2$sfx hold 0 swhold" \
        ".nodeset v($op)={vcmv} v($on)={vcmv}" \
        "* next stage: its sampling capacitors (MIM) and parasitics" \
        "xclp$sfx $op 0 cap_cmim l={cl_s*1u} w={cl_s*1u}" "xcln$sfx $on 0 cap_cmim l={cl_s*1u} w={cl_s*1u}" \
        "clxp$sfx $op 0 {cx}" "clxn$sfx $on 0 {cx}"]
    join $l \n
}

# Input source text: differential waveform source vsd (node sd, volts
# differential) split about vcm, through the source resistance.
proc prawn::stage::input {wave} {
    variable rSource
    join [list "vsd sd 0 $wave" \
        "esp sip 0 vol='v(vcm)+v(sd)/2'" "esn sin 0 vol='v(vcm)-v(sd)/2'" \
        "rsp sip vip $rSource" "rsn sin vin $rSource"] \n
}

# PWL of a differential input that holds value k from the middle of the
# amplify phase before sampling instant k until the next one.
proc prawn::stage::stepInput {clk values} {
    set pts [list 0 [format %.6f [lindex $values 0]]]
    foreach v [lrange $values 1 end] ts [lrange [dict get $clk ampStart] 0 end] {
        if {$v eq "" || $ts eq ""} break
        set tch [expr {$ts + 2e-9}]
        lappend pts [format %.4e $tch] [lindex $pts end] [format %.4e [expr {$tch+0.1e-9}]] [format %.6f $v]
    }
    return "pwl([join $pts { }])"
}

# The plan of a worst-case sequence bench: the amplify time and input of
# every period (warm-up first), and for each sequence entry the index of
# its long phase. vals maps the symbols g and fs to input volts.
proc prawn::stage::seqPlan {t names vals} {
    variable warmup; variable gainSeq; variable seqLong
    set tamp [expr {0.5/[dict get $t fs] - [dict get $t t_nonoverlap]}]
    set amps [lrepeat $warmup $tamp]; set ins [lrepeat $warmup 0.0]
    set at {}
    foreach {name before last} $gainSeq {
        if {$name ni $names} continue
        foreach v $before { lappend amps $tamp; lappend ins [seqValue $v $vals] }
        dict set at $name [llength $amps]
        lappend amps [expr {$seqLong*$tamp}]; lappend ins [seqValue $last $vals]
    }
    list $amps $ins $at
}

proc prawn::stage::seqValue {v vals} {
    if {[string is double -strict $v]} { return $v }
    set sign [expr {[string index $v 0] eq "-" ? -1.0 : 1.0}]
    expr {$sign*[dict get $vals [string trimleft $v -]]}
}

# Control lines reading a sequence bench: the differential output at the
# nominal end (amp_NAME) and at the end (fin_NAME) of each entry's long
# phase, the decisions there (dfin_NAME, stage only), and the largest
# output common-mode error at the end of every amplify phase after the
# warm-up (cm_max). vd, vc and dd are the bench's vectors.
proc prawn::stage::seqMeas {t clk at {decisions 1}} {
    variable warmup
    set tamp [expr {0.5/[dict get $t fs] - [dict get $t t_nonoverlap]}]
    set starts [dict get $clk ampStart]; set ends [dict get $clk amp]
    set l {}
    dict for {name i} $at {
        lappend l [format "meas tran amp_%s find vd at=%.5e" $name [expr {[lindex $starts $i]+$tamp-0.05e-9}]] \
            "echo \"amp_$name \$&amp_$name\" >> res.txt" \
            [format "meas tran fin_%s find vd at=%.5e" $name [lindex $ends $i]] "echo \"fin_$name \$&fin_$name\" >> res.txt"
        if {$decisions} {
            lappend l [format "meas tran dfin_%s find dd at=%.5e" $name [lindex $ends $i]] "echo \"dfin_$name \$&dfin_$name\" >> res.txt"
        }
    }
    lappend l "let cm_max = 0"
    for {set i $warmup} {$i < [llength $ends]} {incr i} {
        lappend l [format "meas tran cmk%d find vc at=%.5e" $i [lindex $ends $i]] \
            "if abs(cmk$i) > cm_max" "  let cm_max = abs(cmk$i)" "end"
    }
    lappend l "echo \"cm_max \$&cm_max\" >> res.txt"
    return $l
}

# Figures of a sequence bench's results r: gain error (the worst of the
# held and extreme-previous pairs, and the held pair signed), the residue
# offset, settling after the full-scale transitions (LSB), the common-mode
# error. g: the gain input; lsb in volts. Missing entries are left out.
proc prawn::stage::seqFigures {r g lsb} {
    set f {}
    set worst -1; set worstSigned 0
    foreach a {hp pp mp} {
        foreach b {hm pm mm} {
            if {![dict exists $r fin_$a] || ![dict exists $r fin_$b]} continue
            set e [expr {([dict get $r fin_$a]-[dict get $r fin_$b])/(2*$g)/2.0 - 1.0}]
            if {abs($e) > $worst} { set worst [expr {abs($e)}]; set worstSigned $e }
            if {$a eq "hp" && $b eq "hm"} {
                dict set f gain_error_signed $e
                dict set f offset_signed [expr {([dict get $r fin_hp]+[dict get $r fin_hm])/2.0/(2.0*(1+$e))}]
            }
        }
    }
    if {$worst >= 0} { dict set f gain_error_worst $worst }
    set e -1
    foreach n {up dn} {
        if {[dict exists $r amp_$n] && [dict exists $r fin_$n]} {
            set e [expr {max($e, abs([dict get $r amp_$n]-[dict get $r fin_$n])/2.0/$lsb)}]
        }
    }
    if {$e >= 0} { dict set f settling $e }
    if {[dict exists $r cm_max]} { dict set f cm_output [dict get $r cm_max] }
    return $f
}

# The reference sources of a stage bench: each pin from its ideal level
# through refZ.
proc prawn::stage::refSources {} {
    variable refZ
    lassign $refZ zr zl
    set l {}
    foreach {pin level} {vcm {vcmv} refp {vcmv+vref/2} refn {vcmv-vref/2} rthp {vcmv+vref/8} rthn {vcmv-vref/8} vcmi {vcmiv}} {
        lappend l "v$pin ${pin}_s 0 {$level}" "rz$pin ${pin}_s ${pin}_z $zr" "lz$pin ${pin}_z $pin $zl"
    }
    join $l \n
}

# Deck of a stage bench at corner c in dir. Benches:
#   sgain  gain (two inputs inside d = 0, long amplify phases) and
#          settling of the largest residues (+-0.48 V) at the end of the
#          nominal amplify phase against their long-phase final values
#   fft    coherent record of the residue and the decisions (sine input)
#   spur   the same record with a DC input and the inverter chain
#          switching on the shared supply
#   kick   two stages on one input: x1's sub-ADC on it, x1k's sub-ADC on a
#          copy; the residue difference is the kickback
#   residue  the residue and decisions of residuePoints inputs across the
#          full scale, one per period (the datasheet's transfer curve)
#   cth    the comparators' thresholds inside the stage: a staircase
#          across each threshold, one decision per period, the input on
#          the stage's own input network (the comp_offset row's "stage"
#          lines)
# Returns the run.sp path; the bench's meta data (what each result means)
# is written to meta.txt beside it.
proc prawn::stage::deck {t bench c design dir args} {
    variable warmup; variable fft; variable spurRec; variable zSupply; variable spurCell; variable spurStages; variable spurLoad; variable spurProbe; variable rSource
    variable gainSeq; variable gainSeqMc; variable refZ; variable gSeq; variable residuePoints
    set opts [dict merge {-form short} $args]
    lassign $c m k temp s seed
    set vdd [expr {$s*[dict get $t vdd]}]
    set vcm [dict get $t vcm]
    set T [expr {1.0/[dict get $t fs]}]
    set tno [dict get $t t_nonoverlap]
    set tamp [expr {$T/2-$tno}]
    set vref [expr {[dict get $t vfs_diff]/2.0}]
    set title ""; set supply "rsup vsup vdd 1m"; set snote "ideal (1 mOhm)"; set extra ""
    set meas {}; set seqLines {}; set saves {v(oap) v(oan) v(dh) v(dl) i(vsup) v(vcm)}
    set dutText [dut "" vip vin vip vin]
    set meta [dict create bench $bench]
    switch -- $bench {
        sgain {
            set title "gain and settling with the real switches: worst-case sequences"
            set names [expr {$seed ? $gainSeqMc : [lmap {n b l} $gainSeq {set n}]}]
            set vals [dict create g $gSeq fs [expr {$vref - 0.01}]]
            lassign [seqPlan $t $names $vals] amps ins at
            set clk [clocks $t $vdd $amps]
            set wave [stepInput $clk $ins]
            set seqLines [seqMeas $t $clk $at 1]
            dict set meta g $gSeq
        }
        fft - spur {
            lassign [dict get [expr {$bench eq "fft" ? $fft : $spurRec}] [dict get $opts -form]] n cyc
            set amps [lrepeat [expr {$warmup+$n}] $tamp]
            set clk [clocks $t $vdd $amps]
            set t0 [lindex [dict get $clk sample] $warmup]
            if {$bench eq "fft"} {
                set title "coherent FFT record: $n points, $cyc cycles"
                # near full scale: 0.5 dB below, so the peaks stay inside the
                # residue's range with the comparators' offsets
                set amp [expr {$vref*10**(-0.5/20)}]
                set fin [expr {double($cyc)/$n*[dict get $t fs]}]
                # the phase puts sample 0 of the record at t0
                set wave [format "sin(0 %.6f %.6e 0 0 %.4f)" $amp $fin [expr {-360.0*fmod($fin*$t0,1.0)}]]
                dict set meta fin $fin; dict set meta amp $amp
            } else {
                set title "supply spur: $spurStages $spurCell, [expr {$spurLoad*1e15}] fF each, on the shared supply"
                set wave "dc 0.03"
                lassign $zSupply zr zl
                set supply "rsup vsup vz $zr\nlsup vz vdd $zl"
                set snote "[expr {$zr}] ohm in series with [expr {$zl*1e9}] nH to the ideal source"
                # chain clock: bin cyc of the record, aliased from above fs
                set fd [expr {(3.0*$n + $cyc)/$n*[dict get $t fs]}]
                if {$spurProbe} { set wave [format "dc 0.03 sin(0.03 %g %.6e)" $spurProbe $fd] }
                set lines [list ".include sg13g2_stdcell.spice" \
                    [format "vdig dg0 0 pulse(0 {vddv} 0 50p 50p %.4e %.4e)" [expr {0.5/$fd-50e-12}] [expr {1.0/$fd}]]]
                for {set i 0} {$i < $spurStages} {incr i} {
                    lappend lines "xinv$i dg[expr {$i+1}] dg$i vdd 0 $spurCell"
                    if {$spurLoad > 0} { lappend lines "cw$i dg[expr {$i+1}] 0 $spurLoad" }
                }
                set extra [join $lines \n]
                dict set meta fdig $fd
            }
            set i 0
            foreach a [lrange [dict get $clk amp] $warmup end] { lappend meas [list r$i $a]; incr i }
            dict set meta n $n; dict set meta cycles $cyc
            dict set meta tavg [list [lindex [dict get $clk ampStart] $warmup] [dict get $clk tstop]]
        }
        cth {
            variable cthRange; variable cthStep
            set n [expr {int(round(2*$cthRange/$cthStep)) + 1}]
            set th [expr {$vref/4.0}]
            set up [lmap i [lsearch -all [lrepeat $n x] x] {expr {$th - $cthRange + $i*$cthStep}}]
            set lo [lmap i [lsearch -all [lrepeat $n x] x] {expr {-$th - $cthRange + $i*$cthStep}}]
            set ins [concat $up $lo]
            set title "comparator thresholds inside the stage: [llength $ins] inputs across +-Vref/4, one per period"
            set clk [clocks $t $vdd [lrepeat [expr {$warmup+[llength $ins]}] $tamp]]
            set wave [stepInput $clk [concat [lrepeat $warmup [lindex $ins 0]] $ins]]
            set i 0
            foreach a [lrange [dict get $clk amp] $warmup end] { lappend meas [list r$i $a]; incr i }
            dict set meta n [llength $ins]; dict set meta inputs $ins; dict set meta nup $n
            dict set meta ramp $cthRange; dict set meta step $cthStep
        }
        residue {
            set n $residuePoints
            set vfs [dict get $t vfs_diff]
            set ins [lmap i [lsearch -all [lrepeat $n x] x] {expr {-$vfs/2 + ($i+0.5)*$vfs/$n}}]
            set title "residue transfer: $n inputs across the full scale, one per period"
            set clk [clocks $t $vdd [lrepeat [expr {$warmup+$n}] $tamp]]
            set wave [stepInput $clk [concat [lrepeat $warmup [lindex $ins 0]] $ins]]
            set i 0
            foreach a [lrange [dict get $clk amp] $warmup end] { lappend meas [list r$i $a]; incr i }
            dict set meta n $n; dict set meta inputs $ins
        }
        kick {
            set title "comparator kickback: x1's sub-ADC on its MDAC's input, x1k's on a separate copy"
            # just past the upper threshold: the slowest regeneration
            set vk [expr {$vref/4 + 0.002}]
            set amps [lrepeat [expr {$warmup+2}] $tamp]
            set clk [clocks $t $vdd $amps]
            set wave "dc $vk"
            # x1k: its MDAC and its sub-ADC each on a copy of the input
            # through the same source resistance, so no kick of its
            # comparators reaches its MDAC's input
            append dutText \n "* copies of the input for x1k's MDAC and sub-ADC" \
                \n "rmp sip mvp $rSource" \n "rmn sin mvn $rSource" \
                \n "rkp sip kip $rSource" \n "rkn sin kin $rSource" \n [dut k mvp mvn kip kin]
            lappend saves v(oapk) v(oank) v(vip) v(vin)
            set i 0
            foreach a [lrange [dict get $clk amp] $warmup end] { lappend meas [list r$i $a] [list rk$i $a]; incr i }
            # the input's disturbance while the comparators regenerate
            set ts [lindex [dict get $clk sample] end-1]
            dict set meta window [list [expr {$ts-1e-9}] [expr {$ts+2.5e-9}]]
            dict set meta vk $vk
        }
        default { prawn::util::fail "unknown stage bench '$bench'" }
    }
    lassign $refZ zr zl
    set cirmap [list @TITLE@ $title @CORNER@ [prawn::bench::label $c] @LIBS@ [prawn::bench::libs $c] @TEMP@ $temp \
        @REFZNOTE@ "$zr ohm and [expr {$zl*1e9}] nH" @REFS@ [refSources] \
        @VDD@ $vdd @VCM@ $vcm @VCMI@ [dict get $t vcm_in] @VREF@ $vref @RSRC@ $rSource \
        @SUPPLYNOTE@ $snote @SUPPLY@ $supply @IBIAS@ [dict get $t ibias] @CLOCKS@ [dict get $clk text] \
        @INPUT@ [input $wave] @DUT@ $dutText @EXTRA@ $extra]
    set dsn [file normalize $design]
    set cir [string map $cirmap [prawn::util::slurp [prawn::util::root blocks stage stage.cir.in]]]
    foreach f {opamp.sp mdac.sp stage.sp} {
        set cir [string map [list ".include $f" ".include [file join $dsn $f]"] $cir]
    }
    # control: save only what is read, run, read each instant
    set ctl [list "* PRAWN stage bench $bench, corner [prawn::bench::label $c]. Writes res.txt." ".control" \
        "set wr_singlescale" "option numdgt=7" \
        [expr {$seed ? "setseed $seed" : "* nominal devices"}] "source ckt.cir" "save [join $saves { }]" \
        [format "tran 0.1n %.6e 0 0.1n" [dict get $clk tstop]] \
        "let vd = v(oap)-v(oan)" "let vc = (v(oap)+v(oan))/2-v(vcm)" "let dd = v(dh)+v(dl)" "echo \"bench $bench\" > res.txt" {*}$seqLines]
    if {$bench eq "kick"} {
        lappend ctl "let vdk = v(oapk)-v(oank)" "let vin_d = v(vip)-v(vin)"
        lassign [dict get $meta window] w0 w1
        lappend ctl [format "meas tran kmax max vin_d from=%.4e to=%.4e" $w0 $w1] \
            [format "meas tran kmin min vin_d from=%.4e to=%.4e" $w0 $w1] \
            [format "meas tran kref find vin_d at=%.4e" $w0] \
            "echo \"kick_in_max \$&kmax\" >> res.txt" "echo \"kick_in_min \$&kmin\" >> res.txt" "echo \"kick_in_ref \$&kref\" >> res.txt"
    }
    foreach mt $meas {
        lassign $mt name at
        set vec [expr {[string match rk* $name] ? "vdk" : "vd"}]
        lappend ctl [format "meas tran %s find %s at=%.5e" $name $vec $at] "echo \"$name \$&$name\" >> res.txt"
        if {$vec eq "vd"} {
            lappend ctl [format "meas tran d%s find dd at=%.5e" $name $at] "echo \"d$name \$&d$name\" >> res.txt"
        }
    }
    if {[dict exists $meta tavg]} {
        lassign [dict get $meta tavg] a0 a1
        lappend ctl "let isup = -i(vsup)" [format "meas tran iavg avg isup from=%.5e to=%.5e" $a0 $a1] \
            "echo \"iavg \$&iavg\" >> res.txt"
    }
    lappend ctl "quit" ".endc" ".end"
    prawn::bench::writeDeck $dir $cir [join $ctl \n]\n $meta
}

# -- reading the benches

# res.txt of a stage bench as a dict (numbers only) and meta.txt.
proc prawn::stage::results {dir} {
    set r [prawn::bench::readResults $dir]
    set mf [file join $dir meta.txt]
    set meta [expr {[file exists $mf] ? [prawn::util::slurp $mf] : {}}]
    list $r $meta
}

# The stage input reconstructed from residue r and decision d (-1, 0, 1),
# the decision read as the sum of the two comparator outputs (0, VDD, 2VDD):
# vin = (r + d Vref)/2, the ideal digital correction of a 1.5-bit stage.
proc prawn::stage::reconstruct {r key n vref vdd} {
    set x {}
    for {set i 0} {$i < $n} {incr i} {
        if {![dict exists $r $key$i] || ![dict exists $r d$key$i]} { return {} }
        set d [expr {round([dict get $r d$key$i]/$vdd) - 1}]
        lappend x [expr {([dict get $r $key$i] + $d*$vref)/2.0}]
    }
    return $x
}

# Figures of one stage bench directory as a dict.
proc prawn::stage::figures {t dir vdd} {
    lassign [results $dir] r meta
    if {![dict exists $meta bench]} { return {} }
    set vref [expr {[dict get $t vfs_diff]/2.0}]
    set lsb [expr {[dict get $t vfs_diff]/2.0**[dict get $t bits]}]
    set f {}
    switch -- [dict get $meta bench] {
        sgain {
            # the gain entries must have decided d = 0 (the residue alone
            # carries the gain): a wrong decision gives no figure
            foreach n {hp hm pp mp pm mm} {
                if {[dict exists $r dfin_$n] && abs([dict get $r dfin_$n]/$vdd - 1.0) > 0.5} { return {} }
            }
            set f [seqFigures $r [dict get $meta g] $lsb]
        }
        fft {
            set x [reconstruct $r r [dict get $meta n] $vref $vdd]
            if {$x eq ""} { return {} }
            lassign [prawn::meas::toneFigures [prawn::meas::spectrum $x] [dict get $meta cycles]] sndr sfdr enob
            dict set f sndr $sndr; dict set f sfdr $sfdr; dict set f enob $enob
            if {[dict exists $r iavg]} { dict set f power [expr {$vdd*[dict get $r iavg]}] }
        }
        spur {
            set x [reconstruct $r r [dict get $meta n] $vref $vdd]
            if {$x eq ""} { return {} }
            dict set f spur [prawn::meas::dbfs [prawn::meas::spectrum $x] [dict get $meta cycles] [dict get $t vfs_diff]]
        }
        cth {
            # each threshold: the middle between the last input deciding
            # below it and the first deciding above (the decision sum
            # dh + dl in VDD: 1 to 2 across +Vref/4, 0 to 1 across
            # -Vref/4); a threshold beyond either end of the ramp counts
            # as the half-range and a step on that side
            set ins [dict get $meta inputs]; set nup [dict get $meta nup]
            set vref4 [expr {$vref/4.0}]
            set out [expr {[dict get $meta ramp] + [dict get $meta step]}]
            foreach {key first last level ideal} [list offset_h 0 [expr {$nup-1}] 1.5 $vref4 \
                    offset_l $nup [expr {[llength $ins]-1}] 0.5 [expr {-$vref4}]] {
                set off $out
                for {set i $first} {$i <= $last} {incr i} {
                    if {![dict exists $r dr$i]} { return {} }
                    if {[dict get $r dr$i]/$vdd > $level} {
                        set off [expr {$i == $first ? -$out : ([lindex $ins $i] + [lindex $ins [expr {$i-1}]])/2.0 - $ideal}]
                        break
                    }
                }
                dict set f $key $off
            }
        }
        compoff {
            # offsets of both comparators; a threshold outside the ramp
            # (no decision change) counts as the ramp's half-range
            set vref2 [expr {$vref/4}]
            foreach {key th} [list th_h $vref2 th_l [expr {-$vref2}]] n {offset_h offset_l} {
                dict set f $n [expr {[dict exists $r $key] ? [dict get $r $key]-$th : [dict get $meta ramp]}]
            }
        }
        kick { set f [kickFigures $r] }
    }
    return $f
}

# Figures of the kick bench's results r: kickback, the largest residue
# difference over the decisions (each half the differential difference
# between the run with the comparators, r_i, and without, rk_i); and
# kick_input, the largest excursion of the comparator input from its
# level before the decision, either way.
proc prawn::stage::kickFigures {r} {
    set e {0}
    for {set i 0} {[dict exists $r r$i]} {incr i} {
        lappend e [expr {abs([dict get $r r$i]-[dict get $r rk$i])/2.0}]
    }
    set f [dict create kickback [tcl::mathfunc::max {*}$e]]
    if {[dict exists $r kick_in_max]} {
        set ref [dict get $r kick_in_ref]
        dict set f kick_input [tcl::mathfunc::max [expr {[dict get $r kick_in_max]-$ref}] [expr {$ref-[dict get $r kick_in_min]}]]
    }
    return $f
}

# Deck of the comparator offset bench (both comparators, one corner or
# Monte Carlo seed). The comparator sizes are read from the design's
# stage.sp, so a hand-edited design is benched as it stands.
proc prawn::stage::compDeck {t c design dir} {
    variable compTper; variable compRamp; variable compSteps
    lassign $c m k temp s seed
    set vdd [expr {$s*[dict get $t vdd]}]
    set dsn [file normalize $design]
    set params {}
    foreach line [split [prawn::util::slurp [file join $dsn stage.sp]] \n] {
        if {[regexp {^\.param ((w|ng|l)_c[intpr]+=\S+)$} $line -> kv]} { lappend params ".param $kv" }
    }
    if {[llength $params] < 8} { prawn::util::fail "design $dsn: stage.sp lacks the comparator sizes" }
    set tramp [expr {$compSteps*$compTper}]
    set map [list @CORNER@ [prawn::bench::label $c] @LIBS@ [prawn::bench::libs $c] @TEMP@ $temp @VDD@ $vdd \
        @VCM@ [dict get $t vcm] @VREF@ [expr {[dict get $t vfs_diff]/2.0}] @PARAMS@ [join $params \n] \
        @TCLK@ $compTper @RAMP@ $compRamp @TRAMP@ $tramp]
    set cir [string map $map [prawn::util::slurp [prawn::util::root blocks stage compoff.cir.in]]]
    set cir [string map [list ".include stage.sp" ".include [file join $dsn stage.sp]"] $cir]
    # the stage.sp subckt stage needs the MDAC and op-amp files only when
    # instantiated; the comparator subckts stand alone
    set ctl [list "* PRAWN comparator offset bench, corner [prawn::bench::label $c]. Writes res.txt." ".control" \
        "set wr_singlescale" "option numdgt=7" [expr {$seed ? "setseed $seed" : "* nominal devices"}] \
        "source ckt.cir" "save v(dh) v(dl) v(sh) v(sl)" [format "tran 0.1n %.6e 0 0.05n" $tramp] \
        "echo \"bench compoff\" > res.txt" \
        "meas tran vh find v(sh) when v(dh)=[expr {$vdd/2}] rise=1" \
        "meas tran vl find v(sl) when v(dl)=[expr {$vdd/2}] rise=1" \
        "echo \"th_h \$&vh\" >> res.txt" "echo \"th_l \$&vl\" >> res.txt" "quit" ".endc" ".end"]
    prawn::bench::writeDeck $dir $cir [join $ctl \n]\n [list bench compoff ramp $compRamp]
}
