# The datasheet PRAWN generates (issue 14): datasheet/<target>.md with
# PNG plots beside it (datasheet/<target>/*.png, gnuplot) and pictures of
# the op-amp's and the whole stage's layouts (KLayout batch render of the
# sign-off's GDS). Every
# figure is read from one check's check.json (prawn check) and one
# sign-off's result (prawn signoff); the plots' waveforms come from that
# check's own run folders (FFT, supply spur, residue) or from the op-amp's
# AC and settle benches run again at the typical corner on the design the
# check measured, with ngspice's wrdata added, and held to reproduce the
# check's typical figures. After writing, the datasheet's tables are read
# back and compared with check.json (verify); nothing is left half-written.
package require json
package require math::statistics

namespace eval prawn::datasheet {
    # benches run again at the typical corner for their waveforms: the
    # extracted op-amp's AC bench too when the check ran it
    # (the longest first), and the stage's residue transfer, a bench of
    # its own (prawn::stage residue) at typical
    variable rerun {residue settle ac}
    # figures a run again must give back to the check's typical corner
    # (relative): the deck is the check's own, wrdata added
    variable reproduce {ac {dc_gain phase_margin gbw} settle {settling slew_rate current}}
    variable reproduceTol 1e-6
    # picture size (px): the layout's longer side; plots
    variable layoutPx 1400
    variable plotSize {900 520}
    # plots of two panels, drawn 1.6 times as high
    variable tallPlots {settle residue}
    # Published pipelined ADCs, only as Murmann's ADC-trends paper
    # (shared/refs/001_721077ae6924cfe4.txt) states them: name, where in
    # the paper, fs (S/s), power (W), SNDR (dB, "" when the paper states
    # none), ENOB ("" likewise), FOM (J/step, "" when the paper states
    # none), what the paper says. SNDR from a stated ENOB is 6.02 ENOB +
    # 1.76 dB; P/fs is power over fs.
    variable survey {
        {Hu, Dolev, Murmann [16]} {sec. 2.1 (FOM, 50 MS/s) and ref. [16] (title)} 50e6 1.44e-3 {} 9.4 119e-15
            {"A 9.4-bit, 50-MS/s, 1.44-mW pipelined ADC ..." (ref. [16]); "pipeline ADC with Cin = 90 fF and FOM = 119 fJ/conversion-step" (sec. 2.1)}
        {Ahmed, Mulder, Johns [38]} {sec. 4 (op-amp-less pipelined ADCs) and ref. [38] (title)} 50e6 9.9e-3 58 {} {}
            {"A 50 MS/s 9.9 mW pipelined ADC with 58 dB SNDR in 0.18 um CMOS ..."}
        {Boulemnakher et al. [28]} {sec. 3.2 and ref. [28] (title)} 100e6 4.5e-3 {} {} {}
            {"A 1.2 V 4.5 mW 10 b 100 MS/s pipeline ADC in a 65 nm CMOS"; the paper states no SNDR}
        {Devarajan et al. [17]} {sec. 3 (standalone parts) and ref. [17] (title)} 125e6 385e-3 {} {} {}
            {"A 16 b 125 MS/s 385 mW 78.7 dB SNR CMOS pipeline ADC"; SNR only, plotted as SNDR as the paper's Fig. 4 takes SNR = SNDR}
        {Nakamura et al. [29]} {sec. 3.3 and ref. [29] (title)} 40e6 85e-3 {} {} {}
            {"An 85 mW, 10 b, 40 Msample/s CMOS parallel-pipelined ADC"; the paper states no SNDR}
    }
    # the SNR the paper states for [17] (plotted as its SNDR, as its Fig. 4 does)
    variable surveySnr {{Devarajan et al. [17]} 78.7}
    # the paper's survey statements drawn on the plot
    variable surveyNotes {
        {FOM lines 10 and 100 fJ/conversion-step} {sec. 2.1, Fig. 1(a): designs with SNDR < 60 dB lie "within or near the range of 10-100 fJ/conversion-step"}
        {(P/fs)min = 4kT SNR} {sec. 3.1, eq. (7)}
        {300 x (P/fs)min} {sec. 4: "the horizontal asymptote of Fig. 4, located at approximately 300 times the minimum possible P/fs"; 200...400 for op-amp based circuits}
    }
}

# ---- reading the check

# check.json of a check folder (or the file itself) as a dict; JSON null
# becomes "". One-line error when it is missing or not a check's.
proc prawn::datasheet::readCheck {path} {
    if {[file extension $path] ne ".json"} { set path [file join $path check.json] }
    if {![file isfile $path]} { prawn::util::fail "no check.json at $path (run prawn check first)" }
    if {[catch {json::json2dict [prawn::util::slurp $path]} j] || ![dict exists $j rows] || ![dict exists $j target]} {
        prawn::util::fail "$path is not a check's result (no rows or target)"
    }
    set rows {}
    foreach r [dict get $j rows] {
        lappend rows [dict map {k v} $r { expr {$v eq "null" ? "" : $v} }]
    }
    dict set j rows $rows
    foreach k {figures seed_figures} {
        if {![dict exists $j $k]} { dict set j $k {} }
        dict set j $k [dict map {lab f} [dict get $j $k] {
            dict map {k v} $f { lmap x $v {expr {$x eq "null" ? "" : $x}} }
        }]
    }
    dict set j path [file normalize $path]
    return $j
}

# A number as the datasheet prints it (the unit's display scale, four
# significant digits); "no result" for none. The one format of every
# figure, so that verify compares what is printed.
proc prawn::datasheet::num {v unit} {
    if {$v eq ""} { return "no result" }
    format %.4g [prawn::spec::display $v $unit]
}

# The check's lines merged by line: {row base} -> dict row base unit
# limit brief sense schematic {measured margin pass unmet} extracted {...}
# (an "extracted" line joins the schematic line of its corner), in the
# check's order.
proc prawn::datasheet::lines {j} {
    set out {}
    foreach r [dict get $j rows] {
        set lab [dict get $r corner]
        set kind schematic
        if {[regsub { extracted$} $lab {} base]} { set kind extracted } else { set base $lab }
        set key [list [dict get $r row] $base]
        if {![dict exists $out $key]} {
            dict set out $key [dict create row [dict get $r row] corner $base unit [dict get $r unit] \
                limit [dict get $r limit] brief [dict get $r brief] sense [dict get $r sense]]
        }
        dict set out $key $kind [dict create measured [dict get $r measured] margin [dict get $r margin] \
            pass [dict get $r pass] unmet [dict get $r unmet] limit [dict get $r limit]]
    }
    return $out
}

proc prawn::datasheet::verdict {l} {
    expr {[dict get $l pass] ? "pass" : ([dict get $l unmet] ? "UNMET" : "FAIL")}
}

# The brief's figure: "-" for a row the brief lacks.
proc prawn::datasheet::briefCell {v unit} {
    expr {$v eq "" ? "-" : [num $v $unit]}
}

# A table cell: pipes escaped (corner labels hold "|mean|").
proc prawn::datasheet::cell {s} { string map {| \\|} $s }

# ---- the spec table (and reading it back)

# Every line of the check: the brief's figure, the limit in force, the
# schematic figure and margin, the extracted figure and margin.
proc prawn::datasheet::specTable {j} {
    set L [list "| row | corner | brief | limit | unit | schematic | margin | extracted | margin (extracted) | result |" \
        "|---|---|---|---|---|---|---|---|---|---|"]
    dict for {key l} [lines $j] {
        set u [dict get $l unit]
        set s [expr {[dict get $l sense] eq "min" ? ">=" : "<="}]
        set c [list [dict get $l row] [cell [dict get $l corner]] [briefCell [dict get $l brief] $u]]
        # a line may carry its own limit (the redundancy, a reserve)
        set lim [expr {[dict exists $l schematic] ? [dict get $l schematic limit] : [dict get $l limit]}]
        lappend c "$s[num $lim $u]" $u
        set res {}
        foreach k {schematic extracted} {
            if {[dict exists $l $k]} {
                lappend c [num [dict get $l $k measured] $u] [num [dict get $l $k margin] $u]
                lappend res "$k [verdict [dict get $l $k]]"
            } else {
                lappend c - -
            }
        }
        lappend c [join $res ", "]
        lappend L "| [join $c { | }] |"
    }
    return $L
}

# Each row's line of least relative margin, schematic and extracted.
proc prawn::datasheet::worstTable {j} {
    # each row's line of least relative margin: the check's own pick
    set items [lmap r [dict get $j rows] {
        list [dict get $r row] [prawn::check::rel [dict get $r margin] [dict get $r limit]] $r
    }]
    set worst [prawn::check::leastByKey $items]
    set L [list "| row | worst corner | brief | limit | unit | measured | margin | result |" "|---|---|---|---|---|---|---|---|"]
    dict for {k w} $worst {
        set r [lindex $w 1]
        set u [dict get $r unit]
        set s [expr {[dict get $r sense] eq "min" ? ">=" : "<="}]
        lappend L "| $k | [cell [dict get $r corner]] | [briefCell [dict get $r brief] $u] | $s[num [dict get $r limit] $u] | $u |\
            [num [dict get $r measured] $u] | [num [dict get $r margin] $u] | [verdict $r] |"
    }
    return $L
}

# Markdown tables of a text: a list of tables, each {header rows}, cells
# trimmed and unescaped.
proc prawn::datasheet::tables {text} {
    set out {}; set cur {}
    foreach line [split $text \n] {
        if {![string match |* [string trim $line]]} {
            if {$cur ne ""} { lappend out $cur; set cur {} }
            continue
        }
        set cells [lmap c [split [string map {\\| \x01} [string trim [string trim $line] |]] |] {
            string map {\x01 |} [string trim $c]
        }]
        if {[regexp {^[-| :]+$} [string trim $line]]} continue
        if {$cur eq ""} { set cur [list $cells {}] } else { lset cur 1 end+1 $cells }
    }
    if {$cur ne ""} { lappend out $cur }
    return $out
}

# Compare a datasheet's text with check.json (dict of readCheck) and the
# target: every line of the spec tables (the full one and the worst-line
# one) against the check's line of the same row and corner, every line of
# the check present in the full table, and the figures table against
# what the check's typical figures give. Returns one line per difference
# ("" for none).
proc prawn::datasheet::verify {text j t} {
    set bad {}
    set byLab {}
    foreach r [dict get $j rows] { dict set byLab [list [dict get $r row] [dict get $r corner]] $r }
    set seen {}
    set full 0
    foreach tab [tables $text] {
        lassign $tab h rows
        if {[lrange $h 0 1] eq {row corner} && "extracted" in $h} {
            incr full
            foreach c $rows {
                lassign $c row lab brief lim unit
                foreach {kind vi mi} {schematic 5 6 extracted 7 8} {
                    set v [lindex $c $vi]; set m [lindex $c $mi]
                    set key [list $row [expr {$kind eq "extracted" ? "$lab extracted" : $lab}]]
                    if {$v eq "-" && $m eq "-"} {
                        if {[dict exists $byLab $key]} {
                            lappend bad "$row [lindex $key 1]: a line of check.json, not in the datasheet"
                            dict set seen $key 1
                        }
                        continue
                    }
                    if {![dict exists $byLab $key]} { lappend bad "$row [lindex $key 1]: not a line of check.json"; continue }
                    dict set seen $key 1
                    set r [dict get $byLab $key]
                    lappend bad {*}[compareLine $r [list measured $v margin $m brief $brief limit [string trimleft $lim <>=] unit $unit]]
                }
            }
        } elseif {[lrange $h 0 1] eq {row {worst corner}}} {
            foreach c $rows {
                lassign $c row lab brief lim unit v m
                set key [list $row $lab]
                if {![dict exists $byLab $key]} { lappend bad "$row $lab: not a line of check.json"; continue }
                lappend bad {*}[compareLine [dict get $byLab $key] [list measured $v margin $m brief $brief limit [string trimleft $lim <>=] unit $unit]]
            }
        } elseif {[lindex $h 0] eq "figure" && [lindex $h 2] eq "value"} {
            set want [figures $j $t]
            foreach c $rows {
                lassign $c k - v u
                if {![dict exists $want $k]} { lappend bad "figure $k: not one the check gives"; continue }
                lassign [dict get $want $k] x wu
                if {$wu ne $u || [format %.4g $x] ne $v} { lappend bad "figure $k: datasheet $v $u, check.json [format %.4g $x] $wu" }
            }
        }
    }
    if {!$full} { lappend bad "no spec table" }
    dict for {key r} $byLab {
        if {![dict exists $seen $key]} { lappend bad "[join $key { }]: a line of check.json missing from the spec table" }
    }
    return $bad
}

# One line of the datasheet against its check.json row: each printed
# figure equal to the row's, printed the same way.
proc prawn::datasheet::compareLine {r printed} {
    set bad {}
    set u [dict get $r unit]
    if {[dict get $printed unit] ne $u} { lappend bad "[dict get $r row] [dict get $r corner]: unit [dict get $printed unit], check.json $u" }
    foreach k {measured margin brief limit} {
        set want [expr {$k eq "brief" ? [briefCell [dict get $r $k] $u] : [num [dict get $r $k] $u]}]
        if {[dict get $printed $k] ne $want} {
            lappend bad "[dict get $r row] [dict get $r corner]: $k [dict get $printed $k] in the datasheet, $want in check.json"
        }
    }
    return $bad
}

# ---- figures beside the table

# Figures beside the spec table, from the check's typical corner: key ->
# {value unit description}; value in the unit's scale. The projection is
# the check's own (prawn::check::projection).
proc prawn::datasheet::figures {j t} {
    set typ [typLabel $t]
    set f [expr {[dict exists $j figures $typ] ? [dict get $j figures $typ] : {}}]
    set out {}
    foreach {k scale unit what} {sfdr 1 dB "SFDR of the stage (coherent FFT, noise-free transient)"
        sndr 1 dB "SNDR of the stage (same record)" kick_input 1e-3 mV "disturbance the comparators leave on the input node"
        current 1e-6 uA "op-amp supply current under full-scale transitions"} {
        if {[dict exists $f $k] && [lindex [dict get $f $k] 0] ne ""} {
            dict set out $k [list [expr {[lindex [dict get $f $k] 0]/$scale}] $unit $what]
        }
    }
    if {[dict exists $f power] && [dict exists $f sndr] && [dict exists $f noise]} {
        set x [prawn::check::projection $t [dict map {k v} $f {lindex $v 0}]]
        foreach {k scale unit what} {power 1e-3 mW "stage power (op-amp, CMFB, bias, comparators, logic, bootstraps)"
            pfs 1e-12 pJ "P/fs of the stage" pfsmin 1e-12 pJ "(P/fs)min = 4kT SNR, SNR from the noise row"
            snr 1 dB "SNR of the noise row (thermal noise against a full-scale sine)"
            ratio 1 x "P/fs over (P/fs)min" sndr_conv 1 dB "projected converter SNDR (stage distortion, thermal noise, N-bit quantization)"
            enob 1 bit "projected converter ENOB" ptot 1e-3 mW "projected converter power (back end backend_power_factor x the stage)"
            fom 1e-15 fJ "projected converter FOM = P/(fs 2^ENOB)"} {
            set src [expr {$k eq "sndr_conv" ? "sndr" : $k}]
            dict set out $k [list [expr {[dict get $x $src]/$scale}] $unit $what]
        }
    }
    return $out
}

proc prawn::datasheet::figuresTable {j t} {
    set L [list "| figure | what | value | unit |" "|---|---|---|---|"]
    dict for {k d} [figures $j $t] {
        lassign $d v u what
        lappend L "| $k | $what | [format %.4g $v] | $u |"
    }
    return $L
}

proc prawn::datasheet::typLabel {t} {
    set prawn::bench::vdd0 [dict get $t vdd]
    prawn::bench::label [list {*}$prawn::bench::typical 0]
}

# ---- the design

# The design folder a check ran on (its typical AC deck's include), and
# the extracted one when the check ran the extracted op-amp ("" if not).
proc prawn::datasheet::designOf {checkdir t} {
    set lab [string map {/ _} [typLabel $t]]
    set out {}
    foreach {k base} [list design $checkdir extracted [file join $checkdir extracted]] {
        set cir [file join $base runs $lab ac ckt.cir]
        set d ""
        if {[file exists $cir] && [regexp -line {^\.include (\S+)/opamp\.sp$} [prawn::util::slurp $cir] -> d]} {}
        lappend out $d
    }
    return $out
}

# Device tables and parameter blocks of the design folder.
proc prawn::datasheet::deviceSection {design} {
    set c [prawn::views::design $design]
    set L {}
    lappend L "Sizes as the design folder holds them (`opamp.sp`, `mdac.sp`, `stage.sp`), every parameter of each `.param` block:" ""
    set blocks [list "MDAC capacitors (mdac.sp)" [dict get $c globals]]
    foreach s {opamp stage} { lappend blocks "subckt $s" [dict get $c subckts $s params] }
    lappend L "| block | parameters |" "|---|---|"
    foreach {name ps} $blocks {
        lappend L "| $name | [join [lmap {k v} $ps {string cat $k = $v}] {, }] |"
    }
    # every kit device, flattened (the CMFB cells inside the op-amp, the
    # switches, bootstraps, comparators and logic inside the stage)
    set op [prawn::spice::flatten $c opamp]
    set oi [lindex [lsearch -inline -index 2 [dict get $c subckts stage elems] opamp] 0]
    set st [lmap d [prawn::spice::flatten $c stage] {expr {[string match $oi.* [lindex $d 0]] ? [continue] : $d}}]
    foreach {title devs} [list "Op-amp (subckt `opamp`, [llength $op] kit devices, the two CMFB cells flattened)" $op \
        "Stage around the op-amp (subckt `stage` without its op-amp instance `$oi`: [llength $st] kit devices)" $st] {
        lappend L "" "#### $title" "" "| device | type | terminals | W (um) | L (um) | ng | m | other |" "|---|---|---|---|---|---|---|---|"
        foreach d $devs {
            lassign $d path type nets vals
            set w [expr {[dict exists $vals w] ? [format %.4g [expr {[dict get $vals w]*1e6}]] : "-"}]
            set l [expr {[dict exists $vals l] ? [format %.4g [expr {[dict get $vals l]*1e6}]] : "-"}]
            set ng [expr {[dict exists $vals ng] ? [format %g [dict get $vals ng]] : "-"}]
            set m [expr {[dict exists $vals m] ? [format %g [dict get $vals m]] : "1"}]
            set other [join [lmap {k v} [dict remove $vals w l ng m] {format %s=%g $k $v}] " "]
            lappend L "| $path | $type | [join $nets { }] | $w | $l | $ng | $m | $other |"
        }
    }
    list $L [dict get $c subckts opamp ports] [dict get $c subckts stage ports] [llength $op] [llength $st]
}

# ---- the runs again at typical, with wrdata

# The op-amp's AC and settle decks at the typical corner, the check's own
# (prawn::bench::deck), with wrdata added: bode.txt (frequency, loop gain
# dB, phase), settle.txt (time, differential output, output common mode).
# Returns {name dir ...} of the runs (ac_extracted when EXT is given).
proc prawn::datasheet::runBenches {t design ext dir} {
    variable rerun
    set c [list {*}$prawn::bench::typical 0]
    set jobs {}; set dirs {}
    set plan [lmap b $rerun {list $b $b $design}]
    if {$ext ne ""} { lappend plan [list ac_extracted ac $ext] }
    foreach p $plan {
        lassign $p name b dsn
        set d [file join $dir $name]
        if {$b eq "residue"} {
            lappend jobs [list "$name [prawn::bench::label $c] (datasheet)" $d [prawn::stage::deck $t residue $c $dsn $d]]
            lappend dirs $name $d
            continue
        }
        set deck [prawn::bench::deck $t $b $c $dsn $d]
        set text [prawn::util::slurp $deck]
        switch -- $b {
            ac {
                set at "echo \"phase_margin \$&phase_margin\" >> res.txt\n"
                set add "wrdata bode.txt tdb tph\n"
            }
            settle { set at "quit\n"; set add "wrdata settle.txt vd vocm\n" }
        }
        set i [string first $at $text]
        if {$i < 0} { prawn::util::fail "the $b deck has changed: no '[string trim $at]' to add wrdata after" }
        # wrdata after the loop gain's figures (ac: its plot is the current
        # one there), before the end (settle)
        if {$b eq "ac"} { incr i [string length $at] }
        set text "[string range $text 0 $i-1]$add[string range $text $i end]"
        prawn::util::writeAtomic $deck $text
        lappend jobs [list "$name [prawn::bench::label $c] (datasheet)" $d $deck]
        lappend dirs $name $d
    }
    set failed [prawn::sim::runJobs $jobs]
    if {[llength $failed]} { prawn::util::fail "datasheet bench run failed: [join $failed {, }] (see its ngspice.log under $dir)" }
    return $dirs
}

# The runs again must give back the check's typical figures: else the
# design folder is not the one the check measured.
proc prawn::datasheet::reproduced {j t dirs} {
    variable reproduce; variable reproduceTol
    set typ [typLabel $t]
    foreach {name d} $dirs {
        set b [lindex [split $name _] 0]
        if {![dict exists $reproduce $b]} continue
        set figs [expr {$name eq "ac_extracted" ? "$typ extracted" : $typ}]
        if {![dict exists $j figures $figs]} continue
        set r [prawn::bench::readResults $d]
        foreach k [dict get $reproduce $b] {
            if {![dict exists $j figures $figs $k] || ![dict exists $r $k]} continue
            set a [lindex [dict get $j figures $figs $k] 0]; set x [dict get $r $k]
            if {abs($x-$a) > $reproduceTol*max(abs($a),1e-30)} {
                prawn::util::fail "the design the datasheet ran ([file dirname [file dirname $d]]) is not the one check.json measured: $k at $figs $x, check.json $a"
            }
        }
    }
}

# ---- stage records of the check's run folders

# The residue samples r0.. and decisions of a stage record (the check's
# fft folder, the datasheet's residue run): {x r d} per sample, x the
# input at the sampling instant (the residue bench's inputs, or the FFT
# record's sine: sample 0 at phase 0), d in -1, 0, 1.
proc prawn::datasheet::record {dir t vdd} {
    lassign [prawn::stage::results $dir] r meta
    if {![dict exists $meta n]} { prawn::util::fail "no stage record in $dir" }
    set n [dict get $meta n]
    set pi [expr {acos(-1)}]
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        if {![dict exists $r r$i] || ![dict exists $r dr$i]} { prawn::util::fail "the record in $dir lacks sample $i" }
        if {[dict exists $meta inputs]} {
            set x [lindex [dict get $meta inputs] $i]
        } else {
            set x [expr {[dict get $meta amp]*sin(2*$pi*[dict get $meta cycles]*$i/$n)}]
        }
        lappend out [list $x [dict get $r r$i] [expr {round([dict get $r dr$i]/$vdd) - 1}]]
    }
    list $out $meta
}

