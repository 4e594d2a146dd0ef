v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slave_keeper: pulls a band-scaled share of a measured cell's tail current out of its idle-high output} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=OUTN}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=INN}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=OUTP}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=INP}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=IDLE}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=KBIAS}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=ONA}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=SB1}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=ONC}
C {iopin.sym} -400 -30 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=KA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=OUTN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=INN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=KA}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {minimum switch on the cell's own input, so the keeper lets go as that input switches} 70 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=KB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=KA}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=IDLE}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=KN}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VSS}
T {minimum switch on IDLE; the tail slices below set the current} 490 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=K0 W=4.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=KN}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=KBIAS}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VSS}
T {0.9 um for each of dcell's W 6 tail fingers (5, 3, 4 and 6 in its slices), so the share is the same in every band; 0.67 and 0.8 um a finger left the first edge at 103.9 and 102.4 % of T/4, 0.9 um at 101.2 %} 910 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=K1 W=2.7 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=KN}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=KBIAS}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=K1}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=VSS}
T {3 fingers' worth} 1330 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=S1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 lab=K1}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=ONA}
C {lab_pin.sym} 1700 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=VSS}
T {slice switch, as in dcell} 1750 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=K2 W=3.6 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 lab=KN}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=KBIAS}
C {lab_pin.sym} 2120 30 0 0 {name=l23 lab=K2}
C {lab_pin.sym} 2120 0 0 0 {name=l24 lab=VSS}
T {4 fingers' worth} 2170 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=S2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=K2}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=SB1}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 260 0 0 {name=K3 W=5.4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 230 0 0 {name=l29 lab=KN}
C {lab_pin.sym} 400 260 0 0 {name=l30 lab=KBIAS}
C {lab_pin.sym} 440 290 0 0 {name=l31 lab=K3}
C {lab_pin.sym} 440 260 0 0 {name=l32 lab=VSS}
T {6 fingers' worth} 490 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 260 0 0 {name=S3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l33 lab=K3}
C {lab_pin.sym} 820 260 0 0 {name=l34 lab=ONC}
C {lab_pin.sym} 860 290 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 860 260 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 260 0 0 {name=DA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l37 lab=OUTP}
C {lab_pin.sym} 1240 260 0 0 {name=l38 lab=INP}
C {lab_pin.sym} 1280 290 0 0 {name=l39 lab=DA}
C {lab_pin.sym} 1280 260 0 0 {name=l40 lab=VSS}
T {KA's load repeated on the other side} 1330 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 260 0 0 {name=DB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 230 0 0 {name=l41 lab=DA}
C {lab_pin.sym} 1660 260 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 1700 290 0 0 {name=l43 lab=DB}
C {lab_pin.sym} 1700 260 0 0 {name=l44 lab=VSS}
T {KB's drain load, held off} 1750 200 0 0 0.2 0.2 {}
