# Device tables for the gm/ID method: ngspice sweeps of the kit's MOS,
# written as small text tables, and a lookup that interpolates them.
namespace eval prawn::tables {
    # The grid in one place; char, lookup and the tests read it from here.
    variable devices  {nmos pmos}
    variable corners  {tt ff ss}
    variable temps    {27 -40 125}
    variable lengths  {0.13 0.2 0.3 0.5 1 2}
    # 0.6 V = VDD/2 is the default; 0.3 and 0.9 bracket it for headroom work.
    # Evenly spaced: the deck sweeps it as start, stop, step.
    variable vdslist  {0.3 0.6 0.9}
    variable vdsDefault 0.6
    variable vgmax 1.2
    variable vgstep 0.02
    # Total W over ng fingers of 5 um: the PSP model misbehaves for very
    # wide single fingers, and layout will use fingers of this size.
    variable wtotal 10
    variable nfing 2
    variable columns {vgs_V vds_V l_um idw_A/m gmid_S/A ft_Hz gmgds_1 vth_V gamma_1 cggw_F/m}
    variable cache
    array set cache {}
}

proc prawn::tables::model {dev} {
    switch -- $dev {
        nmos { return sg13_lv_nmos }
        pmos { return sg13_lv_pmos }
        default { prawn::util::fail "unknown device '$dev' (nmos or pmos)" }
    }
}

proc prawn::tables::checkCorner {corner} {
    variable corners
    if {$corner ni $corners} {
        prawn::util::fail "unknown corner '$corner' (tables have: [join $corners {, }])"
    }
}

proc prawn::tables::dir {} {
    if {[info exists ::env(PRAWN_TABLES)]} { return $::env(PRAWN_TABLES) }
    prawn::util::root tables
}

proc prawn::tables::tname {dev corner temp {d {}}} {
    if {$d eq ""} { set d [dir] }
    file join $d [model $dev]_${corner}_${temp}C.tsv
}

proc prawn::tables::kitCheck {} {
    if {![info exists ::env(PDK_ROOT)]} { prawn::util::fail "PDK_ROOT is not set: the IHP SG13G2 kit is needed" }
    set lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    if {![file exists $lib]} { prawn::util::fail "kit not found: $lib is missing" }
    if {[auto_execok ngspice] eq ""} { prawn::util::fail "ngspice is not on PATH" }
}

# The deck for one device, corner and temperature: six lengths at once.
proc prawn::tables::deck {dev corner temp out} {
    variable lengths; variable vdslist; variable vgmax; variable vgstep
    variable wtotal; variable nfing
    set m [model $dev]
    set sgn [expr {$dev eq "pmos" ? -1 : 1}]
    set inst {}; set saves {}
    set i 0
    foreach l $lengths {
        lappend inst "xm$i d g 0 0 $m w=${wtotal}u l=${l}u ng=$nfing"
        foreach p {ids gm gds cgg cgsol cgdol vth sid fug} {
            lappend saves @n.xm$i.n$m\[$p\]
        }
        incr i
    }
    set v0 [expr {$sgn*[lindex $vdslist 0]}]
    set v1 [expr {$sgn*[lindex $vdslist end]}]
    set dv [expr {$sgn*([lindex $vdslist 1]-[lindex $vdslist 0])}]
    set tpl [prawn::util::slurp [prawn::util::root blocks char char.sp.in]]
    string map [list @DEV@ $m @CORNER@ mos_$corner @TEMP@ $temp @VDS0@ $v0 \
        @INSTANCES@ [join $inst \n] @SAVES@ [join $saves] \
        @VGMAX@ [expr {$sgn*$vgmax}] @VGSTEP@ [expr {$sgn*$vgstep}] \
        @VDSLIST@ "$v0 $v1 $dv" @OUT@ $out] $tpl
}

