// amroc trim register
// Holds the 4-bit trim code of R3 for the always-on domain. The option-byte loader writes it
// with load high on a rising clk edge; rst_n low clears it asynchronously to 1000, the
// untrimmed code, so VREF settles untrimmed until the stored code arrives. A set bit shorts
// its R3 segment (1, 2, 4 and 8 steps for bits 0 to 3).

`timescale 1ns / 1ps

module amroc_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [3:0] data,
    output logic [3:0] trim
);

    // untrimmed code
    localparam logic [3:0] CODE_NOMINAL = 4'b1000;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            trim <= CODE_NOMINAL;
        else if (load)
            trim <= data;
    end

endmodule
