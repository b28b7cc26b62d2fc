// Stand-in for krasp_logic whose lock flop has no reset, for the reset test's own test.
module krasp_logic (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       div,
    input  logic       up_dz,
    input  logic       dn_dz,
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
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

    always_ff @(posedge clk_ref)
        lock <= lock;

    assign rdata = '0;
    assign en = 1'b0;
    assign preset_en = 1'b1;
    assign band = 5'd16;
    assign ss_en = 1'b0;
    assign nudge = 1'b0;
    assign cp_en = 1'b0;
    assign dz_en = 1'b1;
    assign dz = 4'd15;
    assign cal_fail = 1'b0;

endmodule
