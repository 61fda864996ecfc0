# Converter target for PRAWN: 10 bit, 20 MS/s pipeline, first stage.
# key value pairs; units are SI (Hz, V, s, F); temperatures in degrees C.
name            adc10b20m
bits            10
fs              20e6
bits_per_stage  1.5
vfs_diff        1.0
vdd             1.2
vcm             0.6
# op-amp input common mode (top-plate sampling level): below VCM so the
# NMOS input pair and its cascode keep their saturation at 125 C and 1.08 V
vcm_in          0.55
# operating range; kT/C is sized at the hottest corner
tmin_c          -40
tmax_c          125
# spec file whose limits the sizing must meet
spec            spec/stage1.spec
# fraction of the input-referred noise power given to sampling (kT/C);
# the rest goes to the op-amp in the amplify phase. 0.5 at release 0.1; the
# noise bench showed the op-amp's share at the hot corners larger than the
# one-pole estimate (second stage, nulling resistor), so the capacitors
# take a smaller share and grow (0.27: Cs = Cf = 509 fF). 0.22 from release
# 0.3 on: the worst-case benches put the op-amp's share above the budget at
# ff/bcs/125C, where the cap corner's -10 % and the widest bandwidth meet
noise_split     0.22
# op-amp noise excess over one device: gamma*(1+gm_load/gm_in), both sides.
# 2 at release 0.1; the noise bench measured about 5 at the sized Cc; 6
# once the CMFB capacitors stopped loading the output (more of the output
# stage's noise above the loop's unity-gain frequency reaches the output)
opamp_noise_excess 6
# non-overlap between the two clock phases
t_nonoverlap    1e-9
# share of the amplify phase allowed for slewing; the rest settles linearly
# 0.33 since the stage-1 replica sink xb1c copies the input device (issue
# 12's CMFB rework): the stage-1 output common mode no longer sits 10 mV
# above vref1, so the output devices carry their mirrored current, plus
# the 0.3 um device's channel-length modulation at VSD 0.72 V against its
# diode replica's 0.33 V: 9 % more than before at every corner, 604 uA at
# ff/bcs/125C/1.32V against the 600 uA row. I2 = SR (C_L,eff + Cc) is
# slew-bound: 0.33 gives I2 11 % less (142 uA, now near the gm2 bound)
# for 10 % more slewing time: 571 uA there; measured slew stays over
# 110 V/us (row 70)
slew_fraction   0.33
# next stage scaled down by this factor (pipeline capacitor scaling)
next_stage_scale 0.5
# comparator input and switch parasitics at the stage output, per side
c_out_extra     20e-15
# channel lengths (um) of the input pair and the output device
channel_l_in    0.5
channel_l_out   0.3
# Miller capacitor against the effective load
cc_ratio        0.5
# GBW aimed above the required figure: in simulation the loop's unity-gain
# frequency falls about 20 % below gm1/(2 pi Cc) times beta, from the second
# pole and the stage-1 output capacitance the one-pole sizing leaves out
# 1.18 with rz_factor 3.6 (below): the larger nulling resistor's zero
# lifts the loop's crossover, so less gm1 gives the same GBW at the worst
# corner (ss/wcs/125C/1.32V: 166 MHz); 33 uA less
gbw_margin      1.18
# the second pole's distance above the loop's unity-gain frequency (2.2 for
# 60 degrees in the one-pole-plus-one sizing; 4.5 after the benches: the
# cascode and stage-1 output poles take their share of the margin)
# 2.5 once C_L,eff counts the stage-2 CMFB capacitors (4.5 at release 0.2
# stood in for their uncounted load): lower costs no phase margin at the
# worst corner (2.5 to 3.5: 0.3 deg) and saves 35 uA
p2_factor       2.5
# bias network and CMFB current as a fraction of the op-amp branches
bias_overhead   0.15
# later stages and comparators relative to the first stage's power
backend_power_factor 1.2
# gm/ID is capped at this fraction of the measured maximum: deeper weak
# inversion only buys width, not efficiency
gmid_cap_fraction 0.85
# characterization corner used for sizing
corner          ss
# -- op-amp devices beyond the input pair and output device: channel length
# in um and gm/ID in S/A at the sizing corner. Cascodes short and strong
# enough to keep their poles far out; loads and tail long for output
# resistance and low noise; cascode bias diodes deep in strong inversion so
# their VGS leaves the cascoded devices a saturation margin.
# 0.7 um with gm/ID 17: the NMOS cascodes' poles move up, 2 deg more phase
# margin at ss/bcs/27C/1.08V and 4 % less noise, at no cost in DC gain
l_casc          0.7
# output cascode short: its source node's pole sits near the loop's
# unity-gain frequency at L = 1 um (about 600 MHz)
l_ocasc         0.3
# gm/ID 16 (17 before): the stage-1 CMFB's larger continuous capacitors
# (cmfb1_cc, 200 fF) load the Miller node and cost 2.1 deg at
# ss/bcs/27C/1.08V; the cascodes in slightly stronger inversion (84 um
# against 108 um of x3, 104 um of x13) take back 1.2 deg of it (65.9 deg
# there) at the same noise and DC gain; GBW 165.9 MHz at ss/wcs/125C/1.08V
gmid_casc       16
l_load          2.0
gmid_load       8
l_tail          2.0
gmid_tail       12
l_o2            0.5
gmid_o2         16
l_cbias         1.0
gmid_cbias      7
gmid_ocbias     5
# stage-2 CMFB continuous capacitor against the output loads' gate
# capacitance (1.0 at release 0.2 doubled the output load: the worst-case
# bench showed 0.4 gives 6-8 deg more phase margin and no slow tail);
# stage-1 CMFB continuous capacitor (F) on the Miller node (40 fF at
# release 0.2 left the stage-1 output common mode, and so the output
# devices' current, drifting through the residue's transitions); switched
# capacitor of both CMFBs (F) and the error to which it settles within a
# phase (sets the CMFB switches' width). The values: 0.5 and 120 fF
# balance phase margin (both load a node of the loop) against the output
# common mode carrying full-scale residues (22 mV worst at ff/bcs/125C);
# the switched capacitors load neither node while the op-amp amplifies, so
# 300 fF makes the CMFB converge in about four periods. The settling error
# trades the gates' charge injection (hot, fast corners) against their
# settling (cold, slow): 0.01 (5.5 um) put the stage's output common mode
# 46 mV low at ff/bcs/125C/1.08V, 0.06 (3.5 um) 39 mV, 2 um 33 mV but 31
# mV at ss/wcs/-40C/1.08V where 3.5 um reads 21 mV
cmfb_cap_ratio  0.5
# cmfb1_cc 200 fF (120 fF before): in the amplify phase the top plates
# float, and Cf feeds about 0.47 of the output common mode back into the
# op-amp's input common mode; the tail, near its triode edge at the cold
# corners (VDS 0.15 V), turns that into stage-1 current, so the stage's
# common mode drifts through a long amplify phase (a loop gain near one).
# Only the continuous capacitors hold cm1 against it (2 Ccc against 3.2 pF
# of load gates). With the 24 um top switch the long phases at
# sf/bcs/-40C/1.32V and ff/bcs/-40C/1.32V ended 27 and 25.5 mV high; at
# 200 fF 13.7 and 13.1 mV, the stage line 19.6 mV worst (ss/bcs/-40C/1.32V)
cmfb1_cc        200e-15
cmfb_sw_cap     300e-15
cmfb_sw_settle  0.06
# finger width of every matched device (um)
wfinger         2.0
# bias current into the op-amp's ibias pin, and the fraction of it each of
# the bias network's seven branches carries (1 at release 0.2: the bias
# network drew 70 uA, 13 % of the op-amp)
ibias           10e-6
bias_branch     0.5
# nulling resistor Rz = rz_factor/gm2 (rppd, width in um): above 1 the
# zero moves into the left half plane and buys phase margin at the slow
# low-supply corners; more widens the noise bandwidth past the hot corners'
# budget
# 3.6 from issue 12's extraction: the laid-out op-amp loses 4-5 deg of phase
# margin (57 deg at ss/bcs/27C/1.08V with 2.8, against the 60 deg row);
# 3.6 puts the zero under the output pole that the Miller node's
# capacitance holds near the crossover: 68 deg there before layout, for 3 %
# more noise; beyond 4 the pole-zero doublet's slow tail costs settling
# (0.70 LSB at 4.4, ss/wcs/125C/1.32V)
# 3.0 with slew_fraction 0.33: the smaller gm2 moves Rz = rz_factor/gm2 up
# by 11 % and with it the resistor's and the output stage's noise above the
# crossover (0.204 mV at ff/bcs/125C/1.08V at 3.6, over the 0.2 mV row;
# 0.2002 mV at ff/bcs/125C/1.32V at 3.2); at 3.0 (Rz 1.52 kOhm) 0.198 mV
# there and 66.8 deg at ss/bcs/27C/1.08V, 2 deg over the reserve that the
# layout takes (4-5 deg); 2.8 left 65.6 deg and GBW under its reserve
rz_factor       3.0
rz_w            1.0
# -- stage switches and comparators (release 0.2, part 2)
# signal-dependent tracking error of a sampling switch at Nyquist, as a
# fraction of an LSB (peak, before the differential cancellation of the
# even part)
sw_lsb_fraction 0.25
# widest transmission gate accepted for the input switch (um); wider, and
# the input switches are bootstrapped
sw_tg_wmax      50
# bootstrap capacitor against the gate capacitance it lifts
boot_ratio      4
# the boosted gate's wiring in the layout (F), which the capacitor lifts
# too: the stage's first extraction (issue 13) measured 37-41 fF on each
# of gip, gin, gop, gon (the switch cell's bus line between its vss
# shield lines 26 fF, the bootstrap's own nodes and straps the rest);
# without it the boost at typical fell from 0.95 to 0.80 V, the input
# switches' on-resistance rose with it, and the extracted stage's gain
# error was 0.154 % against the schematic's 0.086 % (bootstrap capacitors
# grown 37 % in the extracted netlist: 0.090 %)
boot_wire_cap   40e-15
# top-plate switch time constant (R at vcmi times Cs+Cf) against the input
# switch's (Rmax times Cs). 1 gave 48 um, and the stage's gain error 0.101-
# 0.121 % at every MIM-bcs, 1.08 V corner: bench copies at
# ss/bcs/-40C/1.08V with an ideal top switch or ideal input switches read
# 0.040 and 0.054 % (real: 0.121 %). While the top switch turns off (its
# gate falls for about 0.3 ns there), its channel charge flows through the
# top plates, the capacitors and the still closed input switches, whose
# on-resistance differs between the halves with the input and with the
# previous residue (the bootstrap's floating gate keeps the charge of the
# bottom plates' previous levels: 0.82 V of boost after a +0.48 V residue,
# 0.85 V after -0.48 V): 0.08 mV of the output's charge in the held
# sequence, 0.17 mV after a full-scale residue. Settling needs only 1.25
# um (w_bs_tau). 2 (24 um) reads 0.041 % there and 0.085 % at
# ff/bcs/125C/1.08V, where the op-amp alone (flip bench) reads 0.081 %;
# 12 and 8 um gained nothing more (the memory of the previous residue grows
# again, 0.087 and 0.089 % at ff/bcs/125C/1.08V)
top_tau_ratio   2
# comparator input-pair offset sigma aimed at the offset row divided by
# this (the latch, the clock and the reference pair add to it)
comp_margin     3
# comparator input device length (um)
comp_l          0.5
# on-chip decoupling of the reference pins (refp, refn, vcm; rthp, rthn,
# vcmi): the largest step a DAC level may take when a sampling capacitor's
# charge lands on it (V), the decoupling of the pins that carry no DAC
# charge (F), and the side of the MIM unit the decoupling is built of (um)
ref_kick        50e-3
ref_decap_min   1e-12
decap_unit      20
# -- reserve for layout parasitics at each row's worst corner (release
# 0.3: the layout adds capacitance to every node of the loop). A design
# target, never a limit: the check prints each row's least-margin line a
# second time against it (ROW reserve). In the rows' SI units: GBW 10 %
# above 150 MHz, phase margin 5 deg above 60, DC gain 3 dB above 72,
# settling and gain error 20 % inside 0.5 LSB and 0.1 %, noise and
# current 5 % inside 0.2 mV and 600 uA.
reserve_gbw          165e6
reserve_phase_margin 65
reserve_dc_gain      75
reserve_settling     0.4
reserve_gain_error   0.8e-3
reserve_noise        0.19e-3
reserve_current      570e-6
