"""Waveform measurements shared by kintrak's benches."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def _waveform(t, *waves):
    t = np.asarray(t, float)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError("a waveform needs at least two time points")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) < 0):
        raise MeasureError("time points must be finite and in order")
    out = [t]
    for wave in waves:
        wave = np.asarray(wave, float)
        if wave.shape != t.shape:
            raise MeasureError(f"a waveform of {wave.size} points against {t.size} time points")
        if not np.all(np.isfinite(wave)):
            raise MeasureError("a waveform holds a value that is not finite")
        out.append(wave)
    return out


def _edges(edges, least=2):
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size < least:
        raise MeasureError(f"need at least {least} edges, got {edges.size}")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times must be finite and strictly increasing")
    return edges


def crossings(t, v, level, rising=True):
    """Times at which v crosses level in the given direction, by linear interpolation."""
    t, v = _waveform(t, v)
    if not math.isfinite(level):
        raise MeasureError(f"crossing level {level} is not finite")
    above = v > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def diff_crossings(t, vp, vn, rising=True):
    """Zero crossings of the differential pair vp - vn."""
    t, vp, vn = _waveform(t, vp, vn)
    return crossings(t, vp - vn, 0.0, rising)



def stage_delays(t, inp, inn, outp, outn, after=-math.inf):
    """Delays of a differential stage: from each zero crossing of its input pair after a time, either
    way, to the next zero crossing of its output pair, either way. A stage's delay is well under half
    a period, so that is the same edge whether the stage inverts or not."""
    t, inp, inn, outp, outn = _waveform(t, inp, inn, outp, outn)
    a = np.sort(np.concatenate([crossings(t, inp - inn, 0.0, rising) for rising in (True, False)]))
    b = np.sort(np.concatenate([crossings(t, outp - outn, 0.0, rising) for rising in (True, False)]))
    a = a[a > after]
    a = a[a < b[-1]] if len(b) else a[:0]
    return b[np.searchsorted(b, a, side="right")] - a

# Loop figures

def phase_errors(t_ref, t_fb, period):
    """FB edge time less REF edge time at each REF edge, taking the FB edge nearest to it within half a
    reference period (infinite where there is none). FB late reads positive."""
    t_ref = _edges(t_ref, 1)
    t_fb = _edges(t_fb, 0)
    if not (math.isfinite(period) and period > 0):
        raise MeasureError(f"reference period {period} is not a positive number")
    errors = np.full(t_ref.size, np.inf)
    for index, edge in enumerate(t_ref):
        near = t_fb[np.abs(t_fb - edge) < 0.5 * period]
        if near.size:
            errors[index] = near[np.argmin(np.abs(near - edge))] - edge
    return errors


def lock_time(t_ref, errors, bound, cycles):
    """Time of the REF edge that completes the first run of `cycles` REF edges with |error| <= bound,
    or None when the loop never gets there."""
    if len(t_ref) != len(errors):
        raise MeasureError(f"{len(errors)} phase errors against {len(t_ref)} REF edges")
    if cycles < 1:
        raise MeasureError("the lock condition needs at least one cycle")
    run = 0
    for edge, error in zip(t_ref, errors):
        run = run + 1 if abs(error) <= bound else 0
        if run == cycles:
            return float(edge)
    return None


def settled_window(t_ref, t_fb, period, bound=100e-12, cycles=32, after=1e-6):
    """Phase error at each REF edge and the settled window's start: `after` past the lock condition
    (|error| <= bound for `cycles` REF cycles running). The start is None when the condition is never met."""
    errors = phase_errors(t_ref, t_fb, period)
    locked = lock_time(t_ref, errors, bound, cycles)
    return errors, None if locked is None else locked + after


def flag_window(t_ref, t_fb, period, flag_rise, bound=100e-12, cycles=32, after=1e-6):
    """The settled window's start with a lock flag: `after` past the later of the lock condition
    (|error| <= bound for `cycles` REF cycles running) and the flag's rise at flag_rise (None when
    it never rose). Returns (phase error at each REF edge, lock condition time or None, start or
    None when either never happened)."""
    if flag_rise is not None and not math.isfinite(flag_rise):
        raise MeasureError(f"the lock flag rises at {flag_rise}")
    errors = phase_errors(t_ref, t_fb, period)
    locked = lock_time(t_ref, errors, bound, cycles)
    if locked is None or flag_rise is None:
        return errors, locked, None
    return errors, locked, max(locked, flag_rise) + after


def flag_held(t, flag, level, start, end):
    """True when the flag stays above level over [start, end]: at both ends and every time point
    between."""
    t, flag = _waveform(t, flag)
    if not (start < end and t[0] <= start and end <= t[-1]):
        raise MeasureError(f"span {start} .. {end} s is empty or outside the waveform")
    inside = flag[(t > start) & (t < end)]
    ends = np.interp([start, end], t, flag)
    return bool(np.all(inside > level) and np.all(ends > level))


def count_errors(t_ref, t_fb, t_ck, n, period):
    """REF cycles, between consecutive REF edges, in which FB does not follow exactly n CK cycles: the
    FB edge nearest either REF edge is missing, another FB edge lies between the two, or the CK rising
    edges from the first FB edge up to the second are not n."""
    t_ref = _edges(t_ref, 2)
    t_fb = _edges(t_fb, 0)
    t_ck = _edges(t_ck, 0)
    if n < 1:
        raise MeasureError(f"a divide ratio of {n}")
    errors = phase_errors(t_ref, t_fb, period)
    bad = 0
    for first, second in zip(errors[:-1] + t_ref[:-1], errors[1:] + t_ref[1:]):
        if not (math.isfinite(first) and math.isfinite(second)):
            bad += 1
            continue
        between = np.count_nonzero((t_fb > first) & (t_fb < second))
        cycles = np.count_nonzero((t_ck >= first) & (t_ck < second))
        bad += between > 0 or cycles != n
    return bad


def step_residual(step_errors, reference_errors, step, cycle=10):
    """A REF phase step against a run without it: the step run's phase error less the reference run's
    at each REF edge, and what is left at REF edge `cycle` as % of the step. step is REF's delay, so
    the difference starts near -step; a correction of the wrong sign leaves over 100 %."""
    step_errors = np.asarray(step_errors, float)
    reference_errors = np.asarray(reference_errors, float)
    if step_errors.ndim != 1 or step_errors.shape != reference_errors.shape:
        raise MeasureError(f"{step_errors.size} phase errors against {reference_errors.size}")
    if not (math.isfinite(step) and step != 0):
        raise MeasureError(f"a phase step of {step}")
    if not 0 < cycle < step_errors.size:
        raise MeasureError(f"REF edge {cycle} is outside the {step_errors.size} edges of the runs")
    difference = step_errors - reference_errors
    if not np.all(np.isfinite(difference[:cycle + 1])):
        raise MeasureError("a REF edge without its FB edge in the step or the reference run")
    return difference, float(difference[cycle] / -step * 100)


def continued_edge(edges, stop, period, guard, periods=None):
    """The first edge at or after `guard` in a run restarted from this one's end at `stop`, if its
    edges go on every `period`: the edge `periods` periods before it moved on by them (one ripple
    period back, so that a supply ripple moves both alike), or by default the last edge moved on by
    as many periods as it takes."""
    edges = _edges(edges, 1)
    if not (math.isfinite(period) and period > 0 and math.isfinite(stop) and math.isfinite(guard)):
        raise MeasureError(f"no edge can follow with period {period} from {stop} s")
    if periods is None:
        count = math.ceil((stop + guard - edges[-1]) / period)
        if count < 1:
            raise MeasureError("the last edge lies past the restart's guard")
        return float(edges[-1] + count * period - stop)
    moved = edges + periods * period - stop
    later = moved[moved >= guard]
    if not later.size or later[0] >= guard + period:
        raise MeasureError(f"no edge {periods} periods before the restart's guard")
    return float(later[0])


def span_frequency(rise, start, end):
    """Mean frequency of the rising edges inside [start, end], and the change of the mean period from
    the first half of those periods to the second, as a fraction (a ring still settling shows it)."""
    rise = _edges(rise, 2)
    inside = rise[(rise >= start) & (rise <= end)]
    if inside.size < 5:
        raise MeasureError(f"{inside.size} edges between {start:.4g} and {end:.4g} s; need at least 5")
    spans = np.diff(inside)
    half = spans.size // 2
    return mean_frequency(inside), float(spans[-half:].mean() / spans[:half].mean() - 1)


def rippled_frequency(rise, start, end, ripple_hz):
    """Mean frequency of the rising edges inside [start, end] of a ring whose frequency a supply
    ripple of ripple_hz modulates: the least-squares fit of t_k = a + T k + c cos(w t_k) + d sin(w t_k)
    gives 1 / T, free of the part of a ripple period that the span's edges miss. Also the fitted
    amplitude of the edges' ripple movement (seconds)."""
    rise = _edges(rise, 2)
    inside = rise[(rise >= start) & (rise <= end)]
    if not (math.isfinite(ripple_hz) and ripple_hz > 0):
        raise MeasureError(f"ripple frequency {ripple_hz} is not a positive number")
    if inside.size < 8 or (inside[-1] - inside[0]) * ripple_hz < 0.8:
        raise MeasureError(f"{inside.size} edges between {start:.4g} and {end:.4g} s; need at least 8 over "
                           "four fifths of a ripple period")
    w = 2 * math.pi * ripple_hz
    k = np.arange(inside.size, dtype=float)
    basis = np.column_stack([np.ones_like(k), k, np.cos(w * inside), np.sin(w * inside)])
    (_, period, c, d), *_ = np.linalg.lstsq(basis, inside, rcond=None)
    if not period > 0:
        raise MeasureError("the rippled fit gives no positive period")
    return float(1 / period), float(math.hypot(c, d))


