`timescale 1ns/1ps

// pll_logic under a per-cycle stimulus word, for the cocotb lockstep bench

module pll_logic_harness;

    logic        clock = 1'b0;
    logic        reset = 1'b1;
    logic [25:0] stimulus = '0;   // {write, address, data, divider edges, outside, early}
    logic [26:0] outputs;         // {search_done, cal_fail, loss, lock, bleed, icp, hold, band, code, p}
    logic [15:0] reg_read_data;
    logic        fdiv = 1'b0;

    logic [1:0]  p;
    logic [9:0]  code;
    logic [1:0]  band;
    logic        hold;
    logic [2:0]  icp;
    logic [4:0]  bleed;
    logic        lock;
    logic        loss;
    logic        cal_fail;
    logic        search_done;

    always #5 clock = ~clock;

    // The divider's edges of this cycle, in the half period before the logic's edge
    always @(negedge clock) begin
        #1;
        for (int i = 0; i < int'(stimulus[5:2]); i++) begin
            fdiv = 1'b1;
            #0.125 fdiv = 1'b0;
            #0.125;
        end
    end

    pll_logic dut (
        .clock          (clock),
        .reset          (reset),
        .reg_write      (stimulus[25]),
        .reg_address    (stimulus[24:22]),
        .reg_write_data (stimulus[21:6]),
        .reg_read_data  (reg_read_data),
        .early          (stimulus[0]),
        .outside        (stimulus[1]),
        .fdiv           (fdiv),
        .p              (p),
        .code           (code),
        .band           (band),
        .hold           (hold),
        .icp            (icp),
        .bleed          (bleed),
        .lock           (lock),
        .loss           (loss),
        .cal_fail       (cal_fail),
        .search_done    (search_done)
    );

    assign outputs = {search_done, cal_fail, loss, lock, bleed, icp, hold, band, code, p};

endmodule
