# PRAWN — Pipeline Residue Amplifier Workbench Nodal

PRAWN is a Tcl tool that sizes switched-capacitor pipeline ADC stages on
IHP SG13G2 1.2 V CMOS (`sg13_lv_nmos`, `sg13_lv_pmos`, `cap_cmim`). From a
converter target it derives the stage's capacitors, bandwidth, inversion
levels, currents and device widths with the class-A switched-capacitor
analysis of Murmann's ADC-trends paper (kT/C, f_T ≈ 50·fs, gm/ID,
settling, FOM), using gm/ID tables that ngspice measures on the kit's own
models.

This is **release 0.2, part 1**: on top of release 0.1 (device tables, the
paper's equations, the sizing report, the fixed specification table) PRAWN
now sizes a fully differential two-stage Miller op-amp with switched-
capacitor CMFB, writes its netlist, and holds it against the specification
over corners and Monte Carlo with ngspice benches of the MDAC loop. The
whole stage (MDAC switches, comparators, FFT, supply spur: release 0.2,
part 2) and layout and sign-off (0.3) come next.

## The two commands

```sh
make stage   # the main job: target -> tables (if missing) -> sizing report
             # -> sized op-amp netlist -> short check over corners
make test    # the tcltest suite; its last line reads "N passed, N failed"
```

Both install what is missing first (`scripts/deps.sh`: Tcl, Debian's
`tcllib`, `ngspice`, `gnuplot` via apt-get) and need the IHP kit under
`$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`); without it they stop with one
line. `make stage TARGET=path/to/target.tcl` sizes another target.
`.ci/run` runs `make test`; on 2 cores the whole suite takes about 2 s (measured on a clean clone).

`make stage` prints, in order: the measured maximum gm/ID per device and
corner (`prawn gmidmax`), the paper's relations recomputed (`prawn paper`),
the specification table (`prawn spec`), the sizing report (`prawn size`,
also `build/size/<target>.json` and `.txt`), writes the sized netlist
(`prawn design`: `build/design/<target>/opamp.sp`, `mdac.sp`) and runs the
short check (`prawn check`), which prints the table below and exits 1 if a
row fails. `make stage FORM=full` runs the full corner set.

## Where things are

| path | what |
|---|---|
| `bin/prawn` | command-line front end (`prawn help`) |
| `lib/prawn/` | the Tcl package: `util`, `eqn` (paper's equations), `tables` (characterization and lookup), `size` (first-stage sizing), `spec` (specification table) |
| `blocks/char/char.sp.in` | the ngspice control script template for the device sweeps |
| `tables/` | committed device tables, one per device, corner and temperature |
| `targets/adc10b20m.tcl` | the default target: 10 bit, 20 MS/s, 1.5 bit/stage, 1 Vpp diff, 1.2 V |
| `spec/stage1.spec` | the specification table, machine-readable |
| `spec/REVIEW.md` | the one-time review of every row, with reasons |
| `tests/` | tcltest files, `tests/all.tcl` runs them; `tests/cases/` holds inputs PRAWN's tests write themselves |
| `build/` | everything generated (decks, ngspice logs, raw data, sizing results); git-ignored |

## Commands

```
prawn char ?-devices L? ?-corners L? ?-temps L?
prawn lookup DEVICE CORNER L gmid=VALUE QUANTITY ?vds=VALUE? ?temp=VALUE?
prawn gmidmax
prawn paper
prawn size TARGET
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
6 lengths each) takes **1.8 s on 2 cores** (`taskset -c 0,1`, measured
2026-12-16). The tables are committed (about 1.5 MB of text) and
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

For the default target: Cs = Cf = 300 fF per side, β = 0.44,
GBW = 164 MHz, gm/ID 16.6 S/A (input, L = 0.5 µm) and 13.9 S/A (output,
L = 0.3 µm), **225 µA** for the op-amp with CMFB and bias (budget 600 µA),
class-A efficiency 4.5 % (bound 1/N = 13 %), P/fs 196× (P/fs)min, projected
ENOB 9.7 and FOM 35 fJ/step. An impossible target (fs beyond f_T/50 of
the kit, a noise target that no capacitor within the current budget meets,
a malformed file) stops with a one-line error naming the constraint, exit 1,
and writes nothing.

A target file is `key value` pairs with `#` comments (see
`targets/adc10b20m.tcl`); it is read as data, never evaluated.

## The specification table

`spec/stage1.spec` holds one row per figure: the brief's figure, the one in
force, unit, sense, status (confirmed / revised / added), the bench and an
exact measurement definition. `prawn spec` prints it with the brief's
figure beside the limit in force. The review (`spec/REVIEW.md`) confirms
every row of the brief but one: DC gain is revised from 66 to 72 dB,
because 66 dB at β = 0.44 alone gives 0.115 % gain error, above the 0.1 %
row. Rows added: `gain_sigma` (random gain error from MIM mismatch),
`slew_rate`, `output_swing`, `cm_output`, `kickback`, `sndr`, `spur`. The
limits are fixed from this release on; the loader refuses a row whose
limit differs from the brief's figure unless it is marked revised.

## Tests

`make test` runs `tests/*.test` (tcltest) through `tests/all.tcl`. Tests
that need the kit and ngspice run them. Each check has a planted fault it
must catch: a wrong Boltzmann constant fails the 25.8 S/A and kT/C checks
(`eqn-fault-1`) and moves Cs off its hand value (`size-fault-1`); a table
whose f_T lacks the overlap capacitance fails the AC cross-check
(`tables-ft-2`); a limit changed without being marked revised is refused
(`spec-fault-1`).

## Notes for the toolchain

- Every ngspice run gets `PDK=ihp-sg13g2` and a copy of the kit's
  `libs.tech/ngspice/.spiceinit` beside its deck under `build/`.
- This ngspice is built with OpenMP: two runs sharing two cores were 50×
  slower with spinning threads, so PRAWN runs ngspice with
  `OMP_WAIT_POLICY=passive`.
- Every package named in the brief is served here (tcllib, ngspice,
  gnuplot from Debian; the kit under `$PDK_ROOT`); no substitute was needed.
