// ----------------------------------------------------------------------
// cml_lat_x1.v
// CML D latch, transparent while CKP is high
// ----------------------------------------------------------------------

`timescale 1ps / 1ps

module cml_lat_x1 (
    input  DP,
    input  DN,
    input  CKP,
    input  CKN,
    output reg QP,
    output QN,
    inout  VDD,
    inout  VSS,
    inout  VBIAS
);

    assign QN = ~QP;

    always @(CKP or DP)
        if (CKP)
            QP = DP;

endmodule
