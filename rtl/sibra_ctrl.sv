// SIBRA access and sleep controller

module sibra_ctrl #(
    parameter int SETTLE_CYCLES = 1,
    parameter int ROW_BITS = 4,
    parameter int COLUMN_BITS = 1
) (
    input  logic                                      CLK,
    input  logic                                      RST_N,
    input  logic                                      CS,
    input  logic                                      WE,
    input  logic [ROW_BITS+COLUMN_BITS-1:0]           A,
    input  logic [7:0]                                D,
    input  logic                                      SLEEP,
    output logic [ROW_BITS+COLUMN_BITS-1:COLUMN_BITS] AR,
    output logic                                      EN,
    output logic [2**COLUMN_BITS-1:0]                 COL,
    output logic [7:0]                                DW,
    output logic                                      WEN,
    output logic                                      ISO,
    output logic                                      RET,
    output logic                                      READY,
    output logic                                      CLK_WL
);

    // Sequencer states, encoded as {RET, ISO, READY}
    typedef enum logic [2:0] {
        ACTIVE = 3'b001,
        RETAIN = 3'b110,
        WAKE   = 3'b010
    } state_t;

    localparam int COUNT_WIDTH = SETTLE_CYCLES > 1 ? $clog2(SETTLE_CYCLES) : 1;
    localparam logic [COUNT_WIDTH-1:0] SETTLE_LOAD = COUNT_WIDTH'(SETTLE_CYCLES - 1);

    // Keep the output encoding. RET drives the header pair and ISO the column gates, so both
    // must come straight from a flip-flop, never from a decoder that can glitch.
    (* fsm_encoding = "none" *) state_t state;
    state_t next_state;
    logic [COUNT_WIDTH-1:0] settle;
    logic column;

    initial begin
        if (SETTLE_CYCLES < 1) $fatal(1, "sibra_ctrl: SETTLE_CYCLES must be at least 1");
        if (ROW_BITS < 1 || COLUMN_BITS < 1) $fatal(1, "sibra_ctrl: ROW_BITS and COLUMN_BITS must be at least 1");
    end

    // Register address and data
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            AR     <= '0;
            column <= 1'b0;
            DW     <= '0;
        end else begin
            AR     <= A[ROW_BITS+COLUMN_BITS-1:COLUMN_BITS];
            column <= A[0];
            DW     <= D;
        end
    end

    // Choose the next state
    always_comb begin
        if (SLEEP) begin
            next_state = RETAIN;
        end else begin
            case (state)
                ACTIVE:  next_state = ACTIVE;
                WAKE:    if (settle == '0) next_state = ACTIVE;
                         else next_state = WAKE;
                default: next_state = WAKE;
            endcase
        end
    end

    // Step the sequencer and its settle counter
    // Reset enters wake and clears RET only, so the header drivers make the switch.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state  <= WAKE;
            settle <= SETTLE_LOAD;
        end else begin
            state <= next_state;
            if (state == WAKE && next_state == WAKE)
                settle <= settle - 1'b1;
            else
                settle <= SETTLE_LOAD;
        end
    end

    assign {RET, ISO, READY} = state;

    // Clock for the wordline enable replica
    // The flow buffers this port on the CLK net ahead of the clock tree, and the tree builder
    // takes that buffer as one of its sinks, so CLK_WL leaves the tree at a leaf beside the
    // flip-flops and the replica starts when they do.
    assign CLK_WL = CLK;

    // Select one column of each group, none while ISO is high
    // Every column gate stays closed while ISO is high, so the sense amplifiers' pull-ups never
    // reach a floating bitline in retention. ISO is low exactly in the active state, so both
    // forms below give the same COL at every edge.
    if (COLUMN_BITS == 1) begin : column_gate
        // Keep sibra's gate behind the column flip-flop, the logic of its routed netlist
        assign COL = ISO ? 2'b00 : {column, ~column};
    end else begin : column_decode
        // Decode ahead of the flip-flops, so every select of the long COL lines comes straight
        // from a flip-flop and the decoder's delay stays out of the output budget
        always_ff @(posedge CLK or negedge RST_N) begin
            if (!RST_N) begin
                COL <= '0;
            end else begin
                COL <= '0;
                if (next_state == ACTIVE)
                    COL[A[COLUMN_BITS-1:0]] <= 1'b1;
            end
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
