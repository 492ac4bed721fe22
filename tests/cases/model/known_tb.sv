// Known-answer run of the real-number model: one event every few microseconds.

`timescale 1ns / 1ps

module known_tb;

    real  vdd, vin, vout, idd;
    logic en_bias, en_drive, bias_ok;
    integer file;

    ishpinbuffer #(
        .GBW_P_MHZ(1.0), .GBW_N_MHZ(2.0),
        .TURN_ON_N_V(1.0), .TURN_ON_P_V(1.0), .TURN_ON_SPAN_V(0.2),
        .POLE2_MHZ(1000.0),
        .SLEW_RISE_V_US(2.0), .SLEW_FALL_V_US(4.0),
        .SWING_LOW_V(0.1), .SWING_HIGH_V(0.2),
        .IDD_ON_UA(100.0), .IDD_OFF_UA(1.0), .T_BIAS_US(1.0),
        .LOAD_OHM(10.0e3), .LOAD_PF(30.0)
    ) buffer (
        .vdd(vdd), .vin(vin), .ref_on(1'b1), .en_bias(en_bias), .en_drive(en_drive),
        .bias_ok(bias_ok), .vout(vout), .idd(idd)
    );

    initial begin
        vdd = 3.3;
        vin = 1.65;
        en_bias = 1'b0;
        en_drive = 1'b0;
        file = $fopen("known.txt", "w");
        $fdisplay(file, "time vin vout idd bias_ok en_drive");
        #1000  en_bias = 1'b1;           // bias_ok at 2 us
        #2000  en_drive = 1'b1;          // 3 us
        #2000  vin = 2.65;               // 5 us: slew up
        #5000  vin = 0.65;               // 10 us: slew down
        #5000  vin = 0.66;               // 15 us: small step, PMOS pair alone
        #5000  vin = 2.65;               // 20 us
        #5000  vin = 2.66;               // 25 us: small step, NMOS pair alone
        #5000  vin = 1.65;               // 30 us
        #5000  vin = 1.66;               // 35 us: small step, both pairs
        #5000  vin = 0.0;                // 40 us: low clamp
        #5000  vin = 3.3;                // 45 us: high clamp
        #5000  en_drive = 1'b0;          // 50 us: released into the load
        #5000  en_bias = 1'b0;           // 55 us
        #2000  $fclose(file);
        $finish;
    end

    always #1 $fdisplay(file, "%.6e %.9f %.9f %.9e %0d %0d", $realtime * 1.0e-9, vin, vout, idd, bias_ok, en_drive);

endmodule