def cycle_frequencies(rise, t_ref):
    """Mean frequency of a clock over each cycle between consecutive REF edges: its edge count,
    interpolated at the two REF edges, over the cycle's length. Every REF edge must lie within the
    clock's edges."""
    rise = _edges(rise, 2)
    t_ref = _edges(t_ref, 2)
    if t_ref[0] < rise[0] or t_ref[-1] > rise[-1]:
        raise MeasureError("a REF edge lies outside the clock's edges")
    count = np.interp(t_ref, rise, np.arange(rise.size, dtype=float))
    return np.diff(count) / np.diff(t_ref)


def ripple_fit(times, values, ripple_hz):
    """Least-squares fit of values = mean + c cos(w t) + d sin(w t) at the ripple's frequency, for
    samples such as the phase error at REF edges: (mean, c, d)."""
    times = _edges(times, 3)
    values = np.asarray(values, float)
    if values.shape != times.shape or not np.all(np.isfinite(values)):
        raise MeasureError(f"{values.size} values against {times.size} times, or one not finite")
    if not (math.isfinite(ripple_hz) and ripple_hz > 0):
        raise MeasureError(f"ripple frequency {ripple_hz} is not a positive number")
    w = 2 * math.pi * ripple_hz
    basis = np.column_stack([np.ones_like(times), np.cos(w * times), np.sin(w * times)])
    (mean, c, d), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(mean), float(c), float(d)


