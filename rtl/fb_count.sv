// FB edge count, read into the REF domain
//
// FB clocks a Gray counter on its rising edge, so a sample taken at any moment is off by at most one.
// We sample it on REF's falling edge because the loop aligns FB's rising edge with REF's rising edge,
// which puts the sample half a REF cycle from every count change at lock. The sample is taken again
// on REF's rising edge before it is decoded, so no logic sits on the half-cycle path.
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
    logic [WIDTH-1:0] falling_sample;
    logic [WIDTH-1:0] rising_sample;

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

    // REF domain
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) falling_sample <= '0;
        else        falling_sample <= gray;
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) rising_sample <= '0;
        else        rising_sample <= falling_sample;
    end

    // Gray to binary
    for (genvar bit_index = 0; bit_index < WIDTH; bit_index++) begin : to_binary
        assign count[bit_index] = ^rising_sample[WIDTH-1:bit_index];
    end

endmodule
