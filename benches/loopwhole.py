"""The whole transistor loop at 800 MHz with the supply ripple and the logic co-simulated (make loop)."""

import math
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import kt  # noqa: E402
import loopdeck  # noqa: E402
import measure  # noqa: E402
import pump  # noqa: E402
import ring  # noqa: E402
import ringsim  # noqa: E402

F_REF = 100e6
N_DIV = 8
F_CK = F_REF * N_DIV
T_CK = 1 / F_CK
T_REF = 1 / F_REF
RIPPLE_PKPK = 0.036              # V, on VDD (specification: 36 mV pk-pk at 20 MHz)
RIPPLE_HZ = 20e6
F_DQS = F_CK                     # the strobe toggles at the CK rate
LOCK_PS = 100e-12                # phase error bound that starts the settled window
LOCK_CYCLES = 32
SETTLE_AFTER = 1e-6              # the window starts 1 us after the lock condition
WINDOW = 1e-6                    # and lasts at least 1 us
FIRST_REF = 5e-9
START_OFFSET = 3e-9              # FB this late on REF at the start, from the ring's initial phase
STEPS_SETTLE = 50                # frequency and phase need 50 time steps a CK cycle
STEPS_WINDOW = 200               # jitter budget: time step and edge interpolation <= 0.5 ps
# The logic keeps its state only within one transient (a restart would reset it), so the run stops at
# LOCK's rise and resumes up to the settled window's end with SETTLE_SLACK more, by which the phase
# condition may follow LOCK; SETTLE_CAP ends a run whose LOCK never rises. From GRID_AFTER past
# LOCK's rise a grid of breakpoints holds the time step to about T_CK / STEPS_WINDOW. Trapezoidal
# integration runs a ring about 1,230 ppm faster at 200 steps a cycle than at 50, and the loop pulls
# that in within a few hundred ns (about 60 ps of phase at first), well before the window.
GRID_AFTER = 0.5e-6
SETTLE_SLACK = 0.3e-6
SETTLE_CAP = 8e-6
XTRTOL = 7                       # ngspice lowers trtol to 1 with any XSPICE device in the deck
LEVELS = ["divider.spice", "kintrak.spice"]

# Supply groups of spice/kintrak.spice, for power by block.
SUPPLIES = loopdeck.SUPPLIES

# The slave's measured cells (in spice/vcocore.spice): the first one's input pair is conv's output, which
# leaves the slave as REFP/REFN (top-level nets srefp/srefn); the second one's output pair is
# OUTP/OUTN (soutp/soutn).
SLAVE_IN = ("xtop.srefp", "xtop.srefn")
SLAVE_OUT = ("xtop.soutp", "xtop.soutn")
LOOP_VECTORS = ["time", "v(ref)", "v(fb)", "v(ck)", "v(dqs90)", "v(dqsref)", "v(pherr)", "v(vdd)", "v(xtop.vctrl)",
                "v(xtop.vbp)", "v(xtop.vhold)", *(f"v({node})" for node in SLAVE_IN + SLAVE_OUT),
                *(f"i(v{name})" for name in SUPPLIES), *(f"v({node})" for node in loopdeck.LOGIC_OUTPUTS)]