# Turn wrdata columns into table rows; per-W quantities use the total width.
proc prawn::tables::reduce {dev temp datafile} {
    variable lengths; variable vdslist; variable wtotal
    set kT [expr {$prawn::eqn::k*($temp+273.15)}]
    set f [open $datafile]; set hdr [gets $f]; set body [read $f]; close $f
    set names [lrange $hdr 1 end]
    set rows [split [string trim $body] \n]
    set npts [llength $rows]
    set nvd [llength $vdslist]
    if {$npts % $nvd} { error "unexpected point count $npts in $datafile" }
    set nvg [expr {$npts/$nvd}]
    set W [expr {$wtotal*1e-6}]
    set out {}
    set li 0
    foreach l $lengths {
        set idx {}
        foreach p {ids gm gds cgg cgsol cgdol vth sid fug} {
            set j [lsearch -glob $names "*xm$li.*\\\[$p\\\]*"]
            if {$j < 0} { error "no column $p for xm$li in $datafile" }
            lappend idx [expr {$j+1}]
        }
        for {set r 0} {$r < $npts} {incr r} {
            set row [lindex $rows $r]
            set vgs [expr {abs([lindex $row 0])}]
            set vds [lindex $vdslist [expr {$r / $nvg}]]
            lassign [lmap j $idx {expr {abs([lindex $row $j])}}] ids gm gds cgg cgsol cgdol vth sid fug
            if {$ids <= 0 || $gm <= 0} continue
            # f_T with the overlap capacitances: C_gg(intrinsic)+C_gs,ol+C_gd,ol
            set cg [expr {$cgg+$cgsol+$cgdol}]
            set ft [expr {$gm/(2*acos(-1)*$cg)}]
            set gamma [expr {$sid/(4*$kT*$gm)}]
            set gmgds [expr {$gds > 0 ? $gm/$gds : 1e9}]
            lappend out [format "%.3f\t%.2f\t%s\t%.5g\t%.5g\t%.5g\t%.5g\t%.5g\t%.4g\t%.5g" \
                $vgs $vds $l [expr {$ids/$W}] [expr {$gm/$ids}] $ft $gmgds $vth $gamma [expr {$cg/$W}]]
        }
        incr li
    }
    return $out
}

# Characterize every device, corner and temperature; write the tables.
proc prawn::tables::char {args} {
    variable devices; variable corners; variable temps
    array set o [list -devices $devices -corners $corners -temps $temps -out [dir]]
    array set o $args
    kitCheck
    foreach c $o(-corners) { checkCorner $c }
    set t0 [clock milliseconds]
    set jobs {}
    foreach dev $o(-devices) { model $dev }
    foreach dev $o(-devices) {
        foreach c $o(-corners) {
            foreach t $o(-temps) {
                set d [prawn::util::build char ${dev}_${c}_$t]
                file mkdir $d
                prawn::sim::spiceinit $d
                set deck [file join $d char.sp]
                prawn::util::writeAtomic $deck [deck $dev $c $t sweep.dat]
                file delete -force [file join $d sweep.dat]
                lappend jobs [list "$dev $c ${t}C" $d $deck]
            }
        }
    }
    puts "characterizing [llength $jobs] sweeps on [prawn::sim::ncores] cores"
    set failed [prawn::sim::runJobs $jobs]
    if {[llength $failed]} { prawn::util::fail "ngspice failed for: [join $failed {; }] (see build/char/*/ngspice.log)" }
    variable columns
    foreach job $jobs {
        lassign $job label d
        lassign $label dev c t
        set t [string trimright $t C]
        set rows [reduce $dev $t [file join $d sweep.dat]]
        # one header line; device, corner and temperature are in the file name
        prawn::util::writeAtomic [tname $dev $c $t $o(-out)] "[join $columns \t]\n[join $rows \n]\n"
    }
    variable cache; array unset cache
    set secs [expr {([clock milliseconds]-$t0)/1000.0}]
    puts [format "characterization: %d sweeps in %.1f s, tables in %s" [llength $jobs] $secs $o(-out)]
    return $secs
}

# Load one table into {vds l} -> list of rows, sorted by VGS.
proc prawn::tables::load {dev corner temp} {
    variable cache
    checkCorner $corner
    set key $dev/$corner/$temp/[dir]
    if {[info exists cache($key)]} { return $cache($key) }
    set fn [tname $dev $corner $temp]
    if {![file exists $fn]} { prawn::util::fail "no table $fn: run 'bin/prawn char' first" }
    set d [dict create]
    foreach line [split [prawn::util::slurp $fn] \n] {
        if {$line eq "" || [string index $line 0] eq "#" || [string match vgs_V* $line]} continue
        set row [split $line \t]
        dict lappend d [list [lindex $row 1] [lindex $row 2]] $row
    }
    set cache($key) $d
}

variable prawn::tables::qcol {vgs 0 vds 1 l 2 idw 3 gmid 4 ft 5 gmgds 6 vth 7 gamma 8 cggw 9}

# One curve (fixed vds, l): x and y lists on the branch where gm/ID falls
# monotonically with VGS (moderate to strong inversion), which is where
# gm/ID is a valid independent variable.
proc prawn::tables::curve {rows xq yq} {
    variable qcol
    set xi [dict get $qcol $xq]; set yi [dict get $qcol $yq]
    set gi [dict get $qcol gmid]
    set imax 0; set gmax -1
    set i 0
    foreach r $rows {
        if {[lindex $r $gi] > $gmax} { set gmax [lindex $r $gi]; set imax $i }
        incr i
    }
    set xs {}; set ys {}
    foreach r [lrange $rows $imax end] {
        lappend xs [lindex $r $xi]; lappend ys [lindex $r $yi]
    }
    list $xs $ys
}

