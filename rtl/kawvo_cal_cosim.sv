// kawvo_cal_cosim: kawvo_cal behind one input and one output vector, for
// ngspice's d_cosim (Icarus through ivlng). One vector each way keeps the
// bit order fixed whatever order the co-simulator lists ports in.
//
// Bit order. ivlng maps a vector MSB first: the first node of the d_cosim
// instance's input list is din[6], the first of its output list dout[6].
//   din [6] clk_ref    dout[6] code[3]
//   din [5] rst_n      dout[5] code[2]
//   din [4] pd         dout[4] code[1]
//   din [3] cal_start  dout[3] code[0]
//   din [2] div_clk    dout[2] busy
//   din [1] win[1]     dout[1] done
//   din [0] win[0]     dout[0] error
// benches/cosim/kawvo_cal.inc lists its bridges in this order.
`timescale 1ns/1ps
`default_nettype none

module kawvo_cal_cosim (
    input  wire [6:0] din,
    output wire [6:0] dout
);
    wire [3:0] code;
    wire       busy, done, error;

    kawvo_cal u_cal (
        .clk_ref   (din[6]),
        .rst_n     (din[5]),
        .pd        (din[4]),
        .cal_start (din[3]),
        .div_clk   (din[2]),
        .win       (din[1:0]),
        .code      (code),
        .busy      (busy),
        .done      (done),
        .error     (error)
    );

    assign dout = {code, busy, done, error};
endmodule

`default_nettype wire
