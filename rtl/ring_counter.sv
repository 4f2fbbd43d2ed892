`timescale 1ps/1ps

module ring_counter (
    input  logic        clk_line,
    input  logic        rst_n,
    input  logic        gate,
    output logic        active,
    output logic [15:0] count
);

    logic gate_first, gate_line;
    logic prescaled;

    // the gate is synchronised on falling edges so that it is half a line cycle away from
    // every prescaled edge that samples it
    always_ff @(negedge clk_line or negedge rst_n)
        if (!rst_n) begin
            gate_first <= 1'b0;
            gate_line <= 1'b0;
        end else begin
            gate_first <= gate;
            gate_line <= gate_first;
        end

    // divide-by-two prescaler, stopped outside a count
    always_ff @(posedge clk_line or negedge rst_n)
        if (!rst_n)
            prescaled <= 1'b0;
        else if (gate_line || active)
            prescaled <= !prescaled;

    always_ff @(posedge prescaled or negedge rst_n)
        if (!rst_n) begin
            active <= 1'b0;
            count <= 16'd0;
        end else begin
            active <= gate_line;
            if (gate_line && !active)
                count <= 16'd1;
            else if (gate_line && count != 16'hffff)
                count <= count + 16'd1;
        end

endmodule
