// Power-up sequencer: bias, band search, phase alignment, pull-in, handover, lock and fallback.
module krasp_ctrl (
    input  logic       clk_ref,
    input  logic       rst_n,

    // registers
    input  logic       enable,
    input  logic       restart,       // one cycle
    input  logic [1:0] force_mode,    // 0 auto, 1 sub-sampling only, 2 fallback only
    input  logic       band_hold,
    input  logic [4:0] band_reg,
    input  logic [3:0] pull_in_code,
    input  logic [3:0] guard_code,

    // search counter
    output logic       count_start,
    input  logic       count_busy,
    input  logic       count_done,
    input  logic [9:0] count_value,

    // lock monitor
    output logic       monitor_active,
    input  logic       slip,
    input  logic [6:0] quiet,
    input  logic       window_done,
    input  logic       window_bad,

    // analog controls
    output logic       en,
    output logic       preset_en,
    output logic [4:0] band,
    output logic       ss_en,
    output logic       nudge,
    output logic       cp_en,
    output logic       dz_en,
    output logic [3:0] dz,

    // status
    output logic       lock,
    output logic       cal_fail,
    output logic       mode,          // 1 in fallback
    output logic [3:0] state,
    output logic [4:0] search_band,
    output logic [7:0] search_count
);

    typedef enum logic [3:0] {
        OFF      = 4'd0,
        BIAS     = 4'd1,
        SEARCH   = 4'd2,
        PULL_IN  = 4'd3,
        HANDOVER = 4'd4,
        LOCKED   = 4'd5,
        FALLBACK = 4'd6,
        CAL_FAIL = 4'd7,
        ALIGN    = 4'd8
    } state_t;

    localparam logic [1:0] FORCE_SUB_SAMPLING = 2'd1;
    localparam logic [1:0] FORCE_FALLBACK = 2'd2;

    localparam logic [15:0] BIAS_CYCLES = 16'd640;  // the nbias filter settles in 2.1 us at ss
    localparam logic [15:0] SETTLE_CYCLES = 16'd16;
    localparam logic [15:0] ALIGN_FIRST = 16'd3;    // quiet lags its cycle by four edges
    localparam logic [15:0] ALIGN_LIMIT = 16'd128;
    localparam logic [15:0] PULL_IN_CYCLES = 16'd256;
    localparam logic [15:0] DWELL_CYCLES = 16'd256;
    localparam logic [15:0] NUDGE_CYCLES = 16'd32;
    localparam logic [6:0]  QUIET_CYCLES = 7'd64;
    localparam logic [15:0] HANDOVER_LIMIT = 16'd1024;
    localparam logic [15:0] RETRY_LAST = 16'hffff;  // 65536 cycles in CAL_FAIL
    localparam logic [9:0]  TARGET = 10'd64;
    localparam logic [9:0]  TOLERANCE = 10'd4;
    localparam logic [2:0]  BAD_WINDOWS = 3'd4;

    // search steps 0 to 4 are the binary search, 5 counts its result and
    // 6 the band above
    localparam logic [2:0] STEP_RESULT = 3'd5;
    localparam logic [2:0] STEP_ABOVE = 3'd6;

    state_t      current;
    logic [15:0] timer;
    logic [2:0]  step;
    logic        counting;
    logic [4:0]  trial;
    logic [4:0]  result;
    logic [9:0]  result_count;
    logic [2:0]  bad_windows;

    // COUNT ERRORS
    function automatic logic [9:0] distance(input logic [9:0] value);
        return value > TARGET ? value - TARGET : TARGET - value;
    endfunction

    function automatic logic [7:0] saturate(input logic [9:0] value);
        return value > 10'd255 ? 8'hff : value[7:0];
    endfunction

    logic [9:0] error_result, error_count;
    logic       above_nearer;
    logic [4:0] kept;

    assign error_result = distance(result_count);
    assign error_count = distance(count_value);
    assign above_nearer = error_count < error_result;
    assign kept = count_value <= TARGET ? trial : result;  // keep the bit unless the ring ran fast

    // STATE MACHINE
    task automatic enter(input state_t next);
        current <= next;
        timer <= '0;
        step <= '0;
        counting <= 1'b0;
        bad_windows <= '0;
        trial <= band_hold ? band_reg : 5'd16;
        result <= '0;
        lock <= 1'b0;
        nudge <= next == HANDOVER;
    endtask

    // Lock follows each window, and a slip clears it at once. Four bad windows
    // in a row start a new search.
    task automatic judge_windows();
        if (window_done) begin
            lock <= !window_bad;
            bad_windows <= window_bad ? bad_windows + 1'b1 : '0;
        end
        if (slip)
            lock <= 1'b0;
        if (window_done && window_bad && bad_windows == BAD_WINDOWS - 1'b1)
            enter(SEARCH);
    endtask

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            current <= OFF;
            timer <= '0;
            step <= '0;
            counting <= 1'b0;
            trial <= 5'd16;
            result <= '0;
            result_count <= '0;
            bad_windows <= '0;
            lock <= 1'b0;
            nudge <= 1'b0;
            search_band <= 5'd16;
            search_count <= '0;
        end else if (!enable) begin
            if (current != OFF)
                enter(OFF);
            lock <= 1'b0;
        end else if (restart) begin
            enter(BIAS);
        end else begin
            if (timer != '1)
                timer <= timer + 1'b1;

            case (current)
                OFF:
                    enter(BIAS);

                BIAS:
                    if (timer == BIAS_CYCLES - 1'b1)
                        enter(SEARCH);

                SEARCH: begin
                    if (!counting && timer >= SETTLE_CYCLES && !count_busy)
                        counting <= 1'b1;

                    if (counting && count_done) begin
                        counting <= 1'b0;
                        timer <= '0;
                        if (band_hold || step == STEP_RESULT && result == 5'd31) begin
                            search_band <= trial;
                            search_count <= saturate(count_value);
                            if (error_count > TOLERANCE)
                                enter(CAL_FAIL);
                            else
                                enter(ALIGN);
                        end else if (step < STEP_RESULT) begin
                            result <= kept;
                            trial <= step == 3'd4 ? kept : kept | (5'd8 >> step);
                            step <= step + 1'b1;
                        end else if (step == STEP_RESULT) begin
                            result_count <= count_value;
                            trial <= result + 1'b1;
                            step <= STEP_ABOVE;
                        end else begin
                            search_band <= above_nearer ? trial : result;
                            search_count <= saturate(above_nearer ? count_value : result_count);
                            if ((above_nearer ? error_count : error_result) > TOLERANCE)
                                enter(CAL_FAIL);
                            else
                                enter(ALIGN);
                        end
                    end
                end

                // The pump waits until the PFD phase lies inside the guard zone, because
                // the divider ran free through SEARCH and a phase near a whole reference
                // period drives vctrl below its range through R1.
                ALIGN:
                    if (timer >= ALIGN_FIRST && quiet != '0 || timer == ALIGN_LIMIT - 1'b1)
                        enter(PULL_IN);

                PULL_IN:
                    if (timer == PULL_IN_CYCLES - 1'b1) begin
                        if (force_mode == FORCE_FALLBACK)
                            enter(FALLBACK);
                        else
                            enter(HANDOVER);
                    end

                HANDOVER: begin
                    // the gm_pump's nudge, first NUDGE_CYCLES cycles only
                    if (timer == NUDGE_CYCLES - 1'b1)
                        nudge <= 1'b0;
                    if (timer >= DWELL_CYCLES + 16'(QUIET_CYCLES) - 1'b1 && quiet >= QUIET_CYCLES) begin
                        enter(LOCKED);
                        lock <= 1'b1;
                    end else if (timer == HANDOVER_LIMIT - 1'b1) begin
                        if (force_mode == FORCE_SUB_SAMPLING)
                            enter(SEARCH);
                        else
                            enter(FALLBACK);
                    end
                end

                LOCKED:
                    if (force_mode == FORCE_SUB_SAMPLING)
                        judge_windows();
                    else if (slip || window_done && window_bad)
                        enter(FALLBACK);

                FALLBACK:
                    judge_windows();

                CAL_FAIL:
                    if (timer == RETRY_LAST)
                        enter(SEARCH);

                default:
                    enter(OFF);
            endcase
        end

    // OUTPUTS
    assign count_start = current == SEARCH && counting && !count_busy && !count_done;
    assign monitor_active = current == LOCKED || current == FALLBACK;

    always_comb begin
        en = current != OFF;
        preset_en = current == OFF || current == BIAS || current == SEARCH
                    || current == ALIGN || current == CAL_FAIL;
        cp_en = current == PULL_IN || current == HANDOVER || current == LOCKED
                || current == FALLBACK;
        ss_en = current == HANDOVER || current == LOCKED;
        dz_en = current != FALLBACK;
        dz = current == PULL_IN ? pull_in_code : guard_code;
        mode = current == FALLBACK;
        cal_fail = current == CAL_FAIL;
        state = current;
        if (band_hold)
            band = band_reg;
        else if (current == SEARCH)
            band = trial;
        else if (current == ALIGN)
            band = search_band == 5'd0 ? 5'd1 : search_band - 1'b1;  // a band off sweeps the phase
        else
            band = search_band;
    end

endmodule
