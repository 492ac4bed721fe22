// Reset test of the enable sequencer, which counts outputs left unknown by reset.

`timescale 1ns / 1ps

module ishp_ctrl_reset_tb;

    localparam int  SAMPLES_EXPECTED = 24;  // 12 input combinations, held and released
    localparam real HOLD_NS = 1000.0;

    // RESET AND CLOCK
    // rst_n starts unknown and falls after time zero, because a reset that is low from the first
    // instant gives the asynchronous clear no edge to act on in simulation.
    logic rst_n = 1'bx;
    logic clk_running = 1'b0;

    always #10 clk_running = ~clk_running;

    initial begin
        #1 rst_n = 1'b0;
        #(HOLD_NS) rst_n = 1'b1;
    end

    // COUNT
    function automatic string clock_label(input int clock);
        case (clock)
            0:       return "running";
            1:       return "stopped low";
            default: return "stopped high";
        endcase
    endfunction

    int unknown_bits = 0;
    int samples = 0;

    task automatic sample(input string setting, input string phase, input logic [2:0] outputs);
        int unknown = 0;

        foreach (outputs[i])
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknown++;
        if (unknown > 0)
            $display("UNKNOWN %t: %s, %s: outputs %b (en_bias, en_drive, ready)",
                     $realtime, setting, phase, outputs);
        unknown_bits += unknown;
        samples++;
    endtask

    // ONE SEQUENCER FOR EACH SETTING
    for (genvar en_level = 0; en_level < 2; en_level++) begin : en_setting
        for (genvar bias_level = 0; bias_level < 2; bias_level++) begin : bias_setting
            for (genvar clock = 0; clock < 3; clock++) begin : clock_setting
                localparam logic EN = en_level == 1;
                localparam logic BIAS_OK = bias_level == 1;

                logic  clk, en_bias, en_drive, ready;
                string setting;

                assign clk = clock == 0 ? clk_running : clock == 1 ? 1'b0 : 1'b1;

                ishp_ctrl sequencer (
                    .clk      (clk),
                    .rst_n    (rst_n),
                    .en       (EN),
                    .bias_ok  (BIAS_OK),
                    .en_bias  (en_bias),
                    .en_drive (en_drive),
                    .ready    (ready)
                );

                initial begin
                    setting = $sformatf("en %b, bias_ok %b, clock %s", EN, BIAS_OK, clock_label(clock));
                    #(HOLD_NS - 1.0);
                    sample(setting, "reset held", {en_bias, en_drive, ready});
                    #(HOLD_NS + 2.0);
                    sample(setting, "reset released", {en_bias, en_drive, ready});
                end
            end
        end
    end

    // RESULT
    initial begin
        $timeformat(-9, 3, " ns", 14);
        #(3.0 * HOLD_NS);
        if (samples != SAMPLES_EXPECTED)
            $fatal(1, "%0d samples taken, %0d expected", samples, SAMPLES_EXPECTED);
        $display("logic.reset_unknown_outputs = %0d", unknown_bits);
        $finish;
    end

endmodule
