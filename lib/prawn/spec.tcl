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
