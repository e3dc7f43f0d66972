// ---------------------------------------------------------------------------
// ag12t_dlclkp_1.v  latch-based clock gate, functional model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module ag12t_dlclkp_1 (
    input  CLK,
    input  GATE,
    output GCLK
`ifdef USE_POWER_PINS
    ,
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR
`endif
);

    reg enable;

    // Latch open while CLK is low
    always @(CLK or GATE)
        if (!CLK)
            enable <= GATE;

    and (GCLK, CLK, enable);

endmodule
`endcelldefine
