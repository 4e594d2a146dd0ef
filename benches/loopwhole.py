"""The whole transistor loop at 800 MHz with the supply ripple (make loop); the settling run's window."""

import os
import re
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import kt  # noqa: E402
import measure  # noqa: E402
import ringsim  # noqa: E402

F_REF = 100e6
N_DIV = 8
F_CK = F_REF * N_DIV
T_CK = 1 / F_CK
STEPS_PER_CYCLE = 200            # jitter budget: time step and edge interpolation <= 0.5 ps
RIPPLE_PKPK = 0.036              # V, on VDD (specification: 36 mV pk-pk at 20 MHz)
RIPPLE_HZ = 20e6
F_DQS = F_CK                     # the strobe toggles at the CK rate
LOCK_PS = 100e-12                # phase error bound that starts the settled window
LOCK_CYCLES = 32
SETTLE_AFTER = 1e-6              # the window starts 1 us after the lock condition
WINDOW = 1e-6                    # and lasts at least 1 us
T_SETTLE = 2.0e-6                # coarse run: acquisition from an arbitrary FB phase, 32 clean cycles, 1 us;
                                 # a multiple of 50 ns, so REF, DQS and the ripple repeat at the restart
STEPS_SETTLE = 50                # frequency and phase need 50 time steps a CK cycle
GUARD = 10e-9                    # after the restart, before the window
REF_DELAY = 2e-9
LEVELS = ["ring.spice", "divider.spice", "slave.spice", "kintrak.spice"]

# Supply groups of spice/kintrak.spice, for power by block.
SUPPLIES = {"vddp": "pfd, cp (detector and pump)", "vddb": "bias", "vddr": "ring",
            "vddk": "CK and divider-feed d2s", "vddd": "divider", "vddt": "th", "vdds": "slave line"}

# The slave's measured cells (spice/slave.spice): the first one's input pair is conv's output, which
# leaves the slave as REFP/REFN (top-level nets srefp/srefn); the second one's output pair is
# OUTP/OUTN (soutp/soutn).
SLAVE_IN = ("xtop.srefp", "xtop.srefn")
SLAVE_OUT = ("xtop.soutp", "xtop.soutn")
LOOP_VECTORS = ["v(ref)", "v(fb)", "v(ck)", "v(dqs90)", "v(dqsref)", "v(pherr)", "v(vdd)", "v(xtop.vctrl)",
                "v(xtop.vbp)", "v(xtop.vhold)", *(f"v({node})" for node in SLAVE_IN + SLAVE_OUT),
                *(f"i(v{name})" for name in SUPPLIES)]


def filter_inner_node():
    """The node between the filter's R and C1, from the lf netlist being simulated, for its initial value."""
    text = open(kt.env("SIGNOFF_NETLIST")).read()
    block = re.search(r"(?ims)^\.subckt lf (.*?)$(.*?)^\.ends", text)
    if not block:
        raise kt.SimError("no .subckt lf in the netlist")
    ports = {name.lower() for name in block[1].split()}
    nets = set()
    for line in block[2].splitlines():
        words = line.split()
        if words and words[0][0].lower() in "xrc":
            nets.update(word.lower() for word in words[1:3])
    inner = sorted(nets - ports - {"0", "vss", "gnd"})
    if not inner:
        raise kt.SimError("the filter lf has no inner node between R and C1")
    return [f"xtop.xlf.{name}" for name in inner]


def loop_body(band):
    """Sources and the top level; the same lines serve every run of this bench."""
    b1, b0 = (band >> 1) & 1, band & 1
    nsel = N_DIV - 4
    half_ref = 0.5 / F_REF
    half_dqs = 0.5 / F_DQS
    edge = 50e-12
    lines = [
        f"* kintrak loop at 800 MHz, band {band}, N = {N_DIV}; ripple {RIPPLE_PKPK * 1e3:g} mV pk-pk at {RIPPLE_HZ / 1e6:g} MHz",
        f"VSUP vdd 0 sin({{vdd}} {RIPPLE_PKPK / 2} {RIPPLE_HZ})",
        *[f"V{name} vdd {name} 0" for name in SUPPLIES],
        f"VREF ref 0 pulse(0 {{vdd}} {REF_DELAY} {edge} {edge} {half_ref - edge} {1 / F_REF})",
        f"VDQSP dqsp 0 pulse(0 {{vdd}} {REF_DELAY} {edge} {edge} {half_dqs - edge} {1 / F_DQS})",
        f"VDQSN dqsn 0 pulse({{vdd}} 0 {REF_DELAY} {edge} {edge} {half_dqs - edge} {1 / F_DQS})",
    ]
    levels = {"b0": b0, "b1": b1, "sb0": b0, "sb1": b1, "nsel2": (nsel >> 2) & 1, "nsel1": (nsel >> 1) & 1,
              "nsel0": nsel & 1, "preset": 0, "psel": 0, "icp1": 0, "icp0": 1, "pump_en": 1, "th_en": 1}
    lines += [f"V{name} {name} 0 {{{value}*vdd}}" for name, value in levels.items()]
    lines += [
        "Xtop ref dqsp dqsn ck dqs90 dqsref fb pherr b0 b1 sb0 sb1 nsel2 nsel1 nsel0 preset psel icp1 icp0 pump_en th_en",
        "+ vddp vddb vddr vddk vddd vddt vdds 0 kintrak",
        ".option method=trap",
    ]
    driven = {"vdd", "ref", "dqsp", "dqsn", *SUPPLIES, *levels}
    return "\n".join(lines), driven


