# Parasitic extraction (prawn::extract) on the project's own test layouts:
# the sign-off test cell (tests/cases/sotest.tcl, schematic sotest.sp: a
# differential pair on a four-finger tail, PMOS current-source loads, one
# MIM cap) and the layout demo (tests/cases/layout_demo.tcl: dummies, an
# rppd, a MIM pair). kpex 2.5D in CC mode (the design-folder run) and in
# RC mode, Magic's flat extraction for the cross-check, ngspice on the
# extracted netlists against the schematic. Planted faults: a netlist
# whose pins are swapped, one missing a device, a layout whose tail has
# half its fingers, kpex's log with an error, kpex not installed.
# Time: 57 s on 2 cores (taskset -c 0,1; kpex runs: sotest CC 11 s, RC
# 16 s, the tail fault, the demo CC; Magic and ngspice under 1 s each).
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require fileutil

set dir [file join $::env(PRAWN_BUILD) extract]
set sotcl [file join $::prawnroot tests cases sotest.tcl]
set sosp [file join $::prawnroot tests cases sotest.sp]
file mkdir $dir

# A design folder in the form of the sized design's (a file per concern,
# the block's subckt beside another, a file that instantiates it): amp.sp
# holds sotest (from sotest.sp) and rload, an rppd load of about 20 kOhm
# (260 Ohm/sq x 77 sq, cornerRES.lib res_typ); wrap.sp instantiates both,
# as stage.sp does the op-amp.
set design [file join $dir design]
file mkdir $design
fileutil::writeFile [file join $design amp.sp] "[fileutil::cat $sosp]\n.subckt rload a b body\nxr a b body rppd w=0.5u l=38.5u\n.ends rload\n"
fileutil::writeFile [file join $design wrap.sp] [join {
    "* the block in its surroundings, as the stage holds the op-amp"
    ".subckt wrap vdd vss inp inn outp outn vbn vbp vcm"
    "xa vdd vss inp inn outp outn vbn vbp sotest"
    "xlp outp vcm vss rload"
    "xln outn vcm vss rload"
    ".ends wrap"} \n]\n

# The layout, its CDL; the design folder with the extracted sotest (CC),
# whose work folder keeps the extraction; RC by pex itself.
set t0 [clock milliseconds]
set gds [prawn::signoff::generate $sotcl [file join $dir clean]]
set cdl [prawn::signoff::cdl [list $sosp] sotest [file join $dir sotest.cdl]]
set out [file join $dir design-pex]
set tcc [clock milliseconds]
prawn::extract::designFolder $design $gds sotest $out
set tcc [expr {([clock milliseconds]-$tcc)/1000.0}]
set cc [file join $out.work sotest_pex.sp]
set lastCC $prawn::extract::last
set rc [prawn::extract::pex $gds $cdl sotest [file join $dir rc] -mode RC]
set lastRC $prawn::extract::last
puts [format "extract.test: design folder (kpex CC) %.1f s: %s; kpex RC %.1f s: %s" $tcc \
    [dict filter $lastCC key fingers devices r c] [dict get $lastRC seconds] [dict filter $lastRC key fingers devices r c]]

# Every node name of a netlist's element lines.
proc nodeNames {file} {
    set out {}
    foreach l [prawn::spice::lines [fileutil::cat $file]] {
        set w [prawn::extract::words $l]
        switch -glob -- [string tolower [lindex $w 0]] {
            x* { lappend out {*}[lrange $w 1 end-[expr {[llength [lsearch -all $w *=*]] + 1}]] }
            r* - c* { lappend out {*}[lrange $w 1 2] }
        }
    }
    lsort -unique $out
}

# --- the replacement as written ----------------------------------------

