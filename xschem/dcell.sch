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
T {dcell: Maneatis symmetric-load delay cell in band slices (design review R4). One finger of each device is the bias cell's replica. Slice 0 (6 fingers) is always on, slice 1 (B0) adds 4 and slice 2 (B1) adds 8, so band = 2*B1 + B0 has 6, 10, 14 or 18 fingers. Each slice has its own tail, pair and loads, so current density and swing stay the replica's in every band. A base of 6 rather than 4 fingers keeps bands 0 and 1 overlapping at 1.89 V and 105 C (band-edge bench).} -400 -120 0 0 0.2 0.2 {}
T {slice 0: base slice, always on} 0 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 75 -300 0 0 {name=MHN0 W=4 L=0.15 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 95 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 55 -300 0 0 {name=l2 lab=VHG}
C {lab_pin.sym} 95 -270 0 0 {name=l3 lab=TN0}
C {lab_pin.sym} 95 -300 0 0 {name=l4 lab=VDD}
T {MHN0: W/L 4/0.15 x6: load header switch, one a side (a shared one joined OUTP and OUTN through an off slice's VBP loads and stopped band 0): on (gate low) when the slice is on; Lmin, W 4 a finger; its replica finger in bias carries the same drop, so the low level stays at Vctrl. Its on-resistance is part of the load, so it must not follow VDD at 20 MHz: the gate sits on VHG (below), and at W 2 the ring read k = 0.32 in band 1 at tt, at W 4 0.25} 115 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 525 -300 0 0 {name=MHP0 W=4 L=0.15 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 545 -330 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 505 -300 0 0 {name=l6 lab=VHG}
C {lab_pin.sym} 545 -270 0 0 {name=l7 lab=TP0}
C {lab_pin.sym} 545 -300 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -180 0 0 {name=MLDN0 W=0.5 L=0.35 nf=1 mult=6 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -210 0 0 {name=l9 lab=TN0}
C {lab_pin.sym} -20 -180 0 0 {name=l10 lab=OUTN}
C {lab_pin.sym} 20 -150 0 0 {name=l11 lab=OUTN}
C {lab_pin.sym} 20 -180 0 0 {name=l12 lab=VDD}
T {MLDN0: W/L 0.5/0.35 x6: symmetric load, diode half: lvt because |Vtp| of pfet_01v8 at L 0.3-0.5 is near 1 V and leaves no swing at 1.71 V; L 0.35 = Lmin of lvt: at L 0.5 the load gates made the ring 3.2 mW at 800 MHz (budget 2.4), so speed does not allow the longer L; W 0.5 sets the unit current (about 110 uA at 800 MHz, tt)} 40 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 -180 0 0 {name=MLBN0 W=0.5 L=0.35 nf=1 mult=6 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 -210 0 0 {name=l13 lab=TN0}
C {lab_pin.sym} 130 -180 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 170 -150 0 0 {name=l15 lab=OUTN}
C {lab_pin.sym} 170 -180 0 0 {name=l16 lab=VDD}
T {MLBN0: W/L 0.5/0.35 x6: symmetric load, VBP half: equal to the diode half, so the load is symmetric about VBP = Vctrl} 190 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -180 0 0 {name=MLBP0 W=0.5 L=0.35 nf=1 mult=6 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 -210 0 0 {name=l17 lab=TP0}
C {lab_pin.sym} 430 -180 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 470 -150 0 0 {name=l19 lab=OUTP}
C {lab_pin.sym} 470 -180 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -180 0 0 {name=MLDP0 W=0.5 L=0.35 nf=1 mult=6 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -210 0 0 {name=l21 lab=TP0}
C {lab_pin.sym} 580 -180 0 0 {name=l22 lab=OUTP}
C {lab_pin.sym} 620 -150 0 0 {name=l23 lab=OUTP}
C {lab_pin.sym} 620 -180 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 150 0 0 0 {name=M1S0 W=0.7 L=0.3 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 -30 0 0 {name=l25 lab=OUTN}
C {lab_pin.sym} 130 0 0 0 {name=l26 lab=INP}
C {lab_pin.sym} 170 30 0 0 {name=l27 lab=CS0}
C {lab_pin.sym} 170 0 0 0 {name=l28 lab=VSS}
T {M1S0: W/L 0.7/0.3 x6: input pair: L 0.3 = 2 x Lmin (flicker); W 0.7: its gate is part of the previous stage's load (pair W 1 with header W 4 took 2.89 mW at 800 MHz, tt; W 0.7 with header W 2 take 2.52 mW), and it still switches the full tail current with the swing VDD - Vctrl and leaves the tail saturated at the fast end (ring bench tail_margin)} 190 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=M2S0 W=0.7 L=0.3 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -30 0 0 {name=l29 lab=OUTP}
C {lab_pin.sym} 430 0 0 0 {name=l30 lab=INN}
C {lab_pin.sym} 470 30 0 0 {name=l31 lab=CS0}
C {lab_pin.sym} 470 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MT0 W=6 L=0.5 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=l33 lab=CS0}
C {lab_pin.sym} 280 150 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} 320 180 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 320 150 0 0 {name=l36 lab=VSS}
T {MT0: W/L 6/0.5 x6: tail: L 0.5 for output resistance (supply rejection); W 6 a finger gives a VDSAT near 0.18 V, so it stays saturated at the fast end of the window at 1.71 V (ring bench tail_margin)} 340 140 0 0 0.2 0.2 {}
T {slice 1: B0 slice} 900 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 975 -300 0 0 {name=MHN1 W=4 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 995 -330 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 955 -300 0 0 {name=l38 lab=B0B}
C {lab_pin.sym} 995 -270 0 0 {name=l39 lab=TN1}
C {lab_pin.sym} 995 -300 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1425 -300 0 0 {name=MHP1 W=4 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1445 -330 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1405 -300 0 0 {name=l42 lab=B0B}
C {lab_pin.sym} 1445 -270 0 0 {name=l43 lab=TP1}
C {lab_pin.sym} 1445 -300 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -180 0 0 {name=MLDN1 W=0.5 L=0.35 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -210 0 0 {name=l45 lab=TN1}
C {lab_pin.sym} 880 -180 0 0 {name=l46 lab=OUTN}
C {lab_pin.sym} 920 -150 0 0 {name=l47 lab=OUTN}
C {lab_pin.sym} 920 -180 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 -180 0 0 {name=MLBN1 W=0.5 L=0.35 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1070 -210 0 0 {name=l49 lab=TN1}
C {lab_pin.sym} 1030 -180 0 0 {name=l50 lab=VBP1}
C {lab_pin.sym} 1070 -150 0 0 {name=l51 lab=OUTN}
C {lab_pin.sym} 1070 -180 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 -180 0 0 {name=MLBP1 W=0.5 L=0.35 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 -210 0 0 {name=l53 lab=TP1}
C {lab_pin.sym} 1330 -180 0 0 {name=l54 lab=VBP1}
C {lab_pin.sym} 1370 -150 0 0 {name=l55 lab=OUTP}
C {lab_pin.sym} 1370 -180 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -180 0 0 {name=MLDP1 W=0.5 L=0.35 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -210 0 0 {name=l57 lab=TP1}
C {lab_pin.sym} 1480 -180 0 0 {name=l58 lab=OUTP}
C {lab_pin.sym} 1520 -150 0 0 {name=l59 lab=OUTP}
C {lab_pin.sym} 1520 -180 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1050 0 0 0 {name=M1S1 W=0.7 L=0.3 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 -30 0 0 {name=l61 lab=OUTN}
C {lab_pin.sym} 1030 0 0 0 {name=l62 lab=INP}
C {lab_pin.sym} 1070 30 0 0 {name=l63 lab=CS1}
C {lab_pin.sym} 1070 0 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1350 0 0 0 {name=M2S1 W=0.7 L=0.3 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -30 0 0 {name=l65 lab=OUTP}
C {lab_pin.sym} 1330 0 0 0 {name=l66 lab=INN}
C {lab_pin.sym} 1370 30 0 0 {name=l67 lab=CS1}
C {lab_pin.sym} 1370 0 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MT1 W=6 L=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 120 0 0 {name=l69 lab=CS1}
C {lab_pin.sym} 1180 150 0 0 {name=l70 lab=VBN1}
C {lab_pin.sym} 1220 180 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1220 150 0 0 {name=l72 lab=VSS}
T {slice 2: B1 slice (two units)} 1800 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1875 -300 0 0 {name=MHN2 W=4 L=0.15 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1895 -330 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1855 -300 0 0 {name=l74 lab=B1B}
C {lab_pin.sym} 1895 -270 0 0 {name=l75 lab=TN2}
C {lab_pin.sym} 1895 -300 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2325 -300 0 0 {name=MHP2 W=4 L=0.15 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2345 -330 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 2305 -300 0 0 {name=l78 lab=B1B}
C {lab_pin.sym} 2345 -270 0 0 {name=l79 lab=TP2}
C {lab_pin.sym} 2345 -300 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -180 0 0 {name=MLDN2 W=0.5 L=0.35 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -210 0 0 {name=l81 lab=TN2}
C {lab_pin.sym} 1780 -180 0 0 {name=l82 lab=OUTN}
C {lab_pin.sym} 1820 -150 0 0 {name=l83 lab=OUTN}
C {lab_pin.sym} 1820 -180 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1950 -180 0 0 {name=MLBN2 W=0.5 L=0.35 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1970 -210 0 0 {name=l85 lab=TN2}
C {lab_pin.sym} 1930 -180 0 0 {name=l86 lab=VBP2}
C {lab_pin.sym} 1970 -150 0 0 {name=l87 lab=OUTN}
C {lab_pin.sym} 1970 -180 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2250 -180 0 0 {name=MLBP2 W=0.5 L=0.35 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2270 -210 0 0 {name=l89 lab=TP2}
C {lab_pin.sym} 2230 -180 0 0 {name=l90 lab=VBP2}
C {lab_pin.sym} 2270 -150 0 0 {name=l91 lab=OUTP}
C {lab_pin.sym} 2270 -180 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -180 0 0 {name=MLDP2 W=0.5 L=0.35 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -210 0 0 {name=l93 lab=TP2}
C {lab_pin.sym} 2380 -180 0 0 {name=l94 lab=OUTP}
C {lab_pin.sym} 2420 -150 0 0 {name=l95 lab=OUTP}
C {lab_pin.sym} 2420 -180 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1950 0 0 0 {name=M1S2 W=0.7 L=0.3 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1970 -30 0 0 {name=l97 lab=OUTN}
C {lab_pin.sym} 1930 0 0 0 {name=l98 lab=INP}
C {lab_pin.sym} 1970 30 0 0 {name=l99 lab=CS2}
C {lab_pin.sym} 1970 0 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2250 0 0 0 {name=M2S2 W=0.7 L=0.3 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 -30 0 0 {name=l101 lab=OUTP}
C {lab_pin.sym} 2230 0 0 0 {name=l102 lab=INN}
C {lab_pin.sym} 2270 30 0 0 {name=l103 lab=CS2}
C {lab_pin.sym} 2270 0 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 150 0 0 {name=MT2 W=6 L=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 120 0 0 {name=l105 lab=CS2}
C {lab_pin.sym} 2080 150 0 0 {name=l106 lab=VBN2}
C {lab_pin.sym} 2120 180 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 2120 150 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 330 0 0 {name=MPS1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 300 0 0 {name=l109 lab=VBN}
C {lab_pin.sym} 1180 330 0 0 {name=l110 lab=B0}
C {lab_pin.sym} 1220 360 0 0 {name=l111 lab=VBN1}
C {lab_pin.sym} 1220 330 0 0 {name=l112 lab=VSS}
T {MPS1: W/L 0.42/0.15 x1: passes VBN to the slice's tail gates when the bit is high: no current flows, so a minimum device} 1240 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 450 0 0 {name=MPD1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 420 0 0 {name=l113 lab=VBN1}
C {lab_pin.sym} 1180 450 0 0 {name=l114 lab=B0B}
C {lab_pin.sym} 1220 480 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1220 450 0 0 {name=l116 lab=VSS}
T {MPD1: W/L 0.42/0.15 x1: holds the slice's tail gates at VSS when the bit is low} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1650 330 0 0 {name=MGN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1670 300 0 0 {name=l117 lab=VBP}
C {lab_pin.sym} 1630 330 0 0 {name=l118 lab=B0}
C {lab_pin.sym} 1670 360 0 0 {name=l119 lab=VBP1}
C {lab_pin.sym} 1670 330 0 0 {name=l120 lab=VSS}
T {MGN1: W/L 1/0.15 x1: transmission gate: passes VBP (0.5 to 1.2 V) to the slice's VBP loads when the bit is high; no current flows} 1690 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1650 210 0 0 {name=MGP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1670 180 0 0 {name=l121 lab=VBP1}
C {lab_pin.sym} 1630 210 0 0 {name=l122 lab=B0B}
C {lab_pin.sym} 1670 240 0 0 {name=l123 lab=VBP}
C {lab_pin.sym} 1670 210 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1650 90 0 0 {name=MGU1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1670 60 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 1630 90 0 0 {name=l126 lab=B0}
C {lab_pin.sym} 1670 120 0 0 {name=l127 lab=VBP1}
C {lab_pin.sym} 1670 90 0 0 {name=l128 lab=VDD}
T {MGU1: W/L 0.42/0.15 x1: turns the slice's VBP loads off when the bit is low; with the header off the slice's load nodes then sit still and load the outputs only with junction and overlap capacitance} 1690 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 330 0 0 {name=MIP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 300 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 1480 330 0 0 {name=l130 lab=B0}
C {lab_pin.sym} 1520 360 0 0 {name=l131 lab=B0B}
C {lab_pin.sym} 1520 330 0 0 {name=l132 lab=VDD}
T {MIP1: W/L 0.84/0.15 x1: bit inverter: static logic, minimum devices; its nfet's source is VHG, so an on slice's header gate sits on VHG} 1540 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 450 0 0 {name=MIN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 420 0 0 {name=l133 lab=B0B}
C {lab_pin.sym} 1480 450 0 0 {name=l134 lab=B0}
C {lab_pin.sym} 1520 480 0 0 {name=l135 lab=VHG}
C {lab_pin.sym} 1520 450 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 330 0 0 {name=MPS2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 300 0 0 {name=l137 lab=VBN}
C {lab_pin.sym} 2080 330 0 0 {name=l138 lab=B1}
C {lab_pin.sym} 2120 360 0 0 {name=l139 lab=VBN2}
C {lab_pin.sym} 2120 330 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 450 0 0 {name=MPD2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 420 0 0 {name=l141 lab=VBN2}
C {lab_pin.sym} 2080 450 0 0 {name=l142 lab=B1B}
C {lab_pin.sym} 2120 480 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 2120 450 0 0 {name=l144 lab=VSS}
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
T {MHG: W/L 0.42/8 x1: holds VHG, the on headers' gate, at VSS for DC. It is a resistor of some 50 kOhm, so above a few MHz the headers' gate capacitance to their channel carries VDD's ripple onto VHG, and the headers' VSG stays put (with the gate on VSS, k at 20 MHz read 0.25 in band 1 and band 3 at tt, with VHG 0.21)} 2940 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 2920 300 0 0 {name=l1005 lab=VHG}
C {lab_pin.sym} 2880 330 0 0 {name=l1006 lab=VDD}
C {lab_pin.sym} 2920 360 0 0 {name=l1007 lab=VSS}
C {lab_pin.sym} 2920 330 0 0 {name=l1008 lab=VSS}
