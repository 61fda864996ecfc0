# Tiny test cell of the sign-off checks (tests/signoff.test), drawn with
# the kit's Magic device generators: a differential pair (MN1, MN2) on a
# four-finger tail (MN5), two PMOS current-source loads (MP3, MP4) and one
# MIM cap from OUTP to VSS. Its schematic is tests/cases/sotest.sp.
#
# Run by Magic (prawn::signoff::generate) with the array gen set:
#   gen(out)    folder the GDS goes to (sotest.gds, top cell sotest)
#   gen(fault)  "" or one planted fault:
#     m1space   a Metal1 square 0.15 um from the VDD strap (M1.b 0.18)
#     mimspace  a second MIM cap 0.5 um from the first (MIM.b 0.6)
#     short     OUTN and INP joined by a Metal2 bridge
#     open      the OUTP wire to MP4's drain cut
#     tail      the tail drawn with 2 of its 4 fingers
#
# Floor plan: NMOS row at y = 0 (MN1 MN5 MN2, their guard rings shared),
# PMOS row above it (MP3 over MN1, MP4 over MN2), the cap to the right.
# Wiring: Metal2 bars across a device's drains or sources and Metal2
# stubs up from them and from the gates; the tail net is one Metal3 bar
# through the NMOS row; sources on a supply go to their guard ring; the
# cap's plates go down to Metal2 (top plate) and Metal1 (bottom plate, to
# VSS) by via stacks.
# Coordinates are microns on the 5 nm grid, each device placed by its
# generator's origin. Device geometry below (strip pitch, ring size) was
# measured on the generator's output for w 2, l 0.5.

if {![info exists gen(out)]} { error "sotest.tcl: set gen(out) to the output folder" }
if {![info exists gen(fault)]} { set gen(fault) "" }
set fault $gen(fault)
if {$fault ni {"" m1space mimspace short open tail}} { error "sotest.tcl: unknown fault '$fault'" }

# MOS generator geometry, measured on its output for w 2, l 0.5, guard
# ring, gate contacts top and bottom, the fingers' gates joined (device
# centred on its origin). Strips k = 0..nf: even k are the generator's
# drains (viadrn), odd k its sources (viasrc); a via coverage of +50 puts
# the strip's Metal2 on its lower part (y -0.87..0.145), -50 on its upper
# part (-0.145..0.87).
set pitch 0.88      ;# source/drain strip pitch (l + 0.38)
set ringM1 0.59     ;# guard ring Metal1 outer edge beyond the outer strip
set ringW 0.16      ;# guard ring Metal1 width
set ringY 1.67      ;# guard ring Metal1 outer edge, y
set gateY 1.22      ;# centre of the upper Metal1 bar joining the gates
set gateX 0.44      ;# a gate's centre from its strips' middle

proc um {v} { format %.3fum $v }
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc lab {text layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $text c $layer
    port make
}
# The kit's via drawing procs (viaN_draw) on a cut box centred at x y of
# size s; they read the box in internal units.
proc kitvia {n x y {s 0.2}} {
    set h [expr {$s/2.0}]
    box values [um [expr {$x-$h}]] [um [expr {$y-$h}]] [um [expr {$x+$h}]] [um [expr {$y+$h}]]
    set u [units]
    units internal
    if {$n == 1} { sg13g2::via1_draw horz } else { sg13g2::via${n}_draw }
    units {*}$u
}
# A Via1 centred at x y: via1_draw adds the Metal1 and Metal2 enclosures
# (V1.c, V1.c1).
proc via1 {x y} { kitvia 1 $x $y }
# A via stack at x y from Metal "from" up to Metal "to" (2..5): each metal
# gets a 0.5 um pad so none is below its minimum area (Mn.d 0.144 um2).
proc stack {x y from to} {
    for {set m $from} {$m <= $to} {incr m} {
        rect metal$m [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
        if {$m < $to} { kitvia $m $x $y }
    }
}
# Place a generated device with its origin at x y.
proc place {inst type x y params} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $inst {*}$params doports 0
    select cell $inst
    set def [lindex [what -list] 2 0 1]
    load $def
    select top cell
    set cb [box values]
    load sotest
    select cell $inst
    move to [um [expr {$x + [lindex $cb 0]}]] [um [expr {$y + [lindex $cb 1]}]]
    select clear
}
# x of strip k (0..nf) of a device at x0
proc strip {x0 nf k} { expr {$x0 + ($k - $nf/2.0)*$::pitch} }
# half width of a device's guard ring (Metal1 outer edge)
proc half {nf} { expr {$nf/2.0*$::pitch + $::ringM1} }

