"""kintrak pump bench: detector (pfd), charge pump (cp) and filter (lf), with the ring's gain measured
in the same run (benches/ringsim.py).

    python3 benches/pump.py          (signoff's bench `pump`; make bench BLOCK=pump CORNER=ss)

Figures (specification, "The check: rows, benches and figures"):
  window_error_pct      worst |I(Vctrl) / I(mid-window) - 1| x 100 of the up and the down current, Vctrl
                        held by a source and swept over [vctrl_lo, vctrl_hi] (spice/design.spice), code 01
  icp_up_ua, icp_dn_ua  those currents at mid-window; updn_mismatch_pct = |up - dn| / mean x 100
  small_gain_error_pct  |(Q(+5 ps) - Q(-5 ps)) / 10 ps  /  ((Q(+100 ps) - Q(-100 ps)) / 200 ps) - 1| x 100,
                        Q = charge a reference cycle into VCTRL (held at the locked control voltage),
                        detector and pump together, REF and FB at 100 MHz, FB delayed by the phase error;
                        the second reference cycle is integrated (it agrees with the third within 0.05 %
                        of gain at tt)
  reset_delay_ps        the UP/DN overlap pulse at zero phase error (no value when UP or DN does not cross VDD/2)
  pherr_late, pherr_lead, pherr_locked
                        PHERR as the logic reads it (just before REF's rising edge), cycles 4 to 6 after
                        the condition starts: FB 3 ns late, 3 ns early, and within 20 ps (both signs)
  pherr_threshold_ps    the least |FB - REF| that PHERR flags (any read high, cycles 2 and 3), the lesser
                        of FB late and FB early, each a bisection of 50 to 1000 ps in six runs (15 ps);
                        no value when either sign never flags, since the bisection never runs 1000 ps
  spur_dbc              the pump into the real filter at lock (FB at the static phase offset where the
                        cycle's net charge is zero, so the pump's real mismatch and reset pulse stand),
                        the 100 MHz component A of Vctrl, through the ring's measured Kvco as narrowband
                        FM: 20 log10(|Kvco| A / (2 f_ref)); with power_pfd_cp_mw it has no value when that
                        offset does not lie within the gain runs' 100 ps of zero error
  power_pfd_cp_mw       mean supply power of pfd and cp in that locked run
  filter_r_kohm, filter_c1_pf, filter_c2_pf
                        lf alone: R, C1 and C2 fitted to its impedance from VCTRL to VDD, an .ac run from
                        10 kHz to 1 GHz with VCTRL at mid-window (measure.filter_fit)
  preset_error_mv       the band search's presets from a cold filter (caps uncharged, VCTRL at VDD): PRESET
                        high, PSEL low, high and low for 80 REF cycles each, the pump off, filter and bias
                        as in the loop; the worst |VCTRL - VPRE's unloaded level| over the three count
                        windows (REF cycles 16 to 80 of each level); the unloaded levels are operating
                        points of the bias alone
  time_steps            points of every run of the bench, the filter's 51 .ac points included
The lock point is found as ringsim.lock_search finds it (the band search's rule from the bands' quarter
points, then a secant search), on the quarter points of only the bands that the rule needs.
Every figure comes from an ngspice run made here, at this corner; a failed run exits non-zero.
"""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import kt  # noqa: E402
import loopdeck  # noqa: E402
import measure  # noqa: E402
import ringsim  # noqa: E402

F_REF = 100e6
T_REF = 1 / F_REF
F_CK = 800e6
WORKERS = 4                      # ngspice runs at once, one thread each
EDGE = 30e-12                    # REF and FB rise and fall time
T0 = 5e-9                        # first REF rising edge; EN rises at 1 ns and clears the flops first
# This bench's gain runs and the edge pump bench's offset run start REF at 2 ns, so FB's earliest edge
# (100 ps early) still comes 0.9 ns after EN. At tt the five gain runs' cycle charges read the same
# within 2e-8 fC as from 5 ns, with 14 % fewer time steps. The PHERR and threshold runs, whose FB
# leads by up to 3 ns, and the loop bench keep T0.
START = 2e-9
CODE = (0, 1)                    # ICP1, ICP0: 1x, 20 uA (the loop's code)
# Charge runs: phase errors in ps (FB later than REF is positive) for the gain; 3 ns and 20 ps for PHERR.
GAIN_ERRORS = (-100, -5, 0, 5, 100)
PHERR_ERRORS = {"late": 3000, "lead": -3000, "locked+": 20, "locked-": -20}
CHARGE_CYCLES = 2                # gain runs: the second pulse is integrated
PHERR_READS = (4, 5, 6)          # PHERR runs: read before the REF edges of these cycles
CHARGE_TMAX = 5e-12              # a step for each 5 ps of phase error
PHERR_TMAX = 50e-12              # the threshold brackets read the same with 10 ps steps (tt)
# This bench's own PHERR and threshold runs take 200 ps steps. PHERR is a logic level read before an
# edge, and the truncation error control still resolves the edges: at tt the four errors next to the
# bisection's bounds (+332, +347, -317 and -332 ps) read the same flags with 50, 200 and 500 ps steps,
# and the bench read the same brackets and PHERR reads at tt and ff. The loop bench keeps PHERR_TMAX.
READ_TMAX = 200e-12
THRESHOLD_RANGE = (50.0, 1000.0)  # PHERR threshold bisection, ps
THRESHOLD_RUNS = 6                # 15 ps resolution
THRESHOLD_READS = (2, 3)          # PHERR is set from the first cycle of a steady error on
RAMP_START = 1e-6                # window ramps: 1 us at mid-window, then 0.31 V in 1 ms (quasi-static)
RAMP_TIME = 1e-3
# One point each 2 us, 0.6 mV of Vctrl. The tt ramps of 0.5 us points read the same window error
# within 1e-5 % when thinned to 2 or 5 us.
RAMP_STEP = 2e-6
# The locked run: the last SPUR_USED cycles are analysed. Ten cycles, the last six analysed, read the
# ripple 0.1 % and 0.3 % below sixteen with the last eight at tt and ff (0.01 and 0.03 dB). Its steps
# stay at 20 ps, since 50 ps read the ripple 8 % low at ff.
SPUR_CYCLES = 10
SPUR_USED = 6
SPUR_TMAX = 20e-12
FILTER_SWEEP = "dec 10 10k 1g"   # the filter's zero is near 0.5 MHz and its pole near 8 MHz
PRESET_LEVELS = (0, 1, 0)        # PSEL of each step of the search's preset run
PRESET_CYCLES = 80               # REF cycles a level: 16 to settle, then a 64-cycle count
PRESET_WAIT = 16
# Nothing switches inside a level. At tt the preset run read a worst error of 0.4559 mV with 4 ns
# steps against 0.4522 mV with 1 ns, in a quarter of the time steps.
PRESET_TMAX = 4e-9
PSEL_EDGE = 100e-12


