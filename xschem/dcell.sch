v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {placeholder: pins only, until the block's first-cut design replaces it} 0 -80 0 0 0.3 0.3 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=INP}
C {iopin.sym} 0 20 0 0 {name=p2 lab=INN}
C {iopin.sym} 0 40 0 0 {name=p3 lab=B0}
C {iopin.sym} 0 60 0 0 {name=p4 lab=B1}
C {iopin.sym} 0 80 0 0 {name=p5 lab=VBN}
C {iopin.sym} 0 100 0 0 {name=p6 lab=VBP}
C {iopin.sym} 0 120 0 0 {name=p7 lab=OUTP}
C {iopin.sym} 0 140 0 0 {name=p8 lab=OUTN}
C {iopin.sym} 0 160 0 0 {name=p9 lab=VDD}
C {iopin.sym} 0 180 0 0 {name=p10 lab=VSS}
