// Sequencer of kintrak_ctrl
//
// After reset we wait in START for the bias, then search the bands, and acquire in the chosen band:
// VCTRL is preset for 32 cycles at the level nearer lock, then the pump runs until the lock detector
// reports lock or the timeout passes. Loss of lock and a stalled FB leave LOCKED with lol set, and lead
// to a new search with auto-relock, or else back to ACQUIRE in the same band. A failed search or a
// second timeout in a row sets err and parks the loop in HALT.
`timescale 1ps / 1ps

module seq (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       pherr,

    // settings and writes
    input  logic       restart,
    input  logic [1:0] override_band,
    input  logic       band_override,
    input  logic       override_psel,
    input  logic       auto_relock,
    input  logic [1:0] icp_code,
    input  logic       icp_override,

    // band search
    output logic       search_start,
    output logic       searching,
    input  logic [1:0] search_band,
    input  logic       search_psel,
    input  logic       search_done,
    input  logic       search_found,
    input  logic [1:0] found_band,
    input  logic       found_psel,
    input  logic [1:0] found_code,

    // lock detector
    output logic       detect_enable,
    output logic       detect_locked,
    output logic       detect_watch,
    input  logic       lock_found,
    input  logic       lol_found,
    input  logic       fb_stalled,

    // status
    output logic [2:0] state,
    output logic       lol_set,
    output logic [3:1] cause_set,

    // outputs of kintrak_ctrl
    output logic [1:0] b,
    output logic [1:0] sb,
    output logic       preset,
    output logic       psel,
    output logic [1:0] icp,
    output logic       pump_en,
    output logic       th_en,
    output logic       lock
);

    localparam logic [2:0] START       = 3'd0;
    localparam logic [2:0] BAND_SEARCH = 3'd1;
    localparam logic [2:0] ACQUIRE     = 3'd2;
    localparam logic [2:0] LOCKED      = 3'd3;
    localparam logic [2:0] HALT        = 3'd4;

    localparam int START_CYCLES   = 100;    // 1 us for the bias to start
    localparam int PRESET_CYCLES  = 32;     // ACQUIRE's preset before the pump runs
    localparam int ACQUIRE_CYCLES = 500;    // 5 us from ACQUIRE's start to LOCKED, else a timeout

    localparam logic [1:0] RESET_BAND = 2'd2;
    localparam logic [1:0] RESET_CODE = 2'd1;
    localparam logic [1:0] HALT_BAND  = 2'd0;   // the slowest band, so a parked ring never runs fast

    logic [8:0] timer;
    logic [1:0] band;
    logic       acquire_psel;
    logic [1:0] searched_code;
    logic       timed_out;

    logic [2:0] state_next;
    logic [8:0] timer_next;
    logic [1:0] band_next;
    logic       acquire_psel_next;
    logic [1:0] searched_code_next;
    logic       timed_out_next;
    logic       lol_next;
    logic [3:1] cause_next;
    logic       go_search;
    logic       go_acquire_override;
    logic       relock;
    logic       pumping;

    assign searching     = state == BAND_SEARCH;
    assign pumping       = state == ACQUIRE && timer >= 9'(PRESET_CYCLES);
    assign detect_enable = pumping || state == LOCKED;
    assign detect_locked = state == LOCKED;
    assign detect_watch  = state == ACQUIRE || state == LOCKED;
    assign search_start  = go_search;

    // Where a restart, a loss of lock or a stalled FB leads
    always_comb begin
        relock              = 1'b0;
        go_search           = 1'b0;
        go_acquire_override = 1'b0;
        state_next          = state;
        timer_next          = timer == 9'h1ff ? timer : timer + 1'b1;
        band_next           = band;
        acquire_psel_next   = acquire_psel;
        searched_code_next  = searched_code;
        timed_out_next      = timed_out;
        lol_next            = 1'b0;
        cause_next          = 3'd0;

        case (state)
            START:
                if (timer == 9'(START_CYCLES - 1)) begin
                    go_search           = !band_override;
                    go_acquire_override = band_override;
                end

            BAND_SEARCH:
                if (search_done && search_found) begin
                    state_next         = ACQUIRE;
                    timer_next         = '0;
                    band_next          = found_band;
                    acquire_psel_next  = found_psel;
                    searched_code_next = found_code;
                end else if (search_done) begin
                    state_next    = HALT;
                    cause_next[1] = 1'b1;
                end

            ACQUIRE:
                if (pumping && lock_found) begin
                    state_next     = LOCKED;
                    timed_out_next = 1'b0;
                end else if (fb_stalled) begin
                    cause_next[3] = 1'b1;
                    relock        = 1'b1;
                end else if (timer == 9'(ACQUIRE_CYCLES - 1) && (timed_out || band_override)) begin
                    state_next    = HALT;
                    cause_next[2] = 1'b1;
                end else if (timer == 9'(ACQUIRE_CYCLES - 1)) begin
                    timed_out_next = 1'b1;
                    go_search      = 1'b1;
                end

            LOCKED:
                if (lol_found || fb_stalled) begin
                    lol_next      = 1'b1;
                    cause_next[3] = fb_stalled;
                    relock        = 1'b1;
                end

            default: ;
        endcase

        if (relock && auto_relock && !band_override) begin
            go_search = 1'b1;
        end else if (relock) begin
            state_next = ACQUIRE;
            timer_next = '0;
        end

        // A write that changes the lock target overrides all else, except in START
        if (restart && state != START) begin
            go_search           = !band_override;
            go_acquire_override = band_override;
            timed_out_next      = 1'b0;
            lol_next            = 1'b0;
            cause_next          = 3'd0;
        end

        if (go_search) begin
            state_next = BAND_SEARCH;
            timer_next = '0;
        end
        if (go_acquire_override) begin
            state_next        = ACQUIRE;
            timer_next        = '0;
            band_next         = override_band;
            acquire_psel_next = override_psel;
        end
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= START;
            timer         <= '0;
            band          <= RESET_BAND;
            acquire_psel  <= 1'b0;
            searched_code <= RESET_CODE;
            timed_out     <= 1'b0;
            lol_set       <= 1'b0;
            cause_set     <= 3'd0;
        end else begin
            state         <= state_next;
            timer         <= timer_next;
            band          <= band_next;
            acquire_psel  <= acquire_psel_next;
            searched_code <= searched_code_next;
            timed_out     <= timed_out_next;
            lol_set       <= lol_next;
            cause_set     <= cause_next;
        end
    end

    // Outputs, registered from the next state
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            b       <= RESET_BAND;
            sb      <= RESET_BAND;
            preset  <= 1'b1;
            psel    <= 1'b0;
            icp     <= RESET_CODE;
            pump_en <= 1'b0;
            th_en   <= 1'b0;
            lock    <= 1'b0;
        end else begin
            icp  <= icp_override ? icp_code : searched_code_next;
            lock <= state_next == LOCKED;

            // The track/hold follows only cycles that PHERR left clean; SB is taken with it
            th_en <= state_next == LOCKED && !pherr;
            if (state_next == LOCKED && !pherr) sb <= band_next;

            case (state_next)
                BAND_SEARCH: begin
                    b       <= go_search ? 2'd0 : search_band;
                    preset  <= 1'b1;
                    psel    <= go_search ? 1'b0 : search_psel;
                    pump_en <= 1'b0;
                end
                ACQUIRE: begin
                    b       <= band_next;
                    preset  <= timer_next < 9'(PRESET_CYCLES);
                    psel    <= acquire_psel_next;
                    pump_en <= timer_next >= 9'(PRESET_CYCLES);
                end
                LOCKED: begin
                    b       <= band_next;
                    preset  <= 1'b0;
                    psel    <= acquire_psel_next;
                    pump_en <= 1'b1;
                end
                HALT: begin
                    b       <= HALT_BAND;
                    preset  <= 1'b1;
                    psel    <= 1'b0;
                    pump_en <= 1'b0;
                end
                default: begin
                    b       <= band_next;
                    preset  <= 1'b1;
                    psel    <= 1'b0;
                    pump_en <= 1'b0;
                end
            endcase
        end
    end

endmodule
