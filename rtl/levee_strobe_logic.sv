`timescale 1ps/1ps

module levee_strobe_logic (
    input  logic        rst_n,
    input  logic        clk_ref,
    input  logic        clk_line,
    input  logic        cfg_clk,
    input  logic [3:0]  cfg_addr,
    input  logic        cfg_write,
    input  logic [15:0] cfg_wdata,
    input  logic        ph2,
    input  logic        ph4,
    input  logic        ph6,
    input  logic        lead,
    input  logic        near,
    input  logic        vctl_low,
    input  logic        vctl_high,
    output logic [15:0] cfg_rdata,
    output logic        bias_en,
    output logic        ring,
    output logic [2:0]  band,
    output logic        preset,
    output logic        pfd_rst,
    output logic [3:0]  sela,
    output logic [3:0]  selb,
    output logic [15:0] weight,
    output logic        lock,
    output logic        loss_of_lock,
    output logic        cal_fail
);

    logic clk_core;
    logic run_n, core_rst_n, cfg_rst_n, cfg_run_n, line_rst_n;

    logic enable, restart, recentre;
    logic [1:0] mode;
    logic [2:0] band_fixed;
    logic [15:0] floor_count, ceil_count, window;
    logic [6:0][15:0] thresholds;
    logic [6:0] code_data;
    logic code_request, code_acknowledge;

    logic ring_gate, ring_active, ring_counted, range_request, range_gate, ratio_ready, loss_event;
    logic [15:0] ring_count, ratio;
    logic [13:0] window_cycles;
    logic [2:0] preset_band, preset_held;

    logic rise2, rise4, rise6, fall2, fall6;
    logic core_lock, core_cal_fail, false_lock_seen, preset_missed, drift_low, drift_high, alive;
    logic [3:0] state, state_synced;
    logic [2:0] band_synced;
    logic lock_mask, watchdog_cal_fail;

    logic restart_core, recentre_core, range_gate_core, ring_active_core;
    logic lead_core, near_core, low_core, high_core;
    logic rise2_core, rise4_core, rise6_core, fall2_core, fall6_core;
    logic right, harmonic;
    logic clk_sequence;

    // clocks and resets
    // clk_ref and clk_line stop while the bias is off, so their domains are held in reset then,
    // and so is the register clock's side of every crossing from them
    assign run_n = rst_n && bias_en;
    reset_sync cfg_reset (.clock(cfg_clk), .rst_n, .synced_n(cfg_rst_n));
    assign cfg_run_n = cfg_rst_n && bias_en;
    clock_divider divider (.clk_ref, .rst_n(run_n), .clk_core);
    reset_sync core_reset (.clock(clk_core), .rst_n(run_n), .synced_n(core_rst_n));
    reset_sync line_reset (.clock(clk_line), .rst_n(run_n), .synced_n(line_rst_n));

    // register clock domain
    register_block registers (
        .cfg_clk, .rst_n(cfg_rst_n), .run_n(cfg_run_n), .cfg_addr, .cfg_write, .cfg_wdata, .cfg_rdata,
        .enable, .bias_en, .mode, .band_fixed, .floor_count, .ceil_count, .window, .thresholds,
        .restart, .recentre, .code_data, .code_request, .code_acknowledge,
        .ratio_ready, .ratio_count(ring_count), .loss_event,
        .core_lock, .core_cal_fail, .false_lock_seen, .preset_missed, .drift_low, .drift_high, .state_synced, .band_synced, .alive,
        .lock_mask, .loss_of_lock, .watchdog_cal_fail);

    // state and band reach the register clock as whole words
    status_transfer #(.WIDTH(7), .RESET({4'd0, 3'd4})) status (
        .clk_core, .core_rst_n, .value({state, band}), .cfg_clk, .cfg_rst_n(cfg_run_n),
        .synced({state_synced, band_synced}));

    range_gate range (.cfg_clk, .rst_n(cfg_run_n), .request(range_request), .gate(range_gate));

    // line rate
    phase_sampler sampler (.clk_line, .rst_n(line_rst_n), .ph2, .ph4, .ph6,
                           .rise2, .rise4, .rise6, .fall2, .fall6);
    ring_counter counter (.clk_line, .rst_n(line_rst_n), .gate(ring_gate), .active(ring_active),
                          .count(ring_count));

    // into the core clock domain; the calibration's own inputs run on the sequence clock
    bit_sync restart_sync (.clock(clk_core), .rst_n(core_rst_n), .in(restart), .out(restart_core));
    bit_sync recentre_sync (.clock(clk_core), .rst_n(core_rst_n), .in(recentre), .out(recentre_core));
    bit_sync range_sync (.clock(clk_sequence), .rst_n(core_rst_n), .in(range_gate), .out(range_gate_core));
    bit_sync active_sync (.clock(clk_sequence), .rst_n(core_rst_n), .in(ring_active), .out(ring_active_core));
    bit_sync lead_sync (.clock(clk_sequence), .rst_n(core_rst_n), .in(lead), .out(lead_core));
    bit_sync near_sync (.clock(clk_core), .rst_n(core_rst_n), .in(near), .out(near_core));
    bit_sync low_sync (.clock(clk_core), .rst_n(core_rst_n), .in(vctl_low), .out(low_core));
    bit_sync high_sync (.clock(clk_core), .rst_n(core_rst_n), .in(vctl_high), .out(high_core));
    bit_sync rise2_sync (.clock(clk_core), .rst_n(core_rst_n), .in(rise2), .out(rise2_core));
    bit_sync rise4_sync (.clock(clk_sequence), .rst_n(core_rst_n), .in(rise4), .out(rise4_core));
    bit_sync rise6_sync (.clock(clk_core), .rst_n(core_rst_n), .in(rise6), .out(rise6_core));
    bit_sync fall2_sync (.clock(clk_core), .rst_n(core_rst_n), .in(fall2), .out(fall2_core));
    bit_sync fall6_sync (.clock(clk_core), .rst_n(core_rst_n), .in(fall6), .out(fall6_core));

    // half-period lock has phase 2 low and phase 6 high at the rising line edge, and the
    // reverse at the falling edge; a line at one and a half periods shows the opposite
    assign right = !rise2_core && rise6_core && fall2_core && !fall6_core;
    assign harmonic = rise2_core && !rise6_core && !fall2_core && fall6_core;

    // core clock domain
    band_table table_lookup (.count(ring_counted ? ring_count : 16'd0), .window, .thresholds,
                             .window_cycles, .ratio, .band(preset_band));

    // The table's band is registered, because its path from the settings takes most of a core
    // cycle. The count is final two core cycles before the sequencer sees the ring stop.
    always_ff @(posedge clk_core or negedge core_rst_n)
        if (!core_rst_n)
            preset_held <= 3'd4;
        else
            preset_held <= preset_band;

    sequencer control (
        .clk_core, .rst_n(core_rst_n),
        .restart(restart_core), .recentre(recentre_core), .mode, .band_fixed,
        .floor_count, .ceil_count, .window_cycles, .preset_band(preset_held),
        .range_gate(range_gate_core), .ring_active(ring_active_core),
        .lead(lead_core), .near(near_core), .vctl_low(low_core), .vctl_high(high_core),
        .right, .harmonic, .rise2(rise2_core), .rise4(rise4_core),
        .ring, .band, .preset, .pfd_rst,
        .ring_gate, .ring_counted, .range_request, .ratio_ready, .loss_event,
        .lock(core_lock), .cal_fail(core_cal_fail), .false_lock_seen, .preset_missed, .drift_low, .drift_high,
        .state, .alive, .clk_sequence);

    interpolator_select interpolator (.clk_core, .rst_n(core_rst_n), .code_data, .request(code_request),
                                      .acknowledge(code_acknowledge), .sela, .selb, .weight);

    // flags
    assign lock = core_lock && !lock_mask;
    assign cal_fail = core_cal_fail || watchdog_cal_fail;

endmodule
