# Datasheet: adc10b20m, first stage of a pipelined ADC on IHP SG13G2

Written by `prawn datasheet` from one run of the checker: `check.json` of a short-form check (16 nominal corners, Monte Carlo 10 seeds for the op-amp's benches and 10 for the stage's; 298 s), the op-amp's sign-off, and the design folder that check measured. Every figure is the one that check measured: `prawn datasheet` reads its tables back and compares them with `check.json` before it writes this file (41 s to write).

Check: `build/check/adc10b20m/check.json`; sign-off: `build/signoff/adc10b20m`; written 2026-12-17 01:55 UTC at commit a5ad9fc.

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

193 figures: 187 pass, 6 fail that `spec/unmet.md` names (UNMET), 0 fail that it does not name (FAIL).

## Topology

A flip-around 1.5-bit MDAC (Cs = Cf per side, bottom-plate sampling with bootstrapped switches, references through transmission gates), two StrongARM comparators at ±Vref/4 and the 1.5-bit decision logic, around a fully differential two-stage Miller op-amp: NMOS input pair with NMOS cascodes and long PMOS loads, a PMOS common-source second stage with cascoded NMOS loads, Miller capacitors with `rppd` nulling resistors, two switched-capacitor CMFBs. Kit devices only: `sg13_lv_nmos`, `sg13_lv_pmos`, `cap_cmim`, `rppd`.

- `.subckt opamp vdd vss inp inn outp outn vcm vcmi ibias p1 p1b p2 p2b cm1 cm2`
- `.subckt stage vdd vss vip vin cip cin refp refn vcm vcmi rthp rthn ibias p1 p1b p1e p1eb pc p2 p2b outp outn dh dl cm1 cm2`

## Devices

Design folder: `build/design/adc10b20m`; the extracted op-amp: `build/extracted/adc10b20m`.

Sizes as the design folder holds them (`opamp.sp`, `mdac.sp`, `stage.sp`), every parameter of each `.param` block:

| block | parameters |
|---|---|
| MDAC capacitors (mdac.sp) | cs_s=20.35, cf_s=20.35, cl_s=20.35, cs=6.247e-13, cf=6.247e-13, cx=2e-14 |
| subckt opamp | w_in=80.00u, ng_in=40, l_in=0.50u, w_nc=108.00u, ng_nc=54, l_nc=0.70u, w_ld=100.00u, ng_ld=50, l_ld=2.00u, w_t=200.00u, ng_t=100, l_t=2.00u, w_out=132.00u, ng_out=66, l_out=0.30u, w_o2=132.00u, ng_o2=66, l_o2=0.50u, w_oc=104.00u, ng_oc=52, l_oc=0.30u, w_b0=14.00u, ng_b0=7, l_b0=2.00u, w_bh=6.00u, ng_bh=3, l_bh=2.00u, w_b1c=4.00u, ng_b1c=2, l_b1c=0.50u, w_b3c=6.00u, ng_b3c=3, l_b3c=0.70u, w_b9=4.00u, ng_b9=2, l_b9=0.50u, w_b2=6.00u, ng_b2=3, l_b2=2.00u, w_b4=4.00u, ng_b4=2, l_b4=0.30u, w_b11=4.00u, ng_b11=2, l_b11=0.50u, w_b11c=4.00u, ng_b11c=2, l_b11c=0.30u, w_b13=0.31u, ng_b13=1, l_b13=1.00u, w_b8=0.68u, ng_b8=1, l_b8=1.00u, ccm2_s=14.88, csm2_s=14.09, ccm1_s=8.89, csm1_s=14.09, w_cms=3.50u, w_cmsp=7.00u, cc_s=24.69, rz_w=1.00u, rz_l=5.57u |
| subckt stage | cdu_s=20.00, m_dd=11, m_dt=2, w_si=28.00u, ng_si=14, w_sip=56.00u, ng_sip=14, w_st=48.00u, ng_st=24, cbs_s=15.81, cbf_s=15.81, cbt_s=20.30, w_b=2.00u, w_ci=4.00u, ng_ci=2, l_ci=0.50u, w_ct=8.00u, ng_ct=4, w_cn=2.00u, w_cp=2.00u, w_cr=1.00u |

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
| xb11c | sg13_lv_nmos | vbn2 vbn3 s11 vss | 4 | 0.3 | 2 | 1 |  |
| xb11 | sg13_lv_nmos | s11 vbn2 vss vss | 4 | 0.5 | 2 | 1 |  |
| xt | sg13_lv_nmos | tail ibias vss vss | 200 | 2 | 100 | 1 |  |
| x1a | sg13_lv_nmos | d1a inp tail vss | 80 | 0.5 | 40 | 1 |  |
| x1b | sg13_lv_nmos | d1b inn tail vss | 80 | 0.5 | 40 | 1 |  |
| x3a | sg13_lv_nmos | o1a vbnc d1a vss | 108 | 0.7 | 54 | 1 |  |
| x3b | sg13_lv_nmos | o1b vbnc d1b vss | 108 | 0.7 | 54 | 1 |  |
| x7a | sg13_lv_pmos | o1a cm1 vdd vdd | 100 | 2 | 50 | 1 |  |
| x7b | sg13_lv_pmos | o1b cm1 vdd vdd | 100 | 2 | 50 | 1 |  |
| x9a | sg13_lv_pmos | outp o1a vdd vdd | 132 | 0.3 | 66 | 1 |  |
| x9b | sg13_lv_pmos | outn o1b vdd vdd | 132 | 0.3 | 66 | 1 |  |
| x13a | sg13_lv_nmos | outp vbn3 s13a vss | 104 | 0.3 | 52 | 1 |  |
| x13b | sg13_lv_nmos | outn vbn3 s13b vss | 104 | 0.3 | 52 | 1 |  |
| x11a | sg13_lv_nmos | s13a cm2 vss vss | 132 | 0.5 | 66 | 1 |  |
| x11b | sg13_lv_nmos | s13b cm2 vss vss | 132 | 0.5 | 66 | 1 |  |
| xrza | rppd | o1a za vss | 1 | 5.57 | - | 1 |  |
| xrzb | rppd | o1b zb vss | 1 | 5.57 | - | 1 |  |
| xcca | cap_cmim | za outp | 24.69 | 24.69 | - | 1 |  |
| xccb | cap_cmim | zb outn | 24.69 | 24.69 | - | 1 |  |
| xcm1.xcca | cap_cmim | o1a cm1 | 8.89 | 8.89 | - | 1 |  |
| xcm1.xccb | cap_cmim | o1b cm1 | 8.89 | 8.89 | - | 1 |  |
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

