* Hand-written schematic of the layout demo (tests/cases/layout_demo.tcl),
* for KLayout LVS. Sizes by hand from the demo script:
*   NMOS A, B: 4 units x 2 fingers x 2 um = W 16 um, 8 fingers, L 0.5 um
*   PMOS C, D: 2 units x 2 fingers x 2 um = W 8 um, 4 fingers, L 0.5 um
*   rppd 1 x 5 um, its body terminal in the substrate (VSS through the p+ ring)
*   two cap_cmim 6 x 6 um
* The dummies (gate, drain, source and body all on the rail) are not
* listed: the kit's LVS purges a device whose terminals sit on one net.
.subckt demo INP INN OUTN OUTP TAIL VB VDD VSS RA RB CTA CBA CTB CBB
MA OUTN INP TAIL VSS sg13_lv_nmos w=16u l=0.5u ng=8
MB OUTP INN TAIL VSS sg13_lv_nmos w=16u l=0.5u ng=8
MC OUTN VB VDD VDD sg13_lv_pmos w=8u l=0.5u ng=4
MD OUTP VB VDD VDD sg13_lv_pmos w=8u l=0.5u ng=4
R1 RA RB VSS rppd w=1u l=5u
CA CTA CBA cap_cmim w=6u l=6u
CB CTB CBB cap_cmim w=6u l=6u
.ends demo
