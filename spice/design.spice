* kintrak design parameters that more than one bench reads.
* The control window [vctrl_lo, vctrl_hi] (specification, "The check: rows, benches and figures"):
* the ring bench and the pump bench both sweep it; cp clamps Vctrl to it. Written in {vdd}.
* First values; the ring bench sets them (owner of this file: the ring's design).
.param vctrl_lo = {vdd - 1.0}
.param vctrl_hi = {vdd - 0.6}
