// Turns PFD dead-zone events and 256-cycle div counts into slip, quiet and window verdicts.
module lock_monitor (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       div,
    input  logic       up_dz,
    input  logic       dn_dz,
    input  logic       active,       // run back-to-back windows
    output logic       slip,         // 4 or more events in the last 16 cycles
    output logic [6:0] quiet,        // cycles since the last event, saturating
    output logic       window_done,
    output logic       window_bad    // valid with window_done
);

    localparam logic [9:0] EXPECTED = 10'd256;

    // EVENT CATCHERS
    // Each catcher is set asynchronously by its pulse and cleared by the next
    // reference edge, which also moves it into the synchroniser. A pulse that
    // still lasts at that edge is therefore counted in both cycles. They have
    // no reset because the flow takes one asynchronous load a flop, and the
    // reference edges during reset clear them.
    logic up_catch, dn_catch;

    always_ff @(posedge clk_ref or posedge up_dz)
        if (up_dz)
            up_catch <= 1'b1;
        else
            up_catch <= 1'b0;

    always_ff @(posedge clk_ref or posedge dn_dz)
        if (dn_dz)
            dn_catch <= 1'b1;
        else
            dn_catch <= 1'b0;

    logic up_q1, up_q2, dn_q1, dn_q2;
    logic event_seen;                 // at most one per reference cycle

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            up_q1 <= 1'b0;
            up_q2 <= 1'b0;
            dn_q1 <= 1'b0;
            dn_q2 <= 1'b0;
        end else begin
            up_q1 <= up_catch;
            up_q2 <= up_q1;
            dn_q1 <= dn_catch;
            dn_q2 <= dn_q1;
        end

    assign event_seen = up_q2 | dn_q2;

    // SLIP AND QUIET
    logic [15:0] history;
    logic [4:0]  recent;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            history <= '0;
            recent <= '0;
            quiet <= '0;
        end else begin
            history <= {history[14:0], event_seen};
            recent <= recent + 5'(event_seen) - 5'(history[15]);
            if (event_seen)
                quiet <= '0;
            else if (quiet != 7'h7f)
                quiet <= quiet + 1'b1;
        end

    assign slip = recent >= 5'd4;

    // COUNT WINDOWS
    logic       count_busy, count_done;
    logic [9:0] window_count;
    logic       slipped;

    freq_counter #(.WINDOW(256), .WIDTH(10)) u_counter (
        .clk_ref(clk_ref),
        .rst_n(rst_n),
        .div(div),
        .start(active && !count_busy),
        .busy(count_busy),
        .done(count_done),
        .count(window_count)
    );

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            slipped <= 1'b0;
            window_done <= 1'b0;
            window_bad <= 1'b0;
        end else begin
            window_done <= count_done && active;
            if (count_done)
                window_bad <= slipped || slip
                              || window_count < EXPECTED - 10'd1
                              || window_count > EXPECTED + 10'd1;
            if (!count_busy)
                slipped <= 1'b0;
            else if (slip)
                slipped <= 1'b1;
        end

endmodule
