// Real-number model of the pin buffer and its load, for chip-level simulation.

`timescale 1ns / 1ps

module ishpinbuffer #(
    // Defaults are the tt figures of the model bench on the schematic core.

    // FOLLOWER
    parameter real GBW_LOW_MHZ       = 1.404,  // unity-gain frequency near VSS, N tail steered into the P boost pair
    parameter real GBW_MID_MHZ       = 1.481,  // both pairs on
    parameter real GBW_HIGH_MHZ      = 1.333,  // near VDD, P tail steered into the N boost pair
    parameter real BUMP_LOW_MHZ      = 0.2308, // excess at the centre of the lower handover, negative for a dip
    parameter real BUMP_HIGH_MHZ     = 0.2142, // the same at the upper handover
    parameter real SWITCH_LOW_V      = 1.12,   // IN at the centre of the lower handover (XMSWN)
    parameter real SWITCH_HIGH_V     = 1.12,   // VDD - IN at the centre of the upper handover (XMSWP)
    parameter real SWITCH_SPAN_V     = 0.8,    // IN span of each handover
    parameter real END_DROP_LOW_PCT  = 19.16,  // GBW lost at IN = 0.2 V, output device out of saturation
    parameter real END_DROP_HIGH_PCT = 13.39,  // the same at IN = VDD - 0.2 V
    parameter real END_SPAN_V        = 0.15,   // IN span over which the drop builds up
    parameter real POLE2_MHZ         = 5.877,  // output pole with the load, OUT at VDD/2
    parameter real POLE2_SLOPE       = 1.399,  // its change with OUT, MHz/V
    parameter real POLE2_CURVE       = 1.573,  // MHz/V^2
    parameter real SLEW_RISE_V_US    = 1.799,
    parameter real SLEW_FALL_V_US    = 1.725,
    parameter real SWING_LOW_V       = 0.0205, // OUT above VSS into the load
    parameter real SWING_HIGH_V      = 0.0336, // OUT below VDD into the load

    // SUPPLY AND BIAS
    parameter real IDD_ON_UA         = 191.0,  // enabled, unloaded
    parameter real IDD_OFF_UA        = 0.1954, // powered down
    parameter real T_BIAS_US         = 0.1483, // EN_BIAS to BIAS_OK
    parameter real VDD_MIN_V         = 2.0,    // least VDD for BIAS_OK, not measured

    // LOAD
    parameter real LOAD_OHM          = 10.0e3, // to VDD/2
    parameter real LOAD_PF           = 30.0,

    parameter real STEP_NS           = 1.0
) (
    input  real  vdd,
    input  real  vin,
    input  logic ref_on,                    // 10 uA reference present
    input  logic en_bias,
    input  logic en_drive,
    output logic bias_ok,
    output real  vout,
    output real  idd                        // from VDD and VDDO, A
);

    localparam real TWO_PI = 6.283185307179586;
    localparam real DT = STEP_NS * 1.0e-9;
    localparam real LOAD_TAU = LOAD_OHM * LOAD_PF * 1.0e-12;
    localparam real RANGE_END_V = 0.2;      // ends of the input range, from each rail

    real integrator;                        // the Miller-compensated first stage, seen at OUT
    real bias_time;
    logic drive;

    function automatic real clip(input real value, input real low, input real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    // Progress of a handover, 0 before its span and 1 after it.
    function automatic real handed_over(input real level, input real centre);
        return clip(0.5 + (level - centre) / SWITCH_SPAN_V, 0.0, 1.0);
    endfunction

    // Triangle, 1 at the centre of a handover and 0 at its ends.
    function automatic real in_handover(input real level, input real centre);
        real distance;
        distance = level > centre ? level - centre : centre - level;
        return clip(1.0 - 2.0 * distance / SWITCH_SPAN_V, 0.0, 1.0);
    endfunction

    // Share of GBW lost towards the ends of the input range.
    function automatic real end_drop(input real level);
        return (END_DROP_LOW_PCT * clip((RANGE_END_V + END_SPAN_V - level) / END_SPAN_V, 0.0, 1.0)
                + END_DROP_HIGH_PCT * clip((level - vdd + RANGE_END_V + END_SPAN_V) / END_SPAN_V, 0.0, 1.0)) / 100.0;
    endfunction

    // Unity-gain frequency in rad/s: three plateaus joined by linear ramps, a triangular bump at each
    // handover, and the drop at the ends.
    function automatic real omega_unity(input real level);
        real lower, upper, gbw;
        lower = handed_over(level, SWITCH_LOW_V);
        upper = handed_over(level, vdd - SWITCH_HIGH_V);
        gbw = GBW_LOW_MHZ * (1.0 - lower) + GBW_MID_MHZ * (lower - upper) + GBW_HIGH_MHZ * upper
              + BUMP_LOW_MHZ * in_handover(level, SWITCH_LOW_V) + BUMP_HIGH_MHZ * in_handover(level, vdd - SWITCH_HIGH_V);
        return TWO_PI * 1.0e6 * gbw * (1.0 - end_drop(level));
    endfunction

    // Output pole in rad/s, quadratic in OUT between the two handover centres, and held beyond them.
    function automatic real omega_pole2(input real level);
        real offset;
        offset = clip(level, SWITCH_LOW_V, vdd - SWITCH_HIGH_V) - vdd / 2.0;
        return TWO_PI * 1.0e6 * (POLE2_MHZ + POLE2_SLOPE * offset + POLE2_CURVE * offset * offset);
    endfunction

    initial begin
        integrator = 0.0;
        bias_time  = 0.0;
        bias_ok    = 1'b0;
        drive      = 1'b0;
        vout       = 0.0;
        idd        = 0.0;
    end

    always #(STEP_NS) begin
        real low, high, rate, previous, load_current;

        // BIAS START-UP
        if (en_bias && ref_on && vdd >= VDD_MIN_V)
            bias_time = bias_time + DT;
        else
            bias_time = 0.0;
        bias_ok = bias_time >= T_BIAS_US * 1.0e-6;
        drive = bias_ok && en_drive;

        // OUTPUT
        // Slew-limited integrator, then the output pole. Disabled, OUT relaxes into its load and the
        // integrator follows it, so that a release starts from where OUT is.
        low = SWING_LOW_V;
        high = vdd - SWING_HIGH_V;
        previous = vout;
        if (drive) begin
            rate = clip(omega_unity(vin) * (vin - vout), -SLEW_FALL_V_US * 1.0e6, SLEW_RISE_V_US * 1.0e6);
            integrator = clip(integrator + rate * DT, low, high);
            vout = clip(vout + (integrator - vout) * (1.0 - $exp(-omega_pole2(vout) * DT)), low, high);
        end else begin
            vout = vdd / 2.0 + (vout - vdd / 2.0) * $exp(-DT / LOAD_TAU);
            integrator = vout;
        end

        // SUPPLY CURRENT
        // Current sourced into the load comes from VDDO, current sunk goes to VSSO.
        load_current = (vout - vdd / 2.0) / LOAD_OHM + LOAD_PF * 1.0e-12 * (vout - previous) / DT;
        if (drive)
            idd = IDD_ON_UA * 1.0e-6 + (load_current > 0.0 ? load_current : 0.0);
        else if (en_bias)
            idd = IDD_ON_UA * 1.0e-6;
        else
            idd = IDD_OFF_UA * 1.0e-6;
    end

endmodule
