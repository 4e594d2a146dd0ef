// kintrak control logic: start-up sequencer, band search, lock detector and register block
//
// Everything runs on REF except FB's own Gray counter. Every output comes from a flop with an
// asynchronous reset, so rst_n puts each at its known level at once.
`timescale 1ps / 1ps

module kintrak_ctrl (
    input  logic       ref_clk,
    input  logic       fb,
    input  logic       pherr,
    input  logic       rst_n,
    input  logic       bus_we,
    input  logic [1:0] bus_addr,
    input  logic [7:0] bus_wdata,
    output logic [7:0] bus_rdata,
    output logic [1:0] b,
    output logic [1:0] sb,
    output logic [2:0] nsel,
    output logic       preset,
    output logic       psel,
    output logic [1:0] icp,
    output logic       pump_en,
    output logic       th_en,
    output logic       lock,
    output logic       lol,
    output logic       err
);

    logic [9:0] fb_edges;

    logic [1:0] override_band;
    logic       band_override;
    logic       auto_relock;
    logic [1:0] icp_code;
    logic       icp_override;
    logic       override_psel;
    logic       restart;

    logic       search_start;
    logic       searching;
    logic [1:0] search_band;
    logic       search_psel;
    logic       search_done;
    logic       search_found;
    logic [1:0] found_band;
    logic       found_psel;
    logic [1:0] found_code;

    logic       detect_enable;
    logic       detect_locked;
    logic       detect_watch;
    logic       lock_found;
    logic       lol_found;
    logic       fb_stalled;

    logic [2:0] state;
    logic       lol_set;
    logic [3:1] cause_set;

    fb_count #(.WIDTH(10)) fb_counter (
        .ref_clk, .fb, .rst_n,
        .count (fb_edges)
    );

    regs registers (
        .ref_clk, .rst_n, .bus_we, .bus_addr, .bus_wdata, .bus_rdata,
        .lock, .band_in_use(b), .icp_in_use(icp), .searching, .state, .lol_set, .cause_set,
        .nsel, .override_band, .band_override, .auto_relock, .icp_code, .icp_override, .override_psel,
        .restart, .lol, .err
    );

    band_search search (
        .ref_clk, .rst_n,
        .start (search_start),
        .enable (searching),
        .fb_count (fb_edges),
        .band (search_band),
        .psel (search_psel),
        .done (search_done),
        .found (search_found),
        .best_band (found_band),
        .best_psel (found_psel),
        .best_code (found_code)
    );

    lock_detect detector (
        .ref_clk, .rst_n, .pherr,
        .enable (detect_enable),
        .locked (detect_locked),
        .watch (detect_watch),
        .fb_count (fb_edges),
        .lock_found, .lol_found, .fb_stalled
    );

    seq sequencer (
        .ref_clk, .rst_n, .pherr,
        .restart, .override_band, .band_override, .override_psel, .auto_relock, .icp_code, .icp_override,
        .search_start, .searching, .search_band, .search_psel, .search_done, .search_found,
        .found_band, .found_psel, .found_code,
        .detect_enable, .detect_locked, .detect_watch, .lock_found, .lol_found, .fb_stalled,
        .state, .lol_set, .cause_set,
        .b, .sb, .preset, .psel, .icp, .pump_en, .th_en, .lock
    );

endmodule
