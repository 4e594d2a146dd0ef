"""Simulations behind the random jitter estimate: the ring's impulse sensitivity, its stages' noise at
the cycle's bias points, and the bias, pump and filter resistor noise."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.optimize import nnls

sys.path.insert(0, os.path.dirname(__file__))
import kt  # noqa: E402
import loopdeck  # noqa: E402
import measure  # noqa: E402
import pump  # noqa: E402
import ringsim  # noqa: E402

sys.path.insert(0, str(kt.ROOT))
from model import phase_noise  # noqa: E402
from model.params import T_REF  # noqa: E402

F_CK = 800e6
T_CK = 1 / F_CK
STEPS = 200                      # time steps a CK cycle, as for jitter
STAGES = 4

# Impulse sensitivity
FREE_RUN = 24e-9                 # the ring has started and its bias has settled
FREE_RUN_TRIES = 3
# Sixteen kicks, as many as the stage's bias points, read the ring's white ISF part 2.7 to 3.5 %
# under 32 kicks' and random jitter 0.5 to 1.0 % lower at tt, ss and ff, in about 15,740 time steps
# against 25,800 (signoff sim of model at commit ebe81c4 against the clean-clone CI of commit
# f6033fd).
KICKS = 16
KICK_SPACING = 3                 # CK cycles from one kick to the next
SKIP = 1.0                       # cycles after a kick whose edges are not read
KICK_CHARGE = 2e-15              # shifts CK by up to 4 to 5 ps, within 6 % of linear (tt, ss, ff)
KICK_RISE = 2e-12
KICK_FLAT = 8e-12
LINEARITY_PHASES = (0.0, 0.5)    # kicked once more at the end of the run, with twice the charge
LINEARITY_NOTE = 0.05

# Device noise
BIAS_POINTS = 16
NOISE_SWEEP = "dec 10 1k 100meg"
NOISE_POINTS = 51
FIT_BAND = (10e3, 10e6)
FIT_NOTE = 0.25
PUMP_FIT_TOP = 1e6               # the pump's density peaks near 6 MHz (ss), above its white floor
CHOKE = "1e9"                    # H: holds a node's DC level and leaves it free from 1 Hz up
SENSITIVITY_STEP = 5e-3          # V on the ring's VBN and VBP
# Time steps a cycle. The frequency difference cancels trap's error: 50 read df/dVBN and df/dVBP
# within 0.3 % of 60 at tt, ss and ff (the same runs).
SENSITIVITY_STEPS = 50

# Nodes of the ring test (ringsim.circuit): stage 4 drives TAPP/TAPN from O3P/O3N, and stage 1 takes
# TAPN/TAPP crossed.
CYCLE_VECTORS = ["v(tapp)", "v(tapn)", "v(xvco.xring.o3p)", "v(xvco.xring.o3n)", "v(xvco.xring.o1p)",
                 "v(xvco.xring.o1n)", "v(xvco.vbn)", "v(vbp)"]


class NoiseError(kt.SimError):
    pass


# Impulse sensitivity function

def kick_source(times, charges):
    """One PWL current source into TAPP with a trapezoid of the given charge at each time."""
    width = KICK_RISE + KICK_FLAT
    points = ["0 0"]
    for start, charge in zip(times, charges):
        amplitude = charge / width
        points += [f"{start:.9e} 0", f"{start + KICK_RISE:.9e} {amplitude:.6e}",
                   f"{start + width:.9e} {amplitude:.6e}", f"{start + width + KICK_RISE:.9e} 0"]
    lines = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return "IISF vss tapp PWL(" + "\n+ ".join(lines) + ")"


def kick_center(start):
    return start + 0.5 * (2 * KICK_RISE + KICK_FLAT)


def free_run(band, vlock):
    """The ring free-running at vlock: its period and one whole cycle's node voltages. A ring whose
    bias settles slowly (slow and cold) gets a run twice as long, up to FREE_RUN_TRIES lengths."""
    body = ringsim.circuit(vctrl=vlock, band=band)
    for attempt in range(FREE_RUN_TRIES):
        length = FREE_RUN * 2 ** attempt
        data = ringsim.transient("isf_free", body, T_CK / STEPS / 1.02, length, CYCLE_VECTORS)
        t = data["time"]
        rising = measure.crossings(t, data["v(tapp)"] - data["v(tapn)"], 0.0, rising=True)
        rising = rising[rising > length / 2]
        if rising.size < 6:
            raise NoiseError(f"free run: {rising.size} rising edges after {length / 2 * 1e9:.0f} ns, the ring stopped")
        periods = np.diff(rising)
        half = periods.size // 2
        if abs(periods[:half].mean() / periods[half:].mean() - 1) <= ringsim.SETTLED:
            break
    else:
        raise NoiseError(f"free run: the ring's period has not settled in {length * 1e9:.0f} ns")
    steps = np.searchsorted(t, rising[-1]) - np.searchsorted(t, rising[-2])
    if steps < STEPS:
        raise NoiseError(f"free run: {steps} time steps a cycle (need {STEPS})")
    return dict(period=float(periods[-4:].mean()), edge=float(rising[-1]), cycle=(float(rising[-2]), float(rising[-1])),
                data=data, steps=t.size, length=length)


def kick_plan(free):
    """Kick start times and charges: KICKS phases over a cycle, KICK_SPACING cycles apart from the
    first whole cycle after the free run, then the linearity kicks at twice the charge."""
    period, edge = free["period"], free["edge"]
    length = free.get("length", FREE_RUN)
    first = edge + math.ceil((length - edge) / period + 1) * period
    phases = [index / KICKS for index in range(KICKS)] + list(LINEARITY_PHASES)
    charges = [KICK_CHARGE] * KICKS + [2 * KICK_CHARGE] * len(LINEARITY_PHASES)
    centre_offset = kick_center(0.0)
    starts = [first + (index * KICK_SPACING + phase) * period - centre_offset for index, phase in enumerate(phases)]
    return np.array(starts), np.array(charges)


def edge_regression(rising, falling, windows, period):
    """Fit every differential crossing in the windows to t = a_w + n T (+ c on falling edges), one
    intercept a_w a window, T and c shared. Returns (intercepts, T, rms residual)."""
    rows, values = [], []
    first = rising[0]
    count = len(windows)
    for window, (start, stop) in enumerate(windows):
        for edges, falling_edge in ((rising, 0), (falling, 1)):
            for edge in edges[(edges > start) & (edges < stop)]:
                cycle = round((edge - first - 0.5 * falling_edge * period) / period)
                row = np.zeros(count + 2)
                row[window] = 1
                row[count] = cycle
                row[count + 1] = falling_edge
                rows.append(row)
                values.append(edge - first)
    rows = np.array(rows)
    if rows.size == 0 or np.any(rows[:, :count].sum(axis=0) < 2):
        raise NoiseError("ISF run: a window between two kicks holds fewer than two edges")
    solution, *_ = np.linalg.lstsq(rows, np.array(values), rcond=None)
    residual = rows @ solution - np.array(values)
    return solution[:count] + first, float(solution[count]), float(np.sqrt(np.mean(residual ** 2)))


def impulse_sensitivity(band, vlock, free):
    """The ISF from one transient of KICKS kicks into TAPP (isf_from_edges), and the run's time steps."""
    starts, charges = kick_plan(free)
    period = free["period"]
    stop = starts[-1] + (KICK_SPACING + 0.5) * period
    body = ringsim.circuit(vctrl=vlock, band=band, extra=kick_source(starts, charges))
    data = ringsim.transient("isf_kicks", body, T_CK / STEPS / 1.02, stop, ["v(tapp)", "v(tapn)"])
    t = data["time"]
    wave = data["v(tapp)"] - data["v(tapn)"]
    rising = measure.crossings(t, wave, 0.0, rising=True)
    falling = measure.crossings(t, wave, 0.0, rising=False)
    read_from = free.get("length", FREE_RUN) - 4 * period
    rising, falling = rising[rising > read_from], falling[falling > read_from]
    if rising.size < 2:
        raise NoiseError("ISF run: the ring stopped")
    steps = (np.searchsorted(t, rising[-1]) - np.searchsorted(t, rising[0])) / (rising.size - 1)
    if steps < STEPS:
        raise NoiseError(f"ISF run: {steps:.0f} time steps a cycle (need {STEPS})")
    result = isf_from_edges(rising, falling, starts, charges, period, read_from)
    result["steps"] = t.size
    return result


