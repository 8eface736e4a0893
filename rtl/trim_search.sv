// Offset-trim search of the nine slicers, with the lane's inputs off the pads.
//
// Each step discards `blank` words, then counts the decisions of every selected slicer over four words
// (16 decisions: word bits k, k+4, k+8 and k+12 come from slice k, the error bits from the error slicer)
// and moves each trim code by one towards balance: a majority of ones raises it. A slicer is settled
// when its code has turned back or tied twice, and failed when its code sits at a rail with the
// majority still asking to go further.

module trim_search (
    input  logic           clk,
    input  logic           rst_n,
    input  logic           clear,       // new calibration: codes to zero, flags cleared
    input  logic           run,
    input  logic           restart,     // the force changed: discard again before counting
    input  logic [8:0]     select,      // slicers searched now
    input  logic [15:0]    word,
    input  logic [3:0]     eword,
    input  logic [4:0]     blank,
    output logic [8:0][6:0] trim,       // two's complement
    output logic [8:0]     settled,
    output logic [8:0]     failed
);

    localparam logic [4:0] HALF = 5'd8;           // of 16 decisions
    localparam logic signed [6:0] TOP    = 7'sd63;
    localparam logic signed [6:0] BOTTOM = -7'sd63;

    logic [5:0]      position;                    // word clock within the step
    logic [5:0]      count_end;
    logic            counting;
    logic            deciding;
    logic [4:0][2:0] word_ones;                   // per slice, and the error slicer
    logic [4:0][4:0] ones;
    logic [8:0]      moved;
    logic [8:0]      last_up;
    logic [8:0][1:0] turns;
    logic [8:0]      up;                          // majority of ones
    logic [8:0]      down;                        // majority of zeros

    assign count_end = {1'b0, blank} + 6'd4;
    assign counting  = run && position >= {1'b0, blank} && position < count_end;
    assign deciding  = run && position == count_end;

    // decisions of this word
    always_comb begin
        for (int k = 0; k < 4; k++)
            word_ones[k] = {2'b00, word[k]} + {2'b00, word[k + 4]} + {2'b00, word[k + 8]} + {2'b00, word[k + 12]};
        word_ones[4] = {2'b00, eword[0]} + {2'b00, eword[1]} + {2'b00, eword[2]} + {2'b00, eword[3]};
    end

    // majority of the 16 decisions
    always_comb begin
        for (int i = 0; i < 8; i++) begin
            up[i]   = ones[i / 2] > HALF;
            down[i] = ones[i / 2] < HALF;
        end
        up[8]   = ones[4] > HALF;
        down[8] = ones[4] < HALF;
    end

    // step timing and counts
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            position <= '0;
            ones     <= '0;
        end else if (clear || restart || !run || deciding) begin
            position <= '0;
            ones     <= '0;
        end else begin
            position <= position + 6'd1;
            if (counting)
                for (int k = 0; k < 5; k++)
                    ones[k] <= ones[k] + {2'b00, word_ones[k]};
        end
    end

    // trim steps
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim    <= '0;
            settled <= '0;
            failed  <= '0;
            moved   <= '0;
            last_up <= '0;
            turns   <= '0;
        end else if (clear) begin
            trim    <= '0;
            settled <= '0;
            failed  <= '0;
            moved   <= '0;
            last_up <= '0;
            turns   <= '0;
        end else if (deciding) begin
            for (int i = 0; i < 9; i++) begin
                if (select[i] && !settled[i]) begin
                    if ((up[i] && $signed(trim[i]) == TOP) || (down[i] && $signed(trim[i]) == BOTTOM)) begin
                        failed[i]  <= 1'b1;
                        settled[i] <= 1'b1;
                    end else begin
                        if (up[i])
                            trim[i] <= trim[i] + 7'd1;
                        else if (down[i])
                            trim[i] <= trim[i] - 7'd1;
                        if (up[i] || down[i]) begin
                            moved[i]   <= 1'b1;
                            last_up[i] <= up[i];
                        end
                        if (!(up[i] || down[i]) || (moved[i] && last_up[i] != up[i])) begin
                            turns[i] <= turns[i] + 2'd1;
                            if (turns[i] == 2'd1)
                                settled[i] <= 1'b1;
                        end
                    end
                end
            end
        end
    end

endmodule
