// Behavioural model of the reedrail regulator, three transconductance stages after equation 1 of Boanloo and Yavari.
`include "disciplines.vams"
`include "constants.vams"

module reedrail(vin, vss, vref, vout);
    inout vin, vss, vref, vout;
    electrical vin, vss, vref, vout;
    electrical v1;    // first-stage output (V1 and V1N move together)
    electrical vg;    // pass gate
    electrical fa;    // cascode current-buffer input for Ca and Cb
    electrical fq;    // current-buffer input for CQ
    electrical load;  // filtered pass current for the adaptive bias, 1 V per mA

    // FIRST STAGE
    parameter real gm1_light = 1e-6 from (0:inf);
    parameter real gm1_heavy = 1e-5 from (0:inf);
    parameter real iq1_light = 1e-7 from (0:inf);  // class-AB rest current into V1
    parameter real iq1_heavy = 1e-6 from (0:inf);
    parameter real load_light = 50e-6 from (0:inf);
    parameter real load_heavy = 10e-3 from (0:inf);
    parameter real tau_bias = 1e-9 from (0:inf);    // adaptive bias lag
    parameter real r1 = 1e8 from (0:inf);
    parameter real c1 = 50e-15 from (0:inf);

    // COMPENSATION
    parameter real cm = 1e-12 from [0:inf);   // outer Miller, V1 to VOUT
    parameter real ca = 0.2e-12 from [0:inf); // Ca plus Cb into the cascodes
    parameter real gma = 1e-6 from (0:inf);
    parameter real cq = 50e-15 from [0:inf);
    parameter real gmf = 1e-6 from (0:inf);
    parameter real cgd = 1.2e-12 from [0:inf); // inner Miller and the pass device's own Cgd

    // SECOND STAGE
    parameter real gm2 = 1e-5 from (0:inf);
    parameter real iq2 = 3e-7 from (0:inf);     // summing-stage rest current
    parameter real isink = 1e-4 from (0:inf);   // VG slew limits
    parameter real isource = 1e-4 from (0:inf);
    parameter real r2 = 1e7 from (0:inf);
    parameter real supply_share = 0.5 from [0:1];  // part of 1/R2 returned to VIN
    parameter real c2 = 1e-12 from (0:inf);     // VG to VIN

    // PASS DEVICE
    parameter real ispec = 1e-3 from (0:inf);
    parameter real vth = 0.5;
    parameter real slope = 1.3 from (1:inf);
    parameter real thermal = 0.0259 from (0:inf);
    parameter real lambda = 0.1 from [0:inf);
    parameter real cout = 1e-12 from [0:inf);

    real vsg, vsd, forward, reverse, ipass;
    real gm1, iq1, share, x1, i1, x2, i2, drive;

    analog begin
        // PASS DEVICE
        // EKV forward and reverse currents, so the device runs into triode at low VSD.
        vsg = V(vin, vg);
        vsd = V(vin, vout);
        forward = pow(ln(1 + limexp((vsg - vth)/(2*slope*thermal))), 2);
        reverse = pow(ln(1 + limexp((vsg - vth - slope*vsd)/(2*slope*thermal))), 2);
        ipass = ispec*(forward - reverse)*(1 + lambda*vsd);
        I(vin, vout) <+ ipass;
        I(vout, vss) <+ cout*ddt(V(vout, vss));

        // ADAPTIVE BIAS
        I(load, vss) <+ V(load, vss) - 1e3*ipass + tau_bias*ddt(V(load, vss));
        share = (1e-3*V(load, vss) - load_light)/(load_heavy - load_light);
        share = min(max(share, 0), 1);
        gm1 = gm1_light + share*(gm1_heavy - gm1_light);
        iq1 = iq1_light + share*(iq1_heavy - iq1_light);

        // FIRST STAGE
        x1 = gm1*V(vout, vref)/(2*iq1);
        i1 = iq1*(limexp(x1) - limexp(-x1));
        I(vss, v1) <+ i1;
        I(v1, vss) <+ V(v1, vss)/r1 + c1*ddt(V(v1, vss));

        // COMPENSATION
        I(v1, vout) <+ cm*ddt(V(v1, vout));
        I(vout, fa) <+ ca*ddt(V(vout, fa));
        I(fa, vss) <+ gma*V(fa, vss);
        I(vss, v1) <+ gma*V(fa, vss);
        I(vg, fq) <+ cq*ddt(V(vg, fq));
        I(fq, vss) <+ gmf*V(fq, vss);
        I(v1, vss) <+ gmf*V(fq, vss);
        I(vg, vout) <+ cgd*ddt(V(vg, vout));

        // SECOND STAGE
        // Class AB around the rest current, limited softly to the slew currents on VG.
        x2 = gm2*V(v1, vss)/(2*iq2);
        drive = iq2*(limexp(x2) - limexp(-x2));
        if (drive > 0)
            i2 = isource*tanh(drive/isource);
        else
            i2 = isink*tanh(drive/isink);
        I(vss, vg) <+ i2;
        I(vg, vin) <+ supply_share*V(vg, vin)/r2 + c2*ddt(V(vg, vin));
        I(vg, vss) <+ (1 - supply_share)*V(vg, vss)/r2;
    end
endmodule