def cp_line(name, up, upb, dn, dnb, preset, vpre, icp1, icp0, vctrl, vdd="vdd"):
    return f"X{name} {up} {upb} {dn} {dnb} {preset} {vpre} {icp1} {icp0} {vctrl} {vdd} 0 cp"


def level(value):
    return f"{{{value}*vdd}}"


# ---------------------------------------------------------------- pump current over the window
def window_currents(lo, hi):
    """Up and down currents against Vctrl from lo - 0.06 V to hi + 0.06 V (the clamps show outside
    the window), code 01; then every code at mid-window (DC operating point). Returns (v, i_up, i_dn, codes),
    currents in A, positive."""
    v, i_up, i_dn, _ = window_ramps(lo, hi)
    return v, i_up, i_dn, code_currents(0.5 * (lo + hi))


def window_ramps(lo, hi):
    """The window ramps of code 01. Returns (v, i_up, i_dn, (up, down) at mid-window), currents in A,
    positive; the mid-window pair is the ramps' first point, their operating point with Vctrl at
    mid-window."""
    mid = 0.5 * (lo + hi)
    common = ["VDD vdd 0 {vdd}", f"VC vc 0 {mid:.6f}", f"VPRE vpre 0 {mid:.6f}", "VHI hi 0 {vdd}", "VLO lo 0 0"]

    def pump(name, source, up, code):
        # up held: UP=1 DN=0; down held: UP=0 DN=1; each on its own zero-volt meter VM<name> from the
        # source node
        i1, i0 = code >> 1, code & 1
        return [f"VM{name} {source} vc{name} 0",
                cp_line(name, "hi" if up else "lo", "lo" if up else "hi", "lo" if up else "hi",
                        "hi" if up else "lo", "lo", "vpre", "hi" if i1 else "lo", "hi" if i0 else "lo", f"vc{name}")]

    # Quasi-static ramps (a DC sweep needs gmin stepping at every point under signoff's ngspice
    # settings): from mid-window up to hi + 60 mV and down to lo - 60 mV at 0.31 mV/us, after 1 us at
    # mid-window; each ramp starts inside the window, so no clamp is recovering where it is read.
    # At this rate the clamps' lag is gone (ss: 6.05 % and 4.72 %, against 6.05 % and 4.73 % from a DC
    # sweep; a 10 us ramp read 5.36 %); capacitive current on VCTRL's gates is pA.
    loop_code = CODE[0] * 2 + CODE[1]
    lines = common[:]
    for half, end in (("a", hi + 0.06), ("b", lo - 0.06)):
        lines.append(f"VC{half} vc{half} 0 pwl(0 {mid:.6f} {RAMP_START:.3e} {mid:.6f} {RAMP_START + RAMP_TIME:.3e} {end:.6f})")
        lines += pump(f"u{half}", f"vc{half}", True, loop_code) + pump(f"d{half}", f"vc{half}", False, loop_code)
    vectors = ["v(vca)", "v(vcb)", "i(vmua)", "i(vmda)", "i(vmub)", "i(vmdb)"]
    control = f"tran {RAMP_STEP:.3e} {RAMP_START + RAMP_TIME:.3e} 0 {RAMP_STEP:.3e}"
    _, data = kt.run("pump_window", "\n".join(lines), control=control, raw_vectors=["time", *vectors])
    keep = data["time"] >= RAMP_START
    # the meter's current flows from the swept node into the pump: up (a sink) positive, down negative
    v = np.concatenate([data["v(vcb)"][keep][::-1], data["v(vca)"][keep]])
    i_up = np.concatenate([data["i(vmub)"][keep][::-1], data["i(vmua)"][keep]])
    i_dn = -np.concatenate([data["i(vmdb)"][keep][::-1], data["i(vmda)"][keep]])
    order = np.argsort(v, kind="stable")
    v, i_up, i_dn = v[order], i_up[order], i_dn[order]
    return v, i_up, i_dn, (float(data["i(vmua)"][0]), float(-data["i(vmda)"][0]))