#### Stage around the op-amp (subckt `stage` without its op-amp instance `xoa`: 151 kit devices)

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
| xcsp | cap_cmim | tn bsp | 20.35 | 20.35 | - | 1 |  |
| xcfp | cap_cmim | tn bfp | 20.35 | 20.35 | - | 1 |  |
| xcsn | cap_cmim | tp bsn | 20.35 | 20.35 | - | 1 |  |
| xcfn | cap_cmim | tp bfn | 20.35 | 20.35 | - | 1 |  |
| xbt.xcb | cap_cmim | xbt.cbp xbt.cbn | 20.3 | 20.3 | - | 1 |  |
| xbt.xm1 | sg13_lv_pmos | xbt.cbp gt vdd xbt.cbp | 2 | 0.13 | 1 | 1 |  |
| xbt.xm2 | sg13_lv_nmos | xbt.cbn p1eb vss vss | 2 | 0.13 | 1 | 1 |  |
| xbt.xm7 | sg13_lv_nmos | gt vdd xbt.x7 vss | 2 | 0.13 | 1 | 1 |  |
| xbt.xm8 | sg13_lv_nmos | xbt.x7 p1eb vss vss | 2 | 0.13 | 1 | 1 |  |
| xbt.xm5 | sg13_lv_nmos | xbt.ct p1e xbt.cbn vss | 2 | 0.13 | 1 | 1 |  |
| xbt.xm6 | sg13_lv_pmos | xbt.ct p1e vdd vdd | 2 | 0.13 | 1 | 1 |  |
| xbt.xm4 | sg13_lv_pmos | gt xbt.ct xbt.cbp xbt.cbp | 2 | 0.13 | 1 | 1 |  |
| xbt.xm3 | sg13_lv_nmos | xbt.cbn gt vcmi vss | 2 | 0.13 | 1 | 1 |  |
| xttp | sg13_lv_nmos | tn gt vcmi vss | 48 | 0.13 | 24 | 1 |  |
| xttn | sg13_lv_nmos | tp gt vcmi vss | 48 | 0.13 | 24 | 1 |  |
| xbtd.xcb | cap_cmim | xbtd.cbp xbtd.cbn | 20.3 | 20.3 | - | 1 |  |
| xbtd.xm1 | sg13_lv_pmos | xbtd.cbp gtd vdd xbtd.cbp | 2 | 0.13 | 1 | 1 |  |
| xbtd.xm2 | sg13_lv_nmos | xbtd.cbn p1e vss vss | 2 | 0.13 | 1 | 1 |  |
| xbtd.xm7 | sg13_lv_nmos | gtd vdd xbtd.x7 vss | 2 | 0.13 | 1 | 1 |  |
| xbtd.xm8 | sg13_lv_nmos | xbtd.x7 p1e vss vss | 2 | 0.13 | 1 | 1 |  |
| xbtd.xm5 | sg13_lv_nmos | xbtd.ct p1eb xbtd.cbn vss | 2 | 0.13 | 1 | 1 |  |
| xbtd.xm6 | sg13_lv_pmos | xbtd.ct p1eb vdd vdd | 2 | 0.13 | 1 | 1 |  |
| xbtd.xm4 | sg13_lv_pmos | gtd xbtd.ct xbtd.cbp xbtd.cbp | 2 | 0.13 | 1 | 1 |  |
| xbtd.xm3 | sg13_lv_nmos | xbtd.cbn gtd vcmi vss | 2 | 0.13 | 1 | 1 |  |
| xtdp | sg13_lv_nmos | tn gtd tn vss | 24 | 0.13 | 12 | 1 |  |
| xtdn | sg13_lv_nmos | tp gtd tp vss | 24 | 0.13 | 12 | 1 |  |
| xbip.xcb | cap_cmim | xbip.cbp xbip.cbn | 15.81 | 15.81 | - | 1 |  |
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
| xbin.xcb | cap_cmim | xbin.cbp xbin.cbn | 15.81 | 15.81 | - | 1 |  |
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
| xbop.xcb | cap_cmim | xbop.cbp xbop.cbn | 15.81 | 15.81 | - | 1 |  |
| xbop.xm1 | sg13_lv_pmos | xbop.cbp gop vdd xbop.cbp | 2 | 0.13 | 1 | 1 |  |
| xbop.xm2 | sg13_lv_nmos | xbop.cbn p2b vss vss | 2 | 0.13 | 1 | 1 |  |
| xbop.xm7 | sg13_lv_nmos | gop vdd xbop.x7 vss | 2 | 0.13 | 1 | 1 |  |
| xbop.xm8 | sg13_lv_nmos | xbop.x7 p2b vss vss | 2 | 0.13 | 1 | 1 |  |
| xbop.xm5 | sg13_lv_nmos | xbop.ct p2 xbop.cbn vss | 2 | 0.13 | 1 | 1 |  |
| xbop.xm6 | sg13_lv_pmos | xbop.ct p2 vdd vdd | 2 | 0.13 | 1 | 1 |  |
| xbop.xm4 | sg13_lv_pmos | gop xbop.ct xbop.cbp xbop.cbp | 2 | 0.13 | 1 | 1 |  |
| xbop.xm3 | sg13_lv_nmos | xbop.cbn gop outp vss | 2 | 0.13 | 1 | 1 |  |
| xofp | sg13_lv_nmos | outp gop bfp vss | 28 | 0.13 | 14 | 1 |  |
| xbon.xcb | cap_cmim | xbon.cbp xbon.cbn | 15.81 | 15.81 | - | 1 |  |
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
| xb0.xcb | cap_cmim | xb0.cbp xb0.cbn | 15.81 | 15.81 | - | 1 |  |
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

