"""kintrak ring bench (signoff bench `ring`): the master ring's tuning curves over the control window
at this corner, with the real bias cell in place and the taps loaded by two real d2s cells.

Figures (definitions: specification.md, "The check"; the brief of the ring's design):
  f_low_mhz, f_high_mhz, overlap_pct, gain_ratio       bands over the control window
  drift_margin_pct                                     band chosen at -40 C, 800 MHz voltage at 105 C,
                                                       and the reverse, at this corner's process and supply
  kvco_b0..kvco_b3                                     df/dVctrl at mid-window, MHz/V, signed
  band_800, vctrl_800, kvco_800_mhz_per_v              lock point by the band search's rule
  ksupply_b0..b3, ksupply_max                          (df/f)/(dVDD/VDD) with filter and bias attached
  low_level_b0.., tail_margin_b0..                     at the fast end of the window (V)
  power_ring_mw, power_bias_mw                         at the 800 MHz point
  vpre_lo, vpre_hi, vpre_lo_pct, vpre_hi_pct           band-search presets (PSEL = 0, 1)

Temperatures other than the corner's (drift) are decks with a .temp line after the header
(ringsim.circuit). Every figure comes from an ngspice run made here; a failed run exits non-zero.
"""

import math

import numpy as np

import kt
import ringsim

F_LOCK = 800e6
N_POINTS = 9                 # control-window grid of the tuning curves
STAGE = "xr.x2"              # the stage whose levels and tail are read (loaded like every stage)
TAILS = {0: ["t0"], 1: ["t0", "t1"], 2: ["t0", "t2"], 3: ["t0", "t1", "t2"]}
SLICE_ON = {0: [0], 1: [0, 1], 2: [0, 2], 3: [0, 1, 2]}


def tail_vectors(band):
    out = []
    for k in SLICE_ON[band]:
        out += [f"v({STAGE}.cs{k})", f"@m.{STAGE}.xmt{k}.msky130_fd_pr__nfet_01v8[vdsat]"]
    return out


def overlap_pct(curves):
    """Least over adjacent bands k, k+1 of (f_max,k - f_min,k+1) / narrower band's range x 100."""
    worst = math.inf
    for k in range(len(curves) - 1):
        a, b = curves[k], curves[k + 1]
        narrower = min(np.max(a) - np.min(a), np.max(b) - np.min(b))
        worst = min(worst, (np.max(a) - np.min(b)) / narrower * 100)
    return worst


def gain_ratio(curves, v):
    """Largest over the bands of greatest / least |df/dVctrl| within the band; NaN when a band does
    not oscillate somewhere in the window or its slope changes sign (a fold)."""
    worst = 0.0
    for curve in curves:
        if not np.all(np.isfinite(curve)):
            return math.nan
        s = np.diff(curve) / np.diff(v)
        if not (np.all(s < 0) or np.all(s > 0)):
            return math.nan
        worst = max(worst, np.max(np.abs(s)) / np.min(np.abs(s)))
    return worst


def drift_margin(lo, hi):
    """Least distance, inside the nearer window edge, of the 800 MHz control voltage after the
    temperature moves from one end of -40..105 C to the other in the band chosen at the first (the
    band search's rule: 800 MHz voltage nearest mid-window), as % of the window width (negative:
    outside). NaN when no band is chosen or the voltage is not found near the window."""
    width = hi - lo
    temps = (-40, 105)
    where = {}
    for temp in temps:
        # the corner's own temperature runs without an extra .temp line
        run_temp = None if temp == kt_temp() else temp
        where[temp] = [ringsim.crossing(band, F_LOCK, lo, hi, temp=run_temp) for band in ringsim.BANDS]
        kt.note(f"drift: 800 MHz at {temp} C in bands 0-3: " + " ".join(f"{x:.3f}" for x in where[temp]) + " V")
    mid = 0.5 * (lo + hi)
    margins = []
    for first, second in (temps, temps[::-1]):
        inside = [(abs(v - mid), band) for band, v in enumerate(where[first]) if math.isfinite(v) and lo <= v <= hi]
        if not inside:
            kt.note(f"drift: no band reaches 800 MHz inside the window at {first} C")
            return math.nan
        band = min(inside)[1]
        vsecond = where[second][band]
        kt.note(f"drift: band {band} chosen at {first} C ({where[first][band]:.3f} V); at {second} C {vsecond:.3f} V")
        if not math.isfinite(vsecond):
            return math.nan
        margins.append(min(vsecond - lo, hi - vsecond) / width * 100)
    return min(margins)


