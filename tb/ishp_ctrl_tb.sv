// Self-checking testbench of the enable sequencer around the buffer's real-number model.

`timescale 1ns / 1ps

module ishp_ctrl_tb;

    // LIMITS
    localparam int  DRIVE_CYCLES   = 100;
    localparam int  READY_CYCLES   = 500;
    localparam int  SYNC_CYCLES    = 2;         // bias_ok synchroniser stages
    localparam real EDGE_TOLERANCE = 0.001;     // cycles
    localparam real CLEAR_NS       = 3.0;
    localparam real SETTLED_V      = 1.0e-3;
    localparam real RELEASED_V     = 50.0e-3;
    localparam real BIAS_START_NS  = 20000.0;
    localparam real BIAS_FALL_NS   = 100.0;
    localparam real RELEASE_NS     = 20000.0;
    localparam real TIME_LIMIT_NS  = 3.0e6;
    localparam int  CASES_EXPECTED = 12;

    // LEVELS
    localparam real VDD = 3.3;
    real clocks_mhz[2] = '{20.0, 50.0};
    real inputs_v[2] = '{0.8, 2.5};             // 0.85 V either side of the load's VDD/2

    // BUFFER AND SEQUENCER
    logic clk = 1'b0;
    logic rst_n, en, ref_on;
    logic en_bias, en_drive, ready, bias_ok;
    real  vdd, vin, vout, idd;

    ishp_ctrl sequencer (
        .clk      (clk),
        .rst_n    (rst_n),
        .en       (en),
        .bias_ok  (bias_ok),
        .en_bias  (en_bias),
        .en_drive (en_drive),
        .ready    (ready)
    );

    ishpinbuffer buffer (
        .vdd      (vdd),
        .vin      (vin),
        .ref_on   (ref_on),
        .en_bias  (en_bias),
        .en_drive (en_drive),
        .bias_ok  (bias_ok),
        .vout     (vout),
        .idd      (idd)
    );

    // CLOCK
    real half_ns = 25.0;
    real period_ns = 50.0;
    bit  clock_on = 1'b0;
    int  clock_stops = 0;

    always begin
        #(half_ns);
        if (clock_on)
            clk = ~clk;
    end

    task automatic stop_clock(input logic level);
        if (level)
            @(posedge clk);
        else
            @(negedge clk);
        clock_on = 1'b0;
        clock_stops++;
    endtask

    task automatic set_clock(input real mhz);
        stop_clock(1'b0);
        half_ns = 500.0 / mhz;
        period_ns = 1000.0 / mhz;
        clock_on = 1'b1;
        #(1000.0);
    endtask

    // BOOKKEEPING
    int    failures = 0;
    int    cases_run = 0;
    bit    finished = 1'b0;
    string case_name = "start-up";

    task automatic fail(input string reason);
        failures++;
        $display("FAIL %t: %s: %s", $realtime, case_name, reason);
    endtask

    task automatic start_case(input string name);
        case_name = $sformatf("%s at %0.0f MHz", name, 1000.0 / period_ns);
        $display("%t  case %0d: %s", $realtime, cases_run + 1, case_name);
    endtask

    function automatic real distance(input real a, input real b);
        return a > b ? a - b : b - a;
    endfunction

    // MONITORS
    real bias_rise_ns = 0.0;
    int  stops_at_bias_rise = 0;
    bit  forcing = 1'b0;                        // an output is being cleared by force

    always @(posedge bias_ok) begin
        bias_rise_ns = $realtime;
        stops_at_bias_rise = clock_stops;
    end

    // Edges are counted from the asynchronous bias_ok rise, so the count may be one short when
    // bias_ok lands exactly on a clock edge and is taken by it.
    task automatic check_cycles(input string name, input int cycles);
        real elapsed;
        int  expected;

        if (stops_at_bias_rise != clock_stops)
            return;
        elapsed = ($realtime - bias_rise_ns) / period_ns;
        expected = cycles + SYNC_CYCLES;
        if (elapsed < expected - 1 - EDGE_TOLERANCE || elapsed > expected + EDGE_TOLERANCE)
            fail($sformatf("%s rose %0.2f cycles after bias_ok, expected %0d to %0d",
                           name, elapsed, expected - 1, expected));
    endtask

    always @(posedge en_drive) begin
        if (bias_ok !== 1'b1)
            fail("en_drive rose with bias_ok low");
        else if (!forcing)
            check_cycles("en_drive", DRIVE_CYCLES);
    end

    always @(posedge ready) begin
        $display("%t  ready, %0.1f cycles after bias_ok, vout %0.3f mV from vin", $realtime,
                 ($realtime - bias_rise_ns) / period_ns, 1.0e3 * distance(vout, vin));
        if (distance(vout, vin) > SETTLED_V)
            fail($sformatf("ready rose with vout %0.4f V, %0.3f mV from vin",
                           vout, 1.0e3 * distance(vout, vin)));
        if (en_drive !== 1'b1)
            fail("ready rose with en_drive low");
        if (bias_ok !== 1'b1)
            fail("ready rose with bias_ok low");
        else if (!forcing)
            check_cycles("ready", READY_CYCLES);
    end

    always @(negedge en)
        fork
            begin
                #(CLEAR_NS);
                if (en === 1'b0 && {en_bias, en_drive, ready} !== 3'b000)
                    fail($sformatf("outputs %b (en_bias, en_drive, ready) %0.1f ns after EN fell",
                                   {en_bias, en_drive, ready}, CLEAR_NS));
            end
        join_none

    always @(negedge en_bias)
        if (en === 1'b1 && rst_n === 1'b1)
            fail("en_bias fell while EN was high");

    always @(negedge en_drive or negedge ready)
        if (en === 1'b1 && bias_ok === 1'b1 && !forcing)
            fail($sformatf("outputs %b fell with EN and bias_ok high", {en_bias, en_drive, ready}));

    always @(posedge en_bias or posedge en_drive or posedge ready)
        if (en !== 1'b1)
            fail($sformatf("outputs %b rose while EN is low", {en_bias, en_drive, ready}));

    always @(en_bias or en_drive or ready)
        if (rst_n === 1'b1 && ^{en_bias, en_drive, ready} === 1'bx)
            fail($sformatf("outputs unknown (%b)", {en_bias, en_drive, ready}));

    // STEPS
    typedef enum {EN_BIAS, BIAS_OK, EN_DRIVE, READY} output_name;

    function automatic logic level(input output_name name);
        case (name)
            EN_BIAS:  return en_bias;
            BIAS_OK:  return bias_ok;
            EN_DRIVE: return en_drive;
            default:  return ready;
        endcase
    endfunction

    function automatic string label(input output_name name);
        case (name)
            EN_BIAS:  return "en_bias";
            BIAS_OK:  return "bias_ok";
            EN_DRIVE: return "en_drive";
            default:  return "ready";
        endcase
    endfunction

    task automatic await_rise(input output_name name, input real limit_ns);
        fork
            case (name)
                EN_BIAS:  wait (en_bias === 1'b1);
                BIAS_OK:  wait (bias_ok === 1'b1);
                EN_DRIVE: wait (en_drive === 1'b1);
                READY:    wait (ready === 1'b1);
            endcase
            #(limit_ns);
        join_any
        disable fork;

        if (level(name) !== 1'b1)
            fail($sformatf("%s did not rise within %0.0f ns", label(name), limit_ns));
    endtask

    task automatic enable();
        en = 1'b1;
        await_rise(EN_BIAS, (SYNC_CYCLES + 1) * period_ns + 1.0);
        await_rise(BIAS_OK, BIAS_START_NS);
    endtask

    task automatic enable_to_ready();
        enable();
        await_rise(READY, (READY_CYCLES + SYNC_CYCLES + 1) * period_ns);
    endtask

    task automatic pulse_en_low(input real width_ns);
        en = 1'b0;
        #(width_ns);
        en = 1'b1;
        await_rise(EN_BIAS, (SYNC_CYCLES + 1) * period_ns + 1.0);
        await_rise(BIAS_OK, BIAS_START_NS);
    endtask

    task automatic lose_bias(input real hold_ns);
        ref_on = 1'b0;
        fork
            wait (bias_ok === 1'b0);
            #(BIAS_FALL_NS);
        join_any
        disable fork;
        if (bias_ok !== 1'b0)
            fail("bias_ok stayed high with ref_on low");

        #((SYNC_CYCLES + 1) * period_ns + 1.0);
        if (en_drive !== 1'b0 || ready !== 1'b0)
            fail($sformatf("en_drive %b and ready %b %0d cycles after bias_ok was lost",
                           en_drive, ready, SYNC_CYCLES + 1));

        #(hold_ns);
        ref_on = 1'b1;
        await_rise(BIAS_OK, BIAS_START_NS);
    endtask

    // The next case must start from a released output, or a ready that comes too early
    // could still find vout at vin.
    task automatic await_release();
        real waited;

        for (waited = 0.0; distance(vout, vdd / 2.0) > RELEASED_V && waited < RELEASE_NS; waited += 10.0)
            #10.0;
        if (distance(vout, vdd / 2.0) > RELEASED_V)
            fail($sformatf("vout %0.3f V not released towards VDD/2 within %0.0f ns", vout, RELEASE_NS));
    endtask

    task automatic disable_and_release();
        #(1000.0);
        en = 1'b0;
        #(CLEAR_NS);
        await_release();
        cases_run++;
    endtask

    // CASES
    task automatic plain_enable();
        start_case("plain enable");
        enable_to_ready();
        disable_and_release();
    endtask

    task automatic bias_lost();
        start_case("bias_ok lost and regained");
        enable_to_ready();
        lose_bias(3000.0);
        await_rise(EN_DRIVE, (DRIVE_CYCLES + SYNC_CYCLES + 1) * period_ns);
        #(200 * period_ns);
        lose_bias(500.0);
        await_rise(READY, (READY_CYCLES + SYNC_CYCLES + 1) * period_ns);
        disable_and_release();
    endtask

    task automatic en_toggled();
        start_case("EN toggled while counting");
        enable();
        #(50 * period_ns);
        pulse_en_low(7.0);
        await_rise(EN_DRIVE, (DRIVE_CYCLES + SYNC_CYCLES + 1) * period_ns);
        #(200 * period_ns);
        pulse_en_low(3 * period_ns);
        await_rise(READY, (READY_CYCLES + SYNC_CYCLES + 1) * period_ns);
        disable_and_release();
    endtask

    task automatic disable_with_clock_stopped(input logic level);
        stop_clock(level);
        #(100.0);
        en = 1'b0;
        await_release();
        #(1000.0);
        clock_on = 1'b1;
        #(20 * period_ns);
    endtask

    task automatic clock_stopped();
        start_case("EN falling with the clock stopped");
        enable_to_ready();
        disable_with_clock_stopped(1'b0);

        enable();
        await_rise(EN_DRIVE, (DRIVE_CYCLES + SYNC_CYCLES + 1) * period_ns);
        #(100 * period_ns);
        disable_with_clock_stopped(1'b1);

        enable_to_ready();
        disable_and_release();
    endtask

    // A partial clear is modelled by forcing en_drive low between two clock edges while the count
    // is past DRIVE_CYCLES. The flop must take it back on the next edge and agree with ready.
    task automatic partial_clear();
        start_case("en_drive cleared alone while counting");
        enable();
        await_rise(EN_DRIVE, (DRIVE_CYCLES + SYNC_CYCLES + 1) * period_ns);
        #(100 * period_ns + 0.3 * period_ns);
        forcing = 1'b1;
        force sequencer.en_drive = 1'b0;
        #(0.2 * period_ns);
        release sequencer.en_drive;
        await_rise(EN_DRIVE, period_ns);
        forcing = 1'b0;
        await_rise(READY, (READY_CYCLES + SYNC_CYCLES + 1) * period_ns);
        if (en_drive !== 1'b1)
            fail("ready high with en_drive low after a partial clear");

        // the same for ready once the count has ended
        #(10 * period_ns + 0.3 * period_ns);
        forcing = 1'b1;
        force sequencer.ready = 1'b0;
        #(0.2 * period_ns);
        release sequencer.ready;
        await_rise(READY, period_ns);
        forcing = 1'b0;
        if (en_drive !== 1'b1)
            fail("en_drive low with ready high after a partial clear");
        disable_and_release();
    endtask

    task automatic bias_lost_clock_stopped();
        start_case("bias_ok lost with the clock stopped");
        enable_to_ready();
        stop_clock(1'b0);
        #(100.0);
        ref_on = 1'b0;
        fork
            wait (bias_ok === 1'b0);
            #(BIAS_FALL_NS);
        join_any
        disable fork;
        #(CLEAR_NS);
        if (bias_ok !== 1'b0 || en_drive !== 1'b0 || ready !== 1'b0)
            fail($sformatf("bias_ok %b, en_drive %b and ready %b %0.1f ns after the reference was lost",
                           bias_ok, en_drive, ready, CLEAR_NS));

        // A reference that returns while the clock is stopped must not bring ready back before the count.
        #(1000.0);
        ref_on = 1'b1;
        await_rise(BIAS_OK, BIAS_START_NS);
        #(1000.0);
        if (en_drive !== 1'b0 || ready !== 1'b0)
            fail($sformatf("en_drive %b and ready %b with the clock stopped after the reference returned",
                           en_drive, ready));
        // The restart counts as a stop, so no cycle count is taken from the bias_ok rise before it.
        clock_on = 1'b1;
        clock_stops++;
        await_rise(READY, (READY_CYCLES + SYNC_CYCLES + 1) * period_ns);
        disable_and_release();
    endtask

    // RUN
    initial begin
        #(TIME_LIMIT_NS);
        $fatal(1, "time limit of %0.0f ns reached in %s", TIME_LIMIT_NS, case_name);
    end

    initial begin
        $timeformat(-9, 3, " ns", 14);
        rst_n = 1'b0;
        en = 1'b0;
        ref_on = 1'b1;
        vdd = VDD;
        vin = inputs_v[0];
        clock_on = 1'b1;
        #(10 * period_ns);
        rst_n = 1'b1;
        await_release();

        foreach (clocks_mhz[i]) begin
            set_clock(clocks_mhz[i]);
            vin = inputs_v[i];
            await_release();
            plain_enable();
            bias_lost();
            en_toggled();
            clock_stopped();
            partial_clear();
            bias_lost_clock_stopped();
        end

        if (cases_run != CASES_EXPECTED)
            $fatal(1, "%0d cases run, %0d expected", cases_run, CASES_EXPECTED);
        $display("logic.failures = %0d", failures);
        finished = 1'b1;
        $finish;
    end

    final
        if (!finished)
            $display("ishp_ctrl_tb stopped after %0d of %0d cases, in %s", cases_run, CASES_EXPECTED, case_name);

endmodule
