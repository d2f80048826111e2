`timescale 1ns / 1ps

module creinvn_2 (A, TE_B, Z);
  input A;
  input TE_B;
  output Z;

  notif0 (Z, A, TE_B);
endmodule
