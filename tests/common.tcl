# Shared set-up for every test file: tcltest, the package from this tree.
package require tcltest 2.5
namespace import ::tcltest::*
set ::prawnroot [file dirname [file dirname [file normalize [info script]]]]
lappend ::auto_path [file join $::prawnroot lib]
package require prawn
# Generated decks and results of a test run go to a scratch build folder.
package require fileutil
set ::env(PRAWN_BUILD) [file join [fileutil::tempdir] prawn-test-[pid]]
proc ::tcltest::cleanupTestsHook {} { file delete -force $::env(PRAWN_BUILD) }

# Variants of the committed target and spec: the base file with a few
# values replaced, written to the scratch build folder. Keeping only the
# difference in the test says what each case changes.
proc variant {base name subst} {
    set text [fileutil::cat [file join $::prawnroot $base]]
    foreach {re to} $subst {
        if {![regsub -line -- $re $text $to text]} { error "variant $name: no match for $re" }
    }
    set path [file join $::env(PRAWN_BUILD) cases $name]
    file mkdir [file dirname $path]
    fileutil::writeFile $path $text
    return $path
}

# The failing lines of a check's JSON, as {row corner} pairs in table order.
proc failingPairs {jsonfile} {
    package require json
    set j [json::json2dict [fileutil::cat $jsonfile]]
    set f {}
    foreach r [dict get $j rows] {
        if {![dict get $r pass]} { lappend f [list [dict get $r row] [dict get $r corner]] }
    }
    return $f
}

# The rows a check's JSON reports failing, each once.
proc failing {jsonfile} {
    lsort -unique [lmap p [failingPairs $jsonfile] {lindex $p 0}]
}

# The corner labels of a row's failing lines, in table order.
proc failingLines {jsonfile row} {
    lmap p [failingPairs $jsonfile] {expr {[lindex $p 0] eq $row ? [lindex $p 1] : [continue]}}
}

# The committed design's sign-off (bin/prawn signoff: layout, the kit's
# DRC and LVS, ring and shield checks, extraction), run once per suite
# and shared by every test that reads it, in the same folder as the short
# check (all.tcl's PRAWN_SHARED; a test file run alone makes its own).
# Returns {exit-code output signoff-folder extracted-design-folder
# design-folder}.
proc sharedSignoff {} {
    set base [expr {[info exists ::env(PRAWN_SHARED)] ? $::env(PRAWN_SHARED) : [file join $::env(PRAWN_BUILD) shared]}]
    set dir [file join $base signoff]
    set res [file join $dir result.tcl]
    if {![file exists $res]} {
        file mkdir $dir
        lassign [runPrawn $dir signoff [file join $::prawnroot targets adc10b20m.tcl] -out [file join $dir so]] rc out
        fileutil::writeFile [file join $dir output.txt] $out
        # written last: a sign-off that was cut off is run again
        fileutil::writeFile $res [list $rc [file join $dir so] [file join $dir extracted adc10b20m] [file join $dir design adc10b20m]]
    }
    lassign [fileutil::cat $res] rc so ext design
    list $rc [fileutil::cat [file join $dir output.txt]] $so $ext $design
}

# The short check of the committed design, run once per suite and shared
# by every test that reads its figures, after the shared sign-off: the
# op-amp's benches run on its extracted netlist too (-extracted), as make
# stage runs them. The check runs as a user runs it (bin/prawn check)
# with its outputs in that folder. Returns {exit-code output check.json
# design-folder}.
proc shortCheck {} {
    set base [expr {[info exists ::env(PRAWN_SHARED)] ? $::env(PRAWN_SHARED) : [file join $::env(PRAWN_BUILD) shared]}]
    set dir [file join $base short]
    set res [file join $dir result.tcl]
    if {![file exists $res]} {
        lassign [sharedSignoff] - - - ext
        file mkdir $dir
        set x [expr {[file exists [file join $ext opamp.sp]] ? [list -extracted $ext] : {}}]
        lassign [runPrawn $dir check [file join $::prawnroot targets adc10b20m.tcl] {*}$x] rc out
        fileutil::writeFile [file join $dir output.txt] $out
        # written last: a check that was cut off is run again
        fileutil::writeFile $res [list $rc [file join $dir check adc10b20m check.json] [file join $dir design adc10b20m]]
    }
    lassign [fileutil::cat $res] rc json design
    list $rc [fileutil::cat [file join $dir output.txt]] $json $design
}

# bin/prawn ARGS with PRAWN_BUILD at DIR, streamed (its progress: bench,
# corner, seed, step, shows as it runs). Returns {exit-code output}.
proc runPrawn {dir args} {
    set keep $::env(PRAWN_BUILD)
    set ::env(PRAWN_BUILD) $dir
    try {
        set ch [open |[list [info nameofexecutable] [file join $::prawnroot bin prawn] {*}$args 2>@1] r]
        set out {}
        while {[gets $ch line] >= 0} { puts $line; flush stdout; append out $line \n }
        set rc [catch {close $ch}]
    } finally {
        set ::env(PRAWN_BUILD) $keep
    }
    list $rc $out
}

# Planted faults in the netlists the benches simulate: a copy in DIR of
# design folder DESIGN's opamp.sp, mdac.sp and stage.sp with FILE's text
# passed through EDIT (a command prefix given the text, returning it
# changed; an edit that changes nothing is an error: a plant that plants
# nothing must not pass for one). Returns DIR.
proc netlistCopy {design dir file edit} {
    file mkdir $dir
    foreach f {opamp.sp mdac.sp stage.sp} { file copy -force [file join $design $f] $dir }
    set p [file join $dir $file]
    set text [fileutil::cat $p]
    set new [{*}$edit $text]
    if {$new eq $text} { error "netlistCopy: '$edit' changes nothing in $file" }
    fileutil::writeFile $p $new
    return $dir
}
# Edits for netlistCopy: parameter KEY of instance INST (the line that
# starts with its name) set to VALUE; ports A and B of subckt NAME
# exchanged in its .subckt line.
proc setParam {inst key value text} {
    regsub -line -nocase "^($inst\\s.*\\s$key)=\\S+" $text "\\1=$value" text
    return $text
}
proc swapPorts {name a b text} {
    if {![regexp -line -nocase "^\\.subckt\\s+$name\\s.*$" $text line]} { return $text }
    set w [regexp -all -inline {\S+} $line]
    set ia [lsearch -exact $w $a]; set ib [lsearch -exact $w $b]
    if {$ia < 2 || $ib < 2} { return $text }
    lset w $ia $b; lset w $ib $a
    string map [list $line [join $w " "]] $text
}
# The flattened devices of subckt TOP of a netlist folder's files (a
# device's SI sizes as the CDL takes them).
proc flatDevices {dir files top} {
    prawn::spice::flatten [prawn::spice::parse [lmap f $files {fileutil::cat [file join $dir $f]}]] $top
}

# The rows of case c-lvsnopin's table (tests/fixtures/c-lvsnopin) for
# cell CELL: {LAYER PIN ...}, the layer/datatype and the text the run
# deletes.
proc noPinRuns {cell} {
    set out {}
    foreach line [split [fileutil::cat [file join $::prawnroot tests fixtures c-lvsnopin expected.md]] \n] {
        if {[regexp {^\| \d+ \| (\S+) \| `([^`]+)` \((\d+/\d+)\) \|} $line -> c pin layer] && $c eq $cell} {
            lappend out $layer $pin
        }
    }
    if {![llength $out]} { error "case c-lvsnopin has no run on $cell" }
    return $out
}