proc prawn::tables::interp1 {xs ys x logy} {
    set n [llength $xs]
    # xs may run either way; find the bracketing segment
    for {set i 0} {$i < $n-1} {incr i} {
        set a [lindex $xs $i]; set b [lindex $xs $i+1]
        if {($x >= $a && $x <= $b) || ($x <= $a && $x >= $b)} {
            set ya [lindex $ys $i]; set yb [lindex $ys $i+1]
            set t [expr {$b == $a ? 0.0 : ($x-$a)/double($b-$a)}]
            if {$logy && $ya > 0 && $yb > 0} {
                return [expr {exp(log($ya)+$t*(log($yb)-log($ya)))}]
            }
            return [expr {$ya+$t*($yb-$ya)}]
        }
    }
    return ""
}

proc prawn::tables::bracket {grid v what} {
    set lo [lindex $grid 0]; set hi [lindex $grid end]
    if {$v < $lo - 1e-12 || $v > $hi + 1e-12} {
        prawn::util::fail "$what=$v is outside the table ($lo to $hi)"
    }
    for {set i 0} {$i < [llength $grid]-1} {incr i} {
        set a [lindex $grid $i]; set b [lindex $grid $i+1]
        if {$v >= $a-1e-12 && $v <= $b+1e-12} {
            return [list $a $b [expr {($v-$a)/double($b-$a)}]]
        }
    }
}

# Interpolate quantity yq against xq (gmid or vgs) at any L and VDS within
# the grid: along the curve first, then linearly in L and VDS.
proc prawn::tables::lookup {dev corner l xq x yq args} {
    variable lengths; variable vdslist; variable vdsDefault; variable qcol
    array set o [list -vds $vdsDefault -temp 27]
    array set o $args
    if {$xq ni {gmid vgs}} { prawn::util::fail "lookup axis must be gmid or vgs, not '$xq'" }
    if {![dict exists $qcol $yq] || $yq in {vds l}} {
        prawn::util::fail "unknown quantity '$yq' (ft gmgds idw vgs vth gmid gamma cggw)"
    }
    foreach v [list $l $x $o(-vds) $o(-temp)] {
        if {![string is double -strict $v]} { prawn::util::fail "not a number: '$v'" }
    }
    set tbl [load $dev $corner $o(-temp)]
    lassign [bracket $lengths $l L] l0 l1 tl
    lassign [bracket $vdslist $o(-vds) vds] v0 v1 tv
    set logy [expr {$yq in {idw ft gmgds}}]
    set acc {}
    foreach {vv wv} [list $v0 [expr {1-$tv}] $v1 $tv] {
        foreach {ll wl} [list $l0 [expr {1-$tl}] $l1 $tl] {
            if {$wv == 0 || $wl == 0} continue
            set rows [dict get $tbl [list [format %.2f $vv] $ll]]
            lassign [curve $rows $xq $yq] xs ys
            set y [interp1 $xs $ys $x $logy]
            if {$y eq ""} {
                set lo [lindex $xs end]; set hi [lindex $xs 0]
                if {$xq eq "vgs"} { lassign [list $hi $lo] lo hi }
                prawn::util::fail [format "%s=%s is outside %s's range at L=%s um, VDS=%s V (%.4g to %.4g)" \
                    $xq $x $dev $ll $vv $lo $hi]
            }
            lappend acc [expr {$wv*$wl}] $y
        }
    }
    set s 0.0
    foreach {w y} $acc { set s [expr {$s + $w*$y}] }
    return $s
}

# Largest gm/ID in a table, at one VDS, over all lengths: {gmid l}.
proc prawn::tables::gmidMax {dev corner temp {vds {}}} {
    variable lengths; variable vdsDefault
    if {$vds eq ""} { set vds $vdsDefault }
    set tbl [load $dev $corner $temp]
    set best 0; set bl {}
    foreach l $lengths {
        foreach r [dict get $tbl [list [format %.2f $vds] $l]] {
            # ignore the leakage floor, where gm/ID is not a bias point
            if {[lindex $r 3] < 1e-6} continue
            if {[lindex $r 4] > $best} { set best [lindex $r 4]; set bl $l }
        }
    }
    list $best $bl
}

