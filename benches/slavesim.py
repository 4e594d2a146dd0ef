"""Measuring functions of kintrak's slave delay line against its master ring, both in vcocore.

The test circuit is vcocore (bias, master ring and slave; both ring taps loaded by real d2s cells as at
the top level), its ring held at 800 MHz by a trim search on its control voltage, th sampling the
master's VBP with a 100 MHz REF, and the slave driven by a CMOS DQS pair toggling at the CK rate
(800 MHz, as a DDR strobe does) from kit inv_2 drivers through the macro's strobe drivers (dqs_buf),
its two outputs (OUTP/OUTN and REFP/REFN) each driving a d2s as DQS90 and DQSREF do at the top level.
CK, DQS90 and DQSREF carry their wire and a kit buffer's input.

Every run of one bench uses the very same circuit lines (circuit() below); the operating point (band,
control voltage and its step, DQS on or off, the hold cap's starting voltage, EN's rise) is set in
the .control block by alterparam and reset. In a mismatch sample each ngspice run of the same netlist
draws the same mismatch, and alterparam/reset keep it, so the band choice, the trim search and the
measurement all see the same sample.

The measurement run gives the slave the strobe of a DRAM read burst. DQS rests low from the
operating point, which is the slave's settled idle state, through IDLE_NS and a one-cycle preamble,
and then toggles. The burst's first four edges give dqs_first_edge_pct, and the settled edges from
SETTLE_NS on give every other figure, in the same phase of REF and DQS as a strobe toggling from
IDLE_NS would.

A band's first trim run holds two control voltages in turn, so one run gives two points of the
tuning line and the band's own gain. The trim search's runs in the picked band hold one control
voltage each, read once the master has settled, and the line to 800 MHz runs through that point and
the band run's point nearest 800 MHz. The measurement run is the trim's last run: it reads the
master's frequency over its measured part, and a run that misses 800 MHz by TRIM_TOL or more is made
again, moved from its own point (correct()).
"""

import math

import numpy as np

import kt
import measure
import ringsim

F_TARGET = 800e6          # the master ring's trim target
F_REF = 100e6             # th's REF
F_DQS = 800e6             # the slave's DQS pair, at the CK rate
TMAX = 20e-12             # 62 time steps a CK cycle in the search and measurement runs: at 24 ps
                          # they read the ring 3e-4 slower
BAND_TMAX = 40e-12        # band runs, read roughly (see trim_run)
LEVEL_NS = 12             # a band run holds each of its two control voltages this long
LEVEL_READ_NS = 8         # and reads each over its last 8 ns, four periods at 500 MHz: at tt the
                          # ring and its bias settle within 4 ns of the start and of the step, and at
                          # ss the second level's two halves agreed within 0.25 %, as with 13 ns levels
                          # (band 3 on vcocore's extraction, its deck from the clean-clone CI of
                          # commit f6033fd run again both ways)
SEARCH_LEVEL_NS = 16      # a trim search run holds its one control voltage this long
SEARCH_READ_NS = 9        # and reads it over its last 9 ns, seven periods at 800 MHz: tt sample 1's
                          # search run of that CI read 799.864 MHz there against 799.868 over 9 to 18 ns
SLOW_LEVEL_NS = 40        # levels where the ring has not settled by then (ss: the bias takes 30-40 ns)
TRIM_STEP = 0.015         # V from a band run's first control voltage to its second (about 2.4 % of f)
TRIM_TOL = 5e-4           # |f / 800 MHz - 1| of the measurement run
TRIM_RUNS = 4             # most trim search runs in a band
MEASURE_RUNS = 3          # most measurement runs
PREDICT_SPAN = 0.05       # the secant's point is taken where the two trim points' |f / 800 MHz - 1|
                          # multiply to less than this squared: 4.4 and 2.0 % above 800 MHz put it
                          # within 5e-5 of the point that two more runs found (tt, sample 5, commit
                          # 651ffef)
NEAREST = 0.04            # V: band 2's estimate this near mid-window is nearest, since adjacent bands'
                          # estimates lie 0.116 V or more apart (tt, slave bench at commit 5c31aed)
DQS_START_NS = 1.3        # DQS's first rising edge in a trim run
IDLE_NS = 1.3             # measurement run: DQS low from the operating point, then a one-cycle
                          # preamble (low too) before its first rising edge