def isf_from_edges(rising, falling, starts, charges, period, read_from):
    """Phase shift of each kick from the differential crossings between kicks (edge_regression), as
    h = dphi / q in rad/C at the kick's phase, in cycles from the rising crossing; the last kicks,
    at twice the charge, against the ISF of the first KICKS at their phase."""
    ends = list(starts) + [max(rising[-1], falling[-1]) + period]
    begins = [read_from] + [start + SKIP * period for start in starts]
    intercepts, fitted, residual = edge_regression(rising, falling, list(zip(begins, ends)), period)
    shifts = np.diff(intercepts)
    centres = np.array([kick_center(start) for start in starts])
    phases = np.mod((centres - intercepts[:-1]) / fitted, 1.0)
    h = -2 * math.pi * shifts / fitted / np.asarray(charges)

    single = slice(0, KICKS)
    errors = []
    for index in range(KICKS, len(starts)):
        expected = phase_noise.periodic(phases[single], h[single], [phases[index]])[0]
        errors.append(h[index] / expected - 1)
    return dict(phase=phases[single], isf=h[single], linearity=errors, linearity_phase=phases[KICKS:],
                residual=residual, period=fitted, max_shift=float(np.max(np.abs(shifts[single]))))


# Device noise of one stage at the cycle's bias points

