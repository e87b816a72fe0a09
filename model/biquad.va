// sassafras-biquad: behavioural model of the running filter at trim code 16,
// ports as cells/biquad.spice without PD and the trim pins T4 to T0

`include "constants.vams"
`include "disciplines.vams"

// odd transfer of one transconductor, Gm*(v - a3*v^3 - a5*v^5 - a7*v^7)
`define TRANSFER(v) (gm * ((v) - a3 * pow((v), 3) - a5 * pow((v), 5) - a7 * pow((v), 7)))

// output charge of one transconductor beyond its small-signal delay, from
// its transcapacitance Ct(v) = ctrans*(1 + ctrans_b2*v^2 + ctrans_b4*v^4)
`define TRANSCHARGE(v) (ctrans * (ctrans_b2 * pow((v), 3) / 3 + ctrans_b4 * pow((v), 5) / 5))

// differential charge per side of one cell input beyond its linear cin,
// from Cin(v) = cin*(1 + cin_b2*v^2 + cin_b4*v^4)
`define INPUT_CHARGE(v) (cin * (cin_b2 * pow((v), 3) / 3 + cin_b4 * pow((v), 5) / 5) / 2)

module biquad(VDD, VSS, INP, INN, OUTP, OUTN, VCM, IREF, RANGE);
    inout VDD, VSS, INP, INN, OUTP, OUTN, VCM, IREF, RANGE;
    electrical VDD, VSS, INP, INN, OUTP, OUTN, VCM, IREF, RANGE;
    electrical n1p, n1n;

    // one transconductor, from the gm_cell bench
    parameter real gm = 11e-6 from (0:inf);
    parameter real a3 = 0.0;
    parameter real a5 = 0.0;
    parameter real a7 = 0.0;
    parameter real ctrans = 0.0;
    parameter real ctrans_b2 = 0.0;
    parameter real ctrans_b4 = 0.0;
    parameter real go = 0.0 from [0:inf);
    parameter real cin = 0.0 from [0:inf);
    parameter real cin_b2 = 0.0;
    parameter real cin_b4 = 0.0;
    parameter real cout = 0.0 from [0:inf);

    // output current noise, differential, one transconductor
    parameter real noise_white = 0.0 from [0:inf);
    parameter real noise_flicker = 0.0 from [0:inf);
    parameter real noise_exponent = 1.0 from (0:inf);

    // supply coupling of one transconductor, per side and side to side
    parameter real gdd = 0.0;
    parameter real gdd_diff = 0.0;
    parameter real vdd0 = 1.8 from (0:inf);

    // range banks per side, switched part out and in
    parameter real cbank1_low = 0.12e-12 from [0:inf);
    parameter real cbank1_high = 4.3e-12 from [0:inf);
    parameter real cbank2_low = 9e-15 from [0:inf);
    parameter real cbank2_high = 8.0e-12 from [0:inf);
    parameter real cwire1 = 15e-15 from [0:inf);
    parameter real cwire2 = 15e-15 from [0:inf);

    // common-mode loop of each node and the IREF input
    parameter real gcm = 44e-6 from (0:inf);
    parameter real riref = 140e3 from (0:inf);
    parameter real range_width = 0.05 from (0:inf);

    real in, v1, v2, supply, selected;
    real c1, c2;
    real i1, i2, i3, i4;

    analog begin
        in = V(INP, INN);
        v1 = V(n1p, n1n);
        v2 = V(OUTP, OUTN);
        supply = V(VDD, VSS) - vdd0;

        // RANGE as a smooth step, since OpenVAF has no events
        selected = 1.0 / (1.0 + exp(-(V(RANGE, VSS) - vdd0 / 2) / range_width));
        c1 = 3 * cout + 2 * cin + cwire1 + cbank1_low + selected * (cbank1_high - cbank1_low);
        c2 = cout + cin + cwire2 + cbank2_low + selected * (cbank2_high - cbank2_low);

        // node 1: C1*dv1/dt = Gm1*vin - Gm3*v2 - Gm4*v1, each Gm with its
        // transcapacitance
        i1 = `TRANSFER(in);
        i3 = `TRANSFER(v2);
        i4 = `TRANSFER(v1);
        I(n1n, n1p) <+ (i1 - i3 - i4) / 2;
        I(n1n, n1p) <+ ddt(`TRANSCHARGE(in) - `TRANSCHARGE(v2) - `TRANSCHARGE(v1)) / 2;

        // node 2: C2*dv2/dt = Gm2*v1
        i2 = `TRANSFER(v1);
        I(OUTN, OUTP) <+ i2 / 2;
        I(OUTN, OUTP) <+ ddt(`TRANSCHARGE(v1)) / 2;

        // output conductance, three cells on node 1 and one on node 2
        I(n1p, n1n) <+ 3 * go / 2 * v1;
        I(OUTP, OUTN) <+ go / 2 * v2;

        // node and input capacitance per side
        I(n1p, VSS) <+ c1 * ddt(V(n1p, VSS));
        I(n1n, VSS) <+ c1 * ddt(V(n1n, VSS));
        I(OUTP, VSS) <+ c2 * ddt(V(OUTP, VSS));
        I(OUTN, VSS) <+ c2 * ddt(V(OUTN, VSS));
        I(INP, VSS) <+ cin * ddt(V(INP, VSS));
        I(INN, VSS) <+ cin * ddt(V(INN, VSS));

        // input capacitance against the differential voltage: gm2 and gm4
        // on node 1, gm3 on node 2, gm1 at the input
        I(n1p, n1n) <+ ddt(2 * `INPUT_CHARGE(v1));
        I(OUTP, OUTN) <+ ddt(`INPUT_CHARGE(v2));
        I(INP, INN) <+ ddt(`INPUT_CHARGE(in));

        // common-mode feedback of each node
        I(n1p, VSS) <+ gcm * ((V(n1p, VSS) + V(n1n, VSS)) / 2 - V(VCM, VSS));
        I(n1n, VSS) <+ gcm * ((V(n1p, VSS) + V(n1n, VSS)) / 2 - V(VCM, VSS));
        I(OUTP, VSS) <+ gcm * ((V(OUTP, VSS) + V(OUTN, VSS)) / 2 - V(VCM, VSS));
        I(OUTN, VSS) <+ gcm * ((V(OUTP, VSS) + V(OUTN, VSS)) / 2 - V(VCM, VSS));

        // supply coupling: three cells drive node 1, one drives node 2
        I(VSS, n1p) <+ 3 * (gdd + gdd_diff / 2) * supply;
        I(VSS, n1n) <+ 3 * (gdd - gdd_diff / 2) * supply;
        I(VSS, OUTP) <+ (gdd + gdd_diff / 2) * supply;
        I(VSS, OUTN) <+ (gdd - gdd_diff / 2) * supply;

        // output noise, one source a transconductor
        I(n1n, n1p) <+ white_noise(noise_white / 4, "gm1");
        I(n1n, n1p) <+ white_noise(noise_white / 4, "gm3");
        I(n1n, n1p) <+ white_noise(noise_white / 4, "gm4");
        I(OUTN, OUTP) <+ white_noise(noise_white / 4, "gm2");
        I(n1n, n1p) <+ flicker_noise(noise_flicker / 4, noise_exponent, "gm1_flicker");
        I(n1n, n1p) <+ flicker_noise(noise_flicker / 4, noise_exponent, "gm3_flicker");
        I(n1n, n1p) <+ flicker_noise(noise_flicker / 4, noise_exponent, "gm4_flicker");
        I(OUTN, OUTP) <+ flicker_noise(noise_flicker / 4, noise_exponent, "gm2_flicker");

        // IREF sinks its reference through about one diode drop
        I(VDD, IREF) <+ V(VDD, IREF) / riref;
    end
endmodule
