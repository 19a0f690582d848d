// Behavioural model of the reedrail regulator: pass device, error amplifier and step pulls on the gate.
`include "disciplines.vams"
`include "constants.vams"

module reedrail(vin, vss, vref, vout);
    inout vin, vss, vref, vout;
    electrical vin, vss, vref, vout;
    electrical vg;           // pass gate
    electrical v1;           // first-stage integrator
    electrical load;         // pass current seen by the adaptive bias, 1 V per mA
    electrical sense_down;   // droop detector's sense gate, its displacement in units of its diode's slope
    electrical sense_up;     // release detector's sense gate, alike
    electrical node_down;    // droop detector's firing node, its dead zone from 0 to 1
    electrical node_up;      // release detector's firing node

    // PASS DEVICE
    parameter real ispec = 1e-3 from (0:inf);
    parameter real vth = 0.5;
    parameter real slope = 1.3 from (1:inf);
    parameter real thermal = 0.0259 from (0:inf);
    parameter real dibl = 0.05 from [0:inf);
    parameter real lambda = 0.1 from [0:inf);
    parameter real theta = 0.0 from [0:inf);       // mobility loss, per volt of overdrive
    parameter real vsg_light = 0.5;
    parameter real vsg_heavy = 1.0;
    parameter real cgs_light = 1e-12 from [0:inf);
    parameter real cgs_heavy = 1e-12 from [0:inf);
    parameter real cgd = 0.1e-12 from [0:inf);
    parameter real cdb = 0.5e-12 from [0:inf);

    // CORE CAPACITANCE
    parameter real crail = 0.3e-12 from [0:inf);    // rail pins to ground
    parameter real cgate = 0.3e-12 from [0:inf);    // gate pin to ground
    parameter real cmiller = 0.8e-12 from [0:inf);  // gate pin to rail

    // ADAPTIVE BIAS
    parameter real load_light = 50e-6 from (0:inf);
    parameter real load_heavy = 10e-3 from (0:inf);
    parameter real tau_bias = 100e-9 from (0:inf);

    // ERROR AMPLIFIER
    // The error is the rail's droop below the reference plus the loop's offset. The first stage is a
    // class-AB transconductance into an integrator, and the gate current is the integrator's output
    // through gm2 plus a direct share (jump) from the outer Miller path.
    parameter real offset_light = 0.0;
    parameter real offset_heavy = 0.0;
    parameter real iq1_light = 1e-7 from (0:inf);
    parameter real iq1_heavy = 1e-6 from (0:inf);
    parameter real gm1_light = 1e-6 from (0:inf);
    parameter real gm1_heavy = 1e-5 from (0:inf);
    parameter real gm2_light = 1e-6 from [0:inf);
    parameter real gm2_heavy = 1e-6 from [0:inf);
    parameter real jump_light = 0.0 from [0:inf);
    parameter real jump_heavy = 0.0 from [0:inf);
    parameter real ggate_light = 0.0 from [0:inf);  // the core's answer to its own gate
    parameter real ggate_heavy = 0.0 from [0:inf);
    parameter real cint = 1e-12 from (0:inf);
    parameter real reach = 4 from (0:inf);         // first stage's exponent, at most

    // DROOP PULL-DOWN
    // The sense gate's displacement is counted in units of its diode's slope, so that the diode's
    // current over its rest (the ratio) is its exponential. The sense capacitor moves it by
    // sensitivity per volt of droop, and the diode pulls it back at recovery times the ratio less
    // one. The copy of the ratio less the hold current (threshold) charges the firing node at
    // firing per second. The node lies between the clamp, which feeds it below 0, and the output
    // diode, which drains it above 1, both with slope width, and gain turns the output diode's
    // current, in units of the copy's rest, into gate current.
    parameter real down_sensitivity = 20 from (0:inf);
    parameter real down_recovery = 1e7 from (0:inf);
    parameter real down_threshold = 2 from (0:inf);
    parameter real down_firing = 1e8 from (0:inf);
    parameter real down_width = 0.2 from (0:inf);
    parameter real down_gain = 1e-6 from [0:inf);
    parameter real down_limit = 50e-6 from (0:inf);

    // RELEASE PULL-UP
    parameter real up_sensitivity = 20 from (0:inf);
    parameter real up_recovery = 1e7 from (0:inf);
    parameter real up_threshold = 2 from (0:inf);
    parameter real up_firing = 1e8 from (0:inf);
    parameter real up_width = 0.2 from (0:inf);
    parameter real up_gain = 1e-6 from [0:inf);
    parameter real up_limit = 50e-6 from (0:inf);

    real vsg, vsd, threshold, overdrive, forward, reverse, ipass;
    real cgs_slope, inversion;
    real share, offset, iq1, gm1, gm2, jump, ggate;
    real error, x1, i1, taken;

    analog function real softplus;
        input x, width;
        real x, width;
        begin
            if (x/width > 40)
                softplus = x;
            else
                softplus = width*ln(1 + exp(x/width));
        end
    endfunction

    analog begin
        // PASS DEVICE
        // EKV forward and reverse currents, so the device runs into triode at low VSD, with DIBL as a
        // threshold shift because the channel is only 0.15 um long. Mobility falls with the overdrive,
        // because at 0 pF a few percent of pass current at a heavy load move the rail by tens of mV.
        vsg = V(vin, vg);
        vsd = V(vin, vout);
        threshold = vth - dibl*abs(vsd);
        overdrive = 2*slope*thermal*ln(1 + limexp((vsg - threshold)/(2*slope*thermal)));
        forward = pow(ln(1 + limexp((vsg - threshold)/(2*slope*thermal))), 2);
        reverse = pow(ln(1 + limexp((vsg - threshold - slope*vsd)/(2*slope*thermal))), 2);
        ipass = ispec*(forward - reverse)*(1 + lambda*abs(vsd))/(1 + theta*overdrive);
        I(vin, vout) <+ ipass;

        // The gate-source capacitance grows from weak to strong inversion, so it follows VSG between
        // the two measured loads, written as a charge.
        cgs_slope = (cgs_heavy - cgs_light)/(vsg_heavy - vsg_light);
        inversion = min(max(vsg, vsg_light), vsg_heavy) - vsg_light;
        I(vin, vg) <+ ddt(cgs_light*vsg + 0.5*cgs_slope*inversion*inversion + cgs_slope*inversion*max(vsg - vsg_heavy, 0));
        I(vg, vout) <+ ddt(cgd*V(vg, vout));
        I(vin, vout) <+ ddt(cdb*vsd);

        // CORE CAPACITANCE
        I(vout, vss) <+ ddt(crail*V(vout, vss));
        I(vg, vss) <+ ddt(cgate*V(vg, vss));
        I(vg, vout) <+ ddt(cmiller*V(vg, vout));

        // ADAPTIVE BIAS
        I(load, vss) <+ V(load, vss) - 1e3*ipass + tau_bias*ddt(V(load, vss));
        share = (1e-3*V(load, vss) - load_light)/(load_heavy - load_light);
        share = min(max(share, 0), 1);
        offset = offset_light + share*(offset_heavy - offset_light);
        iq1 = iq1_light + share*(iq1_heavy - iq1_light);
        gm1 = gm1_light + share*(gm1_heavy - gm1_light);
        gm2 = gm2_light + share*(gm2_heavy - gm2_light);
        jump = jump_light + share*(jump_heavy - jump_light);
        ggate = ggate_light + share*(ggate_heavy - ggate_light);

        // ERROR AMPLIFIER
        // The exponent is cut softly at reach, and the integrator at the supply, because neither
        // stage's real node can go further and the model's power-up would otherwise run away.
        error = V(vref, vss) + offset - V(vout, vss);
        x1 = reach*tanh(gm1*error/(2*iq1*reach));
        i1 = iq1*(exp(x1) - exp(-x1));
        I(vss, v1) <+ i1;
        I(v1, vss) <+ cint*ddt(V(v1, vss));
        I(v1, vss) <+ 1e-3*(softplus(V(v1, vss) - V(vin, vss), 0.01) - softplus(-V(v1, vss) - V(vin, vss), 0.01));
        I(vg, vss) <+ gm2*V(v1, vss) + jump*error + ggate*(V(vg, vin) + vsg_light);

        // The summing stage cannot drive the gate past either rail.
        I(vg, vss) <+ 1e-3*(softplus(V(vg, vin), 0.01) - softplus(-V(vg, vss), 0.01));

        // DROOP PULL-DOWN
        // The sense gate follows the droop through its capacitor and its diode pulls it back,
        // exponentially on a fall and at no more than the bias's slew on a rise. The copy of its
        // ratio and the hold current leave their difference to the firing node, which the clamp
        // feeds from below and the output diode drains from above its dead zone.
        I(sense_down, vss) <+ 1e-9*(ddt(V(sense_down, vss)) - down_sensitivity*ddt(error)
            + down_recovery*(limexp(V(sense_down, vss)) - 1));
        taken = limexp((V(node_down, vss) - 1)/down_width);
        I(node_down, vss) <+ 1e-9*(ddt(V(node_down, vss)) - down_firing*(limexp(V(sense_down, vss))
            - down_threshold + limexp(-V(node_down, vss)/down_width) - taken));
        I(vg, vss) <+ down_limit*tanh(down_gain*taken/down_limit);

        // RELEASE PULL-UP
        I(sense_up, vss) <+ 1e-9*(ddt(V(sense_up, vss)) + up_sensitivity*ddt(error)
            + up_recovery*(limexp(V(sense_up, vss)) - 1));
        taken = limexp((V(node_up, vss) - 1)/up_width);
        I(node_up, vss) <+ 1e-9*(ddt(V(node_up, vss)) - up_firing*(limexp(V(sense_up, vss))
            - up_threshold + limexp(-V(node_up, vss)/up_width) - taken));
        I(vss, vg) <+ up_limit*tanh(up_gain*taken/up_limit);
    end
endmodule