load sotest -silent

set tailnf [expr {$fault eq "tail" ? 2 : 4}]
set mos {w 2 l 0.5 guard 1 topc 1 botc 1 viagate 0 conn_gates 1}
# x of each device: rings of neighbours overlap by their width (shared VSS)
set X1 0.0
set X5 [expr {$X1 + [half 2] + [half $tailnf] - $ringW}]
set X2 [expr {$X5 + [half $tailnf] + [half 2] - $ringW}]
set Y3 7.0   ;# PMOS row: 3 um of free space between the rows' wells

# pair: drains (outer strips) high, sources (middle: TAIL) low; tail:
# drains (TAIL) low, sources (VSS) high; loads: drains low, source high
place MN1 sg13_lv_nmos $X1 0 [concat $mos nf 2 viadrn -50 viasrc +50]
place MN5 sg13_lv_nmos $X5 0 [concat $mos nf $tailnf viadrn +50 viasrc -50]
place MN2 sg13_lv_nmos $X2 0 [concat $mos nf 2 viadrn -50 viasrc +50]
place MP3 sg13_lv_pmos $X1 $Y3 [concat $mos nf 2 viadrn +50 viasrc -50]
place MP4 sg13_lv_pmos $X2 $Y3 [concat $mos nf 2 viadrn +50 viasrc -50]

# Metal2 bars across a device's strips on their upper part (0.26 um
# above the lower-part strips: M2.b 0.21) or lower part
proc barHi {x1 x2 y0} { rect metal2 $x1 [expr {$y0+0.4}] $x2 [expr {$y0+0.7}] }
proc barLo {x1 x2 y0} { rect metal2 $x1 [expr {$y0-0.7}] $x2 [expr {$y0-0.4}] }
# a Via1 down onto the guard ring side at x (Metal1 pad 0.21 wide, inside
# 0.255 um from the outer strip: M1.b 0.18)
proc ringVia {x y} {
    box values [um [expr {$x-0.1}]] [um [expr {$y-0.1}]] [um [expr {$x+0.1}]] [um [expr {$y+0.1}]]
    set u [units]; units internal
    sg13g2::via1_draw vert
    units {*}$u
}
set rc2 [expr {[half 2] - $ringW/2}]        ;# ring side centre, nf 2
set rcT [expr {[half $tailnf] - $ringW/2}]  ;# ring side centre, tail

# pair drains joined high; tail sources (VSS) high, out to both ring sides
foreach x0 [list $X1 $X2] { barHi [expr {[strip $x0 2 0]-0.1}] [expr {[strip $x0 2 2]+0.1}] 0 }
barHi [expr {$X5-$rcT}] [expr {$X5+$rcT}] 0
ringVia [expr {$X5-$rcT}] 0.55
ringVia [expr {$X5+$rcT}] 0.55
# loads: drains joined low, source out to the ring side facing the other
barLo [expr {[strip $X1 2 0]-0.1}] [expr {[strip $X1 2 2]+0.1}] $Y3
barLo [expr {[strip $X2 2 0]-0.1}] [expr {[strip $X2 2 2]+0.1}] $Y3
barHi [expr {$X1-0.1}] [expr {$X1+$rc2}] $Y3
barHi [expr {$X2-$rc2}] [expr {$X2+0.1}] $Y3
ringVia [expr {$X1+$rc2}] [expr {$Y3+0.55}]
ringVia [expr {$X2-$rc2}] [expr {$Y3+0.55}]

# TAIL: one Metal3 bar through the row, a Via2 on each TAIL strip's lower part
rect metal3 [expr {$X1-0.2}] -0.75 [expr {$X2+0.2}] -0.45
foreach x [list $X1 $X2] { kitvia 2 $x -0.6 }
for {set k 0} {$k <= $tailnf} {incr k 2} { kitvia 2 [strip $X5 $tailnf $k] -0.6 }

# gates: a Via1 on the upper gate bar over a gate, 0.24 um from the
# drain stub and the strips (M2.b), and a Metal2 stub up out of the ring
set top 3.0
foreach {x name} [list [expr {$X1+$gateX}] INP [expr {$X2-$gateX}] INN [expr {$X5+$gateX}] VBN] {
    via1 $x $gateY
    rect metal2 [expr {$x-0.1}] $gateY [expr {$x+0.1}] $top
    lab $name metal2 [expr {$x-0.1}] [expr {$top-0.3}] [expr {$x+0.1}] $top
}

