`timescale 1ns / 1fs

// Real-number model of dervish-trim: track-and-hold, seven trimmed comparator slices and the
// unchanged dervish_logic. While the switches are closed the held difference follows VIN as a
// first-order low-pass, and at the rising edge of CLK it is frozen with its pedestal. Each slice
// then decides after LCK rises, taking longer for a small overdrive, and a decision that is not
// done when LCK falls is lost, so D keeps its old value. Each slice's offset and trim unit drift
// with supply and temperature away from 1.2 V and 27 C, where the trim is found. Parameters come
// from +params=FILE.

module dervish_model #(
    parameter bit NOISE = 1'b1
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        TEST,
    input  real         VIN,
    input  logic [34:0] TRIM_FUSE,
    output logic [6:0]  D,
    output logic [34:0] TRIM,
    output logic        DONE,
    output logic        SDO
);

    localparam int SLICES = 7;
    localparam int BITS = 5;
    localparam real PI = 3.14159265358979323846;
    localparam real NOMINAL_TEMP = 27.0;
    localparam real NOMINAL_SUPPLY = 1.2;
    localparam real REFERENCE_OVERDRIVE = 1.0e-3;
    // A decision slower than this is treated as never finishing
    localparam real NEVER = 1.0;

    // Parameters
    real tap [1:SLICES];
    real offset [1:SLICES];
    real unit [1:SLICES];
    real track_bandwidth;
    real track_delay;
    real pedestal_offset;
    real pedestal_gain;
    real unit_tc1;
    real unit_tc2;
    real unit_vc;
    real unit_tvc;
    real offset_tc1;
    real offset_tc2;
    real offset_vc;
    real offset_tvc;
    real temp;
    real supply;
    real noise_rms;
    real lck_delay;
    real decision_t0;
    real decision_tau;
    real decision_min;

    bit  ready = 1'b0;
    bit  noise_on;
    int  seed;
    int  misses = 0;

    // Parameter file
    localparam int NAMES = 3 * SLICES + 19;

    string names [NAMES];
    real   values [NAMES];
    bit    given [NAMES];

    function automatic int name_index(input string name);
        for (int index = 0; index < NAMES; index++)
            if (names[index] == name)
                return index;
        return -1;
    endfunction

    function automatic real value_of(input string name);
        return values[name_index(name)];
    endfunction

    task automatic read_parameters();
        string path;
        string line;
        string name;
        string text;
        string extra;
        int    file;
        int    line_number;
        int    fields;
        int    index;
        real   value;

        for (int k = 1; k <= SLICES; k++) begin
            names[k - 1] = $sformatf("tap%0d", k);
            names[SLICES + k - 1] = $sformatf("offset%0d", k);
            names[2 * SLICES + k - 1] = $sformatf("unit%0d", k);
        end
        names[3 * SLICES + 0] = "track_bandwidth";
        names[3 * SLICES + 1] = "track_delay";
        names[3 * SLICES + 2] = "pedestal_offset";
        names[3 * SLICES + 3] = "pedestal_gain";
        names[3 * SLICES + 4] = "unit_tc1";
        names[3 * SLICES + 5] = "unit_tc2";
        names[3 * SLICES + 6] = "temp";
        names[3 * SLICES + 7] = "noise_rms";
        names[3 * SLICES + 8] = "lck_delay";
        names[3 * SLICES + 9] = "decision_t0";
        names[3 * SLICES + 10] = "decision_tau";
        names[3 * SLICES + 11] = "decision_min";
        names[3 * SLICES + 12] = "supply";
        names[3 * SLICES + 13] = "unit_vc";
        names[3 * SLICES + 14] = "unit_tvc";
        names[3 * SLICES + 15] = "offset_tc1";
        names[3 * SLICES + 16] = "offset_tc2";
        names[3 * SLICES + 17] = "offset_vc";
        names[3 * SLICES + 18] = "offset_tvc";

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "dervish_model: no parameter file, give +params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "dervish_model: cannot open parameter file %s", path);

        line_number = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            line_number++;

            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end

            fields = $sscanf(line, "%s %s %s", name, text, extra);
            if (fields <= 0)
                continue;
            if (fields != 2)
                $fatal(1, "dervish_model: %s line %0d: expected 'name value'", path, line_number);
            if ($sscanf(text, "%f%s", value, extra) != 1 || value != value
                || value > 1.0e300 || value < -1.0e300)
                $fatal(1, "dervish_model: %s line %0d: cannot read '%s' as a number",
                       path, line_number, text);

            index = name_index(name);
            if (index < 0)
                $fatal(1, "dervish_model: %s line %0d: unknown parameter %s", path, line_number, name);
            if (given[index])
                $fatal(1, "dervish_model: %s line %0d: %s given twice", path, line_number, name);
            given[index] = 1'b1;
            values[index] = value;
        end
        $fclose(file);

        for (int n = 0; n < NAMES; n++)
            if (!given[n])
                $fatal(1, "dervish_model: %s has no value for %s", path, names[n]);

        for (int k = 1; k <= SLICES; k++) begin
            tap[k] = value_of($sformatf("tap%0d", k));
            offset[k] = value_of($sformatf("offset%0d", k));
            unit[k] = value_of($sformatf("unit%0d", k));
        end
        track_bandwidth = value_of("track_bandwidth");
        track_delay = value_of("track_delay");
        pedestal_offset = value_of("pedestal_offset");
        pedestal_gain = value_of("pedestal_gain");
        unit_tc1 = value_of("unit_tc1");
        unit_tc2 = value_of("unit_tc2");
        temp = value_of("temp");
        noise_rms = value_of("noise_rms");
        lck_delay = value_of("lck_delay");
        decision_t0 = value_of("decision_t0");
        decision_tau = value_of("decision_tau");
        decision_min = value_of("decision_min");
        supply = value_of("supply");
        unit_vc = value_of("unit_vc");
        unit_tvc = value_of("unit_tvc");
        offset_tc1 = value_of("offset_tc1");
        offset_tc2 = value_of("offset_tc2");
        offset_vc = value_of("offset_vc");
        offset_tvc = value_of("offset_tvc");

        if (track_bandwidth <= 0.0 || track_delay < 0.0 || lck_delay < 0.0
            || decision_min < 0.0 || noise_rms < 0.0 || supply <= 0.0)
            $fatal(1, "dervish_model: %s: bandwidth and supply must be positive, delays and noise not negative",
                   path);
    endtask

    initial begin
        int noise_plusarg;

        read_parameters();
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        noise_on = NOISE;
        if ($value$plusargs("noise=%d", noise_plusarg) && noise_plusarg == 0)
            noise_on = 1'b0;
        ready = 1'b1;
    end

    // Equations
    function automatic real now();
        return $realtime * 1.0e-9;
    endfunction

    // Drift from 1.2 V and 27 C
    function automatic real drift(input real tc1, input real tc2, input real vc, input real tvc);
        real rise = temp - NOMINAL_TEMP;
        real lift = supply - NOMINAL_SUPPLY;
        return 1.0 + tc1 * rise + tc2 * rise * rise + vc * lift + tvc * rise * lift;
    endfunction

    function automatic real unit_now(input int k);
        return unit[k] * drift(unit_tc1, unit_tc2, unit_vc, unit_tvc);
    endfunction

    function automatic real offset_now(input int k);
        return offset[k] * drift(offset_tc1, offset_tc2, offset_vc, offset_tvc);
    endfunction

    function automatic real threshold(input int k, input int code);
        return tap[k] + offset_now(k) + unit_now(k) * (2.0 * code - 31.0);
    endfunction

    // In test mode the preamp sees its own taps and the extra unit lowers the threshold by one unit
    function automatic real test_threshold(input int k, input int code);
        return offset_now(k) + unit_now(k) * (2.0 * code - 32.0);
    endfunction

    function automatic real decision_time(input real overdrive);
        real magnitude = (overdrive < 0.0) ? -overdrive : overdrive;
        real time_needed;
        if (magnitude == 0.0)
            return NEVER;
        time_needed = decision_t0 + decision_tau * $ln(REFERENCE_OVERDRIVE / magnitude);
        return (time_needed > decision_min) ? time_needed : decision_min;
    endfunction

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1_000_000) * 1.0e-6;
    endfunction

    // Track-and-hold
    real held = 0.0;
    real held_time = 0.0;
    real vin_now = 0.0;
    bit  tracking = 1'b1;

    // VIN is taken as constant since its last change, so the closed form is exact
    function automatic void follow();
        real t = now();
        if (tracking)
            held = vin_now + (held - vin_now) * $exp(-2.0 * PI * track_bandwidth * (t - held_time));
        held_time = t;
    endfunction

    always @(VIN) begin
        follow();
        vin_now = VIN;
    end

    // Sampling edge, LCK and the decisions
    event lck_rise;
    event lck_fall;

    real  overdrive [1:SLICES];
    real  decision_delay [1:SLICES];
    logic decision [1:SLICES];

    always @(posedge CLK) begin
        logic [BITS-1:0] code;
        real noise;

        follow();
        tracking = 1'b0;
        held = held + pedestal_offset + pedestal_gain * held;

        #(lck_delay * 1.0e9);
        if (tracking)
            $fatal(1, "dervish_model: LCK would rise after the switches close, lck_delay is too long");

        for (int k = 1; k <= SLICES; k++) begin
            code = TRIM[(k - 1) * BITS +: BITS];
            noise = noise_on ? noise_rms * gaussian() : 0.0;

            if (TEST === 1'b1 && !$isunknown(code))
                overdrive[k] = noise - test_threshold(k, code);
            else if (TEST === 1'b0 && !$isunknown(code))
                overdrive[k] = held + noise - threshold(k, code);
            else
                overdrive[k] = 0.0;

            if ($isunknown(code) || $isunknown(TEST)) begin
                decision[k] = 1'bx;
                decision_delay[k] = decision_min;
            end else begin
                decision[k] = overdrive[k] > 0.0;
                decision_delay[k] = decision_time(overdrive[k]);
            end
        end
        -> lck_rise;
    end

    // The switches close and LCK falls together
    always @(negedge CLK) begin
        #(track_delay * 1.0e9);
        follow();
        tracking = 1'b1;
        -> lck_fall;
    end

    // StrongARM and SR latch of each slice
    for (genvar k = 1; k <= SLICES; k++) begin : slice
        logic latched = 1'b0;

        assign D[k - 1] = latched;

        always @(lck_rise) begin
            if (decision_delay[k] < NEVER) begin
                fork
                    begin
                        #(decision_delay[k] * 1.0e9);
                        latched = decision[k];
                    end
                    begin
                        @(lck_fall);
                        misses++;
                    end
                join_any
                disable fork;
            end else begin
                @(lck_fall);
                misses++;
            end
        end
    end

    dervish_logic logic_core (
        .CLK(CLK),
        .RST_N(RST_N),
        .TEST(TEST),
        .D(D),
        .TRIM_FUSE(TRIM_FUSE),
        .TRIM(TRIM),
        .DONE(DONE),
        .SDO(SDO)
    );

endmodule
