# Measurement arithmetic on bench results: the coherent FFT of a stage
# record (spectrum, SNDR, SFDR, ENOB, a bin's level in dBFS).
package require math::fourier

namespace eval prawn::meas {}

# Power spectrum (one-sided, bins 0..n/2) of a coherent record: no window,
# since the record holds a whole number of input cycles and every tone
# falls exactly on a bin (no leakage).
proc prawn::meas::spectrum {x} {
    set n [llength $x]
    set mean [expr {[tcl::mathop::+ {*}$x]/double($n)}]
    set y {}
    foreach v $x { lappend y [expr {$v-$mean}] }
    set p {}
    set i 0
    foreach c [math::fourier::dft $y] {
        if {$i > $n/2} break
        lassign $c re im
        # amplitude of a real tone on bin i: 2|X|/n (1|X|/n at 0 and n/2)
        set a [expr {($i == 0 || 2*$i == $n ? 1.0 : 2.0)*hypot($re,$im)/$n}]
        lappend p [expr {$a*$a/2}]
        incr i
    }
    return $p
}

# SNDR, SFDR (dB) and ENOB of a tone on bin k of spectrum p (DC excluded).
proc prawn::meas::toneFigures {p k} {
    set ps [lindex $p $k]
    set pn 0; set spur 0
    for {set i 1} {$i < [llength $p]} {incr i} {
        if {$i == $k} continue
        set pn [expr {$pn + [lindex $p $i]}]
        set spur [expr {max($spur, [lindex $p $i])}]
    }
    set sndr [expr {10*log10($ps/max($pn,1e-30))}]
    set sfdr [expr {10*log10($ps/max($spur,1e-30))}]
    list $sndr $sfdr [expr {($sndr-1.76)/6.02}]
}

# Level (dBFS) of bin k of spectrum p: full scale is a sine of amplitude
# VFS,diff/2 at the stage input.
proc prawn::meas::dbfs {p k vfs} {
    set pfs [expr {($vfs/2.0)**2/2}]
    expr {10*log10(max([lindex $p $k],1e-30)/$pfs)}
}
