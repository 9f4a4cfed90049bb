// pewlc_cal_reset_tb: the Icarus reset test. Every output of pewlc_cal must be known (no x or z)
// from the moment RST_N is driven low, with EN low and high, through a calibration, an EN
// low-high, a reset in the middle of a calibration and a release with EN low. Inputs start as x,
// as in a simulator before the bench drives them, so that only the reset can make the outputs
// known.
// Prints "unknown_outputs = N": N is how many of the six output bits (tail[3:0], strobe, done)
// were seen unknown at any sample after reset. It exits with $fatal (non-zero) when N > 0.
// The last line "reset test finished" is the end marker that tb/run_fsm.sh looks for.
`timescale 1ns / 1ps

module pewlc_cal_reset_tb;

    localparam real PERIOD = 20.0;  // 50 MHz

    logic       clk, rst_n, en, cmp;  // x until driven
    logic [3:0] tail;
    logic       strobe, done;
    logic       clk_on = 1'b0;

    logic [5:0] unknown_mask = '0;   // output bits seen unknown after reset
    int         samples = 0;
    bit         checking = 1'b0;     // set once RST_N has been driven low
    logic [7:0] lfsr = 8'h5a;        // pseudo-random comparator answers, fixed seed

    pewlc_cal dut (.clk(clk), .rst_n(rst_n), .en(en), .cmp(cmp),
                   .tail(tail), .strobe(strobe), .done(done));

    // clock only once clk_on is set, so the first checks see a reset with no clock edge at all
    initial clk = 1'b0;
    always #(PERIOD / 2) if (clk_on) clk = ~clk;

    // comparator: a new pseudo-random answer shortly after each strobe rises (latch-like)
    always @(posedge strobe) begin
        #3;
        lfsr = {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
        cmp  = lfsr[0];
    end

    function automatic string bit_name(int i);
        if (i < 4) return $sformatf("tail[%0d]", i);
        return i == 4 ? "strobe" : "done";
    endfunction

    task automatic sample(string where);
        logic [5:0] outs;
        outs = {done, strobe, tail};
        samples++;
        for (int i = 0; i < 6; i++) begin
            if ($isunknown(outs[i]) && !unknown_mask[i]) begin
                unknown_mask[i] = 1'b1;
                $display("unknown output bit %0d (%s) at %0.1f ns, %s: {done, strobe, tail} = %b",
                         i, bit_name(i), $realtime, where, outs);
            end
        end
    endtask

    // sample on both clock edges while checking, plus the explicit samples below
    always @(clk) if (checking) begin #1; sample("clock"); end

    task automatic cycles(int n);
        repeat (n) @(posedge clk);
    endtask

    initial begin
        // inputs x for 5 ns, then reset with EN low and no clock
        #5 rst_n = 1'b0; en = 1'b0; cmp = 1'b0;
        #1 checking = 1'b1; sample("reset, EN low, no clock");
        #10 en = 1'b1;
        #1 sample("reset, EN high, no clock");
        // clock on, still in reset, EN high then low
        clk_on = 1'b1;
        cycles(5);
        en = 1'b0; cycles(3);
        // release reset with EN low (the reviewed case), then raise EN between edges
        #3 rst_n = 1'b1; cycles(6);
        #7 en = 1'b1; cycles(50);
        // EN low-high: recalibration
        #5 en = 1'b0; #1 sample("EN fell");
        cycles(4);
        #5 en = 1'b1; cycles(20);
        // reset in the middle of a calibration, between edges
        #4 rst_n = 1'b0; #1 sample("RST_N fell mid-calibration");
        cycles(3);
        // release with EN high (calibration starts at once) and run to the end
        #6 rst_n = 1'b1; cycles(50);
        // release with EN low and cmp unknown: a comparator not yet driven must not spread x
        // while the FSM is idle
        #4 rst_n = 1'b0; en = 1'b0; cmp = 1'bx;
        #1 sample("RST_N and EN low, cmp unknown");
        cycles(3);
        #3 rst_n = 1'b1; cycles(5);
        #1 sample("idle, cmp unknown");

        checking = 1'b0;
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown_mask));
        $display("reset test finished");
        if (unknown_mask != 0) $fatal(1, "outputs unknown after reset");
        $finish;
    end

endmodule
