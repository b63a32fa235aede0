// kuls_tap: double-height tap of the KULS library (IHP SG13G2): supply pins only, no function.
// Written by kuls.views.verilog from kuls_tap_typ_1p20V_0p40V_27C.lib; do not edit.
// Power pins are ports only with `define USE_POWER_PINS.
`timescale 1ps/1ps
`celldefine
module kuls_tap (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VDDL,
    inout VSS
`endif
);
  specify
  endspecify
endmodule
`endcelldefine
