`timescale 1ns / 1ps

// Dumps the coder's selects for every code, two clk cycles a code
module coder_dump_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic [7:0] code = 8'd0;
    logic [1:8] sel_a;
    logic [1:8] sel_b;

    rsd_coder dut (
        .clk(clk),
        .rst_n(rst_n),
        .code(code),
        .sel_a(sel_a),
        .sel_b(sel_b)
    );

    always #5 clk = ~clk;

    initial begin
        // reset asserted before the first edge and held over two rising edges
        #1 rst_n = 1'b0;
        #1 $display("R %b %b", sel_a, sel_b);
        @(negedge clk);
        @(negedge clk);
        $display("R %b %b", sel_a, sel_b);
        rst_n = 1'b1;

        // code changes on the falling edge, so the next rising edge samples it and
        // the one after that shows its selects
        for (int value = 0; value < 256; value++) begin
            code = value[7:0];
            @(negedge clk);
            $display("S %0d %b %b", value, sel_a, sel_b);
            @(negedge clk);
            $display("S %0d %b %b", value, sel_a, sel_b);
        end

        // asynchronous reset between edges
        #2 rst_n = 1'b0;
        #1 $display("A %b %b", sel_a, sel_b);
        $display("END");
        $finish(0);
    end

endmodule
