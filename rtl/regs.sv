// kintrak_ctrl register block
//
// Four 8-bit registers on a simple write-strobe bus clocked by REF. An NSEL write above 4 is
// rejected and raises ERR, so the applied value is what reads back. Writes that change what the loop
// locks to (NSEL, the band or the pump code and their overrides) pulse restart for the sequencer.
`timescale 1ps / 1ps

module regs (
    input  logic       ref_clk,
    input  logic       rst_n,

    input  logic       bus_we,
    input  logic [1:0] bus_addr,
    input  logic [7:0] bus_wdata,
    output logic [7:0] bus_rdata,

    // status from the sequencer
    input  logic       lock,
    input  logic [1:0] band_in_use,
    input  logic [1:0] icp_in_use,
    input  logic       searching,
    input  logic [2:0] state,
    input  logic       lol_set,
    input  logic [3:1] cause_set,

    // settings
    output logic [2:0] nsel,
    output logic [1:0] override_band,
    output logic       band_override,
    output logic       auto_relock,
    output logic [1:0] icp_code,
    output logic       icp_override,
    output logic       override_psel,
    output logic       restart,

    output logic       lol,
    output logic       err
);

    localparam logic [1:0] ADDR_NSEL   = 2'd0;
    localparam logic [1:0] ADDR_CTRL   = 2'd1;
    localparam logic [1:0] ADDR_STATUS = 2'd2;
    localparam logic [1:0] ADDR_CAUSE  = 2'd3;

    localparam logic [2:0] NSEL_RESET = 3'd4;      // N = 8, 800 MHz
    localparam logic [2:0] NSEL_MAX   = 3'd4;      // N = 8
    localparam logic [7:0] CTRL_RESET = 8'h1a;     // band 2, auto-relock, pump code 01
    localparam logic [7:0] CTRL_RESTART_BITS = 8'h77;

    logic [7:0] ctrl;
    logic [3:0] cause;
    logic       write_nsel;
    logic       write_ctrl;
    logic       write_status;
    logic       illegal_nsel;

    assign write_nsel   = bus_we && bus_addr == ADDR_NSEL;
    assign write_ctrl   = bus_we && bus_addr == ADDR_CTRL;
    assign write_status = bus_we && bus_addr == ADDR_STATUS;
    assign illegal_nsel = write_nsel && bus_wdata > {5'd0, NSEL_MAX};

    assign override_band = ctrl[1:0];
    assign band_override = ctrl[2];
    assign auto_relock   = ctrl[3];
    assign icp_code      = ctrl[5:4];
    assign icp_override  = ctrl[6];
    assign override_psel = ctrl[7];

    // Settings
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            nsel    <= NSEL_RESET;
            ctrl    <= CTRL_RESET;
            restart <= 1'b0;
        end else begin
            restart <= 1'b0;
            if (write_nsel && !illegal_nsel) begin
                nsel    <= bus_wdata[2:0];
                restart <= 1'b1;
            end
            if (write_ctrl) begin
                ctrl <= bus_wdata;
                if (((bus_wdata ^ ctrl) & CTRL_RESTART_BITS) != 8'd0) restart <= 1'b1;
            end
        end
    end

    // Sticky flags. A set in the same cycle as a clear wins, so no event is lost.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            lol   <= 1'b0;
            err   <= 1'b0;
            cause <= 4'd0;
        end else begin
            if (write_status && bus_wdata[1]) lol <= 1'b0;
            if (lol_set) lol <= 1'b1;

            if (write_status && bus_wdata[2]) begin
                err   <= 1'b0;
                cause <= 4'd0;
            end
            if (illegal_nsel || cause_set != 3'd0) begin
                err   <= 1'b1;
                cause <= (write_status && bus_wdata[2] ? 4'd0 : cause) | {cause_set, illegal_nsel};
            end
        end
    end

    // Read data
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            bus_rdata <= 8'd0;
        end else begin
            case (bus_addr)
                ADDR_NSEL:   bus_rdata <= {5'd0, nsel};
                ADDR_CTRL:   bus_rdata <= ctrl;
                ADDR_STATUS: bus_rdata <= {searching, icp_in_use, band_in_use, err, lol, lock};
                ADDR_CAUSE:  bus_rdata <= {1'b0, state, cause};
                default:     bus_rdata <= 8'd0;
            endcase
        end
    end

endmodule
