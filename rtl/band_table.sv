`timescale 1ps/1ps

module band_table (
    input  logic [15:0]       count,
    input  logic [15:0]       window,
    input  logic [6:0][15:0]  thresholds,
    output logic [13:0]       window_cycles,
    output logic [15:0]       ratio,
    output logic [2:0]        band
);

    logic [3:0] window_log;
    logic [28:0] scaled;

    // the window is used as a power of two, rounded down, and at least four reference cycles
    always_comb begin
        window_log = 4'd2;
        for (int i = 3; i < 16; i++)
            if (window[i])
                window_log = 4'(i);
    end

    assign window_cycles = 14'd1 << (window_log - 4'd2);

    // ratio f_ring / f_ref in Q4.12 is (2 count - 1/2) / window. The count runs on the ring
    // divided by two and takes its first edge half a line cycle after the gate opens, so 2 count
    // overstates the line cycles in the window by half a cycle on average.
    assign scaled = count == 16'd0 ? 29'd0 : ({count, 13'd0} - 29'd2048) >> window_log;
    assign ratio = scaled[28:16] != 13'd0 ? 16'hffff : scaled[15:0];

    // higher ratio means a slower reference and a lower band; a ratio equal to THRESHk
    // selects band k-1
    always_comb begin
        band = 3'd0;
        for (int k = 0; k < 7; k++)
            if (ratio < thresholds[k])
                band = band + 3'd1;
    end

endmodule
