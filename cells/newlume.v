// Blackbox view of the Newlume line sensor macro.
(* blackbox *)
module newlume (
`ifdef USE_POWER_PINS
    inout  wire        VDD,
    inout  wire        VSS,
`endif
    // ANALOG
    inout  wire [15:0] PH,     // photodiode cathodes
    inout  wire        IOUT,   // selected pixel current, sunk from the pin
    inout  wire        CL,     // pixel 0 cone node, to the left neighbour
    inout  wire        HL,     // pixel 0 HC node, to the left neighbour
    inout  wire        CR,     // pixel 15 cone node through one diffusor
    inout  wire        HR,     // pixel 15 HC node through one diffusor

    // DIGITAL
    input  wire        PD,     // power-down, high = off
    input  wire        CLK,
    input  wire        RST_N,  // asynchronous, active low
    input  wire        DG0,
    input  wire        DG1,
    input  wire        DH0,
    input  wire        DH1,
    output wire        FRAME   // high while pixel 0 is read
);
endmodule
