// Self-checking bench of dervish_logic inside the real-number model
`timescale 1ns / 1fs

module dervish_model_tb;

    localparam real PERIOD = 4.0;
    localparam int SLICES = 7;
    localparam int WORD = 35;
    localparam int DONE_EDGE = 52;
    localparam int LAST_SDO_EDGE = 86;
    localparam real NOMINAL_TEMP = 27.0;
    localparam real BOUNDARY_MARGIN = 0.05e-3;
    localparam real MISSION_MARGIN = 0.3e-3;
    localparam real OUT_OF_REACH = 70.0e-3;
    localparam int TIE_SEARCHES = 40;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b1;
    logic        TEST = 1'b0;
    real         VIN = 0.0;
    logic [34:0] TRIM_FUSE = '0;
    logic [6:0]  D;
    logic [34:0] TRIM;
    logic        DONE;
    logic        SDO;

    dervish_model dut (.*);

    always #(PERIOD / 2) CLK = ~CLK;

    int checks = 0;
    int failures = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // Read 1 ns after a rising edge, when the logic has moved and the latches have not
    task automatic after_edge();
        @(posedge CLK);
        #1;
    endtask

    // Expected codes from the model's equation
    // In test mode a slice decides 1 while offset + unit * (2c - 32) is below zero, so the
    // search must end on the highest such code. Offsets of 2 * m * unit are the rounding
    // boundaries, between codes 15 - m and 16 - m.
    function automatic real unit_now(input int k);
        real rise = dut.temp - NOMINAL_TEMP;
        return dut.unit[k] * (1.0 + dut.unit_tc1 * rise + dut.unit_tc2 * rise * rise);
    endfunction

    function automatic int expected_code(input int k, input real offset);
        for (int code = 31; code >= 0; code--)
            if (offset + unit_now(k) * (2.0 * code - 32.0) < 0.0)
                return code;
        return 0;
    endfunction

    function automatic real boundary(input int k, input int m, input int side);
        return 2.0 * m * unit_now(k) + side * BOUNDARY_MARGIN;
    endfunction

    // Threshold at VIN, through the pedestal of the track-and-hold
    function automatic real mission_threshold(input int k, input int code);
        return (dut.tap[k] + dut.offset[k] + unit_now(k) * (2.0 * code - 31.0) - dut.pedestal_offset)
               / (1.0 + dut.pedestal_gain);
    endfunction

    function automatic int code_of(input logic [WORD-1:0] word, input int k);
        return int'(word[(k - 1) * 5 +: 5]);
    endfunction

    int boundary_m [SLICES];
    int boundary_side [SLICES];

    task automatic set_boundaries();
        for (int k = 1; k <= SLICES; k++)
            dut.offset[k] = boundary(k, boundary_m[k - 1], boundary_side[k - 1]);
    endtask

    // Search, from edge 0 on
    // TEST must already be high, having risen after the edge before edge 0.
    task automatic follow_search(input string name, input int tolerance,
                                 output logic [WORD-1:0] word);
        bit early = 1'b0;
        int expected;
        int code;

        for (int edge_number = 0; edge_number <= LAST_SDO_EDGE; edge_number++) begin
            after_edge();
            if (edge_number == 1)
                check(TRIM === '0, {name, ": TRIM shows the cleared search register after edge 1"});
            if (edge_number == 2)
                check(TRIM === {SLICES{5'b10000}}, {name, ": first trial is code 16 after edge 2"});
            if (edge_number < DONE_EDGE && (DONE !== 1'b0 || SDO !== 1'b0))
                early = 1'b1;
            if (edge_number == DONE_EDGE)
                check(DONE === 1'b1, {name, ": DONE rises at edge 52"});
            if (edge_number >= DONE_EDGE)
                word[edge_number - DONE_EDGE] = SDO;
        end
        check(!early, {name, ": DONE and SDO low until edge 52"});
        check(word === TRIM, $sformatf("%s: SDO word %h, TRIM %h", name, word, TRIM));

        for (int k = 1; k <= SLICES; k++) begin
            expected = expected_code(k, dut.offset[k]);
            code = code_of(word, k);
            check(code - expected <= tolerance && expected - code <= tolerance,
                  $sformatf("%s: slice %0d code %0d, expected %0d (offset %.3f mV)",
                            name, k, code, expected, dut.offset[k] * 1.0e3));
        end
    endtask

    task automatic search(input string name, input int tolerance, output logic [WORD-1:0] word);
        @(posedge CLK);
        #1 TEST = 1'b1;
        follow_search(name, tolerance, word);
    endtask

    // Leave test mode, then fuse the shifted word
    // TRIM returns to TRIM_FUSE at the second edge after TEST falls and DONE drops at the
    // third. The fuses hold the complement first so that the switch can be seen.
    task automatic leave_test(input string name, input logic [WORD-1:0] word);
        TRIM_FUSE = ~word;
        TEST = 1'b0;
        after_edge();
        check(TRIM === word && DONE === 1'b1, {name, ": search result held at the first edge after TEST falls"});
        after_edge();
        check(TRIM === ~word && DONE === 1'b1, {name, ": TRIM shows the fuses at the second edge"});
        after_edge();
        check(TRIM === ~word && DONE === 1'b0 && SDO === 1'b0, {name, ": DONE low at the third edge"});

        TRIM_FUSE = word;
        #0.1;
        check(TRIM === word, {name, ": fuses loaded from SDO are the code in force"});
    endtask

    // Each slice of the fused converter switches within a fraction of a mV of its threshold
    task automatic mission_check(input string name, input logic [WORD-1:0] word);
        bit   noise_before = dut.noise_on;
        real  threshold;
        logic below;
        logic above;

        dut.noise_on = 1'b0;
        for (int k = 1; k <= SLICES; k++) begin
            threshold = mission_threshold(k, code_of(word, k));
            VIN = threshold - MISSION_MARGIN;
            repeat (3) @(posedge CLK);
            below = D[k - 1];
            VIN = threshold + MISSION_MARGIN;
            repeat (3) @(posedge CLK);
            above = D[k - 1];
            check(below === 1'b0 && above === 1'b1,
                  $sformatf("%s: slice %0d gives %b and %b around its threshold %.4f V",
                            name, k, below, above, threshold));
        end
        VIN = 0.0;
        dut.noise_on = noise_before;
    endtask

    // Rounding: a code that the search reached puts the threshold within one unit of its tap
    task automatic rounding_check(input string name, input logic [WORD-1:0] word);
        real error;
        for (int k = 1; k <= SLICES; k++) begin
            if (dut.offset[k] > 30.0 * unit_now(k) || dut.offset[k] < -30.0 * unit_now(k))
                continue;
            error = dut.offset[k] + unit_now(k) * (2.0 * code_of(word, k) - 31.0);
            check(error >= -unit_now(k) && error < unit_now(k),
                  $sformatf("%s: slice %0d is %.3f mV from its tap after trim", name, k, error * 1.0e3));
        end
    endtask

    task automatic full_case(input string name, input bit noise, input int tolerance);
        logic [WORD-1:0] word;
        dut.noise_on = noise;
        search(name, tolerance, word);
        leave_test(name, word);
        if (!noise)
            rounding_check(name, word);
        mission_check(name, word);
    endtask

    // Votes at balance
    // With every offset exactly on a rounding boundary, each decision of the deciding step is
    // a coin toss and the higher code needs five ones out of eight, in 93 of 256 searches. A
    // tie that kept the bit, or a vote window of seven or nine, moves that fraction by more
    // than three standard deviations over 280 slice searches.
    task automatic tie_case(input string name);
        int  tie_m [SLICES] = '{0, 1, -1, 2, -2, 3, -3};
        int  higher = 0;
        int  total = 0;
        real expected;
        real sigma;
        real fraction;
        logic [WORD-1:0] word;

        for (int k = 1; k <= SLICES; k++)
            dut.offset[k] = boundary(k, tie_m[k - 1], 0);
        dut.noise_on = 1'b1;
        for (int trial = 0; trial < TIE_SEARCHES; trial++) begin
            search($sformatf("%s, search %0d", name, trial), 1, word);
            TEST = 1'b0;
            repeat (3) after_edge();
            for (int k = 1; k <= SLICES; k++) begin
                total++;
                if (code_of(word, k) == 16 - tie_m[k - 1])
                    higher++;
            end
        end

        expected = 93.0 / 256.0;
        sigma = $sqrt(expected * (1.0 - expected) / total);
        fraction = real'(higher) / total;
        check(fraction > expected - 3.0 * sigma && fraction < expected + 3.0 * sigma,
              $sformatf("%s: higher code in %0d of %0d slice searches, expected %.1f +- %.1f",
                        name, higher, total, expected * total, 3.0 * sigma * total));
        dut.noise_on = 1'b0;
    endtask

    // Power-up in test mode without a reset pulse
    // A second model starts with TEST high and RST_N high from time 0, noise off.
    logic        powerup_test = 1'b1;
    logic        powerup_rst_n = 1'b1;
    real         powerup_vin = 0.0;
    logic [34:0] powerup_fuse = 35'h2_A5A5_A5A5;
    logic [6:0]  powerup_d;
    logic [34:0] powerup_trim;
    logic        powerup_done;
    logic        powerup_sdo;
    bit          powerup_finished = 1'b0;

    dervish_model powerup (
        .CLK(CLK), .RST_N(powerup_rst_n), .TEST(powerup_test), .VIN(powerup_vin),
        .TRIM_FUSE(powerup_fuse), .D(powerup_d), .TRIM(powerup_trim), .DONE(powerup_done),
        .SDO(powerup_sdo)
    );

    initial begin
        logic [WORD-1:0] word;
        logic [WORD-1:0] trim_at_done;
        int unknown_done;
        int done_edge;
        int expected;

        wait (powerup.ready);
        powerup.noise_on = 1'b0;
        for (int k = 1; k <= SLICES; k++)
            powerup.offset[k] = 2.0 * (4 - k) * unit_now(k) + ((k % 2) ? 1.0 : -1.0) * BOUNDARY_MARGIN;

        unknown_done = 0;
        done_edge = -1;
        for (int edge_number = 1; edge_number <= 120; edge_number++) begin
            after_edge();
            if (edge_number >= 2 && $isunknown(powerup_done))
                unknown_done++;
            if (done_edge < 0 && powerup_done === 1'b1) begin
                done_edge = edge_number;
                trim_at_done = powerup_trim;
            end
            if (done_edge > 0 && edge_number - done_edge < WORD)
                word[edge_number - done_edge] = powerup_sdo;
        end

        check(unknown_done == 0, $sformatf("power-up: DONE unknown after %0d edges", unknown_done));
        check(done_edge > 0, "power-up: DONE rises");
        check(word === trim_at_done, $sformatf("power-up: SDO word %h, TRIM %h", word, trim_at_done));
        for (int k = 1; k <= SLICES; k++) begin
            expected = expected_code(k, powerup.offset[k]);
            check(code_of(word, k) === expected,
                  $sformatf("power-up: slice %0d code %0d, expected %0d", k, code_of(word, k), expected));
        end
        check(powerup_done === 1'b1 && powerup_trim === trim_at_done && powerup_sdo === 1'b0,
              "power-up: DONE, TRIM and SDO hold after the word");
        powerup_finished = 1'b1;
    end

    // Main sequence
    initial begin
        logic [WORD-1:0] word;
        logic [WORD-1:0] search_trim;
        logic [34:0]     fuse_word;
        bit              moved;

        wait (dut.ready);
        dut.noise_on = 1'b0;
        TRIM_FUSE = 35'h5_5A5A_5A5A;

        // Reset
        #0.5 RST_N = 1'b0;
        #0.1;
        check(DONE === 1'b0 && SDO === 1'b0 && TRIM === TRIM_FUSE, "outputs during reset");
        repeat (2) @(posedge CLK);
        #1 RST_N = 1'b1;
        after_edge();
        check(TRIM === TRIM_FUSE && DONE === 1'b0 && SDO === 1'b0, "mission mode after reset");

        // Offsets from the parameter file
        full_case("file offsets", 1'b0, 0);

        // Rounding boundaries, both orders across slices
        boundary_m = '{2, 2, -3, -3, 0, 0, 7};
        boundary_side = '{1, -1, -1, 1, 1, -1, 1};
        set_boundaries();
        full_case("boundaries", 1'b0, 0);

        boundary_m = '{2, 2, -3, -3, 0, 0, -7};
        boundary_side = '{-1, 1, 1, -1, -1, 1, -1};
        set_boundaries();
        full_case("boundaries swapped", 1'b0, 0);

        // End codes and offsets beyond the trim reach
        boundary_m = '{0, 0, 15, 15, -15, -15, -1};
        boundary_side = '{0, 0, 1, -1, 1, -1, -1};
        set_boundaries();
        dut.offset[1] = OUT_OF_REACH;
        dut.offset[2] = -OUT_OF_REACH;
        full_case("end codes", 1'b0, 0);

        // Comparator noise on
        boundary_m = '{2, 2, -3, -3, 0, 0, 7};
        boundary_side = '{1, -1, -1, 1, 1, -1, 1};
        set_boundaries();
        full_case("boundaries with noise", 1'b1, 1);

        boundary_side = '{-1, 1, 1, -1, -1, 1, -1};
        set_boundaries();
        full_case("boundaries swapped with noise", 1'b1, 1);

        // Offsets exactly on the boundaries, noise on
        tie_case("ties");

        // TEST dropped in the middle of a search, held low, then raised again
        set_boundaries();
        dut.noise_on = 1'b0;
        fuse_word = '1;
        TRIM_FUSE = fuse_word;
        @(posedge CLK);
        #1 TEST = 1'b1;
        repeat (26) after_edge();
        search_trim = TRIM;
        TEST = 1'b0;
        after_edge();
        check(TRIM === search_trim && TRIM !== fuse_word, "TEST dropped: search register held at the first edge");
        after_edge();
        check(TRIM === fuse_word && DONE === 1'b0, "TEST dropped: TRIM shows the fuses at the second edge");
        moved = 1'b0;
        repeat (5) begin
            after_edge();
            if (TRIM !== fuse_word || DONE !== 1'b0 || SDO !== 1'b0)
                moved = 1'b1;
        end
        check(!moved, "TEST dropped: fuses in force, DONE and SDO low");
        search("restart after TEST dropped", 0, word);
        leave_test("restart after TEST dropped", word);

        // TEST low for one cycle in the middle of a search
        @(posedge CLK);
        #1 TEST = 1'b1;
        repeat (36) after_edge();
        TEST = 1'b0;
        after_edge();
        TEST = 1'b1;
        follow_search("restart after a one-cycle TEST low pulse", 0, word);
        leave_test("restart after a one-cycle TEST low pulse", word);

        // TEST high for one cycle in mission mode
        fuse_word = 35'h3_1234_5678;
        TRIM_FUSE = fuse_word;
        after_edge();
        TEST = 1'b1;
        after_edge();
        TEST = 1'b0;
        moved = 1'b0;
        after_edge();
        if (DONE !== 1'b0 || SDO !== 1'b0)
            moved = 1'b1;
        repeat (10) begin
            after_edge();
            if (TRIM !== fuse_word || DONE !== 1'b0 || SDO !== 1'b0)
                moved = 1'b1;
        end
        check(!moved, "one-cycle TEST pulse: fuses back at the second edge, DONE and SDO low");
        search("search after a one-cycle TEST pulse", 0, word);
        leave_test("search after a one-cycle TEST pulse", word);

        // RST_N asserted in the middle of a search, TEST still high
        fuse_word = 35'h4_CAFE_0F0F;
        TRIM_FUSE = fuse_word;
        @(posedge CLK);
        #1 TEST = 1'b1;
        repeat (41) after_edge();
        RST_N = 1'b0;
        #0.1;
        check(TRIM === fuse_word && DONE === 1'b0 && SDO === 1'b0, "reset mid-search: outputs at once");
        moved = 1'b0;
        repeat (3) begin
            after_edge();
            if (TRIM !== fuse_word || DONE !== 1'b0 || SDO !== 1'b0)
                moved = 1'b1;
        end
        check(!moved, "reset mid-search: fuses in force while RST_N is low");
        RST_N = 1'b1;
        follow_search("search after reset mid-search", 0, word);
        leave_test("search after reset mid-search", word);
        mission_check("search after reset mid-search", word);

        wait (powerup_finished);
        $display("checks = %0d", checks);
        $display("misses = %0d", dut.misses + powerup.misses);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
