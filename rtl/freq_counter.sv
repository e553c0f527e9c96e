`timescale 1ps/1ps

// Divider edge counter for the band search.
//
// A binary counter runs on fdiv and its Gray code is registered there, so that
// only one bit moves per divider edge. Two flops on the logic clock take the Gray
// code across, and the count is decoded back to binary on the logic side.

module freq_counter #(
    parameter int BITS
) (
    input  logic clock,
    input  logic reset,
    input  logic fdiv,
    input  logic fdiv_reset,
    output logic [BITS-1:0] count
);

    `include "constants.svh"

    // Divider side
    logic [BITS-1:0] edges;
    logic [BITS-1:0] next_edges;
    logic [BITS-1:0] gray;

    assign next_edges = edges + 1'b1;

    always_ff @(posedge fdiv or posedge fdiv_reset) begin
        if (fdiv_reset) begin
            edges <= '0;
            gray  <= '0;
        end else begin
            edges <= next_edges;
            gray  <= next_edges ^ (next_edges >> 1);
        end
    end

    // Synchroniser
    logic [BITS-1:0] synchronised [COUNTER_SYNC_STAGES];

    always_ff @(posedge clock or posedge reset) begin
        if (reset) begin
            for (int i = 0; i < COUNTER_SYNC_STAGES; i++)
                synchronised[i] <= '0;
        end else begin
            synchronised[0] <= gray;
            for (int i = 1; i < COUNTER_SYNC_STAGES; i++)
                synchronised[i] <= synchronised[i - 1];
        end
    end

    // Gray to binary
    logic [BITS-1:0] crossed;

    assign crossed = synchronised[COUNTER_SYNC_STAGES-1];

    for (genvar i = 0; i < BITS; i++) begin : decode
        assign count[i] = ^(crossed >> i);
    end

endmodule
