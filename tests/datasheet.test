# The datasheet PRAWN generates (prawn datasheet, issue 14): written from
# one check's check.json and one sign-off, its PNGs made, every figure of
# its spec table equal to check.json's, planted changes to either caught,
# bad input refused in one line with nothing half-written.
#
# Inputs (tests/cases/datasheet/): a short check of a nearly final design
# (check.json: its rows, the typical corner's figures and every seed's,
# seed_figures; the check's own FFT and spur records at typical and of the
# spur's worst seed), that design (opamp.sp, mdac.sp, stage.sp), and a
# sign-off's results: the op-amp's (signoff.tcl, a three-rule DRC report)
# and the whole stage's (stage_signoff.tcl, a real one with its ring,
# device and shield lists cut to three, and a two-rule DRC report); the
# GDS files and the stage's floor-plan map are small ones drawn here. One generation (the op-amp's AC and settle
# benches and the stage's residue bench at typical, about 80 CPU s) is
# shared by the tests.
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require fileutil
package require json
package require math::statistics

set target [file join $::prawnroot targets adc10b20m.tcl]
set t [prawn::size::readTarget $target]
set cases [file join $::prawnroot tests cases datasheet]
set checkDir [file join $cases check adc10b20m]
set design [file join $cases design]
set work [file join $::env(PRAWN_BUILD) ds]
# 12 residue inputs instead of 24: the residue bench is the generation's
# longest run (one stage period per input)
set prawn::stage::residuePoints 12

# A sign-off folder: the committed result, a DRC report and a GDS of
# cell opamp drawn by KLayout (two Metal1 boxes, 20 x 60 um).
proc signoffDir {dir} {
    file mkdir [file join $dir layout] [file join $dir drc]
    file copy -force [file join $::cases signoff.tcl] [file join $dir signoff.tcl]
    # a kit DRC report of three rules and no markers, in the form
    # run_drc.py writes (a DRC result is a build product: written here)
    set cats [join [lmap {n d} {NW.b {5.1.NW.b : Min. NWell space or notch (same net)} M1.b {Min. Metal1 space} MIM.e {Min. TopMetal1 space to MIM}} {
        string cat "  <category>\n   <name>$n</name>\n   <description>$d</description>\n   <categories>\n   </categories>\n  </category>"
    }] \n]
    fileutil::writeFile [file join $dir drc opamp_opamp_full.lyrdb] "<?xml version='1.0' encoding='utf-8'?>
<report-database>
 <description>A kit DRC report of three rules and no markers (tests/datasheet.test)</description>
 <top-cell>opamp</top-cell>
 <categories>
$cats
 </categories>
 <cells>
  <cell>
   <name>opamp</name>
  </cell>
 </cells>
 <items>
 </items>
</report-database>
"
    set py [file join $dir gds.py]
    fileutil::writeFile $py "import klayout.db as db
ly = db.Layout(); ly.dbu = 0.001
c = ly.create_cell('opamp'); m1 = ly.layer(8, 0)
c.shapes(m1).insert(db.DBox(0, 0, 20, 10)); c.shapes(m1).insert(db.DBox(0, 50, 20, 60))
ly.write('[file join $dir layout opamp.gds]')
"
    exec [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}] $py
    stageDir $dir
    return $dir
}

# The whole stage's part of a sign-off folder: its result, a DRC report
# of two rules, a GDS of cell stage (Metal1 boxes spanning 40 x 100 um:
# 4000 um² by hand) and a map of two cells.
proc stageDir {dir} {
    file mkdir [file join $dir stage layout] [file join $dir stage drc]
    file copy -force [file join $::cases stage_signoff.tcl] [file join $dir stage_signoff.tcl]
    fileutil::writeFile [file join $dir stage drc stage_stage_full.lyrdb] "<?xml version='1.0' encoding='utf-8'?>
<report-database>
 <categories>
  <category>
   <name>M1.b</name>
  </category>
  <category>
   <name>MIM.e</name>
  </category>
 </categories>
 <items>
 </items>
</report-database>
"
    fileutil::writeFile [file join $dir stage layout stage.map] {bbox {0 0 40 100} cells {opamp {bbox {0 60 40 100} orient N row 1} caparray {bbox {5 0 35 50} orient FN row 0}}}
    set py [file join $dir stage gds.py]
    fileutil::writeFile $py "import klayout.db as db
ly = db.Layout(); ly.dbu = 0.001
c = ly.create_cell('stage'); m1 = ly.layer(8, 0)
c.shapes(m1).insert(db.DBox(0, 0, 40, 10)); c.shapes(m1).insert(db.DBox(0, 90, 40, 100))
ly.write('[file join $dir stage layout stage.gds]')
"
    exec [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}] $py
}
set so [signoffDir [file join $work so]]
set out [file join $work out adc10b20m.md]
set pngs {bode.png fft.png fom.png layout.png mc_gain.png mc_gain_opamp.png mc_offset.png residue.png settle.png spur.png stage_layout.png}

