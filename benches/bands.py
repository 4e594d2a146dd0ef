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


def main():
    lo, hi = ringsim.window()
    kt.note(f"corner {kt.corner()}, {kt.vdd():.2f} V, {kt.env('SIGNOFF_TEMP')} C: control window {lo:.3f} .. {hi:.3f} V")
    points = [(band, v) for band in ringsim.BANDS for v in (lo, hi)]
    runs = ringsim.sweep(points, name="edge", settle=ringsim.SHORT_SETTLE, steps=STEPS)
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
