v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1400 -600 0 0 {name=p1 lab=UP}
C {ipin.sym} -1400 -560 0 0 {name=p2 lab=UPB}
C {ipin.sym} -1400 -520 0 0 {name=p3 lab=DN}
C {ipin.sym} -1400 -480 0 0 {name=p4 lab=DNB}
C {ipin.sym} -1400 -440 0 0 {name=p5 lab=PRESET}
C {iopin.sym} -1400 -400 0 0 {name=p6 lab=VPRE}
C {ipin.sym} -1400 -360 0 0 {name=p7 lab=ICP1}
C {ipin.sym} -1400 -320 0 0 {name=p8 lab=ICP0}
C {iopin.sym} -1400 -280 0 0 {name=p9 lab=VCTRL}
C {iopin.sym} -1400 -240 0 0 {name=p10 lab=VDD}
C {iopin.sym} -1400 -200 0 0 {name=p11 lab=VSS}
T {Reference (current-mode bandgap): I = Vbe/R1 + VT ln(8)/R0 = 5 uA a leg; R1/R0 ~ 10.7 makes I*R flat in temperature;} -1100 -720 0 0 0.25 0.25 {}
T {res_high_po like the filter's R, so Icp*R and the clamp thresholds I*Rth carry no resistor corner (Icp*R within 2 % over tt, ss, ff).} -1100 -695 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -500 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1080 -470 0 0 {name=l1 lab=PA}
C {lab_pin.sym} -1120 -500 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -1080 -530 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -1080 -500 0 0 {name=l4 lab=VDD}
T {always-on source switch: every PMOS mirror leg has one, so each leg sees the unit's drop} -1060 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1100 -320 0 0 {name=M2 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1080 -290 0 0 {name=l5 lab=NA}
C {lab_pin.sym} -1120 -320 0 0 {name=l6 lab=VGP}
C {lab_pin.sym} -1080 -350 0 0 {name=l7 lab=PA}
C {lab_pin.sym} -1080 -320 0 0 {name=l8 lab=VDD}
T {W4/L2: 5 uA leg at Vov ~0.2 V; L=2 for output resistance and matching} -1060 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} -1100 -140 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} -1080 -110 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} -1120 -140 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -1080 -170 0 0 {name=l11 lab=NA}
T {substrate PNP 3.4x3.4, 1x} -1060 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1100 40 0 0 {name=R1 W=0.35 L=280.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -1100 10 0 0 {name=l12 lab=NA}
C {lab_pin.sym} -1100 70 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} -1120 40 0 0 {name=l14 lab=VSS}
T {R1 = 1.1 x R3: with the PNPs off (start-up) NA sits above NB, so the amplifier raises the current until they conduct} -1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -840 -500 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -820 -470 0 0 {name=l15 lab=PB}
C {lab_pin.sym} -860 -500 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} -820 -530 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -820 -500 0 0 {name=l18 lab=VDD}
T {always-on source switch} -800 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -840 -320 0 0 {name=M4 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -820 -290 0 0 {name=l19 lab=NB}
C {lab_pin.sym} -860 -320 0 0 {name=l20 lab=VGP}
C {lab_pin.sym} -820 -350 0 0 {name=l21 lab=PB}
C {lab_pin.sym} -820 -320 0 0 {name=l22 lab=VDD}
T {as M2} -800 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -840 -140 0 0 {name=R2 W=0.35 L=26.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -840 -170 0 0 {name=l23 lab=NB}
C {lab_pin.sym} -840 -110 0 0 {name=l24 lab=NE2}
C {lab_pin.sym} -860 -140 0 0 {name=l25 lab=VSS}
T {R0: dVbe/R0, the PTAT part. L 26.2 with R1, R3 at 280.1, 254.6 puts the unit current within -0.9 to +1.8 % of the earlier 239.4, 217.6, 25.45 at 27 points, whose leg B had no switch drop} -800 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} -840 40 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=8 spiceprefix=X}
C {lab_pin.sym} -820 70 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} -860 40 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} -820 10 0 0 {name=l28 lab=NE2}
T {8 x Q1: dVbe = VT ln 8} -800 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -840 220 0 0 {name=R3 W=0.35 L=254.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -840 190 0 0 {name=l29 lab=NB}
C {lab_pin.sym} -840 250 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} -860 220 0 0 {name=l31 lab=VSS}
T {as R1} -800 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -580 -500 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -560 -470 0 0 {name=l32 lab=PC}
C {lab_pin.sym} -600 -500 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} -560 -530 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} -560 -500 0 0 {name=l35 lab=VDD}
T {always-on source switch} -540 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -580 -320 0 0 {name=M6 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -560 -290 0 0 {name=l36 lab=VGP}
C {lab_pin.sym} -600 -320 0 0 {name=l37 lab=VGP}
C {lab_pin.sym} -560 -350 0 0 {name=l38 lab=PC}
C {lab_pin.sym} -560 -320 0 0 {name=l39 lab=VDD}
T {mirror master diode; fed by M7, driven by the amplifier} -540 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -580 -140 0 0 {name=M7 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -560 -170 0 0 {name=l40 lab=VGP}
C {lab_pin.sym} -600 -140 0 0 {name=l41 lab=VOA}
C {lab_pin.sym} -560 -110 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} -560 -140 0 0 {name=l43 lab=VSS}
T {W2/L1: the amplifier sets the leg current through this gate} -540 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -580 40 0 0 {name=M8 W=10 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -560 10 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} -600 40 0 0 {name=l45 lab=VOA}
C {lab_pin.sym} -560 70 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} -560 40 0 0 {name=l47 lab=VSS}
T {MOS capacitor ~0.4 pF on VOA: dominant pole of the reference loop, with C6} -540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -580 220 0 0 {name=C6 model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {lab_pin.sym} -580 190 0 0 {name=l387 lab=VOA}
C {lab_pin.sym} -580 250 0 0 {name=l388 lab=VSS}
T {~1 pF MIM: with the MOS capacitor alone the loop peaked near 6 MHz and its amplifier's noise rose 2.7 times there in the pump's output} -540 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -320 -500 0 0 {name=M9 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -300 -470 0 0 {name=l48 lab=TA}
C {lab_pin.sym} -340 -500 0 0 {name=l49 lab=VGP}
C {lab_pin.sym} -300 -530 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} -300 -500 0 0 {name=l51 lab=VDD}
T {amplifier tail, a 5 uA mirror leg} -280 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -320 -320 0 0 {name=M10 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -300 -290 0 0 {name=l52 lab=XA}
C {lab_pin.sym} -340 -320 0 0 {name=l53 lab=NA}
C {lab_pin.sym} -300 -350 0 0 {name=l54 lab=TA}
C {lab_pin.sym} -300 -320 0 0 {name=l55 lab=VDD}
T {lvt pair: input ~0.45-0.8 V (Vbe)} -280 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -60 -320 0 0 {name=M11 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -40 -290 0 0 {name=l56 lab=VOA}
C {lab_pin.sym} -80 -320 0 0 {name=l57 lab=NB}
C {lab_pin.sym} -40 -350 0 0 {name=l58 lab=TA}
C {lab_pin.sym} -40 -320 0 0 {name=l59 lab=VDD}
T {lvt pair, output side} -20 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -320 -140 0 0 {name=M12 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -300 -170 0 0 {name=l60 lab=XA}
C {lab_pin.sym} -340 -140 0 0 {name=l61 lab=XA}
C {lab_pin.sym} -300 -110 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} -300 -140 0 0 {name=l63 lab=VSS}
T {mirror load W1/L2} -280 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 -140 0 0 {name=M13 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 -170 0 0 {name=l64 lab=VOA}
C {lab_pin.sym} -80 -140 0 0 {name=l65 lab=XA}
C {lab_pin.sym} -40 -110 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} -40 -140 0 0 {name=l67 lab=VSS}
T {mirror load} -20 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -500 0 0 {name=M14 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -470 0 0 {name=l68 lab=SU}
C {lab_pin.sym} 180 -500 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 220 -530 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 220 -500 0 0 {name=l71 lab=VDD}
T {start-up pull-up, ~1 uA (L=20 fails the ss model check)} 240 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -320 0 0 {name=M15 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -350 0 0 {name=l72 lab=SU}
C {lab_pin.sym} 180 -320 0 0 {name=l73 lab=VBN}
C {lab_pin.sym} 220 -290 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 220 -320 0 0 {name=l75 lab=VSS}
T {W4/L0.5: a mirror of ~10x the leg: from a fraction of a uA it holds SU low} 240 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -140 0 0 {name=M16 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -170 0 0 {name=l76 lab=VGP}
C {lab_pin.sym} 180 -140 0 0 {name=l77 lab=SU}
C {lab_pin.sym} 220 -110 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 220 -140 0 0 {name=l79 lab=VSS}
T {start-up kick: pulls VGP low while no current flows} 240 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -500 0 0 {name=M17 W=1 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -470 0 0 {name=l80 lab=PD}
C {lab_pin.sym} 440 -500 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 480 -530 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 480 -500 0 0 {name=l83 lab=VDD}
T {always-on source switch} 500 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -320 0 0 {name=M18 W=3.96 L=2 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -290 0 0 {name=l84 lab=VBN}
C {lab_pin.sym} 440 -320 0 0 {name=l85 lab=VGP}
C {lab_pin.sym} 480 -350 0 0 {name=l86 lab=PD}
C {lab_pin.sym} 480 -320 0 0 {name=l87 lab=VDD}
T {4 x W3.96: 20 uA into the NMOS diode; 1 % under M2 so up and down match at mid-window} 500 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -140 0 0 {name=M19 W=4 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -170 0 0 {name=l88 lab=VBN}
C {lab_pin.sym} 440 -140 0 0 {name=l89 lab=VBN}
C {lab_pin.sym} 480 -110 0 0 {name=l90 lab=ND}
C {lab_pin.sym} 480 -140 0 0 {name=l91 lab=VSS}
T {NMOS mirror diode 4 x W4/L2, 20 uA, Vov ~0.15 V: sinks work down to VCTRL 0.45 V. At 5 uA its noise, four times over in the sinks, was most of the pump's} 500 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 40 0 0 {name=M20 W=4 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 10 0 0 {name=l92 lab=ND}
C {lab_pin.sym} 440 40 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 480 70 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 480 40 0 0 {name=l95 lab=VSS}
T {always-on, matches the units' enable switch} 500 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -140 0 0 {name=M21 W=10 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -170 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 700 -140 0 0 {name=l97 lab=VBN}
C {lab_pin.sym} 740 -110 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 740 -140 0 0 {name=l99 lab=VSS}
T {MOS capacitor ~0.35 pF: holds VBN against the sinks' drain kicks} 760 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -500 0 0 {name=M22 W=10 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -470 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 700 -500 0 0 {name=l101 lab=VGP}
C {lab_pin.sym} 740 -530 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 740 -500 0 0 {name=l103 lab=VDD}
T {MOS capacitor: holds VGP against the sources' drain kicks} 760 -550 0 0 0.2 0.2 {}
T {Code: ICP1:ICP0 = 00 01 10 11 -> 1 2 3 4 units of 10 uA (0.5x..2x of 20 uA); PRESET turns every unit off.} -1100 420 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} -1100 580 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -1140 580 0 0 {name=l104 lab=PRESET}
C {lab_pin.sym} -1060 580 0 0 {name=l105 lab=PRB}
C {sky130_stdcells/inv_1.sym} -840 580 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -880 580 0 0 {name=l106 lab=ICP0}
C {lab_pin.sym} -800 580 0 0 {name=l107 lab=I0B}
C {sky130_stdcells/inv_1.sym} -580 580 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -620 580 0 0 {name=l108 lab=ICP1}
C {lab_pin.sym} -540 580 0 0 {name=l109 lab=I1B}
C {sky130_stdcells/nor2_1.sym} -320 580 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -380 560 0 0 {name=l110 lab=I0B}
C {lab_pin.sym} -380 600 0 0 {name=l111 lab=PRESET}
C {lab_pin.sym} -260 580 0 0 {name=l112 lab=E0}
T {E0 = ICP0 and not PRESET} -280 530 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} -60 580 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -120 560 0 0 {name=l113 lab=I1B}
C {lab_pin.sym} -120 600 0 0 {name=l114 lab=PRESET}
C {lab_pin.sym} 0 580 0 0 {name=l115 lab=E1}
T {E1 = ICP1 and not PRESET} -20 530 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 200 580 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 580 0 0 {name=l116 lab=E0}
C {lab_pin.sym} 240 580 0 0 {name=l117 lab=E0B}
C {sky130_stdcells/inv_1.sym} 460 580 0 0 {name=x7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 420 580 0 0 {name=l118 lab=E1}
C {lab_pin.sym} 500 580 0 0 {name=l119 lab=E1B}
C {sky130_fd_pr/pfet_01v8.sym} 980 -500 0 0 {name=M23 W=1 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -470 0 0 {name=l120 lab=PSB}
C {lab_pin.sym} 960 -500 0 0 {name=l121 lab=PRESET}
C {lab_pin.sym} 1000 -530 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} 1000 -500 0 0 {name=l123 lab=VDD}
T {enable B: 2 x 5 uA legs} 1020 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -320 0 0 {name=M24 W=4 L=2 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 -290 0 0 {name=l124 lab=PS}
C {lab_pin.sym} 960 -320 0 0 {name=l125 lab=VGP}
C {lab_pin.sym} 1000 -350 0 0 {name=l126 lab=PSB}
C {lab_pin.sym} 1000 -320 0 0 {name=l127 lab=VDD}
T {source unit, mirror of M6} 1020 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 40 0 0 {name=M25 W=4 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 10 0 0 {name=l128 lab=NS}
C {lab_pin.sym} 960 40 0 0 {name=l129 lab=VBN}
C {lab_pin.sym} 1000 70 0 0 {name=l130 lab=NSB}
C {lab_pin.sym} 1000 40 0 0 {name=l131 lab=VSS}
T {sink unit, mirror of M19} 1020 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 220 0 0 {name=M26 W=4 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 190 0 0 {name=l132 lab=NSB}
C {lab_pin.sym} 960 220 0 0 {name=l133 lab=PRB}
C {lab_pin.sym} 1000 250 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 1000 220 0 0 {name=l135 lab=VSS}
T {enable B} 1020 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -500 0 0 {name=M27 W=1 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -470 0 0 {name=l136 lab=PS0}
C {lab_pin.sym} 1220 -500 0 0 {name=l137 lab=E0B}
C {lab_pin.sym} 1260 -530 0 0 {name=l138 lab=VDD}
C {lab_pin.sym} 1260 -500 0 0 {name=l139 lab=VDD}
T {enable 0: 2 x 5 uA legs} 1280 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -320 0 0 {name=M28 W=4 L=2 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 -290 0 0 {name=l140 lab=PS}
C {lab_pin.sym} 1220 -320 0 0 {name=l141 lab=VGP}
C {lab_pin.sym} 1260 -350 0 0 {name=l142 lab=PS0}
C {lab_pin.sym} 1260 -320 0 0 {name=l143 lab=VDD}
T {source unit, mirror of M6} 1280 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 40 0 0 {name=M29 W=4 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 10 0 0 {name=l144 lab=NS}
C {lab_pin.sym} 1220 40 0 0 {name=l145 lab=VBN}
C {lab_pin.sym} 1260 70 0 0 {name=l146 lab=NS0}
C {lab_pin.sym} 1260 40 0 0 {name=l147 lab=VSS}
T {sink unit, mirror of M19} 1280 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 220 0 0 {name=M30 W=4 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 190 0 0 {name=l148 lab=NS0}
C {lab_pin.sym} 1220 220 0 0 {name=l149 lab=E0}
C {lab_pin.sym} 1260 250 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} 1260 220 0 0 {name=l151 lab=VSS}
T {enable 0} 1280 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -500 0 0 {name=M31 W=1 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -470 0 0 {name=l152 lab=PS1}
C {lab_pin.sym} 1480 -500 0 0 {name=l153 lab=E1B}
C {lab_pin.sym} 1520 -530 0 0 {name=l154 lab=VDD}
C {lab_pin.sym} 1520 -500 0 0 {name=l155 lab=VDD}
T {enable 1: 4 x 5 uA legs} 1540 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -320 0 0 {name=M32 W=4 L=2 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -290 0 0 {name=l156 lab=PS}
C {lab_pin.sym} 1480 -320 0 0 {name=l157 lab=VGP}
C {lab_pin.sym} 1520 -350 0 0 {name=l158 lab=PS1}
C {lab_pin.sym} 1520 -320 0 0 {name=l159 lab=VDD}
T {source unit, mirror of M6} 1540 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 40 0 0 {name=M33 W=4 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 10 0 0 {name=l160 lab=NS}
C {lab_pin.sym} 1480 40 0 0 {name=l161 lab=VBN}
C {lab_pin.sym} 1520 70 0 0 {name=l162 lab=NS1}
C {lab_pin.sym} 1520 40 0 0 {name=l163 lab=VSS}
T {sink unit, mirror of M19} 1540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 220 0 0 {name=M34 W=4 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 190 0 0 {name=l164 lab=NS1}
C {lab_pin.sym} 1480 220 0 0 {name=l165 lab=E1}
C {lab_pin.sym} 1520 250 0 0 {name=l166 lab=VSS}
C {lab_pin.sym} 1520 220 0 0 {name=l167 lab=VSS}
T {enable 1} 1540 170 0 0 0.2 0.2 {}
T {Steering: UP sinks from VCTRL (lowers it, speeds the ring); DN sources into VCTRL from VDD.} 1100 -720 0 0 0.25 0.25 {}
T {The off half of each pair carries the unit current into VDUM, held at VCTRL by the unity-gain amplifier.} 1100 -695 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 -320 0 0 {name=M40 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2040 -290 0 0 {name=l168 lab=VCTRL}
C {lab_pin.sym} 2000 -320 0 0 {name=l169 lab=DNB}
C {lab_pin.sym} 2040 -350 0 0 {name=l170 lab=PS}
C {lab_pin.sym} 2040 -320 0 0 {name=l171 lab=VDD}
T {lvt W2/L0.35 DN switch (lvt: min L 0.35)} 2060 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 -320 0 0 {name=M41 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2300 -290 0 0 {name=l172 lab=VDUM}
C {lab_pin.sym} 2260 -320 0 0 {name=l173 lab=DN}
C {lab_pin.sym} 2300 -350 0 0 {name=l174 lab=PS}
C {lab_pin.sym} 2300 -320 0 0 {name=l175 lab=VDD}
T {its dummy twin} 2320 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 40 0 0 {name=M42 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 10 0 0 {name=l176 lab=VCTRL}
C {lab_pin.sym} 2000 40 0 0 {name=l177 lab=UP}
C {lab_pin.sym} 2040 70 0 0 {name=l178 lab=NS}
C {lab_pin.sym} 2040 40 0 0 {name=l179 lab=VSS}
T {W2/L0.15 UP switch: ~0.1 V at 20 uA} 2060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 40 0 0 {name=M43 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 10 0 0 {name=l180 lab=VDUM}
C {lab_pin.sym} 2260 40 0 0 {name=l181 lab=UPB}
C {lab_pin.sym} 2300 70 0 0 {name=l182 lab=NS}
C {lab_pin.sym} 2300 40 0 0 {name=l183 lab=VSS}
T {its dummy twin} 2320 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2540 -320 0 0 {name=M44 W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2560 -290 0 0 {name=l184 lab=FA}
C {lab_pin.sym} 2520 -320 0 0 {name=l185 lab=VDUM}
C {lab_pin.sym} 2560 -350 0 0 {name=l186 lab=TD}
C {lab_pin.sym} 2560 -320 0 0 {name=l187 lab=VDD}
T {- input: VDUM, fed back through the inverting second stage; W8/L1 lvt in weak inversion: high gm} 2580 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -320 0 0 {name=M45 W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -290 0 0 {name=l188 lab=FB}
C {lab_pin.sym} 2780 -320 0 0 {name=l189 lab=VCTRL}
C {lab_pin.sym} 2820 -350 0 0 {name=l190 lab=TD}
C {lab_pin.sym} 2820 -320 0 0 {name=l191 lab=VDD}
T {+ input: VCTRL} 2840 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 40 0 0 {name=M46 W=4 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 10 0 0 {name=l192 lab=FA}
C {lab_pin.sym} 2520 40 0 0 {name=l193 lab=VBN}
C {lab_pin.sym} 2560 70 0 0 {name=l194 lab=VSS}
C {lab_pin.sym} 2560 40 0 0 {name=l195 lab=VSS}
T {fold sink 20 uA} 2580 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 40 0 0 {name=M47 W=4 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 10 0 0 {name=l196 lab=FB}
C {lab_pin.sym} 2780 40 0 0 {name=l197 lab=VBN}
C {lab_pin.sym} 2820 70 0 0 {name=l198 lab=VSS}
C {lab_pin.sym} 2820 40 0 0 {name=l199 lab=VSS}
T {fold sink 20 uA} 2840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2540 -500 0 0 {name=M48 W=4 L=2 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2560 -470 0 0 {name=l200 lab=TD}
C {lab_pin.sym} 2520 -500 0 0 {name=l201 lab=VGP}
C {lab_pin.sym} 2560 -530 0 0 {name=l202 lab=VDD}
C {lab_pin.sym} 2560 -500 0 0 {name=l203 lab=VDD}
T {tail 20 uA} 2580 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 220 0 0 {name=C1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 190 0 0 {name=l204 lab=VDD}
C {lab_pin.sym} 2800 250 0 0 {name=l205 lab=VDUM}
T {~0.45 pF MIM on VDUM to VDD: takes the short pulses' charge} 2840 170 0 0 0.2 0.2 {}
T {Window clamps (review R2): thresholds VDD - I*Rth, 27-42 mV outside vctrl_hi = vdd-0.75 and 38-65 mV outside vctrl_lo = vdd-1.25} 1100 300 0 0 0.25 0.25 {}
T {(spice/design.spice; tt, ss, ff at 1.71 and 1.89 V, -40 and 105 C). I*Rth holds over the resistor corner and temperature but rises about 2 % from 1.71 to 1.89 V. Each clamp is an OTA driving one device:} 1100 325 0 0 0.25 0.25 {}
T {it draws <= 0.6 uA inside the window at every extreme (28 nA at ff, 105 C, 1.71 V). Past the edge it takes hold only beyond its threshold, up to 65 mV out at 1.89 V.} 1100 350 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 3060 -500 0 0 {name=R4 W=0.35 L=148.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3060 -530 0 0 {name=l206 lab=VDD}
C {lab_pin.sym} 3060 -470 0 0 {name=l207 lab=THI}
C {lab_pin.sym} 3040 -500 0 0 {name=l208 lab=VSS}
T {0.72 V at the 5 uA leg current: THI 27-42 mV above vctrl_hi} 3100 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3060 -320 0 0 {name=R5 W=0.35 L=121.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3060 -350 0 0 {name=l209 lab=THI}
C {lab_pin.sym} 3060 -290 0 0 {name=l210 lab=TLO}
C {lab_pin.sym} 3040 -320 0 0 {name=l211 lab=VSS}
T {0.58 V more: TLO 38-65 mV below vctrl_lo, the spread mostly from VDD} 3100 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3060 40 0 0 {name=M49 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3080 10 0 0 {name=l212 lab=TLO}
C {lab_pin.sym} 3040 40 0 0 {name=l213 lab=VBN}
C {lab_pin.sym} 3080 70 0 0 {name=l214 lab=NT}
C {lab_pin.sym} 3080 40 0 0 {name=l215 lab=VSS}
T {5 uA sink} 3100 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3060 220 0 0 {name=M50 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3080 190 0 0 {name=l216 lab=NT}
C {lab_pin.sym} 3040 220 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} 3080 250 0 0 {name=l218 lab=VSS}
C {lab_pin.sym} 3080 220 0 0 {name=l219 lab=VSS}
T {always-on switch, as the units} 3100 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3320 -320 0 0 {name=M51 W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3340 -290 0 0 {name=l220 lab=VSS}
C {lab_pin.sym} 3300 -320 0 0 {name=l221 lab=VCTRL}
C {lab_pin.sym} 3340 -350 0 0 {name=l222 lab=G1}
C {lab_pin.sym} 3340 -320 0 0 {name=l223 lab=VDD}
T {follower: VCTRL + Vsg into the OTA (a gate on VCTRL). W8 keeps Vsg low, so the OTA pair stays in saturation at ss, -40 C, 1.71 V} 3360 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3580 -320 0 0 {name=M52 W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3600 -290 0 0 {name=l224 lab=VSS}
C {lab_pin.sym} 3560 -320 0 0 {name=l225 lab=TLO}
C {lab_pin.sym} 3600 -350 0 0 {name=l226 lab=G2}
C {lab_pin.sym} 3600 -320 0 0 {name=l227 lab=VDD}
T {follower: TLO + Vsg, matched to M51} 3620 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3320 -500 0 0 {name=M53 W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3340 -470 0 0 {name=l228 lab=G1}
C {lab_pin.sym} 3300 -500 0 0 {name=l229 lab=VGP}
C {lab_pin.sym} 3340 -530 0 0 {name=l230 lab=VDD}
C {lab_pin.sym} 3340 -500 0 0 {name=l231 lab=VDD}
T {follower bias ~2.5 uA} 3360 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3580 -500 0 0 {name=M54 W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3600 -470 0 0 {name=l232 lab=G2}
C {lab_pin.sym} 3560 -500 0 0 {name=l233 lab=VGP}
C {lab_pin.sym} 3600 -530 0 0 {name=l234 lab=VDD}
C {lab_pin.sym} 3600 -500 0 0 {name=l235 lab=VDD}
T {follower bias ~2.5 uA} 3620 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3320 40 0 0 {name=M55 W=4 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3340 10 0 0 {name=l236 lab=XL}
C {lab_pin.sym} 3300 40 0 0 {name=l237 lab=G1}
C {lab_pin.sym} 3340 70 0 0 {name=l238 lab=TL}
C {lab_pin.sym} 3340 40 0 0 {name=l239 lab=VSS}
T {+ input (diode side): G1} 3360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3580 40 0 0 {name=M56 W=4 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3600 10 0 0 {name=l240 lab=CLO}
C {lab_pin.sym} 3560 40 0 0 {name=l241 lab=G2}
C {lab_pin.sym} 3600 70 0 0 {name=l242 lab=TL}
C {lab_pin.sym} 3600 40 0 0 {name=l243 lab=VSS}
T {- input: G2} 3620 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3840 -500 0 0 {name=M57 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3860 -470 0 0 {name=l244 lab=XL}
C {lab_pin.sym} 3820 -500 0 0 {name=l245 lab=XL}
C {lab_pin.sym} 3860 -530 0 0 {name=l246 lab=VDD}
C {lab_pin.sym} 3860 -500 0 0 {name=l247 lab=VDD}
T {mirror load W4/L1: Vsg ~0.2 V under W1/L2, so XL stays above TL at ss, -40 C (the pair sat in triode)} 3880 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 -500 0 0 {name=M58 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4120 -470 0 0 {name=l248 lab=CLO}
C {lab_pin.sym} 4080 -500 0 0 {name=l249 lab=XL}
C {lab_pin.sym} 4120 -530 0 0 {name=l250 lab=VDD}
C {lab_pin.sym} 4120 -500 0 0 {name=l251 lab=VDD}
T {mirror load: CLO at VDD while VCTRL > TLO} 4140 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3320 220 0 0 {name=M59 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3340 190 0 0 {name=l252 lab=TL}
C {lab_pin.sym} 3300 220 0 0 {name=l253 lab=VBN}
C {lab_pin.sym} 3340 250 0 0 {name=l254 lab=VSS}
C {lab_pin.sym} 3340 220 0 0 {name=l255 lab=VSS}
T {tail 5 uA} 3360 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3840 -320 0 0 {name=M60 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3860 -290 0 0 {name=l256 lab=VCTRL}
C {lab_pin.sym} 3820 -320 0 0 {name=l257 lab=CLO}
C {lab_pin.sym} 3860 -350 0 0 {name=l258 lab=VDD}
C {lab_pin.sym} 3860 -320 0 0 {name=l259 lab=VDD}
T {clamp source, lvt: CLO only falls to ~0.5 V. L2 keeps its leakage with CLO at VDD to 5 nA at ff, 105 C (130 nA at L 0.5)} 3880 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3840 40 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 3840 10 0 0 {name=l260 lab=VDD}
C {lab_pin.sym} 3840 70 0 0 {name=l261 lab=CLO}
T {compensation of the clamp loop (one high-impedance node)} 3880 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -140 0 0 {name=M61 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 -170 0 0 {name=l262 lab=VDD}
C {lab_pin.sym} 4080 -140 0 0 {name=l263 lab=VCTRL}
C {lab_pin.sym} 4120 -110 0 0 {name=l264 lab=F1}
C {lab_pin.sym} 4120 -140 0 0 {name=l265 lab=VSS}
T {follower: VCTRL - Vgs into the OTA (a gate on VCTRL)} 4140 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4360 -140 0 0 {name=M62 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 -170 0 0 {name=l266 lab=VDD}
C {lab_pin.sym} 4340 -140 0 0 {name=l267 lab=THI}
C {lab_pin.sym} 4380 -110 0 0 {name=l268 lab=F2}
C {lab_pin.sym} 4380 -140 0 0 {name=l269 lab=VSS}
T {follower: THI - Vgs, matched to M61} 4400 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 220 0 0 {name=M63 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 190 0 0 {name=l270 lab=F1}
C {lab_pin.sym} 4080 220 0 0 {name=l271 lab=VBN}
C {lab_pin.sym} 4120 250 0 0 {name=l272 lab=VSS}
C {lab_pin.sym} 4120 220 0 0 {name=l273 lab=VSS}
T {follower bias ~2.5 uA} 4140 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4360 220 0 0 {name=M64 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 190 0 0 {name=l274 lab=F2}
C {lab_pin.sym} 4340 220 0 0 {name=l275 lab=VBN}
C {lab_pin.sym} 4380 250 0 0 {name=l276 lab=VSS}
C {lab_pin.sym} 4380 220 0 0 {name=l277 lab=VSS}
T {follower bias ~2.5 uA} 4400 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4360 -500 0 0 {name=M65 W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4380 -470 0 0 {name=l278 lab=TH}
C {lab_pin.sym} 4340 -500 0 0 {name=l279 lab=VGP}
C {lab_pin.sym} 4380 -530 0 0 {name=l280 lab=VDD}
C {lab_pin.sym} 4380 -500 0 0 {name=l281 lab=VDD}
T {OTA tail ~2.5 uA} 4400 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4620 -320 0 0 {name=M66 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4640 -290 0 0 {name=l282 lab=XH}
C {lab_pin.sym} 4600 -320 0 0 {name=l283 lab=F1}
C {lab_pin.sym} 4640 -350 0 0 {name=l284 lab=TH}
C {lab_pin.sym} 4640 -320 0 0 {name=l285 lab=VDD}
T {+ input (diode side): F1} 4660 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4880 -320 0 0 {name=M67 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4900 -290 0 0 {name=l286 lab=CHI}
C {lab_pin.sym} 4860 -320 0 0 {name=l287 lab=F2}
C {lab_pin.sym} 4900 -350 0 0 {name=l288 lab=TH}
C {lab_pin.sym} 4900 -320 0 0 {name=l289 lab=VDD}
T {- input: F2} 4920 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4620 40 0 0 {name=M68 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4640 10 0 0 {name=l290 lab=XH}
C {lab_pin.sym} 4600 40 0 0 {name=l291 lab=XH}
C {lab_pin.sym} 4640 70 0 0 {name=l292 lab=VSS}
C {lab_pin.sym} 4640 40 0 0 {name=l293 lab=VSS}
T {mirror load} 4660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4880 40 0 0 {name=M69 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4900 10 0 0 {name=l294 lab=CHI}
C {lab_pin.sym} 4860 40 0 0 {name=l295 lab=XH}
C {lab_pin.sym} 4900 70 0 0 {name=l296 lab=VSS}
C {lab_pin.sym} 4900 40 0 0 {name=l297 lab=VSS}
T {mirror load: CHI at VSS while VCTRL < THI} 4920 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5140 40 0 0 {name=M70 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5160 10 0 0 {name=l298 lab=VCTRL}
C {lab_pin.sym} 5120 40 0 0 {name=l299 lab=CHI}
C {lab_pin.sym} 5160 70 0 0 {name=l300 lab=VSS}
C {lab_pin.sym} 5160 40 0 0 {name=l301 lab=VSS}
T {clamp sink W4: CHI only rises to ~0.85 V; off with CHI at VSS inside the window} 5180 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5140 220 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 5140 190 0 0 {name=l302 lab=CHI}
C {lab_pin.sym} 5140 250 0 0 {name=l303 lab=VSS}
T {compensation of the clamp loop (one high-impedance node)} 5180 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 40 0 0 {name=M71 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 10 0 0 {name=l304 lab=VCTRL}
C {lab_pin.sym} 5380 40 0 0 {name=l305 lab=PRESET}
C {lab_pin.sym} 5420 70 0 0 {name=l306 lab=VPO}
C {lab_pin.sym} 5420 40 0 0 {name=l307 lab=VSS}
T {preset transmission gate, strong (~1 kOhm): inside the buffer's loop, which senses VCTRL itself} 5440 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 -320 0 0 {name=M72 W=10 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5420 -290 0 0 {name=l308 lab=VCTRL}
C {lab_pin.sym} 5380 -320 0 0 {name=l309 lab=PRB}
C {lab_pin.sym} 5420 -350 0 0 {name=l310 lab=VPO}
C {lab_pin.sym} 5420 -320 0 0 {name=l311 lab=VDD}
T {its pfet} 5440 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2540 440 0 0 {name=M73 W=4 L=1 nf=1 mult=6 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2560 470 0 0 {name=l312 lab=VDUM}
C {lab_pin.sym} 2520 440 0 0 {name=l313 lab=OD}
C {lab_pin.sym} 2560 410 0 0 {name=l314 lab=VDD}
C {lab_pin.sym} 2560 440 0 0 {name=l315 lab=VDD}
T {second stage 6 x W4/L1, 60 uA: M92's current density, so OD sits at XD. With up or down held 20 uA more or less flows here, and at 40 uA it rang (40 % overshoot at code 01)} 2580 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 440 0 0 {name=M74 W=4 L=2 nf=1 mult=12 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 410 0 0 {name=l316 lab=VDUM}
C {lab_pin.sym} 2780 440 0 0 {name=l317 lab=VBN}
C {lab_pin.sym} 2820 470 0 0 {name=l318 lab=VSS}
C {lab_pin.sym} 2820 440 0 0 {name=l319 lab=VSS}
T {second-stage load 60 uA} 2840 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 620 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 590 0 0 {name=l320 lab=VDUM}
C {lab_pin.sym} 2800 650 0 0 {name=l321 lab=OD}
T {Miller capacitor ~0.9 pF from VDUM to OD. OD is held from VDD, so above the amplifier's bandwidth VDUM follows VDD as VCTRL does} 2840 570 0 0 0.2 0.2 {}
T {Preset buffer (design review L1): VPRE is the bias cell's unbuffered replica node (10 to 20 kOhm), and C1 behind R held VCTRL 0.6 to 0.7 of its offset away from it. A two-stage amplifier now drives the preset gate and senses VCTRL itself.} 5700 -720 0 0 0.25 0.25 {}
T {It loads VPRE with one gate, runs only while PRESET is high, and takes its bias from its own resistor reference: from VGP it followed the reference loop's ringing after a cold start (7 mV at tt).} 5700 -695 0 0 0.25 0.25 {}
T {Off, VPO is tied to VDUM, so the open preset gate has no voltage across it and leaks nothing into VCTRL.} 5700 -670 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5700 -500 0 0 {name=M75 W=4 L=2 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5720 -470 0 0 {name=l322 lab=VGB}
C {lab_pin.sym} 5680 -500 0 0 {name=l323 lab=VGB}
C {lab_pin.sym} 5720 -530 0 0 {name=l324 lab=VDD}
C {lab_pin.sym} 5720 -500 0 0 {name=l325 lab=VDD}
T {bias diode, two legs: about 10 uA from RB} 5740 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5700 -320 0 0 {name=R6 W=0.35 L=128 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5700 -350 0 0 {name=l326 lab=VGB}
C {lab_pin.sym} 5700 -290 0 0 {name=l327 lab=RBS}
C {lab_pin.sym} 5680 -320 0 0 {name=l328 lab=VSS}
T {L 128 (~128 kOhm): (VDD - VSG)/R, 7 to 12 uA over the corners; the buffer needs no accuracy} 5740 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5700 -140 0 0 {name=M76 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5720 -170 0 0 {name=l329 lab=RBS}
C {lab_pin.sym} 5680 -140 0 0 {name=l330 lab=PRESET}
C {lab_pin.sym} 5720 -110 0 0 {name=l331 lab=VSS}
C {lab_pin.sym} 5720 -140 0 0 {name=l332 lab=VSS}
T {reference switch} 5740 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5700 40 0 0 {name=M77 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5720 70 0 0 {name=l333 lab=VGB}
C {lab_pin.sym} 5680 40 0 0 {name=l334 lab=PRESET}
C {lab_pin.sym} 5720 10 0 0 {name=l335 lab=VDD}
C {lab_pin.sym} 5720 40 0 0 {name=l336 lab=VDD}
T {holds VGB at VDD while off} 5740 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5960 -500 0 0 {name=M78 W=1 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5980 -470 0 0 {name=l337 lab=BSW}
C {lab_pin.sym} 5940 -500 0 0 {name=l338 lab=PRB}
C {lab_pin.sym} 5980 -530 0 0 {name=l339 lab=VDD}
C {lab_pin.sym} 5980 -500 0 0 {name=l340 lab=VDD}
T {tail switches} 6000 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5960 -320 0 0 {name=M79 W=4 L=2 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5980 -290 0 0 {name=l341 lab=BT}
C {lab_pin.sym} 5940 -320 0 0 {name=l342 lab=VGB}
C {lab_pin.sym} 5980 -350 0 0 {name=l343 lab=BSW}
C {lab_pin.sym} 5980 -320 0 0 {name=l344 lab=VDD}
T {tail 20 uA} 6000 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6220 -320 0 0 {name=M80 W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6240 -290 0 0 {name=l345 lab=BX}
C {lab_pin.sym} 6200 -320 0 0 {name=l346 lab=VCTRL}
C {lab_pin.sym} 6240 -350 0 0 {name=l347 lab=BT}
C {lab_pin.sym} 6240 -320 0 0 {name=l348 lab=VDD}
T {- input (diode side): VCTRL, the dummy amplifier's pair} 6260 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6480 -320 0 0 {name=M81 W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6500 -290 0 0 {name=l349 lab=BO}
C {lab_pin.sym} 6460 -320 0 0 {name=l350 lab=VPRE}
C {lab_pin.sym} 6500 -350 0 0 {name=l351 lab=BT}
C {lab_pin.sym} 6500 -320 0 0 {name=l352 lab=VDD}
T {+ input: VPRE, the node's only load} 6520 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6220 40 0 0 {name=M82 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6240 10 0 0 {name=l353 lab=BX}
C {lab_pin.sym} 6200 40 0 0 {name=l354 lab=BX}
C {lab_pin.sym} 6240 70 0 0 {name=l355 lab=VSS}
C {lab_pin.sym} 6240 40 0 0 {name=l356 lab=VSS}
T {mirror load, 5 uA/um} 6260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6480 40 0 0 {name=M83 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6500 10 0 0 {name=l357 lab=BO}
C {lab_pin.sym} 6460 40 0 0 {name=l358 lab=BX}
C {lab_pin.sym} 6500 70 0 0 {name=l359 lab=VSS}
C {lab_pin.sym} 6500 40 0 0 {name=l360 lab=VSS}
T {mirror load} 6520 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6480 220 0 0 {name=M84 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6500 190 0 0 {name=l361 lab=BO}
C {lab_pin.sym} 6460 220 0 0 {name=l362 lab=PRB}
C {lab_pin.sym} 6500 250 0 0 {name=l363 lab=VSS}
C {lab_pin.sym} 6500 220 0 0 {name=l364 lab=VSS}
T {holds BO low while off} 6520 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6740 -500 0 0 {name=M85 W=1 L=0.15 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6760 -470 0 0 {name=l365 lab=BLS}
C {lab_pin.sym} 6720 -500 0 0 {name=l366 lab=PRB}
C {lab_pin.sym} 6760 -530 0 0 {name=l367 lab=VDD}
C {lab_pin.sym} 6760 -500 0 0 {name=l368 lab=VDD}
T {load switches} 6780 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6740 -320 0 0 {name=M86 W=4 L=2 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6760 -290 0 0 {name=l369 lab=VPO}
C {lab_pin.sym} 6720 -320 0 0 {name=l370 lab=VGB}
C {lab_pin.sym} 6760 -350 0 0 {name=l371 lab=BLS}
C {lab_pin.sym} 6760 -320 0 0 {name=l372 lab=VDD}
T {load 80 uA: sources 40 uA within 3.3 mV at every extreme} 6780 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6740 40 0 0 {name=M87 W=16 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6760 10 0 0 {name=l373 lab=VPO}
C {lab_pin.sym} 6720 40 0 0 {name=l374 lab=BO}
C {lab_pin.sym} 6760 70 0 0 {name=l375 lab=VSS}
C {lab_pin.sym} 6760 40 0 0 {name=l376 lab=VSS}
T {W16/L1 at 80 uA: the mirror's 5 uA/um, so BO sits at BX with no load (no systematic offset); sinks 100 uA within 3.6 mV} 6780 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7000 40 0 0 {name=C5 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 7000 10 0 0 {name=l377 lab=VPO}
C {lab_pin.sym} 7000 70 0 0 {name=l378 lab=BO}
T {Miller capacitor ~0.5 pF: 8 to 28 MHz unity gain, at least 49 deg with the filter through the preset gate, loads of +-30 and -100 uA} 7040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7260 40 0 0 {name=M88 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7280 10 0 0 {name=l379 lab=VPO}
C {lab_pin.sym} 7240 40 0 0 {name=l380 lab=PRB}
C {lab_pin.sym} 7280 70 0 0 {name=l381 lab=VDUM}
C {lab_pin.sym} 7280 40 0 0 {name=l382 lab=VSS}
T {ties VPO to VDUM while off, weakly (100 to 300 kOhm): C5 to BO, held low, put 0.5 pF from VDUM to VSS through a strong tie, so VDUM lagged VCTRL under supply ripple} 7300 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7260 -320 0 0 {name=M89 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7280 -290 0 0 {name=l383 lab=VPO}
C {lab_pin.sym} 7240 -320 0 0 {name=l384 lab=PRESET}
C {lab_pin.sym} 7280 -350 0 0 {name=l385 lab=VDUM}
C {lab_pin.sym} 7280 -320 0 0 {name=l386 lab=VDD}
T {its pfet} 7300 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 800 0 0 {name=M90 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 770 0 0 {name=l389 lab=XD}
C {lab_pin.sym} 2520 800 0 0 {name=l390 lab=VCAS}
C {lab_pin.sym} 2560 830 0 0 {name=l391 lab=FA}
C {lab_pin.sym} 2560 800 0 0 {name=l392 lab=VSS}
T {cascode} 2580 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 800 0 0 {name=M91 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 770 0 0 {name=l393 lab=OD}
C {lab_pin.sym} 2780 800 0 0 {name=l394 lab=VCAS}
C {lab_pin.sym} 2820 830 0 0 {name=l395 lab=FB}
C {lab_pin.sym} 2820 800 0 0 {name=l396 lab=VSS}
T {cascode} 2840 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3060 800 0 0 {name=M92 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3080 830 0 0 {name=l397 lab=XD}
C {lab_pin.sym} 3040 800 0 0 {name=l398 lab=XD}
C {lab_pin.sym} 3080 770 0 0 {name=l399 lab=VDD}
C {lab_pin.sym} 3080 800 0 0 {name=l400 lab=VDD}
T {mirror diode, 10 uA} 3100 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3320 800 0 0 {name=M93 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3340 830 0 0 {name=l401 lab=OD}
C {lab_pin.sym} 3300 800 0 0 {name=l402 lab=XD}
C {lab_pin.sym} 3340 770 0 0 {name=l403 lab=VDD}
C {lab_pin.sym} 3340 800 0 0 {name=l404 lab=VDD}
T {mirror output: OD} 3360 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3580 800 0 0 {name=M94 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3600 830 0 0 {name=l405 lab=VCAS}
C {lab_pin.sym} 3560 800 0 0 {name=l406 lab=VGP}
C {lab_pin.sym} 3600 770 0 0 {name=l407 lab=VDD}
C {lab_pin.sym} 3600 800 0 0 {name=l408 lab=VDD}
T {cascode bias 5 uA} 3620 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3840 800 0 0 {name=M95 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3860 770 0 0 {name=l409 lab=VCAS}
C {lab_pin.sym} 3820 800 0 0 {name=l410 lab=VCAS}
C {lab_pin.sym} 3860 830 0 0 {name=l411 lab=VSS}
C {lab_pin.sym} 3860 800 0 0 {name=l412 lab=VSS}
T {W1/L4 diode: VCAS about 1 V, so the fold nodes sit near 0.25 V} 3880 750 0 0 0.2 0.2 {}
T {Dummy amplifier: the pfet-lvt pair folds into nfet cascodes under a pfet mirror, so its output OD and the second stage (M73, from VDD) are held from VDD. With an nfet mirror and an nfet second stage, VDUM was held from VSS above the amplifier's 15 MHz, and under the 20 MHz supply ripple it stood 1.1 V/V away from VCTRL (tt).} 2540 700 0 0 0.25 0.25 {}
T {The charge of PS and NS at each switching and the pair's gate current then moved VCTRL against VDD.} 2540 725 0 0 0.25 0.25 {}
