`timescale 1ps/1ps

// Register block on the logic clock.
//
// FREQ_INT and FREQ_FRAC are shadows that CTRL.apply copies to the applied word in
// one edge, clamped to the channel range, and word_glide takes it from there. DTC_GAIN and TRIM are presets written
// straight into the LMS and the trim, and read back their learned values. The
// sticky STATUS flags clear when a 1 is written to them.

module regs #(
    parameter bit START_LOCKED = 1'b0,
    parameter int START_NINT = 29,
    parameter int START_FRAC = 0
) (
    input  logic        clock,
    input  logic        reset,
    input  logic        write,
    input  logic [2:0]  address,
    input  logic [15:0] write_data,
    output logic [15:0] read_data,

    // status
    input  logic        lock,
    input  logic        loss_event,
    input  logic        clip_event,
    input  logic        clip,
    input  logic        search_done,
    input  logic [1:0]  band,
    input  logic [3:0]  state,
    input  logic [10:0] gain_codes,
    input  logic [4:0]  bleed_code,
    output logic        loss,
    output logic        cal_fail,

    // control
    output logic        ctrl_write,
    output logic        write_enable,
    output logic        write_auto_band,
    output logic        write_relock,
    output logic        write_apply,
    output logic        lms_enable,
    output logic        trim_enable,
    output logic        nint,           // Nint = 29 + nint
    output logic [15:0] frac,
    output logic        next_nint,
    output logic [15:0] next_frac,
    output logic [2:0]  icp,
    output logic [1:0]  band_override,
    output logic        band_force,
    output logic [3:0]  step_log2,
    output logic [7:0]  lock_count,
    output logic        gain_write,
    output logic [10:0] gain_preset,
    output logic        trim_write,
    output logic [4:0]  trim_preset
);

    `include "constants.svh"

    localparam logic [2:0] CTRL = 3'd0;
    localparam logic [2:0] FREQ_INT = 3'd1;
    localparam logic [2:0] FREQ_FRAC = 3'd2;
    localparam logic [2:0] BAND = 3'd3;
    localparam logic [2:0] DTC_GAIN = 3'd4;
    localparam logic [2:0] LMS = 3'd5;
    localparam logic [2:0] TRIM = 3'd6;
    localparam logic [2:0] STATUS = 3'd7;

    logic       enable;
    logic       auto_band;
    logic [5:0] shadow_nint;
    logic [15:0] shadow_frac;
    logic       word_clamped;
    logic       band_clamped;
    logic       cal_fail_sticky;

    assign ctrl_write = write && address == CTRL;
    assign write_enable = write_data[0];
    assign write_auto_band = write_data[1];
    assign write_relock = write_data[4];
    assign write_apply = write_data[5];
    assign gain_write = write && address == DTC_GAIN;
    assign gain_preset = write_data[10:0];
    assign trim_write = write && address == TRIM;
    assign trim_preset = write_data[4:0];
    assign cal_fail = cal_fail_sticky || clip;

    // Channel range clamp
    logic        below;
    logic        above;
    logic        applying;

    assign below = shadow_nint < 6'(WORD_NINT_LOW);
    assign above = shadow_nint > 6'(WORD_NINT_HIGH)
                   || (shadow_nint == 6'(WORD_NINT_HIGH) && shadow_frac > 16'(WORD_FRAC_HIGH));
    assign applying = ctrl_write && write_apply;

    always_comb begin
        next_nint = nint;
        next_frac = frac;
        if (applying) begin
            if (below) begin
                next_nint = 1'b0;
                next_frac = 16'd0;
            end else if (above) begin
                next_nint = 1'(WORD_NINT_HIGH - WORD_NINT_LOW);
                next_frac = 16'(WORD_FRAC_HIGH);
            end else begin
                next_nint = shadow_nint != 6'(WORD_NINT_LOW);
                next_frac = shadow_frac;
            end
        end
    end

    always_ff @(posedge clock or posedge reset) begin
        if (reset) begin
            enable          <= START_LOCKED;
            auto_band       <= 1'b1;
            lms_enable      <= 1'b1;
            trim_enable     <= 1'b1;
            shadow_nint     <= 6'(START_NINT);
            shadow_frac     <= 16'(START_FRAC);
            nint            <= START_NINT != WORD_NINT_LOW;
            frac            <= 16'(START_FRAC);
            icp             <= 3'(REGISTERS_ICP_RESET);
            band_override   <= '0;
            band_force      <= 1'b0;
            step_log2       <= 4'(LMS_STEP_LOG2);
            lock_count      <= 8'(LOCK_INSIDE_CYCLES);
            loss            <= 1'b0;
            cal_fail_sticky <= 1'b0;
            word_clamped    <= 1'b0;
            band_clamped    <= 1'b0;
        end else begin
            nint <= next_nint;
            frac <= next_frac;
            if (applying && (below || above))
                word_clamped <= 1'b1;
            if (loss_event)
                loss <= 1'b1;
            if (clip_event)
                cal_fail_sticky <= 1'b1;

            if (write) begin
                case (address)
                    CTRL: begin
                        enable      <= write_data[0];
                        auto_band   <= write_data[1];
                        lms_enable  <= write_data[2];
                        trim_enable <= write_data[3];
                    end
                    FREQ_INT: begin
                        shadow_nint <= write_data[5:0];
                        icp         <= write_data[10:8];
                    end
                    FREQ_FRAC: shadow_frac <= write_data;
                    BAND: begin
                        band_override <= (write_data[2:0] > 3'd3) ? 2'd3 : write_data[1:0];
                        band_force    <= write_data[8];
                        if (write_data[2:0] > 3'd3)
                            band_clamped <= 1'b1;
                    end
                    LMS: begin
                        step_log2  <= write_data[3:0];
                        lock_count <= write_data[15:8];
                    end
                    STATUS: begin
                        if (write_data[1])
                            loss <= 1'b0;
                        if (write_data[2])
                            cal_fail_sticky <= 1'b0;
                        if (write_data[6])
                            word_clamped <= 1'b0;
                        if (write_data[7])
                            band_clamped <= 1'b0;
                    end
                    default: ;
                endcase
            end
        end
    end

    // Read
    always_comb begin
        case (address)
            CTRL:      read_data = {12'd0, trim_enable, lms_enable, auto_band, enable};
            FREQ_INT:  read_data = {5'd0, icp, 2'd0, shadow_nint};
            FREQ_FRAC: read_data = shadow_frac;
            BAND:      read_data = {7'd0, band_force, 6'd0, band_override};
            DTC_GAIN:  read_data = {5'd0, gain_codes};
            LMS:       read_data = {lock_count, 4'd0, step_log2};
            TRIM:      read_data = {11'd0, bleed_code};
            default:   read_data = {4'd0, state, band_clamped, word_clamped, band, search_done, cal_fail, loss, lock};
        endcase
    end

endmodule
