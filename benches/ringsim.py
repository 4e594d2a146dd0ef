"""Measuring functions of kintrak's master ring (the ring and bias of spice/vcocore.spice).

Imported by the ring bench (benches/ring.py), the pump bench (the ring's gain at the locked point)
and the loop bench (the 800 MHz control voltage and band). Every call runs ngspice through kt in the
caller's own run folder ($SIGNOFF_DIR), with this corner's header and netlist: nothing is cached and
no result is shared between benches.

The test circuit: vcocore with VCTRL from a source (PSEL low), the ring's taps loaded by two real d2s
cells (CK's and the divider feed's), as at the top level. vcocore (without its slave where VHOLD
comes from a source, since the slave then shares no net with the master; see MASTER) and the two
d2s cells each draw from VDD through their own 0 V source (VAV, VAD), so their currents are
measured apart. A current kick starts the ring from its bias point.

Temperatures other than the corner's are set by a .temp line placed after the header: ngspice takes
the last .temp line (an .option temp after the header does not override it; checked with ngspice-45).

Public functions:
  window()                        control window [vctrl_lo, vctrl_hi] in V at this corner's supply
  tuning(bands, vctrls, temp)     frequencies in Hz, array [band][vctrl] (NaN: no oscillation)
  lock_search(f_hz, temp)         (band, vctrl, kvco_hz_per_v) by the band search's rule, from the
                                  window's quarter points and a secant search
  crossing(band, f_hz, lo, hi)    control voltage for f_hz in one band (secant search)
  sweep / point                   the same transients with any saved vectors
  transient(name, body, ...)      one transient, run again with a shorter step after "Timestep too small"

Each point is one ngspice run (about 2-5 s): the time step follows the expected frequency, so a
slow point does not pay a fast point's step; the periods are measured after T_SETTLE, when the ring
has started and the bias loop has recovered from its start (the ring, band-edge and pump benches
pass SHORT_SETTLE, which waits in periods of the ring). Every search passes the frequency it seeks
as its points' guess, so a point is run once unless its guess misses.
"""

import functools
import itertools
import math
import os
import re
import sys

import numpy as np
from pathlib import Path

import kt
import measure

BANDS = (0, 1, 2, 3)
MIN_STEPS = 50            # every measured cycle has at least this many time steps (checked)
STEPS = 60                # time steps a cycle of the bracket's top frequency
T_SETTLE = 22e-9          # the bias loop settles within about 15 ns of the ring's start (tt, band 3)
# The ring, band-edge and pump benches measure from 16 ns, or from SETTLE_PERIODS periods of the
# bracket's lowest frequency up to T_SETTLE. A slow ring's bias settles over its own periods: from
# 16 ns, 180 MHz at ss, 280 MHz at ff and 396 MHz at ff, 1.89 V and 105 C read 0.1, 0.07 and
# 0.05 % below their reading from 22 ns, while points from 450 MHz up at the three corners read
# within 0.02 % of it. Nine periods give every point below 570 MHz the full 22 ns.
SHORT_SETTLE = 16e-9
SETTLE_PERIODS = 9
SETTLED = 0.003           # the two halves of the measured periods agree within 0.3 %
DQS_OHMS = 100
# The taps' loads: the CK and divider-feed d2s cells, as at the top level.
TAP_LOADS = ["XCK tapp tapn ck vddd vss d2s", "XFD tapp tapn fdck vddd vss d2s"]
DEBUG = bool(os.environ.get("RINGSIM_DEBUG"))
_count = itertools.count(1)


WIRE_LOADS = re.compile(r"^\* estimated wire loads \(until drawn\)\n.*?(?=^\.ends)", re.S | re.M)


