// ----------------------------------------------------------------------------
// reset_tb.sv    reset from unknown, all-ones and random state
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module reset_tb;

    localparam int RANDOM_RUNS = 8;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       lead;
    logic       wide;
    logic [3:0] addr;
    logic [7:0] wdata;
    logic       we;
    logic [7:0] rdata;
    logic [4:0] band;
    logic [6:0] code;
    logic [1:0] nsel;
    logic       cp_en;
    logic       inj_en;
    logic [1:0] preset;
    logic       div_rst;

    int unknown_bits = 0;
    int wrong_values = 0;
    int checks       = 0;
    int seed         = 1;

    injclock_logic dut (.*);

    // ------------------------------------------------------------------------
    // State loading
    // ------------------------------------------------------------------------
    // Every register is forced and released, so that it keeps the loaded value
    // until reset acts on it.

`define LOAD(path, value) begin force path = value; #0.001 release path; end

    logic [63:0] bits;

    task load_state(input bit ones);
        bits = ones ? '1 : {$urandom(seed), $urandom(seed)};
        `LOAD(dut.u_sync.meta_q,       bits[1:0])
        `LOAD(dut.u_sync.sync_q,       bits[3:2])
        `LOAD(dut.u_regs.ctrl_q,       bits[8:4])
        `LOAD(dut.u_regs.nsel_q,       bits[10:9])
        `LOAD(dut.u_regs.band_set_q,   bits[15:11])
        `LOAD(dut.u_regs.code_set_q,   bits[22:16])
        `LOAD(dut.u_regs.ratio_change_q, bits[23])
        `LOAD(dut.u_regs.rdata_q,      bits[31:24])
        bits = ones ? '1 : {$urandom(seed), $urandom(seed)};
        `LOAD(dut.u_seq.state_q,       bits[3:0])
        `LOAD(dut.u_seq.band_q,        bits[8:4])
        `LOAD(dut.u_seq.code_q,        bits[15:9])
        `LOAD(dut.u_seq.cp_en_q,       bits[16])
        `LOAD(dut.u_seq.inj_en_q,      bits[17])
        `LOAD(dut.u_seq.preset_q,      bits[19:18])
        `LOAD(dut.u_seq.div_rst_q,     bits[20])
        `LOAD(dut.u_seq.timer_q,       bits[32:21])
        `LOAD(dut.u_seq.count_q,       bits[38:33])
        `LOAD(dut.u_seq.bit_q,         bits[41:39])
        `LOAD(dut.u_seq.phase_q,       bits[43:42])
        `LOAD(dut.u_seq.target_q,      bits[50:44])
        `LOAD(dut.u_seq.step_q,        bits[53:51])
        `LOAD(dut.u_seq.tries_q,       bits[55:54])
        `LOAD(dut.u_seq.failures_q,    bits[57:56])
        `LOAD(dut.u_seq.retry_q,       bits[58])
        `LOAD(dut.u_seq.low_seen_q,    bits[59])
        `LOAD(dut.u_seq.high_seen_q,   bits[60])
        `LOAD(dut.u_seq.locked_q,      bits[61])
        `LOAD(dut.u_seq.cal_fail_q,    bits[62])
        `LOAD(dut.u_seq.lock_fail_q,   bits[63])
        bits = ones ? '1 : {$urandom(seed), $urandom(seed)};
        `LOAD(dut.u_seq.low_q,         bits[6:0])
        `LOAD(dut.u_seq.high_q,        bits[13:7])
        `LOAD(dut.u_seq.run_q,         bits[20:14])
        `LOAD(dut.u_seq.loss_q,        bits[25:21])
        `LOAD(dut.u_seq.inj_enable_q,  bits[26])
    endtask

    // ------------------------------------------------------------------------
    // Output check
    // ------------------------------------------------------------------------

    task automatic check(input string label);
        logic [28:0] outputs;
        outputs = {rdata, band, code, nsel, cp_en, inj_en, preset, div_rst};
        checks++;
        for (int i = 0; i < $bits(outputs); i++)
            if ($isunknown(outputs[i]))
                unknown_bits++;
        if ($isunknown(outputs))
            $display("unknown output after reset, %s: %b", label, outputs);
        else if (band !== 5'd16 || code !== 7'd64 || cp_en !== 1'b0 || inj_en !== 1'b0
                 || preset !== 2'b01 || div_rst !== 1'b0 || nsel !== 2'd2 || rdata !== 8'd0) begin
            wrong_values++;
            $display("wrong reset value, %s: %b", label, outputs);
        end
    endtask

    task automatic cycle(input bit random_inputs);
        #4;
        lead  = random_inputs ? $urandom(seed) : 1'b0;
        wide  = random_inputs ? $urandom(seed) : 1'b0;
        addr  = random_inputs ? $urandom(seed) : 4'd0;
        wdata = random_inputs ? $urandom(seed) : 8'd0;
        we    = random_inputs ? $urandom(seed) : 1'b0;
        #1 clk = 1'b1;
        #5 clk = 1'b0;
    endtask

    task automatic apply_reset(input string label);
        #2 rst_n = 1'b0;
        #1 check({label, ", asserted"});
        repeat (3) cycle(1'b1);
        check({label, ", clocked in reset"});
        #2 rst_n = 1'b1;
        we = 1'b0;
        repeat (2) cycle(1'b0);
        check({label, ", released"});
    endtask

    // ------------------------------------------------------------------------
    // Runs
    // ------------------------------------------------------------------------

    initial begin
        rst_n = 1'b1;
        {lead, wide, addr, wdata, we} = 'x;

        // power-up, every register unknown, inputs unknown
        cycle(1'b0);
        {lead, wide, addr, wdata, we} = 'x;
        apply_reset("power-up");

        load_state(1'b1);
        repeat (2) cycle(1'b1);
        apply_reset("all ones");

        for (int run = 0; run < RANDOM_RUNS; run++) begin
            load_state(1'b0);
            repeat (2) cycle(1'b1);
            apply_reset($sformatf("random %0d", run));
        end

        $display("reset_checks = %0d", checks);
        $display("reset_unknown_outputs = %0d", unknown_bits);
        $display("reset_wrong_values = %0d", wrong_values);
        $finish;
    end

endmodule