The brief's figure, the limit in force, the figure measured on the schematic and on the extracted op-amp (`CORNER extracted`: the op-amp's rows on its laid-out netlist) with the margin to the limit (positive: inside), at every corner of the run; `mcN`: over N Monte Carlo seeds, `stage`: the whole stage with its real switches, `reserve`: the line against the design's reserve for layout parasitics. The extracted column is "-" where the check ran no extracted line.

### Each row's worst line

| row | worst corner | brief | limit | unit | measured | margin | result |
|---|---|---|---|---|---|---|---|
| noise | ff/bcs/125C/1.32V reserve | 0.2 | <=0.19 | mV | 0.1976 | -0.007583 | UNMET |
| dc_gain | ff/bcs/125C/1.08V reserve | 66 | >=75 | dB | 72.34 | -2.664 | UNMET |
| phase_margin | ss/bcs/27C/1.08V reserve | 60 | >=65 | deg | 66.81 | 1.808 | pass |
| gbw | ss/wcs/125C/1.08V reserve | 150 | >=165 | MHz | 168.5 | 3.518 | pass |
| settling | sf/wcs/125C/1.32V reserve | 0.5 | <=0.4 | LSB | 0.05842 | 0.3416 | pass |
| gain_error | ss/bcs/-40C/1.08V stage reserve | 0.1 | <=0.08 | % | 0.1206 | -0.04062 | UNMET |
| gain_sigma | tt/typ/27C/1.20V/mc10 stage sigma | - | <=0.05 | % | 0.03172 | 0.01828 | pass |
| psrr_dc | ss/bcs/27C/1.08V extracted | 50 | >=50 | dB | 76.52 | 26.52 | pass |
| psrr_10m | ff/bcs/125C/1.08V extracted | 30 | >=30 | dB | 63.88 | 33.88 | pass |
| current | ff/wcs/125C/1.32V reserve | 600 | <=570 | uA | 573 | -2.969 | UNMET |
| comp_offset | tt/typ/27C/1.20V/mc10 sigma (2 comparators) | 20 | <=20 | mV | 9.247 | 10.75 | pass |
| slew_rate | ss/typ/125C/1.08V extracted | - | >=70 | V/us | 95.16 | 25.16 | pass |
| output_swing | ff/typ/125C/1.08V extracted | - | >=1 | Vpp | 1.159 | 0.1591 | pass |
| cm_output | ff/bcs/125C/1.32V stage | - | <=25 | mV | 28.06 | -3.056 | UNMET |
| kickback | ff/bcs/-40C/1.08V | - | <=0.24 | mV | 0.001 | 0.239 | pass |
| sndr | ff/wcs/125C/1.08V | - | >=62 | dB | 76.12 | 14.12 | pass |
| spur | tt/typ/27C/1.20V/mc4 worst (seed 2) | - | <=-70 | dBFS | -114.2 | 44.2 | pass |

### Every line