def schematic_netlist(extracted, wired):
    """The run's netlist with vcocore's extraction replaced by its schematic, with the schematic's
    estimated wire loads where wired and without them (bare) otherwise."""
    text = Path(extracted).read_text()
    schematic = (kt.ROOT / "spice" / "vcocore.spice").read_text()
    if not wired:
        schematic = WIRE_LOADS.sub("", schematic)
    block = re.compile(r"^\.subckt vcocore .*?^\.ends[^\n]*\n", re.S | re.M | re.I)
    if not block.search(text):
        raise kt.SimError(f"no vcocore subcircuit in {extracted}")
    path = kt.workdir() / f"netlist_{'wired' if wired else 'bare'}.spice"
    path.write_text(block.sub(lambda _: "", text) + "\n" + schematic)
    return str(path)



# The ring's stages as the benches probe them: input pair, output pair. Stage 1 takes the taps
# crossed. The stage nets keep these names in vcocore's extraction, where the ring's own nets are
# xring.o1p and so on.
RING_STAGES = [("tapn", "tapp", "xvco.xring.o1p", "xvco.xring.o1n"),
               ("xvco.xring.o1p", "xvco.xring.o1n", "xvco.xring.o2p", "xvco.xring.o2n"),
               ("xvco.xring.o2p", "xvco.xring.o2n", "xvco.xring.o3p", "xvco.xring.o3n"),
               ("xvco.xring.o3p", "xvco.xring.o3n", "tapp", "tapn")]

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A SPICE value with its scale suffix (57f, 0.1085f, 1.2e-15, 2meg) as a float; units after the
    suffix are ignored."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if match is None:
        raise kt.SimError(f"not a SPICE value: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def net_capacitance(text, subckt, net):
    """Sum in fF of the capacitors in subcircuit subckt of a netlist's text that have net on either
    terminal (names in any case), counting coupling capacitors whole. Raises where the subcircuit is
    missing."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s.*?^\.ends", text, re.S | re.M | re.I)
    if match is None:
        raise kt.SimError(f"no subcircuit {subckt} in the netlist")
    total = 0.0
    for line in match.group(0).splitlines():
        words = line.split()
        if len(words) < 4 or words[0][0] not in "cC":
            continue
        if net.lower() in (words[1].lower(), words[2].lower()) and words[1].lower() != words[2].lower():
            total += spice_number(re.sub(r"(?i)^c=", "", words[3]))
    return total * 1e15


def wire_load(node):
    """The capacitance in fF that this run's netlist puts on a vcocore net, probed as node (tapp,
    xvco.xring.o1p, xvco.xslave.s1p): the estimated wire load on the schematic, the extracted net's
    whole capacitance (wire and coupling) on the extraction. Device capacitance is not in it."""
    text = Path(kt.env("SIGNOFF_NETLIST")).read_text()
    parts = node.lower().split(".")
    if kt.extracted("vcocore"):
        return net_capacitance(text, "vcocore", ".".join(parts[1:]) if parts[0] == "xvco" else node)
    if parts[0] != "xvco":
        # a port of vcocore: its wire sits in the level whose port it is
        place = "ring" if node.lower() in ("tapp", "tapn") else "slave"
        return net_capacitance(text, place, node)
    return net_capacitance(text, {"xring": "ring", "xslave": "slave"}.get(parts[1], "vcocore"), parts[-1])

def _unique(name):
    # next() on a count is atomic, so benches that run points in threads get distinct names
    return f"{name}{next(_count)}"


def _value(text, name):
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().lower() == name:
            return float(parts[1].split()[0])
    raise kt.SimError(f"ngspice printed no {name}")


def transient(name, body, tmax, tstop, vectors):
    """One transient with a maximum step tmax; returns the raw dict (its file is removed).

    ngspice at ff sometimes stops with "Timestep too small" on a ring edge; a retry with a maximum step
    7 % shorter moves the time points off that edge, so the run is made again up to three times."""
    for attempt in range(4):
        tag = _unique(name)
        try:
            _, data = kt.run(tag, body, control=f"tran {tmax / 4:.4e} {tstop:.4e} 0 {tmax:.4e}",
                             raw_vectors=["time", *vectors])
        except kt.SimError as error:
            if "imestep too small" not in str(error) or attempt == 3:
                raise
            kt.note(f"{tag}: timestep too small, run again with a maximum step 7 % shorter")
            tmax *= 0.93
            continue
        (kt.workdir() / f"{tag}.raw").unlink(missing_ok=True)
        return data


def window():
    """The control window [vctrl_lo, vctrl_hi] in volts at this corner's supply, evaluated by ngspice
    from spice/design.spice (the same parameters the pump bench reads)."""
    body = "V1 n1 0 {vctrl_lo}\nV2 n2 0 {vctrl_hi}\nR1 n1 0 1k\nR2 n2 0 1k"
    text, _ = kt.run(_unique("window"), body, control="op\nprint v(n1) v(n2)")
    return _value(text, "v(n1)"), _value(text, "v(n2)")


# On the schematic vcocore's slave shares no net with the master but VDD, VSS, the band bits and
# VHOLD: its wire loads go to VSS. Where VDD, VSS, the bits and VHOLD all come from sources and DQS
# is held, the master's runs leave it out (vcocore_master below), which the master's waveforms
# cannot tell: the band-edge deck at tt, 1.71 V, -40 C gave every tap crossing within 1 fs after the
# start-up kick's and the same frequency to 1e-11, with and without it, in 0.37 of the time (ngspice-45,
# both runs at once beside six others, commit 5a43b30). Where th drives VHOLD (the ripple runs), the
# slave's load on VHOLD shapes th's kick into VBP, and leaving it out read VDD - VBP's slow ripple 20
# to 37 % lower at ss (0.61 to 0.72 mV against 0.76 to 1.14 in bands 0 to 3, ring bench in the
# clean-clone CI of commit bbb544a and in signoff sim at ss), so those runs take vcocore whole, as do
# the slave bench and the loop's transistor runs.
#
# On the flat extraction the slave is every device on a net that reaches a slave port other than
# through VDD and VSS. vcocore_master keeps the rest, and the slave's side of each coupling
# capacitor to the master goes to VSS, since the idle slave's nets stand still. A tuning run of the
# drawing at commit 13fe455 (band 1, 0.925 V, tt) read the same frequency within 0.2 ppm in 0.5 of
# the whole extraction's time (389 of 738 devices left out), and on the drawing of commit 9bf9da0
# within 5 ppm.
MASTER = "vcocore_master"
SLAVE_INSTANCE = re.compile(r"^xslave\s", re.I)
SUPPLIES = ("VDD", "VSS")
SLAVE_PORTS = ("SB0", "SB1", "DQSP", "DQSN", "VHOLD", "OUTP", "OUTN", "REFP", "REFN")
MASTER_PORTS = ("VCTRL", "PSEL", "B0", "B1", "TAPP", "TAPN", "VBP", "VPRE")


def master_subckt():
    """The subcircuit vcocore_master: this run's vcocore without its slave, ports unchanged."""
    return _master_subckt(kt.env("SIGNOFF_NETLIST"))


