* Schematic of tests/cases/diode_cell.tcl: the kit's antenna diode, anode
* on the substrate (vss), cathode c, the size of the kit's antenna cell's.
.subckt diode c vss
xd vss c dantenna w=0.78u l=0.78u
.ends diode