| row | corner | brief | limit | unit | schematic | margin | extracted | margin (extracted) | result |
|---|---|---|---|---|---|---|---|---|---|
| noise | ff/bcs/125C/1.08V | 0.2 | <=0.2 | mV | 0.1959 | 0.004062 | 0.192 | 0.007989 | schematic pass, extracted pass |
| noise | ff/bcs/125C/1.32V | 0.2 | <=0.2 | mV | 0.1976 | 0.002417 | 0.1934 | 0.006598 | schematic pass, extracted pass |
| noise | ff/typ/125C/1.08V | 0.2 | <=0.2 | mV | 0.1888 | 0.01119 | 0.1847 | 0.01528 | schematic pass, extracted pass |
| noise | ss/bcs/27C/1.08V | 0.2 | <=0.2 | mV | 0.1646 | 0.03535 | 0.1622 | 0.03781 | schematic pass, extracted pass |
| noise | ss/typ/-40C/1.08V | 0.2 | <=0.2 | mV | 0.1433 | 0.05668 | 0.1404 | 0.05961 | schematic pass, extracted pass |
| noise | ss/wcs/125C/1.08V | 0.2 | <=0.2 | mV | 0.1747 | 0.02531 | 0.1718 | 0.02816 | schematic pass, extracted pass |
| noise | tt/typ/125C/1.08V | 0.2 | <=0.2 | mV | 0.1837 | 0.01635 | 0.1804 | 0.01956 | schematic pass, extracted pass |
| noise | tt/typ/27C/1.20V | 0.2 | <=0.2 | mV | 0.1617 | 0.03825 | 0.1586 | 0.04143 | schematic pass, extracted pass |
| noise | ff/bcs/125C/1.32V reserve | 0.2 | <=0.19 | mV | 0.1976 | -0.007583 | - | - | schematic UNMET |
| dc_gain | ff/bcs/125C/1.08V | 66 | >=72 | dB | 72.34 | 0.3356 | 72.11 | 0.1116 | schematic pass, extracted pass |
| dc_gain | ff/bcs/125C/1.32V | 66 | >=72 | dB | 75.66 | 3.663 | 75.46 | 3.459 | schematic pass, extracted pass |
| dc_gain | ff/typ/125C/1.08V | 66 | >=72 | dB | 72.44 | 0.4378 | 72.23 | 0.2268 | schematic pass, extracted pass |
| dc_gain | ss/bcs/27C/1.08V | 66 | >=72 | dB | 77.77 | 5.77 | 77.57 | 5.57 | schematic pass, extracted pass |
| dc_gain | ss/typ/-40C/1.08V | 66 | >=72 | dB | 80.2 | 8.203 | 80.02 | 8.023 | schematic pass, extracted pass |
| dc_gain | ss/wcs/125C/1.08V | 66 | >=72 | dB | 74.03 | 2.028 | 73.82 | 1.82 | schematic pass, extracted pass |
| dc_gain | tt/typ/125C/1.08V | 66 | >=72 | dB | 73.3 | 1.302 | 73.09 | 1.087 | schematic pass, extracted pass |
| dc_gain | tt/typ/27C/1.20V | 66 | >=72 | dB | 79.14 | 7.144 | 78.96 | 6.961 | schematic pass, extracted pass |
| dc_gain | ff/bcs/125C/1.08V reserve | 66 | >=75 | dB | 72.34 | -2.664 | - | - | schematic UNMET |
| phase_margin | ff/bcs/125C/1.08V | 60 | >=60 | deg | 72.31 | 12.31 | 67.78 | 7.779 | schematic pass, extracted pass |
| phase_margin | ff/bcs/125C/1.32V | 60 | >=60 | deg | 73.96 | 13.96 | 69.23 | 9.225 | schematic pass, extracted pass |
| phase_margin | ff/typ/125C/1.08V | 60 | >=60 | deg | 76.02 | 16.02 | 71.35 | 11.35 | schematic pass, extracted pass |
| phase_margin | ss/bcs/27C/1.08V | 60 | >=60 | deg | 66.81 | 6.808 | 61.87 | 1.87 | schematic pass, extracted pass |
| phase_margin | ss/typ/-40C/1.08V | 60 | >=60 | deg | 69.78 | 9.784 | 64.66 | 4.656 | schematic pass, extracted pass |
| phase_margin | ss/wcs/125C/1.08V | 60 | >=60 | deg | 75.44 | 15.44 | 70.66 | 10.66 | schematic pass, extracted pass |
| phase_margin | tt/typ/125C/1.08V | 60 | >=60 | deg | 73.52 | 13.52 | 68.81 | 8.814 | schematic pass, extracted pass |
| phase_margin | tt/typ/27C/1.20V | 60 | >=60 | deg | 72.47 | 12.47 | 67.29 | 7.287 | schematic pass, extracted pass |
| phase_margin | ss/bcs/27C/1.08V reserve | 60 | >=65 | deg | 66.81 | 1.808 | - | - | schematic pass |
| gbw | ff/bcs/125C/1.08V | 150 | >=150 | MHz | 208.6 | 58.59 | 191.5 | 41.47 | schematic pass, extracted pass |
| gbw | ff/bcs/125C/1.32V | 150 | >=150 | MHz | 214 | 64.01 | 196.5 | 46.52 | schematic pass, extracted pass |
| gbw | ff/typ/125C/1.08V | 150 | >=150 | MHz | 199.1 | 49.08 | 182.9 | 32.85 | schematic pass, extracted pass |
| gbw | ss/bcs/27C/1.08V | 150 | >=150 | MHz | 235.9 | 85.89 | 214.9 | 64.92 | schematic pass, extracted pass |
| gbw | ss/typ/-40C/1.08V | 150 | >=150 | MHz | 284.2 | 134.2 | 255.2 | 105.2 | schematic pass, extracted pass |
| gbw | ss/wcs/125C/1.08V | 150 | >=150 | MHz | 168.5 | 18.52 | 155.6 | 5.615 | schematic pass, extracted pass |
| gbw | tt/typ/125C/1.08V | 150 | >=150 | MHz | 185.3 | 35.27 | 170.8 | 20.83 | schematic pass, extracted pass |
| gbw | tt/typ/27C/1.20V | 150 | >=150 | MHz | 246.7 | 96.71 | 223.8 | 73.84 | schematic pass, extracted pass |
| gbw | ss/wcs/125C/1.08V reserve | 150 | >=165 | MHz | 168.5 | 3.518 | - | - | schematic pass |
| settling | ff/bcs/125C/1.32V stage | 0.5 | <=0.5 | LSB | 0.001024 | 0.499 | - | - | schematic pass |
| settling | ff/wcs/125C/1.32V | 0.5 | <=0.5 | LSB | 0.0446 | 0.4554 | 0.02657 | 0.4734 | schematic pass, extracted pass |
| settling | sf/bcs/-40C/1.32V | 0.5 | <=0.5 | LSB | 0.008653 | 0.4913 | 0.01024 | 0.4898 | schematic pass, extracted pass |
| settling | sf/wcs/125C/1.32V | 0.5 | <=0.5 | LSB | 0.05842 | 0.4416 | 0.03292 | 0.4671 | schematic pass, extracted pass |
| settling | sf/wcs/125C/1.32V stage | 0.5 | <=0.5 | LSB | 0.0512 | 0.4488 | - | - | schematic pass |
| settling | ss/bcs/-40C/1.08V stage | 0.5 | <=0.5 | LSB | 0.005632 | 0.4944 | - | - | schematic pass |
| settling | ss/typ/125C/1.08V | 0.5 | <=0.5 | LSB | 0.01219 | 0.4878 | 0.01853 | 0.4815 | schematic pass, extracted pass |
| settling | tt/typ/27C/1.20V | 0.5 | <=0.5 | LSB | 0.006144 | 0.4939 | 0.009677 | 0.4903 | schematic pass, extracted pass |
| settling | tt/typ/27C/1.20V stage | 0.5 | <=0.5 | LSB | 0.002048 | 0.498 | - | - | schematic pass |
| settling | tt/typ/27C/1.20V/mc10 stage worst (seed 1) | 0.5 | <=0.5 | LSB | 0.006144 | 0.4939 | - | - | schematic pass |
| settling | sf/wcs/125C/1.32V reserve | 0.5 | <=0.4 | LSB | 0.05842 | 0.3416 | - | - | schematic pass |
| gain_error | ff/bcs/125C/1.08V | 0.1 | <=0.1 | % | 0.08094 | 0.01906 | 0.08281 | 0.01719 | schematic pass, extracted pass |
| gain_error | ff/bcs/125C/1.32V stage | 0.1 | <=0.1 | % | 0.07906 | 0.02094 | - | - | schematic pass |
| gain_error | sf/wcs/125C/1.32V stage | 0.1 | <=0.1 | % | 0.06906 | 0.03094 | - | - | schematic pass |
| gain_error | ss/bcs/-40C/1.08V stage | 0.1 | <=0.1 | % | 0.1206 | -0.02062 | - | - | schematic UNMET |
| gain_error | tt/typ/27C/1.20V | 0.1 | <=0.1 | % | 0.03812 | 0.06188 | 0.03906 | 0.06094 | schematic pass, extracted pass |
| gain_error | tt/typ/27C/1.20V stage | 0.1 | <=0.1 | % | 0.08594 | 0.01406 | - | - | schematic pass |
| gain_error | tt/typ/27C/1.20V/mc8 \|mean\| | 0.1 | <=0.1 | % | 0.01473 | 0.08527 | - | - | schematic pass |
| gain_error | tt/typ/27C/1.20V/mc10 stage \|mean\| | 0.1 | <=0.1 | % | 0.06053 | 0.03947 | - | - | schematic pass |
| gain_error | ss/bcs/-40C/1.08V stage reserve | 0.1 | <=0.08 | % | 0.1206 | -0.04062 | - | - | schematic UNMET |
| gain_sigma | tt/typ/27C/1.20V/mc8 sigma | - | <=0.05 | % | 0.02739 | 0.02261 | - | - | schematic pass |
| gain_sigma | tt/typ/27C/1.20V/mc10 stage sigma | - | <=0.05 | % | 0.03172 | 0.01828 | - | - | schematic pass |
| psrr_dc | ff/bcs/125C/1.08V | 50 | >=50 | dB | 224.2 | 174.2 | 77.69 | 27.69 | schematic pass, extracted pass |
| psrr_dc | ff/bcs/125C/1.32V | 50 | >=50 | dB | 220.8 | 170.8 | 77.15 | 27.15 | schematic pass, extracted pass |
| psrr_dc | ff/typ/125C/1.08V | 50 | >=50 | dB | 248.9 | 198.9 | 79.13 | 29.13 | schematic pass, extracted pass |
| psrr_dc | ss/bcs/27C/1.08V | 50 | >=50 | dB | 196.7 | 146.7 | 76.52 | 26.52 | schematic pass, extracted pass |
| psrr_dc | ss/typ/-40C/1.08V | 50 | >=50 | dB | 200.2 | 150.2 | 78.12 | 28.12 | schematic pass, extracted pass |
| psrr_dc | ss/wcs/125C/1.08V | 50 | >=50 | dB | 239.8 | 189.8 | 79.55 | 29.55 | schematic pass, extracted pass |
| psrr_dc | tt/typ/125C/1.08V | 50 | >=50 | dB | 192.1 | 142.1 | 78.41 | 28.41 | schematic pass, extracted pass |
| psrr_dc | tt/typ/27C/1.20V | 50 | >=50 | dB | 252.8 | 202.8 | 78.52 | 28.52 | schematic pass, extracted pass |
| psrr_dc | tt/typ/27C/1.20V/mc10 worst (seed 30) | 50 | >=50 | dB | 89.23 | 39.23 | - | - | schematic pass |
| psrr_10m | ff/bcs/125C/1.08V | 30 | >=30 | dB | 227.1 | 197.1 | 63.88 | 33.88 | schematic pass, extracted pass |
| psrr_10m | ff/bcs/125C/1.32V | 30 | >=30 | dB | 222.9 | 192.9 | 63.94 | 33.94 | schematic pass, extracted pass |
| psrr_10m | ff/typ/125C/1.08V | 30 | >=30 | dB | 258.7 | 228.7 | 64.14 | 34.14 | schematic pass, extracted pass |
| psrr_10m | ss/bcs/27C/1.08V | 30 | >=30 | dB | 184.3 | 154.3 | 65.52 | 35.52 | schematic pass, extracted pass |
| psrr_10m | ss/typ/-40C/1.08V | 30 | >=30 | dB | 182.4 | 152.4 | 67.14 | 37.14 | schematic pass, extracted pass |
| psrr_10m | ss/wcs/125C/1.08V | 30 | >=30 | dB | 240.8 | 210.8 | 64 | 34 | schematic pass, extracted pass |
| psrr_10m | tt/typ/125C/1.08V | 30 | >=30 | dB | 186.7 | 156.7 | 63.94 | 33.94 | schematic pass, extracted pass |
| psrr_10m | tt/typ/27C/1.20V | 30 | >=30 | dB | 247.2 | 217.2 | 66 | 36 | schematic pass, extracted pass |
| psrr_10m | tt/typ/27C/1.20V/mc10 worst (seed 29) | 30 | >=30 | dB | 68.48 | 38.48 | - | - | schematic pass |
| current | ff/wcs/125C/1.32V | 600 | <=600 | uA | 573 | 27.03 | 569.1 | 30.87 | schematic pass, extracted pass |
| current | sf/bcs/-40C/1.32V | 600 | <=600 | uA | 502.6 | 97.38 | 491.2 | 108.8 | schematic pass, extracted pass |
| current | sf/wcs/125C/1.32V | 600 | <=600 | uA | 547.5 | 52.46 | 542.4 | 57.61 | schematic pass, extracted pass |
| current | ss/typ/125C/1.08V | 600 | <=600 | uA | 514.8 | 85.15 | 507.8 | 92.17 | schematic pass, extracted pass |
| current | tt/typ/27C/1.20V | 600 | <=600 | uA | 517.6 | 82.41 | 508.5 | 91.48 | schematic pass, extracted pass |
| current | ff/wcs/125C/1.32V reserve | 600 | <=570 | uA | 573 | -2.969 | - | - | schematic UNMET |
| comp_offset | ff/bcs/125C/1.32V | 20 | <=20 | mV | 3.112 | 16.89 | - | - | schematic pass |
| comp_offset | tt/typ/27C/1.20V | 20 | <=20 | mV | 0.22 | 19.78 | - | - | schematic pass |
| comp_offset | tt/typ/27C/1.20V/mc10 sigma (2 comparators) | 20 | <=20 | mV | 9.247 | 10.75 | - | - | schematic pass |
| comp_offset | tt/typ/27C/1.20V/mc10 largest \|offset\| | 20 | <=125 | mV | 30.16 | 94.84 | - | - | schematic pass |
| slew_rate | ff/wcs/125C/1.32V | - | >=70 | V/us | 131.1 | 61.12 | 113.2 | 43.22 | schematic pass, extracted pass |
| slew_rate | sf/bcs/-40C/1.32V | - | >=70 | V/us | 133.2 | 63.16 | 115.3 | 45.35 | schematic pass, extracted pass |
| slew_rate | sf/wcs/125C/1.32V | - | >=70 | V/us | 123.5 | 53.52 | 106.4 | 36.36 | schematic pass, extracted pass |
| slew_rate | ss/typ/125C/1.08V | - | >=70 | V/us | 110 | 39.97 | 95.16 | 25.16 | schematic pass, extracted pass |
| slew_rate | tt/typ/27C/1.20V | - | >=70 | V/us | 128.9 | 58.86 | 110.8 | 40.8 | schematic pass, extracted pass |
| output_swing | ff/bcs/125C/1.08V | - | >=1 | Vpp | 1.203 | 0.2031 | 1.211 | 0.2111 | schematic pass, extracted pass |
| output_swing | ff/bcs/125C/1.32V | - | >=1 | Vpp | 1.587 | 0.5871 | 1.575 | 0.5751 | schematic pass, extracted pass |
| output_swing | ff/typ/125C/1.08V | - | >=1 | Vpp | 1.159 | 0.1591 | 1.159 | 0.1591 | schematic pass, extracted pass |
| output_swing | ss/bcs/27C/1.08V | - | >=1 | Vpp | 1.527 | 0.5275 | 1.496 | 0.4955 | schematic pass, extracted pass |
| output_swing | ss/typ/-40C/1.08V | - | >=1 | Vpp | 1.624 | 0.6236 | 1.648 | 0.6475 | schematic pass, extracted pass |
| output_swing | ss/wcs/125C/1.08V | - | >=1 | Vpp | 1.327 | 0.3273 | 1.323 | 0.3233 | schematic pass, extracted pass |
| output_swing | tt/typ/125C/1.08V | - | >=1 | Vpp | 1.287 | 0.2872 | 1.231 | 0.2313 | schematic pass, extracted pass |
| output_swing | tt/typ/27C/1.20V | - | >=1 | Vpp | 1.799 | 0.7994 | 1.799 | 0.7994 | schematic pass, extracted pass |
| cm_output | ff/bcs/125C/1.32V stage | - | <=25 | mV | 28.06 | -3.056 | - | - | schematic UNMET |
| cm_output | ff/wcs/125C/1.32V | - | <=25 | mV | 12.34 | 12.66 | 14.96 | 10.04 | schematic pass, extracted pass |
| cm_output | sf/bcs/-40C/1.32V | - | <=25 | mV | 16.86 | 8.142 | 18.49 | 6.507 | schematic pass, extracted pass |
| cm_output | sf/wcs/125C/1.32V | - | <=25 | mV | 9.289 | 15.71 | 11.65 | 13.35 | schematic pass, extracted pass |
| cm_output | sf/wcs/125C/1.32V stage | - | <=25 | mV | 22.06 | 2.937 | - | - | schematic pass |
| cm_output | ss/bcs/-40C/1.08V stage | - | <=25 | mV | 15.27 | 9.727 | - | - | schematic pass |
| cm_output | ss/typ/125C/1.08V | - | <=25 | mV | 10.22 | 14.78 | 12.36 | 12.64 | schematic pass, extracted pass |
| cm_output | tt/typ/27C/1.20V | - | <=25 | mV | 10.88 | 14.12 | 12.37 | 12.63 | schematic pass, extracted pass |
| cm_output | tt/typ/27C/1.20V stage | - | <=25 | mV | 9.71 | 15.29 | - | - | schematic pass |
| kickback | ff/bcs/-40C/1.08V | - | <=0.24 | mV | 0.001 | 0.239 | - | - | schematic pass |
| kickback | tt/typ/27C/1.20V | - | <=0.24 | mV | 0.0005 | 0.2395 | - | - | schematic pass |
| sndr | ff/wcs/125C/1.08V | - | >=62 | dB | 76.12 | 14.12 | - | - | schematic pass |
| sndr | tt/typ/27C/1.20V | - | >=62 | dB | 83.54 | 21.54 | - | - | schematic pass |
| spur | fs/bcs/-40C/1.32V | - | <=-70 | dBFS | -128 | 57.98 | - | - | schematic pass |
| spur | tt/typ/27C/1.20V | - | <=-70 | dBFS | -129.9 | 59.91 | - | - | schematic pass |
| spur | tt/typ/27C/1.20V/mc4 worst (seed 2) | - | <=-70 | dBFS | -114.2 | 44.2 | - | - | schematic pass |

