// FB edge count, read into the REF domain
//
// FB is counted in its own clock domain by a Gray counter, so the REF domain can sample it at any
// moment and be off by at most one. We sample on REF's falling edge because the loop aligns FB's
// rising edge with REF's rising edge: at lock the sample is half a REF cycle from every count
// change. The sample is converted to binary and registered on REF's rising edge.
`timescale 1ps / 1ps

module fb_count #(
    parameter int WIDTH = 10
) (
    input  logic             ref_clk,
    input  logic             fb,
    input  logic             rst_n,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] sampled;
    logic [WIDTH-1:0] sampled_binary;

    // FB domain
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary + 1'b1;
            gray   <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
        end
    end

    // Half a REF cycle from the aligned edges
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) sampled <= '0;
        else        sampled <= gray;
    end

    // Gray to binary
    always_comb begin
        sampled_binary[WIDTH-1] = sampled[WIDTH-1];
        for (int bit_index = WIDTH - 2; bit_index >= 0; bit_index--)
            sampled_binary[bit_index] = sampled_binary[bit_index + 1] ^ sampled[bit_index];
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) count <= '0;
        else        count <= sampled_binary;
    end

endmodule
