`timescale 1ns / 1ps

// Dumps the coder's selects for every code in each mode, two clk cycles a code
module coder_dump_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic binary = 1'b1;
    logic [7:0] code = 8'd0;
    logic [1:8] sel_a;
    logic [1:8] sel_b;

    rsd_coder dut (
        .clk(clk),
        .rst_n(rst_n),
        .binary(binary),
        .code(code),
        .sel_a(sel_a),
        .sel_b(sel_b)
    );

    always #5 clk = ~clk;

    initial begin
        // reset asserted before the first edge and held over two rising edges, with the binary
        // pin at 1 so that reset must override it
        #1 rst_n = 1'b0;
        #1 $display("R %b %b", sel_a, sel_b);
        @(negedge clk);
        @(negedge clk);
        $display("R %b %b", sel_a, sel_b);
        rst_n = 1'b1;

        // code and mode change on the falling edge, so the next rising edge samples them and the
        // one after that shows their selects
        for (int mode = 0; mode < 2; mode++) begin
            for (int value = 0; value < 256; value++) begin
                code = value[7:0];
                binary = mode[0];
                @(negedge clk);
                $display("%s %0d %b %b", mode ? "B" : "S", value, sel_a, sel_b);
                @(negedge clk);
                $display("%s %0d %b %b", mode ? "B" : "S", value, sel_a, sel_b);
            end
        end

        // asynchronous reset between edges, still in binary mode
        #2 rst_n = 1'b0;
        #1 $display("A %b %b", sel_a, sel_b);
        $display("END");
        $finish(0);
    end

endmodule
