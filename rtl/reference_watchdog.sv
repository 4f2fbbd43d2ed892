`timescale 1ps/1ps

module reference_watchdog (
    input  logic cfg_clk,
    input  logic rst_n,
    input  logic alive,
    output logic lost,
    output logic returned
);

    localparam logic [7:0] STOP_CYCLES = 8'd16;
    localparam logic [7:0] START_CYCLES = 8'd128;

    logic alive_synced, alive_last, started;
    logic [7:0] quiet;

    bit_sync alive_sync (.clock(cfg_clk), .rst_n, .in(alive), .out(alive_synced));

    // STOP_CYCLES register clock cycles without a change of alive mean the reference has stopped.
    // The first change may take START_CYCLES, because after reset clk_ref waits for the bias and
    // the receiver to start.
    always_ff @(posedge cfg_clk or negedge rst_n)
        if (!rst_n) begin
            alive_last <= 1'b0;
            started <= 1'b0;
            quiet <= 8'd0;
            lost <= 1'b0;
            returned <= 1'b0;
        end else begin
            alive_last <= alive_synced;
            returned <= 1'b0;
            if (alive_synced != alive_last) begin
                started <= 1'b1;
                quiet <= 8'd0;
                lost <= 1'b0;
                returned <= lost;
            end else if (quiet == (started ? STOP_CYCLES : START_CYCLES) - 8'd1)
                lost <= 1'b1;
            else
                quiet <= quiet + 8'd1;
        end

endmodule
