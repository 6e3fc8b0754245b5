`timescale 1ns / 1ps

// Drives coder_cosim as the adc_bridge does, with x inside every clk edge
module cosim_wrapper_tb;

    logic rst_n = 1'b0;
    logic clk = 1'b0;
    logic binary = 1'b0;
    logic [7:0] code = 8'd63;
    logic [15:0] digital_out;

    coder_cosim dut (
        .digital_in({rst_n, clk, binary, code}),
        .digital_out(digital_out)
    );

    task automatic bridge_edge(input logic level);
        clk = 1'bx;
        #0.02 clk = level;
    endtask

    initial begin
        #2 $display("R %b", digital_out);
        rst_n = 1'bx;
        #0.02 rst_n = 1'b1;

        // first edge samples code 63, the second shows its selects
        #3 bridge_edge(1'b1);
        #1 $display("E1 %b", digital_out);
        #4 bridge_edge(1'b0);
        #5 bridge_edge(1'b1);
        #1 $display("E2 %b", digital_out);

        // code 63 again in binary mode, through the bridge's x as well
        #2 binary = 1'bx;
        #0.02 binary = 1'b1;
        #2 bridge_edge(1'b0);
        #5 bridge_edge(1'b1);
        #1 $display("E3 %b", digital_out);
        #4 bridge_edge(1'b0);
        #5 bridge_edge(1'b1);
        #1 $display("E4 %b", digital_out);
        $display("END");
        $finish(0);
    end

endmodule
