// pewlc_cal_loop.svh: the calibration FSM inside a behavioural model of its loop, shared by the
// logic's self-checking bench (pewlc_cal_tb.sv, synthetic tables) and the model bench's FSM run
// (pewlc_cal_model_tb.sv, the Verilog-A model's tables). Included inside the bench's module.
//
// The loop: the differential peak swing per tail code is the table swing[]; the comparator answers
// cmp = (swing[tail] > thr) T_CMP after STROBE rises (its decision time) and holds that answer
// until the next strobe, as the StrongARM's SR latch does. sweep_best() is the exhaustive answer
// the FSM is judged against: the largest code whose swing is at or below thr, 0 if none.

    localparam real PERIOD = 20.0;  // clk period, ns: 50 MHz
    localparam real T_CMP  = 5.0;   // comparator decision after STROBE rises, ns

    logic       clk = 1'b0, rst_n = 1'b0, en = 1'b0, cmp = 1'b0;
    logic [3:0] tail;
    logic       strobe, done;

    pewlc_cal dut (.clk(clk), .rst_n(rst_n), .en(en), .cmp(cmp),
                   .tail(tail), .strobe(strobe), .done(done));

    always #(PERIOD / 2) clk = ~clk;

    real swing [16];     // differential peak swing per tail code, V
    real thr;            // comparator threshold referred to the swing, V

    always @(posedge strobe) begin
        #(T_CMP);
        cmp = swing[tail] > thr;
    end

    function automatic int sweep_best();  // exhaustive: largest code with swing <= thr, else 0
        int best = 0;
        for (int c = 0; c < 16; c++) if (!(swing[c] > thr)) best = c;
        return best;
    endfunction
