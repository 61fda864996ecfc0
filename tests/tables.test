# Device tables and lookup: the committed tables come from the kit's models,
# and the lookup interpolates them faithfully.
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require fileutil


proc tableRow {dev corner temp vgs vds l} {
    foreach line [split [fileutil::cat [prawn::tables::tname $dev $corner $temp]] \n] {
        set r [split $line \t]
        if {[lindex $r 0] eq $vgs && [lindex $r 1] eq $vds && [lindex $r 2] eq $l} { return $r }
    }
    error "no row $vgs $vds $l"
}

test tables-files-1 {a table for every device, corner and temperature, with the named columns} -body {
    set bad {}
    foreach d $prawn::tables::devices {
        foreach c $prawn::tables::corners {
            foreach t $prawn::tables::temps {
                set f [prawn::tables::tname $d $c $t]
                if {![file exists $f]} { lappend bad missing:$f; continue }
                set lines [split [fileutil::cat $f] \n]
                if {[lindex $lines 0] ne [join $prawn::tables::columns \t]} { lappend bad header:$f }
                # 61 VGS points x 3 VDS x 6 L, less the leakage floor dropped
                if {[llength $lines] < 1000} { lappend bad short:$f }
            }
        }
    }
    set bad
} -result {}

test tables-char-1 {the committed nmos tt 27 C table is what ngspice gives now} -body {
    set out [fileutil::maketempdir]
    prawn::tables::char -devices nmos -corners tt -temps 27 -out $out
    set new [fileutil::cat [prawn::tables::tname nmos tt 27 $out]]
    set old [fileutil::cat [prawn::tables::tname nmos tt 27]]
    file delete -force $out
    expr {$new eq $old}
} -result 1 -output {*} -match glob

test tables-ft-1 {f_T in the tables matches an AC current-gain measurement (overlaps included)} -body {
    set worst 0
    foreach {d c l v} {nmos tt 0.2 0.6  nmos ss 1 0.45  pmos ff 0.5 0.7} {
        lassign [prawn::tables::ftCheck $d $c $l $v] ac tab
        set worst [expr {max($worst, abs($ac/$tab-1))}]
    }
    expr {$worst < 0.02}
} -result 1

test tables-ft-2 {planted fault: a table whose f_T lacks the overlap capacitance fails the AC check} -body {
    set dir [fileutil::maketempdir]
    # intrinsic Cgg only: f_T about 3x too high, as the sweep of the probe showed
    set src [prawn::tables::tname nmos tt 27]
    set lines {}
    foreach line [split [fileutil::cat $src] \n] {
        set r [split $line \t]
        if {[string is double -strict [lindex $r 5]]} { lset r 5 [expr {3*[lindex $r 5]}] }
        lappend lines [join $r \t]
    }
    fileutil::writeFile [prawn::tables::tname nmos tt 27 $dir] [join $lines \n]
    set env(PRAWN_TABLES) $dir
    array unset prawn::tables::cache
    lassign [prawn::tables::ftCheck nmos tt 0.2 0.6] ac tab
    unset env(PRAWN_TABLES); array unset prawn::tables::cache
    file delete -force $dir
    expr {abs($ac/$tab-1) < 0.02}
} -result 0

# Hand analysis: a long-channel device in saturation has gamma = 2n/3,
# about 0.8 for n = 1.2; short channels and moderate inversion stay near 1.
proc gammaOk {g} { expr {$g > 0.6 && $g < 1.0} }

test tables-gamma-1 {thermal-noise factor at L = 2 um, VGS = 0.8 V is near 2n/3} -body {
    gammaOk [lindex [tableRow nmos tt 27 0.800 0.60 2] 8]
} -result 1

