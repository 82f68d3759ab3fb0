// drecl_div2_x1.v : behavioural model, written by drecl; delays from lib/tt/drecl_tt.lib
`timescale 1ps/1fs
module drecl_div2_x1 (CLK, CLK_N, Q, Q_N, VB, VCC, VEE);
  input  CLK;
  input  CLK_N;
  output Q;
  output Q_N;
  inout  VB;
  inout  VCC;
  inout  VEE;

  reg IQ = 1'b0;  // Q can power up high or low on the chip, and the model starts it low as sign-off does
  wire IQN = ~IQ;
  always @(posedge CLK) IQ <= IQN;

  assign Q = IQ;
  assign Q_N = IQN;

  specify
    (posedge CLK => (Q : IQN)) = (16.2, 15.9);
    (negedge CLK_N => (Q : IQN)) = (16.2, 15.9);
    (posedge CLK => (Q_N : IQN)) = (15.7, 16.4);
    (negedge CLK_N => (Q_N : IQN)) = (15.7, 16.4);
    $width(posedge CLK, 8.8);
    $width(negedge CLK, 11.7);
  endspecify
endmodule
