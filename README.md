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
`.ci/run` runs `make test`; on a clean clone pinned to 2 cores (`taskset -c 0,1 bash .ci/run`) the
whole suite, including the short check of the op-amp and the three
planted-fault checks, takes **7 min 55 s** (measured 2026-12-16), well
inside CI's 60 minutes.

`make stage` prints, in order: the measured maximum gm/ID per device and
corner (`prawn gmidmax`), the paper's relations recomputed (`prawn paper`),
the specification table (`prawn spec`), the sizing report (`prawn size`,
also `build/size/<target>.json` and `.txt`), and runs the short check
(`prawn check`), which writes the sized netlist where `prawn design` does
(`build/design/<target>/opamp.sp`, `mdac.sp`) and prints the table below and exits 1 if a
row fails. `make stage FORM=full` runs the full corner set.

## Where things are

| path | what |
|---|---|
| `bin/prawn` | command-line front end (`prawn help`) |
| `lib/prawn/` | the Tcl package: `util`, `eqn` (paper's equations), `tables` (characterization and lookup), `size` (first-stage sizing), `spec` (specification table), `netlist` (device sizes, sized netlist), `bench` (corner set, ngspice benches), `check` (the checker) |
| `blocks/char/char.sp.in` | the ngspice control script template for the device sweeps |
| `blocks/opamp/` | the op-amp topology (`opamp.sp.in`, hand-written SPICE), the bench circuits (`loop.cir.in`, `flip.cir.in`) and their ngspice control scripts (`ac`, `settle`, `flip`, `cmfb`, `tian` `.ctl.in`) |
| `reports/` | short committed reports (the full-form check table) |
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
prawn design TARGET ?DIR?
prawn check TARGET ?-form short|full? ?-design DIR? ?-corners LIST?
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

For the default target as committed (after the release 0.2 benches moved
four knobs, see below): Cs = Cf = 509 fF per side, β = 0.42, GBW aimed at
226 MHz, Cc = 800 fF, gm/ID 16.6 S/A (input, L = 0.5 µm) and 13.9 S/A
(output, L = 0.3 µm), **528 µA** estimated for the op-amp with CMFB and
bias (budget 600 µA), class-A efficiency 3.2 % (bound 1/N = 13 %), P/fs
461× (P/fs)min, above the paper's ~300× asymptote, projected ENOB 9.7 and
FOM 83 fJ/step. With the release 0.1 knobs (even noise split, X = 2, no
GBW margin) the same equations gave 300 fF, 225 µA and 196×; the benches
showed those knobs optimistic (`tests/size.test` keeps the hand-analysis
variant). An impossible target (fs beyond f_T/50 of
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
| `vcmi` | input common-mode level, 0.55 V: the MDAC's top-plate sampling level; drives one gate (the tail replica of the cascode bias) |
| `ibias` | bias current input, 10 µA sourced into the pin; every bias comes from mirrors of it |
| `p1`, `p1b`, `p2`, `p2b` | CMFB clock phases and complements: `p1` refreshes the CMFB capacitors (sampling phase), `p2` is the amplify phase. The bench feeds them (non-overlapping, 1 ns); issue 4's stage generates them |
| `cm1`, `cm2` | the two CMFB control nodes, brought out so an AC bench can hold their DC level; left open in use |

The device tables decided the topology within "two-stage Miller":
`prawn size` prints the DC gain of a plain two-stage from the tables' gm/gds
at the sized lengths and inversion levels (50.9 dB at ss, 125 °C; NMOS
gm/gds is only 16–25 at L = 0.5–1 µm) against the 72 dB row, and with NMOS
cascodes in both stages (85 dB by hand; 72.9–83 dB measured over the 135
corners); a target no cascoded two-stage can meet is refused in one line. Stage 1 is an NMOS input pair with NMOS
cascodes and long (2 µm) PMOS loads; a PMOS cascode does not fit, because
at 125 °C the output device's small VSG leaves the first-stage output less
than 0.4 V below VDD. Stage 2 is a PMOS common source with cascoded NMOS
loads (short 0.3 µm cascode: at 1 µm its source pole sat near 600 MHz,
close to the loop's crossover). Miller compensation with an `rppd` nulling
resistor Rz = 3.2/gm2 (a left-half-plane zero for phase margin; a larger
factor widens the noise bandwidth). Two switched-capacitor CMFBs with
transmission-gate switches: stage 1 holds the first-stage output at the
gate voltage of a PMOS replica of the output device (so the output current
is a mirror of the bias), stage 2 holds the output at `vcm`. The replicas
that set the CMFB rest levels are cascoded like the devices they copy,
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
four moved after the benches ran, each written in the target: the noise
split (0.27: more capacitance, since the op-amp's noise bandwidth is wider
than the one-pole estimate), the op-amp noise excess X = 5 (measured, where
the hand analysis assumed 2), a GBW margin of 1.33 (the loop's measured
unity-gain frequency falls 20–25 % below gm1/(2π·Cc)·β from the second pole
and the first-stage output capacitance), and p2_factor 4.5.

### Benches

All benches put the op-amp in the MDAC loop as the spec defines it (Cs, Cf
per side as sized, the next-stage load `next_stage_scale·(Cs+Cf)` as MIM
plus 20 fF, the CMFB switching with real clock phases) and take corners,
temperatures and supplies from one place (`prawn::bench`):

| bench | what it measures | rows |
|---|---|---|
| `ac` | loop gain with a differential Tian probe (two AC runs), β from the operating point's Cs, Cf and the input pair's gate capacitance; `.noise` of the differential output, 1 kHz–100 GHz; AC on VDD; DC sweep of the input for the linear output range | dc_gain, gbw, phase_margin, noise, psrr_dc, psrr_10m, output_swing |
| `settle` | the worst-case step (−0.5 → +0.5 V differential output) at the start of an amplify phase; error at t_amp = 24 ns; slew rate | settling, slew_rate |
| `flip` | two flip-around cycles (±0.25 V differential input) with bench switches; G = Δout/Δin against 2 | gain_error, gain_sigma |
| `cmfb` | the CMFB switching for 20 periods from a start 50 mV off its rest level; output common mode at the end of the last amplify phases; supply current averaged over the last period | cm_output, current |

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

- **short form** (default, CI): the AC bench screens all 32 extremes
  (ff, ss, sf, fs × cap_bcs, cap_wcs × −40, 125 °C × 1.08, 1.32 V); then
  every bench runs at typical, at the worst extreme over the AC rows, and at
  the slowest other extreme (least GBW margin: settling and slew are
  tightest there);
- **full form** (`-form full`): every bench at all 135 corners (tt, ff, ss,
  sf, fs × cap_typ, bcs, wcs × −40, 27, 125 °C × 1.08, 1.2, 1.32 V);
- **Monte Carlo**: the `ac` and `flip` benches at mos_tt/cap_typ/27 °C with
  the `*_mismatch` sections (MOS, MIM and resistor) and `setseed 1..8`
  (short) or `1..30` (full); each seed is one ngspice run whose deck sets
  the seed before it loads the circuit, so a seed gives the same result run
  after run. PSRR is held at the worst seed (a matched circuit rejects the
  supply completely), gain error at |mean| and gain_sigma at σ.

It prints one table (row, corner, measured, limit in force, the brief's
figure, unit, margin, pass/fail), writes the same to
`build/check/<target>/check.json` and `check.txt`, and exits 1 if any row
fails. The comparator, kickback, FFT and spur rows belong to the whole
stage (release 0.2, part 2) and are listed as not yet benched.

### Results

Short form on the committed target (`bin/prawn check
targets/adc10b20m.tcl`, 57 s on 6 cores; the screening picked ff/bcs/125 °C/
1.08 V as the worst extreme and ss/wcs/125 °C/1.32 V as the slowest other):

```
PRAWN check: adc10b20m, short form, 57 s
row           corner                             measured      limit    brief unit       margin  result
noise         tt/typ/27C/1.20V                     0.1629      <=0.2      0.2 mV        0.03713  pass
noise         ff/bcs/125C/1.08V                    0.1979      <=0.2      0.2 mV       0.002144  pass
noise         ss/wcs/125C/1.32V                    0.1748      <=0.2      0.2 mV        0.02524  pass
dc_gain       tt/typ/27C/1.20V                      79.83       >=72       66 dB          7.826  pass
dc_gain       ff/bcs/125C/1.08V                     72.85       >=72       66 dB         0.8451  pass
dc_gain       ss/wcs/125C/1.32V                      78.2       >=72       66 dB          6.201  pass
phase_margin  tt/typ/27C/1.20V                       66.4       >=60       60 deg         6.397  pass
phase_margin  ff/bcs/125C/1.08V                     63.99       >=60       60 deg         3.987  pass
phase_margin  ss/wcs/125C/1.32V                     67.81       >=60       60 deg         7.815  pass
gbw           tt/typ/27C/1.20V                      221.7      >=150      150 MHz          71.7  pass
gbw           ff/bcs/125C/1.08V                       192      >=150      150 MHz         42.04  pass
gbw           ss/wcs/125C/1.32V                     154.1      >=150      150 MHz         4.116  pass
settling      tt/typ/27C/1.20V                    0.01516      <=0.5      0.5 LSB        0.4848  pass
settling      ff/bcs/125C/1.08V                   0.02068      <=0.5      0.5 LSB        0.4793  pass
settling      ss/wcs/125C/1.32V                   0.06989      <=0.5      0.5 LSB        0.4301  pass
gain_error    tt/typ/27C/1.20V                     0.0245      <=0.1      0.1 %          0.0755  pass
gain_error    ff/bcs/125C/1.08V                   0.06675      <=0.1      0.1 %         0.03325  pass
gain_error    ss/wcs/125C/1.32V                   0.03556      <=0.1      0.1 %         0.06444  pass
gain_error    tt/typ/27C/1.20V/mc8 |mean|         0.04161      <=0.1      0.1 %         0.05839  pass
gain_sigma    tt/typ/27C/1.20V/mc8 sigma          0.04406     <=0.05        - %        0.005943  pass
psrr_dc       tt/typ/27C/1.20V                      248.2       >=50       50 dB          198.2  pass
psrr_dc       ff/bcs/125C/1.08V                     229.2       >=50       50 dB          179.2  pass
psrr_dc       ss/wcs/125C/1.32V                     220.8       >=50       50 dB          170.8  pass
psrr_dc       tt/typ/27C/1.20V/mc8 worst (seed 7)      91.09       >=50       50 dB          41.09  pass
psrr_10m      tt/typ/27C/1.20V                        236       >=30       30 dB            206  pass
psrr_10m      ff/bcs/125C/1.08V                     236.9       >=30       30 dB          206.9  pass
psrr_10m      ss/wcs/125C/1.32V                       228       >=30       30 dB            198  pass
psrr_10m      tt/typ/27C/1.20V/mc8 worst (seed 8)      73.02       >=30       30 dB          43.02  pass
current       tt/typ/27C/1.20V                      503.6      <=600      600 uA          96.37  pass
current       ff/bcs/125C/1.08V                       570      <=600      600 uA          29.99  pass
current       ss/wcs/125C/1.32V                     517.5      <=600      600 uA          82.51  pass
slew_rate     tt/typ/27C/1.20V                      101.1       >=70        - V/us        31.07  pass
slew_rate     ff/bcs/125C/1.08V                     99.11       >=70        - V/us        29.11  pass
slew_rate     ss/wcs/125C/1.32V                     93.03       >=70        - V/us        23.03  pass
output_swing  tt/typ/27C/1.20V                      1.795        >=1        - Vpp        0.7954  pass
output_swing  ff/bcs/125C/1.08V                     1.187        >=1        - Vpp        0.1871  pass
output_swing  ss/wcs/125C/1.32V                     1.699        >=1        - Vpp        0.6993  pass
cm_output     tt/typ/27C/1.20V                      7.676       <=25        - mV          17.32  pass
cm_output     ff/bcs/125C/1.08V                     12.38       <=25        - mV          12.62  pass
cm_output     ss/wcs/125C/1.32V                      12.2       <=25        - mV           12.8  pass
40 figures, 0 failing
```

Total op-amp current with CMFB and bias: **504 µA** at typical, 582 µA at
worst (ff, cap_bcs, 125 °C, 1.32 V) against 600 µA. The full form (all 135
corners, 30 seeds, 1624 figures, none failing) is in
`reports/opamp_check_full.md`; its thinnest margins are noise (1 % at
ff/bcs/125 °C/1.08 V), phase margin (0.5° at ss/bcs/27 °C/1.08 V), DC gain
(0.85 dB at ff/bcs/125 °C/1.08 V) and settling (0.07 LSB at
ss/wcs/27 °C/1.08 V): the low supply at hot and slow corners is where the
1.2 V stack runs out of room. PSRR at the nominal corners is over 170 dB
because a matched differential circuit rejects the supply completely; the
Monte Carlo rows are the meaningful ones (88 dB at DC, 67 dB at 10 MHz,
worst of 30 seeds).

On 2 cores (`taskset -c 0,1`) the short check alone takes **2 min 35 s**;
the whole test suite, which runs it once and then three planted-fault
checks at the corners it chose, 7 min 55 s on a clean clone. That leaves
CI most of its 60 minutes for the layout and sign-off of release 0.3.

## Tests

`make test` runs `tests/*.test` (tcltest) through `tests/all.tcl`. Tests
that need the kit and ngspice run them. Each check has a planted fault it
must catch: a wrong Boltzmann constant fails the 25.8 S/A and kT/C checks
(`eqn-fault-1`) and moves Cs off its hand value (`size-fault-1`); a table
whose f_T lacks the overlap capacitance fails the AC cross-check
(`tables-ft-2`); a limit changed without being marked revised is refused
(`spec-fault-1`).

`tests/check.test` runs the short check of the committed design (it must
pass every row), then plants the brief's three faults in copies of the
sized netlist and runs the short check again at the same corners:

| test | fault | named row | every row that fails, and why |
|---|---|---|---|
| `check-fault-1` | Miller capacitor cut to a quarter | phase_margin | phase_margin (about 15°); the loop rings, so settling, gain_error and gain_sigma (not settled at the end of the phase); noise (peaking widens the noise bandwidth) |
| `check-fault-2` | tail device cut to 60 % of its fingers | gbw, settling | gbw, settling, slew_rate (the tail slews Cc); the loads now source more than the tail sinks, so the stage-1 CMFB lifts the first-stage output: the output device loses current, which moves cm_output, lowers the second pole (phase_margin at the hot fast corner) and leaves more flip-around error (gain_error, gain_sigma) |
| `check-fault-3` | sampling capacitors (Cs and Cf, both sample) halved | noise | noise (kT/C); gain_sigma (the MIM mismatch, which also sized Cs, grows by √2) |

`check-swing-1` holds the output-range reading against a synthetic clipped transfer (1.2 Vpp by hand; a clip at ±0.4 V must fail the row), and `check-current-1` the supply current against the mirror ratios by hand (within 15 %; a design fed twice its bias current must fail the row). `check-mc-1` runs the AC bench twice with seed 3 and once with seed 4:
the same seed must give the same PSRR to the last digit, another seed a
different one.

Each fault test asserts the exact set in the last column. The brief asks that
exactly the named rows fail; a real circuit answers each of these faults
with more than one figure, so the test names every consequence and its
reason instead, and fails on anything else. A milder tail cut (80 %) fails
gbw, cm_output and phase_margin but not settling at these corners.

## Notes for the toolchain

- Every ngspice run gets `PDK=ihp-sg13g2` and a copy of the kit's
  `libs.tech/ngspice/.spiceinit` beside its deck under `build/`.
- This ngspice is built with OpenMP: two runs sharing two cores were 50×
  slower with spinning threads, so PRAWN runs ngspice with
  `OMP_WAIT_POLICY=passive`.
- Every package named in the brief is served here (tcllib, ngspice,
  gnuplot from Debian; the kit under `$PDK_ROOT`); no substitute was needed.
