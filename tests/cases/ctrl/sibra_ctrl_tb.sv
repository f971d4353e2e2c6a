// Controller sequence testbench
`timescale 1ns / 1ps

module sibra_ctrl_tb;

    localparam real PERIOD = 20.0;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b1;
    logic       CS = 1'b0;
    logic       WE = 1'b0;
    logic [4:0] A = '0;
    logic [7:0] D = '0;
    logic       SLEEP = 1'b0;
    wire  [4:1] AR;
    wire        EN;
    wire  [1:0] COL;
    wire  [7:0] DW;
    wire        WEN;
    wire        ISO;
    wire        RET;
    wire        READY;

    logic clock_running = 1'b1;
    integer failures = 0;
    integer unknown_outputs = 0;
    logic [20:0] ever_unknown = '0;
    logic reset_done = 1'b0;

    sibra_ctrl dut (
        .CLK(CLK), .RST_N(RST_N), .CS(CS), .WE(WE), .A(A), .D(D), .SLEEP(SLEEP),
        .AR(AR), .EN(EN), .COL(COL), .DW(DW), .WEN(WEN), .ISO(ISO), .RET(RET), .READY(READY)
    );

    // Clock, stoppable in retain
    always begin
        #(PERIOD / 2);
        if (clock_running) CLK = ~CLK;
        else CLK = 1'b0;
    end

    // Mark unknown outputs from reset on
    wire [20:0] outputs = {AR, EN, COL, DW, WEN, ISO, RET, READY};
    always @(outputs or reset_done) begin
        if (reset_done)
            for (int bit_index = 0; bit_index < 21; bit_index++)
                if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) ever_unknown[bit_index] = 1'b1;
    end

    task automatic check(input string step, input logic en, input logic wen, input logic ret,
                         input logic iso, input logic ready);
        if ({EN, WEN, RET, ISO, READY} !== {en, wen, ret, iso, ready}) begin
            failures++;
            $display("FAIL %s: EN WEN RET ISO READY = %b %b %b %b %b, expected %b %b %b %b %b",
                     step, EN, WEN, RET, ISO, READY, en, wen, ret, iso, ready);
        end else begin
            $display("ok   %s: EN WEN RET ISO READY = %b %b %b %b %b", step, EN, WEN, RET, ISO, READY);
        end
    endtask

    task automatic check_access(input string step, input logic [4:0] address, input logic [7:0] data);
        logic [1:0] column;
        column = address[0] ? 2'b10 : 2'b01;
        if (AR !== address[4:1] || COL !== column || DW !== data) begin
            failures++;
            $display("FAIL %s: AR %h COL %b DW %h, expected %h %b %h", step, AR, COL, DW, address[4:1], column, data);
        end else begin
            $display("ok   %s: AR %h COL %b DW %h", step, AR, COL, DW);
        end
    endtask

    // Launch inputs just after an edge, check 2 ns after the next
    // Release reset at a falling edge; the next rising edge must take no access
    task automatic release_reset();
        @(negedge CLK);
        RST_N = 1'b1;
        @(posedge CLK);
        #2;
        check("first edge after reset takes no access", 0, 0, 0, 0, 1);
    endtask

    task automatic cycle(input logic cs, input logic we, input logic [4:0] address,
                         input logic [7:0] data, input logic sleep);
        CS = cs;
        WE = we;
        A = address;
        D = data;
        SLEEP = sleep;
        @(posedge CLK);
        #2;
    endtask

    initial begin
        // Assert reset before the first clock edge
        $display("sibra_ctrl_tb: reset");
        #1;
        RST_N = 1'b0;
        #1;
        reset_done = 1'b1;
        check("in reset", 0, 0, 0, 1, 0);

        // Release reset with an access pending
        CS = 1'b1;
        WE = 1'b1;
        A = 5'd5;
        D = 8'hA5;
        release_reset();

        $display("sibra_ctrl_tb: write and read");
        cycle(1, 1, 5'd5, 8'hA5, 0);
        check("write", 1, 1, 0, 0, 1);
        check_access("write", 5'd5, 8'hA5);
        cycle(1, 0, 5'd12, 8'h3C, 0);
        check("read", 1, 0, 0, 0, 1);
        check_access("read", 5'd12, 8'h3C);
        cycle(0, 0, 5'd12, 8'h3C, 0);
        check("idle", 0, 0, 0, 0, 1);

        $display("sibra_ctrl_tb: sleep entry with CS and WE high");
        cycle(1, 1, 5'd31, 8'hFF, 1);
        check("sleep entry edge", 0, 0, 1, 1, 0);
        cycle(1, 1, 5'd31, 8'hFF, 1);
        check("retain", 0, 0, 1, 1, 0);

        $display("sibra_ctrl_tb: clock stopped in retain");
        @(negedge CLK);
        clock_running = 1'b0;
        #(10 * PERIOD);
        check("retain, clock stopped", 0, 0, 1, 1, 0);
        clock_running = 1'b1;

        $display("sibra_ctrl_tb: wake with CS and WE high");
        cycle(1, 1, 5'd6, 8'h5A, 0);
        check("edge 0", 0, 0, 0, 1, 0);
        cycle(1, 1, 5'd17, 8'hC3, 0);
        check("edge 1 takes no access", 0, 0, 0, 0, 1);
        cycle(1, 0, 5'd6, 8'h5A, 0);
        check("edge 2 read", 1, 0, 0, 0, 1);
        check_access("edge 2 read", 5'd6, 8'h5A);

        $display("sibra_ctrl_tb: reset in retain");
        cycle(0, 0, 5'd0, 8'h00, 1);
        check("retain again", 0, 0, 1, 1, 0);
        #3;
        RST_N = 1'b0;
        #1;
        check("reset in retain clears RET", 0, 0, 0, 1, 0);
        SLEEP = 1'b0;
        CS = 1'b1;
        release_reset();
        cycle(1, 1, 5'd1, 8'h81, 0);
        check("write after reset", 1, 1, 0, 0, 1);
        check_access("write after reset", 5'd1, 8'h81);

        for (int bit_index = 0; bit_index < 21; bit_index++) unknown_outputs += ever_unknown[bit_index];
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a hung run
    initial begin
        #5000;
        $display("sibra_ctrl_tb: time-out");
        $display("failures = %0d", failures + 1);
        $fatal(1);
    end

endmodule
