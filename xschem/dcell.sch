v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 80 0 0 {name=p3 lab=B0}
C {ipin.sym} -400 120 0 0 {name=p4 lab=B1}
C {ipin.sym} -400 160 0 0 {name=p5 lab=VBN}
C {ipin.sym} -400 200 0 0 {name=p6 lab=VBP}
C {opin.sym} -400 240 0 0 {name=p7 lab=OUTP}
C {opin.sym} -400 280 0 0 {name=p8 lab=OUTN}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 360 0 0 {name=p10 lab=VSS}
T {dcell: symmetric-load delay cell in band slices. Slice 0 (5 fingers) is always on and slices 1, 2 and 3 (3, 4 and 6 fingers) come on in turn, so bands 0 to 3 have 5, 8, 12 and 18 fingers at the replica's current density. One finger of each device but the leg switches is the bias cell's replica.} -400 -120 0 0 0.2 0.2 {}
T {slice 0: base slice, always on} 0 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 75 -300 0 0 {name=MHN0 W=4 L=0.15 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 95 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 55 -300 0 0 {name=l2 lab=VHG}
C {lab_pin.sym} 95 -270 0 0 {name=l3 lab=TN0}
C {lab_pin.sym} 95 -300 0 0 {name=l4 lab=VDD}
T {MHN0: W/L 4/0.15 x5: load header, one a side. Wide, because its on-resistance is part of the load and follows VDD (supply rejection).} 115 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 525 -300 0 0 {name=MHP0 W=4 L=0.15 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 545 -330 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 505 -300 0 0 {name=l6 lab=VHG}
C {lab_pin.sym} 545 -270 0 0 {name=l7 lab=TP0}
C {lab_pin.sym} 545 -300 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -180 0 0 {name=MLDN0 W=0.5 L=0.35 nf=1 mult=5 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -210 0 0 {name=l9 lab=TN0}
C {lab_pin.sym} -20 -180 0 0 {name=l10 lab=OUTN}
C {lab_pin.sym} 20 -150 0 0 {name=l11 lab=OUTN}
C {lab_pin.sym} 20 -180 0 0 {name=l12 lab=VDD}
T {MLDN0: W/L 0.5/0.35 x5: diode half of the symmetric load. lvt for swing at 1.71 V, the lvt minimum L for speed and power, W 0.5 for about 110 uA a finger at 800 MHz (tt).} 40 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 -180 0 0 {name=MLBN0 W=0.5 L=0.35 nf=1 mult=5 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 -210 0 0 {name=l13 lab=TN0}
C {lab_pin.sym} 130 -180 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 170 -150 0 0 {name=l15 lab=OUTN}
C {lab_pin.sym} 170 -180 0 0 {name=l16 lab=VDD}
T {MLBN0: W/L 0.5/0.35 x5: symmetric load, VBP half: equal to the diode half, so the load is symmetric about VBP = Vctrl} 190 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -180 0 0 {name=MLBP0 W=0.5 L=0.35 nf=1 mult=5 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 -210 0 0 {name=l17 lab=TP0}
C {lab_pin.sym} 430 -180 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 470 -150 0 0 {name=l19 lab=OUTP}
C {lab_pin.sym} 470 -180 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -180 0 0 {name=MLDP0 W=0.5 L=0.35 nf=1 mult=5 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -210 0 0 {name=l21 lab=TP0}
C {lab_pin.sym} 580 -180 0 0 {name=l22 lab=OUTP}
C {lab_pin.sym} 620 -150 0 0 {name=l23 lab=OUTP}
C {lab_pin.sym} 620 -180 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 150 0 0 0 {name=M1S0 W=0.7 L=0.3 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 -30 0 0 {name=l25 lab=OUTN}
C {lab_pin.sym} 130 0 0 0 {name=l26 lab=INP}
C {lab_pin.sym} 170 30 0 0 {name=l27 lab=CS0}
C {lab_pin.sym} 170 0 0 0 {name=l28 lab=VSS}
T {M1S0: W/L 0.7/0.3 x5: input pair. L twice the minimum for flicker; W 0.7 because its gate loads the previous stage, and it still switches the whole tail current.} 190 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=M2S0 W=0.7 L=0.3 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -30 0 0 {name=l29 lab=OUTP}
C {lab_pin.sym} 430 0 0 0 {name=l30 lab=INN}
C {lab_pin.sym} 470 30 0 0 {name=l31 lab=CS0}
C {lab_pin.sym} 470 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MT0 W=6 L=0.5 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=l33 lab=CS0}
C {lab_pin.sym} 280 150 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} 320 180 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 320 150 0 0 {name=l36 lab=VSS}
T {MT0: W/L 6/0.5 x5: tail: L 0.5 for output resistance (supply rejection); W 6 a finger gives a VDSAT near 0.18 V, so it stays saturated at the fast end of the window at 1.71 V (ring bench tail_margin)} 340 140 0 0 0.2 0.2 {}
T {slice 1: on in bands 1 to 3} 900 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 975 -300 0 0 {name=MHN1 W=4 L=0.15 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 995 -330 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 955 -300 0 0 {name=l38 lab=OFFA}
C {lab_pin.sym} 995 -270 0 0 {name=l39 lab=TN1}
C {lab_pin.sym} 995 -300 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1425 -300 0 0 {name=MHP1 W=4 L=0.15 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1445 -330 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1405 -300 0 0 {name=l42 lab=OFFA}
C {lab_pin.sym} 1445 -270 0 0 {name=l43 lab=TP1}
C {lab_pin.sym} 1445 -300 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -180 0 0 {name=MLDN1 W=0.5 L=0.35 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -210 0 0 {name=l45 lab=TN1}
C {lab_pin.sym} 880 -180 0 0 {name=l46 lab=OUTN}
C {lab_pin.sym} 920 -150 0 0 {name=l47 lab=OUTN}
C {lab_pin.sym} 920 -180 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 -180 0 0 {name=MLBN1 W=0.5 L=0.35 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1070 -210 0 0 {name=l49 lab=TN1}
C {lab_pin.sym} 1030 -180 0 0 {name=l50 lab=VBP1}
C {lab_pin.sym} 1070 -150 0 0 {name=l51 lab=OUTN}
C {lab_pin.sym} 1070 -180 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 -180 0 0 {name=MLBP1 W=0.5 L=0.35 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 -210 0 0 {name=l53 lab=TP1}
C {lab_pin.sym} 1330 -180 0 0 {name=l54 lab=VBP1}
C {lab_pin.sym} 1370 -150 0 0 {name=l55 lab=OUTP}
C {lab_pin.sym} 1370 -180 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -180 0 0 {name=MLDP1 W=0.5 L=0.35 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -210 0 0 {name=l57 lab=TP1}
C {lab_pin.sym} 1480 -180 0 0 {name=l58 lab=OUTP}
C {lab_pin.sym} 1520 -150 0 0 {name=l59 lab=OUTP}
C {lab_pin.sym} 1520 -180 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1050 0 0 0 {name=M1S1 W=0.7 L=0.3 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 -30 0 0 {name=l61 lab=OUTN}
C {lab_pin.sym} 1030 0 0 0 {name=l62 lab=INP}
C {lab_pin.sym} 1070 30 0 0 {name=l63 lab=CS1}
C {lab_pin.sym} 1070 0 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1350 0 0 0 {name=M2S1 W=0.7 L=0.3 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -30 0 0 {name=l65 lab=OUTP}
C {lab_pin.sym} 1330 0 0 0 {name=l66 lab=INN}
C {lab_pin.sym} 1370 30 0 0 {name=l67 lab=CS1}
C {lab_pin.sym} 1370 0 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MT1 W=6 L=0.5 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 120 0 0 {name=l69 lab=CS1}
C {lab_pin.sym} 1180 150 0 0 {name=l70 lab=VBN}
C {lab_pin.sym} 1220 180 0 0 {name=l71 lab=SS1}
C {lab_pin.sym} 1220 150 0 0 {name=l72 lab=VSS}
T {slice 2: on in bands 2 and 3} 1800 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1875 -300 0 0 {name=MHN2 W=4 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1895 -330 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1855 -300 0 0 {name=l74 lab=B1B}
C {lab_pin.sym} 1895 -270 0 0 {name=l75 lab=TN2}
C {lab_pin.sym} 1895 -300 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2325 -300 0 0 {name=MHP2 W=4 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2345 -330 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 2305 -300 0 0 {name=l78 lab=B1B}
C {lab_pin.sym} 2345 -270 0 0 {name=l79 lab=TP2}
C {lab_pin.sym} 2345 -300 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -180 0 0 {name=MLDN2 W=0.5 L=0.35 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -210 0 0 {name=l81 lab=TN2}
C {lab_pin.sym} 1780 -180 0 0 {name=l82 lab=OUTN}
C {lab_pin.sym} 1820 -150 0 0 {name=l83 lab=OUTN}
C {lab_pin.sym} 1820 -180 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1950 -180 0 0 {name=MLBN2 W=0.5 L=0.35 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1970 -210 0 0 {name=l85 lab=TN2}
C {lab_pin.sym} 1930 -180 0 0 {name=l86 lab=VBP2}
C {lab_pin.sym} 1970 -150 0 0 {name=l87 lab=OUTN}
C {lab_pin.sym} 1970 -180 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2250 -180 0 0 {name=MLBP2 W=0.5 L=0.35 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2270 -210 0 0 {name=l89 lab=TP2}
C {lab_pin.sym} 2230 -180 0 0 {name=l90 lab=VBP2}
C {lab_pin.sym} 2270 -150 0 0 {name=l91 lab=OUTP}
C {lab_pin.sym} 2270 -180 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -180 0 0 {name=MLDP2 W=0.5 L=0.35 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -210 0 0 {name=l93 lab=TP2}
C {lab_pin.sym} 2380 -180 0 0 {name=l94 lab=OUTP}
C {lab_pin.sym} 2420 -150 0 0 {name=l95 lab=OUTP}
C {lab_pin.sym} 2420 -180 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1950 0 0 0 {name=M1S2 W=0.7 L=0.3 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1970 -30 0 0 {name=l97 lab=OUTN}
C {lab_pin.sym} 1930 0 0 0 {name=l98 lab=INP}
C {lab_pin.sym} 1970 30 0 0 {name=l99 lab=CS2}
C {lab_pin.sym} 1970 0 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2250 0 0 0 {name=M2S2 W=0.7 L=0.3 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 -30 0 0 {name=l101 lab=OUTP}
C {lab_pin.sym} 2230 0 0 0 {name=l102 lab=INN}
C {lab_pin.sym} 2270 30 0 0 {name=l103 lab=CS2}
C {lab_pin.sym} 2270 0 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 150 0 0 {name=MT2 W=6 L=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 120 0 0 {name=l105 lab=CS2}
C {lab_pin.sym} 2080 150 0 0 {name=l106 lab=VBN}
C {lab_pin.sym} 2120 180 0 0 {name=l107 lab=SS2}
C {lab_pin.sym} 2120 150 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 330 0 0 {name=MS1 W=6 L=0.15 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 300 0 0 {name=l109 lab=SS1}
C {lab_pin.sym} 1180 330 0 0 {name=l110 lab=ONA}
C {lab_pin.sym} 1220 360 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1220 330 0 0 {name=l112 lab=VSS}
T {MS1: W/L 6/0.15 x3: leg switch, one finger for each tail finger. The slice is switched at its tails' sources, because a switch in series with the tail gates put its channel noise on them (most of a stage's noise at ss). W 6 keeps the drop near 4 mV at ss and the slice's current within 5 % of the base slice's. An off slice's tail sources float up until the channel is off, so its tails add under a third of their on gate capacitance to VBN.} 1240 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1650 330 0 0 {name=MGN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1670 300 0 0 {name=l117 lab=VBP}
C {lab_pin.sym} 1630 330 0 0 {name=l118 lab=ONA}
C {lab_pin.sym} 1670 360 0 0 {name=l119 lab=VBP1}
C {lab_pin.sym} 1670 330 0 0 {name=l120 lab=VSS}
T {MGN1: W/L 1/0.15 x1: transmission gate: passes VBP (0.5 to 1.2 V) to the slice's VBP loads when the bit is high; no current flows} 1690 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1650 210 0 0 {name=MGP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1670 180 0 0 {name=l121 lab=VBP1}
C {lab_pin.sym} 1630 210 0 0 {name=l122 lab=OFFA}
C {lab_pin.sym} 1670 240 0 0 {name=l123 lab=VBP}
C {lab_pin.sym} 1670 210 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1650 90 0 0 {name=MGU1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1670 60 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 1630 90 0 0 {name=l126 lab=ONA}
C {lab_pin.sym} 1670 120 0 0 {name=l127 lab=VBP1}
C {lab_pin.sym} 1670 90 0 0 {name=l128 lab=VDD}
T {MGU1: W/L 0.42/0.15 x1: turns the slice's VBP loads off when the bit is low; with the header off the slice's load nodes then sit still and load the outputs only with junction and overlap capacitance} 1690 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 330 0 0 {name=MS2 W=6 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 300 0 0 {name=l137 lab=SS2}
C {lab_pin.sym} 2080 330 0 0 {name=l138 lab=B1}
C {lab_pin.sym} 2120 360 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 2120 330 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2550 330 0 0 {name=MGN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2570 300 0 0 {name=l145 lab=VBP}
C {lab_pin.sym} 2530 330 0 0 {name=l146 lab=B1}
C {lab_pin.sym} 2570 360 0 0 {name=l147 lab=VBP2}
C {lab_pin.sym} 2570 330 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2550 210 0 0 {name=MGP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2570 180 0 0 {name=l149 lab=VBP2}
C {lab_pin.sym} 2530 210 0 0 {name=l150 lab=B1B}
C {lab_pin.sym} 2570 240 0 0 {name=l151 lab=VBP}
C {lab_pin.sym} 2570 210 0 0 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2550 90 0 0 {name=MGU2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2570 60 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 2530 90 0 0 {name=l154 lab=B1}
C {lab_pin.sym} 2570 120 0 0 {name=l155 lab=VBP2}
C {lab_pin.sym} 2570 90 0 0 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 330 0 0 {name=MIP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MIP2: W/L 0.84/0.15 x1: bit inverter: static logic, minimum devices; its nfet's source is VHG, so an on slice's header gate sits on VHG} 2440 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 300 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 2380 330 0 0 {name=l158 lab=B1}
C {lab_pin.sym} 2420 360 0 0 {name=l159 lab=B1B}
C {lab_pin.sym} 2420 330 0 0 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 450 0 0 {name=MIN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 420 0 0 {name=l161 lab=B1B}
C {lab_pin.sym} 2380 450 0 0 {name=l162 lab=B1}
C {lab_pin.sym} 2420 480 0 0 {name=l163 lab=VHG}
C {lab_pin.sym} 2420 450 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2900 330 0 0 {name=MHG W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MHG: W/L 0.42/8 x1: about 50 kOhm from VHG to VSS. The headers stay on at DC, and above a few MHz VHG follows VDD's ripple through the headers' gate capacitance, so their VSG stays put.} 2940 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 2920 300 0 0 {name=l1005 lab=VHG}
C {lab_pin.sym} 2880 330 0 0 {name=l1006 lab=VDD}
C {lab_pin.sym} 2920 360 0 0 {name=l1007 lab=VSS}
C {lab_pin.sym} 2920 330 0 0 {name=l1008 lab=VSS}
T {slice 3: on in band 3 only} 3300 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3375 -300 0 0 {name=MHN3 W=4 L=0.15 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3395 -330 0 0 {name=l3001 lab=VDD}
C {lab_pin.sym} 3355 -300 0 0 {name=l3002 lab=OFFC}
C {lab_pin.sym} 3395 -270 0 0 {name=l3003 lab=TN3}
C {lab_pin.sym} 3395 -300 0 0 {name=l3004 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3825 -300 0 0 {name=MHP3 W=4 L=0.15 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3845 -330 0 0 {name=l3005 lab=VDD}
C {lab_pin.sym} 3805 -300 0 0 {name=l3006 lab=OFFC}
C {lab_pin.sym} 3845 -270 0 0 {name=l3007 lab=TP3}
C {lab_pin.sym} 3845 -300 0 0 {name=l3008 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -180 0 0 {name=MLDN3 W=0.5 L=0.35 nf=1 mult=6 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3320 -210 0 0 {name=l3009 lab=TN3}
C {lab_pin.sym} 3280 -180 0 0 {name=l3010 lab=OUTN}
C {lab_pin.sym} 3320 -150 0 0 {name=l3011 lab=OUTN}
C {lab_pin.sym} 3320 -180 0 0 {name=l3012 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3450 -180 0 0 {name=MLBN3 W=0.5 L=0.35 nf=1 mult=6 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3470 -210 0 0 {name=l3013 lab=TN3}
C {lab_pin.sym} 3430 -180 0 0 {name=l3014 lab=VBP3}
C {lab_pin.sym} 3470 -150 0 0 {name=l3015 lab=OUTN}
C {lab_pin.sym} 3470 -180 0 0 {name=l3016 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3750 -180 0 0 {name=MLBP3 W=0.5 L=0.35 nf=1 mult=6 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3770 -210 0 0 {name=l3017 lab=TP3}
C {lab_pin.sym} 3730 -180 0 0 {name=l3018 lab=VBP3}
C {lab_pin.sym} 3770 -150 0 0 {name=l3019 lab=OUTP}
C {lab_pin.sym} 3770 -180 0 0 {name=l3020 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 -180 0 0 {name=MLDP3 W=0.5 L=0.35 nf=1 mult=6 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3920 -210 0 0 {name=l3021 lab=TP3}
C {lab_pin.sym} 3880 -180 0 0 {name=l3022 lab=OUTP}
C {lab_pin.sym} 3920 -150 0 0 {name=l3023 lab=OUTP}
C {lab_pin.sym} 3920 -180 0 0 {name=l3024 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3450 0 0 0 {name=M1S3 W=0.7 L=0.3 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3470 -30 0 0 {name=l3025 lab=OUTN}
C {lab_pin.sym} 3430 0 0 0 {name=l3026 lab=INP}
C {lab_pin.sym} 3470 30 0 0 {name=l3027 lab=CS3}
C {lab_pin.sym} 3470 0 0 0 {name=l3028 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3750 0 0 0 {name=M2S3 W=0.7 L=0.3 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3770 -30 0 0 {name=l3029 lab=OUTP}
C {lab_pin.sym} 3730 0 0 0 {name=l3030 lab=INN}
C {lab_pin.sym} 3770 30 0 0 {name=l3031 lab=CS3}
C {lab_pin.sym} 3770 0 0 0 {name=l3032 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 150 0 0 {name=MT3 W=6 L=0.5 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 120 0 0 {name=l3033 lab=CS3}
C {lab_pin.sym} 3580 150 0 0 {name=l3034 lab=VBN}
C {lab_pin.sym} 3620 180 0 0 {name=l3035 lab=SS3}
C {lab_pin.sym} 3620 150 0 0 {name=l3036 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3300 330 0 0 {name=MS3 W=6 L=0.15 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 300 0 0 {name=l3037 lab=SS3}
C {lab_pin.sym} 3280 330 0 0 {name=l3038 lab=ONC}
C {lab_pin.sym} 3320 360 0 0 {name=l3039 lab=VSS}
C {lab_pin.sym} 3320 330 0 0 {name=l3040 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3750 330 0 0 {name=MGN3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3770 300 0 0 {name=l3045 lab=VBP}
C {lab_pin.sym} 3730 330 0 0 {name=l3046 lab=ONC}
C {lab_pin.sym} 3770 360 0 0 {name=l3047 lab=VBP3}
C {lab_pin.sym} 3770 330 0 0 {name=l3048 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3750 210 0 0 {name=MGP3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3770 180 0 0 {name=l3049 lab=VBP3}
C {lab_pin.sym} 3730 210 0 0 {name=l3050 lab=OFFC}
C {lab_pin.sym} 3770 240 0 0 {name=l3051 lab=VBP}
C {lab_pin.sym} 3770 210 0 0 {name=l3052 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3750 90 0 0 {name=MGU3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3770 60 0 0 {name=l3053 lab=VDD}
C {lab_pin.sym} 3730 90 0 0 {name=l3054 lab=ONC}
C {lab_pin.sym} 3770 120 0 0 {name=l3055 lab=VBP3}
C {lab_pin.sym} 3770 90 0 0 {name=l3056 lab=VDD}
T {slice decode: slice 1 is on in bands 1 to 3 (B0 or B1), slice 2 in bands 2 and 3 (B1), slice 3 in band 3 (B0 and B1). The off levels' nfets go to VHG, as the bit inverter's does} 4200 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -240 0 0 {name=MDA1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -270 0 0 {name=l3057 lab=VDD}
C {lab_pin.sym} 4180 -240 0 0 {name=l3058 lab=B0}
C {lab_pin.sym} 4220 -210 0 0 {name=l3059 lab=XNA}
C {lab_pin.sym} 4220 -240 0 0 {name=l3060 lab=VDD}
T {MDA1-MDA4: NOR of B0 and B1: OFFA, slice 1's off level; minimum devices, static} 4240 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -120 0 0 {name=MDA2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -150 0 0 {name=l3061 lab=XNA}
C {lab_pin.sym} 4180 -120 0 0 {name=l3062 lab=B1}
C {lab_pin.sym} 4220 -90 0 0 {name=l3063 lab=OFFA}
C {lab_pin.sym} 4220 -120 0 0 {name=l3064 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4200 0 0 0 {name=MDA3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 0 {name=l3065 lab=OFFA}
C {lab_pin.sym} 4180 0 0 0 {name=l3066 lab=B0}
C {lab_pin.sym} 4220 30 0 0 {name=l3067 lab=VHG}
C {lab_pin.sym} 4220 0 0 0 {name=l3068 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4500 0 0 0 {name=MDA4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 0 {name=l3069 lab=OFFA}
C {lab_pin.sym} 4480 0 0 0 {name=l3070 lab=B1}
C {lab_pin.sym} 4520 30 0 0 {name=l3071 lab=VHG}
C {lab_pin.sym} 4520 0 0 0 {name=l3072 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -240 0 0 {name=MDA5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 -270 0 0 {name=l3073 lab=VDD}
C {lab_pin.sym} 4480 -240 0 0 {name=l3074 lab=OFFA}
C {lab_pin.sym} 4520 -210 0 0 {name=l3075 lab=ONA}
C {lab_pin.sym} 4520 -240 0 0 {name=l3076 lab=VDD}
T {MDA5, MDA6: ONA = not OFFA} 4540 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -120 0 0 {name=MDA6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 -150 0 0 {name=l3077 lab=ONA}
C {lab_pin.sym} 4480 -120 0 0 {name=l3078 lab=OFFA}
C {lab_pin.sym} 4520 -90 0 0 {name=l3079 lab=VSS}
C {lab_pin.sym} 4520 -120 0 0 {name=l3080 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4200 150 0 0 {name=MDC1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 120 0 0 {name=l3081 lab=VDD}
C {lab_pin.sym} 4180 150 0 0 {name=l3082 lab=B0}
C {lab_pin.sym} 4220 180 0 0 {name=l3083 lab=OFFC}
C {lab_pin.sym} 4220 150 0 0 {name=l3084 lab=VDD}
T {MDC1-MDC4: NAND of B0 and B1: OFFC, slice 3's off level} 4240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 150 0 0 {name=MDC2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 120 0 0 {name=l3085 lab=VDD}
C {lab_pin.sym} 4480 150 0 0 {name=l3086 lab=B1}
C {lab_pin.sym} 4520 180 0 0 {name=l3087 lab=OFFC}
C {lab_pin.sym} 4520 150 0 0 {name=l3088 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4200 270 0 0 {name=MDC3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 240 0 0 {name=l3089 lab=OFFC}
C {lab_pin.sym} 4180 270 0 0 {name=l3090 lab=B0}
C {lab_pin.sym} 4220 300 0 0 {name=l3091 lab=XNC}
C {lab_pin.sym} 4220 270 0 0 {name=l3092 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4200 390 0 0 {name=MDC4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 360 0 0 {name=l3093 lab=XNC}
C {lab_pin.sym} 4180 390 0 0 {name=l3094 lab=B1}
C {lab_pin.sym} 4220 420 0 0 {name=l3095 lab=VHG}
C {lab_pin.sym} 4220 390 0 0 {name=l3096 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4500 270 0 0 {name=MDC5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 240 0 0 {name=l3097 lab=VDD}
C {lab_pin.sym} 4480 270 0 0 {name=l3098 lab=OFFC}
C {lab_pin.sym} 4520 300 0 0 {name=l3099 lab=ONC}
C {lab_pin.sym} 4520 270 0 0 {name=l3100 lab=VDD}
T {MDC5, MDC6: ONC = not OFFC} 4540 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 390 0 0 {name=MDC6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 360 0 0 {name=l3101 lab=ONC}
C {lab_pin.sym} 4480 390 0 0 {name=l3102 lab=OFFC}
C {lab_pin.sym} 4520 420 0 0 {name=l3103 lab=VSS}
C {lab_pin.sym} 4520 390 0 0 {name=l3104 lab=VSS}