# By hand from tests/cases/extract_raw.sp (its header says what each line
# plants): pins in the order given; \$5 becomes n5 and OUT's pieces
# out__...; X$1 and X$2 one device of 2 fingers, W 2 um, X$2's source
# (OUT) counted as drain: as 3.4e-13 + 3.4e-13, ad 1.9e-13 + 1.9e-13,
# ps 2.68 + 2.68 um, pd 1.38 + 1.38 um; the dummy kept as it is; the
# diode kept as it is (five raw devices, four written); the trailing R
# dropped, the zero R written 1 mOhm; the two OUT-IN caps one of 0.3 fF.
test extract-write-1 {kpex's constructs made ngspice's: schematic pin order, clean node names, fingers merged, trailing R, zero R, parallel C} -body {
    set raw [prawn::extract::read [file join $::prawnroot tests cases extract_raw.sp] raw]
    set f [file join $::dir raw.sp]
    set n [prawn::extract::writeReplacement $raw raw {vdd vss in out} $f {{a header}}]
    list $n [fileutil::cat $f]
} -result {{fingers 5 devices 4 r 2 c 2 named 0} {* a header
.subckt raw vdd vss in out
x1 out in n5 vss sg13_lv_nmos w=2e-06 l=1.3e-07 ng=2 as=6.8e-13 ad=3.8e-13 ps=5.36e-06 pd=2.76e-06
x2 n5 vdd vss vss sg13_lv_nmos w=2e-06 l=1.3e-07 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
x3 vss vss vss vss sg13_lv_nmos w=1e-06 l=1.3e-07
x4 vss in dantenna w=7.8e-07 l=7.8e-07 m=1
r1 out out__n0_metal1 12.5
r2 out__n0_metal1 out__p0_nsd 0.001
c1 in out 3e-16
c2 n5 vss 3e-16
.ends raw
}}

