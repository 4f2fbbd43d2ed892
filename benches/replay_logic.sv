`timescale 1ps/1ps

// The logic on input events from an analog run, one "time_ps input level" line each, with the
// inputs numbered as stimulus.LOGIC_INPUTS. Every output change is written to the record, which
// closes with an end line so that a cut-off replay can be told apart.

module replay_logic #(
    parameter int BAND = 4,
    parameter int CFG_HALF_PS = 5000,
    parameter int TAIL_PS = 1000
);

    logic rst_n = 1'b1;
    logic cfg_clk = 1'b0;
    logic [3:0] cfg_addr = 4'd0;
    logic cfg_write = 1'b0;
    logic [15:0] cfg_wdata = 16'd0;
    logic [15:0] cfg_rdata;
    logic [8:0] inputs = 9'd0;

    logic bias_en, ring, preset, pfd_rst, lock, loss_of_lock, cal_fail;
    logic [2:0] band;
    logic [3:0] sela, selb;
    logic [15:0] weight;

    integer events, record, found, index, level;
    reg [63:0] moment;
    reg [8*512-1:0] events_name, record_name;

    always #(CFG_HALF_PS) cfg_clk = !cfg_clk;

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

    // events in, record out
    initial begin
        if (!$value$plusargs("events=%s", events_name) || !$value$plusargs("record=%s", record_name))
            $fatal(1, "replay needs +events= and +record=");
        events = $fopen(events_name, "r");
        record = $fopen(record_name, "w");
        if (events == 0 || record == 0)
            $fatal(1, "replay cannot open its event or record file");
        found = $fscanf(events, "%d %d %d\n", moment, index, level);
        while (found == 3) begin
            if (moment < $time || index < 0 || index > 8 || level < 0 || level > 1)
                $fatal(1, "bad event %0d %0d %0d", moment, index, level);
            #(moment - $time);
            inputs[index] = level[0];
            found = $fscanf(events, "%d %d %d\n", moment, index, level);
        end
        if (!$feof(events))
            $fatal(1, "unreadable event line after %0d ps", $time);
        #(TAIL_PS);
        $fdisplay(record, "end %0d", $time);
        $fclose(record);
        $finish;
    end

    always @(bias_en, ring, band, preset, pfd_rst, sela, selb, weight, lock, loss_of_lock, cal_fail)
        $fstrobe(record, "%0d %b %b %b %b %b %b %b %b %b %b %b", $time, bias_en, ring, band, preset, pfd_rst,
                 sela, selb, weight, lock, loss_of_lock, cal_fail);

    levee_strobe_logic dut (
        .rst_n, .clk_ref(inputs[0]), .clk_line(inputs[1]), .cfg_clk, .cfg_addr, .cfg_write, .cfg_wdata,
        .ph2(inputs[2]), .ph4(inputs[3]), .ph6(inputs[4]), .lead(inputs[5]), .near(inputs[6]),
        .vctl_low(inputs[7]), .vctl_high(inputs[8]),
        .cfg_rdata, .bias_en, .ring, .band, .preset, .pfd_rst,
        .sela, .selb, .weight, .lock, .loss_of_lock, .cal_fail);

endmodule
