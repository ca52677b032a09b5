// moucam encoder logic testbench

`timescale 1ns/10ps

module logic_bench;

    localparam int MAX_VECTORS = 1024;
    localparam int RESET_ROUNDS = 64;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        en = 1'b0;
    logic [15:0] mm = 16'hffff;
    logic [3:0]  addr;
    logic        hit, multi_hit;

    logic [27:0] vectors [MAX_VECTORS];
    logic [31:0] state = 32'h2545_f491;
    string       path;
    logic [8*200-1:0] text;
    string       line;
    string       rest;
    int          file;
    int          count = 0;
    int          checks = 0;
    int          reset_checks = 0;
    int          failures = 0;
    int          unknown_outputs = 0;

    moucam_encoder dut (
        .CLK(clk), .RST_N(rst_n), .EN(en), .MM(mm),
        .ADDR(addr), .HIT(hit), .MULTI_HIT(multi_hit)
    );

    // rising edges at 5 ns, then every 10 ns
    always #5 clk = ~clk;

    // xorshift, so every simulator draws the same inputs
    function automatic logic [31:0] next_random(input logic [31:0] x);
        x ^= x << 13;
        x ^= x >> 17;
        x ^= x << 5;
        return x;
    endfunction

    task automatic check(input string step, input logic [15:0] pattern, input logic want_hit,
                         input logic want_multi, input logic [3:0] want_addr);
        checks++;
        if (addr !== want_addr || hit !== want_hit || multi_hit !== want_multi) begin
            failures++;
            if (failures <= 10)
                $display("logic_bench: %s, MM %h at %t: ADDR %h HIT %b MULTI_HIT %b, expected %h %b %b",
                         step, pattern, $time, addr, hit, multi_hit, want_addr, want_hit, want_multi);
        end
    endtask

    // count unknown outputs, then expect the cleared state
    task automatic check_reset(input string step);
        int unknown;
        unknown = 0;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if ($isunknown(addr[bit_index])) unknown++;
        if ($isunknown(hit)) unknown++;
        if ($isunknown(multi_hit)) unknown++;
        reset_checks++;
        unknown_outputs += unknown;
        if (unknown > 0 && unknown_outputs <= 10 * 6)
            $display("logic_bench: %s at %t: unknown outputs ADDR %b HIT %b MULTI_HIT %b",
                     step, $time, addr, hit, multi_hit);
        if (unknown == 0) check(step, mm, 1'b0, 1'b0, 4'd0);
    endtask

    // drive random MM and EN on the next cycle, each at its time after the edge
    task automatic random_cycle();
        @(posedge clk);
        state = next_random(state);
        #2.0 en = state[0];
        #4.0 mm = state[31:16];
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 1);
        if (!$value$plusargs("vectors=%s", path)) begin
            $display("logic_bench: no vector file given (+vectors=PATH)");
            $fatal(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("logic_bench: cannot open %s", path);
            $fatal(1);
        end

        // read one hex word a line, past blank and comment lines
        // Icarus 12 reads a line only into a vector, so it is copied to a string.
        while ($fgets(text, file)) begin
            line = string'(text);
            if (line.len() > 1 && line.substr(0, 1) != "//") begin
                if (count == MAX_VECTORS || $sscanf(line, "%h%s", vectors[count], rest) != 1
                    || $isunknown(vectors[count])) begin
                    $display("logic_bench: cannot read vector line '%s' from %s", line, path);
                    $fatal(1);
                end
                count++;
            end
        end
        $fclose(file);
        if (count == 0) begin
            $display("logic_bench: no vectors read from %s", path);
            $fatal(1);
        end
        $display("logic_bench: %0d vectors from %s", count, path);

        // reset from power-up with random inputs
        $display("logic_bench: reset from power-up");
        #1 rst_n = 1'b0;
        repeat (3) begin
            random_cycle();
            #1 check_reset("power-up reset");
        end
        @(posedge clk);
        #2.0 rst_n = 1'b1;
        en = 1'b0;
        #1 check_reset("power-up reset released");

        // capture each vector, then hold it through a cycle with EN low
        $display("logic_bench: capturing the vectors");
        @(posedge clk);
        #1.0;
        for (int index = 0; index < count; index++) begin
            logic [15:0] pattern;
            logic        want_hit, want_multi;
            logic [3:0]  want_addr;
            pattern    = vectors[index][27:12];
            want_hit   = vectors[index][8];
            want_multi = vectors[index][4];
            want_addr  = vectors[index][3:0];
            #1.0 en = 1'b1;
            #4.0 mm = pattern;
            @(posedge clk);
            #2.0 en = 1'b0;
            #3.0 check("capture", pattern, want_hit, want_multi, want_addr);
            #1.0 mm = ~pattern;
            @(posedge clk);
            #1.0 check("hold with EN low", pattern, want_hit, want_multi, want_addr);
        end

        // pulse the asynchronous reset between random cycles
        $display("logic_bench: %0d resets between random searches", RESET_ROUNDS);
        for (int round = 0; round < RESET_ROUNDS; round++) begin
            repeat (1 + state[3:1]) random_cycle();
            @(posedge clk);
            state = next_random(state);
            #(1.0 + state[2:0]) rst_n = 1'b0;
            #0.5 check_reset("reset asserted");
            random_cycle();
            #1.0 check_reset("reset held");
            @(posedge clk);
            #2.0 rst_n = 1'b1;
            en = 1'b0;
            #1.0 check_reset("reset released");
        end

        $display("logic_bench: checks = %0d", checks);
        $display("logic_bench: reset_checks = %0d", reset_checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
