"""Band-edge bench: each band's frequency at the two ends of the control window."""

import math

import numpy as np

import kt
import measure
import ringsim

# Time steps a cycle of each run's bracket top, the fewest that keep ringsim.MIN_STEPS in every
# measured cycle. Against ringsim's 60 every band end read 0.02 to 0.06 % low and the overlap moved
# by 0.011 points at most, at all twelve extremes, far inside every row's margin (signoff sim of
# bands at commit 20ffe21 and with 50 steps).
STEPS = 50

# First guesses of band 0's fast end in MHz and of its slow end as a share of it, by corner and
# temperature, from the clean-clone CI of commit f6033fd (fast ends 256 to 300, 356 to 390 and 465 to
# 487 MHz, shares 0.20 to 0.60). Each falls inside the first bracket at both supplies, where
# ringsim's own guesses left one or two of band 0's runs outside it at eight of the twelve extremes.
# Band 0's slow end at ss, 1.71 V, -40 C (51 MHz) still lies below the 80 MHz floor of ringsim's
# guesses. The bands above follow band 0's ratio, and a corner not listed takes ringsim's guesses.
FAST_END_MHZ = {"ss": 280, "tt": 380, "ff": 470}
SLOW_SHARE = {("ss", -40): 0.22, ("tt", -40): 0.32, ("ff", -40): 0.41,
              ("ss", 105): 0.45, ("tt", 105): 0.53, ("ff", 105): 0.60}


def main():
    lo, hi = ringsim.window()
    kt.note(f"corner {kt.corner()}, {kt.vdd():.2f} V, {kt.env('SIGNOFF_TEMP')} C: control window {lo:.3f} .. {hi:.3f} V")
    points = [(band, v) for band in ringsim.BANDS for v in (lo, hi)]
    fast_end = FAST_END_MHZ.get(kt.corner(), math.nan) * 1e6
    share = SLOW_SHARE.get((kt.corner(), float(kt.env("SIGNOFF_TEMP"))), math.nan)
    guesses = [None] * len(points)
    if math.isfinite(fast_end * share):
        guesses[:2] = [fast_end, fast_end * share]
    runs = ringsim.sweep(points, name="edge", settle=ringsim.SHORT_SETTLE, steps=STEPS, guesses=guesses)
    edges = np.array([f for f, _ in runs]).reshape(len(ringsim.BANDS), 2)
    for band, (fast, slow) in enumerate(edges):
        kt.note(f"band {band}: {slow / 1e6:.1f} .. {fast / 1e6:.1f} MHz")
    stopped = not np.all(np.isfinite(edges))
    if stopped:
        kt.note("a band does not oscillate at an end of the window")
    kt.figure("f_low_mhz", math.nan if stopped else edges[0].min() / 1e6)
    kt.figure("f_high_mhz", math.nan if stopped else edges[-1].max() / 1e6)
    kt.figure("overlap_pct", math.nan if stopped else measure.overlap_pct(edges))
    kt.figure("time_steps", kt.time_steps(), digits=9)


if __name__ == "__main__":
    kt.main(main)
