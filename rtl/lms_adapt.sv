// Sign-sign LMS of the error threshold's two levels T+ and T-, and of the taps h1, h2 and h3.
//
// A window is a T+ block then a T- block, with the error slicer at that level. After `blank` words, each
// phase-0 sample with d[n] = 1 and d[n-1] = 1 (T+) or 0 (T-) adds sign(e) to its level's accumulator, and
// sign(e) D[n-2] and sign(e) D[n-3] to the taps'. In the last TAIL words of the T- block a register
// pipeline turns each accumulator outside its dead zone into a step of one code, with h1 = (T+ - T-)/2,
// and the codes change at the end of a window that held n_min samples at each level. Adaptation is done
// after DONE_WINDOWS such windows in a row in which every loop is steady: inside its dead zone, or
// stepping back over its last step.

module lms_adapt (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              clear,            // start of adaptation: codes to zero
    input  logic              run,
    input  logic              trained,          // slower updates, and the loss-of-signal hold
    input  logic [15:0]       word,
    input  logic [3:0]        eword,
    input  logic [4:0]        blank,
    input  logic [10:0]       block,            // word clocks in a block; a window is two
    input  logic [9:0]        n_min,
    input  logic [7:0]        min_level,
    input  logic [9:0]        dead_zone_threshold,
    input  logic [9:0]        dead_zone_tap,
    input  logic [7:0]        trained_interval,
    input  logic [3:0]        acquire_step,
    output logic signed [9:0] threshold_plus,
    output logic signed [9:0] threshold_minus,
    output logic              block_plus,       // the error slicer is at T+, else at T-
    output logic [5:0]        h1,
    output logic signed [5:0] h2,
    output logic signed [5:0] h3,
    output logic              done,             // steady for DONE_WINDOWS counted windows
    output logic              at_rail,
    output logic              los
);

    localparam logic [3:0]        DONE_WINDOWS = 4'd8;
    localparam logic [10:0]       TAIL         = 11'd5;
    localparam logic signed [9:0] LEVEL_TOP    = 10'sd255;
    localparam logic signed [5:0] TAP_TOP      = 6'sd31;
    localparam logic [5:0]        H1_TOP       = 6'd63;

    // block timing
    logic [10:0]        remaining;              // words left in the block after this one
    logic [4:0]         elapsed;                // words since the block began, saturating
    logic [10:0]        block_last;
    logic               block_end;
    logic               window_end;
    logic               sampling;

    // this word's qualifying samples
    logic [2:0]         previous_tail;          // bits 13..15 of the previous word
    logic [18:0]        bits;
    logic [3:0]         qualify;
    logic [2:0]         word_count;
    logic signed [3:0]  word_level;
    logic signed [3:0]  word_h2;
    logic signed [3:0]  word_h3;
    logic               sample_taken;
    logic               sample_plus;
    logic [2:0]         sample_count;
    logic signed [3:0]  sample_level;
    logic signed [3:0]  sample_h2;
    logic signed [3:0]  sample_h3;

    // accumulators
    logic [15:0]        count_plus;
    logic [15:0]        count_minus;
    logic signed [15:0] sum_plus;
    logic signed [15:0] sum_minus;
    logic signed [15:0] sum_h2;
    logic signed [15:0] sum_h3;

    // steps, worked out in the tail of the T- block
    logic signed [15:0] zone_level;
    logic signed [15:0] zone_tap;
    logic               up_plus, down_plus, up_minus, down_minus;
    logic               up_h2, down_h2, up_h3, down_h3;
    logic               valid;
    logic [3:0]         size_plus, size_minus;
    logic signed [9:0]  next_plus, next_minus;
    logic signed [5:0]  next_h2, next_h3;
    logic               steady;
    logic signed [11:0] h1_raw;
    logic signed [10:0] level_sum;
    logic [5:0]         next_h1;
    logic               level_ok;
    logic               update_due;
    logic               apply;

    logic               coarse_plus, coarse_minus;
    logic               moved_plus, moved_minus, moved_h2, moved_h3;
    logic               last_up_plus, last_up_minus, last_up_h2, last_up_h3;
    logic [7:0]         windows_since_update;
    logic [3:0]         steady_windows;

    function automatic logic signed [9:0] step_level(input logic signed [9:0] code, input logic up,
                                                     input logic down, input logic [3:0] size);
        logic signed [10:0] moved;
        moved = {code[9], code};
        if (up)
            moved = moved + $signed({7'd0, size});
        else if (down)
            moved = moved - $signed({7'd0, size});
        if (moved > 11'sd255)
            return LEVEL_TOP;
        else if (moved < -11'sd255)
            return -LEVEL_TOP;
        return moved[9:0];
    endfunction

    function automatic logic signed [5:0] step_tap(input logic signed [5:0] code, input logic up,
                                                   input logic down);
        if (up && code != TAP_TOP)
            return code + 6'sd1;
        else if (down && code != -TAP_TOP)
            return code - 6'sd1;
        return code;
    endfunction

    // a loop is steady when it holds, or steps back over its last step
    function automatic logic steady_loop(input logic up, input logic down, input logic moved,
                                         input logic last_up);
        return !(up || down) || (moved && last_up != up);
    endfunction

    // block timing
    assign block_last = block - 11'd1;
    assign block_end  = remaining == '0;
    assign window_end = run && !block_plus && block_end;
    assign sampling   = run && elapsed >= blank && remaining >= TAIL;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            block_plus    <= 1'b1;
            remaining     <= '0;
            elapsed       <= '0;
            previous_tail <= '0;
        end else begin
            previous_tail <= word[15:13];
            if (clear || !run) begin
                block_plus <= 1'b1;
                remaining  <= block_last;
                elapsed    <= '0;
            end else if (block_end) begin
                block_plus <= !block_plus;
                remaining  <= block_last;
                elapsed    <= '0;
            end else begin
                remaining <= remaining - 11'd1;
                if (elapsed != '1)
                    elapsed <= elapsed + 5'd1;
            end
        end
    end

    // this word's qualifying samples: the sample of word bit 4i is bits[4i + 3]
    assign bits = {word, previous_tail};

    always_comb begin
        word_count = '0;
        word_level = '0;
        word_h2    = '0;
        word_h3    = '0;
        for (int i = 0; i < 4; i++) begin
            qualify[i] = bits[4*i + 3] && (bits[4*i + 2] == block_plus);
            if (qualify[i]) begin
                word_count = word_count + 3'd1;
                word_level = word_level + (eword[i] ? 4'sd1 : -4'sd1);
                word_h2    = word_h2 + ((eword[i] == bits[4*i + 1]) ? 4'sd1 : -4'sd1);
                word_h3    = word_h3 + ((eword[i] == bits[4*i]) ? 4'sd1 : -4'sd1);
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sample_taken <= 1'b0;
            sample_plus  <= 1'b0;
            sample_count <= '0;
            sample_level <= '0;
            sample_h2    <= '0;
            sample_h3    <= '0;
        end else begin
            sample_taken <= sampling && !clear;
            sample_plus  <= block_plus;
            sample_count <= word_count;
            sample_level <= word_level;
            sample_h2    <= word_h2;
            sample_h3    <= word_h3;
        end
    end

    // accumulators
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count_plus  <= '0;
            count_minus <= '0;
            sum_plus    <= '0;
            sum_minus   <= '0;
            sum_h2      <= '0;
            sum_h3      <= '0;
        end else if (clear || !run || window_end) begin
            count_plus  <= '0;
            count_minus <= '0;
            sum_plus    <= '0;
            sum_minus   <= '0;
            sum_h2      <= '0;
            sum_h3      <= '0;
        end else if (sample_taken) begin
            if (sample_plus) begin
                count_plus <= count_plus + {13'd0, sample_count};
                sum_plus   <= sum_plus + {{12{sample_level[3]}}, sample_level};
            end else begin
                count_minus <= count_minus + {13'd0, sample_count};
                sum_minus   <= sum_minus + {{12{sample_level[3]}}, sample_level};
            end
            sum_h2 <= sum_h2 + {{12{sample_h2[3]}}, sample_h2};
            sum_h3 <= sum_h3 + {{12{sample_h3[3]}}, sample_h3};
        end
    end

    // steps: decisions, then proposed codes, then h1 and the level test, each a register stage; the
    // accumulators hold through the tail, so every stage is settled at the end of the window
    assign zone_level = $signed({6'd0, dead_zone_threshold});
    assign zone_tap   = $signed({6'd0, dead_zone_tap});
    assign size_plus  = (coarse_plus && !trained && acquire_step > 4'd1) ? acquire_step : 4'd1;
    assign size_minus = (coarse_minus && !trained && acquire_step > 4'd1) ? acquire_step : 4'd1;
    assign h1_raw     = (12'(next_plus) - 12'(next_minus) + 12'sd1) >>> 1;
    assign level_sum  = {next_plus[9], next_plus} + {next_minus[9], next_minus};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            up_plus    <= 1'b0;
            down_plus  <= 1'b0;
            up_minus   <= 1'b0;
            down_minus <= 1'b0;
            up_h2      <= 1'b0;
            down_h2    <= 1'b0;
            up_h3      <= 1'b0;
            down_h3    <= 1'b0;
            valid      <= 1'b0;
            next_plus  <= '0;
            next_minus <= '0;
            next_h2    <= '0;
            next_h3    <= '0;
            steady     <= 1'b0;
            next_h1    <= '0;
            level_ok   <= 1'b0;
        end else begin
            up_plus    <= sum_plus > zone_level;
            down_plus  <= sum_plus < -zone_level;
            up_minus   <= sum_minus > zone_level;
            down_minus <= sum_minus < -zone_level;
            up_h2      <= sum_h2 > zone_tap;
            down_h2    <= sum_h2 < -zone_tap;
            up_h3      <= sum_h3 > zone_tap;
            down_h3    <= sum_h3 < -zone_tap;
            valid      <= count_plus >= {6'd0, n_min} && count_minus >= {6'd0, n_min};

            next_plus  <= step_level(threshold_plus, up_plus, down_plus, size_plus);
            next_minus <= step_level(threshold_minus, up_minus, down_minus, size_minus);
            next_h2    <= step_tap(h2, up_h2, down_h2);
            next_h3    <= step_tap(h3, up_h3, down_h3);
            steady     <= steady_loop(up_plus, down_plus, moved_plus, last_up_plus)
                       && steady_loop(up_minus, down_minus, moved_minus, last_up_minus)
                       && steady_loop(up_h2, down_h2, moved_h2, last_up_h2)
                       && steady_loop(up_h3, down_h3, moved_h3, last_up_h3);

            // h1 = (T+ - T-)/2, rounded, within 0..63
            if (h1_raw < 12'sd0)
                next_h1 <= '0;
            else if (h1_raw > 12'sd63)
                next_h1 <= H1_TOP;
            else
                next_h1 <= h1_raw[5:0];
            level_ok <= level_sum >= $signed({2'b00, min_level, 1'b0});
        end
    end

    // codes, at the end of the window
    assign update_due = windows_since_update + 8'd1 >= trained_interval;
    assign apply      = valid && (!trained || (level_ok && update_due));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            threshold_plus       <= '0;
            threshold_minus      <= '0;
            h1                   <= '0;
            h2                   <= '0;
            h3                   <= '0;
            coarse_plus          <= 1'b1;
            coarse_minus         <= 1'b1;
            moved_plus           <= 1'b0;
            moved_minus          <= 1'b0;
            moved_h2             <= 1'b0;
            moved_h3             <= 1'b0;
            last_up_plus         <= 1'b0;
            last_up_minus        <= 1'b0;
            last_up_h2           <= 1'b0;
            last_up_h3           <= 1'b0;
            windows_since_update <= '0;
            steady_windows       <= '0;
            los                  <= 1'b0;
        end else if (clear) begin
            threshold_plus       <= '0;
            threshold_minus      <= '0;
            h1                   <= '0;
            h2                   <= '0;
            h3                   <= '0;
            coarse_plus          <= 1'b1;
            coarse_minus         <= 1'b1;
            moved_plus           <= 1'b0;
            moved_minus          <= 1'b0;
            moved_h2             <= 1'b0;
            moved_h3             <= 1'b0;
            last_up_plus         <= 1'b0;
            last_up_minus        <= 1'b0;
            last_up_h2           <= 1'b0;
            last_up_h3           <= 1'b0;
            windows_since_update <= '0;
            steady_windows       <= '0;
            los                  <= 1'b0;
        end else if (window_end) begin
            if (apply) begin
                threshold_plus  <= next_plus;
                threshold_minus <= next_minus;
                h1              <= next_h1;
                h2              <= next_h2;
                h3              <= next_h3;
                // acquisition steps end at each level's first reversal
                if (up_plus || down_plus) begin
                    moved_plus   <= 1'b1;
                    last_up_plus <= up_plus;
                    if (moved_plus && last_up_plus != up_plus)
                        coarse_plus <= 1'b0;
                end
                if (up_minus || down_minus) begin
                    moved_minus   <= 1'b1;
                    last_up_minus <= up_minus;
                    if (moved_minus && last_up_minus != up_minus)
                        coarse_minus <= 1'b0;
                end
                if (up_h2 || down_h2) begin
                    moved_h2   <= 1'b1;
                    last_up_h2 <= up_h2;
                end
                if (up_h3 || down_h3) begin
                    moved_h3   <= 1'b1;
                    last_up_h3 <= up_h3;
                end
            end
            if (trained) begin
                los                  <= !(valid && level_ok);
                windows_since_update <= update_due ? 8'd0 : windows_since_update + 8'd1;
                steady_windows       <= '0;
            end else if (valid && level_ok && steady) begin
                if (steady_windows != DONE_WINDOWS)
                    steady_windows <= steady_windows + 4'd1;
            end else begin
                steady_windows <= '0;
            end
        end
    end

    assign done    = steady_windows == DONE_WINDOWS;
    assign at_rail = threshold_plus == LEVEL_TOP || threshold_plus == -LEVEL_TOP
                  || threshold_minus == LEVEL_TOP || threshold_minus == -LEVEL_TOP
                  || h1 == H1_TOP || h2 == TAP_TOP || h2 == -TAP_TOP || h3 == TAP_TOP || h3 == -TAP_TOP;

endmodule
