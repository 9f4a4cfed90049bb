// pewlc_cal_model_tb: the calibration FSM on the Verilog-A model's swing tables (the model bench).
//
// The model bench (benches/model.py) simulates the model at each band code and tail code of one
// corner and writes the differential peak swing it measured into a table file, one calibration a
// line:   BAND THRESHOLD S0 S1 ... S15   (volts). This bench reads the file named by +tables=FILE
// and runs pewlc_cal once for each line, EN rising with RST_N high, in the behavioural loop of
// pewlc_cal_loop.svh (the comparator's answer is swing[tail] > threshold); the chosen code is
// compared with the exhaustive sweep of the same line.
//
// Prints one line a calibration, "cal: band B thr T code C sweep S swing V" (V the table's swing
// at the chosen code), then "cases = M" and "failures = N" (a chosen code that differs from the
// sweep, no DONE within 45 clk cycles, or a table line that can't be read), then the end marker
// "model fsm finished". A file that can't be opened or holds no line is a fatal error.
`timescale 1ns / 1ps

module pewlc_cal_model_tb;

    localparam int MAX_CYCLES = 45;    // DONE budget after EN rises

    // the FSM in its behavioural loop: clock, comparator, table, exhaustive answer
    `include "pewlc_cal_loop.svh"

    int failures = 0, cases = 0;

    initial begin
        string path;
        int    fd, band, got, cycles, expected;
        if (!$value$plusargs("tables=%s", path)) $fatal(1, "no +tables=FILE");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "can't open %s", path);
        rst_n = 1'b0; en = 1'b0;
        repeat (3) @(posedge clk);
        #3 rst_n = 1'b1;
        while (!$feof(fd)) begin
            got = $fscanf(fd, "%d %f", band, thr);
            if (got <= 0) break;  // end of file
            for (int c = 0; c < 16; c++) got += $fscanf(fd, "%f", swing[c]);
            if (got != 18) begin
                failures++;
                $display("FAIL: table line %0d holds %0d numbers, not 18", cases + 1, got);
                break;
            end
            expected = sweep_best();
            repeat (2) @(posedge clk);
            #7 en = 1'b1;
            cycles = 0;
            while (done !== 1'b1 && cycles < MAX_CYCLES + 5) begin
                @(posedge clk); #1;
                cycles++;
            end
            cases++;
            if (done !== 1'b1 || cycles > MAX_CYCLES) begin
                failures++;
                $display("FAIL: band %0d thr %0.4f: no DONE within %0d cycles", band, thr, MAX_CYCLES);
            end else if (tail !== 4'(expected)) begin
                failures++;
                $display("FAIL: band %0d thr %0.4f: chose %0d, exhaustive sweep gives %0d",
                         band, thr, tail, expected);
            end
            $display("cal: band %0d thr %0.4f code %0d sweep %0d swing %0.5f",
                     band, thr, tail, expected, swing[tail]);
            @(posedge clk); #3 en = 1'b0;
        end
        $fclose(fd);
        if (cases == 0) $fatal(1, "%s holds no table", path);
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $display("model fsm finished");
        $finish;
    end

endmodule
