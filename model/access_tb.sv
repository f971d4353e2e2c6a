// SIBRA model read access bench

`timescale 1ns / 1fs
`include "parameters.svh"

module access_tb;

    localparam real PERIOD_NS = 20.0;
    localparam real FIRST_EDGE_NS = 10.0;
    localparam real LAUNCH_NS = 0.2;
    localparam real STROBE_NS = 15.0;
    localparam int CRITICAL = 31;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cs = 1'b0;
    logic       we = 1'b0;
    logic [4:0] a = '0;
    logic [7:0] d = '0;
    logic       sleep = 1'b0;
    logic [7:0] q;
    logic       ready;

    int  edges = 0;
    int  errors = 0;
    real last_change = 0.0;
    real access_ns [0:3];

    sibra_model #(`SIBRA_PARAMETERS) dut (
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

    always @(q)
        last_change = $realtime;

    // Launch the inputs of the next edge just after the edge before it, and return that edge's time
    task automatic cycle(input logic select, input logic write, input int word, input logic [7:0] data,
                         output real edge_ns);
        edge_ns = FIRST_EDGE_NS + edges * PERIOD_NS;
        if (edges > 0)
            #(edge_ns - PERIOD_NS + LAUNCH_NS - $realtime);
        cs = select;
        we = write;
        a = word;
        d = data;
        edges++;
    endtask

    // Check a read at its strobe time and keep its clock-to-Q in slot
    task automatic read(input int word, input logic [7:0] expect_q, input int slot);
        real edge_ns;
        cycle(1'b1, 1'b0, word, 8'h00, edge_ns);
        fork
            begin
                #(edge_ns + STROBE_NS - $realtime);
                if (q !== expect_q || last_change <= edge_ns) begin
                    $display("error: word %0d read 0x%h at the edge at %0.1f ns, expected 0x%h", word, q, edge_ns,
                             expect_q);
                    errors++;
                end
                access_ns[slot] = last_change - edge_ns;
            end
        join_none
    endtask

    task automatic write(input int word, input logic [7:0] data);
        real edge_ns;
        cycle(1'b1, 1'b1, word, data, edge_ns);
    endtask

    // Read the critical word after a read of the opposite data, Q falling and then rising
    initial begin
        real edge_ns;

        // RST_N goes from unknown to low at time 0, so the controller's reset sees an edge
        rst_n = 1'b0;
        #5.0 rst_n = 1'b1;
        cycle(1'b0, 1'b0, 0, 8'h00, edge_ns);
        write(CRITICAL, 8'h00);
        write(CRITICAL - 1, 8'hFF);
        read(CRITICAL - 1, 8'hFF, 0);
        read(CRITICAL, 8'h00, 1);
        write(CRITICAL, 8'hFF);
        write(CRITICAL - 1, 8'h00);
        read(CRITICAL - 1, 8'h00, 2);
        read(CRITICAL, 8'hFF, 3);
        cycle(1'b0, 1'b0, 0, 8'h00, edge_ns);
        #(2 * PERIOD_NS);
        $display("t_access_fall_ns = %0.6f", access_ns[1]);
        $display("t_access_rise_ns = %0.6f", access_ns[3]);
        $display("t_access_ns = %0.6f", access_ns[1] > access_ns[3] ? access_ns[1] : access_ns[3]);
        $display("errors = %0d", errors + dut.core.faults);
        $finish;
    end

endmodule
