// 8:16 from the demux's bytes, on both edges of the word clock.

module word_capture (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  q,
    input  logic [1:0]  eq,
    output logic [15:0] word,
    output logic [3:0]  eword
);

    logic [7:0] early_q;
    logic [1:0] early_eq;

    // earlier byte, falling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            early_q  <= '0;
            early_eq <= '0;
        end else begin
            early_q  <= q;
            early_eq <= eq;
        end
    end

    // word, rising edge; the earlier byte reaches it in half a word clock, so no logic sits between
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word  <= '0;
            eword <= '0;
        end else begin
            word  <= {q, early_q};
            eword <= {eq, early_eq};
        end
    end

endmodule
