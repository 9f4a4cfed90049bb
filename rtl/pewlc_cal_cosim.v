// pewlc_cal_cosim: the wrapper that ngspice's d_cosim runs on Icarus (simulation "ivlng").
// d_cosim maps the top module's ports in declaration order, each vector MSB first, so one input
// vector and one output vector keep the SPICE node order fixed and readable:
//   din  = {cmp, en, rst_n, clk}            SPICE order: CMP EN RST_N CLK
//   dout = {done, strobe, tail[3:0]}        SPICE order: DONE STROBE T3 T2 T1 T0
// The timescale sets the shim's tick: 1 ps, finer than the 100 ps bridge edges.
`timescale 1ps / 1ps

module pewlc_cal_cosim (
    input  wire [3:0] din,
    output wire [5:0] dout
);

    pewlc_cal u_cal (
        .clk    (din[0]),
        .rst_n  (din[1]),
        .en     (din[2]),
        .cmp    (din[3]),
        .tail   (dout[3:0]),
        .strobe (dout[4]),
        .done   (dout[5])
    );

endmodule
