// ----------------------------------------------------------------------
// cml_div2_x1.v
// CML static divide-by-2, output toggles as CKP rises
// ----------------------------------------------------------------------

`timescale 1ps / 1ps

module cml_div2_x1 (
    input  CKP,
    input  CKN,
    output reg QP,
    output QN,
    inout  VDD,
    inout  VSS,
    inout  VBIAS
);

    // no reset: the power-up state is given to the logic check
    initial QP = 1'b0;

    assign QN = ~QP;

    always @(posedge CKP)
        QP <= ~QP;

endmodule
