// Unknown output bits of dervish_logic during and after reset
`timescale 1ns/1ps

module dervish_logic_reset_tb;

    localparam real PERIOD = 4.0;
    localparam int CYCLES = 100;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b1;
    logic        TEST = 1'b0;
    logic [6:0]  D = '0;
    logic [34:0] TRIM_FUSE = '0;
    logic [34:0] TRIM;
    logic        DONE;
    logic        SDO;

    dervish_logic dut (.*);

    always #(PERIOD / 2) CLK = ~CLK;

    int seed = 1;
    int unknown_fuse_bits = 0;
    int unknown_outputs = 0;
    int samples = 0;

    function automatic int count_unknown(input logic [36:0] bits);
        int count = 0;
        for (int index = 0; index < 37; index++)
            if (bits[index] === 1'bx || bits[index] === 1'bz)
                count++;
        return count;
    endfunction

    // Random inputs change half a period after each edge, and outputs are
    // read just before the next edge.
    task automatic run_phase(input bit test_mode, input int fuse_unknowns);
        RST_N = 1'b1;
        TEST = test_mode;
        #1 RST_N = 1'b0;
        #0.1;
        unknown_outputs += count_unknown({TRIM, DONE, SDO});
        samples++;
        repeat (3) @(posedge CLK);
        #1 RST_N = 1'b1;
        repeat (CYCLES) begin
            @(negedge CLK);
            D = 7'($random(seed));
            TRIM_FUSE = {$random(seed), $random(seed)};
            for (int index = 0; index < fuse_unknowns; index++)
                TRIM_FUSE[index] = 1'bx;
            #(PERIOD / 2 - 0.1);
            unknown_outputs += count_unknown({TRIM, DONE, SDO});
            samples++;
        end
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        if (!$value$plusargs("unknown_fuse_bits=%d", unknown_fuse_bits))
            unknown_fuse_bits = 0;

        #0.5;
        run_phase(1'b0, unknown_fuse_bits);
        run_phase(1'b1, 0);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
