// Training sequencer: calibration with the pairs forced to P then N, then adaptation, TRAINED or FAILED.
//
// After reset, or a write to start, it searches every slicer's trim with cal on and h1, taps and T at
// zero (the error slicer alongside, on its own path), then lets the adaptation engine run until it reports
// done, and stays in TRAINED with the loops running. A slicer at its trim rail or the calibration time-out
// ends in FAILED with cal_fail; the adaptation time-out or a code at its rail with adapt_fail. Every
// output to the lane is registered here, in the sign-magnitude form of the ports.

module sequencer (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic              manual,
    input  logic [15:0]       calibrate_timeout,
    input  logic [15:0]       adapt_timeout,

    // manual codes, as on the ports
    input  logic [5:0]        manual_h1,
    input  logic [5:0]        manual_h2,
    input  logic [5:0]        manual_h3,
    input  logic [8:0]        manual_thr,
    input  logic [8:0][6:0]   manual_trim,
    input  logic              manual_cal,
    input  logic              manual_frc,
    input  logic              manual_fsel,

    // trim search
    output logic              search_clear,
    output logic              search_run,
    output logic              search_restart,
    output logic [8:0]        search_select,
    input  logic [8:0][6:0]   search_trim,
    input  logic [8:0]        search_settled,
    input  logic [8:0]        search_failed,

    // adaptation
    output logic              adapt_clear,
    output logic              adapt_run,
    output logic              adapt_trained,
    input  logic signed [9:0] threshold_plus,
    input  logic signed [9:0] threshold_minus,
    input  logic              block_plus,
    input  logic [5:0]        adapt_h1,
    input  logic signed [5:0] adapt_h2,
    input  logic signed [5:0] adapt_h3,
    input  logic              adapt_done,
    input  logic              adapt_at_rail,
    input  logic              adapt_los,

    // lane
    output logic              cal,
    output logic              frc,
    output logic              fsel,
    output logic [5:0]        h1,
    output logic [5:0]        h2,
    output logic [5:0]        h3,
    output logic [8:0]        thr,
    output logic [8:0][6:0]   trim,
    output logic [8:0]        level_plus,       // T+ and T- as codes, for the registers
    output logic [8:0]        level_minus,

    // status
    output logic [2:0]        state,
    output logic              trained,
    output logic              failed,
    output logic              los,
    output logic [8:0]        cal_fail,
    output logic              adapt_fail,
    output logic [23:0]       train_cycles
);

    typedef enum logic [2:0] {
        IDLE      = 3'd0,
        CAL_P     = 3'd1,
        CAL_N     = 3'd2,
        ADAPT     = 3'd3,
        TRAINED   = 3'd4,
        FAILED    = 3'd5
    } state_t;

    // P slicers (even indices) and the error slicer; N slicers (odd indices) and the error slicer
    localparam logic [8:0] SELECT_P = 9'b1_0101_0101;
    localparam logic [8:0] SELECT_N = 9'b1_1010_1010;

    state_t      current;
    state_t      next;
    logic [15:0] timer;
    logic        calibrating;
    logic        calibrate_timed_out;
    logic        adapt_timed_out;
    logic        phase_done;

    logic              cal_next;
    logic              frc_next;
    logic              fsel_next;
    logic [5:0]        h1_next;
    logic [5:0]        h2_next;
    logic [5:0]        h3_next;
    logic [8:0]        thr_next;
    logic [8:0][6:0]   trim_next;

    function automatic logic [8:0] level_code(input logic signed [9:0] value);
        return {value[9], 8'(value[9] ? -value : value)};
    endfunction

    function automatic logic [5:0] tap_code(input logic signed [5:0] value);
        return {value[5], 5'(value[5] ? -value : value)};
    endfunction

    function automatic logic [6:0] trim_code(input logic signed [6:0] value);
        return {value[6], 6'(value[6] ? -value : value)};
    endfunction

    // next state
    assign calibrating         = current == CAL_P || current == CAL_N;
    assign calibrate_timed_out = timer >= calibrate_timeout;
    assign adapt_timed_out     = timer >= adapt_timeout;
    assign phase_done          = (search_settled & search_select) == search_select;

    always_comb begin
        next = current;
        if (manual)
            next = IDLE;
        else if (start)
            next = CAL_P;
        else
            case (current)
                CAL_P:
                    if (calibrate_timed_out)
                        next = FAILED;
                    else if (phase_done)
                        next = CAL_N;
                CAL_N:
                    if (calibrate_timed_out)
                        next = FAILED;
                    else if (phase_done && search_failed != '0)
                        next = FAILED;
                    else if (phase_done)
                        next = ADAPT;
                ADAPT:
                    if (adapt_at_rail || adapt_timed_out)
                        next = FAILED;
                    else if (adapt_done)
                        next = TRAINED;
                default: ;
            endcase
    end

    // engines
    assign search_clear   = start && !manual;
    assign search_run     = calibrating;
    assign search_restart = current == CAL_P && next == CAL_N;
    assign search_select  = (current == CAL_N) ? SELECT_N : SELECT_P;
    assign adapt_clear    = search_clear || (current != ADAPT && next == ADAPT);
    assign adapt_run      = current == ADAPT || current == TRAINED;
    assign adapt_trained  = current == TRAINED;

    // state, timer, flags
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            current      <= CAL_P;
            timer        <= '0;
            train_cycles <= '0;
            cal_fail     <= '0;
            adapt_fail   <= 1'b0;
        end else begin
            current <= next;

            if (search_clear || adapt_clear)
                timer <= '0;
            else if (timer != '1)
                timer <= timer + 16'd1;

            if (search_clear)
                train_cycles <= '0;
            else if ((calibrating || current == ADAPT) && train_cycles != '1)
                train_cycles <= train_cycles + 24'd1;

            if (search_clear)
                cal_fail <= '0;
            else if (calibrating)
                cal_fail <= calibrate_timed_out ? (search_failed | ~search_settled) : search_failed;

            if (search_clear)
                adapt_fail <= 1'b0;
            else if ((current == ADAPT && (adapt_at_rail || adapt_timed_out)) || (current == TRAINED && adapt_at_rail))
                adapt_fail <= 1'b1;
        end
    end

    // codes to the lane
    always_comb begin
        case (current)
            IDLE: begin
                cal_next  = manual_cal;
                frc_next  = manual_frc;
                fsel_next = manual_fsel;
                h1_next   = manual_h1;
                h2_next   = manual_h2;
                h3_next   = manual_h3;
                thr_next  = manual_thr;
            end
            CAL_P, CAL_N: begin
                cal_next  = 1'b1;
                frc_next  = 1'b1;
                fsel_next = current == CAL_P;
                h1_next   = '0;
                h2_next   = '0;
                h3_next   = '0;
                thr_next  = '0;
            end
            default: begin
                cal_next  = 1'b0;
                frc_next  = 1'b0;
                fsel_next = 1'b0;
                h1_next   = adapt_h1;
                h2_next   = tap_code(adapt_h2);
                h3_next   = tap_code(adapt_h3);
                thr_next  = level_code(block_plus ? threshold_plus : threshold_minus);
            end
        endcase
        for (int i = 0; i < 9; i++)
            trim_next[i] = (current == IDLE) ? manual_trim[i] : trim_code(search_trim[i]);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal  <= 1'b1;
            frc  <= 1'b1;
            fsel <= 1'b1;
            h1   <= '0;
            h2   <= '0;
            h3   <= '0;
            thr  <= '0;
            trim <= '0;
        end else begin
            cal  <= cal_next;
            frc  <= frc_next;
            fsel <= fsel_next;
            h1   <= h1_next;
            h2   <= h2_next;
            h3   <= h3_next;
            thr  <= thr_next;
            trim <= trim_next;
        end
    end

    assign level_plus  = level_code(threshold_plus);
    assign level_minus = level_code(threshold_minus);

    assign state   = current;
    assign trained = current == TRAINED;
    assign failed  = current == FAILED;
    assign los     = current == TRAINED && adapt_los;

endmodule
