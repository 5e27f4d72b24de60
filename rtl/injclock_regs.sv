// ----------------------------------------------------------------------------
// injclock_regs.sv    host register block
// ----------------------------------------------------------------------------

module injclock_regs (
    input  logic       clk,
    input  logic       rst_n,

    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,

    output logic       enable,
    output logic       inj_enable,
    output logic       auto_relock,
    output logic       band_override,
    output logic       code_override,
    output logic [1:0] nsel,
    output logic       ratio_change,
    output logic [4:0] band_set,
    output logic [6:0] code_set,

    input  logic [7:0] status,
    input  logic [4:0] band,
    input  logic [6:0] code
);

    // ------------------------------------------------------------------------
    // Addresses
    // ------------------------------------------------------------------------

    localparam logic [3:0] ADDR_CTRL     = 4'd0;
    localparam logic [3:0] ADDR_DIVSEL   = 4'd1;
    localparam logic [3:0] ADDR_BAND_SET = 4'd2;
    localparam logic [3:0] ADDR_CODE_SET = 4'd3;
    localparam logic [3:0] ADDR_STATUS   = 4'd4;
    localparam logic [3:0] ADDR_BAND     = 4'd5;
    localparam logic [3:0] ADDR_CODE     = 4'd6;

    localparam logic [1:0] NSEL_RESET    = 2'd2;
    localparam logic [4:0] BAND_RESET    = 5'd16;
    localparam logic [6:0] CODE_RESET    = 7'd64;

    logic [4:0] ctrl_q;
    logic [1:0] nsel_q;
    logic [4:0] band_set_q;
    logic [6:0] code_set_q;
    logic       ratio_change_q;
    logic [7:0] rdata_q;

    // ------------------------------------------------------------------------
    // Writes
    // ------------------------------------------------------------------------
    // A divsel write of 3 is dropped, because the divider and the pump are
    // only defined for ratios 6, 7 and 8.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ctrl_q         <= '0;
            nsel_q         <= NSEL_RESET;
            band_set_q     <= BAND_RESET;
            code_set_q     <= CODE_RESET;
            ratio_change_q <= 1'b0;
        end else begin
            ratio_change_q <= 1'b0;
            if (we) begin
                case (addr)
                    ADDR_CTRL:     ctrl_q     <= wdata[4:0];
                    ADDR_BAND_SET: band_set_q <= wdata[4:0];
                    ADDR_CODE_SET: code_set_q <= wdata[6:0];
                    ADDR_DIVSEL: begin
                        if (wdata[1:0] != 2'd3) begin
                            nsel_q         <= wdata[1:0];
                            ratio_change_q <= wdata[1:0] != nsel_q;
                        end
                    end
                    default: ;
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // Reads
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rdata_q <= '0;
        end else begin
            case (addr)
                ADDR_CTRL:     rdata_q <= {3'd0, ctrl_q};
                ADDR_DIVSEL:   rdata_q <= {6'd0, nsel_q};
                ADDR_BAND_SET: rdata_q <= {3'd0, band_set_q};
                ADDR_CODE_SET: rdata_q <= {1'b0, code_set_q};
                ADDR_STATUS:   rdata_q <= status;
                ADDR_BAND:     rdata_q <= {3'd0, band};
                ADDR_CODE:     rdata_q <= {1'b0, code};
                default:       rdata_q <= '0;
            endcase
        end
    end

    assign rdata         = rdata_q;
    assign enable        = ctrl_q[0];
    assign inj_enable    = ctrl_q[1];
    assign auto_relock   = ctrl_q[2];
    assign band_override = ctrl_q[3];
    assign code_override = ctrl_q[4];
    assign nsel          = nsel_q;
    assign ratio_change  = ratio_change_q;
    assign band_set      = band_set_q;
    assign code_set      = code_set_q;

endmodule