### Figures beside the table

From the typical corner tt/typ/27C/1.20V (the check's FFT bench for power and SNDR, its noise row for SNR; the converter projection is the check's own):

| figure | what | value | unit |
|---|---|---|---|
| sfdr | SFDR of the stage (coherent FFT, noise-free transient) | 85.33 | dB |
| sndr | SNDR of the stage (same record) | 83.54 | dB |
| kick_input | disturbance the comparators leave on the input node | 6.231 | mV |
| current | op-amp supply current under full-scale transitions | 517.6 | uA |
| power | stage power (op-amp, CMFB, bias, comparators, logic, bootstraps) | 0.593 | mW |
| pfs | P/fs of the stage | 29.65 | pJ |
| pfsmin | (P/fs)min = 4kT SNR, SNR from the noise row | 0.07916 | pJ |
| snr | SNR of the noise row (thermal noise against a full-scale sine) | 66.79 | dB |
| ratio | P/fs over (P/fs)min | 374.6 | x |
| sndr_conv | projected converter SNDR (stage distortion, thermal noise, N-bit quantization) | 60.71 | dB |
| enob | projected converter ENOB | 9.792 | bit |
| ptot | projected converter power (back end backend_power_factor x the stage) | 1.305 | mW |
| fom | projected converter FOM = P/(fs 2^ENOB) | 73.58 | fJ |

