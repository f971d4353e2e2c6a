// SIBRA access and sleep controller

module sibra_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CS,
    input  logic       WE,
    input  logic [4:0] A,
    input  logic [7:0] D,
    input  logic       SLEEP,
    output logic [4:1] AR,
    output logic       EN,
    output logic [1:0] COL,
    output logic [7:0] DW,
    output logic       WEN,
    output logic       ISO,
    output logic       RET,
    output logic       READY
);

    logic column;

    // Register address and data
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            AR     <= '0;
            column <= 1'b0;
            DW     <= '0;
        end else begin
            AR     <= A[4:1];
            column <= A[0];
            DW     <= D;
        end
    end

    // Close both column gates while ISO is high, so the sense amplifiers' pull-ups
    // never reach a floating bitline in retention
    assign COL = ISO ? 2'b00 : {column, ~column};

    // Sequence sleep and wake
    // RET is the sampled SLEEP. ISO and READY follow from RET, so the wake state
    // (RET low, READY low) lasts exactly one cycle, SETTLE_CYCLES = 1.
    // Reset enters wake and clears RET only, so the header drivers make the switch.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            RET   <= 1'b0;
            ISO   <= 1'b1;
            READY <= 1'b0;
        end else begin
            RET   <= SLEEP;
            ISO   <= SLEEP | RET;
            READY <= !SLEEP && !RET;
        end
    end

    // Take an access
    // READY here is its value before the edge, so the edge that raises READY takes no access.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            EN  <= 1'b0;
            WEN <= 1'b0;
        end else begin
            EN  <= CS && !SLEEP && READY;
            WEN <= CS && WE && !SLEEP && READY;
        end
    end

endmodule
