// Pixel scanner with a blank frame after power-down.
module scanner (
    input  logic        clk,
    input  logic        rst_n,  // asynchronous, active low
    input  logic        pd,     // power-down, high = off
    output logic [15:0] sel,
    output logic        frame
);

    logic [3:0] count;
    logic       blank;   // pixel 0 held while the bus settles
    logic       clear_n;

    // Both pd and rst_n clear the flops asynchronously. Only count[0] changes on the first edge after
    // release, so a release close to a clock edge can't reach a state outside the sequence.
    assign clear_n = rst_n & ~pd;

    // COUNTER
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            count <= 4'd0;
            blank <= 1'b1;
        end else begin
            count <= count + 4'd1;
            if (count == 4'd15)
                blank <= 1'b0;
        end
    end

    // DECODE
    always_comb begin
        sel = 16'd0;
        if (!pd)
            sel[blank ? 4'd0 : count] = 1'b1;
    end

    assign frame = !pd && !blank && count == 4'd0;

endmodule
