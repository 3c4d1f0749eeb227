// kragap: real-number model of VREF and VTEMP against temperature and supply.
//
// The core is the loop of the architecture: the error amplifier holds VB at VA, so
// the PTAT current that the mirror copies into every branch is the one at which
// R1 drops the VBE difference of Q2 (N times the emitter area of Q1) and Q1:
//
//   I R1 = NF(T) VT ln(N) + Vos                  (equal branch currents)
//   VREFI = VBE(I) + I R2                        (Q3 is one group of Q1's size)
//   VTEMPI = I R3                                 (R3 with its rhigh share)
//   VREF = VREFI + Vbuf_ref + Sref (VDD - VDD0)  (follower offset, line regulation)
//   VTEMP = VTEMPI + Vbuf_temp + Stemp (VDD - VDD0)
//
// with the kit's diode law of one group of npn13G2 at its branch current,
//   VBE(I, T) = NF(T) VT ln(I / IS(T)),   NF(T) = NF (1 + TNF (T - 27 C)),
//   NF(T) ln IS(T) = C0 + XIS ln(T / T0) - EA / k (1/T - 1/T0),
// and the mirror's branch ratios, which differ from one by the drain voltages
// of the branches: I_B = rb I, I_REF = rr I, I_TEMP = rt I about the VA branch's I.
// Every parameter is fitted by model/bench.tcl to block simulations at the same
// corner (model/blocks): the diode groups and resistor strings at fixed currents,
// the mirror at the loop's drain voltages, the amplifier's offset, the followers'
// offsets, and the line regulation figure. None comes from the whole reference's
// VREF(T), with which the model is compared.
//
// A temperature dependence a(T) without a law of its own (mirror ratios, offsets)
// is a quadratic about 27 C: a(T) = A0 + A1 (T - 27) + A2 (T - 27)^2.

module kragap_model #(
    // diode law of one group of 24 npn13G2 units (Q1 and Q3)
    parameter real NF = 1.0,
    parameter real TNF = 0.0,
    parameter real C0 = 0.0,
    parameter real XIS = 0.0,
    parameter real EA = 0.0,
    // Q2 over Q1, in emitter area as the loop sees it (192 units over 24)
    parameter real N = 8.0,
    // resistor strings: R (1 + TC1 dT + TC2 dT^2), R3 with its rhigh share
    parameter real R1 = 0.0, R1_TC1 = 0.0, R1_TC2 = 0.0,
    parameter real R2 = 0.0, R2_TC1 = 0.0, R2_TC2 = 0.0,
    parameter real R3 = 0.0, R3_TC1 = 0.0, R3_TC2 = 0.0,
    // mirror: VB, VREFI and VTEMPI branch currents over the VA branch's
    parameter real RB0 = 1.0, RB1 = 0.0, RB2 = 0.0,
    parameter real RR0 = 1.0, RR1 = 0.0, RR2 = 0.0,
    parameter real RT0 = 1.0, RT1 = 0.0, RT2 = 0.0,
    // error amplifier: offset at its input as the loop sees it, in V
    parameter real VOS0 = 0.0, VOS1 = 0.0, VOS2 = 0.0,
    // followers: output minus input with the 20 kOhm loads, in V
    parameter real BREF0 = 0.0, BREF1 = 0.0, BREF2 = 0.0,
    parameter real BTEMP0 = 0.0, BTEMP1 = 0.0, BTEMP2 = 0.0,
    // line regulation about VDD0, in V/V
    parameter real SREF = 0.0,
    parameter real STEMP = 0.0,
    parameter real VDD0 = 3.3
) (
    input real celsius,
    input real vdd,
    output real vref,
    output real vtemp,
    output real current
);
    localparam real K_OVER_Q = 8.617333262e-5;  // V/K
    localparam real ZERO = 273.15;
    localparam real T_NOM = 27.0;

    function automatic real quadratic(input real a0, input real a1, input real a2, input real dt);
        return a0 + a1 * dt + a2 * dt * dt;
    endfunction

    // VBE of one group at current i and temperature t
    function automatic real vbe(input real i, input real t);
        real vt, nf_t, scaled;
        vt = K_OVER_Q * (t + ZERO);
        nf_t = NF * (1.0 + TNF * (t - T_NOM));
        scaled = C0 + XIS * $ln((t + ZERO) / (T_NOM + ZERO))
            - EA / K_OVER_Q * (1.0 / (t + ZERO) - 1.0 / (T_NOM + ZERO));
        return nf_t * vt * $ln(i) - vt * scaled;
    endfunction

    real dt, vt, nf_t, r1_t, r2_t, r3_t, rb, rr, rt, vos, vrefi, vtempi;

    always @* begin
        dt = celsius - T_NOM;
        vt = K_OVER_Q * (celsius + ZERO);
        nf_t = NF * (1.0 + TNF * dt);
        r1_t = R1 * quadratic(1.0, R1_TC1, R1_TC2, dt);
        r2_t = R2 * quadratic(1.0, R2_TC1, R2_TC2, dt);
        r3_t = R3 * quadratic(1.0, R3_TC1, R3_TC2, dt);
        rb = quadratic(RB0, RB1, RB2, dt);
        rr = quadratic(RR0, RR1, RR2, dt);
        rt = quadratic(RT0, RT1, RT2, dt);
        vos = quadratic(VOS0, VOS1, VOS2, dt);

        // VB - VA = rb I R1 - NF(T) VT ln(N / rb) = Vos
        current = (nf_t * vt * $ln(N / rb) + vos) / (rb * r1_t);
        vrefi = vbe(rr * current, celsius) + rr * current * r2_t;
        vtempi = rt * current * r3_t;
        vref = vrefi + quadratic(BREF0, BREF1, BREF2, dt) + SREF * (vdd - VDD0);
        vtemp = vtempi + quadratic(BTEMP0, BTEMP1, BTEMP2, dt) + STEMP * (vdd - VDD0);
    end
endmodule
