`timescale 1ns / 1ps

// Counts coder output bits that are x, z or wrong after reset
module coder_reset_tb;

    localparam real HALF = 5.0;
    localparam real PROBE = 0.1;
    // reset moves this long into a clk phase, clear of both edges
    localparam real OFFSET = 2.3;
    localparam int RESET_CODE = 128;
    localparam int BINARY_ENTRY = 256;
    localparam int ENTRIES = 512;
    localparam int CASES = 5;

    // one coder per case, each from power-up
    localparam int STOPPED = 0;
    localparam int RUNNING_X = 1;
    localparam int RUNNING_Z = 2;
    localparam int RUNNING_BINARY = 3;
    localparam int RUNNING_RSD = 4;

    logic clk [CASES];
    logic rst_n [CASES];
    logic binary [CASES];
    logic [7:0] code [CASES];
    logic [1:8] sel_a [CASES];
    logic [1:8] sel_b [CASES];

    logic [1:16] expected [0:ENTRIES-1];
    int points = 0;
    int unknown_bits = 0;
    int wrong_bits = 0;

    for (genvar index = 0; index < CASES; index++) begin : coders
        rsd_coder dut (
            .clk(clk[index]),
            .rst_n(rst_n[index]),
            .binary(binary[index]),
            .code(code[index]),
            .sel_a(sel_a[index]),
            .sel_b(sel_b[index])
        );
    end

    function automatic string case_name(input int index);
        case (index)
            STOPPED: return "stopped";
            RUNNING_X: return "running_x";
            RUNNING_Z: return "running_z";
            RUNNING_BINARY: return "running_binary";
            default: return "running_rsd";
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

    // known bits that differ from the table entry
    function automatic int wrong_count(input int index, input int want);
        logic [1:16] got = {sel_a[index], sel_b[index]};
        int count = 0;

        for (int bit_index = 1; bit_index <= 16; bit_index++) begin
            if ((got[bit_index] === 1'b0 || got[bit_index] === 1'b1) &&
                got[bit_index] !== expected[want][bit_index]) count++;
        end
        return count;
    endfunction

    // the state before reset, for the log
    task automatic show_start(input int index);
        $display("start %s unknown_bits %0d", case_name(index), unknown_count(index));
    endtask

    task automatic check(input int index, input string point, input int want);
        int unknown = unknown_count(index);
        int wrong = wrong_count(index, want);
        string mode;

        mode = (want >= BINARY_ENTRY) ? "binary" : "rsd";
        points++;
        unknown_bits += unknown;
        wrong_bits += wrong;
        if (unknown > 0)
            $display("unknown %s %s time=%0t sel_a=%b sel_b=%b bits=%0d", case_name(index), point,
                     $realtime, sel_a[index], sel_b[index], unknown);
        if (wrong > 0)
            $display("wrong %s %s time=%0t code=%0d mode=%s sel_a=%b sel_b=%b bits=%0d",
                     case_name(index), point, $realtime, want % BINARY_ENTRY, mode, sel_a[index],
                     sel_b[index], wrong);
    endtask

    // the rest of a clk period that began at a falling edge, read just before and after the
    // rising edge
    task automatic cycle(input int index, input string point, input real elapsed,
                         input int want_before, input int want_after);
        #(HALF - PROBE - elapsed) check(index, {point, "_before"}, want_before);
        #(PROBE) clk[index] = 1'b1;
        #(PROBE) check(index, {point, "_after"}, want_after);
        #(HALF - PROBE) clk[index] = 1'b0;
    endtask

    // whole clk periods, low phase first, with nothing read
    task automatic free_run(input int index, input int periods);
        for (int period = 0; period < periods; period++) begin
            #(HALF) clk[index] = 1'b1;
            #(HALF) clk[index] = 1'b0;
        end
    endtask

    // Reset released OFFSET into a low phase, then an RSD sample and a binary one. The first sample
    // must be in place before the first edge after release, because that edge loads it while the
    // selects still show the reset code.
    task automatic release_and_refill(input int index, input logic [7:0] rsd_code,
                                      input logic [7:0] binary_code);
        #(OFFSET) rst_n[index] = 1'b1;
        #(PROBE) check(index, "release", RESET_CODE);
        code[index] = rsd_code;
        binary[index] = 1'b0;
        #(HALF - OFFSET - 2 * PROBE) clk[index] = 1'b1;
        #(PROBE) check(index, "first_after", RESET_CODE);
        #(HALF - PROBE) clk[index] = 1'b0;
        #(PROBE);
        code[index] = binary_code;
        binary[index] = 1'b1;
        cycle(index, "refill", PROBE, RESET_CODE, rsd_code);
        cycle(index, "refill", 0.0, rsd_code, BINARY_ENTRY + binary_code);
        cycle(index, "refill", 0.0, BINARY_ENTRY + binary_code, BINARY_ENTRY + binary_code);
    endtask

    // Reset OFFSET into a low phase and held for three rising edges
    task automatic reset_low_phase(input int index);
        #(OFFSET) show_start(index);
        rst_n[index] = 1'b0;
        #(PROBE) check(index, "assert", RESET_CODE);
        cycle(index, "held", OFFSET + PROBE, RESET_CODE, RESET_CODE);
        for (int period = 0; period < 2; period++) cycle(index, "held", 0.0, RESET_CODE, RESET_CODE);
    endtask

    // Reset OFFSET into a high phase and held for three rising edges
    task automatic reset_high_phase(input int index);
        #(HALF) clk[index] = 1'b1;
        #(OFFSET) show_start(index);
        rst_n[index] = 1'b0;
        #(PROBE) check(index, "assert", RESET_CODE);
        #(HALF - OFFSET - PROBE) clk[index] = 1'b0;
        for (int period = 0; period < 3; period++) cycle(index, "held", 0.0, RESET_CODE, RESET_CODE);
    endtask

    initial begin
        string path;

        $timeformat(-9, 1, "ns", 0);

        // table of the reference selects, RSD then binary, sel_a then sel_b, stage 1 first
        if (!$value$plusargs("table=%s", path)) begin
            $display("error: no +table= file given");
            $fatal(1);
        end
        for (int index = 0; index < ENTRIES; index++) expected[index] = 'x;
        $readmemb(path, expected);
        for (int index = 0; index < ENTRIES; index++) begin
            if ($isunknown(expected[index])) begin
                $display("error: table entry %0d is missing", index);
                $fatal(1);
            end
        end

        // no reset yet, with clk stopped and code, binary and rst_n undriven in the first case
        for (int index = 0; index < CASES; index++) begin
            clk[index] = 1'b0;
            rst_n[index] = 1'b1;
        end
        rst_n[STOPPED] = 1'bz;
        code[STOPPED] = 8'bz;
        binary[STOPPED] = 1'bz;
        code[RUNNING_X] = 8'bx;
        binary[RUNNING_X] = 1'bx;
        code[RUNNING_Z] = 8'bz;
        binary[RUNNING_Z] = 1'bz;
        code[RUNNING_BINARY] = 8'd77;
        binary[RUNNING_BINARY] = 1'b1;
        code[RUNNING_RSD] = 8'd200;
        binary[RUNNING_RSD] = 1'b0;

        #(3.0) show_start(STOPPED);
        rst_n[STOPPED] = 1'b0;
        #(PROBE) check(STOPPED, "assert", RESET_CODE);
        #(20.0) check(STOPPED, "held", RESET_CODE);
        rst_n[STOPPED] = 1'b1;
        #(PROBE) check(STOPPED, "release", RESET_CODE);
        #(20.0) check(STOPPED, "idle", RESET_CODE);

        // clk running on an unknown code and mode, reset in the low phase
        free_run(RUNNING_X, 3);
        reset_low_phase(RUNNING_X);
        release_and_refill(RUNNING_X, 8'd77, 8'd200);

        // clk running on an undriven code and mode, reset in the high phase
        free_run(RUNNING_Z, 3);
        reset_high_phase(RUNNING_Z);
        release_and_refill(RUNNING_Z, 8'd200, 8'd77);

        // binary samples of a known code, reset in the low phase
        free_run(RUNNING_BINARY, 3);
        reset_low_phase(RUNNING_BINARY);
        release_and_refill(RUNNING_BINARY, 8'd13, 8'd178);

        // RSD samples of a known code, reset in the high phase
        free_run(RUNNING_RSD, 3);
        reset_high_phase(RUNNING_RSD);
        release_and_refill(RUNNING_RSD, 8'd178, 8'd13);

        $display("summary points %0d unknown_bits %0d wrong_bits %0d", points, unknown_bits,
                 wrong_bits);
        $finish(0);
    end

endmodule
