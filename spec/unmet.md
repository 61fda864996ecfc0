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
| gain_error | `ff/bcs/125C/1.08V stage` | fails | Under the worst-case sequences (input held, previous residue at either extreme) the whole stage's gain error at ff/bcs/125C/1.08V is 0.106 % against 0.1 %: the op-amp's DC gain there is 72.3 dB (0.058 % from 1/(A beta) alone), the stage adds about 0.035 % of finite-gain and common-mode effects (its output common mode sits 27 mV low at this corner, below). At ss/bcs/27C/1.08V, a corner the short form does not run yet, the stage reads 0.113-0.115 % (the design before issue 12's CMFB rework too: 0.113 %), with the op-amp's DC gain at 78 dB: there the error is the sampling network's (bootstrapped switches at the slow, low-supply corner, bcs capacitors against fixed parasitics), not the loop gain. | More DC gain at 125 C and 1.08 V, where the output device's intrinsic gain (66 at L = 0.3 um) and the squeezed stage-1 stack set it: gain-boosted cascodes or a longer output device with the stage-1 headroom kept; at ss/bcs/27C/1.08V, break the stage's gain error into sampling and amplify phases (ideal sampling switch in a bench copy) and size the switch or its bootstrap for it. |
| cm_output | `*/125C/1.08V stage` | fails | In the whole stage at 125 C the output common mode sits 27 mV low at ff/bcs/125C/1.08V (28 mV at 1.32 V, a corner the short form does not run) at the end of the amplify phases (25 mV limit; the op-amp's own line, in its loop bench, holds at 9-12 mV since issue 12's CMFB rework, 40.6 mV in the stage before it). The stage adds 14-16 mV to the op-amp's own error: in the sampling phase the op-amp runs open loop with its inputs at vcmi and the CMFB's switched capacitors share their charge while the outputs sit at the previous residue, and the switches' charge lands on the floating control nodes. | A CMFB with gain (an error amplifier on the SC-sensed common mode, or a slow integrator trimming the SC reference), or an output reset to vcm in the sampling phase that the gain error row tolerates; keep the held-residue and transition sequences that found it. |
| noise | `* reserve` | fails | The op-amp puts 0.198 mV at ff/bcs/125C/1.32V against the 0.19 mV design reserve (0.2 mV limit: passes). The bandwidth that holds GBW at 165 MHz at ss/wcs/125C (MIM -10 % at bcs, +10 % at wcs) is 25 % wider at the noise's worst corner, and most of the noise comes from above the loop's unity-gain frequency (output stage, nulling resistor). | A bias whose gm tracks the MIM (switched-capacitor referenced), which holds GBW over the cap corner, so that the fast corners carry no excess bandwidth. |
| dc_gain | `* reserve` | fails | DC gain at ff/bcs/125C/1.08V is 72.3 dB against the 75 dB reserve (72 dB limit: passes). Layout parasitics add capacitance, not conductance, so the reserve guards little here; the gain error row is measured directly. | With the gain-error plan above (gain-boosted cascodes). |
| gain_error | `* reserve` | fails | The stage's worst gain error (0.106 % at ff/bcs/125C/1.08V, above) is above its 0.08 % reserve too. | As the gain_error line above. |
| current | `* reserve` | fails | The op-amp draws 570.8 uA at ff/bcs/125C/1.32V under full-scale transitions, against the 570 uA design reserve (600 uA limit: passes). Issue 12's CMFB rework put the stage-1 output common mode where the replica says (it sat 10 mV high before), so the output devices carry their mirrored current plus the 0.3 um device's channel-length modulation at VSD 0.72 V against its diode replica's 0.33 V: 9 % more than before; slew_fraction 0.33 took I2 down 11 %. | A replica diode for vref1 at the output devices' own VSD (it sets I2 at every supply, not only the sizing corner's), which frees the slew allowance again. |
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
| view:datasheet | `datasheet/adc10b20m.md` | not made | PRAWN writes no datasheet yet. | Issue 14. |
