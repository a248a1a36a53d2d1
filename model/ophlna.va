// Behavioural model of the ophlna cascode LNA, in the topology of its transistors.
`include "constants.vams"
`include "disciplines.vams"

module ophlna_lna(rfin, rfout, bias_en, bypass, vdd, vss);
    inout rfin, rfout, bias_en, bypass, vdd, vss;
    electrical rfin, rfout, bias_en, bypass, vdd, vss;
    electrical nlg, gin, g1, s1, nls, d1, vcas, nld, nct, state;

    // INPUT NETWORK
    parameter real lg = 14.8e-9;      // gate inductor
    parameter real rlg = 4.65;        // its loss at 1.5 GHz
    parameter real rg = 2.3;          // M1's gate resistance, lumped
    parameter real cgin = 0;          // wiring at gin
    parameter real cblk = 2.54e-12;
    parameter real cg1 = 0;           // wiring and switch at g1
    parameter real rbig = 60e3;
    parameter real rclosed = 1.8e3;   // Rsw and the closed transmission gate

    // M1
    parameter real gm1 = 0.07;
    parameter real gmb1 = 0.012;
    parameter real gds1 = 4.5e-3;
    parameter real a2 = 0;            // second-order term of the drain current, A/V^2
    parameter real a3 = 0;            // cubic term, A/V^3
    parameter real cgs1 = 0.35e-12;
    parameter real cgd1 = 0.17e-12;
    parameter real csb1 = 0.3e-12;    // source junction and wiring at s1
    parameter real sid1 = 1e-21;      // drain noise, A^2/Hz

    // CASCODE NODE AND M2
    parameter real cd1 = 0.5e-12;     // junctions and wiring at d1
    parameter real cgs2 = 0.25e-12;
    parameter real cgd2 = 0.1e-12;
    parameter real cvcas = 0.1e-12;   // M2's gate-bulk charge and wiring at vcas
    parameter real cdec = 1.8e-12;    // vcas decoupling, in the top level and the core
    parameter real rvcas = 8e3;       // bias network seen from vcas
    parameter real gm2 = 0.06;
    parameter real gmb2 = 0.01;
    parameter real gds2 = 3e-3;
    parameter real sid2 = 1e-21;

    // WIRING COUPLING
    // between the signal nets of the drawn core, in place of its own extraction
    parameter real c_gin_s1 = 0;
    parameter real c_gin_d1 = 0;
    parameter real c_gin_out = 0;
    parameter real c_g1_out = 0;
    parameter real c_s1_d1 = 0;
    parameter real c_s1_out = 0;
    parameter real c_d1_out = 0;
    parameter real c_gin_vcas = 0;
    parameter real c_g1_vcas = 0;
    parameter real c_s1_vcas = 0;

    // LOAD TANK
    parameter real cout = 0.2e-12;    // M2's drain and the wiring at rfout
    parameter real ld = 4.5e-9;
    parameter real rld = 5.3;
    parameter real ct = 2.0e-12;
    parameter real rct = 0.56;        // Ct's series metal, loss above the band

    // DEGENERATION
    parameter real ls = 1.05e-9;
    parameter real rls = 1.24;

    // BIAS STATE
    parameter real tau_closed = 10e-9; // gate settling with the bypass closed
    parameter real tau_open = 150e-9;  // through Rbig alone
    parameter real sharpness = 20;     // logic thresholds at half supply

    branch (rfin, nlg) blg;
    branch (s1, nls) bls;
    branch (vdd, nld) bld;

    real supply, enabled, closed, bias, tau, vgs, vbs;

    analog begin
        supply = max(V(vdd, vss), 0.1);
        enabled = 0.5*(1 + tanh(sharpness*(V(bias_en, vss)/supply - 0.5)));
        closed = 0.5*(1 + tanh(sharpness*(V(bypass, vss)/supply - 0.5)));

        // BIAS STATE
        // The state is the share of the settled bias, 0 asleep and 1 awake.
        bias = V(state, vss);
        tau = tau_open + (tau_closed - tau_open)*closed;
        I(state, vss) <+ tau*ddt(V(state, vss)) + bias - enabled;

        // INPUT NETWORK
        V(blg) <+ lg*ddt(I(blg));
        // Lg's loss and the gate resistance in series, one noisy resistor
        I(nlg, gin) <+ V(nlg, gin)/(rlg + rg) + white_noise(4*`P_K*$temperature/(rlg + rg), "rgate");
        I(gin, vss) <+ cgin*ddt(V(gin, vss));
        I(gin, g1) <+ cblk*ddt(V(gin, g1));
        I(g1, vss) <+ cg1*ddt(V(g1, vss));
        I(g1, vss) <+ V(g1, vss)/rbig + white_noise(4*`P_K*$temperature/rbig, "rbig");
        I(g1, vss) <+ closed*V(g1, vss)/rclosed
                      + white_noise(closed*4*`P_K*$temperature/rclosed, "rclosed");

        // M1
        vgs = V(g1, s1);
        vbs = V(vss, s1);
        I(g1, s1) <+ cgs1*ddt(vgs);
        I(g1, d1) <+ cgd1*ddt(V(g1, d1));
        I(s1, vss) <+ csb1*ddt(V(s1, vss));
        I(d1, s1) <+ bias*(gm1*vgs + a2*vgs*vgs + a3*vgs*vgs*vgs + gmb1*vbs)
                     + gds1*V(d1, s1) + white_noise(bias*sid1, "m1");

        // M2
        // The decoupling leaves vcas swinging at 1.5 GHz, mostly through Cgd2 from rfout.
        I(d1, vss) <+ cd1*ddt(V(d1, vss));
        I(vcas, d1) <+ cgs2*ddt(V(vcas, d1));
        I(vcas, rfout) <+ cgd2*ddt(V(vcas, rfout));
        I(vcas, vss) <+ (cvcas + cdec)*ddt(V(vcas, vss));
        I(vcas, vss) <+ V(vcas, vss)/rvcas + white_noise(4*`P_K*$temperature/rvcas, "rvcas");
        // rfout is taken about vdd, so that no DC flows through the model's devices
        I(rfout, d1) <+ bias*(gm2*V(vcas, d1) + gmb2*V(vss, d1)) + gds2*(V(rfout, vdd) - V(d1, vss))
                        + white_noise(bias*sid2, "m2");

        // WIRING COUPLING
        I(gin, s1) <+ c_gin_s1*ddt(V(gin, s1));
        I(gin, d1) <+ c_gin_d1*ddt(V(gin, d1));
        I(gin, rfout) <+ c_gin_out*ddt(V(gin, rfout));
        I(g1, rfout) <+ c_g1_out*ddt(V(g1, rfout));
        I(s1, d1) <+ c_s1_d1*ddt(V(s1, d1));
        I(s1, rfout) <+ c_s1_out*ddt(V(s1, rfout));
        I(d1, rfout) <+ c_d1_out*ddt(V(d1, rfout));
        I(gin, vcas) <+ c_gin_vcas*ddt(V(gin, vcas));
        I(g1, vcas) <+ c_g1_vcas*ddt(V(g1, vcas));
        I(s1, vcas) <+ c_s1_vcas*ddt(V(s1, vcas));

        // LOAD TANK
        I(rfout, vss) <+ cout*ddt(V(rfout, vss));
        V(bld) <+ ld*ddt(I(bld));
        I(nld, rfout) <+ V(nld, rfout)/rld + white_noise(4*`P_K*$temperature/rld, "rld");
        I(rfout, nct) <+ V(rfout, nct)/rct + white_noise(4*`P_K*$temperature/rct, "rct");
        I(nct, vdd) <+ ct*ddt(V(nct, vdd));

        // DEGENERATION
        V(bls) <+ ls*ddt(I(bls));
        I(nls, vss) <+ V(nls, vss)/rls + white_noise(4*`P_K*$temperature/rls, "rls");
    end
endmodule
