# Layout generator of cell caparray: the four MDAC capacitors of
# blocks/stage/stage.sp.in (xcsp tn bsp, xcfp tn bfp, xcsn tp bsn,
# xcfn tp bfn) as one common-centroid array of kit cap_cmim units with a
# ring of dummy units, drawn in Magic with the prawn::layout primitives and
# the kit's cap_cmim generator. Run by prawn::stagelayout::generate
# through prawn::layout::runMagic, which sets:
#   ::devfile   Tcl file setting ::caparray_caps (per capacitor of the
#               pattern's letters: name, top and bottom net, unit side u
#               in um, unit count n; the sizes from the design's mdac.sp,
#               split into n equal square units by prawn::stagelayout),
#               ::caparray_dummy (unit side u and net of the dummies) and
#               ::caparray_ports (the cell's pins in order)
#   ::mapfile   where this script writes the layout's map (grid, units,
#               lines, shields, pins) for the checks and planted faults
#   ::pattern   (optional) rows in place of the one below
# No size is typed here.
#
# Common-centroid pattern (rows top to bottom, A = xcsp, B = xcfp, C =
# xcsn, D = xcfn, each capacitor in four units):
#     A B C D
#     C D A B
#     B A D C
#     D C B A
# A Latin square: every row and every column holds each capacitor once,
# so a linear gradient in x or y gives every capacitor the same sum, and
# each capacitor's units are point-symmetric about the array's centre:
# the four centroids coincide at the centre. Around the 4 x 4 units, a
# complete ring of dummy units of the same size at the same pitch (20
# units), both plates on vss: every active unit sees a unit on all four
# sides at one spacing.
#
# Units are separate cap_cmim cells, never abutting: the kit's LVS
# extracts a MIM shape as one device and combines parallel units of
# equal w and l into one device with m; MIM shapes that touch would be
# one cluster and not extracted at all (signoff-notes item 11). They are
# joined by straps only.
#
# Floor plan (x right, y up; the bottom-left dummy's plate at 0 0): units
# on a grid of pitch px by py; every unit sits in a window of a grounded
# Metal5 mesh (vss) that fills the channels between the units and a
# border around them, 0.6 from each plate (Mn.f).
#   top plates   tn and tp (the op-amp's inputs): TopMetal1 only. In each
#                row the tn units strap up and the tp units strap down to
#                TopMetal1 lines in the horizontal channels (a channel
#                holds the tn line of the row below and the tp line of
#                the row above); the tn lines join on a spine in the left
#                border, the tp lines on a spine in the right border;
#                the pins at the spines' top ends
#   bottom plates bsp bfp bsn bfn (switched): a Via4 in the plate's Metal5
#                beside the MIM, a Metal4 jog into the vertical channel
#                beside the unit (left half of the columns: the channel to
#                their left; right half: to their right), Metal3 lines
#                down each channel, one per net, to Metal2 buses below
#                the array, the pins on the buses
#   dummies      Metal5 tab from the plate to the mesh; top plate strapped
#                outward to a TopVia1 pad on the mesh's border
# Shield: every top-plate line (channel lines, spines) lies over the
# grounded Metal5 mesh, every bottom-plate line (Metal3, Metal4 jogs)
# under it; where they cross, vss Metal5 lies between them, and no
# bottom-plate route runs under a top-plate strap. The map lists each
# shield piece for shieldcheck.py (kinds under and over).
namespace eval caparray {
    namespace import ::prawn::layout::*
    # rows top to bottom; letters name the capacitors of ::caparray_caps
    variable pattern {ABCD CDAB BADC DCBA}
    # geometry (um), each value with the kit rule it keeps:
    #   mimb     MIM to MIM: MIM.b 0.60 ("Min. MIM space", the kit's
    #            sg13g2_maximal.drc; the main deck's mim table has only
    #            MIM.c, MIM.d, MIM.gR); the pitch leaves far more (6.7 and
    #            8.3 um for 10.15 um units), checked below
    #   gap      plate (Metal5) to the mesh above and below: Mn.f 0.6
    #            (Metal5 space where both are over 10 um wide, kept
    #            everywhere)
    #   gapx     plate to the mesh left and right, where a bottom plate's
    #            Via4 lies: Magic's MIM.i keeps Via4 0.81 from a MIM (the
    #            kit deck has no such rule; kept), so the Via4 sits in a
    #            Metal5 tab beyond the plate (via4out), its pad (0.145) and
    #            Mn.f 0.6 to the mesh: 0.4 + 0.145 + 0.6 = 1.145, drawn 1.2
    #   encl     Metal5 beyond the MIM in the kit's cap_cmim cell: MIM.c
    #            0.6 (checked against the drawn cell)
    #   tmw      TopMetal1 line and strap width: TM1.a 1.64
    #   tms      TopMetal1 space: TM1.b 1.64
    #   margin   the mesh beyond a line it shields (a TopMetal1 line then
    #            lies 1.1 from a plate: TM1.b 1.64 to the plate's
    #            TopMetal1 0.8 further in, MIM.e 0.6 to its MIM)
    #   m3w, m3p Metal3 line width and pitch: Mn.a 0.20, Mn.b 0.21
    #   busw, busp  Metal2 bus width and pitch: Mn.a 0.20, Mn.b 0.21
    #   via4out  the Via4 of a bottom plate beyond the plate's edge: its
    #            area (0.20) 0.9 from the MIM (the plate's 0.6 + 0.3)
    #   tabw     a dummy's Metal5 tab: Mn.a 0.20
    #   busgap   from the mesh to the first bus line
    variable geom {mimb 0.6 gap 0.6 encl 0.6 tmw 1.64 tms 1.64 margin 0.5 m3w 0.3 m3p 0.6 busw 0.3 busp 0.6
        via4out 0.4 gapx 1.2 tabw 1.0 busgap 1.0}
    variable S {}
}

