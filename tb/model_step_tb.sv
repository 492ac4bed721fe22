// The 1 V step of the step bench, applied to the real-number model.

`timescale 1ns / 1ps

module model_step_tb;

    localparam real VDD_V = `VDD;
    localparam real T_RISE_NS = 8000.0;
    localparam real T_FALL_NS = 16000.0;
    localparam real T_END_NS = 24000.0;
    localparam real EDGE_NS = 20.0;
    localparam real SAMPLE_NS = 2.0;

    real  vdd, vin, vout, idd;
    logic en_bias, en_drive, bias_ok;
    integer file;

    ishpinbuffer #(
`include "parameters.svh"
    ) buffer (
        .vdd      (vdd),
        .vin      (vin),
        .ref_on   (1'b1),
        .en_bias  (en_bias),
        .en_drive (en_drive),
        .bias_ok  (bias_ok),
        .vout     (vout),
        .idd      (idd)
    );

    // Same edges as the transistor bench: 20 ns ramps about VDD/2.
    function automatic real source(input real now);
        real low, high;
        low = VDD_V / 2.0 - 0.5;
        high = VDD_V / 2.0 + 0.5;
        if (now < T_RISE_NS)
            return low;
        if (now < T_RISE_NS + EDGE_NS)
            return low + (high - low) * (now - T_RISE_NS) / EDGE_NS;
        if (now < T_FALL_NS)
            return high;
        if (now < T_FALL_NS + EDGE_NS)
            return high - (high - low) * (now - T_FALL_NS) / EDGE_NS;
        return low;
    endfunction

    initial begin
        vdd = VDD_V;
        vin = source(0.0);
        en_bias = 1'b0;
        en_drive = 1'b0;
        file = $fopen("model.txt", "w");
        $fdisplay(file, "time vin vout");
        #200 en_bias = 1'b1;
        #1800 en_drive = 1'b1;
    end

    always #(SAMPLE_NS) begin
        vin = source($realtime);
        $fdisplay(file, "%.6e %.9f %.9f", $realtime * 1.0e-9, vin, vout);
        if ($realtime >= T_END_NS) begin
            $fclose(file);
            $finish;
        end
    end

endmodule
