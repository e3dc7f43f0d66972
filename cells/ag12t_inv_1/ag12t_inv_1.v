// ---------------------------------------------------------------------------
// ag12t_inv_1.v  inverter, drive 1, functional model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module ag12t_inv_1 (
    input  A,
    output Y
`ifdef USE_POWER_PINS
    ,
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR
`endif
);

    not (Y, A);

endmodule
`endcelldefine
