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
| gain_error | `ff/bcs/125C/1.08V stage` | fails | Under the worst-case sequences (input held, previous residue at either extreme) the whole stage's gain error at ff/bcs/125C/1.08V is 0.103-0.108 % against 0.1 %: the op-amp's DC gain there is 72.4 dB (0.057 % from 1/(A beta) alone), the stage adds about 0.035 % of finite-gain and common-mode effects (its output common mode sits 30-45 mV low at this corner, below). At every other corner of the short form the stage holds it (0.080-0.087 %). | More DC gain at 125 C and 1.08 V, where the output device's intrinsic gain (66 at L = 0.3 um) and the squeezed stage-1 stack set it: gain-boosted cascodes or a longer output device with the stage-1 headroom kept; with the common-mode error below fixed, the stage's own share falls. |
| cm_output | `*/125C/1.08V stage` | fails | In the whole stage at 125 C and 1.08 V the output common mode sits 35-46 mV low at the end of the amplify phases (25 mV limit; the op-amp's own line, in its loop bench, holds at 21-24 mV). Both CMFBs are switched-capacitor ones: they have no gain, so every mismatch of the bias replicas (the tail's and the output device's channel-length modulation against their diode references, at 125 C largest) lands in the common mode one to one, and the stage's sampling phase (op-amp open loop, top plates at vcmi) adds a few mV. | A CMFB with gain (an error amplifier on the SC-sensed common mode, or a slow integrator trimming the SC reference), or replicas at the devices' own drain voltages; keep the held-residue and transition sequences that found it. |
| noise | `* reserve` | fails | The re-centred op-amp puts 0.196 mV at ff/bcs/125C/1.08V against the 0.19 mV design reserve (0.2 mV limit: passes). The bandwidth that holds GBW at 165 MHz at ss/wcs/125C (MIM -10 % at bcs, +10 % at wcs) is 25 % wider at the noise's worst corner, and most of the noise comes from above the loop's unity-gain frequency (output stage, nulling resistor). | A bias whose gm tracks the MIM (switched-capacitor referenced), which holds GBW over the cap corner, so that the fast corners carry no excess bandwidth. |
| dc_gain | `* reserve` | fails | DC gain at ff/bcs/125C/1.08V is 72.6 dB against the 75 dB reserve (72 dB limit: passes). Layout parasitics add capacitance, not conductance, so the reserve guards little here; the gain error row is measured directly. | With the gain-error plan above (gain-boosted cascodes). |
| gain_error | `* reserve` | fails | The stage's worst gain error (0.108 % at ff/bcs/125C/1.08V, above) is above its 0.08 % reserve too. | As the gain_error line above. |
| comp_offset | `*in stage*` | not measured | The offset row is read on the two comparators alone. Inside the stage each threshold sits 10-13 mV further out at typical (0.135 V differential decided d = 0, 0.138 V d = +1): the other comparator's regeneration kicks the shared input through the 100 ohm source (found by the model's agreement bench, issue 14). Within the +-125 mV redundancy, but not in the row. | Read the thresholds of the sub-ADC inside the stage, on its real input network, at the stage corners and over the seeds. |
| settling | `*stage*extracted*` | not measured | The op-amp's own settling line is measured on its extracted netlist (`prawn check -extracted`); the whole stage's needs the stage's layout (cap array, switches, comparators). | Issue 13. |
| gain_error | `*stage*extracted*` | not measured | The op-amp's own gain_error line is measured on its extracted netlist (`prawn check -extracted`); the whole stage's needs the stage's layout (cap array, switches, comparators). | Issue 13. |
| gain_sigma | `*extracted*` | not measured | The stage (cap array, switches, comparators) has no layout yet. | Issue 13 (Monte Carlo on the extracted stage). |
| comp_offset | `*extracted*` | not measured | The stage (cap array, switches, comparators) has no layout yet. | Issue 13. |
| cm_output | `* extracted` | fails | The extracted op-amp's output common mode in its worst-case bench: 27.0 mV at ff/bcs/125C/1.32V and 25.2 mV at ss/wcs/125C/1.08V (schematic 22.7 and 22.0 mV; 17.3 mV at typical, schematic 15.0). The layout adds 2-4 mV: the CMFB control nodes cm1, cm2 float on capacitors through each amplify phase and take charge from every clock edge that couples into them (with cm2 routed beside p2 it was 3.6 fF and 8-10 mV; the bus order now keeps the clocks outermost: 0.2 fF). The schematic's own 15-23 mV is the switched-capacitor CMFBs' replica error (see the stage line above): at ff/bcs/125C/1.32V cm2 sits 16 mV below its replica bias vbn2 and the stage-1 output 7 mV above vref1. | The CMFB rework of the stage line above (replicas at the devices' own drain voltages or a CMFB with gain), aimed at about 12 mV worst in the schematic so that the layout's few mV fit. |
| cm_output | `*stage*extracted*` | not measured | The whole stage's needs the stage's layout. | Issue 13. |
| kickback | `*extracted*` | not measured | The stage (cap array, switches, comparators) has no layout yet. | Issue 13. |
| sndr | `*extracted*` | not measured | The stage (cap array, switches, comparators) has no layout yet. | Issue 13. |
| spur | `*extracted*` | not measured | The stage (cap array, switches, comparators) has no layout yet. | Issue 13. |
| view:stage-layout | `blocks/stage/layout.tcl` | not made | The stage (MIM array, switches, comparators, logic) has no layout generator yet. | Issue 13. |
| view:stage-signoff | `reports/stage_signoff.md` | not made | No DRC, LVS or layout check of the whole stage. | Issue 13. |
| view:lef | `blocks/stage/stage.lef` | not made | No LEF of the stage. | Issue 14, after issue 13. |
| view:model-extracted | `reports/stage_model_extracted.md` | not made | The stage model agrees with the schematic-level stage (`prawn model`, `views-feature-8`); the agreement with the extracted stage needs its layout. | Issue 14, after issue 13: `prawn model TARGET -design` on the extracted stage, its report committed. |
| view:datasheet | `datasheet/adc10b20m.md` | not made | PRAWN writes no datasheet yet. | Issue 14. |
