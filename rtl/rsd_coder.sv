`timescale 1ns / 1ps

// RSD select coder for the FlexCode array. The code is registered on a rising clk edge,
// turned into one signed digit per stage by the residue rule (r1 = 2m - 255, decision
// levels at +-128, r(j+1) = 2r - 256S), and the select bits are registered on the next
// rising edge. Index 1 of sel_a and sel_b is stage 1, the heaviest, and a select at 1
// steers its half to outp. The binary pin is registered with the code, and a sample taken
// with it at 1 gets plain binary selects (both halves of stage j follow code bit 8-j).
// rst_n clears both registers at once to the RSD selects of code 128.
module rsd_coder (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       binary,
    input  logic [7:0] code,
    output logic [1:8] sel_a,
    output logic [1:8] sel_b
);

    localparam logic [7:0] RESET_CODE = 8'd128;
    localparam logic [1:8] RESET_SEL_A = 8'b1111_1111;
    localparam logic [1:8] RESET_SEL_B = 8'b0000_0001;

    logic [7:0] code_q;
    logic binary_q;
    logic [1:8] rsd_a;
    logic [1:8] rsd_b;
    logic [1:8] next_a;
    logic [1:8] next_b;
    logic signed [10:0] residue;

    // signed digits
    always_comb begin
        residue = 2 * $signed({3'b000, code_q}) - 255;
        for (int stage = 1; stage <= 7; stage++) begin
            if (residue >= 128) begin
                rsd_a[stage] = 1'b1;
                rsd_b[stage] = 1'b1;
                residue = 2 * residue - 256;
            end else if (residue <= -128) begin
                rsd_a[stage] = 1'b0;
                rsd_b[stage] = 1'b0;
                residue = 2 * residue + 256;
            end else begin
                rsd_a[stage] = 1'b1;
                rsd_b[stage] = 1'b0;
                residue = 2 * residue;
            end
        end

        // the last residue is +128 or -128, never 0
        rsd_a[8] = (residue > 0);
        rsd_b[8] = (residue > 0);
    end

    // binary mode: stage 1 takes the MSB
    always_comb begin
        if (binary_q) begin
            next_a = code_q;
            next_b = code_q;
        end else begin
            next_a = rsd_a;
            next_b = rsd_b;
        end
    end

    // code and select registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_q <= RESET_CODE;
            binary_q <= 1'b0;
            sel_a <= RESET_SEL_A;
            sel_b <= RESET_SEL_B;
        end else begin
            code_q <= code;
            binary_q <= binary;
            sel_a <= next_a;
            sel_b <= next_b;
        end
    end

endmodule