def ripple_value(fit, t, ripple_hz):
    """A ripple_fit's value at time t."""
    mean, c, d = fit
    w = 2 * math.pi * ripple_hz
    return mean + c * math.cos(w * t) + d * math.sin(w * t)


def edge_delays(t_from, t_to, start, end):
    """Delay from each edge of t_from inside [start, end] to the first edge of t_to after it; edges
    whose follower lies past the last edge of t_to are left out."""
    t_from = _edges(t_from, 0)
    t_to = _edges(t_to, 1)
    chosen = t_from[(t_from >= start) & (t_from <= end)]
    index = np.searchsorted(t_to, chosen, side="right")
    keep = index < t_to.size
    return t_to[index[keep]] - chosen[keep]


def periods(rise):
    return np.diff(_edges(rise, 2))


def period_jitter(rise):
    """Peak-to-peak period jitter: greatest less least period between consecutive rising edges."""
    span = periods(_edges(rise, 3))
    return float(span.max() - span.min())


def mean_frequency(rise):
    rise = _edges(rise, 2)
    return (rise.size - 1) / (rise[-1] - rise[0])


def duty_range(rise, fall):
    """Least and greatest high time / period over every period (rise to next rise) that holds exactly
    one falling edge."""
    rise = _edges(rise, 2)
    fall = _edges(fall, 1)
    highs = []
    for first, second in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > first) & (fall < second)]
        if inside.size == 1:
            highs.append((inside[0] - first) / (second - first))
    if not highs:
        raise MeasureError("no period with exactly one falling edge")
    return min(highs), max(highs)


