// ----------------------------------------------------------------------------
// cmos_inv.v   CMOS inverter slice, Y = !A
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module cmos_inv (A, Y);
  input  A;
  output Y;

  assign Y = !A;
endmodule
