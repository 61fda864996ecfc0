# DC-gain study: gain-boosted stage-1 cascodes (schematic only)

Question: can the op-amp's DC gain at its worst corner (ff/bcs/125C/1.08V,
72.36 dB) reach at least 75.5 dB (reserve 75 dB, limit 72 dB) without losing
noise, phase margin, GBW or current? Schematic level, no layout. Study made on
branch `gainboost` at 0e62807; the sizing code (lib/prawn/size.tcl,
netlist.tcl) and blocks/opamp/opamp.sp.in are **not** changed: every variant
is a hand edit of the sized design folder that `prawn::bench::writeDesign`
writes, run through the project's own benches (`prawn::bench::deck`: ac,
settle, flip), kit models, `PDK=ihp-sg13g2`, the kit's .spiceinit beside
each deck, one ngspice job at a time on one core.

Figures: ac bench (Tian loop gain, DC gain = T(0)/beta, GBW = f_u/beta, phase
margin, `.noise` output noise vno; input-referred noise
sqrt(2kT/(Cs+Cf) + (vno/2)^2)); settle bench (worst-case settling in LSB,
current row = average supply current over the transitions); flip bench
(op-amp gain-error line). "I" below is the current row's figure (settle
bench) at ff/bcs/125C/1.32V unless said otherwise.

## Result in one paragraph

Yes, with one change: gain-boosted stage-1 cascodes (variant **K** below)
give **76.72 dB** at ff/bcs/125C/1.08V; over all 135 corners the worst line is
**76.36 dB at sf/bcs/125C/1.08V**. On the other rows, against the present design at the same
commit: worst noise 0.1972 mV against 0.1974 mV, worst GBW 165.8 MHz against 165.9 MHz,
worst phase margin 66.1 deg against 65.9 deg, current row 569.2 against 568.7 uA
(ff/wcs/125C/1.32V, the row's worst corner in the last full form; +0.5 uA),
worst settling 0.027 LSB over the five corners run
(0.051 today over the same five), op-amp gain error at
ff/bcs/125C/1.08V 0.042 % against 0.079 %. The boosters' current (two 5.7 uA sinks
and their reference: about 16 uA nominal from VDD) is paid back by a
smaller output-stage current (mirror ratio 7 % lower), and the phase margin and
noise that costs by a slightly larger Rz and Cc (details under "Variant K").
Noise under 0.19 mV was **not** reached by any variant that also keeps the
DC gain at 75.5 dB and the other rows (best seen: 0.1927 mV at 75.2 dB).
Variant **K2** (the same with the boosters' reference follower 1.6 um wide
instead of 2.0 um) keeps the input device 23 to 48 mV above its saturation
edge at 1.08 V (K: 14 to 38 mV, today 35 to 55 mV) and reads 76.61 dB
(76.24 dB at sf/bcs/125C/1.08V), noise 0.1971 mV, GBW 166.5 MHz, PM 66.2 deg,
current row 569.8 uA (+1.1 uA), settling 0.021 LSB worst of five corners:
it is the variant to carry on (figures under "K2").

## Where the gain goes, and why a booster is hard here

Operating point of the present design at ff/bcs/125C/1.08V: stage 1 =
gm1 (1.24 mS) x (NMOS cascode side 170 kohm || PMOS load 153 kohm) = 40 dB;
stage 2 = gm9 (2.66 mS) x (24 kohm || 74 kohm) = 34 dB. Boosting the NMOS
cascode can at most lift stage 1 to gm1 x 153 kohm (+5.6 dB); boosting the
output cascode at most lifts stage 2 to gm9 x 24 kohm (+2.4 dB).

Headroom: the input pair's tail sits at vcmi - VGS1 (0.33 V hot, 0.14 V at
ss/-40C), its drain d1 at tail + VDS1 (0.54 V hot, 0.27 V cold), and the
cascode gate g3 at d1 + VGS3 (0.79 V hot, 0.68 V cold), under a 1.08 V supply.

* An NMOS common-source booster (gate d1, source at ground or at the tail)
  cannot work: its VGS (0.3 to 0.45 V) is above d1 at the cold corner, and
  referred to the tail it would set VDS1 = VGS(booster), which rises when the
  threshold rises (cold) while d1's room falls.
