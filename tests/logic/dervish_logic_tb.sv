// Self-checking testbench for dervish_logic with a behavioural model of the seven slices
`timescale 1ns/1ps

module dervish_logic_tb;

    localparam real PERIOD = 4.0;
    // The trim bench measures about 2.03 mV a unit at tt (4.07 mV a code, CI run of 5fd96d7).
    // We keep 1.75 mV because the offsets and codes below sit on its rounding boundaries, and
    // the search itself does not depend on the size of the unit.
    localparam real UNIT_MV = 1.75;
    localparam real DECISION_DELAY = 1.0;
    localparam int SLICES = 7;
    localparam int WORD = 35;
    localparam int DONE_EDGE = 52;
    localparam int LAST_SDO_EDGE = 86;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b1;
    logic        TEST = 1'b0;
    logic [6:0]  D;
    logic [34:0] TRIM_FUSE = '0;
    logic [34:0] TRIM;
    logic        DONE;
    logic        SDO;

    dervish_logic dut (.*);

    always #(PERIOD / 2) CLK = ~CLK;

    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0d ns: %s", $time, what);
        end
    endtask

    // Slice model
    // threshold = offset + (2 * code - 31) * 1.75 mV, less 1.75 mV in test mode
    // for the half-code unit. In test mode each slice compares its own tap, so
    // D is one while the threshold is still below zero. The decision latched at
    // a rising edge is valid 1 ns later.
    typedef enum { MODEL_OFFSET, MODEL_VOTES, MODEL_RANDOM } model_t;

    model_t model = MODEL_RANDOM;
    real    offset_mv [SLICES];
    bit     half_unit = 1'b1;
    logic [6:0] model_d = '0;
    int     votes [5];
    bit     vote_slices [SLICES];
    int     edge_count = -1;

    assign D = model_d;

    function automatic int slice_code(input logic [34:0] word, input int slice);
        return int'(word[slice*5 +: 5]);
    endfunction

    function automatic real threshold_mv(input int slice, input int code, input bit test_mode);
        return offset_mv[slice] + (2.0 * code - 31.0) * UNIT_MV
               - ((test_mode && half_unit) ? UNIT_MV : 0.0);
    endfunction

    // Scripted votes for the majority checks.
    // The window patterns keep the first and last counted sample different
    // from the settle samples around them, so a window one edge early or late
    // flips the decision.
    function automatic bit scripted_vote(input int edge_number);
        int step;
        int position;
        bit [7:0] four_ones = 8'b00011110;
        bit [7:0] five_ones = 8'b11001101;
        if (edge_number < 3)
            return 1'b0;
        if (edge_number > DONE_EDGE)
            return votes[4] == 4;
        step = (edge_number - 3) / 10;
        position = (edge_number - 3) % 10;
        if (position == 0)
            return (step > 0) ? (votes[step - 1] == 4) : 1'b0;
        if (position == 1)
            return votes[step] == 4;
        return (votes[step] == 5) ? five_ones[position - 2] : four_ones[position - 2];
    endfunction

    always @(posedge CLK)
        edge_count <= edge_count + 1;

    // A decision latched at edge n is sampled by the logic at edge n + 1, and
    // edge_count still holds n - 1 here, so scripted votes look two edges ahead.
    always @(posedge CLK) begin
        logic [6:0] next_d;
        for (int slice = 0; slice < SLICES; slice++) begin
            case (model)
                MODEL_OFFSET: next_d[slice] = threshold_mv(slice, slice_code(TRIM, slice), TEST) < 0.0;
                MODEL_VOTES:  next_d[slice] = vote_slices[slice] ? scripted_vote(edge_count + 2)
                                              : threshold_mv(slice, slice_code(TRIM, slice), TEST) < 0.0;
                default:      next_d[slice] = 1'($urandom);
            endcase
        end
        model_d <= #(DECISION_DELAY) next_d;
    end

    // Expected codes
    function automatic int nearest_code(input real offset);
        int best = 0;
        real best_error = 1.0e9;
        for (int code = 0; code < 32; code++) begin
            real error = offset + (2.0 * code - 31.0) * UNIT_MV;
            if (error < 0.0)
                error = -error;
            if (error < best_error) begin
                best_error = error;
                best = code;
            end
        end
        return best;
    endfunction

    int codes [SLICES];

    function automatic logic [34:0] expected_word();
        logic [34:0] word;
        for (int slice = 0; slice < SLICES; slice++)
            word[slice*5 +: 5] = 5'(codes[slice]);
        return word;
    endfunction

    // One complete search
    // TEST rises 1 ns after a rising edge, so the next edge is edge 0. Every
    // check samples on the falling edge that follows the edge it names.
    task automatic run_search(input logic [34:0] expected, input string name,
                              output logic [34:0] captured);
        logic [34:0] fuse_word;

        fuse_word = {$urandom, $urandom};
        TRIM_FUSE = fuse_word;
        @(posedge CLK);
        #1 TEST = 1'b1;
        edge_count = -1;

        @(posedge CLK);
        @(negedge CLK);
        check(edge_count == 0 && TRIM === fuse_word, {name, ": TRIM still follows the fuses after edge 0"});
        @(negedge CLK);
        check(TRIM === '0, {name, ": TRIM shows the cleared search register after edge 1"});
        @(negedge CLK);
        check(TRIM === {SLICES{5'b10000}}, {name, ": first trial is code 16 after edge 2"});

        while (edge_count < DONE_EDGE - 1) begin
            @(negedge CLK);
            if (DONE !== 1'b0 || SDO !== 1'b0) begin
                check(1'b0, $sformatf("%s: DONE or SDO early after edge %0d", name, edge_count));
                break;
            end
        end
        check(edge_count == DONE_EDGE - 1 && DONE === 1'b0, {name, ": DONE low after edge 51"});

        for (int bit_number = 0; bit_number < WORD; bit_number++) begin
            @(negedge CLK);
            if (bit_number == 0) begin
                check(edge_count == DONE_EDGE && DONE === 1'b1, {name, ": DONE rises at edge 52"});
                check(TRIM === expected,
                      $sformatf("%s: TRIM %h, expected %h", name, TRIM, expected));
            end
            captured[bit_number] = SDO;
            if (SDO !== expected[bit_number])
                check(1'b0, $sformatf("%s: SDO bit %0d after edge %0d is %b", name,
                                      bit_number, edge_count, SDO));
        end
        check(edge_count == LAST_SDO_EDGE, {name, ": last SDO bit after edge 86"});
        check(captured === expected,
              $sformatf("%s: SDO word %h, expected %h", name, captured, expected));

        repeat (20) begin
            @(negedge CLK);
            if (SDO !== 1'b0 || DONE !== 1'b1 || TRIM !== expected) begin
                check(1'b0, {name, ": outputs moved while holding after the word"});
                break;
            end
        end
        check(SDO === 1'b0 && DONE === 1'b1 && TRIM === expected,
              {name, ": SDO low, DONE high and TRIM held after the word"});
    endtask

    // Leave test mode, then program the fuses with the captured word
    // TRIM switches at the second edge after TEST falls and DONE drops one
    // edge later, when the engine sees the synchronised TEST low.
    task automatic leave_test(input logic [34:0] captured, input string name);
        logic [34:0] fuse_word;

        fuse_word = ~captured;
        TRIM_FUSE = fuse_word;
        #1 TEST = 1'b0;
        @(posedge CLK);
        @(negedge CLK);
        check(TRIM === captured && DONE === 1'b1, {name, ": search result held one edge after TEST falls"});
        @(negedge CLK);
        check(TRIM === fuse_word && DONE === 1'b1, {name, ": TRIM shows the fuses after the second edge"});
        @(negedge CLK);
        check(TRIM === fuse_word && DONE === 1'b0 && SDO === 1'b0,
              {name, ": mission mode with DONE low after the third edge"});
        TRIM_FUSE = captured;
        #0.1;
        check(TRIM === captured, {name, ": fuses loaded from SDO give the searched codes"});
    endtask

    task automatic offset_case(input string name);
        logic [34:0] captured;
        int misses = 0;

        for (int slice = 0; slice < SLICES; slice++)
            if (nearest_code(offset_mv[slice]) != codes[slice])
                misses++;
        if (half_unit)
            check(misses == 0, {name, ": listed codes are the nearest codes"});
        model = MODEL_OFFSET;
        run_search(expected_word(), name, captured);
        leave_test(captured, name);
        model = MODEL_RANDOM;
    endtask

    // Mission mode with random decisions and fuses
    task automatic mission_idle(input int cycles, input string name);
        logic [34:0] search_before;
        logic [34:0] shift_before;
        logic [1:0]  state_before;
        int          toggles = 0;
        int          mismatches = 0;

        model = MODEL_RANDOM;
        @(negedge CLK);
        search_before = dut.search;
        shift_before = dut.shift;
        state_before = dut.state;
        repeat (cycles) begin
            TRIM_FUSE = {$urandom, $urandom};
            @(negedge CLK);
            if (TRIM !== TRIM_FUSE || DONE !== 1'b0 || SDO !== 1'b0)
                mismatches++;
            if (dut.search !== search_before || dut.shift !== shift_before
                || dut.state !== state_before || dut.phase !== 4'd0
                || dut.bit_index !== 3'd0 || dut.ones[0] !== 4'd0 || dut.ones[6] !== 4'd0)
                toggles++;
        end
        check(mismatches == 0, $sformatf("%s: %0d cycles with TRIM != TRIM_FUSE", name, mismatches));
        check(toggles == 0, $sformatf("%s: engine moved in %0d cycles", name, toggles));
    endtask

    // Power-up in test mode without a reset pulse
    // A second instance starts with TEST high, RST_N high and every slice
    // deciding 0, so every code must end at 0 and DONE must be known from the
    // second edge on.
    logic        powerup_test = 1'b1;
    logic        powerup_rst_n = 1'b1;
    logic [6:0]  powerup_d = '0;
    logic [34:0] powerup_fuse = 35'h2_A5A5_A5A5;
    logic [34:0] powerup_trim;
    logic        powerup_done;
    logic        powerup_sdo;

    dervish_logic powerup_dut (
        .CLK(CLK), .RST_N(powerup_rst_n), .TEST(powerup_test), .D(powerup_d),
        .TRIM_FUSE(powerup_fuse), .TRIM(powerup_trim), .DONE(powerup_done), .SDO(powerup_sdo)
    );

    initial begin
        logic [34:0] word;
        int unknown_done;
        int done_edge;

        unknown_done = 0;
        done_edge = -1;

        for (int edge_number = 1; edge_number <= 100; edge_number++) begin
            @(negedge CLK);
            if (edge_number >= 2 && $isunknown(powerup_done))
                unknown_done++;
            if (done_edge < 0 && powerup_done === 1'b1) begin
                done_edge = edge_number;
                word = powerup_trim;
            end
        end
        check(unknown_done == 0, $sformatf("power-up without reset: DONE unknown after %0d edges", unknown_done));
        check(done_edge > 0, "power-up without reset: DONE rises");
        check(word === '0, $sformatf("power-up without reset: codes %h with every decision 0", word));
        check(powerup_trim === '0 && powerup_sdo === 1'b0, "power-up without reset: word shifted out as zeros");
    end

    initial begin
        logic [34:0] captured;

        for (int slice = 0; slice < SLICES; slice++)
            offset_mv[slice] = 0.0;

        // Reset
        TRIM_FUSE = 35'h5_5A5A_5A5A;
        #0.5 RST_N = 1'b0;
        #0.1;
        check(DONE === 1'b0 && SDO === 1'b0 && TRIM === TRIM_FUSE, "outputs during reset");
        repeat (3) @(posedge CLK);
        #1 RST_N = 1'b1;
        mission_idle(200, "mission after reset");

        // Rounding boundaries, extremes and unequal slices
        offset_mv = '{-13.8, -14.2, 60.0, -60.0, 0.5, 20.9, -40.0};
        codes   = '{19, 20, 0, 31, 15, 10, 27};
        offset_case("boundaries");

        offset_mv = '{-14.2, -13.8, -60.0, 60.0, 21.1, -3.3, 7.2};
        codes   = '{20, 19, 31, 0, 9, 16, 13};
        offset_case("boundaries swapped");

        offset_mv = '{52.7, 52.3, -52.7, -52.3, 1.6, -1.6, 35.3};
        codes   = '{0, 1, 31, 30, 15, 16, 5};
        offset_case("end codes");

        mission_idle(100, "mission between searches");

        // Without the half-code unit the same search truncates
        half_unit = 1'b0;
        offset_mv = '{-13.8, -14.2, 52.7, 52.3, 20.9, 21.1, -40.0};
        codes   = '{19, 19, 0, 0, 9, 9, 26};
        offset_case("no half-code unit truncates");
        half_unit = 1'b1;

        // Majority of eight
        for (int slice = 0; slice < SLICES; slice++)
            vote_slices[slice] = (slice == 0 || slice == 3);
        votes = '{5, 4, 5, 5, 4};
        offset_mv = '{0.0, 10.0, -10.0, 0.0, 30.0, -30.0, 45.0};
        codes = '{22, 13, 18, 22, 7, 24, 3};
        model = MODEL_VOTES;
        run_search(expected_word(), "votes 5 4 5 5 4", captured);
        leave_test(captured, "votes 5 4 5 5 4");

        votes = '{4, 5, 4, 4, 5};
        codes = '{9, 13, 18, 9, 7, 24, 3};
        model = MODEL_VOTES;
        run_search(expected_word(), "votes 4 5 4 4 5", captured);
        leave_test(captured, "votes 4 5 4 4 5");
        for (int slice = 0; slice < SLICES; slice++)
            vote_slices[slice] = 1'b0;

        // TEST dropped in the middle of a search, then a clean restart
        offset_mv = '{-13.8, -14.2, 60.0, -60.0, 0.5, 20.9, -40.0};
        model = MODEL_OFFSET;
        @(posedge CLK);
        #1 TEST = 1'b1;
        repeat (30) @(posedge CLK);
        #1 TEST = 1'b0;
        repeat (3) @(posedge CLK);
        @(negedge CLK);
        check(TRIM === TRIM_FUSE && DONE === 1'b0 && SDO === 1'b0, "TEST dropped mid-search");
        mission_idle(50, "idle after an aborted search");
        codes = '{19, 20, 0, 31, 15, 10, 27};
        offset_case("restart after abort");

        // Reset in the middle of the serial word
        model = MODEL_OFFSET;
        @(posedge CLK);
        #1 TEST = 1'b1;
        repeat (60) @(posedge CLK);
        #1 RST_N = 1'b0;
        #0.1;
        check(DONE === 1'b0 && SDO === 1'b0 && TRIM === TRIM_FUSE,
              "asynchronous reset during the serial word");
        #1 TEST = 1'b0;
        repeat (3) @(posedge CLK);
        #1 RST_N = 1'b1;
        mission_idle(50, "mission after reset in test mode");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0)
            $fatal(1, "dervish_logic testbench failed");
        $finish(0);
    end

endmodule
