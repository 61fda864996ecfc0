# Check, full form (the re-centred design of issues 11 and 12)

Run once with `bin/prawn check targets/adc10b20m.tcl -form full` on
2026-12-16/17 (6 parallel jobs on a shared 8-core machine, 7620 s = 2 h 7 min
wall clock; commit bb6558b: issue 11's worst-case benches, issue 12's CMFB
rework, slew_fraction 0.33, rz_factor 3.0). The op-amp benches (ac,
settle, flip) ran at all 135 corners (mos tt/ff/ss/sf/fs x cap
typ/bcs/wcs x -40/27/125 C x 1.08/1.2/1.32 V); the stage benches (sgain
with the worst-case sequences, fft with 128-point records, spur, kick,
compoff) at typical and all 32 extremes (ff/ss/sf/fs x bcs/wcs x -40/125 C
x 1.08/1.32 V). Monte Carlo: 30 fixed seeds for ac, flip, sgain, compoff
and spur. 720 bench runs, 1868 figures: 9 failing lines that the
spec/unmet.md of that commit did not name, 5 it named (UNMET). Every
failing line now stands in spec/unmet.md with its analysis (the lists
below). The full table is build/check/adc10b20m/check.txt and .json;
neither is committed, the command above makes them again. This run
rewrote reports/worst_corners.tsv, from which the short form takes each
row's worst corner (typical and 15 more).

Each row's least-margin line (a row with a design reserve shows its
reserve line, against the reserve):

| row | worst corner | measured | limit | brief | margin | figures passing |
|---|---|---|---|---|---|---|
| noise | ff/bcs/125C/1.32V reserve | 0.1976 mV | <=0.19 mV | 0.2 mV | -0.007583 mV | 135 of 136 |
| dc_gain | ff/bcs/125C/1.08V reserve | 72.34 dB | >=75 dB | 66 dB | -2.664 dB | 135 of 136 |
| phase_margin | ss/bcs/27C/1.08V reserve | 66.81 deg | >=65 deg | 60 deg | 1.808 deg | 136 of 136 |
| gbw | ss/wcs/125C/1.08V reserve | 168.5 MHz | >=165 MHz | 150 MHz | 3.518 MHz | 136 of 136 |
| settling | sf/wcs/125C/1.32V reserve | 0.05842 LSB | <=0.4 LSB | 0.5 LSB | 0.3416 LSB | 170 of 170 |
| gain_error | ss/bcs/-40C/1.08V stage reserve | 0.1206 % | <=0.08 % | 0.1 % | -0.04062 % | 162 of 171 |
| gain_sigma | tt/typ/27C/1.20V/mc30 sigma | 0.02557 % | <=0.05 % | - | 0.02443 % | 2 of 2 |
| psrr_dc | tt/typ/27C/1.20V/mc30 worst (seed 30) | 89.23 dB | >=50 dB | 50 dB | 39.23 dB | 136 of 136 |
| psrr_10m | tt/typ/27C/1.20V/mc30 worst (seed 29) | 68.48 dB | >=30 dB | 30 dB | 38.48 dB | 136 of 136 |
| current | ff/wcs/125C/1.32V reserve | 573 uA | <=570 uA | 600 uA | -2.969 uA | 135 of 136 |
| comp_offset | tt/typ/27C/1.20V/mc30 sigma (2 comparators) | 9.574 mV | <=20 mV | 20 mV | 10.43 mV | 35 of 35 |
| slew_rate | ss/typ/125C/1.08V | 110 V/us | >=70 V/us | - | 39.97 V/us | 135 of 135 |
| output_swing | ff/typ/125C/1.08V | 1.159 Vpp | >=1 Vpp | - | 0.1591 Vpp | 135 of 135 |
| cm_output | ff/bcs/125C/1.32V stage | 28.06 mV | <=25 mV | - | -3.056 mV | 166 of 168 |
| kickback | ff/bcs/-40C/1.08V | 0.001 mV | <=0.24 mV | - | 0.239 mV | 33 of 33 |
| sndr | ff/wcs/125C/1.08V | 76.03 dB | >=62 dB | - | 14.03 dB | 33 of 33 |
| spur | tt/typ/27C/1.20V/mc30 worst (seed 20) | -119.7 dBFS | <=-70 dBFS | - | 49.65 dBFS | 34 of 34 |

