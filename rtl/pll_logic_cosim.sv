`timescale 1ps/1ps

// The whole logic as one d_cosim instance for the transistor loop, started in lock

module pll_logic_cosim #(
    parameter int NINT = 29,
    parameter int FRAC = 24248,
    parameter int BAND = 0,
    parameter int GAIN = 850,
    parameter int CONTENT = 0,      // content whose pair is on the outputs out of reset
    parameter int BLEED = 0,        // signed bleed steps, positive sources
    parameter bit TRIM_HELD = 1'b1
) (
    input  logic [3:0]  inputs,     // {reference, early, outside, fdiv}, reference on the first node
    output logic [23:0] outputs     // {p, code, band, hold, icp, bleed, lock}, p1 on the first node
);

    if (NINT != 29 && NINT != 30) begin : nint_check
        $fatal(1, "NINT must be 29 or 30");
    end
    if (NINT * 65536 + FRAC > 30 * 65536 + 13107 || FRAC < 0 || FRAC > 65535) begin : word_check
        $fatal(1, "the channel must lie within N = 29.0 to 30.2");
    end
    if (CONTENT < 0 || CONTENT > 65535) begin : content_check
        $fatal(1, "CONTENT must be 16-bit");
    end
    if (BAND < 0 || BAND > 3 || GAIN < 0 || GAIN > 2047 || BLEED < -15 || BLEED > 15) begin : range_check
        $fatal(1, "BAND, GAIN or BLEED is out of range");
    end

    // adc_bridge sends x between its thresholds, and on the clock 1 -> x -> 0 would give
    // two edges, so every input keeps its last known level.
    logic [3:0] level = 4'b0000;

    for (genvar i = 0; i < 4; i++) begin : known
        always @(inputs[i]) begin
            if (inputs[i] === 1'b0 || inputs[i] === 1'b1) level[i] = inputs[i];
        end
    end

    // Power-up reset pulse from 1 ps to 2 ps, so the deck needs no reset source. The
    // logic's reset synchroniser holds reset for two more clock edges, which would stall
    // the accumulator for two reference cycles and put a phase step of its own on the
    // loop, so we give it two clock pulses of its own by 6 ps. Every timed event stays
    // within the first picoseconds, because d_cosim fails when ngspice steps back past
    // an event that Icarus has already run.
    logic reset = 1'b0;
    logic release_pulses = 1'b0;

    initial begin
        #1 reset = 1'b1;
        #1 reset = 1'b0;
        repeat (4) #1 release_pulses = ~release_pulses;
    end

    logic [1:0] p;
    logic [9:0] code;
    logic [1:0] band;
    logic       hold;
    logic [2:0] icp;
    logic [4:0] bleed;
    logic       lock;

    pll_logic #(
        .START_LOCKED    (1'b1),
        .START_NINT      (NINT),
        .START_FRAC      (FRAC),
        .START_BAND      (BAND),
        .START_GAIN      (GAIN),
        .START_CONTENT   (CONTENT),
        .START_BLEED     (BLEED),
        .START_TRIM_HELD (TRIM_HELD)
    ) core (
        .clock          (~level[3] ^ release_pulses),
        .reset          (reset),
        .reg_write      (1'b0),
        .reg_address    (3'd0),
        .reg_write_data (16'd0),
        .reg_read_data  (),
        .early          (level[2]),
        .outside        (level[1]),
        .fdiv           (level[0]),
        .p              (p),
        .code           (code),
        .band           (band),
        .hold           (hold),
        .icp            (icp),
        .bleed          (bleed),
        .lock           (lock),
        .loss           (),
        .cal_fail       (),
        .search_done    ()
    );

    assign outputs = {p, code, band, hold, icp, bleed, lock};

endmodule
