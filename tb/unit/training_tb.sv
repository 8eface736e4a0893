// Unit test of the training sequence on a toy lane: a three-tap pulse, slicer offsets, Gaussian noise and
// three word clocks from a code change to the word register. It checks states, flags and codes.

`timescale 1ns / 1ps

module training_tb;

    // toy lane, millivolts at the slicers
    parameter real CURSOR    = 120.0;
    parameter real POST1     = 50.0;
    parameter real POST2     = 15.0;
    parameter real POST3     = -6.0;
    parameter real LEVEL_LSB = 2.0;        // h1 and T
    parameter real TAP_LSB   = 1.5;        // h2 and h3
    parameter real TRIM_LSB  = 1.2;
    parameter integer NOISE_UV = 2000;     // rms, each decision
    parameter integer DELAY  = 2;          // word clocks added to the one of the word register

    logic            clk = 1'b0;
    logic            rst_n = 1'b0;
    logic [7:0]      q = '0;
    logic [1:0]      eq = '0;
    logic            s_apb_psel = 1'b0;
    logic            s_apb_penable = 1'b0;
    logic            s_apb_pwrite = 1'b0;
    logic [7:0]      s_apb_paddr = '0;
    logic [31:0]     s_apb_pwdata = '0;
    logic [3:0]      s_apb_pstrb = '0;
    logic [2:0]      s_apb_pprot = '0;
    logic            s_apb_pready;
    logic [31:0]     s_apb_prdata;
    logic            s_apb_pslverr;
    logic [15:0]     word;
    logic [3:0]      eword;
    logic [2:0]      ctle;
    logic            cal;
    logic            frc;
    logic            fsel;
    logic [5:0]      h1;
    logic [5:0]      h2;
    logic [5:0]      h3;
    logic [8:0]      thr;
    logic [8:0][6:0] trim;
    logic            trained;
    logic            failed;
    logic            los;
    logic [8:0]      cal_fail;
    logic            adapt_fail;

    unaroll_logic dut (.*);

    always #0.5 clk = !clk;

    // far end: 0 PRBS7, 1 idle (no signal), 2 1010
    integer source = 0;
    logic [6:0] prbs = 7'b1011101;
    real    offset [0:8] = '{18.0, -20.0, 7.0, -3.0, 12.0, -15.0, 0.0, 5.0, -10.0};
    integer seed = 7;
    integer passed = 0;
    integer failures = 0;
    integer cycle = 0;

    // codes as the lane sees them, DELAY word clocks late
    logic [DELAY:0]             cal_seen;
    logic [DELAY:0]             frc_seen;
    logic [DELAY:0]             fsel_seen;
    logic [DELAY:0][5:0]        h1_seen;
    logic [DELAY:0][5:0]        h2_seen;
    logic [DELAY:0][5:0]        h3_seen;
    logic [DELAY:0][8:0]        thr_seen;
    logic [DELAY:0][8:0][6:0]   trim_seen;

    real    sent [0:3];             // the last symbols sent, +-1
    real    decided [0:3];          // the last decisions, +-1
    logic   last_decision = 1'b0;
    logic   last_sent = 1'b0;

    function automatic real signed_code(input logic [8:0] code, input integer bits);
        real magnitude;
        magnitude = code & ((1 << (bits - 1)) - 1);
        return code[bits - 1] ? -magnitude : magnitude;
    endfunction

    function automatic real noise();
        return $dist_normal(seed, 0, NOISE_UV) / 1000.0;
    endfunction

    function automatic logic next_bit();
        logic b;
        case (source)
            0: begin
                b    = prbs[6] ^ prbs[5];
                prbs = {prbs[5:0], b};
            end
            1: b = 1'b0;
            default: b = !last_sent;
        endcase
        last_sent = b;
        return b;
    endfunction

    // one word of decisions and error bits from the codes seen now
    task automatic lane_word(output logic [15:0] bits, output logic [3:0] errors);
        real x, y, level_h1, threshold;
        logic p, n, b;
        for (int j = 0; j < 16; j++) begin
            b = next_bit();
            for (int k = 3; k > 0; k--) sent[k] = sent[k - 1];
            sent[0] = (source == 1) ? 0.0 : (b ? 1.0 : -1.0);
            x = cal_seen[DELAY] ? 0.0 : CURSOR * sent[0] + POST1 * sent[1] + POST2 * sent[2] + POST3 * sent[3];
            y = x - signed_code(h2_seen[DELAY], 6) * TAP_LSB * decided[1] - signed_code(h3_seen[DELAY], 6) * TAP_LSB * decided[2];
            level_h1 = h1_seen[DELAY] * LEVEL_LSB;
            p = y - level_h1 - signed_code(trim_seen[DELAY][2 * (j % 4)], 7) * TRIM_LSB - offset[2 * (j % 4)] + noise() > 0.0;
            n = y + level_h1 - signed_code(trim_seen[DELAY][2 * (j % 4) + 1], 7) * TRIM_LSB - offset[2 * (j % 4) + 1] + noise() > 0.0;
            if (frc_seen[DELAY])
                bits[j] = fsel_seen[DELAY] ? p : n;
            else
                bits[j] = last_decision ? p : n;
            last_decision = bits[j];
            for (int k = 3; k > 0; k--) decided[k] = decided[k - 1];
            decided[0] = bits[j] ? 1.0 : -1.0;
            if (j % 4 == 0) begin
                threshold = signed_code(thr_seen[DELAY], 9) * LEVEL_LSB;
                errors[j / 4] = y - threshold - signed_code(trim_seen[DELAY][8], 7) * TRIM_LSB - offset[8] + noise() > 0.0;
            end
        end
    endtask

    // the lane: after each rising edge, the earlier byte for the falling edge, then the later one
    always @(posedge clk) begin
        logic [15:0] bits;
        logic [3:0]  errors;
        cycle = cycle + 1;
        #0.2;
        cal_seen  = {cal_seen[DELAY-1:0], cal};
        frc_seen  = {frc_seen[DELAY-1:0], frc};
        fsel_seen = {fsel_seen[DELAY-1:0], fsel};
        h1_seen   = {h1_seen[DELAY-1:0], h1};
        h2_seen   = {h2_seen[DELAY-1:0], h2};
        h3_seen   = {h3_seen[DELAY-1:0], h3};
        thr_seen  = {thr_seen[DELAY-1:0], thr};
        trim_seen = {trim_seen[DELAY-1:0], trim};
        lane_word(bits, errors);
        q  = bits[7:0];
        eq = errors[1:0];
        @(negedge clk);
        #0.2;
        q  = bits[15:8];
        eq = errors[3:2];
    end

    // calibration time, from reset or a restart to the end of cal
    integer cal_start = 0;
    always @(posedge cal) cal_start = cycle;
    always @(negedge cal) if (rst_n) $display("calibration: %0d word clocks", cycle - cal_start);

    // registers
    task automatic apb(input logic write, input logic [7:0] address, input logic [31:0] data,
                       output logic [31:0] read);
        @(posedge clk);
        #0.1;
        s_apb_psel   = 1'b1;
        s_apb_pwrite = write;
        s_apb_paddr  = address;
        s_apb_pwdata = data;
        s_apb_pstrb  = 4'hf;
        @(posedge clk);
        #0.1;
        s_apb_penable = 1'b1;
        while (!s_apb_pready) begin
            @(posedge clk);
            #0.1;
        end
        read = s_apb_prdata;
        @(posedge clk);
        #0.1;
        s_apb_psel    = 1'b0;
        s_apb_penable = 1'b0;
        s_apb_pwrite  = 1'b0;
    endtask

    function automatic integer level(input logic [8:0] code);
        return code[8] ? -integer'(code[7:0]) : integer'(code[7:0]);
    endfunction

    function automatic logic near(input integer code, input real expected, input real codes);
        return code >= expected - codes && code <= expected + codes;
    endfunction

    function automatic integer tap(input logic [5:0] code);
        return code[5] ? -integer'(code[4:0]) : integer'(code[4:0]);
    endfunction

    task automatic expect_true(input logic condition, input string what);
        if (condition) begin
            passed = passed + 1;
        end else begin
            failures = failures + 1;
            $display("FAIL: %s (cycle %0d: trained %b failed %b los %b cal_fail %b adapt_fail %b h1 %0d h2 %0d h3 %0d)",
                     what, cycle, trained, failed, los, cal_fail, adapt_fail, h1, tap(h2), tap(h3));
        end
    endtask

    task automatic wait_for_end(input integer limit);
        integer start_cycle;
        start_cycle = cycle;
        while (!trained && !failed && cycle - start_cycle < limit)
            @(posedge clk);
    endtask

    task automatic restart();
        logic [31:0] read;
        apb(1'b1, 8'h00, 32'h0000_0051, read);
        repeat (4) @(posedge clk);
        expect_true(!trained && !failed && cal, "restart: calibrating");
    endtask

    logic [31:0] read;
    logic [31:0] read_later;
    logic [80:0] held;
    integer      cycles_to_trained;
    integer      plus, minus, h1_trained;
    integer      residual_ok;

    initial begin
        #2.2;
        rst_n = 1'b1;

        // registers after reset
        apb(1'b0, 8'h04, 0, read);
        expect_true(read == 32'h0040_0008, "timing register at its reset value");
        apb(1'b0, 8'h0c, 0, read);
        expect_true(read == 32'h0014_0010, "window tests at their reset value");

        // normal training
        wait_for_end(60000);
        expect_true(trained && !failed && cal_fail == '0 && !adapt_fail, "PRBS7: TRAINED with no flag");
        apb(1'b0, 8'h24, 0, read);
        cycles_to_trained = read;
        $display("PRBS7: TRAINED after %0d word clocks; h1 %0d h2 %0d h3 %0d", cycles_to_trained, h1, tap(h2), tap(h3));
        expect_true(cycles_to_trained > 0 && cycles_to_trained < 25000, "PRBS7: trained within 25,000 word clocks");
        residual_ok = 1;
        for (int i = 0; i < 9; i++) begin
            real residual;
            residual = offset[i] + signed_code(trim[i], 7) * TRIM_LSB;
            if (residual > 2.0 * TRIM_LSB || residual < -2.0 * TRIM_LSB) begin
                residual_ok = 0;
                $display("slicer %0d: offset %0.1f mV, trim %0d, residual %0.2f mV", i, offset[i],
                         integer'(signed_code(trim[i], 7)), residual);
            end
        end
        expect_true(residual_ok == 1, "calibration: every residual offset within two trim steps");
        apb(1'b0, 8'h2c, 0, read);
        plus  = level(read[8:0]);
        minus = level(read[24:16]);
        $display("T+ %0d T- %0d (codes of %0.1f mV)", plus, minus, LEVEL_LSB);
        expect_true(near(plus, (CURSOR + POST1) / LEVEL_LSB, 2.0) && near(minus, (CURSOR - POST1) / LEVEL_LSB, 2.0),
                    "T+ and T- within two codes of the pulse's");
        expect_true(near(h1, POST1 / LEVEL_LSB, 1.0), "h1 within one code of the pulse's");
        expect_true(near(tap(h2), POST2 / TAP_LSB, 1.0) && near(tap(h3), POST3 / TAP_LSB, 1.0),
                    "h2 and h3 within one code of the pulse's");

        // PRBS7 checker on the trained lane
        apb(1'b1, 8'h70, 32'h0000_0002, read);
        repeat (2000) @(posedge clk);
        apb(1'b0, 8'h74, 0, read);
        expect_true(read[0], "PRBS7 checker locked");
        apb(1'b0, 8'h78, 0, read);
        expect_true(read == 0, "PRBS7 checker: no errors in 2,000 words");

        // far end idle after TRAINED: los, every code held, then data again
        h1_trained = h1;
        source = 1;
        repeat (1500) @(posedge clk);
        expect_true(trained && los, "idle after TRAINED: los raised, still TRAINED");
        held = {h1, h2, h3, trim};
        apb(1'b0, 8'h2c, 0, read);
        repeat (4000) @(posedge clk);
        apb(1'b0, 8'h2c, 0, read_later);
        expect_true(trained && los && !adapt_fail, "idle after TRAINED: los kept, no adapt_fail");
        expect_true({h1, h2, h3, trim} == held && read_later == read, "idle after TRAINED: every code held");
        source = 0;
        repeat (4000) @(posedge clk);
        expect_true(trained && !los && !adapt_fail, "data again: los cleared");
        expect_true(h1 >= h1_trained - 1 && h1 <= h1_trained + 1, "data again: h1 within one code");

        // idle far end from the start: adaptation times out into FAILED
        source = 1;
        apb(1'b1, 8'h08, {16'd6000, 16'd4096}, read);
        restart();
        wait_for_end(20000);
        expect_true(failed && adapt_fail && !trained && cal_fail == '0, "idle far end: FAILED with adapt_fail");

        // 1010 from the far end
        source = 2;
        restart();
        wait_for_end(20000);
        expect_true(failed && adapt_fail && !trained, "1010 far end: FAILED with adapt_fail");

        // a slicer beyond the trim's reach
        source = 0;
        offset[5] = -90.0;
        restart();
        wait_for_end(20000);
        expect_true(failed && cal_fail == 9'b0_0010_0000 && !trained, "s2N at -90 mV: FAILED with its cal_fail");

        $display("training: %0d passed, %0d failed", passed, failures);
        if (failures != 0)
            $fatal(1, "training unit test failed");
        $finish;
    end

endmodule
