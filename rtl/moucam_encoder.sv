// moucam priority encoder

module moucam_encoder (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        EN,
    input  logic [15:0] MM,
    output logic [3:0]  ADDR,
    output logic        HIT,
    output logic        MULTI_HIT
);

    logic [15:0] match;
    logic [3:0]  address_next;
    logic        hit_next;
    logic        multi_hit_next;
    logic        address_clock;

    assign match = ~MM;

    // find lowest match and count past one
    always_comb begin
        address_next   = 4'd0;
        hit_next       = 1'b0;
        multi_hit_next = 1'b0;
        for (int w = 0; w < 16; w++) begin
            if (match[w]) begin
                if (!hit_next) address_next = 4'(w);
                multi_hit_next = multi_hit_next | hit_next;
                hit_next = 1'b1;
            end
        end
    end

    // register the flags
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            HIT       <= 1'b0;
            MULTI_HIT <= 1'b0;
        end else if (EN) begin
            HIT       <= hit_next;
            MULTI_HIT <= multi_hit_next;
        end
    end

    // clock the address only when it changes
    // The address stays 0 through every search without a hit, so its four registers
    // are clocked in few cycles. A gate costs about one register's clock energy, so
    // the two flags, which change with every hit, are clocked directly.
    moucam_clock_gate address_gate (
        .CLK  (CLK),
        .GATE (EN && address_next != ADDR),
        .GCLK (address_clock)
    );

    always_ff @(posedge address_clock or negedge RST_N) begin
        if (!RST_N) ADDR <= 4'd0;
        else        ADDR <= address_next;
    end

endmodule

// latch-based clock gate
// Synthesis maps it to the kit's clock-gate cell, whose pins it shares.
module moucam_clock_gate (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);

    logic enable;

    always_latch begin
        if (!CLK) enable = GATE;
    end

    assign GCLK = CLK & enable;

endmodule
