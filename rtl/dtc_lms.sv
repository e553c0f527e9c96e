`timescale 1ps/1ps

// Sign-LMS on the DTC gain G, with its gear shift and the helper word's rescale.
//
// While tracking, G moves by the step each time early toggles, with the sign turned
// over when the launched content wraps. On the helper word it moves on every cycle
// whose launched content lies in the lowest or highest quarter. After the fast
// cycles the step halves every gear_length cycles down to the register's, waiting
// at LMS_HOLD_STEP_LOG2 in tracking until the offset trim holds. At the end of the
// helper stage G is scaled by the ratio of the two N, formed by a sequential
// divider and a shift-and-add multiply while the stage runs.

module dtc_lms #(
    parameter bit START_LOCKED = 1'b0,
    parameter int START_GAIN = 0,
    parameter int START_LAUNCHED = 0
) (
    input  logic        clock,
    input  logic        reset,
    input  logic        early,
    input  logic [15:0] launched,       // content of the code that early judged
    input  logic        fast,
    input  logic        helper,
    input  logic        track,
    input  logic        enable,         // LMS enabled and the word is not an integer
    input  logic        trim_settled,   // trim disabled or held
    input  logic [3:0]  slow_log2,
    input  logic        restart,        // fast step, gear from its start
    input  logic        helper_begin,   // helper step and gear, start the divider
    input  logic        snapshot,       // sample G for the rescale multiply
    input  logic        rescale,        // end of the helper stage
    input  logic [15:0] helper_word,
    input  logic [15:0] frac,
    input  logic        nint,           // Nint = 29 + nint
    input  logic        preset,
    input  logic [10:0] preset_gain,
    output logic [10:0] gain_codes
);

    `include "constants.svh"

    localparam int GAIN_WIDTH = LMS_GAIN_BITS + LMS_GAIN_FRACTION_BITS;
    localparam logic [GAIN_WIDTH-1:0] GAIN_LIMIT = GAIN_WIDTH'(((1 << LMS_GAIN_BITS) - 1) << LMS_GAIN_FRACTION_BITS);
    localparam int DIVIDEND_BITS = 13 + LMS_RESCALE_BITS;
    localparam int DIVISOR_BITS = 22;
    localparam int RATIO_BITS = 18;
    localparam int PRODUCT_BITS = GAIN_WIDTH + RATIO_BITS;

    logic [GAIN_WIDTH-1:0] gain;
    logic [3:0]            step_log2;
    logic [10:0]           gear_count;
    logic [10:0]           gear_length;
    logic                  last_early;
    logic [15:0]           last_launched;
    logic                  waiting;

    assign waiting = track && !trim_settled && step_log2 <= 4'(LMS_HOLD_STEP_LOG2);

    assign gain_codes = 11'((gain + GAIN_WIDTH'(1 << (LMS_GAIN_FRACTION_BITS - 1))) >> LMS_GAIN_FRACTION_BITS);

    // Move direction: +1, -1 or 0
    logic up;
    logic down;
    logic lowest;
    logic highest;
    logic wrapped;

    assign lowest = launched < 16'h4000;
    assign highest = launched >= 16'hc000;
    assign wrapped = launched < last_launched;

    always_comb begin
        up = 1'b0;
        down = 1'b0;
        if (enable && helper) begin
            up   = (lowest && !early) || (highest && early);
            down = (lowest && early) || (highest && !early);
        end else if (enable && (fast || track)) begin
            up   = (early && !last_early && !wrapped) || (!early && last_early && wrapped);
            down = (early && !last_early && wrapped) || (!early && last_early && !wrapped);
        end
    end

    // Step and clip to 0..GAIN_LIMIT
    logic [GAIN_WIDTH:0] raised;
    logic [GAIN_WIDTH:0] step_value;
    logic [GAIN_WIDTH-1:0] moved;

    assign step_value = (GAIN_WIDTH + 1)'(1) << step_log2;
    assign raised = {1'b0, gain} + step_value;

    logic [GAIN_WIDTH-1:0] higher;
    logic [GAIN_WIDTH-1:0] lower;

    assign higher = (raised > {1'b0, GAIN_LIMIT}) ? GAIN_LIMIT : raised[GAIN_WIDTH-1:0];
    assign lower = ({1'b0, gain} < step_value) ? '0 : gain - step_value[GAIN_WIDTH-1:0];
    assign moved = up ? higher : down ? lower : gain;

    // Divider: |helper - frac| / (Nint * 65536 + frac) to LMS_RESCALE_BITS fractional bits,
    // rounded, one quotient bit a cycle from the top of the dividend
    logic [DIVIDEND_BITS-1:0] dividend;
    logic [DIVISOR_BITS-1:0]  divisor;
    logic [DIVISOR_BITS-1:0]  remainder;
    logic [RATIO_BITS-2:0]    quotient;
    logic [5:0]               divide_count;
    logic                     negative;
    logic [DIVISOR_BITS-1:0]  shifted;
    logic [15:0]              difference;
    logic [DIVISOR_BITS-1:0]  new_divisor;

    assign difference = (helper_word >= frac) ? helper_word - frac : frac - helper_word;
    assign new_divisor = {6'd29 + {5'd0, nint}, frac};
    assign shifted = {remainder[DIVISOR_BITS-2:0], dividend[DIVIDEND_BITS-1]};

    // Multiplier: the G sample times the signed ratio, one bit of the sample a cycle
    logic signed [RATIO_BITS-1:0]   ratio;
    logic [GAIN_WIDTH-1:0]          multiplicand;
    logic signed [PRODUCT_BITS-1:0] addend;
    logic signed [PRODUCT_BITS-1:0] product;
    logic signed [PRODUCT_BITS-1:0] correction;
    logic signed [GAIN_WIDTH+1:0]   rescaled;
    logic signed [PRODUCT_BITS-1:0] rounding;

    assign rounding = PRODUCT_BITS'(1) <<< (LMS_RESCALE_BITS - 1);

    assign ratio = negative ? -$signed({1'b0, quotient}) : $signed({1'b0, quotient});
    assign correction = (product + rounding) >>> LMS_RESCALE_BITS;
    assign rescaled = $signed({2'b00, moved}) + $signed((GAIN_WIDTH + 2)'(correction));

    // Next G
    logic [GAIN_WIDTH-1:0] next_gain;

    logic [GAIN_WIDTH-1:0] clipped;

    assign clipped = (rescaled < 0) ? '0 :
                     (rescaled > $signed({2'b00, GAIN_LIMIT})) ? GAIN_LIMIT : rescaled[GAIN_WIDTH-1:0];
    assign next_gain = preset ? {preset_gain, LMS_GAIN_FRACTION_BITS'(0)} : rescale ? clipped : moved;

    always_ff @(posedge clock or posedge reset) begin
        if (reset) begin
            gain          <= GAIN_WIDTH'((START_LOCKED ? START_GAIN : LMS_GAIN_RESET) << LMS_GAIN_FRACTION_BITS);
            step_log2     <= 4'(START_LOCKED ? LMS_STEP_LOG2 : LMS_FAST_STEP_LOG2);
            gear_count    <= '0;
            gear_length   <= 11'(LMS_GEAR_CYCLES);
            last_early    <= 1'b0;
            last_launched <= 16'(START_LAUNCHED);
        end else begin
            gain          <= next_gain;
            last_early    <= early;
            last_launched <= launched;

            if (restart) begin
                step_log2   <= 4'(LMS_FAST_STEP_LOG2);
                gear_count  <= '0;
                gear_length <= 11'(LMS_GEAR_CYCLES);
            end else if (helper_begin) begin
                step_log2   <= 4'(LMS_HELPER_STEP_LOG2);
                gear_count  <= '0;
                gear_length <= 11'(LMS_HELPER_GEAR_CYCLES);
            end else if ((helper || track) && step_log2 > slow_log2 && !waiting) begin
                if (gear_count + 11'd1 >= gear_length) begin
                    step_log2  <= step_log2 - 4'd1;
                    gear_count <= '0;
                    if (helper)
                        gear_length <= gear_length << 1;
                end else begin
                    gear_count <= gear_count + 11'd1;
                end
            end
        end
    end

    // Divider and multiplier
    always_ff @(posedge clock or posedge reset) begin
        if (reset) begin
            dividend     <= '0;
            divisor      <= '0;
            remainder    <= '0;
            quotient     <= '0;
            divide_count <= '0;
            negative     <= 1'b0;
            multiplicand <= '0;
            addend       <= '0;
            product      <= '0;
        end else begin
            if (helper_begin) begin
                dividend     <= (DIVIDEND_BITS'(difference) << LMS_RESCALE_BITS) + DIVIDEND_BITS'(new_divisor >> 1);
                divisor      <= new_divisor;
                remainder    <= '0;
                quotient     <= '0;
                divide_count <= 6'(DIVIDEND_BITS);
                negative     <= helper_word < frac;
            end else if (divide_count != 6'd0) begin
                dividend     <= dividend << 1;
                divide_count <= divide_count - 6'd1;
                if (shifted >= divisor) begin
                    remainder <= shifted - divisor;
                    quotient  <= {quotient[RATIO_BITS-3:0], 1'b1};
                end else begin
                    remainder <= shifted;
                    quotient  <= {quotient[RATIO_BITS-3:0], 1'b0};
                end
            end

            if (snapshot) begin
                multiplicand <= gain;
                addend       <= PRODUCT_BITS'(ratio);
                product      <= '0;
            end else begin
                multiplicand <= multiplicand >> 1;
                addend       <= addend <<< 1;
                if (multiplicand[0])
                    product <= product + addend;
            end
        end
    end

endmodule