FIRST_EDGES = 4           # the burst's edges that dqs_first_edge_pct reads
EN_NS = 5                 # measurement run: th tracks from here on
SETTLE_NS = 10            # measurement run: edges, holds and power are taken after this. On the
                          # extraction at ss the pin shift of the edges from 6 to 10 ns read up to
                          # 0.5 % of T/4 above the later ones, and from 10 ns on within 0.03 % (the
                          # measurement deck of that CI run again)
FINAL_NS = 44             # measurement run: 34 ns (27 CK cycles) after SETTLE_NS and three holds,
                          # the third closing at 43.8 ns
SLOW = {"en_ns": 25, "settle_ns": 100, "final_ns": 150}   # measurement run after slow levels
NEVER_NS = 1000           # EN of a trim run, which ends first
C_PIN = "50f"             # CK, DQS90 and DQSREF: wire to their next stage, a kit clkbuf_4 or buf_4
C_DIVIDER = "15f"         # the divider-feed d2s's output
C_STROBE = "10f"          # wire from the strobe's drivers (dqs_buf) to vcocore

_count = [0]


def circuit():
    """Circuit lines shared by every run of the bench (never changed between runs)."""
    return "\n".join([
        "* operating point, altered in .control: control voltage (vc, then vc2 from tstep on), band bits,",
        "* DQS on/off, its first rising edge, hold start, EN's rise",
        ".param vc = 0.8 vc2 = 0.8 tstep = 1u band0 = 0 band1 = 0 dqs_on = 0 dqs_start = 1.3n vh0 = 0.8 dqs_half = 0.625n",
        "+ en = 5n",
        "VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        "* vcocore and the CK d2s have supplies of their own, for their power",
        "VDDA vdda 0 {vdd}",
        "VDDC vddc 0 {vdd}",
        "VC vctrl 0 PWL(0 {vc} {tstep} {vc} {tstep+0.1n} {vc2})",
        "VB0 b0 0 {band0*vdd}",
        "VB1 b1 0 {band1*vdd}",
        "* vcocore: the master's bias (PSEL low) and ring, and the slave in the master's band; CK and",
        "* divider-feed d2s on the taps",
        "XVCO vctrl vss b0 b1 b0 b1 dqsp dqsn vhold tapp tapn outp outn refp refn vbp vpre vdda vss vcocore",
        "XCK tapp tapn ck vddc vss d2s",
        "XFD tapp tapn fdck vdd vss d2s",
        f"CCK ck vss {C_PIN}",
        "XBCK ck vss vss vdd vdd ckb kit_clkbuf_4",
        f"CFD fdck vss {C_DIVIDER}",
        "* a 0.3 ns current kick into one tap starts the ring from its balanced bias point",
        "IKICK vss tapp PULSE(0 100u 0.1n 20p 20p 0.3n)",
        "* th samples the master's VBP (never the filter node) on a 100 MHz REF; EN rises once the master's",
        "* bias has settled; vh0 is VBP as the trim predicts it, less the step DQS gives VHOLD",
        "VREF ref 0 PULSE(0 {vdd} 1n 50p 50p 4.95n 10n)",
        "VEN en 0 PWL(0 0 {en} 0 {en+0.1n} {vdd})",
        "XTH vbp ref en vhold vdd vss th",
        "* CMOS DQS pair (800 MHz: half period dqs_half = 0.625 ns) from kit inv_2 drivers on a supply of",
        "* their own, low until dqs_start; static (DQSP low) while dqs_on = 0. The macro's own drivers",
        "* (dqs_buf) take it to vcocore.",
        "VDDQ vddq 0 {vdd}",
        "VDP dqsd 0 PULSE({vdd} {(1-dqs_on)*vdd} {dqs_start} 50p 50p {dqs_half-50p} {2*dqs_half})",
        "VDN dqsdn 0 PULSE(0 {dqs_on*vdd} {dqs_start} 50p 50p {dqs_half-50p} {2*dqs_half})",
        "XDP dqsd vss vss vddq vddq dqspx kit_inv_2",
        "XDN dqsdn vss vss vddq vddq dqsnx kit_inv_2",
        "XDB dqspx dqsnx dqsp dqsn vdd vss dqs_buf",
        f"CDP dqsp vss {C_STROBE}",
        f"CDN dqsn vss {C_STROBE}",
        "X90 outp outn dqs90 vdd vss d2s",
        "XRF refp refn dqsref vdd vss d2s",
        f"C90 dqs90 vss {C_PIN}",
        f"CRF dqsref vss {C_PIN}",
        "XB90 dqs90 vss vss vdd vdd dqs90b kit_buf_4",
        "XBRF dqsref vss vss vdd vdd dqsrefb kit_buf_4",
        kt.kit_cells(("inv_2", "buf_4", "clkbuf_4")),
        ".ic v(vhold)={vh0}",
        ".option method=trap",
    ])


