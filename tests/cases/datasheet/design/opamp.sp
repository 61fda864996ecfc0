* PRAWN fully differential two-stage Miller op-amp with switched-capacitor
* common-mode feedback, IHP SG13G2 (sg13_lv_nmos, sg13_lv_pmos, cap_cmim).
* Topology is hand-written here; PRAWN writes the .param block of opamp.
*
* Pins of subckt opamp:
*   vdd vss      supply (1.2 V) and ground; vss is also the substrate
*   inp inn      differential inputs (common mode VCM)
*   outp outn    differential outputs; outp follows inp
*   vcm          output common-mode reference (0.6 V), drives only MIM caps
*   vcmi         input common-mode level (0.55 V), the top-plate sampling
*                level of the MDAC; drives two gates (the input-device
*                copies xb9 and xb1c)
*   ibias        bias current input: the bench sources 1e-05A into it
*   p1 p1b       sampling phase and its complement: the CMFB's switched
*                capacitors share their charge with its control nodes
*   p2 p2b       amplify phase and its complement: they are refreshed
*   cm1 cm2      CMFB control nodes of stage 1 and stage 2, brought out so
*                an AC bench can hold their DC level; leave open in use
*
* Stage 1: NMOS input pair with NMOS cascodes, long PMOS loads whose gates
* are the stage-1 CMFB control cm1. The NMOS intrinsic gain (gm/gds about
* 20 at L=0.5 um) is too low for a plain first stage, so the NMOS side is
* cascoded; a PMOS cascode does not fit: at 125 C the output device's VSG
* leaves the stage-1 output under 0.4 V of room below VDD.
* Stage 2: PMOS common source with cascoded NMOS loads whose gates are the
* stage-2 CMFB control cm2; the cascode doubles the stage's gain in dB,
* which the hot, low-supply corners need. Miller capacitor with a nulling resistor (kit rppd).
* The stage-2 CMFB drives the output loads; its continuous capacitors load
* the outputs in the amplify phase (the sizing counts them in the load), so
* they are a fraction of the loads' gate capacitance. The stage-1 CMFB's
* continuous capacitors sit on the Miller node: large enough to hold the
* stage-1 output common mode through the output's transitions (it sets
* the output devices' current), small beside the node's own capacitance.
* Stage-1 CMFB holds the stage-1 output at vref1, the gate voltage of a
* PMOS replica of the output device, so the output current is mirrored.

.subckt sccmfb outp outn vref vbias ctl pr prb pc pcb vdd vss
* Continuous caps from each output to ctl; switched caps refreshed to
* (vref - vbias) while pr is high and put in parallel while pc is high, so
* that at rest ctl = vbias + (mean(outp,outn) - vref). The op-amp connects
* pr to its amplify phase and pc to its sampling phase: the switched caps
* share their charge while the op-amp is idle and never load it while it
* amplifies, so they may be large enough to hold the rest level whatever
* the residue. Transmission gates whose NMOS (w_sw) and PMOS (w_swp) are
* wide enough for each switched cap to settle within a phase at the level
* where the gate is weakest (mid-rail, slow corner): a refresh that does
* not settle leaves a common-mode error that grows with the residue.
.param w_sw=1u w_swp=2u l_sw=0.13u cc_s=5 cs_s=4
xcca outp ctl cap_cmim l={cc_s*1u} w={cc_s*1u} m=1
xccb outn ctl cap_cmim l={cc_s*1u} w={cc_s*1u} m=1
xcsa ta ba cap_cmim l={cs_s*1u} w={cs_s*1u} m=1
xcsb tb bb cap_cmim l={cs_s*1u} w={cs_s*1u} m=1
* refresh: top plates to vref, bottom plates to vbias
xs1an ta pr vref vss sg13_lv_nmos w={w_sw} l={l_sw} ng=1
xs1ap ta prb vref vdd sg13_lv_pmos w={w_swp} l={l_sw} ng=1
xs1bn tb pr vref vss sg13_lv_nmos w={w_sw} l={l_sw} ng=1
xs1bp tb prb vref vdd sg13_lv_pmos w={w_swp} l={l_sw} ng=1
xs2an ba pr vbias vss sg13_lv_nmos w={w_sw} l={l_sw} ng=1
xs2ap ba prb vbias vdd sg13_lv_pmos w={w_swp} l={l_sw} ng=1
xs2bn bb pr vbias vss sg13_lv_nmos w={w_sw} l={l_sw} ng=1
xs2bp bb prb vbias vdd sg13_lv_pmos w={w_swp} l={l_sw} ng=1
* connect: top plates to the outputs, bottom plates to ctl
xs3an ta pc outp vss sg13_lv_nmos w={w_sw} l={l_sw} ng=1
xs3ap ta pcb outp vdd sg13_lv_pmos w={w_swp} l={l_sw} ng=1
xs3bn tb pc outn vss sg13_lv_nmos w={w_sw} l={l_sw} ng=1
xs3bp tb pcb outn vdd sg13_lv_pmos w={w_swp} l={l_sw} ng=1
xs4an ba pc ctl vss sg13_lv_nmos w={w_sw} l={l_sw} ng=1
xs4ap ba pcb ctl vdd sg13_lv_pmos w={w_swp} l={l_sw} ng=1
xs4bn bb pc ctl vss sg13_lv_nmos w={w_sw} l={l_sw} ng=1
xs4bp bb pcb ctl vdd sg13_lv_pmos w={w_swp} l={l_sw} ng=1
.ends sccmfb