def loop_body(band, psel, vpre, library):
    """Sources, the logic from reset with its register writes, the top level, and the window's
    breakpoint grid; VCTRL and the filter start at the preset level, and the ring's taps apart."""
    half_ref = 0.5 / F_REF
    half_dqs = 0.5 / F_DQS
    edge = loopdeck.EDGE
    writes = loopdeck.register_writes(band, psel)
    inner = [f"xtop.xlf.{node}" for node in pump.filter_inner_nodes()]
    corner = 2 * T_CK / STEPS_WINDOW
    vdd = kt.vdd()
    lines = [
        f"* kintrak loop at 800 MHz, band {band}, N = {N_DIV}; ripple {RIPPLE_PKPK * 1e3:g} mV pk-pk at {RIPPLE_HZ / 1e6:g} MHz",
        f"VSUP vdd 0 sin({{vdd}} {RIPPLE_PKPK / 2} {RIPPLE_HZ})",
        *[f"V{name} vdd {name} 0" for name in SUPPLIES],
        f"VREF refs 0 pulse(0 {{vdd}} {FIRST_REF - edge / 2:.9g} {edge} {edge} {half_ref - edge} {1 / F_REF})",
        f"RREF refs ref {loopdeck.SOURCE_OHMS}",
        f"VDQSP dqsps 0 pulse(0 {{vdd}} {FIRST_REF - edge / 2:.9g} {edge} {edge} {half_dqs - edge} {1 / F_DQS})",
        f"VDQSN dqsns 0 pulse({{vdd}} 0 {FIRST_REF - edge / 2:.9g} {edge} {edge} {half_dqs - edge} {1 / F_DQS})",
        f"RDQSP dqsps dqsp {loopdeck.SOURCE_OHMS}",
        f"RDQSN dqsns dqsn {loopdeck.SOURCE_OHMS}",
        *loopdeck.bus_sources(loopdeck.bus_transitions(writes, FIRST_REF)),
        *loopdeck.logic_lines(library),
        "Xtop ref dqsp dqsn ck dqs90 dqsref fb pherr b0 b1 sb0 sb1 nsel2 nsel1 nsel0 preset psel icp1 icp0 pump_en th_en",
        "+ vddp vdda vddk vddd vddt 0 kintrak",
        # From GRID_AFTER past LOCK's rise, a triangle puts a breakpoint every 2 T_CK / STEPS_WINDOW.
        # ngspice steps from a breakpoint short and then doubles, so three steps fill each span, the
        # longest about half of it. Its frequency must rise over a few ns: stepped up within an 80 ps
        # edge it stopped the run on a time step too small.
        "Agrid_delay d_lock d_grid_on grid_delay",
        f".model grid_delay d_buffer rise_delay={GRID_AFTER:g} fall_delay={loopdeck.LOGIC_DELAY:g}",
        "Agrid_on [d_grid_on] [grid_level] logic_out",
        "Rgrid_on grid_level grid_on 10k",
        "Cgrid_on grid_on 0 1p",
        "Agrid grid_on grid window_grid",
        f".model window_grid square(cntl_array=[0 {0.5 * vdd:.4g} {vdd:.4g}] freq_array=[1 1 {0.5 / corner:.6g}] "
        f"out_low=0 out_high=1 duty_cycle=0.5 rise_time={corner:.6g} fall_time={corner:.6g})",
        "Rgrid grid 0 1k",
        ".ic " + " ".join(f"v({node})={vpre:.4f}" for node in ["xtop.vctrl", *inner]),
        ".ic v(xtop.tapp)={vdd} v(xtop.tapn)={vdd-0.4}",
        ".option method=trap",
    ]
    return "\n".join(lines), writes


def control():
    return loopdeck.lock_stop_control(LOOP_VECTORS[1:], T_CK / STEPS_SETTLE, XTRTOL, SETTLE_CAP,
                                      SETTLE_AFTER + WINDOW + SETTLE_SLACK, kt.vdd() / 2)


