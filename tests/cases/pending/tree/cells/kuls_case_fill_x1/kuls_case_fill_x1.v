// test case
`celldefine
module kuls_case_fill_x1 ();
  specify
  endspecify
endmodule
`endcelldefine
