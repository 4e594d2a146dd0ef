v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -1000 0 0 {name=p1 lab=CKIN}
C {ipin.sym} -400 -960 0 0 {name=p2 lab=MC}
C {opin.sym} -300 -1000 0 0 {name=p3 lab=OUT}
C {iopin.sym} -300 -960 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -920 0 0 {name=p5 lab=VSS}
T {tspc: true-single-phase-clock divide-by-2/3 prescaler (MC high: /3, MC low: /2).} -400 -1200 0 0 0.3 0.3 {}
T {Two positive-edge TSPC flip-flops (Yuan-Svensson: clocked p-stage, precharged n-stage, clocked output stage),} -400 -1160 0 0 0.2 0.2 {}
T {the next-state logic merged into each first stage: Q1 <= NOR(Q1, Q2); Q2 <= NOR(MCb, Q1b) = MC & Q1.} -400 -1140 0 0 0.2 0.2 {}
T {States (Q1,Q2): MC=0: 00 -> 10 -> 00 (/2); MC=1: 00 -> 10 -> 01 -> 00 (/3); 11 -> 01 -> 00 (self-starting).} -400 -1120 0 0 0.2 0.2 {}
T {OUT = not Q1 through three inverters: its rising edge (Q1 falling) follows a CKIN rising edge; MC is sampled at that} -400 -1100 0 0 0.2 0.2 {}
T {same CKIN edge for the cycle that follows, so divn (clocked on OUT rising) has two CKIN periods to set it.} -400 -1080 0 0 0.2 0.2 {}
T {Sizes: all L = 0.15 (speed). This netlist alone at ss (1.71 V, 105 C), 20 fF on OUT, MC held: /2 toggles at 4.5 GHz, /3 at 3.5 GHz.} -400 -1060 0 0 0.2 0.2 {}
T {FF1: Q1 <= NOR(Q1, Q2)} -40 -900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -840 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -870 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -840 0 0 {name=l2 lab=Q2}
C {lab_pin.sym} 20 -810 0 0 {name=l3 lab=n1}
C {lab_pin.sym} 20 -840 0 0 {name=l4 lab=VDD}
T {1 um: three pfets in series; 1 um each pulls A1 up within half a 3.5 GHz period at ss} 60 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -760 0 0 {name=MP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -790 0 0 {name=l5 lab=n1}
C {lab_pin.sym} -20 -760 0 0 {name=l6 lab=Q1}
C {lab_pin.sym} 20 -730 0 0 {name=l7 lab=n2}
C {lab_pin.sym} 20 -760 0 0 {name=l8 lab=VDD}
T {1 um: same stack as MP1} 60 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -680 0 0 {name=MP3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -710 0 0 {name=l9 lab=n2}
C {lab_pin.sym} -20 -680 0 0 {name=l10 lab=CKIN}
C {lab_pin.sym} 20 -650 0 0 {name=l11 lab=A1}
C {lab_pin.sym} 20 -680 0 0 {name=l12 lab=VDD}
T {1 um: same stack; the clock device sits next to A1 so A1 is cut off while CKIN is high} 60 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l13 lab=A1}
C {lab_pin.sym} -20 -600 0 0 {name=l14 lab=Q1}
C {lab_pin.sym} 20 -570 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -600 0 0 {name=l16 lab=VSS}
T {0.42 um (minimum): a single nfet pulls A1 down; small load on Q1} 60 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -520 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -550 0 0 {name=l17 lab=A1}
C {lab_pin.sym} -20 -520 0 0 {name=l18 lab=Q2}
C {lab_pin.sym} 20 -490 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 -520 0 0 {name=l20 lab=VSS}
T {0.42 um (minimum): as MN1, small load on Q2} 60 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -420 0 0 {name=MP4 W=0.65 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -450 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} -20 -420 0 0 {name=l22 lab=CKIN}
C {lab_pin.sym} 20 -390 0 0 {name=l23 lab=B1}
C {lab_pin.sym} 20 -420 0 0 {name=l24 lab=VDD}
T {0.65 um: precharges B1 while CKIN is low; light clock load} 60 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -340 0 0 {name=MN3 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -370 0 0 {name=l25 lab=B1}
C {lab_pin.sym} -20 -340 0 0 {name=l26 lab=A1}
C {lab_pin.sym} 20 -310 0 0 {name=l27 lab=m1}
C {lab_pin.sym} 20 -340 0 0 {name=l28 lab=VSS}
T {0.65 um: two nfets in series discharge B1 early in the CKIN-high phase} 60 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -260 0 0 {name=MN4 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -290 0 0 {name=l29 lab=m1}
C {lab_pin.sym} -20 -260 0 0 {name=l30 lab=CKIN}
C {lab_pin.sym} 20 -230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 20 -260 0 0 {name=l32 lab=VSS}
T {0.65 um: clocked foot of the B1 stage} 60 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MP5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -190 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -20 -160 0 0 {name=l34 lab=B1}
C {lab_pin.sym} 20 -130 0 0 {name=l35 lab=Q1}
C {lab_pin.sym} 20 -160 0 0 {name=l36 lab=VDD}
T {1 um: raises Q1, whose load is MP2, MN1 and the small Q1b inverter} 60 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MN5 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -110 0 0 {name=l37 lab=Q1}
C {lab_pin.sym} -20 -80 0 0 {name=l38 lab=CKIN}
C {lab_pin.sym} 20 -50 0 0 {name=l39 lab=m2}
C {lab_pin.sym} 20 -80 0 0 {name=l40 lab=VSS}
T {0.65 um: series pair that lowers Q1; Q1 falling is the OUT edge} 60 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN6 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l41 lab=m2}
C {lab_pin.sym} -20 0 0 0 {name=l42 lab=B1}
C {lab_pin.sym} 20 30 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l44 lab=VSS}
T {0.65 um: as MN5} 60 -10 0 0 0.2 0.2 {}
T {FF2: Q2 <= NOR(MCb, Q1b) = MC and Q1} 1160 -900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -840 0 0 {name=MP6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -870 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1180 -840 0 0 {name=l46 lab=MCb}
C {lab_pin.sym} 1220 -810 0 0 {name=l47 lab=n3}
C {lab_pin.sym} 1220 -840 0 0 {name=l48 lab=VDD}
T {1 um: three pfets in series, as MP1-MP3} 1260 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -760 0 0 {name=MP7 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -790 0 0 {name=l49 lab=n3}
C {lab_pin.sym} 1180 -760 0 0 {name=l50 lab=Q1b}
C {lab_pin.sym} 1220 -730 0 0 {name=l51 lab=n4}
C {lab_pin.sym} 1220 -760 0 0 {name=l52 lab=VDD}
T {1 um: same stack} 1260 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -680 0 0 {name=MP8 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -710 0 0 {name=l53 lab=n4}
C {lab_pin.sym} 1180 -680 0 0 {name=l54 lab=CKIN}
C {lab_pin.sym} 1220 -650 0 0 {name=l55 lab=A2}
C {lab_pin.sym} 1220 -680 0 0 {name=l56 lab=VDD}
T {1 um: same stack; clock device next to A2} 1260 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -600 0 0 {name=MN7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 0 {name=l57 lab=A2}
C {lab_pin.sym} 1180 -600 0 0 {name=l58 lab=MCb}
C {lab_pin.sym} 1220 -570 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1220 -600 0 0 {name=l60 lab=VSS}
T {0.42 um (minimum): as MN1} 1260 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -520 0 0 {name=MN8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -550 0 0 {name=l61 lab=A2}
C {lab_pin.sym} 1180 -520 0 0 {name=l62 lab=Q1b}
C {lab_pin.sym} 1220 -490 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 -520 0 0 {name=l64 lab=VSS}
T {0.42 um (minimum): as MN1} 1260 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -420 0 0 {name=MP9 W=0.65 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -450 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1180 -420 0 0 {name=l66 lab=CKIN}
C {lab_pin.sym} 1220 -390 0 0 {name=l67 lab=B2}
C {lab_pin.sym} 1220 -420 0 0 {name=l68 lab=VDD}
T {0.65 um: as MP4} 1260 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -340 0 0 {name=MN9 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -370 0 0 {name=l69 lab=B2}
C {lab_pin.sym} 1180 -340 0 0 {name=l70 lab=A2}
C {lab_pin.sym} 1220 -310 0 0 {name=l71 lab=m3}
C {lab_pin.sym} 1220 -340 0 0 {name=l72 lab=VSS}
T {0.65 um: as MN3} 1260 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -260 0 0 {name=MN10 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -290 0 0 {name=l73 lab=m3}
C {lab_pin.sym} 1180 -260 0 0 {name=l74 lab=CKIN}
C {lab_pin.sym} 1220 -230 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1220 -260 0 0 {name=l76 lab=VSS}
T {0.65 um: as MN4} 1260 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -160 0 0 {name=MP10 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -190 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1180 -160 0 0 {name=l78 lab=B2}
C {lab_pin.sym} 1220 -130 0 0 {name=l79 lab=Q2}
C {lab_pin.sym} 1220 -160 0 0 {name=l80 lab=VDD}
T {1 um: as MP5 (load: MP1 and MN2 only)} 1260 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -80 0 0 {name=MN11 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -110 0 0 {name=l81 lab=Q2}
C {lab_pin.sym} 1180 -80 0 0 {name=l82 lab=CKIN}
C {lab_pin.sym} 1220 -50 0 0 {name=l83 lab=m4}
C {lab_pin.sym} 1220 -80 0 0 {name=l84 lab=VSS}
T {0.65 um: as MN5} 1260 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN12 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l85 lab=m4}
C {lab_pin.sym} 1180 0 0 0 {name=l86 lab=B2}
C {lab_pin.sym} 1220 30 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l88 lab=VSS}
T {0.65 um: as MN6} 1260 -10 0 0 0.2 0.2 {}
T {Inverters: Q1 -> Q1b -> Q1c -> OUT (OUT = not Q1, tapered 1:1:2 so Q1 sees one small gate); MC -> MCb} 2360 -900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -840 0 0 {name=MP11 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -870 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 2380 -840 0 0 {name=l90 lab=Q1}
C {lab_pin.sym} 2420 -810 0 0 {name=l91 lab=Q1b}
C {lab_pin.sym} 2420 -840 0 0 {name=l92 lab=VDD}
T {0.84 um: twice the nfet for equal edges; small, so Q1 (a dynamic node while CKIN is low) stays lightly loaded} 2460 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -760 0 0 {name=MN13 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -790 0 0 {name=l93 lab=Q1b}
C {lab_pin.sym} 2380 -760 0 0 {name=l94 lab=Q1}
C {lab_pin.sym} 2420 -730 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2420 -760 0 0 {name=l96 lab=VSS}
T {0.42 um (minimum)} 2460 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -640 0 0 {name=MP12 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -670 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 2380 -640 0 0 {name=l98 lab=Q1b}
C {lab_pin.sym} 2420 -610 0 0 {name=l99 lab=Q1c}
C {lab_pin.sym} 2420 -640 0 0 {name=l100 lab=VDD}
T {0.84 um: second stage, same size; Q1b also feeds MP7 and MN8} 2460 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -560 0 0 {name=MN14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -590 0 0 {name=l101 lab=Q1c}
C {lab_pin.sym} 2380 -560 0 0 {name=l102 lab=Q1b}
C {lab_pin.sym} 2420 -530 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 2420 -560 0 0 {name=l104 lab=VSS}
T {0.42 um (minimum)} 2460 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -440 0 0 {name=MP13 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -470 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 2380 -440 0 0 {name=l106 lab=Q1c}
C {lab_pin.sym} 2420 -410 0 0 {name=l107 lab=OUT}
C {lab_pin.sym} 2420 -440 0 0 {name=l108 lab=VDD}
T {1.68 um: drives CKP (five kit flip-flop clocks + about 10 fF of wire) with edges near 60 ps} 2460 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -360 0 0 {name=MN15 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -390 0 0 {name=l109 lab=OUT}
C {lab_pin.sym} 2380 -360 0 0 {name=l110 lab=Q1c}
C {lab_pin.sym} 2420 -330 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 2420 -360 0 0 {name=l112 lab=VSS}
T {0.84 um: half the pfet} 2460 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -240 0 0 {name=MP14 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -270 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 2380 -240 0 0 {name=l114 lab=MC}
C {lab_pin.sym} 2420 -210 0 0 {name=l115 lab=MCb}
C {lab_pin.sym} 2420 -240 0 0 {name=l116 lab=VDD}
T {0.84 um: MC is slow (set once a CKP cycle): a small inverter} 2460 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -160 0 0 {name=MN16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -190 0 0 {name=l117 lab=MCb}
C {lab_pin.sym} 2380 -160 0 0 {name=l118 lab=MC}
C {lab_pin.sym} 2420 -130 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2420 -160 0 0 {name=l120 lab=VSS}
T {0.42 um (minimum)} 2460 -170 0 0 0.2 0.2 {}
