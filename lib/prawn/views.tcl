# xschem views of the sized design: one symbol and one schematic per
# subckt of opamp.sp and stage.sp, written from the netlist's own devices
# and parameters (nothing retyped), netlisted back by xschem in batch with
# the kit's xschemrc and held against the SPICE the benches simulate.
namespace eval prawn::views {
    # the hand-over cells: their symbols are committed beside their
    # topology (blocks/NAME/NAME.sym)
    variable cells {opamp stage}
    # kit symbols: netlist terminals beyond the symbol's pins go to these
    # attributes (the rppd symbol takes its body as a name)
    variable kitExtra {rppd {body}}
    # instance name prefix of kit devices (the kit's symbols put X before)
    variable kitPrefix {sg13_lv_nmos M sg13_lv_pmos M cap_cmim C rppd R dantenna D}
    # schematic grid: columns per row and the cell pitch
    variable cols 8
    variable pitch {260 160}
    variable header "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
}

# The design's circuit (opamp.sp, mdac.sp, stage.sp of a design folder).
proc prawn::views::design {dir} {
    set texts {}
    foreach f {opamp.sp mdac.sp stage.sp} {
        set p [file join $dir $f]
        if {![file exists $p]} { prawn::util::fail "design folder $dir lacks $f" }
        lappend texts [prawn::util::slurp $p]
    }
    prawn::spice::parse $texts
}

# Parameters of each subckt that an instance sets: they stay parameters
# of its symbol; every other parameter is folded into numbers.
proc prawn::views::instanceParams {c} {
    set ip {}
    dict for {name s} [dict get $c subckts] {
        foreach e [dict get $s elems] {
            lassign $e en nodes ref params
            if {[dict exists $c subckts $ref]} {
                foreach k [dict keys $params] { dict lappend ip $ref $k }
            }
        }
    }
    dict map {k v} $ip { lsort -unique $v }
}

# SPICE number with an engineering suffix (74u, 0.13u, 5.111).
proc prawn::views::eng {v} {
    if {$v == 0} { return 0 }
    foreach {s m} {"" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        if {abs($v) >= $m*0.999999} { return [format %.6g%s [expr {$v/$m}] $s] }
    }
    format %.6g $v
}

# Pins of a kit symbol: {name x y} in the symbol's order (the order of
# its netlist's @pinlist).
proc prawn::views::kitPins {type} {
    set f [prawn::sim::kitFile libs.tech xschem sg13g2_pr $type.sym]
    if {![file exists $f]} { prawn::util::fail "no kit symbol $f" }
    set pins {}
    foreach l [split [prawn::util::slurp $f] \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)} $l -> x0 y0 x1 y1 n]} {
            lappend pins [list $n [expr {($x0+$x1)/2.0}] [expr {($y0+$y1)/2.0}]]
        }
    }
    return $pins
}

# Pins of a generated symbol: half on the left, half on the right, 20
# apart, in the subckt's port order.
proc prawn::views::symPins {ports} {
    set n [llength $ports]
    set left [expr {($n+1)/2}]
    set pins {}
    set i 0
    foreach p $ports {
        if {$i < $left} { lappend pins [list $p -100 [expr {$i*20}]] } else { lappend pins [list $p 100 [expr {($i-$left)*20}]] }
        incr i
    }
    return $pins
}

