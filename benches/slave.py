"""Slave bench: the slave delay against the master ring held at 800 MHz."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kt  # noqa: E402
import measure  # noqa: E402
import ringsim  # noqa: E402
import slavesim as ss  # noqa: E402


def main():
    vdd = kt.vdd()
    lo, hi = ringsim.window()
    band, points, drift, slow, estimate = ss.pick_band(lo, hi)
    kt.note(f"window {lo:.3f}-{hi:.3f} V; 800 MHz control voltage by band: "
            + ", ".join(f"b{b} {v:.4f} V" for b, v in estimate.items()))
    vc, vbp, runs, points = ss.trim(band, lo, hi, points, slow)
    timing = ss.SLOW if slow else {"en_ns": ss.EN_NS, "settle_ns": ss.SETTLE_NS, "final_ns": ss.FINAL_NS}
    runs += len(estimate)
    kt.note("trim points: " + ", ".join(f"{v:.4f} V {f / 1e6:.2f} MHz VBP {b:.4f} V" for v, f, b in points)
            + f"; hold drift with EN low {drift * 1e3:.2f} mV" + ("; slow levels" if slow else ""))

    # The hold starts where VBP will be, less the drift that DQS gives it, so th has no start error
    # to remove. Each measurement run reads the master's frequency, and one that misses 800 MHz
    # is corrected from its own point. The burst's first edges therefore see VHOLD up to that drift
    # above VBP, where a hold that tracked through a long idle would sit at VBP itself.
    measured = []
    for count in range(1, ss.MEASURE_RUNS + 1):
        kt.note(f"measurement run at {vc:.5f} V, VHOLD from {(vbp - drift) * 1e3:.2f} mV")
        figures = slave_run(band, vc, vbp - drift, vdd, ss.F_DQS, **timing)
        f = figures["master_mhz"] * 1e6
        if abs(f / ss.F_TARGET - 1) < ss.TRIM_TOL:
            break
        measured.append((vc, f, figures["vbp_v"]))
        vc, vbp = ss.correct(points, measured)
        if not math.isfinite(vc):
            raise kt.SimError(f"no line to 800 MHz through the trim points {points} and measured points {measured}")
    else:
        raise kt.SimError(f"the master missed 800 MHz in {ss.MEASURE_RUNS} measurement runs: {measured}")
    kt.figure("master_mhz", figures["master_mhz"])
    kt.figure("vctrl_v", vc)
    kt.figure("band", band)
    kt.figure("trim_runs", runs)
    kt.figure("measure_runs", count)
    for name in ("delay_pct", "delay_rise_pct", "delay_fall_pct", "slave_error_pct", "dqs_first_edge_pct", "pin_shift_pct",
                 "pin_shift_error_pct", "th_pedestal_mv", "bias2_vbp_mv", "bias2_vbn_mv", "power_vcocore_mw", "d2s_duty_pct",
                 "d2s_power_mw"):
        kt.figure(name, figures[name])
    for name, (delay, load) in figures["stages"].items():
        kt.figure(f"{name}_delay_ps", delay)
        kt.figure(f"{name}_wire_ff", load)
    kt.figure("time_steps", kt.time_steps())


# The master's four stages and the slave's cells after conv: the measured pair and the dummy next
# cell, each as input pair and output pair.
STAGES = {
    **{f"ring_stage{k}": nets for k, nets in enumerate(ringsim.RING_STAGES, 1)},
    "slave_xs1": ("refp", "refn", "xvco.xslave.s1p", "xvco.xslave.s1n"),
    "slave_xs2": ("xvco.xslave.s1p", "xvco.xslave.s1n", "outp", "outn"),
    "slave_xdn": ("outp", "outn", "xvco.xslave.dnp", "xvco.xslave.dnn"),
}
STAGE_VECTORS = sorted({f"v({net})" for nets in STAGES.values() for net in nets} - {"v(tapp)", "v(tapn)", "v(refp)", "v(refn)",
                                                                                   "v(outp)", "v(outn)"})


def stage_figures(data, after):
    """{stage: (mean delay in ps over the settled edges, mean wire load in fF of its output pair)}."""
    t = data["time"]
    out = {}
    for name, (inp, inn, outp, outn) in STAGES.items():
        delays = measure.stage_delays(t, data[f"v({inp})"], data[f"v({inn})"], data[f"v({outp})"], data[f"v({outn})"], after)
        if len(delays) < 20:
            raise kt.SimError(f"{name}: only {len(delays)} settled edges in the measurement run")
        out[name] = (float(np.mean(delays)) * 1e12, float(np.mean([ringsim.wire_load(net) for net in (outp, outn)])))
    return out


def slave_run(band, vc, vbp, vdd, f_dqs, en_ns, settle_ns, final_ns):
    """The measurement run at the trimmed point: DQS idle, a one-cycle preamble and a burst at f_dqs,
    its first edges judged against T/4 and the rest read after settle_ns. Returns the figures as a
    dict."""
    start_ns = ss.IDLE_NS + 1e9 / f_dqs
    data = ss.run("measure", band, vc, final_ns, vh0=vbp, en_ns=en_ns, f_dqs=f_dqs, dqs_start_ns=start_ns, vectors=(
        "v(tapp)", "v(tapn)", "v(vbp)", "v(vhold)", "v(xth.trk)", "v(refp)", "v(refn)", "v(outp)", "v(outn)",
        "v(dqs90)", "v(dqsref)", "v(ck)", "i(vdda)", "i(vddc)", "v(xvco.vbn)", "v(xvco.xslave.vbn2)",
        "v(xvco.xslave.vbp2)", *STAGE_VECTORS))
    t = data["time"]
    after = settle_ns * 1e-9
    edges = measure.diff_crossings(t, data["v(tapp)"], data["v(tapn)"], True)
    edges = edges[edges > after]
    if len(edges) < 20:
        raise kt.SimError("the master ring stopped in the measurement run")
    period = float(np.mean(np.diff(edges)))
    quarter = period / 4
    delays = ss.slave_delays(t, data["v(refp)"], data["v(refn)"], data["v(outp)"], data["v(outn)"], after)
    shifts = ss.pin_shift(t, data["v(dqs90)"], data["v(dqsref)"], vdd / 2, after)
    if len(delays) < 20 or len(shifts) < 20:
        raise kt.SimError(f"too few slave edges in the settled part ({len(delays)} delays, {len(shifts)} pin edges)")
    rising = ss.slave_delays(t, data["v(refp)"], data["v(refn)"], data["v(outp)"], data["v(outn)"], after, (True,))
    falling = ss.slave_delays(t, data["v(refp)"], data["v(refn)"], data["v(outp)"], data["v(outn)"], after, (False,))
    first = ss.first_edges(t, data["v(refp)"], data["v(refn)"], data["v(outp)"], data["v(outn)"], start_ns * 1e-9)
    holds = ss.hold_error(t, data["v(vhold)"], data["v(vbp)"], data["v(xth.trk)"], vdd / 2, after)
    if len(holds) < 3:
        raise kt.SimError("too few settled holds in the measurement run")
    # whole DQS periods for the slave's power, whole CK periods for the d2s
    dqs_stop = after + np.floor((t[-1] - after) * f_dqs) / f_dqs
    kt.note(f"DQS {f_dqs / 1e6:.0f} MHz: master {1e-6 / period:.2f} MHz (T/4 {quarter * 1e12:.1f} ps); slave delay "
            f"{np.mean(delays) * 1e12:.2f} ps over {len(delays)} edges (rising {np.mean(rising) * 1e12:.2f}); VHOLD - VBP by hold {', '.join(f'{h * 1e3:.3f}' for h in holds)} mV")
    kt.note("burst's first edges (% of T/4): " + ", ".join(f"{d / quarter * 100:.2f}" for d in first))
    stages = stage_figures(data, after)
    kt.note("stage delays (ps) and wire loads (fF, the mean of the output pair's): "
            + ", ".join(f"{name} {delay:.1f} ps {load:.1f} fF" for name, (delay, load) in stages.items()))
    return {
        "stages": stages,
        "master_mhz": 1e-6 / period,
        "vbp_v": ss.whole_period_mean(t, data["v(vbp)"], edges),
        "delay_pct": float(np.mean(delays)) / quarter * 100,
        "delay_rise_pct": float(np.mean(rising)) / quarter * 100,
        "delay_fall_pct": float(np.mean(falling)) / quarter * 100,
        "slave_error_pct": ss.quarter_error(delays, quarter),
        "dqs_first_edge_pct": ss.quarter_error(first, quarter),
        "pin_shift_pct": float(np.mean(shifts)) / quarter * 100,
        "pin_shift_error_pct": ss.quarter_error(shifts, quarter),
        # the last settled hold: tracking removes about 45 % of the start-up error each REF cycle
        "th_pedestal_mv": float(holds[-1]) * 1e3,
        # bias2's errors against the master's bias, for the mismatch budget (mean over the settled part)
        "bias2_vbp_mv": float(np.mean((data["v(xvco.xslave.vbp2)"] - data["v(vbp)"])[t > after])) * 1e3,
        "bias2_vbn_mv": float(np.mean((data["v(xvco.xslave.vbn2)"] - data["v(xvco.vbn)"])[t > after])) * 1e3,
        # bias, ring and slave share vcocore's one supply
        "power_vcocore_mw": ss.mean_power(t, data["i(vdda)"], vdd, after, dqs_stop) * 1e3,
        "d2s_duty_pct": ss.duty(t, data["v(ck)"], vdd / 2, after),
        "d2s_power_mw": ss.mean_power(t, data["i(vddc)"], vdd, edges[0], edges[-1]) * 1e3,
    }


if __name__ == "__main__":
    kt.main(main)
