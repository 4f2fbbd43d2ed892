`timescale 1ps/1ps

// The logic in the transistor loop, with a fixed register sequence.
// During the bias wait the logic runs on a fast clock of its own, because the analog bias starts
// settled from the operating point and 256 reference cycles of waiting would double the run.

module loop_logic #(
    parameter int BAND = 4,
    parameter int FAST_CYCLES = 256,
    parameter int FAST_HALF_PS = 100,
    parameter int CFG_HALF_PS = 5000
) (
    input  logic        clk_ref,
    input  logic        clk_line,
    input  logic        ph2,
    input  logic        ph4,
    input  logic        ph6,
    input  logic        lead,
    input  logic        near,
    input  logic        vctl_low,
    input  logic        vctl_high,
    output logic        bias_en,
    output logic        ring,
    output logic [2:0]  band,
    output logic        preset,
    output logic        pfd_rst,
    output logic [3:0]  sela,
    output logic [3:0]  selb,
    output logic [15:0] weight,
    output logic        lock,
    output logic        loss_of_lock,
    output logic        cal_fail
);

    logic rst_n = 1'b1;
    logic cfg_clk = 1'b0;
    logic fast_clk = 1'b0;
    logic use_fast = 1'b1;
    logic [3:0] cfg_addr = 4'd0;
    logic cfg_write = 1'b0;
    logic [15:0] cfg_wdata = 16'd0;
    logic [15:0] cfg_rdata;
    int fast_count = 0;

    always #(CFG_HALF_PS) cfg_clk = !cfg_clk;

    initial
        while (use_fast)
            #(FAST_HALF_PS) fast_clk = use_fast ? !fast_clk : 1'b0;

    // reset, then BAND and CTRL (enable, mode 2) on the register port
    initial begin
        #1 rst_n = 1'b0;
        #(2 * CFG_HALF_PS) rst_n = 1'b1;
        repeat (4) @(posedge cfg_clk);
        #1 cfg_addr = 4'd1; cfg_wdata = 16'(BAND); cfg_write = 1'b1;
        @(posedge cfg_clk);
        #1 cfg_addr = 4'd0; cfg_wdata = 16'h0005;
        @(posedge cfg_clk);
        #1 cfg_write = 1'b0;
    end

    // hand the logic the line's reference while both clocks are low
    always @(posedge fast_clk)
        if (rst_n)
            fast_count <= fast_count + 1;

    always @(negedge clk_ref)
        if (use_fast && fast_count >= FAST_CYCLES && !fast_clk)
            use_fast <= 1'b0;

    wire logic_clk = use_fast ? fast_clk : clk_ref;

    levee_strobe_logic dut (
        .rst_n, .clk_ref(logic_clk), .clk_line, .cfg_clk, .cfg_addr, .cfg_write, .cfg_wdata,
        .ph2, .ph4, .ph6, .lead, .near, .vctl_low, .vctl_high,
        .cfg_rdata, .bias_en, .ring, .band, .preset, .pfd_rst,
        .sela, .selb, .weight, .lock, .loss_of_lock, .cal_fail);

endmodule