def measure_loop(data):
    """Figures over the settled window: 1 us past the later of the phase condition and LOCK's rise,
    1 us long, with LOCK high throughout."""
    vdd = kt.vdd()
    half = vdd / 2
    t = data["time"]
    t_ref = measure.crossings(t, data["v(ref)"], half)
    t_fb = measure.crossings(t, data["v(fb)"], half)
    lock_rise = measure.crossings(t, data["v(lock)"], half)
    first_rise = float(lock_rise[0]) if lock_rise.size else None
    errors, settled, start = measure.flag_window(t_ref, t_fb, T_REF, first_rise, LOCK_PS, LOCK_CYCLES, SETTLE_AFTER)
    kt.figure("settle_lock_us", math.nan if first_rise is None else first_rise * 1e6)
    kt.note("settle_lock_us: the co-simulated logic's LOCK rises here, from reset at 0; whole transistor loop, "
            "schematic blocks")
    kt.note("phase error within 100 ps for 32 REF cycles " + ("never" if settled is None else f"from {settled * 1e6:.3f} us"))
    if t_fb.size:
        kt.note(f"first FB edge at {t_fb[0] * 1e9:.2f} ns; {t_fb.size} FB edges; phase errors (ps) at 0.5 us steps: "
                + " ".join(f"{e * 1e12:.0f}" for e in errors[::50]))
    end = t[-1]
    prefix = ""
    if start is None or end - start < WINDOW * 0.999:
        # No settled window: no row can be judged. The same figures from LOCK's rise (or the last
        # microsecond), named unsettled_*, are printed for the record only; no row reads them.
        kt.note("the loop did not settle: no settled window of 1 us inside the run, so the rows get no figure")
        kt.note(f"VCTRL from {data['v(xtop.vctrl)'][0]:.3f} V to {data['v(xtop.vctrl)'][-1]:.3f} V")
        start, prefix = max(end - WINDOW, first_rise or 0.0), "unsettled_"
    elif not measure.flag_held(t, data["v(lock)"], half, start, start + WINDOW):
        kt.note("LOCK falls inside the settled window, which voids it, so the rows get no figure")
        prefix = "unsettled_"
    else:
        kt.note(f"lock condition met at {(start - SETTLE_AFTER) * 1e6:.3f} us; settled window {start * 1e6:.3f} .. "
                f"{(start + WINDOW) * 1e6:.3f} us")
    end = min(end, start + WINDOW)
    spans = np.diff(t[(t >= start) & (t <= end)])
    kt.note(f"window {start * 1e6:.3f} .. {end * 1e6:.3f} us: {spans.size / ((end - start) / T_CK):.0f} time steps a CK "
            f"cycle, the longest {spans.max() * 1e12:.2f} ps (T_CK / {STEPS_WINDOW} = {T_CK / STEPS_WINDOW * 1e12:.2f} ps)")

    def figure(name, value):
        kt.figure(prefix + name, value)

    inside = (t_ref >= start) & (t_ref <= end)
    figure("phase_error_ps", np.max(np.abs(errors[inside])) * 1e12)

    ck_rise = measure.crossings(t, data["v(ck)"], half, rising=True)
    ck_fall = measure.crossings(t, data["v(ck)"], half, rising=False)
    rise = ck_rise[(ck_rise >= start) & (ck_rise <= end)]
    t_mean = 1 / measure.mean_frequency(rise)
    figure("settle_freq_error_ppm", abs(1 / t_mean / F_CK - 1) * 1e6)
    figure("settle_phase_error_ps", np.max(np.abs(errors[inside])) * 1e12)
    figure("count_errors", measure.count_errors(t_ref[inside], t_fb, ck_rise, N_DIV, T_REF))
    figure("period_jitter_ps", measure.period_jitter(rise) * 1e12)
    duty_min, duty_max = measure.duty_range(rise, ck_fall)
    figure("ck_duty_min_pct", duty_min * 100)
    figure("ck_duty_max_pct", duty_max * 100)

    # slave delay, every edge of both directions
    quarter = t_mean / 4
    delays = np.concatenate([
        measure.edge_delays(measure.diff_crossings(t, data[f"v({SLAVE_IN[0]})"], data[f"v({SLAVE_IN[1]})"], rising),
                            measure.diff_crossings(t, data[f"v({SLAVE_OUT[0]})"], data[f"v({SLAVE_OUT[1]})"], rising),
                            start, end - T_CK)
        for rising in (True, False)])
    if delays.size:
        figure("slave_error_pct", np.max(np.abs(delays - quarter)) / quarter * 100)
        kt.note(f"slave delay {delays.mean() * 1e12:.1f} ps mean, T/4 = {quarter * 1e12:.1f} ps, {delays.size} edges")
    shifts = np.concatenate([
        measure.edge_delays(measure.crossings(t, data["v(dqsref)"], half, rising),
                            measure.crossings(t, data["v(dqs90)"], half, rising), start, end - T_CK)
        for rising in (True, False)])
    if shifts.size:
        figure("dqs_shift_error_pct", np.max(np.abs(shifts - quarter)) / quarter * 100)

    total = 0.0
    for name in SUPPLIES:
        # V<name> runs from vdd to the group's pin, so its current is positive into the block
        power = measure.mean_power(t, data["v(vdd)"], data[f"i(v{name})"], start, end)
        total += power
        figure(f"power_{name}_mw", power * 1e3)
    figure("power_mw", total * 1e3)
    mean_offset, worst = measure.pedestal(t, data["v(xtop.vhold)"], data["v(xtop.vbp)"], start, end)
    figure("vhold_pedestal_mv", mean_offset * 1e3)
    figure("vhold_pedestal_worst_mv", worst * 1e3)


def main():
    started = time.time()
    library = kt.cosim_library()
    band, vlock, kvco = ringsim.lock_search(f_hz=F_CK)
    lo, hi = ringsim.window()
    presets = ring.presets(lo, hi)
    psel = int(np.argmin([abs(v - vlock) for v in presets]))
    kt.note(f"ring at this corner: band {band}, VCTRL {vlock:.4f} V for 800 MHz, Kvco {kvco / 1e9:.3f} GHz/V; "
            f"VPRE {presets[0]:.4f} and {presets[1]:.4f} V, the loop starts from PSEL {'high' if psel else 'low'}")
    body, writes = loop_body(band, psel, presets[psel], library)
    kt.note("register writes during START " + ", ".join(f"{address}:{data:#04x}" for address, data in writes))
    log, data = kt.run("loop", body, levels=LEVELS, control=control(), raw_vectors=LOOP_VECTORS)
    steps, spent = kt.transient_stats(log, "loop")
    (kt.workdir() / "loop.raw").unlink(missing_ok=True)
    kt.note(f"loop: {data['time'][-1] * 1e6:.3f} us, {steps} time points in {spent / 60:.1f} min, "
            f"{spent / steps * 1e3:.2f} ms a step")
    kt.figure("time_steps", steps)
    kt.figure("ms_per_step", spent / steps * 1e3)
    try:
        levels = loopdeck.locked_levels(loopdeck.logic_levels(data, kt.vdd()), band)
        kt.note("the logic's levels at the run's end: " + " ".join(f"{node} {value}" for node, value in levels.items()))
    except measure.MeasureError as error:
        kt.note(f"the logic does not end in LOCKED: {error}")
    measure_loop(data)
    kt.figure("wall_minutes", (time.time() - started) / 60)


if __name__ == "__main__":
    kt.main(main)
