// Tester sequence on dervish_logic for the test-mode timing figure
`timescale 1ns/1ps

module testmode_wave_tb;

    localparam real PERIOD = 4.0;
    localparam real DECISION_DELAY = 1.6;
    localparam int SLICES = 7;
    localparam int WORD = 35;
    localparam int FIRST_READ = 53;
    localparam int LEAVE_EDGE = 89;
    localparam int LAST_EDGE = 94;

    // The unit is the trim bench's step at tt (4.07 mV per code, two units).
    real unit_mv = 2.04;
    real offset_mv [SLICES] = '{12.0, -7.0, 3.0, -1.0, 24.0, -17.0, 6.0};

    logic        CLK = 1'b0;
    logic        RST_N = 1'b0;
    logic        TEST = 1'b0;
    logic [6:0]  D = '0;
    logic [34:0] TRIM_FUSE = '0;
    logic [34:0] TRIM;
    logic        DONE;
    logic        SDO;

    dervish_logic dut (.*);

    always #(PERIOD / 2) CLK = ~CLK;

    // Slice model
    // In test mode each slice sees its own taps, so D is one while its threshold is below
    // zero. The half-code unit lowers the threshold by one unit in test mode only.
    function automatic real threshold_mv(input int slice, input int code, input logic test_mode);
        return offset_mv[slice] + (2.0 * code - 31.0) * unit_mv - (test_mode ? unit_mv : 0.0);
    endfunction

    always @(posedge CLK) begin
        logic [6:0] next_d;
        for (int slice = 0; slice < SLICES; slice++)
            next_d[slice] = threshold_mv(slice, int'(TRIM[slice*5 +: 5]), TEST) < 0.0;
        D <= #(DECISION_DELAY) next_d;
    end

    // Edge count and SDO capture
    // Edge 0 is the first rising edge that samples TEST high. SDO is read at the edge itself,
    // before the logic updates it, as a tester strobe would.
    int          edge_number = -6;
    logic [34:0] captured = '0;

    always @(posedge CLK) begin
        if (edge_number >= FIRST_READ && edge_number < FIRST_READ + WORD)
            captured[edge_number - FIRST_READ] = SDO;
        edge_number <= edge_number + 1;
    end

    // Trace, one line for each edge, taken on the falling edge after it
    always @(negedge CLK) begin
        string codes;
        codes = "";
        for (int slice = 0; slice < SLICES; slice++)
            codes = {codes, $sformatf(" %0d", TRIM[slice*5 +: 5])};
        $display("edge %0d test %b sync %b done %b sdo %b d %b trim%s",
                 edge_number - 1, TEST, dut.test_sync, DONE, SDO, D, codes);
    end

    initial begin
        #5 RST_N = 1'b1;

        // TEST rises 1 ns after edge -1
        wait (edge_number == 0);
        #1 TEST = 1'b1;

        // fuses blown with the word read on SDO, then mission mode
        wait (edge_number == LEAVE_EDGE);
        TRIM_FUSE = captured;
        #1 TEST = 1'b0;

        wait (edge_number == LAST_EDGE + 1);
        @(negedge CLK);
        for (int slice = 0; slice < SLICES; slice++)
            $display("offset %0d %.2f", slice + 1, offset_mv[slice]);
        $display("word %09h", captured);
        $finish;
    end

endmodule
