`timescale 1ns/1ps

// Reset test: no output may be x or z once reset is asserted

module tb_reset;

    localparam int CYCLES = 3000;

    logic        reference = 1'b1;
    logic        clock;
    logic        reset_in = 1'b0;
    logic        reset;
    logic [1:0]  p;
    logic [9:0]  code;
    logic        clip;
    logic [15:0] content;
    logic [11:0] cosim_outputs;
    logic [42:0] logic_outputs;
    logic [83:0] watched;

    always #5 reference = ~reference;
    assign clock = ~reference;

    // Inputs of the whole logic, driven from time zero: detector bits that change on the
    // reference, a divider clock of its own, and random register writes
    logic        fdiv = 1'b0;
    logic        early = 1'b0;
    logic        outside = 1'b0;
    logic        reg_write = 1'b0;
    logic [2:0]  reg_address = 3'd0;
    logic [15:0] reg_write_data = 16'd0;

    always #5.17 fdiv = ~fdiv;

    always @(posedge reference) begin
        early   <= $urandom_range(1);
        outside <= $urandom_range(9) == 0;
    end

    // The chip path and the co-simulation wrapper
    reset_sync synchronizer (
        .clock     (clock),
        .reset_in  (reset_in),
        .reset_out (reset)
    );

    accumulator dut (
        .clock   (clock),
        .reset   (reset),
        .load    (1'b0),
        .nint    (1'b1),
        .frac    (16'd24248),
        .gain    (11'd1200),
        .preset  (16'd0),
        .p       (p),
        .code    (code),
        .clip    (clip),
        .content (content)
    );

    accumulator_cosim #(
        .FRAC(24248),
        .NINT(29),
        .GAIN(1200),
        .CONTENT(40000)
    ) wrapper (
        .reference (reference),
        .outputs   (cosim_outputs)
    );

    pll_logic whole (
        .clock          (clock),
        .reset          (reset_in),
        .reg_write      (reg_write),
        .reg_address    (reg_address),
        .reg_write_data (reg_write_data),
        .reg_read_data  (logic_outputs[15:0]),
        .early          (early),
        .outside        (outside),
        .fdiv           (fdiv),
        .p              (logic_outputs[17:16]),
        .code           (logic_outputs[27:18]),
        .band           (logic_outputs[29:28]),
        .hold           (logic_outputs[30]),
        .icp            (logic_outputs[33:31]),
        .bleed          (logic_outputs[38:34]),
        .lock           (logic_outputs[39]),
        .loss           (logic_outputs[40]),
        .cal_fail       (logic_outputs[41]),
        .search_done    (logic_outputs[42])
    );

    // Register traffic after release: the run is enabled first, then every register is
    // written with random data, and the read port walks the addresses
    int writes = 0;

    always @(posedge reference) begin
        if (reset_in) begin
            reg_write <= 1'b0;
            writes    <= 0;
        end else if (writes == 0) begin
            reg_write      <= 1'b1;
            reg_address    <= 3'd0;
            reg_write_data <= 16'h002f;
            writes         <= 1;
        end else begin
            reg_write      <= $urandom_range(15) == 0;
            reg_address    <= 3'($urandom_range(7));
            reg_write_data <= 16'($urandom) | 16'h0001;
            writes         <= writes + 1;
        end
    end

    // Icarus 13 returns a stale result for $isunknown of an inline concatenation,
    // so we watch one net that holds every output.
    assign watched = {p, code, clip, content, cosim_outputs, logic_outputs};

    int unknowns = 0;
    int samples = 0;
    int unknown_before = 0;

    task automatic sample(string label);
        samples++;
        if ($isunknown(watched)) begin
            unknowns++;
            if (unknowns <= 10)
                $display("UNKNOWN %s at %t: p=%b code=%b clip=%b content=%h cosim=%b logic=%b",
                         label, $realtime, p, code, clip, content, cosim_outputs, logic_outputs);
        end
    endtask

    // Assert between edges; the outputs must be known at once and stay known
    task automatic reset_and_run(string label);
        #2.3 reset_in = 1'b1;
        #0.1 sample({label, " asserted"});
        repeat (3) begin
            @(negedge clock);
            sample({label, " held"});
        end
        #1.7 reset_in = 1'b0;

        for (int k = 0; k < CYCLES; k++) begin
            @(posedge clock);
            #1 sample({label, " released"});
            @(negedge clock);
            #1 sample({label, " released"});
        end
    endtask

    initial begin
        // Power-up reset before the first clock edge, so that every register
        // still holds x and no x-optimistic update can hide a missing reset
        $timeformat(-9, 1, " ns", 0);
        #2.2 unknown_before = $isunknown(watched);
        reset_and_run("power-up reset");

        // Reset again in mid-run
        reset_and_run("mid-run reset");

        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        // The check could never fail if it did not see the power-up x
        if (!unknown_before)
            $fatal(1, "tb_reset: outputs were known before reset, so the x check proves nothing");
        if (unknowns != 0)
            $fatal(1, "tb_reset failed");
        $finish;
    end

endmodule
