v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {d2s: differential ring swing (VDD down to about Vctrl) to rail-to-rail CMOS; self-biased, no bias port} -400 -400 0 0 0.3 0.3 {}
T {INPUT DEVICES (for the ring's dummy loads): each input, INP and INN, drives two nfet_01v8 gates of W=1 L=0.15 nf=1 (one in amp A, one in amp B); the two devices' sources sit on a tail node near Vin - 0.7 V and their drains near 0.8-1.8 V} -400 -360 0 0 0.2 0.2 {}
T {Measured on a sine input of 0.5 and 0.8 V swing below VDD at 800 MHz, 15 fF load: duty 49.7-50.4 %, delay 204-338 ps, delay supply sensitivity -128 to -228 ps/V (ss worst; by the ripple's slope about 1.3 ps of CK period jitter under 36 mV pk-pk at 20 MHz), 0.30-0.49 mW (tt 0.36-0.39)} -400 -300 0 0 0.2 0.2 {}
T {Two mirror-load comparators of opposite polarity (YA follows INP, YB follows INN), inverters with a cross-coupled pair that forces ZA and ZB to switch together (duty 50 %), output inverter and its matched twin} -400 -330 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -240 0 0 {name=p3 lab=OUT}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VB}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {W=0.35 L=50 (about 46 kOhm): sets the bias from (VDD - Vgs)/R, about 24 uA at tt; a resistor, not a pfet-nfet diode stack: the stack's current followed VDD so steeply that the delay's supply sensitivity was -290 to -620 ps/V} 70 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M0 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l4 lab=VB}
C {lab_pin.sym} 400 0 0 0 {name=l5 lab=VB}
C {lab_pin.sym} 440 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 440 0 0 0 {name=l7 lab=VSS}
T {W/L=1/1 diode: the mirror reference for the tails; L=1 for output resistance and matching} 490 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M1A W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l8 lab=DA}
C {lab_pin.sym} 820 0 0 0 {name=l9 lab=INP}
C {lab_pin.sym} 860 30 0 0 {name=l10 lab=SA}
C {lab_pin.sym} 860 0 0 0 {name=l11 lab=VSS}
T {W/L=1/0.15: small input pair, fully switched by 0.35-1 V of ring swing; about 2 fF a ring node} 910 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=M2A W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l12 lab=YA}
C {lab_pin.sym} 1240 0 0 0 {name=l13 lab=INN}
C {lab_pin.sym} 1280 30 0 0 {name=l14 lab=SA}
C {lab_pin.sym} 1280 0 0 0 {name=l15 lab=VSS}
T {W/L=1/0.15: twin of M1A (symmetric input load)} 1330 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=M5A W=3 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l16 lab=SA}
C {lab_pin.sym} 1660 0 0 0 {name=l17 lab=VB}
C {lab_pin.sym} 1700 30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1700 0 0 0 {name=l19 lab=VSS}
T {W/L=3/1 tail: three times M0, about 70 uA at tt; a stronger tail cut the delay supply sensitivity at ss from -245 to -225 ps/V} 1750 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M3A W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l20 lab=DA}
C {lab_pin.sym} 2080 0 0 0 {name=l21 lab=DA}
C {lab_pin.sym} 2120 -30 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 2120 0 0 0 {name=l23 lab=VDD}
T {W/L=2/0.15 mirror diode: the regular pfet's |Vt| near 1 V needs W=2 for the tail current; short L keeps the DA pole fast} 2170 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M4A W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l24 lab=YA}
C {lab_pin.sym} -20 260 0 0 {name=l25 lab=DA}
C {lab_pin.sym} 20 230 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 20 260 0 0 {name=l27 lab=VDD}
T {W/L=2/0.15 mirror output, equal to M3A} 70 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 260 0 0 {name=M1B W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 230 0 0 {name=l28 lab=DB}
C {lab_pin.sym} 400 260 0 0 {name=l29 lab=INN}
C {lab_pin.sym} 440 290 0 0 {name=l30 lab=SB}
C {lab_pin.sym} 440 260 0 0 {name=l31 lab=VSS}
T {amp B: the same as amp A with the inputs swapped} 490 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 260 0 0 {name=M2B W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l32 lab=YB}
C {lab_pin.sym} 820 260 0 0 {name=l33 lab=INP}
C {lab_pin.sym} 860 290 0 0 {name=l34 lab=SB}
C {lab_pin.sym} 860 260 0 0 {name=l35 lab=VSS}
T {W/L=1/0.15, twin of M1B} 910 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 260 0 0 {name=M5B W=3 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l36 lab=SB}
C {lab_pin.sym} 1240 260 0 0 {name=l37 lab=VB}
C {lab_pin.sym} 1280 290 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1280 260 0 0 {name=l39 lab=VSS}
T {W/L=3/1, as M5A} 1330 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 260 0 0 {name=M3B W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 290 0 0 {name=l40 lab=DB}
C {lab_pin.sym} 1660 260 0 0 {name=l41 lab=DB}
C {lab_pin.sym} 1700 230 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1700 260 0 0 {name=l43 lab=VDD}
T {W/L=2/0.15, as M3A} 1750 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 260 0 0 {name=M4B W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 290 0 0 {name=l44 lab=YB}
C {lab_pin.sym} 2080 260 0 0 {name=l45 lab=DB}
C {lab_pin.sym} 2120 230 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 2120 260 0 0 {name=l47 lab=VDD}
T {W/L=2/0.15, as M4A} 2170 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M6A W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l48 lab=ZA}
C {lab_pin.sym} -20 520 0 0 {name=l49 lab=YA}
C {lab_pin.sym} 20 490 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 20 520 0 0 {name=l51 lab=VDD}
T {W=2: first inverter, p/n 2:1; strong enough to flip the cross-coupled pair quickly, small enough to keep YA light} 70 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=M7A W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 490 0 0 {name=l52 lab=ZA}
C {lab_pin.sym} 400 520 0 0 {name=l53 lab=YA}
C {lab_pin.sym} 440 550 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 440 520 0 0 {name=l55 lab=VSS}
T {W=1} 490 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 520 0 0 {name=M6B W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 550 0 0 {name=l56 lab=ZB}
C {lab_pin.sym} 820 520 0 0 {name=l57 lab=YB}
C {lab_pin.sym} 860 490 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 860 520 0 0 {name=l59 lab=VDD}
T {W=2, as M6A} 910 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 520 0 0 {name=M7B W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 490 0 0 {name=l60 lab=ZB}
C {lab_pin.sym} 1240 520 0 0 {name=l61 lab=YB}
C {lab_pin.sym} 1280 550 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1280 520 0 0 {name=l63 lab=VSS}
T {W=1, as M7A} 1330 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 520 0 0 {name=M8A W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 550 0 0 {name=l64 lab=ZB}
C {lab_pin.sym} 1660 520 0 0 {name=l65 lab=ZA}
C {lab_pin.sym} 1700 490 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1700 520 0 0 {name=l67 lab=VDD}
T {cross-coupled pair 1.68/0.84, near the drivers' strength: ZA and ZB cross together, so the slow mirror edge of one comparator and the fast edge of the other average out (with a 0.42/0.42 pair the duty was up to 53 %)} 1750 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 520 0 0 {name=M9A W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 490 0 0 {name=l68 lab=ZB}
C {lab_pin.sym} 2080 520 0 0 {name=l69 lab=ZA}
C {lab_pin.sym} 2120 550 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 2120 520 0 0 {name=l71 lab=VSS}
T {W=0.84} 2170 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=M8B W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l72 lab=ZA}
C {lab_pin.sym} -20 780 0 0 {name=l73 lab=ZB}
C {lab_pin.sym} 20 750 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 20 780 0 0 {name=l75 lab=VDD}
T {W=1.68, as M8A} 70 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 780 0 0 {name=M9B W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 750 0 0 {name=l76 lab=ZA}
C {lab_pin.sym} 400 780 0 0 {name=l77 lab=ZB}
C {lab_pin.sym} 440 810 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 440 780 0 0 {name=l79 lab=VSS}
T {W=0.84} 490 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 780 0 0 {name=M10 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 810 0 0 {name=l80 lab=OUT}
C {lab_pin.sym} 820 780 0 0 {name=l81 lab=ZA}
C {lab_pin.sym} 860 750 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 860 780 0 0 {name=l83 lab=VDD}
T {output inverter W=2/1.3: drives about 15 fF; n widened from 1 to 1.3 moved the duty from 50.1-51.2 % to 49.7-50.4 %} 910 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 780 0 0 {name=M11 W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 750 0 0 {name=l84 lab=OUT}
C {lab_pin.sym} 1240 780 0 0 {name=l85 lab=ZA}
C {lab_pin.sym} 1280 810 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1280 780 0 0 {name=l87 lab=VSS}
T {W=1.3} 1330 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 780 0 0 {name=M12 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 810 0 0 {name=l88 lab=ODM}
C {lab_pin.sym} 1660 780 0 0 {name=l89 lab=ZB}
C {lab_pin.sym} 1700 750 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 1700 780 0 0 {name=l91 lab=VDD}
T {twin of the output inverter on ZB, so ZA and ZB carry equal loads; ODM is left open} 1750 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 780 0 0 {name=M13 W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 750 0 0 {name=l92 lab=ODM}
C {lab_pin.sym} 2080 780 0 0 {name=l93 lab=ZB}
C {lab_pin.sym} 2120 810 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 2120 780 0 0 {name=l95 lab=VSS}
T {W=1.3} 2170 720 0 0 0.2 0.2 {}