def kt_temp():
    return float(kt.env("SIGNOFF_TEMP"))


def supply_sensitivity(band, vctrl, step=0.01):
    """(df/f)/(dVDD/VDD) for a +1 % VDD step, with the control node held by the loop filter (lf) and
    bias attached: VCTRL is set at the operating point through 1 GOhm (30 ms against the filter, so
    the filter holds it during the run), then VDD steps by 1 % in 100 ps. Frequency before the step
    (the 12 periods before it) and after it (from 10 ns after the step to the end)."""
    vdd = kt.vdd()
    f0 = ringsim.tuning([band], [vctrl])[0][0]
    if not math.isfinite(f0):
        return math.nan
    period = 1.0 / f0
    t_step = 8e-9 + 24 * period
    t_end = t_step + 10e-9 + 20 * period
    tmax = period / 80
    control_src = (f"VC vset 0 {vctrl}\nRSET vset vctrl 1G\nXLF vctrl vdd lf")
    vdd_src = f"PWL(0 {vdd} {t_step} {vdd} {t_step + 100e-12} {vdd * (1 + step)})"
    body = ringsim.circuit(vctrl=vctrl, band=band, vctrl_src=control_src, vdd_src=vdd_src)
    name = ringsim._unique(f"ksup_b{band}_")
    _, d = kt.run(name, body, levels=ringsim.LEVELS, control=f"tran {tmax / 4:.4e} {t_end:.4e} 0 {tmax:.4e}",
                  raw_vectors=["time", "v(tapp)", "v(tapn)", "v(vctrl)"])
    t = d["time"]
    f_before = ringsim.frequency(t, d["v(tapp)"], d["v(tapn)"], t_from=t_step - 12 * period, t_to=t_step,
                                 min_periods=8)
    f_after = ringsim.frequency(t, d["v(tapp)"], d["v(tapn)"], t_from=t_step + 10e-9, t_to=t_end,
                                min_periods=8)
    return (f_after / f_before - 1) / step


def levels_at_fast_end(lo):
    """Output low level and least tail VDS - VDSAT (over the band's on slices and the settled cycles)
    of one ring stage per band at the fast end of the window."""
    out = {}
    for band in ringsim.BANDS:
        vectors = ("v(tapp)", "v(tapn)", "v(xr.o2p)", "v(xr.o2n)", *tail_vectors(band))
        f, d = ringsim.point(band, lo, vectors=vectors, name=f"fast_b{band}_")
        if not math.isfinite(f):
            out[band] = (math.nan, math.nan)
            continue
        t = d["time"]
        a, b = ringsim.settled_span(t, d["v(tapp)"], d["v(tapn)"])
        w = (t >= a) & (t <= b)
        low = min(d["v(xr.o2p)"][w].min(), d["v(xr.o2n)"][w].min())
        margin = math.inf
        for k in SLICE_ON[band]:
            vds = d[f"v({STAGE}.cs{k})"][w]
            key = f"@m.{STAGE}.xmt{k}.msky130_fd_pr__nfet_01v8[vdsat]"
            vdsat = d[key if key in d else f"v({key})"][w]
            margin = min(margin, float(np.min(vds - vdsat)))
        out[band] = (low, margin)
    return out


