v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=REF}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=FB}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=EN}
C {opin.sym} -600 -280 0 0 {name=p4 lab=UP}
C {opin.sym} -600 -240 0 0 {name=p5 lab=UPB}
C {opin.sym} -600 -200 0 0 {name=p6 lab=DN}
C {opin.sym} -600 -160 0 0 {name=p7 lab=DNB}
C {opin.sym} -600 -120 0 0 {name=p8 lab=PHERR}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=VDD}
C {iopin.sym} -600 -40 0 0 {name=p10 lab=VSS}
T {pfd: tri-state phase-frequency detector of kit reset flip-flops (kintrak).} -600 -520 0 0 0.3 0.3 {}
T {UP rises on REF, DN on FB; when both are high the AND resets them through the NOR (EN gate).} -600 -490 0 0 0.2 0.2 {}
T {The reset path (and2 + nor2 + reset-to-Q) is the reset delay: its UP/DN overlap is >= 120 ps at ff,} -600 -470 0 0 0.2 0.2 {}
T {so the pump's switches turn fully on for any phase error and there is no dead zone.} -600 -450 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 0 -300 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 -320 0 0 {name=l1 lab=REF}
C {lab_pin.sym} -90 -300 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -90 -280 0 0 {name=l3 lab=RSTB}
C {lab_pin.sym} 90 -320 0 0 {name=l4 lab=QU}
T {dfrtp_1: UP flop; D tied high, cleared by RSTB} 40 -350 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 0 -150 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 -170 0 0 {name=l5 lab=FB}
C {lab_pin.sym} -90 -150 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} -90 -130 0 0 {name=l7 lab=RSTB}
C {lab_pin.sym} 90 -170 0 0 {name=l8 lab=QD}
T {dfrtp_1: DN flop, the same cell as x1 so the two paths match} 40 -200 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 300 -220 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 240 -240 0 0 {name=l9 lab=QU}
C {lab_pin.sym} 240 -200 0 0 {name=l10 lab=QD}
C {lab_pin.sym} 360 -220 0 0 {name=l11 lab=RST}
T {and2_1: both high -> reset} 340 -270 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 300 -80 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 -80 0 0 {name=l12 lab=EN}
C {lab_pin.sym} 340 -80 0 0 {name=l13 lab=ENB}
T {inv_1: EN low holds the flops cleared} 340 -130 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 550 -180 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 490 -200 0 0 {name=l14 lab=RST}
C {lab_pin.sym} 490 -160 0 0 {name=l15 lab=ENB}
C {lab_pin.sym} 610 -180 0 0 {name=l16 lab=RSTB}
T {nor2_1: active-low clear; and2 + nor2 + the flop's reset-to-Q set the reset delay (measured by the pump bench)} 590 -230 0 0 0.2 0.2 {}
T {Output drivers: UP/UPB rise fast and fall slow (pump's NMOS pair: make before break);} 700 -480 0 0 0.2 0.2 {}
T {DN/DNB fall fast and rise slow (pump's PMOS pair). Each complementary pair: one inverter and one} 700 -460 0 0 0.2 0.2 {}
T {always-on transmission gate, then two identical drivers, so the pair crosses together.} 700 -440 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 800 -320 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 -320 0 0 {name=l17 lab=QU}
C {lab_pin.sym} 840 -320 0 0 {name=l18 lab=UN}
T {inv_1: UP splitter} 840 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l19 lab=QU}
C {lab_pin.sym} 780 -200 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 820 -170 0 0 {name=l21 lab=UQ}
C {lab_pin.sym} 820 -200 0 0 {name=l22 lab=VSS}
T {W 0.42 / L 0.15 transmission gate (always on): the delay of x6} 840 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -120 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -90 0 0 {name=l23 lab=QU}
C {lab_pin.sym} 780 -120 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 820 -150 0 0 {name=l25 lab=UQ}
C {lab_pin.sym} 820 -120 0 0 {name=l26 lab=VDD}
T {pfet of the always-on transmission gate} 840 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -380 0 0 {name=M5 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -350 0 0 {name=l27 lab=UP}
C {lab_pin.sym} 1080 -380 0 0 {name=l28 lab=UN}
C {lab_pin.sym} 1120 -410 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1120 -380 0 0 {name=l30 lab=VDD}
T {UP driver: pfet W2.0 strong (fast rise)} 1140 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -300 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 0 {name=l31 lab=UP}
C {lab_pin.sym} 1080 -300 0 0 {name=l32 lab=UN}
C {lab_pin.sym} 1120 -270 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 1120 -300 0 0 {name=l34 lab=VSS}
T {nfet W0.42 weak (slow fall)} 1140 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=M7 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -170 0 0 {name=l35 lab=UPB}
C {lab_pin.sym} 1080 -200 0 0 {name=l36 lab=UQ}
C {lab_pin.sym} 1120 -230 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1120 -200 0 0 {name=l38 lab=VDD}
T {UPB driver, the same as UP's} 1140 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -120 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -150 0 0 {name=l39 lab=UPB}
C {lab_pin.sym} 1080 -120 0 0 {name=l40 lab=UQ}
C {lab_pin.sym} 1120 -90 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1120 -120 0 0 {name=l42 lab=VSS}
T {as M6} 1140 -170 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 800 -20 0 0 {name=x8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 -20 0 0 {name=l43 lab=QD}
C {lab_pin.sym} 840 -20 0 0 {name=l44 lab=DNI}
T {inv_1: DN splitter} 840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l45 lab=QD}
C {lab_pin.sym} 780 100 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 820 130 0 0 {name=l47 lab=DQ}
C {lab_pin.sym} 820 100 0 0 {name=l48 lab=VSS}
T {as M1} 840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 180 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 210 0 0 {name=l49 lab=QD}
C {lab_pin.sym} 780 180 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 820 150 0 0 {name=l51 lab=DQ}
C {lab_pin.sym} 820 180 0 0 {name=l52 lab=VDD}
T {as M2} 840 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -20 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 10 0 0 {name=l53 lab=DN}
C {lab_pin.sym} 1080 -20 0 0 {name=l54 lab=DNI}
C {lab_pin.sym} 1120 -50 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1120 -20 0 0 {name=l56 lab=VDD}
T {DN driver: pfet W0.84 weak (slow rise)} 1140 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 60 0 0 {name=M10 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 30 0 0 {name=l57 lab=DN}
C {lab_pin.sym} 1080 60 0 0 {name=l58 lab=DNI}
C {lab_pin.sym} 1120 90 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1120 60 0 0 {name=l60 lab=VSS}
T {nfet W1.0 strong (fast fall)} 1140 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 140 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l61 lab=DNB}
C {lab_pin.sym} 1080 140 0 0 {name=l62 lab=DQ}
C {lab_pin.sym} 1120 110 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1120 140 0 0 {name=l64 lab=VDD}
T {DNB driver, the same as DN's} 1140 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 220 0 0 {name=M12 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 190 0 0 {name=l65 lab=DNB}
C {lab_pin.sym} 1080 220 0 0 {name=l66 lab=DQ}
C {lab_pin.sym} 1120 250 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1120 220 0 0 {name=l68 lab=VSS}
T {as M10} 1140 170 0 0 0.2 0.2 {}
T {PHERR (review R3): x12 samples UP at REFD = REF + ~1.0 ns at tt (two clkdlybuf4s50 and one clkdlybuf4s25). UP is still} 0 330 0 0 0.2 0.2 {}
T {high then when FB lags REF by more than 0.30-0.35 ns at tt (a scan: 300 ps not flagged, 350 ps flagged; the flop's clock-to-Q and the reset pulse come first). x13 samples DN} 0 350 0 0 0.2 0.2 {}
T {as long after FB, so FB leading by more than 0.30-0.35 ns (tt) is flagged too; x14 retimes that flag to REFD and the OR flags either.} 0 370 0 0 0.2 0.2 {}
T {PHERR changes ~1.3 ns after REF and holds for the cycle: the logic reads it on the REF clock.} 0 390 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 450 0 0 {name=x10 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 450 0 0 {name=l69 lab=REF}
C {lab_pin.sym} 40 450 0 0 {name=l70 lab=REFH}
T {clkdlybuf4s50_1: ~0.4 ns at tt (no hvt L0.5 dlygate: its pfet fails the ss model check)} 40 400 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 200 450 0 0 {name=x11 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 450 0 0 {name=l71 lab=REFH}
C {lab_pin.sym} 240 450 0 0 {name=l72 lab=REFH2}
T {~0.4 ns more} 240 400 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 400 450 0 0 {name=x18 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 450 0 0 {name=l73 lab=REFH2}
C {lab_pin.sym} 440 450 0 0 {name=l74 lab=REFD}
T {clkdlybuf4s25_1: ~0.19 ns more; REFD = REF + ~1.0 ns at tt} 440 400 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 600 0 0 {name=x15 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 600 0 0 {name=l75 lab=FB}
C {lab_pin.sym} 40 600 0 0 {name=l76 lab=FBH}
T {as x10, for FB} 40 550 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 200 600 0 0 {name=x16 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 600 0 0 {name=l77 lab=FBH}
C {lab_pin.sym} 240 600 0 0 {name=l78 lab=FBH2}
T {as x11, for FB} 240 550 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 400 600 0 0 {name=x19 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 600 0 0 {name=l79 lab=FBH2}
C {lab_pin.sym} 440 600 0 0 {name=l80 lab=FBD}
T {as x18, for FB} 440 550 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 700 450 0 0 {name=x12 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 610 430 0 0 {name=l81 lab=REFD}
C {lab_pin.sym} 610 450 0 0 {name=l82 lab=QU}
C {lab_pin.sym} 610 470 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 790 430 0 0 {name=l84 lab=LATE}
T {dfrtp_1: UP still high at REFD = FB late by more than ~0.33 ns (tt)} 740 400 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 700 600 0 0 {name=x13 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 610 580 0 0 {name=l85 lab=FBD}
C {lab_pin.sym} 610 600 0 0 {name=l86 lab=QD}
C {lab_pin.sym} 610 620 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 790 580 0 0 {name=l88 lab=LEADF}
T {dfrtp_1: DN still high at FBD = FB early by more than ~0.33 ns (tt)} 740 550 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1000 600 0 0 {name=x14 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 580 0 0 {name=l89 lab=REFD}
C {lab_pin.sym} 910 600 0 0 {name=l90 lab=LEADF}
C {lab_pin.sym} 910 620 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 1090 580 0 0 {name=l92 lab=LEAD}
T {dfrtp_1: retimes the lead flag to REFD, in step with LATE} 1040 550 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 1300 520 0 0 {name=x17 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1240 500 0 0 {name=l93 lab=LATE}
C {lab_pin.sym} 1240 540 0 0 {name=l94 lab=LEAD}
C {lab_pin.sym} 1360 520 0 0 {name=l95 lab=PHERR}
T {or2_1: PHERR = late or lead} 1340 470 0 0 0.2 0.2 {}
