// ----------------------------------------------------------------------
// cml_tap.v
// Substrate and well tie, row end
// ----------------------------------------------------------------------

`timescale 1ps / 1ps

module cml_tap (
    inout VDD,
    inout VSS,
    inout VBIAS
);
endmodule
