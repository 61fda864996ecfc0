# Shared set-up for every test file: tcltest, the package from this tree.
package require tcltest 2.5
namespace import ::tcltest::*
set ::prawnroot [file dirname [file dirname [file normalize [info script]]]]
lappend ::auto_path [file join $::prawnroot lib]
package require prawn
# Generated decks and results of a test run go to a scratch build folder.
package require fileutil
set ::env(PRAWN_BUILD) [file join [fileutil::tempdir] prawn-test-[pid]]
proc ::tcltest::cleanupTestsHook {} { file delete -force $::env(PRAWN_BUILD) }
