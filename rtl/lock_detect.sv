`timescale 1ps/1ps

// Inside and outside run lengths of the detector's window, and the lock flag.
//
// The counts run while the sequencer closes the loop and while it tracks, and the
// sequencer reads them as they stand after this edge's detector output. Lock rises
// after lock_count cycles inside while tracking and falls after LOCK_OUTSIDE_CYCLES
// consecutive cycles outside, which also raises loss for one cycle.

module lock_detect (
    input  logic        clock,
    input  logic        reset,
    input  logic        outside,
    input  logic        counting,      // close or track
    input  logic        tracking,
    input  logic        clear,         // counts to zero
    input  logic        drop,          // lock to zero
    input  logic [7:0]  lock_count,
    output logic [11:0] inside_run,    // counts including this edge
    output logic [11:0] outside_run,
    output logic        lock,
    output logic        loss
);

    `include "constants.svh"

    logic [11:0] inside_count;
    logic [11:0] outside_count;

    // Saturate rather than wrap; every threshold is far below the top
    assign inside_run  = outside ? 12'd0 : inside_count + {11'd0, inside_count != 12'hfff};
    assign outside_run = outside ? outside_count + {11'd0, outside_count != 12'hfff} : 12'd0;

    assign loss = tracking && lock && outside_run >= 12'(LOCK_OUTSIDE_CYCLES);

    always_ff @(posedge clock or posedge reset) begin
        if (reset) begin
            inside_count  <= '0;
            outside_count <= '0;
            lock          <= 1'b0;
        end else begin
            if (clear) begin
                inside_count  <= '0;
                outside_count <= '0;
            end else if (counting) begin
                inside_count  <= inside_run;
                outside_count <= outside_run;
            end

            if (drop || loss)
                lock <= 1'b0;
            else if (tracking && !lock && inside_run >= {4'd0, lock_count})
                lock <= 1'b1;
        end
    end

endmodule
