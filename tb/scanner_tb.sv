`timescale 1ns / 1ns

module scanner_tb;

    localparam time PERIOD = 100_000;  // 10 kHz
    localparam time SETTLE = 10;       // also covers gate-level delays

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        pd = 1'b1;
    logic [15:0] sel;
    logic        frame;
    int          passed = 0;
    int          failed = 0;

    scanner dut (.clk, .rst_n, .pd, .sel, .frame);

    always #(PERIOD / 2) clk = ~clk;

    // CHECKS
    task automatic check(input logic [15:0] sel_expected, input logic frame_expected, input string what);
        if (^{sel, frame} === 1'bx) begin
            failed++;
            $display("FAIL %0t %s: unknown output sel=%b frame=%b", $time, what, sel, frame);
        end else if (sel !== sel_expected || frame !== frame_expected) begin
            failed++;
            $display("FAIL %0t %s: sel=%b frame=%b, expected sel=%b frame=%b",
                     $time, what, sel, frame, sel_expected, frame_expected);
        end else begin
            passed++;
        end
    endtask

    task automatic check_one_hot(input string what);
        if (^sel === 1'bx || $countones(sel) != 1) begin
            failed++;
            $display("FAIL %0t %s: sel=%b is not one-hot", $time, what, sel);
        end else begin
            passed++;
        end
    endtask

    // Sample in the middle of the low clock phase, well away from the rising edges.
    task automatic next_sample();
        @(posedge clk);
        #(PERIOD / 4);
    endtask

    task automatic expect_blank_frame(input string what);
        check(16'd1, 1'b0, {what, " blank, before first edge"});
        for (int k = 1; k < 16; k++) begin
            next_sample();
            check(16'd1, 1'b0, $sformatf("%s blank, clock %0d", what, k));
        end
    endtask

    task automatic expect_frames(input int frames, input string what);
        for (int f = 0; f < frames; f++)
            for (int k = 0; k < 16; k++) begin
                next_sample();
                check_one_hot(what);
                check(16'd1 << k, k == 0, $sformatf("%s frame %0d pixel %0d", what, f, k));
            end
    endtask

    initial begin
        // RESET AND POWER-DOWN
        #(PERIOD / 3);
        check(16'd0, 1'b0, "reset and power-down");
        rst_n = 1'b1;
        repeat (3) next_sample();
        check(16'd0, 1'b0, "power-down");

        // RELEASE
        #(PERIOD / 8) pd = 1'b0;
        #SETTLE;
        expect_blank_frame("release");
        expect_frames(2, "release");

        // POWER-DOWN PULSE IN MID-FRAME
        repeat (8) next_sample();
        check(16'd1 << 7, 1'b0, "before pulse");
        #(PERIOD / 8) pd = 1'b1;
        #SETTLE;
        check(16'd0, 1'b0, "pd asserted");
        repeat (2) begin
            next_sample();
            check(16'd0, 1'b0, "pd held");
        end
        pd = 1'b0;
        #SETTLE;
        expect_blank_frame("after pulse");
        expect_frames(1, "after pulse");

        // RESET PULSE IN MID-FRAME
        repeat (5) next_sample();
        rst_n = 1'b0;
        #SETTLE;
        check(16'd1, 1'b0, "rst_n asserted");
        next_sample();
        check(16'd1, 1'b0, "rst_n held");
        rst_n = 1'b1;
        #SETTLE;
        expect_blank_frame("after reset");
        expect_frames(1, "after reset");

`ifndef GATE_LEVEL
        // ARBITRARY STATE, THEN POWER-DOWN
        // The flops are written as if they had woken in any state (here count 14 past the blank frame), and
        // PD must still give a full blank frame before the next frame.
        repeat (3) next_sample();
        dut.count = 4'd14;
        dut.blank = 1'b0;
        #SETTLE;
        check(16'd1 << 14, 1'b0, "preset state");
        #(PERIOD / 8) pd = 1'b1;
        #SETTLE;
        check(16'd0, 1'b0, "pd from preset state");
        next_sample();
        pd = 1'b0;
        #SETTLE;
        expect_blank_frame("after preset state");
        expect_frames(1, "after preset state");
`endif

        if (failed != 0)
            $fatal(0);
        $finish(0);
    end

    final $display("%0d passed, %0d failed", passed, failed);

endmodule