def mean_power(t, v, i, start, end):
    """Mean of v * i over [start, end] by trapezoids on the time points inside it."""
    t, v, i = _waveform(t, v, i)
    inside = (t >= start) & (t <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two time points inside the averaging span")
    ts = t[inside]
    return float(np.trapezoid(v[inside] * i[inside], ts) / (ts[-1] - ts[0]))


def pedestal(t, vhold, vbias, start, end):
    """Held bias against the bias it samples over [start, end]: (|time mean of vhold - vbias|, worst |difference|)."""
    t, vhold, vbias = _waveform(t, vhold, vbias)
    inside = (t >= start) & (t <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two time points inside the averaging span")
    ts = t[inside]
    difference = (vhold - vbias)[inside]
    mean = np.trapezoid(difference, ts) / (ts[-1] - ts[0])
    return float(abs(mean)), float(np.max(np.abs(difference)))



def level_errors(t, wave, windows, references):
    """Deviation of wave from each window's own reference level. windows are (start, end) spans that
    lie within the waveform, one reference each. Returns a (time mean, worst) pair for each window,
    both signed, the worst taken over the time points inside and the two ends."""
    t, wave = _waveform(t, wave)
    windows = list(windows)
    references = list(references)
    if not windows or len(windows) != len(references):
        raise MeasureError(f"{len(windows)} windows against {len(references)} reference levels")
    out = []
    for (start, end), reference in zip(windows, references):
        if not (math.isfinite(start) and math.isfinite(end) and math.isfinite(reference)):
            raise MeasureError(f"window {start}..{end} or its level {reference} is not finite")
        if not t[0] <= start < end <= t[-1]:
            raise MeasureError(f"window {start:.4g}..{end:.4g} s lies outside the waveform's {t[0]:.4g}..{t[-1]:.4g} s")
        inside = (t > start) & (t < end)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"fewer than two time points inside the window {start:.4g}..{end:.4g} s")
        ts = np.concatenate([[start], t[inside], [end]])
        errors = np.concatenate([[np.interp(start, t, wave)], wave[inside], [np.interp(end, t, wave)]]) - reference
        mean = np.trapezoid(errors, ts) / (end - start)
        out.append((float(mean), float(errors[np.argmax(np.abs(errors))])))
    return out

# Ring figures

def sine_fit(edges, frequency):
    """Least-squares fit of mean + linear drift + a sine at `frequency` to the periods between
    consecutive edges, each period placed at its middle. Returns (amplitude, mean period, phase of the
    sine in degrees against sin(2 pi f t), drift of the mean over the span as a fraction)."""
    edges = _edges(edges, 6)
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"fit frequency {frequency} is not a positive number")
    period = np.diff(edges)
    middle = 0.5 * (edges[1:] + edges[:-1])
    omega = 2 * math.pi * frequency
    x = middle - middle.mean()
    basis = np.column_stack([np.ones_like(middle), x, np.sin(omega * middle), np.cos(omega * middle)])
    (mean, slope, a, b), *_ = np.linalg.lstsq(basis, period, rcond=None)
    return math.hypot(a, b), mean, math.degrees(math.atan2(b, a)), slope * np.ptp(middle) / mean


def cycle_means(t, wave, edges):
    """Mean of wave over each cycle between consecutive edges (trapezoids on the time points)."""
    t, wave = _waveform(t, wave)
    edges = _edges(edges, 2)
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise MeasureError("cycle edges lie outside the waveform's time span")
    area = np.concatenate([[0.0], np.cumsum(0.5 * (wave[1:] + wave[:-1]) * np.diff(t))])
    at = np.interp(edges, t, area)
    return np.diff(at) / np.diff(edges)