proc prawn::views::symText {name ports params} {
    variable header
    set pins [symPins $ports]
    set n [llength $ports]
    set h [expr {(($n+1)/2)*20}]
    set fmt "@name @pinlist @symname[join [lmap {k v} $params {string cat " $k=@$k"}] {}]"
    set tpl "name=x1[join [lmap {k v} $params {string cat " $k=$v"}] {}]"
    set out [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" \
        "K {type=subcircuit\nformat=\"$fmt\"\ntemplate=\"$tpl\"\n}" "V {}" "S {}" "E {}" \
        [format "B 4 -80 -20 80 %d {fill=false}" $h] \
        [format "T {@symname} 0 %d 0 0 0.3 0.3 {hcenter=true}" [expr {$h/2-10}]] \
        "T {@name} 80 -40 0 1 0.25 0.25 {}"]
    foreach p $pins {
        lassign $p pn x y
        set xi [expr {$x < 0 ? -80 : 80}]
        lappend out "L 4 $x $y $xi $y {}" \
            [format "B 5 %g %g %g %g {name=%s dir=inout}" [expr {$x-2.5}] [expr {$y-2.5}] [expr {$x+2.5}] [expr {$y+2.5}] $pn] \
            [format "T {%s} %g %g 0 %d 0.2 0.2 {}" $pn [expr {$x < 0 ? -76 : 76}] [expr {$y-6}] [expr {$x < 0 ? 0 : 1}]]
    }
    join $out \n
}

# A label on a pin at (x, y): its text away from the device.
proc prawn::views::label {id x y net left} {
    format "C {lab_pin.sym} %g %g 0 %d {name=l%d lab=%s}" $x $y [expr {$left ? 0 : 1}] $id $net
}

# Schematic of subckt name: ports as iopins, each element placed on a
# grid with a label on every pin; kit devices with their sizes in numbers,
# own cells with the parameters the netlist gives them.
proc prawn::views::schText {c name ip pinsOf} {
    variable header; variable kitExtra; variable kitPrefix; variable cols; variable pitch
    set s [dict get $c subckts $name]
    set mine [expr {[dict exists $ip $name] ? [dict get $ip $name] : {}}]
    # fixed scope: the design's globals and this subckt's own parameters
    # that no instance sets
    set scope [prawn::spice::globalScope $c]
    # an instance parameter hides a global of the same name
    foreach k $mine { dict unset scope $k }
    dict for {k v} [dict get $s params] {
        if {$k in $mine} continue
        if {[catch {dict set scope $k [prawn::spice::value $v $scope]} err]} {
            prawn::util::fail "views: $name parameter $k cannot be folded ($err)"
        }
    }
    set out [list $header]
    set y 0
    foreach p [dict get $s ports] {
        lappend out [format "C {iopin.sym} -300 %d 0 1 {name=p%d lab=%s}" $y [expr {$y/20}] $p]
        incr y 20
    }
    set lid 0; set i 0
    lassign $pitch dx dy
    foreach e [dict get $s elems] {
        lassign $e en nodes ref params
        set x0 [expr {($i % $cols)*$dx}]; set y0 [expr {($i / $cols)*$dy}]
        incr i
        set attrs {}
        dict for {k v} $params {
            set r [prawn::spice::refs $v]
            if {[llength [lmap id $r {expr {[dict exists $scope $id] ? [continue] : $id}}]] == 0} {
                lappend attrs "$k=[eng [prawn::spice::value $v $scope]]"
            } else {
                foreach id $r {
                    if {$id ni $mine && ![dict exists $scope $id]} { prawn::util::fail "views: $name.$en refers to unknown $id" }
                }
                lappend attrs "$k=\"\\{[string trim $v {{}}]\\}\""
            }
        }
        if {[dict exists $kitPrefix $ref]} {
            set pins [kitPins $ref]
            set extra [expr {[dict exists $kitExtra $ref] ? [dict get $kitExtra $ref] : {}}]
            if {[llength $nodes] != [llength $pins] + [llength $extra]} { prawn::util::fail "views: $name.$en has [llength $nodes] terminals, the kit symbol $ref [llength $pins]" }
            foreach a $extra n [lrange $nodes [llength $pins] end] { lappend attrs "$a=$n" }
            set iname [dict get $kitPrefix $ref][string range $en 1 end]
            lappend out "C {sg13g2_pr/$ref.sym} $x0 $y0 0 0 {name=$iname model=$ref spiceprefix=X [join $attrs { }]}"
        } else {
            set pins [dict get $pinsOf $ref]
            lappend out "C {$ref.sym} $x0 $y0 0 0 {name=$en [join $attrs { }]}"
        }
        foreach p $pins n $nodes {
            if {$p eq ""} break
            lassign $p pn px py
            lappend out [label [incr lid] [expr {$x0+$px}] [expr {$y0+$py}] $n [expr {$px < 0}]]
        }
    }
    join $out \n
}

# Subckts reachable from the cells, leaves first.
proc prawn::views::reachable {c tops {order {}}} {
    foreach n $tops {
        if {$n in $order} continue
        set subs {}
        foreach e [dict get $c subckts $n elems] {
            set r [lindex $e 2]
            if {[dict exists $c subckts $r]} { lappend subs $r }
        }
        set order [reachable $c [lsort -unique $subs] $order]
        lappend order $n
    }
    return $order
}

# Write NAME.sym and NAME.sch of every subckt the cells use into out.
# Returns the cells' schematic paths.
proc prawn::views::write {design out} {
    variable cells
    set c [design $design]
    foreach t $cells {
        if {![dict exists $c subckts $t]} { prawn::util::fail "design $design has no subckt $t" }
    }
    set ip [instanceParams $c]
    file mkdir $out
    set pinsOf {}
    foreach n [reachable $c $cells] {
        set s [dict get $c subckts $n]
        set params {}
        if {[dict exists $ip $n]} {
            foreach k [dict get $ip $n] {
                if {![dict exists $s params $k]} { prawn::util::fail "views: an instance sets $k, which $n does not declare" }
                lappend params $k [dict get $s params $k]
            }
        }
        dict set pinsOf $n [symPins [dict get $s ports]]
        prawn::util::writeAtomic [file join $out $n.sym] [symText $n [dict get $s ports] $params]\n
        prawn::util::writeAtomic [file join $out $n.sch] [schText $c $n $ip $pinsOf]\n
    }
    lmap t $cells { file join $out $t.sch }
}

# Netlist the cells' schematics with xschem (through prawn::sim) and
# compare each with the design's SPICE. Returns a dict cell -> differences
# ("" when equivalent), and devices -> cell -> count.
proc prawn::views::check {design out} {
    variable cells
    set jobs {}
    foreach t $cells {
        file delete -force [file join $out $t.spice]
        lappend jobs [list "xschem netlist $t" $out $t.sch xschem]
    }
    set failed [prawn::sim::runJobs $jobs]
    if {[llength $failed]} { prawn::util::fail "xschem failed: [join $failed {, }] (see [prawn::sim::log $out xschem])" }
    set ref [design $design]
    set res [dict create diffs {} devices {}]
    foreach t $cells {
        set f [file join $out $t.spice]
        if {![file exists $f]} { prawn::util::fail "xschem wrote no $f" }
        set c [prawn::spice::parse [list [netlistText $f]]]
        set a [prawn::spice::flatten $ref $t]
        set b [prawn::spice::flatten $c $t]
        dict set res diffs $t [prawn::spice::compare $a $b [dict get $ref subckts $t ports] spice schematic]
        dict set res devices $t [llength $b]
        if {[dict get $ref subckts $t ports] ne [dict get $c subckts $t ports]} {
            dict set res diffs $t [string trim "[dict get $res diffs $t]\npins differ: spice [dict get $ref subckts $t ports], schematic [dict get $c subckts $t ports]"]
        }
    }
    return $res
}

# xschem's netlist of a top schematic: its own subckt lines are comments
# (**.subckt, **.ends); read them as a subckt.
proc prawn::views::netlistText {f} {
    regsub -all -line {^\*\*(\.subckt|\.ends)} [prawn::util::slurp $f] {\1}
}

# bin/prawn views: design, views, netlists, comparison, report; with
# -commit the cells' symbols are copied to blocks/NAME/.
proc prawn::views::run {target args} {
    variable cells
    set opts [dict merge {-design {} -out {} -commit 0} $args]
    set t [prawn::size::readTarget $target]
    set design [dict get $opts -design]
    if {$design eq ""} {
        set design [prawn::util::build design [dict get $t name]]
        prawn::bench::writeDesign $t [prawn::size::analyse $t] $design
    }
    set out [dict get $opts -out]
    if {$out eq ""} { set out [prawn::util::build views [dict get $t name]] }
    write $design $out
    set res [check $design $out]
    set bad 0
    foreach c $cells {
        set d [dict get $res diffs $c]
        if {$d eq ""} {
            puts "views: $c.sch netlisted by xschem = $c in $design ([dict get $res devices $c] kit devices, sizes and connections)"
        } else {
            puts "views: $c.sch DIFFERS from $c in $design:\n$d"
            incr bad
        }
    }
    if {[dict get $opts -commit]} {
        if {$bad} { prawn::util::fail "views differ from the design: symbols not copied" }
        foreach c $cells {
            file copy -force [file join $out $c.sym] [prawn::util::root blocks $c $c.sym]
            puts "copied $c.sym to blocks/$c/"
        }
    }
    return $bad
}