@functools.lru_cache(maxsize=None)
def _master_subckt(path):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    match = re.search(r"^\.subckt\s+vcocore\s.*?^\.ends[^\n]*", text, re.S | re.M | re.I)
    if match is None:
        raise kt.SimError(f"no subcircuit vcocore in {path}")
    lines = match.group(0).splitlines()
    if kt.extracted("vcocore"):
        kept = extracted_master(lines, path)
    else:
        kept = [line for line in lines if not SLAVE_INSTANCE.match(line)]
        if len(kept) != len(lines) - 1:
            raise kt.SimError(f"vcocore in {path} has {len(lines) - len(kept)} slave instances, not one")
    kept[0] = re.sub(r"(?i)^\.subckt\s+vcocore\s", f".subckt {MASTER} ", kept[0])
    return "\n".join(kept)


def device_nets(words):
    """The nets of a flat netlist's device line (split): the words before its model, which is the
    last word before the first parameter."""
    end = next((i for i, word in enumerate(words) if "=" in word), len(words))
    return words[1:end - 1]


def extracted_master(lines, path="the netlist"):
    """The lines of a flat vcocore (.subckt line first, .ends last) without the slave's devices and
    capacitors; a coupling capacitor from the master to the slave goes to VSS. Raises where a master
    port reaches a slave port through the devices."""
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    supplies = {net.lower() for net in SUPPLIES}
    body = lines[1:-1]
    for line in body:
        words = line.split()
        if words and words[0][0] in "xXmMrR":
            nets = [net.lower() for net in device_nets(words) if net.lower() not in supplies]
            for net in nets:
                parent[root(net)] = root(nets[0])
    slave = {root(port.lower()) for port in SLAVE_PORTS}
    shared = sorted(port for port in MASTER_PORTS if root(port.lower()) in slave)
    if shared:
        raise kt.SimError(f"vcocore in {path}: the master's {', '.join(shared)} reach the slave through devices")

    def in_slave(net):
        return net.lower() not in supplies and root(net.lower()) in slave

    kept = [lines[0]]
    for line in body:
        words = line.split()
        if not words or words[0][0] == "*":
            kept.append(line)
        elif words[0][0] in "cC":
            ends = ["VSS" if in_slave(net) else net for net in words[1:3]]
            if ends[0].lower() != ends[1].lower():
                kept.append(" ".join([words[0], *ends, *words[3:]]))
        elif words[0][0] in "xXmMrR":
            if not any(in_slave(net) for net in device_nets(words)):
                kept.append(line)
        else:
            raise kt.SimError(f"vcocore in {path}: cannot place the line {line!r} in the master or the slave")
    return kept + [lines[-1]]


