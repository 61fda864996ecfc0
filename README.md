# PRAWN — Pipeline Residue Amplifier Workbench Nodal

PRAWN is a Tcl tool that sizes switched-capacitor pipeline ADC stages on
IHP SG13G2 1.2 V CMOS (`sg13_lv_nmos`, `sg13_lv_pmos`, `cap_cmim`). From a
converter target it derives the stage's capacitors, bandwidth, inversion
levels, currents and device widths with the class-A switched-capacitor
analysis of Murmann's ADC-trends paper (kT/C, f_T ≈ 50·fs, gm/ID,
settling, FOM), using gm/ID tables that ngspice measures on the kit's own
models.

Release 0.2 is not met yet, and no release is cut: on top of release 0.1
(device tables, the paper's equations, the sizing report, the fixed
specification table) PRAWN sizes a fully differential two-stage Miller
op-amp with switched-capacitor CMFB (part 1) and the whole first stage
around it (part 2): a flip-around 1.5-bit MDAC with bootstrapped switches,
two StrongARM comparators and the decision logic. It writes their
netlists and holds op-amp and stage against the specification over
corners and Monte Carlo with ngspice benches, including a coherent FFT of
the stage and a supply-spur bench with kit standard cells. Since issue 11
every transient row is measured under its worst realistic sequence (full-
scale transitions, held inputs after either extreme residue, held full-
scale residues, references through a stated source impedance) and the
op-amp is re-centred for it. The op-amp is laid out
(`blocks/opamp/layout.tcl`), signed off with the kit's KLayout DRC and LVS
(`prawn signoff`), extracted with klayout-pex, and its rows run again on
the extracted netlist beside the schematic's (`prawn check -extracted`):
every op-amp row holds after extraction at every corner of the short form.
Since issue 13 the whole stage is laid out too (`blocks/stage/layout.tcl`:
op-amp, common-centroid capacitor array, switches with their bootstraps,
comparators, logic, decoupling), signed off whole (kit DRC 0 with the
antenna rules since issue 20, the comparators' threshold inputs carrying
antenna diodes; LVS match with its 26 pins, each paired by name; guard
rings, shields, the array's dummy ring), written
as LEF, extracted, and the stage's benches run on the extracted stage:
every row holds on the extracted stage at every corner the short form
takes from the worst-corner file and over its seeds (the corner rule's
mirrored corners, issue 21, run on the schematic only), and the stage model agrees with the extracted stage
(`reports/stage_model_extracted.md`). Two signed-off blocks: the op-amp
and the whole stage. What is left, three design reserves not yet reached
(the op-amp's noise and DC gain at ff/bcs/125C, and the stage's gain
error at ff/bcs/125C/1.08V, which the short form does not run yet; all
inside their limits), and the brief's 30-seed Monte Carlo of gain error
and comparator offset on the current design (the short form holds 10
seeds; no full form has run to its end since the antenna diodes), stands
in `spec/unmet.md`. `make stage` ends with the datasheet
(`prawn datasheet`), which shows both layouts and their sign-off.

## Releases

`spec/unmet.md` is the one list of figures not yet met or not yet
measured, and of views not yet made. `.ci/run` prints it at the end of
every run. A release (a package version without a pre-release letter in
`lib/prawn/pkgIndex.tcl`, a line "This is release X" here) is cut only
while that list is empty; `unmet-release-1` holds the rule. Until then the
package is `0.2b1`.

## The two commands

```sh
make stage   # the main job: target -> tables (if missing) -> sizing report
             # -> sized op-amp and stage netlists -> the op-amp's layout,
             # then the whole stage's: kit DRC and LVS, ring, shield and
             # dummy-ring checks, extraction of both -> short check over
             # corners and Monte Carlo, the op-amp's rows also on its
             # extracted netlist, the stage's on the extracted stage ->
             # the datasheet datasheet/<target>.md with its plots
make test    # the tcltest suite; its last line reads "N passed, N failed"
```

Both install what is missing first (`scripts/deps.sh`: Tcl, Debian's
`tcllib`, `ngspice`, `gnuplot`, `xschem`, `time` via apt-get) and need
the IHP kit under `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`), OpenVAF,
Magic and KLayout (its Python module in `$PYTHON_EXE`) on the PATH;
without them they stop with one line. klayout-pex goes into a Python 3.12
venv outside the repository (`~/.cache/prawn/kpex-venv`, or
`PRAWN_KPEX_VENV`), installed on first use. `make stage
TARGET=path/to/target.tcl` sizes another target.

`.ci/run` runs `make test`, then prints `spec/unmet.md`, whatever the
suite gave. The suite's last lines are a time table: each test file's
wall-clock time and the CPU seconds of its tool runs (every ngspice,
Magic, KLayout or OpenVAF run goes through `prawn::sim`, which keeps its
CPU time with `/usr/bin/time`), so a landing that slows the suite shows
where. <!-- measured -->The project's CI ran the suite of 254 tests at commit dcd6071
(2026-12-17) in **23 min 21 s** (1401 s wall, 5706 CPU seconds in 439
tool runs): inside the 25 min this project aims at. Three tests failed
there, each mended since: `cli-check-1` expected the list of benches
without `cth`; `worst-fault-3`'s plant (the top-plate dummies removed) no
longer showed once the top switch was narrowed to 24 um, so it now
widens the switch four times as well; `unmet-read-1` expected all three
'stands' words in the list, which now holds only 'fails' rows. The
slowest files there: `stagelayout.test` 3.3 min, `opamp_layout.test` 3.2
min, `stage.test` 2.8 min, `worst.test` 2.1 min, `signoff.test` 1.4 min;
the shared sign-off and short check ran in the background throughout.
The project's CI passed the landing of commit e76ab22 (issues 19–25,
2026-12-17) in 1281 s (21.4 min).<!-- /measured -->

<!-- measured -->After issues 28–30: a clean clone at commit d98a3f0 pinned to 2
cores of this machine, its other cores idle (`CI=true taskset -c 0,1
bash .ci/run`, 2026-12-17 23:24 UTC): **311 passed, 0 failed in 40.5
min** (2428 s wall, 4656 CPU seconds in 529 tool runs; the shared
sign-off and short check 35.8 min in the background, 3419 CPU s):
inside the 60 min limit, over the 25 min this project aims at. The
shared run is the critical path; the slowest files beside it:
`stagelayout.test` 6.5 min, `opamp_layout.test` 4.7 min, `stage.test`
4.7 min, `worst.test` 2.4 min, `check.test` 2.2 min. The same pinned run
after issues 19–25 (commit b861c0c, 2026-12-17 19:07 UTC): 295 passed in
50.3 min, 5801 CPU seconds, with the shared run 45.3 min.<!-- /measured -->

<!-- measured -->When the per-cell sign-off came (2026-12-17, commit f83a4d9), it
cost about 330 CPU s, the whole stage's sign-off about 640 CPU s, its
extraction 360 to 750 CPU s (kpex; the larger on a loaded machine), its
benches on the extracted stage about 1700 s.<!-- /measured --> The next
saving is the stage's Monte Carlo in the short form (10 seeds of sgain
and compoff on the schematic beside 3 on the extracted stage).

What took the time out:

- the sign-off and the short check run in the background from the start
  while the files that read neither fill the other core, and
  `opamp_layout.test` reads the suite's one sign-off instead of running
  its own;

- the committed design's short check runs once per suite and is shared
  (before: `check.test` ran it, and the planted faults and other files
  re-ran parts of it);
- the short form runs typical and each row's worst corners of the last
  full form, bench by bench (27 nominal runs at 16 corners then; 32 at 20
  since every row takes two corners besides typical, "The checker"), instead of
  screening 32 extremes with the AC bench and running all nine benches at
  three corners; all runs of a check go to the job runner as one batch,
  longest first;
- the stage's Monte Carlo in the short form is 10 seeds (30 in the full
  form): each seed is a whole-stage transient (<!-- measured -->sgain
  21 CPU s, compoff 12 CPU s, 2026-12-16 at commit 68725fc<!-- /measured -->);
- the comparator ramp takes 3 mV steps (100 decisions): over 3 seeds σ
  13.9 mV and the largest offset 30.2 mV, against 14.0 and 28.6 mV with
  1.5 mV steps, for 35 % less CPU;
- each planted fault runs only the benches of its named rows at those
  rows' worst corners (the op-amp's) or at typical (the stage's).

Nothing is skipped: `tests/all.tcl` counts a skipped test as a failure.

`make stage` prints, in order: the measured maximum gm/ID per device and
corner (`prawn gmidmax`), the paper's relations recomputed (`prawn paper`),
the specification table (`prawn spec`), the sizing report of the op-amp
and of the stage's switches and comparators (`prawn size`, also
`build/size/<target>.json` and `.txt`), the op-amp's sign-off (`prawn
signoff`: layout, kit DRC and LVS, ring and shield checks, extraction
into `build/extracted/<target>`; its report in
`build/signoff/<target>/opamp_signoff.md`; then the whole stage's
sign-off and extraction into the same folder, report
`build/signoff/<target>/stage_signoff.md`), and runs the short check
(`prawn check -extracted`), which writes the sized netlists where `prawn
design` does (`build/design/<target>/opamp.sp`, `mdac.sp`, `stage.sp`),
prints one table of every row of op-amp and stage (see "Results of the
whole check") with the extracted op-amp's lines, then schematic and
extracted side by side, and exits 1 if a row fails that `spec/unmet.md`
does not name. `make stage FORM=full` runs the full corner set.

Each step adds its wall time and its tools' CPU time to a run record
(`prawn times`, `lib/prawn/timing.tcl`: the Makefile opens it with the
date, commit, cores and load, and every `bin/prawn` command run while
`PRAWN_TIMES` names it adds a line), and the last step writes
`build/make_stage_time.md`; `reports/make_stage_time.md` is the copy of a
run on a clean clone that the figures below are held to
(`readme-time-2`). <!-- measured -->On this machine, `make stage` took 15.9 min (957 s) at commit ca010d3 on 2026-12-17, a clean clone, 8 cores and nothing else running: the sign-off 9.2 min (550 s, one core), the check 6.2 min (372 s) (`reports/make_stage_time.md`; the datasheet 34 s, the reports before the sign-off under a second).<!-- /measured --> Every run time this README states stands
in a span marked as measured that names its date and a commit of this
repository (`readme-time-1`; an unmarked one, a span without its date, or
a commit not in the history is named by `readme-time-3`'s plants; a
shallow clone holds no history to look the commits up in, and there only
their form is checked): a
figure of another day's run is that run's, not a promise for this one.
<!-- measured -->Before issue 30 this paragraph said "about 10 minutes: the sign-off 3
min (one core), the check 6 min", which no run had given; the issue's
run on a clean clone at commit e76ab22 (2026-12-17, 8 idle cores) took 16.2
min, its sign-off 9.6.<!-- /measured -->

## Where things are

| path | what |
|---|---|
| `bin/prawn` | command-line front end (`prawn help`) |
| `lib/prawn/` | the Tcl package: `util`, `sim` (the one job runner of every external tool run: ngspice, Magic, KLayout, OpenVAF, xschem, klayout-pex; progress, exit status, logs, CPU seconds), `signoff` (CDL for the kit's LVS, kit DRC and LVS with verdicts from their databases, Magic DRC as second opinion, each pin's antenna ratio by the kit's formula with `antenna.py`), `layout` (Magic Tcl primitives: devices, rows with dummies, common-centroid pairs, guard rings, rppd that survives to GDS, MIM, routing, pins; the guard-ring check), `blockgen` (table-driven blocks in Magic: MOS groups in rings on an axis, mirrored passives, a shielded Metal5 bus, pins; the op-amp and the stage's cells), `opamplayout` (the op-amp's sign-off run and report), `stagelayout` (the MDAC capacitor array's units, LVS reference and sign-off, `capring.py` its dummy-ring check; the whole stage's partition into cells, sign-off, LEF and extraction), `extract` (klayout-pex extraction into a design folder the benches run), `meas` (measurement arithmetic: the coherent FFT), `eqn` (paper's equations), `tables` (characterization and lookup), `size` (first-stage sizing), `spec` (specification table, `spec/unmet.md`, the release rule), `netlist` (op-amp device sizes, sized netlist), `bench` (corner set, op-amp benches), `stage` (switch and comparator sizing, stage netlist, clock phases, stage benches), `check` (the checker), `spice` (netlists read as data, flattened and compared as graphs), `views` (xschem symbols and schematics), `model` (the stage model's parameters and agreement bench), `datasheet` (the datasheet: tables from one check and one sign-off, plots, read back against check.json), `timing` (the main job's run record, `prawn times`) |
| `blocks/char/char.sp.in` | the ngspice control script template for the device sweeps |
| `blocks/opamp/` | the op-amp topology (`opamp.sp.in`, hand-written SPICE), the bench circuits (`loop.cir.in`, `flip.cir.in`) and their ngspice control scripts (`ac`, `settle`, `flip`, `cmfb`, `tian` `.ctl.in`) |
| `blocks/stage/` | the stage topology (`stage.sp.in`: MDAC, bootstraps, comparators, logic), the stage bench circuit (`stage.cir.in`), the comparator offset bench (`compoff.cir.in`), the switch characterization deck (`ron.sp.in`), the behavioural model (`stage_model.va`) and the stage's xschem symbol (`stage.sym`; the op-amp's is `blocks/opamp/opamp.sym`) |
| `blocks/opamp/layout.tcl` | the op-amp's Magic Tcl layout generator (floor plan in its header; tables, then one loop) |
| `blocks/stage/caparray.tcl` | the MDAC capacitors' common-centroid MIM array generator (pattern, floor plan and shield in its header); `lib/prawn/stagelayout.tcl` signs it off |
| `blocks/stage/layout.tcl` | the whole stage's Magic generator: the cells' tables (switches, top-plate switches, sub-ADC), the decoupling cell, the floor plan, channels, side bus, top plates, guard rings, pins, LEF |
| `blocks/stage/stage.lef` | the stage's LEF (committed by `prawn signoff -commit 1`) |
| `reports/` | short committed reports (the full-form check, the short check of op-amp and stage, the op-amp's sign-off `opamp_signoff.md`, the whole stage's `stage_signoff.md`, the main job's run record `make_stage_time.md`) |
| `tables/` | committed device tables, one per device, corner and temperature |
| `targets/adc10b20m.tcl` | the default target: 10 bit, 20 MS/s, 1.5 bit/stage, 1 Vpp diff, 1.2 V |
| `spec/stage1.spec` | the specification table, machine-readable |
| `spec/REVIEW.md` | the one-time review of every row, with reasons |
| `spec/unmet.md` | the one list of figures not yet met or not yet measured, and views not yet made |
| `reports/worst_corners.tsv` | each row's worst corners (two per kind of line from the next full form on; one in bb6558b's) and worst seeds of the last full form: the short form's corners |
| `tests/` | tcltest files, `tests/all.tcl` runs them; `tests/cases/` holds inputs PRAWN's tests write themselves |
| `build/` | everything generated (decks, ngspice logs, raw data, sizing results); git-ignored |

## Commands

```
prawn char ?-devices L? ?-corners L? ?-temps L?
prawn lookup DEVICE CORNER L gmid=VALUE QUANTITY ?vds=VALUE? ?temp=VALUE?
prawn gmidmax
prawn paper
prawn size TARGET
prawn design TARGET ?DIR?
prawn check TARGET ?-form short|full? ?-design DIR? ?-corners LIST? ?-benches LIST? ?-seeds N? ?-extracted DIR?
prawn signoff TARGET ?-design DIR? ?-out DIR? ?-commit 1? ?-extract 0|1?
prawn caparray TARGET ?-design DIR? ?-out DIR?
prawn views TARGET ?-design DIR? ?-out DIR? ?-commit 1?
prawn model TARGET ?-design DIR? ?-check FILE? ?-out DIR?
prawn datasheet TARGET ?-check DIR? ?-signoff DIR? ?-out FILE? ?-design DIR? ?-verify 1?
prawn spec ?SPECFILE?
```

`prawn lookup nmos tt 0.2 gmid=15 ft` prints one number in SI units:
QUANTITY is `ft` (Hz), `gmgds`, `idw` (A/m), `vgs` (V), `vth` (V), `gmid`
(S/A), and also `gamma` (thermal-noise factor) or `cggw` (F/m); `vgs=VALUE`
may replace `gmid=VALUE` as the axis. VDS is VDD/2 = 0.6 V unless `vds=` is
given; temperature 27 °C unless `temp=` (−40, 27 or 125). L is in µm,
anywhere from 0.13 to 2 (linear between the table's lengths). Errors
(unknown corner, value outside the table) are one line on stderr, exit 1.

## Device tables (the gm/ID method)

`prawn char` writes one ngspice deck per device, corner (`cornerMOSlv.lib`
`mos_tt`, `mos_ff`, `mos_ss`) and temperature (−40, 27, 125 °C), each
holding all six lengths (0.13, 0.2, 0.3, 0.5, 1, 2 µm), sweeps VGS from 0
to 1.2 V in 20 mV steps at VDS = 0.3, 0.6 and 0.9 V (VSB = 0), and runs
them in parallel with progress shown. Devices are W = 10 µm as two 5 µm
fingers. From the PSP model's operating-point outputs it writes ID/W, gm/ID,
f_T = gm/(2π(Cgg + Cgs,ov + Cgd,ov)) (overlaps included: PSP's `cgg` is the
intrinsic part only), gm/gds, Vth, the thermal-noise factor
γ = S_id/(4kT·gm) from the model's noise PSD, and Cgg/W. PMOS is swept with
negative voltages and stored as magnitudes. Each table has one header line
naming the columns with their units; device, corner and temperature are in
its file name (`tables/sg13_lv_nmos_tt_27C.tsv`).

Characterizing all 18 decks (2 devices × 3 corners × 3 temperatures,
6 lengths each) <!-- measured -->takes **1.8 s on 2 cores** (`taskset -c 0,1`, measured
2026-12-16, commit bad1914)<!-- /measured -->. The tables are committed (about 1.5 MB of text) and
`make stage` regenerates them only when missing; a test re-runs one deck
and checks it is byte-identical to the committed table, and another
checks f_T against an independent AC current-gain simulation.

Measured maximum gm/ID at VDS = 0.6 V (from `prawn gmidmax`), beside the
paper's 1/(n·kT/q) with n = 1.5:

| device | 27 °C | −40 °C | 125 °C | paper, 27 °C | n implied, 27 °C |
|---|---|---|---|---|---|
| nmos (tt) | 31.7 S/A | 40.6 S/A | 23.5 S/A | 25.8 S/A | 1.22 |
| pmos (tt) | 31.8 S/A | 41.6 S/A | 23.3 S/A | 25.8 S/A | 1.21 |

The thin-oxide devices of this kit reach n ≈ 1.2 at long channel: the
paper's n ≈ 1.5 is conservative here. As the paper notes (sec. 5.1), gm/ID
gains little near its maximum while f_T collapses, so the sizing caps
gm/ID at 85 % of the measured maximum.

## The equations (`prawn paper`)

`lib/prawn/eqn.tcl` implements kT/C noise and the capacitor for a noise
target, ENOB, FOM, (P/fs)min = 4kT·SNR, E_Q,in, gm/ID in square law and weak
inversion, f_T ≈ 50·fs, settling time constants and the class-A charge
efficiency (charge delivered to the load over charge drawn; bounded by 1/N
for N time constants). The tests recompute the paper's relations: 6 dB of
SNR costs 4× P/fs, an octave of oversampling gains half a bit, weak
inversion gives 25.8 S/A at 300 K. The paper's E_Q,in example (SAR of [15],
pipeline of [16]) is only compared: its full scale is not given, so PRAWN
prints the full scale that reproduces each number (0.98 V and 0.56 V).

## Sizing (`prawn size targets/adc10b20m.tcl`)

Each step is printed with its equation: LSB; the noise budget split between
sampling and the amplify phase; Cs+Cf from kT/C at the hottest corner, then
Cs = Cf = max(kT/C, MIM matching for the `gain_sigma` row, using the kit's
own MIM density and mismatch); the next-stage load; the amplify time after
non-overlap, the slew allowance and the linear settling time; N = ln(2048)
time constants for 0.5 LSB; f_u and GBW = f_u/β; the inversion level from
f_T = 50·fs in the tables (corner `ss`, 125 °C); the input capacitance
iterated into β; the Miller capacitor (load ratio or amplify-phase noise),
gm1, gm2 for the second pole, slew rate and currents; widths; class-A
efficiency; P/fs against (P/fs)min; projected SNDR, ENOB and FOM.

For the default target as committed (its knobs as the benches of release
0.2 and release 0.3 left them, each with its reason in the target file):
Cs = Cf = 624.7 fF per side, β = 0.4345, GBW in force 204.9 MHz (the
settling's 173.7 MHz times `gbw_margin` = 1.18), Cc = 918.7 fF,
gm/ID 16.6 S/A (input, L = 0.5 µm) and 13.9 S/A (output, L = 0.3 µm),
**491.8 µA** estimated for the op-amp with CMFB and bias (budget
600 µA), class-A efficiency 5.7 % (bound `1/N` = 13 %), P/fs
429.5× (P/fs)min, above the paper's ~300× asymptote, projected ENOB 9.7
and FOM 77.7 fJ/step. <!-- history -->With the release 0.1 knobs (even
noise split, X = 2, no GBW margin) the equations of release 0.1 gave
300 fF, 225 µA and 196×<!-- /history -->; the benches showed those knobs
optimistic (`tests/size.test` keeps a hand-analysis variant with them).
An impossible target (fs beyond `f_T/50` of the kit, a noise target that
no capacitor within the current budget meets, a malformed file) stops
with a one-line error naming the constraint, exit 1, and writes nothing.

`tests/readme.test` holds every figure this section, "Sizing of the
devices" and "Sizing of the switches and comparators" state to what
`prawn size` and `prawn design` give for the committed target, at the
precision written, and fails on a number in them that it does not bind
(equations and names in backquotes are not figures; a figure of an
earlier design, or one measured by a bench, stands between the HTML
comments `history` and `/history`, or `measured` and `/measured`, and
names its release, commit or report). Elsewhere it binds the sentences
that quote the sizing (among them the MDAC's capacitors, β in the
specification's review, the DC gains, the nulling resistor, the switch,
bootstrap and decoupling sizes, the capacitor array's units, the views'
example device); a
figure of the sizing written anywhere else belongs in one of these
places or between the HTML comments `figures` and `/figures`, whose every
number the test binds the same way.

A target file is `key value` pairs with `#` comments (see
`targets/adc10b20m.tcl`); it is read as data, never evaluated.

