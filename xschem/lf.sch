v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VCTRL}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 0 -100 0 0 {name=R1 W=0.69 L=10.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=VCTRL}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=NC1}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=VDD}
T {res_high_po W0.69: the zero resistor; same material as the pump's reference resistors, so Icp*R holds over the R corner} 40 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 20 0 0 {name=C1 model=cap_mim_m3_1 W=29.4 L=29.4 MF=16 spiceprefix=X}
C {lab_pin.sym} 0 -10 0 0 {name=l4 lab=NC1}
C {lab_pin.sym} 0 50 0 0 {name=l5 lab=VDD}
T {C1: 16 MIM units of 29.4 um square, ~2 fF/um2; to VDD so VDD-VCTRL holds under supply ripple} 40 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -40 0 0 {name=C2 model=cap_mim_m3_1 W=33.0 L=33.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -70 0 0 {name=l6 lab=VCTRL}
C {lab_pin.sym} 300 -10 0 0 {name=l7 lab=VDD}
T {C2: one MIM unit, 33.0 um square; >= 2 pF (review R12)} 340 -90 0 0 0.2 0.2 {}
