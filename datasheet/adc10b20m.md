# Datasheet: adc10b20m, first stage of a pipelined ADC on IHP SG13G2

Written by `prawn datasheet` from one run of the checker: `check.json` of a short-form check (20 nominal corners, Monte Carlo 10 seeds for the op-amp's benches and 10 for the stage's; 372 s), the sign-off of the op-amp and of the whole stage, and the design folder that check measured. Every figure is the one that check measured: `prawn datasheet` reads its tables back and compares them with `check.json` before it writes this file (34 s to write).

Check: `build/check/adc10b20m/check.json`; sign-off: `build/signoff/adc10b20m`; written 2026-12-17 23:21 UTC at commit ca010d3.

## Target

| key | value |
|---|---|
| name | adc10b20m |
| bits | 10 |
| fs | 20e6 |
| bits_per_stage | 1.5 |
| vfs_diff | 1.0 |
| vdd | 1.2 |
| vcm | 0.6 |
| vcm_in | 0.55 |
| tmin_c | -40 |
| tmax_c | 125 |

222 figures: 220 pass, 2 fail that `spec/unmet.md` names (UNMET), 0 fail that it does not name (FAIL).

## Topology

A flip-around 1.5-bit MDAC (Cs = Cf per side, bottom-plate sampling with bootstrapped switches, references through transmission gates), two StrongARM comparators at ±Vref/4 and the 1.5-bit decision logic, around a fully differential two-stage Miller op-amp: NMOS input pair with NMOS cascodes and long PMOS loads, a PMOS common-source second stage with cascoded NMOS loads, Miller capacitors with `rppd` nulling resistors, two switched-capacitor CMFBs. Kit devices only: `sg13_lv_nmos`, `sg13_lv_pmos`, `cap_cmim`, `rppd`, and `dantenna` (the comparators' threshold inputs' antenna diodes).

- `.subckt opamp vdd vss inp inn outp outn vcm vcmi ibias p1 p1b p2 p2b cm1 cm2`
- `.subckt stage vdd vss vip vin cip cin refp refn vcm vcmi rthp rthn ibias p1 p1b p1e p1eb pc p2 p2b outp outn dh dl cm1 cm2`

## Devices

Design folder: `build/design/adc10b20m`; the extracted op-amp: `build/extracted/adc10b20m`.

Sizes as the design folder holds them (`opamp.sp`, `mdac.sp`, `stage.sp`), every parameter of each `.param` block:

| block | parameters |
|---|---|
| MDAC capacitors (mdac.sp) | cs_s=20.35, cf_s=20.35, cl_s=20.35, csu_s=10.15, cfu_s=10.15, cs=6.247e-13, cf=6.247e-13, cx=2e-14 |
| subckt opamp | w_in=80.00u, ng_in=40, l_in=0.50u, w_nc=84.00u, ng_nc=42, l_nc=0.70u, w_ld=100.00u, ng_ld=50, l_ld=2.00u, w_t=200.00u, ng_t=100, l_t=2.00u, w_out=132.00u, ng_out=66, l_out=0.30u, w_o2=132.00u, ng_o2=66, l_o2=0.50u, w_oc=84.00u, ng_oc=42, l_oc=0.30u, w_b0=14.00u, ng_b0=7, l_b0=2.00u, w_bh=6.00u, ng_bh=3, l_bh=2.00u, w_b1c=4.00u, ng_b1c=2, l_b1c=0.50u, w_b3c=6.00u, ng_b3c=3, l_b3c=0.70u, w_b9=4.00u, ng_b9=2, l_b9=0.50u, w_b2=6.00u, ng_b2=3, l_b2=2.00u, w_b4=4.00u, ng_b4=2, l_b4=0.30u, w_b11=4.00u, ng_b11=2, l_b11=0.50u, w_b11c=2.00u, ng_b11c=1, l_b11c=0.30u, w_b13=0.31u, ng_b13=1, l_b13=1.00u, w_b8=0.68u, ng_b8=1, l_b8=1.00u, ccm2_s=14.88, csm2_s=14.09, ccm1_s=11.49, csm1_s=14.09, w_cms=3.50u, w_cmsp=7.00u, cc_s=24.69, rz_w=1.00u, rz_l=5.57u |
| subckt stage | cdu_s=20.00, m_dd=11, m_dt=2, w_si=28.00u, ng_si=14, w_sip=56.00u, ng_sip=14, w_st=24.00u, ng_st=12, cbs_s=18.88, cbf_s=18.88, cbt_s=18.00, w_b=2.00u, w_ci=4.00u, ng_ci=2, l_ci=0.50u, w_ct=8.00u, ng_ct=4, w_cn=2.00u, w_cp=2.00u, w_cr=1.00u |

#### Op-amp (subckt `opamp`, 73 kit devices, the two CMFB cells flattened)

