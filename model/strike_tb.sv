// SIBRA model strike bench

`timescale 1ns / 1fs
`include "parameters.svh"

module strike_tb;

    localparam real PERIOD_NS = 20.0;
    localparam real FIRST_EDGE_NS = 10.0;
    localparam real LAUNCH_NS = 0.2;
    localparam int ROWS = 16;
    localparam int COLUMNS = 16;
    localparam int WORDS = 32;
    localparam int PHASES = 5;
    localparam int STEPS = 30;
    localparam real LOW_FC = 0.1;
    localparam real HIGH_FC = 100.0;
    localparam int PROBE_ROW = 15;
    localparam int PROBE_COLUMN = 15;

    // Phases as sibra_core numbers them
    localparam int IDLE = 0;
    localparam int READ = 1;
    localparam int HALF = 2;
    localparam int RETENTION = 3;
    localparam int DRIVEN = 4;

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
    int  seed = 1;
    real charge_fc;
    int  strikes [0:PHASES-1][0:1][0:1];
    int  upsets [0:PHASES-1][0:1][0:1];

    sibra_model #(`SIBRA_PARAMETERS) dut (
        .CLK(clk), .RST_N(rst_n), .CS(cs), .WE(we), .A(a), .D(d), .SLEEP(sleep), .Q(q), .READY(ready)
    );

    initial begin
        #(FIRST_EDGE_NS);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    function automatic string phase_name(input int phase);
        case (phase)
            IDLE:      return "idle";
            READ:      return "read";
            HALF:      return "half";
            RETENTION: return "retention";
            DRIVEN:    return "driven";
            default:   return "unknown";
        endcase
    endfunction

    function automatic string case_name(input bit side, input logic level);
        return {side ? "qb" : "q", level ? "1" : "0"};
    endfunction

    // Inputs for the next edge, set no earlier than just after the edge before it; returns that edge's time.
    // The controller registers every input at the edge, so a strike may come before the launch.
    task automatic cycle(input logic select, input logic write, input int word, input logic [7:0] data,
                         input logic asleep, output real edge_ns);
        real launch_ns;
        edge_ns = FIRST_EDGE_NS + edges * PERIOD_NS;
        launch_ns = edge_ns - PERIOD_NS + LAUNCH_NS;
        if (launch_ns > $realtime)
            #(launch_ns - $realtime);
        if ($realtime >= edge_ns) begin
            $display("error: inputs for the edge at %0.1f ns launched at %0.3f ns", edge_ns, $realtime);
            errors++;
        end
        cs = select;
        we = write;
        a = word;
        d = data;
        sleep = asleep;
        edges++;
    endtask

    task automatic idle(input logic asleep, output real edge_ns);
        cycle(1'b0, 1'b0, 0, 8'h00, asleep, edge_ns);
    endtask

    // Strike one node, count it, and check the phase that the model found
    task automatic hit(input int r, input int c, input bit side, input real at_ns, input int expected,
                       output bit flipped);
        int phase;
        logic level;
        level = side ? !dut.core.stored[r][c] : dut.core.stored[r][c];
        dut.core.strike(r, c, side, charge_fc, at_ns, flipped, phase);
        if (phase != expected) begin
            $display("error: strike on row %0d column %0d at %0.3f ns found phase %s, expected %s", r, c, at_ns,
                     phase_name(phase), phase_name(expected));
            errors++;
        end
        strikes[phase][side][level]++;
        if (flipped)
            upsets[phase][side][level]++;
    endtask

    // Bound the wordline window of the access taken at edge_ns
    function automatic real window_start(input real edge_ns);
        return edge_ns + dut.core.T_WLEN_NS + dut.core.T_WL_NS + 0.01;
    endfunction

    function automatic real window_end(input real edge_ns);
        return edge_ns + PERIOD_NS / 2 - 0.01;
    endfunction

    // Place slot k of n in a window, at a seeded random point in the slot
    function automatic real slot_ns(input real first_ns, input real last_ns, input int k, input int n);
        real width;
        width = (last_ns - first_ns) / n;
        return first_ns + width * (k + ($unsigned($random(seed)) % 1000) / 1000.0);
    endfunction

    function automatic logic [7:0] word_data(input logic level);
        return level ? 8'hFF : 8'h00;
    endfunction

    task automatic fill(input logic level);
        real edge_ns;
        for (int w = 0; w < WORDS; w++)
            cycle(1'b1, 1'b1, w, word_data(level), 1'b0, edge_ns);
    endtask

    task automatic enter_retention(output real edge_ns);
        real entry_ns;
        idle(1'b1, entry_ns);
        idle(1'b1, edge_ns);
    endtask

    // Edge 0 samples SLEEP low and READY rises at edge 1, so the next access is taken at edge 2
    task automatic wake();
        real edge_ns;
        idle(1'b0, edge_ns);
        idle(1'b0, edge_ns);
    endtask

    // One strike on the probe cell in a phase, with the cell set so that the struck node is at level
    task automatic trial(input int phase, input bit side, input logic level, output bit flipped);
        real edge_ns;
        logic value;
        value = side ? !level : level;
        cycle(1'b1, 1'b1, 2 * PROBE_ROW + PROBE_COLUMN % 2, word_data(value), 1'b0, edge_ns);
        case (phase)
            IDLE: begin
                idle(1'b0, edge_ns);
                hit(PROBE_ROW, PROBE_COLUMN, side, edge_ns + PERIOD_NS / 2, IDLE, flipped);
            end
            READ: begin
                cycle(1'b1, 1'b0, 2 * PROBE_ROW + PROBE_COLUMN % 2, 8'h00, 1'b0, edge_ns);
                hit(PROBE_ROW, PROBE_COLUMN, side, window_start(edge_ns), READ, flipped);
            end
            HALF: begin
                cycle(1'b1, 1'b1, 2 * PROBE_ROW + 1 - PROBE_COLUMN % 2, word_data(value), 1'b0, edge_ns);
                hit(PROBE_ROW, PROBE_COLUMN, side, window_start(edge_ns), HALF, flipped);
            end
            RETENTION: begin
                enter_retention(edge_ns);
                hit(PROBE_ROW, PROBE_COLUMN, side, edge_ns + PERIOD_NS / 2, RETENTION, flipped);
                wake();
            end
        endcase
    endtask

    // Bisect the model's critical charge of each phase and case
    task automatic bisect_all();
        bit flipped;
        real low, high, middle;
        for (int phase = IDLE; phase <= RETENTION; phase++)
            for (int side = 0; side < 2; side++)
                for (int level = 1; level >= 0; level--) begin
                    charge_fc = LOW_FC;
                    trial(phase, side, level, flipped);
                    if (flipped) begin
                        $display("error: %s %s flips at %g fC", phase_name(phase), case_name(side, level), LOW_FC);
                        errors++;
                    end
                    charge_fc = HIGH_FC;
                    trial(phase, side, level, flipped);
                    if (!flipped) begin
                        $display("error: %s %s holds at %g fC", phase_name(phase), case_name(side, level), HIGH_FC);
                        errors++;
                    end
                    low = LOW_FC;
                    high = HIGH_FC;
                    for (int step = 0; step < STEPS; step++) begin
                        middle = $sqrt(low * high);
                        charge_fc = middle;
                        trial(phase, side, level, flipped);
                        if (flipped)
                            high = middle;
                        else
                            low = middle;
                    end
                    $display("model_qcrit_%s_%s_fC = %0.6g", phase_name(phase), case_name(side, level),
                             $sqrt(low * high));
                end
    endtask

    // Strike every cell, node and stored level in every phase at one charge
    task automatic campaign();
        real edge_ns;
        bit flipped;
        for (int level = 0; level < 2; level++)
            for (int side = 0; side < 2; side++) begin

                // Strike every cell in an idle cycle
                fill(level);
                idle(1'b0, edge_ns);
                for (int k = 0; k < ROWS * COLUMNS; k++)
                    hit(k / COLUMNS, k % COLUMNS, side, slot_ns(edge_ns + 0.5, edge_ns + 18.0, k, ROWS * COLUMNS),
                        IDLE, flipped);

                // Read and write every word, and strike its row while the wordline is high
                fill(level);
                for (int write = 0; write < 2; write++)
                    for (int w = 0; w < WORDS; w++) begin
                        cycle(1'b1, write, w, word_data(level), 1'b0, edge_ns);
                        for (int c = 0; c < COLUMNS; c++)
                            hit(w / 2, c, side, slot_ns(window_start(edge_ns), window_end(edge_ns), c, COLUMNS),
                                c % 2 != w % 2 ? HALF : write ? DRIVEN : READ, flipped);
                        cycle(1'b1, 1'b1, w - w % 2, word_data(level), 1'b0, edge_ns);
                        cycle(1'b1, 1'b1, w - w % 2 + 1, word_data(level), 1'b0, edge_ns);
                    end

                // Strike every cell in retention
                enter_retention(edge_ns);
                for (int k = 0; k < ROWS * COLUMNS; k++)
                    hit(k / COLUMNS, k % COLUMNS, side, slot_ns(edge_ns + 0.5, edge_ns + 18.0, k, ROWS * COLUMNS),
                        RETENTION, flipped);
                wake();
            end
        for (int phase = 0; phase < PHASES; phase++)
            for (int side = 0; side < 2; side++)
                for (int level = 1; level >= 0; level--)
                    $display("strikes charge_fC %0.6g phase %s case %s strikes %0d upsets %0d", charge_fc,
                             phase_name(phase), case_name(side, level), strikes[phase][side][level],
                             upsets[phase][side][level]);
    endtask

    initial begin
        real edge_ns;
        for (int phase = 0; phase < PHASES; phase++)
            for (int side = 0; side < 2; side++)
                for (int level = 0; level < 2; level++) begin
                    strikes[phase][side][level] = 0;
                    upsets[phase][side][level] = 0;
                end
        void'($value$plusargs("seed=%d", seed));

        // RST_N goes from unknown to low at time 0, so the controller's reset sees an edge
        rst_n = 1'b0;
        #5.0 rst_n = 1'b1;
        idle(1'b0, edge_ns);

        if ($value$plusargs("charge=%f", charge_fc)) begin
            campaign();
        end else begin
            bisect_all();
            enter_retention(edge_ns);
            #(edge_ns + PERIOD_NS / 2 - $realtime);
            $display("model_i_array_nA = %0.6g", dut.core.i_array_nA);
            $display("model_vdda_retention_V = %0.6g", dut.core.vdda);
            wake();
        end
        $display("strike_errors = %0d", errors + dut.core.faults);
        $finish;
    end

endmodule
