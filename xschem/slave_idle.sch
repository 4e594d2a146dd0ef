v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slave_idle: IDLE is high once DQSP has stayed low for well over a DQS low phase} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=DQSP}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=DQSN}
C {opin.sym} -400 -240 0 0 {name=p3 lab=IDLE}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MR W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=DQSP}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {W/L=0.42/1: empties A within 0.5 ns of DQSP's rise} 70 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MC W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=A}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VDD}
T {W/L=0.42/4: refills A too slowly to reach the inverter's threshold within a low phase (A stays below 0.25 V with DQS at 800 MHz, tt)} 490 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=CA W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=A}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VSS}
T {A's capacitance: with MC's current it sets when IDLE rises, about 0.5 ns after DQSP's first rise lets it fall} 910 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MD W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=DQSN}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=VSS}
T {MR's gate load, repeated on DQSN} 1330 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=I1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 lab=AB}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=A}
C {lab_pin.sym} 1700 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=VSS}
T {two minimum inverters square A up} 1750 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=I1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=A}
C {lab_pin.sym} 2120 30 0 0 {name=l23 lab=AB}
C {lab_pin.sym} 2120 0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=I2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=IDLE}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=AB}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=VSS}
T {the second drives the keepers' gates only} 70 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 260 0 0 {name=I2P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 230 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 400 260 0 0 {name=l30 lab=AB}
C {lab_pin.sym} 440 290 0 0 {name=l31 lab=IDLE}
C {lab_pin.sym} 440 260 0 0 {name=l32 lab=VDD}
