// swaldo regulator model

`timescale 1ns / 1ps

// The defaults are the model bench's block runs at tt, drawn blocks
// extracted. The bench passes each corner's own values.
module swaldo_model #(
    // Error amplifier, with its output held at the gate for 50 uA and 5 mA
    parameter real GM1        = 377.3e-6,   // S, at I0
    parameter real GM1_LIGHT  = 405.9e-6,   // S, at the tail for 50 uA
    parameter real GM1_HEAVY  = 1209e-6,    // S, at the tail for 5 mA
    parameter real GO_LIGHT   = 3.841e-6,   // S
    parameter real GO_HEAVY   = 11.15e-6,   // S
    parameter real GSUP_LIGHT = 3.843e-6,   // S, output current per volt of vin
    parameter real GSUP_HEAVY = 11.39e-6,   // S
    parameter real I0         = 43.73e-6,   // A, tail with the boost off
    parameter real TAIL_LIGHT = 48.36e-6,   // A, tail at 50 uA
    parameter real BOOST      = 0.05349,    // tail current per ampere of pass current above 50 uA
    parameter real VOS        = 0.2577e-3,  // V, at mid-scale and 5 mA
    parameter real TRIM_STEP  = 0.3336e-3,  // V for one code, calibrating
    parameter real TRIM_STEP_HEAVY = 0.3322e-3, // V for one code at 5 mA

    // Pass device at the loads of 50 uA and 5 mA, with the divider's current
    parameter real I_LIGHT    = 80.01e-6,   // A, I(Mp) at a 50 uA load
    parameter real I_HEAVY    = 5.030e-3,   // A, I(Mp) at a 5 mA load
    parameter real VSG_LIGHT  = 0.3672,     // V
    parameter real VSG_HEAVY  = 0.7110,     // V
    parameter real GM_LIGHT   = 1.404e-3,   // S
    parameter real GM_HEAVY   = 35.06e-3,   // S
    parameter real GDS_LIGHT  = 64.74e-6,   // S
    parameter real GDS_HEAVY  = 1.656e-3,   // S
    parameter real CGS_LIGHT  = 2.241e-12,  // F, gate to vin
    parameter real CGS_HEAVY  = 3.850e-12,  // F
    parameter real CGD_LIGHT  = 0.1722e-12, // F, gate to vout
    parameter real CGD_HEAVY  = 1.237e-12,  // F

    // Miller network
    parameter real CC_LIGHT   = 21.29e-12,  // F, with a 50 uA load
    parameter real CC_HEAVY   = 21.57e-12,  // F, with a 5 mA load
    parameter real RZ_LIGHT   = 6208.0,     // Ohm, with a 50 uA load
    parameter real RZ_HEAVY   = 265.0,      // Ohm, with a 5 mA load

    // Divider and output
    parameter real BETA       = 0.9231,
    parameter real G_DIV      = 23.08e-6,   // S
    parameter real COUT       = 200.5e-12,  // F

    // Supply and output of the block runs
    parameter real VIN_RUN    = 1.8,        // V
    parameter real VOUT_RUN   = 1.30,       // V

    // Power-up
    parameter real T_BIAS     = 1400.0,     // ns, row bias_startup
    parameter real R_S2       = 2e3,        // Ohm, S2 holding the gate at vin

    // Comparator noise at the amplifier input, drawn for each decision
    parameter real NOISE      = 0.0,        // V rms
    parameter int  SEED       = 1,

    // Time step, well under Rz Cc at 5 mA
    parameter real STEP       = 0.05        // ns
) (
    input  real        vin,
    input  real        vref,
    input  real        iload,
    input  logic       en,
    input  logic       clk,
    output real        vout,
    output logic       ready,
    output logic [5:0] trim
);

    // Input offset at mid-scale, which a testbench may move
    real vos = VOS;

    // Analog state
    real vgate = 0.0;
    real vcc = 0.0;
    real vin_last = -1.0;
    real en_rise = 0.0;

    // Monitors and controller
    logic bias_up = 1'b0;
    logic supply_good = 1'b0;
    logic reference_good = 1'b0;
    logic bias_ok;
    logic cmp;
    logic cal;
    logic eq;
    logic strobe;

    // Exponents of the laws between the two loads
    real gm_exponent;
    real gds_exponent;
    real rz_exponent;
    real gm1_exponent_low;
    real gm1_exponent_high;
    real dac_boost;

    initial begin
        vout = 0.0;
        gm_exponent  = $ln(GM_HEAVY / GM_LIGHT) / $ln(I_HEAVY / I_LIGHT);
        gds_exponent = $ln(GDS_HEAVY / GDS_LIGHT) / $ln(I_HEAVY / I_LIGHT);
        rz_exponent  = $ln(RZ_LIGHT / RZ_HEAVY) / $ln(I_HEAVY / I_LIGHT);

        // gm1 follows the tail as a power law on each side of 50 uA, and the DAC unit as a line
        // in the pass current. A tail that barely moves takes gm1 in proportion.
        gm1_exponent_low  = (TAIL_LIGHT > 1.02 * I0)
                          ? $ln(GM1_LIGHT / GM1) / $ln(TAIL_LIGHT / I0) : 1.0;
        gm1_exponent_high = (tail(I_HEAVY) > 1.05 * TAIL_LIGHT)
                          ? $ln(GM1_HEAVY / GM1_LIGHT) / $ln(tail(I_HEAVY) / TAIL_LIGHT) : 1.0;
        dac_boost    = (TRIM_STEP_HEAVY * GM1_HEAVY / (TRIM_STEP * GM1) - 1.0) / I_HEAVY;

        // Keep the square-to-exponential law defined
        if (gm_exponent > 0.99)
            gm_exponent = 0.99;
    end

    assign bias_ok = bias_up & supply_good & reference_good;

    swaldo_ctrl controller (
        .clk     (clk),
        .en      (en),
        .bias_ok (bias_ok),
        .cmp     (cmp),
        .cal     (cal),
        .eq      (eq),
        .strobe  (strobe),
        .trim    (trim),
        .ready   (ready)
    );

    // Error amplifier's tail, gm1 and trim step at a pass current
    function automatic real tail(input real ipass);
        if (ipass < I_LIGHT)
            return I0 + (TAIL_LIGHT - I0) * ipass / I_LIGHT;
        return TAIL_LIGHT + BOOST * (ipass - I_LIGHT);
    endfunction

    function automatic real gm1(input real ipass);
        if (tail(ipass) < TAIL_LIGHT)
            return GM1_LIGHT * (tail(ipass) / TAIL_LIGHT) ** gm1_exponent_low;
        return GM1_LIGHT * (tail(ipass) / TAIL_LIGHT) ** gm1_exponent_high;
    endfunction

    function automatic real step_at(input real ipass);
        return TRIM_STEP * (1.0 + dac_boost * ipass) * GM1 / gm1(ipass);
    endfunction

    // Offset at the amplifier's input with the present code
    real ipass_now = 0.0;

    function automatic real offset(input logic [5:0] code);
        return vos + step_at(ipass_now) * (real'(code) - 32.0);
    endfunction

    // Comparator, with the trim step at the present pass current
    real comparator_step = TRIM_STEP;

    swaldo_comparator #(
        .NOISE (NOISE),
        .SEED  (SEED)
    ) comparator (
        .vos    (vos),
        .step   (comparator_step),
        .eq     (eq),
        .strobe (strobe),
        .trim   (trim),
        .cmp    (cmp)
    );

    always @(posedge en)
        en_rise = $realtime;

    // Pass current: gm = GM_HEAVY (I / I_HEAVY)^gm_exponent, integrated over Vsg
    function automatic real saturation_current(input real vsg);
        real base;
        base = 1.0 + (1.0 - gm_exponent) * GM_HEAVY * (vsg - VSG_HEAVY) / I_HEAVY;
        return (base > 0.0) ? I_HEAVY * base ** (1.0 / (1.0 - gm_exponent)) : 0.0;
    endfunction

    // Step the continuous parts
    always #(STEP) begin : step
        real dt, dvin, load, weight, demand, held, vsg_held;
        real cgs, cgd, cc, go, gsup, rz;
        real isat, gds, ipass, itail, iota, iz, igate, iout, iload_now;
        real qgate, qout, det, dvgate, dvout;

        dt = STEP * 1e-9;
        if (vin_last < 0.0)
            vin_last = vin;
        dvin = vin - vin_last;
        vin_last = vin;

        // Bias, supply-good with hysteresis, reference present
        bias_up = en && ($realtime - en_rise >= T_BIAS);
        if (!supply_good && vin * 34.0 / 43.0 > vref)
            supply_good = 1'b1;
        else if (supply_good && vin * 34.0 / 41.0 < vref)
            supply_good = 1'b0;
        reference_good = (vref > vin * 22.0 / 43.0);

        // Pass device
        isat = saturation_current(vin - vgate);
        gds = GDS_HEAVY * (isat / I_HEAVY) ** gds_exponent;
        ipass = isat + gds * (vin - vout - (VIN_RUN - VOUT_RUN));
        if (ipass < 0.0 || vin <= vout)
            ipass = 0.0;

        // Values that follow the load, on a log scale between 50 uA and 5 mA
        load = (ipass > 1e-7) ? ipass : 1e-7;
        weight = $ln(load / I_LIGHT) / $ln(I_HEAVY / I_LIGHT);
        if (weight < 0.0) weight = 0.0;
        if (weight > 1.0) weight = 1.0;
        cgs  = CGS_LIGHT + weight * (CGS_HEAVY - CGS_LIGHT);
        cgd  = CGD_LIGHT + weight * (CGD_HEAVY - CGD_LIGHT);
        cc   = CC_LIGHT + weight * (CC_HEAVY - CC_LIGHT);
        go   = GO_LIGHT + weight * (GO_HEAVY - GO_LIGHT);
        gsup = GSUP_LIGHT + weight * (GSUP_HEAVY - GSUP_LIGHT);

        // Rz follows I(Mp)/N through the replica
        rz = RZ_HEAVY * (load / I_HEAVY) ** (-rz_exponent);

        // Output conductance around the load's gate
        // Its reference follows the pass current that the load input calls for, not I(Mp), because
        // a reference that moved with the gate would reverse the conductance at light load.
        demand = iload + G_DIV * VOUT_RUN;
        held = (demand > 1e-7) ? $ln(demand / I_LIGHT) / $ln(I_HEAVY / I_LIGHT) : 0.0;
        if (held < 0.0) held = 0.0;
        if (held > 1.0) held = 1.0;
        vsg_held = VSG_LIGHT + held * (VSG_HEAVY - VSG_LIGHT);

        // Error amplifier into the gate, or S2 while calibrating or in reset
        ipass_now = ipass;
        comparator_step = step_at(ipass);
        itail = tail(ipass);
        iota = 0.0;
        if (bias_up)
            iota = itail * $tanh(gm1(ipass) * (BETA * vout - vref + offset(trim)) / itail)
                 - go * (vgate - VIN_RUN + vsg_held) + gsup * (vin - VIN_RUN);
        igate = (cal === 1'b0) ? iota : (vin - vgate) / R_S2;

        // Miller branch from the gate through Cc and Rz to vout
        iz = (vgate - vcc - vout) / rz;

        // Load, held at zero with vout
        iload_now = (vout > 0.0) ? iload : 0.0;

        // Gate and output nodes, coupled through Cgd
        qgate = (igate - iz) * dt + cgs * dvin;
        qout  = (ipass + iz - iload_now - G_DIV * vout) * dt;
        det = (cgs + cgd) * (COUT + cgd) - cgd * cgd;
        dvgate = (qgate * (COUT + cgd) + cgd * qout) / det;
        dvout  = (qout * (cgs + cgd) + cgd * qgate) / det;

        vgate = vgate + dvgate;
        vout  = vout + dvout;
        vcc   = vcc + iz * dt / cc;

        if (vout < 0.0) vout = 0.0;
        if (vgate < 0.0) vgate = 0.0;
        if (vgate > vin) vgate = vin;
    end

endmodule

// StrongARM comparator with its SR latch
module swaldo_comparator #(
    parameter real NOISE = 0.0,  // V rms at the amplifier input, drawn for each decision
    parameter int  SEED  = 1
) (
    input  real        vos,      // V, input offset at mid-scale
    input  real        step,     // V for one code
    input  logic       eq,
    input  logic       strobe,
    input  logic [5:0] trim,
    output logic       cmp = 1'b0
);

    // Noise of the last decision. With NOISE at zero a testbench may set it.
    real noise = 0.0;
    int  seed = SEED;

    // Code on the DAC while the output integrates. trim shows the next trial
    // during the strobe and the old code for zero time at the fall, so it is
    // followed only with eq and strobe low, where the last value wins.
    logic [5:0] integrated = 6'd0;

    always @(trim or eq or strobe)
        if (!eq && !strobe)
            integrated = trim;

    // Decide high when the offset with that code, and the noise, is positive
    always @(posedge strobe) begin
        if (NOISE > 0.0)
            noise = NOISE * $dist_normal(seed, 0, 1000000) / 1.0e6;
        cmp <= (vos + step * (real'(integrated) - 32.0) + noise > 0.0);
    end

endmodule
