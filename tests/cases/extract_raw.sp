* A netlist in klayout-pex's form, written by hand for tests/extract.test:
* the constructs prawn::extract::writeReplacement must turn into ones
* ngspice takes. kpex's pin order (OUT IN VSS VDD) is not the schematic's;
* \$5 is an unlabelled net, OUT.$0.Metal1 and OUT.P0.nSD pieces of OUT;
* X$1 and X$2 are two fingers of one device, X$2 drawn the other way round;
* X$4 a dummy; X$5 the kit's antenna diode as kpex 0.6.12 writes the
* kit's dantenna cell (anode first; w, l and m, measured on the stage's
* comparator cells); Rext_1 ends in the "R" older kpex wrote (issue
* #151); Rext_2 is zero; Cext_1 and Cext_2 are one node pair.
.SUBCKT raw OUT IN
+ VSS VDD
X$1 OUT IN \$5 VSS sg13_lv_nmos w=1e-06 l=1.3e-07 as=3.4e-13 ad=1.9e-13
+ ps=2.68e-06 pd=1.38e-06
X$2 \$5 IN OUT VSS sg13_lv_nmos w=1e-06 l=1.3e-07 as=1.9e-13 ad=3.4e-13
+ ps=1.38e-06 pd=2.68e-06
X$3 \$5 VDD VSS VSS sg13_lv_nmos w=2e-06 l=1.3e-07 as=6.8e-13 ad=6.8e-13
+ ps=4.68e-06 pd=4.68e-06
X$4 VSS VSS VSS VSS sg13_lv_nmos w=1e-06 l=1.3e-07
X$5 VSS IN dantenna w=7.8e-07 l=7.8e-07 m=1
Rext_1 OUT OUT.$0.Metal1 12.5 R
Rext_2 OUT.$0.Metal1 OUT.P0.nSD 0
Cext_1 OUT IN 0.1f
Cext_2 IN OUT 0.2f
Cext_3 \$5 VSS 0.3f
.ENDS raw
