# Sizing the first pipeline stage from a converter target: the class-A
# switched-capacitor analysis of Murmann's paper, with the device tables
# standing in for square-law guesses.
package require json::write

namespace eval prawn::size {
    # Every key a target must give, with the check its value must pass.
    variable keys {
        name            word
        bits            int
        fs              pos
        bits_per_stage  pos
        vfs_diff        pos
        vdd             pos
        vcm             pos
        vcm_in          pos
        tmin_c          num
        tmax_c          num
        spec            word
        noise_split     frac
        opamp_noise_excess pos
        t_nonoverlap    pos
        slew_fraction   frac
        next_stage_scale pos
        c_out_extra     num
        channel_l_in    pos
        channel_l_out   pos
        cc_ratio        pos
        p2_factor       pos
        bias_overhead   num
        backend_power_factor num
        gmid_cap_fraction frac
        corner          word
        l_casc pos gmid_casc pos l_load pos gmid_load pos l_tail pos gmid_tail pos
        l_o2 pos gmid_o2 pos l_cbias pos gmid_cbias pos gmid_ocbias pos gbw_margin pos l_ocasc pos cmfb_cap_ratio pos cmfb1_cc pos cmfb_sw_cap pos cmfb_sw_settle frac wfinger pos
        ibias pos bias_branch frac rz_factor pos rz_w pos
        sw_lsb_fraction pos sw_tg_wmax pos boot_ratio pos boot_wire_cap num top_tau_ratio pos comp_margin pos comp_l pos
        ref_kick pos ref_decap_min pos decap_unit pos
        reserve_noise pos reserve_dc_gain pos reserve_phase_margin pos reserve_gbw pos
        reserve_settling pos reserve_gain_error pos reserve_current pos
    }
}

# A target is key/value pairs with # comments; nothing in it is evaluated.
proc prawn::size::readTarget {path} {
    variable keys
    if {![file readable $path]} { prawn::util::fail "target file not found: $path" }
    set text {}
    foreach line [split [prawn::util::slurp $path] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        append text $line \n
    }
    if {[catch {llength $text} n] || $n % 2} {
        prawn::util::fail "malformed target $path: expected 'key value' pairs"
    }
    set t [dict create]
    foreach {k v} $text {
        if {![dict exists $keys $k]} { prawn::util::fail "malformed target $path: unknown key '$k'" }
        dict set t $k $v
    }
    dict for {k kind} $keys {
        if {![dict exists $t $k]} { prawn::util::fail "malformed target $path: missing key '$k'" }
        set v [dict get $t $k]
        set ok [switch -- $kind {
            word { regexp {^[\w./-]+$} $v }
            int  { expr {[string is integer -strict $v] && $v > 0} }
            num  { string is double -strict $v }
            pos  { expr {[string is double -strict $v] && $v > 0} }
            frac { expr {[string is double -strict $v] && $v > 0 && $v < 1} }
        }]
        if {!$ok} { prawn::util::fail "malformed target $path: '$k' = '$v' is not a valid $kind" }
    }
    if {[dict get $t bits_per_stage] != 1.5} {
        prawn::util::fail "impossible target: only 1.5-bit stages are sized (bits_per_stage = [dict get $t bits_per_stage])"
    }
    if {[dict get $t corner] ni $prawn::tables::corners} {
        prawn::util::fail "unknown corner '[dict get $t corner]' in target (tables have: $prawn::tables::corners)"
    }
    return $t
}

# The table temperature nearest the hottest operating point.
proc prawn::size::tableTemp {tmax} {
    set best {}
    foreach t $prawn::tables::temps {
        if {$best eq "" || abs($t-$tmax) < abs($best-$tmax)} { set best $t }
    }
    return $best
}

# A sizing step recorder: {*}$S key label value unit equation appends the
# step to the caller's list 'steps' and returns the value.
namespace eval prawn::size {
    variable recorder [list apply {{key label value unit eq} {
        upvar steps steps
        lappend steps [list $key $label $value $unit $eq]
        return $value
    }}]
}

