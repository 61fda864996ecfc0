# Planted DRC fault for tests/layout.test: a via stack Metal1 to Metal3
# on wires (its Metal2 pad grown to the min area by prawn::layout::via),
# and one lone Metal2 square of 0.3 x 0.3 um = 0.09 um2 under M2.d's
# 0.144 um2 (a rule of the kit's maximal deck only, signoff-notes item 1):
# the full deck must report exactly one M2.d and nothing else.
namespace eval m2area { namespace import ::prawn::layout::* }
cellname create m2area
load m2area
namespace eval m2area {
    wire m1 0.3 0 0 2 0
    wire m3 0.3 2 0 2 2
    via m1 m3 2 0
    rect m2 {4 0 4.3 0.3}
}
save m2area