# The spectrum of a record as the check takes it (input reconstructed,
# prawn::meas): {frequency dBFS} per bin from 1 to n/2.
proc prawn::datasheet::spectrum {dir t vdd} {
    set vref [expr {[dict get $t vfs_diff]/2.0}]
    lassign [prawn::stage::results $dir] r meta
    set n [dict get $meta n]
    set x [prawn::stage::reconstruct $r r $n $vref $vdd]
    if {$x eq ""} { prawn::util::fail "the record in $dir has no complete samples" }
    set p [prawn::meas::spectrum $x]
    set out {}
    for {set k 1} {$k <= $n/2} {incr k} {
        lappend out [list [expr {$k*[dict get $t fs]/$n}] [prawn::meas::dbfs $p $k [dict get $t vfs_diff]]]
    }
    list $out $meta
}

# ---- plots

proc prawn::datasheet::writeData {path rows} {
    prawn::util::writeAtomic $path "[join [lmap r $rows {join $r { }}] \n]\n"
}

# Run gnuplot scripts (one per plot) in dir: one gnuplot job loading
# each in turn; each must leave its PNG.
proc prawn::datasheet::gnuplot {dir scripts} {
    variable plotSize; variable tallPlots
    set all {}
    dict for {name body} $scripts {
        lassign $plotSize w h
        if {$name in $tallPlots} { set h [expr {int($h*1.6)}] }
        set term "set terminal pngcairo size $w,$h font 'sans,10' noenhanced\nset output '$name.png'\nset grid\n"
        prawn::util::writeAtomic [file join $dir $name.gp] "$term$body\nunset output\n"
        file delete [file join $dir $name.png]
        lappend all "reset" "load '$name.gp'"
    }
    prawn::util::writeAtomic [file join $dir plots.gp] "[join $all \n]\n"
    set ok [prawn::sim::run $dir plots.gp gnuplot]
    foreach name [dict keys $scripts] {
        if {!$ok || ![file exists [file join $dir $name.png]]} {
            prawn::util::fail "gnuplot left no $name.png (see [prawn::sim::log $dir gnuplot])"
        }
    }
}

