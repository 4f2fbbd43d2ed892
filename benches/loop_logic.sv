`timescale 1ps/1ps

// The logic in the transistor top level, on the top level's clk_ref from reset. With FIXED the
// register port writes BAND and CTRL (enable, mode 2) after reset, and otherwise every register
// keeps its reset value. The port is then left on STATUS, so state follows the sequencer.

module loop_logic #(
    parameter int BAND = 4,
    parameter bit FIXED = 1'b1,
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
    output logic        cal_fail,
    output logic [3:0]  state
);

    logic rst_n = 1'b1;
    logic cfg_clk = 1'b0;
    logic [3:0] cfg_addr = 4'd0;
    logic cfg_write = 1'b0;
    logic [15:0] cfg_wdata = 16'd0;
    logic [15:0] cfg_rdata;

    always #(CFG_HALF_PS) cfg_clk = !cfg_clk;

    // reset, the fixed band's writes, then STATUS
    initial begin
        #1 rst_n = 1'b0;
        #(2 * CFG_HALF_PS) rst_n = 1'b1;
        repeat (4) @(posedge cfg_clk);
        if (FIXED) begin
            #1 cfg_addr = 4'd1; cfg_wdata = 16'(BAND); cfg_write = 1'b1;
            @(posedge cfg_clk);
            #1 cfg_addr = 4'd0; cfg_wdata = 16'h0005;
            @(posedge cfg_clk);
            #1 cfg_write = 1'b0;
        end
        #1 cfg_addr = 4'd3;
    end

    assign state = cfg_rdata[11:8];

    levee_strobe_logic dut (
        .rst_n, .clk_ref, .clk_line, .cfg_clk, .cfg_addr, .cfg_write, .cfg_wdata,
        .ph2, .ph4, .ph6, .lead, .near, .vctl_low, .vctl_high,
        .cfg_rdata, .bias_en, .ring, .band, .preset, .pfd_rst,
        .sela, .selb, .weight, .lock, .loss_of_lock, .cal_fail);

endmodule
