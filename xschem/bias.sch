v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=VCTRL}
C {ipin.sym} -400 40 0 0 {name=p2 lab=PSEL}
C {opin.sym} -400 80 0 0 {name=p3 lab=VBN}
C {opin.sym} -400 120 0 0 {name=p4 lab=VBP}
C {opin.sym} -400 160 0 0 {name=p5 lab=VPRE}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
T {bias: replica self-bias of the ring (Maneatis). The amplifier sets VBN so that the replica half-cell's output REP equals VCTRL; a second replica with both loads diode-connected drives VBP, and a second amplifier sets its tail so that VBP equals VCTRL. The filter node sees only the two amplifiers' input gates. VPRE comes from a third, separate load replica fed by a resistor reference current, never from a loop that sees VCTRL; PSEL picks its upper (1) or lower (0) level.} -400 -140 0 0 0.2 0.2 {}
T {replica half-cell: 16 fingers of each dcell device, the pair device held on. Its noise moves every ring tail together through VBN, so it is sized up at the ring's own current density (same VBN): one finger gave 88 % of VBN's noise} 0 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 150 -360 0 0 {name=MRH W=4 L=0.15 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 -390 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 130 -360 0 0 {name=l2 lab=VHR}
C {lab_pin.sym} 170 -330 0 0 {name=l3 lab=RT}
C {lab_pin.sym} 170 -360 0 0 {name=l4 lab=VDD}
T {MRH: W/L 4/0.15 x16: dcell header fingers, always on; its gate on VHR as the ring's headers on VHG} 190 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -240 0 0 {name=MRD W=0.5 L=0.35 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l5 lab=RT}
C {lab_pin.sym} -20 -240 0 0 {name=l6 lab=REP}
C {lab_pin.sym} 20 -210 0 0 {name=l7 lab=REP}
C {lab_pin.sym} 20 -240 0 0 {name=l8 lab=VDD}
T {MRD: W/L 0.5/0.35 x16: dcell load fingers, diode half} 40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -240 0 0 {name=MRB W=0.5 L=0.35 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -270 0 0 {name=l9 lab=RT}
C {lab_pin.sym} 280 -240 0 0 {name=l10 lab=VCTRL}
C {lab_pin.sym} 320 -210 0 0 {name=l11 lab=REP}
C {lab_pin.sym} 320 -240 0 0 {name=l12 lab=VDD}
T {MRB: W/L 0.5/0.35 x16: dcell load fingers, VBP half, its gate on VCTRL (Maneatis): with it on VBP the buffer's path fed back positively and halved the loop gain (settling 20 ns, not 6)} 340 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 -100 0 0 {name=MRP W=0.7 L=0.3 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 -130 0 0 {name=l13 lab=REP}
C {lab_pin.sym} 130 -100 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 170 -70 0 0 {name=l15 lab=RCS}
C {lab_pin.sym} 170 -100 0 0 {name=l16 lab=VSS}
T {MRP: W/L 0.7/0.3 x16: dcell pair fingers, gate high: the cell's low side} 190 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 40 0 0 {name=MRT W=6 L=0.5 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 10 0 0 {name=l17 lab=RCS}
C {lab_pin.sym} 130 40 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 170 70 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 170 40 0 0 {name=l20 lab=VSS}
T {MRT: W/L 6/0.5 x16: dcell tail fingers} 190 30 0 0 0.2 0.2 {}
T {VBP buffer: the replica with both loads diode-connected; its tail is set by the VBP amplifier, not by VBN} 900 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -360 0 0 {name=MBH W=4 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 -390 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1030 -360 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1070 -330 0 0 {name=l23 lab=BT}
C {lab_pin.sym} 1070 -360 0 0 {name=l24 lab=VDD}
T {MBH: W/L 4/0.15 x2: two replica fingers: half the output resistance for the ring's VBP gate load (about 1 pF)} 1090 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -240 0 0 {name=MBD W=0.5 L=0.35 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -270 0 0 {name=l25 lab=BT}
C {lab_pin.sym} 880 -240 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 920 -210 0 0 {name=l27 lab=VBP}
C {lab_pin.sym} 920 -240 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -240 0 0 {name=MBB W=0.5 L=0.35 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 0 {name=l29 lab=BT}
C {lab_pin.sym} 1180 -240 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} 1220 -210 0 0 {name=l31 lab=VBP}
C {lab_pin.sym} 1220 -240 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -100 0 0 {name=MBP W=0.7 L=0.3 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 -130 0 0 {name=l33 lab=VBP}
C {lab_pin.sym} 1030 -100 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 1070 -70 0 0 {name=l35 lab=BCS}
C {lab_pin.sym} 1070 -100 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1050 40 0 0 {name=MBT W=6 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 10 0 0 {name=l37 lab=BCS}
C {lab_pin.sym} 1030 40 0 0 {name=l38 lab=VBT}
C {lab_pin.sym} 1070 70 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1070 40 0 0 {name=l40 lab=VSS}
T {amplifier: pfet_01v8_lvt input pair (the input common mode is VCTRL, 0.5 to 1.3 V over the corners), nfet mirror; output VBN} 1800 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1950 -360 0 0 {name=MAT W=2 L=1 nf=1 mult=24 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1970 -390 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1930 -360 0 0 {name=l42 lab=PBA}
C {lab_pin.sym} 1970 -330 0 0 {name=l43 lab=AT}
C {lab_pin.sym} 1970 -360 0 0 {name=l44 lab=VDD}
T {MAT: W/L 2/1 x24: amplifier tail, 3 x MPA's current (about 55 uA at tt, 46 uA at ss). More current made the replica loop unstable (about 200 uA: VBN oscillated near 70 MHz at ss, -40 C). At this current its gain at 20 MHz is 22, 13 and 17 dB at ss -40 C, ss and tt, as the first cut's at ss and above it elsewhere} 1990 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -240 0 0 {name=MA1 W=20 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -270 0 0 {name=l45 lab=AT}
C {lab_pin.sym} 1780 -240 0 0 {name=l46 lab=REP}
C {lab_pin.sym} 1820 -210 0 0 {name=l47 lab=AX}
C {lab_pin.sym} 1820 -240 0 0 {name=l48 lab=VDD}
T {MA1: W/L 20/1 x1: input pair: 20 um^2 of gate each (design review R10: offset sets the slave mismatch); a W 40 pair put a pole at REP that cost the loop its phase margin; lvt for a low VSG, so the tail keeps its VDS at the top of the window (VCTRL up to 1.14 V at ff)} 1840 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -240 0 0 {name=MA2 W=20 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -270 0 0 {name=l49 lab=AT}
C {lab_pin.sym} 2080 -240 0 0 {name=l50 lab=VCTRL}
C {lab_pin.sym} 2120 -210 0 0 {name=l51 lab=VBN}
C {lab_pin.sym} 2120 -240 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=MA3 W=3 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=l53 lab=AX}
C {lab_pin.sym} 1780 -100 0 0 {name=l54 lab=AX}
C {lab_pin.sym} 1820 -70 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1820 -100 0 0 {name=l56 lab=VSS}
T {MA3: W/L 3/1 x1: mirror: the whole loop signal passes it (REP drives MA1), so L 1 keeps its pole near 1 GHz} 1840 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -100 0 0 {name=MA4 W=3 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 0 {name=l57 lab=VBN}
C {lab_pin.sym} 2080 -100 0 0 {name=l58 lab=AX}
C {lab_pin.sym} 2120 -70 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 2120 -100 0 0 {name=l60 lab=VSS}
T {reference current: (VDD - VGS)/R1, about 10 uA; no zero-current state, so the amplifier always has its tail} 2700 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 -330 0 0 {name=R1 L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 -360 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 2700 -300 0 0 {name=l62 lab=NREF}
C {lab_pin.sym} 2680 -330 0 0 {name=l63 lab=VSS}
T {R1: L 110 (res_high_po_0p35): about 100 kOhm of res_high_po (325 Ohm/sq): about 14 uA at tt} 2740 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2850 -200 0 0 {name=MN0 W=2 L=2 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2870 -230 0 0 {name=l64 lab=NREF}
C {lab_pin.sym} 2830 -200 0 0 {name=l65 lab=NREF}
C {lab_pin.sym} 2870 -170 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 2870 -200 0 0 {name=l67 lab=VSS}
T {MN0: W/L 2/2 x3: reference diode, L 2 for matching to its mirrors} 2890 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2850 -60 0 0 {name=MN1 W=2 L=2 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2870 -90 0 0 {name=l68 lab=PB}
C {lab_pin.sym} 2830 -60 0 0 {name=l69 lab=NREF}
C {lab_pin.sym} 2870 -30 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 2870 -60 0 0 {name=l71 lab=VSS}
T {MN1: W/L 2/2 x3: feeds MPB with the reference current} 2890 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3150 -360 0 0 {name=MPB W=2 L=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3170 -390 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 3130 -360 0 0 {name=l73 lab=PB}
C {lab_pin.sym} 3170 -330 0 0 {name=l74 lab=PB}
C {lab_pin.sym} 3170 -360 0 0 {name=l75 lab=VDD}
T {MPB: W/L 2/1 x2: pfet diode of PB, the preset's lower level} 3190 -370 0 0 0.2 0.2 {}
T {band-search preset VPRE: a one-finger load replica (header and both loads diode-connected) carrying a fixed fraction of the reference current, and R2 below it; PSEL=1 gives the upper level PA, PSEL=0 the lower level PB = PA - I*R2} 3600 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3750 -360 0 0 {name=MPH W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3770 -390 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 3730 -360 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 3770 -330 0 0 {name=l78 lab=PT}
C {lab_pin.sym} 3770 -360 0 0 {name=l79 lab=VDD}
T {MPH: W/L 4/0.15 x1: dcell header finger, always on} 3790 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -240 0 0 {name=MPD W=0.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 -270 0 0 {name=l80 lab=PT}
C {lab_pin.sym} 3580 -240 0 0 {name=l81 lab=PA}
C {lab_pin.sym} 3620 -210 0 0 {name=l82 lab=PA}
C {lab_pin.sym} 3620 -240 0 0 {name=l83 lab=VDD}
T {MPD: W/L 0.5/0.35 x1: dcell load finger, diode} 3640 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 -240 0 0 {name=MPE W=0.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3920 -270 0 0 {name=l84 lab=PT}
C {lab_pin.sym} 3880 -240 0 0 {name=l85 lab=PA}
C {lab_pin.sym} 3920 -210 0 0 {name=l86 lab=PA}
C {lab_pin.sym} 3920 -240 0 0 {name=l87 lab=VDD}
T {MPE: W/L 0.5/0.35 x1: dcell load finger, diode (symmetric load at VBP = its drain)} 3940 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3750 -100 0 0 {name=R2 L=6.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3750 -130 0 0 {name=l88 lab=PA}
C {lab_pin.sym} 3750 -70 0 0 {name=l89 lab=PB}
C {lab_pin.sym} 3730 -100 0 0 {name=l90 lab=VSS}
T {R2: L 6.2 (res_high_po_0p35): sets the step between the two levels, I_pre x R2 (about 0.17 V): I_pre = (VDD - VGS)/R1 x 5/3, so the step goes as R2/R1 and the resistor corner cancels} 3790 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3750 40 0 0 {name=MN2 W=2 L=2 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3770 10 0 0 {name=l91 lab=PB}
C {lab_pin.sym} 3730 40 0 0 {name=l92 lab=NREF}
C {lab_pin.sym} 3770 70 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 3770 40 0 0 {name=l94 lab=VSS}
T {MN2: W/L 2/2 x5: preset current, 5/3 of the reference (about 24 uA): puts PA near 65 % of the control window (ring bench vpre_hi_pct)} 3790 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -200 0 0 {name=MS1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 -230 0 0 {name=l95 lab=VPRE}
C {lab_pin.sym} 4080 -200 0 0 {name=l96 lab=PSEL}
C {lab_pin.sym} 4120 -170 0 0 {name=l97 lab=PA}
C {lab_pin.sym} 4120 -200 0 0 {name=l98 lab=VSS}
T {MS1: W/L 1/0.15 x1: level switches: transmission gates, no DC current} 4140 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -320 0 0 {name=MS2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 -350 0 0 {name=l99 lab=PA}
C {lab_pin.sym} 4080 -320 0 0 {name=l100 lab=PSELB}
C {lab_pin.sym} 4120 -290 0 0 {name=l101 lab=VPRE}
C {lab_pin.sym} 4120 -320 0 0 {name=l102 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -200 0 0 {name=MS3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -230 0 0 {name=l103 lab=VPRE}
C {lab_pin.sym} 4380 -200 0 0 {name=l104 lab=PSELB}
C {lab_pin.sym} 4420 -170 0 0 {name=l105 lab=PB}
C {lab_pin.sym} 4420 -200 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -320 0 0 {name=MS4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -350 0 0 {name=l107 lab=PB}
C {lab_pin.sym} 4380 -320 0 0 {name=l108 lab=PSEL}
C {lab_pin.sym} 4420 -290 0 0 {name=l109 lab=VPRE}
C {lab_pin.sym} 4420 -320 0 0 {name=l110 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -40 0 0 {name=MI1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 -70 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 4080 -40 0 0 {name=l112 lab=PSEL}
C {lab_pin.sym} 4120 -10 0 0 {name=l113 lab=PSELB}
C {lab_pin.sym} 4120 -40 0 0 {name=l114 lab=VDD}
T {MI1: W/L 0.84/0.15 x1: PSEL inverter, minimum devices} 4140 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 80 0 0 {name=MI2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 50 0 0 {name=l115 lab=PSELB}
C {lab_pin.sym} 4080 80 0 0 {name=l116 lab=PSEL}
C {lab_pin.sym} 4120 110 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 4120 80 0 0 {name=l118 lab=VSS}
T {start-up: while VBN is below the nfet threshold (power-up, or VCTRL above the amplifier's input range) SX is high and MSU3 pulls VBN up; in operation MSU2 holds SX low and MSU3 is off} 4600 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -300 0 0 {name=MSU1 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 -330 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 4580 -300 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 4620 -270 0 0 {name=l121 lab=SX}
C {lab_pin.sym} 4620 -300 0 0 {name=l122 lab=VDD}
T {MSU1: W/L 0.42/4 x1: weak pull-up: a few uA at most} 4640 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 -160 0 0 {name=MSU2 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 -190 0 0 {name=l123 lab=SX}
C {lab_pin.sym} 4580 -160 0 0 {name=l124 lab=VBN}
C {lab_pin.sym} 4620 -130 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 4620 -160 0 0 {name=l126 lab=VSS}
T {MSU2: W/L 1/0.5 x1: senses VBN: on above about 0.45 V} 4640 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 -300 0 0 {name=MSU3 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4920 -330 0 0 {name=l127 lab=VBN}
C {lab_pin.sym} 4880 -300 0 0 {name=l128 lab=SX}
C {lab_pin.sym} 4920 -270 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 4920 -300 0 0 {name=l130 lab=VSS}
T {MSU3: W/L 0.42/1 x1: start-up pull-up of VBN} 4940 -310 0 0 0.2 0.2 {}
T {VBP amplifier: holds VBP at VCTRL by setting the buffer's tail VBT, so VDD - VBP follows VDD - VCTRL at 20 MHz} 5200 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5350 -360 0 0 {name=MA9 W=2 L=1 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
T {MA9: W/L 2/1 x6: tail on PBA, 3/4 of MPA's current (about 14 uA at tt). On PB it carried 5.7 uA at tt and 2.1 uA at ff, since MPB takes only what the preset leaves of MN1 and MN2, and the drawn block's VDD - VBP ripple rose threefold at tt} 5390 -370 0 0 0.2 0.2 {}
C {lab_pin.sym} 5370 -390 0 0 {name=l1001 lab=VDD}
C {lab_pin.sym} 5330 -360 0 0 {name=l1002 lab=PBA}
C {lab_pin.sym} 5370 -330 0 0 {name=l1003 lab=BT2}
C {lab_pin.sym} 5370 -360 0 0 {name=l1004 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5200 -240 0 0 {name=MA5 W=8 L=0.5 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
T {MA5: W/L 8/0.5 x4: lvt input pair, VBP and VCTRL; short L, since this loop must be fast at 20 MHz; wide for gm, since with W 4 x1 the mirror MA7/MA8 gave 83 % of VBP's noise at 10 MHz (ss)} 5240 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 5220 -270 0 0 {name=l1005 lab=BT2}
C {lab_pin.sym} 5180 -240 0 0 {name=l1006 lab=VBP}
C {lab_pin.sym} 5220 -210 0 0 {name=l1007 lab=BX}
C {lab_pin.sym} 5220 -240 0 0 {name=l1008 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5500 -240 0 0 {name=MA6 W=8 L=0.5 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5520 -270 0 0 {name=l1009 lab=BT2}
C {lab_pin.sym} 5480 -240 0 0 {name=l1010 lab=VCTRL}
C {lab_pin.sym} 5520 -210 0 0 {name=l1011 lab=VBT}
C {lab_pin.sym} 5520 -240 0 0 {name=l1012 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5200 -100 0 0 {name=MA7 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MA7: W/L 2/0.5 x1: mirror} 5240 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 5220 -130 0 0 {name=l1013 lab=BX}
C {lab_pin.sym} 5180 -100 0 0 {name=l1014 lab=BX}
C {lab_pin.sym} 5220 -70 0 0 {name=l1015 lab=VSS}
C {lab_pin.sym} 5220 -100 0 0 {name=l1016 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5500 -100 0 0 {name=MA8 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5520 -130 0 0 {name=l1017 lab=VBT}
C {lab_pin.sym} 5480 -100 0 0 {name=l1018 lab=BX}
C {lab_pin.sym} 5520 -70 0 0 {name=l1019 lab=VSS}
C {lab_pin.sym} 5520 -100 0 0 {name=l1020 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5800 -100 0 0 {name=CPB model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
T {CPB: 2 pF MIM to VDD: holds PB at VDD - VSG under ripple, so the amplifier tails do not follow VDD} 5840 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 5800 -130 0 0 {name=l1023 lab=PB}
C {lab_pin.sym} 5800 -70 0 0 {name=l1024 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5800 100 0 0 {name=CNR model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
T {CNR: 2 pF MIM to VSS: holds the reference mirror's gate NREF for the same reason} 5840 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 5800 70 0 0 {name=l1025 lab=NREF}
C {lab_pin.sym} 5800 130 0 0 {name=l1026 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6100 -300 0 0 {name=MHR W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MHR: W/L 0.42/8 x1: holds VHR (the replica header's gate) at VSS; the header's gate capacitance to its channel then carries VDD's 20 MHz ripple onto VHR, as VHG does in dcell} 6140 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 6120 -330 0 0 {name=l1013 lab=VHR}
C {lab_pin.sym} 6080 -300 0 0 {name=l1014 lab=VDD}
C {lab_pin.sym} 6120 -270 0 0 {name=l1015 lab=VSS}
C {lab_pin.sym} 6120 -300 0 0 {name=l1016 lab=VSS}
T {amplifier tail bias: its own diode and mirror, for MAT and MA9. PB, which MPB and MN1 bias, is also the preset's lower level (R2, MN2), whose current came through MPB's diode: MPB carried 2 uA, not 10, and MAT 23 uA, not 12 x the reference} 6400 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6400 -60 0 0 {name=MN3 W=2 L=2 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 -90 0 0 {name=l2001 lab=PBA}
C {lab_pin.sym} 6380 -60 0 0 {name=l2002 lab=NREF}
C {lab_pin.sym} 6420 -30 0 0 {name=l2003 lab=VSS}
C {lab_pin.sym} 6420 -60 0 0 {name=l2004 lab=VSS}
T {MN3: W/L 2/2 x6: twice the reference current into MPA} 6440 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6400 -300 0 0 {name=MPA W=2 L=1 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 -330 0 0 {name=l2005 lab=VDD}
C {lab_pin.sym} 6380 -300 0 0 {name=l2006 lab=PBA}
C {lab_pin.sym} 6420 -270 0 0 {name=l2007 lab=PBA}
C {lab_pin.sym} 6420 -300 0 0 {name=l2008 lab=VDD}
T {MPA: W/L 2/1 x8: pfet bias diode for MAT} 6440 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6700 -100 0 0 {name=CPA model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 6700 -130 0 0 {name=l2009 lab=PBA}
C {lab_pin.sym} 6700 -70 0 0 {name=l2010 lab=VDD}
T {CPA: 2 pF MIM to VDD: holds PBA at VDD - VSG under ripple, as CPB does PB} 6740 -110 0 0 0.2 0.2 {}
T {VBP bypass: CVB holds VDD - VBP at 20 MHz against the wire's capacitance to VSS; RZ puts a zero in the VBP loop} 7400 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7400 -100 0 0 {name=CVB model=cap_mim_m3_1 W=31.5 L=31.5 MF=5 spiceprefix=X}
C {lab_pin.sym} 7400 -130 0 0 {name=l1027 lab=VBZ}
C {lab_pin.sym} 7400 -70 0 0 {name=l1028 lab=VDD}
T {CVB: 10 pF MIM to VDD: its reactance at 20 MHz must be well below VBP's own source impedance (a few kOhm), so a few hundred fF of drawn wire to VSS can no longer pull VBP off VDD} 7440 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 7400 -300 0 0 {name=RZ L=0.52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 7400 -330 0 0 {name=l1029 lab=VBZ}
C {lab_pin.sym} 7400 -270 0 0 {name=l1030 lab=VBP}
C {lab_pin.sym} 7380 -300 0 0 {name=l1031 lab=VSS}
T {RZ: L 0.52 (res_high_po_0p69, about 771 Ohm at tt against 761 at L 0.5; Magic reads a shorter body as under the 0.35 um width rule): CVB alone made VBP the loop's dominant pole with the amplifier's output pole close behind, and the loop rang at 12 deg of margin; the zero at 1/(2 pi RZ CVB), near 20 MHz, brings it to about 50 to 78 deg over the corners and the control window} 7440 -310 0 0 0.2 0.2 {}