# the one generation the tests share
set genTime [time {set genErr [catch {prawn::datasheet::run $target -check $checkDir -signoff $so -out $out -design $design} genMsg]}]
puts "datasheet generation: [expr {[lindex $genTime 0]/1e6}] s"
set j [prawn::datasheet::readCheck $checkDir]

# bin/prawn datasheet ARGS: {exit-code output}
proc cli {args} {
    set rc [catch {exec [info nameofexecutable] [file join $::prawnroot bin prawn] datasheet {*}$args 2>@1} o]
    # exec's own note on a non-zero exit is not the command's output
    list $rc [regsub {\nchild process exited abnormally$} $o {}]
}

test datasheet-feature-1 {the generator writes the datasheet and every PNG beside it, each a PNG image} -body {
    set dir [file join [file dirname $out] adc10b20m]
    set ok {}
    foreach p [lsort [glob -directory $dir -tails *]] {
        set f [open [file join $dir $p] rb]; set head [read $f 8]; close $f
        lappend ok [expr {$head eq "\x89PNG\r\n\x1a\n" && [file size [file join $dir $p]] > 5000}]
    }
    set md [fileutil::cat $out]
    # every picture the text shows is there
    set shown [lsort [lmap {- p} [regexp -all -inline {!\[[^\]]*\]\(adc10b20m/([^)]+)\)} $md] {set p}]]
    list $genErr [lsort [glob -directory $dir -tails *]] [lsort -unique $ok] [expr {$shown eq $pngs}] \
        [llength [glob -nocomplain -directory [file dirname $out] *.new* *.old*]]
} -result [list 0 $pngs 1 1 0]

test datasheet-feature-2 {every figure of the spec table equals check.json's (read back here, independently of verify), every line of check.json is in it} -body {
    set rows {}
    foreach tab [prawn::datasheet::tables [fileutil::cat $out]] {
        lassign $tab h body
        if {[lrange $h 0 1] eq {row corner}} { foreach c $body { dict set rows [list [lindex $c 0] [lindex $c 1]] $c } }
    }
    set bad {}; set n 0
    foreach r [dict get $j rows] {
        set lab [dict get $r corner]
        set ext [regsub { extracted$} $lab {} base]
        if {![dict exists $rows [list [dict get $r row] $base]]} { lappend bad "missing $lab"; continue }
        set c [dict get $rows [list [dict get $r row] $base]]
        # by hand: the unit's scale (mV 1e-3, MHz 1e6, % 1e-2, uA 1e-6, V/us 1e6), four digits
        set s [dict get {mV 1e-3 MHz 1e6 % 1e-2 uA 1e-6 V/us 1e6 dB 1 deg 1 LSB 1 Vpp 1 dBFS 1} [dict get $r unit]]
        set want [lmap k {measured margin} {expr {[dict get $r $k] eq "" ? "no result" : [format %.4g [expr {[dict get $r $k]/$s}]]}}]
        set got [expr {$ext ? [lrange $c 7 8] : [lrange $c 5 6]}]
        if {$got ne $want} { lappend bad "$lab: $got, check.json $want" }
        if {[string trimleft [lindex $c 3] <>=] ne [format %.4g [expr {[dict get $r limit]/$s}]]} { lappend bad "$lab: limit [lindex $c 3]" }
        incr n
    }
    list $bad $n [llength [dict get $j rows]] [prawn::datasheet::verify [fileutil::cat $out] $j $t]
} -result [list {} 90 90 {}]

# A copy of check.json with one line's measured figure changed.
proc plantedCheck {row corner value} {
    set r [prawn::datasheet::readCheck $::checkDir]
    set rows [lmap x [dict get $r rows] {
        if {[dict get $x row] eq $row && [dict get $x corner] eq $corner} { dict set x measured $value }
        set x
    }]
    dict set r rows $rows
    return $r
}

