// drecl_mux2_x1.v : behavioural model, written by drecl; delays from lib/tt/drecl_tt.lib
`timescale 1ps/1fs
module drecl_mux2_x1 (A0, A0_N, A1, A1_N, S, S_N, Y, Y_N, VB, VCC, VEE);
  input  A0;
  input  A0_N;
  input  A1;
  input  A1_N;
  input  S;
  input  S_N;
  output Y;
  output Y_N;
  inout  VB;
  inout  VCC;
  inout  VEE;

  assign Y = (S & A1) | (~S & A0);
  assign Y_N = ~((S & A1) | (~S & A0));

  specify
    if (!S) (A0 => Y) = (11.1, 11.4);
    if (!S) (A0_N => Y) = (11.1, 11.4);
    if (S) (A1 => Y) = (11.1, 11.3);
    if (S) (A1_N => Y) = (11.1, 11.3);
    if (!A0 & A1) (S => Y) = (15.2, 15.5);
    if (!A0 & A1) (S_N => Y) = (15.2, 15.5);
    if (A0 & !A1) (S => Y) = (15.2, 15.5);
    if (A0 & !A1) (S_N => Y) = (15.2, 15.5);
    if (!S) (A0 => Y_N) = (11.1, 11.4);
    if (!S) (A0_N => Y_N) = (11.1, 11.4);
    if (S) (A1 => Y_N) = (11.1, 11.3);
    if (S) (A1_N => Y_N) = (11.1, 11.3);
    if (!A0 & A1) (S => Y_N) = (15.2, 15.6);
    if (!A0 & A1) (S_N => Y_N) = (15.2, 15.6);
    if (A0 & !A1) (S => Y_N) = (15.2, 15.5);
    if (A0 & !A1) (S_N => Y_N) = (15.2, 15.5);
  endspecify
endmodule