def cycle_points(free, count=BIAS_POINTS):
    """Node voltages of the free run's last whole cycle at count phases from its rising crossing."""
    start, stop = free["cycle"]
    times = start + np.arange(count) / count * (stop - start)
    data = free["data"]
    return np.arange(count) / count, {name: np.interp(times, data["time"], data[name]) for name in CYCLE_VECTORS}


def stage_body(band):
    """Stage 4 of the ring opened: its inputs from sources, its outputs held at DC through chokes and
    loaded as in the ring (stage 1 crossed, CK's and the divider feed's d2s, the wire), VBN and VBP from
    sources, VBN4 its own. IIN is the current at TAPP that the differential noise is referred to, and
    CM reads the outputs' common mode."""
    vdd = kt.vdd()
    return "\n".join([
        "VDD vdd 0 {vdd}", "VSS vss 0 0",
        f"VB0 b0 0 {(band % 2) * vdd}", f"VB1 b1 0 {(band // 2) * vdd}",
        "VBN vbn 0 0", "VBN4 vbn4 0 dc 0 ac 1", "VBP vbp 0 0",
        "VIP inp 0 0", "VIN inn 0 0",
        "VHP holdp 0 0", f"LHP holdp tapp {CHOKE}",
        "VHN holdn 0 0", f"LHN holdn tapn {CHOKE}",
        "VLP loadp 0 0", "VLN loadn 0 0",
        "X4 inp inn b0 b1 vbn4 vbp tapp tapn vdd vss dcell",
        "X1 tapn tapp b0 b1 vbn vbp loadp loadn vdd vss dcell",
        "XCK tapp tapn ck vdd vss d2s",
        "XFD tapp tapn fdck vdd vss d2s",
        "CWP tapp vss 30f", "CWN tapn vss 30f",
        "IIN vss tapp dc 0 ac 1",
        "ECP half 0 tapp 0 0.5", "ECN cm half tapn 0 0.5",
    ])


STAGE_SOURCES = {"vip": "v(xvco.xring.o3p)", "vin": "v(xvco.xring.o3n)", "vhp": "v(tapp)", "vhn": "v(tapn)",
                 "vlp": "v(xvco.xring.o1p)", "vln": "v(xvco.xring.o1n)", "vbn": "v(xvco.vbn)",
                 "vbn4": "v(xvco.vbn)", "vbp": "v(vbp)"}
