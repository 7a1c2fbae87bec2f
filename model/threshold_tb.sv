// Mission-mode thresholds of dervish_model by bisection of a DC input
`timescale 1ns / 1fs

module threshold_tb;

    localparam real PERIOD = 4.0;
    localparam int SLICES = 7;
    localparam real WINDOW = 0.2;
    localparam real RESOLUTION = 1.0e-5;
    localparam int TRIAL_CYCLES = 3;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b1;
    logic        TEST = 1'b0;
    real         VIN = 0.0;
    logic [34:0] TRIM_FUSE = '0;
    logic [6:0]  D;
    logic [34:0] TRIM;
    logic        DONE;
    logic        SDO;

    dervish_model #(.NOISE(1'b0)) dut (.*);

    always #(PERIOD / 2) CLK = ~CLK;

    // The input moves right after a sampling edge and is held for three; D read at the third
    // edge is the decision of the second, taken after a full track phase at the new level.
    task automatic trial(input real level, input int k, output logic above);
        VIN = level;
        repeat (TRIAL_CYCLES) @(posedge CLK);
        above = D[k - 1];
    endtask

    initial begin
        string text;
        string extra;
        int    codes [SLICES];
        real   low;
        real   high;
        real   middle;
        logic  above;

        if (!$value$plusargs("codes=%s", text))
            $fatal(1, "threshold_tb: give +codes=c1,c2,...,c7");
        if ($sscanf(text, "%d,%d,%d,%d,%d,%d,%d%s", codes[0], codes[1], codes[2], codes[3],
                    codes[4], codes[5], codes[6], extra) != SLICES)
            $fatal(1, "threshold_tb: +codes=%s is not seven decimal codes", text);
        for (int k = 1; k <= SLICES; k++) begin
            if (codes[k - 1] < 0 || codes[k - 1] > 31)
                $fatal(1, "threshold_tb: code %0d of slice %0d is outside 0 to 31", codes[k - 1], k);
            TRIM_FUSE[(k - 1) * 5 +: 5] = 5'(codes[k - 1]);
        end

        // Reset into mission mode
        wait (dut.ready);
        #1 RST_N = 1'b0;
        #1 RST_N = 1'b1;
        repeat (3) @(posedge CLK);
        if (TRIM !== TRIM_FUSE)
            $fatal(1, "threshold_tb: TRIM %h does not follow TRIM_FUSE %h", TRIM, TRIM_FUSE);

        for (int k = 1; k <= SLICES; k++) begin
            low = dut.tap[k] - WINDOW;
            high = dut.tap[k] + WINDOW;

            trial(low, k, above);
            if (above !== 1'b0)
                $fatal(1, "threshold_tb: slice %0d is above its threshold at %f V, the window's low edge",
                       k, low);
            trial(high, k, above);
            if (above !== 1'b1)
                $fatal(1, "threshold_tb: slice %0d is below its threshold at %f V, the window's high edge",
                       k, high);

            while (high - low > RESOLUTION) begin
                middle = 0.5 * (low + high);
                trial(middle, k, above);
                if ($isunknown(above))
                    $fatal(1, "threshold_tb: slice %0d gives an unknown decision", k);
                if (above)
                    high = middle;
                else
                    low = middle;
            end
            $display("threshold%0d = %.6f", k, 0.5 * (low + high));
        end
        $finish(0);
    end

endmodule
