`timescale 1ps/1ps

module phase_sampler (
    input  logic clk_line,
    input  logic rst_n,
    input  logic ph2,
    input  logic ph4,
    input  logic ph6,
    output logic rise2,
    output logic rise4,
    output logic rise6,
    output logic fall2,
    output logic fall6
);

    always_ff @(posedge clk_line or negedge rst_n)
        if (!rst_n) begin
            rise2 <= 1'b0;
            rise4 <= 1'b0;
            rise6 <= 1'b0;
        end else begin
            rise2 <= ph2;
            rise4 <= ph4;
            rise6 <= ph6;
        end

    always_ff @(negedge clk_line or negedge rst_n)
        if (!rst_n) begin
            fall2 <= 1'b0;
            fall6 <= 1'b0;
        end else begin
            fall2 <= ph2;
            fall6 <= ph6;
        end

endmodule
