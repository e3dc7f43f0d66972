// ---------------------------------------------------------------------------
// ag12t_dlxtp_1.v  positive D latch, functional model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module ag12t_dlxtp_1 (
    input  D,
    input  GATE,
    output Q
`ifdef USE_POWER_PINS
    ,
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR
`endif
);

    reg state;

    // Transparent while GATE is high
    always @(D or GATE)
        if (GATE)
            state = D;

    assign Q = state;

endmodule
`endcelldefine
