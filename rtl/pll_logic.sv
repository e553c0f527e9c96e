`timescale 1ps/1ps

// Loop logic of the PLL: accumulator, sequencer, band search, LMS, offset trim, lock
// detection and registers, on the inverted buffered reference.

module pll_logic #(
    // Start in lock: track on this channel and band, with G, the content, the bleed and
    // the trim's hold as given, lock high and the LMS on its slow step. Only the
    // co-simulation wrapper sets these. We preset through reset values rather than the
    // register port because no register reaches the sequencer, the lock counts or the
    // LMS gear, and a bench cannot spend the thousands of cycles that acquisition takes.
    // With START_LOCKED at 0 every reset value is the chip's own.
    parameter bit START_LOCKED = 1'b0,
    parameter int START_NINT = 29,
    parameter int START_FRAC = 0,
    parameter int START_BAND = 0,
    parameter int START_GAIN = 0,
    parameter int START_CONTENT = 0,
    parameter int START_BLEED = 0,        // two's complement, positive sources
    parameter bit START_TRIM_HELD = 1'b0
) (
    input  logic        clock,            // inverted buffered reference
    input  logic        reset,            // asynchronous, active high

    input  logic        reg_write,
    input  logic [2:0]  reg_address,
    input  logic [15:0] reg_write_data,
    output logic [15:0] reg_read_data,

    input  logic        early,
    input  logic        outside,
    input  logic        fdiv,

    output logic [1:0]  p,                // N = 28 + 2*p[1] + p[0]
    output logic [9:0]  code,
    output logic [1:0]  band,
    output logic        hold,
    output logic [2:0]  icp,
    output logic [4:0]  bleed,            // s4 = 1 sinks, s3..s0 magnitude
    output logic        lock,
    output logic        loss,
    output logic        cal_fail,
    output logic        search_done
);

    `include "constants.svh"

    // Resets
    logic core_reset;
    logic fdiv_reset;

    reset_sync core_synchronizer (
        .clock     (clock),
        .reset_in  (reset),
        .reset_out (core_reset)
    );

    reset_sync fdiv_synchronizer (
        .clock     (fdiv),
        .reset_in  (reset),
        .reset_out (fdiv_reset)
    );

    // Registers
    logic        ctrl_write;
    logic        write_enable;
    logic        write_auto_band;
    logic        write_relock;
    logic        write_apply;
    logic        lms_enable;
    logic        trim_enable;
    logic        nint;
    logic [15:0] frac;
    logic        next_nint;
    logic [15:0] next_frac;
    logic [1:0]  band_override;
    logic        band_force;
    logic [3:0]  step_log2;
    logic [7:0]  lock_count;
    logic        gain_write;
    logic [10:0] gain_preset;
    logic        trim_write;
    logic [4:0]  trim_preset;
    logic        loss_event;
    logic        clip_event;
    logic        clip;
    logic [3:0]  state;
    logic [10:0] gain_codes;

    regs #(
        .START_LOCKED (START_LOCKED),
        .START_NINT   (START_NINT),
        .START_FRAC   (START_FRAC)
    ) registers (
        .clock           (clock),
        .reset           (core_reset),
        .write           (reg_write),
        .address         (reg_address),
        .write_data      (reg_write_data),
        .read_data       (reg_read_data),
        .lock            (lock),
        .loss_event      (loss_event),
        .clip_event      (clip_event),
        .clip            (clip),
        .search_done     (search_done),
        .band            (band),
        .state           (state),
        .gain_codes      (gain_codes),
        .bleed_code      (bleed),
        .loss            (loss),
        .cal_fail        (cal_fail),
        .ctrl_write      (ctrl_write),
        .write_enable    (write_enable),
        .write_auto_band (write_auto_band),
        .write_relock    (write_relock),
        .write_apply     (write_apply),
        .lms_enable      (lms_enable),
        .trim_enable     (trim_enable),
        .nint            (nint),
        .frac            (frac),
        .next_nint       (next_nint),
        .next_frac       (next_frac),
        .icp             (icp),
        .band_override   (band_override),
        .band_force      (band_force),
        .step_log2       (step_log2),
        .lock_count      (lock_count),
        .gain_write      (gain_write),
        .gain_preset     (gain_preset),
        .trim_write      (trim_write),
        .trim_preset     (trim_preset)
    );

    // Sequencer
    logic [11:0] inside_run;
    logic [11:0] outside_run;
    logic        trial_bit;
    logic        retry_left;
    logic        trim_held;
    logic        idle;
    logic        use_helper;
    logic        counting;
    logic        tracking;
    logic        counts_clear;
    logic        lock_drop;
    logic        search_restart;
    logic        search_start;
    logic        trial_begin;
    logic        trial_end;
    logic        retry;
    logic        fast;
    logic        helper;
    logic        track;
    logic        lms_restart;
    logic        helper_begin;
    logic        snapshot;
    logic        rescale;
    logic        trim_step;
    logic        trim_counting;
    logic        trim_restart;
    logic        trim_clear;

    sequencer #(
        .START_LOCKED (START_LOCKED)
    ) control (
        .clock           (clock),
        .reset           (core_reset),
        .early           (early),
        .outside         (outside),
        .ctrl_write      (ctrl_write),
        .write_enable    (write_enable),
        .write_auto_band (write_auto_band),
        .write_relock    (write_relock),
        .write_apply     (write_apply),
        .trim_enable     (trim_enable),
        .band_force      (band_force),
        .frac            (frac),
        .next_frac       (next_frac),
        .inside_run      (inside_run),
        .outside_run     (outside_run),
        .lock            (lock),
        .loss            (loss_event),
        .trial_bit       (trial_bit),
        .search_done     (search_done),
        .retry_left      (retry_left),
        .trim_held       (trim_held),
        .state           (state),
        .idle            (idle),
        .hold            (hold),
        .use_helper      (use_helper),
        .counting        (counting),
        .tracking        (tracking),
        .counts_clear    (counts_clear),
        .lock_drop       (lock_drop),
        .search_restart  (search_restart),
        .search_start    (search_start),
        .trial_begin     (trial_begin),
        .trial_end       (trial_end),
        .retry           (retry),
        .fast            (fast),
        .helper          (helper),
        .track           (track),
        .lms_restart     (lms_restart),
        .helper_begin    (helper_begin),
        .snapshot        (snapshot),
        .rescale         (rescale),
        .trim_step       (trim_step),
        .trim_counting   (trim_counting),
        .trim_restart    (trim_restart),
        .trim_clear      (trim_clear)
    );

    lock_detect #(
        .START_LOCKED (START_LOCKED)
    ) window (
        .clock       (clock),
        .reset       (core_reset),
        .outside     (outside),
        .counting    (counting),
        .tracking    (tracking),
        .clear       (counts_clear),
        .drop        (lock_drop),
        .lock_count  (lock_count),
        .inside_run  (inside_run),
        .outside_run (outside_run),
        .lock        (lock),
        .loss        (loss_event)
    );

    // Band search on the divider count
    logic [COUNTER_BITS-1:0] divider_count;
    logic [1:0]              search_band;

    freq_counter #(
        .BITS (COUNTER_BITS)
    ) counter (
        .clock      (clock),
        .reset      (core_reset),
        .fdiv       (fdiv),
        .fdiv_reset (fdiv_reset),
        .count      (divider_count)
    );

    band_search #(
        .COUNT_BITS   (COUNTER_BITS),
        .START_LOCKED (START_LOCKED),
        .START_BAND   (START_BAND)
    ) search (
        .clock       (clock),
        .reset       (core_reset),
        .restart     (search_restart),
        .start       (search_start),
        .trial_begin (trial_begin),
        .trial_end   (trial_end),
        .retry       (retry),
        .early       (early),
        .count       (divider_count),
        .band        (search_band),
        .trial_bit   (trial_bit),
        .search_done (search_done),
        .retry_left  (retry_left)
    );

    assign band = band_force ? band_override : search_band;

    // Running word, gliding to an applied one in track
    logic        run_nint;
    logic [15:0] run_frac;

    word_glide glide (
        .clock     (clock),
        .reset     (core_reset),
        .start     (ctrl_write && write_apply && write_enable && !write_auto_band && !write_relock && track),
        .cancel    (ctrl_write && (write_apply || write_relock)),
        .track     (track),
        .nint      (nint),
        .frac      (frac),
        .next_nint (next_nint),
        .next_frac (next_frac),
        .run_nint  (run_nint),
        .run_frac  (run_frac)
    );

    // Accumulator; while idle it is held at content 0
    logic [15:0] helper_word;
    logic [15:0] word;
    logic [15:0] launched;

    assign helper_word = frac[15] ? 16'(LMS_HELPER_HIGH) : 16'(LMS_HELPER_LOW);
    assign word = idle ? 16'd0 : use_helper ? helper_word : run_frac;
    assign clip_event = clip && !idle;

    localparam int RESET_GAIN = START_LOCKED ? START_GAIN : LMS_GAIN_RESET;

    accumulator #(
        .MODULUS_LEAD  (1),
        .START_CONTENT (START_CONTENT),
        .START_FRAC    (START_FRAC),
        .START_GAIN    (RESET_GAIN),
        .START_NINT    (START_NINT)
    ) modulator (
        .clock   (clock),
        .reset   (core_reset),
        .load    (idle),
        .nint    (run_nint),
        .frac    (word),
        .gain    (gain_codes),
        .preset  (16'd0),
        .p       (p),
        .code    (code),
        .clip    (clip),
        .content (launched)
    );

    // Calibration loops
    // Content launched on the edge before the preset one
    localparam int START_LAUNCHED = (START_CONTENT + 65536 - START_FRAC) % 65536;

    dtc_lms #(
        .START_LOCKED   (START_LOCKED),
        .START_GAIN     (START_GAIN),
        .START_LAUNCHED (START_LAUNCHED)
    ) gain_loop (
        .clock        (clock),
        .reset        (core_reset),
        .early        (early),
        .launched     (launched),
        .fast         (fast),
        .helper       (helper),
        .track        (track),
        .enable       (lms_enable && frac != 16'd0),
        .trim_settled (!trim_enable || trim_held),
        .slow_log2    (step_log2),
        .restart      (lms_restart),
        .helper_begin (helper_begin),
        .snapshot     (snapshot),
        .rescale      (rescale),
        .helper_word  (helper_word),
        .frac         (frac),
        .nint         (nint),
        .preset       (gain_write),
        .preset_gain  (gain_preset),
        .gain_codes   (gain_codes)
    );

    offset_trim #(
        .START_BLEED (START_BLEED),
        .START_HELD  (START_TRIM_HELD)
    ) trim (
        .clock       (clock),
        .reset       (core_reset),
        .step        (trim_step),
        .counting    (trim_counting),
        .early       (early),
        .restart     (trim_restart),
        .clear       (trim_clear),
        .preset      (trim_write),
        .preset_code (trim_preset),
        .held        (trim_held),
        .bleed_code  (bleed),
        .bleed       ()
    );

endmodule