# OUTN, OUTP: Metal2 from the pair's drain bar up to the load's
set loadLo [expr {$Y3 - 0.55}]
rect metal2 [expr {$X1-0.1}] 0.55 [expr {$X1+0.1}] $loadLo
lab OUTN metal2 [expr {$X1-0.1}] 2.3 [expr {$X1+0.1}] 2.6
if {$fault eq "open"} {
    rect metal2 [expr {$X2-0.1}] 0.55 [expr {$X2+0.1}] 4.3
    rect metal2 [expr {$X2-0.1}] 4.7 [expr {$X2+0.1}] $loadLo
} else {
    rect metal2 [expr {$X2-0.1}] 0.55 [expr {$X2+0.1}] $loadLo
}
if {$fault eq "short"} {
    rect metal2 [expr {$X1+0.1}] 2.0 [expr {$X1+$gateX-0.1}] 2.3
}

# VBP: the loads' gates up to one Metal2 bar above the PMOS row
set vbpY [expr {$Y3 + 2.3}]
foreach x [list [expr {$X1-$gateX}] [expr {$X2+$gateX}]] {
    via1 $x [expr {$Y3+$gateY}]
    rect metal2 [expr {$x-0.1}] [expr {$Y3+$gateY}] [expr {$x+0.1}] [expr {$vbpY+0.3}]
}
rect metal2 [expr {$X1-$gateX-0.1}] $vbpY [expr {$X2+$gateX+0.1}] [expr {$vbpY+0.3}]
lab VBP metal2 [expr {$X5-0.15}] $vbpY [expr {$X5+0.15}] [expr {$vbpY+0.3}]

# VDD: Metal1 strap between the loads' rings, over their ring vias' pads
set inner [expr {[half 2] - $ringW}]
rect metal1 [expr {$X1+$inner}] [expr {$Y3-0.3}] [expr {$X2-$inner}] [expr {$Y3+0.7}]
lab VDD metal1 [expr {$X5-0.15}] [expr {$Y3-0.3}] [expr {$X5+0.15}] [expr {$Y3+0.3}]
if {$fault eq "m1space"} {
    # 0.15 um below the strap: M1.b asks 0.18
    rect metal1 [expr {$X5-0.25}] [expr {$Y3-0.95}] [expr {$X5+0.25}] [expr {$Y3-0.45}]
}
# VSS: the shared ring of the NMOS row
lab VSS metal1 [expr {$X5-0.15}] [expr {-$ringY}] [expr {$X5+0.15}] [expr {-$ringY+$ringW}]

# C1, 5 x 5 um, OUTP to VSS, 3 um right of MN2. Top plate (TopMetal1):
# a 1.8 um strap (TM1.a 1.64) left to a TopVia1 on a Metal5 island 0.4 um
# from the bottom plate (M5.b 0.21), down to Metal2 and the OUTP stub.
# Bottom plate (Metal5): a tab down to a via stack 2 um from the MIM
# (MIM.i: Via4 0.81 um from it), Metal1 to the VSS ring.
set outY 3.55
set Xs [expr {$X2 + 3.0}]
set Xc [expr {$Xs + 4.0}]
set capp {w 5 l 5}
place C1 cap_cmim $Xc $outY $capp
rect metal6 [expr {$Xs-0.9}] [expr {$outY-0.9}] [expr {$Xc-2.0}] [expr {$outY+0.9}]
rect metal5 [expr {$Xs-0.5}] [expr {$outY-0.5}] [expr {$Xs+0.5}] [expr {$outY+0.5}]
kitvia 5 $Xs $outY 0.62
stack $Xs $outY 2 5
rect metal2 [expr {$X2-0.1}] [expr {$outY-0.15}] [expr {$Xs+0.25}] [expr {$outY+0.15}]
lab OUTP metal2 [expr {$X2+0.5}] [expr {$outY-0.15}] [expr {$X2+0.8}] [expr {$outY+0.15}]
set tabY -1.0
rect metal5 [expr {$Xc-0.5}] [expr {$tabY-0.25}] [expr {$Xc+0.5}] [expr {$outY-3.0}]
stack $Xc $tabY 1 5
rect metal1 [expr {$X2+$inner}] [expr {$tabY-0.25}] [expr {$Xc+0.25}] [expr {$tabY+0.25}]
if {$fault eq "mimspace"} {
    # mim edges 0.5 um apart: MIM.b asks 0.6
    place C2 cap_cmim [expr {$Xc + 5.5}] $outY $capp
}

select top cell
file mkdir $gen(out)
gds write [file join $gen(out) sotest.gds]
quit -noprompt
