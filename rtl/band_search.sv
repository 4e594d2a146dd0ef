// Band search of kintrak_ctrl
//
// Each band is preset to VPRE's low level and then its high level, and FB is counted over 64 REF
// cycles at each after a 16-cycle wait. With c_lo and c_hi the two counts, d = c_lo - c_hi and the lock
// count of 64, the lock point sits at x = (c_lo - 64) / d between the presets, in band units. We keep
// the valid band whose x lies nearest 1/2 and pick the pump code from its d; fractions are compared by
// cross-multiplication.
`timescale 1ps / 1ps

module band_search (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       enable,
    input  logic [9:0] fb_count,

    output logic [1:0] band,
    output logic       psel,
    output logic       done,
    output logic       found,
    output logic [1:0] best_band,
    output logic       best_psel,
    output logic [1:0] best_code
);

    // Timing of one preset
    localparam int WAIT_CYCLES  = 16;        // VCTRL and the divider settle after a preset change
    localparam int COUNT_CYCLES = 64;        // the lock count, FB at the REF rate
    localparam int LOCK_COUNT   = 64;
    localparam int COUNT_MAX    = 511;       // window counts saturate at 9 bits

    // Acceptance, in band units x between the presets
    localparam int D_MIN = 4;                // a smaller d is a stopped, folded or flat band
    // x >= -1/2 and x <= 9/5: the window's ends lie outside this range at tt, ss, ff and ss_cold
    localparam int X_LOW_NUM  = -1;
    localparam int X_LOW_DEN  = 2;
    localparam int X_HIGH_NUM = 9;
    localparam int X_HIGH_DEN = 5;

    // Pump code: units x d nearest this target in log terms. 33 gives code 01 for d of 14 to 23 (tt, ss
    // and ff read 16 to 18, 3.5 to 3.8 MHz) and code 00 for ss_cold's 24 (3.1 MHz, where 01 gives 5.3).
    localparam int PUMP_TARGET = 33;

    // Largest d for which u + 1 units is nearer the target than u: d * d * u * (u + 1) < target^2
    function automatic int largest_d(input int units);
        int limit;
        limit = 0;
        for (int d = 1; d <= COUNT_MAX; d++)
            if (d * d * units * (units + 1) < PUMP_TARGET * PUMP_TARGET) limit = d;
        return limit;
    endfunction

    localparam int D_MAX_FOR_4 = largest_d(3);
    localparam int D_MAX_FOR_3 = largest_d(2);
    localparam int D_MAX_FOR_2 = largest_d(1);

    logic [6:0]  step;
    logic        busy;
    logic [9:0]  count_start;
    logic [8:0]  c_lo;
    logic [8:0]  c_hi;
    logic        evaluate;
    logic [9:0]  elapsed;
    logic [8:0]  window_count;

    logic signed [10:0] d;
    logic signed [10:0] e;
    logic signed [11:0] offset;
    logic        [11:0] distance;
    logic        [8:0]  best_d;
    logic        [11:0] best_distance;
    logic               valid;
    logic               nearer;
    logic               count_end;
    logic        [20:0] this_scaled;
    logic        [20:0] best_scaled;

    // Count over the window, saturated
    assign elapsed      = fb_count - count_start;
    assign window_count = elapsed > 10'(COUNT_MAX) ? 9'(COUNT_MAX) : elapsed[8:0];
    assign count_end    = busy && step == 7'(WAIT_CYCLES + COUNT_CYCLES - 1);

    // This band, from registered counts, so the products switch once a band
    assign d        = $signed({2'b00, c_lo}) - $signed({2'b00, c_hi});
    assign e        = $signed({2'b00, c_lo}) - 11'(LOCK_COUNT);
    // (x - 1/2) * 2d, since the presets' middle stands for mid-window at every corner
    assign offset   = 12'(2 * e) - 12'(d);
    assign distance = offset < 0 ? 12'(-offset) : 12'(offset);
    assign valid    = d >= 11'(D_MIN)
                   && X_LOW_DEN * e >= X_LOW_NUM * d
                   && X_HIGH_DEN * e <= X_HIGH_NUM * d;
    // |x - 1/2| = distance / 2d, compared against the best so far
    assign this_scaled = 21'(distance) * 21'(best_d);
    assign best_scaled = 21'(best_distance) * 21'(d[8:0]);
    assign nearer      = !found || this_scaled < best_scaled;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            busy          <= 1'b0;
            step          <= '0;
            band          <= 2'd0;
            psel          <= 1'b0;
            count_start   <= '0;
            c_lo          <= '0;
            c_hi          <= '0;
            evaluate      <= 1'b0;
            done          <= 1'b0;
            found         <= 1'b0;
            best_band     <= 2'd0;
            best_psel     <= 1'b0;
            best_d        <= '0;
            best_distance <= '0;
        end else begin
            done     <= 1'b0;
            evaluate <= 1'b0;
            if (start) begin
                busy  <= 1'b1;
                step  <= '0;
                band  <= 2'd0;
                psel  <= 1'b0;
                found <= 1'b0;
            end else if (!enable) begin
                busy <= 1'b0;
            end else if (evaluate) begin
                if (valid && nearer) begin
                    found         <= 1'b1;
                    best_band     <= band;
                    best_psel     <= offset >= 0;
                    best_d        <= d[8:0];
                    best_distance <= distance;
                end
                if (band == 2'd3) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end else begin
                    band <= band + 1'b1;
                end
            end else if (busy) begin
                step <= step + 1'b1;
                if (step == 7'(WAIT_CYCLES - 1)) count_start <= fb_count;

                if (count_end && !psel) begin
                    c_lo <= window_count;
                    psel <= 1'b1;
                    step <= '0;
                end else if (count_end) begin
                    c_hi     <= window_count;
                    evaluate <= 1'b1;
                    psel     <= 1'b0;
                    step     <= '0;
                end
            end
        end
    end

    // Pump code of the chosen band
    always_comb begin
        if (best_d <= 9'(D_MAX_FOR_4))      best_code = 2'd3;
        else if (best_d <= 9'(D_MAX_FOR_3)) best_code = 2'd2;
        else if (best_d <= 9'(D_MAX_FOR_2)) best_code = 2'd1;
        else                                best_code = 2'd0;
    end

endmodule
