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
| noise | `* reserve` | fails | The op-amp puts 0.197 mV at ff/bcs/125C/1.32V (short form, 2026-12-17; 0.198 mV in the last full form, the worst of all 135 corners) against the 0.19 mV design reserve (0.2 mV limit: passes). The bandwidth that holds GBW at 165 MHz at ss/wcs/125C (MIM -10 % at bcs, +10 % at wcs) is 25 % wider at the noise's worst corner, and most of the noise comes from above the loop's unity-gain frequency (output stage, nulling resistor). | A bias whose gm tracks the MIM (switched-capacitor referenced), which holds GBW over the cap corner, so that the fast corners carry no excess bandwidth. |
| dc_gain | `* reserve` | fails | DC gain at ff/bcs/125C/1.08V is 72.4 dB against the 75 dB reserve (72 dB limit: passes by 0.4 dB). Layout parasitics add capacitance, not conductance, so the reserve guards little here (the extracted op-amp reads 72.1 dB, inside the limit by 0.14 dB only); the stage's gain error, which the DC gain serves, is measured directly and passes with the extracted stage (0.071 % at its worst corner against 0.1 %). | Gain-boosted cascodes (or a longer output cascode) for the ff/125C corners, with the op-amp's layout and sign-off again. |
