`timescale 1ns / 1ps

module scanner_reset_tb;

    localparam time PERIOD = 100_000;  // 10 kHz
    localparam time SETTLE = 10;       // covers the unit delays of the gate netlist
    localparam int  PIXELS = 16;
    localparam int  CASES = 7;
    localparam int  FRAMES = 3;        // followed after the blank frame

    logic               clk = 1'b0;
    logic [CASES-1:0]   rst_n;           // unknown until each case drives it
    logic [CASES-1:0]   pd;
    logic [CASES-1:0]   clock_enable = '1;
    logic [CASES-1:0]   case_clock;
    logic [15:0]        sel [CASES];
    logic [CASES-1:0]   frame;

    int samples = 0;
    int unknown_outputs = 0;
    int failures = 0;
    int shown = 0;
    int finished = 0;

    always #(PERIOD / 2) clk = ~clk;

    assign case_clock = {CASES{clk}} & clock_enable;

    // Every case has its own scanner, so that each one starts from flops that have never been written.
    for (genvar i = 0; i < CASES; i++) begin : cases
        scanner dut (.clk(case_clock[i]), .rst_n(rst_n[i]), .pd(pd[i]), .sel(sel[i]), .frame(frame[i]));
        initial run_case(i);
    end

    // CHECKS
    `include "unknown_bits.svh"

    task automatic sample(input int index, input string name, input string where, input logic [15:0] sel_expected,
                          input logic frame_expected);
        int unknown = unknown_bits({sel[index], frame[index]});

        samples++;
        unknown_outputs += unknown;
        if (unknown != 0 || sel[index] !== sel_expected || frame[index] !== frame_expected) begin
            if (unknown == 0)
                failures++;
            if (shown < 20) begin
                shown++;
                $display("FAIL %0t %s, %s: sel=%b frame=%b, expected sel=%b frame=%b", $time, name, where, sel[index],
                         frame[index], sel_expected, frame_expected);
            end
        end
    endtask

    // CASES
    // Cycle numbers count rising edges of the free-running clock. Inputs are asserted a quarter period after an
    // edge (clock high) and released three quarters after (clock low), and 0 means asserted from power-on.
    task automatic run_case(input int index);
        string name;
        int    reset_on = -1, reset_off = -1, pd_on = -1, pd_off = -1, clock_on = 0;
        int    last, edges = 0, unknown_before = 0;
        bit    applied = 0;

        case (index)
            0: begin name = "reset";                                    reset_on = 3; reset_off = 5; end
            1: begin name = "power-down";                               pd_on = 3; pd_off = 5; end
            2: begin name = "both from power-on, reset released first"; reset_on = 0; pd_on = 0; reset_off = 2; pd_off = 4; end
            3: begin name = "both from power-on, PD released first";    reset_on = 0; pd_on = 0; reset_off = 4; pd_off = 2; end
            4: begin name = "reset, clock stopped";                     reset_on = 3; reset_off = 5; clock_on = 7; end
            5: begin name = "power-down, clock stopped";                pd_on = 3; pd_off = 5; clock_on = 7; end
            6: begin name = "reset from power-on";                      reset_on = 0; reset_off = 2; end
        endcase
        last = (reset_off > pd_off ? reset_off : pd_off) + PIXELS * (FRAMES + 1) + 2;

        // The inputs are driven 1 ns after power-on, as an edge from unknown. A level set at time 0 can reach the
        // scanner before its processes wait on it, and a missed edge of clear_n leaves the flops unknown.
        #1;
        rst_n[index] = reset_on != 0;
        pd[index] = pd_on == 0;
        if (clock_on > 0)
            clock_enable[index] = 1'b0;
        applied = reset_on == 0 || pd_on == 0;

        for (int cycle = 0; cycle <= last; cycle++) begin
            if (cycle > 0) begin
                @(posedge clk);
                if (clock_enable[index] && rst_n[index] && !pd[index])
                    edges++;
            end
            #SETTLE;
            if (applied)
                sample(index, name, $sformatf("cycle %0d", cycle), expected_sel(index, edges), expected_frame(index, edges));
            else
                unknown_before += unknown_bits({sel[index], frame[index]});

            // ASSERT
            #(PERIOD / 4 - SETTLE);
            if (cycle == reset_on || cycle == pd_on) begin
                if (cycle == reset_on)
                    rst_n[index] = 1'b0;
                if (cycle == pd_on)
                    pd[index] = 1'b1;
                applied = 1;
                edges = 0;
                #SETTLE;
                sample(index, name, "asserted", expected_sel(index, edges), 1'b0);
            end else begin
                #SETTLE;
            end

            // RELEASE
            #(PERIOD / 2 - SETTLE);
            if (cycle == reset_off)
                rst_n[index] = 1'b1;
            if (cycle == pd_off)
                pd[index] = 1'b0;
            if (cycle == clock_on)
                clock_enable[index] = 1'b1;
            #SETTLE;
            if (applied)
                sample(index, name, "low phase", expected_sel(index, edges), expected_frame(index, edges));
        end

        // The flops must start unknown, or the case proves nothing.
        if (reset_on > 0 || pd_on > 0) begin
            if (unknown_before == 0) begin
                failures++;
                $display("FAIL %s: outputs were known before reset, so the flops did not start unknown", name);
            end
        end
        finished++;
    endtask

    // EXPECTED OUTPUTS
    function automatic logic [15:0] expected_sel(input int index, input int edges);
        if (pd[index])
            return 16'd0;
        if (edges < PIXELS)
            return 16'd1;
        return 16'd1 << (edges % PIXELS);
    endfunction

    function automatic logic expected_frame(input int index, input int edges);
        return !pd[index] && edges >= PIXELS && edges % PIXELS == 0;
    endfunction

    // SUMMARY
    initial begin
        wait (finished == CASES);
        $display("scanner_reset_tb: %0d cases, %0d samples, %0d unknown outputs, %0d failures", CASES, samples,
                 unknown_outputs, failures);
        if (unknown_outputs != 0 || failures != 0)
            $fatal(1, "scanner_reset_tb: %0d unknown outputs, %0d failures", unknown_outputs, failures);
        $finish(0);
    end

endmodule
