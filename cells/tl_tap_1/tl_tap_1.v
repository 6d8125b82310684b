// tl_tap_1
module tl_tap_1 (
`ifdef USE_POWER_PINS
    inout PHI,
    inout PHIB,
    inout VGND
`endif
);
endmodule
