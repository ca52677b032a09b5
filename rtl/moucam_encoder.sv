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

    // register results only
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            ADDR      <= 4'd0;
            HIT       <= 1'b0;
            MULTI_HIT <= 1'b0;
        end else if (EN) begin
            ADDR      <= address_next;
            HIT       <= hit_next;
            MULTI_HIT <= multi_hit_next;
        end
    end

endmodule
