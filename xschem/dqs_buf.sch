v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dqs_buf: the strobe pair's local drivers into conv} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=DP}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=DN}
C {opin.sym} -400 -240 0 0 {name=p3 lab=QP}
C {opin.sym} -400 -210 0 0 {name=p4 lab=QN}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VSS}
T {Each line is inverted and crossed, so QP follows DP. conv's edges, and with them the shape of REF that XS1 and DQSREF's d2s see, then come from these drivers and not from the strobe's source: from a kit inv_2 DQS90 - DQSREF read 5 to 8 % of T/4 long.} -400 -100 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_4.sym} 0 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=DN}
C {lab_pin.sym} 40 0 0 1 {name=l2 lab=QP}
T {clkinv_4: about 50 fF of conv's gates, the idle detector and wire on QP; a clkinv_8 put DQS90 - DQSREF 4.4 % short at ss, 1.71 V, -40 C} 80 -40 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_4.sym} 0 150 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 150 0 0 {name=l3 lab=DP}
C {lab_pin.sym} 40 150 0 1 {name=l4 lab=QN}
T {the same on QN} 80 110 0 0 0.2 0.2 {}