## The specification table

`spec/stage1.spec` holds one row per figure: the brief's figure, the one in
force, unit, sense, status (confirmed / revised / added), the bench and an
exact measurement definition. `prawn spec` prints it with the brief's
figure beside the limit in force. The review (`spec/REVIEW.md`) confirms
every row of the brief but one: DC gain is revised from 66 to 72 dB,
because 66 dB at the sized β = 0.4345 alone gives 0.115 % gain error
(`1/(A·β)`), above the 0.1 % row. Rows added: `gain_sigma` (random gain error from MIM mismatch),
`slew_rate`, `output_swing`, `cm_output`, `kickback`, `sndr`, `spur`. The
limits are fixed from this release on; the loader refuses a row whose
limit differs from the brief's figure unless it is marked revised.

## The op-amp (release 0.2, part 1)

### Topology and pins

`blocks/opamp/opamp.sp.in` is the hand-written topology; `prawn design`
writes only its `.param` block (every width, length and finger count, the
Miller capacitor, the nulling resistor and the CMFB capacitors) into
`build/design/<target>/opamp.sp`, with the MDAC capacitors in `mdac.sp`.
Inside the block there are only `sg13_lv_nmos`, `sg13_lv_pmos`, `cap_cmim`
and the kit's `rppd` resistor.

```
.subckt opamp vdd vss inp inn outp outn vcm vcmi ibias p1 p1b p2 p2b cm1 cm2
```

| pin | what |
|---|---|
| `vdd`, `vss` | 1.2 V supply and ground (also the substrate) |
| `inp`, `inn` | differential inputs, common mode `vcmi` |
| `outp`, `outn` | differential outputs; `outp` follows `inp` |
| `vcm` | output common-mode reference, 0.6 V (drives only MIM capacitors) |
| `vcmi` | input common-mode level, 0.55 V: the MDAC's top-plate sampling level; drives two gates (the input-device copies `xb9`, of the cascode bias, and `xb1c`, of the stage-1 load bias) |
| `ibias` | bias current input, 10 µA sourced into the pin; every bias comes from mirrors of it |
| `p1`, `p1b`, `p2`, `p2b` | CMFB clock phases and complements: `p1` refreshes the CMFB capacitors (sampling phase), `p2` is the amplify phase. The bench feeds them (non-overlapping, 1 ns), also in the whole stage |
| `cm1`, `cm2` | the two CMFB control nodes, brought out so an AC bench can hold their DC level; left open in use |

The device tables decided the topology within "two-stage Miller":
`prawn size` prints the DC gain of a plain two-stage from the tables' gm/gds
at the sized lengths and inversion levels (50.9 dB at ss, 125 °C; NMOS
gm/gds is only 16–25 at L = 0.5–1 µm) against the 72 dB row, and with NMOS
cascodes in both stages (84.7 dB; 72.9–83 dB measured over the 135
corners); a target no cascoded two-stage can meet is refused in one line. Stage 1 is an NMOS input pair with NMOS
cascodes and long (2 µm) PMOS loads; a PMOS cascode does not fit, because
at 125 °C the output device's small VSG leaves the first-stage output less
than 0.4 V below VDD. Stage 2 is a PMOS common source with cascoded NMOS
loads (short 0.3 µm cascode: at 1 µm its source pole sat near 600 MHz,
close to the loop's crossover). Miller compensation with an `rppd` nulling
resistor Rz = 3.0/gm2 (a left-half-plane zero for phase margin; a larger
factor widens the noise bandwidth). Two switched-capacitor CMFBs with
transmission-gate switches: stage 1 holds the first-stage output at the
gate voltage of a PMOS replica of the output device (so the output current
is a mirror of the bias), stage 2 holds the output at `vcm`. The replicas
that set the CMFB rest levels are cascoded like the devices they copy
(the sink that feeds the stage-1 loads' diode through a copy of an input
device, gate `vcmi`, so that it sits at the tail's own drain voltage),
and every matched device is a whole number of 2 µm fingers: a 2 µm-wide
replica of 9.5 µm-finger devices sat 40 mV off in VGS and the output common
mode 40 mV low. The cascode gate of stage 1 is a low-gm/ID diode on a
follower copy of the input device, so the input pair's drain tracks the tail
over corners; the input common mode is 0.55 V rather than 0.6 V so that the
input pair and its cascode keep saturation at 125 °C and 1.08 V.

### Sizing of the devices

`lib/prawn/netlist.tcl` turns the sizing report's currents and inversion
levels into widths with the device tables at the sizing corner (ss,
125 °C): one row per device role (length key, gm/ID key, current), and
bias replicas that copy a role's current density with a whole number of its
fingers. The target file holds the designer's knobs with their reasons;
release 0.2 moved four after the benches ran (noise split, op-amp noise
excess, GBW margin, p2_factor) and issue 11's worst-case benches moved
them again with the CMFB, cascode and nulling-resistor knobs (section
"Worst-case benches and the re-centred op-amp"), each reason written in
the target.

### Benches

All benches put the op-amp in the MDAC loop as the spec defines it (Cs, Cf
per side as sized, the next-stage load `next_stage_scale·(Cs+Cf)` as MIM
plus 20 fF, the CMFB switching with real clock phases) and take corners,
temperatures and supplies from one place (`prawn::bench`):

| bench | what it measures | rows |
|---|---|---|
| `ac` | loop gain with a differential Tian probe (two AC runs), β from the operating point's Cs, Cf and the input pair's gate capacitance; `.noise` of the differential output, 1 kHz–100 GHz; AC on VDD; DC sweep of the input for the linear output range | dc_gain, gbw, phase_margin, noise, psrr_dc, psrr_10m, output_swing |
| `settle` | the worst-case sequence: the CMFB started 50 mV off its rest, 10 periods at −0.5 V, five full-scale transitions in a row (−0.5 ↔ +0.5 V differential output at the start of five amplify phases, no reset), the last residue held 8 periods; settling of the last transition at t_amp = 24 ns against one period later; slew rate; supply current (the ibias source included) over the transitions; output common mode at the end of every amplify phase while carrying the full-scale residues | settling, slew_rate, current, cm_output |
| `flip` | the stage's worst-case gain sequences (below) through the flip-around MDAC with bench-ideal switches, clocked by the stage's own phases | gain_error, gain_sigma |

In the AC benches the switched-capacitor CMFB cannot set a DC level, so a
bench-only source holds each control node at the CMFB's rest equation
(ctl = vbias + mean(out) − vref) through 10 MΩ; the transient benches
release it after 0.5 ns. The DC paths across Cs and Cf are noiseless
resistors with the capacitors' own time constant, so the feedback divider
stays flat in frequency. `check-probe-1` checks the probe's arithmetic on
an ideal one-pole loop against hand analysis (T(0) = A0·β, f_u = A0·β·fp,
90°), and `check-probe-2` plants the other sign convention and sees it miss.

### The checker

`prawn check TARGET` sizes the target, writes the design (as `prawn design`) and runs the
benches in parallel over the cores with progress shown:

- **short form** (default, CI): every bench at typical, and every row at
  two or more other corners, each with the bench that gives that line:
  - the corners the last full form found worst for the row
    (`reports/worst_corners.tsv`, written by the full form, read by the
    short form): per row and kind of line (op-amp bench, whole stage,
    comparators inside the stage) its two worst distinct corners other
    than typical, worst first, and the worst seed of each "worst (seed
    N)" line. The committed file is bb6558b's, written before this rule
    with one corner per row and kind;
  - where these give a row fewer than two corners besides typical, the
    mirror of its worst corner across the corner box (ff↔ss, sf↔fs,
    bcs↔wcs, −40↔125 °C, 1.08↔1.32 V; tt, typ, 27 °C and 1.2 V stay),
    then ss/wcs/125C/1.08V and its mirror for a row the file does not
    name, each with the row's own bench (`prawn::check::coverPairs`). The
    worst corner is where every parameter pushes the figure its worse
    way; the mirror sets each to its other end, the corner farthest from
    it, where the opposite mechanism (fast against slow devices, cold
    against hot, high against low supply) is largest, so the two span the
    box's diagonal. With bb6558b's file four rows get a mirror:
    comp_offset (compoff at ss/wcs/−40C/1.08V), kickback (kick at
    ss/wcs/125C/1.32V), sndr (fft at ss/bcs/−40C/1.32V) and spur (spur at
    sf/wcs/125C/1.08V): 20 corners and 32 nominal bench runs (16 and 28
    before, when those four rows had one extreme each);

  a target without that file (any target but the committed one) falls
  back to screening the 32 extremes with the AC bench and running every
  bench at the worst and the slowest of them (three corners for every
  row);
- **full form** (`-form full`): every bench at all 135 corners (tt, ff, ss,
  sf, fs × cap_typ, bcs, wcs × −40, 27, 125 °C × 1.08, 1.2, 1.32 V);
- **Monte Carlo**: the `ac` and `flip` benches at mos_tt/cap_typ/27 °C with
  the `*_mismatch` sections (MOS, MIM and resistor) and `setseed 1..8`
  (short, plus the full form's worst seed of a "worst seed" row: seeds 11
  and 27 of the PSRR rows) or `1..30` (full); each seed is one ngspice run whose deck sets
  the seed before it loads the circuit, so a seed gives the same result run
  after run. PSRR is held at the worst seed (a matched circuit rejects the
  supply completely), gain error at |mean| and gain_sigma at σ.

It prints one table (row, corner, measured, limit in force, the brief's
figure, unit, margin, pass/fail), writes the same to
`build/check/<target>/check.json` and `check.txt`, and exits 1 if any row
fails. The same run holds the whole stage (next section); one table holds
both.

The corners each kind of line runs at in the short form:

| lines | corners |
|---|---|
| op-amp benches (`ac`, `settle`, `flip`): `CORNER` | typical, the file's corners of the rows they measure, the mirrored ones |
| whole stage (`sgain`: `CORNER stage`; `fft`, `spur`, `kick`, `compoff`: `CORNER`) | the same for their rows |
| comparators inside the stage (`cth`: comp_offset `CORNER stage`) | typical and the file's `instage` corners (none in bb6558b's file: the row's other corners are compoff's) |
| extracted op-amp (`CORNER extracted`) and extracted stage (`CORNER stage extracted`, fft/spur/kick/cth `CORNER extracted`) | typical and the file's corners, not the mirrored ones (below); no compoff (it benches the comparators alone) |
| Monte Carlo (`…/mcN`) | typical only, as below |

**The corner rule.** A whole form (no `-corners`, `-benches` or
`-seeds`) also checks its own lines (`prawn::check::thinRows`): every row
of the spec but gain_sigma (held over seeds at typical by its
definition) must have nominal schematic lines (a corner label, alone or
with ` stage`: no Monte Carlo, reserve or extracted line) at typical and
at two distinct other corners. A row that lacks them is printed as
`FAIL corner rule (...): ROW: CORNERS` and counts as a failing line (exit
1). A run restricted with `-corners`, `-benches` or `-seeds` is not held
to it. Planted once by hand: a scratch copy whose short form added no
mirrored corner (and ran one seed per bench) printed comp_offset,
kickback, sndr and spur each with its two corners and exited 1; the
suite holds the rule's parts in `check-corner-3` to `-6`.

