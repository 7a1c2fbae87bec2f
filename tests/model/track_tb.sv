// Held values of dervish_model against the closed form, with a hand-drawn clock
`timescale 1ns / 1fs

module track_tb;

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

    // Clock edges and input changes at fixed times (ns)
    initial begin
        wait (dut.ready);
        #2.0 CLK = 1'b1;
        #2.0 CLK = 1'b0;
        #2.0 CLK = 1'b1;
        #2.0 CLK = 1'b0;
        #2.0 CLK = 1'b1;
        #2.0 CLK = 1'b0;

        // tracking from 12.5 ns, a step 0.2 ns before the sampling edge
        #1.8 VIN = 0.1;
        #0.2 CLK = 1'b1;
        #0.1 $display("held_a = %.12e", dut.held);

        // a change while holding does nothing until the switches close
        #0.4 VIN = -0.05;
        #0.5 CLK = 1'b0;
        #0.4 $display("held_hold = %.12e", dut.held);

        // the switches close at 15.5 ns, and a short track ends at 15.8 ns
        #0.4 CLK = 1'b1;
        #0.1 $display("held_b = %.12e", dut.held);

        // three levels inside one track phase, from 17.5 ns to 17.9 ns
        #1.1 CLK = 1'b0;
        #0.6 VIN = 0.02;
        #0.1 VIN = 0.08;
        #0.2 CLK = 1'b1;
        #0.1 $display("held_c = %.12e", dut.held);
        $finish(0);
    end

endmodule
