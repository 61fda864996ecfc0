# spec/unmet.md, the one list of figures not yet met: read as data, true
# both ways against the short check, and no release while it holds a row.
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require fileutil
package require json

set rows [prawn::spec::load [prawn::spec::default]]

test unmet-read-1 {the committed list reads (the parser refuses a malformed entry: unmet-malformed-1), and every table line below the header becomes one entry} -body {
    set tlines [llength [lsearch -all -regexp [split [fileutil::cat [prawn::spec::unmetDefault]] \n] {^\|}]]
    expr {[llength [prawn::spec::unmet]] == $tlines - 2}
} -result 1

test unmet-true-1 {the list is true both ways against the short check of the committed design} -body {
    lassign [shortCheck] rc out json
    set j [json::json2dict [fileutil::cat $json]]
    set lines [lmap r [dict get $j rows] {list [dict get $r row] [dict get $r corner] [dict get $r pass]}]
    prawn::spec::stale [prawn::spec::unmet] $lines
} -result {}

# A copy of the list with one row added; returns its path.
proc withRow {name row} {
    set text [fileutil::cat [prawn::spec::unmetDefault]]
    set f [file join $::env(PRAWN_BUILD) $name.md]
    fileutil::writeFile $f "[string trimright $text]\n$row\n"
    return $f
}

test unmet-fault-1 {planted stale entries: a passing line listed as failing, an existing line listed as not measured, a view that exists} -body {
    set f [withRow stale {| noise | `tt/*` | fails | planted | none |
| gbw | `tt/*` | not measured | planted | none |
| view:readme | `README.md` | not made | planted | none |}]
    # two lines of a check: noise and gbw at typical, both passing
    prawn::spec::stale [lrange [prawn::spec::unmet $f] end-2 end] {{noise tt/typ/27C/1.20V 1} {gbw tt/typ/27C/1.20V 1}}
} -result {{noise `tt/*`: listed as failing, but every matching line passes} {gbw `tt/*`: listed as not measured, but the check has 1 matching line(s)} {view:readme: README.md now exists}}

test unmet-listed-1 {a failing line the list names is UNMET; one it does not name is a failure} -body {
    set f [withRow listed {| noise | `ff/*` | fails | planted | none |}]
    set u [prawn::spec::unmet $f]
    list [prawn::spec::listed $u noise ff/bcs/125C/1.08V] [prawn::spec::listed $u noise ss/bcs/125C/1.08V] \
        [prawn::spec::listed $u gbw ff/bcs/125C/1.08V]
} -result {1 0 0}

test unmet-malformed-1 {a row that names no spec row, or lacks its plan, is refused with one line} -body {
    set a [withRow bad1 {| nosuchrow | `*` | fails | why | plan |}]
    set b [withRow bad2 {| noise | `*` | fails | why | |}]
    list [catch {prawn::spec::unmet $a} e1] $e1 [catch {prawn::spec::unmet $b} e2] [string match *lacks* $e2]
} -match glob -result {1 {malformed *: 'nosuchrow' is not a spec row or view:NAME} 1 1}

test unmet-release-1 {no release is cut while the list holds a row: the package is a pre-release and the README names no release} -body {
    prawn::spec::releaseClaims [llength [prawn::spec::unmet]] [package present prawn] [fileutil::cat [prawn::util::root README.md]]
} -result {}

test unmet-release-2 {planted faults: version 0.3 or a README line "This is release 0.3" while the list holds rows} -body {
    list [prawn::spec::releaseClaims 2 0.3 "x\nThis is **release 0.3**: y\n"] [prawn::spec::releaseClaims 0 0.3 "This is release 0.3"]
} -result {{{package version 0.3 is a release} {README says 'This is **release 0.3**: y'}} {}}

cleanupTests