def power_at(band, vctrl):
    """Mean ring and bias power (mW) over whole settled periods at one operating point."""
    f, d = ringsim.point(band, vctrl, vectors=("v(tapp)", "v(tapn)", "i(var)", "i(vab)"), name="power")
    if not math.isfinite(f):
        return math.nan, math.nan
    t = d["time"]
    a, b = ringsim.settled_span(t, d["v(tapp)"], d["v(tapn)"])
    w = (t >= a) & (t <= b)
    vdd = kt.vdd()

    def mean(i):
        ii, tt = i[w], t[w]
        return float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)) / (tt[-1] - tt[0]))
    # the 0 V sources VAR, VAB carry the ring's and the bias cell's supply current from VDD (+) to them
    return mean(d["i(var)"]) * vdd * 1e3, mean(d["i(vab)"]) * vdd * 1e3


def presets(lo, hi):
    """VPRE at PSEL = 0 and 1 (operating points) and their place in the window, %."""
    out = []
    for psel in (0, 1):
        body = ringsim.circuit(vctrl=0.5 * (lo + hi), band=0, psel=psel)
        text, _ = kt.run(ringsim._unique(f"vpre{psel}_"), body, levels=ringsim.LEVELS,
                         control="op\nprint v(vpre)")
        out.append(ringsim._value(text, "v(vpre)"))
    return out


def main():
    lo, hi = ringsim.window()
    kt.note(f"corner {kt.corner()}: control window {lo:.3f} .. {hi:.3f} V")
    v = np.linspace(lo, hi, N_POINTS)
    curves = ringsim.tuning(ringsim.BANDS, v)
    for band, curve in enumerate(curves):
        kt.note(f"band {band}: " + " ".join(f"{x / 1e6:.1f}" for x in curve) + " MHz at "
                + " ".join(f"{x:.3f}" for x in v) + " V")
    finite = np.all(np.isfinite(curves))
    kt.figure("f_low_mhz", np.min(curves[0]) / 1e6 if finite else math.nan)
    kt.figure("f_high_mhz", np.max(curves[-1]) / 1e6 if finite else math.nan)
    kt.figure("overlap_pct", overlap_pct(curves) if finite else math.nan)
    kt.figure("gain_ratio", gain_ratio(curves, v))
    mid = N_POINTS // 2
    for band, curve in enumerate(curves):
        kt.figure(f"kvco_b{band}", (curve[mid + 1] - curve[mid - 1]) / (v[mid + 1] - v[mid - 1]) / 1e6)

    band, vguess = ringsim.pick_band(curves, v, F_LOCK, lo, hi)
    if band is None:
        kt.note("no band reaches 800 MHz inside the control window")
    else:
        vlock = ringsim.refine(band, vguess, F_LOCK)
        kvco = ringsim.slope(band, vlock)
        kt.figure("band_800", band)
        kt.figure("vctrl_800", vlock)
        kt.figure("kvco_800_mhz_per_v", kvco / 1e6)
        p_ring, p_bias = power_at(band, vlock)
        kt.figure("power_ring_mw", p_ring)
        kt.figure("power_bias_mw", p_bias)

    vpre_lo, vpre_hi = presets(lo, hi)
    kt.figure("vpre_lo", vpre_lo)
    kt.figure("vpre_hi", vpre_hi)
    kt.figure("vpre_lo_pct", (vpre_lo - lo) / (hi - lo) * 100)
    kt.figure("vpre_hi_pct", (vpre_hi - lo) / (hi - lo) * 100)

    for b, (low, margin) in levels_at_fast_end(lo).items():
        kt.figure(f"low_level_b{b}", low)
        kt.figure(f"tail_margin_b{b}", margin)

    ks = []
    for b in ringsim.BANDS:
        ks.append(supply_sensitivity(b, 0.5 * (lo + hi)))
        kt.figure(f"ksupply_b{b}", ks[-1])
    kt.figure("ksupply_max", max(abs(k) for k in ks) if all(math.isfinite(k) for k in ks) else math.nan)

    kt.figure("drift_margin_pct", drift_margin(lo, hi))


if __name__ == "__main__":
    kt.main(main)
