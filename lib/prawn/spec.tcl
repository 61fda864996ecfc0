# The specification table: one row per figure, the brief's figure beside
# the one in force. The checker of later releases holds measurements
# against it through prawn::spec::judge.
namespace eval prawn::spec {
    variable fields {title brief brief_value limit unit sense status bench definition reason}
    variable senses {min max}
    variable statuses {confirmed revised added}
}

proc prawn::spec::default {} { prawn::util::root spec stage1.spec }

# A spec file is "KEY {field value ...}" pairs with # comment lines; it is
# read as data, never evaluated.
proc prawn::spec::load {path} {
    variable fields; variable senses; variable statuses
    if {![file readable $path]} { prawn::util::fail "spec file not found: $path" }
    set text {}
    foreach line [split [prawn::util::slurp $path] \n] {
        if {[regexp {^\s*#} $line]} continue
        append text $line \n
    }
    if {[catch {llength $text} n] || $n % 2} { prawn::util::fail "malformed spec $path: expected 'KEY {fields}' pairs" }
    set rows [dict create]
    foreach {key body} $text {
        if {[dict exists $rows $key]} { prawn::util::fail "malformed spec $path: row '$key' given twice" }
        if {[catch {dict size $body}]} { prawn::util::fail "malformed spec $path: row '$key' is not a field list" }
        foreach f $fields {
            if {![dict exists $body $f]} { prawn::util::fail "malformed spec $path: row '$key' lacks '$f'" }
        }
        dict for {f v} $body {
            if {$f ni $fields} { prawn::util::fail "malformed spec $path: row '$key' has unknown field '$f'" }
        }
        if {![string is double -strict [dict get $body limit]]} { prawn::util::fail "malformed spec $path: row '$key' limit is not a number" }
        if {[dict get $body brief_value] ne "-" && ![string is double -strict [dict get $body brief_value]]} {
            prawn::util::fail "malformed spec $path: row '$key' brief_value is not a number or -"
        }
        if {[dict get $body sense] ni $senses} { prawn::util::fail "malformed spec $path: row '$key' sense must be min or max" }
        if {[dict get $body status] ni $statuses} { prawn::util::fail "malformed spec $path: row '$key' status must be one of $statuses" }
        # a row whose figure differs from the brief must say it was revised
        set bv [dict get $body brief_value]
        if {$bv ne "-" && $bv != [dict get $body limit] && [dict get $body status] ne "revised"} {
            prawn::util::fail "malformed spec $path: row '$key' differs from the brief but is not marked revised"
        }
        if {$bv eq "-" && [dict get $body status] ne "added"} {
            prawn::util::fail "malformed spec $path: row '$key' has no brief figure, so it must be marked added"
        }
        dict set rows $key $body
    }
    return $rows
}

proc prawn::spec::limit {rows key} {
    if {![dict exists $rows $key]} { prawn::util::fail "spec has no row '$key'" }
    dict get $rows $key limit
}

# Pass/fail and margin of one measurement; margin > 0 passes, in the row's
# unit (for dB and degrees the margin is a difference, else a ratio - 1).
proc prawn::spec::judge {rows key measured} {
    set r [dict get $rows $key]
    set lim [dict get $r limit]
    set diff [expr {[dict get $r sense] eq "min" ? $measured-$lim : $lim-$measured}]
    set pass [expr {$diff >= 0}]
    list $pass $diff
}

# SI value scaled into the row's unit for printing.
proc prawn::spec::display {value unit} {
    set scale [dict create V 1 mV 1e-3 uV 1e-6 A 1 uA 1e-6 mA 1e-3 Hz 1 MHz 1e6 \
        % 1e-2 dB 1 deg 1 LSB 1 V/us 1e6 Vpp 1 dBFS 1 1 1]
    if {![dict exists $scale $unit]} { return $value }
    expr {$value/[dict get $scale $unit]}
}

proc prawn::spec::report {rows} {
    set lines [list [format "%-14s %-44s %5s %12s %12s %-6s %s" row figure sense "in force" brief unit status]]
    dict for {key r} $rows {
        dict with r {}
        set lf [format %.4g [display $limit $unit]]
        set bf [expr {$brief_value eq "-" ? "-" : [format %.4g [display $brief_value $unit]]}]
        lappend lines [format "%-14s %-44s %5s %12s %12s %-6s %s" $key $title \
            [expr {$sense eq "min" ? ">=" : "<="}] $lf $bf $unit $status]
    }
    join $lines \n
}

# spec/unmet.md: the one list of figures not yet met or not yet measured.
# A Markdown table | row | lines | stands | why | plan |. For a spec row,
# 'lines' is a glob over the check's corner labels (in backquotes) and
# 'stands' is 'fails' (a matching line fails) or 'not measured' (no
# matching line exists yet); a deliverable not yet made is a row named
# view:NAME whose 'lines' is the path that will hold it, 'stands' 'not made'.
proc prawn::spec::unmetDefault {} { prawn::util::root spec unmet.md }

proc prawn::spec::unmet {{path {}} {rows {}}} {
    if {$path eq ""} { set path [unmetDefault] }
    if {$rows eq ""} { set rows [load [default]] }
    if {![file readable $path]} { prawn::util::fail "unmet list not found: $path" }
    set out {}; set intable 0
    foreach line [split [prawn::util::slurp $path] \n] {
        if {![string match |* [string trim $line]]} { set intable 0; continue }
        set cells [lmap c [lrange [split [string trim $line] |] 1 end-1] {string trim $c}]
        if {[lindex $cells 0] eq "row"} { set intable 1; continue }
        if {[regexp {^-+$} [lindex $cells 0]] || !$intable} continue
        if {[llength $cells] != 5} { prawn::util::fail "malformed $path: a row needs 5 cells: $line" }
        lassign $cells row lines stands why plan
        if {![regexp {^`([^`]+)`$} $lines -> glob]} { prawn::util::fail "malformed $path: lines of '$row' must be in backquotes" }
        if {[string match view:* $row]} {
            if {$stands ne "not made"} { prawn::util::fail "malformed $path: '$row' must stand 'not made'" }
        } else {
            if {![dict exists $rows $row]} { prawn::util::fail "malformed $path: '$row' is not a spec row or view:NAME" }
            if {$stands ni {fails {not measured}}} { prawn::util::fail "malformed $path: '$row' must stand 'fails' or 'not measured'" }
        }
        if {$why eq "" || $plan eq ""} { prawn::util::fail "malformed $path: '$row' lacks its reason or plan" }
        lappend out [dict create row $row lines $glob stands $stands why $why plan $plan]
    }
    return $out
}

# Whether the list names a check line {row label}.
proc prawn::spec::listed {unmet row label} {
    foreach u $unmet {
        if {[dict get $u row] eq $row && [string match [dict get $u lines] $label]} { return 1 }
    }
    return 0
}

# Entries that no longer hold, against a check's lines {row label pass}:
# 'fails' with no failing line matched, 'not measured' with a line that
# now exists, a view whose path now exists. Returns one sentence each.
proc prawn::spec::stale {unmet checklines} {
    set bad {}
    foreach u $unmet {
        set row [dict get $u row]; set glob [dict get $u lines]
        if {[string match view:* $row]} {
            if {[file exists [prawn::util::root $glob]]} { lappend bad "$row: $glob now exists" }
            continue
        }
        set seen 0; set failing 0
        foreach l $checklines {
            lassign $l r lab pass
            if {$r ne $row || ![string match $glob $lab]} continue
            incr seen
            if {!$pass} { incr failing }
        }
        if {[dict get $u stands] eq "fails" && !$failing} {
            lappend bad "$row `$glob`: listed as failing, but [expr {$seen ? "every matching line passes" : "no line matches"}]"
        }
        if {[dict get $u stands] eq "not measured" && $seen} {
            lappend bad "$row `$glob`: listed as not measured, but the check has $seen matching line(s)"
        }
    }
    return $bad
}

# No release is cut while spec/unmet.md holds a row: a release is a package
# version without a pre-release letter (0.3, not 0.3b1) or a README line
# "This is release X". Returns what breaks the rule, one sentence each.
proc prawn::spec::releaseClaims {nunmet version readme} {
    set bad {}
    if {!$nunmet} { return $bad }
    if {![regexp {[ab]} $version]} { lappend bad "package version $version is a release" }
    if {[regexp {This is \*{0,2}release \*{0,2}[0-9][^\n]*} $readme line]} { lappend bad "README says '$line'" }
    return $bad
}
