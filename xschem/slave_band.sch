v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slave_band: the keepers' band decode, as in dcell (ONA = SB0 or SB1, ONC = SB0 and SB1)} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=SB0}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=SB1}
C {opin.sym} -400 -240 0 0 {name=p3 lab=ONA}
C {opin.sym} -400 -210 0 0 {name=p4 lab=ONC}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=N1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SB0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=NA}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {NOR of the band bits; minimum devices, p/n 2:1, since the bits are static} 70 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=N2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=NA}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=SB1}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=OFFA}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=N3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=OFFA}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=SB0}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=N4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=OFFA}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=SB1}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=N5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=OFFA}
C {lab_pin.sym} 1700 30 0 0 {name=l19 lab=ONA}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=VDD}
T {ONA drives two keepers' slice switches} 1750 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=N6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 lab=ONA}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=OFFA}
C {lab_pin.sym} 2120 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2120 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=A1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=SB0}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=OFFC}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=VDD}
T {NAND of the band bits} 70 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 260 0 0 {name=A2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 230 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 400 260 0 0 {name=l30 lab=SB1}
C {lab_pin.sym} 440 290 0 0 {name=l31 lab=OFFC}
C {lab_pin.sym} 440 260 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 260 0 0 {name=A3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l33 lab=OFFC}
C {lab_pin.sym} 820 260 0 0 {name=l34 lab=SB0}
C {lab_pin.sym} 860 290 0 0 {name=l35 lab=NC}
C {lab_pin.sym} 860 260 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 260 0 0 {name=A4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l37 lab=NC}
C {lab_pin.sym} 1240 260 0 0 {name=l38 lab=SB1}
C {lab_pin.sym} 1280 290 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1280 260 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 260 0 0 {name=A5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 230 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1660 260 0 0 {name=l42 lab=OFFC}
C {lab_pin.sym} 1700 290 0 0 {name=l43 lab=ONC}
C {lab_pin.sym} 1700 260 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 260 0 0 {name=A6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l45 lab=ONC}
C {lab_pin.sym} 2080 260 0 0 {name=l46 lab=OFFC}
C {lab_pin.sym} 2120 290 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2120 260 0 0 {name=l48 lab=VSS}
