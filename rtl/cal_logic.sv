// Phase calibration logic
`timescale 1ns/1ps

module cal_logic #(
    parameter int CODE90_LOW = 86,
    parameter int K270_LO = 26,
    parameter int K270_HI = 90
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    input  logic [3:0] state,
    input  logic [7:0] weight_1,
    input  logic [7:0] weight_2,
    input  logic [7:0] weight_3,
    input  logic [7:0] weight_4,
    input  logic [7:0] weight_5,
    input  logic [7:0] weight_6,
    input  logic [7:0] weight_7,
    output logic [7:0] code,
    output logic       invert,
    output logic       strobe,
    output logic       cal_done,
    output logic       cal_error,
    output logic       zero
);

    localparam logic [1:0] START = 2'd0, SEARCH_90 = 2'd1, SEARCH_270 = 2'd2,
                           DONE = 2'd3;

    // Synchronise the reset release
    logic reset_meta_n, reset_sync_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            reset_meta_n <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta_n <= 1'b1;
            reset_sync_n <= reset_meta_n;
        end

    // Hold the search state
    logic [1:0] phase;
    logic [2:0] step;
    logic [7:0] low, high, code_90, code_270;
    logic [7:0] low_bound, high_bound;

    // Narrow the interval for either decision
    // comp settles only about 2 ns before the logic clock, so every value that depends on it is
    // computed for both decisions, and comp selects between the two at the end.
    logic       above, split;
    logic [7:0] trial;
    logic [7:0] low_above, high_above, low_below, high_below;

    assign trial = code;
    assign above = (phase == SEARCH_90) ? comp : !comp;
    assign split = low != high;
    assign low_above = low;
    assign high_above = split ? trial : high;
    assign low_below = split ? trial + 8'd1 : low;
    assign high_below = high;

    // Scale the -270 window from either -90 result
    logic [15:0] product_low_above, product_high_above, product_low_below, product_high_below;
    logic [7:0]  window_low_above, window_high_above, window_low_below, window_high_below;

    assign product_low_above = low_above * K270_LO[7:0];
    assign product_high_above = low_above * K270_HI[7:0];
    assign product_low_below = low_below * K270_LO[7:0];
    assign product_high_below = low_below * K270_HI[7:0];
    // Hold the window to 64 codes, the most that six decisions resolve
    // At code_90 of 254 and 255, 90/256 of it would give 65 codes.
    assign window_low_above = product_low_above[15:8];
    assign window_low_below = product_low_below[15:8];
    assign window_high_above = (product_high_above[15:8] - window_low_above > 8'd63)
                               ? window_low_above + 8'd63 : product_high_above[15:8];
    assign window_high_below = (product_high_below[15:8] - window_low_below > 8'd63)
                               ? window_low_below + 8'd63 : product_high_below[15:8];

    // Select by the decision
    logic [7:0] next_low, next_high, window_low, window_high, next_trial;
    logic [7:0] next_trial_above, next_trial_below;
    logic       edge_90_above, edge_90_below, edge_270_above, edge_270_below;
    logic       edge_90, edge_270;

    function automatic logic [7:0] midpoint(input logic [7:0] first, input logic [7:0] last);
        return 8'((9'(first) + 9'(last)) >> 1);
    endfunction

    assign next_trial_above = midpoint(low_above, high_above);
    assign next_trial_below = midpoint(low_below, high_below);
    assign edge_90_above = low_above == CODE90_LOW[7:0] || low_above == 8'd255;
    assign edge_90_below = low_below == CODE90_LOW[7:0] || low_below == 8'd255;
    assign edge_270_above = low_above == low_bound || low_above == high_bound;
    assign edge_270_below = low_below == low_bound || low_below == high_bound;

    assign next_low = above ? low_above : low_below;
    assign next_high = above ? high_above : high_below;
    assign next_trial = above ? next_trial_above : next_trial_below;
    assign window_low = above ? window_low_above : window_low_below;
    assign window_high = above ? window_high_above : window_high_below;
    assign edge_90 = above ? edge_90_above : edge_90_below;
    assign edge_270 = above ? edge_270_above : edge_270_below;

    // Compute the code of the selected state
    logic [7:0] weight;
    logic [2:0] index;

    assign index = state[2:0];

    always_comb
        case (index)
            3'd1: weight = weight_1;
            3'd2: weight = weight_2;
            3'd3: weight = weight_3;
            3'd4: weight = weight_4;
            3'd5: weight = weight_5;
            3'd6: weight = weight_6;
            3'd7: weight = weight_7;
            default: weight = 8'd0;
        endcase

    function automatic logic [7:0] state_code(input logic [7:0] found_90, input logic [7:0] found_270,
                                              input logic [7:0] state_weight);
        logic signed [8:0]  span;
        logic signed [17:0] product, offset, sum;

        span = $signed({1'b0, found_270}) - $signed({1'b0, found_90});
        product = $signed({1'b0, state_weight}) * span;

        // Take the found codes half a code back and round to nearest
        // The search stops on the first code past each crossing, so the crossing lies half a code
        // below it on average; flooring the scaled span is that rounding.
        offset = product >>> 8;

        sum = $signed({10'd0, found_90}) + offset;
        if (sum < 0)
            return 8'd0;
        if (sum > 255)
            return 8'd255;
        return sum[7:0];
    endfunction

    // Compute the first state code for either last -270 decision
    // cal_done rises with the last decision, so comp selects between the two codes at the end.
    logic [7:0] first_code, first_code_above, first_code_below;

    assign first_code_above = state_code(code_90, low_above, weight);
    assign first_code_below = state_code(code_90, low_below, weight);
    assign first_code = above ? first_code_above : first_code_below;

    // Step through both searches
    logic searching;

    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n) begin
            phase <= START;
            step <= 3'd0;
            low <= 8'd0;
            high <= 8'd0;
            code_90 <= 8'd0;
            code_270 <= 8'd0;
            code <= 8'd0;
            invert <= 1'b0;
            searching <= 1'b0;
            cal_done <= 1'b0;
            cal_error <= 1'b0;
            zero <= 1'b1;
        end else begin
            case (phase)
                START: begin
                    low <= CODE90_LOW[7:0];
                    high <= 8'd255;
                    code <= 8'((CODE90_LOW + 255) >> 1);
                    step <= 3'd7;
                    searching <= 1'b1;
                    phase <= SEARCH_90;
                end

                SEARCH_90, SEARCH_270: begin
                    // Skip the decision of a muted trial, whose strobe edge stored the offset
                    if (zero) begin
                        zero <= 1'b0;
                        if (phase == SEARCH_270)
                            code <= midpoint(low, high);
                    end else if (step != 0) begin
                        low <= next_low;
                        high <= next_high;
                        code <= next_trial;
                        step <= step - 3'd1;
                    end else if (phase == SEARCH_90) begin
                        // Store the offset again at the found code, then search for -270
                        // The mute leaves a little of the tone, and its product is stored with the
                        // offset. It is smallest where the network is near -90 degrees.
                        code_90 <= next_low;
                        if (edge_90)
                            cal_error <= 1'b1;
                        low <= window_low;
                        high <= window_high;
                        code <= next_low;
                        zero <= 1'b1;
                        step <= 3'd5;
                        phase <= SEARCH_270;
                    end else begin
                        code_270 <= next_low;
                        code <= first_code;
                        invert <= state[3];
                        if (edge_270)
                            cal_error <= 1'b1;
                        searching <= 1'b0;
                        cal_done <= 1'b1;
                        phase <= DONE;
                    end
                end

                DONE: begin
                    code <= state_code(code_90, code_270, weight);
                    invert <= state[3];
                end
            endcase
        end

    // Keep the -270 window bounds for the end check
    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n) begin
            low_bound <= 8'd0;
            high_bound <= 8'd0;
        end else if (phase == SEARCH_90 && step == 0) begin
            low_bound <= window_low;
            high_bound <= window_high;
        end

    // Retime the strobe enable to the falling edge.
    // It then changes only while the raw clock is low, so the and2 gate never makes a runt pulse.
    // The strobe starts one clock ahead of the search, so the muted trial is shorted and charged
    // like every later one before its edge stores the detector's offset.
    always_ff @(negedge clk or negedge reset_sync_n)
        if (!reset_sync_n)
            strobe <= 1'b0;
        else
            strobe <= searching || phase == START;

endmodule
