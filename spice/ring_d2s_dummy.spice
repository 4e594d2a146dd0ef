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