def code_currents(vctrl):
    """{code: (up, down)} in A, positive, of every pump code held on at one control voltage (DC
    operating point)."""
    common = ["VDD vdd 0 {vdd}", f"VC vc 0 {vctrl:.6f}", f"VPRE vpre 0 {vctrl:.6f}", "VHI hi 0 {vdd}", "VLO lo 0 0"]
    lines = common[:]
    for code in range(4):
        i1, i0 = code >> 1, code & 1
        for name, up in ((f"u{code}", True), (f"d{code}", False)):
            lines += [f"VM{name} vc vc{name} 0",
                      cp_line(name, "hi" if up else "lo", "lo" if up else "hi", "lo" if up else "hi",
                              "hi" if up else "lo", "lo", "vpre", "hi" if i1 else "lo", "hi" if i0 else "lo",
                              f"vc{name}")]
    text, _ = kt.run(f"pump_codes_{vctrl * 1e3:.0f}mv", "\n".join(lines),
                     control="op\n" + "\n".join(f"print i(vmu{c}) i(vmd{c})" for c in range(4)))
    return {code: (_printed(text, f"i(vmu{code})"), -_printed(text, f"i(vmd{code})")) for code in range(4)}


def _printed(text, name):
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().lower() == name:
            return float(parts[1].split()[0])
    raise kt.SimError(f"ngspice printed no {name}")


def window_error(v, i, lo, hi):
    """Worst |I / I(mid) - 1| x 100 over the points inside [lo, hi] and at the two edges themselves."""
    mid = 0.5 * (lo + hi)
    inside = (v >= lo) & (v <= hi)
    i_in = np.concatenate([i[inside], np.interp([lo, hi], v, i)])
    i_mid = np.interp(mid, v, i)
    return float(np.max(np.abs(i_in / i_mid - 1)) * 100)


# ---------------------------------------------------------------- detector and pump, cycle charge
def fb_source(delay, start=T0):
    half = T_REF / 2
    return f"VFB fb 0 pulse(0 {{vdd}} {start + delay:.6e} {EDGE} {EDGE} {half - EDGE:.6e} {T_REF:.6e})"


def pfd_cp_body(vctrl_line, delay, extra="", start=T0):
    half = T_REF / 2
    return "\n".join([
        "VDD vdd 0 {vdd}",
        "VDDD vddd 0 {vdd}",
        f"VREF ref 0 pulse(0 {{vdd}} {start:.6e} {EDGE} {EDGE} {half - EDGE:.6e} {T_REF:.6e})",
        fb_source(delay, start),
        "VEN en 0 pulse(0 {vdd} 1n 20p 20p 1 2)",
        "VLO lo 0 0",
        f"VI1 icp1 0 {level(CODE[0])}",
        f"VI0 icp0 0 {level(CODE[1])}",
        "XPFD ref fb en up upb dn dnb pherr vddd 0 pfd",
        cp_line("CP", "up", "upb", "dn", "dnb", "lo", "vpre", "icp1", "icp0", "vctrl"),
        vctrl_line,
        ".option method=trap reltol=1e-4 abstol=1e-12 vntol=1e-6",
        extra,
    ])


def charge_runs(vlock, errors, tmax, tstop, name="pump_charge", start=T0, nodeset=""):
    """One ngspice run: a transient to tstop for each phase error in ps (the FB source's delay
    altered between runs), REF's first rising edge at start; nodeset, a .nodeset line for its
    operating points (detector_nodeset). Returns {error_ps: raw dict}."""
    folder = kt.workdir()
    vectors = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(upb)", "v(dnb)", "v(pherr)", "i(vc)"]
    control = ["set filetype=binary", f"save {' '.join(vectors)}"]
    raws = {}
    half = T_REF / 2
    for err in errors:
        raw = folder / f"{name}_{'m' if err < 0 else 'p'}{abs(err):g}.raw"
        raw.unlink(missing_ok=True)
        raws[err] = raw
        control += [
            f"alter @vfb[pulse] = [ 0 {kt.vdd():.4f} {start + err * 1e-12:.6e} {EDGE} {EDGE} {half - EDGE:.6e} {T_REF:.6e} ]",
            f"tran {tmax:.3e} {tstop:.6e} 0 {tmax:.3e}",
            f"write {raw} {' '.join(vectors)}",
            "destroy all",
        ]
    body = pfd_cp_body(f"VC vctrl 0 {vlock:.6f}\nVPRE vpre 0 {vlock:.6f}", 0.0, nodeset, start)
    kt.run(name, body, control="\n".join(control))
    out = {}
    for err, raw in raws.items():
        if not raw.exists():
            raise kt.SimError(f"ngspice wrote no {raw}")
        out[err] = kt.read_raw(raw)
        raw.unlink()
    return out