def ripple_pkpk(t, wave, edges):
    """Peak-to-peak of a node's slow ripple: max less min of its means over the cycles between
    consecutive edges, so the ring's own swing at its rate is left out."""
    means = cycle_means(t, wave, _edges(edges, 3))
    return float(np.ptp(means))


def crossing_voltage(vctrls, freqs, target):
    """Control voltage at which a tuning curve passes target (linear interpolation between the two
    points that bracket it), or NaN when the curve does not reach it or has a gap."""
    v = np.asarray(vctrls, float)
    f = np.asarray(freqs, float)
    if v.ndim != 1 or v.shape != f.shape:
        raise MeasureError("a tuning curve needs one frequency per control voltage")
    if not (np.all(np.isfinite(v)) and math.isfinite(target)):
        raise MeasureError("control voltages and target must be finite")
    for index in range(len(v) - 1):
        f0, f1 = f[index], f[index + 1]
        if math.isfinite(f0) and math.isfinite(f1) and (f0 - target) * (f1 - target) <= 0 and f0 != f1:
            return v[index] + (target - f0) * (v[index + 1] - v[index]) / (f1 - f0)
    return math.nan


def pick_band(curves, vctrls, target, low, high):
    """The band search's rule: the band whose target control voltage lies nearest mid-window.
    Returns (band, control voltage), or (None, NaN) when no band reaches target inside the window."""
    if len(curves) == 0:
        raise MeasureError("no bands to choose from")
    if not low < high:
        raise MeasureError(f"control window {low} .. {high} is empty")
    middle = 0.5 * (low + high)
    best = (None, math.nan)
    for band, curve in enumerate(curves):
        v = crossing_voltage(vctrls, curve, target)
        if math.isfinite(v) and low <= v <= high and (best[0] is None or abs(v - middle) < abs(best[1] - middle)):
            best = (band, v)
    return best


def pick_band_by_line(curves, pair, target, low, high):
    """The band search's rule from two points a band (e.g. the window's quarter points): the straight
    line through a band's two points gives its target control voltage, and of the bands whose voltage
    lies within a tenth of the window beyond its edges, the one nearest mid-window is taken. Returns
    (band, control voltage), or (None, NaN) when no band gets there."""
    if len(curves) == 0:
        raise MeasureError("no bands to choose from")
    if not low < high:
        raise MeasureError(f"control window {low} .. {high} is empty")
    if len(pair) != 2 or not all(math.isfinite(x) for x in pair) or pair[0] == pair[1]:
        raise MeasureError(f"two distinct control voltages are needed, got {pair}")
    margin = 0.1 * (high - low)
    middle = 0.5 * (low + high)
    best = (None, math.nan)
    for band, curve in enumerate(curves):
        if len(curve) != 2:
            raise MeasureError("a band needs one frequency at each of the two control voltages")
        v = line_crossing(pair[0], curve[0], pair[1], curve[1], target)
        if math.isfinite(v) and low - margin <= v <= high + margin and (
                best[0] is None or abs(v - middle) < abs(best[1] - middle)):
            best = (band, float(v))
    return best


def mid_slope(vctrls, freqs):
    """df/dVctrl at the middle point of an odd grid, from its two neighbours (signed)."""
    v = np.asarray(vctrls, float)
    f = np.asarray(freqs, float)
    if v.shape != f.shape or v.size < 3 or v.size % 2 == 0:
        raise MeasureError("the slope needs an odd grid of at least three points")
    middle = v.size // 2
    return (f[middle + 1] - f[middle - 1]) / (v[middle + 1] - v[middle - 1])


