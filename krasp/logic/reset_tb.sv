// Reset testbench of krasp_logic.
`timescale 1ps / 1ps
module reset_tb;

    logic       clk_ref = 1'b0;
    logic       rst_n = 1'b0;
    logic       div = 1'b0;
    logic       up_dz = 1'b0;
    logic       dn_dz = 1'b0;
    logic [2:0] addr = 3'd0;
    logic [7:0] wdata = 8'd0;
    logic       we = 1'b0;

    logic [7:0] rdata;
    logic       en, preset_en, ss_en, nudge, cp_en, dz_en, lock, cal_fail;
    logic [4:0] band;
    logic [3:0] dz;

    krasp_logic dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .div(div), .up_dz(up_dz), .dn_dz(dn_dz),
        .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .en(en), .preset_en(preset_en), .band(band), .ss_en(ss_en), .nudge(nudge),
        .cp_en(cp_en), .dz_en(dz_en), .dz(dz), .lock(lock), .cal_fail(cal_fail)
    );

    // CLOCKS
    // div runs at the reference rate, a third of a period off its edges
    always #2000 clk_ref = ~clk_ref;
    initial begin
        #1333;
        forever #2000 div = ~div;
    end

    task automatic report(input string phase);
        $display("RESET %s rdata %b", phase, rdata);
        $display("RESET %s en %b", phase, en);
        $display("RESET %s preset_en %b", phase, preset_en);
        $display("RESET %s band %b", phase, band);
        $display("RESET %s ss_en %b", phase, ss_en);
        $display("RESET %s nudge %b", phase, nudge);
        $display("RESET %s cp_en %b", phase, cp_en);
        $display("RESET %s dz_en %b", phase, dz_en);
        $display("RESET %s dz %b", phase, dz);
        $display("RESET %s lock %b", phase, lock);
        $display("RESET %s cal_fail %b", phase, cal_fail);
    endtask

    // SEQUENCE
    initial begin
        repeat (8) @(posedge clk_ref);
        #1000 report("held");

        @(negedge clk_ref) rst_n = 1'b1;
        repeat (3) @(posedge clk_ref);
        for (int index = 0; index < 8; index++) begin
            @(negedge clk_ref) addr = 3'(index);
            @(posedge clk_ref) #1000 report($sformatf("addr%0d", index));
        end
        $display("RESET done");
        $finish;
    end

endmodule
