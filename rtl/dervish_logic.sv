`timescale 1ns / 10ps

// Trim search and fuse mux for the seven comparator slices of dervish-trim.
// In mission mode TRIM is the fuse word. When the synchronised TEST goes high
// we run a five-step successive approximation on all slices at once, voting
// over eight decisions per step, then shift the 35-bit result out on SDO.
// When TEST falls the engine goes back to idle and every flop holds still.
//
// Timing, with edge 0 the first CLK rising edge that samples TEST high:
//   edge 1                 synchronised TEST rises, TRIM shows the search register (0)
//   edge 2 + 10s           trial bit 4-s is set (step s = 0..4, code 16 at edge 2)
//   edges 5+10s .. 12+10s  the eight decisions of step s are counted
//   edge 12 + 10s          bit 4-s is kept or cleared, the next trial bit is set
//   edge 52                last decision, DONE rises and SDO carries TRIM[0]
//   edge 52 + i            SDO carries TRIM[i] (i = 0..34), the last bit at edge 86
// A value launched at edge n is sampled at edge n + 1, so a bench reads SDO
// bit i at edge 53 + i. After TEST falls, TRIM returns to TRIM_FUSE at the
// second edge and DONE drops at the third.

module dervish_logic (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        TEST,
    input  logic [6:0]  D,
    input  logic [34:0] TRIM_FUSE,
    output logic [34:0] TRIM,
    output logic        DONE,
    output logic        SDO
);

    localparam int SLICES = 7;
    localparam int BITS = 5;
    localparam int WORD = SLICES * BITS;
    localparam int SETTLE = 2;
    localparam int VOTES = 8;
    localparam int MAJORITY = 5;
    localparam int STEP_CYCLES = SETTLE + VOTES;

    typedef enum logic [1:0] {
        IDLE,
        SEARCH,
        FINISHED
    } state_t;

    // TEST synchroniser
    logic test_meta;
    logic test_sync;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            test_meta <= 1'b0;
            test_sync <= 1'b0;
        end else begin
            test_meta <= TEST;
            test_sync <= test_meta;
        end
    end

    // Engine registers
    state_t            state;
    logic [WORD-1:0]   search;
    logic [WORD-1:0]   shift;
    logic [2:0]        bit_index;
    logic [3:0]        phase;
    logic [3:0]        ones [SLICES];

    logic              counting;
    logic              last_vote;
    logic [WORD-1:0]   decided;

    assign counting  = (state == SEARCH) && (phase >= SETTLE);
    assign last_vote = (state == SEARCH) && (phase == STEP_CYCLES - 1);

    // Vote and next trial code
    // A one means the slice threshold is still below its tap, so five or more
    // ones out of eight keep the trial bit.
    logic [BITS-1:0] trial;
    logic [BITS-1:0] code;

    always_comb begin
        trial = BITS'(1) << bit_index;
        for (int slice = 0; slice < SLICES; slice++) begin
            code = search[slice*BITS +: BITS];
            if (ones[slice] + 4'(D[slice]) < MAJORITY)
                code = code & ~trial;
            decided[slice*BITS +: BITS] = code | (trial >> 1);
        end
    end

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state     <= IDLE;
            search    <= '0;
            shift     <= '0;
            bit_index <= '0;
            phase     <= '0;
            DONE      <= 1'b0;
            for (int slice = 0; slice < SLICES; slice++)
                ones[slice] <= '0;
        end else if (!test_sync) begin
            // Writing the reset values here is a single event when TEST
            // falls, after which nothing in the engine toggles.
            state     <= IDLE;
            search    <= '0;
            shift     <= '0;
            bit_index <= '0;
            phase     <= '0;
            DONE      <= 1'b0;
            for (int slice = 0; slice < SLICES; slice++)
                ones[slice] <= '0;
        end else begin
            case (state)
                // A power-up with TEST already high reaches here with no
                // reset, so everything the search reads is cleared on entry.
                IDLE: begin
                    state     <= SEARCH;
                    bit_index <= 3'(BITS - 1);
                    phase     <= '0;
                    shift     <= '0;
                    DONE      <= 1'b0;
                    for (int slice = 0; slice < SLICES; slice++) begin
                        search[slice*BITS +: BITS] <= 5'b10000;
                        ones[slice] <= '0;
                    end
                end

                SEARCH: begin
                    if (last_vote) begin
                        search <= decided;
                        phase <= '0;
                        for (int slice = 0; slice < SLICES; slice++)
                            ones[slice] <= '0;
                        if (bit_index == 0) begin
                            state <= FINISHED;
                            DONE  <= 1'b1;
                            shift <= decided;
                        end else begin
                            bit_index <= bit_index - 3'd1;
                        end
                    end else begin
                        phase <= phase + 4'd1;
                        if (counting)
                            for (int slice = 0; slice < SLICES; slice++)
                                ones[slice] <= ones[slice] + 4'(D[slice]);
                    end
                end

                FINISHED: begin
                    shift <= shift >> 1;
                end

                default: state <= IDLE;
            endcase
        end
    end

    assign TRIM = test_sync ? search : TRIM_FUSE;
    assign SDO  = shift[0];

endmodule