<!-- measured -->What the rule costs (2026-12-17, commit ccbcde8): the four mirrored runs added 289 CPU s to the
suite's shared short check (compoff 12, kick 38, fft 119, spur 120; 5357
CPU s in all, 106 runs, against 5320 s and 102 runs before on a more
loaded machine; about 2.4 min on CI's 2 cores). The extracted runs do
not take the mirrored corners: the rule is the schematic's; the
extracted stage's kick, fft and spur cost 46, 134 and 153 CPU s a run in
the same check (schematic: 40, 113, 122), so they would have added about
333 CPU s more, for rows that keep most of their margin extracted at
their worst corners (kickback 0.0085 of 0.24 mV, SNDR 76.7 against
62 dB, spur −105.5 against −70 dBFS). From the next full form on, its
file gives each row and kind two corners: the short form then runs
`sgain` (and the extracted stage) at up to six corners for the three
stage rows instead of three, about 100 + 150 CPU s for each corner not
shared, unless the rows' worst corners coincide.<!-- /measured -->

### Worst-case benches and the re-centred op-amp (issue 11)

Benches written independently of PRAWN's found three rows failing under
stimulus the stage meets in use; PRAWN's own benches now take that
stimulus (spec/stage1.spec says so row by row):

| row | sequence |
|---|---|
| settling | op-amp: five full-scale transitions in a row, the last read at 24 ns against one period later; stage: −0.48 → +0.48 V after alternating full-scale residues, and +0.48 → −0.48 V after a settled one, each into a long amplify phase |
| gain_error | the gain inputs (±0.08 V, d = 0) sampled with the input held three periods before, after a +0.48 V and after a −0.48 V residue; the worst of the nine pairs |
| cm_output | while the output makes full-scale transitions and holds a full-scale residue (op-amp), while the stage runs all its sequences (stage line) |
| current | over the five full-scale transitions, the ibias source from VDD included (in use the chip's reference current generator on the same supply) |
| references | `refp`, `refn`, `vcm`, `rthp`, `rthn`, `vcmi` from ideal levels through 10 Ω and 1 nH each (a pad, a bond wire, an off-chip reference), decoupled on chip by MIM units sized from the charge the DAC draws per cycle (Cs·Vref moving a level by at most `ref_kick` = 50 mV: 11 units of 20 µm, 6.6 pF per DAC level; 1.2 pF on the others) |
| spur | also over Monte Carlo seeds (3 in the short form, 30 in the full): with nominal devices the halves cancel the ripple; −112 dBFS worst of three seeds, −137 dBFS nominal |

`tests/worst.test` holds that each sequence matters: on a design with a
planted weakness the worst-case sequence reads worse than the easy one the
benches used before (tail at 60 %: full-scale transitions settle more than
twice worse than half-scale ones; CMFB switches of 1/2 µm, one or two
time constants per phase, at ss/wcs/−40 °C/1.08 V: held full-scale
residues move the common mode beyond 5 mV more than no residue (52
against 3 mV; at the kit's minimum width the gates hardly conduct and the
CMFB fails with or without residue, 25 against 22 mV since issue 12's
rework); without the top-plate dummies: a
previous full-scale residue adds over 1e-4 of gain error that the held
and easy sequences miss; full-scale transitions draw more supply current
than the same bench at rest).

What the new benches showed, and what changed (each change's reason is
also in the target file or the netlist template). Each item gives the
figures of its own step; later items here and the stage's extraction
("What the extraction found, and what changed") moved some again, as
each item says: the committed values are the target file's.

- **The stage-2 CMFB's capacitors doubled the output load.** At
  `cmfb_cap_ratio` 1.0 they put about 1.1 pF per side on the outputs,
  uncounted by the sizing (C_L,eff), which the old p2_factor of 4.5 stood
  in for; they also gave the 1 V transitions a 5 ns tail. The sizing now
  counts them in C_L,eff (iterated with the input capacitance), the ratio is
  0.5 and p2_factor 2.5: 6–8° more phase margin and 35 µA less.
- **The switched capacitors of both CMFBs share their charge in the
  sampling phase and are refreshed while the op-amp amplifies**, so they
  never load it while it settles (300 fF, converging in about four
  periods); their transmission gates are sized by the stage's switch
  characterization to settle a switched capacitor within a phase at
  the gate's weakest level (ss, −40 °C, 1.08 V, mid-rail: 84 kΩ·µm), to
  1 % at first and to `cmfb_sw_settle` = 6 % since (3.5 µm: the gates'
  charge injection at the hot, fast corners against their settling): at
  1 µm they never settled there, and the two sides' unequal charge transfer
  put 56 mV into the common mode under full-scale residues.
- **The stage-1 CMFB's continuous capacitors were made 120 fF** (40 fF
  before; `cmfb1_cc` = 200 fF since the stage's extraction): the stage-1
  output common mode sets the output devices' current, and at 40 fF it
  drifted through every transition.
- **The bias network's seven branches carry half a branch of the pin's
  current** (a new sink `xb1`/`xb3` of half b0's fingers): 35 µA less.
  Every mirror that sets a current takes the finger count that makes its
  ratio exact (a 2-finger replica rounded from 2.4 had set the output
  branch 7 % high), and devices narrower than 0.3 µm are made longer.
- **The top plates have half-width dummies**, clocked by their own
  bootstrap: the top switch (48 µm then, 24 µm since the stage's
  extraction) left its channel charge on the plates,
  the op-amp's input common mode fell 44 mV at each amplify phase, and the
  tail carried that step into the stage-1 output common mode (20–30 mV of
  output common-mode error and −1.7e-4 of the previous residue in the
  next). Narrower top switches (8, 16 µm) were tried first: at
  ss/wcs/27 °C/1.08 V the real bootstrap no longer brought the plates back.
- **NMOS cascodes 0.7 µm at gm/ID 17** (poles up: 2° and 4 % less noise;
  gm/ID 16 since the stage's extraction), **noise_split 0.22**,
  **opamp_noise_excess 6** (the output stage's noise above the loop's
  unity-gain frequency is larger once the CMFB no longer loads it),
  **rz_factor 3.6** (3.0 since issue 12's rework, below), **gbw_margin
  1.18** (after the first layout's extraction, below).
- **Sizes on a 10 nm grid, matched pairs in finger multiples** (input pair
  of 4, the rest of 2): the kit's generators draw about the centre, and
  LVS compares sizes exactly.

- **The stage-1 CMFB's replica sink copies an input device (issue 12).**
  After the layout the extracted op-amp's output common mode failed at
  the hot corners (27 mV against 25 mV). A DC operating point with the
  CMFBs at their rest state (`ctl = vbias + sensed CM - vref`) gave the
  schematic's error without any switching: -18 mV at ff/125 °C/1.32 V,
  with the stage-1 output 11 mV above `vref1`. The sink `xb1` that feeds
  the stage-1 loads' diode `xb2` sat under the stage-1 cascodes' gate
  (`vbnc`): 0.55 V against the tail's 0.30 V, so with the loads mirroring
  it the loads gave about 5 % more than half the tail's current, which
  the stage-1 CMFB took up as 11 mV of common mode, and the output
  devices' gm carried that to the output (×1.6 through the stage-2 CMFB's
  replica). Its cascode `xb1c` is now a copy of an input device at the
  same current density with its gate on `vcmi`: `xb1d` sits at the tail's
  level (0.33 V against 0.30 V), the stage-1 error falls to 1 mV and the
  output common mode in the worst-case settle bench from 22.7 to 11–12 mV
  (ff/bcs/125C/1.32V). What is left is stage 2's replica (`xb10` at VSD
  1.1 V against the output devices' 0.72 V, its cascode in triode: −5 mV
  static) and the held full-scale residues (−12 mV against the
  transitions). An ideal level shift putting `xb10`'s drain at `vcm`
  took the static error at ff/125 °C/1.32 V from −8 to −5 mV only, so it
  was not added.
- **Slew allowance 0.33 and nulling resistor 3.0/gm2 after that rework.**
  With the stage-1 common mode where the replica says, the output devices
  carry their mirrored current, 9 % more than before (the 0.3 µm device's
  channel-length modulation at VSD 0.72 V against its diode replica's
  0.33 V): 604 µA at ff/bcs/125C/1.32V against the 600 µA row. I2 is
  slew-bound (I2 = SR·(C_L,eff + Cc)); `slew_fraction` 0.33 takes it down
  11 % (measured slew still over 110 V/µs against 70). The smaller gm2
  raised Rz = rz_factor/gm2 and the noise above the crossover with it
  (0.2002 mV at ff/bcs/125C/1.32V with 3.2); `rz_factor` 3.0 gives
  0.198 mV and 66.8° at ss/bcs/27C/1.08V. Tried on the way: `gbw_margin`
  1.05–1.13 (GBW under its 165 MHz reserve, or the stage's settling over
  0.5 LSB at 1.05), `channel_l_out` 0.35 µm (noise 0.204 mV),
  `rz_factor` 2.8 (65.6°, GBW under its reserve).

Tried and not kept, with what they measured: cascode (Ahuja)
compensation (65° at the worst corner but 17 % more noise); a lower input
common mode for the DC gain (0.6 dB for 90 mV); a CMFB for stage 1 on the
tail or the loads driven from the output common mode (positive feedback
through the two inverting stages); deeper weak inversion for the output
loads (W ×3 for 30 mV of headroom); PMOS loads at gm/ID 6–7 (the stage-1
loads leave saturation at ff/125 °C/1.08 V).

**Reserve for layout parasitics.** The target states a reserve for every
row the issue names (GBW 165 MHz, phase margin 65°, DC gain 75 dB,
settling 0.4 LSB, gain error 0.08 %, noise 0.19 mV, current 570 µA); the
check prints each row's least-margin line a second time against it
(`ROW … reserve`). Short form, worst corner of each:

| row | worst line | measured | limit | reserve | reserve met |
|---|---|---|---|---|---|
| gbw | ss/wcs/125C/1.32V | 173.3 MHz | 150 | 165 | yes |
| phase_margin | ss/bcs/27C/1.08V | 66.8° | 60 | 65 | yes |
| dc_gain | ff/bcs/125C/1.08V | 72.3 dB | 72 | 75 | no (spec/unmet.md) |
| noise | ff/bcs/125C/1.08V | 0.196 mV | 0.2 | 0.19 | no |
| current | ff/bcs/125C/1.32V | 570.8 µA | 600 | 570 | no, by 0.8 µA (issue 12's rework, above) |
| settling | ss/wcs/125C/1.08V stage | 0.046 LSB | 0.5 | 0.4 | yes |
| gain_error | ff/bcs/125C/1.08V stage | 0.106 % | 0.1 | 0.08 | no: the row itself fails there |
| cm_output | ff/bcs/125C/1.08V stage | 26.9 mV | 25 | – | the row fails there |

The first layout's extraction cost 4–5° of phase margin and 7–10 % of
GBW: at `rz_factor` 2.8 and `gbw_margin` 1.3 the extracted op-amp read
57.4° at ss/bcs/27C/1.08V against 60°. The nulling resistor went to 3.6/gm
(the zero further out, past the output pole) and the GBW margin to 1.18,
which also saved 33 µA; after issue 12's CMFB rework the output current
is back where the replica sets it, and with it the second pole: 3.0/gm
now, and the extracted op-amp holds 61.9° there (see "The op-amp's layout
and sign-off"). The reserve lines read the
schematic's lines only: the extracted lines are judged against the limits.

The two failing stage lines and the reserves not met are in
`spec/unmet.md` with their analysis: the op-amp's DC gain at 125 °C and
1.08 V is set by the output device's intrinsic gain (66 at 0.3 µm) and a
squeezed stage-1 stack; both CMFBs are switched-capacitor ones without
gain, so every bias-replica mismatch (largest at 125 °C) lands in the
output common mode; and the MIM's ±10 % corner spreads the bandwidth
that GBW needs at wcs into noise at bcs.

### Results

The op-amp's rows are in the one table of the whole check, below (section
"Results of the whole check"). Total op-amp current with CMFB and bias
under full-scale transitions every period: **518 µA** at typical, 571 µA
at worst (ff, cap_bcs, 125 °C, 1.32 V) against 600 µA (release 0.2's
figure, 504 µA, was at rest); 573 µA at ff/wcs/125 °C/1.32 V in the full
form. The full form of the current design (`reports/stage_check_full.md`:
all 135 corners for the op-amp, 30 seeds) holds every op-amp row at every
corner; its thinnest margins are noise (1.2 % at ff/bcs/125 °C/1.32 V),
DC gain (0.34 dB at ff/bcs/125 °C/1.08 V), phase margin (6.8° at
ss/bcs/27 °C/1.08 V) and GBW (12 % at ss/wcs/125 °C/1.08 V): the low
supply at hot and slow corners is where the 1.2 V stack runs out of room.
PSRR at the nominal corners is over 170 dB because a matched differential
circuit rejects the supply completely; the Monte Carlo rows are the
meaningful ones (89 dB at DC, 68 dB at 10 MHz, worst of 30 seeds).

## The op-amp's layout and sign-off (release 0.3, part 1)

`make stage` and the suite draw the op-amp from the sized design, sign it
off with the kit's own decks, extract it and run its rows again on the
extracted netlist:

```sh
prawn signoff targets/adc10b20m.tcl   # layout, DRC, LVS, checks, extraction
prawn check targets/adc10b20m.tcl -extracted build/extracted/adc10b20m
```

### The generator (`blocks/opamp/layout.tcl`)

Magic Tcl, run by `prawn::opamplayout::generate` on the design folder that
`prawn design` writes: every width, length, finger count, capacitor side
and resistor length is read from `opamp.sp` (flattened, CMFB instances
included); nothing is retyped, and a target that changes a size changes
the layout (`opamp_layout-robust-1` draws a design with other finger
widths, counts, CMFB caps and nulling resistor and signs it off too).
Devices come from the kit's generators (`magic::gencell sg13g2::...`,
`doports 0`) where they lie under `$PDK_ROOT`; no kit cell is copied and
no GDS is committed. Tables say where each device goes, one loop draws
them (the header of the file has the floor plan):

- **Input pair in common centroid**, ABBA over BAAB on two rows, each
  device in four units of ng/4 fingers (both centroids at the array's
  centre), the follower replica `xb9` in a third row; the cascodes, loads,
  output devices and their replicas in AB / BA rows, cross-coupled, the
  bias replicas at the row ends. Every row has a dummy at each end, and
  every unit is drawn in one orientation, so matched units share
  orientation and neighbours (`opamp_layout-gen-2`: both centroids of
  every pair within 10 nm).
- **Mirrored halves**: half A (inp, o1a, outp, ...) left of the axis
  x = 0, half B right, every strap and bus line of an A net the mirror of
  its B twin's (`opamp_layout-gen-3`); the Miller `cap_cmim` pair and the
  `rppd` nulling resistors, and the CMFB capacitors, in mirrored pairs
  about the axis; the CMFBs' transmission gates in two rows above the
  passives, A switches left, B right.
- **Guard rings**: each NMOS group in a p+ ring on vss, each PMOS group in
  an n-well ring with n+ tap on vdd (6 p+ rings, 3 n-well rings).
- **Supply shield** (grounded metal on vss): Metal2 tracks beside every
  gate track of the input pair; inp and inn leave the pair straight down
  on Metal3 to their pins at the bottom edge, each between two vss Metal3
  lines over a vss Metal2 plate; a Metal4 band across the block between
  the CMFB switch rows (the only place the clocks run) and everything
  below them, the inputs included (15 pieces).
- **Pins** for every port of `opamp`, on Metal5, labelled with the
  subckt's names. Nets joining blocks run on Metal5 bus lines beside the
  blocks (vdd, vss outermost); the CMFB control nodes `cm1`, `cm2` run
  innermost and the clocks outermost: `cm1`, `cm2` float on capacitors
  through each amplify phase, and with `cm2` beside `p2` (3.6 fF) the
  extracted op-amp's output common mode had moved 8–10 mV.
- **rppd** as the kit extracts it: Magic's GDS of its `rppd` lacks
  GatPoly and EXTBlock (signoff-notes item 9) and the kit's LVS would drop
  the resistor silently; `lib/prawn/gdsfix.py` adds them, and the sign-off
  fails unless the extracted netlist holds the schematic's two `rppd`.

Layout: 120.8 × 334.6 µm (the ncas row wider since xb1c copies an input device); 36 NMOS and 25 PMOS devices in 88 units with
50 dummies, 2 rppd, 10 cap_cmim.

### Sign-off (`prawn signoff TARGET`, in `make stage` and in CI)

| step | tool | verdict from |
|---|---|---|
| generation, rppd repair, shield markers | Magic, KLayout Python | the GDS and the layout's map |
| kit DRC, full deck (main and maximal rules, and the antenna rules, `--antenna`), `--no_density` only | `run_drc.py` | the `.lyrdb`: zero markers, and every rule group checked (below) |
| Magic `drc(full)` on the flattened GDS, second opinion | Magic | every rule where it disagrees with the kit deck needs a stated reason |
| kit LVS against the CDL of the `opamp` the benches simulate | `run_lvs.py` | the `.lvsdb` cross-reference: every circuit, net, pin and device matched, every net or pin that the layout names (a label) paired with the schematic's of the same name, and every schematic pin paired with a layout pin; then the layout's extracted subckt's pins against the CDL's, by name both ways (the exit code and the summary are not read) |
| guard rings: each a closed loop around its group, tied by contacts | `ringcheck.py` (KLayout Python) | |
| supply shield: every piece present, on vss, where stated | `shieldcheck.py` | |
| extraction (below) | klayout-pex | |

<!-- measured -->Times (`reports/opamp_signoff.md`, the sign-off of the run of `reports/make_stage_time.md`: a clean clone of commit ca010d3, 2026-12-17, one core): generation 5 s, kit DRC 19 s, Magic 13 s, LVS 4 s, the ring and shield checks under a second each, the extraction (klayout-pex) 83 s; the op-amp's whole sign-off 133 s wall.<!-- /measured -->

The kit DRC runs single-threaded: the maximal deck crashed in
multi-threaded runs here. It runs the kit's antenna rules too (Ant.a–f
are in the kit's main rule list, `docs/main_rules.md`, but `run_drc.py`
runs them only with `--antenna`; issue 20). The kit writes every rule it
checked into the `.lyrdb` as a category, markers or not, and the verdict
(`prawn::signoff::drcVerdict`) holds the run to the rule groups it
claims: each group of `prawn::signoff::drcGroups` (front end, back end,
off-grid and angle, pins, maximal, antenna) has rules that must appear
there, read off the kit's report with and without each of `run_drc.py`'s
switches (893 categories with antenna, 590 for the main deck alone). A
run that left a group out (`--no_feol`, `--disable_extra_rules`, no
`--antenna` ...), or a report with one of those rules filtered out, is
an error naming the group, never "clean" (`signoff-drc-9`); and each
group has a planted fault that PRAWN's verdict must name: back end M1.b
(`signoff-drc-2`), maximal MIM.b (`signoff-drc-3`), front end Gat.b
(`signoff-drc-6`, case `c-drcgroups`), antenna Ant.b at TopMetal1 and
TopMetal2 (`signoff-drc-7`, case `c-antenna`: a 1 µm² gate on a 900 µm²
TopMetal1 plate), off-grid (`signoff-drc-8`). Pins and the maximal deck's
other rules are held by their categories only.

LVS: a symmetric circuit can be matched by topology with two named nets
exchanged (two pins whose nets carry the same devices: the stage's
threshold pins rthp and rthn; the test cell's INP and INN). KLayout then
pairs layout `rthn` with schematic `RTHP`, status Match. The verdict
(`prawn::signoff::readLvsdb`, `sameName`) counts such a pair as a
mismatch, "Match under another name": every name the layout gives a net
(its labels) must be the schematic's; an unlabelled net (KLayout's `$N`)
pairs by topology alone.

A pin the schematic has and the layout lacks (issue 28: its text deleted,
the metal left): KLayout pairs the schematic's pin with no layout pin and
calls the pair Match, and the layout's extracted subckt has one pin
fewer (14 of the op-amp's 15). The verdict reads the pins twice, each
reading failing it alone: in the cross-reference a pin pair with no
layout side is "a schematic pin the layout lacks", and the extracted
subckt's pins (`prawn::signoff::subcktPins`) are held to the CDL's by name
(`pinDiff`: a pin missing, or a layout pin the schematic has not, except
on the extraction's labelled copies; a CDL pin that no device line names
is left out, as KLayout purges such a net on both sides: the capacitor
array's vss, which only its unextracted dummies reach); the sign-off's failures, and so its
verdict, name the pin, and the report gives "N of the schematic's N
pins". Held on the committed design's GDS (case `c-lvsnopin`): the
op-amp without `inp`, `vcmi`, `ibias` or `outp` (`opamp_layout-lvsnopin-1`)
and the stage without `vcm`, `rthp` or `p1e` (`stagelayout-lvsnopin-1`),
each failing LVS naming that pin alone; on the test cell without `INP`,
each reading alone (`signoff-lvs-10`), and the two procs on hand-made
subckts (`signoff-lvs-11`). Before this the stage's sign-off compared its
extracted pins on its own (now it reports the LVS's two lists and leaves
the verdict to the LVS), the op-amp's did not: a layout without
`ibias` passed. Run whole by hand as the case does (a copy of the code
whose pin routine writes no `ibias` label, `prawn signoff -extract 0`):
the op-amp's report reads "NO MATCH, 14 of the schematic's 15 pins",
"pin IBIAS: a schematic pin the layout lacks" and "Verdict: FAIL". The CDL carries every size to ten significant
digits (`prawn::signoff::microns`), as the netlist the benches simulate
gives it: the kit compares MOS W and L without a tolerance of its own
(measured: 80.0001u against the drawn 80u is a mismatch, 80.00001u is
taken for equal). The report goes to
`build/signoff/<target>/opamp_signoff.md`; `-commit 1` also writes
`reports/opamp_signoff.md` (committed).

Where Magic's DRC disagrees with the kit deck (nothing is waived: the
kit deck is the sign-off and must read zero; a Magic marker of any other
rule, or MIM.e when the kit reports it too, fails the sign-off):

| rule | kit | Magic | reason |
|---|---|---|---|
| MIM.e (TopMetal1 to MIM, 0.6 µm) | 0 | 40 (4 per cap) | Magic's MIM.e does not see a `cap_cmim`'s own top plate as related once the cell is read back from GDS and flattened, so it marks the outline of every cap; the kit rule reports nothing, and other nets' TopMetal1 keeps 0.6 µm from every MIM (signoff-notes item 4). Magic's own database, flattened before GDS, shows none. |

### Extraction and the rows after it

klayout-pex 0.6.12, 2.5D, coupling-capacitance mode (nets whole), the MIM
kept as the kit's `cap_cmim` (`--blackbox true`, else its plate
capacitance is counted twice, signoff-notes item 15), on a copy of the
layout whose 18 internal nets are labelled so the benches can probe them
by name. kpex because Magic 8.3.629 counts same-layer sidewall coupling
off the kit's coefficients (about 2×, signoff-notes item 14); each run
cross-checks one net pair by Magic's flat extraction (cm2–outn: kpex
7.6 fF, Magic 13.4 fF; inp–inn 0.25 and 0.26 fF; outp–outn 1.03 and
1.00 fF). The extracted subckt replaces the schematic `opamp` in a copy
of the design folder (`build/extracted/<target>`), and `prawn check
-extracted` runs the op-amp's benches (ac, settle, flip) on it at every
nominal corner of the plan: its lines read `CORNER extracted` and are
judged against the limits like any other, and the check prints schematic
and extracted side by side with both margins. Short form, worst corner
of each row (2026-12-16):

| row | corner | schematic | extracted | limit |
|---|---|---|---|---|
| phase_margin | ss/bcs/27C/1.08V | 66.8° | 61.9° | ≥ 60° |
| gbw | ss/wcs/125C/1.32V | 173 MHz | 160 MHz | ≥ 150 MHz |
| noise | ff/bcs/125C/1.08V | 0.196 mV | 0.192 mV | ≤ 0.2 mV |
| dc_gain | ff/bcs/125C/1.08V | 72.3 dB | 72.1 dB | ≥ 72 dB |
| gain_error | ff/bcs/125C/1.08V | 0.081 % | 0.083 % | ≤ 0.1 % |
| settling | ss/wcs/125C/1.08V | 0.029 LSB | 0.003 LSB | ≤ 0.5 LSB |
| slew_rate | ss/wcs/125C/1.08V | 110 V/µs | 95 V/µs | ≥ 70 V/µs |
| current | ff/bcs/125C/1.32V | 571 µA | 566 µA | ≤ 600 µA |
| psrr_dc | ss/bcs/27C/1.08V | 197 dB | 77 dB | ≥ 50 dB |
| psrr_10m | ff/bcs/125C/1.08V | 227 dB | 64 dB | ≥ 30 dB |
| cm_output | ss/wcs/-40C/1.08V | 13.1 mV | 15.5 mV | ≤ 25 mV |

The layout costs 4–5° of phase margin and 7–10 % of GBW (the reserves of
issue 11 were set for that: 165 MHz and 65° before layout). The nominal
PSRR falls to what the layout's small asymmetries leave (76–80 dB), near the
Monte Carlo figure (88 dB). The output common mode, 27 mV after
extraction at ff/bcs/125C/1.32V before issue 12's CMFB rework (section
"Worst-case benches and the re-centred op-amp"), now reads 9–13 mV in
the schematic and 11–16 mV extracted: the layout's clock coupling into
the floating control nodes adds 1–3 mV. Every op-amp row holds after
extraction at every corner of the short form (`make stage`, the suite's
`check-short-1`).

