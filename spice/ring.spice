* ring: the master VCO, four dcell stages, one connection crossed (the fourth stage's outputs feed the
* first stage's inputs crossed), so the ring oscillates at 1/(8 stage delays).
* Ports: VBN VBP (from bias), B0 B1 (band bits: band = 2*B1 + B0, band 0 slowest), TAPP TAPN (the fourth
* stage's outputs, which carry the two real d2s inputs at the top level: CK's and the divider feed's),
* VDD VSS.
* Every stage sees the same load: the next cell, two d2s inputs and the same wire. Stages 1-3 carry two
* dummy input slices each (the d2s input pair as plain devices, DUMMY below); stage 4 carries the two
* real d2s cells at the level above.
* Wire capacitance (until the ring is drawn): each stage output runs about 150 um (to the next cell,
* around the ring's return and to two d2s inputs, with the slices of a cell side by side); at about
* 0.2 fF/um of met1/met2 with its neighbours that is CW = 30 fF a net. With it the schematic ring runs
* at 0.63 of its bare speed at 800 MHz (tt, band 2: 800 MHz against 1277 MHz with CW = 0 and the same
* control voltage), inside the 0.6-0.7 that an extracted ring shows.
.subckt ring VBN VBP B0 B1 TAPP TAPN VDD VSS
X1 TAPN TAPP B0 B1 VBN VBP O1P O1N VDD VSS dcell
X2 O1P O1N B0 B1 VBN VBP O2P O2N VDD VSS dcell
X3 O2P O2N B0 B1 VBN VBP O3P O3N VDD VSS dcell
X4 O3P O3N B0 B1 VBN VBP TAPP TAPN VDD VSS dcell
* two dummy d2s input slices on each of stages 1-3
XD1A O1P O1N VBN VDD VSS ring_d2s_dummy
XD1B O1P O1N VBN VDD VSS ring_d2s_dummy
XD2A O2P O2N VBN VDD VSS ring_d2s_dummy
XD2B O2P O2N VBN VDD VSS ring_d2s_dummy
XD3A O3P O3N VBN VDD VSS ring_d2s_dummy
XD3B O3P O3N VBN VDD VSS ring_d2s_dummy
* wire capacitance, 30 fF on every inter-cell net (estimate above)
CW1P O1P VSS 30f
CW1N O1N VSS 30f
CW2P O2P VSS 30f
CW2N O2N VSS 30f
CW3P O3P VSS 30f
CW3N O3N VSS 30f
CW4P TAPP VSS 30f
CW4N TAPN VSS 30f
.ends ring

* The d2s input pair as plain devices, copied from xschem/d2s.sch: each input drives two nfet_01v8
* gates of W=1 L=0.15 nf=1, one in each of its two comparators (M1A and M2B on INP, M2A and M1B on
* INN); the pairs' sources share a tail node as in d2s. The drains go to VDD (in d2s they sit at
* 0.8-1.8 V), and a weak tail (nfet W=0.42 L=4 on VBN, a few uA) holds each source node near
* Vin - 0.7 V as d2s's 70 uA tails do, without its power.
.subckt ring_d2s_dummy INP INN VBN VDD VSS
XM1A VDD INP SA VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XM2A VDD INN SA VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XM1B VDD INN SB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XM2B VDD INP SB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XM5A SA VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1
XM5B SB VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1
.ends ring_d2s_dummy
