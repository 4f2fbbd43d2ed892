`timescale 1ps/1ps

module interpolator_select (
    input  logic        clk_core,
    input  logic        rst_n,
    input  logic [6:0]  code_data,
    input  logic        request,
    output logic        acknowledge,
    output logic [3:0]  sela,
    output logic [3:0]  selb,
    output logic [15:0] weight
);

    logic request_synced, clk_load;
    logic [2:0] octant;
    logic [1:0] even_index, odd_index;
    logic [4:0] steered;
    logic [15:0] thermometer;

    bit_sync request_sync (.clock(clk_core), .rst_n, .in(request), .out(request_synced));

    // code_data has been stable for a core cycle when the request toggle comes through
    clock_gate gate (.clock(clk_core), .rst_n, .enable(request_synced != acknowledge), .gated(clk_load));

    assign octant = code_data[6:4];
    assign even_index = 2'((octant + 3'd1) >> 1);
    assign odd_index = octant[2:1];
    assign steered = octant[0] ? 5'd16 - {1'b0, code_data[3:0]} : {1'b0, code_data[3:0]};

    always_comb
        for (int i = 0; i < 16; i++)
            thermometer[i] = i < steered;

    // every line changes on one edge, so the interpolator sees only whole codes
    always_ff @(posedge clk_load or negedge rst_n)
        if (!rst_n) begin
            acknowledge <= 1'b0;
            sela <= 4'b0001;
            selb <= 4'b0001;
            weight <= 16'd0;
        end else begin
            acknowledge <= request_synced;
            sela <= 4'b0001 << even_index;
            selb <= 4'b0001 << odd_index;
            weight <= thermometer;
        end

endmodule
