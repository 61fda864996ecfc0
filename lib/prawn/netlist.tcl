# Device sizes for the op-amp and the sized netlist. The topology is the
# hand-written blocks/opamp/opamp.sp.in; this file only turns the sizing's
# currents and inversion levels into widths with the device tables.
namespace eval prawn::netlist {
    # role  device  length key  gm/ID key  current (expr on i1 i2 ib)
    # finger multiple. One row per matched device type; bias diodes follow
    # the device whose current density they copy, so mirrors stay at the
    # same VGS. Finger multiples serve the layout: the input pair is drawn
    # in common centroid over two rows (ABBA/BAAB: four equal units each),
    # every other device of a half in two mirrored units.
    variable roles {
        in   nmos channel_l_in   -          {$i1}   4
        nc   nmos l_casc         gmid_casc  {$i1}   2
        ld   pmos l_load         gmid_load  {$i1}   2
        t    nmos l_tail         gmid_tail  {2*$i1} 2
        out  pmos channel_l_out  -          {$i2}   2
        o2   nmos l_o2           gmid_o2    {$i2}   2
        oc   nmos l_ocasc        gmid_casc  {$i2}   2
        b13  nmos l_ocasc        gmid_ocbias {$ibr} 1
        b8   nmos l_cbias        gmid_cbias {$ibr}  1
    }
    # replicas: name, role copied, current. b0 takes the ibias pin's
    # current; bh sinks each bias branch's (bias_branch of it, whole
    # fingers of b0); ibr is that branch current as drawn, so every
    # replica is sized for the current it carries
    variable replicas {
        b0  t   {$ib}
        bh  t   {$ib*[dict get $t bias_branch]}
        b1c in  {$ibr}
        b3c nc  {$ibr}
        b9  in  {$ibr}
        b2  ld  {$ibr}
        b4  out {$ibr}
        b11 o2  {$ibr}
        b11c oc {$ibr}
    }
    # main device and the replica whose mirror sets its current
    variable exactMirrors {t b0 ld b2 out b4 o2 b11}
}

# The narrowest device PRAWN draws (m): twice the kit's 0.15 um minimum, so
# that narrow-width effects stay small in the bias diodes.
namespace eval prawn::netlist { variable wmin 0.3e-6 }

# Every device is a whole number of fingers of one width (target key
# wfinger): a mirror and its replica then differ only in finger count, so
# narrow-width effects cancel (a 2 um replica of a 9.5 um-finger device
# sat 40 mV off in VGS). Devices narrower than one finger keep their width.
proc prawn::netlist::quantize {w wf {mult 1}} {
    if {$w < $wf && $mult == 1} { return [list $w 1] }
    set n [expr {max($mult, $mult*round($w/$wf/$mult))}]
    list [expr {$n*$wf}] $n
}

# The current a replica carries as drawn: the pin's for b0, a branch's
# (bh's fingers of b0's) for the others.
proc prawn::netlist::mirrorCurrent {p t rep ib} {
    if {$rep eq "b0"} { return $ib }
    expr {$ib*double([dict get $p ng_bh])/[dict get $p ng_b0]}
}

# One device of a role: width for current i at the role's gm/ID and length.
# A device narrower than wmin at its length is made longer instead (same
# gm/ID, so the same overdrive), in steps of 0.05 um up to the tables' 2 um.
proc prawn::netlist::size1 {pvar t corner ttab wf gm role dev lkey gkey i mult} {
    variable wmin
    upvar $pvar p
    set l [dict get $t $lkey]
    set g [expr {$gkey eq "-" ? [dict get $gm $role] : [dict get $t $gkey]}]
    set idw [prawn::tables::lookup $dev $corner $l gmid $g idw -temp $ttab]
    while {$i/$idw < $wmin && $l < 2.0} {
        set l [expr {min(2.0, $l+0.05)}]
        set idw [prawn::tables::lookup $dev $corner $l gmid $g idw -temp $ttab]
    }
    lassign [quantize [expr {max($wmin, $i/$idw)}] $wf $mult] w n
    dict set p w_$role $w
    dict set p ng_$role $n
    dict set p l_$role [expr {$l*1e-6}]
    dict set p gmid_$role $g
    dict set p i_$role $i
}

