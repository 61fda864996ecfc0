# Figures not yet met

The one list of what PRAWN has not met yet or not measured yet. `.ci/run`
prints it at the end of every run. `prawn check` prints a failing line that
this list names as UNMET (never as a pass) and does not count it as a
failure; a failing line that the list does not name fails the check. The
test `unmet-true-1` fails when the list names a line that the check now
passes, a line listed as not measured that now exists, or a view whose
path now exists: the list is true both ways. No release is cut while the
list holds a row (README, "Releases").

Columns: `row` is a row of `spec/stage1.spec`, or `view:NAME` for a
deliverable not yet made; `lines` is a glob over the check's corner labels
(for a view: the path that will hold it); `stands` is `fails`,
`not measured` or `not made`.

| row | lines | stands | why | plan |
|---|---|---|---|---|
| gain_error | `*/bcs/*/1.08V stage` | fails | The full form (reports/stage_check_full.md) finds the whole stage's gain error over 0.1 % at every one of the eight stage corners with the MIM at bcs and the supply at 1.08 V, and at no other: 0.121 % at ss/bcs/-40C/1.08V, 0.119 % fs/bcs/-40C, 0.111 % ff/bcs/-40C, 0.109 % fs/bcs/125C, 0.106 % ff/bcs/125C, 0.104 % ss/bcs/125C, 0.103 % sf/bcs/-40C, 0.101 % sf/bcs/125C (worst-case sequences: input held, previous residue at either extreme). The same corners at 1.32 V read 0.079-0.090 %, and with the MIM at wcs and 1.08 V 0.079-0.092 %. The op-amp's own flip-around line holds everywhere (0.081 % worst, ff/bcs/125C/1.08V, 72.3 dB of DC gain there), and at ss/bcs/-40C/1.08V the op-amp has 78 dB: the excess is the stage's, from what does not scale with the MIM (the bcs capacitors are smaller against the switches' junctions, the top-plate dummies and the op-amp's input capacitance) at the low supply, where the bootstrapped switches are weakest. It was there before issue 12's CMFB rework too (0.113 % at ss/bcs/27C/1.08V on the earlier design); the earlier full form, of release 0.2's design and benches, did not run the worst-case sequences. | Split the stage's gain error into its sampling and amplify phases at ss/bcs/-40C/1.08V (a bench copy with an ideal sampling switch, one with ideal top-plate dummies) and size the part that carries it (the bootstrap's capacitor or the switch for the low supply, or the dummies' charge match to the bcs capacitors); more DC gain (gain-boosted cascodes) for the ff/bcs/125C share. |
| cm_output | `ff/bcs/125C/* stage` | fails | In the whole stage at ff/bcs/125C the output common mode sits 27 mV (1.08 V) and 28 mV (1.32 V) low at the end of the amplify phases (25 mV limit; every other stage corner of the full form holds, 19 mV worst; the op-amp's own line, in its loop bench, holds at 9-17 mV at every corner since issue 12's CMFB rework, and the stage read 40.6 mV before it). The stage adds 14-16 mV to the op-amp's own error: in the sampling phase the op-amp runs open loop with its inputs at vcmi and the CMFB's switched capacitors share their charge while the outputs sit at the previous residue, and the switches' charge lands on the floating control nodes. | A CMFB with gain (an error amplifier on the SC-sensed common mode, or a slow integrator trimming the SC reference), or an output reset to vcm in the sampling phase that the gain error row tolerates; keep the held-residue and transition sequences that found it. |
| noise | `* reserve` | fails | The op-amp puts 0.198 mV at ff/bcs/125C/1.32V (full form; the worst of all 135 corners) against the 0.19 mV design reserve (0.2 mV limit: passes). The bandwidth that holds GBW at 165 MHz at ss/wcs/125C (MIM -10 % at bcs, +10 % at wcs) is 25 % wider at the noise's worst corner, and most of the noise comes from above the loop's unity-gain frequency (output stage, nulling resistor). | A bias whose gm tracks the MIM (switched-capacitor referenced), which holds GBW over the cap corner, so that the fast corners carry no excess bandwidth. |
| dc_gain | `* reserve` | fails | DC gain at ff/bcs/125C/1.08V is 72.3 dB against the 75 dB reserve (72 dB limit: passes). Layout parasitics add capacitance, not conductance, so the reserve guards little here; the gain error row is measured directly. | With the gain-error plan above (gain-boosted cascodes). |
| gain_error | `* reserve` | fails | The stage's worst gain error (0.121 % at ss/bcs/-40C/1.08V, above) is above its 0.08 % reserve too. | As the gain_error line above. |
| current | `* reserve` | fails | The op-amp draws 573 uA at ff/wcs/125C/1.32V under full-scale transitions (full form; 570.8 uA at ff/bcs/125C/1.32V), against the 570 uA design reserve (600 uA limit: passes). Issue 12's CMFB rework put the stage-1 output common mode where the replica says (it sat 10 mV high before), so the output devices carry their mirrored current plus the 0.3 um device's channel-length modulation at VSD 0.72 V against its diode replica's 0.33 V: 9 % more than before; slew_fraction 0.33 took I2 down 11 %. | A replica diode for vref1 at the output devices' own VSD (it sets I2 at every supply, not only the sizing corner's), which frees the slew allowance again. |
| comp_offset | `*in stage*` | not measured | The offset row is read on the two comparators alone. Inside the stage each threshold sits 10-13 mV further out at typical (0.135 V differential decided d = 0, 0.138 V d = +1): the other comparator's regeneration kicks the shared input through the 100 ohm source (found by the model's agreement bench, issue 14). Within the +-125 mV redundancy, but not in the row. | Read the thresholds of the sub-ADC inside the stage, on its real input network, at the stage corners and over the seeds. |
| settling | `*stage*extracted*` | not measured | The op-amp's own settling line is measured on its extracted netlist (`prawn check -extracted`); the whole stage's needs the stage's layout (cap array, switches, comparators). | Issue 13. |
| gain_error | `*stage*extracted*` | not measured | The op-amp's own gain_error line is measured on its extracted netlist (`prawn check -extracted`); the whole stage's needs the stage's layout (cap array, switches, comparators). | Issue 13. |
| gain_sigma | `*extracted*` | not measured | The stage (cap array, switches, comparators) has no layout yet. | Issue 13 (Monte Carlo on the extracted stage). |
| comp_offset | `*extracted*` | not measured | The stage (cap array, switches, comparators) has no layout yet. | Issue 13. |
| cm_output | `*stage*extracted*` | not measured | The whole stage's needs the stage's layout. | Issue 13. |
| kickback | `*extracted*` | not measured | The stage (cap array, switches, comparators) has no layout yet. | Issue 13. |
| sndr | `*extracted*` | not measured | The stage (cap array, switches, comparators) has no layout yet. | Issue 13. |
| spur | `*extracted*` | not measured | The stage (cap array, switches, comparators) has no layout yet. | Issue 13. |
| view:stage-layout | `blocks/stage/layout.tcl` | not made | The stage (MIM array, switches, comparators, logic) has no layout generator yet. | Issue 13. |
| view:stage-signoff | `reports/stage_signoff.md` | not made | No DRC, LVS or layout check of the whole stage. | Issue 13. |
| view:lef | `blocks/stage/stage.lef` | not made | No LEF of the stage. | Issue 14, after issue 13. |
| view:model-extracted | `reports/stage_model_extracted.md` | not made | The stage model agrees with the schematic-level stage (`prawn model`, `views-feature-8`); the agreement with the extracted stage needs its layout. | Issue 14, after issue 13: `prawn model TARGET -design` on the extracted stage, its report committed. |
