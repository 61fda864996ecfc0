# Reading SPICE netlists as data: subcircuits with their parameters,
# expressions evaluated, hierarchy flattened into kit devices, and two
# flat circuits compared as graphs (same devices, sizes and connectivity
# whatever the instance and internal net names). The views check holds
# the xschem netlist against the SPICE the benches simulate with it.
namespace eval prawn::spice {
    # kit devices (leaves of the hierarchy): terminal count and the
    # parameters left out of the comparison when they hold the value the
    # kit's model takes when the parameter is not given
    variable kit {
        sg13_lv_nmos {pins 4 defaults {m 1 ng 1}}
        sg13_lv_pmos {pins 4 defaults {m 1 ng 1}}
        cap_cmim     {pins 2 defaults {m 1}}
        rppd         {pins 3 defaults {m 1 b 0}}
        dantenna     {pins 2 defaults {m 1}}
    }
    # SPICE scale suffixes (meg before m)
    variable suffix {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# A number with an optional SPICE suffix (1.5u, 10meg, 2e-3), or "" when
# the word is not one.
proc prawn::spice::number {w} {
    variable suffix
    set w [string tolower $w]
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$} $w -> n s]} { return "" }
    if {$s eq ""} { return [expr {double($n)}] }
    foreach {k v} $suffix {
        if {[string match $k* $s]} { return [expr {$n*$v}] }
    }
    # unknown letters after a number are units (SPICE ignores them)
    return [expr {double($n)}]
}

