<!-- The README's sections that stated the committed target's sizing at
commit 799cbed (issue 22), copied verbatim for tests/readme.test's
readme-case-1: put in place of today's sections, every stale figure the
issue names (tests/fixtures/c-readme-sizing/expected.md) must be caught.
Each section is written under its own heading path. -->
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

- **MDAC**: flip-around, Cs = Cf per side as sized (509 fF), sharing the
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
  while `pc` is low; the 1.5-bit logic (own NAND3 and inverters) turns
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

`prawn size` prints a second block for the stage (`prawn::stage::sizes`):

- **Switch characterization**: an ngspice deck (`ron.sp.in`) measures the
  on-resistance of a 1 µm transmission gate and of a 1 µm NMOS whose gate
  sits 0.8·VDD above its input (the bootstrap's boost with Cb = 4× the
  gate load) over 0.3–0.9 V at mos_ss, 1.08 V, −40 and 125 °C.
- **Linearity**: the signal-dependent part of the tracking delay,
  π·fs·Cs·A·ΔR/W at Nyquist with A = 0.25 V per side, is kept under a
  quarter LSB. The transmission gate's spread over the swing is 82 kΩ·µm
  (both devices nearly off at mid-rail at the cold, slow, low-supply
  corner): it would need **2.7 mm** of width, so the input switches are
  bootstrapped (spread 0.7 kΩ·µm: **22.8 µm**, 24 µm as whole 2 µm
  fingers). Settling of the sampling network to a quarter LSB needs only
  1 µm. The top switch gets the same time constant with Cs + Cf (40 µm).
- **Comparators**: the kit's Pelgrom coefficient for sg13_lv_nmos
  (`delvto_mm` = 3.9 mV·µm, read from `sg13g2_moslv_mismatch.lib`); four
  input devices add their mismatch, σ² = 4A²/(WL); aimed at 20 mV/3
  (target key `comp_margin`) for the latch and clock to share the rest:
  WL = 1.37 µm², L = 0.5 µm, W = 4 µm (two fingers, rounded up). The 30
  seeds measure σ = 9.7 mV against the 20 mV row.

