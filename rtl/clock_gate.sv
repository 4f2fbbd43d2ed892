`timescale 1ps/1ps

module clock_gate (
    input  logic clock,
    input  logic rst_n,
    input  logic enable,
    output logic gated
);

    logic open;

    // enable is taken on the falling edge, so it holds while the clock is high and the gated
    // clock cannot glitch; it must therefore settle within the first half of the cycle
    always_ff @(negedge clock or negedge rst_n)
        if (!rst_n)
            open <= 1'b0;
        else
            open <= enable;

    assign gated = clock && open;

endmodule