# Widths and lengths of every device, from the target and the sizing steps.
# Returns a dict of parameter name -> value (SI) for the netlist.
proc prawn::netlist::devices {t steps} {
    variable roles; variable replicas; variable exactMirrors
    set corner [dict get $t corner]
    set ttab [prawn::size::tableTemp [dict get $t tmax_c]]
    set i1 [prawn::size::value $steps i1]
    set i2 [prawn::size::value $steps i2]
    set ib [dict get $t ibias]
    set wf [expr {[dict get $t wfinger]*1e-6}]
    set gm [dict create in [prawn::size::value $steps gmid_in] out [prawn::size::value $steps gmid_out]]
    set p {}
    # main devices first, then the replicas (b0 and bh fix the branch
    # current ibr), then the bias diodes, sized for ibr
    set rest {}
    foreach {role dev lkey gkey iexpr mult} $roles {
        if {[string match {*$ibr*} $iexpr]} { lappend rest $role $dev $lkey $gkey $iexpr $mult; continue }
        size1 p $t $corner $ttab $wf $gm $role $dev $lkey $gkey [expr $iexpr] $mult
    }
    foreach {name role iexpr} $replicas {
        if {$name eq "b1c"} {
            set ibr [expr {$ib*double([dict get $p ng_bh])/[dict get $p ng_b0]}]
            dict set p i_br $ibr
        }
        set i [expr $iexpr]
        set n [expr {max(1, round([dict get $p ng_$role]*$i/[dict get $p i_$role]))}]
        dict set p w_$name [expr {$n*[dict get $p w_$role]/[dict get $p ng_$role]}]
        dict set p ng_$name $n
        dict set p l_$name [dict get $p l_$role]
    }
    foreach {role dev lkey gkey iexpr mult} $rest {
        size1 p $t $corner $ttab $wf $gm $role $dev $lkey $gkey [expr $iexpr] $mult
    }
    # the devices whose current a mirror sets take the finger count that
    # makes the mirror ratio give their current (a replica of 2 fingers
    # rounded from 2.4 would otherwise set the output branch 20 % high);
    # their width then moves by at most half a replica finger's share
    foreach {role rep} $exactMirrors {
        set mult [lindex $roles [expr {[lsearch -exact $roles $role]+5}]]
        set ratio [expr {[dict get $p i_$role]/[mirrorCurrent $p $t $rep $ib]}]
        set n [expr {max($mult, $mult*round($ratio*[dict get $p ng_$rep]/$mult))}]
        dict set p w_$role [expr {$n*[dict get $p w_$role]/[dict get $p ng_$role]}]
        dict set p ng_$role $n
    }
    # CMFB capacitors: stage 2's continuous ones against the output loads'
    # gate capacitance (both sides; the sizing counts them in the load),
    # stage 1's fixed on the Miller node; the switched ones of both of one
    # size, refreshed while the op-amp amplifies
    set cgg [expr {2*[dict get $p w_o2]*[prawn::tables::lookup nmos $corner [dict get $t l_o2] gmid [dict get $p gmid_o2] cggw -temp $ttab]}]
    set csw [dict get $t cmfb_sw_cap]
    dict set p ccm2_s [prawn::bench::mimSide [expr {[dict get $t cmfb_cap_ratio]*$cgg}]]
    dict set p csm2_s [prawn::bench::mimSide $csw]
    dict set p ccm1_s [prawn::bench::mimSide [dict get $t cmfb1_cc]]
    dict set p csm1_s [prawn::bench::mimSide $csw]
    # CMFB switches: a transmission gate of the stage's PMOS/NMOS ratio at
    # the level where it is weakest over the swing, at the slow, cold, low-
    # supply corner (the stage's switch characterization), settling a
    # switched capacitor to cmfb_sw_settle within the shorter phase:
    # W = R(1 um) Cs ln(1/eps) / t_phase, rounded up to 0.5 um
    set a [expr {[dict get $t vfs_diff]/4.0}]
    lassign [prawn::stage::rStats [prawn::stage::switchChar $t] tg \
        [expr {[dict get $t vcm]-$a}] [expr {[dict get $t vcm]+$a}]] rtg
    set tph [expr {0.5/[dict get $t fs] - 2*[dict get $t t_nonoverlap]}]
    set wsw [expr {ceil($rtg*$csw*log(1.0/[dict get $t cmfb_sw_settle])/$tph*2)/2.0*1e-6}]
    dict set p w_cms $wsw
    dict set p w_cmsp [expr {$prawn::stage::pratio*$wsw}]
    # Miller capacitor: square MIM, perimeter included like every MIM. Nulling resistor Rz = rz_factor/gm2 in
    # rppd, with gm2 the output device's own gm (its current is set by the
    # slew rate, above the gm the second pole needs): at 1/gm2 the zero goes
    # to infinity; a larger Rz makes a left-half-plane zero whose doublet
    # widens the noise bandwidth.
    dict set p cc_s [prawn::bench::mimSide [prawn::size::value $steps cc]]
    lassign [rppdParams] rsh rcon
    set rz [expr {[dict get $t rz_factor]/([dict get $p gmid_out]*[dict get $p i_out])}]
    set rw [dict get $t rz_w]
    dict set p rz $rz
    dict set p rz_w [expr {$rw*1e-6}]
    dict set p rz_l [expr {max(0.5, ($rz - 2*$rcon/($rw*1e-6))/$rsh*$rw)*1e-6}]
    return $p
}

