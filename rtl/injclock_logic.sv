// ----------------------------------------------------------------------------
// injclock_logic.sv    control logic of the injection-locked clock
// ----------------------------------------------------------------------------

module injclock_logic (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       lead,
    input  logic       wide,

    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,

    output logic [4:0] band,
    output logic [6:0] code,
    output logic [1:0] nsel,
    output logic       cp_en,
    output logic       inj_en,
    output logic [1:0] preset,
    output logic       div_rst
);

    logic       lead_sync;
    logic       wide_sync;
    logic       enable;
    logic       inj_enable;
    logic       auto_relock;
    logic       band_override;
    logic       code_override;
    logic       ratio_change;
    logic [4:0] band_set;
    logic [6:0] code_set;
    logic       locked;
    logic       injecting;
    logic       cal_fail;
    logic       lock_fail;
    logic [3:0] state;

    // ------------------------------------------------------------------------
    // Phase detector inputs
    // ------------------------------------------------------------------------

    injclock_sync #(.WIDTH(2)) u_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .in    ({lead, wide}),
        .out   ({lead_sync, wide_sync})
    );

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    injclock_regs u_regs (
        .clk           (clk),
        .rst_n         (rst_n),
        .addr          (addr),
        .wdata         (wdata),
        .we            (we),
        .rdata         (rdata),
        .enable        (enable),
        .inj_enable    (inj_enable),
        .auto_relock   (auto_relock),
        .band_override (band_override),
        .code_override (code_override),
        .nsel          (nsel),
        .ratio_change  (ratio_change),
        .band_set      (band_set),
        .code_set      (code_set),
        .status        ({state, lock_fail, cal_fail, injecting, locked}),
        .band          (band),
        .code          (code)
    );

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    injclock_seq u_seq (
        .clk           (clk),
        .rst_n         (rst_n),
        .lead          (lead_sync),
        .wide          (wide_sync),
        .enable        (enable),
        .inj_enable    (inj_enable),
        .auto_relock   (auto_relock),
        .band_override (band_override),
        .code_override (code_override),
        .ratio_change  (ratio_change),
        .band_set      (band_set),
        .code_set      (code_set),
        .band          (band),
        .code          (code),
        .cp_en         (cp_en),
        .inj_en        (inj_en),
        .preset        (preset),
        .div_rst       (div_rst),
        .locked        (locked),
        .injecting     (injecting),
        .cal_fail      (cal_fail),
        .lock_fail     (lock_fail),
        .state         (state)
    );

endmodule
