# DRC cell for tests/layout.test: a via stack from Metal1 to TopMetal2
# on wires at both ends (every pad in between grown to its layer's min
# width and min area by prawn::layout::via: Metal2..Metal5 to 0.144 um2,
# TopMetal1 to 1.64 um, TopMetal2 to 2.0 um), and the planted fault: one
# lone Metal2 square of 0.3 x 0.3 um = 0.09 um2 under M2.d's 0.144 um2 (a
# rule of the kit's maximal deck only, signoff-notes item 1). The full
# deck must report exactly one M2.d and nothing else.
namespace eval m2area { namespace import ::prawn::layout::* }
cellname create m2area
load m2area
namespace eval m2area {
    wire m1 0.3 0 0 2 0
    wire m3 0.3 2 0 2 2
    via m1 m3 2 0
    # Metal1 to TopMetal2, 10 um to the right
    wire m1 0.3 8 0 10 0
    via m1 m7 10 0
    wire m7 2.0 10 0 14 0
    rect m2 {4 0 4.3 0.3}
}
save m2area
