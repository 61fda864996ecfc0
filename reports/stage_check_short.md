# PRAWN short check of op-amp and stage, target adc10b20m (2026-12-16)

Written by `prawn check targets/adc10b20m.tcl` (short form) on 6 cores; 63 figures, none failing.

```
PRAWN check: adc10b20m, short form, 532 s
row           corner                             measured      limit    brief unit       margin  result
noise         ff/bcs/125C/1.08V                     0.198      <=0.2      0.2 mV       0.001951  pass
noise         ss/wcs/125C/1.32V                    0.1749      <=0.2      0.2 mV        0.02509  pass
noise         tt/typ/27C/1.20V                      0.163      <=0.2      0.2 mV        0.03699  pass
dc_gain       ff/bcs/125C/1.08V                     72.85       >=72       66 dB         0.8452  pass
dc_gain       ss/wcs/125C/1.32V                      78.2       >=72       66 dB          6.201  pass
dc_gain       tt/typ/27C/1.20V                      79.83       >=72       66 dB          7.826  pass
phase_margin  ff/bcs/125C/1.08V                     63.81       >=60       60 deg         3.809  pass
phase_margin  ss/wcs/125C/1.32V                     67.64       >=60       60 deg         7.636  pass
phase_margin  tt/typ/27C/1.20V                       66.2       >=60       60 deg         6.197  pass
gbw           ff/bcs/125C/1.08V                     192.6      >=150      150 MHz         42.64  pass
gbw           ss/wcs/125C/1.32V                     154.6      >=150      150 MHz         4.582  pass
gbw           tt/typ/27C/1.20V                      222.3      >=150      150 MHz         72.33  pass
settling      ff/bcs/125C/1.08V                   0.02104      <=0.5      0.5 LSB         0.479  pass
settling      ff/bcs/125C/1.08V stage              0.0215      <=0.5      0.5 LSB        0.4785  pass
settling      ss/wcs/125C/1.32V                   0.06687      <=0.5      0.5 LSB        0.4331  pass
settling      ss/wcs/125C/1.32V stage              0.0343      <=0.5      0.5 LSB        0.4657  pass
settling      tt/typ/27C/1.20V                    0.01485      <=0.5      0.5 LSB        0.4852  pass
settling      tt/typ/27C/1.20V stage             0.006656      <=0.5      0.5 LSB        0.4933  pass
settling      tt/typ/27C/1.20V/mc30 stage worst (seed 14)    0.01126      <=0.5      0.5 LSB        0.4887  pass
gain_error    ff/bcs/125C/1.08V                   0.06678      <=0.1      0.1 %         0.03322  pass
gain_error    ff/bcs/125C/1.08V stage             0.07675      <=0.1      0.1 %         0.02325  pass
gain_error    ss/wcs/125C/1.32V                   0.03553      <=0.1      0.1 %         0.06447  pass
gain_error    ss/wcs/125C/1.32V stage               0.041      <=0.1      0.1 %           0.059  pass
gain_error    tt/typ/27C/1.20V                     0.0245      <=0.1      0.1 %          0.0755  pass
gain_error    tt/typ/27C/1.20V stage              0.03925      <=0.1      0.1 %         0.06075  pass
gain_error    tt/typ/27C/1.20V/mc8 |mean|         0.04169      <=0.1      0.1 %         0.05831  pass
gain_error    tt/typ/27C/1.20V/mc30 stage |mean|    0.04093      <=0.1      0.1 %         0.05907  pass
gain_sigma    tt/typ/27C/1.20V/mc8 sigma          0.04405     <=0.05        - %        0.005947  pass
gain_sigma    tt/typ/27C/1.20V/mc30 stage sigma    0.02668     <=0.05        - %         0.02332  pass
psrr_dc       ff/bcs/125C/1.08V                     228.1       >=50       50 dB          178.1  pass
psrr_dc       ss/wcs/125C/1.32V                     221.5       >=50       50 dB          171.5  pass
psrr_dc       tt/typ/27C/1.20V                      231.5       >=50       50 dB          181.5  pass
psrr_dc       tt/typ/27C/1.20V/mc8 worst (seed 7)      91.09       >=50       50 dB          41.09  pass
psrr_10m      ff/bcs/125C/1.08V                     236.9       >=30       30 dB          206.9  pass
psrr_10m      ss/wcs/125C/1.32V                       228       >=30       30 dB            198  pass
psrr_10m      tt/typ/27C/1.20V                        236       >=30       30 dB            206  pass
psrr_10m      tt/typ/27C/1.20V/mc8 worst (seed 8)      73.02       >=30       30 dB          43.02  pass
current       ff/bcs/125C/1.08V                       570      <=600      600 uA          29.99  pass
current       ss/wcs/125C/1.32V                     517.5      <=600      600 uA          82.48  pass
current       tt/typ/27C/1.20V                      503.6      <=600      600 uA          96.36  pass
comp_offset   ff/bcs/125C/1.08V                     0.106       <=20       20 mV          19.89  pass
comp_offset   ss/wcs/125C/1.32V                     0.121       <=20       20 mV          19.88  pass
comp_offset   tt/typ/27C/1.20V                      0.116       <=20       20 mV          19.88  pass
comp_offset   tt/typ/27C/1.20V/mc30 sigma (2 comparators)      9.698       <=20       20 mV           10.3  pass
comp_offset   tt/typ/27C/1.20V/mc30 largest |offset|      28.59      <=125       20 mV          96.41  pass
slew_rate     ff/bcs/125C/1.08V                     99.31       >=70        - V/us        29.31  pass
slew_rate     ss/wcs/125C/1.32V                     93.14       >=70        - V/us        23.14  pass
slew_rate     tt/typ/27C/1.20V                      101.2       >=70        - V/us        31.22  pass
output_swing  ff/bcs/125C/1.08V                     1.187        >=1        - Vpp        0.1871  pass
output_swing  ss/wcs/125C/1.32V                     1.699        >=1        - Vpp        0.6993  pass
output_swing  tt/typ/27C/1.20V                      1.795        >=1        - Vpp        0.7954  pass
cm_output     ff/bcs/125C/1.08V                     12.38       <=25        - mV          12.62  pass
cm_output     ss/wcs/125C/1.32V                     12.19       <=25        - mV          12.81  pass
cm_output     tt/typ/27C/1.20V                      7.673       <=25        - mV          17.33  pass
kickback      ff/bcs/125C/1.08V                    0.0055     <=0.24        - mV         0.2345  pass
kickback      ss/wcs/125C/1.32V                     0.004     <=0.24        - mV          0.236  pass
kickback      tt/typ/27C/1.20V                      0.001     <=0.24        - mV          0.239  pass
sndr          ff/bcs/125C/1.08V                     75.96       >=62        - dB          13.96  pass
sndr          ss/wcs/125C/1.32V                     79.22       >=62        - dB          17.22  pass
sndr          tt/typ/27C/1.20V                      84.35       >=62        - dB          22.35  pass
spur          ff/bcs/125C/1.08V                      -149      <=-70        - dBFS        79.01  pass
spur          ss/wcs/125C/1.32V                    -135.9      <=-70        - dBFS        65.86  pass
spur          tt/typ/27C/1.20V                     -141.5      <=-70        - dBFS        71.45  pass
63 figures, 0 failing
ff/bcs/125C/1.08V: kickback at the comparator input 6.12 mV; SFDR 77.8 dB, ENOB 12.33 (stage alone, noise-free transient)
ss/wcs/125C/1.32V: kickback at the comparator input 6.2 mV; SFDR 80.7 dB, ENOB 12.87 (stage alone, noise-free transient)
tt/typ/27C/1.20V: kickback at the comparator input 6.81 mV; SFDR 86.4 dB, ENOB 13.72 (stage alone, noise-free transient)
power at tt/typ/27C/1.20V: stage 0.626 mW (op-amp, CMFB, bias, comparators, logic, bootstraps; clock drivers are the bench's), P/fs = 31.3 pJ against (P/fs)min = 4kT*SNR = 0.0779 pJ (SNR 66.7 dB from the noise row), 402x the bound
projected converter: SNDR 60.7 dB (stage distortion + thermal noise + 10-bit quantization), ENOB 9.79, power 1.38 mW (back end 1.2x the stage), FOM = P/(fs 2^ENOB) = 77.8 fJ/conversion-step
```
