// kintrak_ctrl for ngspice's d_cosim: one input vector and one output vector (vlnggen reorders ports)
`timescale 1ps / 1ps

module kintrak_cosim (
  input  logic [14:0] in,
  output logic [15:0] out
);
  logic [7:0] bus_rdata;
  logic [1:0] b, sb, icp;
  logic [2:0] nsel;
  logic       preset, psel, pump_en, th_en, lock, lol, err;

  kintrak_ctrl ctrl (
    .ref_clk   (in[1]),
    .fb        (in[2]),
    .pherr     (in[3]),
    .rst_n     (in[0]),
    .bus_we    (in[4]),
    .bus_addr  (in[6:5]),
    .bus_wdata (in[14:7]),
    .bus_rdata (bus_rdata),
    .b         (b),
    .sb        (sb),
    .nsel      (nsel),
    .preset    (preset),
    .psel      (psel),
    .icp       (icp),
    .pump_en   (pump_en),
    .th_en     (th_en),
    .lock      (lock),
    .lol       (lol),
    .err       (err)
  );

  assign out = {err, lol, lock, th_en, pump_en, icp, psel, preset, nsel, sb, b};

  // bus_rdata has no node in the decks
  logic unused;
  assign unused = ^bus_rdata;
endmodule
