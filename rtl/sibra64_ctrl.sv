// SIBRA-64 access and sleep controller

module sibra64_ctrl #(
    parameter int SETTLE_CYCLES = 1
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CS,
    input  logic       WE,
    input  logic [8:0] A,
    input  logic [7:0] D,
    input  logic       SLEEP,
    output logic [8:3] AR,
    output logic       EN,
    output logic [7:0] COL,
    output logic [7:0] DW,
    output logic       WEN,
    output logic       ISO,
    output logic       RET,
    output logic       READY,
    output logic       CLK_WL
);

    // Take 64 rows and an 8:1 column mux
    sibra_ctrl #(
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .ROW_BITS(6),
        .COLUMN_BITS(3)
    ) ctrl (
        .CLK(CLK), .RST_N(RST_N), .CS(CS), .WE(WE), .A(A), .D(D), .SLEEP(SLEEP),
        .AR(AR), .EN(EN), .COL(COL), .DW(DW), .WEN(WEN), .ISO(ISO), .RET(RET), .READY(READY),
        .CLK_WL(CLK_WL)
    );

endmodule