## Monte Carlo

![mc_gain](adc10b20m/mc_gain.png)

Histogram of the stage gain error (whole stage, sgain bench) over the check's seeds (10 values, signed). Check: gain_error tt/typ/27C/1.20V/mc10 stage \|mean\|: 0.06053 %; gain_sigma tt/typ/27C/1.20V/mc10 stage sigma: 0.03172 %.

![mc_gain_opamp](adc10b20m/mc_gain_opamp.png)

Histogram of the gain error of the op-amp's flip-around cycle (flip bench) over the check's seeds (8 values, signed). Check: gain_error tt/typ/27C/1.20V/mc8 \|mean\|: 0.01473 %; gain_sigma tt/typ/27C/1.20V/mc8 sigma: 0.02739 %.

![mc_offset](adc10b20m/mc_offset.png)

Histogram of the comparator offset (both comparators, compoff bench) over the check's seeds (20 values, signed). Check: comp_offset tt/typ/27C/1.20V/mc10 sigma (2 comparators): 9.247 mV; comp_offset tt/typ/27C/1.20V/mc10 largest \|offset\|: 30.16 mV.

## Loop gain, settling, spectra, residue

![bode](adc10b20m/bode.png)

Loop gain of the MDAC loop at tt/typ/27C/1.20V (schematic and extracted op-amp); the AC bench run again with wrdata. Check figures at this corner: DC gain 79.14 dB, GBW 246.7 MHz, phase margin 72.47 deg.

