// Unit test of the LMS engine's h1 = (T+ - T- + 1)/2, rounded down and held within 0..63, T- above T+ included.

`timescale 1ns / 1ps

module lms_adapt_tb;

    // register reset values (rtl/regs.rdl)
    localparam logic [4:0]  BLANK          = 5'd8;
    localparam logic [10:0] BLOCK          = 11'd64;
    localparam logic [9:0]  N_MIN          = 10'd16;
    localparam logic [9:0]  ZONE_THRESHOLD = 10'd24;
    localparam logic [9:0]  ZONE_TAP       = 10'd16;
    localparam logic [3:0]  ACQUIRE_STEP   = 4'd4;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic              clear = 1'b0;
    logic              run = 1'b0;
    logic [15:0]       word = '0;
    logic [3:0]        eword = '0;
    logic signed [9:0] threshold_plus;
    logic signed [9:0] threshold_minus;
    logic              block_plus;
    logic [5:0]        h1;
    logic signed [5:0] h2;
    logic signed [5:0] h3;
    logic              done;
    logic              at_rail;
    logic              los;

    lms_adapt dut (
        .clk, .rst_n, .clear, .run, .trained(1'b0), .word, .eword,
        .blank(BLANK), .block(BLOCK), .n_min(N_MIN), .min_level(8'd0),
        .dead_zone_threshold(ZONE_THRESHOLD), .dead_zone_tap(ZONE_TAP),
        .trained_interval(8'd16), .acquire_step(ACQUIRE_STEP),
        .threshold_plus, .threshold_minus, .block_plus, .h1, .h2, .h3, .done, .at_rail, .los
    );

    always #0.5 clk = !clk;

    integer passed = 0;
    integer failures = 0;

    function automatic integer rule(input integer plus, input integer minus);
        integer h;
        h = (plus - minus + 1) >>> 1;
        return h < 0 ? 0 : h > 63 ? 63 : h;
    endfunction

    task automatic expect_true(input logic condition, input string what);
        if (condition) begin
            passed = passed + 1;
        end else begin
            failures = failures + 1;
            $display("FAIL: %s", what);
        end
    endtask

    // Each level's error bits: in its block, every qualifying sample reads above (1) or below (0) the
    // level. The T+ block sends ones; the T- block sends 0x7777, whose samples have d[n-1] = 0 and
    // d[n-2] = d[n-3] = 1, so that the h2 and h3 sums of the two blocks cancel and the taps hold.
    logic plus_above = 1'b0;
    logic minus_above = 1'b0;

    always @(posedge clk) begin
        #0.1;
        word  = block_plus ? 16'hffff : 16'h7777;
        eword = (block_plus ? plus_above : minus_above) ? 4'hf : 4'h0;
    end

    // h1 against the rule on the levels, every word clock while run is high
    integer checked = 0;
    integer wrong = 0;
    integer first_plus = 0, first_minus = 0, first_h1 = 0;
    always @(negedge clk) begin
        if (rst_n && run && !clear) begin
            checked = checked + 1;
            if (h1 != rule(threshold_plus, threshold_minus) || at_rail) begin
                if (wrong == 0) begin
                    first_plus  = threshold_plus;
                    first_minus = threshold_minus;
                    first_h1    = h1;
                end
                wrong = wrong + 1;
            end
        end
    end

    task automatic windows(input integer n);
        repeat (n * 2 * BLOCK) @(posedge clk);
    endtask

    integer grid_wrong = 0;
    integer minus_over = 0;
    integer h1_opened = 0;

    initial begin
        #2.2;
        rst_n = 1'b1;

        // the arithmetic over a grid of levels, T- above T+ included: with run low the sums stay clear and
        // no window ends, so levels written into the engine stay and are the proposed ones
        repeat (4) @(posedge clk);
        for (integer plus = -255; plus <= 255; plus = plus + 15) begin
            for (integer minus = -255; minus <= 255; minus = minus + 15) begin
                dut.threshold_plus  = plus[9:0];
                dut.threshold_minus = minus[9:0];
                repeat (4) @(posedge clk);
                #0.1;
                if (dut.next_h1 != rule(plus, minus)) begin
                    if (grid_wrong < 4)
                        $display("grid: T+ %0d T- %0d: h1 %0d, not %0d", plus, minus, dut.next_h1, rule(plus, minus));
                    grid_wrong = grid_wrong + 1;
                end
            end
        end
        expect_true(grid_wrong == 0, $sformatf("grid: h1 by the rule at %0d of 35 x 35 level pairs", 1225 - grid_wrong));

        // closed: T+ walked up and T- down, then back past each other until T- is 20 codes above T+
        @(posedge clk);
        #0.1;
        clear = 1'b1;
        run   = 1'b1;
        @(posedge clk);
        #0.1;
        clear = 1'b0;
        plus_above  = 1'b1;
        minus_above = 1'b0;
        windows(10);
        h1_opened = h1;
        $display("levels apart: T+ %0d T- %0d h1 %0d", threshold_plus, threshold_minus, h1);
        expect_true(h1 > 30 && h1 == rule(threshold_plus, threshold_minus), "levels apart: h1 follows (T+ - T-)/2");

        plus_above  = 1'b0;
        minus_above = 1'b1;
        while (integer'(threshold_minus) - integer'(threshold_plus) < 20 && checked < 200000)
            @(posedge clk);
        minus_over = integer'(threshold_minus) - integer'(threshold_plus);
        windows(4);
        $display("levels crossed: T+ %0d T- %0d h1 %0d at_rail %b", threshold_plus, threshold_minus, h1, at_rail);
        expect_true(minus_over >= 20, "T- walked 20 codes above T+");
        expect_true(h1 == 0 && !at_rail, "T- above T+: h1 0, no rail");
        expect_true(h2 == 0 && h3 == 0, "taps held at 0");
        expect_true(wrong == 0, $sformatf("h1 by the rule in %0d word clocks (first miss: T+ %0d T- %0d h1 %0d)",
                                          checked, first_plus, first_minus, first_h1));

        $display("lms_adapt: %0d passed, %0d failed", passed, failures);
        if (failures != 0)
            $fatal(1, "lms_adapt unit test failed");
        $finish;
    end

endmodule