def detector_nodeset(vlock):
    """A .nodeset line of every node of detector and pump at the operating point that all the detector
    runs at vlock start from (REF, FB and EN low). Without it each of their 21 transients finds that
    point by gmin stepping: the gain deck's operating point took 3.4 s of CPU without it and 1.6 s
    with it at tt, and the gain runs read the same cycle charges within 1e-10 fC."""
    body = pfd_cp_body(f"VC vctrl 0 {vlock:.6f}\nVPRE vpre 0 {vlock:.6f}", 0.0)
    text, _ = kt.run("pump_nodeset", body, control="op\nprint all")
    nodes = []
    for line in text.splitlines():
        parts = line.split(" = ")
        if len(parts) != 2 or "#" in parts[0] or not re.fullmatch(r"[\w.]+", parts[0].strip()):
            continue
        try:
            value = float(parts[1])
        except ValueError:
            continue
        nodes.append(f"v({parts[0].strip()})={value:.7g}")
    if not any(node.startswith("v(vctrl)=") for node in nodes):
        raise kt.SimError("the detector's operating point printed no v(vctrl)")
    return ".nodeset " + " ".join(nodes)


def pherr_flagged(vlock, errors_ps, tmax=PHERR_TMAX, nodeset=""):
    """For each phase error in ps (negative: FB early), True when PHERR reads high at any of its reads.
    The errors are transients of one ngspice run."""
    runs = charge_runs(vlock, errors_ps, tmax, read_stop(THRESHOLD_READS), name="pump_threshold", nodeset=nodeset)
    return [any(pherr_reads(runs[err], THRESHOLD_READS)) for err in errors_ps]


def pherr_threshold(vlock, tmax=PHERR_TMAX, nodeset=""):
    """The least |FB - REF| that PHERR flags, for each sign: a bisection of THRESHOLD_RANGE in
    THRESHOLD_RUNS steps, FB late and FB early side by side in each step's run.
    Returns {sign: (greatest clear, least flagged)} in ps, None for a bound that no run read: the
    bisection never runs the range's ends, so a sign that never flags has no least flagged."""
    low, high = THRESHOLD_RANGE
    signs = (1, -1)
    tried = {sign: [] for sign in signs}

    def flagged(errors):
        flags = pherr_flagged(vlock, [s * e for s, e in zip(signs, errors)], tmax, nodeset)
        for sign, error, flag in zip(signs, errors, flags):
            tried[sign].append((error, bool(flag)))
        return flags

    found = measure.bisect_flags(flagged, low, high, THRESHOLD_RUNS, len(signs))
    return {sign: (bound[0] if (bound[0], False) in tried[sign] else None,
                   bound[1] if (bound[1], True) in tried[sign] else None)
            for sign, bound in zip(signs, found)}


def threshold_figure(threshold):
    """Print each sign's bracket and pherr_threshold_ps, the lesser least flagged error. A sign that
    never flagged gives the figure no value."""
    low, high = THRESHOLD_RANGE
    for sign, word in ((1, "late"), (-1, "early")):
        clear, flagged = threshold[sign]
        if flagged is None:
            kt.note(f"PHERR threshold, FB {word}: not found up to {clear:.1f} ps, the greatest error run "
                    f"(the range's top, {high:.0f} ps, is never run)")
        elif clear is None:
            kt.note(f"PHERR threshold, FB {word}: flagged at {flagged:.1f} ps and at every error run, none clear "
                    f"above the range's bottom ({low:.0f} ps, never run)")
        else:
            kt.note(f"PHERR threshold, FB {word}: clear at {clear:.1f} ps, flagged at {flagged:.1f} ps")
    flagged = [bound[1] for bound in threshold.values()]
    kt.figure("pherr_threshold_ps", math.nan if None in flagged else min(flagged))


def cycle_charge(data, cycles=1, start=T0):
    """Mean charge a reference cycle into VCTRL over the last `cycles` cycles (C; positive raises
    VCTRL). The source VC's current i(vc) flows from VCTRL into the source, so the charge pushed
    into the node by the pump is the integral of i(vc)."""
    t = data["time"]
    i = data["i(vc)"]
    t1 = start + CHARGE_CYCLES * T_REF - 0.5 * T_REF  # windows centred between edges
    t0 = t1 - cycles * T_REF
    sel = (t >= t0) & (t <= t1)
    q = np.trapezoid(i[sel], t[sel])
    return float(q / cycles)


def overlap_ps(data, start=T0):
    """UP/DN overlap (both high, at VDD/2) in the last cycle of the zero-error run."""
    t = data["time"]
    half = kt.vdd() / 2
    t_from = start + (CHARGE_CYCLES - 1) * T_REF - 1e-9
    up_r = [x for x in measure.crossings(t, data["v(up)"], half, True) if x > t_from]
    up_f = [x for x in measure.crossings(t, data["v(up)"], half, False) if x > t_from]
    dn_r = [x for x in measure.crossings(t, data["v(dn)"], half, True) if x > t_from]
    dn_f = [x for x in measure.crossings(t, data["v(dn)"], half, False) if x > t_from]
    if not (up_r and up_f and dn_r and dn_f):
        return math.nan
    return (min(up_f[0], dn_f[0]) - max(up_r[0], dn_r[0])) * 1e12


def read_stop(cycles):
    """End of a PHERR run: half a cycle past its last read. A run that ends on a source's edge can
    stop ngspice with a time step too small."""
    return T0 + (max(cycles) + 0.5) * T_REF


def charge_stop(start=T0):
    """End of a gain run: half a nanosecond past its integrated cycle."""
    return start + (CHARGE_CYCLES - 0.5) * T_REF + 0.5e-9