| device | type | terminals | W (um) | L (um) | ng | m | other |
|---|---|---|---|---|---|---|---|
| xb0 | sg13_lv_nmos | ibias ibias vss vss | 14 | 2 | 7 | 1 |  |
| xb1c | sg13_lv_nmos | vbp vcmi xb1d vss | 4 | 0.5 | 2 | 1 |  |
| xb1 | sg13_lv_nmos | xb1d ibias vss vss | 6 | 2 | 3 | 1 |  |
| xb2 | sg13_lv_pmos | vbp vbp vdd vdd | 6 | 2 | 3 | 1 |  |
| xb3c | sg13_lv_nmos | vref1 vbnc xb3d vss | 6 | 0.7 | 3 | 1 |  |
| xb3 | sg13_lv_nmos | xb3d ibias vss vss | 6 | 2 | 3 | 1 |  |
| xb4 | sg13_lv_pmos | vref1 vref1 vdd vdd | 4 | 0.3 | 2 | 1 |  |
| xb7 | sg13_lv_pmos | vbnc vbp vdd vdd | 6 | 2 | 3 | 1 |  |
| xb8 | sg13_lv_nmos | vbnc vbnc rt vss | 0.68 | 1 | 1 | 1 |  |
| xb9 | sg13_lv_nmos | vdd vcmi rt vss | 4 | 0.5 | 2 | 1 |  |
| xb12 | sg13_lv_nmos | rt ibias vss vss | 12 | 2 | 6 | 1 |  |
| xb14 | sg13_lv_pmos | vbn3 vbp vdd vdd | 6 | 2 | 3 | 1 |  |
| xb13 | sg13_lv_nmos | vbn3 vbn3 vss vss | 0.31 | 1 | 1 | 1 |  |
| xb10 | sg13_lv_pmos | vbn2 vref1 vdd vdd | 4 | 0.3 | 2 | 1 |  |
| xb11c | sg13_lv_nmos | vbn2 vbn3 s11 vss | 2 | 0.3 | 1 | 1 |  |
| xb11 | sg13_lv_nmos | s11 vbn2 vss vss | 4 | 0.5 | 2 | 1 |  |
| xt | sg13_lv_nmos | tail ibias vss vss | 200 | 2 | 100 | 1 |  |
| x1a | sg13_lv_nmos | d1a inp tail vss | 80 | 0.5 | 40 | 1 |  |
| x1b | sg13_lv_nmos | d1b inn tail vss | 80 | 0.5 | 40 | 1 |  |
| x3a | sg13_lv_nmos | o1a vbnc d1a vss | 84 | 0.7 | 42 | 1 |  |
| x3b | sg13_lv_nmos | o1b vbnc d1b vss | 84 | 0.7 | 42 | 1 |  |
| x7a | sg13_lv_pmos | o1a cm1 vdd vdd | 100 | 2 | 50 | 1 |  |
| x7b | sg13_lv_pmos | o1b cm1 vdd vdd | 100 | 2 | 50 | 1 |  |
| x9a | sg13_lv_pmos | outp o1a vdd vdd | 132 | 0.3 | 66 | 1 |  |
| x9b | sg13_lv_pmos | outn o1b vdd vdd | 132 | 0.3 | 66 | 1 |  |
| x13a | sg13_lv_nmos | outp vbn3 s13a vss | 84 | 0.3 | 42 | 1 |  |
| x13b | sg13_lv_nmos | outn vbn3 s13b vss | 84 | 0.3 | 42 | 1 |  |
| x11a | sg13_lv_nmos | s13a cm2 vss vss | 132 | 0.5 | 66 | 1 |  |
| x11b | sg13_lv_nmos | s13b cm2 vss vss | 132 | 0.5 | 66 | 1 |  |
| xrza | rppd | o1a za vss | 1 | 5.57 | - | 1 |  |
| xrzb | rppd | o1b zb vss | 1 | 5.57 | - | 1 |  |
| xcca | cap_cmim | za outp | 24.69 | 24.69 | - | 1 |  |
| xccb | cap_cmim | zb outn | 24.69 | 24.69 | - | 1 |  |
| xcm1.xcca | cap_cmim | o1a cm1 | 11.49 | 11.49 | - | 1 |  |
| xcm1.xccb | cap_cmim | o1b cm1 | 11.49 | 11.49 | - | 1 |  |
| xcm1.xcsa | cap_cmim | xcm1.ta xcm1.ba | 14.09 | 14.09 | - | 1 |  |
| xcm1.xcsb | cap_cmim | xcm1.tb xcm1.bb | 14.09 | 14.09 | - | 1 |  |
| xcm1.xs1an | sg13_lv_nmos | xcm1.ta p2 vref1 vss | 3.5 | 0.13 | 1 | 1 |  |
| xcm1.xs1ap | sg13_lv_pmos | xcm1.ta p2b vref1 vdd | 7 | 0.13 | 1 | 1 |  |
| xcm1.xs1bn | sg13_lv_nmos | xcm1.tb p2 vref1 vss | 3.5 | 0.13 | 1 | 1 |  |
| xcm1.xs1bp | sg13_lv_pmos | xcm1.tb p2b vref1 vdd | 7 | 0.13 | 1 | 1 |  |
| xcm1.xs2an | sg13_lv_nmos | xcm1.ba p2 vbp vss | 3.5 | 0.13 | 1 | 1 |  |
| xcm1.xs2ap | sg13_lv_pmos | xcm1.ba p2b vbp vdd | 7 | 0.13 | 1 | 1 |  |
| xcm1.xs2bn | sg13_lv_nmos | xcm1.bb p2 vbp vss | 3.5 | 0.13 | 1 | 1 |  |
| xcm1.xs2bp | sg13_lv_pmos | xcm1.bb p2b vbp vdd | 7 | 0.13 | 1 | 1 |  |
| xcm1.xs3an | sg13_lv_nmos | xcm1.ta p1 o1a vss | 3.5 | 0.13 | 1 | 1 |  |
| xcm1.xs3ap | sg13_lv_pmos | xcm1.ta p1b o1a vdd | 7 | 0.13 | 1 | 1 |  |
| xcm1.xs3bn | sg13_lv_nmos | xcm1.tb p1 o1b vss | 3.5 | 0.13 | 1 | 1 |  |
| xcm1.xs3bp | sg13_lv_pmos | xcm1.tb p1b o1b vdd | 7 | 0.13 | 1 | 1 |  |
| xcm1.xs4an | sg13_lv_nmos | xcm1.ba p1 cm1 vss | 3.5 | 0.13 | 1 | 1 |  |
| xcm1.xs4ap | sg13_lv_pmos | xcm1.ba p1b cm1 vdd | 7 | 0.13 | 1 | 1 |  |
| xcm1.xs4bn | sg13_lv_nmos | xcm1.bb p1 cm1 vss | 3.5 | 0.13 | 1 | 1 |  |
| xcm1.xs4bp | sg13_lv_pmos | xcm1.bb p1b cm1 vdd | 7 | 0.13 | 1 | 1 |  |
| xcm2.xcca | cap_cmim | outp cm2 | 14.88 | 14.88 | - | 1 |  |
| xcm2.xccb | cap_cmim | outn cm2 | 14.88 | 14.88 | - | 1 |  |
| xcm2.xcsa | cap_cmim | xcm2.ta xcm2.ba | 14.09 | 14.09 | - | 1 |  |
| xcm2.xcsb | cap_cmim | xcm2.tb xcm2.bb | 14.09 | 14.09 | - | 1 |  |
| xcm2.xs1an | sg13_lv_nmos | xcm2.ta p2 vcm vss | 3.5 | 0.13 | 1 | 1 |  |
| xcm2.xs1ap | sg13_lv_pmos | xcm2.ta p2b vcm vdd | 7 | 0.13 | 1 | 1 |  |
| xcm2.xs1bn | sg13_lv_nmos | xcm2.tb p2 vcm vss | 3.5 | 0.13 | 1 | 1 |  |
| xcm2.xs1bp | sg13_lv_pmos | xcm2.tb p2b vcm vdd | 7 | 0.13 | 1 | 1 |  |
| xcm2.xs2an | sg13_lv_nmos | xcm2.ba p2 vbn2 vss | 3.5 | 0.13 | 1 | 1 |  |
| xcm2.xs2ap | sg13_lv_pmos | xcm2.ba p2b vbn2 vdd | 7 | 0.13 | 1 | 1 |  |
| xcm2.xs2bn | sg13_lv_nmos | xcm2.bb p2 vbn2 vss | 3.5 | 0.13 | 1 | 1 |  |
| xcm2.xs2bp | sg13_lv_pmos | xcm2.bb p2b vbn2 vdd | 7 | 0.13 | 1 | 1 |  |
| xcm2.xs3an | sg13_lv_nmos | xcm2.ta p1 outp vss | 3.5 | 0.13 | 1 | 1 |  |
| xcm2.xs3ap | sg13_lv_pmos | xcm2.ta p1b outp vdd | 7 | 0.13 | 1 | 1 |  |
| xcm2.xs3bn | sg13_lv_nmos | xcm2.tb p1 outn vss | 3.5 | 0.13 | 1 | 1 |  |
| xcm2.xs3bp | sg13_lv_pmos | xcm2.tb p1b outn vdd | 7 | 0.13 | 1 | 1 |  |
| xcm2.xs4an | sg13_lv_nmos | xcm2.ba p1 cm2 vss | 3.5 | 0.13 | 1 | 1 |  |
| xcm2.xs4ap | sg13_lv_pmos | xcm2.ba p1b cm2 vdd | 7 | 0.13 | 1 | 1 |  |
| xcm2.xs4bn | sg13_lv_nmos | xcm2.bb p1 cm2 vss | 3.5 | 0.13 | 1 | 1 |  |
| xcm2.xs4bp | sg13_lv_pmos | xcm2.bb p1b cm2 vdd | 7 | 0.13 | 1 | 1 |  |

#### Stage around the op-amp (subckt `stage` without its op-amp instance `xoa`: 167 kit devices)