### Planted faults (`tests/opamp_layout.test`, on copies of the GDS)

| test | fault | fails |
|---|---|---|
| `fault-1` | CMFB2's control node cm2 shorted to outn by Metal5 | kit LVS, naming cm2 and outn |
| `fault-2` | o1a's bus line cut | kit LVS, naming o1a |
| `fault-3` | the tail at half its fingers | kit LVS, reporting the tail's two widths |
| `fault-4` | a Metal5 square 0.15 µm from the vss line | kit DRC, M5.b, once |
| `fault-5` | the input pair's p+ ring cut open | the ring check, naming the ring and its devices |
| `fault-6`, `-7`, `-8` | gate shield tracks removed; the inp route's plate floating; a clock line run below the clock wall | the shield check |
| `fault-14` (case `c-lvsplant`) | in a copy of `opamp.sp` (the netlist the benches simulate, its CDL written again), the input device x1a 10 nm wider, 0.1 nm wider, 1 nm longer (one run each) | kit LVS alone, naming x1a with both sizes; the layout is not touched, so DRC and the specification cannot see it |
| `lvsnopin-1` (case `c-lvsnopin`, runs 1–4) | one top-level pin text deleted, the metal left: `inp` (30/25), `vcmi`, `ibias`, `outp` (67/25), one run each | kit LVS, naming that pin alone ("a schematic pin the layout lacks"; the layout's subckt has 14 of 15 pins), and the sign-off's failures naming it |
| `check-extracted-2` (`tests/check.test`) | 1 pF on each stage-1 output in a copy of the extracted op-amp | the extracted phase margin alone; the schematic passes |


## The MDAC's capacitor array (release 0.3, part 2, first piece)

The stage's four MDAC capacitors (`xcsp tn bsp`, `xcfp tn bfp`, `xcsn tp
bsn`, `xcfn tp bfn` of `blocks/stage/stage.sp.in`) as one common-centroid
`cap_cmim` array, cell `caparray`, drawn by `blocks/stage/caparray.tcl`
(Magic, the kit's `cap_cmim` generator) and signed off by
`prawn::stagelayout` (`prawn caparray TARGET`; report in
`build/caparray/<target>/caparray_signoff.txt`). The rest of the stage
(switches, comparators, logic, the whole stage's sign-off and extraction)
is still to be laid out (`spec/unmet.md`).

- **Units from the sizing**: each capacitor's side is read from the
  design's `mdac.sp` (through `stage.sp`), its capacitance taken with the
  kit's area and perimeter terms, and split into 4 square units
  (`prawn::bench::mimSide`, 10 nm grid): 20.35 µm (624.4 fF) becomes
  4 × 10.15 µm (624.6 fF, +0.031 %). Four is the fewest units for which a
  4 × 4 Latin square gives every capacitor one unit in each row and column;
  at 10 µm the perimeter term is 2.5 % of a unit.
- **Pattern** (rows top to bottom, A = Cs+, B = Cf+, C = Cs−, D = Cf−):
  `ABCD / CDAB / BADC / DCBA`: each capacitor once per row and column and
  point-symmetric about the centre, so all four centroids lie at the
  array's centre (`caparray-feature-2`: within 5 nm of the drawn MIMs).
- **Dummy ring**: 20 units of the same size and pitch all round, both
  plates on vss. Units never abut (the kit does not extract MIMs that
  touch); they are joined by straps only.
- **Shield**: every unit sits in a window of a grounded Metal5 mesh
  (0.6 µm from its plate, Mn.f; 1.2 µm at the sides where the bottom
  plate's Via4 lies, Magic's MIM.i). The top plates (tn, tp: the op-amp's
  inputs) run on TopMetal1 only, over the mesh: in each row the tn units
  strap up and the tp units strap down to lines in the channels, joined on
  a spine in the left (tn) and right (tp) border. The bottom plates
  (switched) run under it: a Via4 beside the MIM, a Metal4 jog, a Metal3
  line per net down each column channel, Metal2 buses below the array.
  Where they cross, vss Metal5 lies between them.
- Size 109.8 × 113.7 µm, pitch 16.85 × 18.47 µm; pins tn, tp on
  TopMetal1 at the top, bsp, bfp, bsn, bfn on Metal2 at the bottom, vss on
  the mesh.

Sign-off (committed design):

| step | verdict |
|---|---|
| kit DRC, main and maximal decks and the antenna rules, `--no_density` | 0 markers (`.lyrdb`), every rule group checked |
| Magic `drc(full)`, flattened | MIM.e only, 4 per unit (144): the op-amp's known reason (the outline of every `cap_cmim` read back from GDS); nothing else |
| kit LVS against the reference (each capacitor as `w=10.15u l=10.15u m=4`) | match (`.lvsdb`), 4 `cap_cmim` extracted |
| dummy ring (`capring.py`: every ring position holds a dummy of the active units' size on vss, the active block full, no MIM over Activ, GatPoly, SalBlock, HeatRes, EXTBlock, PolyRes) | 20 of 20 |
| shield (`shieldcheck.py`, 26 markers: 10 TopMetal1 pieces over the mesh, 16 Metal3 lines under it) | pass |

<!-- measured -->Times on one core (2026-12-16 at commit 39e4b12): kit DRC 10–18 s,
Magic 1 s, LVS 4–6 s, the dummy-ring and shield checks under 1 s
each.<!-- /measured -->

The kit's LVS drops a `cap_cmim` whose two plates are on one net (measured,
with and without `--no_simplify`: the dummies leave gaps in the extracted
devices' numbering), and a reference that lists the dummies does not
match; the reference (`prawn::stagelayout::reference`) names them in a
comment and the ring check holds them. The stage's netlist writes each
capacitor as its four units (`xcsp_1` .. `xcsp_4`, side `csu_s` in
`mdac.sp`), which the kit's LVS combines to one device of m = 4: four
instances rather than one of m = 4, because the kit draws a MIM's
mismatch per instance (with m = 4 the stage's gain sigma over Monte Carlo
read 0.064 % against 0.028 %, twice the spread of four independent
quarter-area units).

`tests/caparray.test` (13 tests; <!-- measured -->1 min 13–17 s on 2 cores with the
machine loaded, 2026-12-16 at commit 39e4b12<!-- /measured -->): the committed design and a perturbed one (`noise_split`
0.16: 23.88 µm capacitors, 11.91 µm units by hand) signed off, and the
planted faults on copies of the GDS:

| test | fault | fails |
|---|---|---|
| `fault-1` | one unit moved 6.2 µm towards its neighbour: MIMs 0.5 µm apart | kit DRC: MIM.b once, with TM1.b and MIM.e (by hand: the top plates come 0.9 µm apart, the moved MIM 0.305 µm from the strap left behind) |
| `fault-2` | a Cs+ unit's bottom plate strapped to bsn (Metal4 jog and Via3 moved, the bsn line carried up) | kit LVS: tn–bsp m = 3 and a tn–bsn device |
| `fault-3` | a corner and a side dummy removed | the ring check, naming the empty position |
| `fault-4` | the mesh cut for 3 µm under a tn line | the shield check, naming that piece |
| `fault-5` | an Activ rectangle under a unit | the ring check: MIM over Activ |
| `input-1` | a pattern giving Cs+ five units | the generator refuses it |

## The whole stage's layout and sign-off (release 0.3, part 2)

`blocks/stage/layout.tcl` draws subckt `stage` whole, from the design's
`stage.sp`, `mdac.sp` and `opamp.sp` (every size read, nothing retyped),
in one Magic run; `prawn::stagelayout` (`stageSignoff`, `extractStage`,
`runStage`) signs it off and extracts it, and `prawn signoff` runs it
after the op-amp's own sign-off. The stage's devices are partitioned into
cells by a table (`prawn::stagelayout::partition`: every device in exactly
one), each cell drawn once:

| cell | drawn by | what |
|---|---|---|
| `opamp` | `blocks/opamp/layout.tcl` | the op-amp, as signed off alone |
| `caparray` | `blocks/stage/caparray.tcl` | the MDAC's common-centroid MIM array, mirrored (FN) so its tn spine lies under the op-amp's inn |
| `sw` | `prawn::blockgen` (table in `layout.tcl`) | the bottom plates' switches (input, feedback, mid level, reference transmission gates) with their five bootstraps; the p half left of the cell's axis, the n half its mirror image |
| `topsw` | `prawn::blockgen` | the top plates' switches and their dummies with their two bootstraps; tp left, tn right |
| `cmph`, `cmpl` | `prawn::blockgen` (one table, instantiated per comparator) | each StrongARM comparator in a cell of its own, its two halves twin nets about the cell's axis; input devices `ACDB` over `BDCA` (A, B the input pair, C, D the threshold pair, one finger a unit): both pairs in common centroid on the axis, each row its halves' mirror image, the right half's units drawn mirrored (FN); the tail node and vdd strapped and bussed on both sides; the threshold inputs' antenna diodes (`xda` on rn, `xdb` on rp) a mirrored pair in a row above the groups (section "Antenna diodes") |
| `logic` | `prawn::blockgen` | the 1.5-bit decision logic |
| `decap` | `layout.tcl` (`decapCell`) | every reference pin's decoupling units, columns of at most six, bottom plates one Metal5 mesh on vss |

`prawn::blockgen` (`lib/prawn/blockgen.tcl`) is the op-amp generator's
table-driven machinery, moved out so that both use it (the op-amp's GDS
is unchanged by the move: every layer's XOR empty): MOS groups, each in
its guard ring, stacked on an axis, passives in mirrored pairs, a Metal5
bus beside them, pins at its ends. For the stage's cells it gained groups
in a well on another net (each bootstrap's two PMOS whose body rides on
its capacitor's top plate sit in a well of their own, the ring on that
node; NW.b1 keeps two such wells 1.8 µm apart), a passive alone on the
axis, the kit's antenna diode as a passive (`prawn::layout::dantenna`,
the kit's Magic generator: its cathode's Metal2 pad up to a Metal4 port
where it lies, its anode the generator's own p+ ring on the substrate,
vss), and `busShield`: a vss line between every two bus columns. For
the comparators, whose offset follows any difference between their twin
nodes: `shared B` (a net strapped, tracked and bussed on both sides at
mirrored places, for a node both halves share: the tail), and the
group options `mirror` (the right half's units in FN, so that a
mirrored pattern is its own mirror image, drain columns and all) and
`alternate` (every second row's source/drain tracks in reverse order),
passed to `mosArray` (`-mirror`, `-alternate`, a net named in both
`-straps` lists).

Floor plan, rows bottom to top on one axis x = 0 (the op-amp's, the
switch cells' axes and the array's centre, so that the two halves of
every cell and of the routing between them mirror): the sub-ADC (logic
and the two comparators) and the decoupling; bottom-plate switches; capacitor array; top-plate switches;
op-amp. Between two rows a channel, beside all rows a side bus:

- **Channels**: one Metal4 track per net, Metal5 stubs from the cells'
  pins (each cell brings its ports out at the top or bottom end of its
  bus lines), the tracks ordered so that no stub from below meets one
  from above on a column (a constraint graph, sorted; a cycle is an
  error); vdd and vss run across every channel, and **a vss track lies
  between every two signal tracks**.
- **Side bus**: a Metal5 line per net that joins two channels or is a pin
  of the stage, packed into columns, **a vss line beside every column**,
  the supplies outermost (3 µm); the stage's pins at the lines' ends on
  the stage's top or bottom edge. The op-amp's CMFB controls `cm1`, `cm2`
  (pins for a bench's DC start) go straight up to the top edge instead.
- **Top plates** `tn`, `tp` (the op-amp's inputs): on TopMetal1 from the
  array's spines straight up beside the top-plate switches to a run under
  the op-amp, which joins the switches' pins (Metal5 and a TopVia1) and
  the op-amp's inputs (Metal3 and a via stack). Where a spine crosses a
  channel's tracks a vss Metal5 strip lies between them.
- **Guard rings**: every MOS group in its own ring, and the sub-ADC's
  three cells inside a p+ ring on vss and an n-well band ring on vdd of
  their own, between the digital logic and the analog core (the band's
  well only under the ring: its hole holds NMOS).
- The cells' own pins are made plain metal in the stage's GDS
  (`gdsedit.py unpin`), so that the kit's LVS sees the stage's 26 pins
  and no others; inner nets that the checks name carry `prawn_net`
  markers on TEXT 63/0 instead of labels.
- LEF (`lef write -hide`): the pins with their shapes, direction and use,
  each layer's obstruction over the rest; committed as
  `blocks/stage/stage.lef` by `prawn signoff -commit 1`.

Layout 493.9 × 1034.1 µm (0.51 mm², much of it the halos and channels
of a first floor plan: the rows are as wide as the widest, the sub-ADC
and decoupling row); 195 MOS devices in their units, 27 MIM devices (92
MIM units), 2 rppd, 4 antenna diodes.

### Antenna diodes (issue 20)

The kit's antenna rules (`run_drc.py --antenna_only`; the sign-off's
full deck left them out until issue 20: it runs them now, section
"Sign-off" of the op-amp) found the stage's GDS not clean: 16
markers, Ant.b_TopMetal1 and Ant.b_TopMetal2 on each of eight gates, the
comparators' threshold pairs (`xra`, `xrb`: two 0.5 × 2 µm units each,
four gates and 4 µm² on each of `rthp`, `rthn`). Inside the stage those
two nets reach only these gates and the top plates of their decoupling
MIM (`xdtp`, `xdtn`: `m_dt` = 2 units of `cdu_s` = 20 µm here, 1076 µm²
of TopMetal1 with their straps):
the cumulative metal over gate area, by the deck's own formulas, 312–314
(269 of it TopMetal1) against Ant.b's 200 for a net without a protection
diode. A 10 MS/s copy of the target gave the same 16 markers (same
ratios): the decoupling is sized by the target, so no layout area fix
would hold.

The mend is the circuit designer's standard one: the kit's antenna diode
`dantenna` (n+ diffusion in the substrate: anode the substrate, vss;
cathode the net) on each threshold input of the comparator, in
`psacomp` (`xda` on `rn`, `xdb` on `rp`, alike on both branches), 0.78 ×
0.78 µm as in the kit's antenna cell `sg13g2_antennanp`. Any connected
diffusion over 0.16 µm² (Ant.g) puts a net under Ant.e's limit of 20000
instead, 64 times the ratio, whatever the decoupling's size. The diode
sits reverse-biased at every level a threshold takes (vcm ± Vref/8).

- Not on `inp`/`inn` (`cip`, `cin`): they carry no MIM; their gates' ratio
  in the stage is 35–37 (the side bus and channel tracks), and the
  stage's pins are tied to `vip`/`vin`, where the input switches'
  diffusion protects them in a chip. A diode there would hang junction
  capacitance and leakage on the sub-ADC's input that no rule asks for.
- Schematic: `blocks/stage/stage.sp.in`; every bench includes the kit's
  `diodes.lib` (`prawn::bench::libs`: one model at every corner). The
  device type is carried through the netlist reader and flattener
  (`prawn::spice`), the CDL (`D` element, anode first: the kit's LVS
  extracts `dantenna` with A and P and compares them to 1 %), the
  extraction (kpex writes `X… vss net dantenna w= l= m=`; count and area
  checked against the schematic), the xschem views (the kit's
  `sg13g2_pr/dantenna.sym`) and the layout's device reader.
- Layout: a mirrored pair in a row above each comparator's groups (cell
  77.6 → 82.1 µm high; the stage stays 493.9 × 1034.1 µm, its sub-ADC row
  as tall as the decoupling), each cathode on its own side's bus line.
  The kit's LVS combines each net's two diodes into one device of m = 2
  (A 0.6084 µm², P 3.12 µm): "2 dantenna" in its counts. Magic's LEF
  gives `rthp` and `rthn` an ANTENNADIFFAREA of 1.2168 µm².
- Measured after (commit 83cd776): `prawn signoff` PASS (every cell
  alone too); the kit's antenna rules on the signed-off stage 0 markers,
  the full deck (`--no_density`) 0, LVS match with 26 pins. The 10 MS/s
  copy (`prawn signoff -extract 0`, stage 493.9 × 1008.5 µm): PASS, 0
  antenna markers. The comparators' balance unchanged (xa/xb 0.0 %,
  oa/ob 2.5 %, tail kick 0.89 mV in both). At tt/typ/27C/1.20V on the
  schematic (`-benches "compoff cth kick sgain"`), against the same run
  before the diodes: comparator offset 0.22 mV alone and 7.5 mV in the
  stage, kickback 0 (7.09 mV at the comparator input), gain error
  0.04063 %, as before; the output common mode 10.96 mV against 10.84
  (limit 25); over 10 seeds the comparators' σ 9.247 mV and largest
  offset 30.16 mV as before, the stage's gain σ 0.0291 % (0.0281 %) and
  mean 0.0331 % (0.0329 %). On the extracted stage (its diodes as kpex
  wrote them) at typical, no seeds: 7.5 mV in the stage, gain error
  0.04625 %, output common mode 11.8 mV, kickback 0.0085 mV. The whole
  short check with the extracted op-amp and stage (the suite's shared
  run): 218 figures, 0 failing, the same 2 UNMET reserves; its summary's
  worst lines as in `datasheet/adc10b20m.md` but for gain σ 0.0291 %
  (0.0281), the extracted in-stage offset σ 12.44 mV (12.5), output
  common mode 18.7 mV (18.67), SNDR 76.56 dB (76.65), spur −105.3 dBFS
  (−105.5).
- The antenna ratio of each pin, by the kit's own formula (issue 29):
  the kit's deck reports a gate only when it crosses the limit, so the
  sign-off also computes every pin's ratio (`lib/prawn/antenna.py`, run by
  `prawn::signoff::antenna`; the formula of `antenna.drc`: for each gate,
  the sum over Metal1 … TopMetal2 of that metal's area on the gate's net,
  the net built with the layers up to that metal only, over the gate area
  on that net; a pin's ratio the largest over its gates; the via ratio
  likewise over Via1 … TopVia2), fails a pin whose metal ratio reaches
  Ant.b (200; Ant.e with a diode on the net) or whose via ratio reaches
  Ant.d (20; Ant.f), and the stage's
  report lists the pins whose gates have no diode with their ratios and
  the limit (Ant.b, 200). The stage's other gate-only pins (the clocks and
  the comparators' inputs) carry no diode: their ratios by the kit's
  formula are `p1e` 167.3, `p1eb` 166.4, `p2` 111.0, `p1` 94.9, `pc` 78.7,
  `p2b` 45.9, `p1b` 45.3, `cin` 36.9, `cip` 36.6 here (the sign-off's
  `antenna.py` on the committed design; `stagelayout-antratio-1` holds this
  sentence to it within 1 %, every such pin named). On a 10 MS/s copy of
  the target (`fs` 10e6, `prawn signoff -extract 0`, 2026-12-17, layout
  code of commit 0548eaa) the larger switches give `p1e` 159.3, `p1eb`
  158.3, `p2` 146.1, `p1` 130.6. Until issue 29 this README gave `p1eb` as
  143, a figure no tool of the project computed (the case's two
  computations give 166.4). `antenna.py` is held to the kit's own deck
  (`stagelayout-antratio-2`: a copy of the kit's DRC folder with Ant_b
  lowered to 30 flags 78 gates without a diode on the committed stage,
  each with the ratio it computed; `antenna.py` lists the same gates with
  the same ratios within 0.1 %) and to a cell computed by hand
  (`signoff-antenna-1`: two gates joined on Metal3 only, 20.667 and 19.167,
  where one net over all layers would give both 19.667; `-2`: a contacted
  source diffusion puts a diode on the net, limit Ant.e; `-3`: a 28 µm²
  Via1 on a 1 µm² gate fails the via ratio alone, 28.04 against Ant.d's
  20).
- Not shown: the clocks' drivers' diffusion protects them in a chip, but
  a larger target's taller stage could bring `p1e` over 200: the
  sign-off's DRC, which runs the antenna rules, would then fail it (it
  does not add a diode by itself), and so would the stage's sign-off on
  the ratio it computes. A target with `noise_split` 0.15 (Cs = Cf = 916
  fF, the stage 563.5 × 1057.8 µm; `prawn signoff -extract 0`,
  2026-12-17): PASS, 0 antenna markers. `stagelayout-antenna-1` runs the
  antenna rules alone on a copy of the signed-off stage without the
  diodes (8 + 8 markers); `stagelayout-drc-1` holds the sign-off's full
  deck, antenna rules with it, to 0 markers.

### Sign-off of the whole stage

| check | verdict from | result (committed design) |
|---|---|---|
| generation (Magic; the op-amp's rppd repaired; cells' pins to metal; markers) | | done |
| kit DRC, full deck (main and maximal, and the antenna rules), `--no_density` | the `.lyrdb`; every rule group checked | 0 markers |
| Magic `drc(full)`, flattened | disagreements need a stated reason | MIM.e only, 4 per MIM unit (368 = 4 × 92): the op-amp's known reason |
| kit LVS against the CDL of `stage.sp` with `mdac.sp`, `opamp.sp` | the `.lvsdb`, every named net and pin paired with the schematic's of the same name (a pin KLayout pairs under another name is a mismatch) and every schematic pin with a layout pin (one KLayout pairs with none is a mismatch); the extracted subckt's pins against the schematic's by name, both ways; rppd counted | match, 26 pins, 2 rppd, the 4 antenna diodes as 2 of m = 2 |
| antenna ratio of every pin (`antenna.py`, the kit's Ant.b/e and Ant.d/f formulas) | each below its limit: metal Ant.b (200) and vias Ant.d (20) without a diode on the net, Ant.e and Ant.f with one | the pins without a diode listed with their ratios (above, "Antenna diodes"): `p1e` 167.3 the largest |
| ring check on the whole stage (`ringcheck.py`) | every ring closed, contacted, Metal1 closed, well; every MOS in one; an n ring around NMOS is a band | 35 rings; the sub-ADC in a p+ and an n-well band ring of its own |
| shield check (`shieldcheck.py`) | the op-amp's 15 and the array's 26 shields carried in (a "between" read inside its block), the spines' strips, every side-bus line's and channel track's vss neighbour | 122 pieces |
| the array's dummy ring (`capring.py` with the array's box) | | 20 of 20; no MIM over Activ, GatPoly, SalBlock, HeatRes, EXTBlock or PolyRes anywhere in the stage |
| each generated cell alone (`cellSignoff`: sw, topsw, cmph, cmpl, logic, decap; the op-amp and the array have sign-offs of their own) | kit DRC full deck, kit LVS against the cell's part of the netlist, ring check | 0 markers, match, every cell |
| the comparators' balance (`balanceCheck`: each comparator cell drawn and extracted alone by klayout-pex; its nodes found by their devices) | integration nodes xa/xb within 2 %, latch nodes oa/ob within 4 %, the tail's coupling to xa and xb differing by at most 2 mV of kick (0.5 V tail swing over the node's capacitance); the reasons beside `prawn::stagelayout::balance` | xa/xb 0.02 %, oa/ob 2.5 %, kick 0.9 mV in both |
| extraction: the probed op-amp nets (`x1.xoa.vbp` ...) and the stage's inner nets labelled on a copy, its LVS again, klayout-pex 2.5D CC with the MIM kept as `cap_cmim` | | `build/extracted/<target>/stage.sp` (the op-amp's extraction in `opamp.sp` of the same folder) |

<!-- measured -->Times (`reports/stage_signoff.md`, the sign-off of the run of `reports/make_stage_time.md`: a clean clone of commit ca010d3, 2026-12-17, one core): generation 10 s, kit DRC 34 s, Magic 31 s, LVS 5 s; the ring, shield, dummy-ring checks 1.3 s of CPU together; each cell alone 103 s of CPU; the comparators' balance 24 s of CPU; the antenna ratios 3.1 s of CPU; the extraction 199 s; the stage's whole sign-off 417 s wall.<!-- /measured -->

<!-- measured -->The whole `prawn signoff` (op-amp and stage, both extractions, the comparators' balance) took 550 s (9.2 min) at commit ca010d3 on 2026-12-17, on one core (`reports/make_stage_time.md`).<!-- /measured -->

### What the extraction found, and what changed

The first extraction of the whole stage ran the stage's benches on it
(`prawn check -extracted` now runs `sgain`, `fft`, `spur`, `kick` and the
seeds of `sgain` on the extracted stage, lines `... stage extracted`):

- the output common mode read 34–40 mV at typical (9.7 mV schematic):
  outp and outn ran on the side bus beside the clock lines (outp 68 fF to
  p1, outn 31 fF to p1e, cm2 16 fF to outn along a channel). Fix: the vss
  neighbours of every track and bus line, `cm1`/`cm2` straight to the
  edge: 9.8 mV after.
- the gain error read 0.18 % at typical (0.086 % schematic). Finding it
  took ablations on the extracted netlist (parasitic capacitors removed by
  the nets they touch, each variant one `sgain` run): without the
  parasitics every figure returned to the schematic's; with the op-amp
  instantiated from its schematic inside the stage's extraction the error
  stayed (the stage's wiring, not the op-amp's); without the switch cell's
  inner nets it returned; of those, the boosted gates (gip, gin, gop, gon:
  37–41 fF of wiring each, 13 fF of it to outp and 14 fF to gop along the
  cell's bus) and the bootstraps' nodes. The wiring takes its share of
  the bootstrap capacitor's charge: the boost at typical fell from 0.95 to
  0.80 V and the input switches' on-resistance, and its dependence on the
  input, rose. Fix: the switch cells draw each bootstrap beside the
  switches it drives, their bus shielded, and the sizing counts the
  wiring (target `boot_wire_cap` 40 fF: bootstrap capacitors 18.9 µm
  instead of 15.8 µm, the top switches' 22.8 µm with the 48 µm top switch
  of then; 18.0 µm since the top switch is 24 µm). The schematic's gain
  error at ss/bcs/−40C/1.08V fell from 0.121 % to 0.083 % with it.
- the comparators' thresholds inside the extracted stage (bench `cth`,
  new: the thresholds on the stage's own input network) sat +16.5 mV and
  beyond −33 mV from ±Vref/4 at typical (a wider ramp: −69 mV), against
  4.5 mV in the schematic stage: with both comparators in one cell,
  mirrored about its axis, neither was symmetric about its own, and each
  one's halves saw other parasitics (the decision 3.1 fF to one
  integration node and 0.2 fF to the other, the clock 1.75 and 0.63 fF to
  the latch nodes, the integration nodes 20.6 and 22.1 fF), which a
  StrongARM turns into a dynamic offset. Fix: one cell per comparator,
  its halves twin nets: −7.5 and −19.5 mV after. Both thresholds still
  moved the same way, which the comparator cells extracted alone
  explained: the tail node, strapped and bussed on the right only,
  coupled 1.2 fF to xa and 2.9 fF to xb (its Metal2 tracks ran beside
  xb's to the right-hand strap, its bus line beside xb's), and the right
  half's units, drawn unmirrored, left xb 2.4 fF heavier (15.9 against
  18.3 fF). Fix: the tail and vdd strapped, tracked and bussed on both
  sides (`shared B`), the right half's units in FN (`mirror`), the two
  input rows' tracks in opposite orders (`alternate`): xa and xb 18.49
  and 18.48 fF, the tail 3.60 and 3.64 fF to them, and the in-stage
  threshold 7.5 mV from ±Vref/4 on the extracted stage as on the
  schematic (the sign-off now holds the balance: `balanceCheck`).
- the top plates carry a differential offset of about 0.9 mV at the
  output (0.45 mV at the input): the top switches' boosted gates gt and
  gtd couple 1.0–1.45 fF to each top plate, not alike, and swing in
  opposite directions when the top plates open. No row holds an offset;
  the redundancy takes it.

- the gain error after all that still read 0.103 % at typical and
  0.153 % at ss/bcs/−40C/1.08V on the extracted stage. The design branch
  of the same days (the stage's gain error split by bench copies with an
  ideal top switch or ideal input switches) found the top-plate switch's
  channel charge behind it: released while the switch turns off with the
  bottom plates still on the input, it flows through the input switches,
  whose on-resistance differs between the halves and with the previous
  residue. The top switch now gets twice the input switch's time
  constant (target `top_tau_ratio` 2: 24 µm instead of 48 µm), and the
  stage's CMFB its own fixes (the DC-start hold through 100 kΩ,
  `cmfb1_cc` 200 fF, cascodes at gm/ID 16). On the extracted stage: gain
  error 0.049 % at typical, 0.048 % at ss/bcs/−40C/1.08V, 0.071 % at
  ff/bcs/125C/1.32V (worst); output common mode 18.7 mV at its worst
  corner (25 mV limit; 30 mV before).

Every row now holds on the extracted stage at the short form's corners
and over its seeds (below, "Results of the whole check").

### Tests (`tests/stagelayout.test`)

The suite's shared sign-off signs the stage off and extracts it; the
file reads that run and plants its own faults on copies of the stage's
GDS (`gdsedit.py`, inside the cell that holds the fault: `cell NAME`):

| test | what | planted fault |
|---|---|---|
| `signoff-1` | verdict PASS, report, the extraction in the shared folder | — |
| `gen-1` | every device in one cell; every MOS of the blockgen cells with its fingers, every row between dummies | — |
| `gen-2` | the comparators' input devices at one centroid each, the two comparators mirrored | — |
| `gen-3` | op-amp, switch cells and array on one axis; the top plates' runs mirrored | — |
| `drc-1`, `magic-1`, `lvs-1`, `rings-1`, `shield-1` | the sign-off's figures (MIM.e marks by hand: 4 per MIM unit) | — |
| `antenna-1` | the kit's antenna rules (`--antenna_only`) on the signed-off stage: no marker | the comparators' four antenna diodes deleted: Ant.b_TopMetal1 and Ant.b_TopMetal2 on the eight threshold gates (8 + 8, by hand) |
| `lef-1` | the committed LEF's size, origin, pins, directions, uses, shapes against the layout | — |
| `fault-1` | — | the MiM spacing cut in the array (a unit 0.5 µm from its neighbour): kit DRC, MIM.b |
| `fault-2` | — | a Cs+ unit's bottom plate strapped to bsn: LVS fails, tn–bsp m = 3 and a tn–bsn device |
| `fault-3` | — | a comparator input device mis-sized (one of its units deleted): LVS names it with both widths |
| `fault-4` | — | the input switch opened (the bsp strap cut between the switch rows): LVS fails on bsp |
| `fault-5` | — | a dummy of the array's ring removed (the dummy-ring check names its position); the sub-ADC's p+ guard ring cut (the ring check names it open, the guard check finds one ring) |
| `balance-1` | the comparators' balance in the sign-off: its figures recomputed from the capacitances it read, each within its limit | — |
| `fault-6` | — | the comparators drawn as before (the tail strapped right only, no mirrored units): the balance check names the tail's kick in both (51 mV) |
| `cells-1` | every generated cell signed off alone: DRC 0, LVS match | — |
| `fault-7` | — | the cells' ring clearance cut from 1.0 to 0.1 µm in a copy of the generator: the logic cell alone fails the kit DRC (M3.b) |
| `lvspins-1` (case `c-lvspins`) | — | the pin labels rthp and rthn exchanged at the stage's top level: LVS fails, both pins "Match under another name" (KLayout alone pairs them crosswise and calls it a match: the two threshold nets carry the same devices) |
| `lvspins-2` (case `c-lvspins`) | — | psacomp's threshold ports exchanged in its subckt line (`rn rp`), the CDL written again: both comparators against the other threshold; LVS fails on rthp and rthn |
| `lvsplant-1` (case `c-lvsplant`) | — | a comparator input device (psacomp's xia) 10 nm wider, then 1 nm longer, in a copy of `stage.sp`: LVS names xch.xia and xcl.xia with both sizes |
| `lvsplant-2` (case `c-lvsplant`) | — | ports exchanged in a subckt line of the netlists the benches simulate: the op-amp's inputs (`opamp inp inn`: the MDAC's feedback turned positive; LVS names op-amp devices only), a reference gate's enables (`ptg en enb`; LVS names the four gates' eight devices, by hand): LVS fails each time |
| `lvsnopin-1` (case `c-lvsnopin`, runs 5–6) | — | one top-level pin text deleted (67/25), the metal left: `vcm`, `rthp`, and the clock `p1e`: LVS fails each time naming that pin alone (25 of 26 pins in the layout's subckt) |
| `antratio-1` (case `c-antratio`) | the README's antenna ratios of the stage's bare pins (p1e, p1eb, p2, p1 and the rest) are the sign-off's (`antenna.py`) within 1 %, none left out; the report lists them | — |
| `antratio-2` | `antenna.py`'s ratios against the kit's own antenna deck with Ant_b lowered to 30 in a copy of its DRC folder: the same gates, the same ratios within 0.1 % | — |
| `antratio-3` | — | the comparators' four antenna diodes deleted: the sign-off's antenna failures (`prawn::signoff::antennaFailures`) name rthp and rthn, over Ant.b's 200, and no other pin |

## The whole stage (release 0.2, part 2)

### Topology and pins

`blocks/stage/stage.sp.in` is the hand-written stage; `prawn design` writes
its `.param` block into `build/design/<target>/stage.sp` beside `opamp.sp`
and `mdac.sp`. It holds only `sg13_lv_nmos`, `sg13_lv_pmos` and `cap_cmim`
(plus the op-amp's `rppd`); no ideal switch, comparator or source.

```
.subckt stage vdd vss vip vin cip cin refp refn vcm vcmi rthp rthn ibias
+ p1 p1b p1e p1eb pc p2 p2b outp outn dh dl cm1 cm2
```

| pin | what |
|---|---|
| `vip`, `vin` | differential input, 1 Vpp differential about `vcm` |
| `cip`, `cin` | sub-ADC inputs; tie to `vip`, `vin` (separate so the kickback bench can feed the sub-ADC its own copy) |
| `refp`, `refn` | DAC references, `vcm` ± Vref/2 per side (Vref = 0.5 V differential) |
| `rthp`, `rthn` | comparator thresholds, `vcm` ± Vref/8 per side: ±Vref/4 = ±125 mV differential |
| `vcm`, `vcmi`, `ibias` | as for the op-amp: output common mode and DAC mid level, top-plate sampling level, bias current |
| `p1`, `p1b` | sampling phase: bottom plates on the input |
| `p1e`, `p1eb` | early sampling phase: the top-plate switch opens 0.5 ns before `p1` (bottom-plate sampling) |
| `pc` | comparator clock: evaluates from 0.4 ns after `p1e` falls to 0.5 ns after the amplify phase |
| `p2`, `p2b` | amplify phase |
| `outp`, `outn` | residue |
| `dh`, `dl` | decisions, valid while `pc` is high: `dh` = vin > +Vref/4, `dl` = vin > −Vref/4 |
| `cm1`, `cm2` | the op-amp's CMFB nodes (for a bench's DC start only) |

The **clock phases are fed by the bench** (ideal PWL sources built by
`prawn::stage::clocks`): per 50 ns period, amplify 24 ns, 1 ns
non-overlap, sample 23 ns, 2 ns non-overlap; edges 0.1 ns. A clock
generator is not part of this release.

- **MDAC**: flip-around, Cs = Cf per side as sized (624.7 fF), sharing the
  top plate at the op-amp input. While sampling, the top plates sit at
  `vcmi` and both bottom plates on the input; the top switch opens first.
  In the amplify phase Cf flips onto the output and Cs goes to `refp`,
  `vcm` or `refn` by the decision: residue = 2·vin − d·Vref.
- **Switches**: the sampling, feedback and mid-level (d = 0) switches are
  NMOS with a **bootstrapped gate** (own circuit: a MIM boost capacitor and
  eight devices; in steady state no device sees more than VDD between
  gate and source or drain, while the boosted gates reach vin + 0.8·VDD
  over the body, as in any bootstrapped switch, and the feedback switch's
  gate-drain voltage exceeds VDD for the first moments of each amplify
  phase: a reliability review belongs with the layout), the top switches
  too (one bootstrap for both); the references, 0.25 V from mid-rail, use
  transmission gates.
- **Sub-ADC**: two StrongARM latches, each with a second input pair for
  its threshold (out high when (vip − vin) > (rthp − rthn)), precharged
  while `pc` is low, an antenna diode on each threshold input (issue 20,
  section "Antenna diodes"); the 1.5-bit logic (own NAND3 and inverters) turns
  the decisions into exactly one of d = +1, 0, −1 during `p2`.
- **No output reset**: a transmission gate shorting the outputs while
  sampling cost 0.03–0.06 % more gain error at ff/125 °C/1.08 V even at
  L = 1 µm; without it the outputs start each amplify phase from the
  open-loop state. The worst-case sequences (issue 11) measure what that
  costs: full-scale transitions settle to 0.01–0.02 LSB, and with the top-
  plate dummies a previous full-scale residue moves the next by
  about 4e-5 of itself (−1.7e-4 without them).
- **Top-plate dummies and reference decoupling** (issue 11): half-width
  dummies on the top plates take back the top switch's channel charge;
  every reference pin is decoupled on chip by MIM units (section "Worst-
  case benches and the re-centred op-amp").

### Sizing of the switches and comparators

`prawn size` prints a second block for the stage (`prawn::stage::sizes`);
`prawn design` writes its sizes into `stage.sp`:

- **Switch characterization**: an ngspice deck (`ron.sp.in`) measures the
  on-resistance per µm of width of a transmission gate (PMOS 2× the
  NMOS's width) and of an NMOS whose gate sits 0.80·VDD above its input
  (the bootstrap's boost with Cb = 4× the gate load) over 0.3–0.9 V at
  mos_ss, 1.08 V, −40 and 125 °C.
- **Linearity**: the signal-dependent part of the tracking delay,
  `π·fs·Cs·A·ΔR/W` at Nyquist with A = 0.25 V per side, is kept under
  `sw_lsb_fraction` = 0.25 LSB. The transmission gate's spread over the
  swing is 82 kΩ·µm (both devices nearly off at mid-rail at the cold,
  slow, low-supply corner): it would need **3.3 mm** of width, so the
  input switches are bootstrapped (spread 0.70 kΩ·µm: **27.97 µm**, 28 µm
  as 14 whole fingers of 2 µm). Settling of the sampling network to a
  quarter LSB needs only 1.25 µm.
- **Top-plate switch**: it carries Cs + Cf at the constant `vcmi`, so it
  needs no linearity, but its channel charge, released while it turns off
  with the bottom plates still on the input, flows through the input
  switches, whose on-resistance differs between the halves: it gets
  `top_tau_ratio` = 2 times the input switch's time constant, 24 µm
  (12 fingers; the reason, measured, in the target file and in "What the
  extraction found, and what changed"). Its half-width dummies take its
  channel charge back.
- **Bootstrap capacitors**: `boot_ratio` = 4 times the gate load they lift
  (two switches, the bootstrap's own devices and `boot_wire_cap` = 40 fF
  of wiring, measured on the extracted stage): 537.7 fF (MIM side
  18.88 µm) for the input, feedback and DAC switches, 488.9 fF
  (18.00 µm) for the top switches.
- **Comparators**: the kit's Pelgrom coefficient for sg13_lv_nmos
  (`delvto_mm` = 3.9 mV·µm, read from `sg13g2_moslv_mismatch.lib`); four
  input devices add their mismatch, `σ² = 4A²/(WL)`; aimed at 20 mV/3
  (target key `comp_margin`) for the latch and clock to share the rest:
  WL = 1.37 µm², L = 0.5 µm, W = 4 µm (two fingers, rounded up).
  <!-- measured -->The full form's 30 seeds (`reports/stage_check_full.md`, commit bb6558b, 2026-12-16)
  measure σ = 9.6 mV against the 20 mV row.<!-- /measured -->
- **Reference decoupling**: a DAC level gives Cs·Vref = 312.3 fC per
  cycle, which may move it by `ref_kick` = 50 mV at most: 11 MIM units of
  20 µm, 6.6 pF per DAC level; 2 units, 1.2 pF, on the thresholds and
  `vcmi` (`ref_decap_min` = 1 pF).

### Stage benches

| bench | what it measures | rows |
|---|---|---|
| `sgain` | the whole stage, 3 warm-up periods, then four samples each amplified for two periods: ±0.1 V (d = 0) for the gain, ±(Vref − 10 mV) for the largest residues (±0.48 V), read at 24 ns and at the end | gain_error, gain_sigma, settling (lines marked `stage`) |
| `fft` | a coherent record of the residue and the decisions: sine 0.5 dB below full scale, 7 cycles in 32 points (short) or 29 in 128 (full); input reconstructed as (residue + d·Vref)/2, no window (every tone on a bin), SNDR, SFDR, ENOB; average supply current over the record | sndr, power and FOM beside the table |
| `spur` | the same record with a 30 mV DC input and 16 `sg13g2_inv_4` from the kit's standard-cell netlist switching on the stage's supply node, fed through 0.5 Ω and 1 nH (±30 mV of ripple at the edges); the chain runs at (3N + k)/N·fs so its spur aliases onto bin k | spur |
| `kick` | two stages on one 100 Ω-per-side source: x1 with its sub-ADC on its own MDAC's input, x1k with MDAC and sub-ADC on separate copies; input 2 mV above the upper threshold; the residue difference over the gain | kickback; the disturbance on the input node beside the table |
| `compoff` | both comparators alone (sized as in `stage.sp`), each fed a ramp ±150 mV about its threshold in 3 mV steps, one decision per 5 ns | comp_offset |
| `cth` | the comparators' thresholds inside the whole stage: a rising staircase across each threshold (±30 mV in 3 mV steps, one input per period, 42 periods) on the stage's own input network (the 100 Ω source, the bottom plates, the other comparator); each threshold the middle between the last input below it and the first above, beyond the ramp read as the half-range and a step | comp_offset (lines `... stage`; on the extracted stage `... stage extracted` and over its seeds) |

The short check runs the stage benches at typical and at each stage
row's worst corners of the last full form, and at a mirrored corner
where these give a row fewer than two (section "The checker"; full form: typical and all 32
extremes; the 135-corner transients would take hours on two cores), and
`sgain` and `compoff` over fixed seeds (`mos_tt_mismatch`,
`cap_typ_mismatch`): 30 in the full form, as the brief's release 0.2 asks,
10 in the short form (CI's "short fixed-seed Monte Carlo"; each seed is a
whole-stage transient).
`-benches` and `-seeds` restrict a run (the planted-fault tests use them).

Two findings from the benches changed the design:
- comparators that latch 0.1 ns after `p1e` falls kicked the input while
  the bootstrapped top switch was still turning off (about 0.3 ns): 0.3 %
  gain error. `pc` now rises 0.4 ns after `p1e` falls, and the kickback
  row catches the earlier timing (`stage-fault-3`);
- the output reset switch (above).

### Results of the whole check

`make stage` (short form: typical, each row's worst corner of the last
full form and the mirror of it for the four rows the file gives one
corner, 20 corners; the op-amp's benches also on its extracted
netlist, the stage's on the extracted stage at the file's corners; 10 seeds of Monte Carlo, 4
for the spur, 3 on the extracted stage) reads, on the committed design
(<!-- measured -->2026-12-17 at commit 127917d, 22 min 14 s on an 8-core machine shared with a full-form check; again at 0c0ad0e, 18 min 24 s with 6 jobs beside a CI run: the same figures; at the corner rule's commit ccbcde8, the suite's shared short check with 2 jobs, 1716 s: the same 218 lines to the last digit and the four mirrored ones, below<!-- /measured -->), each row's
least-margin line, the brief's figure beside the limit in force (a row
with a design reserve shows its reserve line, against the reserve):

| row | worst corner | measured | limit | brief | margin | figures passing |
|---|---|---|---|---|---|---|
| noise | ff/bcs/125C/1.32V reserve | 0.1974 mV | <=0.19 mV | 0.2 mV | -0.007355 mV | 16 of 17 |
| dc_gain | ff/bcs/125C/1.08V reserve | 72.36 dB | >=75 dB | 66 dB | -2.639 dB | 16 of 17 |
| phase_margin | ss/bcs/27C/1.08V reserve | 65.93 deg | >=65 deg | 60 deg | 0.9288 deg | 17 of 17 |
| gbw | ss/wcs/125C/1.08V reserve | 165.9 MHz | >=165 MHz | 150 MHz | 0.885 MHz | 17 of 17 |
| settling | sf/wcs/125C/1.32V reserve | 0.05074 LSB | <=0.4 LSB | 0.5 LSB | 0.3493 LSB | 21 of 21 |
| gain_error | ff/bcs/125C/1.08V reserve | 0.07938 % | <=0.08 % | 0.1 % | 0.000625 % | 16 of 16 |
| gain_sigma | tt/typ/27C/1.20V/mc10 stage sigma | 0.02811 % | <=0.05 % | - | 0.02189 % | 3 of 3 |
| psrr_dc | ff/bcs/125C/1.32V extracted | 78.13 dB | >=50 dB | 50 dB | 28.13 dB | 17 of 17 |
| psrr_10m | tt/typ/125C/1.08V extracted | 64.08 dB | >=30 dB | 30 dB | 34.08 dB | 17 of 17 |
| current | ff/wcs/125C/1.32V reserve | 568.7 uA | <=570 uA | 600 uA | 1.337 uA | 11 of 11 |
| comp_offset | tt/typ/27C/1.20V/mc3 stage sigma (2 comparators) extracted | 12.5 mV | <=20 mV | 20 mV | 7.498 mV | 9 of 9 |
| slew_rate | ss/typ/125C/1.08V extracted | 91.86 V/us | >=70 V/us | - | 21.86 V/us | 10 of 10 |
| output_swing | ff/typ/125C/1.08V extracted | 1.211 Vpp | >=1 Vpp | - | 0.2111 Vpp | 16 of 16 |
| cm_output | ff/bcs/125C/1.32V stage extracted | 18.67 mV | <=25 mV | - | 6.332 mV | 18 of 18 |
| kickback | tt/typ/27C/1.20V extracted | 0.0085 mV | <=0.24 mV | - | 0.2315 mV | 5 of 5 |
| sndr | ff/wcs/125C/1.08V extracted | 76.65 dB | >=62 dB | - | 14.65 dB | 5 of 5 |
| spur | fs/bcs/-40C/1.32V extracted | -105.5 dBFS | <=-70 dBFS | - | 35.48 dBFS | 6 of 6 |

The mirrored corners (section "The checker") read: comp_offset 0.67 mV
(compoff, ss/wcs/−40C/1.08V), kickback 0.0005 mV (ss/wcs/125C/1.32V),
SNDR 87.1 dB (ss/bcs/−40C/1.32V), spur −135.4 dBFS (sf/wcs/125C/1.08V):
none is its row's worst line. The two failing lines are the ones `spec/unmet.md` names (UNMET): the
noise and DC-gain reserves at ff/bcs/125C, both inside their limits.
Every extracted line passes; two reserve lines pass by little (gain
error 0.0794 % against 0.08 %, current 568.7 µA against 570 µA). Lines
marked `stage` come from the whole stage with its real switches,
`extracted` from the laid-out op-amp, `stage extracted` from the
extracted stage, `mcN` over N seeds. The comparator row's lines: the
comparator bench's nominal offset 0.2 mV (the ramp's resolution), the
in-stage thresholds 7.5 mV from ±Vref/4 (schematic and extracted alike),
σ = 9.2 mV over 20 offsets (two comparators × 10 seeds) and 12.5 mV over
the extracted stage's 6, the largest |offset| within the ±125 mV
redundancy. Beside the table the check prints, from the typical
corner:

```
power at tt/typ/27C/1.20V: stage 0.587 mW (op-amp, CMFB, bias, comparators, logic, bootstraps; clock drivers are the bench's), P/fs = 29.3 pJ against (P/fs)min = 4kT*SNR = 0.0794 pJ (SNR 66.8 dB from the noise row), 369x the bound
projected converter: SNDR 60.7 dB (stage distortion + thermal noise + 10-bit quantization), ENOB 9.79, power 1.29 mW (back end 1.2x the stage), FOM = P/(fs 2^ENOB) = 72.8 fJ/conversion-step
```

SFDR is 78.7 dB at ff/wcs/125C/1.08V and 85.5 dB at typical, and the
disturbance the comparators leave on their input node 6–7 mV (gone long
before the next sampling phase). The FFT's SNDR (76–84 dB) is the stage's
distortion and settling in a noise-free transient; with the noise row's
thermal noise and an ideal 10-bit quantizer the converter projects to
60.7 dB and ENOB 9.79. The stage draws **0.59 mW**; P/fs is about 370×
the paper's (P/fs)min bound, in line with the sizing report's class-A
estimate.

The full form runs the stage's transients at typical and all 32 extremes
with 128-point records, and the op-amp's benches at all 135 corners, over
30 seeds; it writes each row's worst corner to
`reports/worst_corners.tsv`, which the short form reads. Its run on the
current design (<!-- measured -->`reports/stage_check_full.md`, commit bb6558b, 2026-12-16: 720 bench
runs, 1868 figures, 2 h 7 min with 6 jobs on a shared 8-core machine<!-- /measured -->)
found what the short form could not: the whole stage's gain error is over
0.1 % at all eight stage corners with the MIM at bcs and the supply at
1.08 V (0.101–0.121 %, worst ss/bcs/−40C/1.08V), while the op-amp's own
flip-around line holds there; and the stage's output common mode is over
25 mV at ff/bcs/125 °C at both supplies. The short form runs each
row's worst corner from this run; both findings are mended since (the
top-plate switch's width and the CMFB's fixes, above).

<!-- measured -->A full form on the mended design (commit dcd6071, 2026-12-17, 5 jobs on
a machine shared with a CI run) was cut off after the stage's sgain (all
33 corners and 30 seeds), spur and cth runs, since the FFT runs (about
850 s each there) put its end past the session;<!-- /measured --> `reports/worst_corners.tsv`
is therefore still the one of bb6558b. What it measured: the whole
stage's gain error holds the 0.1 % limit at every corner and seed, but
its worst corner moved from ss/bcs/−40C/1.08V (0.038 % now) to
ff/bcs/125C/1.08V (**0.0859 %**; fs/bcs/125C/1.08V 0.0831 %, worst seed
0.091 %), where the short form does not run the stage. Run there by hand
(`prawn check -corners ... -benches sgain -extracted`), the extracted
stage reads **0.0953 %** (fs/bcs/125C/1.08V 0.0925 %): inside the limit
by 0.005 %, and over the 0.08 % reserve like the schematic's line. The
next full form's file puts the short form's stage gain error at that
corner; until then `spec/unmet.md` names that reserve line as not
measured by the short form, beside the DC gain's and the noise's. Both have the same cause, the op-amp's finite gain at the
hot, fast, low-supply corners: the gain-boosted op-amp of
`reports/dcgain_study.md` halves the op-amp's own gain error there
(0.079 % to 0.043 %). The stage's settling over those 33 corners is at
most 0.038 LSB, its output common mode at most 21.0 mV (21.9 mV over the
seeds).

### Planted faults of the stage (`tests/stage.test`)

Each runs the concerned benches at the typical corner on a copy of the
sized design and asserts the exact set of failing rows:

| test | fault | rows that fail |
|---|---|---|
| `stage-fault-1` | comparator input devices shrunk to 0.15 × 0.13 µm (σ by hand 56 mV) | comp_offset |
| `stage-fault-2` | input, feedback and DAC switches shrunk to 0.15 µm, with 2 Monte Carlo seeds | settling (1.9 LSB at the corner, 2.5 LSB on the Monte Carlo worst-seed line), sndr (48 dB) |
| `stage-fault-3` | comparators clocked 0.2 ns before `p1e` falls | kickback (0.77 mV against 0.24 mV) |
| `stage-fault-4` | a 1 mV tone at the chain's frequency on the input | spur, read at −54.0 dBFS against −53.98 dBFS by hand |
| `stage-fault-5` | feedback capacitor 1 % too large (`cf_s` × 1.005), with 2 Monte Carlo seeds | gain_error at the corner (0.53 %) and as the Monte Carlo mean (0.54 %); by hand 0.5 % from Cs/Cf = 0.99 |
| `stage-fault-6` | one comparator input device four times too wide | comp_offset nominal line (148 mV; by hand at least 54 mV, the weak-inversion bound) |

The spur fault is a known tone because the stage itself rejects the
chain's ripple far below the row: −141.5 (typical; −136 to −149 over the three corners) dBFS nominal; with a larger
neighbour (32 `sg13g2_inv_8` with 100 fF each, ten times the simulation
time) −120 dBFS, and −78 dBFS with the worst single design fault tried
there (one top-plate switch gated straight from the clock instead of its
bootstrap); a coupling of 0.5 pF from VDD onto one op-amp input gave
−77 dBFS. The ripple is a train of spikes at the chain's edges, and only
the ones near a sampling instant count. With nominal devices the two halves are
identical, so the spur row at the corners says more about the bench than
the circuit; a Monte Carlo spur run is not part of this release.
`stage-fft-1` holds the FFT arithmetic against hand analysis (a 10-bit
quantized sine gives 61.96 dB, a −60 dBc third harmonic 60 dB SFDR) and
`stage-fft-2` plants a non-coherent record, which must leak.
## Hand-over views (release 0.3, part 3: symbols, schematics, stage model)

The symbol, schematics and the Verilog-A model are made from the sized
design that `prawn design` writes; nothing is retyped. The LEF comes from
the stage's layout (`blocks/stage/stage.lef`, above); the datasheet (below)
shows both layouts, their sign-offs and the extracted figures.

### Symbols and schematics (`prawn views TARGET`)

`prawn views` writes `build/views/<target>/`: for the op-amp, the stage
and every cell they use (`sccmfb`, `ptg`, `pboot`, `pinv`, `pnand3`,
`pand3`, `psacomp`) an xschem symbol (pins in the subckt's order, the
parameters an instance sets as symbol parameters with the cell's own
defaults) and a schematic: every device of the netlist placed on a grid
with the kit's symbol (`sg13g2_pr/sg13_lv_nmos.sym`, `sg13_lv_pmos`,
`cap_cmim`, `rppd`), a label on each pin, the ports as `iopin`s. Sizes
that no instance changes are written as numbers (the op-amp's
`M1a w=80u l=500n ng=40`); those an instance sets stay expressions of
the cell's parameters (`w={w_ci}` in `psacomp`). Writing twice gives
the same files (a test holds it). The schematics are generated, so they
are a grid of labelled devices, not a drawing for reading the circuit.

It then netlists `opamp.sch` and `stage.sch` with xschem in batch
(`xschem -n -s -q -x --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc`,
through `prawn::sim`) and compares each with the design's
SPICE (`opamp.sp`, `mdac.sp`, `stage.sp`): both are read as data
(`prawn::spice`: subckts, `.param`, expressions with SPICE suffixes),
flattened to kit devices with every parameter evaluated, and compared
as graphs: first the multiset of devices (type and every size, the
kit's defaults such as `m=1` left out), then the connectivity by colour
refinement (Weisfeiler–Lehman) with the ports anchored by name, so
instance and internal net names do not matter but every terminal does
(drain and source are compared in order, stricter than LVS). It prints
one line per cell and exits 1 when they differ, naming the devices.
`-commit 1` copies `opamp.sym` and `stage.sym` to `blocks/`; a test
holds the committed symbols equal to the generated ones, so a pin added
to a subckt shows there.

### The stage model (`blocks/stage/stage_model.va`, `prawn model TARGET`)

Module `prawn_stage` has the pins of subckt `stage` in the same order
(a test holds it), so it takes the stage's place in a netlist. Its
parameters are read from `build/check/<target>/check.json`, which now
carries, besides the table, every figure of every corner as measured and
signed (`figures`); the typical corner's give:

| parameter | figure (bench) | typical, this design |
|---|---|---|
| `gain_err` | stage gain error, signed (`sgain`) | −0.039 % |
| `vos` | input-referred residue offset, (fin(+0.1 V)+fin(−0.1 V))/2/gain (`sgain`) | 0.25 µV |
| `fu` | loop unity-gain frequency (`ac`) | 93.4 MHz |
| `sr` | slew rate per output (`settle`); the differential residue slews at 2·sr | 101 V/µs |
| `vn` | input-referred noise row (`ac`, with kT/C) | 0.163 mV |
| `voff_h`, `voff_l` | nominal offsets of the two comparators (`compoff`) | 0.12 mV (the ramp's resolution) |
| `idd` | average supply current, when the check ran `fft` | — |

Behaviour: the input is sampled when `p1e` falls (bottom-plate
sampling); the comparators decide when `pc` rises (dh: vin > +Vref/4 +
voff_h; dl: vin > −Vref/4 + voff_l), their outputs high while `pc` is
high; the 1.5-bit logic gives d; in the amplify phase the differential
residue x obeys dx/dt = 2·sr·tanh(e/(τ·2·sr)) with e = (1+gain_err)·
(2·(vin+vos) − d·Vref) − x and τ = 1/(2π·fu): linear settling with τ near
the target, the slew rate far from it; in the sampling phase it rests at
zero; the outputs are vcm ± x/2. Noise: a white source on x of density
4·(g·vn)²/τ, whose first-order band gives (g·vn)² at the output (the
`.noise` of the model gives back vn within 0.04 %). OpenVAF compiles
compact models without events or memory variables (an `@(cross)` was
accepted and ignored), so every stored value is an internal node with a
capacitance and a switch that tracks while its clock is high. Out of
its scope: gain nonlinearity over the swing, the reference switches'
settling, the second pole, kickback, the previous residue's memory (no
reset: spec/unmet.md), supply and clock influence, corners (its
parameters are the typical corner's).

The **agreement bench** (`prawn model`; `prawn::model::agree`) drives the
model and the transistor stage with the same bench (`stage.cir.in`, the
check's own clock phases and stage instance; the model is wired pin by
pin name to the nets of that instance) at the typical corner: three
warm-up periods, then eight inputs, each sampled and amplified for two
periods (as `sgain`): ±(Vref − 10 mV) (largest residues, slewing),
Vref/4 ± 20 mV and −Vref/4 ± 20 mV (each side of both thresholds), 0.6·Vref
and −0.1·Vref. The two sides are two ngspice jobs; the transistor side
is reused when its deck is unchanged. Figures, referred to the input
(residue/2, in LSB of 1 V/1024):

| figure | measured (tt, this design) | tolerance | why this tolerance |
|---|---|---|---|
| residue at the end of the phase, largest difference | 0.039 LSB | 0.25 LSB | the model keeps one linear gain measured at ±0.1 V (d = 0); the stage's gain at ±0.48 V and through the reference path (d = ±1) differs by the op-amp's compression and the switches' charge; a quarter LSB keeps a converter simulation with the model inside the half-LSB error budget the settling row allows |
| settling error at 24 ns, largest difference | 0.0087 LSB | 0.1 LSB | first-order loop with slewing: it has no second pole (phase margin 66°) and starts each phase from zero where the stage starts from its open-loop state; a fifth of the 0.5 LSB row |
| decisions differing | 0 of 8 | 0 | inputs 20 mV from a threshold: the model's comparators carry the isolated `compoff` offsets (0.1 mV), but in the stage the other comparator's kickback through the source moves each threshold outward by 10–13 mV (measured: 0.135 V gave d = 0, 0.138 V d = +1); within the ±125 mV redundancy, so it costs no code, but near a threshold the two may decide differently |

<!-- measured -->The agreement takes about 50 s on 2 cores (the transistor side; the
model side 3 s). `tests/views.test` took 1 min 48 s and 2 min 18 s
on cores 6–7 of this machine (2026-12-16 at commit 5058edf, the second run with the
machine's load average between 7 and 13).<!-- /measured --> The extracted stage will take the transistor side's
place with `-design` once the layout exists (spec/unmet.md).

### Tests (`tests/views.test`)

| test | what | planted fault |
|---|---|---|
| `views-feature-1` | SPICE values, suffixes and expressions as SPICE reads them (by hand) | — |
| `views-feature-2` | the graph comparison: `tests/cases/graph_b.sp` (renamed, reordered) equals `graph_a.sp` | gate and drain swapped (`graph_c.sp`); a parameter moved to the other instance, same devices (`graph_d.sp`) |
| `views-feature-3` | op-amp and stage schematics netlisted by xschem equal the design (73 and 240 kit devices, the stage with its 4 antenna diodes); generation reproducible | — |
| `views-feature-4` | — | the input pair's gate labels swapped in `opamp.sch`: op-amp and stage fail on connections |
| `views-feature-5` | — | one top-plate switch 2.5 % wider in `stage.sch`: the stage fails, both sizes named |
| `views-feature-6` | committed `opamp.sym`, `stage.sym` equal the generated ones | — |
| `views-feature-7` | the model compiles, has the stage's pins, its `.noise` gives back vn (by hand: S·τ/4 of a first-order band) | noise source without its factor 4: half the noise |
| `views-feature-8` | a typical-corner check (`ac settle sgain compoff`, no seeds), then the agreement bench: all three figures inside tolerance | — |
| `views-feature-9` | — | fu/4: settling fails (7.7 LSB; by hand about 7); gain_err + 0.5 %: residue fails (1.27 LSB; by hand 1.2); voff_h = 30 mV: one decision and so its residue fail |

## The datasheet (`prawn datasheet TARGET`)

`prawn datasheet TARGET` writes `datasheet/<target>.md` and its pictures
beside it (`datasheet/<target>/*.png`) from one run of the checker and one
sign-off: `-check DIR` (default `build/check/<target>`: its `check.json`
and its run folders), `-signoff DIR` (default `build/signoff/<target>`:
`signoff.tcl` and `stage_signoff.tcl`, both layouts' GDS, the kit DRC's
reports, the stage's floor-plan map). The design is the
one the check ran on (the include of its typical AC deck; `-design DIR`
names another), `-out FILE` another place. What it holds:

- the target; the topology and both subckts' pins; every parameter of the
  design's `.param` blocks (`opamp.sp`, `mdac.sp`, `stage.sp`) and every
  kit device, flattened, with its terminals and sizes (73 in the op-amp,
  151 more in the stage);
- the spec table: each row's worst line, then every line of the run (the
  brief's figure, the limit in force, the schematic figure and margin, the
  extracted figure and margin from the `CORNER extracted` lines (the
  op-amp's rows on the extracted op-amp) and `CORNER stage extracted`
  lines (the stage's benches on the extracted stage),
  the verdicts), and the figures beside it at typical (SFDR, power, P/fs,
  (P/fs)min, the projected converter's SNDR, ENOB and FOM: the check's own
  arithmetic, `prawn::check::projection`);
- Monte Carlo histograms of the stage's gain error, the op-amp's flip-
  around gain error and the comparator offsets, from every seed's figures,
  which `check.json` now carries (`seed_figures`, beside `figures`; a
  reader of the older file ignores it, and the datasheet refuses a
  `check.json` without it in one line);
- plots (gnuplot, pngcairo): the loop gain of the MDAC loop (magnitude and
  phase, schematic and, when the check ran it, extracted), the settling of
  the op-amp's last full-scale transition with its error in LSB against
  ±0.5 LSB, the stage's FFT spectrum and the supply-spur spectrum (nominal
  and the worst seed), both from the check's own records in its run
  folders, the residue transfer over the full input range with the
  decision thresholds (ideal ±Vref/4 and as the comparator bench measured
  them) and the residue's difference from the ideal transfer;
- the op-amp's layout as KLayout renders the sign-off GDS in batch (the
  kit's layer properties), its size and area, and the sign-off: kit DRC
  verdict with its markers per rule and the number of rules its report
  lists (862 for the op-amp), Magic's second opinion with the reasons
  where it disagrees, LVS verdict with the extracted devices per model,
  rppd, ring and shield checks;
- the whole stage's layout rendered the same way, its size and area, and
  its sign-off: kit DRC and Magic's, LVS against `stage.sp` with the
  devices per model, the pins against the schematic's, the guard rings,
  the sub-ADC's own rings, the shields, the capacitor array's dummy ring,
  the floor plan's cells (row, orientation, place, size) and the
  extraction (fingers merged, devices, parasitic capacitors);
- the stage's power, P/fs against (P/fs)min = 4kT·SNR, and the projected
  converter on the paper's P/fs-against-SNDR axes beside the pipelined
  ADCs whose figures Murmann's paper states (refs. [16], [38], [17] with
  their section; [28], [29] listed without a point: the paper states no
  SNDR for them), the FOM lines of 10 and 100 fJ/step (sec. 2.1), the bound
  of eq. (7) and the ~300× asymptote (sec. 4). No number from outside the
  paper.

The waveforms come from three runs at the typical corner, through
`prawn::sim`: the op-amp's `ac` and `settle` decks exactly as the check
writes them with an ngspice `wrdata` added, which must give back the
check's typical figures (GBW, phase margin, DC gain, settling, slew rate,
current, to 1e-6 relative: else the design folder is not the one the
check measured, and the datasheet stops), and the stage's `residue` bench
(`prawn::stage`: 24 inputs across the full scale, one per period in a
rising staircase, none within 20 mV of a threshold). Everything is read
and checked before anything is written; the datasheet is then read back
(`prawn::datasheet::verify`: every line of the spec tables against the
`check.json` line of the same row and corner, printed alike; every line
of `check.json` present; the figures table against the check's typical
figures) and only then moved into place with its pictures, so a failure
leaves an earlier datasheet as it was and nothing half-written.
`prawn datasheet TARGET -verify 1` compares an existing datasheet with its
`check.json` and exits 1 naming each difference.

<!-- measured -->It takes about 80 s on 2 cores (2026-12-16 at commit d5c9ea1, `PRAWN_JOBS=2`): the residue
bench 75 s wall (89 CPU s), `settle` 28 s, `ac` 2 s beside it, gnuplot
0.5 s, KLayout 0.4 s.<!-- /measured --> `datasheet/adc10b20m.md` (with its ten pictures,
490 kB) is committed from the run of `reports/make_stage_time.md`
(<!-- measured -->a clean clone of commit ca010d3, 2026-12-17: the datasheet step
34 s<!-- /measured -->).

`tests/datasheet.test` (11 tests; <!-- measured -->73 s on this machine, loaded, 2026-12-17 at commit df5e361<!-- /measured -->)
reads a short check of a nearly final design kept in
`tests/cases/datasheet/` (its `check.json`, its FFT and spur records, the
design, the op-amp's and the stage's sign-off results, the latter a real
one with its ring, device and shield lists cut to three; the DRC reports,
the GDS files and the stage's map are written by the test) and generates
once with 12 residue inputs:

| test | what | planted fault |
|---|---|---|
| `datasheet-feature-1` | the datasheet and all 11 PNGs written (PNG headers), every picture the text shows is there, no temporary file left | — |
| `datasheet-feature-2` | every figure of the spec table, read back by the test with the units' scales by hand, equals `check.json`'s; all 90 lines present; `verify` finds nothing | — |
| `datasheet-fault-1` | — | `check.json`'s phase margin at ss/bcs/27C/1.08V changed after writing: that one line is named |
| `datasheet-fault-2` | `prawn datasheet -verify 1` on the datasheet as written: exit 0 | a GBW figure edited, a line deleted, the FOM edited: each named, exit 1 |
| `datasheet-feature-3` | the runs again reproduce the check's typical figures | a run whose GBW is 1e-4 off: refused as another design |
| `datasheet-feature-4` | the seeds' values give back `check.json`'s |mean| and σ lines (by hand: mean and sample σ); `jsonTable` writes `seed_figures` (a missing value as null) | — |
| `datasheet-feature-5` | extracted lines join their schematic line (figure and margin in the extracted columns) | an extracted figure edited, an extracted line left out: each named |
| `datasheet-feature-6` | the whole stage's section: its picture, the area of the 40 × 100 µm GDS the test draws (4000 µm² by hand), LVS, DRC (rules counted from the report), pins, rings and dummy-ring counts equal to the result file's, the map's cells | — |
| `datasheet-fault-3` | — | a stage result whose LVS did not match and whose layout lost a pin: NO MATCH, the pin counts, FAIL |
| `datasheet-input-1` | — | no `check.json`, an unknown target, a check of another target, a sign-off without its GDS, without the stage's result, without the stage's GDS: one line each, exit 1, nothing written |
| `datasheet-input-2` | — | a failure after the benches (the layout picture): the datasheet and pictures written before unchanged, no temporary file |

## Tests

`make test` runs `tests/*.test` (tcltest) through `tests/all.tcl`. Tests
that need the kit and ngspice run them. Each check has a planted fault it
must catch: a wrong Boltzmann constant fails the 25.8 S/A and kT/C checks
(`eqn-fault-1`) and moves Cs off its hand value (`size-fault-1`); a table
whose f_T lacks the overlap capacitance fails the AC cross-check
(`tables-ft-2`); a limit changed without being marked revised is refused
(`spec-fault-1`).

The committed design's sign-off (`sharedSignoff`: `prawn signoff` with
its extraction) and then its short check with the op-amp's rows on the
extracted netlist too (`shortCheck`: `prawn check -extracted`) run **once
per suite**, in `tests/common.tcl`, in a folder `tests/all.tcl` gives the
run, in the background from the start: the test files that read neither
run meanwhile, `opamp_layout.test` starts when the sign-off has ended,
and the files that read the check when it has. Every test that reads
their results shares them: `check-short-1` (every failing line must be
one that `spec/unmet.md` names), `check-corner-6` (the corner rule:
every row but gain_sigma has schematic lines at typical and two other
corners; a planted check.json with noise and kickback cut to one other
corner names both), `check-extracted-1` (every op-amp row has
its extracted line at every nominal corner, printed side by side),
`unmet-true-1` (the list is true both ways), `opamp_layout.test` (the
sign-off's verdicts and the planted layout faults on copies of its GDS),
the stage's planted faults (their nominal design) and the views (the
model's parameters). The brief's three faults
are planted in copies of its sized netlist; each runs only what its named
rows need: their op-amp benches at each named row's worst corner of the
last full form (`reports/worst_corners.tsv`), no Monte Carlo, and the
test names every row that fails there:

| test | fault | named row | corner(s) | every row that fails, and why |
|---|---|---|---|---|
| `check-fault-1` | Miller capacitor cut to a quarter | phase_margin | ss/bcs/27C/1.08V (ac) | phase_margin (about 11°); noise (the loop's peaking widens the noise bandwidth) |
| `check-fault-2` | tail device cut to 60 % of its fingers | gbw, settling | ss/wcs/125C/1.32V, ss/wcs/27C/1.08V (ac, settle) | gbw, settling, slew_rate (the tail slews Cc); the loads now source more than the tail sinks, so the stage-1 CMFB lifts the first-stage output: the output device loses current and the second pole falls (phase_margin) |
| `check-fault-3` | sampling capacitors (Cs and Cf, both sample) halved | noise | ff/bcs/125C/1.08V (ac) | noise (kT/C; at typical, 27 °C, the halved capacitors still pass: 0.192 mV) |

`check-swing-1` holds the output-range reading against a synthetic clipped transfer (1.2 Vpp by hand; a clip at ±0.4 V must fail the row), and `check-current-1` the supply current against the mirror ratios by hand (within 15 %; a design fed twice its bias current must fail the row). `check-mc-1` runs the AC bench twice with seed 3 and once with seed 4:
the same seed must give the same PSRR to the last digit, another seed a
different one.

Each fault test asserts the exact set in the last column. The brief asks that
exactly the named rows fail; a real circuit answers each of these faults
with more than one figure, so the test names every consequence and its
reason instead, and fails on anything else.

**The check's picks** (`tests/checkpick.test`, no simulation, under a
second). Every worst, least or largest value that the check judges,
reports or writes comes from one proc, `prawn::check::worstN` (sense
min: the least; max: the largest), through the procs `run` calls:
`mcLines` (the PSRR rows' worst seed, the spur's worst seed, the stage's
worst-seed settling, the comparators' largest |offset|), `extMcLines`
(the extracted stage's worst-seed settling and largest |offset|),
`largestAbs` (also each corner's larger comparator offset, compoff and
cth), `reserveLines` and `summary` (each row's least-margin line,
`leastByKey`), `writeWorst` (the worst corners and seed written to
`reports/worst_corners.tsv`), `worstMargin` and `screenPick` (the
screening's worst and slowest corner); the datasheet's `worstTable`
takes each row's least-margin line through `leastByKey` too. Each is held on unequal inputs given in both orders
(`check-pick-1` to `-11`), among them the case of
`tests/fixtures/c-minmax`: PSRR 95, 80, 110 dB gives 80 dB at seed 2, the
spur −112, −98, −120 dBFS gives −98 dBFS at seed 2, offsets +3, −29,
+12 mV give 29 mV, in either order; a seed without a PSRR or spur figure
is the worst. `check-corner-3` to `-5` hold the corner rule's parts on
hand-made input (the mirror, the short form's completion, the rule's
reading of labels). Plants tried in a scratch copy, one at a time, each
failing the tests named: worstN's sense exchanged (check-pick-1 to -7,
-9 to -11), its distinct-corner filter removed (-11), largestAbs taking
the smallest (-4), leastByKey the largest (-6, -7), a missing margin
counted as the best (-7), worstMargin the largest (-10) or a missing
figure the best (-10), screenPick's worst and slowest corner each the
best (-10), writeWorst the best corners (-9) or typical among them (-9),
PSRR's seed the best (-1, -2) or a missing PSRR the best (-2), the
spur's seed the best or a missing spur the best (-3), the stage
settling's seed the best (-5), the seeds' largest |offset| replaced by
the first offset (-4), the datasheet worstTable's `<` turned to `>`
(-8); the corner rule's count of other corners cut to one
(check-corner-4, -5), its typical test removed (-5), extracted lines
counted (-5), the short form not mirroring (-4), a wrong mirror table
(-3).

The stage's benches pick before the check does, and are held alike
(`check-pick-stage-1` to `-3`, by hand beside each): the gain error of
a sequence bench is the worst of its six input pairs and its settling
the worse of its two full-scale transitions (`prawn::stage::seqFigures`,
the worst pair first, then last); the kickback the largest residue
disturbance over the decisions and the input kick the larger excursion
(`prawn::stage::kickFigures`, the largest first, then last); the FFT's
SFDR is set by its largest spur (`prawn::meas::toneFigures`, the larger
spur on the lower bin, then the higher). Planted one at a time in a
scratch copy, each failing one of them: seqFigures keeping the least
pair, its settling the least transition, the kickback the last decision,
the input kick the smaller excursion, the SFDR the last spur.

## Notes for the toolchain

- Every ngspice run gets `PDK=ihp-sg13g2` and a copy of the kit's
  `libs.tech/ngspice/.spiceinit` beside its deck under `build/`.
- This ngspice is built with OpenMP: two runs sharing two cores were 50×
  slower with spinning threads, so PRAWN runs ngspice with
  `OMP_WAIT_POLICY=passive`.
- xschem and OpenVAF are used where they lie (`/usr/local/bin` on this
  machine); `scripts/deps.sh` installs Debian's `xschem` when it is
  missing and stops with one line when `openvaf` is.
- Every package named in the brief is served here (tcllib, ngspice,
  gnuplot from Debian; the kit under `$PDK_ROOT`); no substitute was needed.
