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
| noise | `* reserve` | fails | The op-amp puts 0.197 mV at ff/bcs/125C/1.32V (short form, 2026-12-17; 0.198 mV in the last full form, the worst of all 135 corners) against the 0.19 mV design reserve (0.2 mV limit: passes). The bandwidth that holds GBW at 165 MHz at ss/wcs/125C (MIM -10 % at bcs, +10 % at wcs) is 25 % wider at the noise's worst corner, and most of the noise comes from above the loop's unity-gain frequency (output stage, nulling resistor). | A bias whose gm tracks the MIM (switched-capacitor referenced), which holds GBW over the cap corner, so that the fast corners carry no excess bandwidth. Measured 2026-12-17 (.noise per device at ff/bcs/125C/1.32V, output noise power): the output devices and the stage-1 loads lead, then the input pair, the output loads and the nulling resistors; the stage-1 load at gm/ID 6.5 instead of 8 gives 0.1927 mV (2.4 % less) but costs 0.9 dB of the DC gain above, so the two rows are fixed together. |
| dc_gain | `* reserve` | fails | DC gain at ff/bcs/125C/1.08V is 72.4 dB against the 75 dB reserve (72 dB limit: passes by 0.4 dB). Layout parasitics add capacitance, not conductance, so the reserve guards little here (the extracted op-amp reads 72.1 dB, inside the limit by 0.14 dB only); the stage's gain error, which the DC gain serves, is measured directly and passes with the extracted stage (0.071 % at the short form's worst corner against 0.1 %; 0.0953 % at ff/bcs/125C/1.08V, where the cut-off full form of 2026-12-17 moved the stage's worst corner and the short form does not yet run it: README). | Where it goes, from the operating point at ff/bcs/125C/1.08V (2026-12-17): stage 1 gives 40 dB (gm 1.24 mS of the input device into the NMOS cascode side's 170 kohm in parallel with the PMOS load's 153 kohm; the input device and its cascode sit 50 mV above VDSAT, gm/gds 13 and 14), stage 2 34 dB (gm 2.66 mS of the output device into its own 24 kohm in parallel with the cascoded load's 74 kohm). The sizing's knobs do not reach 75 dB (ac bench, same corner): output device at L = 0.4 um 70.4 dB (wider, less VSD margin; phase margin 60.9 deg at ss/bcs/27C/1.08V), output cascode at L = 0.5 um +0.4 dB, stage-1 load at gm/ID 6.5 -0.9 dB; the load's L is at the tables' 2 um end. Plan: gain-boosted stage-1 cascodes (the NMOS side then far above the load: stage 1 into 153 kohm, +5.6 dB ideal). The schematic study reports/dcgain_study.md (hand-edited netlists, the project's ac, settle and flip benches) found a variant that fits the 1.08 V headroom: PMOS common-source boosters on a follower-held source node, 75 fF on their outputs, cascodes at 0.4 um: 76.24 dB worst of 135 corners with noise, GBW, phase margin and the current row held. Next: into the sizing code and opamp.sp.in, the boosters' mismatch, the stage benches, the op-amp's layout and sign-off again. |
| gain_error | `ff/bcs/125C/1.08V stage reserve` | not measured | Not run by the short form, which takes the stage's gain-error corner from reports/worst_corners.tsv of the full form at bb6558b (ss/bcs/-40C/1.08V). A full form on the current design, cut off after its stage transients on 2026-12-17, moved the stage's worst corner here: 0.0859 % (schematic), and `prawn check -corners ff/bcs/125C/1.08V -benches sgain -extracted` read 0.0953 % on the extracted stage: inside the 0.1 % limit by 0.005 %, over the 0.08 % design reserve. | A full form to the end (it rewrites the corner file; this entry then turns into a failing reserve line), and the gain-boosted op-amp of reports/dcgain_study.md, which halves the op-amp's own gain error at this corner (0.079 % to 0.043 %). |
| gain_sigma | `*/mc30 *` | not measured | The brief's 30 fixed-seed Monte Carlo runs of the gain error on the current design (the comparators' antenna diodes since issue 20, the top-plate switch and CMFB fixes before them). The short form holds 10 seeds on the schematic stage and 3 on the extracted one (tt/typ/27C/1.20V/mc10 stage sigma 0.0291 % against 0.05 %, 2026-12-17); the last 30-seed run of the stage's sgain was the cut-off full form at dcd6071, before the diodes (README, "Results of the whole check"). | A full form to the end on the current design (`prawn check -form full`, about 2 h with 6 jobs): its mc30 lines replace this entry, and it rewrites reports/worst_corners.tsv with two worst corners per row. |
| gain_error | `*/mc30 *` | not measured | The same 30 seeds' mean stage gain error on the current design: the short form holds 10 seeds (tt/typ/27C/1.20V/mc10 stage mean) and 3 extracted. | The full form above. |
| comp_offset | `*/mc30 *` | not measured | The brief's 30 fixed-seed runs of the comparators' offset on the current design: the short form holds 10 seeds of the comparators alone (compoff) and 3 of their thresholds inside the extracted stage (cth); the last 30-seed compoff run was bb6558b's full form (sigma 9.6 mV against 20 mV). | The full form above. |
