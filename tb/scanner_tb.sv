`timescale 1ns / 1ps

module scanner_tb;

    localparam time PERIOD = 100_000;  // 10 kHz
    localparam time HALF = PERIOD / 2;
    localparam time SETTLE = 10;       // covers the unit delays of the gate netlist
    localparam time MARGIN = 20;       // closest approach of a PD or RST_N edge to a clock edge
    localparam time NEAR = 1_000;      // band of the draws close to a clock edge
    localparam int  PIXELS = 16;

    logic        clk = 1'b0;
    logic        rst_n;  // unknown until driven
    logic        pd;
    logic [15:0] sel;
    logic        frame;

    scanner dut (.clk, .rst_n, .pd, .sel, .frame);

    int unsigned seed = 1;
    int unsigned first_seed;
    int          cycles = 48_000;
    int          checks = 0;
    int          failures = 0;
    int          shown = 0;
    time         phase = 0;  // time since the last rising edge

    // REFERENCE MODEL
    // The model keeps only the number of rising edges since reset and power-down were both released. Sixteen of
    // them make the blank frame, and from then on the pixel is the count modulo 16.
    int edges = 0;

    function automatic logic held();
        return pd || !rst_n;
    endfunction

    function automatic logic [15:0] model_sel();
        if (pd)
            return 16'd0;
        if (edges < PIXELS)
            return 16'd1;
        return 16'd1 << (edges % PIXELS);
    endfunction

    function automatic logic model_frame();
        return !pd && edges >= PIXELS && edges % PIXELS == 0;
    endfunction

    function automatic int model_position();  // -1 in the blank frame
        return edges < PIXELS ? -1 : edges % PIXELS;
    endfunction

    // CHECKS
    `include "unknown_bits.svh"

    task automatic check(input string where);
        string wrong = "";

        checks++;
        if (unknown_bits({sel, frame}) != 0)
            wrong = "unknown output";
        else if (pd ? sel != 16'd0 : !$onehot(sel))
            wrong = pd ? "selection in power-down" : "selection not one-hot";
        else if (frame && !sel[0])
            wrong = "FRAME away from pixel 0";
        else if (sel !== model_sel() || frame !== model_frame())
            wrong = "differs from model";

        if (wrong != "") begin
            failures++;
            if (shown < 20) begin
                shown++;
                $display("FAIL %0t %s, %s: sel=%b frame=%b, model sel=%b frame=%b (pd=%b rst_n=%b edges=%0d)",
                         $time, where, wrong, sel, frame, model_sel(), model_frame(), pd, rst_n, edges);
            end
        end
    endtask

    // RANDOM DRAWS
    function automatic int draw(input int low, input int high);
        return low + int'($urandom(seed) % (high - low + 1));
    endfunction

    // A time in the cycle after `after`, clear of both clock edges by MARGIN. A quarter of the draws fall within
    // NEAR of the rising edge behind and a quarter within NEAR of the edge ahead. Returns 0 if there is no room.
    function automatic time draw_offset(input time after);
        time low = after + 2 * SETTLE > MARGIN ? after + 2 * SETTLE : MARGIN;
        time high = PERIOD - MARGIN;
        int  band = draw(0, 3);

        if (low > high)
            return 0;
        if (band == 0 && low + NEAR < high)
            high = low + NEAR;
        else if (band == 1 && high - NEAR > low)
            low = high - NEAR;
        return low + time'($urandom(seed) % (high - low + 1));
    endfunction

    // CLOCK
    task automatic wait_until(input time offset);
        if (phase < HALF && offset >= HALF) begin
            #(HALF - phase);
            clk = 1'b0;
            phase = HALF;
        end
        #(offset - phase);
        phase = offset;
    endtask

    task automatic settle();
        wait_until(phase + SETTLE);
    endtask

    task automatic rising_edge();
        wait_until(PERIOD);
        clk = 1'b1;
        phase = 0;
        if (!held()) begin
            edges++;
            if (edges >= 2 * PIXELS)
                edges -= PIXELS;
        end
    endtask

    // COVERAGE
    // Bins 0 to 15 are the pixels of a running frame and bin 16 the blank frame.
    bit [16:0] pd_hits = '0;
    bit [16:0] reset_hits = '0;
    int        pd_pulses = 0;
    int        reset_pulses = 0;
    int        reset_then_pd = 0;
    int        pd_then_reset = 0;
    int        edgeless_pulses = 0;
    int        frames = 0;

    function automatic int bin();
        return model_position() < 0 ? PIXELS : model_position();
    endfunction

    function automatic string bin_name(input int k);
        if (k == PIXELS)
            return "the blank frame";
        return $sformatf("pixel %0d", k);
    endfunction

    // SCHEDULE
    // Each of PD and RST_N has its own next edge (cycle and offset). An assertion is released 0 to 3 rising edges
    // later, and the next assertion comes 1 to 300 cycles after a release. Every fourth assertion also pulls the
    // other input's next assertion into the pulse, so that the two overlap in both orders.
    int  pd_cycle, reset_cycle;
    time pd_offset, reset_offset;
    int  pd_asserted_at, reset_asserted_at;

    task automatic schedule_release(input int cycle, input time after, output int next_cycle, output time next_offset);
        int  later = draw(0, 3);
        time offset = later == 0 ? draw_offset(after) : 0;

        if (later == 0 && offset == 0)
            later = 1;
        next_cycle = cycle + later;
        next_offset = later == 0 ? offset : draw_offset(0);
    endtask

    task automatic schedule_assertion(input int cycle, output int next_cycle, output time next_offset);
        next_cycle = cycle + draw(1, 300);
        next_offset = draw_offset(0);
    endtask

    task automatic toggle_pd(input int cycle);
        pd = ~pd;
        if (pd) begin
            pd_pulses++;
            pd_hits[bin()] = 1'b1;
            pd_asserted_at = cycle;
            if (!rst_n)
                reset_then_pd++;
        end else if (pd_asserted_at == cycle) begin
            edgeless_pulses++;
        end
        if (pd)
            edges = 0;
        settle();
        check(pd ? "PD asserted" : "PD released");

        if (pd) begin
            schedule_release(cycle, pd_offset + SETTLE, pd_cycle, pd_offset);
            if (rst_n && draw(0, 3) == 0)
                pull_reset(cycle, pd_offset + SETTLE);
        end else begin
            schedule_assertion(cycle, pd_cycle, pd_offset);
        end
    endtask

    task automatic toggle_reset(input int cycle);
        rst_n = ~rst_n;
        if (!rst_n) begin
            reset_pulses++;
            reset_hits[bin()] = 1'b1;
            reset_asserted_at = cycle;
            if (pd)
                pd_then_reset++;
        end else if (reset_asserted_at == cycle) begin
            edgeless_pulses++;
        end
        if (!rst_n)
            edges = 0;
        settle();
        check(rst_n ? "RST_N released" : "RST_N asserted");

        if (!rst_n) begin
            schedule_release(cycle, reset_offset + SETTLE, reset_cycle, reset_offset);
            if (!pd && draw(0, 3) == 0)
                pull_pd(cycle, reset_offset + SETTLE);
        end else begin
            schedule_assertion(cycle, reset_cycle, reset_offset);
        end
    endtask

    task automatic pull_reset(input int cycle, input time after);
        time offset = draw_offset(after);
        reset_cycle = offset == 0 ? cycle + 1 : cycle;
        reset_offset = offset == 0 ? draw_offset(0) : offset;
    endtask

    task automatic pull_pd(input int cycle, input time after);
        time offset = draw_offset(after);
        pd_cycle = offset == 0 ? cycle + 1 : cycle;
        pd_offset = offset == 0 ? draw_offset(0) : offset;
    endtask

    // Fires the scheduled edges of this cycle in time order. An edge that the other input's check has overtaken
    // moves 2 * SETTLE past it, and one pushed within MARGIN of the next clock edge goes to the next cycle.
    task automatic run_events(input int cycle);
        bit pd_due, reset_due;

        forever begin
            pd_due = pd_cycle == cycle;
            reset_due = reset_cycle == cycle;
            if (pd_due && pd_offset <= phase)
                pd_offset = phase + 2 * SETTLE;
            if (reset_due && reset_offset <= phase)
                reset_offset = phase + 2 * SETTLE;
            if (pd_due && pd_offset > PERIOD - MARGIN) begin
                pd_cycle++;
                pd_offset = draw_offset(0);
                pd_due = 0;
            end
            if (reset_due && reset_offset > PERIOD - MARGIN) begin
                reset_cycle++;
                reset_offset = draw_offset(0);
                reset_due = 0;
            end
            if (pd_due && reset_due && pd_offset == reset_offset)
                reset_offset += 2 * SETTLE;

            if (pd_due && (!reset_due || pd_offset < reset_offset)) begin
                wait_until(pd_offset);
                toggle_pd(cycle);
            end else if (reset_due) begin
                wait_until(reset_offset);
                toggle_reset(cycle);
            end else begin
                break;
            end
        end
    endtask

    // RUN
    initial begin
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("cycles=%d", cycles));
        first_seed = seed;

        // Both inputs are asserted 1 ns after power-on, as an edge from unknown, and released in a random order a
        // few cycles apart. A level set at time 0 can reach the scanner before its processes wait on it.
        wait_until(1);
        rst_n = 1'b0;
        pd = 1'b1;
        settle();
        check("reset and power-down at start");
        pd_cycle = draw(1, 4);
        pd_offset = draw_offset(0);
        reset_cycle = draw(1, 4);
        reset_offset = draw_offset(0);

        for (int cycle = 0; cycle < cycles; cycle++) begin
            if (cycle > 0) begin
                rising_edge();
                settle();
                check("after clock edge");
                if (model_position() == 0)
                    frames++;
            end
            run_events(cycle);
            wait_until(PERIOD - SETTLE);
            check("before clock edge");
        end

        // COVERAGE HOLES
        for (int k = 0; k <= PIXELS; k++) begin
            if (!pd_hits[k]) begin
                failures++;
                $display("FAIL no PD pulse started in %s", bin_name(k));
            end
            if (!reset_hits[k]) begin
                failures++;
                $display("FAIL no RST_N pulse started in %s", bin_name(k));
            end
        end
        if (reset_then_pd == 0 || pd_then_reset == 0 || edgeless_pulses == 0) begin
            failures++;
            $display("FAIL overlaps with RST_N first %0d, with PD first %0d, pulses between clock edges %0d", reset_then_pd,
                     pd_then_reset, edgeless_pulses);
        end

        $display("scanner_tb: seed %0d, %0d cycles, %0d frames, %0d PD and %0d RST_N pulses, %0d and %0d overlapping, %0d between clock edges",
                 first_seed, cycles, frames, pd_pulses, reset_pulses, reset_then_pd, pd_then_reset, edgeless_pulses);
        $display("scanner_tb: %0d checks, %0d failures", checks, failures);
        if (failures != 0)
            $fatal(1, "scanner_tb: %0d failures", failures);
        $finish(0);
    end

endmodule
