// ----------------------------------------------------------------------------
// ring_en.v   ring enable slice, Y = !(A & EN)
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module ring_en (A, EN, Y);
  input  A;
  input  EN;
  output Y;

  assign Y = !(A & EN);
endmodule
