// Real-number model of the pin buffer and its load, for chip-level simulation.

`timescale 1ns / 1ps

module ishpinbuffer #(
    // Defaults are the tt figures of the model bench on the extracted core.

    // FOLLOWER
    parameter real GBW_P_MHZ      = 0.593,  // unity-gain frequency on the PMOS pair alone (IN near VSS)
    parameter real GBW_N_MHZ      = 0.7505, // on the NMOS pair alone (IN near VDD)
    parameter real TURN_ON_N_V    = 0.7,    // IN at which the NMOS pair is half on
    parameter real TURN_ON_P_V    = 0.77,   // VDD - IN at which the PMOS pair is half on
    parameter real TURN_ON_SPAN_V = 0.4,    // IN span over which a pair goes from off to on
    parameter real POLE2_MHZ      = 5.189,  // output pole with the load, OUT at VDD/2
    parameter real POLE2_SLOPE    = 1.958,  // its change with OUT, MHz/V
    parameter real POLE2_CURVE    = 2.364,  // MHz/V^2
    parameter real SLEW_RISE_V_US = 1.84,
    parameter real SLEW_FALL_V_US = 1.756,
    parameter real SWING_LOW_V    = 0.0316, // OUT above VSS into the load
    parameter real SWING_HIGH_V   = 0.0464, // OUT below VDD into the load

    // SUPPLY AND BIAS
    parameter real IDD_ON_UA      = 156.9,  // enabled, unloaded
    parameter real IDD_OFF_UA     = 0.1954, // powered down
    parameter real T_BIAS_US      = 0.1993, // EN_BIAS to BIAS_OK
    parameter real VDD_MIN_V      = 2.0,    // least VDD for BIAS_OK, not measured

    // LOAD
    parameter real LOAD_OHM       = 10.0e3, // to VDD/2
    parameter real LOAD_PF        = 30.0,

    parameter real STEP_NS        = 1.0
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

    real integrator;                        // the Miller-compensated first stage, seen at OUT
    real bias_time;
    logic drive;

    function automatic real clip(input real value, input real low, input real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    // Share of a pair's current, 0 to 1, across its turn-on.
    function automatic real turned_on(input real headroom, input real half_on);
        return clip(0.5 + (headroom - half_on) / TURN_ON_SPAN_V, 0.0, 1.0);
    endfunction

    // Unity-gain frequency in rad/s: the two pairs add their transconductance.
    function automatic real omega_unity(input real level);
        return TWO_PI * 1.0e6 * (GBW_P_MHZ * turned_on(vdd - level, TURN_ON_P_V)
                                 + GBW_N_MHZ * turned_on(level, TURN_ON_N_V));
    endfunction

    // Output pole in rad/s, quadratic in OUT over the span where both pairs are on, and held beyond it.
    function automatic real omega_pole2(input real level);
        real offset;
        offset = clip(level, TURN_ON_N_V + TURN_ON_SPAN_V / 2.0, vdd - TURN_ON_P_V - TURN_ON_SPAN_V / 2.0) - vdd / 2.0;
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
