# op-amp layout sign-off, target adc10b20m

Design: `adc10b20m/opamp.sp`; layout `opamp` drawn by `blocks/opamp/layout.tcl` (Magic, the kit's generators).

Run 2026-12-17 23:05 UTC at commit ca010d3; the whole run 133 s wall.

| check | result | wall time, CPU |
|---|---|---|
| generation (Magic, rppd repair, shield markers) | done | 4.8 s, 4.7 s |
| kit DRC, full deck (main + maximal + antenna), no density | pass, 0 markers | 19.4 s, 19.4 s |
| Magic drc(full), flattened GDS (second opinion) | 40 markers | 12.7 s, 12.7 s |
| kit LVS against the CDL of opamp.sp (pins by name, both ways) | match, 15 of the schematic's 15 pins | 3.8 s, 3.9 s |
| rppd in the extracted netlist | 2 (schematic 2) | |
| guard rings (closed, contacts, Metal1, well) | pass, 9 rings | |
| supply shield (present, on vss, guarding) | pass, 15 pieces | |

Verdict: **PASS**

Layout: 120.80 x 334.63 um (40423 um²); 36 sg13_lv_nmos, 25 sg13_lv_pmos, 2 rppd, 10 cap_cmim; 88 MOS units and 50 dummies; 6 p+ rings, 3 n-well rings; 15 shield pieces.
Extracted devices: 10 cap_cmim, 2 rppd, 36 sg13_lv_nmos, 25 sg13_lv_pmos.

## Extraction

klayout-pex 0.6.12 2.5D, mode CC (coupling capacitances, nets whole), the MIM kept as cap_cmim (`--blackbox true`), on the layout with its 18 internal nets labelled; design folder `build/extracted/adc10b20m` (its opamp.sp holds the extracted subckt with the schematic's pins, the rest of the design unchanged): 850 MOS fingers merged into 83 devices (33 named as the schematic's), 384 capacitors. kpex 83.4 s (83.5 s CPU), Magic's flat extraction 0.9 s (0.8 s CPU).

Cross-check, coupling of cm2 to outn: kpex 2.5D 7.930 fF, Magic 14.124 fF, Magic/kpex 1.78.

kpex's figures are the ones simulated; Magic 8.3.629 counts same-layer sidewall coupling off the kit's coefficients (about 2x, signoff-notes item 14), so pairs that couple side by side on one layer read higher there.

| nets | kpex 2.5D (fF) | Magic (fF) | Magic/kpex |
|---|---|---|---|
| cm2, outn | 7.930 | 14.124 | 1.78 |
| inp, inn | 0.262 | 0.261 | 1.0 |
| outp, outn | 0.854 | 0.831 | 0.97 |
| o1a, o1b | 3.739 | 5.790 | 1.55 |
| p1, p2 | 1.473 | 2.625 | 1.78 |

The extracted design in prawn check's ac bench at tt/typ/27C/1.20V, beside the schematic's:

| row | schematic | extracted | unit |
|---|---|---|---|
| noise | 0.1615 | 0.1585 | mV |
| dc_gain | 79.11 | 78.91 | dB |
| phase_margin | 71.22 | 66.45 | deg |
| gbw | 242.5 | 220.3 | MHz |
| psrr_dc | 229.5 | 80.06 | dB |
| psrr_10m | 236.1 | 66.18 | dB |
| output_swing | 1.799 | 1.799 | Vpp |

Where Magic's DRC disagrees with the kit deck:
- MIM.e: kit 0, Magic 40. Magic's MIM.e (TopMetal1 not reached from the cap's Vmim through TopMetal1, grown 0.6 um, against MIM) does not see a cap_cmim's own top plate as related once the cell is read back from GDS and flattened: it marks the outline of every cap (4 edges each). The kit deck's MIM.e (TopMetal1 separation to MIM, 0.6 um) reports nothing; other nets' TopMetal1 is kept over 0.6 um from every MIM (signoff-notes item 4). Magic's own database, flattened before GDS, shows none.