STAGE_ANALYSES = (("v(tapp,tapn)", "iin"), ("v(cm)", "vbn4"))


def noise_runs(name, body, analyses, settings):
    """One ngspice run of .noise (Sparse: KLU breaks it) for each analysis, an (output, input source),
    at each setting, a {source: dc}. Returns [setting][analysis] = (frequencies, single-sided output
    density in unit^2/Hz, input-referred density)."""
    folder = kt.workdir()
    control = []
    raws = []
    for index, setting in enumerate(settings):
        control += [f"alter {key} dc = {value:.6f}" for key, value in setting.items()]
        raws.append([])
        for number, (output, source) in enumerate(analyses):
            raw = folder / f"{name}_{index}_{number}.raw"
            raw.unlink(missing_ok=True)
            raws[-1].append(raw)
            control += [f"noise {output} {source} {NOISE_SWEEP}", "setplot noise1", "set filetype=binary",
                        f"write {raw} frequency onoise_spectrum inoise_spectrum", "destroy all"]
    kt.run(name, body, control="\n".join(control), solver="sparse")
    return [[_noise_raw(name, raw) for raw in row] for row in raws]


def _noise_raw(name, raw):
    if not raw.exists():
        raise NoiseError(f"{name}: ngspice wrote no {raw.name}")
    data = kt.read_raw(raw)
    raw.unlink()
    if not {"frequency", "onoise_spectrum", "inoise_spectrum"} <= data.keys():
        raise NoiseError(f"{name}: {raw.name} lacks a noise spectrum")
    f = data["frequency"].real
    out = data["onoise_spectrum"].real
    inp = data["inoise_spectrum"].real
    if f.size < 10 or np.any(~np.isfinite(out)) or np.any(~np.isfinite(inp)):
        raise NoiseError(f"{name}: {raw.name} holds no usable spectrum")
    # ngspice writes densities in unit/sqrt(Hz). A negative one is a model fault (the kit's fully-on
    # nfet_g5v0d10v5 gives one), never a small number to square away.
    if np.any(out < 0) or np.any(inp < 0):
        raise NoiseError(f"{name}: ngspice gave a negative noise density ({raw.name})")
    return f, out ** 2, inp ** 2


def white_flicker(f, density, band=FIT_BAND):
    """density ~ white + flicker / f over band, least squares in relative error, both parts not
    negative. Returns (white, flicker, worst relative misfit)."""
    keep = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(keep) < 4:
        raise NoiseError(f"fewer than four noise points in {band[0]:.0f} .. {band[1]:.0f} Hz")
    f, s = f[keep], density[keep]
    if np.any(s <= 0):
        raise NoiseError("a noise density in the fitted band is zero")
    (white, flicker), _ = nnls(np.column_stack([1 / s, 1 / (f * s)]), np.ones_like(s))
    misfit = float(np.max(np.abs((white + flicker / f) / s - 1)))
    return float(white), float(flicker), misfit


def stage_noise(band, free):
    """One stage's noise at the cycle's bias points: the current density at TAPP referred through the
    differential output (white A^2/Hz, flicker A^2), and the common-mode output's noise referred to the
    stage's own VBN (cm_white V^2/Hz, cm_flicker V^2), with the worst fit of each."""
    phases, values = cycle_points(free)
    settings = [{key: float(values[vector][index]) for key, vector in STAGE_SOURCES.items()}
                for index in range(len(phases))]
    results = noise_runs("noise_stage", stage_body(band), STAGE_ANALYSES, settings)
    differential = [white_flicker(row[0][0], row[0][2]) for row in results]
    common = [white_flicker(row[1][0], row[1][2]) for row in results]
    return dict(phase=phases,
                white=np.array([fit[0] for fit in differential]), flicker=np.array([fit[1] for fit in differential]),
                cm_white=np.array([fit[0] for fit in common]), cm_flicker=np.array([fit[1] for fit in common]),
                misfit=max(fit[2] for fit in differential), cm_misfit=max(fit[2] for fit in common))


