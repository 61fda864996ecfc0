# Specification review, release 0.1

The brief's table for the first stage of a 10-bit, 20 MS/s, 1.5-bit/stage
pipeline (1 Vpp differential, VDD 1.2 V) is reviewed here once, from hand
analysis with PRAWN's own device tables (`tables/`) and the sizing
(`bin/prawn size targets/adc10b20m.tcl`). The machine-readable result is
`spec/stage1.spec`; `bin/prawn spec` prints it with the brief's figure
beside the one in force. From this release on the limits are fixed: a row
changes only with a written engineering reason, added below with its date.

Numbers used throughout (all from `bin/prawn size`, sizing corner mos_ss,
125 °C unless stated):

| quantity | value | from |
|---|---|---|
| LSB | 0.977 mV | 1 V / 2^10 |
| quantization noise | 0.282 mV rms | LSB/√12 |
| amplify phase | 24 ns | 1/(2·20 MHz) − 1 ns non-overlap |
| settling time constants for 0.5 LSB | 7.62 | ln 2048 |
| Cs = Cf per side | 300 fF | max(kT/C: 275 fF, MIM matching: 300 fF) |
| feedback factor β | 0.44 | Cf/(Cs+Cf+Cin), Cin from the input pair's Cgg |
| NMOS gm/gds at L = 0.5 µm, gm/ID = 16 | 26.6 (tt 27 °C), 22.8 (ss 125 °C) | tables |
| PMOS gm/gds at L = 0.5 µm, gm/ID = 14 | 110 (tt 27 °C) | tables |
| hand-sized op-amp current | 225 µA | sizing |

## Rows of the brief

`noise` — **confirmed, 0.2 mV rms.** Ambiguity: the brief says "per-side
sampling capacitor from kT/C: input-referred noise ≤ 0.2 mV". We read it as
the whole stage's differential input-referred thermal noise (sampling plus
amplify phase), which is what the converter sees. With the 0.28 mV of an
ideal 10-bit quantizer it gives SNDR 60.2 dB, ENOB 9.7: acceptable for a
10-bit target. Cost: half the noise power given to sampling sets
Cs+Cf = 2kT/(0.5·vn²) = 550 fF per side at 125 °C; halving vn would
quadruple that (tested in `size-ktc-2`).

`dc_gain` — **revised, 66 → 72 dB.** The static gain error of the MDAC is
1/(A·β). At β = 0.44 and 66 dB that is 0.115 %, by itself above the 0.1 %
`gain_error` row. 72 dB gives 0.057 %, half the budget, leaving the other
half to capacitor mismatch and systematic errors. Cost: the tables show
NMOS gm/gds of only 23–33 and PMOS 85–110 at usable lengths, so a simple
two-stage Miller op-amp reaches about 26 + 26 dB ≈ 52 dB: the first stage
must be cascoded (telescopic or folded), which the 0.3–0.9 V headroom of
1.2 V allows with one cascode. "From loop gain by a probe" is kept: A is
the probed loop gain divided by the netlist's β.

`phase_margin` — **confirmed, 60°**, in the closed MDAC loop (the loop gain
the probe measures), at every corner.

`gbw` — **confirmed, 150 MHz.** The hand analysis gives f_u = 72 MHz for
0.5 LSB in the 16.8 ns of linear settling (30 % of the phase slewing), so
GBW = f_u/β = 164 MHz; with 20 % slewing it is 141 MHz. The figure depends
on the slew split, which the `settling` row tests directly, so the brief's
150 MHz stays and the sizing aims at the larger figure.

`settling` — **confirmed, 0.5 LSB** at the end of the 24 ns amplify phase,
for the worst step (−0.5 V to +0.5 V differential at the output, no reset),
referred to the input.

`gain_error` — **confirmed, 0.1 %.** A gain error e moves the residue by
e·VFS at the code transitions; 0.5 LSB needs e ≤ 2^−10 = 0.098 %. The row
holds at every corner with nominal devices and for the Monte Carlo mean.
Ambiguity resolved: the random part is a row of its own (`gain_sigma`).

