# Device sizes for the op-amp and the sized netlist. The topology is the
# hand-written blocks/opamp/opamp.sp.in; this file only turns the sizing's
# currents and inversion levels into widths with the device tables.
namespace eval prawn::netlist {
    # role  device  length key  gm/ID key  current (expr on i1 i2 ib)
    # One row per matched device type; bias diodes follow the device whose
    # current density they copy, so mirrors stay at the same VGS.
    variable roles {
        in   nmos channel_l_in   -          {$i1}
        nc   nmos l_casc         gmid_casc  {$i1}
        ld   pmos l_load         gmid_load  {$i1}
        t    nmos l_tail         gmid_tail  {2*$i1}
        out  pmos channel_l_out  -          {$i2}
        o2   nmos l_o2           gmid_o2    {$i2}
        oc   nmos l_ocasc        gmid_casc  {$i2}
        b13  nmos l_ocasc        gmid_ocbias {$ib}
        b8   nmos l_cbias        gmid_cbias {$ib}
    }
    # replicas: name, role copied, current
    variable replicas {
        b0  t   {$ib}
        b1c nc  {$ib}
        b9  in  {$ib}
        b2  ld  {$ib}
        b4  out {$ib}
        b11 o2  {$ib}
        b11c oc {$ib}
    }
}

# Every device is a whole number of fingers of one width (target key
# wfinger): a mirror and its replica then differ only in finger count, so
# narrow-width effects cancel (a 2 um replica of a 9.5 um-finger device
# sat 40 mV off in VGS). Devices narrower than one finger keep their width.
proc prawn::netlist::quantize {w wf} {
    if {$w < $wf} { return [list $w 1] }
    set n [expr {max(1, round($w/$wf))}]
    list [expr {$n*$wf}] $n
}

# Widths and lengths of every device, from the target and the sizing steps.
# Returns a dict of parameter name -> value (SI) for the netlist.
proc prawn::netlist::devices {t steps} {
    variable roles; variable replicas
    set corner [dict get $t corner]
    set ttab [prawn::size::tableTemp [dict get $t tmax_c]]
    set i1 [prawn::size::value $steps i1]
    set i2 [prawn::size::value $steps i2]
    set ib [dict get $t ibias]
    set wf [expr {[dict get $t wfinger]*1e-6}]
    set gm [dict create in [prawn::size::value $steps gmid_in] out [prawn::size::value $steps gmid_out]]
    set p {}
    foreach {role dev lkey gkey iexpr} $roles {
        set l [dict get $t $lkey]
        set g [expr {$gkey eq "-" ? [dict get $gm $role] : [dict get $t $gkey]}]
        set i [expr $iexpr]
        set idw [prawn::tables::lookup $dev $corner $l gmid $g idw -temp $ttab]
        lassign [quantize [expr {$i/$idw}] $wf] w n
        dict set p w_$role $w
        dict set p ng_$role $n
        dict set p l_$role [expr {$l*1e-6}]
        dict set p gmid_$role $g
        dict set p i_$role $i
    }
    foreach {name role iexpr} $replicas {
        set i [expr $iexpr]
        set n [expr {max(1, round([dict get $p ng_$role]*$i/[dict get $p i_$role]))}]
        dict set p w_$name [expr {$n*[dict get $p w_$role]/[dict get $p ng_$role]}]
        dict set p ng_$name $n
        dict set p l_$name [dict get $p l_$role]
    }
    # CMFB capacitors: stage 2 against the output loads' gate capacitance
    # (both sides), switched capacitors half the continuous ones; stage 1
    # small and fixed, since they load the Miller node
    set cgg [expr {2*[dict get $p w_o2]*[prawn::tables::lookup nmos $corner [dict get $t l_o2] gmid [dict get $p gmid_o2] cggw -temp $ttab]}]
    set ccm [expr {[dict get $t cmfb_cap_ratio]*$cgg}]
    dict set p ccm2_s [prawn::bench::mimSide $ccm]
    dict set p csm2_s [prawn::bench::mimSide [expr {$ccm/2}]]
    dict set p ccm1_s [prawn::bench::mimSide [dict get $t cmfb1_cc]]
    dict set p csm1_s [prawn::bench::mimSide [expr {[dict get $t cmfb1_cc]/2}]]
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

proc prawn::netlist::um {v} { format %.3fu [expr {round($v*1e9)/1e3}] }

# The sized op-amp netlist text.
proc prawn::netlist::opamp {t steps} {
    set p [devices $t $steps]
    set lines {}
    foreach {k v} $p {
        if {[string match w_* $k] || [string match l_* $k] || $k in {rz_w rz_l}} {
            lappend lines ".param $k=[um $v]"
            if {[string match w_* $k]} {
                set n [string range $k 2 end]
                lappend lines ".param ng_$n=[dict get $p ng_$n]"
            }
        } elseif {$k in {cc_s ccm1_s csm1_s ccm2_s csm2_s}} {
            lappend lines [format ".param %s=%.3f" $k $v]
        }
    }
    set hdr [format "* sized by PRAWN for target %s: I1 = %.1f uA, I2 = %.1f uA per side, Cc = %.1f fF, Rz = %.0f ohm" \
        [dict get $t name] [expr {[prawn::size::value $steps i1]*1e6}] [expr {[prawn::size::value $steps i2]*1e6}] \
        [expr {[prawn::size::value $steps cc]*1e15}] [dict get $p rz]]
    set tpl [prawn::util::slurp [prawn::util::root blocks opamp opamp.sp.in]]
    string map [list @PARAMS@ "$hdr\n[join $lines \n]" @IBIAS@ [format %gA [dict get $t ibias]] @VCMI@ "[dict get $t vcm_in] V"] $tpl
}
