# The op-amp's layout and its sign-off: the design's opamp.sp read as data
# (every size from it, nothing retyped), the Magic generator
# blocks/opamp/layout.tcl run on it, the GDS repaired (rppd), and the kit's
# DRC and LVS, Magic's DRC as a second opinion, the guard-ring check and
# the shield check run on it. bin/prawn signoff drives it.
namespace eval prawn::opamplayout {
    variable top opamp
    # the grid of a drawn size (um): the kit's Magic generators draw a
    # device about its centre on the 5 nm manufacturing grid, so a width,
    # length or side must be a multiple of 10 nm (measured: w 0.235 drew
    # 0.24, a MIM side 22.605 drew 22.61); LVS compares W, L, A exactly
    variable grid 0.01
}

proc prawn::opamplayout::generator {} {
    prawn::util::root blocks opamp layout.tcl
}

# The design's op-amp as the generator reads it: dict name -> {type nets
# ...}, MOS with wf (um per finger), nf, l; cap_cmim and rppd with w, l
# (um). Sizes off the 5 nm grid are an error naming every such device.
proc prawn::opamplayout::devices {opampSp} {
    variable grid; variable top
    if {![file isfile $opampSp]} { prawn::util::fail "no op-amp netlist '$opampSp'" }
    if {[catch {prawn::spice::parse [list [prawn::util::slurp $opampSp]]} c]} { prawn::util::fail "$opampSp: $c" }
    if {![dict exists $c subckts $top]} { prawn::util::fail "$opampSp has no subckt $top" }
    if {[catch {prawn::spice::flatten $c $top} devs]} { prawn::util::fail "$opampSp: $devs" }
    set out {}
    set off {}
    foreach d $devs {
        lassign $d name type nets vals
        set um {}
        switch -- $type {
            sg13_lv_nmos - sg13_lv_pmos {
                set ng [expr {[dict exists $vals ng] ? [dict get $vals ng] : 1}]
                if {$ng != round($ng) || $ng < 1} { prawn::util::fail "$name: ng $ng is not a whole number of fingers" }
                set ng [expr {int(round($ng))}]
                dict set um wf [expr {[dict get $vals w]*1e6/$ng}]
                dict set um l [expr {[dict get $vals l]*1e6}]
                dict set um nf $ng
            }
            cap_cmim - rppd {
                dict set um w [expr {[dict get $vals w]*1e6}]
                dict set um l [expr {[dict get $vals l]*1e6}]
            }
            default { prawn::util::fail "$name: no layout for $type" }
        }
        if {[dict exists $vals m] && [dict get $vals m] != 1} { prawn::util::fail "$name: m [dict get $vals m] (the layout draws m = 1)" }
        foreach k {wf w l} {
            if {![dict exists $um $k]} continue
            set v [dict get $um $k]
            if {abs($v/$grid - round($v/$grid)) > 1e-6} { lappend off "$name $k [format %.6g $v]" }
            dict set um $k [format %.2f [expr {round($v/$grid)*$grid}]]
        }
        dict set out $name [dict merge [dict create type $type nets $nets] $um]
    }
    if {[llength $off]} { prawn::util::fail "sizes off the 10 nm grid of the kit's generators (the layout cannot draw them, LVS would not match): [join $off {, }] um" }
    return $out
}

# The subckt's ports in order.
proc prawn::opamplayout::ports {opampSp} {
    variable top
    set c [prawn::spice::parse [list [prawn::util::slurp $opampSp]]]
    dict get $c subckts $top ports
}

# Draw the op-amp of design folder DESIGN in DIR: DIR/opamp.gds (rppd
# repaired), DIR/opamp.map (the generator's map). With magic 1 also
# Magic's own DRC of the cell (runMagic). Returns a dict: gds map
# seconds rppd (bodies repaired) magicdrc (dir of Magic's counts).
proc prawn::opamplayout::generate {design dir {magic 0}} {
    variable top
    set sp [file join $design opamp.sp]
    set devs [devices $sp]
    file mkdir $dir
    set dir [file normalize $dir]
    set devfile [file join $dir opamp_devices.tcl]
    prawn::util::writeAtomic $devfile "set ::opamp_devices [list $devs]\nset ::opamp_ports [list [ports $sp]]\n"
    set mapfile [file join $dir $top.map]
    file delete $mapfile
    set t0 [clock milliseconds]
    set gds [prawn::layout::runMagic [generator] $top $dir $magic [list devfile $devfile mapfile $mapfile]]
    set n [prawn::layout::fixGds $gds $gds [file join $dir fix]]
    set secs [expr {([clock milliseconds]-$t0)/1000.0}]
    if {![file exists $mapfile]} { prawn::util::fail "the op-amp generator wrote no map $mapfile" }
    dict create gds $gds map [prawn::util::slurp $mapfile] seconds $secs rppd $n dir $dir
}