def near_lock_ic(vctrl0):
    """Near-lock start (design review R9): VCTRL and C1 at the measured 800 MHz point; the ring's taps
    apart, to start it."""
    return "\n".join([
        ".ic v(xtop.vctrl)=" + f"{vctrl0:.4f} " + " ".join(f"v({node})={vctrl0:.4f}" for node in filter_inner_node()),
        ".ic v(xtop.tapp)={vdd} v(xtop.tapn)={vdd-0.4}",
    ])


def circuit_nodes(body, driven):
    """Every circuit node of the deck (device-internal nodes aside), from an operating point run."""
    # a cold start's operating point, which KLU could miss (as it did for the loop bench's warm-ups)
    _, data = kt.run("loop_nodes", body, levels=LEVELS, control="save all\nop", raw_vectors=["all"], solver="sparse")
    nodes = [name[2:-1] for name in data if name.startswith("v(") and "#" not in name]
    return [node for node in nodes if node not in driven]


def save_lines(vectors):
    return [f"save {' '.join(vectors[index:index + 40])}" for index in range(0, len(vectors), 40)]


def transient(name, body, steps_per_cycle, t_stop, state_nodes=(), solver="klu"):
    """One transient of the loop. With state_nodes, their values at the end are written to NAME.state.raw
    for the next run's initial condition."""
    tmax = T_CK / steps_per_cycle
    state = kt.workdir() / f"{name}.state.raw"
    state.unlink(missing_ok=True)
    control = save_lines(LOOP_VECTORS + [f"v({node})" for node in state_nodes])
    control.append(f"tran {tmax:.4g} {t_stop:.4g} 0 {tmax:.4g}")
    control.append("rusage tranpoints trantime")
    if state_nodes:
        control.append("set filetype=binary")
        control += [f"write {state} " + " ".join(f"v({node})" for node in state_nodes)]
    log, data = kt.run(name, body, levels=LEVELS, control="\n".join(control), raw_vectors=LOOP_VECTORS, solver=solver)
    steps, tran = kt.transient_stats(log, name)
    kt.note(f"{name}: {steps} time points in {tran / 60:.1f} min, {tran / steps * 1e3:.2f} ms a step")
    last = None
    if state_nodes:
        last = kt.raw_last_row(state)
        state.unlink()
    return data, last, steps, tran


def measure_loop(coarse, fine):
    """Figures over the settled window. coarse is the settling run (50 steps a cycle, from 0); fine the
    run restarted from its end (200 steps a cycle), whose times are shifted here by T_SETTLE."""
    vdd = kt.vdd()
    half = vdd / 2
    data = fine
    t = fine["time"] + T_SETTLE
    t_ref = np.concatenate([measure.crossings(coarse["time"], coarse["v(ref)"], half), measure.crossings(t, fine["v(ref)"], half)])
    t_fb = np.concatenate([measure.crossings(coarse["time"], coarse["v(fb)"], half), measure.crossings(t, fine["v(fb)"], half)])
    errors, lock_start = measure.settled_window(t_ref, t_fb, 1 / F_REF, LOCK_PS, LOCK_CYCLES, SETTLE_AFTER)
    if t_fb.size:
        kt.note(f"first FB edge at {t_fb[0] * 1e9:.2f} ns; {t_fb.size} FB edges; phase errors (ps) at 0.5 us steps: "
                + " ".join(f"{e * 1e12:.0f}" for e in errors[::50]))
    end = t[-1]
    start = None if lock_start is None else max(lock_start, T_SETTLE + GUARD)
    prefix = ""
    if start is None or end - start < WINDOW * 0.999:
        # No settled window: no row can be judged. The same figures over the window run, named
        # unsettled_*, are printed for the record only; no row reads them.
        kt.note("the loop did not settle: no settled window of 1 us inside the run, so the rows get no figure")
        kt.note(f"VCTRL from {coarse['v(xtop.vctrl)'][0]:.3f} V to {fine['v(xtop.vctrl)'][-1]:.3f} V")
        start, prefix = T_SETTLE + GUARD, "unsettled_"
    else:
        kt.note(f"lock condition met at {lock_start * 1e6 - SETTLE_AFTER * 1e6:.3f} us; settled window {start * 1e6:.3f} .. {end * 1e6:.3f} us")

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
    figure("count_errors", measure.count_errors(t_ref[inside], t_fb, ck_rise, N_DIV, 1 / F_REF))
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
    band, vctrl0, kvco = ringsim.lock_search(f_hz=F_CK)
    kt.note(f"ring at this corner: band {band}, VCTRL {vctrl0:.4f} V for 800 MHz, Kvco {kvco / 1e9:.3f} GHz/V")
    body, driven = loop_body(band)
    nodes = circuit_nodes(body + "\n" + near_lock_ic(vctrl0), driven)
    # Settle at 50 steps a cycle, then restart from every node's value at its end (the state of a
    # circuit of transistors and capacitors) for the window at 200 steps a cycle.
    coarse, last, steps1, tran1 = transient("loop_settle", body + "\n" + near_lock_ic(vctrl0), STEPS_SETTLE, T_SETTLE, nodes,
                                            solver="sparse")
    restart = "\n".join(f".ic v({node})={last[f'v({node})']:.9g}" for node in nodes)
    fine, _, steps2, tran2 = transient("loop_window", body + "\n" + restart, STEPS_PER_CYCLE, WINDOW + GUARD + 20e-9)
    kt.figure("time_steps", steps1 + steps2)
    kt.figure("ms_per_step", (tran1 + tran2) / (steps1 + steps2) * 1e3)
    measure_loop(coarse, fine)
    kt.figure("wall_minutes", (time.time() - started) / 60)


if __name__ == "__main__":
    kt.main(main)