# The bias's noise through the ring's sensitivity to VBN and VBP

def offset_frequency(band, vlock, vbn, vbp, name):
    """The ring's frequency with VBN and VBP held by sources at vbn and vbp (V).

    The bias and the ring share VBN and VBP inside vcocore, so neither can be offset at the ring
    alone: both are held instead, and the bias only feeds the sources."""
    wired = ringsim.circuit(vctrl=vlock, band=band) + f"\nVSN xvco.vbn 0 {vbn:.6f}\nVSP vbp 0 {vbp:.6f}"
    settle = ringsim.SHORT_SETTLE
    stop = settle + 12 * T_CK
    data = ringsim.transient(name, wired, T_CK / SENSITIVITY_STEPS / 1.15, stop, ["v(tapp)", "v(tapn)"])
    f = ringsim.frequency(data["time"], data["v(tapp)"], data["v(tapn)"], t_from=settle)
    if not math.isfinite(f):
        raise NoiseError(f"{name}: the ring did not settle with VBN at {vbn:.4f} V, VBP at {vbp:.4f} V")
    return f, data["time"].size


def bias_sensitivity(band, vlock, free):
    """df/dVBN and df/dVBP at the ring (Hz/V), central differences about the free run's whole-cycle
    means of VBN and VBP; and each run's time steps."""
    step = SENSITIVITY_STEP
    start, stop = free["cycle"]
    t = free["data"]["time"]
    span = (t >= start) & (t <= stop)
    vbn, vbp = (float(np.trapezoid(free["data"][name][span], t[span]) / (t[span][-1] - t[span][0]))
                for name in ("v(xvco.vbn)", "v(vbp)"))
    runs = [offset_frequency(band, vlock, vbn + dn, vbp + dp, f"sens_{label}") for label, dn, dp in
            (("vbn_lo", -step, 0), ("vbn_hi", step, 0), ("vbp_lo", 0, -step), ("vbp_hi", 0, step))]
    f = [run[0] for run in runs]
    return (f[1] - f[0]) / (2 * step), (f[3] - f[2]) / (2 * step), [run[1] for run in runs]


def bias_body(band, vlock, kvbn, kvbp):
    """The bias with the ring's load on VBN and VBP, VCTRL from a source; FM is the ring's frequency
    deviation, kvbn VBN + kvbp VBP, in volts that read as Hz."""
    vdd = kt.vdd()
    return "\n".join([
        "VDD vdd 0 {vdd}",
        f"VC vctrl 0 dc {vlock:.6f} ac 1",
        "VPS psel 0 0",
        f"VB0 b0 0 {(band % 2) * vdd}", f"VB1 b1 0 {(band // 2) * vdd}",
        "Xbias vctrl psel vbn vbp vpre vdd 0 bias",
        *loopdeck.bias_load(),
        "Cw_vbn vbn 0 20f", "Cw_vbp vbp 0 20f",
        f"EFN fm fmp vbn 0 {kvbn:.6e}",
        f"EFP fmp 0 vbp 0 {kvbp:.6e}",
    ])


def bias_noise(band, vlock, kvbn, kvbp):
    """The ring's frequency noise from the bias, Hz^2/Hz, as simulated."""
    [[(f, density, _)]] = noise_runs("noise_bias", bias_body(band, vlock, kvbn, kvbp), [("v(fm)", "vc")], [{}])
    return phase_noise.Spectrum(tuple(f), tuple(density))


# Pump

def pump_body(code, vlock):
    """cp with UP and DN both on, its output held at vlock; HM reads the output current as volts."""
    return "\n".join([
        "VDD vdd 0 {vdd}", "VHI hi 0 {vdd}", "VLO lo 0 0",
        f"VI1 icp1 0 {pump.level(code >> 1)}", f"VI0 icp0 0 {pump.level(code & 1)}",
        f"VC vcs 0 dc {vlock:.6f} ac 1", "VM vcs vctrl 0", f"VPRE vpre 0 {vlock:.6f}",
        pump.cp_line("CP", "hi", "lo", "hi", "lo", "lo", "vpre", "icp1", "icp0", "vctrl"),
        "HM meter 0 VM 1",
    ])


