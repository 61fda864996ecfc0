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
| gain_error | `*stage*extracted*` | fails | The whole stage's gain error after extraction (issue 13) reads 0.103 % at typical and 0.123-0.149 % at the eight stage corners with the MIM at bcs and the supply at 1.08 V (worst ss/bcs/-40C/1.08V 0.149 %), where the schematic reads 0.066 % and 0.076-0.089 %. Ablations on the extracted netlist put it on the boosted gates of the bottom-plate switches: their wiring takes a share of the bootstrap capacitor's charge, the boost and so the input switches' on-resistance and its dependence on the input suffer (the first extraction: 0.154 % at typical, the boost 0.80 V against 0.95 V). Drawing each bootstrap beside its switches, shielding the cell's bus and counting 40 fF of wiring in the sizing (boot_wire_cap) brought typical to 0.103 %; bootstrap capacitors grown another 36 % in the extracted netlist read 0.078 % at typical and 0.118 % at ss/bcs/-40C/1.08V. The rest follows the boost, the top switches' turn-off and the previous residue's memory (0.15 mV against 0.09 mV in the schematic). | Measure the boost and the sampling instant on the extracted stage at ss/bcs/-40C/1.08V (gip and gt against the schematic's), then size for them: a larger boot_ratio or bootstrap devices that turn the top switches off faster; the top switch at half its width (the design branch of issue 11's follow-up) kicks the top plates half as hard. |
| cm_output | `ff/bcs/125C/* stage*` | fails | In the whole stage at ff/bcs/125C the output common mode sits 27-29 mV (schematic) and 30 mV (extracted, 1.32 V) low at the end of the amplify phases (25 mV limit; every other stage corner holds; the op-amp's own line holds at 9-17 mV at every corner). The stage adds 14-16 mV to the op-amp's own error: in the sampling phase the op-amp runs open loop with its inputs at vcmi and the CMFB's switched capacitors share their charge while the outputs sit at the previous residue, and the switches' charge lands on the floating control nodes. | A CMFB with gain (an error amplifier on the SC-sensed common mode, or a slow integrator trimming the SC reference), or an output reset to vcm in the sampling phase that the gain error row tolerates; keep the held-residue and transition sequences that found it. |
| noise | `* reserve` | fails | The op-amp puts 0.198 mV at ff/bcs/125C/1.32V (full form; the worst of all 135 corners) against the 0.19 mV design reserve (0.2 mV limit: passes). The bandwidth that holds GBW at 165 MHz at ss/wcs/125C (MIM -10 % at bcs, +10 % at wcs) is 25 % wider at the noise's worst corner, and most of the noise comes from above the loop's unity-gain frequency (output stage, nulling resistor). | A bias whose gm tracks the MIM (switched-capacitor referenced), which holds GBW over the cap corner, so that the fast corners carry no excess bandwidth. |
| dc_gain | `* reserve` | fails | DC gain at ff/bcs/125C/1.08V is 72.3 dB against the 75 dB reserve (72 dB limit: passes). Layout parasitics add capacitance, not conductance, so the reserve guards little here; the gain error row is measured directly. | With the gain-error plan above (gain-boosted cascodes). |
| gain_error | `* reserve` | fails | The stage's gain error reads up to 0.089 % in the schematic (ff/bcs/125C/1.08V; every stage corner now inside the 0.1 % row since the bootstrap capacitors count their wiring) against the 0.08 % reserve, and the extracted stage fails the row itself (above). | As the extracted gain_error line above. |
| current | `* reserve` | fails | The op-amp draws 573 uA at ff/wcs/125C/1.32V under full-scale transitions (full form; 570.8 uA at ff/bcs/125C/1.32V), against the 570 uA design reserve (600 uA limit: passes). Issue 12's CMFB rework put the stage-1 output common mode where the replica says (it sat 10 mV high before), so the output devices carry their mirrored current plus the 0.3 um device's channel-length modulation at VSD 0.72 V against its diode replica's 0.33 V: 9 % more than before; slew_fraction 0.33 took I2 down 11 %. | A replica diode for vref1 at the output devices' own VSD (it sets I2 at every supply, not only the sizing corner's), which frees the slew allowance again. |
| view:model-extracted | `reports/stage_model_extracted.md` | not made | The stage model agrees with the schematic-level stage (`prawn model`, `views-feature-8`). Against the extracted stage (`prawn model -design build/extracted/<target> -figures extracted`, run 2026-12-17) the residues and settling agree (0.12 and 0.008 LSB) but one decision differs: at -0.145 V the extracted stage decides d = 0, the model d = -1: the lower comparator's threshold inside the extracted stage (comp_offset above). The model now takes its comparators' offsets from the in-stage bench (cth) where the check ran it, and each comparator now sits in a cell of its own, its halves mirrored (the extracted stage's thresholds -7.5 and -19.5 mV from +-Vref/4 at typical, within the 20 mV row). | The agreement again on the extracted stage with the in-stage offsets, its report committed. |
