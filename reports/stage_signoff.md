# stage layout sign-off, target adc10b20m

Design: `adc10b20m/stage.sp` (with mdac.sp, opamp.sp); layout `stage` drawn by `blocks/stage/layout.tcl` (Magic: the op-amp's and the capacitor array's own generators, the blockgen cells sw, topsw, cmph, cmpl, logic, the decoupling cell, the channels and side bus between them).

Run 2026-12-17 23:10 UTC at commit ca010d3; the whole run 417 s wall.

| check | result | wall time, CPU |
|---|---|---|
| generation (Magic, rppd repair, cells' pins to metal, markers) | done | 10.1 s, 10.1 s |
| kit DRC, full deck (main + maximal + antenna), no density | pass, 0 markers | 33.8 s, 33.8 s |
| Magic drc(full), flattened GDS (second opinion) | 368 markers | 30.7 s, 30.6 s |
| kit LVS against the CDL of stage.sp (with mdac.sp, opamp.sp) | match | 4.7 s, 4.9 s |
| pins of the extracted stage against the schematic's | pass, 26 pins | |
| rppd in the extracted netlist | 2 (schematic 2) | |
| guard rings (closed, contacts, Metal1, well; every MOS in one) | pass, 35 rings | |
| the sub-ADC's own rings between it and the analog core | pass, nband and p | |
| supply shield (present, on vss, guarding) | pass, 122 pieces | |
| the array's dummy ring (capring.py in the stage) | pass, positions 20 held 20 | 1.3 s CPU (three checks) |
| each cell alone (kit DRC full deck, LVS against its part of the netlist, rings): sw, topsw, cmph, cmpl, logic, decap | pass, DRC markers 0/0/0/0/0/0 | 103.1 s CPU |
| the comparators' balance (each cell extracted alone: twin nodes' capacitance, the tail's kick) | pass, cmph: xa/xb 0.0 %, oa/ob 2.5 %, tail kick 0.89 mV; cmpl: xa/xb 0.0 %, oa/ob 2.5 %, tail kick 0.89 mV | 24.4 s CPU |
| antenna ratio of each pin whose gates have no diode (antenna.py, the kit's Ant.b formula; limit 200) | pass, p1e 167.3, p1eb 166.4, p2 111.0, p1 94.9, pc 78.7, p2b 45.9, p1b 45.3, cin 36.9, cip 36.6 | 3.1 s CPU |

Verdict: **PASS**

Layout: 493.9 x 1034.1 um (510690 um²); extracted devices: 27 cap_cmim, 2 dantenna, 2 rppd, 117 sg13_lv_nmos, 78 sg13_lv_pmos.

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

Where Magic's DRC disagrees with the kit deck:
- MIM.e: kit 0, Magic 368. Magic's MIM.e (TopMetal1 not reached from the cap's Vmim through TopMetal1, grown 0.6 um, against MIM) does not see a cap_cmim's own top plate as related once the cell is read back from GDS and flattened: it marks the outline of every cap (4 edges each). The kit deck's MIM.e (TopMetal1 separation to MIM, 0.6 um) reports nothing; other nets' TopMetal1 is kept over 0.6 um from every MIM (signoff-notes item 4). Magic's own database, flattened before GDS, shows none.

## Extraction

klayout-pex 0.6.12 2.5D, mode CC, the MIM kept as cap_cmim, on the layout with the op-amp's 5 probed nets labelled; design folder `build/extracted/adc10b20m` (its stage.sp holds the extracted stage, its opamp.sp the extracted op-amp): 1386 MOS fingers merged into 316 devices, 1331 capacitors; 199 s (199 s CPU).