# gm/ID at which quantity yq reaches value (bisection on the valid branch);
# used by sizing to turn f_T = 50 fs into an inversion level.
proc prawn::tables::solve {dev corner l yq value args} {
    set tbl [load $dev $corner [expr {[dict exists $args -temp] ? [dict get $args -temp] : 27}]]
    set vds [expr {[dict exists $args -vds] ? [dict get $args -vds] : $prawn::tables::vdsDefault}]
    lassign [bracket $prawn::tables::lengths $l L] l0
    lassign [curve [dict get $tbl [list [format %.2f $vds] $l0]] gmid gmid] xs
    set hi [expr {[lindex $xs 0]*0.999}]
    set lo [expr {[lindex $xs end]*1.001}]
    set fhi [expr {[lookup $dev $corner $l gmid $hi $yq {*}$args] - $value}]
    set flo [expr {[lookup $dev $corner $l gmid $lo $yq {*}$args] - $value}]
    if {$fhi*$flo > 0} {
        prawn::util::fail [format "%s=%.4g is not reached by %s at L=%s um (gm/ID %.3g to %.3g S/A)" \
            $yq $value $dev $l $lo $hi]
    }
    for {set i 0} {$i < 60} {incr i} {
        set mid [expr {0.5*($lo+$hi)}]
        set fm [expr {[lookup $dev $corner $l gmid $mid $yq {*}$args] - $value}]
        if {$fm*$flo > 0} { set lo $mid; set flo $fm } else { set hi $mid }
    }
    expr {0.5*($lo+$hi)}
}

# The measured weak-inversion limit beside the paper's 1/(n kT/q), n = 1.5.
proc prawn::tables::gmidMaxReport {} {
    variable devices; variable corners; variable temps; variable vdsDefault
    set lines [list "maximum gm/ID at VDS = $vdsDefault V (over all L), beside q/(n kT) with n = 1.5" \
        [format "%-5s %-3s %5s %9s %6s %12s %9s" device corner T/C gmid/S/A at_L/um paper/S/A n_implied]]
    foreach d $devices {
        foreach c $corners {
            foreach t $temps {
                lassign [gmidMax $d $c $t] g l
                set T [expr {$t+273.15}]
                lappend lines [format "%-5s %-6s %4s %9.2f %6s %12.2f %9.3f" $d $c $t $g $l \
                    [prawn::eqn::gmid_weak 1.5 $T] [prawn::eqn::n_from_gmid $g $T]]
            }
        }
    }
    join $lines \n
}

# Independent check of a table's f_T: the short-circuit current gain of one
# device in an ngspice AC run, |h21(f0)| * f0 = f_T for a single-pole gain
# roll-off (f0 well below f_T). Returns {ft_ac ft_table}.
proc prawn::tables::ftCheck {dev corner l vgs args} {
    variable wtotal; variable nfing; variable vdsDefault
    array set o [list -temp 27 -dir [prawn::util::build ftcheck]]
    array set o $args
    kitCheck
    set m [model $dev]
    set s [expr {$dev eq "pmos" ? -1 : 1}]
    set f0 1e7
    file mkdir $o(-dir)
    prawn::sim::spiceinit $o(-dir)
    set deck [string map [list @M@ $m @C@ mos_$corner @T@ $o(-temp) @VG@ [expr {$s*$vgs}] \
        @VD@ [expr {$s*$vdsDefault}] @W@ $wtotal @NG@ $nfing @L@ $l @F0@ $f0] {
* f_T cross-check: AC current into the gate against AC drain current
.lib cornerMOSlv.lib @C@
.temp @T@
vg g 0 dc @VG@
ig 0 g dc 0 ac 1
vd d 0 dc @VD@
xm d gi 0 0 @M@ w=@W@u l=@L@u ng=@NG@
vgm g gi 0
.control
ac lin 1 @F0@ @F0@
let h21 = mag(i(vd)) / mag(i(vgm))
echo "FT" $&h21
quit
.endc
.end
}]
    # vg holds the gate's DC through a resistor, so the AC current enters the
    # gate; h21 uses the current measured in the gate lead, not the source's
    set deck [string map {"vg g 0 dc" "rg g gb 1e6\nvg gb 0 dc"} $deck]
    prawn::util::writeAtomic [file join $o(-dir) ft.sp] $deck
    prawn::sim::run $o(-dir) ft.sp
    set out [prawn::util::slurp [prawn::sim::log $o(-dir)]]
    if {![regexp {FT\s+([-+0-9.eE]+)} $out -> h21]} { error "no h21 in ngspice output:\n$out" }
    list [expr {$h21*$f0}] [lookup $dev $corner $l vgs $vgs ft -temp $o(-temp)]
}