def pherr_reads(data, cycles):
    """PHERR just before REF's rising edges of the given cycles after the condition starts."""
    t = data["time"]
    reads = []
    for k in cycles:
        tk = T0 + k * T_REF - 0.1e-9
        if tk > t[-1]:
            raise kt.SimError("charge run too short for the PHERR reads")
        reads.append(float(np.interp(tk, t, data["v(pherr)"])) > kt.vdd() / 2)
    return reads


# ---------------------------------------------------------------- the locked pump into the filter
def filter_inner_nodes():
    """Nodes inside lf (between R and C1), named from the netlist being simulated, for .ic."""
    text = open(kt.env("SIGNOFF_NETLIST")).read().lower()
    start = text.find(".subckt lf ")
    end = text.find(".ends", start)
    if start < 0 or end < 0:
        raise kt.SimError("no .subckt lf in the netlist")
    header, *body = text[start:end].splitlines()
    ports = set(header.split()[2:])
    nets = set()
    for line in body:
        words = line.split()
        if words and words[0][0] in "xrc":
            nets.update(words[1:3])
    return sorted(nets - ports - {"0", "vss"})


def spur_run(vlock, offset):
    """pfd + cp + lf at lock: FB at the static offset (s), VCTRL and the filter's inner node start at
    vlock. The filter's VDD is its own source (VDDF), so VDD carries the pump's supply current alone
    and VDDD the detector's."""
    tstop = T0 + (SPUR_CYCLES - 0.5) * T_REF + 0.5e-9
    inner = filter_inner_nodes()
    ics = " ".join([f"v(vctrl)={vlock:.6f}"] + [f"v(xlf.{n})={vlock:.6f}" for n in inner])
    body = pfd_cp_body("\n".join([f"VDDF vddf 0 {{vdd}}", "XLF vctrl vddf lf", f"VPRE vpre 0 {vlock:.6f}",
                                  f".ic {ics}"]), offset)
    control = f"tran {SPUR_TMAX:.3e} {tstop:.6e} 0 {SPUR_TMAX:.3e}"
    _, data = kt.run("pump_spur", body, control=control, raw_vectors=["v(vctrl)", "i(vdd)", "i(vddd)", "v(up)", "v(dn)"])
    return data


def locked_ripple(vlock, offset):
    """The spur run at the static offset: prints the power of pfd and cp and returns the 100 MHz
    amplitude of VCTRL over the last SPUR_USED cycles, V."""
    data = spur_run(vlock, offset)
    t = data["time"]
    t1 = T0 + SPUR_CYCLES * T_REF - 0.5 * T_REF
    t0 = t1 - SPUR_USED * T_REF
    sel = (t >= t0) & (t <= t1)
    p_cp = -np.trapezoid(data["i(vdd)"][sel], t[sel]) / (t1 - t0) * kt.vdd()
    p_pfd = -np.trapezoid(data["i(vddd)"][sel], t[sel]) / (t1 - t0) * kt.vdd()
    kt.figure("power_pfd_cp_mw", (p_cp + p_pfd) * 1e3)
    kt.note(f"power: pfd {p_pfd * 1e3:.4f} mW, cp {p_cp * 1e3:.4f} mW")
    amp = ripple_component(t, data["v(vctrl)"], F_REF, t0, t1)
    drift = np.polyfit(t[sel], data["v(vctrl)"][sel], 1)[0]
    kt.note(f"Vctrl at lock: 100 MHz ripple {amp * 1e6:.3f} uV, residual drift {drift * 1e-6 * 1e3:+.4f} mV/us")
    return amp


def ripple_component(t, v, f, t0, t1, n=8192):
    """Amplitude of the f component of v over [t0, t1] (an integer number of periods), after the
    straight-line trend is removed (the residual drift of an open-loop run)."""
    tu = np.linspace(t0, t1, n, endpoint=False)
    vu = np.interp(tu, t, v)
    a, b = np.polyfit(tu - t0, vu, 1)
    vu = vu - (a * (tu - t0) + b)
    return float(2 * abs(np.mean(vu * np.exp(-2j * np.pi * f * tu))))


# ---------------------------------------------------------------- the filter alone
def filter_impedance(vbias):
    """Impedance of lf from VCTRL to its VDD, one .ac run with VCTRL biased at vbias. Returns
    (frequencies, complex impedances)."""
    body = "\n".join(["VDD vdd 0 {vdd}", f"VF vf 0 dc {vbias:.6f} ac 1", "XLF vf vdd lf"])
    _, data = kt.run("pump_filter", body, control=f"ac {FILTER_SWEEP}", raw_vectors=["frequency", "v(vf)", "i(vf)"])
    # ngspice's i(vf) flows into the source's + node, so the filter draws -i(vf)
    return data["frequency"].real, data["v(vf)"] / -data["i(vf)"]


# ---------------------------------------------------------------- band-search presets
def preset_references(lo, hi):
    """VPRE at PSEL low and high with nothing but the bias on it (operating points), V."""
    body = "\n".join(["VDD vdd 0 {vdd}", f"VC vctrl 0 {0.5 * (lo + hi):.6f}", "VPSEL psel 0 0",
                      "Xbias vctrl psel vbn vbp vpre vdd 0 bias"])
    text, _ = kt.run("pump_vpre", body, control=f"op\nprint v(vpre)\nalter vpsel dc = {kt.vdd():.4f}\nop\nprint v(vpre)")
    levels = re.findall(r"(?m)^v\(vpre\) = ([-+\d.eE]+)\s*$", text)
    if len(levels) != 2:
        raise kt.SimError(f"the VPRE operating points printed {len(levels)} levels, not 2")
    return float(levels[0]), float(levels[1])


