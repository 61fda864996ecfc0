# The stage model against the transistor stage

Transistor side: `build/extracted/adc10b20m`; model parameters: the check's extracted figures at typical (`prawn model -figures extracted`); written 2026-12-17 18:38 UTC at commit 7a2f980.

```
stage model parameters: gain_err=-0.0004469, vos=-0.0003649, fu=9.433e+07, sr=1.06e+08, vn=0.0001585, voff_h=0.0075, voff_l=-0.0015, idd=0.0005115
     vin  d_st d_mod  res_stage  res_model  diff/LSB set_st/LSB set_mod/LSB
  0.4900   1   1   0.478953   0.479056   0.0527   0.0031   0.0000
 -0.4900  -1  -1  -0.480432  -0.480515   0.0425   0.0097   0.0000
  0.1450   1   1  -0.210703  -0.210636   0.0343   0.0005   0.0000
  0.1050   0   0   0.209158   0.209177   0.0097   0.0015   0.0000
 -0.1050   0   0  -0.210629  -0.210636   0.0036   0.0005   0.0000
 -0.1450  -1  -1   0.209246   0.209177   0.0353   0.0026   0.0000
  0.3000   1   1   0.099159   0.099226   0.0339   0.0016   0.0001
 -0.0500   0   0  -0.100690  -0.100685   0.0026   0.0010   0.0000
residue difference          0.05274 LSB (tolerance 0.25) pass
settling-error difference  0.009728 LSB (tolerance 0.1) pass
decisions differing               0  (tolerance 0) pass
```
