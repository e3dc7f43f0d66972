// ---------------------------------------------------------------------------
// ag12t_tap_1.v  well and substrate tap, model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module ag12t_tap_1 (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VPWR
`endif
);
endmodule
`endcelldefine