proc caparray::g {k} { variable geom; dict get $geom $k }

# The capacitor of a letter of the pattern.
proc caparray::cap {letter} {
    if {![dict exists $::caparray_caps $letter]} { fail "caparray: the pattern's letter '$letter' names no capacitor" }
    dict get $::caparray_caps $letter
}

# The pattern checked: rectangular, each capacitor's letter as often as it
# has units, and the two top-plate nets (the first capacitor's first).
proc caparray::checkPattern {} {
    variable pattern
    set C [string length [lindex $pattern 0]]
    set count {}
    foreach row $pattern {
        if {[string length $row] != $C} { fail "caparray: pattern rows of unequal length ($pattern)" }
        foreach l [split $row ""] { cap $l; dict incr count $l }
    }
    dict for {l c} $::caparray_caps {
        set n [expr {[dict exists $count $l] ? [dict get $count $l] : 0}]
        if {$n != [dict get $c n]} { fail "caparray: [dict get $c name] has [dict get $c n] units, the pattern places $n" }
    }
    set tops {}
    foreach l [lsort [dict keys $::caparray_caps]] {
        set t [dict get $::caparray_caps $l top]
        if {$t ni $tops} { lappend tops $t }
    }
    if {[llength $tops] != 2} { fail "caparray: the capacitors have [llength $tops] top-plate nets, the floor plan has two ([join $tops {, }])" }
    return $tops
}