# A string inside a gnuplot single-quoted string.
proc prawn::datasheet::gq {s} { string map {' ''} $s }

# A histogram of values: {centre count} per bin, bins of width w.
proc prawn::datasheet::histogram {vals} {
    set lo [tcl::mathfunc::min {*}$vals]; set hi [tcl::mathfunc::max {*}$vals]
    set nb [expr {max(4, int(ceil(sqrt([llength $vals])))+2)}]
    set w [expr {$hi > $lo ? ($hi-$lo)/double($nb-1) : 1.0}]
    # bin i is centred on lo + i w: tcllib counts between the nb-1 edges
    # (below the first, between each pair, above the last)
    set edges {}
    for {set i 0} {$i < $nb-1} {incr i} { lappend edges [expr {$lo+($i+0.5)*$w}] }
    set counts [math::statistics::histogram $edges $vals]
    set out {}
    for {set i 0} {$i < $nb} {incr i} {
        lappend out [list [expr {$lo+$i*$w}] [lindex $counts $i]]
    }
    list $out $w
}

# The Monte Carlo values of the check's seeds: key of seed_figures ->
# values (every seed that has it, in seed order).
proc prawn::datasheet::seedValues {j key} {
    set out {}
    foreach lab [lsort -dictionary [dict keys [dict get $j seed_figures]]] {
        if {[dict exists $j seed_figures $lab $key]} { lappend out {*}[dict get $j seed_figures $lab $key] }
    }
    lmap v $out {expr {$v eq "" ? [continue] : $v}}
}

# Every plot's data and script. Returns {name caption ...}.
proc prawn::datasheet::plots {j t checkdir runs dir} {
    set typ [typLabel $t]
    set vdd [dict get $t vdd]
    set tf [dict get $j figures $typ]
    set fig {{tf k} {expr {[dict exists $tf $k] ? [lindex [dict get $tf $k] 0] : ""}}}
    set vref [expr {[dict get $t vfs_diff]/2.0}]
    set scripts {}; set captions {}
    set runDir [file join $checkdir runs [string map {/ _} $typ]]

    # loop gain
    set ext [dict exists $runs ac_extracted]
    set pl [list "'[file join [dict get $runs ac] bode.txt]' skip 1 using 1:2 with lines lw 2 lc rgb '#1f4e9c' title 'schematic |T| (dB)'" \
        "'' skip 1 using 1:3 axes x1y2 with lines lw 1 dt 2 lc rgb '#1f4e9c' title 'schematic phase'"]
    if {$ext} {
        lappend pl "'[file join [dict get $runs ac_extracted] bode.txt]' skip 1 using 1:2 with lines lw 2 lc rgb '#c0392b' title 'extracted |T| (dB)'" \
            "'' skip 1 using 1:3 axes x1y2 with lines lw 1 dt 2 lc rgb '#c0392b' title 'extracted phase'"
    }
    set pm [apply $fig $tf phase_margin]; set fu [apply $fig $tf fu]
    dict set scripts bode "set title 'MDAC loop gain T, differential Tian probe, $typ'\nset logscale x\nset format x '%.0e'\nset xlabel 'frequency (Hz)'\nset ylabel '|T| (dB)'\nset y2label 'phase (deg)'\nset y2tics\nset ytics nomirror\nset xrange \[1e3:1e10\]\n[expr {$fu ne "" ? "set arrow from $fu, graph 0 to $fu, graph 1 nohead dt 3\nset label 'f_u [format %.4g [expr {$fu/1e6}]] MHz, PM [format %.4g $pm] deg (check)' at $fu, graph 0.92 offset 1,0\n" : ""}]plot [join $pl {, }]"
    dict set captions bode "Loop gain of the MDAC loop at $typ ([expr {$ext ? "schematic and extracted op-amp" : "schematic"}]); the AC bench run again with wrdata. Check figures at this corner: DC gain [num [apply $fig $tf dc_gain] dB] dB, GBW [num [apply $fig $tf gbw] MHz] MHz, phase margin [num $pm deg] deg."

    # settling: the last full-scale transition of the settle bench
    set T [expr {1.0/[dict get $t fs]}]
    set tamp [expr {$T/2-[dict get $t t_nonoverlap]}]
    set tlast [expr {($prawn::bench::settleStart+$prawn::bench::settleToggle-1)*$T}]
    set tmeas [expr {$tlast+$tamp}]; set tfin [expr {$tlast+$T+$tamp}]
    set lsb [expr {[dict get $t vfs_diff]/2.0**[dict get $t bits]}]
    set sdat [file join [dict get $runs settle] settle.txt]
    # the settled value: the output one period later (as the bench reads it)
    set vfin [dict get [prawn::bench::readResults [dict get $runs settle]] vfin]
    dict set scripts settle "set multiplot layout 2,1 title 'Op-amp settle bench, last full-scale transition, $typ'\nset xlabel 'time from the amplify phase start (ns)'\nset ylabel 'differential output (V)'\nset xrange \[-2:[expr {$tamp*1e9+4}]\]\nset arrow 1 from [expr {$tamp*1e9}], graph 0 to [expr {$tamp*1e9}], graph 1 nohead dt 3\nplot '$sdat' using ((\$1-$tlast)*1e9):2 with lines lw 2 title 'v(outp)-v(outn)'\nset ylabel 'error (LSB, input-referred)'\nset xrange \[[expr {$tamp*1e9-8}]:[expr {$tamp*1e9+1}]\]\nset yrange \[-2:2\]\nplot '$sdat' using ((\$1-$tlast)*1e9):((\$2-($vfin))/2/$lsb) with lines lw 2 title 'error against one period later', 0.5 dt 2 lc rgb 'black' title '+-0.5 LSB', -0.5 dt 2 lc rgb 'black' notitle\nunset multiplot"
    dict set captions settle "Settling of the op-amp in the MDAC loop at $typ: the last of five full-scale transitions (the settle bench run again with wrdata); the dotted line is the end of the amplify phase ([format %.4g [expr {$tamp*1e9}]] ns), where the bench reads the output against its value one period later. Check: settling [num [apply $fig $tf settling] LSB] LSB, slew rate [num [apply $fig $tf slew_rate] V/us] V/us."

    # stage FFT, from the check's own record
    lassign [spectrum [file join $runDir fft] $t $vdd] sp meta
    writeData [file join $dir fft.dat] [lmap s $sp {list [expr {[lindex $s 0]/1e6}] [lindex $s 1]}]
    dict set scripts fft "set title 'Stage output, coherent FFT: [dict get $meta n] samples, [dict get $meta cycles] cycles, $typ'\nset xlabel 'frequency (MHz)'\nset ylabel 'dBFS'\nset yrange \[-160:10\]\nplot 'fft.dat' using 1:(-160):(0):(\$2+160) with vectors nohead lw 3 title 'input reconstructed from residue and decisions', '' using 1:2 with points pt 7 notitle"
    dict set captions fft "Spectrum of the stage's record at $typ as the check measured it (its own fft run, `runs/[string map {/ _} $typ]/fft`): the input reconstructed as (residue + d Vref)/2. Check: SNDR [num [apply $fig $tf sndr] dB] dB, SFDR [num [apply $fig $tf sfdr] dB] dB."

    # supply spur: nominal and the worst seed of the check
    set plotsp {}
    set spurs [list nominal [file join $runDir spur]]
    foreach r [dict get $j rows] {
        if {[dict get $r row] eq "spur" && [regexp {^(\S+)/mc\d+ worst \(seed (\d+)\)$} [dict get $r corner] -> base seed]} {
            lappend spurs "seed $seed" [file join $checkdir runs [string map {/ _} $base]_mc$seed spur]
        }
    }
    set i 0; set bin ""
    foreach {name d} $spurs {
        if {![file exists [file join $d res.txt]]} continue
        lassign [spectrum $d $t $vdd] sp meta
        set bin [expr {[dict get $meta cycles]*[dict get $t fs]/[dict get $meta n]/1e6}]
        writeData [file join $dir spur$i.dat] [lmap s $sp {list [expr {[lindex $s 0]/1e6}] [lindex $s 1]}]
        lappend plotsp "'spur$i.dat' using (\$1+[expr {0.08*$i}]):(-200):(0):(\$2+200) with vectors nohead lw 4 title '$name'"
        incr i
    }
    if {$plotsp eq ""} { prawn::util::fail "the check at [file normalize $checkdir] has no spur record" }
    dict set scripts spur "set title 'Supply spur bench: inverter chain on the shared supply, $typ'\nset xlabel 'frequency (MHz)'\nset ylabel 'dBFS'\nset yrange \[-200:-40\]\nset arrow from $bin, graph 0 to $bin, graph 1 nohead dt 3\nset label 'spur bin' at $bin, graph 0.95 offset 1,0\nplot [join $plotsp {, }], -70 dt 2 lc rgb 'black' title 'limit -70 dBFS'"
    set srows [lmap r [dict get $j rows] {expr {[dict get $r row] eq "spur" ? "[cell [dict get $r corner]]: [num [dict get $r measured] dBFS] dBFS" : [continue]}}]
    dict set captions spur "Spectrum of the supply-spur record (the check's own spur runs: nominal devices and the worst Monte Carlo seed); the chain's spur aliases onto the marked bin. Check: [join $srows {; }]."

    # residue transfer: the datasheet's residue run across the full scale
    # and the check's FFT record, with the decision thresholds
    lassign [record [dict get $runs residue] $t $vdd] rec meta
    writeData [file join $dir residue.dat] [lmap s $rec {list {*}$s}]
    lassign [record [file join $runDir fft] $t $vdd] frec fmeta
    writeData [file join $dir residue_fft.dat] [lmap s $frec {list {*}$s}]
    set offs [expr {[dict exists $tf offsets] ? [dict get $tf offsets] : {0 0}}]
    set thh [expr {$vref/4+[lindex $offs 0]}]; set thl [expr {-$vref/4+[lindex $offs 1]}]
    set fs2 [expr {$vref}]
    set lsb [expr {[dict get $t vfs_diff]/2.0**[dict get $t bits]}]
    dict set scripts residue "set multiplot layout 2,1 title 'Residue transfer of the stage, $typ: [llength $rec] inputs across the full scale'\nset key bottom right\nset xlabel 'stage input, differential (V)'\nset ylabel 'residue, differential (V)'\nset xrange \[-$fs2:$fs2\]\nset yrange \[-0.6:0.6\]\nset arrow 1 from [expr {$vref/4}], graph 0 to [expr {$vref/4}], graph 1 nohead dt 2 lc rgb 'gray'\nset arrow 2 from [expr {-$vref/4}], graph 0 to [expr {-$vref/4}], graph 1 nohead dt 2 lc rgb 'gray'\nset arrow 3 from $thh, graph 0 to $thh, graph 1 nohead lc rgb '#c0392b'\nset arrow 4 from $thl, graph 0 to $thl, graph 1 nohead lc rgb '#c0392b'\nset label 'thresholds +-Vref/4 (gray), measured (red)' at graph 0.02, graph 0.95\nf(x) = x < $thl ? 2*x+$vref : (x < $thh ? 2*x : 2*x-$vref)\nset samples 2000\nplot f(x) lw 1 lc rgb 'gray' title 'ideal 2 vin - d Vref', 'residue.dat' using 1:(\$3==1?\$2:1/0) with points pt 7 ps 1.2 title 'd = +1', '' using 1:(\$3==0?\$2:1/0) with points pt 5 ps 1.2 title 'd = 0', '' using 1:(\$3==-1?\$2:1/0) with points pt 9 ps 1.4 title 'd = -1', 'residue_fft.dat' using 1:2 with points pt 6 ps 2 lc rgb 'black' title 'FFT record of the check'\nunset label\nset ylabel 'residue - ideal, input-referred (LSB)'\nset yrange \[*:*\]\nset key top right\nplot 'residue.dat' using 1:((\$2-(2*\$1-\$3*$vref))/2/$lsb) with linespoints pt 7 title 'residue bench', 'residue_fft.dat' using 1:((\$2-(2*\$1-\$3*$vref))/2/$lsb) with points pt 6 ps 1.5 lc rgb 'black' title 'FFT record'\nunset multiplot"
    dict set captions residue "Residue against input at $typ: [llength $rec] inputs across the full scale, one per period in a rising staircase (the stage's residue bench, run for the datasheet), each with its decision, and the [llength $frec] samples of the check's own FFT record (open circles, inputs up to 0.5 dB below full scale), over the ideal 1.5-bit transfer (below: the residue's difference from it, input-referred: residue/2 in LSB of VFS/2^N; the FFT record's inputs are the sine's values at the nominal sampling instants, so its differences also follow the input's slope, which the FFT sees as a phase, not as error); the decision thresholds at +-Vref/4 and as measured by the comparator offset bench (offsets [num [lindex $offs 0] mV] and [num [lindex $offs 1] mV] mV)."

    # Monte Carlo histograms
    foreach {name key scale unit what} {mc_gain gain_error_stage_signed 1e-2 % "stage gain error (whole stage, sgain bench)"
        mc_gain_opamp gain_error_signed 1e-2 % "gain error of the op-amp's flip-around cycle (flip bench)"
        mc_offset offsets 1e-3 mV "comparator offset (both comparators, compoff bench)"} {
        set vals [seedValues $j $key]
        if {[llength $vals] < 2} { prawn::util::fail "check.json has no per-seed values of $key (seed_figures): run prawn check again with this PRAWN" }
        lassign [histogram [lmap v $vals {expr {$v/$scale}}]] h w
        writeData [file join $dir $name.dat] $h
        dict set scripts $name "set title '[gq "Monte Carlo, $typ: $what, [llength $vals] values"]'\nset xlabel '$unit'\nset ylabel 'count'\nset style fill solid 0.6\nset boxwidth [expr {$w*0.9}]\nset yrange \[0:*\]\nplot '$name.dat' using 1:2 with boxes lc rgb '#1f4e9c' notitle"
        set mrows {}
        foreach r [dict get $j rows] {
            set lab [dict get $r corner]
            if {![regexp {/mc\d+} $lab]} continue
            set ok [expr {$name eq "mc_offset" ? [dict get $r row] eq "comp_offset" :
                [dict get $r row] in {gain_error gain_sigma} && [string match "* stage *" $lab] == ($name eq "mc_gain")}]
            if {$ok} { lappend mrows "[dict get $r row] [cell $lab]: [num [dict get $r measured] [dict get $r unit]] [dict get $r unit]" }
        }
        dict set captions $name "Histogram of the $what over the check's seeds ([llength $vals] values, signed). Check: [join $mrows {; }]."
    }

    # FOM against the paper's pipelined ADCs
    set fg [figures $j $t]
    if {[dict exists $fg fom]} {
        variable survey; variable surveySnr
        set pts {}
        foreach {name where fs p sndr enob fom quote} $survey {
            if {$sndr eq "" && $enob ne ""} { set sndr [expr {6.02*$enob+1.76}] }
            if {$sndr eq "" && [dict exists $surveySnr $name]} { set sndr [dict get $surveySnr $name] }
            if {$sndr eq ""} continue
            lappend pts [list $sndr [expr {$p/$fs}] "\"[string trim [lindex [split $name] 0] ,] [lindex $name end]\""]
        }
        writeData [file join $dir survey.dat] $pts
        set kT [prawn::eqn::kT 300.0]
        set me [list [list [lindex [dict get $fg sndr_conv] 0] [expr {[lindex [dict get $fg ptot] 0]*1e-3/[dict get $t fs]}] "\"this design, converter (projected)\""]]
        writeData [file join $dir design.dat] $me
        dict set scripts fom "set title 'P/fs against SNDR: this design beside pipelined ADCs stated in Murmann, ADC trends'\nset xlabel 'SNDR (dB)'\nset ylabel 'P/fs (J)'\nset logscale y\nset format y '%.0e'\nset xrange \[40:90\]\nset yrange \[1e-15:1e-7\]\nset key top left\nf10(x) = 10e-15*2**((x-1.76)/6.02)\nf100(x) = 100e-15*2**((x-1.76)/6.02)\nfmin(x) = 4*$kT*10**(x/10)\nplot f10(x) dt 2 lc rgb 'gray' title 'FOM 10 fJ/step', f100(x) dt 2 lc rgb 'black' title 'FOM 100 fJ/step', fmin(x) lc rgb '#27ae60' title '(P/fs)min = 4kT SNR', 300*fmin(x) dt 4 lc rgb '#27ae60' title '300 x (P/fs)min', 'survey.dat' using 1:2 with points pt 7 ps 1.5 lc rgb '#1f4e9c' title 'pipelined ADCs (paper)', '' using 1:2:3 with labels offset 1,0.8 left font ',8' notitle, 'design.dat' using 1:2 with points pt 5 ps 2 lc rgb '#c0392b' title 'this design (projected converter)'"
        dict set captions fom "P/fs against SNDR (the paper's Fig. 1(a) axes): the converter this stage projects (red), the pipelined ADCs whose power, rate and SNDR (or ENOB, or SNR for \[17\]) the paper states (blue), the FOM lines and the bounds the paper draws."
    }
    gnuplot $dir $scripts
    return $captions
}

# ---- layout picture

# The sign-off GDS rendered by KLayout in batch (LayoutView, the kit's
# layer properties), the longer side layoutPx. Returns the bbox (um).
proc prawn::datasheet::layoutPicture {gds png dir} {
    variable layoutPx
    file mkdir $dir
    set lyp [prawn::sim::kitFile libs.tech klayout tech sg13g2.lyp]
    prawn::util::writeAtomic [file join $dir render.py] [string map [list @PX@ $layoutPx] {import sys
import klayout.db as db
import klayout.lay as lay
gds, png, lyp = sys.argv[1], sys.argv[2], sys.argv[3]
ly = db.Layout()
ly.read(gds)
b = ly.top_cell().dbbox()
px = @PX@
w, h = (px, max(1, int(px*b.height()/b.width()))) if b.width() >= b.height() else (max(1, int(px*b.width()/b.height())), px)
v = lay.LayoutView()
v.set_config("background-color", "#ffffff")
v.set_config("grid-visible", "false")
v.set_config("text-visible", "false")
v.load_layout(gds, True)
v.load_layer_props(lyp)
v.max_hier()
v.zoom_fit()
v.save_image(png, w, h)
print("BBOX %s %.3f %.3f %.3f %.3f" % (ly.top_cell().name, b.left, b.bottom, b.right, b.top))
}]
    set ok [prawn::sim::run $dir render.py klayout [list [file normalize $gds] [file normalize $png] $lyp]]
    set log [prawn::util::slurp [prawn::sim::log $dir klayout]]
    if {!$ok || ![file exists $png] || ![regexp {BBOX (\S+) (\S+) (\S+) (\S+) (\S+)} $log -> top x1 y1 x2 y2]} {
        prawn::util::fail "KLayout rendered no picture of $gds (see [prawn::sim::log $dir klayout])"
    }
    list $top $x1 $y1 $x2 $y2
}

# ---- the sign-off

# The rule count of a kit DRC report database (its categories).
proc prawn::datasheet::ruleCount {rdb} {
    if {![file exists $rdb]} { return "" }
    llength [prawn::signoff::lyrdbCategories $rdb]
}

# A result file of prawn signoff as a dict, with the keys a sign-off's
# result always has; one-line error otherwise.
proc prawn::datasheet::readResult {f keys} {
    if {![file isfile $f]} { prawn::util::fail "no sign-off result at $f (run prawn signoff first)" }
    set res [prawn::util::slurp $f]
    if {[catch {dict size $res}]} { prawn::util::fail "$f is not a sign-off's result" }
    foreach k $keys {
        if {![dict exists $res $k]} { prawn::util::fail "$f is not a sign-off's result" }
    }
    return $res
}

# The sign-off's results: the op-amp's (signoff.tcl, layout/opamp.gds)
# and the whole stage's (stage_signoff.tcl, stage/layout/stage.gds, and
# the floor plan's cells from stage/layout/stage.map when it is there),
# each with the kit DRC's rule count.
proc prawn::datasheet::readSignoff {dir} {
    set res [readResult [file join $dir signoff.tcl] {pass drc lvs}]
    set gds [file join $dir layout opamp.gds]
    if {![file isfile $gds]} { prawn::util::fail "the sign-off at $dir has no layout/opamp.gds" }
    set nrules [ruleCount [file join $dir drc [file tail [dict get $res drc lyrdb]]]]
    set f [file join $dir stage_signoff.tcl]
    if {![file isfile $f]} { prawn::util::fail "the sign-off at $dir has no stage_signoff.tcl (the whole stage's sign-off)" }
    set sres [readResult $f {pass drc magic lvs pins rppd ring guard shield capring}]
    set sgds [file join $dir stage layout stage.gds]
    if {![file isfile $sgds]} { prawn::util::fail "the sign-off at $dir has no stage/layout/stage.gds" }
    set cells {}
    set mapf [file join $dir stage layout stage.map]
    if {[file exists $mapf]} {
        set m [prawn::util::slurp $mapf]
        if {![catch {dict get $m cells} c]} { set cells $c }
    }
    set stage [dict create res $sres gds $sgds rules [ruleCount [file join $dir stage drc [file tail [dict get $sres drc lyrdb]]]] cells $cells]
    dict create res $res gds $gds rules $nrules dir [file normalize $dir] stage $stage
}

# Rows both sign-offs have: kit DRC, Magic's, where they disagree, LVS.
proc prawn::datasheet::checkRows {r nrules cdl} {
    set d [dict get $r drc]; set m [dict get $r magic]; set l [dict get $r lvs]
    set rules [expr {[dict get $d total] ? [join [lmap {k v} [dict get $d rules] {string cat $k ": " $v}] ", "] : "none"}]
    set L {}
    lappend L "| kit DRC, full deck (main + maximal + antenna), no density | [expr {[dict get $d clean] ? "clean" : "**FAILS**"}] |\
        [dict get $d total] markers[expr {$nrules ne "" ? " over $nrules rules checked" : ""}]; per rule: $rules |"
    lappend L "| Magic drc(full), second opinion | [dict get $m total] markers | [join [lmap {k v} [dict get $m rules] {string cat $k ": " $v}] ", "] |"
    foreach x [dict get $r disagree] {
        lassign $x rule a b why
        lappend L "| where Magic disagrees: $rule | kit $a, Magic $b | [string map {| /} $why] |"
    }
    lappend L "| kit LVS against the CDL of $cdl | [expr {[dict get $l match] ? "match" : "**NO MATCH**"}] |\
        devices: [join [lmap {k v} [dict get $l counts] {string cat $v " " $k}] ", "]; unmatched nets [llength [dict get $l nets]], devices [llength [dict get $l devices]], pins [llength [dict get $l pins]] |"
    lappend L "| rppd in the extracted netlist | [dict get $r rppd layout] | schematic [dict get $r rppd schematic] |"
    return $L
}

proc prawn::datasheet::signoffSection {so} {
    set r [dict get $so res]
    set L [list "| check | verdict | counts |" "|---|---|---|" {*}[checkRows $r [dict get $so rules] opamp.sp]]
    lappend L "| guard rings | [expr {[dict get $r ring pass] ? "pass" : "**FAIL**"}] | [llength [dict get $r ring rings]] rings |"
    lappend L "| supply shield | [expr {[dict get $r shield pass] ? "pass" : "**FAIL**"}] | [llength [dict get $r shield shields]] pieces |"
    lappend L "| verdict | **[expr {[dict get $r pass] ? "PASS" : "FAIL"}]** | [join [dict get $r failures] {; }] |"
    return $L
}

# The whole stage's sign-off: its checks, its floor plan's cells, its
# extraction.
proc prawn::datasheet::stageSection {st} {
    set r [dict get $st res]
    set ok {{v} {expr {$v ? "pass" : "**FAIL**"}}}
    set L [list "| check | verdict | counts |" "|---|---|---|" {*}[checkRows $r [dict get $st rules] "stage.sp (with mdac.sp, opamp.sp)"]]
    set pl [dict get $r pins layout]; set ps [dict get $r pins schematic]
    lappend L "| pins of the extracted stage against the schematic's | [apply $ok [expr {$pl eq $ps}]] | [llength $pl] pins in the layout, [llength $ps] in the schematic |"
    lappend L "| guard rings (closed, contacts, Metal1, well; every MOS in one) | [apply $ok [dict get $r ring pass]] | [llength [dict get $r ring rings]] rings |"
    lappend L "| the sub-ADC's own rings between it and the analog core | [apply $ok [expr {[llength [dict get $r guard]] == 2}]] | [join [dict get $r guard] { and }] |"
    lappend L "| supply shield (present, on vss, guarding) | [apply $ok [dict get $r shield pass]] | [llength [dict get $r shield shields]] pieces |"
    set c [dict get $r capring]
    lappend L "| the capacitor array's dummy ring | [apply $ok [dict get $c pass]] | [dict get $c units] units: [dict get $c active] active, [dict get $c dummies] dummies |"
    if {[dict exists $r cells]} {
        set cs [dict get $r cells]
        set bad [lmap {cn x} $cs {expr {[dict get $x pass] ? [continue] : $cn}}]
        lappend L "| each cell alone ([join [dict keys $cs] {, }]): kit DRC, LVS, rings | [expr {[llength $bad] ? "**FAIL** [join $bad {, }]" : "pass"}] |\
            DRC markers [join [lmap {cn x} $cs {dict get $x drc}] /], LVS [join [lmap {cn x} $cs {expr {[dict get $x lvs] ? "match" : "NO MATCH"}}] /] |"
    }
    if {[dict exists $r balance]} {
        set b [dict get $r balance]
        lappend L "| the comparators' balance, each cell extracted alone | [apply $ok [dict get $b pass]] |\
            [join [lmap {cn f} [dict get $b cells] {format "%s: xa/xb %.1f %%, oa/ob %.1f %%, tail kick %.2f mV" $cn \
            [expr {[dict get $f mis_xa_xb]*100}] [expr {[dict get $f mis_oa_ob]*100}] [expr {[dict get $f kick]*1e3}]}] {; }] |"
    }
    lappend L "| verdict | **[expr {[dict get $r pass] ? "PASS" : "FAIL"}]** | [join [dict get $r failures] {; }] |"
    if {[dict size [dict get $st cells]]} {
        lappend L "" "The floor plan's cells (rows from the bottom, `blocks/stage/layout.tcl`):" "" \
            "| cell | row | orientation | lower-left (um) | size (um) |" "|---|---|---|---|---|"
        dict for {cn cd} [dict get $st cells] {
            lassign [dict get $cd bbox] b1 b2 b3 b4
            lappend L [format "| %s | %d | %s | %.1f, %.1f | %.1f x %.1f |" $cn [dict get $cd row] [dict get $cd orient] $b1 $b2 [expr {$b3-$b1}] [expr {$b4-$b2}]]
        }
    }
    if {[dict exists $r extract]} {
        set x [dict get $r extract]
        if {[dict exists $x error]} {
            lappend L "" "Not extracted: [dict get $x error]"
        } else {
            set e [dict get $x elements]
            lappend L "" "Extracted by klayout-pex (2.5D, mode CC, the MIM kept as cap_cmim) into\
                `[prawn::opamplayout::relPath [dict get $x folder]]`: [dict get $e fingers] MOS fingers merged into\
                [dict get $e devices] devices, [dict get $e c] parasitic capacitors. The specification table's\
                `stage extracted` lines are the stage's benches on that netlist."
        }
    }
    return $L
}

# ---- the whole datasheet

proc prawn::datasheet::survey {t fg} {
    variable survey; variable surveyNotes; variable surveySnr
    set L [list "| ADC | where in the paper | fs | power | SNDR | P/fs | FOM | as the paper states it |" "|---|---|---|---|---|---|---|---|"]
    foreach {name where fs p sndr enob fom quote} $survey {
        set s [expr {$sndr ne "" ? "$sndr dB" : ($enob ne "" ? "[format %.4g [expr {6.02*$enob+1.76}]] dB (ENOB $enob)" : "not stated")}]
        if {$sndr eq "" && [dict exists $surveySnr $name]} { set s "not stated (SNR [dict get $surveySnr $name] dB)" }
        if {$fom eq "" && $sndr ne ""} { set fom [expr {$p/($fs*2**(($sndr-1.76)/6.02))}]; set fq " (from the stated SNDR)" } else { set fq "" }
        lappend L "| $name | $where | [format %.4g [expr {$fs/1e6}]] MS/s | [format %.4g [expr {$p*1e3}]] mW | $s |\
            [format %.4g [expr {$p/$fs*1e12}]] pJ | [expr {$fom eq "" ? "-" : "[format %.4g [expr {$fom*1e15}]] fJ/step$fq"}] | [string map {| /} $quote] |"
    }
    if {[dict exists $fg fom]} {
        lappend L "| **this design** (projected converter) | this check | [format %.4g [expr {[dict get $t fs]/1e6}]] MS/s |\
            [format %.4g [lindex [dict get $fg ptot] 0]] mW | [format %.4g [lindex [dict get $fg sndr_conv] 0]] dB |\
            [format %.4g [expr {[lindex [dict get $fg ptot] 0]*1e-3/[dict get $t fs]*1e12}]] pJ | [format %.4g [lindex [dict get $fg fom] 0]] fJ/step | the figures table above |"
    }
    lappend L "" "The paper's survey statements drawn on the plot:"
    foreach {what where} $surveyNotes { lappend L "- $what: $where." }
    return $L
}

# The datasheet's Markdown text; pics: the PNGs' folder name beside it.
proc prawn::datasheet::text {t j so design ext captions pics devsec bbox sbbox secs} {
    lassign $devsec devL opPorts stPorts nop nst
    set typ [typLabel $t]
    set fg [figures $j $t]
    set nun [llength [lmap r [dict get $j rows] {expr {[dict get $r unmet] ? 1 : [continue]}}]]
    set nfail [llength [lmap r [dict get $j rows] {expr {![dict get $r pass] && ![dict get $r unmet] ? 1 : [continue]}}]]
    set st [dict get $so res stats]
    set L [list "# Datasheet: [dict get $t name], first stage of a pipelined ADC on IHP SG13G2" "" \
        "Written by `prawn datasheet` from one run of the checker: `check.json` of a [dict get $j form]-form check\
        ([llength [dict get $j corners]] nominal corners, Monte Carlo [dict get $j mc_seeds] seeds for the op-amp's benches and\
        [dict get $j stage_mc_seeds] for the stage's; [format %.0f [dict get $j seconds]] s), the sign-off of the op-amp and of the whole stage, and the design folder\
        that check measured. Every figure is the one that check measured: `prawn datasheet` reads its tables back and\
        compares them with `check.json` before it writes this file ([format %.0f $secs] s to write)." "" \
        "Check: `[prawn::opamplayout::relPath [dict get $j path]]`; sign-off: `[prawn::opamplayout::relPath [dict get $so dir]]`;\
        written [clock format [clock seconds] -format "%Y-%m-%d %H:%M %Z"] at commit [prawn::opamplayout::commitOf]." ""]
    lappend L "## Target" "" "| key | value |" "|---|---|"
    foreach k {name bits fs bits_per_stage vfs_diff vdd vcm vcm_in tmin_c tmax_c} {
        if {[dict exists $t $k]} { lappend L "| $k | [dict get $t $k] |" }
    }
    lappend L "" "[llength [dict get $j rows]] figures: [expr {[llength [dict get $j rows]]-$nfail-$nun}] pass, $nun fail that\
        `spec/unmet.md` names (UNMET), $nfail fail that it does not name (FAIL)."
    lappend L "" "## Topology" "" \
        "A flip-around 1.5-bit MDAC (Cs = Cf per side, bottom-plate sampling with bootstrapped switches, references through\
        transmission gates), two StrongARM comparators at ±Vref/4 and the 1.5-bit decision logic, around a fully differential\
        two-stage Miller op-amp: NMOS input pair with NMOS cascodes and long PMOS loads, a PMOS common-source second stage\
        with cascoded NMOS loads, Miller capacitors with `rppd` nulling resistors, two switched-capacitor CMFBs. Kit devices\
        only: `sg13_lv_nmos`, `sg13_lv_pmos`, `cap_cmim`, `rppd`, and `dantenna` (the comparators' threshold inputs' antenna\
        diodes)." "" \
        "- `.subckt opamp [join $opPorts { }]`" "- `.subckt stage [join $stPorts { }]`" ""
    lappend L "## Devices" "" "Design folder: `[prawn::opamplayout::relPath $design]`[expr {$ext ne "" ? "; the extracted op-amp: `[prawn::opamplayout::relPath $ext]`" : ""}]." "" {*}$devL ""
    lappend L "## Specification table" "" \
        "The brief's figure, the limit in force, the figure measured on the schematic and on the laid-out netlists\
        (`CORNER extracted`: the op-amp's rows on the extracted op-amp; `CORNER stage extracted`: the stage's benches on the\
        extracted stage) with the margin to the limit (positive: inside), at\
        every corner of the run; `mcN`: over N Monte Carlo seeds, `stage`: the whole stage with its real switches, `reserve`:\
        the line against the design's reserve for layout parasitics. The extracted column is \"-\" where the check ran no\
        extracted line." "" "### Each row's worst line" "" {*}[worstTable $j] "" "### Every line" "" {*}[specTable $j] ""
    lappend L "### Figures beside the table" "" "From the typical corner $typ (the check's FFT bench for power and SNDR, its noise row for SNR; the converter projection is the check's own):" "" {*}[figuresTable $j $t] ""
    lappend L "## Monte Carlo" ""
    foreach n {mc_gain mc_gain_opamp mc_offset} { lappend L "!\[$n\]($pics/$n.png)" "" [dict get $captions $n] "" }
    lappend L "## Loop gain, settling, spectra, residue" ""
    foreach n {bode settle fft spur residue} { lappend L "!\[$n\]($pics/$n.png)" "" [dict get $captions $n] "" }
    lassign $bbox top x1 y1 x2 y2
    lappend L "## Layout and sign-off (op-amp)" "" "!\[layout\]($pics/layout.png)" "" \
        "The op-amp `$top` as signed off (`[prawn::opamplayout::relPath [dict get $so gds]]`, KLayout render with the kit's layer properties):\
        [dict get $st width] x [dict get $st height] um, **[dict get $st area] um²**;\
        [join [lmap {k v} [dict get $st devices] {string cat $v " " $k}] {, }]; [dict get $st units] MOS units and\
        [dict get $st dummies] dummies; the whole stage around it is the next section." "" {*}[signoffSection $so] ""
    set sst [dict get $so stage]
    lassign $sbbox stop sx1 sy1 sx2 sy2
    set sw [expr {$sx2-$sx1}]; set sh [expr {$sy2-$sy1}]
    set sl [dict get $sst res lvs counts]
    lappend L "## Layout and sign-off (the whole stage)" "" "!\[stage layout\]($pics/stage_layout.png)" "" \
        "The stage `$stop` as signed off (`[prawn::opamplayout::relPath [dict get $sst gds]]`, KLayout render with the kit's layer\
        properties): [format %.1f $sw] x [format %.1f $sh] um, **[format %.0f [expr {$sw*$sh}]] um²**;\
        [join [lmap {k v} $sl {string cat $v " " $k}] {, }] as the kit's LVS extracts them (unit capacitors and multi-finger\
        devices counted once each). The op-amp of the section above sits at the top, the capacitor array under it, the switches, the two\
        comparators and the decision logic at the bottom inside the sub-ADC's own rings." "" {*}[stageSection $sst] ""
    lappend L "## Power and figure of merit" ""
    if {[dict exists $fg fom]} {
        lappend L "The stage draws [format %.4g [lindex [dict get $fg power] 0]] mW at $typ: P/fs = [format %.4g [lindex [dict get $fg pfs] 0]] pJ\
            against (P/fs)min = 4kT·SNR = [format %.4g [lindex [dict get $fg pfsmin] 0]] pJ (the paper's eq. (7), SNR\
            [format %.4g [lindex [dict get $fg snr] 0]] dB from the noise row): [format %.4g [lindex [dict get $fg ratio] 0]] times the bound,\
            where the paper places op-amp based designs at about 300 times (sec. 4). The converter it projects:\
            SNDR [format %.4g [lindex [dict get $fg sndr_conv] 0]] dB, ENOB [format %.4g [lindex [dict get $fg enob] 0]],\
            [format %.4g [lindex [dict get $fg ptot] 0]] mW, FOM [format %.4g [lindex [dict get $fg fom] 0]] fJ/conversion-step." "" \
            "!\[fom\]($pics/fom.png)" "" [dict get $captions fom] "" \
            "Published pipelined ADCs, only as B. Murmann, \"Trends in Low-Power, Digitally Assisted A/D Conversion\"\
            (invited paper, manuscript received March 4, 2010; `shared/refs/001_721077ae6924cfe4.txt`) states them:" "" {*}[survey $t $fg]
    } else {
        lappend L "The check ran no FFT at the typical corner: no power, P/fs or FOM."
    }
    join $L \n
}

# bin/prawn datasheet TARGET ?-check DIR? ?-signoff DIR? ?-out FILE?
# ?-design DIR?: the datasheet of the check in -check (default
# build/check/<target>) and the sign-off in -signoff (default
# build/signoff/<target>), written to -out (default
# datasheet/<target>.md) with its PNGs in the folder beside it named as
# the file (datasheet/<target>/). The design is the one the check ran on
# (its decks' includes) unless -design names one. Everything is checked
# before anything is written; the files are written under temporary
# names and moved into place only when the datasheet has been read back
# and found equal to check.json. Returns the path written.
proc prawn::datasheet::run {target args} {
    set o [dict merge {-check {} -signoff {} -out {} -design {}} $args]
    set t0 [clock milliseconds]
    set t [prawn::size::readTarget $target]
    set name [dict get $t name]
    set checkdir [expr {[dict get $o -check] ne "" ? [dict get $o -check] : [prawn::util::build check $name]}]
    if {[file isfile $checkdir]} { set checkdir [file dirname $checkdir] }
    set checkdir [file normalize $checkdir]
    set j [readCheck $checkdir]
    if {[dict get $j target] ne $name} { prawn::util::fail "check.json in $checkdir is of target [dict get $j target], not $name" }
    set typ [typLabel $t]
    if {![dict exists $j figures $typ]} { prawn::util::fail "check.json in $checkdir has no figures at the typical corner $typ" }
    set so [readSignoff [expr {[dict get $o -signoff] ne "" ? [dict get $o -signoff] : [prawn::util::build signoff $name]}]]
    lassign [designOf $checkdir $t] design ext
    if {[dict get $o -design] ne ""} { set design [file normalize [dict get $o -design]] }
    if {$design eq "" || ![file exists [file join $design opamp.sp]]} {
        prawn::util::fail "no design folder for the check in $checkdir (its typical ac deck names none; give -design)"
    }
    if {$ext ne "" && ![file exists [file join $ext opamp.sp]]} { set ext "" }
    set out [dict get $o -out]
    if {$out eq ""} { set out [prawn::util::root datasheet $name.md] }
    set out [file normalize $out]
    set pics [file rootname [file tail $out]]
    set picdir [file join [file dirname $out] $pics]
    set work [prawn::util::build datasheet $name]
    file delete -force $work
    file mkdir $work
    set newmd $out.new[pid]; set newpics $picdir.new[pid]; set oldpics $picdir.old[pid]
    try {
        set devsec [deviceSection $design]
        set runs [runBenches $t $design $ext [file join $work runs]]
        reproduced $j $t $runs
        set plotdir [file join $work plots]
        file mkdir $plotdir
        set captions [plots $j $t $checkdir $runs $plotdir]
        set bbox [layoutPicture [dict get $so gds] [file join $plotdir layout.png] [file join $work layout]]
        set sbbox [layoutPicture [dict get $so stage gds] [file join $plotdir stage_layout.png] [file join $work stage_layout]]
        set secs [expr {([clock milliseconds]-$t0)/1000.0}]
        set md [text $t $j $so $design $ext $captions $pics $devsec $bbox $sbbox $secs]
        set bad [verify $md $j $t]
        if {[llength $bad]} { error "datasheet differs from check.json: [join $bad {; }]" }
        file mkdir $newpics
        foreach p [glob -directory $plotdir *.png] { file copy $p $newpics }
        file mkdir [file dirname $out]
        prawn::util::writeAtomic $newmd "$md\n"
        if {[file exists $picdir]} { file rename $picdir $oldpics }
        file rename $newpics $picdir
        file rename -force $newmd $out
        file delete -force $oldpics
    } on error {msg eo} {
        file delete -force $newmd $newpics
        if {[file exists $oldpics] && ![file exists $picdir]} { file rename $oldpics $picdir }
        return -options $eo $msg
    }
    puts "written: $out and [llength [glob -directory $picdir *.png]] plots in $picdir ([format %.0f [expr {([clock milliseconds]-$t0)/1000.0}]] s)"
    return $out
}

# bin/prawn datasheet TARGET -verify 1: an existing datasheet against its
# check.json; returns the differences (one line each).
proc prawn::datasheet::check {target args} {
    set o [dict merge {-check {} -out {}} $args]
    set t [prawn::size::readTarget $target]
    set name [dict get $t name]
    set checkdir [expr {[dict get $o -check] ne "" ? [dict get $o -check] : [prawn::util::build check $name]}]
    set j [readCheck $checkdir]
    set out [expr {[dict get $o -out] ne "" ? [dict get $o -out] : [prawn::util::root datasheet $name.md]}]
    if {![file isfile $out]} { prawn::util::fail "no datasheet at $out" }
    verify [prawn::util::slurp $out] $j $t
}
