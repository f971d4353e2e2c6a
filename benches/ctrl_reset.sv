// Controller reset test
`timescale 1ns / 1ps

module ctrl_reset_tb;

    // sibra_ctrl by default; ROW_BITS = 6 and COLUMN_BITS = 3 take sibra64_ctrl
    parameter int ROW_BITS = 4;
    parameter int COLUMN_BITS = 1;

    localparam int ADDRESS_BITS = ROW_BITS + COLUMN_BITS;
    localparam int MUX = 2 ** COLUMN_BITS;
    localparam int OUTPUTS = ROW_BITS + MUX + 13;
    localparam real PERIOD = 20.0;
    localparam int CYCLES_AFTER_RELEASE = 8;

    // Every input but RST_N unknown until driven
    logic                              CLK;
    logic                              RST_N;
    logic                              CS;
    logic                              WE;
    logic [ADDRESS_BITS-1:0]           A;
    logic [7:0]                        D;
    logic                              SLEEP;
    wire  [ADDRESS_BITS-1:COLUMN_BITS] AR;
    wire                               EN;
    wire  [MUX-1:0]                    COL;
    wire  [7:0]                        DW;
    wire                               WEN;
    wire                               ISO;
    wire                               RET;
    wire                               READY;

    // Take the top by name, without parameters, so the gate netlist fits too
    if (ROW_BITS == 6 && COLUMN_BITS == 3) begin : sibra64
        sibra64_ctrl dut (
            .CLK(CLK), .RST_N(RST_N), .CS(CS), .WE(WE), .A(A), .D(D), .SLEEP(SLEEP),
            .AR(AR), .EN(EN), .COL(COL), .DW(DW), .WEN(WEN), .ISO(ISO), .RET(RET), .READY(READY)
        );
    end else begin : sibra
        sibra_ctrl dut (
            .CLK(CLK), .RST_N(RST_N), .CS(CS), .WE(WE), .A(A), .D(D), .SLEEP(SLEEP),
            .AR(AR), .EN(EN), .COL(COL), .DW(DW), .WEN(WEN), .ISO(ISO), .RET(RET), .READY(READY)
        );
    end

    wire [OUTPUTS-1:0] outputs = {AR, EN, COL, DW, WEN, ISO, RET, READY};
    string names [OUTPUTS];
    logic checking = 1'b0;
    logic [OUTPUTS-1:0] ever_unknown = '0;
    logic clock_running = 1'b0;

    // Name the output bits, most significant first
    initial begin
        int index;
        index = 0;
        for (int b = ADDRESS_BITS - 1; b >= COLUMN_BITS; b--) begin
            names[index] = $sformatf("AR[%0d]", b);
            index++;
        end
        names[index] = "EN";
        index++;
        for (int b = MUX - 1; b >= 0; b--) begin
            names[index] = $sformatf("COL[%0d]", b);
            index++;
        end
        for (int b = 7; b >= 0; b--) begin
            names[index] = $sformatf("DW[%0d]", b);
            index++;
        end
        names[index] = "WEN";
        names[index + 1] = "ISO";
        names[index + 2] = "RET";
        names[index + 3] = "READY";
    end

    // Mark every output bit that is ever X or Z while checked
    always @(outputs or checking) begin
        if (checking)
            for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
                if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                    if (!ever_unknown[bit_index])
                        $display("ctrl_reset_tb: %s is %b at %0t ps", names[OUTPUTS - 1 - bit_index],
                                 outputs[bit_index], $time);
                    ever_unknown[bit_index] = 1'b1;
                end
    end

    always begin
        #(PERIOD / 2);
        if (clock_running) CLK = ~CLK;
    end

    task automatic show(input string step);
        $display("ctrl_reset_tb: %-24s AR %b EN %b COL %b DW %b WEN %b ISO %b RET %b READY %b",
                 step, AR, EN, COL, DW, WEN, ISO, RET, READY);
    endtask

    initial begin
        // Assert reset at time 0
        // A nonblocking assignment reaches every process after it waits, so the flip-flops
        // see the edge into reset.
        RST_N <= 1'b0;
        #1;
        checking = 1'b1;
        show("reset, inputs unknown");

        // Drive the inputs with an access pending
        #4;
        CLK = 1'b0;
        CS = 1'b1;
        WE = 1'b1;
        A = ADDRESS_BITS'(21);
        D = 8'hA5;
        SLEEP = 1'b0;
        clock_running = 1'b1;
        repeat (2) @(posedge CLK);
        #2;
        show("reset, inputs driven");

        // Release reset between edges
        @(negedge CLK);
        RST_N = 1'b1;
        #1;
        show("released");
        for (int cycle = 1; cycle <= CYCLES_AFTER_RELEASE; cycle++) begin
            @(posedge CLK);
            #2;
            show($sformatf("edge %0d after release", cycle));
            WE = cycle[0];
            A = A + ADDRESS_BITS'(7);
            D = ~D;
        end

        $display("unknown_outputs = %0d", $countones(ever_unknown));
        $finish;
    end

    // Stop a hung run
    initial begin
        #(PERIOD * 40);
        $display("ctrl_reset_tb: time-out");
        $fatal(1);
    end

endmodule
