`timescale 1ns / 1ps

// Counts coder output bits that are x or z after reset
module coder_reset_tb;

    localparam real HALF = 5.0;
    localparam real PROBE = 0.1;
    // reset moves this long into a clk phase, clear of both edges
    localparam real OFFSET = 2.3;
    localparam int CASES = 3;

    // one coder per case, each from power-up
    localparam int STOPPED = 0;
    localparam int RUNNING_X = 1;
    localparam int RUNNING_Z = 2;

    logic clk [CASES];
    logic rst_n [CASES];
    logic [7:0] code [CASES];
    logic [1:8] sel_a [CASES];
    logic [1:8] sel_b [CASES];

    int points = 0;
    int unknown_bits = 0;

    for (genvar index = 0; index < CASES; index++) begin : coders
        rsd_coder dut (
            .clk(clk[index]),
            .rst_n(rst_n[index]),
            .code(code[index]),
            .sel_a(sel_a[index]),
            .sel_b(sel_b[index])
        );
    end

    function automatic string case_name(input int index);
        case (index)
            STOPPED: return "stopped";
            RUNNING_X: return "running_x";
            default: return "running_z";
        endcase
    endfunction

    function automatic int unknown_count(input int index);
        int count = 0;

        for (int bit_index = 1; bit_index <= 8; bit_index++) begin
            if (sel_a[index][bit_index] !== 1'b0 && sel_a[index][bit_index] !== 1'b1) count++;
            if (sel_b[index][bit_index] !== 1'b0 && sel_b[index][bit_index] !== 1'b1) count++;
        end
        return count;
    endfunction

    // the state before reset, for the log
    task automatic show_start(input int index);
        $display("start %s unknown_bits %0d", case_name(index), unknown_count(index));
    endtask

    task automatic check(input int index, input string point);
        int count = unknown_count(index);

        points++;
        unknown_bits += count;
        if (count > 0)
            $display("unknown %s %s time=%0t sel_a=%b sel_b=%b bits=%0d", case_name(index), point,
                     $realtime, sel_a[index], sel_b[index], count);
    endtask

    // the rest of a clk period that began at a falling edge, read just before and after
    // the rising edge
    task automatic cycle(input int index, input string point, input real elapsed);
        #(HALF - PROBE - elapsed) check(index, {point, "_before"});
        #(PROBE) clk[index] = 1'b1;
        #(PROBE) check(index, {point, "_after"});
        #(HALF - PROBE) clk[index] = 1'b0;
    endtask

    // whole clk periods, low phase first, with nothing read
    task automatic free_run(input int index, input int periods);
        for (int period = 0; period < periods; period++) begin
            #(HALF) clk[index] = 1'b1;
            #(HALF) clk[index] = 1'b0;
        end
    endtask

    // Reset released OFFSET into a low phase, then a known code. The code must be in place before
    // the first edge after release, because that edge loads it while the selects still show the
    // reset code.
    task automatic release_and_refill(input int index, input logic [7:0] value);
        #(OFFSET) rst_n[index] = 1'b1;
        #(PROBE) check(index, "release");
        code[index] = value;
        #(HALF - OFFSET - 2 * PROBE) clk[index] = 1'b1;
        #(PROBE) check(index, "first_after");
        #(HALF - PROBE) clk[index] = 1'b0;
        for (int period = 0; period < 3; period++) cycle(index, "refill", 0.0);
    endtask

    initial begin
        $timeformat(-9, 1, "ns", 0);

        // no reset yet, with clk stopped and code and rst_n undriven in the first case
        for (int index = 0; index < CASES; index++) clk[index] = 1'b0;
        rst_n[STOPPED] = 1'bz;
        rst_n[RUNNING_X] = 1'b1;
        rst_n[RUNNING_Z] = 1'b1;
        code[STOPPED] = 8'bz;
        code[RUNNING_X] = 8'bx;
        code[RUNNING_Z] = 8'bz;
        #(3.0) show_start(STOPPED);
        rst_n[STOPPED] = 1'b0;
        #(PROBE) check(STOPPED, "assert");
        #(20.0) check(STOPPED, "held");
        rst_n[STOPPED] = 1'b1;
        #(PROBE) check(STOPPED, "release");
        #(20.0) check(STOPPED, "idle");

        // clk running on an unknown code, reset in the low phase
        free_run(RUNNING_X, 3);
        #(OFFSET) show_start(RUNNING_X);
        rst_n[RUNNING_X] = 1'b0;
        #(PROBE) check(RUNNING_X, "assert");
        cycle(RUNNING_X, "held", OFFSET + PROBE);
        for (int period = 0; period < 2; period++) cycle(RUNNING_X, "held", 0.0);
        release_and_refill(RUNNING_X, 8'd77);

        // clk running on an undriven code, reset in the high phase
        free_run(RUNNING_Z, 3);
        #(HALF) clk[RUNNING_Z] = 1'b1;
        #(OFFSET) show_start(RUNNING_Z);
        rst_n[RUNNING_Z] = 1'b0;
        #(PROBE) check(RUNNING_Z, "assert");
        #(HALF - OFFSET - PROBE) clk[RUNNING_Z] = 1'b0;
        for (int period = 0; period < 3; period++) cycle(RUNNING_Z, "held", 0.0);
        release_and_refill(RUNNING_Z, 8'd200);

        $display("summary points %0d unknown_bits %0d", points, unknown_bits);
        $finish(0);
    end

endmodule
