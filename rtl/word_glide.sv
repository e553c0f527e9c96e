`timescale 1ps/1ps

// Glide of the running frequency word after an apply without auto_band in tracking.
//
// A step of the word is a frequency step that the loop answers with a phase error near
// its lock window, so an apply in track moves the word the accumulator adds to the new
// one in GLIDE_STEPS equal steps, GLIDE_DWELL_CYCLES apart. The step is rounded towards
// zero and the last step lands on the applied word, so every word on the way is valid.
// Any other apply, a relock or leaving track hands the accumulator the applied word.

module word_glide (
    input  logic        clock,
    input  logic        reset,
    input  logic        start,       // apply without auto_band in track, on this edge
    input  logic        cancel,      // any other apply or relock, on this edge
    input  logic        track,
    input  logic        nint,        // applied word before this edge
    input  logic [15:0] frac,
    input  logic        next_nint,   // applied word after this edge
    input  logic [15:0] next_frac,
    output logic        run_nint,    // word the accumulator adds
    output logic [15:0] run_frac
);

    `include "constants.svh"

    localparam int STEPS = 1 << GLIDE_STEPS_LOG2;

    logic        gliding;
    logic [16:0] glide_word;
    logic [16:0] step;
    logic        falling;
    logic [GLIDE_STEPS_LOG2-1:0] left;
    logic [$clog2(GLIDE_DWELL_CYCLES)-1:0] dwell;

    // Running word and the first step
    logic [16:0] running;
    logic [16:0] target;
    logic [16:0] size;
    logic [16:0] first;

    assign running = gliding ? glide_word : {nint, frac};
    assign {run_nint, run_frac} = running;
    assign target = {next_nint, next_frac};
    assign size = ((target >= running) ? target - running : running - target) >> GLIDE_STEPS_LOG2;
    assign first = (target >= running) ? running + size : running - size;

    always_ff @(posedge clock or posedge reset) begin
        if (reset) begin
            gliding    <= 1'b0;
            glide_word <= '0;
            step       <= '0;
            falling    <= 1'b0;
            left       <= '0;
            dwell      <= '0;
        end else if (start) begin
            gliding    <= first != target;
            glide_word <= first;
            step       <= size;
            falling    <= target < running;
            left       <= GLIDE_STEPS_LOG2'(STEPS - 1);
            dwell      <= '0;
        end else if (cancel || !track) begin
            gliding <= 1'b0;
        end else if (gliding) begin
            if (dwell == $bits(dwell)'(GLIDE_DWELL_CYCLES - 1)) begin
                dwell <= '0;
                left  <= left - 1'b1;
                if (left == 1)
                    gliding <= 1'b0;
                else
                    glide_word <= falling ? glide_word - step : glide_word + step;
            end else begin
                dwell <= dwell + 1'b1;
            end
        end
    end

endmodule
