# Op-amp check, full form (release 0.2, part 1)

Run once with `bin/prawn check targets/adc10b20m.tcl -form full` on 2026-12-16
(8 cores, 16.5 min wall clock; commit 41d378e plus the summary code).
Every bench at all 135 corners (mos tt/ff/ss/sf/fs x cap typ/bcs/wcs x
-40/27/125 C x 1.08/1.2/1.32 V) and the ac and flip benches over 30
fixed-seed Monte Carlo runs; 1624 figures, none failing. One line per row:
the corner with the least margin. The full table is build/check/adc10b20m/check.json
(not committed; regenerate with the command above).

| row | worst corner | measured | limit | brief | margin | figures passing |
|---|---|---|---|---|---|---|
| noise | ff/bcs/125C/1.08V | 0.1979 mV | <=0.2 mV | 0.2 mV | 0.002144 mV | 135 of 135 |
| dc_gain | ff/bcs/125C/1.08V | 72.85 dB | >=72 dB | 66 dB | 0.8451 dB | 135 of 135 |
| phase_margin | ss/bcs/27C/1.08V | 60.53 deg | >=60 deg | 60 deg | 0.528 deg | 135 of 135 |
| gbw | ss/wcs/125C/1.32V | 154.1 MHz | >=150 MHz | 150 MHz | 4.116 MHz | 135 of 135 |
| settling | ss/wcs/27C/1.08V | 0.4288 LSB | <=0.5 LSB | 0.5 LSB | 0.0712 LSB | 135 of 135 |
| gain_error | ff/bcs/125C/1.08V | 0.06675 % | <=0.1 % | 0.1 % | 0.03325 % | 136 of 136 |
| gain_sigma | tt/typ/27C/1.20V/mc30 sigma | 0.04099 % | <=0.05 % | - | 0.009013 % | 1 of 1 |
| psrr_dc | tt/typ/27C/1.20V/mc30 worst (seed 11) | 87.7 dB | >=50 dB | 50 dB | 37.7 dB | 136 of 136 |
| psrr_10m | tt/typ/27C/1.20V/mc30 worst (seed 27) | 67.42 dB | >=30 dB | 30 dB | 37.42 dB | 136 of 136 |
| current | ff/bcs/125C/1.32V | 581.7 uA | <=600 uA | 600 uA | 18.31 uA | 135 of 135 |
| slew_rate | ss/wcs/125C/1.08V | 87.71 V/us | >=70 V/us | - | 17.71 V/us | 135 of 135 |
| output_swing | ff/wcs/125C/1.08V | 1.163 Vpp | >=1 Vpp | - | 0.1631 Vpp | 135 of 135 |
| cm_output | ss/wcs/-40C/1.08V | 13.67 mV | <=25 mV | - | 11.33 mV | 135 of 135 |

Thin margins, honestly: noise at ff/bcs/125C/1.08V (1 %), phase margin at
ss/bcs/27C/1.08V (0.5 deg), DC gain at ff/bcs/125C/1.08V (0.85 dB) and
settling at ss/wcs/27C/1.08V (0.07 LSB). The low supply at the hot and
slow corners is where the 1.2 V stack runs out of room.
