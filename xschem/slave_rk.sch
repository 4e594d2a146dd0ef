v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slave_rk: the keepers' tail gates on VBN2 through about 50 kOhm} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=VBN2}
C {opin.sym} -400 -270 0 0 {name=p2 lab=KBIAS}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=RK W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VBN2}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=KBIAS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {W/L=0.42/8 on VDD, about 50 kOhm: the keepers' own gate capacitance holds KBIAS, so their switching kicks stay off the cells' tails} 70 -60 0 0 0.2 0.2 {}