def overlap_pct(curves):
    """Least over adjacent bands k, k+1 of (f_max,k - f_min,k+1) / the narrower band's range x 100."""
    curves = [np.asarray(curve, float) for curve in curves]
    if len(curves) < 2:
        raise MeasureError("overlap needs at least two bands")
    if any(curve.size < 2 or not np.all(np.isfinite(curve)) for curve in curves):
        raise MeasureError("every band needs at least two finite frequencies")
    worst = math.inf
    for lower, upper in zip(curves[:-1], curves[1:]):
        narrower = min(np.ptp(lower), np.ptp(upper))
        if narrower <= 0:
            raise MeasureError("a band with no tuning range has no overlap")
        worst = min(worst, (np.max(lower) - np.min(upper)) / narrower * 100)
    return worst


def gain_ratio(curves, vctrls):
    """Largest over the bands of greatest / least |df/dVctrl| within the band; NaN when a band does
    not oscillate somewhere in the window or its slope changes sign (a fold)."""
    v = np.asarray(vctrls, float)
    if len(curves) == 0:
        raise MeasureError("no bands to check")
    if v.ndim != 1 or v.size < 2 or not (np.all(np.diff(v) > 0) or np.all(np.diff(v) < 0)):
        raise MeasureError("control voltages must be at least two, in strict order")
    worst = 0.0
    for curve in curves:
        curve = np.asarray(curve, float)
        if curve.shape != v.shape:
            raise MeasureError("a tuning curve needs one frequency per control voltage")
        if not np.all(np.isfinite(curve)):
            return math.nan
        slope = np.diff(curve) / np.diff(v)
        if not (np.all(slope < 0) or np.all(slope > 0)):
            return math.nan
        worst = max(worst, np.max(np.abs(slope)) / np.min(np.abs(slope)))
    return worst


# Searches by count

def line_crossing(x0, y0, x1, y1, target):
    """x at which the straight line through (x0, y0) and (x1, y1) reaches target; NaN when the two
    points are not finite or the line is flat."""
    values = (x0, y0, x1, y1, target)
    if not all(math.isfinite(value) for value in values) or y0 == y1 or x0 == x1:
        return math.nan
    return x1 + (target - y1) * (x1 - x0) / (y1 - y0)


def secant(function, first, second, target, tol, runs):
    """Secant search for function(x) = target from two points (x, y) already known, with at most
    `runs` calls of function. It stops when a step is shorter than tol. Returns (x, y, calls) of the
    last point; MeasureError when a value is not finite or the line turns flat."""
    if runs < 1 or not tol > 0:
        raise MeasureError("a secant search needs at least one run and a positive tolerance")
    (x0, y0), (x1, y1) = first, second
    for calls in range(1, runs + 1):
        x2 = line_crossing(x0, y0, x1, y1, target)
        if not math.isfinite(x2):
            raise MeasureError(f"secant search: no line through ({x0}, {y0}) and ({x1}, {y1})")
        y2 = function(x2)
        if not math.isfinite(y2):
            raise MeasureError(f"secant search: no value at {x2}")
        if abs(x2 - x1) < tol:
            return x2, y2, calls
        x0, y0, x1, y1 = x1, y1, x2, y2
    return x1, y1, runs


def bisect_flag(flagged, low, high, runs):
    """Bisection for the least x that flags, flagged(x) True, with `runs` calls; low is taken as not
    flagged and high as flagged, and neither is called. Returns (low, high) left: high is the least
    value seen flagged (high itself when none was), low the greatest seen clear."""
    if runs < 1 or not low < high:
        raise MeasureError(f"bisection needs at least one run and low < high ({low}, {high})")
    for _ in range(runs):
        middle = 0.5 * (low + high)
        if flagged(middle):
            high = middle
        else:
            low = middle
    return low, high


def bisect_flags(flagged, low, high, runs, count):
    """bisect_flag for `count` searches in step, so each step's trials can share one run:
    flagged([x, ...]) returns a flag for each search's trial. Returns [(low, high), ...]."""
    if runs < 1 or not low < high or count < 1:
        raise MeasureError(f"bisection needs at least one run, one search and low < high ({low}, {high})")
    bounds = [[low, high] for _ in range(count)]
    for _ in range(runs):
        middles = [0.5 * (a + b) for a, b in bounds]
        flags = list(flagged(middles))
        if len(flags) != count:
            raise MeasureError(f"{len(flags)} flags for {count} searches")
        for bound, middle, flag in zip(bounds, middles, flags):
            bound[1 if flag else 0] = middle
    return [tuple(bound) for bound in bounds]


