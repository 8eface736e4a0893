// Unaroll logic: 8:16 from the demux, training of the lane's codes, PRBS checkers and registers.
//
// One clock domain, the 1 GHz word clock from the demux; the demux's bytes are taken on both of its edges.
// The sequencer calibrates the slicers' offsets, then adapts the error threshold and the taps, and keeps
// adapting once trained. Every code and flag to the lane leaves a register.

module unaroll_logic (
    input  logic            clk,
    input  logic            rst_n,
    input  logic [7:0]      q,
    input  logic [1:0]      eq,

    input  logic            s_apb_psel,
    input  logic            s_apb_penable,
    input  logic            s_apb_pwrite,
    input  logic [7:0]      s_apb_paddr,
    input  logic [31:0]     s_apb_pwdata,
    input  logic [3:0]      s_apb_pstrb,
    input  logic [2:0]      s_apb_pprot,
    output logic            s_apb_pready,
    output logic [31:0]     s_apb_prdata,
    output logic            s_apb_pslverr,

    output logic [15:0]     word,
    output logic [3:0]      eword,
    output logic [2:0]      ctle,
    output logic            cal,
    output logic            frc,
    output logic            fsel,
    output logic [5:0]      h1,
    output logic [5:0]      h2,
    output logic [5:0]      h3,
    output logic [8:0]      thr,
    output logic [8:0][6:0] trim,
    output logic            trained,
    output logic            failed,
    output logic            los,
    output logic [8:0]      cal_fail,
    output logic            adapt_fail
);

    logic rst_sync_n;

    // configuration
    logic              start;
    logic              manual;
    logic [4:0]        blank;
    logic [10:0]       block;
    logic [15:0]       calibrate_timeout;
    logic [15:0]       adapt_timeout;
    logic [9:0]        n_min;
    logic [7:0]        min_level;
    logic [9:0]        dead_zone_threshold;
    logic [9:0]        dead_zone_tap;
    logic [7:0]        trained_interval;
    logic [3:0]        acquire_step;
    logic              prbs_select;
    logic              prbs_clear;
    logic [5:0]        manual_h1;
    logic [5:0]        manual_h2;
    logic [5:0]        manual_h3;
    logic [8:0]        manual_thr;
    logic              manual_cal;
    logic              manual_frc;
    logic              manual_fsel;
    logic [8:0][6:0]   manual_trim;

    // trim search
    logic              search_clear;
    logic              search_run;
    logic              search_restart;
    logic [8:0]        search_select;
    logic [8:0][6:0]   search_trim;
    logic [8:0]        search_settled;
    logic [8:0]        search_failed;

    // adaptation
    logic              adapt_clear;
    logic              adapt_run;
    logic              adapt_trained;
    logic signed [9:0] threshold_plus;
    logic signed [9:0] threshold_minus;
    logic              block_plus;
    logic [5:0]        adapt_h1;
    logic signed [5:0] adapt_h2;
    logic signed [5:0] adapt_h3;
    logic              adapt_done;
    logic              adapt_at_rail;
    logic              adapt_los;

    // status
    logic [2:0]        state;
    logic [23:0]       train_cycles;
    logic [8:0]        level_plus;
    logic [8:0]        level_minus;
    logic              lock7;
    logic              lock31;
    logic [31:0]       errors7;
    logic [31:0]       errors31;

    reset_sync reset (
        .clk        (clk),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    word_capture capture (
        .clk   (clk),
        .rst_n (rst_sync_n),
        .q     (q),
        .eq    (eq),
        .word  (word),
        .eword (eword)
    );

    trim_search search (
        .clk     (clk),
        .rst_n   (rst_sync_n),
        .clear   (search_clear),
        .run     (search_run),
        .restart (search_restart),
        .select  (search_select),
        .word    (word),
        .eword   (eword),
        .blank   (blank),
        .trim    (search_trim),
        .settled (search_settled),
        .failed  (search_failed)
    );

    lms_adapt adapt (
        .clk                 (clk),
        .rst_n               (rst_sync_n),
        .clear               (adapt_clear),
        .run                 (adapt_run),
        .trained             (adapt_trained),
        .word                (word),
        .eword               (eword),
        .blank               (blank),
        .block               (block),
        .n_min               (n_min),
        .min_level           (min_level),
        .dead_zone_threshold (dead_zone_threshold),
        .dead_zone_tap       (dead_zone_tap),
        .trained_interval    (trained_interval),
        .acquire_step        (acquire_step),
        .threshold_plus      (threshold_plus),
        .threshold_minus     (threshold_minus),
        .block_plus          (block_plus),
        .h1                  (adapt_h1),
        .h2                  (adapt_h2),
        .h3                  (adapt_h3),
        .done                (adapt_done),
        .at_rail             (adapt_at_rail),
        .los                 (adapt_los)
    );

    sequencer control (
        .clk               (clk),
        .rst_n             (rst_sync_n),
        .start             (start),
        .manual            (manual),
        .calibrate_timeout (calibrate_timeout),
        .adapt_timeout     (adapt_timeout),
        .manual_h1         (manual_h1),
        .manual_h2         (manual_h2),
        .manual_h3         (manual_h3),
        .manual_thr        (manual_thr),
        .manual_trim       (manual_trim),
        .manual_cal        (manual_cal),
        .manual_frc        (manual_frc),
        .manual_fsel       (manual_fsel),
        .search_clear      (search_clear),
        .search_run        (search_run),
        .search_restart    (search_restart),
        .search_select     (search_select),
        .search_trim       (search_trim),
        .search_settled    (search_settled),
        .search_failed     (search_failed),
        .adapt_clear       (adapt_clear),
        .adapt_run         (adapt_run),
        .adapt_trained     (adapt_trained),
        .threshold_plus    (threshold_plus),
        .threshold_minus   (threshold_minus),
        .block_plus        (block_plus),
        .adapt_h1          (adapt_h1),
        .adapt_h2          (adapt_h2),
        .adapt_h3          (adapt_h3),
        .adapt_done        (adapt_done),
        .adapt_at_rail     (adapt_at_rail),
        .adapt_los         (adapt_los),
        .cal               (cal),
        .frc               (frc),
        .fsel              (fsel),
        .h1                (h1),
        .h2                (h2),
        .h3                (h3),
        .thr               (thr),
        .trim              (trim),
        .level_plus        (level_plus),
        .level_minus       (level_minus),
        .state             (state),
        .trained           (trained),
        .failed            (failed),
        .los               (los),
        .cal_fail          (cal_fail),
        .adapt_fail        (adapt_fail),
        .train_cycles      (train_cycles)
    );

    prbs_checker #(.ORDER(7), .TAP(6)) prbs7 (
        .clk    (clk),
        .rst_n  (rst_sync_n),
        .word   (word),
        .clear  (prbs_clear),
        .lock   (lock7),
        .errors (errors7)
    );

    prbs_checker #(.ORDER(31), .TAP(28)) prbs31 (
        .clk    (clk),
        .rst_n  (rst_sync_n),
        .word   (word),
        .clear  (prbs_clear),
        .lock   (lock31),
        .errors (errors31)
    );

    registers regs (
        .clk                 (clk),
        .rst_n               (rst_sync_n),
        .s_apb_psel          (s_apb_psel),
        .s_apb_penable       (s_apb_penable),
        .s_apb_pwrite        (s_apb_pwrite),
        .s_apb_pprot         (s_apb_pprot),
        .s_apb_paddr         (s_apb_paddr),
        .s_apb_pwdata        (s_apb_pwdata),
        .s_apb_pstrb         (s_apb_pstrb),
        .s_apb_pready        (s_apb_pready),
        .s_apb_prdata        (s_apb_prdata),
        .s_apb_pslverr       (s_apb_pslverr),
        .start               (start),
        .manual              (manual),
        .ctle                (ctle),
        .blank               (blank),
        .block               (block),
        .calibrate_timeout   (calibrate_timeout),
        .adapt_timeout       (adapt_timeout),
        .n_min               (n_min),
        .min_level           (min_level),
        .dead_zone_threshold (dead_zone_threshold),
        .dead_zone_tap       (dead_zone_tap),
        .trained_interval    (trained_interval),
        .acquire_step        (acquire_step),
        .prbs_select         (prbs_select),
        .prbs_clear          (prbs_clear),
        .manual_h1           (manual_h1),
        .manual_h2           (manual_h2),
        .manual_h3           (manual_h3),
        .manual_thr          (manual_thr),
        .manual_cal          (manual_cal),
        .manual_frc          (manual_frc),
        .manual_fsel         (manual_fsel),
        .manual_trim         (manual_trim),
        .state               (state),
        .trained             (trained),
        .failed              (failed),
        .los                 (los),
        .adapt_fail          (adapt_fail),
        .cal_fail            (cal_fail),
        .train_cycles        (train_cycles),
        .h1                  (h1),
        .h2                  (h2),
        .h3                  (h3),
        .thr_plus            (level_plus),
        .thr_minus           (level_minus),
        .thr                 (thr),
        .trim                (trim),
        .prbs_lock           (prbs_select ? lock31 : lock7),
        .prbs_errors         (prbs_select ? errors31 : errors7)
    );

endmodule
