"""Measuring functions of kintrak's slave delay line (spice/slave.spice) against its master ring.

The test circuit is the master ring (spice/ring.spice + bias, both taps loaded by real d2s cells as at
the top level) held at 800 MHz by a trim search on its control voltage, th sampling the master's VBP
with a 100 MHz REF, and the slave driven by a CMOS DQS pair toggling at the CK rate (800 MHz, as a DDR
strobe does), its two outputs (OUTP/OUTN and REFP/REFN) each driving a d2s as DQS90 and DQSREF do at
the top level.

Every run of one bench uses the very same circuit lines (circuit() below); the operating point (band,
control voltage, DQS on or off, the hold cap's starting voltage) is set in the .control block by
alterparam and reset. In a mismatch sample each ngspice run of the same netlist draws the same
mismatch, and alterparam/reset keep it, so the band choice, the trim search and the measurement all
see the same sample. Imported by benches/slave.py; the loop bench may reuse slave_delays() and
pin_shift() on its own waveforms.
"""

import math

import numpy as np

import kt
import measure
import ringsim

LEVELS = ["ring.spice", "slave.spice"]
F_TARGET = 800e6          # the master ring's trim target
F_REF = 100e6             # th's REF
F_DQS = 800e6             # the slave's DQS pair, at the CK rate
TMAX = 20e-12             # 62 time steps a CK cycle (at least 50 for frequency)
TRIM_NS = 50              # band and trim runs: the bias settles (about 30 ns), then 20 ns (16 CK periods) measured
TRIM_SETTLE_NS = 30
GAIN_GUESS = 2.5          # |df/dVctrl| / f of the ring, 1/V, for the band choice and the first trim step
TRIM_TOL = 5e-4           # |f / 800 MHz - 1| that ends the trim search
TRIM_STEPS = 8            # most trim runs
PREDICT_SPAN = 0.03       # |f / 800 MHz - 1| of two trim points that the secant's next point is taken from
NEAREST = 0.04            # V: band 2's estimate this near mid-window is nearest, since adjacent bands'
                          # estimates lie 0.116 V or more apart (tt, slave bench at commit 5c31aed)
EN_NS = 25                # th tracks from here on (the master's bias settles in about 25 ns)
FINAL_NS = 150            # measurement run
SETTLE_NS = 100           # edges, holds and power are taken after this: the master's bias settles slowly
                          # (0.4 % of frequency from 50 to 150 ns) and VHOLD follows it within 0.3 mV
C_LOAD = "15f"            # d2s output load (CK, DQS90, DQSREF, divider feed)

_count = [0]


def circuit():
    """Circuit lines shared by every run of the bench (never changed between runs)."""
    return "\n".join([
        "* operating point, altered in .control: control voltage, band bits, DQS on/off, hold start",
        ".param vc = 0.8 band0 = 0 band1 = 0 dqs_on = 0 vh0 = 0.8 dqs_half = 0.625n",
        "VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        "* the slave and the CK d2s have supplies of their own, for their power",
        "VDDS vdds 0 {vdd}",
        "VDDC vddc 0 {vdd}",
        "VC vctrl 0 {vc}",
        "VB0 b0 0 {band0*vdd}",
        "VB1 b1 0 {band1*vdd}",
        "* master: bias (PSEL low), ring, CK and divider-feed d2s on the taps",
        "XB vctrl vss vbn vbp vpre vdd vss bias",
        "XR vbn vbp b0 b1 tapp tapn vdd vss ring",
        "XCK tapp tapn ck vddc vss d2s",
        "XFD tapp tapn fdck vdd vss d2s",
        f"CCK ck vss {C_LOAD}",
        f"CFD fdck vss {C_LOAD}",
        "* a 0.3 ns current kick into one tap starts the ring from its balanced bias point",
        "IKICK vss tapp PULSE(0 100u 0.1n 20p 20p 0.3n)",
        "* th samples the master's VBP (never the filter node) on a 100 MHz REF; EN rises once the master's",
        "* bias has settled, so VHOLD starts tracking from vh0 (the trim run's settled VBP)",
        "VREF ref 0 PULSE(0 {vdd} 1n 50p 50p 4.95n 10n)",
        f"VEN en 0 PWL(0 0 {EN_NS}n 0 {EN_NS + 0.1}n {{vdd}})",
        "XTH vbp ref en vhold vdd vss th",
        "* CMOS DQS pair (800 MHz: half period dqs_half = 0.625 ns), 50 ps edges; static (DQSP low) while dqs_on = 0",
        "VDP dqsp 0 PULSE(0 {dqs_on*vdd} 1.3n 50p 50p {dqs_half-50p} {2*dqs_half})",
        "VDN dqsn 0 PULSE({vdd} {(1-dqs_on)*vdd} 1.3n 50p 50p {dqs_half-50p} {2*dqs_half})",
        "XSL dqsp dqsn vhold b0 b1 outp outn refp refn vdds vss slave",
        "X90 outp outn dqs90 vdd vss d2s",
        "XRF refp refn dqsref vdd vss d2s",
        f"C90 dqs90 vss {C_LOAD}",
        f"CRF dqsref vss {C_LOAD}",
        ".ic v(vhold)={vh0}",
        ".option method=trap",
    ])


