`timescale 1ps/1ps

module clock_divider (
    input  logic clk_ref,
    input  logic rst_n,
    output logic clk_core
);

    logic ref_rst_n;
    logic [1:0] count;

    reset_sync reset (.clock(clk_ref), .rst_n, .synced_n(ref_rst_n));

    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n)
            count <= 2'd0;
        else
            count <= count + 2'd1;

    assign clk_core = count[1];

endmodule
