# Stage check, full form (release 0.2, part 2)

Run once with `bin/prawn check targets/adc10b20m.tcl -form full` on 2026-12-16
(8 cores, 6837 s = 1 h 54 min wall clock; commit 3daad32, the job runner
that frees a slot when any job ends). The op-amp benches (ac, cmfb, flip,
settle) ran at all 135 corners (mos tt/ff/ss/sf/fs x cap typ/bcs/wcs x
-40/27/125 C x 1.08/1.2/1.32 V). The stage benches (sgain, fft with
128-point records and 29 cycles, spur, kick, compoff) ran at typical and
all 32 extremes. Monte Carlo used 30 fixed seeds for the op-amp's ac and
flip and 30 for the stage's sgain and compoff. The run gave 1827 figures,
none failing. Each line below gives the row's corner with the least
margin. The full table is `build/check/adc10b20m/check.txt` and `.json`.
Neither is committed; the command above makes them again.

| row | worst corner | measured | limit | brief | margin | figures passing |
|---|---|---|---|---|---|---|
| noise | ff/bcs/125C/1.08V | 0.198 mV | <=0.2 mV | 0.2 mV | 0.001951 mV | 135 of 135 |
| dc_gain | ff/bcs/125C/1.08V | 72.85 dB | >=72 dB | 66 dB | 0.8452 dB | 135 of 135 |
| phase_margin | ss/bcs/27C/1.08V | 60.33 deg | >=60 deg | 60 deg | 0.3295 deg | 135 of 135 |
| gbw | ss/wcs/125C/1.32V | 154.6 MHz | >=150 MHz | 150 MHz | 4.582 MHz | 135 of 135 |
| settling | ss/wcs/27C/1.08V | 0.4233 LSB | <=0.5 LSB | 0.5 LSB | 0.07668 LSB | 169 of 169 |
| gain_error | ff/bcs/125C/1.08V stage | 0.07675 % | <=0.1 % | 0.1 % | 0.02325 % | 170 of 170 |
| gain_sigma | tt/typ/27C/1.20V/mc30 sigma | 0.04099 % | <=0.05 % | - | 0.009013 % | 2 of 2 |
| psrr_dc | tt/typ/27C/1.20V/mc30 worst (seed 11) | 87.7 dB | >=50 dB | 50 dB | 37.7 dB | 136 of 136 |
| psrr_10m | tt/typ/27C/1.20V/mc30 worst (seed 27) | 67.44 dB | >=30 dB | 30 dB | 37.44 dB | 136 of 136 |
| current | ff/bcs/125C/1.32V | 581.7 uA | <=600 uA | 600 uA | 18.3 uA | 135 of 135 |
| comp_offset | tt/typ/27C/1.20V/mc30 sigma (2 comparators) | 9.698 mV | <=20 mV | 20 mV | 10.3 mV | 35 of 35 |
| slew_rate | ss/wcs/125C/1.08V | 87.79 V/us | >=70 V/us | - | 17.79 V/us | 135 of 135 |
| output_swing | ff/wcs/125C/1.08V | 1.163 Vpp | >=1 Vpp | - | 0.1631 Vpp | 135 of 135 |
| cm_output | ss/wcs/-40C/1.08V | 13.66 mV | <=25 mV | - | 11.34 mV | 135 of 135 |
| kickback | fs/bcs/125C/1.32V | 0.013 mV | <=0.24 mV | - | 0.227 mV | 33 of 33 |
| sndr | ff/wcs/125C/1.08V | 74.97 dB | >=62 dB | - | 12.97 dB | 33 of 33 |
| spur | ss/bcs/-40C/1.32V | -112.8 dBFS | <=-70 dBFS | - | 42.83 dBFS | 33 of 33 |

Stage lines over the 33 stage corners (typical and every extreme):

- **Gain error**, flip-around, at ±0.1 V: worst 0.077 % at ff/bcs/125C/1.08V, then 0.072 % at sf/bcs/125C/1.08V. Over the 30 seeds, |mean| is 0.041 % and σ 0.027 %.
- **Settling** with the real switches: worst 0.37 LSB at ss/wcs/125C/1.08V and 0.33 LSB at ss/wcs/-40C/1.08V. The worst of the 30 seeds is 0.011 LSB.
- **Comparator offset**: nominal, at most 1.56 mV (ff/125C/1.32V). Over the 30 seeds, σ is 9.7 mV, and the largest |offset| of 60 is 28.6 mV against the ±125 mV redundancy.
- **Kickback** on the sampled charge: 0.5–13 µV against the 0.24 mV limit.
- **FFT SNDR** of the stage alone, noise-free: 75.0 dB (ff/wcs/125C/1.08V) to 88.7 dB.
- **Supply spur** from the inverter chain: −143 to −121 dBFS, except −112.8 dBFS at ss/bcs/-40C/1.32V.

From the typical corner:
```
power at tt/typ/27C/1.20V: stage 0.63 mW (op-amp, CMFB, bias, comparators, logic, bootstraps; clock drivers are the bench's), P/fs = 31.5 pJ against (P/fs)min = 4kT*SNR = 0.0779 pJ (SNR 66.7 dB from the noise row), 404x the bound
projected converter: SNDR 60.7 dB (stage distortion + thermal noise + 10-bit quantization), ENOB 9.79, power 1.39 mW (back end 1.2x the stage), FOM = P/(fs 2^ENOB) = 78.3 fJ/conversion-step
```

**Thin margins.** The three thinnest are the op-amp's own. They sit at the same corners as in `opamp_check_full.md`:

- noise at ff/bcs/125C/1.08V: 1 %;
- phase margin at ss/bcs/27C/1.08V: 0.33° here, against 0.53° in that earlier report, which ran before the stage's design changes;
- DC gain at ff/bcs/125C/1.08V: 0.85 dB.

The stage's own tightest line is settling at ss/wcs/125C/1.08V, 0.37 LSB of the 0.5 LSB. Like the op-amp's, it comes from the low supply at the slow corners. The short form screens its two extremes from the AC bench alone. That picks ff/bcs/125C/1.08V and ss/wcs/125C/1.32V. Both are also the stage's worst corners for gain error and GBW, but not for settling: the short form reads 0.034 LSB there, against 0.37 LSB at 1.08 V.
