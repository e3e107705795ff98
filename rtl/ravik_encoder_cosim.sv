// Single-vector wrapper of the encoder for ngspice d_cosim.

`timescale 1ns/1ps

module ravik_encoder_cosim (
    input  logic [17:0] din,   // {therm[15:1], ready_d, rst_n, clk}
    output logic [6:0]  dout   // {ready, under, over, code[3:0]}
);

    ravik_encoder encoder (
        .clk     (din[0]),
        .rst_n   (din[1]),
        .ready_d (din[2]),
        .therm   (din[17:3]),
        .code    (dout[3:0]),
        .over    (dout[4]),
        .under   (dout[5]),
        .ready   (dout[6])
    );

endmodule