* A PMOS common-source booster (gate d1, drain g3, NMOS sink) fits: its
  source node vsp = d1 + VSG_b must stay under VDD minus the saturation of
  the device feeding it (0.13 to 0.2 V) and over g3 plus its own saturation.
  At ff/bcs/125C/1.08V the window is only 0.09 V wide and the booster device
  sits at the triode edge (VSD 0.13 to 0.15 V, VDSAT 0.19 V, its own gm/gds
  about 4 to 5): the booster gain is about 4 at the hot corner and 10 to 25
  elsewhere. Even a gain of 4 lifts the NMOS side far above the load, so the
  DC gain is then set by the PMOS load (76.5 to 77.8 dB measured).
* The booster must regulate d1 to the level the present bias gives it
  (VDS1 = VOV(xb8) - VOV(cascode) + ..., which tracks VDSAT1 over
  temperature: 0.133 V cold, 0.213 V hot). The reference used: vsp is held
  by a PMOS follower (xgf) of the existing cascode replica's source xb3d
  (xb3c/xb3, gate vbnc), so d1 = xb3d + VSG(xgf) - VSG(booster). The follower
  carries what the vsp source (xgs) gives beyond the two booster sinks, so
  that source must mirror accurately: at L = 1 um its channel-length
  modulation at VSD 0.18 V starved the follower and put x1a 1.4 mV from its
  saturation edge at ss/wcs/-40C/1.08V; xgs/xgq at L = 2 um and a follower
  narrower than the boosters (2 um against 5.4 um) restore 14 to 38 mV (K) or 23 to 48 mV
  (K2, narrower follower) of VDS1 margin at 1.08 V (35 to 55 mV today),
  table under "Variant K".

Three effects decided every variant (all measured, below):

1. **Booster noise.** The booster's noise voltage appears at d1 and drives
   gds1 + jwC(d1) into the stage-1 output: at low frequency about vn_b/12
   input-referred, and above the booster's bandwidth the booster's noise
   current through the divider C(d1)/C(g3). With a 5 uA booster and nothing
   on g3 this was 10 % (booster) + 5 % (its sink) of the output noise power
   (0.2011 mV against 0.1897 mV without booster, same cascode). A capacitor on
   g3 divides it down.
2. **AC ground of the cascode gate.** Without a capacitor on g3, the cascode
   gate follows its source through Cgs at the loop's crossover, the cascode's
   effective gm falls, and phase margin and GBW drop (58 deg and 155 MHz with
   the present 0.7 um cascode). A shorter cascode (less Cgs) and a capacitor
   on g3 fix it.
3. **Booster speed (doublet).** With 300 fF on g3 and 5 uA the boosters are
   slow: settling 0.87 LSB at ff/bcs/125C/1.32V (0.009 today), an overshoot of
   15 mV decaying with 6.4 ns after each full-scale transition (the booster
   output is pushed during slewing and recovers at its own pace). 104 fF
   gave 0.31 LSB at ss/wcs/125C/1.32V, 75 fF with 5.7 uA 0.018 LSB.

So noise wants a large C(g3), settling a small one or more booster current,
and the current row (568.7 uA today against its 570 uA reserve) has no room
for booster current. The chosen balance pays the booster current back from
the output stage and the margin that costs back from Rz and Cc.

Diagnostic only (never a deliverable): an ideal booster (VCVS, gain 10, one
pole placing its unity gain at 10 MHz to 1 GHz) on a 0.5 um cascode gives
78.2 dB with noise unchanged (0.1920 to 0.1941 mV at ff/bcs/125C/1.08V, 0.1920
without booster) and 64.0 to 68.4 deg at ss/bcs/27C/1.08V (68.9 without): boosting itself costs little; the real booster's costs are
its noise, its capacitance and its current.

## Variants measured