![settle](adc10b20m/settle.png)

Settling of the op-amp in the MDAC loop at tt/typ/27C/1.20V: the last of five full-scale transitions (the settle bench run again with wrdata); the dotted line is the end of the amplify phase (24 ns), where the bench reads the output against its value one period later. Check: settling 0.006144 LSB, slew rate 128.9 V/us.

![fft](adc10b20m/fft.png)

Spectrum of the stage's record at tt/typ/27C/1.20V as the check measured it (its own fft run, `runs/tt_typ_27C_1.20V/fft`): the input reconstructed as (residue + d Vref)/2. Check: SNDR 83.54 dB, SFDR 85.33 dB.

![spur](adc10b20m/spur.png)

Spectrum of the supply-spur record (the check's own spur runs: nominal devices and the worst Monte Carlo seed); the chain's spur aliases onto the marked bin. Check: fs/bcs/-40C/1.32V: -128 dBFS; tt/typ/27C/1.20V: -129.9 dBFS; tt/typ/27C/1.20V/mc4 worst (seed 2): -114.2 dBFS.

![residue](adc10b20m/residue.png)

Residue against input at tt/typ/27C/1.20V: 24 inputs across the full scale, one per period in a rising staircase (the stage's residue bench, run for the datasheet), each with its decision, and the 32 samples of the check's own FFT record (open circles, inputs up to 0.5 dB below full scale), over the ideal 1.5-bit transfer (below: the residue's difference from it, input-referred: residue/2 in LSB of VFS/2^N; the FFT record's inputs are the sine's values at the nominal sampling instants, so its differences also follow the input's slope, which the FFT sees as a phase, not as error); the decision thresholds at +-Vref/4 and as measured by the comparator offset bench (offsets 0.22 and 0.22 mV).

## Layout and sign-off (op-amp)

![layout](adc10b20m/layout.png)

The op-amp `opamp` as signed off (`build/signoff/adc10b20m/layout/opamp.gds`, KLayout render with the kit's layer properties): 120.80 x 334.63 um, **40423 um²**; 36 sg13_lv_nmos, 25 sg13_lv_pmos, 2 rppd, 10 cap_cmim; 88 MOS units and 50 dummies. The rest of the stage is not laid out yet (`spec/unmet.md`).

| check | verdict | counts |
|---|---|---|
| kit DRC, full deck (main + maximal), no density | clean | 0 markers over 862 rules checked; per rule: none |
| Magic drc(full), second opinion | 40 markers | MIM.e: 40 |
| where Magic disagrees: MIM.e | kit 0, Magic 40 | Magic's MIM.e (TopMetal1 not reached from the cap's Vmim through TopMetal1, grown 0.6 um, against MIM) does not see a cap_cmim's own top plate as related once the cell is read back from GDS and flattened: it marks the outline of every cap (4 edges each). The kit deck's MIM.e (TopMetal1 separation to MIM, 0.6 um) reports nothing; other nets' TopMetal1 is kept over 0.6 um from every MIM (signoff-notes item 4). Magic's own database, flattened before GDS, shows none. |
| kit LVS against the CDL of opamp.sp | match | devices: 10 cap_cmim, 2 rppd, 36 sg13_lv_nmos, 25 sg13_lv_pmos; unmatched nets 0, devices 0, pins 0 |
| rppd in the extracted netlist | 2 | schematic 2 |
| guard rings | pass | 9 rings |
| supply shield | pass | 15 pieces |
| verdict | **PASS** |  |

## Power and figure of merit

The stage draws 0.593 mW at tt/typ/27C/1.20V: P/fs = 29.65 pJ against (P/fs)min = 4kT·SNR = 0.07916 pJ (the paper's eq. (7), SNR 66.79 dB from the noise row): 374.6 times the bound, where the paper places op-amp based designs at about 300 times (sec. 4). The converter it projects: SNDR 60.71 dB, ENOB 9.792, 1.305 mW, FOM 73.58 fJ/conversion-step.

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
| **this design** (projected converter) | this check | 20 MS/s | 1.305 mW | 60.71 dB | 65.23 pJ | 73.58 fJ/step | the figures table above |

The paper's survey statements drawn on the plot:
- FOM lines 10 and 100 fJ/conversion-step: sec. 2.1, Fig. 1(a): designs with SNDR < 60 dB lie "within or near the range of 10-100 fJ/conversion-step".
- (P/fs)min = 4kT SNR: sec. 3.1, eq. (7).
- 300 x (P/fs)min: sec. 4: "the horizontal asymptote of Fig. 4, located at approximately 300 times the minimum possible P/fs"; 200...400 for op-amp based circuits.