def circuit(temp=None, vdd_src="{vdd}", vctrl=1.0, band=0, psel=0, vctrl_src=None, extra="", hold_src=None,
            slave=None):
    """Circuit lines of the ring test: supply, control, vcocore, two d2s loads, start kick.
    vctrl_src replaces the control source line (e.g. a filter-held control node), and hold_src the
    source of VHOLD ("" where vctrl_src holds th, which drives it). slave: whether the schematic's
    idle slave is in the run; by default only where th drives VHOLD (see MASTER)."""
    lines = []
    if temp is not None:
        lines.append(f".temp {temp}")
    vdd = kt.vdd()
    # by default the slave is left out only where VHOLD comes from a source (see MASTER)
    if slave is None:
        slave = hold_src is not None
    master = "" if slave else master_subckt()
    lines += [
        f"VDD vdd 0 {vdd_src}",
        "VAV vdd vdda 0",
        "VAD vdd vddd 0",
        "VSS vss 0 0",
        vctrl_src or f"VC vctrl 0 {vctrl}",
        f"VB0 b0 0 {(band % 2) * vdd}",
        f"VB1 b1 0 {(band // 2) * vdd}",
        f"VPS psel 0 {psel * vdd}",
        # vcocore's slave ports: where the slave is in the run it idles in the ring's band, DQSP low
        # and DQSN high through the loop's 100 Ohm source impedance, and without th VHOLD comes from
        # a source at VCTRL, which VBP follows within about 10 mV (then the master's runs leave the
        # slave out, and these load nothing: MASTER).
        f"RDQSP dqsp vss {DQS_OHMS}",
        f"RDQSN dqsn vdd {DQS_OHMS}",
        f"VHOLD vhold 0 {vctrl}" if hold_src is None else hold_src,
        master,
        "XVCO vctrl psel b0 b1 b0 b1 dqsp dqsn vhold tapp tapn outp outn refp refn vbp vpre vdda vss "
        + (MASTER if master else "vcocore"),
        *TAP_LOADS,
        # a 0.3 ns, 100 uA current kick into one tap starts the ring from its balanced bias point
        "IKICK vss tapp PULSE(0 100u 0.1n 20p 20p 0.3n)",
        ".option method=trap",
        extra,
    ]
    return "\n".join(lines)


