* kintrak design parameters that more than one bench reads.
* The control window [vctrl_lo, vctrl_hi] (specification, "The check: rows, benches and figures"):
* the ring bench and the pump bench both sweep it; cp clamps Vctrl to it. Written in {vdd}, fixed for
* all corners. Owner: the ring's design (benches/ring.py measures it at each corner).
* Fast end VDD - 1.25 V: at 1.71 V (ss) the ring's tails keep 0.13 V of VDS - VDSAT there and every
*   band oscillates (ring bench tail_margin_b*; at VDD - 1.25 V, 0.46 V at ss, the pump keeps 0.25 V).
* Slow end VDD - 0.75 V: the slowest band still oscillates with its gain within 1.3x of its largest
*   (ring bench gain_ratio 1.15 tt, 1.30 ss, 1.11 ff); at 1.89 V (ff) it is 1.14 V, 0.75 V from VDD.
* Over the window f falls as Vctrl rises (UP lowers Vctrl and speeds the ring).
.param vctrl_lo = {vdd - 1.25}
.param vctrl_hi = {vdd - 0.75}
