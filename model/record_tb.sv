// Mission-mode sine record of dervish_model: one output code per sample, written to a file
`timescale 1ns / 1fs

module record_tb;

    localparam int SLICES = 7;
    localparam int MIN_STEPS = 64;
    localparam int WARMUP = 4;
    localparam real PI = 3.14159265358979323846;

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

    real amplitude;
    real frequency;
    real period;
    int  samples;
    int  steps;

    function automatic real required_real(input string name);
        string text;
        string extra;
        real   value;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "record_tb: give +%s", name);
        if ($sscanf(text, "%f%s", value, extra) != 1)
            $fatal(1, "record_tb: cannot read +%s=%s as a number", name, text);
        return value;
    endfunction

    initial begin
        string text;
        string extra;
        string path;
        int    codes [SLICES];
        int    file;
        int    written;
        real   step_time;
        int    edge_number;
        int    position;

        // Options
        if (!$value$plusargs("codes=%s", text))
            $fatal(1, "record_tb: give +codes=c1,c2,...,c7");
        if ($sscanf(text, "%d,%d,%d,%d,%d,%d,%d%s", codes[0], codes[1], codes[2], codes[3],
                    codes[4], codes[5], codes[6], extra) != SLICES)
            $fatal(1, "record_tb: +codes=%s is not seven decimal codes", text);
        for (int k = 1; k <= SLICES; k++) begin
            if (codes[k - 1] < 0 || codes[k - 1] > 31)
                $fatal(1, "record_tb: code %0d of slice %0d is outside 0 to 31", codes[k - 1], k);
            TRIM_FUSE[(k - 1) * 5 +: 5] = 5'(codes[k - 1]);
        end

        amplitude = required_real("amplitude");
        frequency = required_real("frequency");
        period = required_real("period");
        if (!$value$plusargs("samples=%d", samples))
            $fatal(1, "record_tb: give +samples=N");
        if (!$value$plusargs("steps=%d", steps))
            steps = MIN_STEPS;
        if (amplitude < 0.0 || frequency <= 0.0 || period <= 0.0 || samples <= 0)
            $fatal(1, "record_tb: amplitude, frequency, period and samples must be positive");
        if (steps < MIN_STEPS || steps % 2 != 0)
            $fatal(1, "record_tb: +steps=%0d, give an even number of at least %0d", steps, MIN_STEPS);
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "record_tb: give +out=FILE");
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "record_tb: cannot write %s", path);

        wait (dut.ready);
        #0.5 RST_N = 1'b0;
        #0.5 RST_N = 1'b1;

        // Clock and input on one grid of period / steps. D read at edge n + 1, before the
        // logic and the latches move, holds the code of the sample taken at edge n.
        step_time = period / steps;
        written = 0;
        for (longint step = 0; written < samples; step++) begin
            edge_number = int'(step / steps);
            position = int'(step % steps);

            #(step * step_time * 1.0e9 - $realtime);
            VIN = amplitude * $sin(2.0 * PI * frequency * step * step_time);
            if (position == 0 && edge_number > WARMUP) begin
                if ($isunknown(D))
                    $fatal(1, "record_tb: unknown D %b at sample %0d", D, edge_number - 1 - WARMUP);
                $fdisplay(file, "%0d %0d", edge_number - 1 - WARMUP, $countones(D));
                written++;
            end
            if (position == 0 && step > 0)
                CLK = 1'b1;
            else if (position == steps / 2)
                CLK = 1'b0;
        end
        $fclose(file);

        if (TRIM !== TRIM_FUSE)
            $fatal(1, "record_tb: TRIM %h differs from TRIM_FUSE %h", TRIM, TRIM_FUSE);
        $display("samples = %0d", written);
        $display("misses = %0d", dut.misses);
        $finish(0);
    end

endmodule
