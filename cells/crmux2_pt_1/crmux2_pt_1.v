`timescale 1ns / 1ps

module crmux2_pt_1 (D0, D1, S, Y);
  input D0;
  input D1;
  input S;
  output Y;

  assign Y = S ? D1 : D0;
endmodule