test tables-gamma-2 {planted fault: a wrong Boltzmann constant in the reduction fails the gamma check} -body {
    set dat [prawn::util::build char nmos_tt_27 sweep.dat]
    if {![file exists $dat]} { prawn::tables::char -devices nmos -corners tt -temps 27 -out [fileutil::maketempdir] }
    set pick {^0\.800\t0\.60\t2\t}
    set good [lsearch -inline -regexp [prawn::tables::reduce nmos 27 $dat] $pick]
    set k0 $prawn::eqn::k
    set prawn::eqn::k [expr {$k0*10}]
    set bad [lsearch -inline -regexp [prawn::tables::reduce nmos 27 $dat] $pick]
    set prawn::eqn::k $k0
    list [gammaOk [lindex $bad 8]] [gammaOk [lindex $good 8]]
} -output {*} -match glob -result {0 1}

test tables-gmid-1 {weak-inversion gm/ID lies between q/(2kT) and q/kT: 1 < n < 2} -body {
    set bad {}
    foreach d $prawn::tables::devices {
        foreach c $prawn::tables::corners {
            foreach t $prawn::tables::temps {
                lassign [prawn::tables::gmidMax $d $c $t] g
                set n [prawn::eqn::n_from_gmid $g [expr {$t+273.15}]]
                if {$n <= 1.0 || $n >= 2.0} { lappend bad "$d $c $t n=$n" }
            }
        }
    }
    set bad
} -result {}

test tables-square-1 {in strong inversion gm/ID stays below the square-law 2/(VGS-Vt)} -body {
    # Hand analysis: square law is the long-channel upper bound; mobility
    # degradation and n > 1 lower gm/ID, but not below half of it at 0.3 V.
    set r [tableRow nmos tt 27 0.800 0.60 2]
    set vov [expr {0.8 - [lindex $r 7]}]
    set g [lindex $r 4]
    list [expr {$g < [prawn::eqn::gmid_square $vov]}] [expr {$g > 0.5*[prawn::eqn::gmid_square $vov]}]
} -result {1 1}

test tables-lookup-1 {a lookup on a grid point returns the table's row} -body {
    set r [tableRow nmos tt 27 0.600 0.60 0.2]
    set g [prawn::tables::lookup nmos tt 0.2 vgs 0.6 gmid]
    set f [prawn::tables::lookup nmos tt 0.2 vgs 0.6 ft]
    list [expr {$g == [lindex $r 4]}] [expr {abs($f/[lindex $r 5]-1) < 1e-9}]
} -result {1 1}

test tables-lookup-2 {between two lengths the value lies between the neighbours} -body {
    set a [prawn::tables::lookup nmos tt 0.2 gmid 15 ft]
    set b [prawn::tables::lookup nmos tt 0.3 gmid 15 ft]
    set m [prawn::tables::lookup nmos tt 0.25 gmid 15 ft]
    expr {$m < $a && $m > $b}
} -result 1

test tables-lookup-3 {gm/ID -> VGS -> gm/ID round trip} -body {
    set v [prawn::tables::lookup pmos ss 0.5 gmid 12 vgs -vds 0.9 -temp 125]
    set g [prawn::tables::lookup pmos ss 0.5 vgs $v gmid -vds 0.9 -temp 125]
    expr {abs($g-12) < 0.05}
} -result 1

test tables-lookup-4 {bad lookups give one-line errors} -body {
    set m {}
    foreach args {{nmos xx 0.2 gmid 15 ft} {nmos tt 5 gmid 15 ft} {nmos tt 0.2 gmid 90 ft} {nmos tt 0.2 gmid 15 foo}} {
        catch {prawn::tables::lookup {*}$args} msg
        lappend m [lindex [split $msg] 0]
    }
    set m
} -result {unknown L=5 gmid=90 unknown}

test tables-solve-1 {solve finds the gm/ID at which f_T reaches a target} -body {
    set g [prawn::tables::solve nmos tt 0.5 ft 2e9]
    expr {abs([prawn::tables::lookup nmos tt 0.5 gmid $g ft]/2e9 - 1) < 1e-3}
} -result 1

cleanupTests
