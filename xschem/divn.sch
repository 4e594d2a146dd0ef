v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -1000 0 0 {name=p1 lab=CKP}
C {ipin.sym} -600 -960 0 0 {name=p2 lab=NSEL2}
C {ipin.sym} -600 -920 0 0 {name=p3 lab=NSEL1}
C {ipin.sym} -600 -880 0 0 {name=p4 lab=NSEL0}
C {opin.sym} -600 -840 0 0 {name=p5 lab=MC}
C {opin.sym} -600 -800 0 0 {name=p6 lab=FB}
C {iopin.sym} -600 -760 0 0 {name=p7 lab=VDD}
C {iopin.sym} -600 -720 0 0 {name=p8 lab=VSS}
T {divn: program and swallow counters, clocked by the prescaler output CKP (rising edge = a CKIN rising edge + the tspc delay).} -600 -1300 0 0 0.3 0.3 {}
T {N = NSEL + 4 = 2P + S: P = 2 + NSEL[2:1] CKP cycles a period (program counter), the first S = NSEL[0] of them swallowed (tspc /3).} -600 -1260 0 0 0.2 0.2 {}
T {Program counter C[1:0] counts down L, L-1 .. 0 with L = P - 1 = 1 + NSEL[2:1]; at C = 0 (terminal count TC) it loads L:} -600 -1240 0 0 0.2 0.2 {}
T {  C0 <= not C0 and (C1 or not NSEL1);  C1 <= C0 ? C1 : (not C1 and (NSEL2 or NSEL1)).  NSEL1 and NSEL2 act only when C = 0.} -600 -1220 0 0 0.2 0.2 {}
T {Swallow: MC <= TC and NSEL0, high for the CKP cycle after the load; the tspc samples it at the next CKP edge and stretches} -600 -1200 0 0 0.2 0.2 {}
T {the following CKP cycle to 3 CKIN periods. J <= TC marks the first cycle after a load. So NSEL is read only at the load edge} -600 -1180 0 0 0.2 0.2 {}
T {(design review R5): every period is wholly the old or wholly the new N. The load edge is one CKP cycle before the FB rising} -600 -1160 0 0 0.2 0.2 {}
T {edge it governs (half an FB period for P = 2), far from REF (and FB) rising edges where the logic writes NSEL.} -600 -1140 0 0 0.2 0.2 {}
T {FB <= C1 or (C0 and J): high for the first half of the count (50 % at N = 4 and 8; 60, 33, 43 % at N = 5, 6, 7), registered} -600 -1120 0 0 0.2 0.2 {}
T {on CKP so its rising edge is a fixed delay from a CKIN edge and has no glitch. No reset: any power-up state reaches C = 0 within} -600 -1100 0 0 0.2 0.2 {}
T {three CKP cycles; J, MC and FB are functions of the state before, so every FB period from the second FB rising edge is N.} -600 -1080 0 0 0.2 0.2 {}
T {Kit cells at drive 1 (lowest power); the counter meets timing at a 1.5 GHz CKP rate at ss (N = 8, CKIN 3 GHz) in the divider bench.} -600 -1060 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 0 -900 0 0 {name=xc0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 -910 0 0 {name=l1 lab=CKP}
C {lab_pin.sym} -90 -890 0 0 {name=l2 lab=c0d}
C {lab_pin.sym} 90 -910 0 0 {name=l3 lab=C0}
T {C0: program counter bit 0; drive 1, its loads are three gates} 130 -920 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxbp_1.sym} 0 -760 0 0 {name=xc1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 -770 0 0 {name=l4 lab=CKP}
C {lab_pin.sym} -90 -750 0 0 {name=l5 lab=c1d}
C {lab_pin.sym} 90 -770 0 0 {name=l6 lab=C1}
C {lab_pin.sym} 90 -750 0 0 {name=l7 lab=C1N}
T {C1: program counter bit 1; the Q_N output feeds the C0 logic without an inverter} 130 -780 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 0 -620 0 0 {name=xj VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 -630 0 0 {name=l8 lab=CKP}
C {lab_pin.sym} -90 -610 0 0 {name=l9 lab=TC}
C {lab_pin.sym} 90 -630 0 0 {name=l10 lab=J}
T {J: high in the first CKP cycle after a load (sets FB for P = 2)} 130 -640 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 0 -480 0 0 {name=xmc VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 -490 0 0 {name=l11 lab=CKP}
C {lab_pin.sym} -90 -470 0 0 {name=l12 lab=mcd}
C {lab_pin.sym} 90 -490 0 0 {name=l13 lab=MC}
T {MC: swallow flag to the tspc; drive 1 (one small inverter gate and about 5 fF of wire)} 130 -500 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_2.sym} 0 -340 0 0 {name=xfb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 -350 0 0 {name=l14 lab=CKP}
C {lab_pin.sym} -90 -330 0 0 {name=l15 lab=fbd}
C {lab_pin.sym} 90 -350 0 0 {name=l16 lab=fbq}
C {sky130_stdcells/buf_8.sym} 300 -350 0 0 {name=xfbbuf VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 -350 0 0 {name=l41 lab=fbq}
C {lab_pin.sym} 340 -350 0 0 {name=l42 lab=FB}
T {buf_8 on FB: the flop alone rises in about 190 ps into the wire and the detector, and the detector's flops clock} 130 -400 0 0 0.2 0.2 {}
T {later on a slow edge than on REF's 40 ps one (static phase offset -36 ps at tt; -8.5 ps with buf_8, -18.5 with clkbuf_4).} 130 -380 0 0 0.2 0.2 {}
C {sky130_stdcells/a21oi_1.sym} 1200 -900 0 0 {name=xg1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1120 -940 0 0 {name=l17 lab=C1N}
C {lab_pin.sym} 1120 -900 0 0 {name=l18 lab=NSEL1}
C {lab_pin.sym} 1120 -860 0 0 {name=l19 lab=C0}
C {lab_pin.sym} 1280 -900 0 0 {name=l20 lab=c0d}
T {c0d = not (not C1 and NSEL1 or C0): next C0 in one gate} 1330 -920 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1200 -760 0 0 {name=xg2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1140 -780 0 0 {name=l21 lab=NSEL2}
C {lab_pin.sym} 1140 -740 0 0 {name=l22 lab=NSEL1}
C {lab_pin.sym} 1260 -760 0 0 {name=l23 lab=NL1}
T {NL1 = not L1 (load value bit 1 = NSEL2 or NSEL1); static} 1330 -780 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1200 -640 0 0 {name=xg3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1140 -660 0 0 {name=l24 lab=C1}
C {lab_pin.sym} 1140 -620 0 0 {name=l25 lab=NL1}
C {lab_pin.sym} 1260 -640 0 0 {name=l26 lab=x1}
T {x1 = not C1 and L1: C1 next when C0 = 0} 1330 -660 0 0 0.2 0.2 {}
C {sky130_stdcells/mux2_1.sym} 1200 -520 0 0 {name=xg4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 -540 0 0 {name=l27 lab=x1}
C {lab_pin.sym} 1160 -500 0 0 {name=l28 lab=C1}
C {lab_pin.sym} 1160 -460 0 0 {name=l29 lab=C0}
C {lab_pin.sym} 1240 -520 0 0 {name=l30 lab=c1d}
T {c1d = C0 ? C1 : x1} 1330 -540 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1200 -400 0 0 {name=xg5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1140 -420 0 0 {name=l31 lab=C1}
C {lab_pin.sym} 1140 -380 0 0 {name=l32 lab=C0}
C {lab_pin.sym} 1260 -400 0 0 {name=l33 lab=TC}
T {TC = (C = 0): terminal count} 1330 -420 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 1200 -280 0 0 {name=xg6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1140 -300 0 0 {name=l34 lab=TC}
C {lab_pin.sym} 1140 -260 0 0 {name=l35 lab=NSEL0}
C {lab_pin.sym} 1260 -280 0 0 {name=l36 lab=mcd}
T {mcd = TC and S: swallow one cycle when NSEL0 = 1} 1330 -300 0 0 0.2 0.2 {}
C {sky130_stdcells/a21o_1.sym} 1200 -140 0 0 {name=xg7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1120 -180 0 0 {name=l37 lab=C0}
C {lab_pin.sym} 1120 -140 0 0 {name=l38 lab=J}
C {lab_pin.sym} 1120 -100 0 0 {name=l39 lab=C1}
C {lab_pin.sym} 1280 -140 0 0 {name=l40 lab=fbd}
T {fbd = C1 or (C0 and J)} 1330 -160 0 0 0.2 0.2 {}