| device | type | terminals | W (um) | L (um) | ng | m | other |
|---|---|---|---|---|---|---|---|
| xch.xt | sg13_lv_nmos | xch.tl pc vss vss | 8 | 0.13 | 4 | 1 |  |
| xch.xia | sg13_lv_nmos | xch.xa cip xch.tl vss | 4 | 0.5 | 2 | 1 |  |
| xch.xra | sg13_lv_nmos | xch.xa rthn xch.tl vss | 4 | 0.5 | 2 | 1 |  |
| xch.xib | sg13_lv_nmos | xch.xb cin xch.tl vss | 4 | 0.5 | 2 | 1 |  |
| xch.xrb | sg13_lv_nmos | xch.xb rthp xch.tl vss | 4 | 0.5 | 2 | 1 |  |
| xch.xna | sg13_lv_nmos | xch.oa xch.ob xch.xa vss | 2 | 0.13 | 1 | 1 |  |
| xch.xnb | sg13_lv_nmos | xch.ob xch.oa xch.xb vss | 2 | 0.13 | 1 | 1 |  |
| xch.xpa | sg13_lv_pmos | xch.oa xch.ob vdd vdd | 2 | 0.13 | 1 | 1 |  |
| xch.xpb | sg13_lv_pmos | xch.ob xch.oa vdd vdd | 2 | 0.13 | 1 | 1 |  |
| xch.xr1 | sg13_lv_pmos | xch.oa pc vdd vdd | 1 | 0.13 | 1 | 1 |  |
| xch.xr2 | sg13_lv_pmos | xch.ob pc vdd vdd | 1 | 0.13 | 1 | 1 |  |
| xch.xr3 | sg13_lv_pmos | xch.xa pc vdd vdd | 1 | 0.13 | 1 | 1 |  |
| xch.xr4 | sg13_lv_pmos | xch.xb pc vdd vdd | 1 | 0.13 | 1 | 1 |  |
| xch.xoa.xn | sg13_lv_nmos | dh xch.oa vss vss | 0.5 | 0.13 | 1 | 1 |  |
| xch.xoa.xp | sg13_lv_pmos | dh xch.oa vdd vdd | 1 | 0.13 | 1 | 1 |  |
| xch.xob.xn | sg13_lv_nmos | dhb xch.ob vss vss | 0.5 | 0.13 | 1 | 1 |  |
| xch.xob.xp | sg13_lv_pmos | dhb xch.ob vdd vdd | 1 | 0.13 | 1 | 1 |  |
| xch.xda | dantenna | vss rthn | 0.78 | 0.78 | - | 1 |  |
| xch.xdb | dantenna | vss rthp | 0.78 | 0.78 | - | 1 |  |
| xcl.xt | sg13_lv_nmos | xcl.tl pc vss vss | 8 | 0.13 | 4 | 1 |  |
| xcl.xia | sg13_lv_nmos | xcl.xa cip xcl.tl vss | 4 | 0.5 | 2 | 1 |  |
| xcl.xra | sg13_lv_nmos | xcl.xa rthp xcl.tl vss | 4 | 0.5 | 2 | 1 |  |
| xcl.xib | sg13_lv_nmos | xcl.xb cin xcl.tl vss | 4 | 0.5 | 2 | 1 |  |
| xcl.xrb | sg13_lv_nmos | xcl.xb rthn xcl.tl vss | 4 | 0.5 | 2 | 1 |  |
| xcl.xna | sg13_lv_nmos | xcl.oa xcl.ob xcl.xa vss | 2 | 0.13 | 1 | 1 |  |
| xcl.xnb | sg13_lv_nmos | xcl.ob xcl.oa xcl.xb vss | 2 | 0.13 | 1 | 1 |  |
| xcl.xpa | sg13_lv_pmos | xcl.oa xcl.ob vdd vdd | 2 | 0.13 | 1 | 1 |  |
| xcl.xpb | sg13_lv_pmos | xcl.ob xcl.oa vdd vdd | 2 | 0.13 | 1 | 1 |  |
| xcl.xr1 | sg13_lv_pmos | xcl.oa pc vdd vdd | 1 | 0.13 | 1 | 1 |  |
| xcl.xr2 | sg13_lv_pmos | xcl.ob pc vdd vdd | 1 | 0.13 | 1 | 1 |  |
| xcl.xr3 | sg13_lv_pmos | xcl.xa pc vdd vdd | 1 | 0.13 | 1 | 1 |  |
| xcl.xr4 | sg13_lv_pmos | xcl.xb pc vdd vdd | 1 | 0.13 | 1 | 1 |  |
| xcl.xoa.xn | sg13_lv_nmos | dl xcl.oa vss vss | 0.5 | 0.13 | 1 | 1 |  |
| xcl.xoa.xp | sg13_lv_pmos | dl xcl.oa vdd vdd | 1 | 0.13 | 1 | 1 |  |
| xcl.xob.xn | sg13_lv_nmos | dlb xcl.ob vss vss | 0.5 | 0.13 | 1 | 1 |  |
| xcl.xob.xp | sg13_lv_pmos | dlb xcl.ob vdd vdd | 1 | 0.13 | 1 | 1 |  |
| xcl.xda | dantenna | vss rthp | 0.78 | 0.78 | - | 1 |  |
| xcl.xdb | dantenna | vss rthn | 0.78 | 0.78 | - | 1 |  |
| xap.xn.xn1 | sg13_lv_nmos | spb p2 xap.xn.n1 vss | 1 | 0.13 | 1 | 1 |  |
| xap.xn.xn2 | sg13_lv_nmos | xap.xn.n1 dh xap.xn.n2 vss | 1 | 0.13 | 1 | 1 |  |
| xap.xn.xn3 | sg13_lv_nmos | xap.xn.n2 dl vss vss | 1 | 0.13 | 1 | 1 |  |
| xap.xn.xpa | sg13_lv_pmos | spb p2 vdd vdd | 1 | 0.13 | 1 | 1 |  |
| xap.xn.xpb | sg13_lv_pmos | spb dh vdd vdd | 1 | 0.13 | 1 | 1 |  |
| xap.xn.xpc | sg13_lv_pmos | spb dl vdd vdd | 1 | 0.13 | 1 | 1 |  |
| xap.xi.xn | sg13_lv_nmos | sp spb vss vss | 1 | 0.13 | 1 | 1 |  |
| xap.xi.xp | sg13_lv_pmos | sp spb vdd vdd | 2 | 0.13 | 1 | 1 |  |
| xa0.xn.xn1 | sg13_lv_nmos | s0b p2 xa0.xn.n1 vss | 1 | 0.13 | 1 | 1 |  |
| xa0.xn.xn2 | sg13_lv_nmos | xa0.xn.n1 dl xa0.xn.n2 vss | 1 | 0.13 | 1 | 1 |  |
| xa0.xn.xn3 | sg13_lv_nmos | xa0.xn.n2 dhb vss vss | 1 | 0.13 | 1 | 1 |  |
| xa0.xn.xpa | sg13_lv_pmos | s0b p2 vdd vdd | 1 | 0.13 | 1 | 1 |  |
| xa0.xn.xpb | sg13_lv_pmos | s0b dl vdd vdd | 1 | 0.13 | 1 | 1 |  |
| xa0.xn.xpc | sg13_lv_pmos | s0b dhb vdd vdd | 1 | 0.13 | 1 | 1 |  |
| xa0.xi.xn | sg13_lv_nmos | s0 s0b vss vss | 1 | 0.13 | 1 | 1 |  |
| xa0.xi.xp | sg13_lv_pmos | s0 s0b vdd vdd | 2 | 0.13 | 1 | 1 |  |
| xam.xn.xn1 | sg13_lv_nmos | smb p2 xam.xn.n1 vss | 1 | 0.13 | 1 | 1 |  |
| xam.xn.xn2 | sg13_lv_nmos | xam.xn.n1 dlb xam.xn.n2 vss | 1 | 0.13 | 1 | 1 |  |
| xam.xn.xn3 | sg13_lv_nmos | xam.xn.n2 vdd vss vss | 1 | 0.13 | 1 | 1 |  |
| xam.xn.xpa | sg13_lv_pmos | smb p2 vdd vdd | 1 | 0.13 | 1 | 1 |  |
| xam.xn.xpb | sg13_lv_pmos | smb dlb vdd vdd | 1 | 0.13 | 1 | 1 |  |
| xam.xn.xpc | sg13_lv_pmos | smb vdd vdd vdd | 1 | 0.13 | 1 | 1 |  |
| xam.xi.xn | sg13_lv_nmos | sm smb vss vss | 1 | 0.13 | 1 | 1 |  |
| xam.xi.xp | sg13_lv_pmos | sm smb vdd vdd | 2 | 0.13 | 1 | 1 |  |
| xcsp_1 | cap_cmim | tn bsp | 10.15 | 10.15 | - | 1 |  |
| xcsp_2 | cap_cmim | tn bsp | 10.15 | 10.15 | - | 1 |  |
| xcsp_3 | cap_cmim | tn bsp | 10.15 | 10.15 | - | 1 |  |
| xcsp_4 | cap_cmim | tn bsp | 10.15 | 10.15 | - | 1 |  |
| xcfp_1 | cap_cmim | tn bfp | 10.15 | 10.15 | - | 1 |  |
| xcfp_2 | cap_cmim | tn bfp | 10.15 | 10.15 | - | 1 |  |
| xcfp_3 | cap_cmim | tn bfp | 10.15 | 10.15 | - | 1 |  |
| xcfp_4 | cap_cmim | tn bfp | 10.15 | 10.15 | - | 1 |  |
| xcsn_1 | cap_cmim | tp bsn | 10.15 | 10.15 | - | 1 |  |
| xcsn_2 | cap_cmim | tp bsn | 10.15 | 10.15 | - | 1 |  |
| xcsn_3 | cap_cmim | tp bsn | 10.15 | 10.15 | - | 1 |  |
| xcsn_4 | cap_cmim | tp bsn | 10.15 | 10.15 | - | 1 |  |
| xcfn_1 | cap_cmim | tp bfn | 10.15 | 10.15 | - | 1 |  |
| xcfn_2 | cap_cmim | tp bfn | 10.15 | 10.15 | - | 1 |  |
| xcfn_3 | cap_cmim | tp bfn | 10.15 | 10.15 | - | 1 |  |
| xcfn_4 | cap_cmim | tp bfn | 10.15 | 10.15 | - | 1 |  |
| xbt.xcb | cap_cmim | xbt.cbp xbt.cbn | 18 | 18 | - | 1 |  |
| xbt.xm1 | sg13_lv_pmos | xbt.cbp gt vdd xbt.cbp | 2 | 0.13 | 1 | 1 |  |
| xbt.xm2 | sg13_lv_nmos | xbt.cbn p1eb vss vss | 2 | 0.13 | 1 | 1 |  |
| xbt.xm7 | sg13_lv_nmos | gt vdd xbt.x7 vss | 2 | 0.13 | 1 | 1 |  |
| xbt.xm8 | sg13_lv_nmos | xbt.x7 p1eb vss vss | 2 | 0.13 | 1 | 1 |  |
| xbt.xm5 | sg13_lv_nmos | xbt.ct p1e xbt.cbn vss | 2 | 0.13 | 1 | 1 |  |
| xbt.xm6 | sg13_lv_pmos | xbt.ct p1e vdd vdd | 2 | 0.13 | 1 | 1 |  |
| xbt.xm4 | sg13_lv_pmos | gt xbt.ct xbt.cbp xbt.cbp | 2 | 0.13 | 1 | 1 |  |
| xbt.xm3 | sg13_lv_nmos | xbt.cbn gt vcmi vss | 2 | 0.13 | 1 | 1 |  |
| xttp | sg13_lv_nmos | tn gt vcmi vss | 24 | 0.13 | 12 | 1 |  |
| xttn | sg13_lv_nmos | tp gt vcmi vss | 24 | 0.13 | 12 | 1 |  |
| xbtd.xcb | cap_cmim | xbtd.cbp xbtd.cbn | 18 | 18 | - | 1 |  |
| xbtd.xm1 | sg13_lv_pmos | xbtd.cbp gtd vdd xbtd.cbp | 2 | 0.13 | 1 | 1 |  |
| xbtd.xm2 | sg13_lv_nmos | xbtd.cbn p1e vss vss | 2 | 0.13 | 1 | 1 |  |
| xbtd.xm7 | sg13_lv_nmos | gtd vdd xbtd.x7 vss | 2 | 0.13 | 1 | 1 |  |
| xbtd.xm8 | sg13_lv_nmos | xbtd.x7 p1e vss vss | 2 | 0.13 | 1 | 1 |  |
| xbtd.xm5 | sg13_lv_nmos | xbtd.ct p1eb xbtd.cbn vss | 2 | 0.13 | 1 | 1 |  |
| xbtd.xm6 | sg13_lv_pmos | xbtd.ct p1eb vdd vdd | 2 | 0.13 | 1 | 1 |  |
| xbtd.xm4 | sg13_lv_pmos | gtd xbtd.ct xbtd.cbp xbtd.cbp | 2 | 0.13 | 1 | 1 |  |
| xbtd.xm3 | sg13_lv_nmos | xbtd.cbn gtd vcmi vss | 2 | 0.13 | 1 | 1 |  |
| xtdp | sg13_lv_nmos | tn gtd tn vss | 12 | 0.13 | 6 | 1 |  |
| xtdn | sg13_lv_nmos | tp gtd tp vss | 12 | 0.13 | 6 | 1 |  |
| xbip.xcb | cap_cmim | xbip.cbp xbip.cbn | 18.88 | 18.88 | - | 1 |  |
| xbip.xm1 | sg13_lv_pmos | xbip.cbp gip vdd xbip.cbp | 2 | 0.13 | 1 | 1 |  |
| xbip.xm2 | sg13_lv_nmos | xbip.cbn p1b vss vss | 2 | 0.13 | 1 | 1 |  |
| xbip.xm7 | sg13_lv_nmos | gip vdd xbip.x7 vss | 2 | 0.13 | 1 | 1 |  |
| xbip.xm8 | sg13_lv_nmos | xbip.x7 p1b vss vss | 2 | 0.13 | 1 | 1 |  |
| xbip.xm5 | sg13_lv_nmos | xbip.ct p1 xbip.cbn vss | 2 | 0.13 | 1 | 1 |  |
| xbip.xm6 | sg13_lv_pmos | xbip.ct p1 vdd vdd | 2 | 0.13 | 1 | 1 |  |
| xbip.xm4 | sg13_lv_pmos | gip xbip.ct xbip.cbp xbip.cbp | 2 | 0.13 | 1 | 1 |  |
| xbip.xm3 | sg13_lv_nmos | xbip.cbn gip vip vss | 2 | 0.13 | 1 | 1 |  |
| xisp | sg13_lv_nmos | vip gip bsp vss | 28 | 0.13 | 14 | 1 |  |
| xifp | sg13_lv_nmos | vip gip bfp vss | 28 | 0.13 | 14 | 1 |  |
| xbin.xcb | cap_cmim | xbin.cbp xbin.cbn | 18.88 | 18.88 | - | 1 |  |
| xbin.xm1 | sg13_lv_pmos | xbin.cbp gin vdd xbin.cbp | 2 | 0.13 | 1 | 1 |  |
| xbin.xm2 | sg13_lv_nmos | xbin.cbn p1b vss vss | 2 | 0.13 | 1 | 1 |  |
| xbin.xm7 | sg13_lv_nmos | gin vdd xbin.x7 vss | 2 | 0.13 | 1 | 1 |  |
| xbin.xm8 | sg13_lv_nmos | xbin.x7 p1b vss vss | 2 | 0.13 | 1 | 1 |  |
| xbin.xm5 | sg13_lv_nmos | xbin.ct p1 xbin.cbn vss | 2 | 0.13 | 1 | 1 |  |
| xbin.xm6 | sg13_lv_pmos | xbin.ct p1 vdd vdd | 2 | 0.13 | 1 | 1 |  |
| xbin.xm4 | sg13_lv_pmos | gin xbin.ct xbin.cbp xbin.cbp | 2 | 0.13 | 1 | 1 |  |
| xbin.xm3 | sg13_lv_nmos | xbin.cbn gin vin vss | 2 | 0.13 | 1 | 1 |  |
| xisn | sg13_lv_nmos | vin gin bsn vss | 28 | 0.13 | 14 | 1 |  |
| xifn | sg13_lv_nmos | vin gin bfn vss | 28 | 0.13 | 14 | 1 |  |
| xbop.xcb | cap_cmim | xbop.cbp xbop.cbn | 18.88 | 18.88 | - | 1 |  |
| xbop.xm1 | sg13_lv_pmos | xbop.cbp gop vdd xbop.cbp | 2 | 0.13 | 1 | 1 |  |
| xbop.xm2 | sg13_lv_nmos | xbop.cbn p2b vss vss | 2 | 0.13 | 1 | 1 |  |
| xbop.xm7 | sg13_lv_nmos | gop vdd xbop.x7 vss | 2 | 0.13 | 1 | 1 |  |
| xbop.xm8 | sg13_lv_nmos | xbop.x7 p2b vss vss | 2 | 0.13 | 1 | 1 |  |
| xbop.xm5 | sg13_lv_nmos | xbop.ct p2 xbop.cbn vss | 2 | 0.13 | 1 | 1 |  |
| xbop.xm6 | sg13_lv_pmos | xbop.ct p2 vdd vdd | 2 | 0.13 | 1 | 1 |  |
| xbop.xm4 | sg13_lv_pmos | gop xbop.ct xbop.cbp xbop.cbp | 2 | 0.13 | 1 | 1 |  |
| xbop.xm3 | sg13_lv_nmos | xbop.cbn gop outp vss | 2 | 0.13 | 1 | 1 |  |
| xofp | sg13_lv_nmos | outp gop bfp vss | 28 | 0.13 | 14 | 1 |  |
| xbon.xcb | cap_cmim | xbon.cbp xbon.cbn | 18.88 | 18.88 | - | 1 |  |
| xbon.xm1 | sg13_lv_pmos | xbon.cbp gon vdd xbon.cbp | 2 | 0.13 | 1 | 1 |  |
| xbon.xm2 | sg13_lv_nmos | xbon.cbn p2b vss vss | 2 | 0.13 | 1 | 1 |  |
| xbon.xm7 | sg13_lv_nmos | gon vdd xbon.x7 vss | 2 | 0.13 | 1 | 1 |  |
| xbon.xm8 | sg13_lv_nmos | xbon.x7 p2b vss vss | 2 | 0.13 | 1 | 1 |  |
| xbon.xm5 | sg13_lv_nmos | xbon.ct p2 xbon.cbn vss | 2 | 0.13 | 1 | 1 |  |
| xbon.xm6 | sg13_lv_pmos | xbon.ct p2 vdd vdd | 2 | 0.13 | 1 | 1 |  |
| xbon.xm4 | sg13_lv_pmos | gon xbon.ct xbon.cbp xbon.cbp | 2 | 0.13 | 1 | 1 |  |
| xbon.xm3 | sg13_lv_nmos | xbon.cbn gon outn vss | 2 | 0.13 | 1 | 1 |  |
| xofn | sg13_lv_nmos | outn gon bfn vss | 28 | 0.13 | 14 | 1 |  |
| xrpp.xn | sg13_lv_nmos | refp sp bsp vss | 28 | 0.13 | 14 | 1 |  |
| xrpp.xp | sg13_lv_pmos | refp spb bsp vdd | 56 | 0.13 | 14 | 1 |  |
| xrmp.xn | sg13_lv_nmos | refn sm bsp vss | 28 | 0.13 | 14 | 1 |  |
| xrmp.xp | sg13_lv_pmos | refn smb bsp vdd | 56 | 0.13 | 14 | 1 |  |
| xrpn.xn | sg13_lv_nmos | refn sp bsn vss | 28 | 0.13 | 14 | 1 |  |
| xrpn.xp | sg13_lv_pmos | refn spb bsn vdd | 56 | 0.13 | 14 | 1 |  |
| xrmn.xn | sg13_lv_nmos | refp sm bsn vss | 28 | 0.13 | 14 | 1 |  |
| xrmn.xp | sg13_lv_pmos | refp smb bsn vdd | 56 | 0.13 | 14 | 1 |  |
| xb0.xcb | cap_cmim | xb0.cbp xb0.cbn | 18.88 | 18.88 | - | 1 |  |
| xb0.xm1 | sg13_lv_pmos | xb0.cbp g0 vdd xb0.cbp | 2 | 0.13 | 1 | 1 |  |
| xb0.xm2 | sg13_lv_nmos | xb0.cbn s0b vss vss | 2 | 0.13 | 1 | 1 |  |
| xb0.xm7 | sg13_lv_nmos | g0 vdd xb0.x7 vss | 2 | 0.13 | 1 | 1 |  |
| xb0.xm8 | sg13_lv_nmos | xb0.x7 s0b vss vss | 2 | 0.13 | 1 | 1 |  |
| xb0.xm5 | sg13_lv_nmos | xb0.ct s0 xb0.cbn vss | 2 | 0.13 | 1 | 1 |  |
| xb0.xm6 | sg13_lv_pmos | xb0.ct s0 vdd vdd | 2 | 0.13 | 1 | 1 |  |
| xb0.xm4 | sg13_lv_pmos | g0 xb0.ct xb0.cbp xb0.cbp | 2 | 0.13 | 1 | 1 |  |
| xb0.xm3 | sg13_lv_nmos | xb0.cbn g0 vcm vss | 2 | 0.13 | 1 | 1 |  |
| xr0p | sg13_lv_nmos | vcm g0 bsp vss | 28 | 0.13 | 14 | 1 |  |
| xr0n | sg13_lv_nmos | vcm g0 bsn vss | 28 | 0.13 | 14 | 1 |  |
| xdrp | cap_cmim | refp vss | 20 | 20 | - | 11 |  |
| xdrn | cap_cmim | refn vss | 20 | 20 | - | 11 |  |
| xdcm | cap_cmim | vcm vss | 20 | 20 | - | 11 |  |
| xdci | cap_cmim | vcmi vss | 20 | 20 | - | 2 |  |
| xdtp | cap_cmim | rthp vss | 20 | 20 | - | 2 |  |
| xdtn | cap_cmim | rthn vss | 20 | 20 | - | 2 |  |

