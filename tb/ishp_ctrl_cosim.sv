// Single-vector wrapper of ishp_ctrl for the ngspice d_cosim bridge.

`timescale 1ns / 1ps

module ishp_ctrl_cosim (
    input  logic [3:0] pins_in,   // clk, rst_n, en, bias_ok
    output logic [2:0] pins_out   // en_bias, en_drive, ready
);

    ishp_ctrl control (
        .clk      (pins_in[3]),
        .rst_n    (pins_in[2]),
        .en       (pins_in[1]),
        .bias_ok  (pins_in[0]),
        .en_bias  (pins_out[2]),
        .en_drive (pins_out[1]),
        .ready    (pins_out[0])
    );

endmodule
