`timescale 1ps/1ps

// Binary search over the two band bits, and the retries after closing.
//
// Each trial counts divider edges over SEQUENCER_TRIAL_CYCLES reference cycles with
// the loop held at vhold, and clears the trial bit when the count is above the
// cycle count, which keeps the highest band at or below the target. A retry moves
// to the neighbouring band in the direction that early asks for.

module band_search #(
    parameter int COUNT_BITS
) (
    input  logic                    clock,
    input  logic                    reset,
    input  logic                    restart,       // a new acquisition
    input  logic                    start,         // first trial from band 2
    input  logic                    trial_begin,   // take the count at the trial's start
    input  logic                    trial_end,
    input  logic                    retry,
    input  logic                    early,
    input  logic [COUNT_BITS-1:0] count,
    output logic [1:0]              band,
    output logic                    trial_bit,
    output logic                    search_done,
    output logic                    retry_left
);

    `include "constants.svh"

    logic [COUNT_BITS-1:0] trial_start;
    logic [COUNT_BITS-1:0] counted;
    logic [1:0]              retries;
    logic                    above;

    // Modular difference, so the counter may wrap within a trial
    assign counted = count - trial_start;
    assign above = counted > COUNT_BITS'(SEQUENCER_TRIAL_CYCLES);
    assign retry_left = retries != 2'd0;

    always_ff @(posedge clock or posedge reset) begin
        if (reset) begin
            band        <= 2'd0;
            trial_bit   <= 1'b1;
            trial_start <= '0;
            search_done <= 1'b0;
            retries     <= 2'(SEQUENCER_RETRIES);
        end else begin
            if (start) begin
                band      <= 2'b10;
                trial_bit <= 1'b1;
            end else if (trial_end) begin
                if (trial_bit) begin
                    band      <= {band[1] & !above, 1'b1};
                    trial_bit <= 1'b0;
                end else begin
                    band[0] <= band[0] & !above;
                end
            end else if (retry) begin
                if (early && band != 2'd0)
                    band <= band - 2'd1;
                else if (!early && band != 2'd3)
                    band <= band + 2'd1;
            end

            if (trial_begin)
                trial_start <= count;

            if (restart) begin
                search_done <= 1'b0;
                retries     <= 2'(SEQUENCER_RETRIES);
            end else begin
                if (trial_end && !trial_bit)
                    search_done <= 1'b1;
                if (retry)
                    retries <= retries - 2'd1;
            end
        end
    end

endmodule