## Specification table

The brief's figure, the limit in force, the figure measured on the schematic and on the laid-out netlists (`CORNER extracted`: the op-amp's rows on the extracted op-amp; `CORNER stage extracted`: the stage's benches on the extracted stage) with the margin to the limit (positive: inside), at every corner of the run; `mcN`: over N Monte Carlo seeds, `stage`: the whole stage with its real switches, `reserve`: the line against the design's reserve for layout parasitics. The extracted column is "-" where the check ran no extracted line.

### Each row's worst line

| row | worst corner | brief | limit | unit | measured | margin | result |
|---|---|---|---|---|---|---|---|
| noise | ff/bcs/125C/1.32V reserve | 0.2 | <=0.19 | mV | 0.1974 | -0.007355 | UNMET |
| dc_gain | ff/bcs/125C/1.08V reserve | 66 | >=75 | dB | 72.36 | -2.639 | UNMET |
| phase_margin | ss/bcs/27C/1.08V reserve | 60 | >=65 | deg | 65.93 | 0.9288 | pass |
| gbw | ss/wcs/125C/1.08V reserve | 150 | >=165 | MHz | 165.9 | 0.885 | pass |
| settling | sf/wcs/125C/1.32V reserve | 0.5 | <=0.4 | LSB | 0.05074 | 0.3493 | pass |
| gain_error | ff/bcs/125C/1.08V reserve | 0.1 | <=0.08 | % | 0.07938 | 0.000625 | pass |
| gain_sigma | tt/typ/27C/1.20V/mc10 stage sigma | - | <=0.05 | % | 0.0291 | 0.0209 | pass |
| psrr_dc | ff/bcs/125C/1.32V extracted | 50 | >=50 | dB | 78.13 | 28.13 | pass |
| psrr_10m | tt/typ/125C/1.08V extracted | 30 | >=30 | dB | 64.08 | 34.08 | pass |
| current | ff/wcs/125C/1.32V reserve | 600 | <=570 | uA | 568.7 | 1.337 | pass |
| comp_offset | tt/typ/27C/1.20V/mc3 stage sigma (2 comparators) extracted | 20 | <=20 | mV | 12.44 | 7.558 | pass |
| slew_rate | ss/typ/125C/1.08V extracted | - | >=70 | V/us | 91.86 | 21.86 | pass |
| output_swing | ff/typ/125C/1.08V extracted | - | >=1 | Vpp | 1.211 | 0.2111 | pass |
| cm_output | ff/bcs/125C/1.32V stage extracted | - | <=25 | mV | 18.7 | 6.303 | pass |
| kickback | tt/typ/27C/1.20V extracted | - | <=0.24 | mV | 0.0085 | 0.2315 | pass |
| sndr | ff/wcs/125C/1.08V extracted | - | >=62 | dB | 76.56 | 14.56 | pass |
| spur | fs/bcs/-40C/1.32V extracted | - | <=-70 | dBFS | -105.3 | 35.27 | pass |