# rppd sheet and head resistance from the kit (res_typ), so a kit update
# moves the resistor with it.
proc prawn::netlist::rppdParams {} {
    prawn::tables::kitCheck
    set d [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set c [prawn::util::slurp [file join $d cornerRES.lib]]
    set m [prawn::util::slurp [file join $d resistors_mod.lib]]
    if {![regexp {\.LIB res_typ\s+\.param rsh_rhigh\s*=\s*\S+\s+\.param rsh_rppd\s*=\s*([0-9.eE+-]+)} $c -> rsh]} {
        prawn::util::fail "cannot read rsh_rppd from the kit's cornerRES.lib"
    }
    # two steps: a non-greedy prefix would make the whole match non-greedy
    set at [string first ".subckt rppd" $m]
    if {$at < 0 || ![regexp {rzspec=([0-9.eE+-]+)} [string range $m $at end] -> rz]} {
        prawn::util::fail "cannot read the rppd head resistance from the kit's resistors_mod.lib"
    }
    list $rsh $rz
}

# Sizes go to the netlist on a 10 nm grid: the kit's Magic generators draw
# a device about its centre, so a width, length or MIM side off that grid
# is drawn rounded and LVS (which compares sizes exactly) fails.
proc prawn::netlist::um {v} { format %.2fu [expr {round($v*1e8)/1e2}] }
proc prawn::netlist::side {v} { format %.2f [expr {round($v*1e2)/1e2}] }

# The sized op-amp netlist text.
proc prawn::netlist::opamp {t steps} {
    set p [devices $t $steps]
    set lines {}
    foreach {k v} $p {
        if {$k in {w_cms w_cmsp}} {
            # the CMFB switches: single fingers
            lappend lines ".param $k=[um $v]"
        } elseif {[string match w_* $k] || [string match l_* $k] || $k in {rz_w rz_l}} {
            lappend lines ".param $k=[um $v]"
            if {[string match w_* $k]} {
                set n [string range $k 2 end]
                lappend lines ".param ng_$n=[dict get $p ng_$n]"
            }
        } elseif {$k in {cc_s ccm1_s csm1_s ccm2_s csm2_s}} {
            lappend lines ".param $k=[side $v]"
        }
    }
    set hdr [format "* sized by PRAWN for target %s: I1 = %.1f uA, I2 = %.1f uA per side, Cc = %.1f fF, Rz = %.0f ohm" \
        [dict get $t name] [expr {[prawn::size::value $steps i1]*1e6}] [expr {[prawn::size::value $steps i2]*1e6}] \
        [expr {[prawn::size::value $steps cc]*1e15}] [dict get $p rz]]
    set tpl [prawn::util::slurp [prawn::util::root blocks opamp opamp.sp.in]]
    string map [list @PARAMS@ "$hdr\n[join $lines \n]" @IBIAS@ [format %gA [dict get $t ibias]] @VCMI@ "[dict get $t vcm_in] V"] $tpl
}
