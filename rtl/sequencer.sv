`timescale 1ps/1ps

// Start-up and acquisition sequence of the loop.
//
// From enable we let the bias settle, hold vctrl at vhold, run the band search and
// close the loop. Once outside has cleared and early has taken both values the LMS
// runs its fast cycles, then near-integer words learn G on the helper word before
// the requested one, and tracking raises lock. A CTRL write can stop the logic,
// start it, or restart the acquisition from hold (relock, or apply with auto_band)
// or from close (apply during acquisition without auto_band).

module sequencer (
    input  logic        clock,
    input  logic        reset,
    input  logic        early,
    input  logic        outside,

    // register writes
    input  logic        ctrl_write,
    input  logic        write_enable,
    input  logic        write_auto_band,
    input  logic        write_relock,
    input  logic        write_apply,
    input  logic        trim_enable,
    input  logic        band_force,
    input  logic [15:0] frac,
    input  logic [15:0] next_frac,

    // lock detection, band search and trim
    input  logic [11:0] inside_run,
    input  logic [11:0] outside_run,
    input  logic        lock,
    input  logic        loss,
    input  logic        trial_bit,
    input  logic        search_done,
    input  logic        retry_left,
    input  logic        trim_held,

    output logic [3:0]  state,
    output logic        idle,
    output logic        hold,
    output logic        use_helper,
    output logic        counting,
    output logic        tracking,
    output logic        counts_clear,
    output logic        lock_drop,
    output logic        search_restart,
    output logic        search_start,
    output logic        trial_begin,
    output logic        trial_end,
    output logic        retry,
    output logic        fast,
    output logic        helper,
    output logic        track,
    output logic        lms_restart,
    output logic        helper_begin,
    output logic        snapshot,
    output logic        rescale,
    output logic        trim_step,
    output logic        trim_counting,
    output logic        trim_restart,
    output logic        trim_clear
);

    `include "constants.svh"

    localparam logic [3:0] IDLE = 4'd0;
    localparam logic [3:0] BIAS = 4'd1;
    localparam logic [3:0] HOLD = 4'd2;
    localparam logic [3:0] SETTLE = 4'd3;
    localparam logic [3:0] COUNT = 4'd4;
    localparam logic [3:0] CLOSE = 4'd5;
    localparam logic [3:0] FAST = 4'd6;
    localparam logic [3:0] HELPER = 4'd7;
    localparam logic [3:0] TRACK = 4'd8;

    logic [9:0] count;
    logic [1:0] seen;            // {early seen, late seen} since outside last rose

    function automatic logic near_integer(input logic [15:0] word);
        return (word != 16'd0 && word < 16'(LMS_NEAR_INTEGER)) || word > 16'(65536 - LMS_NEAR_INTEGER);
    endfunction

    assign idle = state == IDLE;
    assign fast = state == FAST;
    assign helper = state == HELPER;
    assign track = state == TRACK;
    assign counting = state == CLOSE || state == TRACK;
    assign tracking = track;

    // Normal sequence
    logic [9:0] counted;
    logic [3:0] next_state;
    logic [1:0] next_seen;
    logic       next_use_helper;
    logic       enter;
    logic       close_enter;
    logic       reclose;
    logic       restart;
    logic       switching;

    assign counted = count + {9'd0, count != 10'h3ff};
    assign switching = track && near_integer(frac) && !lock;

    always_comb begin
        next_state = state;
        next_seen = seen;
        next_use_helper = use_helper;
        close_enter = 1'b0;
        search_start = 1'b0;
        trial_begin = 1'b0;
        trial_end = 1'b0;
        retry = 1'b0;
        helper_begin = 1'b0;
        snapshot = 1'b0;
        rescale = 1'b0;
        trim_step = 1'b0;
        trim_counting = 1'b0;
        trim_clear = 1'b0;
        counts_clear = 1'b0;

        case (state)
            BIAS:
                if (counted >= 10'(SEQUENCER_BIAS_CYCLES))
                    next_state = HOLD;
            HOLD:
                if (counted >= 10'(SEQUENCER_HOLD_CYCLES)) begin
                    if (!band_force && !search_done) begin
                        search_start = 1'b1;
                        next_state = SETTLE;
                    end else begin
                        close_enter = 1'b1;
                    end
                end
            SETTLE:
                if (counted >= 10'(SEQUENCER_TRIAL_SETTLE_CYCLES)) begin
                    trial_begin = 1'b1;
                    next_state = COUNT;
                end
            COUNT:
                if (counted >= 10'(SEQUENCER_TRIAL_CYCLES)) begin
                    trial_end = 1'b1;
                    if (trial_bit)
                        next_state = SETTLE;
                    else
                        close_enter = 1'b1;
                end
            CLOSE: begin
                next_seen = outside ? 2'b00 : seen | {early, !early};
                if (inside_run >= 12'(LMS_CLEAR_CYCLES)) begin
                    trim_step = trim_enable;
                    if (next_seen == 2'b11 || frac == 16'd0)
                        next_state = FAST;
                end else if (outside_run >= 12'(SEQUENCER_RETRY_CYCLES) && retry_left && !band_force) begin
                    retry = 1'b1;
                    next_state = HOLD;
                end
            end
            FAST, HELPER, TRACK: begin
                snapshot = helper && counted == 10'(LMS_HELPER_CYCLES - LMS_RESCALE_LEAD);
                trim_step = trim_enable && !trim_held && !switching;
                trim_counting = track;
                if (fast && counted >= 10'(LMS_FAST_CYCLES)) begin
                    helper_begin = near_integer(frac);
                    next_state = near_integer(frac) ? HELPER : TRACK;
                    counts_clear = 1'b1;
                end else if (helper && counted >= 10'(LMS_HELPER_CYCLES)) begin
                    rescale = 1'b1;
                    next_use_helper = 1'b0;
                    next_state = TRACK;
                    counts_clear = 1'b1;
                    trim_clear = 1'b1;
                end
            end
            default: ;
        endcase

        if (close_enter) begin
            next_state = CLOSE;
            counts_clear = 1'b1;
            next_seen = 2'b00;
            next_use_helper = near_integer(frac);
        end

        // CTRL writes override the sequence
        restart = 1'b0;
        reclose = 1'b0;
        lock_drop = 1'b0;
        search_restart = 1'b0;
        if (ctrl_write) begin
            if (write_apply)
                next_use_helper = 1'b0;
            if (!write_enable) begin
                next_state = IDLE;
                lock_drop = 1'b1;
            end else if (idle) begin
                next_state = BIAS;
                restart = 1'b1;
                search_restart = 1'b1;
            end else if ((write_apply && write_auto_band) || write_relock) begin
                next_state = HOLD;
                restart = 1'b1;
                search_restart = 1'b1;
            end else if (write_apply && (state == CLOSE || fast || helper)) begin
                restart = 1'b1;
                reclose = 1'b1;
            end
        end

        if (restart) begin
            lock_drop = 1'b1;
            counts_clear = 1'b1;
            next_seen = 2'b00;
            next_use_helper = 1'b0;
        end
        if (reclose) begin
            next_state = CLOSE;
            next_use_helper = near_integer(next_frac);
        end
    end

    assign enter = next_state != state || close_enter || restart;
    assign lms_restart = restart;
    assign trim_restart = restart || loss;

    always_ff @(posedge clock or posedge reset) begin
        if (reset) begin
            state      <= IDLE;
            count      <= '0;
            seen       <= 2'b00;
            use_helper <= 1'b0;
            hold       <= 1'b1;
        end else begin
            state      <= next_state;
            count      <= enter ? 10'd0 : counted;
            seen       <= next_seen;
            use_helper <= next_use_helper;
            hold       <= next_state <= COUNT;
        end
    end

endmodule