### Every line

| row | corner | brief | limit | unit | schematic | margin | extracted | margin (extracted) | result |
|---|---|---|---|---|---|---|---|---|---|
| noise | ff/bcs/125C/1.08V | 0.2 | <=0.2 | mV | 0.1956 | 0.004364 | 0.1919 | 0.008074 | schematic pass, extracted pass |
| noise | ff/bcs/125C/1.32V | 0.2 | <=0.2 | mV | 0.1974 | 0.002645 | 0.1934 | 0.00659 | schematic pass, extracted pass |
| noise | ff/typ/125C/1.08V | 0.2 | <=0.2 | mV | 0.1883 | 0.01167 | 0.1845 | 0.01548 | schematic pass, extracted pass |
| noise | ss/bcs/27C/1.08V | 0.2 | <=0.2 | mV | 0.1646 | 0.03542 | 0.1622 | 0.03776 | schematic pass, extracted pass |
| noise | ss/typ/-40C/1.08V | 0.2 | <=0.2 | mV | 0.1429 | 0.05707 | 0.1402 | 0.05978 | schematic pass, extracted pass |
| noise | ss/wcs/125C/1.08V | 0.2 | <=0.2 | mV | 0.1744 | 0.02555 | 0.1718 | 0.02821 | schematic pass, extracted pass |
| noise | tt/typ/125C/1.08V | 0.2 | <=0.2 | mV | 0.1834 | 0.01658 | 0.1804 | 0.0196 | schematic pass, extracted pass |
| noise | tt/typ/27C/1.20V | 0.2 | <=0.2 | mV | 0.1615 | 0.03855 | 0.1585 | 0.04151 | schematic pass, extracted pass |
| noise | ff/bcs/125C/1.32V reserve | 0.2 | <=0.19 | mV | 0.1974 | -0.007355 | - | - | schematic UNMET |
| dc_gain | ff/bcs/125C/1.08V | 66 | >=72 | dB | 72.36 | 0.3614 | 72.14 | 0.1373 | schematic pass, extracted pass |
| dc_gain | ff/bcs/125C/1.32V | 66 | >=72 | dB | 75.65 | 3.646 | 75.44 | 3.439 | schematic pass, extracted pass |
| dc_gain | ff/typ/125C/1.08V | 66 | >=72 | dB | 72.46 | 0.4624 | 72.25 | 0.2514 | schematic pass, extracted pass |
| dc_gain | ss/bcs/27C/1.08V | 66 | >=72 | dB | 77.75 | 5.751 | 77.53 | 5.535 | schematic pass, extracted pass |
| dc_gain | ss/typ/-40C/1.08V | 66 | >=72 | dB | 80.14 | 8.14 | 79.94 | 7.944 | schematic pass, extracted pass |
| dc_gain | ss/wcs/125C/1.08V | 66 | >=72 | dB | 74.09 | 2.09 | 73.88 | 1.88 | schematic pass, extracted pass |
| dc_gain | tt/typ/125C/1.08V | 66 | >=72 | dB | 73.35 | 1.346 | 73.13 | 1.129 | schematic pass, extracted pass |
| dc_gain | tt/typ/27C/1.20V | 66 | >=72 | dB | 79.11 | 7.108 | 78.91 | 6.913 | schematic pass, extracted pass |
| dc_gain | ff/bcs/125C/1.08V reserve | 66 | >=75 | dB | 72.36 | -2.639 | - | - | schematic UNMET |
| phase_margin | ff/bcs/125C/1.08V | 60 | >=60 | deg | 71.68 | 11.68 | 67.47 | 7.468 | schematic pass, extracted pass |
| phase_margin | ff/bcs/125C/1.32V | 60 | >=60 | deg | 73.16 | 13.16 | 68.71 | 8.709 | schematic pass, extracted pass |
| phase_margin | ff/typ/125C/1.08V | 60 | >=60 | deg | 75.16 | 15.16 | 70.79 | 10.79 | schematic pass, extracted pass |
| phase_margin | ss/bcs/27C/1.08V | 60 | >=60 | deg | 65.93 | 5.929 | 61.39 | 1.392 | schematic pass, extracted pass |
| phase_margin | ss/typ/-40C/1.08V | 60 | >=60 | deg | 68.54 | 8.538 | 63.87 | 3.868 | schematic pass, extracted pass |
| phase_margin | ss/wcs/125C/1.08V | 60 | >=60 | deg | 74.32 | 14.32 | 69.87 | 9.868 | schematic pass, extracted pass |
| phase_margin | tt/typ/125C/1.08V | 60 | >=60 | deg | 72.63 | 12.63 | 68.27 | 8.266 | schematic pass, extracted pass |
| phase_margin | tt/typ/27C/1.20V | 60 | >=60 | deg | 71.22 | 11.22 | 66.45 | 6.448 | schematic pass, extracted pass |
| phase_margin | ss/bcs/27C/1.08V reserve | 60 | >=65 | deg | 65.93 | 0.9288 | - | - | schematic pass |
| gbw | ff/bcs/125C/1.08V | 150 | >=150 | MHz | 206.1 | 56.05 | 189.1 | 39.07 | schematic pass, extracted pass |
| gbw | ff/bcs/125C/1.32V | 150 | >=150 | MHz | 211.2 | 61.18 | 194.1 | 44.12 | schematic pass, extracted pass |
| gbw | ff/typ/125C/1.08V | 150 | >=150 | MHz | 196.4 | 46.38 | 180.6 | 30.55 | schematic pass, extracted pass |
| gbw | ss/bcs/27C/1.08V | 150 | >=150 | MHz | 232.5 | 82.5 | 211.8 | 61.84 | schematic pass, extracted pass |
| gbw | ss/typ/-40C/1.08V | 150 | >=150 | MHz | 278.6 | 128.6 | 250.7 | 100.7 | schematic pass, extracted pass |
| gbw | ss/wcs/125C/1.08V | 150 | >=150 | MHz | 165.9 | 15.88 | 153.3 | 3.346 | schematic pass, extracted pass |
| gbw | tt/typ/125C/1.08V | 150 | >=150 | MHz | 182.7 | 32.72 | 168.5 | 18.46 | schematic pass, extracted pass |
| gbw | tt/typ/27C/1.20V | 150 | >=150 | MHz | 242.5 | 92.46 | 220.3 | 70.32 | schematic pass, extracted pass |
| gbw | ss/wcs/125C/1.08V reserve | 150 | >=165 | MHz | 165.9 | 0.885 | - | - | schematic pass |
| settling | ff/bcs/125C/1.32V stage | 0.5 | <=0.5 | LSB | 0.001536 | 0.4985 | 0.04147 | 0.4585 | schematic pass, extracted pass |
| settling | ff/wcs/125C/1.32V | 0.5 | <=0.5 | LSB | 0.03789 | 0.4621 | 0.01981 | 0.4802 | schematic pass, extracted pass |
| settling | sf/bcs/-40C/1.32V | 0.5 | <=0.5 | LSB | 0.01249 | 0.4875 | 0.01295 | 0.487 | schematic pass, extracted pass |
| settling | sf/wcs/125C/1.32V | 0.5 | <=0.5 | LSB | 0.05074 | 0.4493 | 0.02801 | 0.472 | schematic pass, extracted pass |
| settling | sf/wcs/125C/1.32V stage | 0.5 | <=0.5 | LSB | 0.03789 | 0.4621 | 0.01382 | 0.4862 | schematic pass, extracted pass |
| settling | ss/bcs/-40C/1.08V stage | 0.5 | <=0.5 | LSB | 0.003584 | 0.4964 | 0.00768 | 0.4923 | schematic pass, extracted pass |
| settling | ss/typ/125C/1.08V | 0.5 | <=0.5 | LSB | 0.02028 | 0.4797 | 0.02463 | 0.4754 | schematic pass, extracted pass |
| settling | tt/typ/27C/1.20V | 0.5 | <=0.5 | LSB | 0.01121 | 0.4888 | 0.01311 | 0.4869 | schematic pass, extracted pass |
| settling | tt/typ/27C/1.20V stage | 0.5 | <=0.5 | LSB | 0.003072 | 0.4969 | 0.006656 | 0.4933 | schematic pass, extracted pass |
| settling | tt/typ/27C/1.20V/mc3 stage worst (seed 3) | 0.5 | <=0.5 | LSB | - | - | 0.01434 | 0.4857 | extracted pass |
| settling | tt/typ/27C/1.20V/mc10 stage worst (seed 8) | 0.5 | <=0.5 | LSB | 0.004608 | 0.4954 | - | - | schematic pass |
| settling | sf/wcs/125C/1.32V reserve | 0.5 | <=0.4 | LSB | 0.05074 | 0.3493 | - | - | schematic pass |
| gain_error | ff/bcs/125C/1.08V | 0.1 | <=0.1 | % | 0.07938 | 0.02062 | 0.08187 | 0.01813 | schematic pass, extracted pass |
| gain_error | ff/bcs/125C/1.32V stage | 0.1 | <=0.1 | % | 0.0675 | 0.0325 | 0.07187 | 0.02813 | schematic pass, extracted pass |
| gain_error | sf/wcs/125C/1.32V stage | 0.1 | <=0.1 | % | 0.05 | 0.05 | 0.055 | 0.045 | schematic pass, extracted pass |
| gain_error | ss/bcs/-40C/1.08V stage | 0.1 | <=0.1 | % | 0.03812 | 0.06188 | 0.045 | 0.055 | schematic pass, extracted pass |
| gain_error | tt/typ/27C/1.20V | 0.1 | <=0.1 | % | 0.03688 | 0.06312 | 0.03844 | 0.06156 | schematic pass, extracted pass |
| gain_error | tt/typ/27C/1.20V stage | 0.1 | <=0.1 | % | 0.04063 | 0.05937 | 0.04625 | 0.05375 | schematic pass, extracted pass |
| gain_error | tt/typ/27C/1.20V/mc3 stage \|mean\| | 0.1 | <=0.1 | % | - | - | 0.04417 | 0.05583 | extracted pass |
| gain_error | tt/typ/27C/1.20V/mc8 \|mean\| | 0.1 | <=0.1 | % | 0.01355 | 0.08645 | - | - | schematic pass |
| gain_error | tt/typ/27C/1.20V/mc10 stage \|mean\| | 0.1 | <=0.1 | % | 0.03309 | 0.06691 | - | - | schematic pass |
| gain_error | ff/bcs/125C/1.08V reserve | 0.1 | <=0.08 | % | 0.07938 | 0.000625 | - | - | schematic pass |
| gain_sigma | tt/typ/27C/1.20V/mc3 stage sigma | - | <=0.05 | % | - | - | 0.006792 | 0.04321 | extracted pass |
| gain_sigma | tt/typ/27C/1.20V/mc8 sigma | - | <=0.05 | % | 0.02739 | 0.02261 | - | - | schematic pass |
| gain_sigma | tt/typ/27C/1.20V/mc10 stage sigma | - | <=0.05 | % | 0.0291 | 0.0209 | - | - | schematic pass |
| psrr_dc | ff/bcs/125C/1.08V | 50 | >=50 | dB | 240.9 | 190.9 | 78.59 | 28.59 | schematic pass, extracted pass |
| psrr_dc | ff/bcs/125C/1.32V | 50 | >=50 | dB | 241 | 191 | 78.13 | 28.13 | schematic pass, extracted pass |
| psrr_dc | ff/typ/125C/1.08V | 50 | >=50 | dB | 192.1 | 142.1 | 80 | 30 | schematic pass, extracted pass |
| psrr_dc | ss/bcs/27C/1.08V | 50 | >=50 | dB | 231.3 | 181.3 | 78.58 | 28.58 | schematic pass, extracted pass |
| psrr_dc | ss/typ/-40C/1.08V | 50 | >=50 | dB | 200.6 | 150.6 | 79.9 | 29.9 | schematic pass, extracted pass |
| psrr_dc | ss/wcs/125C/1.08V | 50 | >=50 | dB | 193.5 | 143.5 | 80.85 | 30.85 | schematic pass, extracted pass |
| psrr_dc | tt/typ/125C/1.08V | 50 | >=50 | dB | 222.2 | 172.2 | 79.63 | 29.63 | schematic pass, extracted pass |
| psrr_dc | tt/typ/27C/1.20V | 50 | >=50 | dB | 229.5 | 179.5 | 80.06 | 30.06 | schematic pass, extracted pass |
| psrr_dc | tt/typ/27C/1.20V/mc10 worst (seed 30) | 50 | >=50 | dB | 94.41 | 44.41 | - | - | schematic pass |
| psrr_10m | ff/bcs/125C/1.08V | 30 | >=30 | dB | 244.7 | 214.7 | 64.09 | 34.09 | schematic pass, extracted pass |
| psrr_10m | ff/bcs/125C/1.32V | 30 | >=30 | dB | 248.6 | 218.6 | 64.17 | 34.17 | schematic pass, extracted pass |
| psrr_10m | ff/typ/125C/1.08V | 30 | >=30 | dB | 185.2 | 155.2 | 64.32 | 34.32 | schematic pass, extracted pass |
| psrr_10m | ss/bcs/27C/1.08V | 30 | >=30 | dB | 237.4 | 207.4 | 65.71 | 35.71 | schematic pass, extracted pass |
| psrr_10m | ss/typ/-40C/1.08V | 30 | >=30 | dB | 182.4 | 152.4 | 67.32 | 37.32 | schematic pass, extracted pass |
| psrr_10m | ss/wcs/125C/1.08V | 30 | >=30 | dB | 185.3 | 155.3 | 64.11 | 34.11 | schematic pass, extracted pass |
| psrr_10m | tt/typ/125C/1.08V | 30 | >=30 | dB | 225.9 | 195.9 | 64.08 | 34.08 | schematic pass, extracted pass |
| psrr_10m | tt/typ/27C/1.20V | 30 | >=30 | dB | 236.1 | 206.1 | 66.18 | 36.18 | schematic pass, extracted pass |
| psrr_10m | tt/typ/27C/1.20V/mc10 worst (seed 30) | 30 | >=30 | dB | 68.68 | 38.68 | - | - | schematic pass |
| current | ff/wcs/125C/1.32V | 600 | <=600 | uA | 568.7 | 31.34 | 565.1 | 34.86 | schematic pass, extracted pass |
| current | sf/bcs/-40C/1.32V | 600 | <=600 | uA | 495.3 | 104.7 | 484.2 | 115.8 | schematic pass, extracted pass |
| current | sf/wcs/125C/1.32V | 600 | <=600 | uA | 543.8 | 56.25 | 538.5 | 61.53 | schematic pass, extracted pass |
| current | ss/typ/125C/1.08V | 600 | <=600 | uA | 512 | 88.02 | 504.8 | 95.24 | schematic pass, extracted pass |
| current | tt/typ/27C/1.20V | 600 | <=600 | uA | 512.8 | 87.18 | 503.6 | 96.35 | schematic pass, extracted pass |
| current | ff/wcs/125C/1.32V reserve | 600 | <=570 | uA | 568.7 | 1.337 | - | - | schematic pass |
| comp_offset | ff/bcs/125C/1.32V | 20 | <=20 | mV | 3.112 | 16.89 | - | - | schematic pass |
| comp_offset | ss/wcs/-40C/1.08V | 20 | <=20 | mV | 0.673 | 19.33 | - | - | schematic pass |
| comp_offset | tt/typ/27C/1.20V | 20 | <=20 | mV | 0.22 | 19.78 | - | - | schematic pass |
| comp_offset | tt/typ/27C/1.20V stage | 20 | <=20 | mV | 7.5 | 12.5 | 7.5 | 12.5 | schematic pass, extracted pass |
| comp_offset | tt/typ/27C/1.20V/mc3 stage sigma (2 comparators) | 20 | <=20 | mV | - | - | 12.44 | 7.558 | extracted pass |
| comp_offset | tt/typ/27C/1.20V/mc3 stage largest \|offset\| | 20 | <=125 | mV | - | - | 25.5 | 99.5 | extracted pass |
| comp_offset | tt/typ/27C/1.20V/mc10 sigma (2 comparators) | 20 | <=20 | mV | 9.247 | 10.75 | - | - | schematic pass |
| comp_offset | tt/typ/27C/1.20V/mc10 largest \|offset\| | 20 | <=125 | mV | 30.16 | 94.84 | - | - | schematic pass |
| slew_rate | ff/wcs/125C/1.32V | - | >=70 | V/us | 124.7 | 54.74 | 108.3 | 38.25 | schematic pass, extracted pass |
| slew_rate | sf/bcs/-40C/1.32V | - | >=70 | V/us | 128 | 57.96 | 110.8 | 40.8 | schematic pass, extracted pass |
| slew_rate | sf/wcs/125C/1.32V | - | >=70 | V/us | 117.3 | 47.3 | 101.4 | 31.42 | schematic pass, extracted pass |
| slew_rate | ss/typ/125C/1.08V | - | >=70 | V/us | 105.6 | 35.62 | 91.86 | 21.86 | schematic pass, extracted pass |
| slew_rate | tt/typ/27C/1.20V | - | >=70 | V/us | 123.2 | 53.19 | 106 | 36.01 | schematic pass, extracted pass |
| output_swing | ff/bcs/125C/1.08V | - | >=1 | Vpp | 1.235 | 0.235 | 1.235 | 0.235 | schematic pass, extracted pass |
| output_swing | ff/bcs/125C/1.32V | - | >=1 | Vpp | 1.603 | 0.6031 | 1.499 | 0.4992 | schematic pass, extracted pass |
| output_swing | ff/typ/125C/1.08V | - | >=1 | Vpp | 1.231 | 0.231 | 1.211 | 0.2111 | schematic pass, extracted pass |
| output_swing | ss/bcs/27C/1.08V | - | >=1 | Vpp | 1.539 | 0.5395 | 1.527 | 0.5275 | schematic pass, extracted pass |
| output_swing | ss/typ/-40C/1.08V | - | >=1 | Vpp | 1.648 | 0.6475 | 1.592 | 0.5916 | schematic pass, extracted pass |
| output_swing | ss/wcs/125C/1.08V | - | >=1 | Vpp | 1.315 | 0.3153 | 1.335 | 0.3353 | schematic pass, extracted pass |
| output_swing | tt/typ/125C/1.08V | - | >=1 | Vpp | 1.283 | 0.2833 | 1.283 | 0.2833 | schematic pass, extracted pass |
| output_swing | tt/typ/27C/1.20V | - | >=1 | Vpp | 1.799 | 0.7994 | 1.799 | 0.7994 | schematic pass, extracted pass |
| cm_output | ff/bcs/125C/1.32V stage | - | <=25 | mV | 15.35 | 9.649 | 18.7 | 6.303 | schematic pass, extracted pass |
| cm_output | ff/wcs/125C/1.32V | - | <=25 | mV | 13.75 | 11.25 | 16.37 | 8.628 | schematic pass, extracted pass |
| cm_output | sf/bcs/-40C/1.32V | - | <=25 | mV | 11.92 | 13.08 | 13.93 | 11.07 | schematic pass, extracted pass |
| cm_output | sf/wcs/125C/1.32V | - | <=25 | mV | 10.71 | 14.29 | 13.44 | 11.56 | schematic pass, extracted pass |
| cm_output | sf/wcs/125C/1.32V stage | - | <=25 | mV | 13.71 | 11.29 | 15.39 | 9.605 | schematic pass, extracted pass |
| cm_output | ss/bcs/-40C/1.08V stage | - | <=25 | mV | 18.6 | 6.396 | 12.87 | 12.13 | schematic pass, extracted pass |
| cm_output | ss/typ/125C/1.08V | - | <=25 | mV | 11.33 | 13.67 | 13.6 | 11.4 | schematic pass, extracted pass |
| cm_output | tt/typ/27C/1.20V | - | <=25 | mV | 7.387 | 17.61 | 9.287 | 15.71 | schematic pass, extracted pass |
| cm_output | tt/typ/27C/1.20V stage | - | <=25 | mV | 10.96 | 14.04 | 11.8 | 13.2 | schematic pass, extracted pass |
| kickback | ff/bcs/-40C/1.08V | - | <=0.24 | mV | 0.0005 | 0.2395 | 0.0005 | 0.2395 | schematic pass, extracted pass |
| kickback | ss/wcs/125C/1.32V | - | <=0.24 | mV | 0.0005 | 0.2395 | - | - | schematic pass |
| kickback | tt/typ/27C/1.20V | - | <=0.24 | mV | 0 | 0.24 | 0.0085 | 0.2315 | schematic pass, extracted pass |
| sndr | ff/wcs/125C/1.08V | - | >=62 | dB | 76.81 | 14.81 | 76.56 | 14.56 | schematic pass, extracted pass |
| sndr | ss/bcs/-40C/1.32V | - | >=62 | dB | 87.4 | 25.4 | - | - | schematic pass |
| sndr | tt/typ/27C/1.20V | - | >=62 | dB | 83.5 | 21.5 | 82.51 | 20.51 | schematic pass, extracted pass |
| spur | fs/bcs/-40C/1.32V | - | <=-70 | dBFS | -145.3 | 75.35 | -105.3 | 35.27 | schematic pass, extracted pass |
| spur | sf/wcs/125C/1.08V | - | <=-70 | dBFS | -136.8 | 66.82 | - | - | schematic pass |
| spur | tt/typ/27C/1.20V | - | <=-70 | dBFS | -136.1 | 66.11 | -110.2 | 40.2 | schematic pass, extracted pass |
| spur | tt/typ/27C/1.20V/mc4 worst (seed 1) | - | <=-70 | dBFS | -111.5 | 41.49 | - | - | schematic pass |

