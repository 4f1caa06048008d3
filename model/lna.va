`include "disciplines.vams"
`include "constants.vams"

// Behavioural model of the lna, fitted to block simulations at one corner.
module lna_model(vdd, vss, in, en, hg, lo, outp, outn);
    inout vdd, vss, in, en, hg, lo, outp, outn;
    electrical vdd, vss, in, en, hg, lo, outp, outn;
    electrical cgo, cso, drive, gate2, sfp, sfn;

    // Each parameter but tc has a value for each range: high gain (_hg), low gain (_lg) and the third range (_r3).

    // INPUT
    parameter real vx_hg = 0.5, vx_lg = 0.5, vx_r3 = 0.5;       // DC level of in
    parameter real cin_hg = 0, cin_lg = 0, cin_r3 = 0;          // input capacitance, CS coupling included
    parameter real d1_hg = 0, d1_lg = 0, d1_r3 = 0;             // input current beside the CG path, cubic
    parameter real d2_hg = 0, d2_lg = 0, d2_r3 = 0;
    parameter real d3_hg = 0, d3_lg = 0, d3_r3 = 0;

    // CG PATH: i1(v) from in into the CG drain
    parameter real a1_hg = 0, a1_lg = 0, a1_r3 = 0;
    parameter real a2_hg = 0, a2_lg = 0, a2_r3 = 0;
    parameter real a3_hg = 0, a3_lg = 0, a3_r3 = 0;
    parameter real g1_hg = 1e-3, g1_lg = 1e-3, g1_r3 = 1e-3;    // CG drain conductance
    parameter real c1_hg = 0, c1_lg = 0, c1_r3 = 0;
    parameter real gf1_hg = 0, gf1_lg = 0, gf1_r3 = 0;          // CG drain back to in
    parameter real cf1_hg = 0, cf1_lg = 0, cf1_r3 = 0;
    parameter real vcgo_hg = 1, vcgo_lg = 1, vcgo_r3 = 1;

    // CS PATH: i2(u) drawn from the CS drain, u the gate swing
    parameter real kc_hg = 1, kc_lg = 1, kc_r3 = 1;             // gate swing over input swing
    parameter real tc = 1e-9;                                   // coupling time constant
    parameter real b1_hg = 0, b1_lg = 0, b1_r3 = 0;
    parameter real b2_hg = 0, b2_lg = 0, b2_r3 = 0;
    parameter real b3_hg = 0, b3_lg = 0, b3_r3 = 0;
    parameter real g2_hg = 1e-3, g2_lg = 1e-3, g2_r3 = 1e-3;    // CS drain conductance
    parameter real c2_hg = 0, c2_lg = 0, c2_r3 = 0;
    parameter real cf2_hg = 0, cf2_lg = 0, cf2_r3 = 0;          // CS drain back to in, through Cc
    parameter real vcso_hg = 1, vcso_lg = 1, vcso_r3 = 1;

    // FOLLOWERS: output over drain swing, cubic
    parameter real vop_hg = 0, vop_lg = 0, vop_r3 = 0;
    parameter real p1_hg = 1, p1_lg = 1, p1_r3 = 1;
    parameter real p2_hg = 0, p2_lg = 0, p2_r3 = 0;
    parameter real p3_hg = 0, p3_lg = 0, p3_r3 = 0;
    parameter real gop_hg = 1e-2, gop_lg = 1e-2, gop_r3 = 1e-2;
    parameter real cop_hg = 0, cop_lg = 0, cop_r3 = 0;
    parameter real von_hg = 0, von_lg = 0, von_r3 = 0;
    parameter real n1_hg = 1, n1_lg = 1, n1_r3 = 1;
    parameter real n2_hg = 0, n2_lg = 0, n2_r3 = 0;
    parameter real n3_hg = 0, n3_lg = 0, n3_r3 = 0;
    parameter real gon_hg = 1e-2, gon_lg = 1e-2, gon_r3 = 1e-2;
    parameter real con_hg = 0, con_lg = 0, con_r3 = 0;

    // NOISE: white densities in A^2/Hz and flicker coefficients in A^2, density k/f
    parameter real scg_hg = 0, scg_lg = 0, scg_r3 = 0;          // CG channel, between in and the CG drain
    parameter real sin_hg = 0, sin_lg = 0, sin_r3 = 0;          // tail and bias, at in
    parameter real s1_hg = 0, s1_lg = 0, s1_r3 = 0;             // CG load, at the CG drain
    parameter real s2_hg = 0, s2_lg = 0, s2_r3 = 0;             // CS device and load, at the CS drain
    parameter real sop_hg = 0, sop_lg = 0, sop_r3 = 0;          // followers, at their outputs
    parameter real son_hg = 0, son_lg = 0, son_r3 = 0;
    parameter real kcg_hg = 0, kcg_lg = 0, kcg_r3 = 0;
    parameter real kin_hg = 0, kin_lg = 0, kin_r3 = 0;
    parameter real k1_hg = 0, k1_lg = 0, k1_r3 = 0;
    parameter real k2_hg = 0, k2_lg = 0, k2_r3 = 0;
    parameter real kop_hg = 0, kop_lg = 0, kop_r3 = 0;
    parameter real kon_hg = 0, kon_lg = 0, kon_r3 = 0;

    real high, low, third, lo_set, on, v, u, wp, wn;
    real vx, cin, d1, d2, d3, a1, a2, a3, g1, c1, gf1, cf1, vcgo, kc, b1, b2, b3, g2, c2, cf2, vcso;
    real vop, p1, p2, p3, gop, cop, von, n1, n2, n3, gon, con;
    real scg, sinp, s1, s2, sop, son, kcg, kin, k1, k2, kop, kon;

    analog begin
        // RANGE AND ENABLE
        // Every control input is static in every run, so a hard threshold is safe here.
        on = V(en, vss) > 0.5 * V(vdd, vss) ? 1 : 0;
        high = V(hg, vss) > 0.5 * V(vdd, vss) ? 1 : 0;
        lo_set = V(lo, vss) > 0.5 * V(vdd, vss) ? 1 : 0;

        // Exactly one weight is 1: high gain whatever lo is, and with hg low, lo picks the third range.
        low = (1 - high) * (1 - lo_set);
        third = (1 - high) * lo_set;

        vx = high * vx_hg + low * vx_lg + third * vx_r3;  cin = high * cin_hg + low * cin_lg + third * cin_r3;
        d1 = high * d1_hg + low * d1_lg + third * d1_r3;  d2 = high * d2_hg + low * d2_lg + third * d2_r3;
        d3 = high * d3_hg + low * d3_lg + third * d3_r3;
        a1 = high * a1_hg + low * a1_lg + third * a1_r3;  a2 = high * a2_hg + low * a2_lg + third * a2_r3;
        a3 = high * a3_hg + low * a3_lg + third * a3_r3;
        g1 = high * g1_hg + low * g1_lg + third * g1_r3;  c1 = high * c1_hg + low * c1_lg + third * c1_r3;
        gf1 = high * gf1_hg + low * gf1_lg + third * gf1_r3;  cf1 = high * cf1_hg + low * cf1_lg + third * cf1_r3;
        vcgo = high * vcgo_hg + low * vcgo_lg + third * vcgo_r3;
        kc = high * kc_hg + low * kc_lg + third * kc_r3;  b1 = high * b1_hg + low * b1_lg + third * b1_r3;
        b2 = high * b2_hg + low * b2_lg + third * b2_r3;  b3 = high * b3_hg + low * b3_lg + third * b3_r3;
        g2 = high * g2_hg + low * g2_lg + third * g2_r3;  c2 = high * c2_hg + low * c2_lg + third * c2_r3;
        cf2 = high * cf2_hg + low * cf2_lg + third * cf2_r3;
        vcso = high * vcso_hg + low * vcso_lg + third * vcso_r3;
        vop = high * vop_hg + low * vop_lg + third * vop_r3;  p1 = high * p1_hg + low * p1_lg + third * p1_r3;
        p2 = high * p2_hg + low * p2_lg + third * p2_r3;  p3 = high * p3_hg + low * p3_lg + third * p3_r3;
        gop = high * gop_hg + low * gop_lg + third * gop_r3;  cop = high * cop_hg + low * cop_lg + third * cop_r3;
        von = high * von_hg + low * von_lg + third * von_r3;  n1 = high * n1_hg + low * n1_lg + third * n1_r3;
        n2 = high * n2_hg + low * n2_lg + third * n2_r3;  n3 = high * n3_hg + low * n3_lg + third * n3_r3;
        gon = high * gon_hg + low * gon_lg + third * gon_r3;  con = high * con_hg + low * con_lg + third * con_r3;
        scg = high * scg_hg + low * scg_lg + third * scg_r3;  sinp = high * sin_hg + low * sin_lg + third * sin_r3;
        s1 = high * s1_hg + low * s1_lg + third * s1_r3;  s2 = high * s2_hg + low * s2_lg + third * s2_r3;
        sop = high * sop_hg + low * sop_lg + third * sop_r3;  son = high * son_hg + low * son_lg + third * son_r3;
        kcg = high * kcg_hg + low * kcg_lg + third * kcg_r3;  kin = high * kin_hg + low * kin_lg + third * kin_r3;
        k1 = high * k1_hg + low * k1_lg + third * k1_r3;  k2 = high * k2_hg + low * k2_lg + third * k2_r3;
        kop = high * kop_hg + low * kop_lg + third * kop_r3;  kon = high * kon_hg + low * kon_lg + third * kon_r3;

        // INPUT ADMITTANCE
        v = V(in, vss) - vx;
        I(in, vss) <+ on * (d1 * v + d2 * v * v + d3 * v * v * v);

        // With en low the input keeps a small conductance to vx, so the node still has a DC level.
        I(in, vss) <+ (1 - on) * 1e-6 * v;
        I(in, vss) <+ cin * ddt(V(in, vss));
        I(in, vss) <+ white_noise(sinp, "input");
        I(in, vss) <+ flicker_noise(kin, 1, "input_flicker");

        // CG PATH
        // The CG current leaves the input node and enters the CG drain, as in the circuit, so its
        // distortion and noise cancel against the CS path the same way.
        wp = V(cgo, vss) - vcgo;
        I(in, cgo) <+ on * (a1 * v + a2 * v * v + a3 * v * v * v);
        I(in, cgo) <+ white_noise(scg, "cg");
        I(in, cgo) <+ flicker_noise(kcg, 1, "cg_flicker");
        I(cgo, vss) <+ g1 * wp + c1 * ddt(V(cgo, vss));
        I(cgo, vss) <+ white_noise(s1, "cgload");
        I(cgo, vss) <+ flicker_noise(k1, 1, "cgload_flicker");

        // The drain's swing returns to the input through M1's output conductance and gate-drain
        // path, so the input's match follows the load.
        I(cgo, in) <+ on * gf1 * (wp - v) + cf1 * ddt(V(cgo, in));

        // CS PATH
        // The coupling is a unit resistor with a capacitor of tc farads, so its time constant is tc.
        V(drive, vss) <+ kc * v;
        I(drive, gate2) <+ tc * ddt(V(drive, gate2));
        I(gate2, vss) <+ V(gate2, vss);
        u = V(gate2, vss);
        wn = V(cso, vss) - vcso;
        I(cso, vss) <+ on * (b1 * u + b2 * u * u + b3 * u * u * u);
        I(cso, vss) <+ g2 * wn + c2 * ddt(V(cso, vss));
        I(cso, vss) <+ white_noise(s2, "csdrain");
        I(cso, vss) <+ flicker_noise(k2, 1, "csdrain_flicker");

        // The CS drain's swing returns to the input through M2's gate-drain capacitance and Cc.
        I(cso, in) <+ cf2 * ddt(V(cso, in));

        // FOLLOWERS
        V(sfp, vss) <+ vop + on * (p1 * wp + p2 * wp * wp + p3 * wp * wp * wp);
        V(sfn, vss) <+ von + on * (n1 * wn + n2 * wn * wn + n3 * wn * wn * wn);
        I(sfp, outp) <+ gop * V(sfp, outp);
        I(sfn, outn) <+ gon * V(sfn, outn);
        I(outp, vss) <+ cop * ddt(V(outp, vss));
        I(outn, vss) <+ con * ddt(V(outn, vss));
        I(outp, vss) <+ white_noise(sop, "followerp");
        I(outn, vss) <+ white_noise(son, "followern");
        I(outp, vss) <+ flicker_noise(kop, 1, "followerp_flicker");
        I(outn, vss) <+ flicker_noise(kon, 1, "followern_flicker");
    end
endmodule