def frequency(t, vp, vn, settle_frac=0.4, min_periods=8, check_steps=True, status=False, t_from=None,
              t_to=None):
    """Mean frequency of the differential waveform after the start-up: rising zero crossings after
    settle_frac of the run (or in [t_from, t_to]), at least min_periods periods whose two halves agree
    within SETTLED (settled amplitude, period and bias). NaN when the ring does not oscillate or has not
    settled; with status=True returns (f, 'ok' | 'stopped' | 'unsettled')."""
    t = np.asarray(t)
    v = np.asarray(vp) - np.asarray(vn)
    start = t[-1] * settle_frac if t_from is None else t_from
    stop = t[-1] if t_to is None else t_to
    late = (t >= start) & (t <= stop)
    result = (math.nan, "stopped")
    if np.ptp(v[late]) >= 0.1:
        edges = measure.crossings(t, v, 0.0, rising=True)
        edges = edges[(edges >= start) & (edges <= stop)]
        periods = np.diff(edges)
        half = len(periods) // 2
        if len(periods) < min_periods or abs(periods[:half].mean() / periods[half:].mean() - 1) > SETTLED:
            result = (math.nan, "unsettled")
        else:
            steps = np.searchsorted(t, edges[-1]) - np.searchsorted(t, edges[0])
            if check_steps and steps / len(periods) < MIN_STEPS:
                raise kt.SimError(f"only {steps / len(periods):.0f} time steps a cycle (need {MIN_STEPS})")
            result = (1.0 / periods.mean(), "ok")
    return result if status else result[0]


def rough_frequency(t, vp, vn, t_from):
    """Mean frequency of the rising differential crossings after t_from, settled or not (NaN when
    fewer than two)."""
    edges = measure.diff_crossings(t, vp, vn, True)
    edges = edges[edges >= t_from]
    return (len(edges) - 1) / (edges[-1] - edges[0]) if len(edges) >= 2 else math.nan


def settled_span(data):
    """(first, last) rising differential crossing of the taps in the settled part of a point's run
    (from data['t_from']): a whole number of periods, for averages of currents and levels."""
    t = data["time"]
    edges = measure.crossings(t, data["v(tapp)"] - data["v(tapn)"], 0.0, rising=True)
    edges = edges[edges >= data["t_from"]]
    return edges[0], edges[-1]


def point(band, vctrl, temp=None, f_guess=600e6, vectors=("v(tapp)", "v(tapn)"), vdd_src="{vdd}",
          extra="", name="pt", settle=T_SETTLE, steps=STEPS):
    """One transient of the ring at (band, vctrl): returns (frequency in Hz or NaN, raw dict).

    The time step is at most 1/(steps f_hi), with f_hi and f_lo bracketing f_guess; the periods are
    measured after settle, T_SETTLE unless given (the ring's start and the bias loop's recovery from
    it), over 10 periods of f_lo. A result outside the bracket is run again with the bracket moved to it, and an unsettled one
    with a longer run, so every measured cycle has at least 50 steps and at least 8 settled periods
    are averaged. data['t_from'] is the start of the measured span."""
    f_hi, f_lo = 1.15 * f_guess, f_guess / 1.4
    stretch = 1.0
    for _ in range(6):
        tmax = 1.0 / (steps * f_hi)
        t_from = (settle if settle >= T_SETTLE else min(max(settle, SETTLE_PERIODS / f_lo), T_SETTLE)) * stretch
        tstop = t_from + 10.0 / f_lo * stretch
        body = circuit(temp=temp, vdd_src=vdd_src, vctrl=vctrl, band=band, extra=extra)
        data = transient(name, body, tmax, tstop, vectors)
        data["t_from"] = t_from
        f, why = frequency(data["time"], data["v(tapp)"], data["v(tapn)"], check_steps=False, status=True,
                           t_from=t_from)
        if DEBUG:
            print(f"point b{band} v{vctrl:.3f} T{temp} guess {f_lo / 1e6:.0f}..{f_hi / 1e6:.0f} MHz "
                  f"{tstop * 1e9:.0f} ns -> {f / 1e6:.1f} {why}", file=sys.stderr)
        if why == "stopped":
            return math.nan, data
        if why == "unsettled":
            # A ring far below the bracket shows too few periods: it is bracketed again and its run
            # made four times as long at once, where doubling alone took three runs to reach the
            # same. Its bias settles late, and reading it from 22 ns read up to 0.2 % low.
            rough = rough_frequency(data["time"], data["v(tapp)"], data["v(tapn)"], t_from)
            if rough < f_lo:
                f_hi, f_lo = 1.1 * rough, rough / 1.3
                stretch *= 4
            else:
                stretch *= 2
            continue
        if f > f_hi or f < f_lo:
            f_hi, f_lo = 1.1 * f, f / 1.3
            continue
        return frequency(data["time"], data["v(tapp)"], data["v(tapn)"], t_from=t_from), data
    raise kt.SimError(f"ring frequency at band {band}, vctrl {vctrl:.3f} V did not settle into a bracket")


