// ----------------------------------------------------------------------------
// bicmos_inv.v   npn13G2 follower inverter slice, Y = !A
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bicmos_inv (A, Y);
  input  A;
  output Y;

  assign Y = !A;
endmodule