def run(tag, band, vc, tstop_ns, dqs_on=0, vh0=None, f_dqs=F_DQS, vectors=("v(tapp)", "v(tapn)", "v(vbp)")):
    """One transient at an operating point; returns the raw dict."""
    _count[0] += 1
    name = f"slave_{tag}{_count[0]}"
    alter = [f"alterparam vc = {vc:.6f}", f"alterparam band0 = {band % 2}", f"alterparam band1 = {band // 2}",
             f"alterparam dqs_on = {dqs_on}", f"alterparam dqs_half = {0.5 / f_dqs:.6e}", f"alterparam vh0 = {vc if vh0 is None else vh0:.6f}", "reset",
             f"tran {TMAX / 4:.3e} {tstop_ns * 1e-9:.4e} 0 {TMAX:.3e}"]
    _, data = kt.run(name, circuit(), levels=LEVELS, control="\n".join(alter), raw_vectors=["time", *vectors])
    (kt.workdir() / f"{name}.raw").unlink(missing_ok=True)
    return data


def master_frequency(data, settle_ns=TRIM_SETTLE_NS, check_steps=True):
    """Mean ring frequency after settle_ns (ringsim's rule: settled within 1 %, 50 steps a cycle unless
    check_steps is off), or NaN."""
    t = data["time"]
    return ringsim.frequency(t, data["v(tapp)"], data["v(tapn)"], settle_frac=settle_ns * 1e-9 / t[-1],
                             check_steps=check_steps)


def pick_band(lo, hi):
    """The band search's rule: the band whose 800 MHz control voltage lies nearest mid-window. A band
    runs once at mid-window; its 800 MHz voltage is estimated with a gain of -2.5/V x f (a
    symmetric-load ring, Kvco/f about 2-3 /V) and the trim search then finds it exactly. The estimate
    rises with the band (a faster band needs a higher control voltage), so the bands run from band 2
    outward until two of them straddle mid-window, or band 2 alone when its estimate lies within
    NEAREST of mid-window.
    Returns (band, (mid, f at mid, mean VBP at mid), {band: estimated voltage} of the bands run)."""
    mid = 0.5 * (lo + hi)
    at_mid = {}

    def estimate_of(band):
        if band not in at_mid:
            # a band above 1.25 GHz has fewer than 50 steps a cycle: enough for this estimate, which
            # the trim search replaces
            data = run(f"band{band}_", band, mid, TRIM_NS)
            late = data["time"] > TRIM_SETTLE_NS * 1e-9
            at_mid[band] = (master_frequency(data, check_steps=False), float(np.mean(data["v(vbp)"][late])))
        f = at_mid[band][0]
        return mid + (f - F_TARGET) / (GAIN_GUESS * F_TARGET) if math.isfinite(f) else math.nan

    first = estimate_of(2)
    if math.isfinite(first) and lo <= first <= hi and abs(first - mid) <= NEAREST:
        estimate = {2: first}
    else:
        estimate = measure.straddle(estimate_of, ringsim.BANDS, 2, mid)
    inside = [b for b, v in estimate.items() if math.isfinite(v) and lo <= v <= hi]
    if not inside:
        raise kt.SimError(f"no band reaches 800 MHz inside the control window: {estimate}")
    band = min(inside, key=lambda b: abs(estimate[b] - mid))
    return band, (mid, *at_mid[band]), estimate