def run(tag, band, vc, tstop_ns, vc2=None, tstep_ns=None, dqs_on=1, vh0=None, en_ns=EN_NS, f_dqs=F_DQS,
        dqs_start_ns=DQS_START_NS, vectors=("v(tapp)", "v(tapn)", "v(vbp)"), tmax=TMAX):
    """One transient at an operating point (vc, stepped to vc2 at tstep_ns when given); returns the
    raw dict."""
    _count[0] += 1
    name = f"slave_{tag}{_count[0]}"
    alter = [f"alterparam vc = {vc:.6f}", f"alterparam vc2 = {vc if vc2 is None else vc2:.6f}",
             f"alterparam tstep = {(tstop_ns * 10 if tstep_ns is None else tstep_ns) * 1e-9:.4e}",
             f"alterparam band0 = {band % 2}", f"alterparam band1 = {band // 2}",
             f"alterparam dqs_on = {dqs_on}", f"alterparam dqs_start = {dqs_start_ns * 1e-9:.6e}",
             f"alterparam dqs_half = {0.5 / f_dqs:.6e}",
             f"alterparam vh0 = {vc if vh0 is None else vh0:.6f}", f"alterparam en = {en_ns * 1e-9:.4e}", "reset",
             f"tran {tmax / 4:.3e} {tstop_ns * 1e-9:.4e} 0 {tmax:.3e}"]
    _, data = kt.run(name, circuit(), control="\n".join(alter), raw_vectors=["time", *vectors])
    (kt.workdir() / f"{name}.raw").unlink(missing_ok=True)
    return data


def level_frequency(t, vp, vn, start, stop, rough=False):
    """Mean ring frequency over [start, stop] from the rising and the falling differential crossings
    (ringsim's rule for each: settled within 1 %, six periods and 50 steps a cycle, or with rough
    three periods and any step), or NaN. Their mean halves the crossings' interpolation error, which
    is about 1e-4 of frequency over eight periods."""
    periods = 3 if rough else 6
    rising = ringsim.frequency(t, vp, vn, min_periods=periods, check_steps=not rough, t_from=start, t_to=stop)
    falling = ringsim.frequency(t, vn, vp, min_periods=periods, check_steps=not rough, t_from=start, t_to=stop)
    return 0.5 * (rising + falling)


def whole_period_mean(t, v, edges):
    """Time average of v from the first to the last of the edges."""
    m = (t >= edges[0]) & (t <= edges[-1])
    return float(np.trapezoid(v[m], t[m]) / (t[m][-1] - t[m][0]))


def read_level(data, v, stop_ns, rough=False, read_ns=LEVEL_READ_NS):
    """One point (vc, f, VBP) of a trim run, read over the read_ns up to stop_ns; f is NaN where
    the ring has stopped or not settled."""
    t = data["time"]
    start = (stop_ns - read_ns) * 1e-9
    stop = stop_ns * 1e-9
    f = level_frequency(t, data["v(tapp)"], data["v(tapn)"], start, stop, rough)
    edges = measure.diff_crossings(t, data["v(tapp)"], data["v(tapn)"], True)
    edges = edges[(edges >= start) & (edges <= stop)]
    vbp = whole_period_mean(t, data["v(vbp)"], edges) if len(edges) > 1 else math.nan
    return v, f, vbp


def read_levels(data, v1, v2, vh0, rough=False, level_ns=LEVEL_NS):
    """A band run's two points (vc, f, VBP) and the hold's drift (VHOLD - vh0 over the second level's
    read part, with EN low). Each level is read over its last LEVEL_READ_NS."""
    t = data["time"]
    points = [read_level(data, v, (k + 1) * level_ns, rough) for k, v in enumerate((v1, v2))]
    late = t >= (2 * level_ns - LEVEL_READ_NS) * 1e-9
    drift = float(np.mean(data["v(vhold)"][late])) - vh0
    return points, drift


