`timescale 1ps/1ps

module status_transfer #(
    parameter int WIDTH = 7,
    parameter logic [WIDTH-1:0] RESET = '0
) (
    input  logic             clk_core,
    input  logic             core_rst_n,
    input  logic [WIDTH-1:0] value,
    input  logic             cfg_clk,
    input  logic             cfg_rst_n,
    output logic [WIDTH-1:0] synced
);

    logic [WIDTH-1:0] held;
    logic request, request_synced, acknowledge, acknowledge_synced;
    logic clk_hold, clk_copy;

    // core side: a new value is held only once the last one has been taken, so held stays
    // still while the register clock copies it
    bit_sync acknowledge_sync (.clock(clk_core), .rst_n(core_rst_n), .in(acknowledge), .out(acknowledge_synced));
    clock_gate hold_gate (.clock(clk_core), .rst_n(core_rst_n),
                          .enable(request == acknowledge_synced && value != held), .gated(clk_hold));

    always_ff @(posedge clk_hold or negedge core_rst_n)
        if (!core_rst_n) begin
            held <= RESET;
            request <= 1'b0;
        end else begin
            held <= value;
            request <= !request;
        end

    // register clock side; held crosses as a bus, and its delay to the copy must stay under the
    // request synchroniser's two cycles
    bit_sync request_sync (.clock(cfg_clk), .rst_n(cfg_rst_n), .in(request), .out(request_synced));
    clock_gate copy_gate (.clock(cfg_clk), .rst_n(cfg_rst_n), .enable(request_synced != acknowledge),
                          .gated(clk_copy));

    always_ff @(posedge clk_copy or negedge cfg_rst_n)
        if (!cfg_rst_n) begin
            acknowledge <= 1'b0;
            synced <= RESET;
        end else begin
            acknowledge <= request_synced;
            synced <= held;
        end

endmodule
