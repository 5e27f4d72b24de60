// ----------------------------------------------------------------------------
// injclock_sync.sv    two-flop synchroniser
// ----------------------------------------------------------------------------

module injclock_sync #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] in,
    output logic [WIDTH-1:0] out
);

    logic [WIDTH-1:0] meta_q;
    logic [WIDTH-1:0] sync_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta_q <= '0;
            sync_q <= '0;
        end else begin
            meta_q <= in;
            sync_q <= meta_q;
        end
    end

    assign out = sync_q;

endmodule
