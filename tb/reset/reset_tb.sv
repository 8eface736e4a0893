// Reset test of unaroll_logic: no unknown output after reset, with the clock running and stopped.

`timescale 1ns / 1ps

module reset_tb;

    localparam real HALF_PERIOD = 0.5;

    logic            clk;
    logic            rst_n;
    logic [7:0]      q;
    logic [1:0]      eq;
    logic            s_apb_psel;
    logic            s_apb_penable;
    logic            s_apb_pwrite;
    logic [7:0]      s_apb_paddr;
    logic [31:0]     s_apb_pwdata;
    logic [3:0]      s_apb_pstrb;
    logic [2:0]      s_apb_pprot;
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

    // every output, flat: Icarus misreads $isunknown of a concatenation that holds a packed array
    logic [162:0] outputs;
    assign outputs = {s_apb_pready, s_apb_prdata, s_apb_pslverr, word, eword, ctle, cal, frc, fsel, h1, h2, h3,
                      thr, trim, trained, failed, los, cal_fail, adapt_fail};

    integer seed = 1;
    integer passed = 0;
    integer failed_checks = 0;
    logic   running = 1'b0;
    logic   checking = 1'b0;

    unaroll_logic dut (.*);

    // outputs
    task automatic check(input string where);
        if ($isunknown(outputs)) begin
            failed_checks = failed_checks + 1;
            if (failed_checks <= 10)
                $display("FAIL %s at %0t: word %b eword %b ctle %b cal %b frc %b fsel %b h1 %b h2 %b h3 %b thr %b trim %b trained %b failed %b los %b cal_fail %b adapt_fail %b pready %b prdata %h pslverr %b",
                         where, $time, word, eword, ctle, cal, frc, fsel, h1, h2, h3, thr, trim, trained,
                         failed, los, cal_fail, adapt_fail, s_apb_pready, s_apb_prdata, s_apb_pslverr);
        end else begin
            passed = passed + 1;
        end
    endtask

    // clock, when running; inputs change half-way between the edges
    always begin
        #(HALF_PERIOD);
        if (running)
            clk = !clk;
    end

    always @(clk) begin
        #(HALF_PERIOD / 2);
        q  = $random(seed);
        eq = $random(seed);
        #(HALF_PERIOD / 4);
        if (checking)
            check(running ? "clock running" : "clock stopping");
    end

    task automatic cycles(input integer count);
        repeat (count) @(posedge clk);
    endtask

    task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
        @(posedge clk);
        #0.1;
        s_apb_psel   = 1'b1;
        s_apb_pwrite = 1'b1;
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
        @(posedge clk);
        #0.1;
        s_apb_psel    = 1'b0;
        s_apb_penable = 1'b0;
        s_apb_pwrite  = 1'b0;
    endtask

    task automatic apb_read(input logic [7:0] address);
        @(posedge clk);
        #0.1;
        s_apb_psel   = 1'b1;
        s_apb_pwrite = 1'b0;
        s_apb_paddr  = address;
        @(posedge clk);
        #0.1;
        s_apb_penable = 1'b1;
        while (!s_apb_pready) begin
            @(posedge clk);
            #0.1;
        end
        check("apb read");
        @(posedge clk);
        #0.1;
        s_apb_psel    = 1'b0;
        s_apb_penable = 1'b0;
    endtask

    task automatic stopped_reset(input logic level);
        // stop the clock at this level, assert and release reset with it stopped
        wait (clk == level);
        running = 1'b0;
        #(HALF_PERIOD / 4);
        rst_n = 1'b0;
        #1;
        check(level ? "reset, clock stopped high" : "reset, clock stopped low");
        #50;
        check(level ? "in reset, clock stopped high" : "in reset, clock stopped low");
        rst_n = 1'b1;
        #50;
        check(level ? "released, clock stopped high" : "released, clock stopped low");
        running = 1'b1;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        clk           = 1'b0;
        rst_n         = 1'bx;
        q             = '0;
        eq            = '0;
        s_apb_psel    = 1'b0;
        s_apb_penable = 1'b0;
        s_apb_pwrite  = 1'b0;
        s_apb_paddr   = '0;
        s_apb_pwdata  = '0;
        s_apb_pstrb   = '0;
        s_apb_pprot   = '0;

        // power-up: reset with the clock stopped
        #1;
        rst_n = 1'b0;
        #5;
        check("power-up reset, clock stopped");
        checking = 1'b1;

        // reset with the clock running, then released
        running = 1'b1;
        cycles(20);
        #0.3;
        rst_n = 1'b1;
        cycles(3000);

        // register traffic
        apb_read(8'h20);
        apb_write(8'h00, 32'h0000_0031);
        apb_read(8'h00);
        apb_read(8'h40);
        apb_read(8'hfc);
        cycles(1000);

        // reset with the clock stopped, low and high
        stopped_reset(1'b0);
        cycles(500);
        stopped_reset(1'b1);
        cycles(500);

        $display("reset test: %0d passed, %0d failed", passed, failed_checks);
        if (failed_checks != 0 || passed < 10000)
            $fatal(1, "reset test failed");
        $finish;
    end

endmodule
