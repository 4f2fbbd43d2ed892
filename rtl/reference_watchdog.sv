`timescale 1ps/1ps

module reference_watchdog (
    input  logic cfg_clk,
    input  logic rst_n,
    input  logic alive,
    output logic lost,
    output logic returned
);

    logic alive_synced, alive_last;
    logic [3:0] quiet;

    bit_sync alive_sync (.clock(cfg_clk), .rst_n, .in(alive), .out(alive_synced));

    // 16 register clock cycles without a change of alive mean the reference has stopped
    always_ff @(posedge cfg_clk or negedge rst_n)
        if (!rst_n) begin
            alive_last <= 1'b0;
            quiet <= 4'd0;
            lost <= 1'b0;
            returned <= 1'b0;
        end else begin
            alive_last <= alive_synced;
            returned <= 1'b0;
            if (alive_synced != alive_last) begin
                quiet <= 4'd0;
                lost <= 1'b0;
                returned <= lost;
            end else if (quiet == 4'd15)
                lost <= 1'b1;
            else
                quiet <= quiet + 4'd1;
        end

endmodule
