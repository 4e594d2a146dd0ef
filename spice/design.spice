* kintrak design parameters that more than one bench reads.
* The control window [vctrl_lo, vctrl_hi] (specification, "The check: rows, benches and figures"):
* the ring bench and the pump bench both sweep it; cp clamps Vctrl to it. Written in {vdd}, fixed for
* all corners. Owner: the ring's design (benches/ring.py measures it at each corner).
* Fast end: VDD - 1.25 V keeps the ring's tails saturated at 1.71 V (ring bench: tail_margin_b*).
* Slow end: VDD - 0.75 V keeps the slowest band oscillating with its gain within 4x of its largest.
.param vctrl_lo = {vdd - 1.25}
.param vctrl_hi = {vdd - 0.75}
