// Counts div rising edges over a window of reference cycles and hands the count to clk_ref.
module freq_counter #(
    parameter int WINDOW = 64,
    parameter int WIDTH = 10
) (
    input  logic             clk_ref,
    input  logic             rst_n,
    input  logic             div,
    input  logic             start,   // ignored while busy
    output logic             busy,
    output logic             done,    // one cycle, count valid
    output logic [WIDTH-1:0] count
);

    localparam int TIMEOUT = WINDOW + 32;
    localparam int TIMER_BITS = $clog2(TIMEOUT + 1);

    // DIV DOMAIN
    logic             div_rst_q1, div_rst_n;
    logic             gate_q1, gate_q2, gate_q3;
    logic [WIDTH-1:0] div_count;
    logic             gate;

    always_ff @(posedge div or negedge rst_n)
        if (!rst_n) begin
            div_rst_q1 <= 1'b0;
            div_rst_n <= 1'b0;
        end else begin
            div_rst_q1 <= 1'b1;
            div_rst_n <= div_rst_q1;
        end

    always_ff @(posedge div or negedge div_rst_n)
        if (!div_rst_n) begin
            gate_q1 <= 1'b0;
            gate_q2 <= 1'b0;
            gate_q3 <= 1'b0;
            div_count <= '0;
        end else begin
            gate_q1 <= gate;
            gate_q2 <= gate_q1;
            gate_q3 <= gate_q2;
            if (gate_q2 && !gate_q3)
                div_count <= WIDTH'(1);
            else if (gate_q2 && div_count != '1)
                div_count <= div_count + 1'b1;
        end

    // REFERENCE DOMAIN
    logic                  ack_q1, ack_q2, ack_q3;
    logic                  seen;
    logic [TIMER_BITS-1:0] timer;

    // gate_q3 is the acknowledge. The count is frozen once it has risen and
    // fallen again, so its bits are stable when clk_ref takes them.
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            ack_q1 <= 1'b0;
            ack_q2 <= 1'b0;
            ack_q3 <= 1'b0;
        end else begin
            ack_q1 <= gate_q3;
            ack_q2 <= ack_q1;
            ack_q3 <= ack_q2;
        end

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            busy <= 1'b0;
            gate <= 1'b0;
            seen <= 1'b0;
            timer <= '0;
            done <= 1'b0;
            count <= '0;
        end else begin
            done <= 1'b0;
            if (!busy) begin
                if (start) begin
                    busy <= 1'b1;
                    gate <= 1'b1;
                    seen <= 1'b0;
                    timer <= '0;
                end
            end else begin
                timer <= timer + 1'b1;
                if (timer == TIMER_BITS'(WINDOW - 1))
                    gate <= 1'b0;
                if (ack_q2 && !ack_q3)
                    seen <= 1'b1;

                if (!gate && seen && !ack_q2) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    count <= div_count;
                end else if (timer == TIMER_BITS'(TIMEOUT)) begin
                    // a stopped ring or divider reads as zero
                    busy <= 1'b0;
                    done <= 1'b1;
                    count <= '0;
                end
            end
        end

endmodule
