// Lock detector and FB watchdog of kintrak_ctrl
//
// While the pump runs we count REF cycles free of PHERR and count FB over fixed 64-cycle windows.
// Lock is found at the end of a window that was clean throughout and counted 64 +- 1. In LOCKED,
// loss of lock is 4 flagged cycles in a row or two windows in a row off by more than 1. The watchdog
// fires when the FB count has not moved for 2 REF cycles.
`timescale 1ps / 1ps

module lock_detect (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       enable,          // the pump runs
    input  logic       locked,
    input  logic       watch,           // ACQUIRE or LOCKED
    input  logic       pherr,
    input  logic [9:0] fb_count,

    output logic       lock_found,
    output logic       lol_found,
    output logic       fb_stalled
);

    localparam int WINDOW_CYCLES = 64;
    localparam int LOCK_COUNT    = 64;      // FB runs at the REF rate at lock, whatever N is
    localparam int COUNT_SLACK   = 1;       // a count off by one is a sampling, not a frequency, error
    localparam int CLEAN_CYCLES  = 64;
    localparam int FLAGGED_LIMIT = 4;
    localparam int STALL_CYCLES  = 2;

    logic [5:0] step;
    logic [9:0] window_start;
    logic [9:0] elapsed;
    logic [6:0] clean_run;
    logic [2:0] flagged_run;
    logic       last_window_bad;
    logic [9:0] previous_count;
    logic [1:0] stall_run;

    logic window_end;
    logic window_good;
    logic clean_through;

    assign elapsed       = fb_count - window_start;
    assign window_end    = enable && step == 6'(WINDOW_CYCLES - 1);
    assign window_good   = elapsed >= 10'(LOCK_COUNT - COUNT_SLACK) && elapsed <= 10'(LOCK_COUNT + COUNT_SLACK);
    assign clean_through = !pherr && clean_run >= 7'(CLEAN_CYCLES - 1);

    // Windows and PHERR runs
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            step            <= '0;
            window_start    <= '0;
            clean_run       <= '0;
            flagged_run     <= '0;
            last_window_bad <= 1'b0;
            lock_found      <= 1'b0;
            lol_found       <= 1'b0;
        end else begin
            lock_found <= 1'b0;
            lol_found  <= 1'b0;
            if (!enable) begin
                step            <= '0;
                window_start    <= fb_count;
                clean_run       <= '0;
                flagged_run     <= '0;
                last_window_bad <= 1'b0;
            end else begin
                step <= step + 1'b1;

                if (pherr) begin
                    clean_run   <= '0;
                    flagged_run <= flagged_run == 3'(FLAGGED_LIMIT) ? flagged_run : flagged_run + 1'b1;
                end else begin
                    clean_run   <= clean_run == 7'(CLEAN_CYCLES) ? clean_run : clean_run + 1'b1;
                    flagged_run <= '0;
                end

                if (window_end) begin
                    window_start    <= fb_count;
                    last_window_bad <= !window_good;
                end

                if (!locked && window_end && window_good && clean_through) lock_found <= 1'b1;
                if (locked && pherr && flagged_run == 3'(FLAGGED_LIMIT - 1)) lol_found <= 1'b1;
                if (locked && window_end && !window_good && last_window_bad) lol_found <= 1'b1;
            end
        end
    end

    // Watchdog
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            previous_count <= '0;
            stall_run      <= '0;
            fb_stalled     <= 1'b0;
        end else begin
            previous_count <= fb_count;
            fb_stalled     <= 1'b0;
            if (!watch || fb_count != previous_count) begin
                stall_run <= '0;
            end else if (stall_run != 2'(STALL_CYCLES)) begin
                stall_run <= stall_run + 1'b1;
                if (stall_run == 2'(STALL_CYCLES - 1)) fb_stalled <= 1'b1;
            end
        end
    end

endmodule
