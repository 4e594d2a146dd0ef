"""The drawn block alone: band 3's frequency at the control window's fast end (VCTRL = VDD - 1.25 V),
the ring's taps loaded by the CK and divider-feed d2s cells as at the top level."""

import kt
import ringsim


def main():
    fast, _ = ringsim.window()
    [(f, _)] = ringsim.sweep([(3, fast)], name="top", settle=ringsim.SHORT_SETTLE)
    kt.note(f"corner {kt.corner()}: band 3 at VCTRL {fast:.3f} V runs at {f / 1e6:.1f} MHz")
    kt.figure("f_top_mhz", f / 1e6)
    kt.figure("time_steps", kt.time_steps(), digits=9)


if __name__ == "__main__":
    kt.main(main)
