"""Loop bench: the settling run with a behavioural ring and divider, then ten-cycle transistor runs in
lock. With --model it is the model bench: the blocks that the loop model needs, measured at this
corner, and the model's figures."""

import dataclasses
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(1, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import divider  # noqa: E402
import kt  # noqa: E402
import logic  # noqa: E402
import loopdeck  # noqa: E402
import measure  # noqa: E402
import noise  # noqa: E402
import pump  # noqa: E402
import ring  # noqa: E402
import ringsim  # noqa: E402
from loopdeck import F_CK, F_REF, N_DIV, SUPPLIES  # noqa: E402
from model import make_params, transfer  # noqa: E402
from model.loop import locked_response  # noqa: E402
from model.params import ModelError, Params, Tuning, load_params  # noqa: E402

T_CK = 1 / F_CK
T_REF = 1 / F_REF
LOCK_PS = 100e-12
LOCK_CYCLES = 32
SETTLE_AFTER = 1e-6
WINDOW = 1e-6

WORKERS = 4                      # ngspice runs at once, one thread each
# The behavioural ring's supply term is a frequency's response, read at 100 steps a cycle in place of
# the ring bench's 200.
RIPPLE_POINT_STEPS = 100

# Settling run
FIRST_REF = 5e-9
START_OFFSET = 3e-9              # FB this late on REF at the start
# A run restarted from every node's value would put the logic back in reset, so the settling run is one
# transient that ngspice stops at LOCK's rise and resumes for the settled window and SETTLE_SLACK
# more, by which the phase condition may follow LOCK. SETTLE_CAP ends a run whose LOCK never rises.
SETTLE_SLACK = 0.3e-6
SETTLE_CAP = 8e-6
SETTLE_TMAX = 0.5e-9
# With an XSPICE device in the deck ngspice lowers trtol from 7 to 1 for the whole circuit. The bridges
# only pass logic edges, which the logic samples a REF cycle apart, so the analog circuit keeps its 7.
SETTLE_TRTOL = 7

# Transistor runs
STEP = 100e-12                   # REF's delay in the step run
REF_CYCLES = 10
STEPS_STEP = 50
STEPS_WINDOW = 200
WARM_STOP = 50e-9                # ring, bias and slave settle with the pump off; a whole number of
                                 # ripple and DQS periods, so the restarted sources go on in phase
FIT_FROM = 30e-9
# With the ripple on, the frequency is fitted with the ripple's sine over most of a ripple period: a
# plain count over part of one reads the ring's 20 MHz frequency swing as a thousand ppm or more.
GUARD = 3e-9                     # after a restart, before REF's first edge
# A restarted run's FB edges go on from its warm-up's within about 1 ps (0.2 ps from the restart, the
# rest from the fitted frequency), so REF's first edge is placed on the warm-up's FB edges moved on,
# in place of a probe run (14 ns, 1 to 3 thousand time steps).
FIT_GOAL = 2.5e-4                # warm-ups at one VCTRL read up to about 150 ppm apart from run to run
                                 # (tt and ff, clean-clone CI of commit 67b19d7), so a finer goal only
                                 # added runs: three rippled refits at ff, 5 minutes each
FIT_LIMIT = 5e-4                 # the refit must land within 0.05 % (design review R16)
FIT_RUNS = 5
# The window run continues from a rippled warm-up carried on for one ripple period at its own 200
# steps a cycle. Trapezoidal integration slows a simulated oscillator by about (2 pi / n)^2 / 12, so
# VCTRL steps by 1,234 ppm of Kvco from the 50-step warm-up's 800 MHz point first.
RIPPLE_START_STOP = 50e-9
RIPPLE_START_FIT = 5e-9
HANDOVER_STOP = 50e-9
HANDOVER_LIMIT = 1e-4            # CK before and after the window run's restart, over a ripple period each
# In the window the loop pulls CK to 800 MHz from its first REF edge on, so a hand-over that lands off
# 800 MHz moves CK over the window's first ripple period. The hand-over takes more rounds until it lands
# within half of the window's limit; at ff the 250 ppm goal of the refits left the window's CK
# -94 ppm from its hand-over (clean-clone CI of commit 9adebb6).
HANDOVER_GOAL = HANDOVER_LIMIT / 2
HANDOVER_ROUNDS = 3
# The lead flag is retimed to REF, so PHERR first carries only the run's own errors about 1.3 ns (tt)
# after REF's second edge.
PHERR_SETTLED = T_REF + 2e-9
LEVELS = ["divider.spice", "kintrak.spice"]

# The slave's measured cells: the first one's input is conv's output (top-level srefp/srefn), the
# second one's output is soutp/soutn.
SLAVE_IN = ("xtop.srefp", "xtop.srefn")
SLAVE_OUT = ("xtop.soutp", "xtop.soutn")
SHORT_VECTORS = ["v(ref)", "v(fb)", "v(ck)", "v(pherr)", "v(xtop.vctrl)"]
WINDOW_VECTORS = [*SHORT_VECTORS, "v(dqs90)", "v(dqsref)", "v(vdd)", "v(xtop.vbp)", "v(xtop.vhold)",
                  *(f"v({node})" for node in SLAVE_IN + SLAVE_OUT), *(f"i(v{name})" for name in SUPPLIES)]

steps_by_run = {}


def figure(name, value, run, digits=6):
    kt.figure(name, value, digits)
    if run == "settling":
        blocks = "behavioural ring and divider, the bias and the other blocks as schematics"
    elif "SIGNOFF_NETLIST" in os.environ and kt.extracted("vcocore"):
        blocks = "vcocore as drawn and extracted, the other blocks as schematics"
    else:
        blocks = "schematic blocks"
    kt.note(f"{name}: {run} run, {blocks}")


def transient(name, body, tmax, t_stop, vectors, levels=LEVELS):
    """One transient; its time points are counted under its run's name."""
    control = [f"save {' '.join(vectors[index:index + 40])}" for index in range(0, len(vectors), 40)]
    control += [f"tran {tmax:.4g} {t_stop:.6g} 0 {tmax:.4g}", "rusage tranpoints trantime"]
    log, data = kt.run(name, body, levels=levels, control="\n".join(control), raw_vectors=vectors)
    steps, spent = kt.transient_stats(log, name)
    kt.note(f"{name}: {steps} time steps in {spent / 60:.2f} min, {spent / steps * 1e3:.2f} ms a step")
    steps_by_run[name] = steps
    (kt.workdir() / f"{name}.raw").unlink(missing_ok=True)
    return data


def edges(data, vector, rising=True):
    return measure.crossings(data["time"], data[vector], kt.vdd() / 2, rising)


# Ring, presets, supply sensitivity and divider at this corner

def measure_blocks():
    lo, hi = ringsim.window()
    width = hi - lo
    quarters = np.array([lo + 0.25 * width, hi - 0.25 * width])
    with ThreadPoolExecutor(WORKERS) as pool:
        presets_run = pool.submit(ring.presets, lo, hi)
        divider_run = pool.submit(lambda: divider.timing_and_power(
            divider.simulate("delay_power", T_CK, 8 * 10 + 4, N_DIV - 4, steps=STEPS_STEP)))
        filter_run = pool.submit(filter_values, 0.5 * (lo + hi))
        # The band search's rule on each band's quarter points picks the band, and only that band
        # gets the rest of its table: the other three bands' curves were a third of the bench's ring runs.
        tunings = [pool.submit(ringsim.tuning, [band], quarters) for band in ringsim.BANDS]
        curves = np.array([run.result()[0] for run in tunings])
        band, vguess = measure.pick_band_by_line(curves, quarters, F_CK, lo, hi)
        kt.note(f"ring: quarter points {quarters[0]:.3f} and {quarters[1]:.3f} V read "
                + ", ".join(f"band {index} {a / 1e6:.1f} and {b / 1e6:.1f}" for index, (a, b) in enumerate(curves))
                + " MHz")
        if band is None:
            raise kt.SimError(f"no band reaches {F_CK / 1e6:.0f} MHz near the control window: quarter points "
                              + " ".join(f"{x / 1e6:.1f}" for x in curves.ravel()) + " MHz")
        # The band's curve is close to straight between its quarter points, so their line puts the
        # 800 MHz point within a few mV: the table gets the window's ends and points 10 mV apart there.
        slope = (curves[band][1] - curves[band][0]) / (quarters[1] - quarters[0])
        ends = np.array([lo, hi])
        guesses = curves[band][0] + slope * (ends - quarters[0])
        table_runs = [pool.submit(ringsim.point, band, float(v), f_guess=max(float(f), 0.3 * F_CK), name="tuning")
                      for v, f in zip(ends, guesses)]
        # The behavioural ring takes only k and its phase from this run, so it leaves the idle slave
        # out (ringsim.MASTER), which moves k by 0.6 % or less; with the slave in, the window run
        # at tt was void in the clean-clone CI of commit dbed0a2 (hand-over +117.5 ppm against the
        # +66.9 of commit bbb544a's, where the run left it out): the hand-over is that fragile there
        # (signoff/pending, handover_margin).
        ripple_run = pool.submit(ring.ripple_point, band, vguess, F_CK, RIPPLE_POINT_STEPS, False)
        pump_run = pool.submit(step_pump, vguess)
        fine = np.array([vguess - 0.01, vguess, vguess + 0.01])
        f_fine = ring_points(pool, band, fine)
        f_ends = np.array([run.result()[0] for run in table_runs])
        ripple = ripple_run.result()
        presets = presets_run.result()
        delay = divider_run.result()[0]
        codes, reset = pump_run.result()
        r, c1, c2 = filter_run.result()

    kvco = (f_fine[2] - f_fine[0]) / 0.02
    v = np.concatenate([quarters, ends, fine])
    f = np.concatenate([curves[band], f_ends, f_fine])
    segments = loopdeck.tuning_segments(v, f)
    vlock = loopdeck.table_crossing(segments, F_CK, lo, hi)
    if not math.isfinite(vlock):
        raise kt.SimError(f"band {band} does not reach {F_CK / 1e6:.0f} MHz inside the control window "
                          f"{lo:.3f} .. {hi:.3f} V")
    kt.note(f"ring: band {band}, {F_CK / 1e6:.0f} MHz at VCTRL {vlock:.4f} V (quarter points' line {vguess:.4f} V), "
            f"Kvco {kvco / 1e9:.3f} GHz/V; table "
            + " ".join(f"{x:.3f}:{y / 1e6:.1f}" for x, y in sorted(zip(v, f))))

    psel = int(np.argmin([abs(x - vlock) for x in presets]))
    vpre = presets[psel]
    kt.note(f"presets: VPRE {presets[0]:.4f} V (PSEL low), {presets[1]:.4f} V (PSEL high); "
            f"start from PSEL {'high' if psel else 'low'}")
    if not lo <= vpre <= hi:
        kt.note(f"VPRE {vpre:.4f} V lies outside the control window {lo:.3f} .. {hi:.3f} V: "
                "the table goes on straight there")

    supply = loopdeck.supply_response(ripple["ksupply"], ripple["phase"], loopdeck.RIPPLE_HZ)
    kt.note(f"supply sensitivity at {loopdeck.RIPPLE_HZ / 1e6:.0f} MHz: k {ripple['ksupply']:.3f}, period sine "
            f"{ripple['phase']:+.1f} deg from VDD's; model sign {supply[0]:+d}, gain {supply[1]:.3f}, "
            f"lag {supply[2] * 1e9:.3f} ns, high-pass boost {supply[3]:.3f}")
    kt.note(f"divider: CK edge to FB edge {delay * 1e12:.1f} ps (mean over the FB edges of a {STEPS_STEP}-step run)")
    kt.note(f"for the step's model: pump code {loopdeck.PUMP_CODE:02b} up {codes[loopdeck.PUMP_CODE][0] * 1e6:.2f} uA, "
            f"down {codes[loopdeck.PUMP_CODE][1] * 1e6:.2f} uA and reset delay {reset:.1f} ps at {vguess:.4f} V; "
            f"filter R {r * 1e-3:.3f} kOhm, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.3f} pF (.ac at mid-window)")
    order = np.argsort(v)
    table = (v[order], f[order])
    return dict(band=band, vlock=vlock, kvco=kvco, segments=segments, psel=psel, vpre=vpre, supply=supply,
                delay=delay, ksupply=ripple["ksupply"], presets=presets, table=table, codes=codes, reset=reset,
                filter=(r, c1, c2))


def ring_points(pool, band, vctrls):
    """The ring's frequency at a few control voltages near lock, one thread a point."""
    runs = [pool.submit(ringsim.point, band, float(v), f_guess=F_CK, name="near") for v in vctrls]
    return np.array([run.result()[0] for run in runs])


# Settling run

def settling_control(vectors):
    """The settling run's .control lines: stop at LOCK's rise, then resume up to the settled window's
    end with SETTLE_SLACK, or run to SETTLE_CAP when LOCK never rises."""
    return loopdeck.lock_stop_control(vectors, SETTLE_TMAX, SETTLE_TRTOL, SETTLE_CAP,
                                      SETTLE_AFTER + WINDOW + SETTLE_SLACK, kt.vdd() / 2)


def settling_run(blocks):
    inner = pump.filter_inner_nodes()
    delay_cycles = blocks["delay"] * F_CK
    psi0 = loopdeck.initial_phase(delay_cycles, FIRST_REF, START_OFFSET)
    library = kt.cosim_library()
    writes = loopdeck.register_writes(blocks["band"], blocks["psel"])
    kt.note("settling run: register writes during START " + ", ".join(f"{address}:{data:#04x}" for address, data in writes)
            + f" (NSEL for N = {N_DIV}; CTRL: band {blocks['band']} override, pump code {loopdeck.PUMP_CODE} override, "
            f"preset level {'high' if blocks['psel'] else 'low'}, auto-relock off)")
    body = loopdeck.settling_body(blocks["segments"], blocks["supply"], delay_cycles, psi0, FIRST_REF, writes,
                                  blocks["vpre"], blocks["vpre"], [f"xlf.{node}" for node in inner], library)
    vectors = ["time", "v(ref)", "v(fb)", "v(psi)", "v(vctrl)", "v(vbp)", "v(vdd)", "v(pherr)",
               *(f"v(xlf.{node})" for node in inner), *(f"v({node})" for node in loopdeck.LOGIC_OUTPUTS)]
    log, data = kt.run("settling", body, control=settling_control(vectors[1:]),
                       raw_vectors=vectors)
    steps, spent = kt.transient_stats(log, "settling")
    steps_by_run["settling"] = steps
    (kt.workdir() / "settling.raw").unlink(missing_ok=True)
    t = data["time"]
    kt.note(f"settling run: {t[-1] * 1e6:.3f} us in {steps} time steps, {spent / 60:.2f} min, "
            f"{spent / steps * 1e3:.2f} ms a step")

    t_ref, t_fb = edges(data, "v(ref)"), edges(data, "v(fb)")
    lock_rise = edges(data, "v(lock)")
    first_rise = float(lock_rise[0]) if lock_rise.size else None
    errors, phase_settled, start = measure.flag_window(t_ref, t_fb, T_REF, first_rise, LOCK_PS, LOCK_CYCLES,
                                                       SETTLE_AFTER)
    enabled = edges(data, "v(pump_en)")
    pump_on = enabled[0] if enabled.size else t[-1]
    marks = [t[0], pump_on, first_rise if first_rise is not None else t[-1], t[-1]]
    counts = [np.count_nonzero((t >= a) & (t < b)) for a, b in zip(marks[:-1], marks[1:])]
    kt.note(f"settling run: {counts[0]} time steps before the pump starts at {pump_on * 1e6:.3f} us (START and "
            f"the preset), {counts[1]} from there to LOCK's rise, {counts[2]} after it")
    figure("settle_lock_us", math.nan if first_rise is None else first_rise * 1e6, "settling")
    kt.note("settle_lock_us: the co-simulated logic's LOCK rises here, from reset at 0 (START "
            f"{loopdeck.START_CYCLES} REF cycles, then ACQUIRE in the override band)")
    kt.note("settling run: phase error within 100 ps for 32 REF cycles "
            + ("never" if phase_settled is None else f"from {phase_settled * 1e6:.3f} us"))
    kt.note("settling run: phase error (ps) every 0.25 us: " + " ".join(f"{e * 1e12:.0f}" for e in errors[::25]))
    kt.note(f"settling run: VCTRL from {data['v(vctrl)'][0]:.4f} V to {data['v(vctrl)'][-1]:.4f} V")
    levels = logic_record(data, blocks["band"])

    # Hand over means over the last ripple period: at any one instant VCTRL and the inner node differ
    # by the last pump pulse's and the ripple's current through R, which would relax in the next run.
    last = t >= t[-1] - 1 / loopdeck.RIPPLE_HZ
    end_state = {key: float(np.trapezoid(data[f"v({node})"][last], t[last]) / (t[-1] - t[last][0]))
                 for key, node in (("vctrl", "vctrl"), ("inner", f"xlf.{inner[0]}"), ("vbp", "vbp"))}
    # no hold in this run: the transistor runs start VHOLD at VBP, and their first REF cycle tracks it
    end_state["vhold"] = end_state["vbp"]
    end_state["inner_nodes"] = [f"xtop.xlf.{node}" for node in inner]
    end_state["ripple_error"] = None
    end_state["levels"] = levels
    void = start is None or start + WINDOW > t[-1]
    if void:
        kt.note("settling run: no settled window of 1 us inside the run, so its rows get no figure")
    elif not measure.flag_held(t, data["v(lock)"], kt.vdd() / 2, start, start + WINDOW):
        kt.note("settling run: LOCK falls inside the settled window, which voids it, so its rows get no figure")
        void = True
    if void:
        for name in ("settle_phase_error_ps", "settle_freq_error_ppm", "settle_time_us", "settle_vctrl_ripple_mv"):
            figure(name, math.nan, "settling")
        return end_state, False
    end = start + WINDOW
    inside = (t_ref >= start) & (t_ref <= end)
    psi = np.interp([start, end], t, data["v(psi)"])
    frequency = F_CK + (psi[1] - psi[0]) / WINDOW
    figure("settle_phase_error_ps", np.max(np.abs(errors[inside])) * 1e12, "settling")
    figure("settle_freq_error_ppm", abs(frequency / F_CK - 1) * 1e6, "settling")
    figure("settle_time_us", (start - SETTLE_AFTER) * 1e6, "settling")
    kt.note("settle_time_us: the later of the phase condition and LOCK's rise; the window starts 1 us after it")
    # Every run's supply sine starts at zero phase, so the window run takes the phase error at its
    # REF edges' ripple phase from this fit.
    end_state["ripple_error"] = measure.ripple_fit(t_ref[inside], errors[inside], loopdeck.RIPPLE_HZ)
    mean, c, d = end_state["ripple_error"]
    kt.note(f"settling run: phase error at REF's edges {mean * 1e12:.1f} ps mean, {math.hypot(c, d) * 1e12:.1f} ps "
            f"amplitude at {loopdeck.RIPPLE_HZ / 1e6:.0f} MHz")
    window = (t >= start) & (t <= end)
    kt.note(f"settling run: phase error over the window {np.min(errors[inside]) * 1e12:.1f} .. "
            f"{np.max(errors[inside]) * 1e12:.1f} ps, mean {np.mean(errors[inside]) * 1e12:.1f} ps")
    figure("settle_vctrl_ripple_mv", np.ptp((data["v(vdd)"] - data["v(vctrl)"])[window]) * 1e3, "settling")
    kt.note("settle_vctrl_ripple_mv: VDD - VCTRL over the settled window's time points, max less min")
    kt.note(f"settling run: window {start * 1e6:.3f} .. {end * 1e6:.3f} us; end state VCTRL {end_state['vctrl']:.5f} V, "
            f"filter node {end_state['inner']:.5f} V, VBP {end_state['vbp']:.5f} V")
    return end_state, True


def logic_record(data, band):
    """The logic's outputs over the settling run: its edges as a note, its band and N checked from
    the pump's first start to the end (the behavioural ring and divider know only those), and its
    levels at the end, which must be LOCKED's."""
    t = data["time"]
    half = kt.vdd() / 2
    changes = []
    for node in loopdeck.LOGIC_OUTPUTS:
        for rising in (True, False):
            changes += [(float(x), node, rising) for x in edges(data, f"v({node})", rising)]
    changes.sort()
    kt.note("settling run: the logic's output edges (us): "
            + ", ".join(f"{node}{'+' if rising else '-'} {x * 1e6:.3f}" for x, node, rising in changes))
    raised = edges(data, "v(err)")
    if raised.size:
        risen = edges(data, "v(lock)")
        lock = f"LOCK rose at {risen[0] * 1e6:.3f} us" if risen.size else "LOCK never rose"
        raise kt.SimError(f"the logic set err at {raised[0] * 1e6:.3f} us in the settling run ({lock}); under band "
                          "override an ACQUIRE timeout or the FB watchdog does that")
    enabled = edges(data, "v(pump_en)")
    if not enabled.size:
        raise kt.SimError("the logic never enabled the pump in the settling run")
    pumping = t >= enabled[0]
    high = {node: data[f"v({node})"][pumping] > half for node in ("b0", "b1", "nsel0", "nsel1", "nsel2")}
    bands = set((2 * high["b1"] + high["b0"]).tolist())
    divides = set((4 * high["nsel2"] + 2 * high["nsel1"] + high["nsel0"] + 4).tolist())
    if bands != {band} or divides != {N_DIV}:
        raise kt.SimError(f"the logic set band {sorted(bands)} and N {sorted(divides)} after the pump started, "
                          f"against band {band} and N = {N_DIV} of the behavioural ring and divider")
    try:
        levels = loopdeck.locked_levels(loopdeck.logic_levels(data, kt.vdd()), band)
    except measure.MeasureError as error:
        raise kt.SimError(str(error)) from error
    kt.note("settling run: the logic's levels at its end, held by the transistor runs: "
            + " ".join(f"{node} {value}" for node, value in levels.items()))
    return levels


# Transistor runs

def warm_run(name, blocks, state, vctrl):
    """Pump off, no REF, ripple off, from a cold start: the CK frequency once ring and bias have
    settled, and (every node's value at the end, where the real runs restart, with the first FB edge
    after GUARD in a run restarted there)."""
    offset = state["inner"] - state["vctrl"]
    start = loopdeck.cold_start(vctrl, vctrl + offset, state["vhold"], state["inner_nodes"])
    body = loopdeck.transistor_body(state["levels"], False, WARM_STOP + T_REF, start, pump=False)
    data = transient(name, body, T_CK / STEPS_STEP, WARM_STOP, ["all"])
    frequency, drift = measure.span_frequency(edges(data, "v(ck)"), FIT_FROM, WARM_STOP)
    kt.note(f"{name}: VCTRL {vctrl:.5f} V, CK {frequency / 1e6:.4f} MHz ({(frequency / F_CK - 1) * 1e6:+.0f} ppm) "
            f"over {FIT_FROM * 1e9:.0f} .. {WARM_STOP * 1e9:.0f} ns, change of the period over that span "
            f"{drift * 1e6:+.0f} ppm")
    restart = loopdeck.restart_state(data)
    # With no REF the hold drifts through the warm-up, so it restarts at VBP.
    restart["xtop.vhold"] = restart["xtop.vbp"]
    return frequency, (restart, measure.continued_edge(edges(data, "v(fb)"), WARM_STOP, N_DIV / frequency, GUARD))


def frequency_search(warm, vctrl, kvco):
    """Warm-ups at VCTRL by a Kvco step and then secant steps until CK is within FIT_GOAL of 800 MHz
    or FIT_RUNS have run; warm(index, vctrl) gives (frequency, restart). Every (vctrl, frequency,
    restart) it ran, in order."""
    points = []
    for index in range(1, FIT_RUNS + 1):
        frequency, restart = warm(index, vctrl)
        points.append((vctrl, frequency, restart))
        if abs(frequency / F_CK - 1) <= FIT_GOAL:
            break
        if index == 1:
            vctrl -= (frequency - F_CK) / kvco
        else:
            vctrl = loopdeck.secant(*points[-2][:2], vctrl, frequency, F_CK)
    return points


def nearest(points):
    return min(points, key=lambda point: abs(point[1] / F_CK - 1))


def landed(points, name, run):
    """The (vctrl, frequency, restart) of points nearest 800 MHz; its error is printed as figure
    name, and one outside FIT_LIMIT fails the bench."""
    vctrl, frequency, handed = nearest(points)
    error = frequency / F_CK - 1
    figure(name, error * 1e6, run)
    if abs(error) > FIT_LIMIT:
        raise kt.SimError(f"the {run} stopped {error * 1e6:.0f} ppm from 800 MHz, outside 0.05 %")
    return vctrl, frequency, handed


def trap_slowing(steps):
    """Fraction by which trapezoidal integration at `steps` time steps a cycle slows a simulated
    oscillator."""
    if steps < 4:
        raise kt.SimError(f"{steps} time steps a cycle")
    return (2 * math.pi / steps) ** 2 / 12


def refit_search(blocks, rest):
    """The transistor ring's control voltage for 800 MHz: one warm-up at the ring table's 800 MHz
    point and a step by the table's Kvco, since the top level's ring runs a few hundred ppm off the
    ring bench's with about the same slope. VHOLD starts at VCTRL, since the slave line does not
    load the master, so neither the hold nor SB moves CK."""
    v = blocks["vlock"]
    frequency, _ = warm_run("search1", blocks, rest, v)
    return v - (frequency - F_CK) / blocks["kvco"]


def handover_run(name, blocks, restart):
    """A rippled warm-up's end carried on at the window run's 200 steps a cycle for one ripple period,
    pump off: the CK frequency fitted over that whole period, and (every node's value at its end,
    where the window run restarts, with the first FB edge after GUARD there)."""
    body = loopdeck.transistor_body(blocks["levels"], True, HANDOVER_STOP + T_REF, restart, pump=False)
    data = transient(name, body, T_CK / STEPS_WINDOW, HANDOVER_STOP, ["all"])
    frequency, amplitude = measure.rippled_frequency(edges(data, "v(ck)"), 0.0, HANDOVER_STOP, loopdeck.RIPPLE_HZ)
    kt.note(f"{name}: CK {frequency / 1e6:.4f} MHz ({(frequency / F_CK - 1) * 1e6:+.0f} ppm) at {STEPS_WINDOW} steps "
            f"a cycle over 0 .. {HANDOVER_STOP * 1e9:.0f} ns, the edges' movement +-{amplitude * 1e12:.1f} ps")
    state = loopdeck.restart_state(data)
    state["xtop.vhold"] = state["xtop.vbp"]
    back = round(F_REF / loopdeck.RIPPLE_HZ)
    return frequency, (state, measure.continued_edge(edges(data, "v(fb)"), HANDOVER_STOP, N_DIV / frequency, GUARD, back))


def ripple_start_run(name, blocks, restart):
    """A warm-up's end carried on with the ripple switched on, at 50 steps a cycle for one ripple
    period, pump off, so that a step of VCTRL and the ripple's start settle here and not at 200 steps:
    the CK frequency fitted over its last four fifths, and every node's value at its end."""
    body = loopdeck.transistor_body(blocks["levels"], True, RIPPLE_START_STOP + T_REF, restart, pump=False)
    data = transient(name, body, T_CK / STEPS_STEP, RIPPLE_START_STOP, ["all"])
    frequency, amplitude = measure.rippled_frequency(edges(data, "v(ck)"), RIPPLE_START_FIT, RIPPLE_START_STOP,
                                                     loopdeck.RIPPLE_HZ)
    kt.note(f"{name}: CK {frequency / 1e6:.4f} MHz ({(frequency / F_CK - 1) * 1e6:+.0f} ppm) at {STEPS_STEP} steps a "
            f"cycle over {RIPPLE_START_FIT * 1e9:.0f} .. {RIPPLE_START_STOP * 1e9:.0f} ns, the edges' movement "
            f"+-{amplitude * 1e12:.1f} ps")
    state = loopdeck.restart_state(data)
    state["xtop.vhold"] = state["xtop.vbp"]
    return frequency, state


def shifted(restart, shift, nodes):
    """A restart state with `nodes` moved by shift volts."""
    state = dict(restart)
    for node in nodes:
        if node not in state:
            raise kt.SimError(f"the restart state has no node {node}")
        state[node] = f"{float(state[node]) + shift:.9g}"
    return state


def rippled_handover(blocks, restart, vctrl, frequency, inner_nodes):
    """The state that the window run continues from, made from the step pair's warm-up end (50 steps
    a cycle, ripple off, `frequency` at `vctrl`). VCTRL and the filter's inner nodes move by the step
    that the trapezoidal formula and Kvco give for 800 MHz at 200 steps, the ripple starts at 50 steps
    (ripple_start_run), and one ripple period at 200 steps follows (handover_run). Where that misses
    HANDOVER_GOAL, the next round moves on from the last ripple start by the miss, through Kvco and
    from the third round on through the slope of the last two rounds. Returns (VCTRL,
    (restart, first FB edge), frequency)."""
    ratio = (1 - trap_slowing(STEPS_WINDOW)) / (1 - trap_slowing(STEPS_STEP))
    nodes = ["xtop.vctrl", *inner_nodes]
    reading = frequency * ratio
    tried = []
    for attempt in range(1, HANDOVER_ROUNDS + 1):
        shift = handover_step(tried, vctrl, reading, blocks["kvco"])
        vctrl += shift
        start, restart = ripple_start_run(f"ripple_start{attempt}", blocks, shifted(restart, shift, nodes))
        handover, handed = handover_run(f"handover{attempt}", blocks, restart)
        kt.note(f"hand-over, round {attempt}: VCTRL {vctrl:.5f} V ({shift * 1e3:+.3f} mV); {STEPS_WINDOW} steps a cycle "
                f"read {(handover / start - 1) * 1e6:+.0f} ppm against {STEPS_STEP} (the trapezoidal formula "
                f"{(ratio - 1) * 1e6:+.0f} ppm)")
        tried.append((vctrl, handover, handed))
        if abs(handover / F_CK - 1) <= HANDOVER_GOAL:
            break
        reading = handover
    vctrl, frequency, handed = landed(tried, "refit_ripple_error_ppm", "hand-over warm-up")
    return vctrl, handed, frequency


def handover_step(tried, vctrl, reading, kvco):
    """The next hand-over round's VCTRL step from `reading` at vctrl: by Kvco, or by the slope of the
    last two rounds where that lies within a factor of three of Kvco (the refits' warm-ups have read
    1.56 times it at ff, and two close rounds' slope is mostly their own scatter)."""
    step = -(reading - F_CK) / kvco
    if len(tried) >= 2:
        (v0, f0, _), (v1, f1, _) = tried[-2:]
        if v0 != v1 and 1 / 3 <= (f1 - f0) / (v1 - v0) / kvco <= 3:
            step = loopdeck.secant(v0, f0, v1, f1, F_CK) - vctrl
    return step


def handover_check(data, t_ref, before):
    """CK over the window run's first ripple period against the hand-over warm-up's (before): the
    figure loop.handover_ppm, and True when they agree within HANDOVER_LIMIT. Also notes CK over
    each REF cycle of the run."""
    rise = edges(data, "v(ck)")
    period = 1 / loopdeck.RIPPLE_HZ
    first, _ = measure.rippled_frequency(rise, 0.0, period, loopdeck.RIPPLE_HZ)
    second, _ = measure.rippled_frequency(rise, period, 2 * period, loopdeck.RIPPLE_HZ)
    cycles = measure.cycle_frequencies(rise, t_ref)
    kt.note("window run: CK frequency (ppm from 800 MHz) over each REF cycle: "
            + " ".join(f"{(f / F_CK - 1) * 1e6:+.0f}" for f in cycles))
    handover = first / before - 1
    kt.note(f"window run: CK {(before / F_CK - 1) * 1e6:+.1f} ppm over the hand-over warm-up's ripple period, "
            f"{(first / F_CK - 1) * 1e6:+.1f} ppm over the window run's first and {(second / F_CK - 1) * 1e6:+.1f} ppm "
            f"over its second (sine-fitted), hand-over {handover * 1e6:+.1f} ppm")
    figure("handover_ppm", handover * 1e6, "hand-over warm-up and window")
    return abs(handover) <= HANDOVER_LIMIT


def pherr_flagged(data, name, first_ref):
    """PHERR high at any time after REF's edges have set the detector's error flops. Before that
    they hold whatever state the restart left, as at power-up."""
    t = data["time"]
    high = (data["v(pherr)"] > kt.vdd() / 2) & (t >= first_ref + PHERR_SETTLED)
    if high.any():
        kt.note(f"{name} run: PHERR high at {t[np.argmax(high)] * 1e9:.2f} ns, so the run fails and its figures are void")
    elif np.any(data["v(pherr)"][t < first_ref + PHERR_SETTLED] > kt.vdd() / 2):
        kt.note(f"{name} run: PHERR high from the restart until REF's edges cleared it")
    return bool(high.any())


def ref_cycles(data, first_ref):
    t_ref = edges(data, "v(ref)")
    t_ref = t_ref[t_ref >= first_ref - T_REF / 4][:REF_CYCLES + 1]
    if t_ref.size != REF_CYCLES + 1:
        raise kt.SimError(f"{t_ref.size} REF edges in the run, against {REF_CYCLES + 1}")
    return t_ref


def lock_run(name, blocks, restart, first_ref, enable, steps, ripple, vectors):
    body = loopdeck.transistor_body(blocks["levels"], ripple, first_ref, restart, enable=enable)
    data = transient(name, body, T_CK / steps, first_ref + REF_CYCLES * T_REF + 1.5e-9, vectors)
    t_ref = ref_cycles(data, first_ref)
    t_fb = edges(data, "v(fb)")
    errors = measure.phase_errors(t_ref, t_fb, T_REF)
    count = measure.count_errors(t_ref, t_fb, edges(data, "v(ck)"), N_DIV, T_REF)
    kt.note(f"{name} run: phase error (ps) at its REF edges: " + " ".join(f"{e * 1e12:.1f}" for e in errors)
            + f"; REF cycles without 8 CK cycles to FB: {count}")
    return data, t_ref, errors, count, pherr_flagged(data, name, first_ref)


def window_figures(data, t_ref, errors, ksupply):
    t = data["time"]
    half = kt.vdd() / 2
    start, end = t_ref[0], t_ref[-1]
    run = "window"
    figure("phase_error_ps", np.max(np.abs(errors)) * 1e12, run)
    rise = edges(data, "v(ck)")
    rise = rise[(rise >= start) & (rise <= end)]
    t_mean = 1 / measure.mean_frequency(rise)
    figure("period_jitter_ps", measure.period_jitter(rise) * 1e12, run)
    duty_min, duty_max = measure.duty_range(rise, edges(data, "v(ck)", False))
    figure("ck_duty_min_pct", duty_min * 100, run)
    figure("ck_duty_max_pct", duty_max * 100, run)

    quarter = t_mean / 4
    delays = np.concatenate([
        measure.edge_delays(measure.diff_crossings(t, data[f"v({SLAVE_IN[0]})"], data[f"v({SLAVE_IN[1]})"], rising),
                            measure.diff_crossings(t, data[f"v({SLAVE_OUT[0]})"], data[f"v({SLAVE_OUT[1]})"], rising),
                            start, end - T_CK)
        for rising in (True, False)])
    figure("slave_error_pct", np.max(np.abs(delays - quarter)) / quarter * 100 if delays.size else math.nan, run)
    if delays.size:
        kt.note(f"slave delay {delays.mean() * 1e12:.1f} ps mean over {delays.size} edges, T/4 = {quarter * 1e12:.1f} ps")
    shifts = np.concatenate([
        measure.edge_delays(measure.crossings(t, data["v(dqsref)"], half, rising),
                            measure.crossings(t, data["v(dqs90)"], half, rising), start, end - T_CK)
        for rising in (True, False)])
    figure("dqs_shift_error_pct", np.max(np.abs(shifts - quarter)) / quarter * 100 if shifts.size else math.nan, run)

    total = 0.0
    for name, blocks in SUPPLIES.items():
        power = measure.mean_power(t, data["v(vdd)"], data[f"i(v{name})"], start, end)
        total += power
        figure(f"power_{name}_mw", power * 1e3, f"{run} ({blocks})")
    figure("power_mw", total * 1e3, run)
    offset, worst = measure.pedestal(t, data["v(xtop.vhold)"], data["v(xtop.vbp)"], start, end)
    figure("vhold_pedestal_mv", offset * 1e3, run)
    figure("vhold_pedestal_worst_mv", worst * 1e3, run)
    supply_figures(data, edges(data, "v(ck)"), start, end, ksupply)


WINDOW_FIGURES = ("phase_error_ps", "period_jitter_ps", "ck_duty_min_pct", "ck_duty_max_pct", "slave_error_pct",
                  "dqs_shift_error_pct", "power_mw", "vhold_pedestal_mv", "inloop_k", "vctrl_ripple_mv")


# In-loop supply sensitivity (design review R30)

def wrapped(degrees):
    return (degrees + 180) % 360 - 180


def wave_sine(t, wave, start, end, ripple_hz):
    """A node's ripple over [start, end]: mean, straight drift and a sine at ripple_hz fitted to the
    waveform resampled every picosecond, so that the time steps crowded at each edge weigh no more
    than the rest. Returns (amplitude, phase in degrees against sin(2 pi f t), mean)."""
    t = np.asarray(t, float)
    wave = np.asarray(wave, float)
    if t.ndim != 1 or wave.shape != t.shape or t.size < 2 or not np.all(np.isfinite(wave)):
        raise measure.MeasureError("a waveform needs finite values, one at each of at least two time points")
    if not (t[0] <= start < end <= t[-1]) or (end - start) * ripple_hz < 1 - 1e-9:
        raise measure.MeasureError(f"fit span {start:.4g} .. {end:.4g} s is outside the run or under one ripple period")
    grid = np.arange(start, end, 1e-12)
    values = np.interp(grid, t, wave)
    omega = 2 * math.pi * ripple_hz
    basis = np.column_stack([np.ones_like(grid), grid - grid.mean(), np.sin(omega * grid), np.cos(omega * grid)])
    (mean, _, a, b), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return math.hypot(a, b), math.degrees(math.atan2(b, a)), float(mean)


def inloop_sensitivity(rise, t, vdd, start, end, ripple_hz):
    """k = (delta f / f) / (delta VDD / VDD) of a clock over [start, end]: the ring bench's sine fit
    to the clock's periods (one period at a time, with a mean and a drift) against VDD's own sine.
    Returns (k, phase of the period's sine from VDD's in degrees)."""
    rise = np.asarray(rise, float)
    inside = rise[(rise >= start) & (rise <= end)]
    if inside.size < 2 or (inside[-1] - inside[0]) * ripple_hz < 1 - 1e-9:
        raise measure.MeasureError(f"{inside.size} clock edges between {start:.4g} and {end:.4g} s; the fit needs "
                                   "one ripple period or more")
    amplitude, period, phase, _ = measure.sine_fit(inside, ripple_hz)
    ripple, vdd_phase, level = wave_sine(t, vdd, start, end, ripple_hz)
    if not ripple > 1e-4 * level:
        raise measure.MeasureError(f"VDD carries {ripple * 1e3:.3g} mV of ripple, too little to compare the clock with")
    return (amplitude / period) / (ripple / level), wrapped(phase - vdd_phase)


def supply_figures(data, rise, start, end, ksupply):
    """The window's in-loop k and VDD - VCTRL's ripple, beside the ring bench's k in this band."""
    t = data["time"]
    hz = loopdeck.RIPPLE_HZ
    k, phase = inloop_sensitivity(rise, t, data["v(vdd)"], start, end, hz)
    figure("inloop_k", k, "window")
    kt.note(f"inloop_k: CK's period over each CK cycle from {start * 1e9:.2f} to {end * 1e9:.2f} ns against VDD's "
            f"{hz / 1e6:.0f} MHz sine, period sine {round(phase):+d} deg from VDD's; the ring bench's k in this band "
            f"{ksupply:.3f} ({RIPPLE_POINT_STEPS} steps a cycle), {k / ksupply:.2f} times that")
    inside = rise[(rise >= start) & (rise <= end)]
    gap = data["v(vdd)"] - data["v(xtop.vctrl)"]
    figure("vctrl_ripple_mv", measure.ripple_pkpk(t, gap, inside) * 1e3, "window")
    span = (t >= start) & (t <= end)
    _, vdd_phase, _ = wave_sine(t, data["v(vdd)"], start, end, hz)
    text = []
    for node in ("vctrl", "vbp"):
        amplitude, node_phase, _ = wave_sine(t, data["v(vdd)"] - data[f"v(xtop.{node})"], start, end, hz)
        text.append(f"VDD - {node.upper()} {2 * amplitude * 1e3:.2f} mV pk-pk at {hz / 1e6:.0f} MHz, "
                    f"{round(wrapped(node_phase - vdd_phase)):+d} deg from VDD's")
    kt.note(f"vctrl_ripple_mv: VDD - VCTRL's means over each CK cycle, max less min, as the ring bench gives it; "
            f"over every time point {np.ptp(gap[span]) * 1e3:.2f} mV; " + ", ".join(text))


def step_runs(blocks, handed, pool):
    """The step run and its reference run side by side (ripple off, 50 steps a cycle)."""
    restart, first = handed
    kt.note(f"step and reference runs: first FB edge after the restart's {GUARD * 1e9:.0f} ns guard at {first * 1e9:.4f} ns")
    enable = first - 2e-9
    step = pool.submit(lock_run, "step", blocks, restart, first + STEP, enable, STEPS_STEP, False, SHORT_VECTORS)
    reference = pool.submit(lock_run, "reference", blocks, restart, first, enable, STEPS_STEP, False, SHORT_VECTORS)
    return first, step.result(), reference.result()


def window_runs(blocks, handed, ripple_error):
    """The window run (ripple on, 200 steps a cycle). With ripple_error, the settling run's phase error
    against the ripple's phase, REF's first edge goes where the settled loop's error would put it
    from the first FB edge. A window started with REF on the FB edge read CK 149 ppm above its
    hand-over over its first ripple period (tt, commit cc00168)."""
    restart, fb = handed
    first = fb
    if ripple_error is not None:
        first = fb - measure.ripple_value(ripple_error, fb, loopdeck.RIPPLE_HZ)
    kt.note(f"window run: first FB edge after the restart's {GUARD * 1e9:.0f} ns guard at {fb * 1e9:.4f} ns, "
            f"REF's first edge at {first * 1e9:.4f} ns")
    return lock_run("window", blocks, restart, first, first - 2e-9, STEPS_WINDOW, True, WINDOW_VECTORS)


def refit(blocks, state, vctrl):
    """Warm-ups from a filter at rest (state) until the transistor ring runs at 800 MHz (ripple off,
    50 steps a cycle). In a pump-off warm-up VCTRL settles to about the filter's inner node, so the
    first step takes the offset between the two off the search's voltage. Returns (VCTRL, frequency,
    (restart, first FB edge))."""
    points = frequency_search(lambda index, v: warm_run(f"refit{index}", blocks, state, v),
                              vctrl - (state["inner"] - state["vctrl"]), blocks["kvco"])
    return landed(points, "refit_error_ppm", "refit")


def transistor_runs(blocks, settling, inner_nodes):
    """The transistor runs, beside the settling run (settling: its future). Each restarts from a
    pump-off warm-up: the step pair from the refit's warm-up (ripple off, 50 steps a cycle), the window
    run from the hand-over that carries it on (ripple on, 200 steps). The step pair goes beside the
    hand-over and the window run. None of them needs the settling run but the window run, whose REF
    phase follows the settled loop's error against the ripple. The settling run ends at the same
    VCTRL and filter node as the ring table's 800 MHz point to within 0.2 mV (clean-clone CI of
    commit 13fe455), which the refit moves anyway, so the warm-ups start from that point at rest
    and hold the levels that the register writes ask of the logic, which the settling run's end
    must show."""
    vlock = blocks["vlock"]
    rest = {"vctrl": vlock, "inner": vlock, "vhold": vlock, "inner_nodes": inner_nodes,
            "levels": blocks["levels"]}
    with ThreadPoolExecutor(WORKERS) as pool:
        search = refit_search(blocks, rest)
        # transistor ring less behavioural ring at equal VCTRL, from the search and the table by Kvco
        figure("fit_error_ppm", blocks["kvco"] * (vlock - search) / F_CK * 1e6, "ring table and refit search")
        vctrl, frequency, handed = refit(blocks, rest, search)
        steps = pool.submit(step_runs, blocks, handed, pool)
        vctrl_ripple, handed_ripple, before = rippled_handover(blocks, handed[0], vctrl, frequency, inner_nodes)
        state, _ = settling.result()
        if state["levels"] != blocks["levels"]:
            raise kt.SimError(f"the settling run's logic ended at {state['levels']}, where the transistor runs "
                              f"held {blocks['levels']}")
        data, t_ref, errors, window_count, window_flag = window_runs(blocks, handed_ripple, state["ripple_error"])
        first, (_, _, step_errors, step_count, step_flag), (_, _, reference_errors, reference_count,
                                                            reference_flag) = steps.result()
    kt.note(f"transistor runs: VCTRL {vctrl:.5f} V without the ripple, {vctrl_ripple:.5f} V with it (settling "
            f"run's end {state['vctrl']:.5f} V); each restarts from a pump-off warm-up's end with VHOLD "
            f"at VBP, REF's first edge at {first * 1e9:.4f} ns (step and reference runs)")

    if step_flag or reference_flag:
        figure("step_residual_pct", math.nan, "step and reference")
        figure("step_error_pct", math.nan, "step and reference against the model")
    else:
        difference, residual = measure.step_residual(step_errors, reference_errors, STEP, REF_CYCLES)
        figure("step_residual_pct", residual, "step less reference")
        for cycle in range(1, REF_CYCLES + 1):
            figure(f"step_difference_{cycle}_ps", difference[cycle] * 1e12, "step less reference")
        step_agreement(blocks, vctrl, handed[0], difference, step_errors[0], reference_errors[0])

    kt.note(f"window run: initial phase error {errors[0] * 1e12:.1f} ps")
    if not handover_check(data, t_ref, before):
        kt.note(f"window run: CK moved by more than {HANDOVER_LIMIT * 1e6:.0f} ppm at its restart, so it would judge "
                "the hand-over and not the loop; its figures are void")
        window_flag = True
    if window_flag:
        for name in WINDOW_FIGURES:
            figure(name, math.nan, "window")
    else:
        window_figures(data, t_ref, errors, blocks["ksupply"])

    flagged = step_flag or reference_flag or window_flag
    figure("count_errors", math.nan if flagged else step_count + reference_count + window_count,
           "step, reference and window")


# Model bench

MODEL_POINTS = 5                 # the window's ends, quarter points and middle, as the ring bench's tables
MODEL_FINE = 0.01                # V either side of the 800 MHz point, for the ring's own Kvco
# The tables' runs take 50 steps a cycle of their bracket's top, where the ring bench takes 60, and
# wait as the ring bench's do (ringsim.SHORT_SETTLE). Trapezoidal integration then reads each point
# 0.1 to 0.5 MHz (0.05 % or less) lower, and the open loop's bandwidth moved by 0.1 % or less at
# tt, ss and ff (signoff sim of model at commit ebe81c4 against the clean-clone CI of commit
# f6033fd).
MODEL_TABLE_STEPS = 50
# k only sets the cold start's FB wander, so the model's ripple run takes half the loop bench's
# steps. It read k within 0.2 % at tt, ss and ff in the same runs.
MODEL_RIPPLE_STEPS = 50
# The reset delay is read on the second cycle's UP and DN pulse pair, over within 1 ns of its REF edge.
RESET_STOP = pump.T0 + (pump.CHARGE_CYCLES - 1) * T_REF + 2e-9
# PHERR's threshold runs end 20 ps after their last read, before REF's next edge. The pump bench's
# go on for half a REF cycle more, which no read sees, so the flags are the same.
THRESHOLD_STOP = pump.T0 + max(pump.THRESHOLD_READS) * T_REF - 0.08e-9
PHERR_UNREAD = T_REF / 4         # the step comparison's model never reads PHERR
PARAMS_FILE = "loop_params.toml"


def model_figure(name, value, run, digits=6):
    kt.figure(name, value, digits)
    kt.note(f"{name}: model figure, the sampled loop with this corner's schematic blocks measured in this bench "
            f"({run})")


def reset_delay(vlock, stop=pump.T0 + (pump.CHARGE_CYCLES - 0.5) * T_REF + 0.5e-9):
    """The detector's reset delay, ps, from a zero-error run of detector and pump at vlock."""
    runs = pump.charge_runs(vlock, [0], pump.CHARGE_TMAX, stop)
    delay = pump.overlap_ps(runs[0])
    if not math.isfinite(delay):
        raise kt.SimError("the zero-error detector run shows no UP and DN pulse pair to read the reset delay from")
    return delay


def step_pump(vlock):
    """What the step comparison's model takes of the pump: every code's currents and the reset delay."""
    return pump.code_currents(vlock), reset_delay(vlock)


def step_model(blocks, vctrl):
    """The loop model with the blocks this bench measured: the chosen band's table moved onto the
    refit's 800 MHz point, the pump at the lock point, the filter by .ac. PHERR does not act on the
    step's dynamics, so its thresholds are not measured here."""
    v, f = blocks["table"]
    lo, hi = ringsim.window()
    tuning = Tuning(v + (vctrl - blocks["vlock"]), f)
    r, c1, c2 = blocks["filter"]
    codes = blocks["codes"]
    return Params(source="loop bench", corner=kt.corner(), vdd=kt.vdd(), vctrl_lo=lo, vctrl_hi=hi,
                  vpre_lo=blocks["presets"][0], vpre_hi=blocks["presets"][1], tuning=(tuning,) * 4,
                  ksupply=(blocks["ksupply"],) * 4, icp_up=tuple(codes[c][0] for c in range(4)),
                  icp_dn=tuple(codes[c][1] for c in range(4)), reset_delay=blocks["reset"] * 1e-12,
                  pherr_late=PHERR_UNREAD, pherr_early=PHERR_UNREAD, r=r, c1=c1, c2=c2,
                  divider_delay=blocks["delay"])


def step_agreement(blocks, vctrl, restart, difference, step_start, reference_start):
    """The model's step less reference from the transistor runs' own start (VCTRL and C1's node of
    their restart, each run's first phase error) against the transistors': loop.step_error_pct."""
    inner = f"xtop.xlf.{pump.filter_inner_nodes()[0]}"
    try:
        params = step_model(blocks, vctrl)
        start = float(restart["xtop.vctrl"]), float(restart[inner])
        step = locked_response(params, blocks["band"], loopdeck.PUMP_CODE, REF_CYCLES, step_start, *start)
        reference = locked_response(params, blocks["band"], loopdeck.PUMP_CODE, REF_CYCLES, reference_start, *start)
    except (ModelError, KeyError) as error:
        raise kt.SimError(f"the step's model: {error}") from error
    model = np.array(step) - np.array(reference)
    miss = np.abs(difference[1:REF_CYCLES + 1] - model[1:REF_CYCLES + 1])
    figure("step_error_pct", np.max(miss) / STEP * 100, "step and reference against the model")
    kt.note("step_error_pct: worst |transistor - model| of the step less reference phase error over REF edges 1 to "
            f"{REF_CYCLES}, % of the {STEP * 1e12:.0f} ps step; the model from VCTRL {start[0]:.5f} V, C1's node "
            f"{start[1]:.5f} V and each run's first phase error")
    kt.note("model step less reference (ps): " + " ".join(f"{x * 1e12:.1f}" for x in model))


def pump_blocks(vlock):
    """Every pump code's up and down current at the lock point, the detector's reset delay and the
    least phase errors that PHERR flags, FB late and early."""
    return pump.code_currents(vlock), reset_delay(vlock, RESET_STOP), pherr_threshold(vlock)


def pherr_threshold(vlock):
    """pump.pherr_threshold with its runs ended at THRESHOLD_STOP: the same bisection of
    THRESHOLD_RANGE, FB late and early side by side in each step's run, read at THRESHOLD_READS.
    Returns {sign: (greatest clear, least flagged)} in ps, None for a bound that no run read."""
    signs = (1, -1)
    tried = {sign: [] for sign in signs}

    def flagged(errors):
        signed = [sign * error for sign, error in zip(signs, errors)]
        runs = pump.charge_runs(vlock, signed, pump.PHERR_TMAX, THRESHOLD_STOP, name="pump_threshold")
        flags = [any(pump.pherr_reads(runs[error], pump.THRESHOLD_READS)) for error in signed]
        for sign, error, flag in zip(signs, errors, flags):
            tried[sign].append((error, flag))
        return flags

    found = measure.bisect_flags(flagged, *pump.THRESHOLD_RANGE, pump.THRESHOLD_RUNS, len(signs))
    return {sign: (bound[0] if (bound[0], False) in tried[sign] else None,
                   bound[1] if (bound[1], True) in tried[sign] else None)
            for sign, bound in zip(signs, found)}


def band_table(band, vctrls):
    """One band's frequencies in Hz at vctrls, each point's guess from the points before it."""
    points = [(band, float(v)) for v in vctrls]
    runs = ringsim.sweep(points, name="tuning", settle=ringsim.SHORT_SETTLE, steps=MODEL_TABLE_STEPS)
    return np.array([f for f, _ in runs])


def lock_pair(pool, band, vguess):
    """The band's 800 MHz point by a secant step through runs MODEL_FINE either side of vguess, and
    Kvco from the same two runs."""
    vctrls = [vguess - MODEL_FINE, vguess + MODEL_FINE]
    runs = [pool.submit(ringsim.point, band, v, f_guess=F_CK, name="tuning", settle=ringsim.SHORT_SETTLE,
                        steps=MODEL_TABLE_STEPS) for v in vctrls]
    f = [run.result()[0] for run in runs]
    if not (np.all(np.isfinite(f)) and f[0] != f[1]):
        raise kt.SimError(f"band {band}: the ring read {f[0] / 1e6:.1f} and {f[1] / 1e6:.1f} MHz at "
                          f"{vctrls[0]:.4f} and {vctrls[1]:.4f} V, no slope for its 800 MHz point")
    kvco = (f[1] - f[0]) / (2 * MODEL_FINE)
    return vctrls[0] + (F_CK - f[0]) / kvco, kvco


def filter_values(vbias):
    freqs, impedance = pump.filter_impedance(vbias)
    try:
        return measure.filter_fit(freqs, impedance)
    except measure.MeasureError as error:
        raise kt.SimError(f"filter: {error}") from error


def model_blocks():
    """This corner's blocks as the model takes them, each printed as its own bench prints it."""
    lo, hi = ringsim.window()
    vdd = kt.vdd()
    kt.note(f"model blocks at {kt.corner()}, VDD = {vdd} V: control window {lo:.4f} .. {hi:.4f} V")
    vctrls = np.linspace(lo, hi, MODEL_POINTS)
    with ThreadPoolExecutor(WORKERS) as pool:
        presets_run = pool.submit(ring.presets, lo, hi)
        filter_run = pool.submit(filter_values, 0.5 * (lo + hi))
        divider_run = pool.submit(lambda: divider.timing_and_power(
            divider.simulate("delay_power", T_CK, 8 * 10 + 4, N_DIV - 4, steps=STEPS_STEP)))
        tunings = [pool.submit(band_table, band, vctrls) for band in ringsim.BANDS]
        curves = np.array([run.result() for run in tunings])
        for band, curve in enumerate(curves):
            kt.note(f"band {band}: " + " ".join(f"{x / 1e6:.1f}" for x in curve) + " MHz at "
                    + " ".join(f"{x:.4f}" for x in vctrls) + " V")
        if not np.all(np.isfinite(curves)):
            raise kt.SimError("a band's ring stopped inside the control window, so the model has no tuning table")
        band, vguess = measure.pick_band(curves, vctrls, F_CK, lo, hi)
        if band is None:
            raise kt.SimError(f"no band reaches {F_CK / 1e6:.0f} MHz inside the control window")
        vlock, kvco = lock_pair(pool, band, vguess)
        pump_run = pool.submit(pump_blocks, vlock)
        # k only, for the ripple's wander in the cold start: the idle slave is left out, as in the
        # loop bench's ripple point (k within 0.6 %)
        ripple_run = pool.submit(ring.ripple_point, band, vlock, F_CK, MODEL_RIPPLE_STEPS, False)
        presets = presets_run.result()
        r, c1, c2 = filter_run.result()
        delay = divider_run.result()[0]
        codes, reset, thresholds = pump_run.result()
        ripple = ripple_run.result()

    kt.figure("band_800", band)
    kt.figure("vctrl_800", vlock)
    kt.figure("kvco_800_mhz_per_v", kvco / 1e6)
    kt.figure("vpre_lo", presets[0])
    kt.figure("vpre_hi", presets[1])
    ksupply = [math.nan] * len(ringsim.BANDS)
    ksupply[band] = ripple["ksupply"] if abs(ripple["drift"]) <= ringsim.SETTLED else math.nan
    for index, k in enumerate(ksupply):
        kt.figure(f"ksupply_b{index}", k)
    kt.note(f"supply sensitivity: band {band} only, at {vlock:.4f} V and {MODEL_RIPPLE_STEPS} steps a cycle "
            f"(period sine {ripple['phase']:+.0f} deg from VDD's, drift {ripple['drift'] * 100:+.3f} %)")
    for code, (up, down) in codes.items():
        kt.note(f"code {code:02b}: up {up * 1e6:.2f} uA, down {down * 1e6:.2f} uA")
    kt.figure("reset_delay_ps", reset)
    for sign, word in ((1, "late"), (-1, "early")):
        clear, flagged = thresholds[sign]
        if clear is None or flagged is None:
            raise kt.SimError(f"PHERR threshold, FB {word}: the bisection ran no error on one side of it (clear "
                              f"{clear}, flagged {flagged} ps), so the model has no threshold")
        kt.note(f"PHERR threshold, FB {word}: clear at {clear:.1f} ps, flagged at {flagged:.1f} ps")
    kt.figure("filter_r_kohm", r * 1e-3)
    kt.figure("filter_c1_pf", c1 * 1e12)
    kt.figure("filter_c2_pf", c2 * 1e12)
    kt.figure("delay_ps", delay * 1e12)
    kt.note(f"pump codes and detector at VCTRL {vlock:.4f} V; filter by .ac {pump.FILTER_SWEEP} at mid-window; "
            f"divider CK to FB at N = {N_DIV}, 800 MHz, {STEPS_STEP} steps a cycle")

    # the values as printed above, so that the generator reads the same file back from this log
    def printed(x):
        return float(f"{x:.6g}")

    values = {
        "vdd": vdd, "window": (round(lo, 4), round(hi, 4)), "vctrl": [round(float(x), 4) for x in vctrls],
        "tables": [[round(x / 1e6, 1) for x in curve] for curve in curves],
        "vpre": tuple(printed(x) for x in presets), "ksupply": [printed(k) if math.isfinite(k) else k for k in ksupply],
        "lock": (band, printed(vlock), printed(kvco / 1e6)),
        "currents": [(round(codes[code][0] * 1e6, 2), round(codes[code][1] * 1e6, 2)) for code in range(4)],
        "reset_delay": printed(reset),
        "thresholds": {"late": tuple(round(x, 1) for x in thresholds[1]),
                       "early": tuple(round(x, 1) for x in thresholds[-1])},
        "filter": (printed(r * 1e-3), printed(c1 * 1e12), printed(c2 * 1e12)), "divider_delay": printed(delay * 1e12),
    }
    return values, dict(band=band, vlock=vlock, kvco=kvco, ksupply=ksupply[band])


def write_params(values):
    """The bench's parameter file in its run folder, as model.make_params writes it from this log."""
    header = [f"# Written by the model bench (benches/loop.py --model) at corner {kt.corner()} from its own "
              "block runs; model.make_params regenerates it from the bench's log."]
    path = kt.workdir() / PARAMS_FILE
    path.write_text(make_params.render_values(kt.corner(), values, header, make_params.MODEL_LOCK_NOTE))
    try:
        return path, load_params(path)
    except ModelError as error:
        raise kt.SimError(f"the measured parameters do not make a loop: {error}") from error


def ripple_wander(ksupply):
    """FB's phase wander from the supply ripple, ps amplitude: the ring's frequency moves by
    k (ripple / VDD) at the ripple's rate, far above the loop's bandwidth."""
    if not math.isfinite(ksupply):
        return 0.0
    return ksupply * (loopdeck.RIPPLE_PKPK / 2) / kt.vdd() / (2 * math.pi * loopdeck.RIPPLE_HZ) * 1e12


def cold_start(params_path, wander_ps):
    """The RTL from reset against the model with this corner's parameters: (lock time in us, band,
    pump code)."""
    build = kt.workdir() / "cocotb_model"
    try:
        names, failed, written = logic.run_cocotb(build, "model_cases", {"KINTRAK_PARAMS": str(params_path),
                                                                         "KINTRAK_WANDER_PS": f"{wander_ps:.3f}"})
    except kt.SimError as error:
        raise kt.SimError(f"cold start through cocotb: {error}") from error
    missing = [key for key in ("lock_us", "band", "code", "err") if key not in written]
    if missing:
        raise kt.SimError(f"cold start through cocotb wrote no {', '.join(missing)} ({build})")
    if failed:
        kt.note(f"cold start through cocotb: case {', '.join(failed)} failed (log in {build})")
    lock_us = written["lock_us"] if written["lock_us"] >= 0 and not failed else math.nan
    return lock_us, int(written["band"]), int(written["code"]), int(written["err"])


def model_main():
    started = time.time()
    values, lock = model_blocks()
    path, params = write_params(values)
    kt.figure("blocks_minutes", (time.time() - started) / 60)

    wander = ripple_wander(lock["ksupply"])
    lock_us, band, code, err = cold_start(path, wander)
    run = f"cold start of the RTL from reset through cocotb, FB wander +-{wander:.1f} ps at 20 MHz"
    model_figure("lock_time_us", lock_us, run)
    kt.figure("search_band", band)
    kt.figure("pump_code", code)
    kt.note(f"cold start: the search took band {band} and pump code {code:02b}, ERR {err}; the bench's own rule "
            f"on its tables takes band {lock['band']}")
    try:
        bandwidth = transfer.bandwidth_hz(params, band, code)
        margin = transfer.phase_margin_deg(params, band, code)
    except ModelError as error:
        kt.note(f"no open loop in band {band}, code {code:02b}: {error}")
        bandwidth = margin = math.nan
    run = f"open loop at 800 MHz in band {band}, pump code {code:02b} as the search took them"
    model_figure("bandwidth_mhz", bandwidth / 1e6, run)
    model_figure("phase_margin_deg", margin, run)

    # The ring's own 800 MHz point where the search took the band that the bench's rule takes, else
    # the table's
    vlock = lock["vlock"] if band == lock["band"] else params.lock_point(band, F_CK)[0]
    if not math.isfinite(vlock):
        raise kt.SimError(f"band {band}, which the search took, does not reach {F_CK / 1e6:.0f} MHz in the table")
    spectrum = kt.workdir() / "phase_noise.csv"
    result = noise.random_jitter(params, band, code, vlock, spectrum, workers=WORKERS)
    run = (f"random jitter estimate in band {band}, pump code {code:02b}, the ring at {vlock:.4f} V; "
           f"spectrum by source in {spectrum.name}")
    for name, value in result["figures"].items():
        model_figure(name, value, run)
    for text in result["notes"]:
        kt.note(text)
    kt.figure("time_steps", kt.time_steps(), digits=9)
    kt.figure("wall_minutes", (time.time() - started) / 60)


def main():
    started = time.time()
    blocks = measure_blocks()
    kt.figure("blocks_minutes", (time.time() - started) / 60)
    blocks["levels"] = loopdeck.intended_levels(blocks["band"], blocks["psel"])
    inner_nodes = [f"xtop.xlf.{node}" for node in pump.filter_inner_nodes()]
    with ThreadPoolExecutor(1) as pool:
        settling = pool.submit(settling_run, blocks)
        transistor_runs(blocks, settling, inner_nodes)
    for name, steps in steps_by_run.items():
        kt.figure(f"time_steps_{name}", steps)
    kt.figure("time_steps", sum(steps_by_run.values()))
    kt.figure("wall_minutes", (time.time() - started) / 60)


if __name__ == "__main__":
    # The loop bench's runs follow one another, so they go ahead of other benches' (kt.slot); the
    # model bench's chain is about a third as long.
    kt.PRIORITY = sys.argv[1:] != ["--model"]
    kt.main(model_main if sys.argv[1:] == ["--model"] else main)
