`timescale 1ps/1ps

module register_block (
    input  logic             cfg_clk,
    input  logic             rst_n,
    input  logic             run_n,
    input  logic [3:0]       cfg_addr,
    input  logic             cfg_write,
    input  logic [15:0]      cfg_wdata,
    output logic [15:0]      cfg_rdata,

    // settings for the core, static while a calibration runs
    output logic             enable,
    output logic             bias_en,
    output logic [1:0]       mode,
    output logic [2:0]       band_fixed,
    output logic [15:0]      floor_count,
    output logic [15:0]      ceil_count,
    output logic [15:0]      window,
    output logic [6:0][15:0] thresholds,

    // toggles and handshakes
    output logic             restart,
    output logic             recentre,
    output logic [6:0]       code_data,
    output logic             code_request,
    input  logic             code_acknowledge,
    input  logic             ratio_ready,
    input  logic [15:0]      ratio_count,
    input  logic             loss_event,

    // core status
    input  logic             core_lock,
    input  logic             core_cal_fail,
    input  logic             false_lock_seen,
    input  logic             preset_missed,
    input  logic             drift_low,
    input  logic             drift_high,
    input  logic [3:0]       state_synced,
    input  logic [2:0]       band_synced,
    input  logic             alive,

    output logic             lock_mask,
    output logic             loss_of_lock,
    output logic             watchdog_cal_fail
);

    `include "preset_table.svh"

    localparam logic [3:0] CTRL = 4'd0, BAND = 4'd1, CODE = 4'd2, STATUS = 4'd3, RATIO = 4'd4,
        FLOOR = 4'd5, CEIL = 4'd6, WINDOW = 4'd7, THRESH1 = 4'd8;

    logic [6:0] code;
    logic [15:0] ratio;
    logic lost, returned, lost_last;
    logic acknowledge_synced, ratio_synced, ratio_seen, loss_synced, loss_seen;
    logic lock_synced, cal_fail_synced, false_lock_synced, missed_synced, low_synced, high_synced;
    logic [6:0] status_bits;
    logic clk_settings, clk_code, clk_ratio;
    logic code_load;

    // The bias is enabled from this clock, because clk_ref needs the bias to run. run_n holds the
    // watchdog and this side of every toggle crossing in reset while the bias is off, as the core
    // is held, so that both sides start again from the same level.
    always_ff @(posedge cfg_clk or negedge rst_n)
        if (!rst_n)
            bias_en <= 1'b0;
        else
            bias_en <= enable;

    reference_watchdog watchdog (.cfg_clk, .rst_n(run_n), .alive, .lost, .returned);

    bit_sync acknowledge_sync (.clock(cfg_clk), .rst_n(run_n), .in(code_acknowledge), .out(acknowledge_synced));
    bit_sync ratio_sync (.clock(cfg_clk), .rst_n(run_n), .in(ratio_ready), .out(ratio_synced));
    bit_sync loss_sync (.clock(cfg_clk), .rst_n(run_n), .in(loss_event), .out(loss_synced));

    // flags are synchronised one by one; state and band come whole through a handshake
    bit_sync lock_sync (.clock(cfg_clk), .rst_n, .in(core_lock), .out(lock_synced));
    bit_sync cal_fail_sync (.clock(cfg_clk), .rst_n, .in(core_cal_fail), .out(cal_fail_synced));
    bit_sync false_lock_sync (.clock(cfg_clk), .rst_n, .in(false_lock_seen), .out(false_lock_synced));
    bit_sync missed_sync (.clock(cfg_clk), .rst_n, .in(preset_missed), .out(missed_synced));
    bit_sync low_sync (.clock(cfg_clk), .rst_n, .in(drift_low), .out(low_synced));
    bit_sync high_sync (.clock(cfg_clk), .rst_n, .in(drift_high), .out(high_synced));

    // writable registers, clocked only by writes
    clock_gate settings_gate (.clock(cfg_clk), .rst_n, .enable(cfg_write), .gated(clk_settings));

    always_ff @(posedge clk_settings or negedge rst_n)
        if (!rst_n) begin
            enable <= 1'b1;
            mode <= 2'd0;
            band_fixed <= 3'd4;
            code <= 7'd0;
            floor_count <= 16'd190;
            ceil_count <= 16'd388;
            window <= 16'd64;
            thresholds <= {PRESET_THRESH7, PRESET_THRESH6, PRESET_THRESH5, PRESET_THRESH4,
                           PRESET_THRESH3, PRESET_THRESH2, PRESET_THRESH1};
        end else if (cfg_write)
            case (cfg_addr)
                CTRL: {mode, enable} <= cfg_wdata[2:0];
                BAND: band_fixed <= cfg_wdata[2:0];
                CODE: code <= cfg_wdata[6:0];
                FLOOR: floor_count <= cfg_wdata;
                CEIL: ceil_count <= cfg_wdata;
                WINDOW: window <= cfg_wdata;
                default:
                    if (cfg_addr >= THRESH1 && cfg_addr < THRESH1 + 4'd7)
                        thresholds[cfg_addr - THRESH1] <= cfg_wdata;
            endcase

    // self-clearing fields leave as toggles; a reference that comes back restarts the sequence
    always_ff @(posedge cfg_clk or negedge rst_n)
        if (!rst_n) begin
            restart <= 1'b0;
            recentre <= 1'b0;
        end else begin
            if ((cfg_write && cfg_addr == CTRL && cfg_wdata[3]) || (returned && enable))
                restart <= !restart;
            if (cfg_write && cfg_addr == CTRL && cfg_wdata[4])
                recentre <= !recentre;
        end

    // code handshake, one transfer in flight
    assign code_load = code_request == acknowledge_synced && code_data != code;
    clock_gate code_gate (.clock(cfg_clk), .rst_n(run_n), .enable(code_load), .gated(clk_code));

    always_ff @(posedge clk_code or negedge run_n)
        if (!run_n) begin
            code_data <= 7'd0;
            code_request <= 1'b0;
        end else begin
            code_data <= code;
            code_request <= !code_request;
        end

    // ring count, stable once the core has toggled ratio_ready
    clock_gate ratio_gate (.clock(cfg_clk), .rst_n(run_n), .enable(ratio_synced != ratio_seen), .gated(clk_ratio));

    always_ff @(posedge clk_ratio or negedge run_n)
        if (!run_n)
            ratio_seen <= 1'b0;
        else
            ratio_seen <= ratio_synced;

    // the count itself is kept while the bias is off
    always_ff @(posedge clk_ratio or negedge rst_n)
        if (!rst_n)
            ratio <= 16'd0;
        else
            ratio <= ratio_count;

    // loss of lock, watchdog flags
    always_ff @(posedge cfg_clk or negedge run_n)
        if (!run_n) begin
            loss_seen <= 1'b0;
            lost_last <= 1'b0;
        end else begin
            loss_seen <= loss_synced;
            lost_last <= lost;
        end

    always_ff @(posedge cfg_clk or negedge rst_n)
        if (!rst_n) begin
            loss_of_lock <= 1'b0;
            watchdog_cal_fail <= 1'b0;
            lock_mask <= 1'b0;
        end else begin
            // a reference that stops before any lock is a failed calibration, not a lost lock
            if (loss_synced != loss_seen || (lost && !lost_last && lock_synced))
                loss_of_lock <= 1'b1;
            else if (cfg_write && cfg_addr == STATUS && cfg_wdata[1])
                loss_of_lock <= 1'b0;

            if (lost && !lost_last && enable && !lock_synced)
                watchdog_cal_fail <= 1'b1;
            else if ((lock_synced && !lock_mask) || (returned && enable)
                     || (cfg_write && cfg_addr == CTRL && cfg_wdata[3]))
                watchdog_cal_fail <= 1'b0;

            // the core still shows its old lock until the restart reaches it
            if (lost)
                lock_mask <= 1'b1;
            else if (!lock_synced)
                lock_mask <= 1'b0;
        end

    // read port
    assign status_bits = {high_synced, low_synced, lost, false_lock_synced,
                          cal_fail_synced || watchdog_cal_fail, loss_of_lock, lock_synced && !lock_mask};

    always_comb
        case (cfg_addr)
            CTRL: cfg_rdata = {13'd0, mode, enable};
            BAND: cfg_rdata = {13'd0, band_synced};
            CODE: cfg_rdata = {9'd0, code};
            STATUS: cfg_rdata = {4'd0, state_synced, missed_synced, status_bits};
            RATIO: cfg_rdata = ratio;
            FLOOR: cfg_rdata = floor_count;
            CEIL: cfg_rdata = ceil_count;
            WINDOW: cfg_rdata = window;
            4'd15: cfg_rdata = 16'd0;
            default: cfg_rdata = thresholds[cfg_addr - THRESH1];
        endcase

endmodule
