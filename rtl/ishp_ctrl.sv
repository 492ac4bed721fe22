// Enable sequencer of the pin buffer, on the 1.2 V core supply.

module ishp_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic bias_ok,
    output logic en_bias,
    output logic en_drive,
    output logic ready
);

    localparam int DRIVE_CYCLES = 100;  // 2 us at 50 MHz
    localparam int READY_CYCLES = 500;  // 400 more after en_drive

    // ASYNCHRONOUS CLEARS
    // The raw en pin clears every flop, so a stopped clock cannot hold the buffer on. The raw
    // bias_ok pin also clears the bias synchroniser and the sequence, so ready falls with a lost
    // reference even with the clock stopped, and the count starts again once it is back.
    // Release needs no synchroniser of its own, because only the first synchroniser stages
    // can see a D other than their reset value.
    logic clear_n, bias_clear_n;

    assign clear_n = rst_n & en;
    assign bias_clear_n = clear_n & bias_ok;

    // SYNCHRONISERS
    logic       en_meta, en_sync;
    logic       bias_meta, bias_sync;
    logic [8:0] count;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
            en_bias <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            en_sync <= en_meta;
            en_bias <= en_sync;
        end
    end

    always_ff @(posedge clk or negedge bias_clear_n) begin
        if (!bias_clear_n) begin
            bias_meta <= 1'b0;
            bias_sync <= 1'b0;
        end else begin
            bias_meta <= 1'b1;
            bias_sync <= bias_meta;
        end
    end

    // SEQUENCE
    // The outputs are decoded from the count on every cycle rather than latched, so a partial
    // clear (a runt pulse on en or bias_ok) always leaves them agreeing with the count.
    always_ff @(posedge clk or negedge bias_clear_n) begin
        if (!bias_clear_n) begin
            en_drive <= 1'b0;
            ready    <= 1'b0;
            count    <= '0;
        end else if (bias_sync && en_bias) begin
            if (count < 9'(READY_CYCLES - 1))
                count <= count + 9'd1;
            en_drive <= count >= 9'(DRIVE_CYCLES - 1);
            ready    <= count >= 9'(READY_CYCLES - 1);
        end else begin
            en_drive <= 1'b0;
            ready    <= 1'b0;
            count    <= '0;
        end
    end

endmodule
