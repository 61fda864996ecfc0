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
| gain_error | `*held*` | not measured | An independent bench held the input for several periods after a full-scale residue: each residue carries about -1.8e-4 of the previous one (no output reset), 0.102 % at ff/bcs/125C/1.08V against 0.1 %. The `sgain` bench samples after residues near zero and reads 0.077 %. | Issue 11: a bench with the input held and the previous residue at both extremes; an output reset or precharge that does not cost gain. |
| settling | `*transition*` | not measured | After the largest transition the stage makes without a reset (full-scale residue of one sign to the other) an independent bench read 0.55 LSB at ss/wcs/125C/1.08V and 0.83 LSB at ss/wcs/27C/1.08V against 0.5 LSB. PRAWN's benches step from a residue near zero or from the open-loop state. | Issue 11: that transition as the settling sequence; re-centre the op-amp with a layout reserve. |
| current | `*with bias*` | not measured | An independent bench counted everything the op-amp draws, the 10 uA bias included: 601 uA at ff/bcs/125C/1.32V against 600 uA; that corner is in neither form's screened set for this row. | Issue 11: count the bias in the row and state its source; a lower-power bias. |
| cm_output | `*full-scale*` | not measured | Carrying +-0.2 V residues, an independent bench read the output common mode 25.0 mV low at ss/wcs/27C/1.08V, at the 25 mV limit; PRAWN's `cmfb` bench carries no residue. | Issue 11: read the common mode while carrying full-scale residues. |
| comp_offset | `*in stage*` | not measured | The offset row is read on the two comparators alone. Inside the stage each threshold sits 10-13 mV further out at typical (0.135 V differential decided d = 0, 0.138 V d = +1): the other comparator's regeneration kicks the shared input through the 100 ohm source (found by the model's agreement bench, issue 14). Within the +-125 mV redundancy, but not in the row. | Read the thresholds of the sub-ADC inside the stage, on its real input network, at the stage corners and over the seeds. |
| spur | `*/mc*` | not measured | The spur row is measured with nominal devices only: the two halves cancel the supply ripple exactly, so -136 dBFS says more about the bench than the circuit. | Issue 11: the spur bench over the short Monte Carlo seeds. |
| noise | `*extracted*` | not measured | No layout exists, so no extracted netlist. | Issue 12 (op-amp layout, extraction, the op-amp rows re-run on it). |
| dc_gain | `*extracted*` | not measured | No layout exists. | Issue 12. |
| phase_margin | `*extracted*` | not measured | No layout exists. | Issue 12. |
| gbw | `*extracted*` | not measured | No layout exists. | Issue 12. |
| settling | `*extracted*` | not measured | No layout exists. | Issue 12 (op-amp), issue 13 (stage). |
| gain_error | `*extracted*` | not measured | No layout exists. | Issue 12 (op-amp), issue 13 (stage). |
| gain_sigma | `*extracted*` | not measured | No layout exists. | Issue 13 (Monte Carlo on the extracted stage). |
| psrr_dc | `*extracted*` | not measured | No layout exists. | Issue 12. |
| psrr_10m | `*extracted*` | not measured | No layout exists. | Issue 12. |
| current | `*extracted*` | not measured | No layout exists. | Issue 12. |
| comp_offset | `*extracted*` | not measured | No layout exists. | Issue 13. |
| slew_rate | `*extracted*` | not measured | No layout exists. | Issue 12. |
| output_swing | `*extracted*` | not measured | No layout exists. | Issue 12. |
| cm_output | `*extracted*` | not measured | No layout exists. | Issue 12. |
| kickback | `*extracted*` | not measured | No layout exists. | Issue 13. |
| sndr | `*extracted*` | not measured | No layout exists. | Issue 13. |
| spur | `*extracted*` | not measured | No layout exists. | Issue 13. |
| view:opamp-layout | `blocks/opamp/layout.tcl` | not made | The op-amp has no layout generator yet. | Issue 12: Magic Tcl generator from the sized design. |
| view:opamp-signoff | `reports/opamp_signoff.md` | not made | No DRC (kit full deck), LVS or layout check (guard rings, shield) of the op-amp. | Issue 12: `prawn signoff opamp`, its report committed. |
| view:stage-layout | `blocks/stage/layout.tcl` | not made | The stage (MIM array, switches, comparators, logic) has no layout generator yet. | Issue 13. |
| view:stage-signoff | `reports/stage_signoff.md` | not made | No DRC, LVS or layout check of the whole stage. | Issue 13. |
| view:lef | `blocks/stage/stage.lef` | not made | No LEF of the stage. | Issue 14, after issue 13. |
| view:model-extracted | `reports/stage_model_extracted.md` | not made | The stage model agrees with the schematic-level stage (`prawn model`, `views-feature-8`); the agreement with the extracted stage needs its layout. | Issue 14, after issue 13: `prawn model TARGET -design` on the extracted stage, its report committed. |
| view:datasheet | `datasheet/adc10b20m.md` | not made | PRAWN writes no datasheet yet. | Issue 14. |