test extract-write-2 {an element the benches do not take, a value that is no number, a missing subckt: one-line errors} -body {
    set r {}; set msgs {}
    foreach text [list ".subckt a x y\nQ1 x y 0 npn13G2\n.ends a\n" ".subckt a x y\nX1 x y 0 0 sg13_lv_nmos w=1u l=abc\n.ends a\n" \
        ".subckt b x y\n.ends b\n"] {
        lappend r [catch {prawn::extract::readText $text a t} e] [lindex $::errorCode 1] [llength [split $e \n]]
        lappend msgs $e
    }
    list $r [regexp {element PRAWN's benches do not take} [lindex $msgs 0]] [regexp {l=abc is not a number} [lindex $msgs 1]] \
        [regexp {no subckt 'a'} [lindex $msgs 2]]
} -result {{1 USER 1 1 USER 1 1 USER 1} 1 1 1}

# --- kpex on the test cell ---------------------------------------------

# By hand from sotest.sp: NMOS 2 + 2 + 4 fingers of 2 um (W 16 um), PMOS
# 2 + 2 (W 8 um), one 5 x 5 um MIM (25 um2). Each device's fingers share
# their nodes, so the CC netlist holds 5 MOS (merged) and the cap.
test extract-pex-1 {CC: subckt sotest with the schematic's pins in order; fingers, total W per model and the MIM as drawn; one MOS per schematic device} -body {
    set x [prawn::extract::read $cc sotest]
    set t [prawn::extract::tally [dict get $x devs] pex]
    list [dict get $x pins] [dict get $t sg13_lv_nmos count] [format %.3g [expr {[dict get $t sg13_lv_nmos size]*1e6}]] \
        [dict get $t sg13_lv_pmos count] [format %.3g [expr {[dict get $t sg13_lv_pmos size]*1e6}]] \
        [dict get $t cap_cmim count] [format %.3g [expr {[dict get $t cap_cmim size]*1e12}]] \
        [llength [dict get $x devs]] [llength [dict get $x rs]] [expr {[llength [dict get $x cs]] > 10}] \
        [prawn::extract::checkDevices [prawn::spice::flatten [prawn::spice::parse [list [fileutil::cat $::sosp]]] sotest] [dict get $x devs]]
} -result {{vdd vss inp inn outp outn vbn vbp} 8 16 4 8 1 25 6 0 1 {}}

# RC: the wires cut into pieces, so the fingers stay apart (their
# diffusions are different pieces); the same devices, hundreds of R.
test extract-pex-2 {RC: the same pins in order and devices; R elements; node names of letters, digits and underscores only, no trailing R} -body {
    set x [prawn::extract::read $rc sotest]
    set bad [lmap n [nodeNames $rc] {expr {[regexp {^[a-z0-9_]+$} $n] ? [continue] : $n}}]
    set trailing [regexp -line -nocase {^r\S*\s+\S+\s+\S+\s+\S+\s+r\s*$} [fileutil::cat $rc]]
    list [dict get $x pins] [prawn::extract::checkDevices [prawn::spice::flatten [prawn::spice::parse [list [fileutil::cat $::sosp]]] sotest] [dict get $x devs]] \
        [expr {[llength [dict get $x rs]] > 100}] $bad $trailing [dict get $::lastRC kpexLvs]
} -result {{vdd vss inp inn outp outn vbn vbp} {} 1 {} 0 {Netlists don't match}}

# --- ngspice on the extracted netlists --------------------------------

# The design folder's wrap (sotest with its rppd loads to vcm) biased so
# the outputs sit near mid-rail: vbn 0.45 V (tail), vbp 0.55 V (loads),
# inputs at 0.6 V with +-0.5 V AC. Three decks: the schematic design
# folder, the extracted one (CC) and the same wrap with the RC netlist.
proc bench {name files} {
    set d [file join $::dir sim $name]
    file mkdir $d
    set inc [join [lmap f $files {string cat ".include " $f}] \n]
    prawn::bench::writeDeck $d "" [join [list "* sotest in wrap: .op and .ac" \
        ".lib cornerMOSlv.lib mos_tt" ".lib cornerCAP.lib cap_typ" ".lib cornerRES.lib res_typ" $inc \
        "vdd vdd 0 1.2" "vbn vbn 0 0.45" "vbp vbp 0 0.55" "vcm vcm 0 0.6" \
        "vip inp 0 dc 0.6 ac 0.5" "vin inn 0 dc 0.6 ac -0.5" \
        "xw vdd 0 inp inn outp outn vbn vbp vcm wrap" \
        ".control" "op" "let vp = v(outp)" "let vn = v(outn)" "let id = -i(vdd)" \
        {echo "outp $&vp" > res.txt} {echo "outn $&vn" >> res.txt} {echo "idd $&id" >> res.txt} \
        "ac dec 50 1e3 1e11" "let g = db(v(outn))" "meas ac g0 find g at=1e3" "let g3 = g0 - 3" "meas ac f3 when g=g3" \
        {echo "g0 $&g0" >> res.txt} {echo "f3 $&f3" >> res.txt} "quit" ".endc" ".end"] \n]\n
    list $name $d run.sp
}
set rcfile [file join $dir sim amp_rc.sp]
file mkdir [file dirname $rcfile]
fileutil::writeFile $rcfile [prawn::extract::swapSubckt [fileutil::cat [file join $design amp.sp]] sotest [fileutil::cat $rc]]
set jobs [list [bench sch [list [file join $design amp.sp] [file join $design wrap.sp]]] \
    [bench cc [list [file join $out amp.sp] [file join $out wrap.sp]]] \
    [bench rc [list $rcfile [file join $design wrap.sp]]]]
set simFailed [prawn::sim::runJobs $jobs]
foreach k {sch cc rc} { set res($k) [prawn::bench::readResults [file join $dir sim $k]] }
puts "extract.test: schematic $res(sch)"
puts "extract.test: CC        $res(cc)"
puts "extract.test: RC        $res(rc)"

# Hand reasoning for the tolerances. CC adds only capacitors, open at DC;
# the MOS differ only in being merged fingers with the drawn diffusion
# areas (junction leakage, fA against tens of uA): the operating point
# within 1 mV and 0.5 %. RC adds the wires' resistance: the tail's 56 uA
# through some tens of ohms of VSS wiring and contacts (0.5 mV measured
# at the tail's sources) degenerates the tail, the outputs move a few mV
# with the stage's gain: within 5 mV and 1 %. Neither changes the gain at
# 1 kHz (no capacitor matters there) beyond 0.2 dB. The extracted wiring
# adds to OUTN's device capacitance (kpex: about 2.3 fF against a few fF
# of junctions and overlaps), so OUTN's -3 dB frequency must fall, but not
# below a third of the schematic's (that would take 2x the device C).
test extract-sim-1 {ngspice runs .op and .ac on the schematic, CC and RC netlists; the operating point within 1 mV / 0.5 % (CC) and 5 mV / 1 % (RC) of the schematic's} -body {
    set r {}
    foreach {k dv di} {cc 1e-3 0.005 rc 5e-3 0.01} {
        lappend r [expr {abs([dict get $res($k) outp] - [dict get $res(sch) outp]) < $dv}] \
            [expr {abs([dict get $res($k) outn] - [dict get $res(sch) outn]) < $dv}] \
            [expr {abs([dict get $res($k) idd]/[dict get $res(sch) idd] - 1) < $di}]
    }
    list $simFailed $r [expr {[dict get $res(sch) outp] > 0.3 && [dict get $res(sch) outp] < 0.9}]
} -result {{} {1 1 1 1 1 1} 1}

test extract-sim-2 {.ac: the gain at 1 kHz within 0.2 dB; OUTN's -3 dB frequency lower with the parasitics, above a third of the schematic's} -body {
    set r {}
    foreach k {cc rc} {
        set f [dict get $res($k) f3]; set f0 [dict get $res(sch) f3]
        lappend r [expr {abs([dict get $res($k) g0] - [dict get $res(sch) g0]) < 0.2}] [expr {$f < $f0 && $f > $f0/3}]
    }
    set r
} -result {1 1 1 1}

# --- the parasitic capacitance of a named net --------------------------

# VBP's Metal2, by hand from sotest.tcl: X1 0, X2 7.32 (pitch 0.88, ring
# 0.59 and 0.16), gate stubs at X1-0.44 and X2+0.44. The bar from -0.54 to
# 7.86 at y 9.3..9.6: 8.40 x 0.30 = 2.520 um2; two stubs 0.2 wide from
# the gate vias at y 8.22 up to the bar, 1.08 um each outside it: 0.432
# um2. Area 2.952 um2, perimeter 2 x (8.40 + 0.30) + 4 x 1.08 = 21.72 um.
# The kit's Metal2 caps (libs.tech/magic/ihp-sg13g2-extract.tech,
# defaultareacap and defaultperimeter to the substrate): 18.180 aF/um2
# and 34.798 aF/um: 53.7 + 755.8 aF = 0.81 fF. In kpex's RC netlist the
# port node VBP is the bar (its label's layer) and the pieces
# vbp__*_metal2 the rest. A factor 1.5 either way: the fringe to the
# substrate stands for the coupling to the neighbours (the VDD ring
# 0.6 um below, the Metal1 under the stubs). The whole net (gate poly and
# Metal1 inside the loads too) holds more than its Metal2.
test extract-cap-1 {net VBP: its Metal2 capacitance in the RC netlist within 1.5x of the hand estimate from its area (0.81 fF); the whole net's (CC) larger} -body {
    set hand [expr {2.952*18.180e-18 + 21.72*34.798e-18}]
    set m2 [prawn::extract::netCap $rc vbp {vbp vbp__*_metal2}]
    set all [prawn::extract::netCap $cc vbp]
    puts [format "extract.test: VBP Metal2 %.3f fF (hand %.3f fF), whole net %.3f fF" [expr {$m2*1e15}] [expr {$hand*1e15}] [expr {$all*1e15}]]
    list [expr {$m2 > $hand/1.5 && $m2 < 1.5*$hand}] [expr {$all > $m2}]
} -result {1 1}

# Planted: the net's own name must be matched whole (VBN is not VBP),
# and a net that does not exist has none.
test extract-cap-2 {netCap counts only the named net: a net absent from the netlist gives 0, VBN's differs from VBP's} -body {
    list [prawn::extract::netCap $cc nosuch] [expr {[prawn::extract::netCap $cc vbn] != [prawn::extract::netCap $cc vbp]}]
} -result {0.0 1}

# --- cross-check with Magic --------------------------------------------

# INP's gate stub runs beside OUTN's Metal2 wire 0.24 um away (sotest.tcl:
# stubs at X1+0.44 and X1, 0.2 wide), a same-layer sidewall coupling,
# where Magic 8.3.629 is known to be off by about 2x (signoff-notes items
# 14, 17). The ratio is reported; outside 0.5 to 3 one of the two
# extractions has lost the coupling or the net.
test extract-cross-1 {INP-OUTN coupling from kpex 2.5D and from Magic's flat extraction: both positive, side by side with their ratio} -body {
    set x [prawn::extract::crossCheck $gds $cdl sotest inp outn [file join $dir cross] -kpex $cc]
    puts [format "extract.test: INP-OUTN coupling: kpex 2.5D %.3f fF, Magic %.3f fF, Magic/kpex %.2f" \
        [expr {[dict get $x kpex]*1e15}] [expr {[dict get $x magic]*1e15}] [dict get $x ratio]]
    list [expr {[dict get $x kpex] > 0}] [expr {[dict get $x magic] > 0}] [expr {[dict get $x ratio] > 0.5 && [dict get $x ratio] < 3}]
} -result {1 1 1}

test extract-cross-2 {planted: a pair that does not couple gives 0 and no ratio; a bad option is a one-line error} -body {
    set x [prawn::extract::crossCheck $gds $cdl sotest inp nosuch [file join $dir cross2] -kpex $cc]
    list [dict get $x kpex] [dict get $x ratio] [catch {prawn::extract::crossCheck $gds $cdl sotest a b $dir -bad 1} e] $e
} -result {0.0 {} 1 {crossCheck: options are -kpex FILE, not '-bad 1'}}

# By hand from extract_raw.sp: the merged X$1/X$2 (drain OUT, gate IN,
# source n5: the schematic's Mxa has them with drain and source the
# other way round) takes xa; X$3 (n5 VDD VSS) matches both Mxb and Mxc
# of the schematic, so neither name is taken: x1 (the numbers count the
# devices left unnamed); the dummy matches only Mxd.xe, whose name has a
# dot (a device inside a subckt): x2; the diode (anode VSS, cathode IN)
# only Dxf (a CDL D element): xf. The planted faults: a key two
# schematic devices share, a dotted name.
test extract-names-1 {devices take the name of the one schematic device with their nets (drain and source either way), not a name two share or one with a dot} -body {
    set raw [prawn::extract::read [file join $::prawnroot tests cases extract_raw.sp] raw]
    set schem [prawn::extract::readText [join {
        ".subckt raw vdd vss in out"
        "Mxa n5 in out vss sg13_lv_nmos w=2u l=0.13u ng=2"
        "Mxb n5 vdd vss vss sg13_lv_nmos w=2u l=0.13u"
        "Mxc vss vdd n5 vss sg13_lv_nmos w=2u l=0.13u"
        "Mxd.xe vss vss vss vss sg13_lv_nmos w=1u l=0.13u"
        "Dxf vss in dantenna w=0.78u l=0.78u"
        ".ends raw"} \n] raw]
    set f [file join $::dir named.sp]
    set n [prawn::extract::writeReplacement $raw raw {vdd vss in out} $f {} [dict get $schem devs]]
    list [dict get $n named] [lmap l [prawn::spice::lines [fileutil::cat $f]] {expr {[string match x* $l] ? [lrange $l 0 4] : [continue]}}]
} -result {2 {{xa out in n5 vss} {x1 n5 vdd vss vss} {x2 vss vss vss vss} {xf vss in dantenna w=7.8e-07}}}

# By hand: kpex makes a pin of every labelled net; a labelled internal net
# of the schematic passes, a net the schematic does not have and a
# missing pin are named.
test extract-pins-2 {kpex's pins: the schematic's and its internal nets pass; a net the schematic lacks, and a pin kpex lacks, are named} -body {
    set schem [dict create pins {vdd vss in out} devs {{Mxa sg13_lv_nmos {n5 in out vss} {}}}]
    set ok [prawn::extract::rawPins $schem [dict create pins {OUT IN n5 VSS VDD}] raw]
    set bad [prawn::extract::rawPins $schem [dict create pins {OUT n5 n9 VSS VDD}] raw]
    list $ok $bad
} -result {{} {subckt raw as extracted lacks the schematic's pins in; has pins that are no net of the schematic: n9}}

# --- the checks, with planted faults ----------------------------------

test extract-pins-1 {planted: an extraction whose pins are swapped (outp, outn) or lack one is caught by the pin check} -body {
    set sch {vdd vss inp inn outp outn vbn vbp}
    set swapped [file join $::dir swapped.sp]
    fileutil::writeFile $swapped [string map {".subckt sotest vdd vss inp inn outp outn vbn vbp" ".subckt sotest vdd vss inp inn outn outp vbn vbp"} [fileutil::cat $cc]]
    set p [dict get [prawn::extract::read $swapped sotest] pins]
    list [prawn::extract::checkPins $sch [dict get [prawn::extract::read $cc sotest] pins] sotest] \
        [prawn::extract::checkPins $sch $p sotest] [prawn::extract::checkPins $sch [lrange $sch 0 end-1] sotest]
} -result {{} {pins of sotest in another order: schematic {vdd vss inp inn outp outn vbn vbp}, extracted {vdd vss inp inn outn outp vbn vbp}} {pins of sotest not the same: schematic {vdd vss inp inn outp outn vbn vbp}, extracted {vdd vss inp inn outp outn vbn}}}

# The tail (4 fingers of 2 um, gate vbn, merged into one line) taken out: NMOS 4
# fingers and 8 um where the schematic has 8 and 16 um.
test extract-devices-1 {planted: a netlist missing a device fails the device-count check, naming the model, both counts and widths} -body {
    set lines [split [fileutil::cat $cc] \n]
    set i [lsearch -all -regexp $lines {^x\d+ \S+ vbn \S+ vss sg13_lv_nmos}]
    if {[llength $i] != 1} { error "the tail is not one line of the CC netlist: $i" }
    set missing [file join $::dir missing.sp]
    fileutil::writeFile $missing [join [lreplace $lines $i $i] \n]
    set sch [prawn::spice::flatten [prawn::spice::parse [list [fileutil::cat $::sosp]]] sotest]
    prawn::extract::checkDevices $sch [dict get [prawn::extract::read $missing sotest] devs]
} -result {sg13_lv_nmos: 8 devices, size 16 um in the schematic; 4 devices, size 8 um extracted}

# The antenna diodes as the schematic's CDL writes them (D elements, w
# and l in microns) and as kpex writes them (X, metres, m): by hand, two
# of 0.78 x 0.78 um, 1.2168 um2; one left out, 0.6084 um2.
test extract-devices-3 {antenna diodes: kpex's form counts as the CDL's (count and area); planted: one diode missing is named with both counts and areas} -body {
    set sch [dict get [prawn::extract::readText [join {
        ".SUBCKT c a b vss"
        "Dxa vss a dantenna w=0.78u l=0.78u"
        "Dxb vss b dantenna w=0.78u l=0.78u"
        ".ENDS c"} \n] c] devs]
    set two [join {".SUBCKT c a b vss" "X$1 vss a dantenna w=7.8e-07 l=7.8e-07 m=1" "X$2 vss b dantenna w=7.8e-07 l=7.8e-07 m=1" ".ENDS c"} \n]
    set one [join [lreplace [split $two \n] 2 2] \n]
    list [prawn::extract::checkDevices $sch [dict get [prawn::extract::readText $two c] devs] kpex] \
        [prawn::extract::checkDevices $sch [dict get [prawn::extract::readText $one c] devs] kpex]
} -result {{} {dantenna: 2 devices, size 1.2168 um2 in the schematic; 1 devices, size 0.6084 um2 extracted}}

# The cell drawn with the tail at 2 of its 4 fingers (sotest.tcl fault
# tail): kpex extracts it, pex refuses it (by hand: NMOS 6 fingers, 12 um)
# and leaves no netlist.
test extract-devices-2 {planted: pex on the layout whose tail has half its fingers is a one-line error naming the counts, no netlist left} -body {
    set g [prawn::signoff::generate $::sotcl [file join $::dir tail] {fault tail}]
    set d [file join $::dir tail pex]
    list [catch {prawn::extract::pex $g $::cdl sotest $d} e] [lindex $::errorCode 1] [llength [split $e \n]] \
        [regexp {sg13_lv_nmos: 8 devices, size 16 um in the schematic; 6 devices, size 12 um extracted} $e] \
        [file exists [file join $d sotest_pex.sp]]
} -result {1 USER 1 1 0}

test extract-log-1 {planted: an ERROR line in kpex's log is its failure; its own LVS mismatch (fingers kept apart) is not} -body {
    set f [file join $::dir planted.log]
    fileutil::writeFile $f "2026-12-16 17:36:53 +0000: Memory Usage (404624K) : ERROR : Netlists don't match\nWrote expanded netlist\n"
    set a [prawn::extract::kpexErrors $f]
    fileutil::writeFile $f "x\nERROR: Technology file not found\n"
    list $a [prawn::extract::kpexErrors $f] [prawn::extract::kpexErrors [file join $::dir nolog.log]]
} -match glob -result {{} {ERROR: Technology file not found} {no log *}}

test extract-errors-1 {bad input: a missing GDS, a bad mode, kpex not installed, a design without the subckt: one-line errors, nothing written} -body {
    set r {}
    lappend r [catch {prawn::extract::pex [file join $::dir none.gds] $::cdl sotest [file join $::dir e1]} e] [regexp {no GDS} $e]
    lappend r [catch {prawn::extract::pex $::gds $::cdl sotest [file join $::dir e2] -mode XY} e] [regexp {options are -mode CC\|RC} $e]
    set keep [expr {[info exists ::env(PRAWN_KPEX_VENV)] ? $::env(PRAWN_KPEX_VENV) : ""}]
    set ::env(PRAWN_KPEX_VENV) [file join $::dir novenv]
    lappend r [catch {prawn::extract::pex $::gds $::cdl sotest [file join $::dir e3]} e] [regexp {klayout-pex is not installed .* \(run scripts/deps.sh\)} $e]
    if {$keep eq ""} { unset ::env(PRAWN_KPEX_VENV) } else { set ::env(PRAWN_KPEX_VENV) $keep }
    lappend r [catch {prawn::extract::designFolder $::design $::gds nosuch [file join $::dir e4]} e] [regexp {no file defines subckt nosuch} $e]
    list $r [lmap d {e1 e2 e3 e4} {file exists [file join $::dir $d]}]
} -result {{1 1 1 1 1 1 1 1} {0 0 0 0}}

# --- the design folder ---------------------------------------------------

test extract-design-1 {design folder: amp.sp holds the extracted sotest and rload as it was, wrap.sp unchanged; the extracted subckt is the pex netlist} -body {
    set a [fileutil::cat [file join $out amp.sp]]
    set ext [string trim [fileutil::cat $cc]]
    list [lsort [glob -tails -directory $out *]] \
        [expr {[fileutil::cat [file join $out wrap.sp]] eq [fileutil::cat [file join $design wrap.sp]]}] \
        [expr {[string first $ext $a] >= 0}] [regexp -all -line {^\.subckt} $a] \
        [regexp {\.subckt rload a b body\nxr a b body rppd w=0.5u l=38.5u\n\.ends rload} $a] \
        [regexp {wf=2u|xmn1} $a]
} -result {{amp.sp wrap.sp} 1 1 2 1 0}

# The committed design's op-amp file: sccmfb stays, opamp is replaced
# (its .param lines go with it), the header comments stay.
test extract-design-2 {swapSubckt on the sized op-amp's file: only subckt opamp replaced; a subckt without .ends is an error} -body {
    set d [file join $::dir sized]
    exec [info nameofexecutable] [file join $::prawnroot bin prawn] design [file join $::prawnroot targets adc10b20m.tcl] $d
    set t [fileutil::cat [file join $d opamp.sp]]
    set s [prawn::extract::swapSubckt $t opamp ".subckt opamp vdd vss\n* extracted\n.ends opamp"]
    set c [prawn::spice::parse [list $s]]
    list [lsort [dict keys [dict get $c subckts]]] [dict get $c subckts opamp ports] \
        [expr {[dict get $c subckts sccmfb] eq [dict get [prawn::spice::parse [list $t]] subckts sccmfb]}] \
        [string match "* PRAWN fully differential*" $s] [catch {prawn::extract::swapSubckt ".subckt opamp a\nx1 a b c\n" opamp x} e] $e
} -result {{opamp sccmfb} {vdd vss} 1 1 1 {subckt opamp has no .ends}}

# --- the layout demo: dummies, rppd, MIM pair ----------------------------

# By hand from layout_demo.sp: NMOS 8 + 8 + 2 + 1 fingers (W 16 + 16 + 1 +
# 0.5 = 33.5 um), PMOS 4 + 4 + 2 + 3 (8 + 8 + 2 + 1.8 = 19.8 um), the rppd
# (1 x 5 um: 5 squares), two 6 x 6 um MIMs (72 um2); the dummies (every
# terminal on one rail) left out as the kit's LVS does.
test extract-demo-1 {the layout demo in CC: dummies aside, the devices of its schematic; the rppd kept as the kit's 3-terminal device; 25 pins in order} -body {
    set dd [file join $::dir demo]
    set g [prawn::layout::runMagic [file join $::prawnroot tests cases layout_demo.tcl] demo $dd]
    prawn::layout::fixGds $g $g [file join $dd fix]
    set dsp [file join $::prawnroot tests cases layout_demo.sp]
    set dcdl [prawn::signoff::cdl [list $dsp] demo [file join $dd demo.cdl]]
    set f [prawn::extract::pex $g $dcdl demo [file join $dd pex]]
    set x [prawn::extract::read $f demo]
    set t [prawn::extract::tally [dict get $x devs] pex]
    set sizes [lmap m {sg13_lv_nmos sg13_lv_pmos rppd cap_cmim} s {1e-6 1e-6 1 1e-12} {
        list [dict get $t $m count] [format %.4g [expr {[dict get $t $m size]/$s}]]
    }]
    list [expr {[dict get $x pins] eq [dict get [prawn::extract::read $dcdl demo] pins]}] [llength [dict get $x pins]] $sizes \
        [lmap d [dict get $x devs] {expr {[lindex $d 1] eq "rppd" ? [list [lindex $d 2] [dict get [lindex $d 3] w] [dict get [lindex $d 3] l]] : [continue]}}] \
        [prawn::extract::checkDevices [prawn::spice::flatten [prawn::spice::parse [list [fileutil::cat $dsp]]] demo] [dict get $x devs]]
} -result {1 25 {{19 33.5} {13 19.8} {1 5} {2 72}} {{{rb ra vss} 1e-6 5e-6}} {}}

cleanupTests