def trim(band, lo, hi, start, predict=True):
    """Secant search on the control voltage for 800 MHz in the band, from the band choice's run at
    mid-window (start = (v, f, mean VBP)); the first step uses the gain guess. It ends at a run within
    TRIM_TOL, or, with predict, at the secant's next point once the last two points lie within
    PREDICT_SPAN of 800 MHz: over so short a span the line misses 800 MHz by far less than TRIM_TOL,
    and VBP there is read off the same line. The measurement run then checks the frequency.
    Returns (vc, f, mean VBP over the measured part of the last run or on the line, trim runs,
    True when the point was run)."""
    points = [start]
    vc = start[0] + (start[1] - F_TARGET) / (GAIN_GUESS * F_TARGET)
    for runs in range(1, TRIM_STEPS + 1):
        vc = min(max(vc, lo - 0.1), hi + 0.1)
        data = run("trim", band, vc, TRIM_NS)
        f = master_frequency(data)
        if not math.isfinite(f):
            raise kt.SimError(f"the master ring did not settle at vctrl {vc:.4f} V in band {band}")
        late = data["time"] > TRIM_SETTLE_NS * 1e-9
        points.append((vc, f, float(np.mean(data["v(vbp)"][late]))))
        if abs(f / F_TARGET - 1) < TRIM_TOL:
            return vc, f, points[-1][2], runs, True
        (v1, f1, b1), (v2, f2, b2) = points[-2], points[-1]
        if v2 == v1 or f2 == f1 or not math.isfinite(f1):
            vc = vc + (F_TARGET - f) / (-GAIN_GUESS * f)
            continue
        slope = (f2 - f1) / (v2 - v1)
        vc = v2 + (F_TARGET - f2) / slope
        if predict and max(abs(f1 / F_TARGET - 1), abs(f2 / F_TARGET - 1)) < PREDICT_SPAN:
            return vc, F_TARGET, b2 + (b2 - b1) / (v2 - v1) * (vc - v2), runs, False
    raise kt.SimError(f"the trim search did not reach 800 MHz within {TRIM_STEPS} runs: {points}")


def diff_edges(t, vp, vn, after):
    """Both-direction differential crossings after a time: (rising, falling)."""
    rise = measure.diff_crossings(t, vp, vn, True)
    fall = measure.diff_crossings(t, vp, vn, False)
    return rise[rise > after], fall[fall > after]


def slave_delays(t, inp, inn, outp, outn, after, directions=(True, False)):
    """Delays from each differential crossing at the first measured cell's input to the next crossing
    of the same direction at the second cell's output (T/4 < T/2 of DQS, so it is the same edge)."""
    delays = []
    for rising in directions:
        a = measure.diff_crossings(t, inp, inn, rising)
        b = measure.diff_crossings(t, outp, outn, rising)
        a = a[(a > after) & (a < b[-1] if len(b) else False)]
        delays += [b[b > x][0] - x for x in a]
    return np.array(delays)


def pin_shift(t, dqs90, dqsref, level, after):
    """(DQS90 - DQSREF) at level crossings, both directions, each DQSREF edge to the next DQS90 edge."""
    shifts = []
    for rising in (True, False):
        a = measure.crossings(t, dqsref, level, rising)
        b = measure.crossings(t, dqs90, level, rising)
        a = a[(a > after) & (a < b[-1] if len(b) else False)]
        shifts += [b[b > x][0] - x for x in a]
    return np.array(shifts)


def duty(t, v, level, after):
    """Mean high time / period of a CMOS waveform, over whole periods after a time, in %."""
    rise = measure.crossings(t, v, level, True)
    rise = rise[rise > after]
    fall = measure.crossings(t, v, level, False)
    highs = [fall[fall > r][0] - r for r in rise[:-1] if np.any(fall > r)]
    if len(highs) < 4:
        return math.nan
    return float(np.mean(highs) / np.mean(np.diff(rise)) * 100)


def mean_power(t, current, volts, start, stop):
    """Mean power of a supply (ngspice's source current is negative when it delivers) over [start, stop]."""
    m = (t >= start) & (t <= stop)
    return float(-np.trapezoid(current[m], t[m]) / (t[m][-1] - t[m][0]) * volts)


def hold_error(t, vhold, vbp, trk, level, after):
    """VHOLD - VBP over each settled hold, from 0.5 ns after the switch opens to 0.1 ns before it
    closes again (past VBP's switching kick); returns the mean of each hold, in V."""
    opens = measure.crossings(t, trk, level, False)
    closes = measure.crossings(t, trk, level, True)
    errors = []
    for a in opens[opens > after]:
        later = closes[closes > a]
        if not len(later):
            break
        m = (t > a + 0.5e-9) & (t < later[0] - 0.1e-9)
        errors.append(float(np.mean(vhold[m] - vbp[m])))
    return np.array(errors)
