// The generated register block (unaroll_regs, from regs.rdl) with its hardware interface as plain ports.

module registers (
    input  logic              clk,
    input  logic              rst_n,

    // APB4
    input  logic              s_apb_psel,
    input  logic              s_apb_penable,
    input  logic              s_apb_pwrite,
    input  logic [2:0]        s_apb_pprot,
    input  logic [7:0]        s_apb_paddr,
    input  logic [31:0]       s_apb_pwdata,
    input  logic [3:0]        s_apb_pstrb,
    output logic              s_apb_pready,
    output logic [31:0]       s_apb_prdata,
    output logic              s_apb_pslverr,

    // configuration
    output logic              start,
    output logic              manual,
    output logic [2:0]        ctle,
    output logic [4:0]        blank,
    output logic [10:0]       block,
    output logic [15:0]       calibrate_timeout,
    output logic [15:0]       adapt_timeout,
    output logic [9:0]        n_min,
    output logic [7:0]        min_level,
    output logic [9:0]        dead_zone_threshold,
    output logic [9:0]        dead_zone_tap,
    output logic [7:0]        trained_interval,
    output logic [3:0]        acquire_step,
    output logic              prbs_select,
    output logic              prbs_clear,
    output logic [5:0]        manual_h1,
    output logic [5:0]        manual_h2,
    output logic [5:0]        manual_h3,
    output logic [8:0]        manual_thr,
    output logic              manual_cal,
    output logic              manual_frc,
    output logic              manual_fsel,
    output logic [8:0][6:0]   manual_trim,

    // status and codes
    input  logic [2:0]        state,
    input  logic              trained,
    input  logic              failed,
    input  logic              los,
    input  logic              adapt_fail,
    input  logic [8:0]        cal_fail,
    input  logic [23:0]       train_cycles,
    input  logic [5:0]        h1,
    input  logic [5:0]        h2,
    input  logic [5:0]        h3,
    input  logic [8:0]        thr_plus,
    input  logic [8:0]        thr_minus,
    input  logic [8:0]        thr,
    input  logic [8:0][6:0]   trim,
    input  logic              prbs_lock,
    input  logic [31:0]       prbs_errors
);

    unaroll_regs_pkg::unaroll_regs__in_t  hwif_in;
    unaroll_regs_pkg::unaroll_regs__out_t hwif_out;

    unaroll_regs generated (
        .clk           (clk),
        .arst_n        (rst_n),
        .s_apb_psel    (s_apb_psel),
        .s_apb_penable (s_apb_penable),
        .s_apb_pwrite  (s_apb_pwrite),
        .s_apb_pprot   (s_apb_pprot),
        .s_apb_paddr   (s_apb_paddr),
        .s_apb_pwdata  (s_apb_pwdata),
        .s_apb_pstrb   (s_apb_pstrb),
        .s_apb_pready  (s_apb_pready),
        .s_apb_prdata  (s_apb_prdata),
        .s_apb_pslverr (s_apb_pslverr),
        .hwif_in       (hwif_in),
        .hwif_out      (hwif_out)
    );

    // configuration
    assign start               = hwif_out.control.start.value;
    assign manual              = hwif_out.control.manual.value;
    assign ctle                = hwif_out.control.ctle.value;
    assign blank               = hwif_out.timing.blank.value;
    assign block               = hwif_out.timing.block.value;
    assign calibrate_timeout   = hwif_out.timeouts.calibrate.value;
    assign adapt_timeout       = hwif_out.timeouts.adapt.value;
    assign n_min               = hwif_out.window_tests.n_min.value;
    assign min_level           = hwif_out.window_tests.min_level.value;
    assign dead_zone_threshold = hwif_out.dead_zones.threshold.value;
    assign dead_zone_tap       = hwif_out.dead_zones.tap.value;
    assign trained_interval    = hwif_out.rates.trained_interval.value;
    assign acquire_step        = hwif_out.rates.acquire_step.value;
    assign prbs_select         = hwif_out.prbs_control.select.value;
    assign prbs_clear          = hwif_out.prbs_control.clear.value;
    assign manual_h1           = hwif_out.manual_taps.h1.value;
    assign manual_h2           = hwif_out.manual_taps.h2.value;
    assign manual_h3           = hwif_out.manual_taps.h3.value;
    assign manual_thr          = hwif_out.manual_threshold.thr.value;
    assign manual_cal          = hwif_out.manual_threshold.cal.value;
    assign manual_frc          = hwif_out.manual_threshold.frc.value;
    assign manual_fsel         = hwif_out.manual_threshold.fsel.value;

    // status and codes
    always_comb begin
        hwif_in.status.state.next        = state;
        hwif_in.status.trained.next      = trained;
        hwif_in.status.failed.next       = failed;
        hwif_in.status.los.next          = los;
        hwif_in.status.adapt_fail.next   = adapt_fail;
        hwif_in.status.cal_fail.next     = cal_fail;
        hwif_in.train_cycles.cycles.next = train_cycles;
        hwif_in.taps.h1.next             = h1;
        hwif_in.taps.h2.next             = h2;
        hwif_in.taps.h3.next             = h3;
        hwif_in.levels.plus.next         = thr_plus;
        hwif_in.levels.minus.next        = thr_minus;
        hwif_in.threshold.thr.next       = thr;
        hwif_in.prbs_status.lock.next    = prbs_lock;
        hwif_in.prbs_errors.count.next   = prbs_errors;
        for (int i = 0; i < 9; i++) begin
            hwif_in.trim[i].code.next = trim[i];
            manual_trim[i]            = hwif_out.manual_trim[i].code.value;
        end
    end

endmodule
