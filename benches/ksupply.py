"""Supply-sensitivity bench: the ring's k at 20 MHz where the band search lands, at the low supply."""

import math

import numpy as np

import kt
import measure
import ring
import ringsim

F_LOCK = 800e6
# At ss, 1.71 V, -40 C the ring still slows by about 1 % until 110 ns, and a fit from 30 ns reads its
# drift and not its ripple, so the fit starts at 130 ns at every corner.
T_FIT_FROM = 130e-9
# First guesses of each band's fast quarter point, between ss at -40 C and at 105 C, so that both
# fall inside the first bracket. A faster corner misses high, which costs one rerun of the same
# length, where a miss low costs a run four times as long. The slow quarter point is guessed from
# the fast one's frequency (0.48 to 0.68 of it at ss and tt).
FAST_QUARTER_MHZ = (320, 480, 720, 1080)
SLOW_RATIO = 0.66
FIRST_BAND = 2
# Once a band has run, the next band's guesses come from it. Adjacent bands read 1.42 to 1.48 times
# apart at the fast quarter point and their slow-to-fast ratios agree within 0.01 at all six extremes
# (clean-clone CI of commit f6033fd), where the fixed guesses cost ss at -40 C and ff one or two reruns.
BAND_RATIO = 1.45


def supply_fit(edges, t_from, t_to, vdd):
    """k = (delta f / f) / (delta VDD / VDD) from the ripple's sine fitted to the periods between the
    edges in [t_from, t_to], with the mean period, its phase and drift. k is NaN where the mean period
    drifted by more than ringsim.SETTLED over the fit."""
    edges = np.asarray(edges)
    edges = edges[(edges >= t_from) & (edges <= t_to)]
    amplitude, mean, phase, drift = measure.sine_fit(edges, ring.F_RIPPLE)
    k = amplitude / mean / (ring.RIPPLE / vdd)
    return dict(k=k if abs(drift) <= ringsim.SETTLED else math.nan, k_unsettled=k, f_mhz=1e-6 / mean,
                phase=phase, drift=drift, cycles=len(edges) - 1)


def ripple_run(band, vctrl, f0, steps=ring.STEPS_RIPPLE):
    """The ring bench's ripple run (36 mV pk-pk at 20 MHz on VDD; filter, bias, th and both d2s loads
    in place), carried on until the ring has settled and fitted over ring.N_RIPPLE ripple periods."""
    vdd = kt.vdd()
    t_end = T_FIT_FROM + ring.N_RIPPLE / ring.F_RIPPLE
    tmax = 1.0 / (steps * 1.03 * f0)
    body = ring.ripple_circuit(band, vctrl)
    d = ringsim.transient(f"ripple_b{band}_", body, tmax, t_end,
                          ["v(tapp)", "v(tapn)", "v(vdd)", "v(vbp)", "v(xvco.vbn)", "v(vctrl)"])
    t = d["time"]
    edges = measure.crossings(t, d["v(tapp)"] - d["v(tapn)"], 0.0, rising=True)
    fitted = edges[(edges >= T_FIT_FROM) & (edges <= t_end)]
    if len(fitted) < 8 * ring.N_RIPPLE:
        raise kt.SimError(f"ripple run, band {band}: the ring stopped ({len(fitted)} edges in the fit)")
    points = np.searchsorted(t, fitted[-1]) - np.searchsorted(t, fitted[0])
    if points / (len(fitted) - 1) < steps:
        raise kt.SimError(f"ripple run, band {band}: {points / (len(fitted) - 1):.0f} steps a cycle (need {steps})")
    out = supply_fit(edges, T_FIT_FROM, t_end, vdd)
    # the same fit over the ring bench's span, 30 ns on, shows how much the wait changes
    early = supply_fit(edges, ring.T_RIPPLE_FROM, ring.T_RIPPLE_FROM + ring.N_RIPPLE / ring.F_RIPPLE, vdd)
    out["k_early"], out["drift_early"] = early["k_unsettled"], early["drift"]
    for key, wave in (("vbp_mv", d["v(vdd)"] - d["v(vbp)"]), ("vbn_mv", d["v(xvco.vbn)"]),
                      ("vctrl_mv", d["v(vdd)"] - d["v(vctrl)"])):
        out[key] = measure.ripple_pkpk(t, wave, fitted) * 1e3
    return out


