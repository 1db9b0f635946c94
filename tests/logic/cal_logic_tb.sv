// Calibration logic testbench
`timescale 1ns/1ps

module cal_logic_tb;

    localparam real PERIOD = 25.0;
    localparam real CLOCK_DELAY = 3.0;
    localparam real COMPARATOR_DELAY = 1.0;
    localparam int  CYCLE_LIMIT = 19;

    localparam int CODE90_LOW = 86;
    localparam int K270_LO = 26;
    localparam int K270_HI = 90;

    localparam int TONE = 0, STUCK_LOW = 1, STUCK_HIGH = 2;

    logic       raw_clk = 1'b0;
    logic       clk;
    logic       rst_n = 1'b1;
    logic       comp = 1'b0;
    logic [3:0] state = 4'd0;
    logic [7:0] weight [1:7];
    logic [7:0] code;
    logic       invert, strobe, cal_done, cal_error;
    logic       strobe_clk;

    int failures = 0;
    int reset_unknowns = 0;
    int worst_cycles = 0;
    bit sampling = 1'b0;

    cal_logic #(
        .CODE90_LOW(CODE90_LOW),
        .K270_LO(K270_LO),
        .K270_HI(K270_HI)
    ) dut (
        .clk(clk),
        .rst_n(rst_n),
        .comp(comp),
        .state(state),
        .weight_1(weight[1]),
        .weight_2(weight[2]),
        .weight_3(weight[3]),
        .weight_4(weight[4]),
        .weight_5(weight[5]),
        .weight_6(weight[6]),
        .weight_7(weight[7]),
        .code(code),
        .invert(invert),
        .strobe(strobe),
        .cal_done(cal_done),
        .cal_error(cal_error)
    );

    // Generate the raw and logic clocks
    always #(PERIOD / 2) raw_clk = !raw_clk;
    assign #(CLOCK_DELAY) clk = raw_clk;
    assign strobe_clk = raw_clk & strobe;

    // Model the detector behind the comparator
    int crossing_90 = 160;
    int crossing_270 = 43;
    int mode = TONE;
    int strobe_count = 0;

    function automatic logic decision(input int value);
        case (mode)
            STUCK_LOW:  return 1'b0;
            STUCK_HIGH: return 1'b1;
            default:    return value >= crossing_90 || value < crossing_270;
        endcase
    endfunction

    always @(posedge strobe_clk) begin
        strobe_count++;
        comp <= #(COMPARATOR_DELAY) decision(code);
    end

    // Report a failure
    task automatic fail(input string message);
        failures++;
        $display("  FAIL at %.1f ns: %s", $realtime, message);
    endtask

    // Count unknown outputs, sampled mid-cycle
    always @(posedge raw_clk)
        if (sampling && (^{code, invert, strobe, cal_done, cal_error}) === 1'bx) begin
            reset_unknowns++;
            if (reset_unknowns <= 5)
                $display("  unknown output at %.1f ns: %b", $realtime, {code, invert, strobe, cal_done, cal_error});
        end

    // Check that registered outputs move only at logic clock edges
    realtime last_rise = 0.0, last_fall = 0.0;

    always @(posedge clk) last_rise = $realtime;
    always @(negedge clk) last_fall = $realtime;

    always @(code or invert or cal_done or cal_error)
        if (rst_n && $realtime != last_rise)
            fail("output changed away from a logic clock edge");

    always @(strobe)
        if (rst_n && ($realtime != last_fall || raw_clk))
            fail("strobe enable changed while the raw clock was high");

    // Compute the expected results independently
    function automatic int window_low(input int found_90);
        return (found_90 * K270_LO) / 256;
    endfunction

    function automatic int window_high(input int found_90);
        return (found_90 * K270_HI) / 256;
    endfunction

    function automatic int expected_code(input int found_90, input int found_270, input int w);
        real centred;
        int  result;
        centred = (found_90 - 0.5) + w * (found_270 - found_90) / 256.0;
        result = int'($floor(centred + 0.5));
        if (result < 0)
            result = 0;
        if (result > 255)
            result = 255;
        return result;
    endfunction

    // Hold reset for a few cycles and release it at the given phase of the raw clock
    task automatic apply_reset(input real phase);
        @(posedge raw_clk);
        #1 rst_n = 1'b0;
        sampling = 1'b1;
        #2;
        if (code !== 8'd0 || invert !== 1'b0 || strobe !== 1'b0 || cal_done !== 1'b0 || cal_error !== 1'b0)
            fail("outputs not cleared by reset");
        repeat (3) @(posedge raw_clk);
        #(phase);
        if (code !== 8'd0 || invert !== 1'b0 || strobe !== 1'b0 || cal_done !== 1'b0 || cal_error !== 1'b0)
            fail("outputs not held at 0 during reset");
        rst_n = 1'b1;
    endtask

    // Wait for cal_done, counting logic clock edges from reset release
    task automatic wait_done(output int cycles, output real time_ns);
        realtime release_time;
        release_time = $realtime;
        cycles = 0;
        while (cal_done !== 1'b1 && cycles < 40) begin
            @(posedge clk);
            cycles++;
            #0.1;
        end
        time_ns = $realtime - 0.1 - release_time;
        if (cycles > worst_cycles)
            worst_cycles = cycles;
    endtask

    // Run one calibration and check the codes of all 16 states
    task automatic calibrate(input string name, input int c90, input int c270, input int detector,
                             input real phase, input bit error_expected);
        int  cycles, expected_90, expected_270, strobes_before;
        real time_ns;

        $display("case %s: crossing_90 %0d crossing_270 %0d mode %0d", name, c90, c270, detector);
        crossing_90 = c90;
        crossing_270 = c270;
        mode = detector;
        state = 4'd0;

        apply_reset(phase);
        strobes_before = strobe_count;
        wait_done(cycles, time_ns);
        if (cal_done !== 1'b1) begin
            fail("calibration did not finish");
            return;
        end
        $display("  cal_done after %0d cycles (%.1f ns), code_90 %0d code_270 %0d cal_error %b",
                 cycles, time_ns, dut.code_90, dut.code_270, cal_error);
        if (cycles > CYCLE_LIMIT)
            fail($sformatf("%0d cycles exceeds the limit of %0d", cycles, CYCLE_LIMIT));
        if (strobe_count - strobes_before != 14)
            fail($sformatf("%0d comparator strobes instead of 14", strobe_count - strobes_before));
        if (cal_error !== error_expected)
            fail($sformatf("cal_error %b, expected %b", cal_error, error_expected));

        if (detector == TONE && !error_expected) begin
            expected_90 = c90;
            expected_270 = c270;
            if (dut.code_90 != expected_90)
                fail($sformatf("code_90 %0d, expected %0d", dut.code_90, expected_90));
            if (dut.code_270 != expected_270)
                fail($sformatf("code_270 %0d, expected %0d", dut.code_270, expected_270));
        end

        check_states();
    endtask

    task automatic check_states();
        int w, expected;
        for (int s = 0; s < 16; s++) begin
            for (int k = 1; k <= 7; k++)
                weight[k] = $urandom_range(0, 255);
            // Force exact half steps and the extremes
            if (s == 5) weight[5] = 8'd128;
            if (s == 6) weight[6] = 8'd255;
            if (s == 14) weight[6] = 8'd0;
            state = s[3:0];
            @(posedge clk);
            @(posedge clk);
            #0.5;
            w = (s % 8 == 0) ? 0 : weight[s % 8];
            expected = expected_code(dut.code_90, dut.code_270, w);
            if (code !== expected[7:0])
                fail($sformatf("state %0d weight %0d: code %0d, expected %0d", s, w, code, expected));
            if (invert !== s[3])
                fail($sformatf("state %0d: invert %b", s, invert));
            if (cal_done !== 1'b1)
                fail($sformatf("state %0d: cal_done dropped", s));
        end
        $display("  16 state codes checked");
    endtask

    // Assert reset part way through the -90 or -270 search
    task automatic reset_mid_search(input int cycles_before);
        int  cycles;
        real time_ns;

        $display("case reset after %0d cycles of search", cycles_before);
        crossing_90 = 200;
        crossing_270 = 50;
        mode = TONE;
        state = 4'd0;
        apply_reset(4.0);
        repeat (cycles_before) @(posedge clk);
        #7.3 rst_n = 1'b0;
        #0.5;
        if (code !== 8'd0 || strobe !== 1'b0 || cal_done !== 1'b0 || cal_error !== 1'b0 || invert !== 1'b0)
            fail("outputs not cleared at once by reset during the search");
        repeat (2) @(posedge raw_clk);
        #9.0;
        crossing_90 = 130;
        crossing_270 = 30;
        rst_n = 1'b1;
        wait_done(cycles, time_ns);
        $display("  cal_done after %0d cycles, code_90 %0d code_270 %0d cal_error %b",
                 cycles, dut.code_90, dut.code_270, cal_error);
        if (cal_done !== 1'b1 || dut.code_90 != 130 || dut.code_270 != 30 || cal_error !== 1'b0)
            fail("wrong result after a reset during the search");
        check_states();
    endtask

    initial begin
        int seed, c90, c270;
        seed = 20240611;
        void'($urandom(seed));
        for (int k = 1; k <= 7; k++)
            weight[k] = 8'd0;

        // Place the crossings named by code_90 and the ratio code_270 / code_90
        calibrate("110 ratio 0.21", 110, 23, TONE, 2.0, 1'b0);
        calibrate("110 ratio 0.27", 110, 30, TONE, 13.0, 1'b0);
        calibrate("160 ratio 0.21", 160, 34, TONE, 24.0, 1'b0);
        calibrate("160 ratio 0.27", 160, 43, TONE, 0.5, 1'b0);
        calibrate("240 ratio 0.21", 240, 50, TONE, 3.1, 1'b0);
        calibrate("240 ratio 0.27", 240, 65, TONE, 2.9, 1'b0);
        calibrate("97 ratio 0.25", 97, 24, TONE, 7.0, 1'b0);
        calibrate("254 ratio 0.20", 254, 51, TONE, 18.0, 1'b0);
        calibrate("200 ratio 0.17", 200, 33, TONE, 11.0, 1'b0);
        calibrate("200 ratio 0.34", 200, 69, TONE, 11.0, 1'b0);

        // Place the crossings of the corner table (tt and ff_cold)
        calibrate("tt 178 and 33", 178, 33, TONE, 6.0, 1'b0);
        calibrate("ff_cold 99 and 17", 99, 17, TONE, 15.0, 1'b0);

        // Put each crossing one code inside its window's bounds
        calibrate("90 at the lower bound", CODE90_LOW + 1, 16, TONE, 4.0, 1'b0);
        calibrate("90 at the upper bound", 254, 64, TONE, 9.0, 1'b0);
        calibrate("270 at its lower bound", 180, window_low(180) + 1, TONE, 21.0, 1'b0);
        calibrate("270 at its upper bound", 180, window_high(180) - 1, TONE, 1.0, 1'b0);

        // Spread the crossings over both windows
        for (int n = 0; n < 12; n++) begin
            c90 = $urandom_range(CODE90_LOW + 1, 254);
            c270 = $urandom_range(window_low(c90) + 1, window_high(c90) - 1);
            calibrate($sformatf("spread %0d", n), c90, c270, TONE, $urandom_range(0, 24), 1'b0);
        end

        // Remove the tone
        calibrate("no tone, comp stuck at 0", 160, 43, STUCK_LOW, 5.0, 1'b1);
        calibrate("no tone, comp stuck at 1", 160, 43, STUCK_HIGH, 5.0, 1'b1);

        // Move the -90 crossing outside its window
        calibrate("crossing_90 below the window", 80, 20, TONE, 5.0, 1'b1);

        reset_mid_search(4);
        reset_mid_search(11);

        $display("worst case %0d cycles from reset release to cal_done", worst_cycles);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

    // Stop a runaway simulation
    initial begin
        #2ms;
        $fatal(1, "testbench did not finish");
    end

endmodule
