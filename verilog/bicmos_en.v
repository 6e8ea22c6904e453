// ----------------------------------------------------------------------------
// bicmos_en.v   npn13G2 enable stage slice, Y = !(A & EN)
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bicmos_en (A, EN, Y);
  input  A;
  input  EN;
  output Y;

  assign Y = !(A & EN);
endmodule