def quarter_points(band, quarters, known=None):
    """The band's frequencies in Hz at the window's two quarter points (NaN: no oscillation). known,
    (band, its two frequencies) of a band already run at this extreme, sets the guesses."""
    guess = FAST_QUARTER_MHZ[band] * 1e6
    ratio = SLOW_RATIO
    if known is not None:
        other, (fast_other, slow_other) = known
        guess = fast_other * BAND_RATIO ** (band - other)
        ratio = slow_other / fast_other
    fast = ringsim.point(band, float(quarters[0]), f_guess=guess, name="tuning", steps=ring.STEPS_TUNING)[0]
    slow_guess = ratio * (fast if math.isfinite(fast) else guess)
    slow = ringsim.point(band, float(quarters[1]), f_guess=slow_guess, name="tuning", steps=ring.STEPS_TUNING)[0]
    return fast, slow


def pick_band(quarters, lo, hi, first=FIRST_BAND):
    """The band search's rule on the quarter points of only the bands it needs. A band's 800 MHz
    voltage on the line through its two quarter points rises with the band, so the bands run from
    `first` outward until two of them straddle mid-window, and the band nearest mid-window is among
    them. Returns (band or None, control voltage, {band: its two quarter-point frequencies} of the
    bands run)."""
    run = {}

    def estimate_of(band):
        ringing = [(b, f) for b, f in run.items() if all(math.isfinite(x) for x in f)]
        known = min(ringing, key=lambda item: abs(item[0] - band)) if ringing else None
        run[band] = quarter_points(band, quarters, known)
        return measure.line_crossing(quarters[0], run[band][0], quarters[1], run[band][1], F_LOCK)

    measure.straddle(estimate_of, ringsim.BANDS, first, 0.5 * (lo + hi))
    curves = [run.get(band, (math.nan, math.nan)) for band in ringsim.BANDS]
    band, vctrl = measure.pick_band_by_line(curves, quarters, F_LOCK, lo, hi)
    return band, vctrl, dict(sorted(run.items()))


def main():
    lo, hi = ringsim.window()
    temp = kt.env("SIGNOFF_TEMP")
    kt.note(f"corner {kt.corner()}, {kt.vdd():.2f} V, {temp} C: control window {lo:.3f} .. {hi:.3f} V")

    # band and control voltage by the band search's rule on the bands' quarter points, as the model
    # bench takes them
    width = hi - lo
    quarters = np.array([lo + 0.25 * width, hi - 0.25 * width])
    band, vctrl, run = pick_band(quarters, lo, hi)
    kt.note(f"quarter points {quarters[0]:.3f} and {quarters[1]:.3f} V read "
            + ", ".join(f"band {b} {x / 1e6:.1f} and {y / 1e6:.1f}" for b, (x, y) in run.items()) + " MHz")
    if band is None:
        raise kt.SimError(f"no band reaches {F_LOCK / 1e6:.0f} MHz near the control window")
    kt.figure("band", band)
    kt.figure("vctrl", vctrl)

    r = ripple_run(band, vctrl, F_LOCK)
    kt.note(f"band {band} at {vctrl:.4f} V: {r['f_mhz']:.1f} MHz over {r['cycles']} cycles from "
            f"{T_FIT_FROM * 1e9:.0f} ns, period sine {r['phase']:+.0f} deg from VDD's, drift {r['drift'] * 100:+.3f} %; "
            f"from {ring.T_RIPPLE_FROM * 1e9:.0f} ns k {r['k_early']:.3f}, drift {r['drift_early'] * 100:+.3f} %")
    if not math.isfinite(r["k"]):
        kt.note(f"the mean period drifted {r['drift'] * 100:.2f} % over the fit: not settled")
    kt.figure("k", r["k"])
    kt.figure("f_mhz", r["f_mhz"])
    kt.figure("drift_pct", r["drift"] * 100)
    kt.figure("ripple_vbp_mv", r["vbp_mv"])
    kt.figure("ripple_vbn_mv", r["vbn_mv"])
    kt.figure("ripple_vctrl_mv", r["vctrl_mv"])
    kt.figure("time_steps", kt.time_steps(), digits=9)


if __name__ == "__main__":
    kt.main(main)
