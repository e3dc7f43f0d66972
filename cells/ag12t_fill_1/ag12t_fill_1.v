// ---------------------------------------------------------------------------
// ag12t_fill_1.v  one-site filler, model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module ag12t_fill_1 (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VNB,
    inout VPB,
    inout VPWR
`endif
);
endmodule
`endcelldefine
