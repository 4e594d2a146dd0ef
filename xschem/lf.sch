v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VCTRL}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VDD}
T {lf: second-order loop filter, R + C1 in series and C2 in parallel, both to VDD (VDD - VCTRL holds under supply ripple).} -400 -600 0 0 0.2 0.2 {}
T {Sized from the ring's measured gain (design review R1): open loop L(s) = Icp Kvco Z(s) exp(-s T/2) / (N s), T/2 = 5 ns sampling delay,} -400 -580 0 0 0.2 0.2 {}
T {Z = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2))), N = 8, code 01. R = 8.5 kOhm, C1 = 40.1 pF, C2 = 2.33 pF (tt values;} -400 -560 0 0 0.2 0.2 {}
T {C2 stays >= 2 pF at the low cap corner, review R12): zero 0.47 MHz, pole 8.5 MHz. Model bench, clean-clone CI of commit 957684f: R and C from its filter fit,} -400 -540 0 0 0.2 0.2 {}
T {Icp the mean of up and down at code 01, Kvco at 800 MHz in the band the search took, then the model's unity gain and phase margin:} -400 -520 0 0 0.2 0.2 {}
T {tt: Icp 19.68 uA, R 8.50 k, C1 40.1 p, C2 2.33 p, Kvco -1.293 GHz/V (band 2) -> unity gain 3.75 MHz, phase margin 52.3 deg} -400 -500 0 0 0.2 0.2 {}
T {ss: Icp 16.89 uA, R 9.95 k, C1 44.9 p, C2 2.62 p, Kvco -1.399 GHz/V (band 3) -> 3.82 MHz, 47.2 deg} -400 -480 0 0 0.2 0.2 {}
T {ff: Icp 23.05 uA, R 7.17 k, C1 35.4 p, C2 2.06 p, Kvco -1.150 GHz/V (band 1) -> 3.47 MHz, 56.6 deg} -400 -460 0 0 0.2 0.2 {}
T {Icp*R holds over the R corner, because the pump's reference resistors are res_high_po too. The plan's sizes (R 5.4 k, C1 28 p, C2 2.2 p, for 2 GHz/V) give 2.5 MHz at the measured 1.2 GHz/V.} -400 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -100 0 0 {name=R1 W=0.69 L=16.93 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=VCTRL}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=NC1}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=VDD}
T {res_high_po W0.69: the zero resistor; same material as the pump's reference resistors, so Icp*R holds over the R corner} 40 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 20 0 0 {name=C1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=20 spiceprefix=X}
C {lab_pin.sym} 0 -10 0 0 {name=l4 lab=NC1}
C {lab_pin.sym} 0 50 0 0 {name=l5 lab=VDD}
T {C1: 20 MIM units of 31.5 um square, ~2 fF/um2; to VDD so VDD-VCTRL holds under supply ripple} 40 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -40 0 0 {name=C2 model=cap_mim_m3_1 W=34.0 L=34.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -70 0 0 {name=l6 lab=VCTRL}
C {lab_pin.sym} 300 -10 0 0 {name=l7 lab=VDD}
T {C2: one MIM unit, 34.0 um square; >= 2 pF (review R12)} 340 -90 0 0 0.2 0.2 {}
