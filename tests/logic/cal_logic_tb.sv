// Calibration logic testbench
`timescale 1ns/1ps

module cal_logic_tb;

    localparam real PERIOD = 25.0;
    localparam real CLOCK_DELAY = 3.0;
    localparam real COMPARATOR_DELAY = 1.0;
    localparam int  CYCLE_LIMIT = 19;
    localparam real TIME_LIMIT = 500.0;

    // Allow for the path from the logic clock edge to the cal_done pin
    // In the shifter bench at tt the pin crosses mid-rail 0.3 ns after the logic's clock edge.
    localparam real OUTPUT_DELAY = 1.0;

    localparam int CODE90_LOW = 86;
    localparam int K270_LO = 26;
    localparam int K270_HI = 90;

    localparam int TONE = 0, STUCK_LOW = 1, STUCK_HIGH = 2;

    // Stand for a crossing that the network never reaches within codes 0 to 255
    localparam real NO_CROSSING = 1000.0;

    // Weights on the pins in the benches
    function automatic logic [7:0] pin_weight(input int k);
        case (k)
            1: return 8'd80;
            2: return 8'd128;
            3: return 8'd160;
            4: return 8'd183;
            5: return 8'd201;
            6: return 8'd217;
            default: return 8'd233;
        endcase
    endfunction

    logic       raw_clk = 1'b0;
    logic       clk;
    logic       rst_n = 1'b1;
    logic       comp = 1'b0;
    logic [3:0] state = 4'd0;
    logic [7:0] weight [1:7];
    logic [7:0] code;
    logic       invert, strobe, cal_done, cal_error, zero;
    logic       strobe_clk;

    int failures = 0;
    int held_state = 0;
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
        .cal_error(cal_error),
        .zero(zero)
    );

    // Generate the raw and logic clocks
    always #(PERIOD / 2) raw_clk = !raw_clk;
    assign #(CLOCK_DELAY) clk = raw_clk;
    assign strobe_clk = raw_clk & strobe;

    // Model the detector behind the comparator
    // The crossings lie on the code axis and may be fractional. The comparator reports a code as past a
    // crossing from the first integer code at or above it, and each offset shifts its crossing.
    real crossing_90 = 160.0;
    real crossing_270 = 43.0;
    real offset_90 = 0.0;
    real offset_270 = 0.0;
    int  mode = TONE;
    int  strobe_count = 0;

    function automatic logic decision(input int value);
        case (mode)
            STUCK_LOW:  return 1'b0;
            STUCK_HIGH: return 1'b1;
            default:    return value >= crossing_90 + offset_90 || value < crossing_270 + offset_270;
        endcase
    endfunction

    // Give the muted trial the wrong answer, which the logic must not take
    always @(posedge strobe_clk) begin
        strobe_count++;
        comp <= #(COMPARATOR_DELAY) zero ? !decision(code) : decision(code);
    end

    // Report a failure
    task automatic fail(input string message);
        failures++;
        $display("  FAIL at %.1f ns: %s", $realtime, message);
    endtask

    // Count unknown outputs, sampled mid-cycle
    always @(posedge raw_clk)
        if (sampling && (^{code, invert, strobe, cal_done, cal_error, zero}) === 1'bx) begin
            reset_unknowns++;
            if (reset_unknowns <= 5)
                $display("  unknown output at %.1f ns: %b", $realtime, {code, invert, strobe, cal_done, cal_error, zero});
        end

    // Check that registered outputs move only at logic clock edges
    realtime last_rise = 0.0, last_fall = 0.0;

    always @(posedge clk) last_rise = $realtime;
    always @(negedge clk) last_fall = $realtime;

    always @(code or invert or cal_done or cal_error or zero)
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
        int high;
        high = (found_90 * K270_HI) / 256;
        if (high > window_low(found_90) + 63)
            high = window_low(found_90) + 63;
        return high;
    endfunction

    function automatic int found_code(input real crossing, input int low, input int high);
        int result;
        if (crossing > 256.0)
            return high;
        result = int'($ceil(crossing));
        if (result < low)
            result = low;
        if (result > high)
            result = high;
        return result;
    endfunction

    function automatic string crossing_text(input real crossing, input real offset);
        if (crossing >= NO_CROSSING)
            return "none";
        if (offset != 0.0)
            return $sformatf("%.1f%+.1f", crossing, offset);
        return $sformatf("%.1f", crossing);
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
        if (zero !== 1'b1)
            fail("zero not held high during reset");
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

    // Run one calibration from reset release to cal_done
    task automatic run_calibration(input real c90, input real c270, input int detector, input real phase,
                                   output int cycles, output real time_ns);
        int strobes_before;

        crossing_90 = c90;
        crossing_270 = c270;
        mode = detector;
        state = held_state[3:0];

        apply_reset(phase);
        strobes_before = strobe_count;
        wait_done(cycles, time_ns);
        if (cal_done !== 1'b1) begin
            fail("calibration did not finish");
            return;
        end
        if (cycles > CYCLE_LIMIT)
            fail($sformatf("%0d cycles exceeds the limit of %0d", cycles, CYCLE_LIMIT));
        if (time_ns + OUTPUT_DELAY > TIME_LIMIT)
            fail($sformatf("calibration took %.2f ns, and %.2f ns with the output delay, more than %.0f ns",
                           time_ns, time_ns + OUTPUT_DELAY, TIME_LIMIT));
        if (strobe_count - strobes_before != 17)
            fail($sformatf("%0d comparator strobes instead of 17", strobe_count - strobes_before));
        if (zero !== 1'b0)
            fail("zero still asserted after calibration");
    endtask

    // Derive the found codes from the detector model
    task automatic expected_search(input real c90, input real c270, input int detector,
                                   output int expected_90, output int expected_270);
        case (detector)
            STUCK_LOW: begin
                expected_90 = 255;
                expected_270 = window_low(expected_90);
            end
            STUCK_HIGH: begin
                expected_90 = CODE90_LOW;
                expected_270 = window_high(expected_90);
            end
            default: begin
                expected_90 = found_code(c90 + offset_90, CODE90_LOW, 255);
                expected_270 = found_code(c270 + offset_270, window_low(expected_90),
                                          window_high(expected_90));
            end
        endcase
    endtask

    // Compare the found codes and cal_error
    task automatic check_search(input string name, input int expected_90, input int expected_270,
                                input bit error_expected);
        if (dut.code_90 != expected_90)
            fail($sformatf("%s: code_90 %0d, expected %0d", name, dut.code_90, expected_90));
        if (dut.code_270 != expected_270)
            fail($sformatf("%s: code_270 %0d, expected %0d", name, dut.code_270, expected_270));
        if (cal_error !== error_expected)
            fail($sformatf("%s: cal_error %b, expected %b", name, cal_error, error_expected));
    endtask

    // Run one calibration and check the codes of all 16 states
    task automatic calibrate(input string name, input real c90, input real c270, input int detector,
                             input real phase, input bit error_expected, input bit pin_weights = 1'b0);
        int  cycles, expected_90, expected_270;
        real time_ns;

        $display("case %s: crossing_90 %s crossing_270 %s mode %0d", name,
                 crossing_text(c90, offset_90), crossing_text(c270, offset_270), detector);
        run_calibration(c90, c270, detector, phase, cycles, time_ns);
        if (cal_done !== 1'b1)
            return;
        $display("  cal_done after %0d cycles (%.1f ns), code_90 %0d code_270 %0d cal_error %b",
                 cycles, time_ns, dut.code_90, dut.code_270, cal_error);

        expected_search(c90, c270, detector, expected_90, expected_270);
        check_search(name, expected_90, expected_270, error_expected);
        check_states(expected_90, expected_270, pin_weights);
    endtask

    // Step through the 16 states against the state law
    task automatic check_states(input int found_90, input int found_270, input bit pin_weights);
        int w, expected;
        for (int s = 0; s < 16; s++) begin
            for (int k = 1; k <= 7; k++)
                weight[k] = pin_weights ? pin_weight(k) : $urandom_range(0, 255);
            // Force exact half steps and the extremes
            if (!pin_weights) begin
                if (s == 5) weight[5] = 8'd128;
                if (s == 6) weight[6] = 8'd255;
                if (s == 14) weight[6] = 8'd0;
            end
            state = s[3:0];
            @(posedge clk);
            @(posedge clk);
            #0.5;
            w = (s % 8 == 0) ? 0 : weight[s % 8];
            expected = expected_code(found_90, found_270, w);
            if (code !== expected[7:0])
                fail($sformatf("state %0d weight %0d: code %0d, expected %0d", s, w, code, expected));
            if (invert !== s[3])
                fail($sformatf("state %0d: invert %b", s, invert));
            if (cal_done !== 1'b1)
                fail($sformatf("state %0d: cal_done dropped", s));
        end
        if (pin_weights)
            $display("  16 state codes checked with the pin weights");
        else
            $display("  16 state codes checked with random weights");
    endtask

    // Calibrate once and check the search alone
    task automatic search_point(input string name, input real c90, input real c270);
        int  cycles, expected_90, expected_270;
        real time_ns;
        bit  error_expected;

        expected_search(c90, c270, TONE, expected_90, expected_270);
        error_expected = expected_90 == CODE90_LOW || expected_90 == 255 ||
                         expected_270 == window_low(expected_90) ||
                         expected_270 == window_high(expected_90);
        run_calibration(c90, c270, TONE, $urandom_range(0, 24), cycles, time_ns);
        check_search($sformatf("%s at %.2f and %.2f", name, c90, c270), expected_90, expected_270,
                     error_expected);
    endtask

    // Sweep the -90 crossing over its window and past both bounds
    task automatic sweep_90(input int first, input int last);
        int  failures_before;
        real crossing;

        $display("case sweep of the -90 crossing");
        failures_before = failures;
        for (int n = first; n <= last; n++) begin
            crossing = n - $urandom_range(0, 99) / 100.0;
            search_point("-90 sweep", crossing, $floor(0.2 * n) + 0.5);
        end
        $display("  %0d crossings from code %0d to %0d, %0d failed", last - first + 1, first, last,
                 failures - failures_before);
    endtask

    // Sweep the -270 crossing over its window and past both bounds
    task automatic sweep_270(input string name, input real c90);
        int  failures_before, found_90, first, last;
        real crossing;

        $display("case sweep of the -270 crossing at %s", name);
        found_90 = found_code(c90, CODE90_LOW, 255);
        first = window_low(found_90) - 2;
        last = window_high(found_90) + 2;
        failures_before = failures;
        for (int n = first; n <= last; n++) begin
            crossing = n - $urandom_range(0, 99) / 100.0;
            search_point("-270 sweep", c90, crossing);
        end
        $display("  %0d crossings from code %0d to %0d, %0d failed", last - first + 1, first, last,
                 failures - failures_before);
    endtask

    // Try the -270 window bounds at every -90 code
    task automatic sweep_270_bounds();
        int failures_before, low, high;

        $display("case -270 window bounds at every -90 code");
        failures_before = failures;
        for (int found_90 = CODE90_LOW; found_90 <= 255; found_90++) begin
            low = window_low(found_90);
            high = window_high(found_90);
            search_point("-270 bounds", found_90 - 0.5, low - 0.5);
            search_point("-270 bounds", found_90 - 0.5, low + 0.5);
            search_point("-270 bounds", found_90 - 0.5, high - 1.5);
            search_point("-270 bounds", found_90 - 0.5, high - 0.5);
        end
        $display("  %0d codes, %0d failed", 256 - CODE90_LOW, failures - failures_before);
    endtask

    // Hold a state through calibration, whose setting must be on the pins when cal_done rises
    // The -270 crossing is swept over its window, so the last decision falls either way.
    task automatic sweep_held_state();
        int  failures_before, cycles, expected_90, expected_270, found_90, w, expected;
        real time_ns;

        $display("case state held through calibration");
        failures_before = failures;
        for (int k = 1; k <= 7; k++)
            weight[k] = pin_weight(k);
        found_90 = found_code(172.6, CODE90_LOW, 255);
        for (int n = window_low(found_90); n <= window_high(found_90); n++) begin
            held_state = 1 + n % 15;
            run_calibration(172.6, n - 0.5, TONE, $urandom_range(0, 24), cycles, time_ns);
            expected_search(172.6, n - 0.5, TONE, expected_90, expected_270);
            w = (held_state % 8 == 0) ? 0 : weight[held_state % 8];
            expected = expected_code(expected_90, expected_270, w);
            if (code !== expected[7:0] || invert !== held_state[3])
                fail($sformatf("state %0d at cal_done: code %0d invert %b, expected %0d and %b", held_state,
                               code, invert, expected, held_state[3]));
        end
        held_state = 0;
        $display("  %0d crossings from code %0d to %0d, %0d failed", window_high(found_90) - window_low(found_90) + 1,
                 window_low(found_90), window_high(found_90), failures - failures_before);
    endtask

    // Sweep the reset release over one clock period
    // A release just after a logic clock edge waits the longest for the synchroniser's first edge.
    task automatic sweep_release();
        int  cycles, worst_cycles_here;
        real phase, time_ns, worst_ns, worst_phase;

        $display("case sweep of the reset release over one clock period");
        worst_ns = 0.0;
        worst_phase = 0.0;
        worst_cycles_here = 0;
        for (int n = 0; n < 100; n++) begin
            phase = 0.125 + 0.25 * n;
            run_calibration(172.6, 34.4, TONE, phase, cycles, time_ns);
            if (time_ns > worst_ns) begin
                worst_ns = time_ns;
                worst_phase = phase;
                worst_cycles_here = cycles;
            end
        end
        $display("  worst release %.3f ns after the logic clock edge: cal_done after %0d cycles (%.2f ns)",
                 worst_phase - CLOCK_DELAY + (worst_phase < CLOCK_DELAY ? PERIOD : 0.0), worst_cycles_here,
                 worst_ns);
    endtask

    // Assert reset part way through the -90 or -270 search
    task automatic reset_mid_search(input int cycles_before);
        int  cycles;
        real time_ns;

        $display("case reset after %0d cycles of search", cycles_before);
        crossing_90 = 200.0;
        crossing_270 = 50.0;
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
        crossing_90 = 130.0;
        crossing_270 = 30.0;
        rst_n = 1'b1;
        wait_done(cycles, time_ns);
        $display("  cal_done after %0d cycles, code_90 %0d code_270 %0d cal_error %b",
                 cycles, dut.code_90, dut.code_270, cal_error);
        if (cal_done !== 1'b1 || dut.code_90 != 130 || dut.code_270 != 30 || cal_error !== 1'b0)
            fail("wrong result after a reset during the search");
        check_states(130, 30, 1'b0);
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

        // Place integer crossings near tt and ff_cold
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

        // Place the crossings of the extracted corner table
        // The slow corners never reach -90 degrees, so the -90 search must end on 255 with cal_error.
        calibrate("tt", 172.6, 34.4, TONE, 8.0, 1'b0, 1'b1);
        calibrate("ff_cold", 95.4, 17.5, TONE, 19.0, 1'b0, 1'b1);
        calibrate("ss_cold", NO_CROSSING, 87.8, TONE, 3.5, 1'b1, 1'b1);
        calibrate("ss_hot", NO_CROSSING, 65.2, TONE, 22.0, 1'b1, 1'b1);

        // Shift both crossings by detector offsets of either sign
        for (int corner = 0; corner < 2; corner++)
            for (int sign_90 = -1; sign_90 <= 1; sign_90 += 2)
                for (int sign_270 = -1; sign_270 <= 1; sign_270 += 2) begin
                    offset_90 = 1.5 * sign_90;
                    offset_270 = 0.7 * sign_270;
                    if (corner == 0)
                        calibrate("tt with offsets", 172.6, 34.4, TONE, 10.0, 1'b0, 1'b1);
                    else
                        calibrate("ff_cold with offsets", 95.4, 17.5, TONE, 16.0, 1'b0, 1'b1);
                end
        offset_90 = 0.0;
        offset_270 = 0.0;

        // Sweep each crossing across its window
        // Each crossing is placed 0 to 0.99 of a code below an integer code.
        sweep_90(CODE90_LOW - 2, 257);
        sweep_270("tt", 172.6);
        sweep_270("ff_cold", 95.4);
        sweep_270_bounds();

        // Remove the tone
        calibrate("no tone, comp stuck at 0", 160, 43, STUCK_LOW, 5.0, 1'b1);
        calibrate("no tone, comp stuck at 1", 160, 43, STUCK_HIGH, 5.0, 1'b1);

        // Move the -90 crossing outside its window
        calibrate("crossing_90 below the window", 80, 20, TONE, 5.0, 1'b1);

        reset_mid_search(4);
        reset_mid_search(11);
        sweep_held_state();
        sweep_release();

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