def pump_noise(code, vlock):
    """The pump's output current noise with UP and DN on (A^2/Hz, as simulated), and its flicker
    coefficient (A^2) from a white + 1/f fit below PUMP_FIT_TOP with the fit's worst error."""
    [[(f, density, _)]] = noise_runs("noise_pump", pump_body(code, vlock), [("v(meter)", "vc")], [{}])
    _, flicker, misfit = white_flicker(f, density, (FIT_BAND[0], PUMP_FIT_TOP))
    return phase_noise.Spectrum(tuple(f), tuple(density)), flicker, misfit


# A check of the ISF against a seeded noise current

DIFFUSION_SAMPLE = 40e-12        # one seeded sample of the noise current every 40 ps, joined straight
DIFFUSION_RMS = 4.5e-6           # A: about 1 ps of period jitter at ss
DIFFUSION_TIME = 2e-6
DIFFUSION_LAGS = (3, 20)         # cycles; a kick's amplitude has settled after three


def timing_diffusion(edges, lags=DIFFUSION_LAGS):
    """Growth of the timing variance with the lag, s^2/s: the slope of var(x[k + l] - x[k]) against
    l T over the lags, where x are the edges less their straight line and T is its period."""
    edges = np.asarray(edges, float)
    if edges.size < 4 * lags[1]:
        raise NoiseError(f"{edges.size} edges are too few for lags up to {lags[1]} cycles")
    cycles = np.arange(edges.size)
    period, offset = np.polyfit(cycles, edges, 1)
    wander = edges - (period * cycles + offset)
    steps = np.arange(lags[0], lags[1] + 1)
    variance = [np.var(wander[step:] - wander[:-step]) for step in steps]
    slope, _ = np.polyfit(steps * period, variance, 1)
    return float(slope), float(period)


def diffusion_prediction(isf, period, rms=DIFFUSION_RMS, sample=DIFFUSION_SAMPLE):
    """Timing variance a second from the ISF for seeded samples of rms every sample s, joined straight:
    their two-sided density rms^2 sample sinc^4(f sample) meets h's harmonics n / T."""
    grid = (np.arange(phase_noise.PHASE_GRID) + 0.5) / phase_noise.PHASE_GRID
    h = phase_noise.periodic(isf["phase"], isf["isf"], grid)
    harmonics = np.fft.fft(h) / h.size
    n = np.fft.fftfreq(h.size, 1.0 / h.size)
    weighted = np.sum(abs(harmonics) ** 2 * np.sinc(n * sample / period) ** 4)
    return rms ** 2 * sample * weighted * (period / (2 * math.pi)) ** 2


def diffusion_check(band, vlock, isf, seed=1):
    """The ring with a seeded white current into TAPP: its measured timing diffusion against the ISF's
    prediction, s^2/s, and the run's time steps. Outside CI: about 400,000 time steps."""
    rng = np.random.default_rng(seed)
    times = np.arange(FREE_RUN, FREE_RUN + DIFFUSION_TIME, DIFFUSION_SAMPLE)
    values = rng.normal(0.0, DIFFUSION_RMS, times.size)
    values[0] = 0.0
    points = ["0 0", *(f"{t:.6e} {v:.4e}" for t, v in zip(times, values))]
    source = "INS vss tapp PWL(" + "\n+ ".join(" ".join(points[i:i + 8]) for i in range(0, len(points), 8)) + ")"
    body = ringsim.circuit(vctrl=vlock, band=band, extra=source)
    data = ringsim.transient("diffusion", body, T_CK / STEPS / 1.02, FREE_RUN + DIFFUSION_TIME, ["v(tapp)", "v(tapn)"])
    edges = measure.crossings(data["time"], data["v(tapp)"] - data["v(tapn)"], 0.0, rising=True)
    measured, period = timing_diffusion(edges[edges > FREE_RUN + 2 * T_CK])
    return measured, diffusion_prediction(isf, period), data["time"].size


