// drecl_bias.v : behavioural model, written by drecl; the cell has no logic
`timescale 1ps/1fs
module drecl_bias (VB, VCC, VEE);
  output VB;
  inout  VCC;
  inout  VEE;

endmodule