# The whole analysis; returns a list of steps {key label value unit equation}.
proc prawn::size::analyse {t} {
    set specrows [prawn::spec::load [prawn::util::root [dict get $t spec]]]
    set steps {}
    set S $prawn::size::recorder
    dict with t {}
    set pi [expr {acos(-1)}]
    set T [expr {$tmax_c + 273.15}]
    set kT [prawn::eqn::kT $T]
    set corner [dict get $t corner]
    set ttab [tableTemp $tmax_c]

    # -- resolution and noise budget
    set lsb [{*}$S lsb "LSB" [expr {$vfs_diff/2.0**$bits}] V "LSB = VFS,diff / 2^N"]
    set vn [prawn::spec::limit $specrows noise]
    {*}$S vn "input-referred noise, total (spec row noise)" $vn V "from the spec file"
    set vq [{*}$S vq "quantization noise of an ideal N-bit converter" [expr {$lsb/sqrt(12)}] V "LSB/sqrt(12)"]
    set vns2 [expr {$noise_split*$vn*$vn}]
    set vna2 [expr {(1-$noise_split)*$vn*$vn}]
    {*}$S vn_samp "noise for sampling (kT/C), rms" [expr {sqrt($vns2)}] V "sqrt(noise_split) * vn"
    {*}$S vn_amp "noise for the amplify phase, rms" [expr {sqrt($vna2)}] V "sqrt(1-noise_split) * vn"

    # -- capacitors: both sides sample on Cs+Cf, so the differential kT/C is 2kT/(Cs+Cf)
    set csum [{*}$S csum "Cs+Cf per side, from kT/C at $tmax_c C" [expr {2*$kT/$vns2}] F "2kT/(Cs+Cf) = noise_split*vn^2"]
    # matching: the gain 1+Cs/Cf has sigma = sigma(Cs/Cf)/2 = (sqrt2/2) A_C/sqrt(area)
    lassign [mimParams] cdens amis
    set gsig [prawn::spec::limit $specrows gain_sigma]
    set amin [expr {(sqrt(2)/2*$amis/$gsig)**2}]
    {*}$S mim_density "MIM capacitance per area (kit, cap_typ)" $cdens F/um2 "cornerCAP.lib cap_carea"
    {*}$S mim_mismatch "MIM mismatch coefficient (kit)" $amis um "sigma(dC/C) = A_C/sqrt(area/um2), capacitors_mod_mismatch.lib"
    set cmatch [{*}$S cmatch "Cs for the gain-sigma row (matching)" [expr {$amin*$cdens}] F \
        "sigma_gain = (sqrt2/2) A_C/sqrt(Cs/density) <= spec row gain_sigma"]
    set cs [{*}$S cs "Cs per side" [expr {max($csum/2, $cmatch)}] F "Cs = Cf = max((Cs+Cf)/2 from kT/C, matching): gain 2"]
    set cf [{*}$S cf "Cf per side" $cs F "Cf = Cs"]
    set csum [expr {$cs+$cf}]
    set cl2 [{*}$S cl2 "next-stage load per side" [expr {$next_stage_scale*$csum + $c_out_extra}] F "next_stage_scale*(Cs+Cf) + comparator/switch parasitics"]

    # -- timing
    set thalf [{*}$S thalf "half clock period" [expr {0.5/$fs}] s "1/(2 fs)"]
    set tamp [{*}$S tamp "amplify time after non-overlap" [expr {$thalf-$t_nonoverlap}] s "1/(2 fs) - t_no"]
    if {$tamp <= 0} { prawn::util::fail "impossible target: the non-overlap time leaves no amplify phase at fs=$fs" }
    set tslew [{*}$S tslew "slewing allowance" [expr {$slew_fraction*$tamp}] s "slew_fraction * t_amp"]
    set tlin [{*}$S tlin "linear settling time" [expr {$tamp-$tslew}] s "t_amp - t_slew"]
    set eps [{*}$S eps "settling error, relative to full scale" [expr {2.0**(-($bits+1))}] 1 "0.5 LSB / VFS = 2^-(N+1)"]
    set ntau [{*}$S ntau "time constants N" [prawn::eqn::settling_ntau $eps] 1 "N = ln(1/eps)"]
    set tau [{*}$S tau "closed-loop time constant" [expr {$tlin/$ntau}] s "tau = t_lin / N"]
    set fu [{*}$S fu "loop unity-gain frequency" [expr {1.0/(2*$pi*$tau)}] Hz "f_u = 1/(2 pi tau)"]

    # -- inversion level from f_T = 50 fs at the sizing corner, hottest table
    set ftreq [{*}$S ftreq "required f_T" [prawn::eqn::ft_required $fs] Hz "f_T = 50 fs"]
    # the fastest device the kit offers: shortest NMOS at full gate drive
    set ftpeak [prawn::tables::lookup nmos $corner [lindex $prawn::tables::lengths 0] vgs $vdd ft -temp $ttab]
    if {$ftreq > $ftpeak} {
        prawn::util::fail [format "impossible target: fs=%.4g Hz needs f_T = 50 fs = %.4g Hz, but sg13_lv_nmos reaches only %.4g Hz (L=%s um, %s, %s C)" \
            $fs $ftreq $ftpeak [lindex $prawn::tables::lengths 0] $corner $ttab]
    }
    set gmid {}
    foreach {role dev l} [list in nmos $channel_l_in out pmos $channel_l_out] {
        lassign [prawn::tables::gmidMax $dev $corner $ttab] gmax
        set cap [expr {$gmid_cap_fraction*$gmax}]
        if {[catch {prawn::tables::solve $dev $corner $l ft $ftreq -temp $ttab} g]} {
            prawn::util::fail "impossible target: $dev at L=$l um cannot reach f_T = 50 fs = [format %.4g $ftreq] Hz ($g)"
        }
        set g [expr {min($g, $cap)}]
        dict set gmid $role $g
        {*}$S gmid_$role "gm/ID of the $role device ($dev, L=$l um, $corner, $ttab C)" $g S/A \
            "f_T(gm/ID) = 50 fs from the tables, capped at [format %.2f $cap] = $gmid_cap_fraction x max"
        {*}$S ft_$role "f_T there" [prawn::tables::lookup $dev $corner $l gmid $g ft -temp $ttab] Hz "table"
        {*}$S gmgds_$role "gm/gds there" [prawn::tables::lookup $dev $corner $l gmid $g gmgds -temp $ttab] 1 "table"
    }

    # -- op-amp: iterate the input capacitance into beta, and the stage-2
    # CMFB's continuous capacitors (a fraction of the output loads' gate
    # capacitance, sized by the load current) into the load they add
    set cin 0.0; set ccm2 0.0
    set dv [expr {$vfs_diff/2.0}]
    set sr [expr {$dv/$tslew}]
    set cggo2 [prawn::tables::lookup nmos $corner $l_o2 gmid $gmid_o2 cggw -temp $ttab]
    set idwo2 [prawn::tables::lookup nmos $corner $l_o2 gmid $gmid_o2 idw -temp $ttab]
    for {set it 0} {$it < 30} {incr it} {
        set beta [expr {$cf/($cs+$cf+$cin)}]
        set cleff [expr {$cl2 + (1-$beta)*$cf + $ccm2}]
        set ccnoise [expr {2*$opamp_noise_excess*$kT*$beta/$vna2}]
        set cc [expr {max($cc_ratio*$cleff, $ccnoise)}]
        set gbw [expr {$fu/$beta}]
        set gbwreq [expr {$gbw_margin*max($gbw, [prawn::spec::limit $specrows gbw])}]
        set gm1 [expr {2*$pi*$gbwreq*$cc}]
        set win [expr {$gm1/[dict get $gmid in]/[prawn::tables::lookup nmos $corner $channel_l_in gmid [dict get $gmid in] idw -temp $ttab]}]
        set cinNew [expr {$win*[prawn::tables::lookup nmos $corner $channel_l_in gmid [dict get $gmid in] cggw -temp $ttab]}]
        set gm2 [expr {$p2_factor*2*$pi*$beta*$gbwreq*$cleff}]
        set i2 [expr {max($gm2/[dict get $gmid out], $sr*($cleff+$cc))}]
        set ccm2New [expr {$cmfb_cap_ratio*2*$i2/$idwo2*$cggo2}]
        if {abs($cinNew-$cin) < 1e-18 && abs($ccm2New-$ccm2) < 1e-18} break
        set cin $cinNew; set ccm2 $ccm2New
    }
    {*}$S cin "op-amp input capacitance per side (input pair Cgg)" $cin F "W_in * Cgg/W (tables), iterated"
    {*}$S beta "feedback factor" $beta 1 "beta = Cf/(Cs+Cf+Cin)"
    {*}$S ccm2 "stage-2 CMFB continuous capacitor per side" $ccm2 F \
        "cmfb_cap_ratio * Cgg of both output loads (W_o2 = I2/(ID/W)), iterated"
    {*}$S cleff "effective load per side" $cleff F "C_L,eff = C_L + (1-beta) Cf + C_CMFB2 (ctl is a differential ground)"
    {*}$S cc_noise "Miller capacitor for the amplify-phase noise" $ccnoise F \
        "v_in^2 = 2 X kT beta / Cc (X = $opamp_noise_excess) = (1-noise_split) vn^2"
    {*}$S cc "Miller capacitor per side" $cc F "Cc = max(cc_ratio*C_L,eff, Cc,noise)"
    {*}$S gbw_settle "GBW for settling" $gbw Hz "GBW = f_u / beta"
    {*}$S gbw "GBW in force (settling or spec row gbw)" $gbwreq Hz "gbw_margin * max(GBW_settle, spec)"
    set gm1 [{*}$S gm1 "input-pair gm per side" $gm1 S "gm1 = 2 pi GBW Cc"]
    set ptwo [{*}$S gm2 "second-stage gm per side" $gm2 S \
        "p2 = gm2/C_L,eff >= $p2_factor * 2 pi beta GBW (60 deg, zero cancelled by a nulling resistor)"]
    {*}$S sr "slew rate per side" $sr V/s "SR = (VFS,diff/2) / t_slew: worst step, no reset"
    set i1 [{*}$S i1 "input branch current per side" [expr {max($gm1/[dict get $gmid in], $sr*$cc/2)}] A \
        "max(gm1/(gm/ID)_in, SR*Cc/2): the tail slews Cc"]
    set i2 [{*}$S i2 "output branch current per side" $i2 A \
        "max(gm2/(gm/ID)_out, SR*(C_L,eff+Cc))"]
    set itot [{*}$S itot "op-amp current with CMFB and bias" [expr {(2*$i1+2*$i2)*(1+$bias_overhead)}] A \
        "(2 I1 + 2 I2) (1 + bias_overhead)"]
    set imax [prawn::spec::limit $specrows current]
    if {$itot > $imax} {
        prawn::util::fail [format "impossible target: the noise target %.3g V rms needs Cs+Cf = %.3g F and %.3g A, above the %.3g A budget (spec row current)" \
            $vn $csum $itot $imax]
    }
    {*}$S i_margin "current margin to the spec row current" [expr {$imax-$itot}] A "I_max - I_tot"
    {*}$S w_in "input-pair width per device" [expr {$i1/[prawn::tables::lookup nmos $corner $channel_l_in gmid [dict get $gmid in] idw -temp $ttab]}] m "I1 / (ID/W)"
    {*}$S w_out "output-device width per side" [expr {$i2/[prawn::tables::lookup pmos $corner $channel_l_out gmid [dict get $gmid out] idw -temp $ttab]}] m "I2 / (ID/W)"

    # -- topology: does a plain two-stage reach the gain row, or do the
    # NMOS devices need cascodes? Intrinsic gains from the tables.
    set gg {}
    foreach {role dev l g} [list in nmos $channel_l_in [dict get $gmid in] \
            ld pmos $l_load $gmid_load nc nmos $l_casc $gmid_casc \
            out pmos $channel_l_out [dict get $gmid out] o2 nmos $l_o2 $gmid_o2 \
            oc nmos $l_ocasc $gmid_casc] {
        dict set gg $role [prawn::tables::lookup $dev $corner $l gmid $g gmgds -temp $ttab]
        dict set gi $role $g
    }
    set gin [dict get $gi in]; set gout [dict get $gi out]
    # gds/I of a device is (gm/ID)/(gm/gds); a cascode divides it by its gm/gds
    set y {{role {cas 1}} {upvar gg gg gi gi; expr {[dict get $gi $role]/[dict get $gg $role]/$cas}}}
    set Y [list apply $y]
    set a1 [expr {$gin/([{*}$Y in] + [{*}$Y ld])}]
    set a2 [expr {$gout/([{*}$Y out] + [{*}$Y o2])}]
    set a1c [expr {$gin/([{*}$Y in [dict get $gg nc]] + [{*}$Y ld])}]
    set a2c [expr {$gout/([{*}$Y out] + [{*}$Y o2 [dict get $gg oc]])}]
    set a0min [prawn::spec::limit $specrows dc_gain]
    {*}$S a0_plain "DC gain of a plain two-stage ($corner, $ttab C)" [expr {20*log10($a1*$a2)}] dB \
        "gm1/(gds1+gds_load) * gm2/(gds2+gds_o2), gm/gds from the tables"
    set a0c [{*}$S a0_cascoded "DC gain with NMOS cascodes in both stages" [expr {20*log10($a1c*$a2c)}] dB \
        "the NMOS gds divided by its cascode's gm/gds"]
    {*}$S cascodes "cascodes needed (1 = yes) for the $a0min dB row" [expr {20*log10($a1*$a2) < $a0min}] 1 \
        "plain two-stage below the dc_gain row"
    if {$a0c < $a0min} {
        prawn::util::fail [format "impossible target: even with NMOS cascodes the DC gain is %.1f dB at %s, %s C, below the %.0f dB row" $a0c $corner $ttab $a0min]
    }

    # -- efficiency and figures of merit
    set qload [expr {2*$cleff*$dv/2}]
    set eta [{*}$S eta "class-A charge efficiency, largest step" \
        [prawn::eqn::class_a_efficiency $qload $itot $tamp] 1 "Q_load/(I_tot t_amp), Q_load = 2 sides * C_L,eff * VFS/4"]
    {*}$S eta_bound "class-A bound for N time constants" [prawn::eqn::class_a_efficiency_bound $ntau] 1 "1/N (paper, ref \[39\])"
    set p [{*}$S power "stage-1 op-amp power" [expr {$vdd*$itot}] W "VDD * I_tot"]
    set pfs [{*}$S pfs "P/fs" [expr {$p/$fs}] J "P / fs"]
    set vsig [expr {$vfs_diff/(2*sqrt(2))}]
    set sndr [{*}$S sndr "projected SNDR (quantization + thermal)" \
        [expr {20*log10($vsig/sqrt($vq*$vq+$vn*$vn))}] dB "20 log(VFS/(2 sqrt2) / sqrt(vq^2+vn^2))"]
    set enob [{*}$S enob "projected ENOB" [prawn::eqn::enob $sndr] bit "(SNDR-1.76)/6.02"]
    set snr [expr {20*log10($vsig/$vn)}]
    set pmin [{*}$S pfs_min "(P/fs)min at the thermal SNR" [prawn::eqn::pfs_min $snr $T] J "4 kT SNR, SNR = 20 log(VFS/(2 sqrt2)/vn)"]
    {*}$S pfs_ratio "P/fs over (P/fs)min" [expr {$pfs/$pmin}] 1 "paper's Fig. 4 asymptote is about 300"
    set padc [expr {$p*(1+$backend_power_factor)}]
    {*}$S fom "projected converter FOM" [prawn::eqn::fom $padc $fs $enob] J/step "P_stage1 (1+backend) / (fs 2^ENOB)"
    return $steps
}

