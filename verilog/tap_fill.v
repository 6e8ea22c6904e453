// ----------------------------------------------------------------------------
// tap_fill.v   NWell and substrate tie slice, no logic
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tap_fill ();
endmodule
