// Top of the Krasp logic: registers, sequencer, search counter and lock monitor on clk_ref.
module krasp_logic (
    input  logic       clk_ref,
    input  logic       rst_n,

    // from the analog part
    input  logic       div,
    input  logic       up_dz,
    input  logic       dn_dz,

    // register bus
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,

    // analog controls
    output logic       en,
    output logic       preset_en,
    output logic [4:0] band,
    output logic       ss_en,
    output logic       nudge,
    output logic       cp_en,
    output logic       dz_en,
    output logic [3:0] dz,

    output logic       lock,
    output logic       cal_fail
);

    // RESET SYNCHRONISER
    logic reset_q1, reset_n;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            reset_q1 <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            reset_q1 <= 1'b1;
            reset_n <= reset_q1;
        end

    // REGISTERS
    logic       enable, restart, band_hold;
    logic [1:0] force_mode;
    logic [4:0] band_reg, search_band;
    logic [3:0] pull_in_code, guard_code, state;
    logic [7:0] search_count;
    logic       mode;

    krasp_regs u_regs (
        .clk_ref(clk_ref),
        .rst_n(reset_n),
        .addr(addr),
        .wdata(wdata),
        .we(we),
        .rdata(rdata),
        .enable(enable),
        .restart(restart),
        .force_mode(force_mode),
        .band_hold(band_hold),
        .band_reg(band_reg),
        .pull_in_code(pull_in_code),
        .guard_code(guard_code),
        .lock(lock),
        .mode(mode),
        .cal_fail(cal_fail),
        .state(state),
        .search_band(search_band),
        .search_count(search_count)
    );

    // SEARCH COUNTER
    logic       count_start, count_busy, count_done;
    logic [9:0] count_value;

    freq_counter #(.WINDOW(64), .WIDTH(10)) u_counter (
        .clk_ref(clk_ref),
        .rst_n(reset_n),
        .div(div),
        .start(count_start),
        .busy(count_busy),
        .done(count_done),
        .count(count_value)
    );

    // LOCK MONITOR
    logic       monitor_active, slip, window_done, window_bad;
    logic [6:0] quiet;

    lock_monitor u_monitor (
        .clk_ref(clk_ref),
        .rst_n(reset_n),
        .div(div),
        .up_dz(up_dz),
        .dn_dz(dn_dz),
        .active(monitor_active),
        .slip(slip),
        .quiet(quiet),
        .window_done(window_done),
        .window_bad(window_bad)
    );

    // SEQUENCER
    krasp_ctrl u_ctrl (
        .clk_ref(clk_ref),
        .rst_n(reset_n),
        .enable(enable),
        .restart(restart),
        .force_mode(force_mode),
        .band_hold(band_hold),
        .band_reg(band_reg),
        .pull_in_code(pull_in_code),
        .guard_code(guard_code),
        .count_start(count_start),
        .count_busy(count_busy),
        .count_done(count_done),
        .count_value(count_value),
        .monitor_active(monitor_active),
        .slip(slip),
        .quiet(quiet),
        .window_done(window_done),
        .window_bad(window_bad),
        .en(en),
        .preset_en(preset_en),
        .band(band),
        .ss_en(ss_en),
        .nudge(nudge),
        .cp_en(cp_en),
        .dz_en(dz_en),
        .dz(dz),
        .lock(lock),
        .cal_fail(cal_fail),
        .mode(mode),
        .state(state),
        .search_band(search_band),
        .search_count(search_count)
    );

endmodule