def trim_run(band, v1, step=TRIM_STEP, rough=False, slow=False):
    """One band run: v1 for LEVEL_NS, then v1 + step, DQS toggling and th holding (EN low). Where a
    level has not settled it runs again with SLOW_LEVEL_NS, as every later run of the bench does then.
    Returns read_levels()'s points and drift, and whether the levels were slow."""
    # A run read roughly takes BAND_TMAX. It reads the ring 1.4e-3 slow at 617 MHz and 2.7e-3 at
    # 890 MHz (tt sample 1's band runs from the clean-clone CI of commit f6033fd), and as the far point
    # of the line that places the measurement run it tilts that line in proportion to the search
    # point's distance from 800 MHz. On the extraction at tt the search run landed 0.9 % off and the
    # measurement run read 799.67 MHz (signoff sim of signoff/extracted.toml's slave at tt at commit
    # c9d800c), against 799.89 MHz with band runs at TMAX in that CI.
    v2 = v1 + step
    for level_ns in ([SLOW_LEVEL_NS] if slow else [LEVEL_NS, SLOW_LEVEL_NS]):
        data = run(f"trim{band}_", band, v1, 2 * level_ns, vc2=v2, tstep_ns=level_ns, en_ns=NEVER_NS,
                   vectors=("v(tapp)", "v(tapn)", "v(vbp)", "v(vhold)"), tmax=BAND_TMAX if rough else TMAX)
        points, drift = read_levels(data, v1, v2, v1, rough, level_ns)
        if all(math.isfinite(p[1]) for p in points):
            break
    return points, drift, level_ns == SLOW_LEVEL_NS


def search_run(band, vc, slow=False):
    """One trim search run: vc alone for SEARCH_LEVEL_NS (SLOW_LEVEL_NS after slow levels, or where
    the ring has not settled by then), DQS toggling and th holding (EN low). Returns its point
    (vc, f, VBP)."""
    # One level only: after a step the master's bias overshoots and settles slowly, so a second level
    # would read the ring off the frequency that the measurement run sees.
    for level_ns in ([SLOW_LEVEL_NS] if slow else [SEARCH_LEVEL_NS, SLOW_LEVEL_NS]):
        data = run(f"search{band}_", band, vc, level_ns, en_ns=NEVER_NS, vectors=("v(tapp)", "v(tapn)", "v(vbp)"))
        point = read_level(data, vc, level_ns, read_ns=SEARCH_READ_NS)
        if math.isfinite(point[1]):
            break
    return point


def nearest_pair(points):
    """The two points of finite frequency nearest 800 MHz, nearer first."""
    finite = sorted((p for p in points if math.isfinite(p[1])), key=lambda p: abs(p[1] - F_TARGET))
    return finite[:2]


def predict(points):
    """Control voltage for 800 MHz on the line through the two points nearest it, and VBP there read
    off the line through the same points: (vc, VBP, span), span the product of the two points'
    |f / 800 MHz - 1|; NaN values when there are no such two points. On a tuning curve of constant
    bend the line misses 800 MHz in proportion to that product, so a far point serves beside a near
    one."""
    pair = nearest_pair(points)
    if len(pair) < 2:
        return math.nan, math.nan, math.nan
    (v1, f1, b1), (v2, f2, b2) = pair
    vc = measure.line_crossing(v1, f1, v2, f2, F_TARGET)
    vbp = b1 + (b2 - b1) / (v2 - v1) * (vc - v1) if math.isfinite(vc) else math.nan
    return vc, vbp, abs(f1 / F_TARGET - 1) * abs(f2 / F_TARGET - 1)


def correct(trim_points, measured):
    """Next control voltage and VBP after measurement runs that missed 800 MHz. A measurement run
    reads the master in other conditions than a trim run (DQS and the hold on, later in time), so its
    points are never mixed with the trim's on one line: after one miss the trim's slopes move its own
    point, after two the line through the two measured points nearest 800 MHz is taken."""
    if len(measured) >= 2:
        return predict(measured)[:2]
    if len(measured) != 1:
        raise kt.SimError("no measurement run to correct from")
    pair = nearest_pair(trim_points)
    (v, f, b), = measured
    if len(pair) < 2 or not all(math.isfinite(x) for x in (v, f, b)):
        return math.nan, math.nan
    (v1, f1, b1), (v2, f2, b2) = pair
    if f1 == f2 or v1 == v2:
        return math.nan, math.nan
    vc = v + (F_TARGET - f) * (v2 - v1) / (f2 - f1)
    return vc, b + (b2 - b1) / (v2 - v1) * (vc - v)


