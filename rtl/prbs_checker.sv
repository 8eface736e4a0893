// PRBS checker on the 16-bit word for the pattern s[n] = s[n-ORDER] xor s[n-TAP].
//
// Unlocked, it predicts each bit from the bits received before it (self-synchronising) and locks after
// four words in a row that follow the recurrence from a history holding at least one 1, so an all-zero
// stream never locks. Locked, it predicts from its own predictions, so that one wrong bit counts one error.
// It drops the lock after 64 zeros in a row or after eight words in a row that each hold an error.

module prbs_checker #(
    parameter int ORDER = 7,
    parameter int TAP   = 6
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] word,
    input  logic        clear,
    output logic        lock,
    output logic [31:0] errors
);

    localparam logic [2:0] LOCK_WORDS = 3'd4;
    localparam logic [3:0] LOSS_WORDS = 4'd8;
    localparam logic [6:0] ZERO_RUN   = 7'd64;

    logic [ORDER-1:0]  history;          // history[ORDER-1] is the latest bit
    logic [ORDER+15:0] stream;
    logic [15:0]       predicted;
    logic [15:0]       mismatch;
    logic [ORDER-1:0]  next_history;
    logic              follows;
    logic [2:0]        good_words;
    logic [3:0]        bad_words;
    logic [6:0]        zero_run;
    logic [4:0]        leading_zeros;
    logic [4:0]        trailing_zeros;
    logic              zeros_hit;
    logic [6:0]        run_through;
    logic [4:0]        word_errors;
    logic [4:0]        counted_bits;

    // prediction: from the received bits, or from the predictions once locked
    always_comb begin
        stream = {word, history};
        for (int j = 0; j < 16; j++) begin
            predicted[j] = stream[j] ^ stream[j + ORDER - TAP];
            if (lock) stream[ORDER + j] = predicted[j];
        end
        next_history = stream[ORDER+15:16];
    end

    assign mismatch    = predicted ^ word;
    assign follows     = (mismatch == '0) && (history != '0);

    // zero runs, across word boundaries
    always_comb begin
        leading_zeros  = 5'd16;
        trailing_zeros = 5'd16;
        for (int j = 15; j >= 0; j--)
            if (word[j]) leading_zeros = 5'(j);
        for (int j = 0; j < 16; j++)
            if (word[j]) trailing_zeros = 5'(15 - j);
        run_through = zero_run + {2'b00, leading_zeros};
        zeros_hit   = run_through >= ZERO_RUN;
    end

    // lock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history    <= '0;
            lock       <= 1'b0;
            good_words <= '0;
            bad_words  <= '0;
            zero_run   <= '0;
        end else begin
            history  <= next_history;
            zero_run <= (word == '0) ? (zeros_hit ? ZERO_RUN : run_through) : {2'b00, trailing_zeros};
            if (!lock) begin
                bad_words  <= '0;
                good_words <= follows ? good_words + 3'd1 : 3'd0;
                if (follows && good_words == LOCK_WORDS - 3'd1)
                    lock <= 1'b1;
            end else begin
                good_words <= '0;
                bad_words  <= (mismatch != '0) ? bad_words + 4'd1 : 4'd0;
                if (zeros_hit || (mismatch != '0 && bad_words == LOSS_WORDS - 4'd1))
                    lock <= 1'b0;
            end
        end
    end

    // error count: bits counted in one stage, added in the next; it stops at the top (within 32)
    always_comb begin
        word_errors = '0;
        for (int j = 0; j < 16; j++)
            word_errors = word_errors + {4'd0, mismatch[j]};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            counted_bits <= '0;
            errors       <= '0;
        end else if (clear) begin
            counted_bits <= '0;
            errors       <= '0;
        end else begin
            counted_bits <= lock ? word_errors : 5'd0;
            errors       <= (errors[31:5] == '1) ? '1 : errors + {27'd0, counted_bits};
        end
    end

endmodule
