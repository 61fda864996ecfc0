* PRAWN 1.5-bit pipeline stage, IHP SG13G2: flip-around MDAC around the
* PRAWN op-amp (opamp.sp), two StrongARM comparators and the 1.5-bit
* decision logic. Transistors (sg13_lv_nmos, sg13_lv_pmos) and MIM
* (cap_cmim) only; PRAWN writes the .param block of stage.
*
* Pins of subckt stage:
*   vdd vss      supply and ground (substrate)
*   vip vin      differential input (1 Vpp differential about vcm)
*   cip cin      sub-ADC comparator inputs: tie to vip vin (separate pins so
*                a bench can feed the sub-ADC its own copy of the input)
*   refp refn    DAC references: vcm +- Vref/2 per side (Vref = 0.5 V diff)
*   vcm          common mode (0.6 V): DAC mid level, op-amp output CM
*   vcmi         top-plate sampling level (op-amp input common mode)
*   rthp rthn    comparator thresholds: vcm +- Vref/8 per side, so the
*                thresholds are +-Vref/4 = +-125 mV differential
*   ibias        op-amp bias current input
*   p1 p1b       sampling phase (bottom plates on the input) and complement
*   p1e p1eb     early sampling phase: the top-plate switch opens first
*                (bottom-plate sampling); the comparators latch on its fall
*   pc           comparator clock: high = evaluate (from the fall of p1e to
*                the end of the amplify phase), low = precharge
*   p2 p2b       amplify phase and complement
*   outp outn    residue
*   dh dl        decisions: dh = vin,diff > +Vref/4, dl = vin,diff > -Vref/4,
*                valid while pc is high
*   cm1 cm2      op-amp CMFB control nodes (for a bench's DC start only)
*
* The clock phases come from the bench (non-overlapping, see README).

* -- logic, own devices at minimum length
.subckt pinv a y vdd vss
.param w_n=0.5u w_p=1u
xn y a vss vss sg13_lv_nmos w={w_n} l=0.13u ng=1
xp y a vdd vdd sg13_lv_pmos w={w_p} l=0.13u ng=1
.ends pinv

.subckt pnand3 a b c y vdd vss
.param w_n=1u w_p=1u
xn1 y a n1 vss sg13_lv_nmos w={w_n} l=0.13u ng=1
xn2 n1 b n2 vss sg13_lv_nmos w={w_n} l=0.13u ng=1
xn3 n2 c vss vss sg13_lv_nmos w={w_n} l=0.13u ng=1
xpa y a vdd vdd sg13_lv_pmos w={w_p} l=0.13u ng=1
xpb y b vdd vdd sg13_lv_pmos w={w_p} l=0.13u ng=1
xpc y c vdd vdd sg13_lv_pmos w={w_p} l=0.13u ng=1
.ends pnand3

* transmission gate: conducts while en is high (enb its complement); used
* only where the level keeps one of its devices well on (references)
.subckt ptg a b en enb vdd vss
.param w_n=1u w_p=2u ng_n=1 ng_p=1 l=0.13u
xn a en b vss sg13_lv_nmos w={w_n} l={l} ng={ng_n}
xp a enb b vdd sg13_lv_pmos w={w_p} l={l} ng={ng_p}
.ends ptg

* bootstrap: while en is high, g sits about VDD*Cb/(Cb+Cg) above in, so
* the NMOS switches it drives (source at in) keep a constant VGS whatever
* the level; while en is low, Cb recharges to VDD and g is held at ground.
* An NMOS transmission gate cannot pass mid-rail levels at the slow, cold,
* low-supply corner (see prawn size: switch characterization).
* In steady state no device sees more than VDD from gate to source or
* drain (the boosted gates do reach in + 0.8 VDD over the body); the two
* PMOS whose sources ride on cbp have their wells there.
.subckt pboot in g en enb vdd vss
.param cb_s=10 w_b=2u
xcb cbp cbn cap_cmim l={cb_s*1u} w={cb_s*1u} m=1
* off: cbp to VDD (gate g low), cbn to ground, g to ground through a
* protecting series device
xm1 cbp g vdd cbp sg13_lv_pmos w={w_b} l=0.13u ng=1
xm2 cbn enb vss vss sg13_lv_nmos w={w_b} l=0.13u ng=1
xm7 g vdd x7 vss sg13_lv_nmos w={w_b} l=0.13u ng=1
xm8 x7 enb vss vss sg13_lv_nmos w={w_b} l=0.13u ng=1
* on: ct falls to cbn, xm4 puts cbp on g, g turns xm3 on and cbn rises
* to in, lifting g to in + VDD
xm5 ct en cbn vss sg13_lv_nmos w={w_b} l=0.13u ng=1
xm6 ct en vdd vdd sg13_lv_pmos w={w_b} l=0.13u ng=1
xm4 g ct cbp cbp sg13_lv_pmos w={w_b} l=0.13u ng=1
xm3 cbn g in vss sg13_lv_nmos w={w_b} l=0.13u ng=1
.ends pboot

* and3 with both output polarities, for a transmission gate's enables
.subckt pand3 a b c y yb vdd vss
xn a b c yb vdd vss pnand3
xi yb y vdd vss pinv w_n=1u w_p=2u
.ends pand3

* StrongARM latch with two input pairs: out goes high when
* (inp - inn) > (rp - rn). clk high evaluates, low precharges.
.subckt psacomp inp inn rp rn out outb clk vdd vss
.param w_ci=1u l_ci=0.13u ng_ci=1 w_ct=1u ng_ct=1 w_cn=1u w_cp=1u w_cr=0.5u
xt tl clk vss vss sg13_lv_nmos w={w_ct} l=0.13u ng={ng_ct}
* branch a carries inp and rn, branch b inn and rp
xia xa inp tl vss sg13_lv_nmos w={w_ci} l={l_ci} ng={ng_ci}
xra xa rn tl vss sg13_lv_nmos w={w_ci} l={l_ci} ng={ng_ci}
xib xb inn tl vss sg13_lv_nmos w={w_ci} l={l_ci} ng={ng_ci}
xrb xb rp tl vss sg13_lv_nmos w={w_ci} l={l_ci} ng={ng_ci}
xna oa ob xa vss sg13_lv_nmos w={w_cn} l=0.13u ng=1
xnb ob oa xb vss sg13_lv_nmos w={w_cn} l=0.13u ng=1
xpa oa ob vdd vdd sg13_lv_pmos w={w_cp} l=0.13u ng=1
xpb ob oa vdd vdd sg13_lv_pmos w={w_cp} l=0.13u ng=1
xr1 oa clk vdd vdd sg13_lv_pmos w={w_cr} l=0.13u ng=1
xr2 ob clk vdd vdd sg13_lv_pmos w={w_cr} l=0.13u ng=1
xr3 xa clk vdd vdd sg13_lv_pmos w={w_cr} l=0.13u ng=1
xr4 xb clk vdd vdd sg13_lv_pmos w={w_cr} l=0.13u ng=1
* the stronger branch pulls its side low: branch a low -> out high;
* equal inverters on both sides keep the latch's load symmetric
xoa oa out vdd vss pinv
xob ob outb vdd vss pinv
.ends psacomp

.subckt stage vdd vss vip vin cip cin refp refn vcm vcmi rthp rthn ibias p1 p1b p1e p1eb pc p2 p2b outp outn dh dl cm1 cm2
* sized by PRAWN for target adc10b20m
.param cdu_s=20.00
.param m_dd=11
.param m_dt=2
.param w_si=28.00u
.param ng_si=14
.param w_sip=56.00u
.param ng_sip=14
.param w_st=48.00u
.param ng_st=24
.param cbs_s=15.81
.param cbf_s=15.81
.param cbt_s=20.30
.param w_b=2.00u
.param w_ci=4.00u
.param ng_ci=2
.param l_ci=0.50u
.param w_ct=8.00u
.param ng_ct=4
.param w_cn=2.00u
.param w_cp=2.00u
.param w_cr=1.00u
* -- sub-ADC: thresholds +Vref/4 (rthp - rthn) and -Vref/4 (rthn - rthp)
xch cip cin rthp rthn dh dhb pc vdd vss psacomp w_ci={w_ci} l_ci={l_ci} ng_ci={ng_ci} w_ct={w_ct} ng_ct={ng_ct} w_cn={w_cn} w_cp={w_cp} w_cr={w_cr}
xcl cip cin rthn rthp dl dlb pc vdd vss psacomp w_ci={w_ci} l_ci={l_ci} ng_ci={ng_ci} w_ct={w_ct} ng_ct={ng_ct} w_cn={w_cn} w_cp={w_cp} w_cr={w_cr}
* decision in the amplify phase: sp (d=+1) = dh.dl, s0 (d=0) = dl./dh,
* sm (d=-1) = /dl; exactly one is high even if a gross offset gave dh./dl
xap p2 dh dl sp spb vdd vss pand3
xa0 p2 dl dhb s0 s0b vdd vss pand3
xam p2 dlb vdd sm smb vdd vss pand3
* -- MDAC, p half: Cs and Cf share the top plate tn (op-amp inn), Cf
* flips onto outp; n half mirrored (top plate tp on inp, Cf onto outn)
xcsp tn bsp cap_cmim l={cs_s*1u} w={cs_s*1u} m=1
xcfp tn bfp cap_cmim l={cf_s*1u} w={cf_s*1u} m=1
xcsn tp bsn cap_cmim l={cs_s*1u} w={cs_s*1u} m=1
xcfn tp bfn cap_cmim l={cf_s*1u} w={cf_s*1u} m=1
* top plates to vcmi while p1e is high; vcmi is a constant level, but
* the gate is bootstrapped as well: at 1.08 V a plain NMOS has too little
* overdrive left at 0.55 V
xbt vcmi gt p1e p1eb vdd vss pboot cb_s={cbt_s} w_b={w_b}
xttp tn gt vcmi vss sg13_lv_nmos w={w_st} l=0.13u ng={ng_st}
xttn tp gt vcmi vss sg13_lv_nmos w={w_st} l=0.13u ng={ng_st}
* dummies of half the top switch's width, both ends on the top plate, on
* while it is off (their own bootstrap, clocked by p1eb): they take back
* the channel charge the top switch leaves on the plates when it opens.
* Without them the op-amp's input common mode fell 44 mV at the start of
* each amplify phase; the tail's charge carried the step into the
* stage-1 output common mode, which the output stage turned into a 20-30
* mV output common-mode error and a memory of the previous residue
* (worst-case benches)
xbtd vcmi gtd p1eb p1e vdd vss pboot cb_s={cbt_s} w_b={w_b}
xtdp tn gtd tn vss sg13_lv_nmos w={w_st/2} l=0.13u ng={ng_st/2}
xtdn tp gtd tp vss sg13_lv_nmos w={w_st/2} l=0.13u ng={ng_st/2}
* bottom plates on the input while p1 is high: bootstrapped, one boosted
* gate per side for the Cs and the Cf switch
xbip vip gip p1 p1b vdd vss pboot cb_s={cbs_s} w_b={w_b}
xisp vip gip bsp vss sg13_lv_nmos w={w_si} l=0.13u ng={ng_si}
xifp vip gip bfp vss sg13_lv_nmos w={w_si} l=0.13u ng={ng_si}
xbin vin gin p1 p1b vdd vss pboot cb_s={cbs_s} w_b={w_b}
xisn vin gin bsn vss sg13_lv_nmos w={w_si} l=0.13u ng={ng_si}
xifn vin gin bfn vss sg13_lv_nmos w={w_si} l=0.13u ng={ng_si}
* amplify: Cf onto the output (bootstrapped from the output: it swings
* through mid-rail), Cs onto the DAC level of the decision
xbop outp gop p2 p2b vdd vss pboot cb_s={cbf_s} w_b={w_b}
xofp outp gop bfp vss sg13_lv_nmos w={w_si} l=0.13u ng={ng_si}
xbon outn gon p2 p2b vdd vss pboot cb_s={cbf_s} w_b={w_b}
xofn outn gon bfn vss sg13_lv_nmos w={w_si} l=0.13u ng={ng_si}
* the references sit 0.25 V from the rails' middle, where a transmission
* gate has one device well on; vcm (d = 0) is mid-rail: bootstrapped
xrpp refp bsp sp spb vdd vss ptg w_n={w_si} w_p={w_sip} ng_n={ng_si} ng_p={ng_sip}
xrmp refn bsp sm smb vdd vss ptg w_n={w_si} w_p={w_sip} ng_n={ng_si} ng_p={ng_sip}
xrpn refn bsn sp spb vdd vss ptg w_n={w_si} w_p={w_sip} ng_n={ng_si} ng_p={ng_sip}
xrmn refp bsn sm smb vdd vss ptg w_n={w_si} w_p={w_sip} ng_n={ng_si} ng_p={ng_sip}
xb0 vcm g0 s0 s0b vdd vss pboot cb_s={cbs_s} w_b={w_b}
xr0p vcm g0 bsp vss sg13_lv_nmos w={w_si} l=0.13u ng={ng_si}
xr0n vcm g0 bsn vss sg13_lv_nmos w={w_si} l=0.13u ng={ng_si}
* No reset switch across the outputs in the sampling phase: a
* transmission gate there (L = 0.13 or 1 um) left 0.03-0.06 % more gain
* error at ff/125 C/1.08 V (sgain bench), and without it the outputs start
* each amplify phase from the open-loop state without losing the 0.5 LSB
* settling (sgain over Monte Carlo seeds)
* -- on-chip decoupling of every reference pin (MIM to vss, units of one
* size so that the kit extracts each group as one device with m): the DAC
* levels carry one sampling capacitor's charge per cycle, so each has m_dd
* units, enough that the charge moves the level by less than ref_kick
* before the source's impedance restores it; the thresholds and vcmi
* carry only gate and top-plate charge: m_dt units
xdrp refp vss cap_cmim l={cdu_s*1u} w={cdu_s*1u} m={m_dd}
xdrn refn vss cap_cmim l={cdu_s*1u} w={cdu_s*1u} m={m_dd}
xdcm vcm vss cap_cmim l={cdu_s*1u} w={cdu_s*1u} m={m_dd}
xdci vcmi vss cap_cmim l={cdu_s*1u} w={cdu_s*1u} m={m_dt}
xdtp rthp vss cap_cmim l={cdu_s*1u} w={cdu_s*1u} m={m_dt}
xdtn rthn vss cap_cmim l={cdu_s*1u} w={cdu_s*1u} m={m_dt}
* -- residue amplifier
xoa vdd vss tp tn outp outn vcm vcmi ibias p1 p1b p2 p2b cm1 cm2 opamp
.ends stage

