# The README's figures of the committed target, held to what prawn size
# and prawn design give for it. Issue 22: the sizing paragraph, the MDAC
# sentence and the switch sizes kept an earlier design's figures when the
# target's knobs moved, because nothing read them.
#
# How: the sections named in `scanned` are read whole, and so is every
# block between the HTML comments `figures` and `/figures`: each number
# in them (outside backquotes, not a reference such as "release 0.2")
# must be bound below, else it is reported. A binding is an anchor (text
# in one section, whitespace as one space) and the expressions of the
# figures that follow it in order, each of the tool's values in SI units;
# the README's figure, read in its own unit, must equal the value at the
# precision the README writes (at least two significant digits unless
# the value is exact). Numbers between the HTML comments `history` and
# `/history`, or `measured` and `/measured`, are not the committed
# target's; such a span must name its release, commit or report.
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require fileutil

namespace eval readme {
    # sections whose every number is a figure to bind (the end of the
    # heading path, " / " between levels)
    variable scanned {
        {Sizing (`prawn size targets/adc10b20m.tcl`)}
        {The op-amp (release 0.2, part 1) / Sizing of the devices}
        {The whole stage (release 0.2, part 2) / Sizing of the switches and comparators}
    }
    # a number after one of these words refers to something: not a figure
    variable refWords {release issue part sec. section ref. refs. fig. commit exit}
    # the README's units and their SI factors, longest first where one
    # begins another
    variable units [subst -nocommands -novariables {
        k\u03a9\u00b7\u00b5m 1e-3 \u03a9\u00b7\u00b5m 1e-6 mV\u00b7\u00b5m 1e-9 fJ/step 1e-15 \u00b5m\u00b2 1e-12 S/A 1 MS/s 1e6
        GHz 1e9 MHz 1e6 kHz 1e3 Hz 1 pF 1e-12 fF 1e-15 fC 1e-15 pC 1e-12
        mA 1e-3 \u00b5A 1e-6 mW 1e-3 \u00b5W 1e-6 mm 1e-3 \u00b5m 1e-6 nm 1e-9
        mV 1e-3 \u00b5V 1e-6 ns 1e-9 ps 1e-12 pJ 1e-12 fJ 1e-15 dB 1 \u00b0C 1
        k\u03a9 1e3 \u03a9 1 V 1 % 1e-2 \u00d7 1
    }]
    # SPICE suffixes glued to a number (`w=80u`)
    variable suffixes {u 1e-6 n 1e-9 p 1e-12 f 1e-15 m 1e-3 k 1e3}
    # section -> {anchor {figure expressions}} ...; expressions read the
    # tool through readme::src (size, stage, eq, param, knob, spec, brief,
    # ron, ttab)
    variable bindings {
        {Sizing (`prawn size targets/adc10b20m.tcl`)} {
            {N = ln(} {
                {exp([size ntau])}
                {[size eps]*2**[knob bits]}
            }
            {f_T = } {
                {[size ftreq]/[knob fs]}
                {[ttab]}
            }
            {in the target file): Cs = Cf = } {
                {[size cs]}
                {[size beta]}
                {[size gbw]}
                {[size gbw_settle]}
                {[knob gbw_margin]}
                {[size cc]}
                {[size gmid_in]}
                {[knob channel_l_in]*1e-6}
                {[size gmid_out]}
                {[knob channel_l_out]*1e-6}
                {[size itot]}
                {[spec current]}
                {[size eta]}
            }
            {(bound `1/N` = } {
                {[size eta_bound]}
                {[size pfs_ratio]}
            }
            {the paper's ~} {
                {[lindex [regexp -inline {about (\d+)} [eq pfs_ratio]] 1]}
                {[size enob]}
                {[size fom]}
            }
        }
        {The op-amp (release 0.2, part 1) / Sizing of the devices} {
            {at the sizing corner (ss, } {
                {[ttab]}
            }
        }
        {The whole stage (release 0.2, part 2) / Sizing of the switches and comparators} {
            {transmission gate (PMOS } {
                {$::prawn::stage::pratio}
                {[stage kboot]}
                {[knob boot_ratio]}
                {[lindex $::prawn::stage::ronSweep 0]}
                {[lindex $::prawn::stage::ronSweep 1]}
                {[lindex $::prawn::stage::swCorner 1]*[knob vdd]}
                {[lindex $::prawn::stage::swCorner 2 0]}
                {[lindex $::prawn::stage::swCorner 2 1]}
            }
            {at Nyquist with A = } {
                {[knob vfs_diff]/4}
                {[knob sw_lsb_fraction]}
                {[stage sw_dr_tg]}
                {[stage w_tg_need]}
                {[stage sw_dr_bs]}
                {[stage w_bs_need]}
                {[stage w_si]}
                {[param ng_si]}
                {[knob wfinger]*1e-6}
                {[stage w_bs_tau]}
            }
            {`top_tau_ratio` = } {
                {[knob top_tau_ratio]}
                {[stage w_st]}
                {[param ng_st]}
            }
            {`boot_ratio` = } {
                {[knob boot_ratio]}
                {[knob boot_wire_cap]}
                {[stage cboot]}
                {[param cbs_s]*1e-6}
                {[stage cboot_top]}
                {[param cbt_s]*1e-6}
            }
            {`delvto_mm` = } {
                {[stage avt]}
                {[spec comp_offset]}
                {[knob comp_margin]}
                {[stage comp_wl]}
                {[knob comp_l]*1e-6}
                {[stage w_ci]}
            }
            {a DAC level gives Cs\u00b7Vref = } {
                {[stage q_dac]}
                {[knob ref_kick]}
                {[param m_dd]}
                {[knob decap_unit]*1e-6}
                {[stage c_dec_dac]}
                {[param m_dt]}
                {[stage c_dec_th]}
                {[knob ref_decap_min]}
            }
        }
        {The whole stage (release 0.2, part 2) / Topology and pins} {
            {Cs = Cf per side as sized (} {
                {[size cs]}
            }
            {the boosted gates reach vin + } {
                {[stage kboot]}
            }
            {the references, } {
                {[knob vfs_diff]/4}
            }
        }
        {The specification table} {
            {because } {
                {[brief dc_gain]}
                {[size beta]}
                {1/(10**([brief dc_gain]/20.0)*[size beta])}
                {[spec gain_error]}
            }
        }
        {The op-amp (release 0.2, part 1) / Topology and pins} {
            {inversion levels (} {
                {[size a0_plain]}
                {[ttab]}
            }
            {cascodes in both stages (} {
                {[size a0_cascoded]}
            }
            {nulling resistor Rz = } {
                {[knob rz_factor]}
            }
            {bias current input, } {
                {[knob ibias]}
            }
            {cascodes and long (} {
                {[knob l_load]*1e-6}
            }
            {loads (short } {
                {[knob l_ocasc]*1e-6}
            }
        }
        {The op-amp (release 0.2, part 1) / Benches} {
            {as MIM plus } {
                {[knob c_out_extra]}
            }
        }
        {Worst-case benches and the re-centred op-amp (issue 11)} {
            {moving a level by at most `ref_kick` = } {
                {[knob ref_kick]}
                {[param m_dd]}
                {[knob decap_unit]*1e-6}
                {[stage c_dec_dac]}
                {[stage c_dec_th]}
            }
            {the gate's weakest level (ss, } {
                {[lindex $::prawn::stage::swCorner 2 0]}
                {[lindex $::prawn::stage::swCorner 1]*[knob vdd]}
                {[lindex [ron tg] 0]}
            }
            {since (} {
                {[param w_cms]}
            }
            {`cmfb_sw_settle` = } {
                {[knob cmfb_sw_settle]}
            }
            {`cmfb1_cc` = } {
                {[knob cmfb1_cc]}
            }
            {(48 \u00b5m then, } {
                {[stage w_st]}
            }
            {(poles up: 2\u00b0 and 4 % less noise; gm/ID } {
                {[knob gmid_casc]}
            }
            {**rz_factor 3.6** (} {
                {[knob rz_factor]}
            }
        }
        {The MDAC's capacitor array (release 0.3, part 2, first piece)} {
            {(`prawn::bench::mimSide`, 10 nm grid): } {
                {[param cs_s]*1e-6}
                {[mimcap [param cs_s]]}
                {$::prawn::stagelayout::units}
                {[param csu_s]*1e-6}
                {$::prawn::stagelayout::units*[mimcap [param csu_s]]}
                {$::prawn::stagelayout::units*[mimcap [param csu_s]]/[mimcap [param cs_s]] - 1}
            }
            {(each capacitor as `w=} {
                {[param csu_s]*1e-6}
                {[param csu_s]*1e-6}
                {$::prawn::stagelayout::units}
            }
        }
        {What the extraction found, and what changed} {
            {`boot_wire_cap` 40 fF: bootstrap capacitors } {
                {[param cbs_s]*1e-6}
            }
            {of then; } {
                {[param cbt_s]*1e-6}
                {[stage w_st]}
            }
            {(target `top_tau_ratio` } {
                {[knob top_tau_ratio]}
                {[stage w_st]}
            }
        }
        {Symbols and schematics (`prawn views TARGET`)} {
            {(the op-amp's `M1a w=} {
                {[param w_in]}
                {[param l_in]}
                {[param ng_in]}
            }
        }
    }
}

# -- what the tool gives: the sizing's steps (op-amp and stage) and the
# parameters of the design prawn design writes, for one target file

namespace eval readme::src { variable v {} }

# The tool's figures for target file `target`, in a dict the accessors
# below read.
proc readme::tool {target dir} {
    set t [prawn::size::readTarget $target]
    set steps [prawn::size::analyse $t]
    lassign [prawn::stage::sizes $t $steps] - ssteps
    file delete -force $dir
    prawn::bench::writeDesign $t $steps $dir
    set texts [lmap f {opamp.sp mdac.sp stage.sp} {fileutil::cat [file join $dir $f]}]
    # the MDAC's sides are global; the op-amp's and the stage's sizes are
    # the .param blocks of their subckts
    set c [prawn::spice::parse $texts]
    set params [prawn::spice::globalScope $c]
    foreach sub {opamp stage} {
        dict for {k e} [dict get $c subckts $sub params] { dict set params $k [prawn::spice::value $e $params] }
    }
    set a [expr {[dict get $t vfs_diff]/4.0}]
    set char [prawn::stage::switchChar $t]
    set ron {}
    foreach k {tg bs} {
        dict set ron $k [prawn::stage::rStats $char $k [expr {[dict get $t vcm]-$a}] [expr {[dict get $t vcm]+$a}]]
    }
    dict create t $t size $steps stage $ssteps params $params ron $ron \
        spec [prawn::spec::load [prawn::util::root [dict get $t spec]]]
}

# A step's value in SI units: the report gives widths in um, the switch
# resistance for 1 um of width (so ohm*m)
proc readme::src::step {which key} {
    variable v
    foreach s [dict get $v $which] {
        lassign $s k label value unit
        if {$k ne $key} continue
        set si {um 1e-6 um2 1e-12 ohm 1e-6}
        return [expr {$value*([dict exists $si $unit] ? [dict get $si $unit] : 1)}]
    }
    error "no $which step $key"
}
proc readme::src::size {key} { step size $key }
proc readme::src::stage {key} {
    # the bootstrap's boost, a fraction of VDD, is not a step of its own
    if {$key eq "kboot"} { variable v; return [prawn::stage::kboot [dict get $v t]] }
    step stage $key
}
proc readme::src::eq {key} {
    variable v
    foreach s [dict get $v size] { if {[lindex $s 0] eq $key} { return [lindex $s 4] } }
    error "no size step $key"
}
proc readme::src::param {name} { variable v; dict get $v params $name }
proc readme::src::knob {key} { variable v; dict get $v t $key }
proc readme::src::spec {row} { variable v; prawn::spec::limit [dict get $v spec] $row }
proc readme::src::brief {row} { variable v; dict get $v spec $row brief_value }
# largest on-resistance and its spread over the swing (ohm*m)
proc readme::src::ron {kind} { variable v; lmap x [dict get $v ron $kind] {expr {$x*1e-6}} }
proc readme::src::ttab {} { variable v; prawn::size::tableTemp [dict get $v t tmax_c] }
# a square MIM of side s (um), in F
proc readme::src::mimcap {s} { prawn::bench::mimCap $s }

# -- reading the README

# Sections of a markdown text: a list of {path body}, path the headings
# from the top down to this one, body its text up to the next heading
# (fenced code is body, never a heading).
proc readme::sections {text} {
    set out {}; set stack {}; set body {}; set path {}; set fence 0
    foreach line [split $text \n] {
        if {[string match {```*} $line]} { set fence [expr {!$fence}] }
        if {!$fence && [regexp {^(#+) +(.*?)\s*$} $line -> hashes title]} {
            if {[llength $path]} { lappend out [list $path $body] }
            set level [string length $hashes]
            set stack [lrange $stack 0 [expr {$level-2}]]
            while {[llength $stack] < $level-1} { lappend stack "" }
            lappend stack $title
            set path [lmap h $stack {expr {$h eq "" ? [continue] : $h}}]
            set body {}
            continue
        }
        append body $line \n
    }
    if {[llength $path]} { lappend out [list $path $body] }
    return $out
}

# The one section whose heading path ends with `name` (" / " between
# levels); an error names none or several.
proc readme::section {secs name} {
    set want [split [string map [list " / " \x01] $name] \x01]
    set n [llength $want]
    set hits [lmap s $secs {expr {[lrange [lindex $s 0] end-[expr {$n-1}] end] eq $want ? $s : [continue]}}]
    if {[llength $hits] != 1} { return -code error "[llength $hits] sections named '$name'" }
    lindex $hits 0
}

# Spans {from to} of a text matching re (inclusive indices).
proc readme::spans {re text} {
    lmap m [regexp -all -indices -inline $re $text] { expr {[llength $m] ? $m : [continue]} }
}
proc readme::inside {i spans} {
    foreach s $spans { if {$i >= [lindex $s 0] && $i <= [lindex $s 1]} { return $s } }
    return ""
}

# Numbers of a (whitespace-normalized) text: a list of dicts with from,
# to (the figure's text, unit included), num, unit, factor, code (the
# backquote span it lies in, or ""). Words, hashes, corner labels
# (125C/1.08V) and references (release 0.2) are no numbers.
proc readme::tokens {text} {
    variable tokenCache
    if {[info exists tokenCache($text)]} { return $tokenCache($text) }
    variable refWords; variable units; variable suffixes; variable unitRe
    if {![info exists unitRe]} {
        # one alternation, in the table's order (longest first)
        set alts [lmap {u f} $units {regsub -all {[][\\^$.|?*+(){}]} $u {\\&}}]
        set unitRe "^ ?([join $alts |])(?!\[\[:alpha:\]\])"
    }
    set code [spans {`[^`]*`} $text]
    set out {}
    foreach m [regexp -all -indices -inline {[+\u2212-]?\d+(?:\.\d+)?} $text] {
        lassign $m from to
        set c [string index $text [expr {$from-1}]]
        if {[regexp {[+\u2212-]} [string index $text $from]]} {
            # a sign only after a space, a bracket or the start
            if {$from > 0 && ![string match {[ (]} $c]} {
                incr from
                set c [string index $text [expr {$from-1}]]
            }
        }
        if {[regexp {[\w.]} $c]} continue
        # "e-13", "a-1": the minus belongs to a word
        if {[regexp {[\u2212-]} $c] && [regexp {[\w.]} [string index $text [expr {$from-2}]]]} continue
        if {[regexp {(\S+) $} [string range $text [expr {max(0,$from-12)}] [expr {$from-1}]] -> word]
            && [string tolower $word] in $refWords} continue
        set num [string range $text $from $to]
        set rest [string range $text [expr {$to+1}] [expr {$to+40}]]
        set unit ""; set factor 1
        if {[regexp {^[[:alpha:]_]} $rest]} {
            # glued: a SPICE suffix (80u), else part of a word (2kT, 799cbed)
            if {![regexp {^([a-z])(?![[:alnum:]_])} $rest -> sfx] || ![dict exists $suffixes $sfx]} continue
            set unit $sfx; set factor [dict get $suffixes $sfx]
            incr to
        } else {
            # a range (0.3-0.9 V, an en dash) takes the unit written after its end
            set look $rest
            if {[regexp {^\u2013[+\u2212-]?\d+(?:\.\d+)?} $rest r]} { set look [string range $rest [string length $r] end] }
            if {[regexp $unitRe $look mu unit]} {
                set factor [dict get $units $unit]
                if {$look eq $rest} { set to [expr {$to + [string length $mu]}] }
            }
        }
        lappend out [dict create from $from to $to num $num unit $unit factor $factor \
            code [inside $from $code] text [string range $text $from $to]]
    }
    set tokenCache($text) $out
}

# Does the README's figure (its number string) state value v (in the
# README's unit) at its own precision? Returns {ok tool's-figure}.
proc readme::agrees {num v} {
    set n [string map [list \u2212 - + ""] $num]
    set dec [expr {[string first . $n] < 0 ? 0 : [string length $n] - [string first . $n] - 1}]
    set tool [format %.${dec}f $v]
    if {[regexp {^-0(\.0*)?$} $tool]} { set tool [string range $tool 1 end] }
    set digits [string length [string trimleft [string map {- "" . ""} $n] 0]]
    set exact [expr {abs($v - $n) <= 1e-9*max(1.0, abs($v))}]
    set ok [expr {$tool eq $n && ($digits >= 2 || $exact)}]
    list $ok [expr {$tool eq $n && !$ok ? "$tool, too coarse to tell (fewer than two digits)" : $tool}]
}

# Every problem of a README text against the tool's figures `tool`
# (readme::tool): figures that differ, anchors not found, numbers in the
# scanned sections and figure blocks that no binding reads, marks that
# do not pair or name no source. Empty when the README holds.
proc readme::check {text tool} {
    variable scanned; variable bindings
    set ::readme::src::v $tool
    # every comparison made: {section figure tool's-figure place}
    set ::readme::seen {}
    set secs [sections $text]
    set problems {}
    # per section: its normalized text, tokens, consumed token starts
    set norm {}; set toks {}; set used {}
    set names [lsort -unique [concat $scanned [dict keys $bindings]]]
    set resolve [list apply {{secs name} {join [lindex [readme::section $secs $name] 0] " / "}}]
    # the sections read: scanned, bound, or holding marks
    set read {}
    foreach name $names { if {![catch {{*}$resolve $secs $name} k]} { dict set read $k 1 } }
    foreach s $secs {
        set key [join [lindex $s 0] " / "]
        if {![dict exists $read $key] && [string first "<!--" [lindex $s 1]] < 0} continue
        set body [string trim [regsub -all {\s+} [lindex $s 1] " "]]
        dict set norm $key $body
        dict set toks $key [tokens $body]
        dict set used $key {}
    }
    # -- bindings
    dict for {name list} $bindings {
        if {[catch {{*}$resolve $secs $name} key]} { lappend problems "$name: $key"; continue }
        set body [dict get $norm $key]
        foreach {anchor exprs} $list {
            set anchor [subst -nocommands -novariables $anchor]
            set at [string first $anchor $body]
            if {$at < 0} { lappend problems "$name: anchor '$anchor' not found"; continue }
            if {[string first $anchor $body [expr {$at+1}]] >= 0} { lappend problems "$name: anchor '$anchor' found twice"; continue }
            set end [expr {$at + [string length $anchor]}]
            # the figures after the anchor: outside backquotes, or in the
            # backquoted span the anchor ends in; not in excluded spans
            set own [inside [expr {$end-1}] [spans {`[^`]*`} $body]]
            set excl [excluded $body]
            set after [lmap tk [dict get $toks $key] {
                expr {[dict get $tk from] >= $end && ([dict get $tk code] eq "" || [dict get $tk code] eq $own)
                      && [inside [dict get $tk from] $excl] eq "" ? $tk : [continue]}
            }]
            set i 0
            foreach e $exprs {
                set tk [lindex $after $i]; incr i
                if {$tk eq ""} { lappend problems "$name: '$anchor' is followed by [expr {$i-1}] figures, [llength $exprs] bound"; break }
                if {[catch {namespace eval ::readme::src [list expr $e]} v]} { error "binding '$anchor' $e: $v" }
                lassign [agrees [dict get $tk num] [expr {$v/[dict get $tk factor]}]] ok figure
                lappend ::readme::seen [list $name [dict get $tk text] $figure [dict get $tk from]]
                dict lappend used $key [dict get $tk from]
                if {!$ok} {
                    lappend problems "$name: '[dict get $tk text]' after '$anchor': the tool gives $figure[expr {[dict get $tk unit] eq "" ? "" : " [dict get $tk unit]"}]"
                }
            }
        }
    }
    # -- what must be bound: the scanned sections whole, figure blocks
    # anywhere, less the history and measured spans
    foreach s $secs {
        set key [join [lindex $s 0] " / "]
        if {![dict exists $norm $key]} continue
        set body [dict get $norm $key]
        set whole 0
        foreach name $scanned {
            if {![catch {{*}$resolve $secs $name} k] && $k eq $key} { set whole 1 }
        }
        lassign [marks $body] blocks excl bad
        foreach b $bad { lappend problems "[lindex $s 0 end]: $b" }
        foreach tk [dict get $toks $key] {
            set i [dict get $tk from]
            if {[dict get $tk code] ne "" || [inside $i $excl] ne ""} continue
            if {!$whole && [inside $i $blocks] eq ""} continue
            if {$i ni [dict get $used $key]} {
                lappend problems "[lindex $s 0 end]: '[dict get $tk text]' is not bound (...[string range $body [expr {max(0,$i-40)}] [expr {$i-1}]]...)"
            }
        }
    }
    return $problems
}

# The marked spans of a section's text, outside backquotes: {figure
# blocks} {history and measured spans} {problems}.
proc readme::marks {body} {
    set code [spans {`[^`]*`} $body]
    set blocks {}; set excl {}; set bad {}; set open {}
    foreach {all slash kind} [regexp -all -indices -inline {<!-- (/?)(figures|history|measured) -->} $body] {
        if {[inside [lindex $all 0] $code] ne ""} continue
        set k [string range $body {*}$kind]
        if {[lindex $slash 0] > [lindex $slash 1]} {
            if {$open ne ""} { lappend bad "mark '$k' opened inside '[lindex $open 0]'" }
            set open [list $k [lindex $all 0]]
            continue
        }
        if {$open eq "" || [lindex $open 0] ne $k} { lappend bad "mark '/$k' closes nothing"; set open ""; continue }
        set span [list [lindex $open 1] [lindex $all 1]]
        set open ""
        if {$k eq "figures"} { lappend blocks $span; continue }
        lappend excl $span
        if {![regexp {release 0\.\d|commit [0-9a-f]{7}|reports/} [string range $body {*}$span]]} {
            lappend bad "a '$k' span names no release, commit or report: '[string range $body {*}$span]'"
        }
    }
    if {$open ne ""} { lappend bad "mark '[lindex $open 0]' is not closed" }
    list $blocks $excl $bad
}
proc readme::excluded {body} { lindex [marks $body] 1 }

# The text with every section's body on one line (whitespace as one
# space), headings kept: what check reads, with figure positions that
# plants can address. secs: sections as readme::sections gives them.
# Each body line starts with a space, so that a body that begins with a
# code fence opens none.
proc readme::assemble {secs} {
    join [lmap s $secs {
        set body [string trim [regsub -all {\s+} [lindex $s 1] " "]]
        format "%s %s\n %s\n" [string repeat # [llength [lindex $s 0]]] [lindex $s 0 end] $body
    }] \n
}
proc readme::flat {text} { assemble [sections $text] }

# text with the body of each section of `other` (a markdown text whose
# heading paths end like the README's) put in place of the README's own
proc readme::replaceSections {text other} {
    set secs [sections $text]
    foreach o [sections $other] {
        if {[string trim [lindex $o 1]] eq ""} continue
        set path [lindex [section $secs [join [lindex $o 0] " / "]] 0]
        set secs [lmap s $secs {expr {[lindex $s 0] eq $path ? [list $path [lindex $o 1]] : $s}}]
    }
    assemble $secs
}

# The figure quoted first in each problem, as "number unit" (signs and
# spacing left out): what a plant must find named.
proc readme::named {problems} {
    lmap p $problems {
        if {![regexp {: '([^']*)'} $p -> f]} continue
        set tk [lindex [tokens $f] 0]
        if {$tk eq ""} continue
        string trim "[string map [list \u2212 - + ""] [dict get $tk num]] [dict get $tk unit]"
    }
}


# -- run times (issue 30): the README's "about 10 minutes" for `make
# stage` was a guess that nothing held. A run time (a number with s, min,
# h, seconds, minutes, hours, CPU s; not ns or us, which are circuit
# times) may stand only inside a `measured` span naming the date and a
# commit of this repository, and the main job's figures are the run
# record's (reports/make_stage_time.md, written by make stage).

# The run-time figures of a text: {from to} of each.
proc readme::timeFigures {body} {
    regexp -all -indices -inline {\m\d+(?:\.\d+)?(?:\s)?(?:CPU )?(?:s|min|minutes|seconds|h|hours)(?![[:alnum:]/])} $body
}

# 1 when REV names a commit of the repository: one of KNOWN when that is
# given (a plant's own list), else one git finds. A shallow clone or a
# tree without git holds no history to look in: every well-formed name
# is taken then (the check of the names' form still holds), and
# readme-time-3 holds the lookup itself with a list of its own.
proc readme::isCommit {rev {known ""}} {
    if {$known ne ""} {
        foreach k $known { if {[string match $rev* $k] || [string match $k* $rev]} { return 1 } }
        return 0
    }
    if {[catch {exec git -C $::prawnroot rev-parse --is-shallow-repository} sh] || $sh ne "false"} { return 1 }
    expr {![catch {exec git -C $::prawnroot cat-file -e $rev^{commit} 2>@1}]}
}

# The commit names of the measured spans of a text (7-40 hex digits with
# a letter among them).
proc readme::spanCommits {text} {
    set out {}
    foreach sp [regexp -all -inline {<!-- measured -->.*?<!-- /measured -->} [regsub -all {\s+} $text " "]] {
        foreach w [regexp -all -inline {\m[0-9a-f]{7,40}\M} $sp] { if {[regexp {[a-f]} $w]} { lappend out $w } }
    }
    lsort -unique $out
}

# Problems of a README text's run times: a run time outside a measured
# span, in a heading, or a measured span without a date or without a
# commit of this repository (each 7-40 digit hex word it names must be
# one).
proc readme::timeCheck {text {known ""}} {
    set problems {}
    foreach s [sections $text] {
        set name [lindex $s 0 end]
        foreach f [timeFigures $name] { lappend problems "heading '$name' holds a run time" }
        set body [regsub -all {\s+} [lindex $s 1] " "]
        set code [spans {```.*?```|`[^`]*`} $body]
        set meas {}
        foreach sp [regexp -all -indices -inline {<!-- measured -->.*?<!-- /measured -->} $body] {
            set t [string range $body {*}$sp]
            set revs [lmap w [regexp -all -inline {\m[0-9a-f]{7,40}\M} $t] {expr {[regexp {[a-f]} $w] ? $w : [continue]}}]
            if {![regexp {\m20\d\d-\d\d-\d\d\M} $t]} { lappend problems "$name: a 'measured' span names no date: '[string range $t 17 96]...'" }
            if {![llength $revs]} { lappend problems "$name: a 'measured' span names no commit: '[string range $t 17 96]...'" }
            foreach r $revs {
                if {![isCommit $r $known]} { lappend problems "$name: a 'measured' span names $r, no commit of this repository" }
            }
            lappend meas $sp
        }
        foreach f [timeFigures $body] {
            set i [lindex $f 0]
            if {[inside $i $code] ne "" || [inside $i $meas] ne ""} continue
            lappend problems "$name: '[string range $body {*}$f]' is a run time outside a measured span (...[string range $body [expr {max(0,$i-50)}] [expr {$i-1}]]...)"
        }
    }
    return $problems
}

# The README's sentences that quote the run record, each a pattern and
# the record's figures its groups must equal: wall seconds of the whole
# run (total) or of a step (signoff, check), the record's commit and date.
# Minutes are written to 0.1 min of the seconds.
namespace eval readme {
    variable timeQuotes {
        {`make stage` took ([0-9.]+) min \((\d+) s\) at commit ([0-9a-f]+) on (\S+?),[^.]*? the sign-off ([0-9.]+) min \((\d+) s[^)]*\), the check ([0-9.]+) min \((\d+) s\)}
            {min:total total commit date min:signoff signoff min:check check}
        {The whole `prawn signoff` \(op-amp and stage[^)]*\) took (\d+) s \(([0-9.]+) min\) at commit ([0-9a-f]+)}
            {signoff min:signoff commit}
    }
}

# Problems of the README's quotes of the run record REC (a dict as
# prawn::timing::read gives it): a quote missing, or a figure not the
# record's.
proc readme::timeQuoteCheck {text rec} {
    variable timeQuotes
    set body [regsub -all {\s+} $text " "]
    set problems {}
    if {[string match "*+*" [dict get $rec commit]] || ![isCommit [dict get $rec commit]]} {
        lappend problems "the run record is of '[dict get $rec commit]', no commit of this repository"
    }
    foreach {re keys} $timeQuotes {
        set m [regexp -inline $re $body]
        if {![llength $m]} { lappend problems "no sentence quotes the run record as '[string range $re 0 40]...'"; continue }
        foreach k $keys v [lrange $m 1 end] {
            set min [string match min:* $k]
            set k [regsub {^min:} $k ""]
            switch -- $k {
                total   { set want [dict get $rec total] }
                commit - date { set want [dict get $rec $k] }
                default { set want [dict get $rec steps $k] }
            }
            if {$min} { set want [format %.1f [expr {$want/60.0}]] }
            if {$v ne $want} { lappend problems "'$v' where the run record gives $want ($k[expr {$min ? " in min" : ""}])" }
        }
    }
    return $problems
}

set target [file join $::prawnroot targets adc10b20m.tcl]
set readmeText [fileutil::cat -encoding utf-8 [file join $::prawnroot README.md]]
set tool [readme::tool $target [file join $::env(PRAWN_BUILD) design]]

test readme-figures-1 {every figure the README states for the committed target is what prawn size and prawn design give, and every number of the sizing sections is bound} -body {
    readme::check $readmeText $tool
} -result {}

test readme-figures-2 {the check reads a section's text, not its line breaks: the README with every section on one line gives the same} -body {
    list [readme::check [readme::flat $readmeText] $tool] [expr {[llength $::readme::seen] > 0}]
} -result {{} 1}

test readme-fault-1 {planted fault: every bound figure, its last digit changed in a copy of the README, is named, and nothing else} -body {
    # the figures the committed README states, with their places in the
    # one-line copy
    set flat [readme::flat $readmeText]
    readme::check $flat $tool
    set figures $::readme::seen
    set nexprs 0
    dict for {name list} $readme::bindings { foreach {a e} $list { incr nexprs [llength $e] } }
    set missed {}
    set secs [readme::sections $flat]
    foreach f $figures {
        lassign $f name text - from
        set key [join [lindex [readme::section $secs $name] 0] " / "]
        # the last digit of the number, one up (9 -> 0)
        regexp -indices {\d(?!.*\d)} $text d
        set at [expr {$from + [lindex $d 0]}]
        set plant [lmap s $secs {
            if {[join [lindex $s 0] " / "] ne $key} { set s } else {
                set b [string trim [regsub -all {\s+} [lindex $s 1] " "]]
                list [lindex $s 0] [string replace $b $at $at [expr {([string index $b $at]+1) % 10}]]
            }
        }]
        set problems [readme::check [readme::assemble $plant] $tool]
        if {[llength $problems] != 1 || ![string match "*after*the tool gives*" [lindex $problems 0]]} {
            lappend missed [list $name $text $problems]
        }
    }
    list [expr {[llength $figures] == $nexprs}] $missed
} -result {1 {}}

test readme-fault-2 {planted fault: a figure added where the sizing is stated, unbound, is named; in backquotes, or in another section outside a figures block, it is no figure} -body {
    set flat [readme::flat $readmeText]
    set secs [readme::sections $flat]
    set add {apply {{secs name text} {
        set path [lindex [readme::section $secs $name] 0]
        readme::assemble [lmap s $secs {expr {[lindex $s 0] eq $path ? [list $path "[lindex $s 1] $text"] : $s}}]
    }}}
    set sizing {Sizing (`prawn size targets/adc10b20m.tcl`)}
    set other {The op-amp (release 0.2, part 1) / Results}
    list [readme::named [readme::check [{*}$add $secs $sizing "The tail takes 120 \u00b5A."] $tool]] \
        [readme::named [readme::check [{*}$add $secs $sizing "The tail takes `120 \u00b5A`."] $tool]] \
        [readme::named [readme::check [{*}$add $secs $other "The tail takes 120 \u00b5A."] $tool]] \
        [readme::named [readme::check [{*}$add $secs $other "<!-- figures -->The tail takes 120 \u00b5A.<!-- /figures -->"] $tool]]
} -result [subst {{{120 \u00b5A}} {} {} {{120 \u00b5A}}}]

test readme-fault-3 {planted fault: a knob moved in a copy of the target, the README left as it is: every figure that moves is named} -body {
    # noise_split 0.22 -> 0.2: kT/C gives Cs+Cf = 2kT/(0.2 (0.2 mV)^2)
    # = 2*1.380649e-23*398.15/8e-9 = 1.3743 pF, Cs = 687.1 fF
    set moved [readme::tool [variant targets/adc10b20m.tcl moved.tcl {{^noise_split .*$} {noise_split 0.2}}] \
        [file join $::env(PRAWN_BUILD) design-moved]]
    readme::check $readmeText $tool
    set before $::readme::seen
    set problems [readme::check $readmeText $moved]
    set after $::readme::seen
    # each figure whose value moved, at the README's precision, is named
    set expect [lmap b $before a $after {expr {[lindex $b 2] ne [lindex $a 2] ? [lindex $b 1] : [continue]}}]
    set cs [lsearch -inline $problems "Sizing (`prawn size targets/adc10b20m.tcl`): '* fF' after 'in the target file): Cs = Cf = '*"]
    list [expr {[llength $expect] > 0 && [llength $problems] == [llength $expect]}] \
        [expr {[lsort [readme::named $problems]] eq [lsort [readme::named [lmap e $expect {string cat ": '$e'"}]]]}] \
        [regexp {the tool gives 687\.1 fF$} $cs]
} -result {1 1 1}

test readme-fault-4 {planted fault: an anchor reworded, a figure taken out, marks that name no source or do not pair} -body {
    set flat [readme::flat $readmeText]
    set sw {The whole stage (release 0.2, part 2) / Sizing of the switches and comparators}
    set r {}
    # the MDAC sentence reworded: its anchor is missing
    lappend r [readme::check [string map {{per side as sized (} {per side, as sized (}} $flat] $tool]
    # the decoupling's last figure taken out: the sequence runs short
    set p [readme::check [string map {{(`ref_decap_min` = 1 pF)} {(`ref_decap_min`)}} $flat] $tool]
    lappend r [expr {[llength $p] == 1 && [string match "$sw: * is followed by 7 figures, 8 bound" [lindex $p 0]]}]
    # a history span that names no release, commit or report
    set p [readme::check [string map {{With the release 0.1 knobs} {With the first knobs} {the equations of release 0.1 gave} {the equations gave}} $flat] $tool]
    lappend r [expr {[llength $p] == 1 && [string match "Sizing (`prawn size targets/adc10b20m.tcl`): a 'history' span names no release*" [lindex $p 0]]}]
    # a history mark left open: the mark is named, and its figures count
    set p [readme::check [string map [list "196\u00d7<!-- /history -->" "196\u00d7"] $flat] $tool]
    lappend r [lsearch -inline $p "*: mark 'history' is not closed"] [expr {"300 fF" in [readme::named $p]}]
} -result {{{The whole stage (release 0.2, part 2) / Topology and pins: anchor 'Cs = Cf per side as sized (' not found}} 1 1 {Sizing (`prawn size targets/adc10b20m.tcl`): mark 'history' is not closed} 1}

test readme-case-1 {issue 22's case: the README's sizing sections as they stood at commit 799cbed, put in place of today's: every stale figure the issue lists is named} -body {
    set stale [fileutil::cat -encoding utf-8 [file join $::prawnroot tests cases readme 799cbed.md]]
    set problems [readme::check [readme::replaceSections $readmeText $stale] $tool]
    # the issue's column "README says", in its ASCII units
    set want {}
    foreach line [split [fileutil::cat -encoding utf-8 [file join $::prawnroot tests fixtures c-readme-sizing expected.md]] \n] {
        if {![regexp {^\| ([^|]*[0-9][^|]*) \| [^|]* \|} $line -> says]} continue
        regsub -all {(\d) ?um\M} $says "\\1 \u00b5m" says
        regsub -all {(\d) ?uA\M} $says "\\1 \u00b5A" says
        regsub -all {(\d)x\M} $says "\\1\u00d7" says
        foreach tk [readme::tokens $says] { lappend want [string trim "[dict get $tk num] [dict get $tk unit]"] }
    }
    set named [readme::named $problems]
    list [llength $want] [lmap w $want {expr {$w in $named ? [continue] : $w}}]
} -result {13 {}}


test readme-time-1 {every run time the README states lies in a measured span naming its date and a commit of this repository; none in a heading} -body {
    readme::timeCheck $readmeText
} -result {}

test readme-time-2 {the README's run times of the main job are the run record's (reports/make_stage_time.md, written by make stage): the whole run, the sign-off and the check, their commit and date} -body {
    readme::timeQuoteCheck $readmeText [prawn::timing::read [file join $::prawnroot reports make_stage_time.md]]
} -result {}

test readme-time-3 {planted faults: the issue's sentence ("about 10 minutes: the sign-off 3 min, the check 6 min") in place of the quote; a quoted figure changed; a run time added outside a span (in backquotes it is none); a span without its date, or naming no commit of this repository; a run time in a heading} -body {
    set rec [prawn::timing::read [file join $::prawnroot reports make_stage_time.md]]
    set flat [readme::flat $readmeText]
    regexp -indices {<!-- measured -->On this machine, `make stage` took.*?<!-- /measured -->} $flat q
    set old [string replace $flat {*}$q "On this machine (8 cores) `make stage` takes about 10 minutes: the sign-off 3 min (one core), the check 6 min."]
    set r [list [lmap p [readme::timeCheck $old] {lindex [regexp -inline {'[^']*' is a run time} $p] 0}] \
        [llength [readme::timeQuoteCheck $old $rec]]]
    set total [dict get $rec total]
    lappend r [readme::timeQuoteCheck [string map [list "($total s) at commit" "([expr {$total+60}] s) at commit"] $flat] $rec]
    set sec {The two commands}
    set add {apply {{text name what} {
        readme::assemble [lmap s [readme::sections $text] {expr {[lindex $s 0 end] eq $name ? [list [lindex $s 0] "[lindex $s 1] $what"] : $s}}]
    }}}
    lappend r [readme::timeCheck [{*}$add $flat $sec "It took 12 s."]] [readme::timeCheck [{*}$add $flat $sec "It took `12 s`."]]
    lappend r [readme::timeCheck [{*}$add $flat $sec "<!-- measured -->It took 12 s at commit [dict get $rec commit].<!-- /measured -->"]]
    # the lookup held with the README's own commit names as the history
    # (the same in a clone without its history)
    lappend r [readme::timeCheck [{*}$add $flat $sec "<!-- measured -->It took 12 s at commit abcdef9 on 2026-12-17.<!-- /measured -->"] \
        [readme::spanCommits $readmeText]]
    lappend r [readme::timeCheck [string map [list "# $sec\n" "# $sec in 5 min\n"] $flat]]
    set r
} -match glob -result {{{'10 minutes' is a run time} {'3 min' is a run time} {'6 min' is a run time}} 1 {{'*' where the run record gives * (total)}} {{The two commands: '12 s' is a run time outside a measured span*}} {} {{The two commands: a 'measured' span names no date: 'It took 12 s*}} {{The two commands: a 'measured' span names abcdef9, no commit of this repository}} {{heading 'The two commands in 5 min' holds a run time}}}

cleanupTests