### Figures beside the table

From the typical corner tt/typ/27C/1.20V (the check's FFT bench for power and SNDR, its noise row for SNR; the converter projection is the check's own):

| figure | what | value | unit |
|---|---|---|---|
| sfdr | SFDR of the stage (coherent FFT, noise-free transient) | 85.55 | dB |
| sndr | SNDR of the stage (same record) | 83.5 | dB |
| kick_input | disturbance the comparators leave on the input node | 7.087 | mV |
| current | op-amp supply current under full-scale transitions | 512.8 | uA |
| power | stage power (op-amp, CMFB, bias, comparators, logic, bootstraps) | 0.587 | mW |
| pfs | P/fs of the stage | 29.35 | pJ |
| pfsmin | (P/fs)min = 4kT SNR, SNR from the noise row | 0.07945 | pJ |
| snr | SNR of the noise row (thermal noise against a full-scale sine) | 66.81 | dB |
| ratio | P/fs over (P/fs)min | 369.4 | x |
| sndr_conv | projected converter SNDR (stage distortion, thermal noise, N-bit quantization) | 60.71 | dB |
| enob | projected converter ENOB | 9.793 | bit |
| ptot | projected converter power (back end backend_power_factor x the stage) | 1.291 | mW |
| fom | projected converter FOM = P/(fs 2^ENOB) | 72.8 | fJ |

