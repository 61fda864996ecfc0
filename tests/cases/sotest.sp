* Schematic of the sign-off test cell (tests/cases/sotest.tcl), written as
* the benches' SPICE is: X instances of kit devices, W the total width (the
* model's ng divides it), sizes from .param expressions. The CDL writer
* (prawn::signoff::cdl) turns it into the netlist the kit's LVS deck reads.
*   MN1, MN2  input pair, 2 fingers of 2 um, L 0.5 um
*   MN5       tail, 4 fingers of 2 um
*   MP3, MP4  current-source loads, 2 fingers of 2 um
*   C1        5 x 5 um MIM cap from OUTP to VSS
.subckt sotest vdd vss inp inn outp outn vbn vbp
.param wf=2u lg=0.5u
xmn1 outn inp tail vss sg13_lv_nmos w={2*wf} l={lg} ng=2
xmn2 outp inn tail vss sg13_lv_nmos w={2*wf} l={lg} ng=2
xmn5 tail vbn vss vss sg13_lv_nmos w={4*wf} l={lg} ng=4
xmp3 outn vbp vdd vdd sg13_lv_pmos w={2*wf} l={lg} ng=2
xmp4 outp vbp vdd vdd sg13_lv_pmos w={2*wf} l={lg} ng=2
xc1 outp vss cap_cmim w=5u l=5u m=1
.ends sotest
