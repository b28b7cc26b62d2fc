// Register block on the reference clock: control, band, dead-zone codes and status.
module krasp_regs (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,   // registered, one cycle after addr

    output logic       enable,
    output logic       restart,
    output logic [1:0] force_mode,
    output logic       band_hold,
    output logic [4:0] band_reg,
    output logic [3:0] pull_in_code,
    output logic [3:0] guard_code,

    input  logic       lock,
    input  logic       mode,
    input  logic       cal_fail,
    input  logic [3:0] state,
    input  logic [4:0] search_band,
    input  logic [7:0] search_count
);

    localparam logic [2:0] CTRL = 3'd0;
    localparam logic [2:0] BAND = 3'd1;
    localparam logic [2:0] DEADZONE = 3'd2;
    localparam logic [2:0] STATUS = 3'd3;
    localparam logic [2:0] SEARCH = 3'd4;
    localparam logic [2:0] COUNT = 3'd5;

    // WRITES
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            enable <= 1'b1;
            restart <= 1'b0;
            force_mode <= 2'd0;
            band_hold <= 1'b0;
            band_reg <= 5'd16;
            pull_in_code <= 4'd3;
            guard_code <= 4'd15;
        end else begin
            restart <= we && addr == CTRL && wdata[1];
            if (we)
                case (addr)
                    CTRL: begin
                        enable <= wdata[0];
                        force_mode <= wdata[3:2];
                        band_hold <= wdata[4];
                    end
                    BAND:
                        band_reg <= wdata[4:0];
                    DEADZONE: begin
                        pull_in_code <= wdata[3:0];
                        guard_code <= wdata[7:4];
                    end
                    default: ;
                endcase
        end

    // READS
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n)
            rdata <= '0;
        else
            case (addr)
                CTRL:     rdata <= {3'b000, band_hold, force_mode, 1'b0, enable};
                BAND:     rdata <= {3'b000, band_reg};
                DEADZONE: rdata <= {guard_code, pull_in_code};
                STATUS:   rdata <= {1'b0, state, cal_fail, mode, lock};
                SEARCH:   rdata <= {3'b000, search_band};
                COUNT:    rdata <= search_count;
                default:  rdata <= '0;
            endcase

endmodule
