// pewlc_cal_tb: self-checking bench of pewlc_cal around a behavioural model of the loop.
//
// Model: the differential peak swing per tail code is a table (non-decreasing in the code); the
// comparator answers cmp = (swing[tail] > threshold) 5 ns after STROBE rises (its decision time)
// and holds that answer until the next strobe, as the StrongARM's SR latch does. The tables are
// lines s0 + slope*code with slopes of 60 to 120 mV a code (the design's LSB is about 82 mV),
// lines that saturate, a table above every threshold at every code, one below at every code, and
// seeded random non-decreasing tables with flat steps. Each is run against several thresholds,
// some equal to a table value. The tables stand in for the recorded tail sweeps until those exist.
//
// For each calibration the bench checks:
//   - the chosen code against an exhaustive sweep of the same model: the largest code whose swing
//     is at or below the threshold, 0 if none;
//   - each trial code against the MSB-first binary search, held ten cycles, strobed in the tenth
//     cycle only, four strobes;
//   - DONE within 45 clk cycles of the later of RST_N release and EN rising;
//   - after DONE: STROBE stays low and TAIL holds for 30 cycles;
//   - TAIL = 0, STROBE = 0, DONE = 0 while EN is low or RST_N is low (1 ns after the fall on).
// Starts: RST_N released with EN low and EN raised later (the reviewed case), EN high before
// RST_N is released, EN low-high to recalibrate after a band change (a new table), EN dropped in
// the middle of a calibration, RST_N dropped in the middle of a calibration. Start times fall at
// several phases of the clock.
//
// Prints "cases = M" (calibrations checked) and "failures = N" (failed checks), then the end
// marker "fsm bench finished"; exits with $fatal (non-zero) when N > 0.
`timescale 1ns / 1ps

module pewlc_cal_tb;

    localparam int  MAX_CYCLES = 45;    // DONE budget from the later of RST_N and EN rising
    localparam int  HOLD       = 10;    // clk cycles a trial

    // ---- the FSM in its behavioural loop: clock, comparator, table, exhaustive answer --------
    `include "pewlc_cal_loop.svh"

    // ---- bookkeeping --------------------------------------------------------------------------
    int failures = 0;
    int cases = 0;
    int worst_cycles = 0;
    logic [15:0] codes_expected = '0;  // which results the cases asked for: coverage

    task automatic fail(string what);
        failures++;
        if (failures <= 30) $display("FAIL at %0.1f ns: %s", $realtime, what);
        else if (failures == 31) $display("further failures not printed");
    endtask

    // Idle check: while EN or RST_N has been low for 1 ns, every output is 0.
    realtime low_since = 0.0;
    always @(negedge en or negedge rst_n) low_since = $realtime;
    always @(negedge clk) begin
        if ((!en || !rst_n) && $realtime - low_since >= 1.0) begin
            if (tail !== 4'd0 || strobe !== 1'b0 || done !== 1'b0)
                fail($sformatf("EN=%b RST_N=%b but tail=%b strobe=%b done=%b",
                               en, rst_n, tail, strobe, done));
        end
    end

    // ---- model answers (sweep_best is in pewlc_cal_loop.svh) ----------------------------------
    function automatic logic [3:0] trial_code(int k);  // reference binary search, trial k = 0..3
        logic [3:0] code = 4'd0;
        for (int j = 0; j <= k; j++) begin
            code[3 - j] = 1'b1;
            if (j < k && swing[code] > thr) code[3 - j] = 1'b0;
        end
        return code;
    endfunction

    // ---- one calibration, from the start event to 30 cycles after DONE -----------------------
    // start: 0 raise EN (RST_N already high), 1 release RST_N (EN already high)
    // abort_at: if > 0, drop EN (abort 1) or RST_N (abort 2) after that many cycles, restart
    task automatic calibrate(string name, int start, real phase, int abort_kind, int abort_at);
        int         expected, cycles, nstrobe, same_for, width;
        logic [3:0] last_tail, result;
        bit         seen_done;

        expected = sweep_best();
        codes_expected[expected] = 1'b1;
        @(posedge clk); #(phase);
        if (start == 0) en = 1'b1; else rst_n = 1'b1;

        if (abort_at > 0) begin
            repeat (abort_at) @(posedge clk);
            #(phase);
            if (abort_kind == 1) en = 1'b0; else rst_n = 1'b0;
            #1;
            if (tail !== 4'd0 || done !== 1'b0 || strobe !== 1'b0)
                fail($sformatf("%s: outputs not cleared at once by the abort", name));
            repeat (3) @(posedge clk);
            #(phase);
            if (abort_kind == 1) en = 1'b1; else rst_n = 1'b1;
        end

        cycles = 0; nstrobe = 0; same_for = 0; width = 0; seen_done = 0;
        last_tail = tail;
        while (!seen_done && cycles < MAX_CYCLES + 15) begin
            @(posedge clk); #1;
            cycles++;
            same_for = (tail === last_tail) ? same_for + 1 : 1;
            last_tail = tail;
            if (strobe === 1'b1) begin
                width++;
                if (width == 1) begin
                    if (nstrobe < 4 && tail !== trial_code(nstrobe))
                        fail($sformatf("%s: trial %0d code %b, expected %b", name, nstrobe + 1,
                                       tail, trial_code(nstrobe)));
                    if (same_for < HOLD)
                        fail($sformatf("%s: strobe after the code was held %0d cycles, not %0d",
                                       name, same_for, HOLD));
                    nstrobe++;
                end else begin
                    fail($sformatf("%s: strobe high for %0d cycles", name, width));
                end
            end else begin
                width = 0;
            end
            if (done === 1'b1) seen_done = 1;
        end

        cases++;
        if (!seen_done) begin
            fail($sformatf("%s: no DONE within %0d cycles", name, cycles));
        end else begin
            if (cycles > worst_cycles) worst_cycles = cycles;
            if (cycles > MAX_CYCLES)
                fail($sformatf("%s: DONE after %0d cycles, budget %0d", name, cycles, MAX_CYCLES));
            if (nstrobe != 4)
                fail($sformatf("%s: %0d strobes, expected 4", name, nstrobe));
            result = tail;
            if (result !== 4'(expected))
                fail($sformatf("%s: chose %0d, exhaustive sweep gives %0d (thr %0.3f V)",
                               name, result, expected, thr));
            // after DONE: nothing moves
            repeat (30) begin
                @(posedge clk); #1;
                if (strobe !== 1'b0) fail($sformatf("%s: strobe after DONE", name));
                if (tail !== result) fail($sformatf("%s: tail moved after DONE", name));
                if (done !== 1'b1)   fail($sformatf("%s: DONE fell by itself", name));
            end
        end
    endtask

    // Back to the held state: EN low (and RST_N low if asked), a few cycles.
    task automatic hold_off(bit also_reset);
        @(posedge clk); #3;
        en = 1'b0;
        if (also_reset) rst_n = 1'b0;
        repeat (4) @(posedge clk);
    endtask

    // ---- tables -------------------------------------------------------------------------------
    task automatic table_line(real s0, real slope, real sat);
        for (int c = 0; c < 16; c++) begin
            swing[c] = s0 + slope * c;
            if (swing[c] > sat) swing[c] = sat;
        end
    endtask

    int unsigned seed = 32'h1d2c3b4a;
    function automatic real rnd01();  // xorshift32, fixed seed: the same tables every run
        seed ^= seed << 13; seed ^= seed >> 17; seed ^= seed << 5;
        return real'(seed % 100000) / 100000.0;
    endfunction

    task automatic table_random();
        swing[0] = 0.2 + 0.6 * rnd01();
        for (int c = 1; c < 16; c++)
            swing[c] = swing[c - 1] + (rnd01() < 0.2 ? 0.0 : 0.04 + 0.12 * rnd01());
    endtask

    localparam int NTHR = 8;
    real thresholds [NTHR];

    int n_table = 0;

    // Run one table against every threshold (and one equal to a table value), cycling the ways
    // of starting so that each kind meets many tables.
    task automatic run_table(string tname);
        string name;
        int    k;
        real   saved [16];
        for (int t = 0; t <= NTHR; t++) begin
            thr  = (t < NTHR) ? thresholds[t] : swing[7];  // the last one: equal to swing[7]
            k    = (n_table * (NTHR + 1) + t) % 5;
            name = $sformatf("%s thr=%0.3f start=%0d", tname, thr, k);
            case (k)
                0: begin  // reviewed case: RST_N released with EN low, EN rises later
                    @(posedge clk); #7 rst_n = 1'b1;
                    repeat (5) @(posedge clk);
                    calibrate(name, 0, 2.0 + t, 0, 0);
                    hold_off(1);
                end
                1: begin  // EN high through the reset, then RST_N released
                    @(posedge clk); #5 en = 1'b1;
                    repeat (3) @(posedge clk);
                    calibrate(name, 1, 1.0 + 2 * t, 0, 0);
                    hold_off(1);
                end
                2: begin  // calibrate, band change (new table), EN low-high, calibrate again
                    @(posedge clk); #4 rst_n = 1'b1;
                    repeat (2) @(posedge clk);
                    calibrate({name, " first"}, 0, 9.0, 0, 0);
                    hold_off(0);
                    foreach (swing[c]) saved[c] = swing[c];
                    for (int c = 0; c < 16; c++) swing[c] = swing[c] * 0.9 + 0.05;  // new band
                    calibrate({name, " after EN low-high"}, 0, 13.0 + t, 0, 0);
                    foreach (swing[c]) swing[c] = saved[c];
                    hold_off(1);
                end
                3: begin  // EN dropped in the middle of a calibration, then raised again
                    @(posedge clk); #6 rst_n = 1'b1;
                    repeat (2) @(posedge clk);
                    calibrate(name, 0, 17.0, 1, 8 + 3 * t);
                    hold_off(1);
                end
                default: begin  // RST_N dropped in the middle of a calibration
                    @(posedge clk); #6 en = 1'b1;
                    repeat (2) @(posedge clk);
                    calibrate(name, 1, 11.0, 2, 5 + 4 * t);
                    hold_off(1);
                end
            endcase
        end
        n_table++;
    endtask

    real offsets [3];
    real slopes  [4];

    initial begin
        // set here, not in declarations: Icarus 12 takes no array initialisers
        thresholds[0] = 0.60; thresholds[1] = 0.80; thresholds[2] = 0.95; thresholds[3] = 1.10;
        thresholds[4] = 1.20; thresholds[5] = 1.30; thresholds[6] = 1.40; thresholds[7] = 1.70;
        offsets[0] = 0.25; offsets[1] = 0.45; offsets[2] = 0.65;
        slopes[0] = 0.060; slopes[1] = 0.082; slopes[2] = 0.100; slopes[3] = 0.120;
        rst_n = 1'b0; en = 1'b0;
        repeat (3) @(posedge clk);
        // straight lines, 60 to 120 mV a code
        foreach (offsets[i]) foreach (slopes[j]) begin
            table_line(offsets[i], slopes[j], 99.0);
            run_table($sformatf("line s0=%0.2f slope=%0.3f", offsets[i], slopes[j]));
        end
        // lines that saturate inside the code range
        table_line(0.50, 0.120, 1.15); run_table("saturating at 1.15 V");
        table_line(0.30, 0.100, 1.25); run_table("saturating at 1.25 V");
        table_line(0.70, 0.082, 0.90); run_table("saturating at 0.90 V");
        // above every threshold at every code, below at every code
        table_line(1.80, 0.060, 99.0); run_table("above at every code");
        table_line(0.10, 0.020, 99.0); run_table("below at every code");
        // flat: one swing at every code
        table_line(1.10, 0.0, 99.0);   run_table("flat at 1.10 V");
        // seeded random non-decreasing tables with flat steps
        for (int r = 0; r < 8; r++) begin
            table_random();
            run_table($sformatf("random %0d", r));
        end

        $display("done_cycles_max = %0d", worst_cycles);
        $display("result_codes_covered = %0d", $countones(codes_expected));
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $display("fsm bench finished");
        if (failures > 0) $fatal(1, "the FSM failed %0d checks", failures);
        $finish;
    end

endmodule