# Value of a parameter expression ({2*w_b0}, 74.000u, 'a+b') in scope (a
# dict name -> number). Errors name the unknown parameter.
proc prawn::spice::value {text scope} {
    set e [string trim $text]
    if {[regexp {^[\{'](.*)[\}']$} $e -> inner]} { set e $inner }
    set n [number $e]
    if {$n ne ""} { return $n }
    set out ""
    # tokens: numbers with suffix, identifiers, everything else verbatim
    while {$e ne ""} {
        if {[regexp -nocase {^((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?[a-z]*)(.*)$} $e -> tok e]} {
            append out [number $tok]
        } elseif {[regexp -nocase {^([a-z_][a-z0-9_]*)(\s*\()?(.*)$} $e -> id paren rest]} {
            if {$paren ne ""} {
                # a function call: Tcl's expr knows the SPICE ones used here
                append out [string tolower $id]( ; set e $rest
                continue
            }
            set id [string tolower $id]
            if {![dict exists $scope $id]} { error "unknown parameter '$id' in '$text'" }
            append out [dict get $scope $id]
            set e $rest
        } else {
            append out [string index $e 0]
            set e [string range $e 1 end]
        }
    }
    expr "double($out)"
}

# Identifiers an expression refers to.
proc prawn::spice::refs {text} {
    set ids {}
    # identifiers start with a letter; a number's suffix follows a digit
    foreach tok [regexp -all -inline -nocase {[a-z_][a-z0-9_]*|[0-9.]+(?:e[-+]?[0-9]+)?[a-z]*} $text] {
        if {[regexp -nocase {^[a-z_]} $tok]} { lappend ids [string tolower $tok] }
    }
    lsort -unique $ids
}

# Logical lines of SPICE text: continuations joined, comments and blank
# lines dropped, lower case (SPICE is case-insensitive).
proc prawn::spice::lines {text} {
    set out {}
    foreach l [split $text \n] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        if {[string index $l 0] eq "+" && [llength $out]} {
            lset out end "[lindex $out end] [string range $l 1 end]"
            continue
        }
        lappend out [string tolower $l]
    }
    return $out
}

# Words of a line with "name = value" glued and braced expressions kept
# whole.
proc prawn::spice::words {line} {
    set line [regsub -all {\s*=\s*} $line =]
    set out {}
    while {[regexp {^\s*(\S+?=\{[^\}]*\}|\S+?='[^']*'|\S+)(.*)$} $line -> w line]} { lappend out $w }
    return $out
}

# Parse netlist texts into a circuit: dict with
#   globals  {name expr ...} top-level .param, in order
#   subckts  name -> {ports {..} params {name expr ...} elems {{name nodes ref params} ...}}
#   top      elements outside any subckt
proc prawn::spice::parse {texts} {
    set c [dict create globals {} subckts {} top {}]
    set cur ""
    foreach text $texts {
        foreach l [lines $text] {
            set w [words $l]
            switch -glob -- [lindex $w 0] {
                .subckt {
                    set cur [lindex $w 1]
                    set ports {}; set params {}
                    foreach x [lrange $w 2 end] {
                        if {[regexp {^([^=]+)=(.*)$} $x -> k v]} {
                            dict set params $k $v
                        } elseif {$x ne "params:"} { lappend ports $x }
                    }
                    dict set c subckts $cur [dict create ports $ports params $params elems {}]
                }
                .ends { set cur "" }
                .param {
                    foreach x [lrange $w 1 end] {
                        if {![regexp {^([^=]+)=(.*)$} $x -> k v]} { error "bad .param word '$x' in: $l" }
                        if {$cur eq ""} { dict set c globals $k $v } else { dict set c subckts $cur params $k $v }
                    }
                }
                .* {}
                x* {
                    set nodes {}; set params {}
                    foreach x [lrange $w 1 end] {
                        if {[regexp {^([^=]+)=(.*)$} $x -> k v]} { dict set params $k $v } else { lappend nodes $x }
                    }
                    set ref [lindex $nodes end]
                    set e [list [lindex $w 0] [lrange $nodes 0 end-1] $ref $params]
                    if {$cur eq ""} { dict lappend c top $e } else {
                        set s [dict get $c subckts $cur]
                        dict lappend s elems $e
                        dict set c subckts $cur $s
                    }
                }
                default { error "element type not read by the views check: $l" }
            }
        }
    }
    return $c
}

# Scope of the top level: the global .params evaluated in order.
proc prawn::spice::globalScope {c} {
    set scope {}
    dict for {k v} [dict get $c globals] { dict set scope $k [value $v $scope] }
    return $scope
}

# Flatten subckt name of circuit c into kit devices: a list of
# {path type {net ...} {param value ...}}, nets named by path (ports of
# the top keep their names). overrides: instance parameters (numbers).
proc prawn::spice::flatten {c name {overrides {}} {path ""} {netmap {}} {scope {}}} {
    variable kit
    if {![dict exists $c subckts $name]} { error "no subckt '$name'" }
    set s [dict get $c subckts $name]
    if {$path eq ""} {
        set scope [globalScope $c]
        foreach p [dict get $s ports] { dict set netmap $p $p }
    }
    # the subckt's own parameters: header defaults and .param lines in
    # order, an instance's value replacing the default
    dict for {k v} [dict get $s params] {
        dict set scope $k [expr {[dict exists $overrides $k] ? [dict get $overrides $k] : [value $v $scope]}]
    }
    set devs {}
    foreach e [dict get $s elems] {
        lassign $e en nodes ref params
        set nets [lmap n $nodes {
            expr {[dict exists $netmap $n] ? [dict get $netmap $n] : ($n eq "0" ? "0" : "$path$n")}
        }]
        set vals {}
        dict for {k v} $params { dict set vals $k [value $v $scope] }
        if {[dict exists $kit $ref]} {
            if {[llength $nets] != [dict get $kit $ref pins]} { error "$path$en: $ref takes [dict get $kit $ref pins] terminals, not [llength $nets]" }
            lappend devs [list $path$en $ref $nets $vals]
        } elseif {[dict exists $c subckts $ref]} {
            set ports [dict get $c subckts $ref ports]
            if {[llength $ports] != [llength $nets]} { error "$path$en: $ref has [llength $ports] pins, the instance [llength $nets]" }
            set nm {}
            foreach p $ports n $nets { dict set nm $p $n }
            lappend devs {*}[flatten $c $ref $vals $path$en. $nm $scope]
        } else {
            error "$path$en: '$ref' is neither a kit device nor a subckt"
        }
    }
    return $devs
}

# A device's size words for comparison: every parameter in a fixed form,
# the model's defaults left out.
proc prawn::spice::sizeKey {type vals} {
    variable kit
    set d [dict get $kit $type defaults]
    set out {}
    foreach k [lsort [dict keys $vals]] {
        set v [dict get $vals $k]
        if {[dict exists $d $k] && $v == [dict get $d $k]} continue
        lappend out $k=[format %.6g $v]
    }
    return $out
}

# Colour refinement (Weisfeiler-Lehman) of a flat circuit: ports keep
# their names as colours, internal nets start alike; a device's colour is
# its type, sizes and its terminals' colours in order; a net's colour
# gathers the devices on it with the terminal each uses. Returns the
# device colours after rounds enough for the circuit's diameter.
proc prawn::spice::colours {devs ports} {
    set netc {}
    foreach d $devs {
        foreach n [lindex $d 2] {
            if {![dict exists $netc $n]} { dict set netc $n [expr {$n in $ports || $n eq "0" ? "port:[regsub {^[AB]:} $n {}]" : "net"}] }
        }
    }
    set base [lmap d $devs { list [lindex $d 1] [sizeKey [lindex $d 1] [lindex $d 3]] }]
    set devc $base
    set prevN -1
    for {set round 0} {$round < [llength $devs] + 2} {incr round} {
        set devc {}
        foreach d $devs b $base {
            lappend devc [md5 [list $b [lmap n [lindex $d 2] {dict get $netc $n}]]]
        }
        set acc {}
        foreach d $devs dc $devc {
            set i 0
            foreach n [lindex $d 2] { dict lappend acc $n "$dc/$i"; incr i }
        }
        set new {}
        dict for {n c} $netc { dict set new $n [md5 [list $c [lsort [dict get $acc $n]]]] }
        set netc $new
        # stop when the partition no longer splits
        set N [llength [lsort -unique [concat $devc [dict values $netc]]]]
        if {$N == $prevN} break
        set prevN $N
    }
    return $devc
}

proc prawn::spice::md5 {s} {
    package require md5
    md5::md5 -hex $s
}

# Compare two flat circuits with the same ports. Returns "" when they are
# the same graph, else one line per difference: devices (type and sizes)
# that only one side has, or when those agree, the devices whose
# connections differ (named on each side).
proc prawn::spice::compare {devsA devsB ports {nameA A} {nameB B}} {
    set keyA [lmap d $devsA {list [lindex $d 1] [sizeKey [lindex $d 1] [lindex $d 3]]}]
    set keyB [lmap d $devsB {list [lindex $d 1] [sizeKey [lindex $d 1] [lindex $d 3]]}]
    set out {}
    set cntA {}; set cntB {}
    foreach k $keyA { dict incr cntA $k }
    foreach k $keyB { dict incr cntB $k }
    foreach k [lsort -unique [concat [dict keys $cntA] [dict keys $cntB]]] {
        set a [expr {[dict exists $cntA $k] ? [dict get $cntA $k] : 0}]
        set b [expr {[dict exists $cntB $k] ? [dict get $cntB $k] : 0}]
        if {$a != $b} {
            set ex [lindex [lmap d $devsA kk $keyA {expr {$kk eq $k ? [lindex $d 0] : [continue]}}] 0]
            if {$ex eq ""} { set ex [lindex [lmap d $devsB kk $keyB {expr {$kk eq $k ? [lindex $d 0] : [continue]}}] 0] }
            lappend out "[lindex $k 0] [join [lindex $k 1] { }]: $a in $nameA, $b in $nameB (e.g. $ex)"
        }
    }
    if {[llength $out]} { return [join $out \n] }
    # one refinement of both circuits together (their disjoint union), so
    # that colours of the two sides are comparable round by round
    set tag {{side d} {list [lindex $d 0] [lindex $d 1] [lmap n [lindex $d 2] {expr {$n eq "0" ? $n : "$side:$n"}}] [lindex $d 3]}}
    set union [concat [lmap d $devsA {apply $tag A $d}] [lmap d $devsB {apply $tag B $d}]]
    set cAll [colours $union [concat [lmap p $ports {string cat A: $p}] [lmap p $ports {string cat B: $p}]]]
    set cA [lrange $cAll 0 [llength $devsA]-1]
    set cB [lrange $cAll [llength $devsA] end]
    set hA {}; set hB {}
    foreach c $cA d $devsA { dict lappend hA $c [lindex $d 0] }
    foreach c $cB d $devsB { dict lappend hB $c [lindex $d 0] }
    foreach c [lsort -unique [concat $cA $cB]] {
        set a [expr {[dict exists $hA $c] ? [dict get $hA $c] : {}}]
        set b [expr {[dict exists $hB $c] ? [dict get $hB $c] : {}}]
        if {[llength $a] != [llength $b]} {
            lappend out "connections differ: [expr {[llength $a] ? "$nameA [join $a {, }]" : "none in $nameA"}] against [expr {[llength $b] ? "$nameB [join $b {, }]" : "none in $nameB"}]"
        }
    }
    join $out \n
}
