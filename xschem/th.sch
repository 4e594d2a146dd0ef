v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {th: track/hold of the master's buffered load bias VBP (never the filter node, review R6)} -400 -400 0 0 0.3 0.3 {}
T {Tracks while REF, REF delayed by the kit delay chain (>= 1.5 ns at ff) and EN are all high: from about 2 ns after REF rises to REF's fall; holds otherwise} -400 -360 0 0 0.2 0.2 {}
T {Measured alone (VBP from 1 kOhm and 50 fF, 0.7-1.3 V): hold error below 0.65 mV at every corner; track from 2.0 (ff), 2.75 (tt), 2.2 (ss) ns after REF rises to 60-90 ps after it falls; 33-39 uW} -400 -300 0 0 0.2 0.2 {}
T {Hold cap 1 pF MIM to VDD, so VDD - VHOLD holds under supply ripple as VDD - VBP does; transmission gate with half-size dummies switched after the main devices} -400 -330 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=VBP}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=REF}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=EN}
C {opin.sym} -400 -210 0 0 {name=p4 lab=VHOLD}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VSS}
C {sky130_stdcells/dlygate4sd3_1.sym} 0 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=REF}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=D1}
T {kit delay gate 1 of 7: 0.27 ns at ff, 0.38 at tt, 0.3 at ss each; 7 give >= 1.5 ns at ff, about 2.7 ns at tt} 70 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 420 0 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 380 0 0 0 {name=l3 lab=D1}
C {lab_pin.sym} 460 0 0 0 {name=l4 lab=D2}
C {sky130_stdcells/dlygate4sd3_1.sym} 840 0 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 800 0 0 0 {name=l5 lab=D2}
C {lab_pin.sym} 880 0 0 0 {name=l6 lab=D3}
C {sky130_stdcells/dlygate4sd3_1.sym} 1260 0 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1220 0 0 0 {name=l7 lab=D3}
C {lab_pin.sym} 1300 0 0 0 {name=l8 lab=D4}
C {sky130_stdcells/dlygate4sd3_1.sym} 1680 0 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1640 0 0 0 {name=l9 lab=D4}
C {lab_pin.sym} 1720 0 0 0 {name=l10 lab=D5}
C {sky130_stdcells/dlygate4sd3_1.sym} 2100 0 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2060 0 0 0 {name=l11 lab=D5}
C {lab_pin.sym} 2140 0 0 0 {name=l12 lab=D6}
C {sky130_stdcells/dlygate4sd3_1.sym} 0 260 0 0 {name=x7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 260 0 0 {name=l13 lab=D6}
C {lab_pin.sym} 40 260 0 0 {name=l14 lab=REFD}
C {sky130_stdcells/nand3_1.sym} 420 260 0 0 {name=x20 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 220 0 0 {name=l15 lab=REF}
C {lab_pin.sym} 360 260 0 0 {name=l16 lab=REFD}
C {lab_pin.sym} 360 300 0 0 {name=l17 lab=EN}
C {lab_pin.sym} 480 260 0 0 {name=l18 lab=G0}
T {track window: low while REF, REFD and EN are high; it ends at REF's fall, not the delayed fall} 490 200 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 840 260 0 0 {name=x21 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 800 260 0 0 {name=l19 lab=G0}
C {lab_pin.sym} 880 260 0 0 {name=l20 lab=TRK}
T {TRK: main nfet gate} 910 200 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1260 260 0 0 {name=x22 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1220 260 0 0 {name=l21 lab=TRK}
C {lab_pin.sym} 1300 260 0 0 {name=l22 lab=TRKB}
T {TRKB = not TRK, one gate later: main pfet gate and the nfet dummy's gate, so the nfet dummy opens after the main nfet has shut} 1330 200 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1680 260 0 0 {name=x23 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1640 260 0 0 {name=l23 lab=TRKB}
C {lab_pin.sym} 1720 260 0 0 {name=l24 lab=TRKD}
T {TRKD: the pfet dummy's gate, one gate after the main pfet shuts} 1750 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 260 0 0 {name=M1 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l25 lab=VHOLD}
C {lab_pin.sym} 2080 260 0 0 {name=l26 lab=TRK}
C {lab_pin.sym} 2120 290 0 0 {name=l27 lab=VBP}
C {lab_pin.sym} 2120 260 0 0 {name=l28 lab=VSS}
T {W/L=2/0.15 switch: with M2 at most 6 kOhm over 0.6-1.4 V at every corner (tau 6 ns with 1 pF, 30-40 % of an error a 2.2-2.8 ns window); W=4 halves tau but raises the switching kick into VBP by about half} 2170 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M2 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l29 lab=VHOLD}
C {lab_pin.sym} -20 520 0 0 {name=l30 lab=TRKB}
C {lab_pin.sym} 20 490 0 0 {name=l31 lab=VBP}
C {lab_pin.sym} 20 520 0 0 {name=l32 lab=VDD}
T {W/L=4/0.15: twice the nfet for the weak pfet (|Vt| near 1 V); its injected charge has the opposite sign to M1s} 70 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=M3 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 490 0 0 {name=l33 lab=VHOLD}
C {lab_pin.sym} 400 520 0 0 {name=l34 lab=TRKB}
C {lab_pin.sym} 440 550 0 0 {name=l35 lab=VHOLD}
C {lab_pin.sym} 440 520 0 0 {name=l36 lab=VSS}
T {half-size nfet dummy W=1: takes back the charge M1 leaves on VHOLD} 490 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 520 0 0 {name=M4 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 550 0 0 {name=l37 lab=VHOLD}
C {lab_pin.sym} 820 520 0 0 {name=l38 lab=TRKD}
C {lab_pin.sym} 860 490 0 0 {name=l39 lab=VHOLD}
C {lab_pin.sym} 860 520 0 0 {name=l40 lab=VDD}
T {half-size pfet dummy W=2: takes back the charge M2 leaves on VHOLD} 910 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 520 0 0 {name=M5 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 490 0 0 {name=l41 lab=VBP}
C {lab_pin.sym} 1240 520 0 0 {name=l42 lab=TRKB}
C {lab_pin.sym} 1280 550 0 0 {name=l43 lab=VBP}
C {lab_pin.sym} 1280 520 0 0 {name=l44 lab=VSS}
T {half-size nfet dummy on the VBP side, W=1: the net charge pushed into the master's VBP at each switching is near zero (ring jitter)} 1330 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 520 0 0 {name=M6 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 550 0 0 {name=l45 lab=VBP}
C {lab_pin.sym} 1660 520 0 0 {name=l46 lab=TRKD}
C {lab_pin.sym} 1700 490 0 0 {name=l47 lab=VBP}
C {lab_pin.sym} 1700 520 0 0 {name=l48 lab=VDD}
T {half-size pfet dummy on the VBP side, W=2} 1750 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 520 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 490 0 0 {name=l49 lab=VHOLD}
C {lab_pin.sym} 2100 550 0 0 {name=l50 lab=VDD}
T {hold cap 22 x 22 um cap_mim_m3_1, about 1 pF: 1 fC of leftover charge is 1 mV; top plate on VHOLD, bottom plate on VDD} 2170 460 0 0 0.2 0.2 {}
