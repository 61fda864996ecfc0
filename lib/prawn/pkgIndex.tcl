# One package, one file per concern; prawn.tcl sources them in order.
package ifneeded prawn 0.2b1 [list source [file join $dir prawn.tcl]]
