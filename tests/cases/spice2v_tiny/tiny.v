// tiny from netlist.spice, written by scripts/spice2v.py
`timescale 1ns / 1ps

module tiny (clk, rst_n, d, q, high);
  input clk;
  input rst_n;
  input [1:0] d;
  output [1:0] q;
  output high;
  wire both;
  wire spare;

  sg13g2_and2_1 x1 (.X(both), .A(d[0]), .B(d[1]));
  sg13g2_dfrbpq_1 xff0 (.Q(q[0]), .CLK(clk), .D(both), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 xff1 (.Q(q[1]), .CLK(clk), .D(d[1]), .RESET_B(rst_n));
  sg13g2_tiehi xtie (.L_HI(high));
  sg13g2_inv_1 xspare (.Y(spare), .A(1'b0));
endmodule
