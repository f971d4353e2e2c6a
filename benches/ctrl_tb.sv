// Controller logic bench around the model

`timescale 1ns / 1fs
`include "ctrl_tb_parameters.svh"

module ctrl_tb;

    // sibra by default; ROW_BITS = 6 and COLUMN_BITS = 3 make sibra64
    parameter int ROW_BITS = 4;
    parameter int COLUMN_BITS = 1;

    localparam int ADDRESS_BITS = ROW_BITS + COLUMN_BITS;
    localparam int WORDS = 2 ** ADDRESS_BITS;
    localparam int MUX = 2 ** COLUMN_BITS;
    localparam int CONTROLS = ROW_BITS + MUX + 13;
    localparam real PERIOD_NS = 20.0;
    localparam real STROBE_NS = 9.0;
    localparam real GUARD_NS = 20000.0 * WORDS / 32;
    localparam int STOPPED_PERIODS = 10;

    typedef enum int {NONE, READ, WRITE} access_t;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cs = 1'b0;
    logic       we = 1'b0;
    logic [ADDRESS_BITS-1:0] a = '0;
    logic [7:0] d = '0;
    logic       sleep = 1'b0;
    wire  [7:0] q;
    wire        ready;

    logic       clock_running = 1'b1;
    int         edges = 0;
    logic [7:0] memory [0:WORDS-1];
    logic [7:0] expect_q = 'x;
    int         failures = 0;
    int         checks = 0;
    int         taken_reads = 0;
    int         taken_writes = 0;
    logic [ADDRESS_BITS-1:COLUMN_BITS] taken_row;
    logic [MUX-1:0] taken_column;

    sibra_model #(`SIBRA_PARAMETERS, .ROW_BITS(ROW_BITS), .COLUMN_BITS(COLUMN_BITS)) dut (
        .CLK(clk), .RST_N(rst_n), .CS(cs), .WE(we), .A(a), .D(d), .SLEEP(sleep), .Q(q), .READY(ready)
    );

    // Run the clock at 50 MHz, held low while stopped
    always begin
        #(PERIOD_NS / 2);
        if (clock_running) clk = ~clk;
        else clk = 1'b0;
    end

    always @(posedge clk)
        edges++;

    // Record every access as WLEN rises
    always @(posedge dut.core.wlen) begin
        if (dut.wen) taken_writes++;
        else taken_reads++;
        taken_row = dut.ar;
        taken_column = dut.col;
    end

    // Watch the controller outputs and READY from reset on, and Q from the first read on
    wire [CONTROLS-1:0] controls = {dut.ar, dut.en, dut.col, dut.dw, dut.wen, dut.iso, dut.ret, ready};
    string              control_names [CONTROLS];
    logic               watching = 1'b0;
    logic               watching_q = 1'b0;
    logic [CONTROLS-1:0] unknown_controls = '0;
    logic [7:0]         unknown_q = '0;

    // Name the control bits, most significant first
    initial begin
        int index;
        index = 0;
        for (int b = ADDRESS_BITS - 1; b >= COLUMN_BITS; b--) begin
            control_names[index] = $sformatf("AR[%0d]", b);
            index++;
        end
        control_names[index] = "EN";
        index++;
        for (int b = MUX - 1; b >= 0; b--) begin
            control_names[index] = $sformatf("COL[%0d]", b);
            index++;
        end
        for (int b = 7; b >= 0; b--) begin
            control_names[index] = $sformatf("DW[%0d]", b);
            index++;
        end
        control_names[index] = "WEN";
        control_names[index + 1] = "ISO";
        control_names[index + 2] = "RET";
        control_names[index + 3] = "READY";
    end

    always @(controls or watching) begin
        if (watching)
            for (int index = 0; index < CONTROLS; index++)
                if (controls[index] !== 1'b0 && controls[index] !== 1'b1 && !unknown_controls[index]) begin
                    unknown_controls[index] = 1'b1;
                    $display("ctrl_tb: FAIL %s is %b at %0.3f ns", control_names[CONTROLS - 1 - index], controls[index],
                             $realtime);
                end
    end

    always @(q or watching_q) begin
        if (watching_q)
            for (int index = 0; index < 8; index++)
                if (q[index] !== 1'b0 && q[index] !== 1'b1 && !unknown_q[index]) begin
                    unknown_q[index] = 1'b1;
                    $display("ctrl_tb: FAIL Q[%0d] is %b at %0.3f ns", index, q[index], $realtime);
                end
    end

    // Give each word data unlike that of every word one address bit away
    function automatic logic [7:0] pattern(input int word);
        return 8'(word * 29) ^ 8'hC6 ^ (word >= 256 ? 8'h5A : 8'h00);
    endfunction

    function automatic logic [MUX-1:0] column_select(input logic [ADDRESS_BITS-1:0] word);
        return MUX'(1) << word[COLUMN_BITS-1:0];
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("ctrl_tb: FAIL %s", message);
    endtask

    task automatic check_level(input string step_name, input string signal, input logic value, input logic expected);
        checks++;
        if (value !== expected)
            fail($sformatf("%s: %s is %b, expected %b", step_name, signal, value, expected));
    endtask

    task automatic check_q(input string step_name);
        checks++;
        if (q !== expect_q)
            fail($sformatf("%s: Q is %h, expected %h", step_name, q, expect_q));
    endtask

    task automatic check_taken(input string step_name, input access_t access, input logic [ADDRESS_BITS-1:0] word,
                               input int reads, input int writes);
        checks++;
        if (reads != (access == READ ? 1 : 0) || writes != (access == WRITE ? 1 : 0))
            fail($sformatf("%s: %0d reads and %0d writes taken, expected %s", step_name, reads, writes, access.name()));
        else if (access != NONE && (taken_row !== word[ADDRESS_BITS-1:COLUMN_BITS] ||
                                    taken_column !== column_select(word)))
            fail($sformatf("%s: row %0d column select %b opened, expected row %0d and %b", step_name,
                           taken_row, taken_column, word[ADDRESS_BITS-1:COLUMN_BITS], column_select(word)));
    endtask

    // Expect ISO high exactly while READY is low, and every column gate closed while it is high
    task automatic check_isolation(input string step_name, input logic expected);
        check_level(step_name, "ISO", dut.iso, expected);
        checks++;
        if (dut.iso === 1'b1 && dut.col !== '0)
            fail($sformatf("%s: COL is %b with ISO high", step_name, dut.col));
    endtask

    // Drive the inputs of the next edge now, then check that edge at the strobe
    task automatic step(input string step_name, input logic select, input logic write,
                        input logic [ADDRESS_BITS-1:0] word, input logic [7:0] data, input logic sleep_request,
                        input access_t access, input logic ready_after, input logic ret_after);
        int reads_before;
        int writes_before;
        cs = select;
        we = write;
        a = word;
        d = data;
        sleep = sleep_request;
        reads_before = taken_reads;
        writes_before = taken_writes;
        @(posedge clk);
        #(STROBE_NS);

        if (access == WRITE)
            memory[word] = data;
        if (access == READ)
            expect_q = memory[word];
        check_taken(step_name, access, word, taken_reads - reads_before, taken_writes - writes_before);
        check_level(step_name, "READY", ready, ready_after);
        check_level(step_name, "RET", dut.ret, ret_after);
        check_isolation(step_name, ~ready_after);
        check_q(step_name);
        if (access == READ)
            watching_q = 1'b1;
    endtask

    task automatic write(input int word, input logic [7:0] data);
        step($sformatf("write of word %0d", word), 1'b1, 1'b1, word, data, 1'b0, WRITE, 1'b1, 1'b0);
    endtask

    task automatic read(input int word);
        step($sformatf("read of word %0d", word), 1'b1, 1'b0, word, ~memory[word], 1'b0, READ, 1'b1, 1'b0);
    endtask

    task automatic idle(input string step_name, input logic write, input int word);
        step(step_name, 1'b0, write, word, ~memory[word], 1'b0, NONE, 1'b1, 1'b0);
    endtask

    task automatic read_all(input string section);
        $display("ctrl_tb: %s, every word read", section);
        for (int index = 0; index < WORDS; index++)
            read((index * 13 + 7) % WORDS);
    endtask

    initial begin
        int edges_before;
        int reads_before;
        int writes_before;

        for (int word = 0; word < WORDS; word++)
            memory[word] = 'x;

        // Assert reset at time 0 with a write pending
        // A nonblocking assignment reaches the flip-flops after they wait, so they see the edge into reset.
        $display("ctrl_tb: reset with a write pending");
        rst_n <= 1'b0;
        #1;
        watching = 1'b1;
        check_level("in reset", "READY", ready, 1'b0);
        check_level("in reset", "RET", dut.ret, 1'b0);
        check_isolation("in reset", 1'b1);
        step("edge in reset", 1'b1, 1'b1, 21, 8'hA5, 1'b0, NONE, 1'b0, 1'b0);
        step("edge in reset", 1'b1, 1'b1, 21, 8'hA5, 1'b0, NONE, 1'b0, 1'b0);

        // Release reset between edges
        #2;
        rst_n = 1'b1;
        step("first edge after release", 1'b1, 1'b1, 21, 8'hA5, 1'b0, NONE, 1'b1, 1'b0);

        $display("ctrl_tb: writes of distinct words, Q unchanged by writes");
        write(0, pattern(0));
        read(0);
        for (int word = 1; word < WORDS; word++)
            write(word, pattern(word));
        read_all("writes done");

        $display("ctrl_tb: Q held through writes and idle cycles");
        read(5);
        write(6, ~pattern(6));
        idle("idle, WE high", 1'b1, 5);
        idle("idle, WE low", 1'b0, 11);
        write(5, ~pattern(5));
        idle("idle after a write", 1'b0, 5);
        read(5);
        read(6);

        $display("ctrl_tb: sleep entry with CS and WE high");
        step("sleep entry edge", 1'b1, 1'b1, 9, ~memory[9], 1'b1, NONE, 1'b0, 1'b1);
        step("retention, read request", 1'b1, 1'b0, 12, 8'h00, 1'b1, NONE, 1'b0, 1'b1);
        step("retention, write request", 1'b1, 1'b1, 12, ~memory[12], 1'b1, NONE, 1'b0, 1'b1);

        // Stop the clock in retention and move the other inputs
        $display("ctrl_tb: clock stopped in retention");
        clock_running = 1'b0;
        edges_before = edges;
        reads_before = taken_reads;
        writes_before = taken_writes;
        for (int period = 0; period < STOPPED_PERIODS; period++) begin
            #(PERIOD_NS);
            cs = period[0];
            we = 1'b1;
            a = period;
            d = ~memory[period];
        end
        checks++;
        if (edges != edges_before)
            fail($sformatf("clock stopped: %0d edges", edges - edges_before));
        check_taken("clock stopped", NONE, 0, taken_reads - reads_before, taken_writes - writes_before);
        check_level("clock stopped", "READY", ready, 1'b0);
        check_level("clock stopped", "RET", dut.ret, 1'b1);
        check_isolation("clock stopped", 1'b1);
        check_q("clock stopped");
        clock_running = 1'b1;

        $display("ctrl_tb: wake with an access request at edge 1");
        step("clock running again", 1'b1, 1'b1, 3, ~memory[3], 1'b1, NONE, 1'b0, 1'b1);
        step("edge 0", 1'b1, 1'b1, 14, ~memory[14], 1'b0, NONE, 1'b0, 1'b0);
        step("edge 1", 1'b1, 1'b1, 17, ~memory[17], 1'b0, NONE, 1'b1, 1'b0);
        step("edge 2", 1'b1, 1'b0, 17, 8'h00, 1'b0, READ, 1'b1, 1'b0);
        read_all("after wake");

        $display("ctrl_tb: reset asserted in retention");
        step("sleep entry edge", 1'b0, 1'b0, 0, 8'h00, 1'b1, NONE, 1'b0, 1'b1);
        step("retention", 1'b1, 1'b1, 26, ~memory[26], 1'b1, NONE, 1'b0, 1'b1);
        #2;
        rst_n = 1'b0;
        #1;
        check_level("reset in retention", "READY", ready, 1'b0);
        check_level("reset in retention", "RET", dut.ret, 1'b0);
        check_isolation("reset in retention", 1'b1);
        check_q("reset in retention");
        step("edge in reset, SLEEP high", 1'b1, 1'b1, 26, ~memory[26], 1'b1, NONE, 1'b0, 1'b0);
        step("edge in reset", 1'b1, 1'b1, 26, ~memory[26], 1'b0, NONE, 1'b0, 1'b0);
        #2;
        rst_n = 1'b1;
        step("first edge after release", 1'b1, 1'b1, 26, ~memory[26], 1'b0, NONE, 1'b1, 1'b0);
        write(26, ~memory[26]);
        read(26);
        read_all("after reset");
        idle("last idle cycle", 1'b0, 0);

        failures += $countones(unknown_controls) + $countones(unknown_q);
        if (dut.core.faults != 0)
            fail($sformatf("the core reported %0d errors", dut.core.faults));
        $display("ctrl_tb: %0d checks, %0d unknown output bits, %0d reads and %0d writes taken",
                 checks, $countones(unknown_controls) + $countones(unknown_q), taken_reads, taken_writes);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a hung run without a failures line
    initial begin
        #(GUARD_NS);
        $display("ctrl_tb: error: time-out at %0.1f ns", $realtime);
        $fatal(1);
    end

endmodule
