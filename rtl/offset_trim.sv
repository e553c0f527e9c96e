`timescale 1ps/1ps

// Sign loop on the early/late balance that drives the pump's bleed DAC.
//
// Over each window we count early bits and step the bleed by one code towards
// balance when early and late differ by more than the margin. While tracking, the
// window doubles after each reversal and each window without a step, and the trim
// holds after TRIM_REVERSALS reversals (on the better balanced of its last two
// codes) or after a longest window without a step, until restart.

module offset_trim (
    input  logic       clock,
    input  logic       reset,
    input  logic       step,          // this edge counts towards the window
    input  logic       counting,      // tracking: windows grow and the trim may hold
    input  logic       early,
    input  logic       restart,
    input  logic       clear,         // empty the current window
    input  logic       preset,
    input  logic [4:0] preset_code,   // s4 = 1 sinks, s3..s0 magnitude
    output logic       held,
    output logic [4:0] bleed_code,
    output logic [4:0] bleed          // two's complement, positive sources
);

    `include "constants.svh"

    localparam int FIRST_LOG2 = $clog2(TRIM_WINDOW);
    localparam int LONGEST_LOG2 = $clog2(TRIM_WINDOW_MAX);

    logic [3:0] window_log2;
    logic [8:0] window_count;
    logic [8:0] early_count;
    logic [1:0] direction;        // 01 up, 11 down, 00 none
    logic [2:0] reversals;
    logic       last_valid;
    logic [4:0] last_bleed;
    logic [7:0] last_balance;

    // Window arithmetic
    logic [8:0]  window;
    logic [8:0]  half;
    logic [8:0]  margin;
    logic [8:0]  next_count;
    logic [8:0]  next_early;
    logic        window_done;
    logic [8:0]  imbalance;
    logic [7:0]  balance;
    logic [1:0]  new_direction;
    logic        reversal;
    logic        last_reversal;
    logic [3:0]  longer_log2;

    assign window = 9'd1 << window_log2;
    assign half = window >> 1;
    assign margin = 9'((TRIM_MARGIN * 32'(window)) >> FIRST_LOG2);
    assign next_count = window_count + 9'd1;
    assign next_early = early_count + {8'd0, early};
    assign window_done = next_count >= window;
    assign imbalance = (next_early > half) ? next_early - half : half - next_early;
    assign balance = 8'(imbalance << (LONGEST_LOG2 - window_log2));
    assign new_direction = (next_early > half + margin) ? 2'b11 :
                           (next_early + margin < half) ? 2'b01 : 2'b00;
    assign reversal = counting && direction != 2'b00 && new_direction != 2'b00 && new_direction != direction;
    assign last_reversal = reversal && reversals + 3'd1 >= 3'(TRIM_REVERSALS);
    assign longer_log2 = (window_log2 < 4'(LONGEST_LOG2)) ? window_log2 + 4'd1 : window_log2;

    // Bleed step, clipped at the DAC's range
    logic [4:0] stepped;

    always_comb begin
        stepped = bleed;
        if (new_direction == 2'b01 && $signed(bleed) < $signed(5'(TRIM_BLEED_MAX)))
            stepped = bleed + 5'd1;
        else if (new_direction == 2'b11 && $signed(bleed) > -$signed(5'(TRIM_BLEED_MAX)))
            stepped = bleed - 5'd1;
    end

    // Next bleed
    logic [4:0] next_bleed;
    logic [4:0] preset_bleed;

    assign preset_bleed = preset_code[4] ? 5'd0 - {1'b0, preset_code[3:0]} : {1'b0, preset_code[3:0]};

    always_comb begin
        next_bleed = bleed;
        if (step && window_done && new_direction != 2'b00) begin
            if (!last_reversal)
                next_bleed = stepped;
            else if (last_valid && last_balance < balance)
                next_bleed = last_bleed;
        end
        if (preset)
            next_bleed = preset_bleed;
    end

    always_ff @(posedge clock or posedge reset) begin
        if (reset) begin
            window_log2  <= 4'(FIRST_LOG2);
            window_count <= '0;
            early_count  <= '0;
            direction    <= 2'b00;
            reversals    <= '0;
            last_valid   <= 1'b0;
            last_bleed   <= '0;
            last_balance <= '0;
            held         <= 1'b0;
            bleed        <= '0;
            bleed_code   <= '0;
        end else begin
            bleed      <= next_bleed;
            bleed_code <= next_bleed[4] ? {1'b1, 4'(5'd0 - next_bleed)} : next_bleed;

            if (restart) begin
                window_log2  <= 4'(FIRST_LOG2);
                window_count <= '0;
                early_count  <= '0;
                direction    <= 2'b00;
                reversals    <= '0;
                last_valid   <= 1'b0;
                held         <= 1'b0;
            end else begin
                if (step && !window_done) begin
                    window_count <= next_count;
                    early_count  <= next_early;
                end else if (step) begin
                    window_count <= '0;
                    early_count  <= '0;
                    last_valid   <= 1'b1;
                    last_bleed   <= bleed;
                    last_balance <= balance;
                    if (new_direction == 2'b00) begin
                        if (counting) begin
                            if (window_log2 >= 4'(LONGEST_LOG2))
                                held <= 1'b1;
                            window_log2 <= longer_log2;
                        end
                    end else if (last_reversal) begin
                        reversals <= reversals + 3'd1;
                        held      <= 1'b1;
                    end else begin
                        if (reversal) begin
                            reversals   <= reversals + 3'd1;
                            window_log2 <= longer_log2;
                        end
                        direction <= new_direction;
                    end
                end

                if (clear) begin
                    window_count <= '0;
                    early_count  <= '0;
                end
            end
        end
    end

endmodule
