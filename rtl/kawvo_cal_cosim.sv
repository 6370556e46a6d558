// ----------------------------------------------------------------------------
// kawvo_cal_cosim.sv: kawvo_cal behind two vectors, for d_cosim
// ----------------------------------------------------------------------------
// one vector each way: the bit order holds whatever order the co-simulator lists ports
// in; ivlng maps MSB first (benches/cosim/kawvo_cal.inc lists its bridges so)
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
