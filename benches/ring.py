"""Ring bench: tuning curves, lock point, supply sensitivity and drift of the master ring."""

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import kt
import measure
import ringsim

F_LOCK = 800e6
N_POINTS = 5                 # odd, so mid-window is a point
SETTLE = ringsim.SHORT_SETTLE
# Time steps a cycle of each tuning run's bracket top, as the band-edge bench takes them (bands.STEPS).
# Against ringsim's 60 every figure of the tuning, lock and drift runs at tt and ff moved by 0.22 % at
# most (drift_margin_pct), the band ends by 0.06 % (signoff sim of ring at tt and ff at commit
# 3751a9f against the clean-clone CI of commit f6033fd).
STEPS_TUNING = 50
STAGE = "xvco.xring.x2"      # the stage whose levels and tail are read (loaded like every stage)
SLICE_ON = {0: [0], 1: [0, 1], 2: [0, 1, 2], 3: [0, 1, 2, 3]}


def drift_margin(lo, hi, curves, v):
    """Least distance inside the nearer window edge, as % of the window width, of the 800 MHz control
    voltage after the temperature moves from one end of -40..105 C to the other, in the band that the
    search's rule (800 MHz voltage nearest mid-window) chose at the first end. NaN when no band is
    chosen or the voltage is not found near the window.

    The choice at each end takes one run a band at mid-window and steps to 800 MHz along the band's
    slope at the corner. Only the chosen band's voltage at the other end is searched (secant). Bands
    whose corner curve reaches 800 MHz more than half a window width outside the window are left out:
    over -40..105 C a band's 800 MHz voltage moves by about a quarter of the window."""
    width = hi - lo
    mid = 0.5 * (lo + hi)
    temps = (-40, 105)
    slopes = []
    for curve in curves:
        slope = measure.mid_slope(v, curve) if np.all(np.isfinite(curve)) else math.nan
        reach = mid + (F_LOCK - curve[len(v) // 2]) / slope if math.isfinite(slope) and slope != 0 else math.nan
        slopes.append(slope if math.isfinite(reach) and abs(reach - mid) <= width else math.nan)

    estimates = {}
    at_mid = {}
    for temp in temps:
        run_temp = None if temp == kt_temp() else temp
        estimates[temp] = []
        # the first band's run at this temperature gives the others' frequency ratio to the corner's
        scale = 1.0
        for band, slope in enumerate(slopes):
            guess = scale * curves[band][len(v) // 2]
            f = (tuning([band], [mid], temp=run_temp, guess=guess)[0][0]
                 if math.isfinite(slope) else math.nan)
            at_mid[temp, band] = f
            if math.isfinite(f):
                scale = f / curves[band][len(v) // 2]
            estimates[temp].append(mid + (F_LOCK - f) / slope if math.isfinite(f) else math.nan)
        kt.note(f"drift: 800 MHz at {temp} C in bands 0-3 near " + " ".join(f"{x:.3f}" for x in estimates[temp]) + " V")

    margins = []
    for first, second in (temps, temps[::-1]):
        inside = [(abs(x - mid), band) for band, x in enumerate(estimates[first]) if math.isfinite(x) and lo <= x <= hi]
        if not inside:
            kt.note(f"drift: no band reaches 800 MHz inside the window at {first} C")
            return math.nan
        band = min(inside)[1]
        guess = estimates[second][band]
        # the search starts from the run at mid-window and one at the estimate
        known = (mid, at_mid[second, band]) if math.isfinite(guess) else None
        vsecond = crossing(band, F_LOCK, lo, hi, temp=None if second == kt_temp() else second,
                           guess=min(max(guess, lo), hi) if math.isfinite(guess) else None, known=known)
        kt.note(f"drift: band {band} chosen at {first} C (near {estimates[first][band]:.3f} V); at {second} C {vsecond:.3f} V")
        if not math.isfinite(vsecond):
            return math.nan
        margins.append(min(vsecond - lo, hi - vsecond) / width * 100)
    return min(margins)


def kt_temp():
    return float(kt.env("SIGNOFF_TEMP"))


def tuning(bands, vctrls, temp=None, guess=None):
    """ringsim.tuning with this bench's settling and STEPS_TUNING."""
    points = [(band, float(x)) for band in bands for x in vctrls]
    guesses = None if guess is None else [guess] * len(points)
    runs = ringsim.sweep(points, temp=temp, name="tuning", guesses=guesses, settle=SETTLE, steps=STEPS_TUNING)
    return np.array([f for f, _ in runs]).reshape(len(bands), len(vctrls))


def refine(band, vguess, f_hz, dv=0.02):
    """ringsim.refine on this bench's tuning runs."""
    f = tuning([band], [vguess - dv, vguess + dv], guess=f_hz)[0]
    if not np.all(np.isfinite(f)) or f[0] == f[1]:
        return vguess
    return (vguess - dv) + (f_hz - f[0]) * (2 * dv) / (f[1] - f[0])


def crossing(band, f_hz, lo, hi, temp=None, tol=0.002, guess=None, known=None):
    """ringsim.crossing on this bench's tuning runs, from known and a run at guess, or from the
    window's quarter points without them."""
    width = hi - lo
    if known is not None and guess is not None:
        v0, f0 = known
        v1 = guess
        f1 = tuning([band], [v1], temp=temp, guess=f_hz)[0][0]
    else:
        v0, v1 = lo + 0.25 * width, hi - 0.25 * width
        f0, f1 = tuning([band], [v0, v1], temp=temp)[0]
    for _ in range(3):
        if not (math.isfinite(f0) and math.isfinite(f1)) or f0 == f1:
            return math.nan
        v2 = v1 + (f_hz - f1) * (v1 - v0) / (f1 - f0)
        if not lo - 0.2 * width <= v2 <= hi + 0.2 * width:
            return math.nan
        if abs(v2 - v1) < tol:
            return v2
        f2 = tuning([band], [v2], temp=temp, guess=f_hz)[0][0]
        v0, f0, v1, f1 = v1, f1, v2, f2
    return v1 if math.isfinite(f1) and abs(f1 / f_hz - 1) < 0.005 else math.nan


RIPPLE = 0.018                # V amplitude: 36 mV pk-pk
F_RIPPLE = 20e6
T_RIPPLE_FROM = 30e-9         # the ring has started and the bias loop recovered
N_RIPPLE = 2                  # ripple periods fitted
# Time steps a ring cycle. The 20 MHz frequency swing is a modulation of the period, which 100 steps
# resolve as 200 do: band 3 at tt read k 0.16900 at 100 steps (model bench's ripple point) and 0.16910
# at 200 (this bench), in signoff sim at tt at commit 5a43b30. The runs at 800 MHz take 50. k moves as
# the square of the step, and there 50 read it within 1 % of 100: at tt 0.18591 and 0.25723 against
# 0.18587 and 0.25827 in bands 3 and 2 (0.25786 in band 2 at 70), and on the supply bench's runs to
# 230 ns at 1.71 V 0.24705 against 0.24690 at tt, -40 C, 0.35863 against 0.35740 at ss, -40 C,
# 0.25159 against 0.25204 at ss, 105 C and 0.25283 against 0.25100 at ff, -40 C (scratch runs of the
# same decks at commit 3751a9f against the clean-clone CI of commit f6033fd). The supply bench itself,
# whose pick now lands up to 0.5 mV lower, read 0.24615, 0.16141, 0.25354 and 0.16334 against 0.24690,
# 0.16199, 0.25100 and 0.16381 at tt and ff, -40 and 105 C (signoff sim of ksupply at commit 3751a9f).
# The loop bench passes its own 100.
STEPS_RIPPLE = 50
# The mid-window runs of bands that do not reach 800 MHz keep 100. At 50 steps of their slower cycle
# the taps' k moved by 1.2 % at most, but CK's own fit read 0.147 and 0.162 against 0.203 and 0.218 in
# band 0 at tt and ff (signoff sim of ring at tt and ff at commit 3751a9f with 50 in every run).
STEPS_RIPPLE_MID = 100
WORKERS = 4                   # ripple runs at once, one thread each


def ripple_circuit(band, vctrl, slave=True):
    """The ripple run's circuit: the 36 mV pk-pk 20 MHz sine on VDD, VCTRL floating on the filter from
    vctrl, th in place. th drives VHOLD, so by default the run takes vcocore whole with its idle slave;
    slave=False leaves the slave out (ringsim.MASTER)."""
    vdd = kt.vdd()
    # th tracks VBP on a 100 MHz REF as in the loop, and its switch kicks VBP; VHOLD feeds the idle slave
    control_src = "\n".join([
        "XLF vctrl vdd lf",
        f".ic v(vctrl)={vctrl:.6f} v(xlf.nc1)={vctrl:.6f} v(vhold)={vctrl:.6f}",
        "VREF ref 0 PULSE(0 {vdd} 1n 50p 50p 4.95n 10n)",
        "XTH vbp ref vdd vhold vdd vss th",
    ])
    vdd_src = f"SIN({vdd} {RIPPLE} {F_RIPPLE:.6g})"
    return ringsim.circuit(vctrl=vctrl, band=band, vctrl_src=control_src, vdd_src=vdd_src, hold_src="", slave=slave)


def ripple_point(band, vctrl, f0, steps=STEPS_RIPPLE, slave=True):
    """Supply sensitivity as the jitter row sees it, at one band and control voltage.

    VDD carries the 36 mV pk-pk 20 MHz sine. VCTRL floats on the real filter from vctrl (so its
    capacitors to VDD hold VDD - VCTRL), with bias, th and both d2s loads in place. A 20 MHz sine with
    a mean and a drift is fitted to the tap periods. Returns ksupply, phase (degrees, period against
    VDD), f_mhz, drift, ck_ksupply (the same at CK) and the slow pk-pk ripple in mV of VDD - VBP,
    VBN - VSS and VDD - VCTRL. f0 and steps (time steps a ring cycle) set the time step."""
    vdd = kt.vdd()
    t_end = T_RIPPLE_FROM + N_RIPPLE / F_RIPPLE
    tmax = 1.0 / (steps * 1.03 * f0)
    body = ripple_circuit(band, vctrl, slave)
    d = ringsim.transient(f"ripple_b{band}_", body, tmax, t_end,
                          ["v(tapp)", "v(tapn)", "v(ck)", "v(vdd)", "v(vbp)", "v(xvco.vbn)", "v(vctrl)"])
    t = d["time"]
    edges = measure.crossings(t, d["v(tapp)"] - d["v(tapn)"], 0.0, rising=True)
    edges = edges[(edges >= T_RIPPLE_FROM) & (edges <= t_end)]
    if len(edges) < 8 * N_RIPPLE:
        raise kt.SimError(f"ripple run, band {band}: the ring stopped ({len(edges)} edges in the fit)")
    points = np.searchsorted(t, edges[-1]) - np.searchsorted(t, edges[0])
    if points / (len(edges) - 1) < steps:
        raise kt.SimError(f"ripple run, band {band}: {points / (len(edges) - 1):.0f} steps a cycle "
                          f"(need {steps})")
    amp, mean, phase, drift = measure.sine_fit(edges, F_RIPPLE)
    out = dict(ksupply=amp / mean / (RIPPLE / vdd), phase=phase, f_mhz=1e-6 / mean, drift=drift)
    ck = measure.crossings(t, d["v(ck)"], 0.5 * vdd, rising=True)
    ck = ck[(ck >= T_RIPPLE_FROM) & (ck <= t_end)]
    amp_ck, mean_ck, _, _ = measure.sine_fit(ck, F_RIPPLE)
    out["ck_ksupply"] = amp_ck / mean_ck / (RIPPLE / vdd)
    for key, wave in (("vbp_mv", d["v(vdd)"] - d["v(vbp)"]), ("vbn_mv", d["v(xvco.vbn)"]),
                      ("vctrl_mv", d["v(vdd)"] - d["v(vctrl)"])):
        out[key] = measure.ripple_pkpk(t, wave, edges) * 1e3
    return out


def stage_levels(data, band):
    """Output low level of one ring stage and least tail VDS - VDSAT over the band's on slices, over
    the settled cycles of one point's run from T_SETTLE on (a least value still moves after the
    frequency has settled), or over its last eight cycles where fewer follow T_SETTLE."""
    t = data["time"]
    edges = measure.crossings(t, data["v(tapp)"] - data["v(tapn)"], 0.0, rising=True)
    edges = edges[edges >= data["t_from"]]
    if len(edges) < 9:
        raise kt.SimError(f"stage levels: only {len(edges)} settled rising edges")
    a, b = edges[0], edges[-1]
    w = (t >= max(a, min(ringsim.T_SETTLE, edges[-9]))) & (t <= b)
    low = min(data["v(xvco.xring.o2p)"][w].min(), data["v(xvco.xring.o2n)"][w].min())
    if kt.extracted("vcocore"):
        return float(low), math.nan
    margin = math.inf
    for k in SLICE_ON[band]:
        key = f"@m.{STAGE}.xmt{k}.msky130_fd_pr__nfet_01v8[vdsat]"
        vdsat = data[key if key in data else f"v({key})"][w]
        # slices 1 to 3 stand on their leg switch, so their tail's VDS starts at its node
        source = data[f"v({STAGE}.ss{k})"][w] if k else 0.0
        margin = min(margin, float(np.min(data[f"v({STAGE}.cs{k})"][w] - source - vdsat)))
    return float(low), margin


def stage_figures(pair):
    """Each ring stage's delay at 800 MHz (the mean over both lock runs' settled edges) and the wire
    load on its two output nets, as figures stageK_delay_ps and stageK_wire_ff (the mean of the
    pair's loads)."""
    for k, (inp, inn, outp, outn) in enumerate(ringsim.RING_STAGES, 1):
        delays = []
        for _, data in pair:
            t = data["time"]
            delays += list(measure.stage_delays(t, data[f"v({inp})"], data[f"v({inn})"], data[f"v({outp})"],
                                                data[f"v({outn})"], after=data["t_from"]))
        if len(delays) < 8:
            raise kt.SimError(f"stage {k}: only {len(delays)} settled edges in the lock runs")
        loads = [ringsim.wire_load(net) for net in (outp, outn)]
        kt.note(f"stage {k}: {np.mean(delays) * 1e12:.1f} ps over {len(delays)} edges; wire load "
                f"{outp} {loads[0]:.1f} fF, {outn} {loads[1]:.1f} fF")
        kt.figure(f"stage{k}_delay_ps", float(np.mean(delays)) * 1e12)
        kt.figure(f"stage{k}_wire_ff", float(np.mean(loads)))


def mean_power(data, source):
    """Mean power (mW) drawn from VDD through one 0 V source over whole settled periods."""
    t = data["time"]
    a, b = ringsim.settled_span(data)
    w = (t >= a) & (t <= b)
    i, tt = data[f"i({source})"][w], t[w]
    # VAV carries vcocore's supply current from VDD (+) into the block
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(tt)) / (tt[-1] - tt[0])) * kt.vdd() * 1e3


def presets(lo, hi):
    """VPRE at PSEL = 0 and 1 (operating points) and their place in the window, %."""
    out = []
    for psel in (0, 1):
        body = ringsim.circuit(vctrl=0.5 * (lo + hi), band=0, psel=psel)
        text, _ = kt.run(ringsim._unique(f"vpre{psel}_"), body, control="op\nprint v(vpre)")
        out.append(ringsim._value(text, "v(vpre)"))
    return out


def main():
    lo, hi = ringsim.window()
    kt.note(f"corner {kt.corner()}: control window {lo:.3f} .. {hi:.3f} V")
    v = np.linspace(lo, hi, N_POINTS)
    vectors = ["v(tapp)", "v(tapn)", "v(xvco.xring.o2p)", "v(xvco.xring.o2n)"]
    # A stage's tail nodes and devices are inside the drawn delay cell, unnamed in its extraction, so
    # the tail margin is read on the schematic alone (signoff sim --schematic).
    if kt.extracted("vcocore"):
        kt.note("tail margin not read: the extracted block names no stage's tail nodes")
    else:
        for k in range(4):
            vectors += [f"v({STAGE}.cs{k})", f"@m.{STAGE}.xmt{k}.msky130_fd_pr__nfet_01v8[vdsat]"]
            if k:
                vectors.append(f"v({STAGE}.ss{k})")
    points = [(band, float(x)) for band in ringsim.BANDS for x in v]
    runs = ringsim.sweep(points, name="tuning", vectors=vectors, settle=SETTLE, steps=STEPS_TUNING)
    curves = np.array([f for f, _ in runs]).reshape(len(ringsim.BANDS), N_POINTS)
    for band, curve in enumerate(curves):
        kt.note(f"band {band}: " + " ".join(f"{x / 1e6:.1f}" for x in curve) + " MHz at "
                + " ".join(f"{x:.3f}" for x in v) + " V")
    finite = bool(np.all(np.isfinite(curves)))
    kt.figure("f_low_mhz", np.min(curves[0]) / 1e6 if finite else math.nan)
    kt.figure("f_high_mhz", np.max(curves[-1]) / 1e6 if finite else math.nan)
    kt.figure("overlap_pct", measure.overlap_pct(curves) if finite else math.nan)
    kt.figure("gain_ratio", measure.gain_ratio(curves, v))
    mid = N_POINTS // 2
    for band, curve in enumerate(curves):
        kt.figure(f"kvco_b{band}", measure.mid_slope(v, curve) / 1e6)
    # the fast end of the window is each band's first grid point
    for band in ringsim.BANDS:
        f, data = runs[band * N_POINTS]
        low, margin = stage_levels(data, band) if math.isfinite(f) else (math.nan, math.nan)
        kt.figure(f"low_level_b{band}", low)
        if math.isfinite(margin) or not kt.extracted("vcocore"):
            kt.figure(f"tail_margin_b{band}", margin)

    band, vguess = measure.pick_band(curves, v, F_LOCK, lo, hi)
    if band is None:
        kt.note("no band reaches 800 MHz inside the control window")
    else:
        vlock = refine(band, vguess, F_LOCK)
        dv = 0.01
        nets = sorted({net for stage in ringsim.RING_STAGES for net in stage})
        pair = ringsim.sweep([(band, vlock - dv), (band, vlock + dv)], name="lock",
                             vectors=("i(vav)", *(f"v({net})" for net in nets)), guesses=[F_LOCK, F_LOCK],
                             settle=SETTLE, steps=STEPS_TUNING)
        kvco = (pair[1][0] - pair[0][0]) / (2 * dv)
        kt.figure("band_800", band)
        kt.figure("vctrl_800", vlock)
        kt.figure("kvco_800_mhz_per_v", kvco / 1e6)
        # power at 800 MHz: the mean of the two runs 10 mV either side of the lock point; bias and ring
        # share vcocore's one supply (without the slave, ringsim.MASTER; the slave
        # bench and the loop's window run give the whole block's and chip's)
        kt.figure("power_master_mw", 0.5 * sum(mean_power(d, "vav") for _, d in pair))
        stage_figures(pair)

    vpre_lo, vpre_hi = presets(lo, hi)
    kt.figure("vpre_lo", vpre_lo)
    kt.figure("vpre_hi", vpre_hi)
    kt.figure("vpre_lo_pct", (vpre_lo - lo) / (hi - lo) * 100)
    kt.figure("vpre_hi_pct", (vpre_hi - lo) / (hi - lo) * 100)

    # supply sensitivity at each band's 800 MHz control voltage (mid-window where the band does not
    # reach 800 MHz inside the window), as the jitter row sees it (ripple_point); the four bands' runs
    # go side by side, and beside them the drift's runs at the temperature extremes
    ks = []
    points = []
    for b in ringsim.BANDS:
        vb = measure.crossing_voltage(v, curves[b], F_LOCK)
        steps = STEPS_RIPPLE
        if not (math.isfinite(vb) and lo <= vb <= hi):
            vb, steps = v[mid], STEPS_RIPPLE_MID
        f0 = np.interp(vb, v, curves[b]) if np.all(np.isfinite(curves[b])) else math.nan
        points.append((b, vb, f0, steps))
    with ThreadPoolExecutor(WORKERS + 1) as pool:
        drift = pool.submit(drift_margin, lo, hi, curves, v)
        runs = [pool.submit(ripple_point, b, vb, f0, steps) if math.isfinite(f0) else None
                for b, vb, f0, steps in points]
        results = [run.result() if run is not None else None for run in runs]
        drift_pct = drift.result()
    for (b, vb, f0, _), r in zip(points, results):
        if r is None:
            kt.note(f"band {b}: no tuning curve, so no supply run")
            ks.append(math.nan)
            kt.figure(f"ksupply_b{b}", math.nan)
            continue
        kt.note(f"ripple band {b} at {vb:.3f} V: {r['f_mhz']:.1f} MHz, period sine {r['phase']:+.0f} deg from "
                f"VDD's, drift {r['drift'] * 100:+.3f} %, CK (with d2s) {r['ck_ksupply']:.3f}")
        if abs(r["drift"]) > ringsim.SETTLED:
            kt.note(f"band {b}: the mean period drifted {r['drift'] * 100:.2f} % over the fit: not settled")
            r["ksupply"] = math.nan
        ks.append(r["ksupply"])
        kt.figure(f"ksupply_b{b}", r["ksupply"])
        kt.figure(f"ripple_vbp_mv_b{b}", r["vbp_mv"])
        kt.figure(f"ripple_vbn_mv_b{b}", r["vbn_mv"])
        kt.figure(f"ripple_vctrl_mv_b{b}", r["vctrl_mv"])
    kt.figure("ksupply_max", max(ks) if all(math.isfinite(k) for k in ks) else math.nan)

    kt.figure("drift_margin_pct", drift_pct)
    kt.figure("time_steps", kt.time_steps(), digits=9)


if __name__ == "__main__":
    kt.main(main)
