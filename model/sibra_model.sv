// SIBRA macro, real-number model

`timescale 1ns / 1fs

module sibra_model #(
    parameter int ROW_BITS = 4,
    parameter int COLUMN_BITS = 1,
    parameter real VDD_V = 1.2,
    parameter real VRET_V = 0.8,
    parameter real T_WLEN_NS = 0.47,
    parameter real T_WL_NS = 0.29,
    parameter real C_BL_FF = 47.0,
    parameter real V_SPLIT_V = 0.1,
    parameter real I_READ_UA = 53.7,
    parameter real T_SAE_NS = 0.52,
    parameter real T_SENSE_RISE_NS = 0.33,
    parameter real T_SENSE_FALL_NS = 0.28,
    parameter real T_OUT_RISE_NS = 0.06,
    parameter real T_OUT_FALL_NS = 0.08,
    parameter real I_LEAK_CELL_PA = 9.1,
    parameter real QCRIT_IDLE_Q1_FC = 20.0,
    parameter real QCRIT_IDLE_Q0_FC = 20.0,
    parameter real QCRIT_IDLE_QB1_FC = 20.0,
    parameter real QCRIT_IDLE_QB0_FC = 20.0,
    parameter real QCRIT_READ_Q1_FC = 15.0,
    parameter real QCRIT_READ_Q0_FC = 15.0,
    parameter real QCRIT_READ_QB1_FC = 15.0,
    parameter real QCRIT_READ_QB0_FC = 15.0,
    parameter real QCRIT_HALF_Q1_FC = 15.0,
    parameter real QCRIT_HALF_Q0_FC = 15.0,
    parameter real QCRIT_HALF_QB1_FC = 15.0,
    parameter real QCRIT_HALF_QB0_FC = 15.0,
    parameter real QCRIT_RETENTION_Q1_FC = 12.0,
    parameter real QCRIT_RETENTION_Q0_FC = 12.0,
    parameter real QCRIT_RETENTION_QB1_FC = 12.0,
    parameter real QCRIT_RETENTION_QB0_FC = 12.0
) (
    input  logic                            CLK,
    input  logic                            RST_N,
    input  logic                            CS,
    input  logic                            WE,
    input  logic [ROW_BITS+COLUMN_BITS-1:0] A,
    input  logic [7:0]                      D,
    input  logic                            SLEEP,
    output logic [7:0]                      Q,
    output logic                            READY
);

    logic [ROW_BITS+COLUMN_BITS-1:COLUMN_BITS] ar;
    logic                                      en;
    logic [2**COLUMN_BITS-1:0]                 col;
    logic [7:0]                                dw;
    logic                                      wen;
    logic                                      iso;
    logic                                      ret;

    // Take the macro's own controller top where it has one, so its wiring is simulated too
    if (ROW_BITS == 6 && COLUMN_BITS == 3) begin : sibra64
        sibra64_ctrl ctrl (
            .CLK(CLK), .RST_N(RST_N), .CS(CS), .WE(WE), .A(A), .D(D), .SLEEP(SLEEP),
            .AR(ar), .EN(en), .COL(col), .DW(dw), .WEN(wen), .ISO(iso), .RET(ret), .READY(READY)
        );
    end else begin : sibra
        sibra_ctrl #(.ROW_BITS(ROW_BITS), .COLUMN_BITS(COLUMN_BITS)) ctrl (
            .CLK(CLK), .RST_N(RST_N), .CS(CS), .WE(WE), .A(A), .D(D), .SLEEP(SLEEP),
            .AR(ar), .EN(en), .COL(col), .DW(dw), .WEN(wen), .ISO(iso), .RET(ret), .READY(READY)
        );
    end

    sibra_core #(
        .ROWS(2 ** ROW_BITS),
        .COLUMNS(8 * 2 ** COLUMN_BITS),
        .VDD_V(VDD_V),
        .VRET_V(VRET_V),
        .T_WLEN_NS(T_WLEN_NS),
        .T_WL_NS(T_WL_NS),
        .C_BL_FF(C_BL_FF),
        .V_SPLIT_V(V_SPLIT_V),
        .I_READ_UA(I_READ_UA),
        .T_SAE_NS(T_SAE_NS),
        .T_SENSE_RISE_NS(T_SENSE_RISE_NS),
        .T_SENSE_FALL_NS(T_SENSE_FALL_NS),
        .T_OUT_RISE_NS(T_OUT_RISE_NS),
        .T_OUT_FALL_NS(T_OUT_FALL_NS),
        .I_LEAK_CELL_PA(I_LEAK_CELL_PA),
        .QCRIT_IDLE_Q1_FC(QCRIT_IDLE_Q1_FC),
        .QCRIT_IDLE_Q0_FC(QCRIT_IDLE_Q0_FC),
        .QCRIT_IDLE_QB1_FC(QCRIT_IDLE_QB1_FC),
        .QCRIT_IDLE_QB0_FC(QCRIT_IDLE_QB0_FC),
        .QCRIT_READ_Q1_FC(QCRIT_READ_Q1_FC),
        .QCRIT_READ_Q0_FC(QCRIT_READ_Q0_FC),
        .QCRIT_READ_QB1_FC(QCRIT_READ_QB1_FC),
        .QCRIT_READ_QB0_FC(QCRIT_READ_QB0_FC),
        .QCRIT_HALF_Q1_FC(QCRIT_HALF_Q1_FC),
        .QCRIT_HALF_Q0_FC(QCRIT_HALF_Q0_FC),
        .QCRIT_HALF_QB1_FC(QCRIT_HALF_QB1_FC),
        .QCRIT_HALF_QB0_FC(QCRIT_HALF_QB0_FC),
        .QCRIT_RETENTION_Q1_FC(QCRIT_RETENTION_Q1_FC),
        .QCRIT_RETENTION_Q0_FC(QCRIT_RETENTION_Q0_FC),
        .QCRIT_RETENTION_QB1_FC(QCRIT_RETENTION_QB1_FC),
        .QCRIT_RETENTION_QB0_FC(QCRIT_RETENTION_QB0_FC)
    ) core (
        .CLK(CLK), .AR(ar), .EN(en), .COL(col), .DW(dw), .WEN(wen), .ISO(iso), .RET(ret), .Q(Q)
    );

endmodule
