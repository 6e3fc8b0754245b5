`timescale 1ns / 1ps

// Self-checking bench of the coder against a table of the reference selects
module coder_bench_tb;

    localparam real HALF = 5.0;
    localparam real PROBE = 0.1;
    localparam real RESET_OFFSET = 2.3;
    localparam int RESET_CODE = 128;
    localparam int STREAM_LENGTH = 600;

    // table entries 0 to 255 hold the RSD selects, 256 to 511 the binary ones
    localparam int BINARY_ENTRY = 256;
    localparam int ENTRIES = 512;

    // sections of the summary
    localparam int CODES = 0;
    localparam int BINARY_CODES = 1;
    localparam int LATENCY = 2;
    localparam int STREAM = 3;
    localparam int MIXED = 4;
    localparam int RESET = 5;
    localparam int REFILL = 6;
    localparam int SECTIONS = 7;

    // reset events inside a cycle
    localparam int NONE = 0;
    localparam int ASSERT_LOW = 1;
    localparam int ASSERT_HIGH = 2;
    localparam int RELEASE_LOW = 3;
    localparam int RELEASE_HIGH = 4;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic binary = 1'b0;
    logic [7:0] code = 8'd0;
    logic [1:8] sel_a;
    logic [1:8] sel_b;

    logic [1:16] expected [0:ENTRIES-1];
    int checks [SECTIONS];
    int binary_checks [SECTIONS];
    int failures [SECTIONS];

    // table entries of the sample whose selects should show and of the sample held in the input
    // registers
    int shown = RESET_CODE;
    int held = RESET_CODE;
    int edges_since_release = 0;
    int section = CODES;
    int seed = 7;

    rsd_coder dut (
        .clk(clk),
        .rst_n(rst_n),
        .binary(binary),
        .code(code),
        .sel_a(sel_a),
        .sel_b(sel_b)
    );

    function automatic string section_name(input int index);
        case (index)
            CODES: return "codes";
            BINARY_CODES: return "binary_codes";
            LATENCY: return "latency";
            STREAM: return "stream";
            MIXED: return "mixed";
            RESET: return "reset";
            default: return "refill";
        endcase
    endfunction

    function automatic int entry(input logic [7:0] sample_code, input logic sample_binary);
        return (sample_binary ? BINARY_ENTRY : 0) + int'(sample_code);
    endfunction

    // one comparison for each select bus
    task automatic check(input string point);
        int target;
        string mode;
        logic [1:8] want_a;
        logic [1:8] want_b;

        if (!rst_n) target = RESET;
        else if (edges_since_release <= 2) target = REFILL;
        else target = section;

        want_a = expected[shown][1:8];
        want_b = expected[shown][9:16];
        mode = (shown >= BINARY_ENTRY) ? "binary" : "rsd";
        checks[target] += 2;
        if (shown >= BINARY_ENTRY) binary_checks[target] += 2;
        if (sel_a !== want_a) begin
            failures[target] += 1;
            $display("mismatch %s %s time=%0t code=%0d mode=%s output=sel_a got=%b expected=%b",
                     section_name(target), point, $realtime, shown % BINARY_ENTRY, mode, sel_a, want_a);
        end
        if (sel_b !== want_b) begin
            failures[target] += 1;
            $display("mismatch %s %s time=%0t code=%0d mode=%s output=sel_b got=%b expected=%b",
                     section_name(target), point, $realtime, shown % BINARY_ENTRY, mode, sel_b, want_b);
        end
    endtask

    // Reset leaves the RSD selects of code 128 whatever the binary pin holds.
    task automatic reset_event(input int action);
        if (action == ASSERT_LOW || action == ASSERT_HIGH) begin
            rst_n = 1'b0;
            shown = RESET_CODE;
            held = RESET_CODE;
            #(PROBE) check("assert");
        end else begin
            rst_n = 1'b1;
            edges_since_release = 0;
            #(PROBE) check("release");
        end
    endtask

    // One clk period from a falling edge. The selects are read just before and just after the
    // rising edge, so an early or a late update both fail.
    task automatic cycle(input logic [7:0] next_code, input logic next_binary, input int action);
        #(PROBE);
        code = next_code;
        binary = next_binary;

        if (action == ASSERT_LOW || action == RELEASE_LOW) begin
            #(RESET_OFFSET - PROBE) reset_event(action);
            #(HALF - RESET_OFFSET - 2 * PROBE) check("before");
        end else begin
            #(HALF - 2 * PROBE) check("before");
        end

        #(PROBE) clk = 1'b1;
        if (rst_n) begin
            shown = held;
            held = entry(code, binary);
            edges_since_release += 1;
        end
        #(PROBE) check("after");

        if (action == ASSERT_HIGH || action == RELEASE_HIGH) begin
            #(RESET_OFFSET - PROBE) reset_event(action);
            #(HALF - RESET_OFFSET - PROBE) clk = 1'b0;
        end else begin
            #(HALF - PROBE) clk = 1'b0;
        end
    endtask

    // resets in both clk phases at fixed places of a random stream
    function automatic int stream_action(input int index);
        case (index)
            60, 420: return ASSERT_LOW;
            64, 303: return RELEASE_LOW;
            180, 300: return ASSERT_HIGH;
            183, 425: return RELEASE_HIGH;
            default: return NONE;
        endcase
    endfunction

    initial begin
        string path;
        int total_checks;
        int total_binary_checks;
        int total_failures;
        int value;
        int mode_draw;

        $timeformat(-9, 1, "ns", 0);

        // table of the reference selects, sel_a then sel_b, stage 1 first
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

        for (int index = 0; index < SECTIONS; index++) begin
            checks[index] = 0;
            binary_checks[index] = 0;
            failures[index] = 0;
        end

        // reset from power-up, with the pin at 1 so that reset must override it
        #(HALF) cycle(8'd0, 1'b1, ASSERT_LOW);
        cycle(8'd0, 1'b1, NONE);
        cycle(8'd0, 1'b0, RELEASE_LOW);

        // every code, one a cycle, in each mode
        section = CODES;
        for (int index = 0; index < 256; index++) cycle(index[7:0], 1'b0, NONE);
        for (int index = 0; index < 3; index++) cycle(8'd255, 1'b0, NONE);

        section = BINARY_CODES;
        for (int index = 0; index < 256; index++) cycle(index[7:0], 1'b1, NONE);
        for (int index = 0; index < 3; index++) cycle(8'd255, 1'b1, NONE);

        // Each step is held for three cycles, so the cycle between sample and update is seen. The
        // second step changes the mode alone and the third the code alone.
        section = LATENCY;
        for (int index = 0; index < 32; index++) begin
            value = (index * 97 + 13) % 256;
            for (int repeat_index = 0; repeat_index < 3; repeat_index++) cycle(value[7:0], 1'b0, NONE);
            for (int repeat_index = 0; repeat_index < 3; repeat_index++) cycle(value[7:0], 1'b1, NONE);
            for (int repeat_index = 0; repeat_index < 3; repeat_index++)
                cycle((255 - value) & 8'hff, 1'b1, NONE);
            for (int repeat_index = 0; repeat_index < 3; repeat_index++)
                cycle((255 - value) & 8'hff, 1'b0, NONE);
        end

        // random codes with asynchronous resets in both clk phases
        section = STREAM;
        for (int index = 0; index < STREAM_LENGTH; index++) begin
            value = $random(seed);
            cycle(value[7:0], 1'b0, stream_action(index));
        end

        // the same with a random mode for every sample
        section = MIXED;
        for (int index = 0; index < STREAM_LENGTH; index++) begin
            value = $random(seed);
            mode_draw = $random(seed);
            cycle(value[7:0], mode_draw[0], stream_action(index));
        end

        total_checks = 0;
        total_binary_checks = 0;
        total_failures = 0;
        for (int index = 0; index < SECTIONS; index++) begin
            $display("section %s checks %0d binary %0d failures %0d", section_name(index),
                     checks[index], binary_checks[index], failures[index]);
            total_checks += checks[index];
            total_binary_checks += binary_checks[index];
            total_failures += failures[index];
        end
        $display("summary checks %0d binary %0d failures %0d", total_checks, total_binary_checks,
                 total_failures);
        $finish(0);
    end

endmodule
