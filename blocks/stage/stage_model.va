// PRAWN 1.5-bit pipeline stage, behavioural model (Verilog-A, OpenVAF).
// The same pins as subckt stage (stage.sp), so it drops into a stage's
// place. Its parameters are the figures prawn check measured on the
// transistor stage (build/check/<target>/check.json); prawn::model reads
// them and writes them on the instance. The defaults are an ideal stage.
//
// Scope: a residue amplifier with one static gain error and one input
// offset, a first-order loop (time constant 1/(2 pi fu)) whose error
// signal saturates at the measured slew rate, a lumped input-referred
// noise, two comparators with static offsets and the 1.5-bit decision.
// Not modelled: gain nonlinearity over the swing, the reference
// switches' settling, the second pole (ringing), kickback, the supply's
// and clocks' influence, corners. OpenVAF compiles compact models without
// events or memory variables, so every stored value (sampled input,
// comparator decisions, residue) is an internal node with a capacitance:
// a switch that tracks while its clock is high and holds while it is low.
`include "disciplines.vams"
`include "constants.vams"

module prawn_stage(vdd, vss, vip, vin, cip, cin, refp, refn, vcm, vcmi, rthp, rthn, ibias,
                   p1, p1b, p1e, p1eb, pc, p2, p2b, outp, outn, dh, dl, cm1, cm2);
    inout vdd, vss, vip, vin, cip, cin, refp, refn, vcm, vcmi, rthp, rthn, ibias,
          p1, p1b, p1e, p1eb, pc, p2, p2b, outp, outn, dh, dl, cm1, cm2;
    electrical vdd, vss, vip, vin, cip, cin, refp, refn, vcm, vcmi, rthp, rthn, ibias,
          p1, p1b, p1e, p1eb, pc, p2, p2b, outp, outn, dh, dl, cm1, cm2;
    // stored values: sampled differential input, the two comparator
    // decisions (+-1), differential residue
    electrical s, qh, ql, x;

    // residue gain error (residue / ideal - 1), signed
    parameter real gain_err = 0.0;
    // input-referred differential offset of the residue path (V)
    parameter real vos = 0.0;
    // unity-gain frequency of the MDAC loop (Hz): closed-loop time constant 1/(2 pi fu)
    parameter real fu = 1e9 from (0:inf);
    // slew rate of each single-ended output (V/s); the differential residue slews at twice it
    parameter real sr = 1e10 from (0:inf);
    // input-referred differential noise, rms (V), sampling and amplify phases together
    parameter real vn = 0.0 from [0:inf);
    // comparator offsets (V, differential input): dh flips at +Vref/4 + voff_h, dl at -Vref/4 + voff_l
    parameter real voff_h = 0.0;
    parameter real voff_l = 0.0;
    // average supply current (A)
    parameter real idd = 0.0 from [0:inf);
    // level of the bias pin while it sinks the bench's current (V, through 1 kohm)
    parameter real vbias = 0.5;

    // numerical constants: storage capacitance, switch conductances, the
    // width of the smooth clock and decision steps
    real cst, gon, goff, vsharp, vclk;
    real vhalf, a1, ac, a2, tau, srd, g, d, tgt, err;

    analog begin
        cst = 1e-12; gon = 1e-1; goff = 1e-15; vsharp = 1e-4; vclk = 0.02;
        vhalf = V(vdd, vss) / 2;
        // clock states, 0..1
        a1 = 0.5 * (1 + tanh((V(p1e, vss) - vhalf) / vclk));
        ac = 0.5 * (1 + tanh((V(pc, vss) - vhalf) / vclk));
        a2 = 0.5 * (1 + tanh((V(p2, vss) - vhalf) / vclk));
        tau = 1 / (2 * `M_PI * fu);
        srd = 2 * sr;
        g = 2 * (1 + gain_err);

        // the input is sampled when the top-plate switch opens (p1e falls)
        I(s) <+ cst * ddt(V(s)) + (gon * a1 + goff) * (V(s) - V(vip, vin));
        // the comparators decide when pc rises and hold while it is high
        I(qh) <+ cst * ddt(V(qh)) + (gon * (1 - ac) + goff) * (V(qh) - tanh((V(cip, cin) - V(rthp, rthn) - voff_h) / vsharp));
        I(ql) <+ cst * ddt(V(ql)) + (gon * (1 - ac) + goff) * (V(ql) - tanh((V(cip, cin) + V(rthp, rthn) - voff_l) / vsharp));
        // 1.5-bit logic: dl low gives d = -1, else dh gives +1 or 0
        d = 0.25 * (1 + V(ql)) * (1 + V(qh)) + 0.5 * (1 + V(ql)) - 1;

        // residue: in the amplify phase the loop drives x to its target,
        // linearly with tau near it, at the slew rate far from it; in the
        // sampling phase it rests at zero
        tgt = g * 0.5 * (2 * (V(s) + vos) - d * V(refp, refn));
        err = a2 * tgt - V(x);
        I(x) <+ cst * ddt(V(x)) - cst * srd * tanh(err / (tau * srd));
        // output noise of the loop's first-order band: variance (g vn)^2
        I(x) <+ white_noise(4 * cst * cst * g * g * vn * vn / tau, "stage");

        V(outp, vss) <+ V(vcm, vss) + 0.5 * V(x);
        V(outn, vss) <+ V(vcm, vss) - 0.5 * V(x);
        // decisions valid while pc is high, low during precharge
        V(dh, vss) <+ ac * 0.5 * (1 + V(qh)) * V(vdd, vss);
        V(dl, vss) <+ ac * 0.5 * (1 + V(ql)) * V(vdd, vss);

        I(vdd, vss) <+ idd;
        I(ibias, vss) <+ (V(ibias, vss) - vbias) / 1e3;
        I(cm1, vss) <+ 1e-9 * V(cm1, vss);
        I(cm2, vss) <+ 1e-9 * V(cm2, vss);
    end
endmodule