## Lines over the limit (all in spec/unmet.md)

| row | lines | measured | limit |
|---|---|---|---|
| gain_error (stage) | every stage corner with the MIM at bcs and 1.08 V: ss/bcs/-40C, fs/bcs/-40C, ff/bcs/-40C, fs/bcs/125C, ff/bcs/125C, ss/bcs/125C, sf/bcs/-40C, sf/bcs/125C | 0.121, 0.119, 0.111, 0.109, 0.106, 0.104, 0.103, 0.101 % | 0.1 % |
| cm_output (stage) | ff/bcs/125C/1.32V, ff/bcs/125C/1.08V | 28.1, 26.9 mV | 25 mV |

The gain error's pattern is the cap corner and the supply, not the
op-amp: the same corners at 1.32 V read 0.079-0.090 %, with the MIM at wcs
and 1.08 V 0.079-0.092 %,
and the op-amp's own flip-around line holds at every corner (0.081 %
worst, ff/bcs/125C/1.08V). The short forms before this run screened the
stage at ff/bcs/125C/1.08V only (the AC bench's worst corner), where the
line read 0.106 %; the short form now runs ss/bcs/-40C/1.08V.

## Reserves not reached (limits met; all in spec/unmet.md)

| row | worst line | measured | reserve | limit |
|---|---|---|---|---|
| noise | ff/bcs/125C/1.32V | 0.198 mV | 0.19 | 0.2 |
| dc_gain | ff/bcs/125C/1.08V | 72.3 dB | 75 | 72 |
| current | ff/wcs/125C/1.32V | 573.0 uA | 570 | 600 |
| gain_error (stage) | ss/bcs/-40C/1.08V | 0.121 % | 0.08 | 0.1 (fails, above) |

Held with their reserve at every corner: GBW 168.5 MHz (ss/wcs/125C/1.08V,
reserve 165), phase margin 66.8 deg (ss/bcs/27C/1.08V, reserve 65),
settling 0.058 LSB (sf/wcs/125C/1.32V, op-amp bench; the stage's worst
0.049 LSB at ss/wcs/125C/1.32V, reserve 0.4).

## The rest

- **Op-amp output common mode** (worst-case settle bench, every corner):
  16.9 mV worst (sf/bcs/-40C/1.32V) against 25 mV; 22.7 mV before issue
  12's rework at ff/bcs/125C/1.32V, 11.9 mV there now.
- **Op-amp gain error** (flip-around): 0.081 % worst (ff/bcs/125C/1.08V);
  over 30 seeds |mean| 0.032 %, sigma 0.026 %.
- **Stage Monte Carlo** (30 seeds, typical): gain error |mean| 0.062 %,
  sigma 0.024 %; settling worst 0.006 LSB; comparator offset sigma 9.6 mV,
  largest |offset| of 60 30.2 mV against the +-125 mV redundancy.
- **PSRR** over 30 seeds: 89.2 dB at DC, 68.5 dB at 10 MHz (worst seeds).
- **Kickback** on the sampled charge: at most 1 uV against 0.24 mV.
- **FFT SNDR** of the stage alone, noise-free: 76.0 dB (ff/wcs/125C/1.08V)
  to 86.0 dB.
- **Supply spur**: -129.9 dBFS worst nominal (fs/bcs/-40C/1.32V), -119.7
  dBFS worst of 30 seeds.
- From the typical corner:

```
power at tt/typ/27C/1.20V: stage 0.593 mW (op-amp, CMFB, bias, comparators, logic, bootstraps; clock drivers are the bench's), P/fs = 29.7 pJ against (P/fs)min = 4kT*SNR = 0.0792 pJ (SNR 66.8 dB from the noise row), 375x the bound
projected converter: SNDR 60.7 dB (stage distortion + thermal noise + 10-bit quantization), ENOB 9.79, power 1.31 mW (back end 1.2x the stage), FOM = P/(fs 2^ENOB) = 73.6 fJ/conversion-step
```
