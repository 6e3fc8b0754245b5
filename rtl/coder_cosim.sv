`timescale 1ns / 1ps

// d_cosim wrapper for rsd_coder, one vector each way
module coder_cosim (
    input  logic [10:0] digital_in,   // {rst_n, clk, binary, code[7:0]}
    output logic [15:0] digital_out   // {sel_b[1:8], sel_a[1:8]}
);

    logic clk;
    logic rst_n;
    logic [1:8] sel_a;
    logic [1:8] sel_b;

    // The adc_bridge gives x between its thresholds, and 0->x and x->1 are both rising
    // edges in Verilog, so a raw clk would step the pipeline twice. Only a clean 1 counts
    // as high, and rst_n stays asserted until it is a clean 1.
    assign clk = (digital_in[9] === 1'b1);

    // rst_n is 1 ps late so that the register block is already waiting when it first
    // falls at time 0. Without this the power-up reset is missed and the selects stay
    // at 0 until the first clk edge.
    assign #0.001 rst_n = (digital_in[10] === 1'b1);

    rsd_coder coder (
        .clk(clk),
        .rst_n(rst_n),
        .binary(digital_in[8]),
        .code(digital_in[7:0]),
        .sel_a(sel_a),
        .sel_b(sel_b)
    );

    assign digital_out = {sel_b, sel_a};

endmodule
