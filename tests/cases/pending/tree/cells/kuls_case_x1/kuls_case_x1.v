// test case
`timescale 1ns/1ps
`celldefine
module kuls_case_x1 (input A, output X);
  buf (X, A);
  specify
    (A => X) = (1.0, 1.0);
  endspecify
endmodule
`endcelldefine