def sweep(points, temp=None, name="sw", vectors=("v(tapp)", "v(tapn)"), vdd_src="{vdd}", extra="",
          guesses=None, settle=T_SETTLE, steps=STEPS):
    """[(frequency, raw dict)] over points = [(band, vctrl), ...]; each band is run from its fastest
    point (lowest vctrl) to its slowest, each guess taken from the points before it, or from
    guesses (a frequency in Hz for each point, or None) where the caller knows better."""
    results = {}
    order = sorted(range(len(points)), key=lambda i: (points[i][0], points[i][1]))
    done = []
    for i in order:
        band, vctrl = points[i]
        same = [(v, f) for (b, v, f) in done if b == band and math.isfinite(f)]
        below = [(v, f) for (b, v, f) in done if b == band - 1 and math.isfinite(f)]
        below_at = dict(below)
        if len(same) >= 2 and same[-1][0] != same[-2][0]:
            (v1, f1), (v2, f2) = same[-2], same[-1]
            guess = min(max(f2 + (f2 - f1) / (v2 - v1) * (vctrl - v2), 0.5 * f2), f2)
        elif same and vctrl in below_at and same[-1][0] in below_at:
            # the band below fell by this ratio between the same two control voltages
            guess = same[-1][1] * below_at[vctrl] / below_at[same[-1][0]]
        elif same:
            # one point of the band so far: its frequency falls by about 1.2 of itself a volt (band 0
            # read 0.85, 0.71 and 0.41 of its 0.55 V point 0.125, 0.25 and 0.5 V higher at tt, and
            # 0.32 at 0.5 V at tt, 1.89 V, -40 C), where a fixed 0.8 left a window's slow end at
            # -40 C far below its bracket and cost a run of 513 ns (band-edge bench, commit 5a43b30)
            guess = same[-1][1] * max(0.3, 1 - 1.2 * abs(vctrl - same[-1][0]))
        elif below:
            # adjacent bands run 1.40 to 1.53 times apart at every corner (ring bench, commit 5c31aed)
            guess = 1.45 * min(below, key=lambda p: abs(p[0] - vctrl))[1]
        else:
            # no point yet: band 1's 600 MHz and the bands' ratio (bands 0, 2 and 3 read 414, 933
            # and 1328 MHz at the window's fast end at tt, where 600 MHz left three of them outside
            # the bracket, each for one more run)
            guess = 600e6 * 1.45 ** (band - 1)
        if guesses is not None and guesses[i] is not None:
            guess = guesses[i]
        f, data = point(band, vctrl, temp=temp, f_guess=max(guess, 80e6), vectors=vectors,
                        vdd_src=vdd_src, extra=extra, name=name, settle=settle, steps=steps)
        done.append((band, vctrl, f))
        results[i] = (f, data)
    return [results[i] for i in range(len(points))]


def tuning(bands, vctrls, temp=None, guess=None, settle=T_SETTLE):
    """Frequencies in Hz, array [band][vctrl], of the ring with bias and d2s loads in place at this
    corner's process and supply (temp: another temperature in C, else the corner's). NaN marks a
    ring that does not oscillate at that point. guess, a frequency in Hz, brackets every point's
    first run."""
    points = [(band, float(v)) for band in bands for v in vctrls]
    guesses = None if guess is None else [guess] * len(points)
    f = [fr for fr, _ in sweep(points, temp=temp, name="tuning", guesses=guesses, settle=settle)]
    return np.array(f).reshape(len(bands), len(vctrls))