def preset_windows():
    """The count window of each level: REF cycles PRESET_WAIT to PRESET_CYCLES of it, s."""
    return [((k * PRESET_CYCLES + PRESET_WAIT) * T_REF, (k + 1) * PRESET_CYCLES * T_REF) for k in range(len(PRESET_LEVELS))]


def preset_run(band):
    """The search's presets from a cold filter: PRESET high, PSEL stepping through PRESET_LEVELS, the
    detector disabled. Bias, filter and the ring's load on the bias as in the loop."""
    vdd = kt.vdd()
    points = [(0.0, PRESET_LEVELS[0])]
    for k in range(1, len(PRESET_LEVELS)):
        edge = k * PRESET_CYCLES * T_REF
        points += [(edge, PRESET_LEVELS[k - 1]), (edge + PSEL_EDGE, PRESET_LEVELS[k])]
    pwl = " ".join(f"{t:.6e} {level * vdd:.4f}" for t, level in points)
    tstop = len(PRESET_LEVELS) * PRESET_CYCLES * T_REF
    # A cold filter: its capacitors go to VDD, so uncharged they hold VCTRL and C1's node at VDD.
    cold = " ".join(f"v({node})={vdd:.4f}" for node in ["vctrl"] + [f"xlf.{n}" for n in filter_inner_nodes()])
    body = "\n".join([
        "VDD vdd 0 {vdd}",
        "VLO lo 0 0",
        "VPRESET preset 0 {vdd}",
        f"VPSEL psel 0 pwl({pwl})",
        f"VI1 icp1 0 {level(CODE[0])}",
        f"VI0 icp0 0 {level(CODE[1])}",
        f"VB0 b0 0 {level(band & 1)}",
        f"VB1 b1 0 {level((band >> 1) & 1)}",
        "Xpfd lo lo lo up upb dn dnb pherr vdd 0 pfd",
        cp_line("CP", "up", "upb", "dn", "dnb", "preset", "vpre", "icp1", "icp0", "vctrl"),
        "XLF vctrl vdd lf",
        "Xbias vctrl psel vbn vbp vpre vdd 0 bias",
        *loopdeck.bias_load(),
        "Cw_vctrl vctrl 0 50f", "Cw_vbn vbn 0 20f", "Cw_vbp vbp 0 20f", "Cw_vpre vpre 0 10f",
        f".ic {cold}",
        ".option method=trap",
    ])
    control = f"tran {PRESET_TMAX:.3e} {tstop:.6e} 0 {PRESET_TMAX:.3e}"
    _, data = kt.run("pump_preset", body, control=control,
                     raw_vectors=["v(vctrl)", "v(vpre)"])
    return data


def preset_error(lo, hi, band):
    """Worst |VCTRL - VPRE unloaded| over the count windows of the preset run, mV."""
    references = preset_references(lo, hi)
    kt.note(f"VPRE unloaded: {references[0]:.4f} V (PSEL low), {references[1]:.4f} V (PSEL high), the bias's "
            "schematic alone")
    data = preset_run(band)
    windows = preset_windows()
    levels = [references[psel] for psel in PRESET_LEVELS]
    errors = measure.level_errors(data["time"], data["v(vctrl)"], windows, levels)
    in_run = measure.level_errors(data["time"], data["v(vpre)"], windows, levels)
    for (start, _), psel, reference, (mean, worst), (vpre_mean, _) in zip(windows, PRESET_LEVELS, levels, errors, in_run):
        kt.note(f"preset PSEL {'high' if psel else 'low'} from {start * 1e6:.2f} us: VCTRL mean "
                f"{(reference + mean):.4f} V ({mean * 1e3:+.2f} mV, worst {worst * 1e3:+.2f} mV), VPRE in the run "
                f"{vpre_mean * 1e3:+.2f} mV from unloaded")
    return max(abs(worst) for _, worst in errors) * 1e3


# ---------------------------------------------------------------- the ring's lock point
# ringsim.lock_search's rule on the quarter points of only the bands that it needs. A band's line
# through its quarter points reaches 800 MHz at a control voltage that rises with the band, so the
# bands run from band 2 outward until two of them straddle mid-window, and the nearest is among them.
# The first run's guess is band 2's fast quarter point as the four-band sweep guessed it at each corner
# (1.45 times band 1's, clean-clone CI of commit f6033fd); at another corner it is ringsim's own.
FIRST_BAND = 2
FIRST_GUESS_MHZ = {"ss": 568.1, "tt": 724.1, "ff": 939.4}
BAND_RATIO = 1.45                 # adjacent bands' frequency ratio, as ringsim.sweep takes it
LOCK_TOL = 0.5e-3                 # ringsim.lock_search's defaults
LOCK_RUNS = 4
KVCO_DV = 0.01


