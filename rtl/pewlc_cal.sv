// pewlc_cal: start-up calibration of the pewlc tail current (4-bit binary search, MSB first).
//
// Each trial sets the bit under test on top of the bits already kept and holds the code for ten
// clk cycles (20 ns each at 50 MHz): the tank settles in about 50 ns and the peak detector in
// about 120 ns, so the swing is final before the tenth cycle. STROBE is high for the whole tenth
// cycle and only then; the comparator evaluates while STROBE is high and its SR latch holds CMP
// after. CMP is read on the clk edge that ends the strobe cycle: CMP high means the swing is above
// the threshold, so the bit is cleared; CMP low keeps it. The same edge sets the next trial bit.
// After the fourth trial DONE goes high, STROBE stops and TAIL holds the result: the largest code
// whose swing is at or below the threshold (0 if there is none), for a swing that does not fall
// with the code.
//
// Reset and enable:
//   - RST_N low clears TAIL, STROBE and DONE at once (asynchronous assert); its release is
//     synchronised to clk by two flops.
//   - EN is the same EN that enables the tail DAC. The FSM must not calibrate a disabled
//     oscillator, so EN low holds it in reset exactly as RST_N does (TAIL = 0, DONE = 0,
//     STROBE = 0 at once), and the rise of EN passes the same two-flop synchroniser. Each rise
//     of EN, once RST_N is high, starts a new calibration.
//   - DONE and TAIL are valid only until EN falls or the band code changes: the swing per tail
//     code depends on the band. A band change must be followed by EN low then high (or by a
//     reset) so that the tail code is calibrated again.
//
// Timing, counted in clk rising edges after the later of RST_N rising and EN rising:
//   edges 1 and 2   the synchroniser releases the internal reset
//   edge 3          first trial starts (TAIL = 1000)
//   edges 13, 23, 33  decisions of trials 1 to 3, next trial bit set
//   edge 43         last decision, DONE high
// so DONE is high 43 cycles after the release (44 if the first synchroniser flop misses the edge
// that follows the release), within the 45 cycles (0.9 us) of the architecture's budget.
//
// CMP is not synchronised: by construction it changes only while STROBE is high, within a few ns
// of STROBE rising, and is read 20 ns after STROBE rose. Synchronising it would cost a cycle a
// trial and would not remove the need for that settling.
`timescale 1ns / 1ps

module pewlc_cal (
    input  logic       clk,
    input  logic       rst_n,   // asynchronous assert, synchronous release
    input  logic       en,      // oscillator enable; low holds the FSM in reset
    input  logic       cmp,     // comparator latch: high = swing above the threshold
    output logic [3:0] tail,    // tail DAC code
    output logic       strobe,  // comparator strobe, high in the tenth cycle of each trial
    output logic       done     // calibration finished; TAIL is the result
);

    localparam logic [3:0] LAST_CYCLE = 4'd9;  // ten cycles a trial: cnt counts 0 to 9

    // Two-flop synchroniser: asynchronous clear from RST_N or EN low, release on the second edge.
    logic arst_n;               // combined asynchronous clear, active low
    logic [1:0] sync_q;
    logic run_n;                // synchronised internal reset of the FSM, active low

    assign arst_n = rst_n & en;

    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) sync_q <= 2'b00;
        else         sync_q <= {sync_q[0], 1'b1};
    end
    assign run_n = sync_q[1];

    // FSM state: busy during the four trials; bit_idx is the bit under test; cnt is the cycle
    // within the trial.
    logic       busy;
    logic [1:0] bit_idx;
    logic [3:0] cnt;
    logic [3:0] decided;        // the current code with the decision on the bit under test

    always_comb begin
        decided = tail;
        if (cmp) decided[bit_idx] = 1'b0;  // swing above threshold: drop the bit
    end

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            tail    <= 4'b0000;
            strobe  <= 1'b0;
            done    <= 1'b0;
            busy    <= 1'b0;
            bit_idx <= 2'd3;
            cnt     <= 4'd0;
        end else if (!busy && !done) begin
            // first edge after the release: first trial, MSB set
            busy    <= 1'b1;
            tail    <= 4'b1000;
            bit_idx <= 2'd3;
            cnt     <= 4'd0;
        end else if (busy) begin
            if (cnt == LAST_CYCLE) begin
                // end of the strobe cycle: read CMP, keep or drop the bit, set the next one
                strobe <= 1'b0;
                cnt    <= 4'd0;
                if (bit_idx == 2'd0) begin
                    tail <= decided;
                    busy <= 1'b0;
                    done <= 1'b1;
                end else begin
                    tail          <= decided | (4'b0001 << (bit_idx - 2'd1));
                    bit_idx       <= bit_idx - 2'd1;
                end
            end else begin
                cnt    <= cnt + 4'd1;
                strobe <= (cnt == LAST_CYCLE - 4'd1);  // high for the tenth cycle only
            end
        end
        // done: every register holds; strobe stays low
    end

endmodule