.subckt opamp vdd vss inp inn outp outn vcm vcmi ibias p1 p1b p2 p2b cm1 cm2
* sized by PRAWN for target adc10b20m: I1 = 68.4 uA, I2 = 159.8 uA per side, Cc = 923.9 fF, Rz = 1622 ohm
.param w_in=72.00u
.param ng_in=36
.param l_in=0.50u
.param w_nc=100.00u
.param ng_nc=50
.param l_nc=0.70u
.param w_ld=96.00u
.param ng_ld=48
.param l_ld=2.00u
.param w_t=192.00u
.param ng_t=96
.param l_t=2.00u
.param w_out=148.00u
.param ng_out=74
.param l_out=0.30u
.param w_o2=148.00u
.param ng_o2=74
.param l_o2=0.50u
.param w_oc=116.00u
.param ng_oc=58
.param l_oc=0.30u
.param w_b0=14.00u
.param ng_b0=7
.param l_b0=2.00u
.param w_bh=6.00u
.param ng_bh=3
.param l_bh=2.00u
.param w_b1c=4.00u
.param ng_b1c=2
.param l_b1c=0.50u
.param w_b3c=6.00u
.param ng_b3c=3
.param l_b3c=0.70u
.param w_b9=4.00u
.param ng_b9=2
.param l_b9=0.50u
.param w_b2=6.00u
.param ng_b2=3
.param l_b2=2.00u
.param w_b4=4.00u
.param ng_b4=2
.param l_b4=0.30u
.param w_b11=4.00u
.param ng_b11=2
.param l_b11=0.50u
.param w_b11c=4.00u
.param ng_b11c=2
.param l_b11c=0.30u
.param w_b13=0.31u
.param ng_b13=1
.param l_b13=1.00u
.param w_b8=0.68u
.param ng_b8=1
.param l_b8=1.00u
.param ccm2_s=15.75
.param csm2_s=14.09
.param ccm1_s=8.89
.param csm1_s=14.09
.param w_cms=3.50u
.param w_cmsp=7.00u
.param cc_s=24.76
.param rz_w=1.00u
.param rz_l=5.97u
* -- bias: one current pin, mirrors only; each bias branch carries a
* fraction of the pin's current (bh sinks it), so the bias network costs
* less than the pin current per branch
xb0 ibias ibias vss vss sg13_lv_nmos w={w_b0} l={l_t} ng={ng_b0}
* the sinks feeding the PMOS diodes are cascoded so their VDS matches the
* mirrored device's: NMOS gm/gds is only about 25 at L = 2 um. xb1 sets
* the stage-1 loads' current (through xb2) against the tail's, so its
* cascode is a copy of an input device at the same current density, gate
* vcmi: xb1d sits at the tail's own level (vcmi - VGS of the input pair).
* With the cascode of the stage-1 cascodes (gate vbnc) xb1d sat 0.25 V
* above the tail at 125 C: 5 % more load current than tail/2, which the
* stage-1 CMFB took up as 11 mV of stage-1 output common mode, 18 mV at
* the output through the output devices' gm (gm9/gm11 about 1.6).
xb1c vbp vcmi xb1d vss sg13_lv_nmos w={w_b1c} l={l_b1c} ng={ng_b1c}
xb1 xb1d ibias vss vss sg13_lv_nmos w={w_bh} l={l_t} ng={ng_bh}
xb2 vbp vbp vdd vdd sg13_lv_pmos w={w_b2} l={l_ld} ng={ng_b2}
* xb3 feeds the output-device diode xb4 (vref1): its error moves the
* output branch's current, not the common mode (xb10 copies it), so it
* keeps the stage-1 cascodes' gate
xb3c vref1 vbnc xb3d vss sg13_lv_nmos w={w_b3c} l={l_b3c} ng={ng_b3c}
xb3 xb3d ibias vss vss sg13_lv_nmos w={w_bh} l={l_t} ng={ng_bh}
xb4 vref1 vref1 vdd vdd sg13_lv_pmos w={w_b4} l={l_out} ng={ng_b4}
* NMOS cascode gate: a follower copy of the input device (gate vcmi) puts rt
* at the tail's level, and a low-gm/ID diode on top sets the input drain
* above the tail by VOV(b8)-VOV(cascode), tracking the threshold over corners
xb7 vbnc vbp vdd vdd sg13_lv_pmos w={w_b2} l={l_ld} ng={ng_b2}
xb8 vbnc vbnc rt vss sg13_lv_nmos w={w_b8} l={l_b8} ng={ng_b8}
xb9 vdd vcmi rt vss sg13_lv_nmos w={w_b9} l={l_in} ng={ng_b9}
xb12 rt ibias vss vss sg13_lv_nmos w={2*w_bh} l={l_t} ng={2*ng_bh}
* output cascode gate: one low-gm/ID diode, so the load's VDS is
* VOV(b13)-VOV(cascode) whatever the threshold
xb14 vbn3 vbp vdd vdd sg13_lv_pmos w={w_b2} l={l_ld} ng={ng_b2}
xb13 vbn3 vbn3 vss vss sg13_lv_nmos w={w_b13} l={l_b13} ng={ng_b13}
* stage-2 load replica fed by a copy of the output device (gate vref1):
* a cascoded diode (b11 under b11c, as x11 under x13) so cm2 rests where
* the load sinks what the output device sources, at the load's own VDS
xb10 vbn2 vref1 vdd vdd sg13_lv_pmos w={w_b4} l={l_out} ng={ng_b4}
xb11c vbn2 vbn3 s11 vss sg13_lv_nmos w={w_b11c} l={l_oc} ng={ng_b11c}
xb11 s11 vbn2 vss vss sg13_lv_nmos w={w_b11} l={l_o2} ng={ng_b11}
* -- stage 1
xt tail ibias vss vss sg13_lv_nmos w={w_t} l={l_t} ng={ng_t}
x1a d1a inp tail vss sg13_lv_nmos w={w_in} l={l_in} ng={ng_in}
x1b d1b inn tail vss sg13_lv_nmos w={w_in} l={l_in} ng={ng_in}
x3a o1a vbnc d1a vss sg13_lv_nmos w={w_nc} l={l_nc} ng={ng_nc}
x3b o1b vbnc d1b vss sg13_lv_nmos w={w_nc} l={l_nc} ng={ng_nc}
x7a o1a cm1 vdd vdd sg13_lv_pmos w={w_ld} l={l_ld} ng={ng_ld}
x7b o1b cm1 vdd vdd sg13_lv_pmos w={w_ld} l={l_ld} ng={ng_ld}
* -- stage 2: inp -> o1a falls -> outp rises
x9a outp o1a vdd vdd sg13_lv_pmos w={w_out} l={l_out} ng={ng_out}
x9b outn o1b vdd vdd sg13_lv_pmos w={w_out} l={l_out} ng={ng_out}
x13a outp vbn3 s13a vss sg13_lv_nmos w={w_oc} l={l_oc} ng={ng_oc}
x13b outn vbn3 s13b vss sg13_lv_nmos w={w_oc} l={l_oc} ng={ng_oc}
x11a s13a cm2 vss vss sg13_lv_nmos w={w_o2} l={l_o2} ng={ng_o2}
x11b s13b cm2 vss vss sg13_lv_nmos w={w_o2} l={l_o2} ng={ng_o2}
* -- Miller compensation with nulling resistor
xrza o1a za vss rppd w={rz_w} l={rz_l}
xrzb o1b zb vss rppd w={rz_w} l={rz_l}
xcca za outp cap_cmim l={cc_s*1u} w={cc_s*1u} m=1
xccb zb outn cap_cmim l={cc_s*1u} w={cc_s*1u} m=1
* -- common-mode feedback
* refreshed in the amplify phase (p2), connected in the sampling phase (p1)
xcm1 o1a o1b vref1 vbp cm1 p2 p2b p1 p1b vdd vss sccmfb cc_s={ccm1_s} cs_s={csm1_s} w_sw={w_cms} w_swp={w_cmsp}
xcm2 outp outn vcm vbn2 cm2 p2 p2b p1 p1b vdd vss sccmfb cc_s={ccm2_s} cs_s={csm2_s} w_sw={w_cms} w_swp={w_cmsp}
.ends opamp

