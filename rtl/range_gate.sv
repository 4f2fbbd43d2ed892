`timescale 1ps/1ps

module range_gate (
    input  logic cfg_clk,
    input  logic rst_n,
    input  logic request,
    output logic gate
);

    logic request_synced, request_seen, clk_count;
    logic [7:0] count;

    bit_sync request_sync (.clock(cfg_clk), .rst_n, .in(request), .out(request_synced));
    clock_gate clock_gate (.clock(cfg_clk), .rst_n, .enable(gate || request_synced != request_seen),
                           .gated(clk_count));

    // gate is high for exactly 256 register clock cycles after each request toggle
    always_ff @(posedge clk_count or negedge rst_n)
        if (!rst_n) begin
            request_seen <= 1'b0;
            gate <= 1'b0;
            count <= 8'd0;
        end else if (gate) begin
            count <= count + 8'd1;
            if (count == 8'd255)
                gate <= 1'b0;
        end else begin
            request_seen <= request_synced;
            gate <= 1'b1;
            count <= 8'd0;
        end

endmodule
