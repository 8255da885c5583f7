`include "constants.vams"
`include "disciplines.vams"

// Every node voltage is taken against vcm, the model's signal ground. Each OTA
// sources gm * vl * tanh(vd / vl) into its output, the large-signal law of a
// differential pair whose peak current gm * vl is its tail current, after the
// lag tau of its mirrors. The lag is held on an internal node to ground as
// the current over gm, a voltage, so that the solver's voltage tolerance
// applies to it and no current of it returns through vcm.

module salquad(inp, inn, out, vcm);
    inout inp, inn, out, vcm;
    electrical inp, inn, out, vcm;
    electrical x, n1, n2, c1, c2;
    electrical ma, m1, m2, m3, mf;

    // response: 0 LP, 1 BP, 2 HP, 3 BS, 4 AP, 5 to 7 mute
    (*type="instance"*) parameter integer mode = 1 from [0:7];

    // input ota, inp to x, x8 copy to out
    parameter real gma = 37.7e-6 from (0:inf);
    parameter real vla = 0.1 from (0:inf);
    parameter real roa = 10e6 from (0:inf);
    parameter real cia = 0.1e-12 from [0:inf);
    parameter real coa = 0.1e-12 from [0:inf);
    parameter real taua = 0 from [0:inf);
    parameter real ka8 = -8;

    // ota1, n1 to n2
    parameter real gm1 = 37.7e-6 from (0:inf);
    parameter real vl1 = 0.1 from (0:inf);
    parameter real ro1 = 10e6 from (0:inf);
    parameter real ci1 = 0.1e-12 from [0:inf);
    parameter real co1 = 0.1e-12 from [0:inf);
    parameter real tau1 = 0 from [0:inf);

    // ota2, n2 to x, x8 copy to out
    parameter real gm2 = 37.7e-6 from (0:inf);
    parameter real vl2 = 0.1 from (0:inf);
    parameter real ro2 = 10e6 from (0:inf);
    parameter real ci2 = 0.1e-12 from [0:inf);
    parameter real co2 = 0.1e-12 from [0:inf);
    parameter real tau2 = 0 from [0:inf);
    parameter real k28 = -8;

    // ota3, n1 to x, x8 and x16 copies to out
    parameter real gm3 = 37.7e-6 from (0:inf);
    parameter real vl3 = 0.1 from (0:inf);
    parameter real ro3 = 10e6 from (0:inf);
    parameter real ci3 = 0.1e-12 from [0:inf);
    parameter real co3 = 0.1e-12 from [0:inf);
    parameter real tau3 = 0 from [0:inf);
    parameter real k38 = -8;
    parameter real k316 = -8;

    // current follower, x to z1 on n1, x8 copy zx to out; at low codes the lag
    // inside its loop makes the input look inductive, a negative cif
    parameter real rif = 20e3 from (0:inf);
    parameter real cif = 0.1e-12;
    parameter real af = 1;
    parameter real tauf = 0 from [0:inf);
    parameter real rzf = 10e6 from (0:inf);
    parameter real czf = 0.1e-12 from [0:inf);
    parameter real kf8 = -8;

    // output ota, a conductance from out to vcm; its mirror lag shows at out
    // as a negative capacitance, which the copies and the load outweigh
    parameter real gmo = 300e-6 from (0:inf);
    parameter real vlo = 0.1 from (0:inf);
    parameter real coo = 0;

    // integrating capacitors with their series resistors
    parameter real cc1 = 6e-12 from (0:inf);
    parameter real rs1 = 1e3 from (0:inf);
    parameter real cc2 = 6e-12 from (0:inf);
    parameter real rs2 = 1e3 from (0:inf);

    // x8 copies at out, and wiring of the drawn core
    parameter real cox = 0.5e-12 from [0:inf);
    parameter real cwn1 = 0 from [0:inf);
    parameter real cwn2 = 0 from [0:inf);
    parameter real cwx = 0 from [0:inf);
    parameter real cwo = 0 from [0:inf);

    real ia, i1, i2, i3, ix, io;
    real on_a8, on_lp8, on_bp8, on_bp16, on_hp8;

    analog begin
        // mode decode, as salquad_ctrl
        on_a8 = (mode == 4);
        on_lp8 = (mode == 0 || mode == 3);
        on_bp8 = (mode == 1 || mode == 4);
        on_bp16 = (mode == 4);
        on_hp8 = (mode == 2 || mode == 3);

        // pairs, then mirror lags
        I(ma) <+ V(ma) - vla * tanh(V(inp, inn) / vla) + taua * ddt(V(ma));
        I(m1) <+ V(m1) - vl1 * tanh(V(n1, vcm) / vl1) + tau1 * ddt(V(m1));
        I(m2) <+ V(m2) - vl2 * tanh(V(n2, vcm) / vl2) + tau2 * ddt(V(m2));
        I(m3) <+ V(m3) - vl3 * tanh(V(n1, vcm) / vl3) + tau3 * ddt(V(m3));
        ia = gma * V(ma);
        i1 = gm1 * V(m1);
        i2 = gm2 * V(m2);
        i3 = gm3 * V(m3);
        io = gmo * vlo * tanh(V(out, vcm) / vlo);

        // current follower input, and the current it passes on after its mirror lag
        I(x, vcm) <+ V(x, vcm) / rif + cif * ddt(V(x, vcm));
        I(mf) <+ V(mf) - V(x, vcm) + tauf * ddt(V(mf));
        ix = V(mf) / rif;

        // loop: ii, i_lp and i_bp into x, i_hp out of n1, i1 into n2
        I(vcm, x) <+ ia + i2 + i3;
        I(n1, vcm) <+ af * ix;
        I(vcm, n2) <+ i1;

        // output: selected copies into out, gm_o back to vcm
        I(vcm, out) <+ ka8 * on_a8 * ia + k28 * on_lp8 * i2
            + (k38 * on_bp8 + k316 * on_bp16) * i3;
        I(out, vcm) <+ kf8 * on_hp8 * af * ix;
        I(out, vcm) <+ io;

        // output resistances
        I(x, vcm) <+ V(x, vcm) * (1 / roa + 1 / ro2 + 1 / ro3);
        I(n2, vcm) <+ V(n2, vcm) / ro1;
        I(n1, vcm) <+ V(n1, vcm) / rzf;

        // integrating capacitors
        I(n1, c1) <+ cc1 * ddt(V(n1, c1));
        I(c1, vcm) <+ V(c1, vcm) / rs1;
        I(n2, c2) <+ cc2 * ddt(V(n2, c2));
        I(c2, vcm) <+ V(c2, vcm) / rs2;

        // node capacitances of the blocks and the wiring
        I(inp, vcm) <+ cia * ddt(V(inp, vcm));
        I(inn, vcm) <+ cia * ddt(V(inn, vcm));
        I(x, vcm) <+ (coa + co2 + co3 + cwx) * ddt(V(x, vcm));
        I(n1, vcm) <+ (ci1 + ci3 + czf + cwn1) * ddt(V(n1, vcm));
        I(n2, vcm) <+ (co1 + ci2 + cwn2) * ddt(V(n2, vcm));
        I(out, vcm) <+ (coo + cox + cwo) * ddt(V(out, vcm));
    end
endmodule
