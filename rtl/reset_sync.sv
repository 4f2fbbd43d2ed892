`timescale 1ps/1ps

module reset_sync (
    input  logic clock,
    input  logic rst_n,
    output logic synced_n
);

    logic first;

    always_ff @(posedge clock or negedge rst_n)
        if (!rst_n) begin
            first <= 1'b0;
            synced_n <= 1'b0;
        end else begin
            first <= 1'b1;
            synced_n <= first;
        end

endmodule
