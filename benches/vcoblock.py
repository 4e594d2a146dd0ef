"""The drawn block alone: band 3's frequency at the control window's fast end (VCTRL = VDD - 1.25 V).
The taps carry two d2s input pairs as plain devices (ring_d2s_dummy, drawn in the block), the load
of every other ring stage, because a row of this configuration is judged on drawn cells only."""

import kt
import ringsim


# The dummies' weak tails take a bench source near the ring's own VBN.
VBN_DUMMY = 0.75


def main():
    ringsim.TAP_LOADS = ["XCK tapp tapn vbnd vddd vss ring_d2s_dummy", "XFD tapp tapn vbnd vddd vss ring_d2s_dummy",
                         f"VBND vbnd 0 {VBN_DUMMY}"]
    fast, _ = ringsim.window()
    [(f, _)] = ringsim.sweep([(3, fast)], name="top", settle=ringsim.SHORT_SETTLE)
    kt.note(f"corner {kt.corner()}: band 3 at VCTRL {fast:.3f} V runs at {f / 1e6:.1f} MHz")
    kt.figure("f_top_mhz", f / 1e6)
    kt.figure("time_steps", kt.time_steps(), digits=9)


if __name__ == "__main__":
    kt.main(main)
