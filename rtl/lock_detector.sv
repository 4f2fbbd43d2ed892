`timescale 1ps/1ps

module lock_detector (
    input  logic clk_core,
    input  logic rst_n,
    input  logic clear,
    input  logic locked,
    input  logic right,
    input  logic harmonic,
    input  logic near,
    input  logic in_window,
    output logic qualified,
    output logic false_lock,
    output logic stuck,
    output logic lost
);

    localparam int QUALIFY = 16;
    localparam int STUCK = 64;
    localparam int LOSS = 64;

    logic good, bad;
    logic [4:0] good_count, harmonic_count;
    logic [5:0] miss_count;

    assign good = right && near && in_window;

    // before lock a miss is near low or vctl outside the window; after lock only the pattern
    // and near count, because vctl beyond the window is drift
    assign bad = locked ? !(right && near) : !(near && in_window);

    always_ff @(posedge clk_core or negedge rst_n)
        if (!rst_n) begin
            good_count <= '0;
            harmonic_count <= '0;
            miss_count <= '0;
        end else if (clear) begin
            good_count <= '0;
            harmonic_count <= '0;
            miss_count <= '0;
        end else begin
            good_count <= good && !locked ? good_count + 5'd1 : 5'd0;
            harmonic_count <= harmonic && near && !locked ? harmonic_count + 5'd1 : 5'd0;
            miss_count <= bad ? miss_count + 6'd1 : 6'd0;
        end

    assign qualified = !locked && good_count == 5'(QUALIFY - 1) && good;
    assign false_lock = !locked && harmonic_count == 5'(QUALIFY - 1) && harmonic && near;
    assign stuck = !locked && miss_count == 6'(STUCK - 1) && bad;
    assign lost = locked && miss_count == 6'(LOSS - 1) && bad;

endmodule
