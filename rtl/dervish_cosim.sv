// Top level of dervish_logic for the ngspice d_cosim instance (ivlng)
`timescale 1ns / 10ps

// The ivlng shim passes one 32-bit word per port, so the 35-bit groups are
// split at the slice 4/5 boundary. Ports are declared [0:N-1] because the
// shim maps the first node of each port to its leftmost bit. In SPICE order
// the inputs are CLK RST_N TEST D0..D6 F0..F34 and the outputs T0..T34 DONE SDO.
module dervish_cosim (
    input  wire [0:9]  pins,
    input  wire [0:19] fuse_low,
    input  wire [0:14] fuse_high,
    output wire [0:19] trim_low,
    output wire [0:14] trim_high,
    output wire [0:1]  status
);

    logic [0:9]  pins_held;
    logic [34:0] fuse;
    wire  [6:0]  decision;
    wire  [34:0] trim;
    wire         done;
    wire         serial;

    // Input hysteresis
    // adc_bridge reports an unknown level while a ramp is between in_low and
    // in_high, and 0 -> x -> 1 would be two rising edges of CLK. Every input
    // bit keeps its last known level instead, so the bridges act as Schmitt
    // triggers. A pin that never reaches a valid level stays unknown.
    // The body runs once at time 0 before the first wait, because the shim
    // writes the initial input values before any process has started.
    function automatic logic known(input logic level);
        return level !== 1'bx && level !== 1'bz;
    endfunction

    always begin
        for (int index = 0; index < 10; index++)
            if (known(pins[index]))
                pins_held[index] = pins[index];
        for (int index = 0; index < 20; index++)
            if (known(fuse_low[index]))
                fuse[index] = fuse_low[index];
        for (int index = 0; index < 15; index++)
            if (known(fuse_high[index]))
                fuse[20 + index] = fuse_high[index];
        @(pins or fuse_low or fuse_high);
    end

    for (genvar index = 0; index < 7; index++) begin : g_decision
        assign decision[index] = pins_held[3 + index];
    end

    for (genvar index = 0; index < 20; index++) begin : g_low
        assign trim_low[index] = trim[index];
    end

    for (genvar index = 0; index < 15; index++) begin : g_high
        assign trim_high[index] = trim[20 + index];
    end

    assign status = {done, serial};

    dervish_logic logic_core (
        .CLK       (pins_held[0]),
        .RST_N     (pins_held[1]),
        .TEST      (pins_held[2]),
        .D         (decision),
        .TRIM_FUSE (fuse),
        .TRIM      (trim),
        .DONE      (done),
        .SDO       (serial)
    );

endmodule