test datasheet-fault-1 {planted: a check.json whose phase margin at ss/bcs/27C/1.08V reads 70.5 deg after the datasheet was written: that line, and only it, differs} -body {
    prawn::datasheet::verify [fileutil::cat $out] [plantedCheck phase_margin ss/bcs/27C/1.08V 70.5] $t
} -result {{phase_margin ss/bcs/27C/1.08V: measured 71.54 in the datasheet, 70.5 in check.json}}

test datasheet-fault-2 {planted: the datasheet edited (a GBW figure, a line removed, the FOM): each caught by the command's -verify, exit 1} -body {
    set md [fileutil::cat $out]
    set res {}
    foreach {from to} [list "| gbw | ss/wcs/125C/1.32V | 150 | >=150 | MHz | 172 |" "| gbw | ss/wcs/125C/1.32V | 150 | >=150 | MHz | 173 |" \
        "| kickback | tt/typ/27C/1.20V | - | <=0.24 | mV | 0.0005 | 0.2395 | - | - | schematic pass |\n" "" \
        "| fom | projected converter FOM = P/(fs 2^ENOB) | 78.51 | fJ |" "| fom | projected converter FOM = P/(fs 2^ENOB) | 70.8 | fJ |"] {
        if {[string first $from $md] < 0} { error "planted fault: '$from' not in the datasheet" }
        set f [file join $work edited.md]
        fileutil::writeFile $f [string map [list $from $to] $md]
        lassign [cli $target -check $checkDir -out $f -verify 1] rc o
        lappend res $rc [lsearch -all -inline [split $o \n] differs:*]
    }
    lassign [cli $target -check $checkDir -out $out -verify 1] rc o
    lappend res $rc $o
} -result [list 1 {{differs: gbw ss/wcs/125C/1.32V: measured 173 in the datasheet, 172 in check.json}} \
    1 {{differs: kickback tt/typ/27C/1.20V: a line of check.json missing from the spec table}} \
    1 {{differs: figure fom: datasheet 70.8 fJ, check.json 78.51 fJ}} \
    0 {the datasheet holds check.json's figures}]

test datasheet-feature-3 {the benches run again must give back the check's typical figures: a run whose GBW differs by 1e-4 is refused as another design} -body {
    set d [file join $::env(PRAWN_BUILD) datasheet adc10b20m runs]
    set ok [catch {prawn::datasheet::reproduced $j $t [list ac [file join $d ac] settle [file join $d settle]]} m]
    set a [file join $work planted ac]
    file mkdir $a
    set r [prawn::bench::readResults [file join $d ac]]
    fileutil::writeFile [file join $a res.txt] [join [lmap {k v} [dict replace $r gbw [expr {[dict get $r gbw]*1.0001}]] {list $k $v}] \n]\n
    set bad [catch {prawn::datasheet::reproduced $j $t [list ac $a]} m2]
    list $ok $bad [regexp {^the design the datasheet ran .* is not the one check.json measured: gbw at tt/typ/27C/1.20V} $m2]
} -result {0 1 1}

test datasheet-feature-4 {Monte Carlo: check.json's seed_figures give back its mean and sigma rows (by hand: mean and sample sigma of the seeds); jsonTable writes them, readers of figures alone unchanged} -body {
    set ge [prawn::datasheet::seedValues $j gain_error_stage_signed]
    set offs [prawn::datasheet::seedValues $j offsets]
    set row {{lab} {
        foreach r [dict get $::j rows] { if {[dict get $r corner] eq $lab} { return [dict get $r measured] } }
    }}
    set got [list [llength $ge] [llength $offs] \
        [expr {abs(abs([math::statistics::mean $ge]) - [apply $row "tt/typ/27C/1.20V/mc10 stage |mean|"]) < 1e-12}] \
        [expr {abs([math::statistics::stdev $ge] - [apply $row "tt/typ/27C/1.20V/mc10 stage sigma"]) < 1e-12}] \
        [expr {abs([math::statistics::stdev $offs] - [apply $row "tt/typ/27C/1.20V/mc10 sigma (2 comparators)"]) < 1e-12}]]
    # the writer: one seed, a value missing (null), a list
    package require json::write
    set text [prawn::check::jsonTable $t short {} {0 0} {} 1.0 {tt/typ/27C/1.20V {gbw 0.25}} {tt/typ/27C/1.20V/mc1 {offsets {0.01 -0.02} spur Inf}}]
    set back [json::json2dict $text]
    lappend got [dict get $back figures] [dict get $back seed_figures]
} -result {10 20 1 1 1 {tt/typ/27C/1.20V {gbw 0.25}} {tt/typ/27C/1.20V/mc1 {offsets {0.01 -0.02} spur null}}}

test datasheet-feature-5 {extracted lines: each joins its schematic line of the same row and corner, its figure and margin in the extracted columns; an edited extracted figure and a missing extracted line are named} -body {
    # the check's typical phase margin and GBW with extracted lines beside
    # them (the figures of the suite's extracted op-amp, by hand: margins
    # 71.63 - 60 and 224.9 - 150 MHz)
    set x $j
    dict lappend x rows [dict create row phase_margin corner "tt/typ/27C/1.20V extracted" measured 71.63 limit 60 sense min brief 60 unit deg margin 11.63 pass true unmet false] \
        [dict create row gbw corner "tt/typ/27C/1.20V extracted" measured 224.9e6 limit 150e6 sense min brief 150e6 unit MHz margin 74.9e6 pass true unmet false]
    set text [join [prawn::datasheet::specTable $x] \n]
    set pm [lsearch -inline [split $text \n] "| phase_margin | tt/typ/27C/1.20V |*"]
    set edited [string map {"| 71.63 | 11.63 |" "| 71.3 | 11.63 |"} $text]
    set dropped [string map {"| 224.9 | 74.9 |" "| - | - |"} $text]
    list $pm [prawn::datasheet::verify $text $x $t] [prawn::datasheet::verify $edited $x $t] [prawn::datasheet::verify $dropped $x $t]
} -result {{| phase_margin | tt/typ/27C/1.20V | 60 | >=60 | deg | 76.65 | 16.65 | 71.63 | 11.63 | schematic pass, extracted pass |} {} {{phase_margin tt/typ/27C/1.20V extracted: measured 71.3 in the datasheet, 71.63 in check.json}} {{gbw tt/typ/27C/1.20V extracted: a line of check.json, not in the datasheet}}}

test datasheet-feature-6 {the whole stage's section: its picture, the area of the GDS drawn here (40 x 100 um = 4000 um² by hand), every count of stage_signoff.tcl and the map's cells as the fixture holds them} -body {
    set md [fileutil::cat $out]
    set sec [string range $md [string first "## Layout and sign-off (the whole stage)" $md] [string first "## Power and figure of merit" $md]]
    set r [fileutil::cat [file join $cases stage_signoff.tcl]]
    set rows {}
    foreach tab [prawn::datasheet::tables $sec] {
        lassign $tab h body
        foreach c $body { dict set rows [lindex $c 0] [lrange $c 1 end] }
    }
    set lvs [dict get $rows "kit LVS against the CDL of stage.sp (with mdac.sp, opamp.sp)"]
    set want [join [lmap {k v} [dict get $r lvs counts] {string cat $v " " $k}] ", "]
    list [regexp {!\[stage layout\]\(adc10b20m/stage_layout.png\)} $sec] [regexp {40\.0 x 100\.0 um, \*\*4000 um²\*\*} $sec] \
        [lindex $lvs 0] [string match "devices: $want;*" [lindex $lvs 1]] \
        [dict get $rows "kit DRC, full deck (main + maximal + antenna), no density"] \
        [expr {[dict get $rows "pins of the extracted stage against the schematic's"] eq [list pass "[llength [dict get $r pins layout]] pins in the layout, [llength [dict get $r pins schematic]] in the schematic"]}] \
        [expr {[lindex [dict get $rows "guard rings (closed, contacts, Metal1, well; every MOS in one)"] 1] eq "[llength [dict get $r ring rings]] rings"}] \
        [expr {[lindex [dict get $rows "the capacitor array's dummy ring"] 1] eq "[dict get $r capring units] units: [dict get $r capring active] active, [dict get $r capring dummies] dummies"}] \
        [dict get $rows caparray] [lindex [dict get $rows verdict] 0]
} -result [list 1 1 match 1 {clean {0 markers over 2 rules checked; per rule: none}} 1 1 1 {0 FN {5.0, 0.0} {30.0 x 50.0}} **PASS**]

test datasheet-fault-3 {planted: a stage result whose LVS did not match and whose layout lost a pin: the section says NO MATCH, FAIL and the pin counts} -body {
    set st [prawn::datasheet::readSignoff $so]
    set r [dict get $st stage res]
    dict set r lvs match 0
    dict set r pins layout [lrange [dict get $r pins layout] 1 end]
    dict set r pass 0
    dict set r failures {{LVS: no match}}
    dict set st stage res $r
    set sec [join [prawn::datasheet::stageSection [dict get $st stage]] \n]
    list [regexp {\| kit LVS against the CDL of stage.sp \(with mdac.sp, opamp.sp\) \| \*\*NO MATCH\*\* \|} $sec] \
        [regexp {\| pins of the extracted stage against the schematic's \| \*\*FAIL\*\* \| 25 pins in the layout, 26 in the schematic \|} $sec] \
        [regexp {\| verdict \| \*\*FAIL\*\* \| LVS: no match \|} $sec]
} -result {1 1 1}

test datasheet-input-1 {bad input: no check.json, an unknown target, a check of another target, a sign-off without its GDS, without the stage's result, without the stage's GDS: one line, exit 1, nothing written} -body {
    set o2 [file join $work bad adc10b20m.md]
    set res {}
    lappend res [cli $target -check [file join $work nowhere] -signoff $so -out $o2]
    lappend res [cli [file join $work nosuch.tcl] -check $checkDir -signoff $so -out $o2]
    set other [file join $work other]
    file mkdir $other
    fileutil::writeFile [file join $other check.json] [string map {{"target":"adc10b20m"} {"target":"adc12b10m"}} [fileutil::cat [file join $checkDir check.json]]]
    lappend res [cli $target -check $other -signoff $so -out $o2]
    set noGds [file join $work nogds]
    file mkdir $noGds
    file copy -force [file join $cases signoff.tcl] $noGds
    lappend res [cli $target -check $checkDir -signoff $noGds -out $o2]
    # the op-amp's sign-off alone (a folder of before the stage was laid out)
    set noStage [file join $work nostage]
    file delete -force $noStage
    file copy $so $noStage
    file delete [file join $noStage stage_signoff.tcl]
    lappend res [cli $target -check $checkDir -signoff $noStage -out $o2]
    file delete -force [file join $noStage stage layout stage.gds]
    fileutil::writeFile [file join $noStage stage_signoff.tcl] [fileutil::cat [file join $cases stage_signoff.tcl]]
    lappend res [cli $target -check $checkDir -signoff $noStage -out $o2]
    # each a single line
    lappend res [lsort -unique [lmap r [lrange $res 0 end] {llength [split [lindex $r 1] \n]}]] [file exists [file dirname $o2]]
    set res
} -match glob -result [list {1 {prawn: no check.json at */nowhere/check.json (run prawn check first)}} {1 {prawn: target file not found: */nosuch.tcl}} \
    {1 {prawn: check.json in */other is of target adc12b10m, not adc10b20m}} \
    {1 {prawn: the sign-off at */nogds has no layout/opamp.gds}} \
    {1 {prawn: the sign-off at */nostage has no stage_signoff.tcl (the whole stage's sign-off)}} \
    {1 {prawn: the sign-off at */nostage has no stage/layout/stage.gds}} 1 0]

test datasheet-input-2 {a failure after the benches (here the layout picture) leaves the datasheet and PNGs written before exactly as they were, and no temporary file} -body {
    set md [fileutil::cat $out]
    set pics [file join [file dirname $out] adc10b20m]
    set sizes [lmap p $pngs {file size [file join $pics $p]}]
    # the benches' runs of the shared generation stand in for new ones
    set runs [list residue [file join $::env(PRAWN_BUILD) datasheet adc10b20m runs residue] \
        settle [file join $::env(PRAWN_BUILD) datasheet adc10b20m runs settle] ac [file join $::env(PRAWN_BUILD) datasheet adc10b20m runs ac]]
    file copy -force [file join $::env(PRAWN_BUILD) datasheet adc10b20m runs] [file join $work runs]
    rename prawn::datasheet::runBenches keepRun
    rename prawn::datasheet::layoutPicture keepPic
    proc prawn::datasheet::runBenches {args} [list string map [list [file join $::env(PRAWN_BUILD) datasheet adc10b20m runs] [file join $work runs]] $runs]
    proc prawn::datasheet::layoutPicture {args} { prawn::util::fail "planted: no picture" }
    try {
        set rc [catch {prawn::datasheet::run $target -check $checkDir -signoff $so -out $out -design $design} m]
    } finally {
        rename prawn::datasheet::runBenches {}; rename prawn::datasheet::layoutPicture {}
        rename keepRun prawn::datasheet::runBenches; rename keepPic prawn::datasheet::layoutPicture
    }
    list $rc $m [expr {[fileutil::cat $out] eq $md}] [expr {[lmap p $pngs {file size [file join $pics $p]}] eq $sizes}] \
        [glob -nocomplain -directory [file dirname $out] *.new* *.old*]
} -result {1 {planted: no picture} 1 1 {}}

cleanupTests