def lock_search(f_hz=800e6, temp=None, tol=0.5e-3, runs=4, dv=0.01, settle=T_SETTLE):
    """(band, vctrl, kvco_hz_per_v) by the band search's rule, sized by count: every band
    at the window's quarter points, a straight line through each pair for the band's f_hz control
    voltage, the band whose voltage lies nearest mid-window (both candidates are searched when the
    two nearest lie within a tenth of the window of each other), a secant search from that pair to
    within tol, and the slope df/dVctrl there from runs at vctrl +- dv (signed)."""
    lo, hi = window()
    width = hi - lo
    mid = 0.5 * (lo + hi)
    quarter = (lo + 0.25 * width, hi - 0.25 * width)
    curves = tuning(BANDS, quarter, temp=temp, settle=settle)
    estimate = {band: measure.line_crossing(quarter[0], curves[band][0], quarter[1], curves[band][1], f_hz)
                for band in BANDS}
    inside = sorted((b for b, v in estimate.items() if math.isfinite(v) and lo - 0.1 * width <= v <= hi + 0.1 * width),
                    key=lambda b: abs(estimate[b] - mid))
    if not inside:
        raise kt.SimError(f"no band reaches {f_hz / 1e6:.0f} MHz near the control window: {estimate}")
    candidates = [b for b in inside if abs(estimate[b] - mid) - abs(estimate[inside[0]] - mid) < 0.1 * width]
    found = {}
    for band in candidates[:2]:
        def at(v, band=band):
            return point(band, v, temp=temp, f_guess=f_hz, settle=settle)[0]
        try:
            v, f, calls = measure.secant(at, (quarter[0], curves[band][0]), (quarter[1], curves[band][1]),
                                         f_hz, tol, runs)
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
    pair = [point(band, vlock + sign * dv, temp=temp, f_guess=f_hz, settle=settle)[0] for sign in (-1, 1)]
    return band, float(vlock), float((pair[1] - pair[0]) / (2 * dv))


def refine(band, vguess, f_hz, temp=None, dv=0.02, settle=T_SETTLE):
    """The control voltage for f_hz in one band, by a secant step from two points around vguess."""
    f = tuning([band], [vguess - dv, vguess + dv], temp=temp, guess=f_hz, settle=settle)[0]
    if not np.all(np.isfinite(f)) or f[0] == f[1]:
        return vguess
    return (vguess - dv) + (f_hz - f[0]) * (2 * dv) / (f[1] - f[0])


def crossing(band, f_hz, lo, hi, temp=None, tol=0.002, guess=None, known=None, settle=T_SETTLE):
    """Control voltage for f_hz in one band (secant search from guess +- 30 mV, or from the window's
    quarter points, at most five runs), or NaN when the band's curve does not reach f_hz within 20 %
    of the window beyond its edges or the ring stops on the way. With known, a (vctrl, f) already
    measured at this band and temperature, the search starts from it and one run at guess."""
    width = hi - lo
    if known is not None and guess is not None:
        v0, f0 = known
        v1 = guess
        f1 = tuning([band], [v1], temp=temp, guess=f_hz, settle=settle)[0][0]
    else:
        if guess is None:
            v0, v1 = lo + 0.25 * width, hi - 0.25 * width
        else:
            v0, v1 = guess - 0.03, guess + 0.03
        f0, f1 = tuning([band], [v0, v1], temp=temp, settle=settle)[0]
    for _ in range(3):
        if not (math.isfinite(f0) and math.isfinite(f1)) or f0 == f1:
            return math.nan
        v2 = v1 + (f_hz - f1) * (v1 - v0) / (f1 - f0)
        if not lo - 0.2 * width <= v2 <= hi + 0.2 * width:
            return math.nan
        if abs(v2 - v1) < tol:
            return v2
        f2 = tuning([band], [v2], temp=temp, guess=f_hz, settle=settle)[0][0]
        v0, f0, v1, f1 = v1, f1, v2, f2
    return v1 if math.isfinite(f1) and abs(f1 / f_hz - 1) < 0.005 else math.nan
