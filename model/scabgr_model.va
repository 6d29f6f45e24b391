// scabgr behavioural model: VREF and the four bias outputs against temperature, supply and trim

`include "disciplines.vams"
`include "constants.vams"

module scabgr_model(VDD, VSS, VREF, IBIAS0, IBIAS1, IBIAS2, IBIAS3, TRIM0, TRIM1, TRIM2, TRIM3, CURV);
    inout VDD, VSS, VREF, IBIAS0, IBIAS1, IBIAS2, IBIAS3;
    input TRIM0, TRIM1, TRIM2, TRIM3, CURV;
    electrical VDD, VSS, VREF, IBIAS0, IBIAS1, IBIAS2, IBIAS3, TRIM0, TRIM1, TRIM2, TRIM3, CURV;

    // VBE of Q3 at I0
    parameter real tnom = 300.15;
    parameter real vg0 = 1.17;
    parameter real vbe0 = 0.65;
    parameter real eta = 3.0;

    // PTAT drop of the string at code 0, a cubic in T - tnom
    parameter real drop0 = 0.58;
    parameter real drop1 = 2.0e-3;
    parameter real drop2 = 0.0;
    parameter real drop3 = 0.0;
    parameter real units0 = 102;

    // mode 1 against mode 0 at code 0: a line in T - tnom and two smooth hinges, knees in kelvin
    parameter real curv0 = 0.0;
    parameter real curv1 = 0.0;
    parameter real curv_knee0 = 280.0;
    parameter real curv_slope0 = 0.0;
    parameter real curv_knee1 = 335.0;
    parameter real curv_slope1 = 0.0;
    parameter real curv_width = 4.0;

    // buffer offset, a quadratic in T - tnom, and the line term of the whole path
    parameter real offset0 = 0.0;
    parameter real offset1 = 0.0;
    parameter real offset2 = 0.0;
    parameter real line = 0.0;
    parameter real vdd_fit = 3.3;

    // I0 of a mirror copy, a cubic in T - tnom
    parameter real ibias0 = 5.0e-6;
    parameter real ibias1 = 0.0;
    parameter real ibias2 = 0.0;
    parameter real ibias3 = 0.0;
    parameter real ratio0 = 1.0;
    parameter real ratio1 = 1.0;
    parameter real ratio2 = 1.0;
    parameter real ratio3 = 1.0;

    // supply current in units of I0: core 2, cascode bias 0.25, start-up sense 0.6,
    // output branch 1, buffer 3 and test copy 1, with the bias outputs apart
    parameter real copies = 7.85;

    // a part's own error, for trim records over many virtual parts: a constant
    // offset at VREF, a relative error of the PTAT drop, and a shift of each
    // hinge's knee in kelvin (mode 1 only)
    (*type="instance"*) parameter real part_offset = 0.0;
    (*type="instance"*) parameter real part_scale = 0.0;
    (*type="instance"*) parameter real part_knee0 = 0.0;
    (*type="instance"*) parameter real part_knee1 = 0.0;

    // pin behaviour
    parameter real vswitch = 0.05;
    parameter real vcompliance = 0.1;
    parameter real rout = 1.0;

    real temp, dt, vt, vbe, drop, offset, i0, vdd;
    real bit0, bit1, bit2, bit3, code, vref;
    real mode, excess0, excess1, curv;

    analog begin
        temp = $temperature;
        dt = temp - tnom;
        vt = `P_K * temp / `P_Q;
        vdd = V(VDD, VSS);

        vbe = vg0 - (vg0 - vbe0) * temp / tnom - (eta - 1) * vt * ln(temp / tnom);
        drop = (drop0 + dt * (drop1 + dt * (drop2 + dt * drop3))) * (1 + part_scale);
        offset = offset0 + dt * (offset1 + dt * offset2);
        i0 = ibias0 + dt * (ibias1 + dt * (ibias2 + dt * ibias3));

        // Trim pins read against half the supply. Smooth steps, because OpenVAF
        // has no discrete events; code is two's complement with TRIM3 as sign.
        bit0 = 0.5 * (1 + tanh((V(TRIM0, VSS) - 0.5 * vdd) / vswitch));
        bit1 = 0.5 * (1 + tanh((V(TRIM1, VSS) - 0.5 * vdd) / vswitch));
        bit2 = 0.5 * (1 + tanh((V(TRIM2, VSS) - 0.5 * vdd) / vswitch));
        bit3 = 0.5 * (1 + tanh((V(TRIM3, VSS) - 0.5 * vdd) / vswitch));
        code = bit0 + 2 * bit1 + 4 * bit2 - 8 * bit3;

        // CURV read like the trim pins; mode 1 adds the fitted curvature term
        mode = 0.5 * (1 + tanh((V(CURV, VSS) - 0.5 * vdd) / vswitch));
        excess0 = temp - curv_knee0 - part_knee0;
        excess1 = temp - curv_knee1 - part_knee1;
        curv = curv0 + curv1 * dt
               + curv_slope0 * 0.5 * (excess0 + sqrt(excess0 * excess0 + curv_width * curv_width))
               + curv_slope1 * 0.5 * (excess1 + sqrt(excess1 * excess1 + curv_width * curv_width));

        // each code moves the tap by one unit of the string, in either mode
        vref = vbe + drop * (units0 + code) / units0 + mode * curv + offset + line * (vdd - vdd_fit) + part_offset;
        I(VREF, VSS) <+ (V(VREF, VSS) - vref) / rout;

        // bias outputs, sourced from VDD while the pin leaves the copy some headroom
        I(VDD, IBIAS0) <+ ratio0 * i0 * tanh(V(VDD, IBIAS0) / vcompliance);
        I(VDD, IBIAS1) <+ ratio1 * i0 * tanh(V(VDD, IBIAS1) / vcompliance);
        I(VDD, IBIAS2) <+ ratio2 * i0 * tanh(V(VDD, IBIAS2) / vcompliance);
        I(VDD, IBIAS3) <+ ratio3 * i0 * tanh(V(VDD, IBIAS3) / vcompliance);
        I(VDD, VSS) <+ copies * i0 * tanh(vdd / vcompliance);
    end
endmodule
