// test case: the shifter is instantiated, the fill is placed by config.mk
module case_top (input wire a, output wire x);
  kuls_case_x1 u_ls (.A(a), .X(x));
endmodule
