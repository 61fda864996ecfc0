# PRAWN: Pipeline Residue Amplifier Workbench Nodal.
# Loads every concern of the package; each lives in its own prawn::NAME namespace.
package require Tcl 8.6
namespace eval prawn {
    variable libdir [file dirname [file normalize [info script]]]
    variable root   [file dirname [file dirname $libdir]]
    variable version 0.2b1
}
foreach f {util sim meas eqn tables size spec netlist bench stage check spice views model signoff layout blockgen opamplayout stagelayout extract datasheet timing} {
    source [file join $prawn::libdir $f.tcl]
}
package provide prawn 0.2b1
