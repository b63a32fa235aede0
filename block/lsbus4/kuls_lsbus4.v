// KULS block lsbus4: a 4-bit bus from the VDDL (0.4 V) domain, level-shifted by four pre-instantiated KULS
// shifters of three kinds (kuls_tscwls_x1 twice, kuls_tscwls_x2, kuls_wls_x1), registered in kit flip-flops on
// VDD (1.2 V). The shifters are instantiated here (not inserted by UPF): OpenROAD's UPF path cannot place them
// at the top level (docs: toolchain notes). Instance -> master -> bit and the row orientation of each are in
// spec.yaml (shifters); floorplan.tcl places them, the block's checks read the placement back.
module kuls_lsbus4 (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [3:0] in_lo,   // VDDL domain
    output reg  [3:0] q
);
  wire [3:0] in_hi;

  kuls_tscwls_x1 u_ls0 (.A(in_lo[0]), .X(in_hi[0]));
  kuls_tscwls_x2 u_ls1 (.A(in_lo[1]), .X(in_hi[1]));
  kuls_wls_x1    u_ls2 (.A(in_lo[2]), .X(in_hi[2]));
  kuls_tscwls_x1 u_ls3 (.A(in_lo[3]), .X(in_hi[3]));

  always @(posedge clk or negedge rst_n)
    if (!rst_n) q <= 4'b0000;
    else        q <= in_hi;
endmodule
