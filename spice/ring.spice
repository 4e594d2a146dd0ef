* ring: the master VCO, four dcell stages, one connection crossed (the fourth stage's outputs feed the
* first stage's inputs crossed), so the ring oscillates at 1/(8 stage delays).
* Ports: VBN VBP (from bias), B0 B1 (band bits: band = 2*B1 + B0, band 0 slowest), TAPP TAPN (the fourth
* stage's outputs, which carry the two real d2s inputs at the top level: CK's and the divider feed's),
* VDD VSS.
* Every stage sees the same load: the next cell, two d2s inputs and the same wire. Stages 1-3 carry two
* dummy input slices each (the d2s input pair as plain devices, DUMMY below); stage 4 carries the two
* real d2s cells at the level above.
* Wire capacitance (until the ring is drawn): each stage output runs about 60 um to the next cell and
* to two d2s inputs; at about 0.2 fF/um of met1/met2 with its neighbours that is 12 fF; rounded up to
* CW = 15 fF a net, chosen so the schematic ring runs at about 0.65 of its bare speed (ring bench).
.subckt ring VBN VBP B0 B1 TAPP TAPN VDD VSS
X1 TAPN TAPP B0 B1 VBN VBP O1P O1N VDD VSS dcell
X2 O1P O1N B0 B1 VBN VBP O2P O2N VDD VSS dcell
X3 O2P O2N B0 B1 VBN VBP O3P O3N VDD VSS dcell
X4 O3P O3N B0 B1 VBN VBP TAPP TAPN VDD VSS dcell
* two dummy d2s input slices on each of stages 1-3
XD1A O1P O1N VDD VSS ring_d2s_dummy
XD1B O1P O1N VDD VSS ring_d2s_dummy
XD2A O2P O2N VDD VSS ring_d2s_dummy
XD2B O2P O2N VDD VSS ring_d2s_dummy
XD3A O3P O3N VDD VSS ring_d2s_dummy
XD3B O3P O3N VDD VSS ring_d2s_dummy
* wire capacitance, 15 fF on every inter-cell net (estimate above)
CW1P O1P VSS 30f
CW1N O1N VSS 30f
CW2P O2P VSS 30f
CW2N O2N VSS 30f
CW3P O3P VSS 30f
CW3N O3N VSS 30f
CW4P TAPP VSS 30f
CW4N TAPN VSS 30f
.ends ring

* The d2s input pair as plain devices. xschem/d2s.sch is still a pins-only placeholder: these sizes are
* a stand-in (nfet 2/0.15 each, common source through an off tail) until its input pair is drawn; then
* they are copied from it.
.subckt ring_d2s_dummy INP INN VDD VSS
XMD1 VDD INP DCS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
XMD2 VDD INN DCS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
XMDT DCS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
.ends ring_d2s_dummy
