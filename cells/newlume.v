// Blackbox view of the Newlume line sensor macro.
(* blackbox *)
module newlume (
`ifdef USE_POWER_PINS
    inout  wire        VDD,
    inout  wire        VSS,
`endif
    // ANALOG
    // photodiode cathodes, one scalar pin each as the layout labels them
    inout  wire        PH0,
    inout  wire        PH1,
    inout  wire        PH2,
    inout  wire        PH3,
    inout  wire        PH4,
    inout  wire        PH5,
    inout  wire        PH6,
    inout  wire        PH7,
    inout  wire        PH8,
    inout  wire        PH9,
    inout  wire        PH10,
    inout  wire        PH11,
    inout  wire        PH12,
    inout  wire        PH13,
    inout  wire        PH14,
    inout  wire        PH15,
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
