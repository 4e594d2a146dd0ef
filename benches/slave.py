"""Slave bench (signoff bench `slave`; cells dcell, bias, d2s, th).

The master ring (spice/ring.spice + bias) is held at 800 MHz by a trim search on its control voltage,
in the band the search's rule picks (the bench's operating point, not a design value). th samples the
master's VBP on a 100 MHz REF; the slave (spice/slave.spice) runs from the held VHOLD on a CMOS DQS
pair toggling at the CK rate, 800 MHz, as a DDR strobe does. All runs use one netlist
(benches/slavesim.py), so a mismatch sample is the same circuit in the band choice, the trim and the
measurement.

Figures, from the measurement run's settled part (after four REF cycles of hold):
  delay_pct       slave delay / (T/4 of the master) x 100; slave delay from the differential crossing
                  at the first measured cell's input to that at the second's output, mean over edges
  pin_shift_pct   (DQS90 - DQSREF) at the d2s outputs (VDD/2), mean over edges, / (T/4) x 100
  th_pedestal_mv  VHOLD - VBP (pedestal + droop), mean over the last settled hold, in mV
  power_slave_mw  mean VDD power of the slave level (bias2 and its cells; not the two output d2s)
  d2s_duty_pct    CK high time / period of the d2s on the master's taps (800 MHz, 15 fF load)
  d2s_power_mw    mean VDD power of that d2s
Also printed: master_mhz, vctrl_v, band, trim_runs; bias2_vbp_mv and bias2_vbn_mv (VBP2 - VBP and
VBN2 - VBN, the slave bias's errors against the master's, mean over the settled part), and time_steps.
"""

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
    band, start, estimate = ss.pick_band(lo, hi)
    kt.note(f"window {lo:.3f}-{hi:.3f} V; 800 MHz control voltage by band: "
            + ", ".join(f"b{b} {v:.3f} V" for b, v in estimate.items()))
    vc, f_trim, vbp, runs, exact = ss.trim(band, lo, hi, start)
    kt.note(f"trim: band {band}, vctrl {vc:.4f} V, {f_trim / 1e6:.2f} MHz{'' if exact else ' (secant)'}, "
            f"VBP {vbp:.4f} V after {runs} runs")
    figures = slave_run(band, vc, vbp, vdd, ss.F_DQS)

    # a secant point that misses 800 MHz in the measurement run is trimmed by runs and measured again
    if not exact and abs(figures["master_mhz"] * 1e6 / ss.F_TARGET - 1) >= ss.TRIM_TOL:
        kt.note(f"measurement run at {figures['master_mhz']:.2f} MHz: trim by runs and measure again")
        vc, f_trim, vbp, more, _ = ss.trim(band, lo, hi, start, predict=False)
        runs += more
        figures = slave_run(band, vc, vbp, vdd, ss.F_DQS)
    kt.figure("master_mhz", figures["master_mhz"])
    kt.figure("vctrl_v", vc)
    kt.figure("band", band)
    kt.figure("trim_runs", runs)
    for name in ("delay_pct", "pin_shift_pct", "th_pedestal_mv", "bias2_vbp_mv", "bias2_vbn_mv", "power_slave_mw",
                 "d2s_duty_pct", "d2s_power_mw"):
        kt.figure(name, figures[name])
    kt.figure("time_steps", kt.time_steps())


def slave_run(band, vc, vbp, vdd, f_dqs):
    """The measurement run at the trimmed point, DQS at f_dqs: the figures as a dict."""
    data = ss.run("measure", band, vc, ss.FINAL_NS, dqs_on=1, vh0=vbp, f_dqs=f_dqs, vectors=(
        "v(tapp)", "v(tapn)", "v(vbp)", "v(vhold)", "v(xth.trk)", "v(refp)", "v(refn)", "v(outp)", "v(outn)",
        "v(dqs90)", "v(dqsref)", "v(ck)", "i(vdds)", "i(vddc)", "v(vbn)", "v(xsl.vbn2)", "v(xsl.vbp2)"))
    t = data["time"]
    after = ss.SETTLE_NS * 1e-9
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
    holds = ss.hold_error(t, data["v(vhold)"], data["v(vbp)"], data["v(xth.trk)"], vdd / 2, after)
    if len(holds) < 3:
        raise kt.SimError("too few settled holds in the measurement run")
    # whole DQS periods for the slave's power, whole CK periods for the d2s
    dqs_stop = after + np.floor((t[-1] - after) * f_dqs) / f_dqs
    kt.note(f"DQS {f_dqs / 1e6:.0f} MHz: master {1e-6 / period:.2f} MHz (T/4 {quarter * 1e12:.1f} ps); slave delay "
            f"{np.mean(delays) * 1e12:.2f} ps over {len(delays)} edges (rising {np.mean(rising) * 1e12:.2f}); VHOLD - VBP by hold {', '.join(f'{h * 1e3:.3f}' for h in holds)} mV")
    return {
        "master_mhz": 1e-6 / period,
        "delay_pct": float(np.mean(delays)) / quarter * 100,
        "pin_shift_pct": float(np.mean(shifts)) / quarter * 100,
        # the last settled hold: tracking removes about 30 % of the start-up error each REF cycle
        "th_pedestal_mv": float(holds[-1]) * 1e3,
        # bias2's errors against the master's bias, for the mismatch budget (mean over the settled part)
        "bias2_vbp_mv": float(np.mean((data["v(xsl.vbp2)"] - data["v(vbp)"])[t > after])) * 1e3,
        "bias2_vbn_mv": float(np.mean((data["v(xsl.vbn2)"] - data["v(vbn)"])[t > after])) * 1e3,
        "power_slave_mw": ss.mean_power(t, data["i(vdds)"], vdd, after, dqs_stop) * 1e3,
        "d2s_duty_pct": ss.duty(t, data["v(ck)"], vdd / 2, after),
        "d2s_power_mw": ss.mean_power(t, data["i(vddc)"], vdd, edges[0], edges[-1]) * 1e3,
    }


if __name__ == "__main__":
    kt.main(main)
