// amroc trim register: reset test
// Self-checking Icarus bench of rtl/amroc_trim.sv. Every check fails on an unknown (X or Z)
// output and on any code other than the one expected; after a reset with no load that code is
// 1000, so a register that resets to a known wrong code fails as one that resets to X does.
// Prints a line for each failed check, a line for each phase, then `failures = N` and
// `checks = N` as its last lines.

`timescale 1ns / 1ps

module amroc_trim_reset_tb;

    localparam logic [3:0] CODE_NOMINAL = 4'b1000;
    localparam time HALF_PERIOD = 50;           // 10 MHz, the option-byte loader's clock

    logic       clk;
    logic       rst_n;
    logic       load;
    logic [3:0] data;
    logic [3:0] trim;

    int failures = 0;
    int checks = 0;

    amroc_trim dut (.clk(clk), .rst_n(rst_n), .load(load), .data(data), .trim(trim));

    // check one output: known, and equal
    task automatic check(input logic [3:0] expected, input string what);
        checks++;
        if ($isunknown(trim)) begin
            failures++;
            $display("FAIL %s: trim = %b is unknown, expected %b at %0t", what, trim,
                     expected, $time);
        end else if (trim !== expected) begin
            failures++;
            $display("FAIL %s: trim = %b, expected %b at %0t", what, trim, expected, $time);
        end
    endtask

    // run one clock period
    task automatic clock_edge;
        #(HALF_PERIOD) clk = 1'b1;
        #(HALF_PERIOD) clk = 1'b0;
    endtask

    // write one code, as the loader does
    task automatic write_code(input logic [3:0] code);
        data = code;
        load = 1'b1;
        clock_edge();
        load = 1'b0;
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // power-on, clock stopped
        // (rst_n falls 1 ns into the run, so the register sees the fall whatever the order in
        // which the processes start at time zero)
        $display("phase power-on: rst_n low, no clock");
        clk = 1'b0;
        load = 1'b0;
        data = 4'b0101;
        #1 rst_n = 1'b0;
        #10 check(CODE_NOMINAL, "power-on, rst_n low");
        data = 4'b1111;
        #200 check(CODE_NOMINAL, "power-on, rst_n low, data moved");

        // reset released, load low
        $display("phase release: rst_n high, load low, 8 clock edges");
        #20 rst_n = 1'b1;
        #10 check(CODE_NOMINAL, "rst_n released, before any clock edge");
        for (int edge_count = 1; edge_count <= 8; edge_count++) begin
            data = 4'(edge_count * 5);
            clock_edge();
            check(CODE_NOMINAL, $sformatf("rst_n released, load low, edge %0d", edge_count));
        end

        // every code, then held
        $display("phase load: each of the 16 codes, then 3 edges with load low");
        for (int code = 0; code < 16; code++) begin
            write_code(4'(code));
            check(4'(code), $sformatf("code %b loaded", 4'(code)));
            data = ~4'(code);
            for (int edge_count = 1; edge_count <= 3; edge_count++) begin
                clock_edge();
                check(4'(code), $sformatf("code %b held, load low, edge %0d", 4'(code),
                                          edge_count));
            end
        end

        // data moving, load low
        $display("phase idle data: data moves, load low, no clock edge");
        write_code(4'b0011);
        for (int value = 0; value < 16; value++) begin
            #7 data = 4'(value);
            check(4'b0011, $sformatf("data %b with load low, no edge", 4'(value)));
        end

        // load without an edge
        $display("phase load without edge: load high, clock stopped");
        data = 4'b1100;
        load = 1'b1;
        #30 check(4'b0011, "load high, no clock edge");
        load = 1'b0;

        // mid-run reset, no edge
        $display("phase mid-run reset: rst_n low between edges, clock stopped");
        write_code(4'b0110);
        check(4'b0110, "code 0110 loaded before the reset");
        #20 rst_n = 1'b0;
        #1 check(CODE_NOMINAL, "rst_n low, no clock edge");

        // reset over load
        $display("phase reset held: load high, clock running");
        data = 4'b0001;
        load = 1'b1;
        for (int edge_count = 1; edge_count <= 3; edge_count++) begin
            clock_edge();
            check(CODE_NOMINAL, $sformatf("rst_n low, load high, edge %0d", edge_count));
        end
        load = 1'b0;

        // second release, no load
        $display("phase second release: rst_n high, load low");
        #20 rst_n = 1'b1;
        for (int edge_count = 1; edge_count <= 4; edge_count++) begin
            data = ~data;
            clock_edge();
            check(CODE_NOMINAL, $sformatf("second release, load low, edge %0d", edge_count));
        end

        // short reset pulse
        $display("phase short reset: a 5 ns rst_n pulse between edges");
        write_code(4'b1111);
        check(4'b1111, "code 1111 loaded before the short reset");
        #10 rst_n = 1'b0;
        #5 rst_n = 1'b1;
        #1 check(CODE_NOMINAL, "after a 5 ns rst_n pulse");
        clock_edge();
        check(CODE_NOMINAL, "after a 5 ns rst_n pulse, one edge with load low");

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