def quarter_points(band, quarter, curves, settle):
    """The band's frequencies in Hz at the two quarter points, each run guessed from the bands run
    before it (ringsim.sweep's rules)."""
    below, above = curves.get(band - 1), curves.get(band + 1)
    if below and math.isfinite(below[0]):
        guess = BAND_RATIO * below[0]
    elif above and math.isfinite(above[0]):
        guess = above[0] / BAND_RATIO
    else:
        guess = FIRST_GUESS_MHZ.get(kt.corner(), 600 * BAND_RATIO ** (band - 1)) * 1e6
    fast = ringsim.point(band, quarter[0], f_guess=guess, name="tuning", settle=settle)[0]
    if not math.isfinite(fast):
        slow_guess = guess
    elif below and all(math.isfinite(f) for f in below):
        slow_guess = fast * below[1] / below[0]
    else:
        slow_guess = fast * max(0.3, 1 - 1.2 * abs(quarter[1] - quarter[0]))
    slow = ringsim.point(band, quarter[1], f_guess=max(slow_guess, 80e6), name="tuning", settle=settle)[0]
    return fast, slow


def lock_point(f_hz=F_CK, settle=ringsim.SHORT_SETTLE):
    """(band, vctrl, kvco_hz_per_v) as ringsim.lock_search finds them: the band by the search's rule,
    a secant search to within LOCK_TOL and the slope from runs at vctrl +- KVCO_DV."""
    lo, hi = ringsim.window()
    width = hi - lo
    mid = 0.5 * (lo + hi)
    quarter = (lo + 0.25 * width, hi - 0.25 * width)
    curves = {}

    def estimate_of(band):
        curves[band] = quarter_points(band, quarter, curves, settle)
        return measure.line_crossing(quarter[0], curves[band][0], quarter[1], curves[band][1], f_hz)

    estimate = measure.straddle(estimate_of, ringsim.BANDS, FIRST_BAND, mid)
    kt.note("quarter points " + ", ".join(f"band {band} {f0 / 1e6:.1f} and {f1 / 1e6:.1f} MHz"
                                          for band, (f0, f1) in sorted(curves.items())))
    inside = sorted((b for b, v in estimate.items() if math.isfinite(v) and lo - 0.1 * width <= v <= hi + 0.1 * width),
                    key=lambda b: abs(estimate[b] - mid))
    if not inside:
        raise kt.SimError(f"no band reaches {f_hz / 1e6:.0f} MHz near the control window: {estimate}")
    candidates = [b for b in inside if abs(estimate[b] - mid) - abs(estimate[inside[0]] - mid) < 0.1 * width]
    found = {}
    for band in candidates[:2]:
        def at(v, band=band):
            return ringsim.point(band, v, f_guess=f_hz, settle=settle)[0]
        try:
            v, f, calls = measure.secant(at, (quarter[0], curves[band][0]), (quarter[1], curves[band][1]),
                                         f_hz, LOCK_TOL, LOCK_RUNS)
        except measure.MeasureError as error:
            raise kt.SimError(f"band {band}: {error}") from error
        if abs(f / f_hz - 1) > 0.002:
            raise kt.SimError(f"band {band}: the secant search ended at {f / 1e6:.2f} MHz after {calls} runs")
        if lo <= v <= hi:
            found[band] = v
    if not found:
        raise kt.SimError(f"no band reaches {f_hz / 1e6:.0f} MHz inside the control window: {estimate}")
    band = min(found, key=lambda b: abs(found[b] - mid))
    vlock = found[band]
    pair = [ringsim.point(band, vlock + sign * KVCO_DV, f_guess=f_hz, settle=settle)[0] for sign in (-1, 1)]
    return band, float(vlock), float((pair[1] - pair[0]) / (2 * KVCO_DV))


