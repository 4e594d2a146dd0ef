v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_d2s_dummy: the d2s input pair as a load, without its power} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=VBN}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1A W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=SA}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {W/L=1/0.15, d2s's M1A: each input drives two such gates, one in each comparator} 70 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M2A W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=SA}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VSS}
T {d2s's M2A; the drains go to VDD, where in d2s they sit at 0.8-1.8 V} 490 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M1B W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=SB}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VSS}
T {d2s's M1B} 910 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=M2B W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=SB}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=VSS}
T {d2s's M2B} 1330 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=M5A W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 lab=SA}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 1700 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=VSS}
T {W/L=0.42/4 on VBN, a few uA: holds SA near Vin - 0.7 V as d2s's 70 uA tail does} 1750 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M5B W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 lab=SB}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 2120 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2120 0 0 0 {name=l24 lab=VSS}
T {as M5A} 2170 -60 0 0 0.2 0.2 {}
