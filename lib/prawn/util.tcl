# Small helpers shared by every concern: errors, paths, atomic writes.
namespace eval prawn::util {
    namespace export fail root build writeAtomic
}

# A user-facing error: one line, caught by bin/prawn and turned into exit 1.
proc prawn::util::fail {msg} {
    return -code error -errorcode {PRAWN USER} $msg
}

proc prawn::util::root {args} {
    file join $::prawn::root {*}$args
}

proc prawn::util::build {args} {
    set d [file join $::prawn::root build]
    if {[info exists ::env(PRAWN_BUILD)]} { set d $::env(PRAWN_BUILD) }
    file join $d {*}$args
}

# Write to a temporary beside the target, then rename: no half-written output.
proc prawn::util::writeAtomic {path text} {
    file mkdir [file dirname $path]
    set tmp $path.tmp[pid]
    set f [open $tmp w]
    puts -nonewline $f $text
    close $f
    file rename -force $tmp $path
}

proc prawn::util::slurp {path} {
    set f [open $path]
    set t [read $f]
    close $f
    return $t
}
