// SIBRA core, real-number model

`timescale 1ns / 1fs

module sibra_core #(
    parameter int ROWS = 16,
    parameter int COLUMNS = 16,
    localparam int BITS = 8,
    localparam int MUX = COLUMNS / BITS,
    localparam int ROW_BITS = $clog2(ROWS),
    localparam int COLUMN_BITS = $clog2(MUX),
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
    input  logic                                      CLK,
    input  logic [ROW_BITS+COLUMN_BITS-1:COLUMN_BITS] AR,
    input  logic                                      EN,
    input  logic [MUX-1:0]                            COL,
    input  logic [BITS-1:0]                           DW,
    input  logic                                      WEN,
    input  logic                                      ISO,
    input  logic                                      RET,
    output logic [BITS-1:0]                           Q
);

    // Phases of a cell, as a strike finds it
    localparam int IDLE = 0;
    localparam int READ = 1;
    localparam int HALF = 2;
    localparam int RETENTION = 3;
    localparam int DRIVEN = 4;

    // q of every cell; bit k of word w sits in row w / MUX, column MUX k + w % MUX
    logic stored [0:ROWS-1][0:COLUMNS-1];

    logic             wlen;
    logic [ROWS-1:0]  wl;
    int               row;
    logic [MUX-1:0]   selected;
    int               column;
    logic             writing;
    logic             reading;
    real              vdda;
    real              split;
    real              i_array_nA;
    int               strikes;
    int               upsets;
    int               faults;

    initial begin
        if (ROWS < 2 || 2 ** ROW_BITS != ROWS || COLUMNS != BITS * MUX || MUX < 2 || 2 ** COLUMN_BITS != MUX)
            $fatal(1, "sibra_core: %0d rows and %0d columns are not a power of two of each and 8 groups", ROWS, COLUMNS);
        wlen = 1'b0;
        wl = '0;
        Q = 'x;
        split = 0.0;
        strikes = 0;
        upsets = 0;
        faults = 0;
        for (int r = 0; r < ROWS; r++)
            for (int c = 0; c < COLUMNS; c++)
                stored[r][c] = 1'bx;
    end

    // Switch the array rail with RET; only retention leakage is modelled
    always @* begin
        vdda = RET ? VRET_V : VDD_V;
        i_array_nA = RET ? ROWS * COLUMNS * I_LEAK_CELL_PA * 1e-3 : 0.0;
    end

    // Raise WLEN a replica delay after CLK when EN is set, and drop it with CLK
    always @(posedge CLK) begin
        #(T_WLEN_NS);
        if (CLK === 1'b1 && EN === 1'b1)
            wlen = 1'b1;
    end

    always @(negedge CLK) begin
        wlen = 1'b0;
        wl = '0;
    end

    // Take the access: the decoder opens the wordline, a write lands at once, and a read is sensed
    // when both the data-line split and SAE are there. A column select that is not one-hot is an
    // error, after which a write still lands in every selected column and a read senses unknowns.
    always @(posedge wlen) begin : access
        real wait_ns;
        row = AR;
        selected = COL;
        column = -1;
        for (int m = 0; m < MUX; m++)
            if (selected === MUX'(1) << m)
                column = m;
        writing = WEN;
        reading = !WEN && !ISO;
        if (column < 0) begin
            $display("sibra_core: error: column select %b at %0.3f ns is not one-hot", selected, $realtime);
            faults++;
        end
        #(T_WL_NS);
        if (!wlen)
            disable access;
        wl[row] = 1'b1;
        if (vdda != VDD_V) begin
            $display("sibra_core: error: wordline %0d opened at %0.3f ns on a %0.2f V rail", row, $realtime, vdda);
            faults++;
        end
        if (writing)
            for (int k = 0; k < BITS; k++)
                for (int m = 0; m < MUX; m++)
                    if (selected[m] === 1'b1)
                        stored[row][MUX * k + m] = DW[k];
        if (reading) begin
            wait_ns = max_real(C_BL_FF * V_SPLIT_V / I_READ_UA, T_SAE_NS - T_WL_NS);
            #(wait_ns);
            if (!wlen)
                disable access;
            split = I_READ_UA * wait_ns / C_BL_FF;
            for (int k = 0; k < BITS; k++)
                sense(k, column < 0 ? 1'bx : stored[row][MUX * k + column]);
        end
    end

    // Latch a bit into the output latch and drive Q
    task automatic sense(input int k, input logic value);
        real delay_ns;
        delay_ns = value ? T_SENSE_RISE_NS + T_OUT_RISE_NS : T_SENSE_FALL_NS + T_OUT_FALL_NS;
        if (value === 1'bx)
            delay_ns = T_SENSE_RISE_NS + T_OUT_RISE_NS;
        Q[k] <= #(delay_ns) value;
    endtask

    function automatic real max_real(input real a, input real b);
        return a > b ? a : b;
    endfunction

    function automatic int phase_of(input int r, input int c);
        if (RET)
            return RETENTION;
        if (!wl[r])
            return IDLE;
        if (selected[c % MUX] !== 1'b1)
            return HALF;
        return writing ? DRIVEN : READ;
    endfunction

    function automatic real critical_fc(input int phase, input bit side, input logic level);
        case (phase)
            IDLE:      return side ? (level ? QCRIT_IDLE_QB1_FC : QCRIT_IDLE_QB0_FC)
                                   : (level ? QCRIT_IDLE_Q1_FC : QCRIT_IDLE_Q0_FC);
            READ:      return side ? (level ? QCRIT_READ_QB1_FC : QCRIT_READ_QB0_FC)
                                   : (level ? QCRIT_READ_Q1_FC : QCRIT_READ_Q0_FC);
            HALF:      return side ? (level ? QCRIT_HALF_QB1_FC : QCRIT_HALF_QB0_FC)
                                   : (level ? QCRIT_HALF_Q1_FC : QCRIT_HALF_Q0_FC);
            RETENTION: return side ? (level ? QCRIT_RETENTION_QB1_FC : QCRIT_RETENTION_QB0_FC)
                                   : (level ? QCRIT_RETENTION_Q1_FC : QCRIT_RETENTION_Q0_FC);
            default:   return -1.0;
        endcase
    endfunction

    // Strike node q (side 0) or qb (side 1) of a cell with a charge at a time, and flip the cell
    // if the charge exceeds the critical charge of that node, its level and the phase then.
    // A cell that is being written keeps the driver's data, because the write driver holds its
    // bitline until the wordline falls.
    task automatic strike(input int r, input int c, input bit side, input real charge_fc, input real at_ns,
                          output bit flipped, output int phase);
        logic level;
        real critical;
        if (at_ns > $realtime)
            #(at_ns - $realtime);
        phase = phase_of(r, c);
        level = side ? !stored[r][c] : stored[r][c];
        flipped = 1'b0;
        strikes++;
        if (level === 1'bx) begin
            $display("sibra_core: error: strike on row %0d column %0d, which holds no data", r, c);
            faults++;
        end else if (phase != DRIVEN) begin
            critical = critical_fc(phase, side, level);
            if (charge_fc > critical) begin
                stored[r][c] = !stored[r][c];
                flipped = 1'b1;
                upsets++;
            end
        end
    endtask

endmodule
