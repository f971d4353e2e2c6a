// SIBRA model checkerboard bench

`timescale 1ns / 1fs
`include "ctrl_tb_parameters.svh"

module pattern_tb;

    // sibra by default; ROW_BITS = 6 and COLUMN_BITS = 3 make sibra64
    parameter int ROW_BITS = 4;
    parameter int COLUMN_BITS = 1;

    localparam int ADDRESS_BITS = ROW_BITS + COLUMN_BITS;
    localparam int WORDS = 2 ** ADDRESS_BITS;
    localparam int MUX = 2 ** COLUMN_BITS;
    localparam int ROWS = 2 ** ROW_BITS;
    localparam int COLUMNS = 8 * MUX;
    localparam real PERIOD_NS = 20.0;
    localparam real FIRST_EDGE_NS = 10.0;
    localparam real STROBE_NS = 15.0;

    logic                    clk = 1'b0;
    logic                    rst_n;
    logic                    cs = 1'b0;
    logic                    we = 1'b0;
    logic [ADDRESS_BITS-1:0] a = '0;
    logic [7:0]              d = '0;
    logic                    sleep = 1'b0;
    wire  [7:0]              q;
    wire                     ready;

    int requested = 0;
    int taken = 0;
    int read_errors = 0;
    int cell_errors = 0;

    sibra_model #(`SIBRA_PARAMETERS, .ROW_BITS(ROW_BITS), .COLUMN_BITS(COLUMN_BITS)) dut (
        .CLK(clk), .RST_N(rst_n), .CS(cs), .WE(we), .A(a), .D(d), .SLEEP(sleep), .Q(q), .READY(ready)
    );

    // Run a 50 MHz clock, first rising edge at 10 ns
    initial begin
        #(FIRST_EDGE_NS);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    // Count the accesses that the core takes
    always @(posedge dut.core.wlen)
        taken++;

    // Cell of the checkerboard or of its inverse
    function automatic logic cell_data(input int row, input int column, input logic inverse);
        return 1'((row + column) % 2) ^ inverse;
    endfunction

    // Take a word's data from the cells that hold its bits: row w / MUX, column MUX k + w % MUX
    function automatic logic [7:0] word_data(input int word, input logic inverse);
        logic [7:0] data;
        for (int k = 0; k < 8; k++)
            data[k] = cell_data(word / MUX, MUX * k + word % MUX, inverse);
        return data;
    endfunction

    // Drive one access for the next edge, and check a read's Q bit by bit at the strobe
    task automatic access(input logic write, input int word, input logic [7:0] data);
        logic [7:0] expected;
        cs = 1'b1;
        we = write;
        a = word;
        d = write ? data : 8'h00;
        expected = data;
        requested++;
        @(posedge clk);
        #(STROBE_NS);
        if (!write)
            for (int k = 0; k < 8; k++)
                if (q[k] !== expected[k]) begin
                    read_errors++;
                    if (read_errors <= 20)
                        $display("pattern_tb: word %0d bit %0d read %b, expected %b", word, k, q[k], expected[k]);
                end
    endtask

    // Compare every cell of the array with the pattern
    task automatic check_cells(input logic inverse);
        int wrong;
        wrong = 0;
        for (int r = 0; r < ROWS; r++)
            for (int c = 0; c < COLUMNS; c++)
                if (dut.core.stored[r][c] !== cell_data(r, c, inverse))
                    wrong++;
        if (wrong > 0)
            $display("pattern_tb: %0d cells off the pattern", wrong);
        cell_errors += wrong;
    endtask

    task automatic pass(input logic inverse);
        string name;
        name = inverse ? "inverse checkerboard" : "checkerboard";
        $display("pattern_tb: %s, words of row 0 from column select %0d down: %h", name, MUX - 1, row_words(inverse));
        $display("pattern_tb: %s, write all %0d words", name, WORDS);
        for (int word = 0; word < WORDS; word++)
            access(1'b1, word, word_data(word, inverse));
        check_cells(inverse);
        $display("pattern_tb: %s, read all %0d words", name, WORDS);
        for (int word = 0; word < WORDS; word++)
            access(1'b0, word, word_data(word, inverse));
    endtask

    function automatic logic [8*MUX-1:0] row_words(input logic inverse);
        logic [8*MUX-1:0] words;
        for (int m = 0; m < MUX; m++)
            words[8*m +: 8] = word_data(m, inverse);
        return words;
    endfunction

    initial begin
        $display("pattern_tb: %0d x %0d cells, %0d words, %0d:1 column mux", ROWS, COLUMNS, WORDS, MUX);

        // Reset, then the first edge raises READY and takes no access
        rst_n = 1'b0;
        #5.0 rst_n = 1'b1;
        @(posedge clk);
        #(STROBE_NS);
        if (ready !== 1'b1) begin
            $display("pattern_tb: READY is %b after the first edge", ready);
            read_errors++;
        end

        pass(1'b0);
        pass(1'b1);
        cs = 1'b0;
        @(posedge clk);
        #(STROBE_NS);

        if (taken != requested)
            $display("pattern_tb: %0d accesses requested and %0d taken", requested, taken);
        $display("accesses = %0d", taken);
        $display("read_errors = %0d", read_errors);
        $display("cell_errors = %0d", cell_errors);
        $display("core_errors = %0d", dut.core.faults);
        $display("errors = %0d", read_errors + cell_errors + dut.core.faults + (taken != requested));
        $finish;
    end

    // Stop a hung run without an errors line
    initial begin
        #(PERIOD_NS * (4 * WORDS + 20));
        $display("pattern_tb: error: time-out at %0.1f ns", $realtime);
        $fatal(1);
    end

endmodule