# Draw the array; returns the map.
proc caparray::draw {} {
    variable pattern; variable S
    lassign [checkPattern] t1 t2
    set R [llength $pattern]
    set C [string length [lindex $pattern 0]]
    # unit plates: the largest unit sets the pitch
    set u 0
    dict for {l c} $::caparray_caps { set u [expr {max($u, [dict get $c u])}] }
    set u [expr {max($u, [dict get $::caparray_dummy u])}]
    set b [expr {$u + 2*[g encl]}]
    # the bottom nets each vertical channel carries: left half of the
    # columns taps into the channel on its left, right half on its right
    set chNets {}
    for {set i 1} {$i <= $C} {incr i} {
        set ch [expr {$i <= $C/2 ? $i-1 : $i}]
        set nets [expr {[dict exists $chNets $ch] ? [dict get $chNets $ch] : {}}]
        foreach row $pattern {
            set n [dict get [cap [string index $row [expr {$i-1}]]] bot]
            if {$n ni $nets} { lappend nets $n }
        }
        dict set chNets $ch $nets
    }
    # every channel's lines in the order of the capacitors' letters,
    # mirrored on the right half (the routing mirrors about the axis)
    set order {}
    foreach l [lsort [dict keys $::caparray_caps]] { lappend order [dict get $::caparray_caps $l bot] }
    set kmax 0
    dict for {ch nets} $chNets {
        set sorted [lmap n $order {expr {$n in $nets ? $n : [continue]}}]
        if {$ch > $C/2} { set sorted [lreverse $sorted] }
        dict set chNets $ch $sorted
        set kmax [expr {max($kmax, [llength $sorted])}]
    }
    set vstrip [expr {2*[g margin] + ($kmax-1)*[g m3p] + [g m3w]}]
    set hstrip [expr {2*[g margin] + 2*[g tmw] + [g tms]}]
    set px [snap [expr {$b + 2*[g gapx] + $vstrip}]]
    set py [snap [expr {$b + 2*[g gap] + $hstrip}]]
    if {min($px, $py) - $u < [g mimb]} { fail "caparray: units [format %.2f [expr {min($px,$py)-$u}]] apart, under MIM.b [g mimb]" }
    # borders: left and right hold the dummies' pads and a spine, top and
    # bottom the dummies' pads
    set side [expr {2*[g margin] + 2*[g tmw] + [g tms]}]
    set tb [expr {2*[g margin] + [g tmw]}]
    set X0 [snap [expr {-[g gapx] - $side}]]
    set X1 [snap [expr {($C+1)*$px + $b + [g gapx] + $side}]]
    set Y0 [snap [expr {-[g gap] - $tb}]]
    set Y1 [snap [expr {($R+1)*$py + $b + [g gap] + $tb}]]
    set S [dict create px $px py $py b $b u $u R $R C $C units {} tm1 {} m3 {} shields {} pins {}]
    # -- the units, dummies all round
    for {set j 0} {$j <= $R+1} {incr j} {
        for {set i 0} {$i <= $C+1} {incr i} {
            set x [snap [expr {$i*$px}]]; set y [snap [expr {$j*$py}]]
            set active [expr {$i >= 1 && $i <= $C && $j >= 1 && $j <= $R}]
            if {$active} {
                set l [string index [lindex $pattern [expr {$R-$j}]] [expr {$i-1}]]
                set c [cap $l]
                set name "[dict get $c name]_u$i$j"
                set uu [dict get $c u]
            } else {
                set l dummy; set c $::caparray_dummy
                set name "dummy_u$i$j"
                set uu [dict get $c u]
            }
            # a smaller unit sits centred in the pitch's plate
            set off [snap [expr {($u-$uu)/2.0}]]
            set m [mim $name [expr {$x+$off}] [expr {$y+$off}] $uu $uu]
            lassign [dict get $m bbox] q1 q2 q3 q4
            if {abs(($q3-$q1) - ($uu + 2*[g encl])) > 0.006} {
                fail "caparray: the kit's cap_cmim cell is [format %.3f [expr {$q3-$q1}]] wide for a [format %.2f $uu] MIM, the floor plan takes [format %.2f [expr {$uu+2*[g encl]}]] (MIM.c [g encl])"
            }
            set unit [dict create i $i j $j letter $l name $name plate [dict get $m bot] mim [dict get $m mim] top [dict get $m top]]
            if {$active} {
                dict set unit cap [dict get $c name]
                dict set unit tnet [dict get $c top]
                dict set unit bnet [dict get $c bot]
            } else {
                dict set unit tnet [dict get $c net]
                dict set unit bnet [dict get $c net]
            }
            dict lappend S units $unit
        }
    }
    # -- the Metal5 mesh on vss: horizontal strips (borders and channels)
    # the whole width, vertical strips the whole height
    set mesh {}
    lappend mesh [list $X0 $Y0 $X1 [snap [expr {-[g gap]}]]]
    lappend mesh [list $X0 [snap [expr {($R+1)*$py + $b + [g gap]}]] $X1 $Y1]
    lappend mesh [list $X0 $Y0 [snap [expr {-[g gapx]}]] $Y1]
    lappend mesh [list [snap [expr {($C+1)*$px + $b + [g gapx]}]] $Y0 $X1 $Y1]
    set hch {}
    for {set j 0} {$j <= $R} {incr j} {
        set r [list $X0 [snap [expr {$j*$py + $b + [g gap]}]] $X1 [snap [expr {($j+1)*$py - [g gap]}]]]
        lappend mesh $r; dict set hch $j $r
    }
    set vch {}
    for {set i 0} {$i <= $C} {incr i} {
        set r [list [snap [expr {$i*$px + $b + [g gapx]}]] $Y0 [snap [expr {($i+1)*$px - [g gapx]}]] $Y1]
        lappend mesh $r; dict set vch $i $r
    }
    foreach r $mesh { rect m5 $r }
    dict set S mesh $mesh
    set dummy [dict get $::caparray_dummy net]
    # -- top plates: channel lines, spines, straps
    set hw [expr {[g tmw]/2.0}]
    set xs1 [snap [expr {$X0 + [g margin] + $hw}]]
    set xs2 [snap [expr {$X1 - [g margin] - $hw}]]
    set lines {}
    foreach unit [dict get $S units] {
        if {[dict get $unit letter] eq "dummy"} continue
        dict with unit {}
        lassign [center $plate] cx cy
        if {$tnet eq $t1} {
            # up to the lower line of the channel above
            lassign [dict get $hch $j] - c2 - -
            set ly [snap [expr {$c2 + [g margin] + $hw}]]
        } else {
            lassign [dict get $hch [expr {$j-1}]] - - - c4
            set ly [snap [expr {$c4 - [g margin] - $hw}]]
        }
        wire m6 [g tmw] $cx $cy $cx $ly
        dict lappend lines $tnet $ly
    }
    set spine {}
    foreach net [list $t1 $t2] xs [list $xs1 $xs2] {
        set ys [lsort -unique -real [dict get $lines $net]]
        # the lines run over the active columns to the spine
        set xa [snap [expr {$px + $b/2.0}]]; set xb [snap [expr {$C*$px + $b/2.0}]]
        foreach ly $ys {
            set r [wire m6 [g tmw] [expr {$net eq $t1 ? $xs : $xa}] $ly [expr {$net eq $t1 ? $xb : $xs}] $ly]
            dict lappend S tm1 [list $net line $r]
        }
        set top [snap [expr {$Y1 - [g margin] - $hw}]]
        set r [wire m6 [g tmw] $xs [lindex $ys 0] $xs $top]
        dict lappend S tm1 [list $net spine $r]
        dict set S pins $net [list m6 [list [expr {$xs-$hw}] [expr {$top-$hw}] [expr {$xs+$hw}] [expr {$top+$hw}]]]
    }
    # -- dummies: Metal5 tab to the mesh, top plate out to a TopVia1 pad
    # on the border (bottom and top rows vertically, side columns sideways)
    foreach unit [dict get $S units] {
        if {[dict get $unit letter] ne "dummy"} continue
        dict with unit {}
        lassign $plate p1 p2 p3 p4
        lassign [center $plate] cx cy
        if {$j == 0 || $j == $R+1} {
            set dy [expr {$j == 0 ? -1 : 1}]
            set edge [expr {$dy < 0 ? $p2 : $p4}]
            set pad [snap [expr {$edge + $dy*([g gap] + [g margin] + $hw)}]]
            rect m5 [norm [list [expr {$cx - [g tabw]/2}] $edge [expr {$cx + [g tabw]/2}] [expr {$edge + $dy*([g gap] + 0.1)}]]]
            wire m6 [g tmw] $cx $cy $cx $pad
            via m5 m6 $cx $pad
        } else {
            set dx [expr {$i == 0 ? -1 : 1}]
            set edge [expr {$dx < 0 ? $p1 : $p3}]
            set pad [snap [expr {$edge + $dx*([g gapx] + [g margin] + $hw)}]]
            rect m5 [norm [list $edge [expr {$cy - [g tabw]/2}] [expr {$edge + $dx*([g gapx] + 0.1)}] [expr {$cy + [g tabw]/2}]]]
            wire m6 [g tmw] $cx $cy $pad $cy
            via m5 m6 $pad $cy
        }
    }
    # -- bottom plates: Via4 beside the MIM, Metal4 jog, Metal3 lines
    # down the channels, Metal2 buses below
    set lineX {}
    dict for {ch nets} $chNets {
        lassign [dict get $vch $ch] v1 - v3 -
        set k 0
        # left-half channels: lines from the right (the units' side) in
        # the order; right-half channels mirrored
        foreach n $nets {
            if {$ch < $C/2.0} {
                set x [snap [expr {$v3 - [g margin] - [g m3w]/2.0 - $k*[g m3p]}]]
            } else {
                set x [snap [expr {$v1 + [g margin] + [g m3w]/2.0 + $k*[g m3p]}]]
            }
            dict set lineX $ch $n $x
            incr k
        }
    }
    set ybot [snap [expr {$Y0 - [g busgap] - [g busw]/2.0}]]
    set busY {}
    set k 0
    foreach n $order { dict set busY $n [snap [expr {$ybot - $k*[g busp]}]]; incr k }
    set units {}
    set tops {}
    foreach unit [dict get $S units] {
        if {[dict get $unit letter] ne "dummy"} {
            dict with unit {}
            lassign $plate p1 p2 p3 p4
            lassign [center $plate] cx cy
            set ch [expr {$i <= $C/2 ? $i-1 : $i}]
            set edge [expr {$i <= $C/2 ? $p1 : $p3}]
            set dx [expr {$i <= $C/2 ? -1 : 1}]
            set vx [snap [expr {$edge + $dx*[g via4out]}]]
            set lx [dict get $lineX $ch $bnet]
            # the tab: Mn.a 0.20, drawn 0.6, to the via's pad
            rect m5 [norm [list $edge [expr {$cy-0.3}] [expr {$vx + $dx*0.145}] [expr {$cy+0.3}]]]
            via m4 m5 $vx $cy
            dict set unit jog [wire m4 [g m3w] $vx $cy $lx $cy]
            via m3 m4 $lx $cy
            dict set unit channel $ch
            dict lappend tops $ch,$bnet $cy
        }
        lappend units $unit
    }
    dict set S units $units
    set busX {}
    dict for {ch nets} $chNets {
        foreach n $nets {
            set x [dict get $lineX $ch $n]
            set yt [snap [expr {[tcl::mathfunc::max {*}[dict get $tops $ch,$n]] + [g m3w]/2.0}]]
            set yb [dict get $busY $n]
            set r [wire m3 [g m3w] $x $yt $x $yb]
            via m2 m3 $x $yb
            dict lappend S m3 [list $n $ch [list [lindex $r 0] $Y0 [lindex $r 2] $yt]]
            dict lappend busX $n $x
        }
    }
    dict for {n xs} $busX {
        set xs [lsort -real $xs]
        set y [dict get $busY $n]
        set x1 [snap [expr {[lindex $xs 0] - 1.0}]]
        wire m2 [g busw] $x1 $y [lindex $xs end] $y
        dict set S pins $n [list m2 [list $x1 [expr {$y - [g busw]/2.0}] [expr {$x1 + 0.6}] [expr {$y + [g busw]/2.0}]]]
    }
    # vss: the mesh's bottom-left corner
    dict set S pins $dummy [list m5 [list $X0 $Y0 [expr {$X0 + 1.0}] [expr {$Y0 + 1.0}]]]
    # -- the shield pieces: each top-plate line over the mesh (under:
    # Metal5 with the net's TopMetal1 above), each bottom-plate line under
    # it inside the mesh (over: Metal5 with the net's lower metal below)
    set shields {}
    set n 0
    foreach t [dict get $S tm1] {
        lassign $t net kind r
        lappend shields [list tm[incr n]-$net under Metal5 $r [list $net]]
    }
    set n 0
    foreach t [dict get $S m3] {
        lassign $t net ch r
        lappend shields [list m3-[incr n]-$net over Metal5 $r [list $net]]
    }
    dict set S shields $shields
    # pins last, on the metal they name
    foreach p [dict keys [dict get $S pins]] {
        if {$p ni $::caparray_ports} { fail "caparray: pin '$p' is no port of the cell ($::caparray_ports)" }
    }
    foreach p $::caparray_ports {
        if {![dict exists $S pins $p]} { fail "caparray: port '$p' has no pin in the layout" }
        pin $p {*}[dict get $S pins $p]
    }
    dict create bbox [list $X0 [snap [expr {$ybot - [llength $order]*[g busp]}]] $X1 $Y1] pitch [list $px $py] \
        grid [list [expr {$C+2}] [expr {$R+2}]] plate $b unit $u units [dict get $S units] \
        lines [dict get $S tm1] m3 [dict get $S m3] lineX $lineX busY $busY mesh $mesh \
        shields [dict get $S shields] pins [dict get $S pins] tops [list $t1 $t2] pattern $pattern
}

if {[info exists ::procsOnly]} return
foreach v {devfile mapfile} {
    if {![info exists ::$v]} { prawn::layout::fail "caparray layout: ::$v is not set (run by prawn::stagelayout::generate)" }
}
if {[info exists ::pattern]} { set ::caparray::pattern $::pattern }
source $::devfile
cellname create caparray
load caparray
set map [caparray::draw]
save caparray
set f [open $::mapfile.tmp w]
puts $f $map
close $f
file rename -force $::mapfile.tmp $::mapfile
