// kuls_wls_x1: two-supply low-to-high level shifter of the KULS library (IHP SG13G2). X follows A.
// Written by kuls.views.verilog from kuls_wls_x1_typ_1p20V_0p40V_27C.lib; do not edit.
// specify (ps): min:typ:max = smallest table entry : entry at input transition 6 ns, load 100 fF (the paper's
//   bench point) : largest table entry, of the Liberty cell_rise / cell_fall tables of A->X.
// Power pins are ports only with `define USE_POWER_PINS; the model ignores their levels.
`timescale 1ps/1ps
`celldefine
module kuls_wls_x1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VDDL,
    inout VSS,
`endif
    input A,
    output X
);
  buf (X, A);
  specify
    (A => X) = (7511:11653:11653, 4207:8273:8273);
  endspecify
endmodule
`endcelldefine
