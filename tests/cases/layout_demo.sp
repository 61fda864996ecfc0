* Hand-written schematic of the layout demo (tests/cases/layout_demo.tcl),
* in the form of the design's SPICE (X instances of the kit devices, W
* total with ng fingers); prawn::signoff::cdl writes the CDL the kit's
* KLayout LVS reads. Sizes by hand from the demo script:
*   NMOS A, B: 4 units x 2 fingers x 2 um = W 16 um, 8 fingers, L 0.5 um
*   PMOS C, D: 2 units x 2 fingers x 2 um = W 8 um, 4 fingers, L 0.5 um
*   rppd 1 x 5 um, its body terminal in the substrate (VSS through the p+ ring)
*   two cap_cmim 6 x 6 um
* The dummies (gate, drain, source and body all on the rail) are not
* listed: the kit's LVS purges a device whose terminals sit on one net.
*   switch rows: S1 2 fingers x 0.5 um, S2 1 x 0.5 um, both L 0.13;
*   S3 2 units x 1 finger x 1 um, L 0.13; S4 3 fingers x 0.6 um, L 0.2.
*   The second p+ ring is VSS through the substrate; the second n-well
*   is its own net VDDS.
.subckt demo INP INN OUTN OUTP TAIL VB VDD VSS RA RB CTA CBA CTB CBB
+ CK CKB X Y Z CKP CKBP PX PY PZ VDDS
XMA OUTN INP TAIL VSS sg13_lv_nmos w=16u l=0.5u ng=8
XMB OUTP INN TAIL VSS sg13_lv_nmos w=16u l=0.5u ng=8
XMC OUTN VB VDD VDD sg13_lv_pmos w=8u l=0.5u ng=4
XMD OUTP VB VDD VDD sg13_lv_pmos w=8u l=0.5u ng=4
XR1 RA RB VSS rppd w=1u l=5u
XCA CTA CBA cap_cmim w=6u l=6u
XCB CTB CBB cap_cmim w=6u l=6u
XMS1 X CK Y VSS sg13_lv_nmos w=1u l=0.13u ng=2
XMS2 Y CKB Z VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS3 PX CKP PY VDDS sg13_lv_pmos w=2u l=0.13u ng=2
XMS4 PY CKBP PZ VDDS sg13_lv_pmos w=1.8u l=0.2u ng=3
.ends demo