Worst corners of each figure: DC gain and noise at ff/bcs/125C/1.08V (noise
also at 1.32 V, its worst corner), GBW at ss/wcs/125C/1.08V, phase margin at
ss/bcs/27C/1.08V. "I" is the current row at ff/bcs/125C/1.32V (567.4 uA
today); "-" not measured. Booster units: fingers of the bias network's
2 um x 2 um NMOS (1.43 uA each at nominal, about 20 % more at 125 C through
channel-length modulation at the booster's VDS).

| id | change (beside the present design) | DC gain dB | noise mV 1.08 V / 1.32 V | GBW MHz | PM deg | settling LSB | I uA |
|---|---|---|---|---|---|---|---|
| 0 | present design | 72.36 | 0.1956 / 0.1974 | 165.9 | 65.9 | 0.009 | 567.4 |
| **idea 3: no booster** | | | | | | | |
| C1 | cascode x3 L 0.3 um, 36 um | 70.56 | 0.1897 / - | 161.1 | 71.9 | - | - |
| C2 | cascode x3 L 0.5 um, 60 um | 71.81 | 0.1920 / - | 165.5 | 68.9 | - | - |
| C3 | cascode L 1.0 um (target l_casc) | 72.82 | 0.2040 / 0.2056 | 165.1 | 59.8 | - | - |
| C4 | input pair L 0.7 um (channel_l_in) | 72.34 | 0.2046 / 0.2064 | 162.3 | 65.8 | - | (op +41) |
| C5 | stage-1 load L 3 um (W 150 um) | 72.64 | 0.2095 / - | 166.8 | 65.9 | - | (op +93 at 1.08 V) |
| **idea 1: stage-1 boosters** | | | | | | | |
| B1 | booster 8/1 um, 5 uA, cascode as today (0.7 um) | 77.78 | 0.2031 / 0.2054 | 155.5 | 58.1 | - | (op +22) |
| B2 | booster 4/0.5 um, 5 uA, cascode 0.3 um | 75.57 | 0.2011 / - | 174.7 | 65.3 | - | - |
| B3 | as B2, cascode 0.5 um | 77.39 | 0.2003 / - | 166.0 | 61.9 | 0.010 | 589.3 |
| B4 | cascode 0.4 um, 300 fF on g3, load gm/ID 6.5, x13 L 0.5 um, Cc -4.7 % | 75.56 | 0.1896 / 0.1911 | 167.8 | 65.6 | **0.871** | 584.4 |
| B5 | 2 x booster current (8.6 uA), 150 fF, cascode 0.4 um | 76.60 | 0.1951 / 0.1969 | 171.0 | 65.5 | 0.009 | **602.4** |
| B6 | 3-unit booster, 75 fF, lean reference, cascode 0.4 um | 76.52 | 0.1957 / 0.1974 | 166.0 | 65.9 | 0.014 | 586.3 |
| B7 | B6 + output current -4 %, Rz +6 %, Cc +0.5 %, 104 fF MIM | 76.51 | 0.1955 / 0.1973 | 166.2 | 66.3 | **0.311** (ss/wcs/125C/1.32V) | 568.0 |
| **K** | **4-unit booster, 75 fF MIM, output current -5 %, Rz +6 %, Cc +4.2 %** | **76.72** | **0.1956 / 0.1972** | **165.8** | **66.1** | **0.018** (ss/wcs/125C/1.32V) | **567.1** |
| B8 | 4-unit booster, 100 fF, cascode 0.4 um, load gm/ID 6.5 (W 68 um; noise attempt) | 75.23 | 0.1912 / 0.1927 | 167.5 | 65.5 | 0.013 | 581.6 |
| **idea 2: stage-2 boosters** | | | | | | | |
| S1 | output-cascode boosters, 5 uA, nothing on g13 | 74.21 | 0.1926 / 0.1941 | 160.6 | 65.3 | 0.018 | 593.0 |
| S2 | as S1, 300 fF on g13 | 74.21 | 0.1943 / 0.1961 | 163.8 | 66.2 | **0.274** | 592.3 |
| S3 | both boosters (B7's stage 1 with 75 fF, stage-2 boosters of 2 units), Cc -3 % | 78.39 | 0.1936 / 0.1952 | 164.2 | 64.1 | 0.037 | 590.7 |

Notes on the table:

* C5 also moved the stage-1 output common mode (0.709 against 0.725 V) and
  with it the output current; the ac bench holds cm1 through the bench's
  10 Mohm hold switch, so a larger load gate (gate leakage at 125 C) may be
  part of that. Not pursued; a longer load would also cut the stage-1 CMFB's
  coupling (its continuous capacitors against the load gates).
* Balancing x1a/x3a with vbnc: today's bias already splits the 0.425 V
  between them evenly at ff/bcs/125C/1.08V (0.213/0.212 V, VDSAT 0.158/0.161
  V). With boosters the split is set by the reference instead; moving d1 up
  by 25 mV (narrower follower) bought x1a margin and cost 0.2 to 0.4 dB,
  because the booster device moves deeper into triode at the hot corner.
* Output cascode x13 at L 0.5 um gave +0.4 dB but doubled its share of the
  noise (4.9 to 10.2 % of the output noise power); x11 at L 0.8 um +0.3 dB.
* Stage-2 boosting lowers the noise (0.1941 against 0.1974 mV at 1.32 V) and
  settles fast without a capacitor, but gives only +1.9 dB, costs 5 MHz of
  GBW and 26 uA; with both boosters the current row goes to 591 uA with no
  room to pay it back.
* Noise under 0.19 mV: the load's gm/ID 6.5 (B4, B8) or a smaller Rz (Rz
  -10 %: 0.1879 mV at 1.32 V, GBW 159.8 MHz) reach it only with the DC gain
  at 75.2 to 75.6 dB and GBW under its reserve, or (B4) with the slow
  booster that fails settling.

## Variant K: figures

Ac bench, six corners (present design in brackets):

| corner | DC gain dB | noise mV | GBW MHz | PM deg | idd_op uA |
|---|---|---|---|---|---|
| ff/bcs/125C/1.08V | 76.72 (72.36) | 0.1956 (0.1956) | 204.8 (206.1) | 72.5 (71.7) | 618.7 (626.2) |
| ff/bcs/125C/1.32V | 80.11 (75.65) | 0.1972 (0.1974) | 212.9 (211.2) | 73.7 (73.2) | 637.8 (643.2) |
| ss/wcs/125C/1.08V | 79.86 (74.09) | 0.1755 (0.1744) | 165.8 (165.9) | 74.7 (74.3) | 515.7 (521.5) |
| ss/wcs/125C/1.32V | 83.49 (77.48) | 0.1764 (0.1760) | 174.2 (170.7) | 76.0 (75.8) | 531.7 (535.4) |
| ss/bcs/27C/1.08V | 84.46 (77.75) | 0.1656 (0.1646) | 231.0 (232.5) | 66.1 (65.9) | 449.7 (452.5) |
| tt/typ/27C/1.20V | 85.15 (79.11) | 0.1616 (0.1615) | 245.8 (242.5) | 71.5 (71.2) | 495.7 (498.0) |

All 135 corners (ac bench), worst line of each figure:

* DC gain: 76.36 dB at sf/bcs/125C/1.08V
* noise: 0.1972 mV at ff/bcs/125C/1.32V
* GBW: 165.8 MHz at ss/wcs/125C/1.08V
* phase margin: 66.1 deg at ss/bcs/27C/1.08V
* (135 corners: 5 MOS x 3 MIM/resistor x 3 temperatures x 3 supplies)

Settle and flip benches (present design in brackets):

| corner | settling LSB | current uA | slew V/us | output CM mV | gain error % (flip) |
|---|---|---|---|---|---|
| ff/bcs/125C/1.08V | 0.019 (0.021) | 550.9 (553.6) | 117 (118) | 14.9 (14.2) | 0.0422 (0.0794) |
| sf/wcs/125C/1.32V | 0.011 (0.051) | 544.0 (543.8) | 122 (117) | 11.1 (10.7) | 0.0256 (0.0450) |
| ff/wcs/125C/1.32V | 0.004 (0.038) | 569.2 (568.7) | 130 (125) | 14.3 (13.8) | 0.0263 (0.0494) |
| ss/wcs/125C/1.32V | 0.018 (0.046) | 529.4 (529.7) | 119 (114) | 10.7 (10.4) | 0.0175 (0.0419) |
| ss/wcs/-40C/1.08V | 0.027 (0.000) | 449.1 (450.5) | 115 (115) | 13.1 (13.0) | 0.0119 (0.0312) |

Operating point (headroom of the input device and the booster):

| corner | x1a VDS / VDSAT V (margin mV), K | K2 (follower 1.6 um) | present design | booster VSD / VDSAT V, its gm/gds (K) |
|---|---|---|---|---|
| ss/wcs/-40C/1.08V | 0.111 / 0.097 (14) | 0.120 / 0.097 (23) | 0.133 / 0.097 (36) | 0.143 / 0.132, 13.8 |
| sf/bcs/-40C/1.08V | 0.121 / 0.098 (22) | - | 0.134 / 0.098 (36) | 0.106 / 0.136, 5.1 |
| fs/bcs/-40C/1.08V | 0.116 / 0.100 (17) | 0.126 / 0.100 (26) | 0.134 / 0.099 (35) | 0.179 / 0.133, 22.6 |
| ss/bcs/27C/1.08V | 0.135 / 0.120 (15) | 0.146 / 0.120 (25) | - | 0.147 / 0.159, 10.4 |
| ff/bcs/125C/1.08V | 0.197 / 0.158 (38) | 0.206 / 0.158 (48) | 0.213 / 0.158 (55) | 0.135 / 0.197, 4.4 |
| ff/bcs/125C/1.32V | 0.257 / 0.157 (100) | - | 0.235 / 0.158 (78) | 0.165 / 0.197, 8.7 |
| ss/wcs/-40C/1.32V | 0.159 / 0.096 (62) | - | 0.146 / 0.097 (49) | 0.171 / 0.133, 20.1 |

The tail (xt) keeps the same VDS as today (0.131 V against VDSAT 0.110 V at
ss/wcs/-40C/1.08V); the stage-1 load x7a 0.350 V against 0.225 V at
ff/bcs/125C/1.08V. The booster works at the triode edge at the hot 1.08 V
corners and at sf/-40C (gm/gds 4 to 5): that is the 0.09 V window above, and
why the hot corner gets about +4 dB and not the +5.6 dB of an ideal booster.
Variant K's input device keeps 14 to 38 mV above its saturation edge at
1.08 V, less than today's 35 to 55 mV: the follower's share of the vsp
current sets it. K2, the same circuit with the follower 1.6 um wide instead
of 2.0 um, keeps 23 to 48 mV and measured (ac bench) 76.61 dB at
ff/bcs/125C/1.08V (76.24 at sf/bcs/125C/1.08V), noise 0.1953 / 0.1971 mV,
GBW 166.5 MHz, PM 66.2 deg: better on every row but 0.1 dB of DC gain, see
"K2" below.

### K2 (follower 1.6 um)

Only xgf changes (w=1.6u instead of 2.0u): d1 sits about 10 mV higher, the
input device keeps 23 to 48 mV above its saturation edge at 1.08 V (table
above). Ac bench (present design in brackets):

| corner | DC gain dB | noise mV | GBW MHz | PM deg |
|---|---|---|---|---|
| ff/bcs/125C/1.08V | 76.61 (72.36) | 0.1953 (0.1956) | 205.2 (206.1) | 72.6 (71.7) |
| sf/bcs/125C/1.08V | 76.24 | 0.1917 | 190.3 | 71.3 |
| ff/bcs/125C/1.32V | 80.00 (75.65) | 0.1971 (0.1974) | 213.3 (211.2) | 73.8 (73.2) |
| ss/wcs/125C/1.08V | 79.77 (74.09) | 0.1751 (0.1744) | 166.5 (165.9) | 74.8 (74.3) |
| ss/bcs/27C/1.08V | 84.42 (77.75) | 0.1652 (0.1646) | 232.1 (232.5) | 66.2 (65.9) |

Settle and flip benches (present design in brackets):

| corner | settling LSB | current uA | slew V/us | output CM mV | gain error % (flip) |
|---|---|---|---|---|---|
| ff/bcs/125C/1.08V | 0.020 (0.021) | 551.3 (553.6) | 119 (118) | 14.9 (14.2) | 0.0428 (0.0794) |
| sf/wcs/125C/1.32V | 0.015 (0.051) | 544.5 (543.8) | 125 (117) | 11.3 (10.7) | 0.0269 (0.0450) |
| ff/wcs/125C/1.32V | 0.002 (0.038) | 569.8 (568.7) | 133 (125) | 14.3 (13.8) | 0.0269 (0.0494) |
| ss/wcs/125C/1.32V | 0.015 (0.046) | 530.1 (529.7) | 121 (114) | 10.6 (10.4) | 0.0181 (0.0419) |
| ss/wcs/-40C/1.08V | 0.021 (0.000) | 450.3 (450.5) | 117 (115) | 13.2 (13.0) | 0.0119 (0.0312) |

All 135 corners (ac bench), worst line of each figure: DC gain 76.24 dB at
sf/bcs/125C/1.08V, noise 0.1971 mV at ff/bcs/125C/1.32V, GBW 166.5 MHz at
ss/wcs/125C/1.08V, phase margin 66.2 deg at ss/bcs/27C/1.08V.

K2 is the variant to carry on: it holds noise, GBW and phase margin at
their present worst values or better, keeps more of the input device's
headroom than K, and costs 1.1 uA on the current row (569.8 against 568.7 uA
at ff/wcs/125C/1.32V; K: +0.5 uA).

### Exact changes (against the design `prawn design targets/adc10b20m.tcl` writes today)

Parameters of subckt opamp:

    .param w_nc=48u  ng_nc=24  l_nc=0.4u   (was 84u, 42, 0.70u: cascode gm/ID 16 kept, shorter for less Cgs and C(d1))
    .param w_b4=4.30u                       (was 4.00u: the output-device diode xb4 7.5 % wider, output current -5 % (mirror))
    .param cc_s=25.2                        (was 24.69: Miller capacitor +4.2 %)
    .param rz_l=5.9u                        (was 5.57u: nulling resistor +6 %)

Netlist lines (subckt opamp):

    xb10 vbn2 vref1 vdd vdd sg13_lv_pmos w=4.00u l={l_out} ng={ng_b4}   (was w={w_b4}: the stage-2 CMFB replica keeps its width, so it copies the smaller output current)
    x3a o1a g3a d1a vss sg13_lv_nmos w={w_nc} l={l_nc} ng={ng_nc}       (gate was vbnc)
    x3b o1b g3b d1b vss sg13_lv_nmos w={w_nc} l={l_nc} ng={ng_nc}       (gate was vbnc)
    * gain boosters of the stage-1 cascodes: PMOS common source per side
    xga g3a d1a vsp vdd sg13_lv_pmos w=5.4u l=0.5u ng=2
    xgb g3b d1b vsp vdd sg13_lv_pmos w=5.4u l=0.5u ng=2
    * their sinks: 4 fingers of the bias network's 2 um x 2 um NMOS (5.7 uA)
    xgna g3a ibias vss vss sg13_lv_nmos w={4*w_b0/ng_b0} l={l_t} ng=4
    xgnb g3b ibias vss vss sg13_lv_nmos w={4*w_b0/ng_b0} l={l_t} ng=4
    * vsp: PMOS follower of the cascode replica's source xb3d (so d1 sits where
    * today's vbnc bias puts it), fed by a PMOS mirror of one bias unit x 10
    xgf vss xb3d vsp vdd sg13_lv_pmos w=2.0u l=0.5u ng=2   (K2: w=1.6u)
    xgs vsp vbq vdd vdd sg13_lv_pmos w=53.4u l=2u ng=10
    xgq vbq vbq vdd vdd sg13_lv_pmos w=5.34u l=2u ng=1
    xgqn vbq ibias vss vss sg13_lv_nmos w={1*w_b0/ng_b0} l={l_t} ng=1
    * booster outputs: MIM to ground, 7.02 um square (75 fF nominal)
    xcga g3a vss cap_cmim l=7.02u w=7.02u m=1
    xcgb g3b vss cap_cmim l=7.02u w=7.02u m=1

vbnc now biases only the replica xb3c. Current drawn by the new devices: the
two sinks 2 x 5.7 uA, the follower's share and the mirror diode, 13 to 16 uA
at 125 C; paid back by the output stage (idd at the operating point 618.7
against 626.2 uA at ff/bcs/125C/1.08V).

## What this study does not cover

* Layout: g3a/g3b are high-impedance nodes next to the stage-1 outputs
  (coupling from o1 through Cgd of the cascode is part of the loop); the
  boosters, the follower and the 75 fF capacitors need placing in the
  op-amp's layout and the sign-off again (extraction, DRC/LVS).
* Mismatch: booster offset (follower against booster VSG) shifts d1a against
  d1b; input-referred through gds1/gm1 (about 1/12). Not run (no MC here).
* The sizing code: the change is a hand edit. Making it PRAWN's would need
  the booster devices in netlist.tcl's roles, the cascode length in the
  target (l_casc 0.4), and the output-mirror/Rz/Cc retune expressed through
  target keys (the output current is set through xb4's width here, not
  through the sizing's I2).
* The current row's reserve: today's full form already reads 572.97 uA at
  ff/wcs/125C/1.32V against the 570 uA reserve (568.7 uA measured here with
  the same bench at this commit); variant K holds it, it does not fix it.
* Output range, PSRR, CMFB start-up from far off, the stage benches (sgain,
  fft) and the full check were not run for the variants.

## Reproducing

Scripts (kept outside the repository, in /tmp/gbx during the study):
a generator that copies the design folder `prawn::bench::writeDesign`
writes and applies the edits above; runners that call
`prawn::bench::deck` with the ac, settle and flip benches at chosen corners
and print the figures (input-referred noise as in the brief); an
operating-point dump and a per-device `.noise` breakdown. All runs with
`taskset -c 2`.