def pick_band(lo, hi):
    """The band search's rule: the band whose 800 MHz control voltage lies nearest mid-window. A band
    is tried by one trim run from mid-window, and its 800 MHz voltage is estimated on the line through
    the run's two points. The estimate rises with the band (a faster band needs a higher control
    voltage), so the bands run from band 2 outward until two of them straddle mid-window, or band 2
    alone when its estimate lies within NEAREST of mid-window. Returns (band, its trim run's points,
    the run's hold drift, whether its levels were slow, {band: estimated voltage} of the bands
    run)."""
    mid = 0.5 * (lo + hi)
    tried = {}

    def estimate_of(band):
        if band not in tried:
            # Read roughly, since a band far from 800 MHz has fewer than six periods in a level
            # below 670 MHz and fewer than 50 steps a cycle above 1.25 GHz. That is enough for an
            # estimate, and such a band is never the one picked.
            tried[band] = trim_run(band, mid, rough=True)
        return predict(tried[band][0])[0]

    first = estimate_of(2)
    if math.isfinite(first) and lo <= first <= hi and abs(first - mid) <= NEAREST:
        estimate = {2: first}
    else:
        estimate = measure.straddle(estimate_of, ringsim.BANDS, 2, mid)
    inside = [b for b, v in estimate.items() if math.isfinite(v) and lo <= v <= hi]
    if not inside:
        raise kt.SimError(f"no band reaches 800 MHz inside the control window: {estimate}")
    band = min(inside, key=lambda b: abs(estimate[b] - mid))
    return band, *tried[band], estimate


def trim(band, lo, hi, points, slow=False, runs=TRIM_RUNS):
    """Trim search in a band from its band run's points: one search run at the line's point, then
    more, at most `runs` in all, until the two points nearest 800 MHz lie near enough to it (their
    span below PREDICT_SPAN squared, where the line misses 800 MHz by far less than TRIM_TOL). The
    first search run takes the band run's estimate, and its settled point and the band run's point
    nearest 800 MHz then give the line. The measurement run then checks the frequency. Returns (vc,
    VBP predicted there, search runs, points)."""
    points = list(points)
    for count in range(runs + 1):
        vc, vbp, span = predict(points)
        if not math.isfinite(vc):
            raise kt.SimError(f"no line to 800 MHz through the trim points in band {band}: {points}")
        # Never the band run's own line, since its second level reads the bias's overshoot after the
        # step. At ss, sample 3's band run read 3.9 and 6.0 % from 800 MHz, and its line put the
        # measurement run at 798.97 MHz (signoff sim signoff/kintrak.toml slave --corner ss, commit
        # 5818041).
        if count and span < PREDICT_SPAN ** 2:
            return vc, vbp, count, points
        if count == runs:
            break
        points.append(search_run(band, min(max(vc, lo - 0.1), hi + 0.1), slow))
    raise kt.SimError(f"the trim search did not come near enough to 800 MHz in {runs} runs: {points}")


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


def first_edges(t, inp, inn, outp, outn, start, count=FIRST_EDGES):
    """Delays of the first `count` differential crossings at the first measured cell's input after
    start, in time order, each to the next crossing of the same direction at the second cell's
    output. The burst starts with a rising edge and its edges alternate, or the run is garbled."""
    edges = []
    for rising in (True, False):
        a = measure.diff_crossings(t, inp, inn, rising)
        edges += [(x, rising) for x in a[a > start]]
    edges = sorted(edges)[:count]
    if len(edges) < count:
        raise kt.SimError(f"the burst shows {len(edges)} edges at the slave's input, not {count}")
    if [rising for _, rising in edges] != [k % 2 == 0 for k in range(count)]:
        raise kt.SimError("the burst's edges at the slave's input do not alternate from a rising one")
    delays = []
    for x, rising in edges:
        b = measure.diff_crossings(t, outp, outn, rising)
        later = b[b > x]
        if not len(later):
            raise kt.SimError(f"no slave output edge follows the input edge at {x * 1e9:.3f} ns")
        delays.append(later[0] - x)
    return np.array(delays)


def quarter_error(delays, quarter):
    """Worst |delay - T/4| / (T/4) over the delays (the burst's first edges, or every settled edge),
    in %."""
    if not len(delays) or not quarter > 0:
        raise kt.SimError("no edges or no quarter period to judge them by")
    return float(np.max(np.abs(np.asarray(delays) / quarter - 1))) * 100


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
