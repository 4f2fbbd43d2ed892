`timescale 1ps/1ps

module sequencer (
    input  logic        clk_core,
    input  logic        rst_n,

    // settings and requests from the register block
    input  logic        restart,
    input  logic        recentre,
    input  logic [1:0]  mode,
    input  logic [2:0]  band_fixed,
    input  logic [15:0] floor_count,
    input  logic [15:0] ceil_count,
    input  logic [13:0] window_cycles,
    input  logic [2:0]  preset_band,
    input  logic        range_gate,
    input  logic        ring_active,

    // loop observations, synchronised
    input  logic        lead,
    input  logic        near,
    input  logic        vctl_low,
    input  logic        vctl_high,
    input  logic        right,
    input  logic        harmonic,
    input  logic        rise2,
    input  logic        rise4,

    // analog controls
    output logic        ring,
    output logic [2:0]  band,
    output logic        preset,
    output logic        pfd_rst,

    // counts and status
    output logic        ring_gate,
    output logic        ring_counted,
    output logic        range_request,
    output logic        ratio_ready,
    output logic        loss_event,
    output logic        lock,
    output logic        cal_fail,
    output logic        false_lock_seen,
    output logic        preset_missed,
    output logic        drift_low,
    output logic        drift_high,
    output logic [3:0]  state,
    output logic        alive,
    output logic        clk_sequence
);

    typedef enum logic [3:0] {
        IDLE = 4'd0,
        BIAS = 4'd1,
        RANGE = 4'd2,
        RING = 4'd3,
        SEARCH = 4'd4,
        SWITCH = 4'd5,
        RELEASE = 4'd6,
        TRACK = 4'd7,
        LOCKED = 4'd8,
        FAIL = 4'd9
    } state_type;

    localparam logic [13:0] BIAS_CYCLES = 14'd64;
    localparam logic [13:0] TRIAL_CYCLES = 14'd16;
    localparam logic [13:0] PRESET_HOLD = 14'd1;
    localparam logic [2:0] STEP_LIMIT = 3'd7;
    localparam logic [1:0] RETRY_LIMIT = 2'd3;

    state_type current;
    logic [1:0] phase;
    logic [13:0] timer;
    logic [15:0] range_count;
    logic [2:0] trial_bit, result;
    logic [3:0] votes;
    logic too_long;
    logic [2:0] step_count;
    logic [1:0] retries;
    logic [2:0] alive_count;
    logic restart_seen, recentre_seen;
    logic bias_ready, search_next, searched;
    logic [1:0] run_mode;

    logic fixed, slower, step_up, at_end, new_restart, new_recentre, quiet;
    logic detector_clear, qualified, false_lock, stuck, lost;

    assign state = current;
    // the mode is taken when a calibration starts and holds until the next one
    assign fixed = run_mode[1];
    assign new_restart = restart != restart_seen;
    assign new_recentre = recentre != recentre_seen;

    lock_detector detector (
        .clk_core, .rst_n,
        .clear(detector_clear), .locked(current == LOCKED),
        .right, .harmonic, .near, .in_window(!vctl_low && !vctl_high),
        .qualified, .false_lock, .stuck, .lost);

    assign detector_clear = !(current == TRACK || current == LOCKED);

    // search sign: a high phase-2 sample means the line is longer than the period
    assign slower = too_long || rise2 || votes + {3'd0, lead} >= 4'd4;

    // Direction out of a stuck lock. A high phase-2 sample comes first, because a line longer
    // than a period runs vctl to the low end on its way to one and a half periods, and the
    // window side would then step the band down. Then the window side, and phase 4 otherwise.
    assign step_up = rise2 || vctl_high || (!vctl_low && rise4);
    assign at_end = step_up ? band == 3'd7 : band == 3'd0;

    // the sequence is clocked only while it has something to do, so a held lock costs little
    assign quiet = (current == LOCKED && !new_restart && !new_recentre && !lost
                    && drift_low == vctl_low && drift_high == vctl_high)
                || (current == FAIL && !new_restart);

    clock_gate gate (.clock(clk_core), .rst_n, .enable(!quiet), .gated(clk_sequence));

    // alive changes every four core cycles, so that each level lasts two register clock
    // cycles up to a 750 MHz reference and cannot slip between two samples
    always_ff @(posedge clk_core or negedge rst_n)
        if (!rst_n)
            alive_count <= 3'd0;
        else
            alive_count <= alive_count + 3'd1;

    assign alive = alive_count[2];

    always_ff @(posedge clk_sequence or negedge rst_n)
        if (!rst_n) begin
            current <= IDLE;
            phase <= 2'd0;
            timer <= '0;
            range_count <= '0;
            trial_bit <= '0;
            result <= '0;
            votes <= '0;
            too_long <= 1'b0;
            step_count <= '0;
            retries <= '0;
            run_mode <= 2'd0;
            search_next <= 1'b0;
            searched <= 1'b0;
            restart_seen <= 1'b0;
            recentre_seen <= 1'b0;
            bias_ready <= 1'b0;
            ring <= 1'b0;
            band <= 3'd4;
            preset <= 1'b1;
            pfd_rst <= 1'b1;
            ring_gate <= 1'b0;
            ring_counted <= 1'b0;
            range_request <= 1'b0;
            ratio_ready <= 1'b0;
            loss_event <= 1'b0;
            lock <= 1'b0;
            cal_fail <= 1'b0;
            false_lock_seen <= 1'b0;
            preset_missed <= 1'b0;
            drift_low <= 1'b0;
            drift_high <= 1'b0;
        end else begin
            restart_seen <= restart;
            recentre_seen <= recentre;
            timer <= timer + 14'd1;

            if (new_restart || current == IDLE) begin
                // restart: the bias wait first if it has not run, then the range check or the fixed band
                ring <= 1'b0;
                preset <= 1'b1;
                pfd_rst <= 1'b1;
                ring_gate <= 1'b0;
                lock <= 1'b0;
                cal_fail <= 1'b0;
                false_lock_seen <= 1'b0;
                preset_missed <= 1'b0;
                drift_low <= 1'b0;
                drift_high <= 1'b0;
                step_count <= '0;
                retries <= '0;
                search_next <= 1'b0;
                searched <= 1'b0;
                timer <= '0;
                phase <= 2'd0;
                run_mode <= mode;
                if (!bias_ready)
                    current <= BIAS;
                else if (mode[1]) begin
                    band <= band_fixed;
                    current <= SWITCH;
                end else begin
                    range_request <= !range_request;
                    current <= RANGE;
                end
            end else
                case (current)
                    BIAS:
                        if (timer == BIAS_CYCLES - 14'd1) begin
                            bias_ready <= 1'b1;
                            phase <= 2'd0;
                            run_mode <= mode;
                            if (mode[1]) begin
                                band <= band_fixed;
                                current <= SWITCH;
                            end else begin
                                range_request <= !range_request;
                                current <= RANGE;
                            end
                        end

                    // Count core cycles while the register clock window is open; a window still
                    // open when RANGE begins belongs to an earlier request. Before a ring count
                    // the line waits here at band 7 in DLL mode, so that a band-7 line shorter
                    // than half a period holds at most one edge when the ring closes. A line
                    // holding two, as the band-7 line does where it is longer than half a period,
                    // closes into a ring with three edges, which runs at three times its
                    // frequency for the first part of the count.
                    RANGE:
                        case (phase)
                            2'd0: begin
                                if (!run_mode[0] && !search_next)
                                    band <= 3'd7;
                                if (!range_gate)
                                    phase <= 2'd1;
                            end
                            2'd1:
                                if (range_gate) begin
                                    range_count <= 16'd1;
                                    phase <= 2'd2;
                                end
                            default:
                                if (range_gate) begin
                                    if (range_count != 16'hffff)
                                        range_count <= range_count + 16'd1;
                                end else if (range_count < floor_count || range_count > ceil_count) begin
                                    cal_fail <= 1'b1;
                                    current <= FAIL;
                                end else begin
                                    timer <= '0;
                                    phase <= 2'd0;
                                    search_next <= 1'b0;
                                    if (run_mode[0] || search_next) begin
                                        trial_bit <= 3'b100;
                                        result <= 3'd0;
                                        band <= 3'b100;
                                        votes <= '0;
                                        too_long <= 1'b0;
                                        searched <= 1'b1;
                                        current <= SEARCH;
                                    end else begin
                                        ring <= 1'b1;
                                        band <= 3'd4;
                                        ring_gate <= 1'b1;
                                        ring_counted <= 1'b0;
                                        phase <= 2'd1;
                                        current <= RING;
                                    end
                                end
                        endcase

                    // the count starts as the ring closes at band 4, and the one edge that started
                    // at band 7 moves it by less than a count
                    RING:
                        case (phase)
                            2'd1: begin
                                ring_counted <= ring_counted || ring_active;
                                if (timer == window_cycles - 14'd1) begin
                                    ring_gate <= 1'b0;
                                    timer <= '0;
                                    phase <= 2'd2;
                                end
                            end
                            // the detector is released with the band, since preset is already
                            // high and the pump steers into its dummy until RELEASE ends; this
                            // saves the core cycle of SWITCH on the way to the vctl release
                            default:
                                if (!ring_active && (ring_counted || timer >= 14'd4)) begin
                                    ratio_ready <= !ratio_ready;
                                    ring <= 1'b0;
                                    band <= preset_band;
                                    pfd_rst <= 1'b0;
                                    timer <= '0;
                                    current <= RELEASE;
                                end
                        endcase

                    // one trial a bit from the most significant, each with vctl at vmid
                    SEARCH:
                        if (timer == 14'd0)
                            pfd_rst <= 1'b0;
                        else if (timer < TRIAL_CYCLES - 14'd1) begin
                            if (timer >= TRIAL_CYCLES / 2) begin
                                votes <= votes + {3'd0, lead};
                                too_long <= too_long || rise2;
                            end
                        end else begin
                            timer <= '0;
                            votes <= '0;
                            too_long <= 1'b0;
                            pfd_rst <= 1'b1;
                            if (trial_bit == 3'b001) begin
                                band <= slower ? result | trial_bit : result;
                                current <= SWITCH;
                            end else begin
                                result <= slower ? result | trial_bit : result;
                                band <= (slower ? result | trial_bit : result) | (trial_bit >> 1);
                                trial_bit <= trial_bit >> 1;
                            end
                        end

                    // DLL mode at the new band with the detector held, then release; vctl follows
                    // one core cycle after the detector, because the pump steers into its dummy
                    // while preset is high
                    SWITCH: begin
                        ring <= 1'b0;
                        preset <= 1'b1;
                        pfd_rst <= 1'b0;
                        timer <= '0;
                        current <= RELEASE;
                    end

                    RELEASE:
                        if (timer == PRESET_HOLD - 14'd1) begin
                            preset <= 1'b0;
                            current <= TRACK;
                        end

                    TRACK:
                        if (qualified) begin
                            lock <= 1'b1;
                            step_count <= '0;
                            retries <= '0;
                            current <= LOCKED;
                        end else if (false_lock) begin
                            // A false lock restarts calibration as a band search, because the ring
                            // count that led here may have run on a ring with three edges. The
                            // range check runs first, as for every search. A fixed band is held.
                            false_lock_seen <= 1'b1;
                            if (!fixed && retries == RETRY_LIMIT) begin
                                cal_fail <= 1'b1;
                                preset <= 1'b1;
                                pfd_rst <= 1'b1;
                                current <= FAIL;
                            end else if (!fixed) begin
                                retries <= retries + 2'd1;
                                preset <= 1'b1;
                                pfd_rst <= 1'b1;
                                search_next <= 1'b1;
                                phase <= 2'd0;
                                range_request <= !range_request;
                                current <= RANGE;
                            end
                        end else if (stuck && !fixed) begin
                            // A stuck lock at an end band before any search restarts as a band
                            // search, since the range check has passed and a line too slow to
                            // carry the reference leaves the phase samplers no edge to show which
                            // side it is on.
                            if (at_end && !searched) begin
                                preset_missed <= 1'b1;
                                step_count <= '0;
                                preset <= 1'b1;
                                pfd_rst <= 1'b1;
                                search_next <= 1'b1;
                                phase <= 2'd0;
                                range_request <= !range_request;
                                current <= RANGE;
                            end else if (at_end || step_count == STEP_LIMIT) begin
                                cal_fail <= 1'b1;
                                preset <= 1'b1;
                                pfd_rst <= 1'b1;
                                current <= FAIL;
                            end else begin
                                band <= step_up ? band + 3'd1 : band - 3'd1;
                                step_count <= step_count + 3'd1;
                                preset <= 1'b1;
                                pfd_rst <= 1'b1;
                                current <= SWITCH;
                            end
                        end

                    // after lock vctl beyond the window is drift, and the band moves only on request
                    LOCKED: begin
                        drift_low <= vctl_low;
                        drift_high <= vctl_high;
                        if (lost) begin
                            lock <= 1'b0;
                            loss_event <= !loss_event;
                            drift_low <= 1'b0;
                            drift_high <= 1'b0;
                            current <= TRACK;
                        end else if (new_recentre && (vctl_high ? band != 3'd7 : vctl_low && band != 3'd0)) begin
                            lock <= 1'b0;
                            drift_low <= 1'b0;
                            drift_high <= 1'b0;
                            band <= vctl_high ? band + 3'd1 : band - 3'd1;
                            preset <= 1'b1;
                            pfd_rst <= 1'b1;
                            current <= SWITCH;
                        end
                    end

                    FAIL: begin
                        preset <= 1'b1;
                        pfd_rst <= 1'b1;
                        ring <= 1'b0;
                    end

                    default:
                        current <= IDLE;
                endcase
        end

endmodule