# ---------------------------------------------------------------- main
def main():
    failed = []
    lo, hi = ringsim.window()
    kt.note(f"control window {lo:.4f} .. {hi:.4f} V (spice/design.spice at vdd = {kt.vdd():.3f} V)")

    with ThreadPoolExecutor(WORKERS) as pool:
        filter_run = pool.submit(filter_impedance, 0.5 * (lo + hi))
        window_run = pool.submit(window_currents, lo, hi)
        lock_run = pool.submit(lock_point)

        freqs, impedance = filter_run.result()
        try:
            r, c1, c2 = measure.filter_fit(freqs, impedance)
        except measure.MeasureError as error:
            raise kt.SimError(f"filter: {error}") from error
        kt.figure("filter_r_kohm", r * 1e-3)
        kt.figure("filter_c1_pf", c1 * 1e12)
        kt.figure("filter_c2_pf", c2 * 1e12)
        kt.note(f"filter: zero {1 / (2 * math.pi * r * c1) / 1e6:.3f} MHz, pole {(c1 + c2) / (2 * math.pi * r * c1 * c2) / 1e6:.3f} MHz "
                f"({len(freqs)} points of .ac {FILTER_SWEEP}, VCTRL at mid-window)")

        v, i_up, i_dn, codes = window_run.result()
        err_up = window_error(v, i_up, lo, hi)
        err_dn = window_error(v, i_dn, lo, hi)
        up_mid, dn_mid = codes[CODE[0] * 2 + CODE[1]]
        kt.figure("window_error_pct", max(err_up, err_dn))
        kt.note(f"window error: up {err_up:.2f} %, down {err_dn:.2f} %")
        kt.figure("icp_up_ua", up_mid * 1e6)
        kt.figure("icp_dn_ua", dn_mid * 1e6)
        kt.figure("updn_mismatch_pct", abs(up_mid - dn_mid) / (0.5 * (up_mid + dn_mid)) * 100)
        for code, (u, d) in codes.items():
            kt.note(f"code {code:02b}: up {u * 1e6:.2f} uA, down {d * 1e6:.2f} uA")
        for label, vv in (("lo - 40 mV", lo - 0.04), ("hi + 40 mV", hi + 0.04)):
            kt.note(f"clamp at {label}: up-held {np.interp(vv, v, i_up) * 1e6:.1f} uA, "
                    f"down-held {np.interp(vv, v, i_dn) * 1e6:.1f} uA (pump alone {up_mid * 1e6:.1f} / {dn_mid * 1e6:.1f})")

        try:
            band, vlock, kvco = lock_run.result()
            kt.note(f"ring at {F_CK / 1e6:.0f} MHz: band {band}, Vctrl {vlock:.4f} V, Kvco {kvco / 1e9:.3f} GHz/V")
        except kt.SimError as error:
            failed.append(f"ring lock point: {error}")
            band, vlock, kvco = None, 0.5 * (lo + hi), math.nan
            kt.note(f"no ring lock point ({error}); detector runs at mid-window, no spur")

        # Every detector run needs the lock point and nothing else, so they go side by side, each gain
        # error in its own ngspice run.
        nodeset = detector_nodeset(vlock)
        gain_runs = [pool.submit(charge_runs, vlock, [err], CHARGE_TMAX, charge_stop(START),
                                 name=f"pump_charge_{'m' if err < 0 else 'p'}{abs(err)}", start=START, nodeset=nodeset)
                     for err in GAIN_ERRORS]
        pherr_run = pool.submit(charge_runs, vlock, PHERR_ERRORS.values(), READ_TMAX, read_stop(PHERR_READS),
                                name="pump_pherr", nodeset=nodeset)
        threshold_run = pool.submit(pherr_threshold, vlock, READ_TMAX, nodeset)
        if band is None:
            kt.note("preset run in band 0, for want of a lock band")
        preset_run = pool.submit(preset_error, lo, hi, band or 0)
        runs = {}
        for run in gain_runs:
            runs.update(run.result())

        q = {err: cycle_charge(runs[err], start=START) for err in GAIN_ERRORS}
        g5 = (q[5] - q[-5]) / 10e-12
        g100 = (q[100] - q[-100]) / 200e-12
        for err in GAIN_ERRORS:
            kt.note(f"phase error {err:+d} ps: {q[err] * 1e15:+.4f} fC a cycle into VCTRL")
        # A gain under 1 % of the pump's current is numerical noise (a dead zone wider than 100 ps), and
        # a ratio of two such gains means nothing.
        if abs(g100) > 0.01 * 0.5 * (up_mid + dn_mid):
            kt.figure("small_gain_error_pct", abs(g5 / g100 - 1) * 100)
        else:
            kt.note("no gain at +-100 ps either, so the small-error gain has nothing to be compared with")
            kt.figure("small_gain_error_pct", math.nan)
        kt.note(f"gain {g5 * 1e-12 * 1e15:.4f} fC/ps at +-5 ps, {g100 * 1e-12 * 1e15:.4f} fC/ps at +-100 ps "
                f"(Icp {abs(g100) * 1e6:.2f} uA)")
        overlap = overlap_ps(runs[0], START)
        if not math.isfinite(overlap):
            kt.note("no UP/DN overlap at zero phase error: UP or DN did not cross VDD/2 in the last cycle")
        kt.figure("reset_delay_ps", overlap)

        # Static phase offset at which the cycle's net charge is zero (straight line through -5, 0, +5 ps).
        # A detector with no gain near zero error puts it outside the gain runs or nowhere, and then there
        # is no locked point to run the spur at.
        offset = -q[0] / g5 if g5 else math.inf
        amp = math.nan
        if abs(offset) <= max(GAIN_ERRORS) * 1e-12:
            kt.note(f"static phase offset at lock {offset * 1e12:+.2f} ps")
            amp = locked_ripple(vlock, offset)
        else:
            kt.note(f"no zero-charge point within {max(GAIN_ERRORS)} ps of zero error (the line through -5, 0 and +5 ps "
                    f"gives {offset * 1e12:+.4g} ps), so no locked run: spur and power have no value")
            kt.figure("power_pfd_cp_mw", math.nan)

        runs.update(pherr_run.result())
        reads = {name: pherr_reads(runs[err], PHERR_READS) for name, err in PHERR_ERRORS.items()}
        kt.figure("pherr_late", 1 if all(reads["late"]) else 0)
        kt.figure("pherr_lead", 1 if all(reads["lead"]) else 0)
        kt.figure("pherr_locked", 1 if any(reads["locked+"] + reads["locked-"]) else 0)
        threshold_figure(threshold_run.result())
        preset = preset_run.result()

    if math.isfinite(kvco):
        kt.figure("spur_dbc", 20 * math.log10(abs(kvco) * amp / (2 * F_REF)) if math.isfinite(amp) else math.nan)
        kt.figure("kvco_ghz_per_v", kvco / 1e9)
        kt.figure("vctrl_lock_v", vlock)
    kt.figure("preset_error_mv", preset)
    kt.figure("time_steps", kt.time_steps())
    if failed:
        raise kt.SimError("; ".join(failed))


if __name__ == "__main__":
    kt.main(main)
