`timescale 1ps/1ps

module bit_sync (
    input  logic clock,
    input  logic rst_n,
    input  logic in,
    output logic out
);

    logic first;

`ifdef LOGIC_SYNC_JITTER
    // a changing input may resolve to the old level for one cycle, as a metastable first
    // stage can, so that simulation sees both capture cycles
    logic held, late;

    always_ff @(posedge clock or negedge rst_n)
        if (!rst_n) begin
            first <= 1'b0;
            held <= 1'b0;
            out <= 1'b0;
        end else begin
            late = in != first && !held && $urandom % 2 == 0;
            held <= late;
            if (!late)
                first <= in;
            out <= first;
        end
`else
    always_ff @(posedge clock or negedge rst_n)
        if (!rst_n) begin
            first <= 1'b0;
            out <= 1'b0;
        end else begin
            first <= in;
            out <= first;
        end
`endif

endmodule
