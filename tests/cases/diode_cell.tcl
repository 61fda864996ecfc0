# A cell of one antenna diode (tests/signoff.test, signoff-lvs-6), drawn
# by the layout primitive prawn::layout::dantenna (the kit's generator):
# pin c on its cathode's Metal2 pad, pin vss on its p+ ring (the anode,
# the substrate). Run by prawn::layout::runMagic, which sets ::dw and
# ::dl (the diode's w and l, um). Its schematic: diode_cell.sp.
cellname create diode
load diode
set d [prawn::layout::dantenna d1 0 0 $::dw $::dl]
prawn::layout::pin c m2 [dict get $d cathode]
# the ring's Metal1 is 0.16 wide: its left side's foot
lassign [dict get $d ring] x1 y1
prawn::layout::pin vss m1 [list $x1 $y1 [expr {$x1 + 0.16}] [expr {$y1 + 0.3}]]
save diode
