// drecl_buf_x1.v : behavioural model, written by drecl; delays from lib/tt/drecl_tt.lib
`timescale 1ps/1fs
module drecl_buf_x1 (A, A_N, Y, Y_N, VB, VCC, VEE);
  input  A;
  input  A_N;
  output Y;
  output Y_N;
  inout  VB;
  inout  VCC;
  inout  VEE;

  assign Y = A;
  assign Y_N = ~A;

  specify
    (A => Y) = (4.1, 4.3);
    (A_N => Y) = (4.1, 4.3);
    (A => Y_N) = (4.1, 4.3);
    (A_N => Y_N) = (4.1, 4.3);
  endspecify
endmodule