def top_passing(passes, values):
    """Highest of the ascending values for which passes(x) holds, by bisection on the list: the top is
    tried first, then the bottom, then the boundary between a passing and a failing value (one
    boundary is assumed). Returns (value or None when the bottom fails, [(x, passed), ...] tried)."""
    values = list(values)
    if not values or any(b <= a for a, b in zip(values, values[1:])):
        raise MeasureError("top_passing needs ascending values")
    tried = []

    def attempt(index):
        result = bool(passes(values[index]))
        tried.append((values[index], result))
        return result

    if attempt(len(values) - 1):
        return values[-1], tried
    if len(values) == 1 or not attempt(0):
        return None, tried
    good, bad = 0, len(values) - 1
    while bad - good > 1:
        middle = (good + bad) // 2
        if attempt(middle):
            good = middle
        else:
            bad = middle
    return values[good], tried


def straddle(value_of, keys, first, target):
    """Values of a function that rises along the ordered keys, computed from `first` outward until
    two neighbours straddle target or the keys end, so the key whose value lies nearest target is
    among them. A NaN ends the walk (a key past it lies farther still); a NaN at `first` computes
    every key. Returns {key: value}."""
    keys = list(keys)
    if first not in keys:
        raise MeasureError(f"{first} is not one of the keys {keys}")
    values = {first: value_of(first)}
    if not math.isfinite(values[first]):
        for key in keys:
            if key not in values:
                values[key] = value_of(key)
        return values
    step = -1 if values[first] >= target else 1
    index = keys.index(first) + step
    while 0 <= index < len(keys):
        key = keys[index]
        values[key] = value_of(key)
        if not math.isfinite(values[key]) or (values[key] - target) * step >= 0:
            break
        index += step
    return values


# Loop filter

def filter_fit(freqs, impedance, tolerance=0.02):
    """R, C1 and C2 of the loop filter (R in series with C1, C2 across both) from its impedance at
    the given frequencies. The admittance Y = jw C2 + jw C1 / (1 + jw R C1) is linear in a = R C1,
    b = C1 + C2 and c = R C1 C2 once multiplied out, Y = jw b - w^2 c - jw a Y, so one weighted least
    squares gives them. A fit that misses any point by more than `tolerance` raises MeasureError."""
    f = np.asarray(freqs, float)
    z = np.asarray(impedance, complex)
    if f.ndim != 1 or f.shape != z.shape or f.size < 6:
        raise MeasureError("the filter fit needs at least six frequencies, one impedance each")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(z))) or np.any(f <= 0) or np.any(z == 0):
        raise MeasureError("filter impedance or frequencies not finite, positive and non-zero")
    w = 2 * math.pi * f
    y = 1 / z
    rows = np.column_stack([-1j * w * y, 1j * w, -(w ** 2) + 0j]) / np.abs(y)[:, None]
    rhs = y / np.abs(y)
    stacked = np.vstack([rows.real, rows.imag])
    # columns scaled to unit length: a, b and c lie twenty decades apart
    scale = np.linalg.norm(stacked, axis=0)
    solved, *_ = np.linalg.lstsq(stacked / scale, np.concatenate([rhs.real, rhs.imag]), rcond=None)
    a, b, c = solved / scale
    if not (a > 0 and b > 0 and c > 0):
        raise MeasureError(f"filter fit gave no physical R C1 C2 (a {a:.3g}, b {b:.3g}, c {c:.3g})")
    c2 = c / a
    c1 = b - c2
    if not c1 > 0:
        raise MeasureError(f"filter fit gave C1 = {c1:.3g} F")
    r = a / c1
    fitted = 1 / (1j * w * c2 + 1j * w * c1 / (1 + 1j * w * r * c1))
    miss = float(np.max(np.abs(fitted / z - 1)))
    if miss > tolerance:
        raise MeasureError(f"the impedance is not that of R + C1 with C2 across: the fit misses by {miss * 100:.2f} %")
    return r, c1, c2