## Monte Carlo

![mc_gain](adc10b20m/mc_gain.png)

Histogram of the stage gain error (whole stage, sgain bench) over the check's seeds (10 values, signed). Check: gain_error tt/typ/27C/1.20V/mc3 stage \|mean\| extracted: 0.04417 %; gain_error tt/typ/27C/1.20V/mc10 stage \|mean\|: 0.03309 %; gain_sigma tt/typ/27C/1.20V/mc3 stage sigma extracted: 0.006792 %; gain_sigma tt/typ/27C/1.20V/mc10 stage sigma: 0.0291 %.

![mc_gain_opamp](adc10b20m/mc_gain_opamp.png)

Histogram of the gain error of the op-amp's flip-around cycle (flip bench) over the check's seeds (8 values, signed). Check: gain_error tt/typ/27C/1.20V/mc8 \|mean\|: 0.01355 %; gain_sigma tt/typ/27C/1.20V/mc8 sigma: 0.02739 %.

![mc_offset](adc10b20m/mc_offset.png)

Histogram of the comparator offset (both comparators, compoff bench) over the check's seeds (20 values, signed). Check: comp_offset tt/typ/27C/1.20V/mc3 stage sigma (2 comparators) extracted: 12.44 mV; comp_offset tt/typ/27C/1.20V/mc3 stage largest \|offset\| extracted: 25.5 mV; comp_offset tt/typ/27C/1.20V/mc10 sigma (2 comparators): 9.247 mV; comp_offset tt/typ/27C/1.20V/mc10 largest \|offset\|: 30.16 mV.

## Loop gain, settling, spectra, residue

![bode](adc10b20m/bode.png)

Loop gain of the MDAC loop at tt/typ/27C/1.20V (schematic and extracted op-amp); the AC bench run again with wrdata. Check figures at this corner: DC gain 79.11 dB, GBW 242.5 MHz, phase margin 71.22 deg.

![settle](adc10b20m/settle.png)

Settling of the op-amp in the MDAC loop at tt/typ/27C/1.20V: the last of five full-scale transitions (the settle bench run again with wrdata); the dotted line is the end of the amplify phase (24 ns), where the bench reads the output against its value one period later. Check: settling 0.01121 LSB, slew rate 123.2 V/us.

![fft](adc10b20m/fft.png)

Spectrum of the stage's record at tt/typ/27C/1.20V as the check measured it (its own fft run, `runs/tt_typ_27C_1.20V/fft`): the input reconstructed as (residue + d Vref)/2. Check: SNDR 83.5 dB, SFDR 85.55 dB.

![spur](adc10b20m/spur.png)

