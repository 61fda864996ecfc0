# op-amp layout sign-off, target adc10b20m

Design: `adc10b20m/opamp.sp`; layout `opamp` drawn by `blocks/opamp/layout.tcl` (Magic, the kit's generators).

Run 2026-12-17 06:15 UTC at commit bd23653; the whole run 138 s wall.

| check | result | wall time, CPU |
|---|---|---|
| generation (Magic, rppd repair, shield markers) | done | 5.1 s, 5.0 s |
| kit DRC, full deck (main + maximal), no density | pass, 0 markers | 15.4 s, 15.3 s |
| Magic drc(full), flattened GDS (second opinion) | 40 markers | 13.5 s, 13.5 s |
| kit LVS against the CDL of opamp.sp | match | 3.7 s, 3.9 s |
| rppd in the extracted netlist | 2 (schematic 2) | |
| guard rings (closed, contacts, Metal1, well) | pass, 9 rings | |
| supply shield (present, on vss, guarding) | pass, 15 pieces | |

Verdict: **PASS**

Layout: 120.80 x 334.63 um (40423 um²); 36 sg13_lv_nmos, 25 sg13_lv_pmos, 2 rppd, 10 cap_cmim; 88 MOS units and 50 dummies; 6 p+ rings, 3 n-well rings; 15 shield pieces.
Extracted devices: 10 cap_cmim, 2 rppd, 36 sg13_lv_nmos, 25 sg13_lv_pmos.

## Extraction

klayout-pex 0.6.12 2.5D, mode CC (coupling capacitances, nets whole), the MIM kept as cap_cmim (`--blackbox true`), on the layout with its 18 internal nets labelled; design folder `build/extracted/adc10b20m` (its opamp.sp holds the extracted subckt with the schematic's pins, the rest of the design unchanged): 895 MOS fingers merged into 83 devices (33 named as the schematic's), 386 capacitors. kpex 90.6 s (90.6 s CPU), Magic's flat extraction 1.4 s (1.3 s CPU).

Cross-check, coupling of cm2 to outn: kpex 2.5D 7.978 fF, Magic 14.211 fF, Magic/kpex 1.78.

kpex's figures are the ones simulated; Magic 8.3.629 counts same-layer sidewall coupling off the kit's coefficients (about 2x, signoff-notes item 14), so pairs that couple side by side on one layer read higher there.

| nets | kpex 2.5D (fF) | Magic (fF) | Magic/kpex |
|---|---|---|---|
| cm2, outn | 7.978 | 14.211 | 1.78 |
| inp, inn | 0.262 | 0.261 | 1.0 |
| outp, outn | 1.115 | 1.251 | 1.12 |
| o1a, o1b | 3.788 | 5.814 | 1.53 |
| p1, p2 | 1.473 | 2.625 | 1.78 |

The extracted design in prawn check's ac bench at tt/typ/27C/1.20V, beside the schematic's:

| row | schematic | extracted | unit |
|---|---|---|---|
| noise | 0.1617 | 0.1586 | mV |
| dc_gain | 79.14 | 78.96 | dB |
| phase_margin | 72.47 | 67.29 | deg |
| gbw | 246.7 | 223.8 | MHz |
| psrr_dc | 252.8 | 78.52 | dB |
| psrr_10m | 247.2 | 66 | dB |
| output_swing | 1.799 | 1.799 | Vpp |

Where Magic's DRC disagrees with the kit deck:
- MIM.e: kit 0, Magic 40. Magic's MIM.e (TopMetal1 not reached from the cap's Vmim through TopMetal1, grown 0.6 um, against MIM) does not see a cap_cmim's own top plate as related once the cell is read back from GDS and flattened: it marks the outline of every cap (4 edges each). The kit deck's MIM.e (TopMetal1 separation to MIM, 0.6 um) reports nothing; other nets' TopMetal1 is kept over 0.6 um from every MIM (signoff-notes item 4). Magic's own database, flattened before GDS, shows none.
