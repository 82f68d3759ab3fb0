// drecl_latch_x1.v : behavioural model, written by drecl; delays from lib/tt/drecl_tt.lib
`timescale 1ps/1fs
module drecl_latch_x1 (D, D_N, CLK, CLK_N, Q, Q_N, VB, VCC, VEE);
  input  D;
  input  D_N;
  input  CLK;
  input  CLK_N;
  output Q;
  output Q_N;
  inout  VB;
  inout  VCC;
  inout  VEE;

  reg IQ;
  always @* if (CLK) IQ = D;
  wire IQN = ~IQ;

  assign Q = IQ;
  assign Q_N = IQN;

  specify
    if (CLK) (D => Q) = (13.2, 13.4);
    if (CLK) (D_N => Q) = (13.2, 13.4);
    (posedge CLK => (Q : D)) = (15.8, 16.0);
    (negedge CLK_N => (Q : D)) = (15.8, 16.0);
    if (CLK) (D => Q_N) = (13.2, 13.4);
    if (CLK) (D_N => Q_N) = (13.2, 13.4);
    (posedge CLK => (Q_N : D)) = (15.8, 16.0);
    (negedge CLK_N => (Q_N : D)) = (15.8, 16.0);
    $setup(D, negedge CLK, 9.4);
    $hold(negedge CLK, D, -1.9);
    $width(posedge CLK, 10.4);
  endspecify
endmodule