proc prawn::size::report {t steps} {
    set lines [list "PRAWN sizing: [dict get $t name] ([dict get $t bits] bit, [format %g [dict get $t fs]] S/s, [dict get $t bits_per_stage] bit/stage, [dict get $t vfs_diff] Vpp diff, VDD [dict get $t vdd] V)" \
        [format "%-52s %12s %-5s  %s" step value unit equation]]
    foreach s $steps {
        lassign $s key label value unit eq
        lappend lines [format "%-52s %12.4g %-5s  %s" $label $value $unit $eq]
    }
    join $lines \n
}

proc prawn::size::json {t steps} {
    set st {}
    foreach s $steps {
        lassign $s key label value unit eq
        lappend st $key [json::write object value $value unit [json::write string $unit] \
            label [json::write string $label] equation [json::write string $eq]]
    }
    set tg {}
    dict for {k v} $t {
        lappend tg $k [expr {[string is double -strict $v] ? $v : [json::write string $v]}]
    }
    json::write object target [json::write object {*}$tg] steps [json::write object {*}$st]
}

# bin/prawn size: analyse, print, write build/size/NAME.{json,txt}.
proc prawn::size::run {path} {
    set t [readTarget $path]
    set steps [analyse $t]
    set rep [report $t $steps]
    # the stage around the op-amp: switches and comparators
    append rep \n\n [prawn::stage::report $t $steps]
    puts $rep
    set base [prawn::util::build size [dict get $t name]]
    prawn::util::writeAtomic $base.json [json $t $steps]\n
    prawn::util::writeAtomic $base.txt $rep\n
    puts "written: $base.json, $base.txt"
    return $steps
}

proc prawn::size::value {steps key} {
    foreach s $steps { if {[lindex $s 0] eq $key} { return [lindex $s 2] } }
    error "no sizing step $key"
}

# MIM density and mismatch coefficient, read from the kit's model files so
# a kit update moves the sizing with it.
proc prawn::size::mimParams {} {
    prawn::tables::kitCheck
    set d [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set corner [prawn::util::slurp [file join $d cornerCAP.lib]]
    set mm [prawn::util::slurp [file join $d capacitors_mod_mismatch.lib]]
    if {![regexp {\.LIB cap_typ\s+\.param cap_carea\s*=\s*([0-9.eE+-]+)} $corner -> dens]} {
        prawn::util::fail "cannot read cap_carea from the kit's cornerCAP.lib"
    }
    if {![regexp {cap_carea_mm='agauss\(1,\s*([0-9.eE+-]+)} $mm -> a]} {
        prawn::util::fail "cannot read the MIM mismatch from the kit's capacitors_mod_mismatch.lib"
    }
    # the model takes l, w in um (l/sf), so cap_carea is F per um^2
    list $dens $a
}
