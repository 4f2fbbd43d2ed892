`timescale 1ps/1ps

module ring_counter (
    input  logic        clk_line,
    input  logic        rst_n,
    input  logic        gate,
    output logic        active,
    output logic [15:0] count
);

    logic gate_first, gate_line, gate_count, gate_sample;
    logic prescaled, counting, full;

    // The first stage takes the falling edge, which places the counted edges where the ratio's
    // offset in band_table expects them, and the second the rising edge, so that every path from
    // the gate into the counter is a full line cycle. The second stage then has half a cycle to
    // resolve, and a late resolution moves the count by one at most.
    always_ff @(negedge clk_line or negedge rst_n)
        if (!rst_n)
            gate_first <= 1'b0;
        else
            gate_first <= gate;

    always_ff @(posedge clk_line or negedge rst_n)
        if (!rst_n)
            gate_line <= 1'b0;
        else
            gate_line <= gate_first;

    // divide-by-two prescaler, at rest low outside a count; a started cycle always finishes, so
    // every count starts from the same phase
    always_ff @(posedge clk_line or negedge rst_n)
        if (!rst_n)
            prescaled <= 1'b0;
        else if (gate_line || gate_count || prescaled)
            prescaled <= !prescaled;

    // gate_count is loaded only while prescaled is low, so it never changes at a falling
    // prescaled edge, and it serves as active, which falls one line cycle after the last count.
    always_ff @(posedge clk_line or negedge rst_n)
        if (!rst_n)
            gate_count <= 1'b0;
        else if (!prescaled)
            gate_count <= gate_line;

    assign active = gate_count;

    // The count runs on falling prescaled edges and reads the gate through a copy taken on the
    // falling line edge, half a cycle after gate_count changes and half a cycle before the next
    // counted edge. A copy from the rising edge would meet the counted edge's clock at the same
    // line edge, and the hold buffers that timing then asks for break setup.
    always_ff @(negedge clk_line or negedge rst_n)
        if (!rst_n)
            gate_sample <= 1'b0;
        else
            gate_sample <= gate_count;

    always_ff @(negedge prescaled or negedge rst_n)
        if (!rst_n)
            counting <= 1'b0;
        else
            counting <= gate_sample;

    // gate_sample only enables the count, and the next values are kept as nets of their own,
    // because synthesis otherwise folds the enable into the increment as the carry into every
    // bit and its half-cycle path runs through the whole chain. full stops the count at its top,
    // taken a count early to keep the compare off the increment.
    (* keep *) logic [15:0] next_count;
    (* keep *) logic next_full;

    assign next_count = !counting ? 16'd1 : full ? count : count + 16'd1;
    assign next_full = counting && (full || count == 16'hfffe);

    always_ff @(negedge prescaled or negedge rst_n)
        if (!rst_n) begin
            full <= 1'b0;
            count <= 16'd0;
        end else if (gate_sample) begin
            full <= next_full;
            count <= next_count;
        end

endmodule
