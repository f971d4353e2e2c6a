// Controller lockstep against the previous sequencer
`timescale 1ns / 1ps

module sibra_ctrl_lockstep_tb;

    parameter int SETTLE_CYCLES = 1;
    parameter int CYCLES = 200000;
    parameter int SEED = 20240611;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b1;
    logic       CS = 1'b0;
    logic       WE = 1'b0;
    logic [4:0] A = '0;
    logic [7:0] D = '0;
    logic       SLEEP = 1'b0;

    wire [20:0] reference;
    wire [20:0] outputs;

    sibra_ctrl_old old_ctrl (
        .CLK(CLK), .RST_N(RST_N), .CS(CS), .WE(WE), .A(A), .D(D), .SLEEP(SLEEP),
        .AR(reference[20:17]), .EN(reference[16]), .COL(reference[15:14]), .DW(reference[13:6]),
        .WEN(reference[5]), .ISO(reference[4]), .RET(reference[3]), .READY(reference[2])
    );

    sibra_ctrl #(.SETTLE_CYCLES(SETTLE_CYCLES)) new_ctrl (
        .CLK(CLK), .RST_N(RST_N), .CS(CS), .WE(WE), .A(A), .D(D), .SLEEP(SLEEP),
        .AR(outputs[20:17]), .EN(outputs[16]), .COL(outputs[15:14]), .DW(outputs[13:6]),
        .WEN(outputs[5]), .ISO(outputs[4]), .RET(outputs[3]), .READY(outputs[2])
    );
    assign reference[1:0] = 2'b00;
    assign outputs[1:0] = 2'b00;

    integer seed = SEED;
    integer mismatches = 0;
    integer checks = 0;

    // Expected outputs of the new sequencer
    // READY is the reference's READY held over the last SETTLE_CYCLES edges, and every access
    // that the reference takes is dropped while the new READY is still low.
    logic [31:0] ready_history = '0;
    logic ready_before = 1'b0;
    wire  [31:0] window = (32'd1 << SETTLE_CYCLES) - 1;
    wire  ready_expected = &({ready_history[30:0], reference[2]} | ~window);
    wire  en_expected = reference[16] & ready_before;
    wire  wen_expected = reference[5] & ready_before;
    wire  [1:0] col_expected = ready_expected ? reference[15:14] : 2'b00;
    wire  [20:0] expected = {reference[20:17], en_expected, col_expected, reference[13:6],
                             wen_expected, !ready_expected, reference[3], ready_expected, 2'b00};

    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            ready_history <= '0;
            ready_before  <= 1'b0;
        end else begin
            ready_history <= {ready_history[30:0], reference[2]};
            ready_before  <= ready_expected;
        end
    end

    // Compare between events
    // Edges fall on whole nanoseconds and input changes on halves, so a check every
    // 0.5 ns at a quarter offset sees every settled value.
    initial begin
        #0.25;
        forever begin
            checks++;
            if (outputs !== expected) begin
                mismatches++;
                if (mismatches <= 20)
                    $display("MISMATCH at %0t: new %b expected %b (reference %b)", $time, outputs, expected, reference);
            end
            #0.5;
        end
    end

    // Coverage of the sequencer
    integer edges_active = 0, edges_retain = 0, edges_wake = 0;
    integer sleep_from_active = 0, sleep_from_wake = 0, wake_entries = 0;
    integer resets_active = 0, resets_retain = 0, resets_wake = 0;
    integer clock_stops = 0, reads = 0, writes = 0;
    integer wakes_done = 0, latency_new_min = 1000, latency_new_max = 0;
    integer latency_old_min = 1000, latency_old_max = 0;
    integer wake_edges = -1;

    wire in_active = !outputs[3] && !outputs[4] && outputs[2];
    wire in_retain = outputs[3] && outputs[4] && !outputs[2];
    wire in_wake = !outputs[3] && outputs[4] && !outputs[2];

    always @(posedge CLK) if (RST_N) begin
        if (in_active) edges_active++;
        if (in_retain) edges_retain++;
        if (in_wake) edges_wake++;
        if (in_active && SLEEP) sleep_from_active++;
        if (in_wake && SLEEP) sleep_from_wake++;
        if (in_retain && !SLEEP) wake_entries++;
        if (outputs[16] && outputs[5]) writes++;
        if (outputs[16] && !outputs[5]) reads++;
    end

    // Edges from edge 0 (or reset release) to READY, for wakes that SLEEP does not cut short
    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            wake_edges <= 0;
        else if (SLEEP)
            wake_edges <= -1;
        else if (in_retain)
            wake_edges <= 0;
        else if (wake_edges >= 0)
            wake_edges <= wake_edges + 1;
    end

    always @(posedge reference[2]) begin
        #0.1;
        if (wake_edges < latency_old_min) latency_old_min = wake_edges;
        if (wake_edges > latency_old_max) latency_old_max = wake_edges;
    end

    always @(posedge outputs[2]) begin
        #0.1;
        wakes_done++;
        if (wake_edges < latency_new_min) latency_new_min = wake_edges;
        if (wake_edges > latency_new_max) latency_new_max = wake_edges;
        if (wake_edges != SETTLE_CYCLES) begin
            mismatches++;
            $display("MISMATCH at %0t: READY rose %0d edges after edge 0, expected %0d", $time, wake_edges, SETTLE_CYCLES);
        end
    end

    // Random stimulus, one clock period a step
    task automatic randomize_inputs();
        CS = $random(seed);
        WE = $random(seed);
        A = $random(seed);
        D = $random(seed);
        if (($random(seed) & 3) == 0) SLEEP = !SLEEP;
    endtask

    task automatic assert_reset();
        if (in_active) resets_active++;
        if (in_retain) resets_retain++;
        if (in_wake) resets_wake++;
        RST_N = 1'b0;
    endtask

    task automatic step(input logic clock_running);
        if (clock_running) CLK = 1'b1;
        #2.5;
        randomize_inputs();
        #3;
        if (RST_N && ($random(seed) % 150) == 0) assert_reset();
        #4.5;
        CLK = 1'b0;
        #5.5;
        if (!RST_N && ($random(seed) & 3) == 0) RST_N = 1'b1;
        #4.5;
    endtask

    initial begin
        $display("sibra_ctrl_lockstep_tb: SETTLE_CYCLES = %0d, %0d cycles, seed %0d", SETTLE_CYCLES, CYCLES, SEED);

        // Start in reset
        RST_N = 1'b0;
        step(1'b1);
        RST_N = 1'b1;

        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            step(1'b1);

            // Stop the clock now and then in retain, SLEEP held high
            if (in_retain && SLEEP && ($random(seed) % 40) == 0) begin
                clock_stops++;
                repeat (1 + {$random(seed)} % 8) begin
                    step(1'b0);
                    SLEEP = 1'b1;
                end
            end
            if (cycle % 50000 == 0) $display("sibra_ctrl_lockstep_tb: cycle %0d, %0d mismatches", cycle, mismatches);
        end

        $display("edges in active, retain, wake: %0d %0d %0d", edges_active, edges_retain, edges_wake);
        $display("sleep entries from active, from wake: %0d %0d; wake entries %0d", sleep_from_active, sleep_from_wake, wake_entries);
        $display("resets in active, retain, wake: %0d %0d %0d", resets_active, resets_retain, resets_wake);
        $display("clock stops in retain %0d, reads %0d, writes %0d", clock_stops, reads, writes);
        $display("wakes run to READY %0d: edges from edge 0 to READY, new %0d to %0d, reference %0d to %0d",
                 wakes_done, latency_new_min, latency_new_max, latency_old_min, latency_old_max);
        if (edges_active == 0 || edges_retain == 0 || edges_wake == 0 || sleep_from_active == 0 ||
            sleep_from_wake == 0 || wake_entries == 0 || resets_active == 0 || resets_retain == 0 ||
            resets_wake == 0 || clock_stops == 0 || reads == 0 || writes == 0 || wakes_done == 0) begin
            $display("sibra_ctrl_lockstep_tb: a coverage count is zero");
            mismatches++;
        end
        $display("checks = %0d", checks);
        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule
