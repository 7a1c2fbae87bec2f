// Test-mode trim search of dervish_model, read from SDO as the tester does
`timescale 1ns / 1fs

module search_tb;

    localparam real PERIOD = 4.0;
    localparam int SLICES = 7;
    localparam int WORD = 35;
    localparam int DONE_EDGE = 52;
    localparam int FIRST_SDO_EDGE = 53;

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

    initial begin
        logic [WORD-1:0] word;
        int done_seen;

        done_seen = -1;
        wait (dut.ready);
        #1 RST_N = 1'b0;
        #1 RST_N = 1'b1;
        repeat (3) @(posedge CLK);

        // TEST rises 1 ns after an edge, so the next edge is edge 0. Values are read at the
        // edge itself, before the logic updates, so edge n shows what edge n - 1 launched.
        #1 TEST = 1'b1;
        for (int edge_number = 0; edge_number < FIRST_SDO_EDGE + WORD; edge_number++) begin
            @(posedge CLK);
            if (done_seen < 0 && DONE === 1'b1)
                done_seen = edge_number;
            if (edge_number >= FIRST_SDO_EDGE)
                word[edge_number - FIRST_SDO_EDGE] = SDO;
        end

        if (done_seen < 0)
            $fatal(1, "search_tb: DONE never rose");
        if (done_seen != DONE_EDGE + 1)
            $fatal(1, "search_tb: DONE rose after edge %0d, not after edge %0d", done_seen - 1, DONE_EDGE);
        if (word !== TRIM)
            $fatal(1, "search_tb: SDO word %h differs from TRIM %h", word, TRIM);

        for (int k = 1; k <= SLICES; k++)
            $display("code%0d = %0d", k, word[(k - 1) * 5 +: 5]);
        $display("misses = %0d", dut.misses);
        $finish(0);
    end

endmodule