`psrr_dc`, `psrr_10m` — **confirmed, 50 dB and 30 dB.** Ambiguity: a
matched fully differential stage has infinite differential PSRR, so the
rows are measured over mismatch (30 seeds, worst seed) and at every
corner. 50 dB keeps 10 mV of supply ripple at 32 µV input-referred
(0.03 LSB); at 10 MHz the Miller capacitors couple the supply to the
outputs, and 30 dB is what a two-stage Miller op-amp keeps there.

`current` — **confirmed, 600 µA** for op-amp, SC CMFB and bias network.
The hand sizing needs 225 µA at the ss/125 °C corner, leaving room for the
cascode bias branches the gain row requires.

`comp_offset` — **confirmed, σ ≤ 20 mV.** The 1.5-bit stage tolerates
comparator errors up to ±Vref/4 = ±125 mV; 20 mV is 6.25σ from it. With 30
seeds the σ estimate itself is uncertain by about ±13 % (1/√(2·29)), so
the design should aim at σ ≤ 16 mV; the largest of the 30 offsets must also
stay under 125 mV.

## Rows added

`gain_sigma` — **added, σ ≤ 0.05 %.** The kit's MIM mismatch is 1 %·µm
(`capacitors_mod_mismatch.lib`, `agauss(1, 0.01, 1)` scaled by
1/√area). The gain 1 + Cs/Cf then has σ = (√2/2)·0.01/√(area/µm²). The
kT/C-sized 275 fF (183 µm²) gives 0.052 %. Two sigma of the random part must
fit the 0.1 % row, so σ ≤ 0.05 %, which needs 200 µm² = 300 fF: matching,
not noise, sets Cs here, and the sizing now takes the larger of the two.

`slew_rate` — **added, 70 V/µs per output**: 0.5 V per side in the 7.2 ns
slew allowance (69 V/µs), rounded up.

`output_swing` — **added, 1.0 Vpp differential** over which the MDAC's
incremental gain stays within 0.1 %: the residue spans the full range.

`cm_output` — **added, 25 mV**: the SC CMFB must hold the output common
mode within 25 mV of 0.6 V, so each output stays in 0.35–0.85 V.

`kickback` — **added, 0.24 mV** (a quarter LSB) on the sampled node: a
fixed error on the sampled charge that the redundancy cannot correct.

`sndr` — **added, 62 dB** from the coherent FFT of the reconstructed stage
input: the analog stage must not be worse than an ideal 10-bit quantizer
(61.96 dB).

`spur` — **added, −70 dBFS** for the digital switching spur at the residue
output: below the 10-bit quantization floor (−62 dBFS total), so SFDR is not
set by the digital neighbours.

## Changes after release 0.1

`slew_rate` — **definition made precise, limit unchanged (70 V/us)**. The
first transistor benches showed that the largest dv/dt of an output in the
first nanosecond after the bench's 50 ps input edge is the capacitive
feed-through of that edge through Cs and Cf (over 1000 V/us), not the
op-amp slewing the row is about. The row now reads the slope from 1 ns
after the edge to the end of the amplify phase.

## Changes with the whole stage (release 0.2, part 2)

No limit changed. Definitions were made precise where the whole stage's
benches met them:

- `gain_error`, `gain_sigma`, `settling` — each now has a second line from
  the whole stage with its real switches and sub-ADC (corner label ending
  in `stage`). The stage's gain is read at ±0.1 V, inside the d = 0
  segment: at the op-amp bench's ±0.25 V the sub-ADC subtracts Vref and
  the residue (0 for both) carries no gain. The stage's settling is read on
  the largest residues a real stage makes (±0.48 V from inputs of
  ±(Vref − 10 mV)), also over the 30 Monte Carlo seeds, since the op-amp
  runs open loop while sampling and its offset sets where each amplify
  phase starts.
- `comp_offset` — the nominal offset at every corner is held against the
  row's limit; σ pools both comparators' 30 seeds; the largest offset is
  held against the ±125 mV redundancy the row names.
- `kickback` — measured as the error the regeneration leaves on the
  sampled charge (two stages on one source, one with its sub-ADC on a copy
  of the input), referred to the input. The row is about the sampled node;
  the disturbance on the input node itself (about 10 mV, gone before the
  next sampling phase) is printed beside the table.
- `sndr`, `spur` — the record lengths, the source resistance, the supply
  impedance and the inverter chain are stated in the definitions.
