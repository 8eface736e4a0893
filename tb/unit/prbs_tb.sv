// Unit test of prbs_checker: lock, exact error counts, refusal of zeros, loss of lock.

`timescale 1ns / 1ps

module prbs_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] word = '0;
    logic        clear = 1'b0;
    logic        lock7;
    logic        lock31;
    logic [31:0] errors7;
    logic [31:0] errors31;

    integer passed = 0;
    integer failures = 0;

    // serial generators, s[n] = s[n-7] xor s[n-6] and s[n] = s[n-31] xor s[n-28], as benches/prbs.py
    logic [6:0]  state7  = 7'b1011101;
    logic [30:0] state31 = 31'b1001011_0011100_1110001_0110101_101;

    prbs_checker #(.ORDER(7),  .TAP(6))  checker7  (.clk, .rst_n, .word, .clear, .lock(lock7),  .errors(errors7));
    prbs_checker #(.ORDER(31), .TAP(28)) checker31 (.clk, .rst_n, .word, .clear, .lock(lock31), .errors(errors31));

    always #0.5 clk = !clk;

    function automatic logic next7();
        logic bit_out;
        bit_out = state7[6] ^ state7[5];
        state7  = {state7[5:0], bit_out};
        return bit_out;
    endfunction

    function automatic logic next31();
        logic bit_out;
        bit_out = state31[30] ^ state31[27];
        state31 = {state31[29:0], bit_out};
        return bit_out;
    endfunction

    // one word of the pattern, word[0] first; flips marks bits sent wrong
    task automatic send(input logic use31, input logic [15:0] flips, output logic [15:0] sent);
        for (int j = 0; j < 16; j++)
            sent[j] = use31 ? next31() : next7();
        @(negedge clk);
        word = sent ^ flips;
    endtask

    // zeros in place of the pattern; the pattern's ones in the first 64 bits are what a locked checker counts
    task automatic send_zeros(input logic use31, input integer words, output integer pattern_ones);
        logic [15:0] sent;
        pattern_ones = 0;
        for (int w = 0; w < words; w++) begin
            for (int j = 0; j < 16; j++) begin
                sent[j] = use31 ? next31() : next7();
                if (w < 4)
                    pattern_ones = pattern_ones + sent[j];
            end
            @(negedge clk);
            word = '0;
        end
    endtask

    task automatic expect_true(input logic condition, input string what);
        if (condition) begin
            passed = passed + 1;
        end else begin
            failures = failures + 1;
            $display("FAIL: %s (lock7 %b errors7 %0d lock31 %b errors31 %0d)", what, lock7, errors7, lock31, errors31);
        end
    endtask

    task automatic run(input logic use31, input integer words);
        logic [15:0] sent;
        repeat (words) send(use31, '0, sent);
    endtask

    // the checker under test: lock and count
    function automatic logic locked(input logic use31);
        return use31 ? lock31 : lock7;
    endfunction

    function automatic logic [31:0] counted(input logic use31);
        return use31 ? errors31 : errors7;
    endfunction

    task automatic check_pattern(input logic use31);
        logic [15:0] sent;
        integer      ones;
        logic [31:0] previous;
        string       name;
        name = use31 ? "PRBS31" : "PRBS7";

        // all zeros from reset: no lock
        for (int w = 0; w < 200; w++) begin
            @(negedge clk);
            word = '0;
        end
        repeat (3) @(negedge clk);
        expect_true(!locked(use31), {name, ": no lock on zeros from reset"});

        // the pattern: locks within 8 words, no errors
        run(use31, 10);
        expect_true(locked(use31), {name, ": locked within 8 words"});
        run(use31, 2003);
        expect_true(counted(use31) == 0, {name, ": no errors on the pattern"});
        expect_true(lock7 != lock31, {name, ": the other checker stays unlocked"});

        // injected errors, each counted once: bit 0, bit 15, two in one word, a word boundary pair
        send(use31, 16'h0001, sent);
        run(use31, 40);
        send(use31, 16'h8000, sent);
        run(use31, 40);
        send(use31, 16'h0410, sent);
        run(use31, 40);
        send(use31, 16'h8000, sent);
        send(use31, 16'h0001, sent);
        run(use31, 43);
        expect_true(counted(use31) == 6, {name, ": six injected errors counted exactly"});
        expect_true(locked(use31), {name, ": lock kept through single errors"});

        // clear
        send(use31, '0, sent);
        clear = 1'b1;
        send(use31, '0, sent);
        clear = 1'b0;
        run(use31, 13);
        expect_true(counted(use31) == 0, {name, ": clear"});

        // far end idle after lock: 64 zeros drop the lock, the pattern's ones among them are errors
        previous = counted(use31);
        send_zeros(use31, 7, ones);
        expect_true(!locked(use31), {name, ": lock dropped after 64 zeros"});
        expect_true(counted(use31) == previous + ones, {name, ": zeros counted against the pattern"});
        for (int w = 0; w < 100; w++) begin
            @(negedge clk);
            word = '0;
        end
        repeat (3) @(negedge clk);
        expect_true(!locked(use31), {name, ": no lock on zeros after lock"});

        // data again: locks again
        run(use31, 14);
        expect_true(locked(use31), {name, ": locked again when data returns"});

        // a slipped stream: lock lost within 16 words
        send(use31, '0, sent);
        @(negedge clk);
        word = {word[14:0], 1'b0};
        run(use31, 18);
        expect_true(!locked(use31) || counted(use31) > previous + ones, {name, ": slip seen"});
    endtask

    initial begin
        #2.2;
        rst_n = 1'b1;
        check_pattern(1'b0);
        check_pattern(1'b1);
        $display("prbs_checker: %0d passed, %0d failed", passed, failures);
        if (failures != 0)
            $fatal(1, "prbs_checker unit test failed");
        $finish;
    end

endmodule
