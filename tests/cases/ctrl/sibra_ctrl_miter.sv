// Controller miter against the previous sequencer

module sibra_ctrl_miter (
    input logic       CLK,
    input logic       RST_N,
    input logic       CS,
    input logic       WE,
    input logic [4:0] A,
    input logic [7:0] D,
    input logic       SLEEP
);

    wire [18:0] reference;
    wire [18:0] outputs;

    sibra_ctrl_old old_ctrl (
        .CLK(CLK), .RST_N(RST_N), .CS(CS), .WE(WE), .A(A), .D(D), .SLEEP(SLEEP),
        .AR(reference[18:15]), .EN(reference[14]), .COL(reference[13:12]), .DW(reference[11:4]),
        .WEN(reference[3]), .ISO(reference[2]), .RET(reference[1]), .READY(reference[0])
    );

    sibra_ctrl new_ctrl (
        .CLK(CLK), .RST_N(RST_N), .CS(CS), .WE(WE), .A(A), .D(D), .SLEEP(SLEEP),
        .AR(outputs[18:15]), .EN(outputs[14]), .COL(outputs[13:12]), .DW(outputs[11:4]),
        .WEN(outputs[3]), .ISO(outputs[2]), .RET(outputs[1]), .READY(outputs[0])
    );

    // Start both in reset
    logic started = 1'b0;
    always @(posedge CLK) started <= 1'b1;

    always @* begin
        if (!started) assume (!RST_N);
        assert (outputs == reference);
    end

endmodule
