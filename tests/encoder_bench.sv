// moucam encoder regression bench

`timescale 1ns/10ps

module encoder_bench;

    localparam int CYCLES = 2000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        en = 1'b0;
    logic [15:0] mm = 16'hffff;
    logic [3:0]  addr;
    logic        hit, multi_hit;

    logic [3:0]  want_addr = 4'd0;
    logic        want_hit = 1'b0;
    logic        want_multi = 1'b0;
    logic [31:0] state = 32'h1234_5678;
    int          checks = 0;
    int          errors = 0;

    moucam_encoder dut (
        .CLK(clk), .RST_N(rst_n), .EN(en), .MM(mm),
        .ADDR(addr), .HIT(hit), .MULTI_HIT(multi_hit)
    );

    always #5 clk = ~clk;

    // xorshift, so every simulator draws the same sequence
    function automatic logic [31:0] next_random(input logic [31:0] x);
        x ^= x << 13;
        x ^= x >> 17;
        x ^= x << 5;
        return x;
    endfunction

    // draw a pattern: no hit, one hit, two hits or random
    function automatic logic [15:0] draw_mm(input logic [31:0] r);
        logic [15:0] value;
        case (r[1:0])
            2'd0: value = 16'hffff;
            2'd1: value = ~(16'd1 << r[5:2]);
            2'd2: value = ~((16'd1 << r[5:2]) | (16'd1 << r[9:6]));
            default: value = r[31:16];
        endcase
        return value;
    endfunction

    // model the registers on each rising edge
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            want_addr  <= 4'd0;
            want_hit   <= 1'b0;
            want_multi <= 1'b0;
        end else if (en) begin
            want_hit   <= ~&mm;
            want_multi <= ($countones(~mm) > 1);
            want_addr  <= 4'd0;
            for (int w = 15; w >= 0; w--)
                if (!mm[w]) want_addr <= 4'(w);
        end
    end

    task automatic check(input string where);
        checks++;
        if ($isunknown(addr) || $isunknown(hit) || $isunknown(multi_hit) || addr !== want_addr || hit !== want_hit
            || multi_hit !== want_multi) begin
            errors++;
            if (errors <= 10)
                $display("encoder_bench: %s at %0t: ADDR %b HIT %b MULTI_HIT %b, wanted %b %b %b",
                         where, $time, addr, hit, multi_hit, want_addr, want_hit, want_multi);
        end
    endtask

    initial begin
        $display("encoder_bench: %0d cycles", CYCLES);

        // assert reset before the first edge and hold it over it
        #0.5 rst_n = 1'b0;
        #0.5 check("reset");
        #13 rst_n = 1'b1;
        en = 1'b1;

        for (int c = 0; c < CYCLES; c++) begin
            // change the inputs late in the high phase, as the MM lines do
            @(posedge clk);
            #2 check("cycle");
            #2;
            state = next_random(state);
            mm = draw_mm(state);
            if (state[12:10] == 3'd0) en = ~en;

            // pulse the asynchronous reset in the low phase now and then
            if (state[20:14] == 7'd0) begin
                #3 rst_n = 1'b0;
                #1 check("reset pulse");
                rst_n = 1'b1;
            end
        end

        $display("encoder_bench: checks = %0d", checks);
        $display("encoder_bench: errors = %0d", errors);
        $finish;
    end

endmodule