Spectrum of the supply-spur record (the check's own spur runs: nominal devices and the worst Monte Carlo seed); the chain's spur aliases onto the marked bin. Check: fs/bcs/-40C/1.32V: -145.3 dBFS; sf/wcs/125C/1.08V: -136.8 dBFS; tt/typ/27C/1.20V: -136.1 dBFS; fs/bcs/-40C/1.32V extracted: -105.3 dBFS; tt/typ/27C/1.20V extracted: -110.2 dBFS; tt/typ/27C/1.20V/mc4 worst (seed 1): -111.5 dBFS.

![residue](adc10b20m/residue.png)

Residue against input at tt/typ/27C/1.20V: 24 inputs across the full scale, one per period in a rising staircase (the stage's residue bench, run for the datasheet), each with its decision, and the 32 samples of the check's own FFT record (open circles, inputs up to 0.5 dB below full scale), over the ideal 1.5-bit transfer (below: the residue's difference from it, input-referred: residue/2 in LSB of VFS/2^N; the FFT record's inputs are the sine's values at the nominal sampling instants, so its differences also follow the input's slope, which the FFT sees as a phase, not as error); the decision thresholds at +-Vref/4 and as measured by the comparator offset bench (offsets 0.22 and 0.22 mV).

## Layout and sign-off (op-amp)

![layout](adc10b20m/layout.png)

The op-amp `opamp` as signed off (`build/signoff/adc10b20m/layout/opamp.gds`, KLayout render with the kit's layer properties): 120.80 x 334.63 um, **40423 um²**; 36 sg13_lv_nmos, 25 sg13_lv_pmos, 2 rppd, 10 cap_cmim; 88 MOS units and 50 dummies; the whole stage around it is the next section.

| check | verdict | counts |
|---|---|---|
| kit DRC, full deck (main + maximal + antenna), no density | clean | 0 markers over 893 rules checked; per rule: none |
| Magic drc(full), second opinion | 40 markers | MIM.e: 40 |
| where Magic disagrees: MIM.e | kit 0, Magic 40 | Magic's MIM.e (TopMetal1 not reached from the cap's Vmim through TopMetal1, grown 0.6 um, against MIM) does not see a cap_cmim's own top plate as related once the cell is read back from GDS and flattened: it marks the outline of every cap (4 edges each). The kit deck's MIM.e (TopMetal1 separation to MIM, 0.6 um) reports nothing; other nets' TopMetal1 is kept over 0.6 um from every MIM (signoff-notes item 4). Magic's own database, flattened before GDS, shows none. |
| kit LVS against the CDL of opamp.sp | match | devices: 10 cap_cmim, 2 rppd, 36 sg13_lv_nmos, 25 sg13_lv_pmos; unmatched nets 0, devices 0, pins 0 |
| rppd in the extracted netlist | 2 | schematic 2 |
| guard rings | pass | 9 rings |
| supply shield | pass | 15 pieces |
| verdict | **PASS** |  |

## Layout and sign-off (the whole stage)

![stage layout](adc10b20m/stage_layout.png)

The stage `stage` as signed off (`build/signoff/adc10b20m/stage/layout/stage.gds`, KLayout render with the kit's layer properties): 493.9 x 1034.1 um, **510690 um²**; 27 cap_cmim, 2 dantenna, 2 rppd, 117 sg13_lv_nmos, 78 sg13_lv_pmos as the kit's LVS extracts them (unit capacitors and multi-finger devices counted once each). The op-amp of the section above sits at the top, the capacitor array under it, the switches, the two comparators and the decision logic at the bottom inside the sub-ADC's own rings.

| check | verdict | counts |
|---|---|---|
| kit DRC, full deck (main + maximal + antenna), no density | clean | 0 markers over 893 rules checked; per rule: none |
| Magic drc(full), second opinion | 368 markers | MIM.e: 368 |
| where Magic disagrees: MIM.e | kit 0, Magic 368 | Magic's MIM.e (TopMetal1 not reached from the cap's Vmim through TopMetal1, grown 0.6 um, against MIM) does not see a cap_cmim's own top plate as related once the cell is read back from GDS and flattened: it marks the outline of every cap (4 edges each). The kit deck's MIM.e (TopMetal1 separation to MIM, 0.6 um) reports nothing; other nets' TopMetal1 is kept over 0.6 um from every MIM (signoff-notes item 4). Magic's own database, flattened before GDS, shows none. |
| kit LVS against the CDL of stage.sp (with mdac.sp, opamp.sp) | match | devices: 27 cap_cmim, 2 dantenna, 2 rppd, 117 sg13_lv_nmos, 78 sg13_lv_pmos; unmatched nets 0, devices 0, pins 0 |
| rppd in the extracted netlist | 2 | schematic 2 |
| pins of the extracted stage against the schematic's | pass | 26 pins in the layout, 26 in the schematic |
| guard rings (closed, contacts, Metal1, well; every MOS in one) | pass | 35 rings |
| the sub-ADC's own rings between it and the analog core | pass | nband and p |
| supply shield (present, on vss, guarding) | pass | 122 pieces |
| the capacitor array's dummy ring | pass | 36 units: 16 active, 20 dummies |
| each cell alone (sw, topsw, cmph, cmpl, logic, decap): kit DRC, LVS, rings | pass | DRC markers 0/0/0/0/0/0, LVS match/match/match/match/match/match |
| the comparators' balance, each cell extracted alone | pass | cmph: xa/xb 0.0 %, oa/ob 2.5 %, tail kick 0.89 mV; cmpl: xa/xb 0.0 %, oa/ob 2.5 %, tail kick 0.89 mV |
| verdict | **PASS** |  |

The floor plan's cells (rows from the bottom, `blocks/stage/layout.tcl`):

| cell | row | orientation | lower-left (um) | size (um) |
|---|---|---|---|---|
| opamp | 4 | N | -58.8, 678.7 | 118.9 x 336.6 |
| caparray | 2 | FN | -54.9, 438.8 | 109.8 x 113.3 |
| sw | 1 | N | -67.6, 190.8 | 140.1 x 212.1 |
| topsw | 3 | N | -37.2, 562.3 | 75.5 x 96.4 |
| logic | 0 | N | -217.4, 16.4 | 69.5 x 45.9 |
| cmpl | 0 | N | -127.6, 16.4 | 54.9 x 82.1 |
| cmph | 0 | N | -52.4, 16.4 | 55.0 x 82.1 |
| decap | 0 | N | 16.7, 10.3 | 206.8 x 144.7 |

Extracted by klayout-pex (2.5D, mode CC, the MIM kept as cap_cmim) into `build/extracted/adc10b20m`: 1386 MOS fingers merged into 316 devices, 1331 parasitic capacitors. The specification table's `stage extracted` lines are the stage's benches on that netlist.

## Power and figure of merit

The stage draws 0.587 mW at tt/typ/27C/1.20V: P/fs = 29.35 pJ against (P/fs)min = 4kT·SNR = 0.07945 pJ (the paper's eq. (7), SNR 66.81 dB from the noise row): 369.4 times the bound, where the paper places op-amp based designs at about 300 times (sec. 4). The converter it projects: SNDR 60.71 dB, ENOB 9.793, 1.291 mW, FOM 72.8 fJ/conversion-step.

![fom](adc10b20m/fom.png)

P/fs against SNDR (the paper's Fig. 1(a) axes): the converter this stage projects (red), the pipelined ADCs whose power, rate and SNDR (or ENOB, or SNR for [17]) the paper states (blue), the FOM lines and the bounds the paper draws.

Published pipelined ADCs, only as B. Murmann, "Trends in Low-Power, Digitally Assisted A/D Conversion" (invited paper, manuscript received March 4, 2010; `shared/refs/001_721077ae6924cfe4.txt`) states them:

| ADC | where in the paper | fs | power | SNDR | P/fs | FOM | as the paper states it |
|---|---|---|---|---|---|---|---|
| Hu, Dolev, Murmann [16] | sec. 2.1 (FOM, 50 MS/s) and ref. [16] (title) | 50 MS/s | 1.44 mW | 58.35 dB (ENOB 9.4) | 28.8 pJ | 119 fJ/step | "A 9.4-bit, 50-MS/s, 1.44-mW pipelined ADC ..." (ref. [16]); "pipeline ADC with Cin = 90 fF and FOM = 119 fJ/conversion-step" (sec. 2.1) |
| Ahmed, Mulder, Johns [38] | sec. 4 (op-amp-less pipelined ADCs) and ref. [38] (title) | 50 MS/s | 9.9 mW | 58 dB | 198 pJ | 305.1 fJ/step (from the stated SNDR) | "A 50 MS/s 9.9 mW pipelined ADC with 58 dB SNDR in 0.18 um CMOS ..." |
| Boulemnakher et al. [28] | sec. 3.2 and ref. [28] (title) | 100 MS/s | 4.5 mW | not stated | 45 pJ | - | "A 1.2 V 4.5 mW 10 b 100 MS/s pipeline ADC in a 65 nm CMOS"; the paper states no SNDR |
| Devarajan et al. [17] | sec. 3 (standalone parts) and ref. [17] (title) | 125 MS/s | 385 mW | not stated (SNR 78.7 dB) | 3080 pJ | - | "A 16 b 125 MS/s 385 mW 78.7 dB SNR CMOS pipeline ADC"; SNR only, plotted as SNDR as the paper's Fig. 4 takes SNR = SNDR |
| Nakamura et al. [29] | sec. 3.3 and ref. [29] (title) | 40 MS/s | 85 mW | not stated | 2125 pJ | - | "An 85 mW, 10 b, 40 Msample/s CMOS parallel-pipelined ADC"; the paper states no SNDR |
| **this design** (projected converter) | this check | 20 MS/s | 1.291 mW | 60.71 dB | 64.57 pJ | 72.8 fJ/step | the figures table above |

The paper's survey statements drawn on the plot:
- FOM lines 10 and 100 fJ/conversion-step: sec. 2.1, Fig. 1(a): designs with SNDR < 60 dB lie "within or near the range of 10-100 fJ/conversion-step".
- (P/fs)min = 4kT SNR: sec. 3.1, eq. (7).
- 300 x (P/fs)min: sec. 4: "the horizontal asymptote of Fig. 4, located at approximately 300 times the minimum possible P/fs"; 200...400 for op-amp based circuits.
