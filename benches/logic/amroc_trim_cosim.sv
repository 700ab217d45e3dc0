// amroc trim register for ngspice's d_cosim
// One input and one output vector, as the d_cosim Icarus shim expects:
//   in[6] clk, in[5] rst_n, in[4] load, in[3:0] data[3:0];  out[3:0] trim[3:0].
// The shim maps the first node of an instance's list to the vector's highest bit, so a deck
// lists them as the vectors read:
//   [clk rst_n load data3 data2 data1 data0] [trim3 trim2 trim1 trim0].
// The shim steps Icarus in units of the timescale.

`timescale 1ns / 1ps

module amroc_trim_cosim (
    input  logic [6:0] in,
    output logic [3:0] out
);

    amroc_trim register (
        .clk  (in[6]),
        .rst_n(in[5]),
        .load (in[4]),
        .data (in[3:0]),
        .trim (out)
    );

endmodule