# Together

def random_jitter(params, band, code, vlock, spectrum_path, n=8, workers=2):
    """Random jitter of CK at 800 MHz from this corner's simulations and the loop of params at band and
    pump code, the ring at vlock, with at most workers ngspice runs at once. Returns {"figures": {name: value}, "notes": [text], "steps": transient
    time steps by run, "isf": [(phase, h)], "stage": the stage's noise by bias point}."""
    cpu_before = kt.cpu_minutes()
    _, kvco = params.lock_point(band, F_CK)
    if not math.isfinite(kvco):
        raise NoiseError(f"band {band} does not reach {F_CK / 1e6:.0f} MHz in the parameters' table")

    free = free_run(band, vlock)
    # the ISF run takes most of the time, so with two workers the other runs go beside it
    with ThreadPoolExecutor(max(1, workers - 1)) as pool:
        isf_run = pool.submit(impulse_sensitivity, band, vlock, free)
        if workers < 2:
            isf_run.result()
        stage = stage_noise(band, free)
        kvbn, kvbp, sensitivity_steps = bias_sensitivity(band, vlock, free)
        bias = bias_noise(band, vlock, kvbn, kvbp)
        pumped = pump_noise(code, vlock)
        isf = isf_run.result()

    temperature = float(kt.env("SIGNOFF_TEMP")) + 273.15
    duty = params.reset_delay / T_REF
    ring = phase_noise.RingNoise(isf_phase=tuple(isf["phase"]), isf=tuple(isf["isf"]), noise_phase=tuple(stage["phase"]),
                                 white=tuple(stage["white"]), flicker=tuple(stage["flicker"]), stages=STAGES,
                                 cm_white=tuple(stage["cm_white"]), cm_flicker=tuple(stage["cm_flicker"]),
                                 cm_sensitivity=kvbn)
    sources = phase_noise.NoiseSources(ring=ring, bias=bias, pump=pumped[0], pump_flicker=pumped[1], pump_duty=duty,
                                       resistor=params.r, temperature=temperature)
    loop = phase_noise.LoopGain(icp=params.icp(code), kvco=kvco, r=params.r, c1=params.c1, c2=params.c2, n=n)
    figures = phase_noise.random_jitter(sources, loop, spectrum_path)

    white, flicker = phase_noise.ring_coefficients(ring)
    cm_white, cm_flicker = phase_noise.common_mode_coefficients(ring)
    steps = free["steps"] + isf["steps"] + sum(sensitivity_steps)
    notes = [
        "random jitter is an estimate: ngspice has no periodic noise analysis and its devices are silent in "
        "transient, so it comes from the ring's impulse sensitivity function and .noise at the cycle's bias "
        "points, with the pump, filter resistor and reference through the model's closed loop (the ISF and the "
        "sensitivities from vcocore as the run's netlist holds it, the stage's, bias's and pump's .noise from "
        "their schematics)",
        f"ISF: {KICKS} kicks of {KICK_CHARGE * 1e15:.1f} fC into TAPP, {KICK_SPACING} cycles apart, in one "
        f"transient of {isf['steps']} time steps ({STEPS} a cycle, trap); free run {free['steps']} time steps; "
        f"period {isf['period'] * 1e12:.2f} ps, largest shift {isf['max_shift'] * 1e12:.3f} ps, edge fit rms "
        f"{isf['residual'] * 1e15:.1f} fs; h from {isf['isf'].min():.3e} to {isf['isf'].max():.3e} rad/C",
        "ISF linearity (twice the charge against the ISF at the same phase): "
        + ", ".join(f"{error * 100:+.1f} % at phase {phase:.3f}" for error, phase in zip(isf["linearity"], isf["linearity_phase"])),
        f"stage noise at TAPP (stage 4 opened, inputs and outputs held at {BIAS_POINTS} points of the cycle, "
        f"referred through the differential output): white {stage['white'].min():.3e} to {stage['white'].max():.3e} "
        f"A^2/Hz, flicker {stage['flicker'].min():.3e} to {stage['flicker'].max():.3e} A^2, worst fit "
        f"{stage['misfit'] * 100:.0f} % over {FIT_BAND[0] / 1e3:.0f} kHz .. {FIT_BAND[1] / 1e6:.0f} MHz",
        f"stage common mode referred to its own VBN: white {stage['cm_white'].min():.3e} to "
        f"{stage['cm_white'].max():.3e} V^2/Hz, flicker {stage['cm_flicker'].min():.3e} to {stage['cm_flicker'].max():.3e} "
        f"V^2, worst fit {stage['cm_misfit'] * 100:.0f} %",
        f"ring ({STAGES} stages): ISF part S_phi = {white:.3e} / (2 pi f)^2 + {flicker:.3e} / (f (2 pi f)^2) rad^2/Hz; "
        f"common-mode part S_f = {cm_white:.3e} + {cm_flicker:.3e} / f Hz^2/Hz through df/dVBN / {STAGES} a stage",
        f"bias: ring sensitivity {kvbn / 1e9:+.3f} GHz/V to VBN and {kvbp / 1e9:+.3f} GHz/V to VBP "
        f"(four runs of {', '.join(str(x) for x in sensitivity_steps)} time steps at {SENSITIVITY_STEPS} a cycle); "
        "its frequency noise, taken as simulated, "
        + _levels(bias, "Hz^2/Hz"),
        f"pump: code {code:02b}, UP and DN on at VCTRL {vlock:.4f} V, taken as simulated, " + _levels(pumped[0], "A^2/Hz")
        + f"; flicker {pumped[1]:.3e} / f A^2/Hz below {PUMP_FIT_TOP / 1e6:g} MHz (worst fit {pumped[2] * 100:.0f} %); "
        f"on for {duty * 100:.2f} % of a REF cycle (reset delay), which white noise keeps and flicker keeps squared",
        f"filter resistor {params.r / 1e3:.2f} kOhm at {temperature - 273.15:.0f} C; reference assumed "
        + ", ".join(f"{level:.0f} dBc/Hz at {_frequency(f)}" for f, level in phase_noise.REFERENCE_PHASE_NOISE)
        + " (not simulated); the divider and d2s noise are not included",
        f"loop: band {band}, Kvco {kvco / 1e9:.3f} GHz/V, Icp {params.icp(code) * 1e6:.2f} uA, N {n}",
        f"random jitter runs: {steps} transient time steps and {NOISE_POINTS * (2 * BIAS_POINTS + 2)} .noise "
        f"points in all, {kt.cpu_minutes() - cpu_before:.2f} CPU-minutes",
    ]
    if max(abs(error) for error in isf["linearity"]) > LINEARITY_NOTE:
        notes.append(f"ISF linearity is worse than {LINEARITY_NOTE * 100:.0f} %")
    if max(stage["misfit"], stage["cm_misfit"], pumped[2]) > FIT_NOTE:
        notes.append(f"a white + 1/f fit misses its density by more than {FIT_NOTE * 100:.0f} % somewhere in its band")
    return {"figures": figures, "notes": notes,
            "steps": {"isf_free": free["steps"], "isf_kicks": isf["steps"],
                      **{f"sensitivity_{index}": count for index, count in enumerate(sensitivity_steps)}, "all": steps},
            "isf": list(zip(isf["phase"], isf["isf"])),
            "stage": {key: list(stage[key]) for key in ("phase", "white", "flicker", "cm_white", "cm_flicker")}}


def _levels(spectrum, unit):
    points = (10e3, 100e3, 1e6, 10e6)
    return ", ".join(f"{value:.3e} at {_frequency(f)}" for f, value in zip(points, spectrum.at(points))) + f" {unit}"


def _frequency(f):
    return f"{f / 1e6:g} MHz" if f >= 1e6 else f"{f / 1e3:g} kHz"
