"""Deck pieces of the loop bench: the behavioural ring and divider of the settling run, and the top
level of the transistor runs."""

import math

import numpy as np
from scipy.interpolate import PchipInterpolator

import measure

F_REF = 100e6
N_DIV = 8
F_CK = F_REF * N_DIV
RIPPLE_PKPK = 0.036
RIPPLE_HZ = 20e6
EDGE = 50e-12                    # 0-100 % edge of REF and DQS
SOURCE_OHMS = 100                # clock sources drive through this
FB_SHARPNESS = 50                # tanh gain on the divider's phase: about 70 ps FB edges (10-90 %)
GRID_HALF = 0.3e-9               # time-step grid about each REF edge
GRID_STEP = 0.1e-9
PHASE_FARADS = 1e-12             # the phase node holds excess CK cycles as volts
DQS_DELAY = 0.5e-9
HIGHPASS_TAU = 0.5e-9            # the supply term's lead: a high-pass well above the ripple

# Supply groups of spice/kintrak.spice, for power by block.
SUPPLIES = {"vddp": "pfd, cp (detector and pump)", "vdda": "vcocore: bias, ring and slave",
            "vddk": "the CK, divider-feed, DQS90 and DQSREF d2s and the strobe's drivers", "vddd": "divider", "vddt": "th"}

# The logic through d_cosim: kintrak_cosim's in[14:0] and out[15:0], high bit first (rtl/README.md)
BUS_NODES = [*(f"bus_wdata{bit}" for bit in range(7, -1, -1)), "bus_addr1", "bus_addr0", "bus_we"]
LOGIC_INPUTS = [*BUS_NODES, "pherr", "fb", "ref", "rst_n"]
LOGIC_OUTPUTS = ["err", "lol", "lock", "th_en", "pump_en", "icp1", "icp0", "psel", "preset", "nsel2", "nsel1",
                 "nsel0", "sb1", "sb0", "b1", "b0"]
LOGIC_DELAY = 100e-12            # d_cosim's output delay
LOGIC_EDGE = 80e-12              # dac_bridge rise and fall
SAMPLE_DELAY = 20e-12            # adc_bridge delay

# Registers and the write sequence during START
REG_NSEL = 0
REG_CTRL = 1
REG_STATUS = 2
REG_CAUSE = 3
NSEL_MAX = 4                     # N = 8
PUMP_CODE = 1
START_CYCLES = 100
RESET_EDGES = 2                  # REF edges with rst_n low; it rises half a cycle after the second
WRITE_FIRST = 3                  # REF edge that samples the first write
WRITE_SPACING = 2                # REF edges from one write to the next (one idle cycle between)


# Tuning table

def tuning_segments(vctrls, freqs):
    """Piecewise cubic through a measured tuning curve that keeps its monotony (PCHIP): a list of
    (v0, f0, b, c, d), f = f0 + b x + c x^2 + d x^3 with x = v - v0 from v0 up to the next piece's v0.
    The first and last pieces are straight lines with the end slopes, below the first point and above
    the last. Points closer than 1 mV are merged."""
    v = np.asarray(vctrls, float)
    f = np.asarray(freqs, float)
    if v.ndim != 1 or v.shape != f.shape or v.size < 3:
        raise measure.MeasureError("a tuning table needs at least three points, one frequency each")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(f))):
        raise measure.MeasureError("a tuning table point is not finite (a stopped ring?)")
    order = np.argsort(v)
    v, f = v[order], f[order]
    keep = np.concatenate([[True], np.diff(v) >= 1e-3])
    v, f = v[keep], f[keep]
    if v.size < 3:
        raise measure.MeasureError("fewer than three distinct control voltages in the tuning table")
    slopes = np.diff(f) / np.diff(v)
    if not (np.all(slopes < 0) or np.all(slopes > 0)):
        raise measure.MeasureError("the tuning curve folds: f(VCTRL) is not monotonic over the table")
    spline = PchipInterpolator(v, f)
    d, c, b, f0 = spline.c
    below = (v[0], f[0], b[0], 0.0, 0.0)
    above = (v[-1], f[-1], float(spline.derivative()(v[-1])), 0.0, 0.0)
    return [below] + [(v[i], f0[i], b[i], c[i], d[i]) for i in range(v.size - 1)] + [above]


def segment_value(segments, x):
    """The table's frequency at control voltage x (the same rule as the deck's expression)."""
    chosen = segments[0]
    for segment in segments[1:]:
        if x >= segment[0]:
            chosen = segment
    v0, f0, b, c, d = chosen
    u = x - v0
    return f0 + u * (b + u * (c + u * d))


def table_crossing(segments, target, low, high):
    """The control voltage in [low, high] at which the table reads target (bisection on the
    monotonic table), or NaN when it does not reach target there."""
    if not low < high:
        raise measure.MeasureError(f"control window {low} .. {high} is empty")
    f_low, f_high = segment_value(segments, low), segment_value(segments, high)
    if (f_low - target) * (f_high - target) > 0:
        return math.nan
    for _ in range(60):
        middle = 0.5 * (low + high)
        if (segment_value(segments, middle) - target) * (f_low - target) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def tuning_expression(segments, x):
    """The table as one ngspice B-source expression of x: nested conditionals, each piece in Horner
    form. Below the first point and above the last the curve goes on straight, with its end slope."""
    def piece(segment):
        v0, f0, b, c, d = segment
        u = f"(({x})-({v0:.9g}))"
        return f"({f0:.12g}+{u}*({b:.9g}+{u}*({c:.9g}+{u}*({d:.9g}))))"

    text = piece(segments[-1])
    for index in range(len(segments) - 2, -1, -1):
        text = f"(({x})<{segments[index + 1][0]:.9g} ? {piece(segments[index])} : {text})"
    return text


# Supply sensitivity

def supply_response(ksupply, phase_deg, frequency):
    """The frequency's response to VDD, as sign x gain x H of (VDD - vdd)/vdd, that has the ring's
    measured sensitivity at `frequency`: (sign, gain, lag, boost). H is a first-order lag 1/(1 + s lag)
    or a lead 1 + boost s tau/(1 + s tau), tau = HIGHPASS_TAU, and the other term is zero. phase_deg
    is the phase by which the period's sine leads VDD's; the frequency moves against the period, so
    its sine leads by phase_deg + 180 degrees."""
    if not (math.isfinite(ksupply) and ksupply >= 0 and math.isfinite(phase_deg) and frequency > 0):
        raise measure.MeasureError(f"supply sensitivity {ksupply} at {phase_deg} degrees")
    lead = (phase_deg + 360.0) % 360.0 - 180.0
    sign = 1
    if abs(lead) > 90.0:
        sign, lead = -1, lead - math.copysign(180.0, lead)
    slope = math.tan(math.radians(abs(lead)))
    x = 2 * math.pi * frequency * HIGHPASS_TAU
    if abs(lead) > 89.0 or (lead > 0 and x * slope >= 0.9):
        raise measure.MeasureError(f"the period's sine is {phase_deg:.0f} degrees from VDD's: "
                                   "no first-order term gives that")
    if lead <= 0:
        return sign, ksupply * math.sqrt(1 + slope ** 2), slope / (2 * math.pi * frequency), 0.0
    boost = slope * (1 + x * x) / (x * (1 - x * slope))
    response = 1 + boost * complex(0, x) / complex(1, x)
    return sign, ksupply / abs(response), 0.0, boost


def secant(v0, f0, v1, f1, target):
    """The next control voltage of a secant search for target."""
    if not all(math.isfinite(x) for x in (v0, f0, v1, f1, target)) or f0 == f1 or v0 == v1:
        raise measure.MeasureError(f"no secant step through ({v0}, {f0}) and ({v1}, {f1})")
    return v1 + (target - f1) * (v1 - v0) / (f1 - f0)


def initial_phase(delay_cycles, first_ref, offset):
    """Excess CK phase (cycles, in -4 .. 4) that puts the behavioural FB's first edge `offset` after
    REF's first edge at first_ref, with the divider's delay in CK cycles."""
    psi = delay_cycles - F_CK * (first_ref + offset)
    return (psi + N_DIV / 2) % N_DIV - N_DIV / 2


def grid_points(first_ref):
    """PWL pairs of one REF period from GRID_HALF before REF's first edge: a corner every GRID_STEP
    up to GRID_HALF after it, then flat to the period's end."""
    start = first_ref - GRID_HALF
    count = int(round(2 * GRID_HALF / GRID_STEP))
    pairs = [(start + index * GRID_STEP, index % 2) for index in range(count + 1)]
    pairs.append((start + 1 / F_REF, count % 2))
    return " ".join(f"{t:.9g} {v}" for t, v in pairs)


# Bias load

def bias_load():
    """The ring's four cells and their six d2s input slices on VBP and VBN, each cell held at its
    balanced point by its own outputs, in band B1:B0 = b1:b0. The bias oscillates without its load."""
    return [*(f"Xload{index} op on b0 b1 vbn vbp op on vdd 0 dcell" for index in range(1, 5)),
            *(f"Xslice{index} op on vbn vdd 0 ring_d2s_dummy" for index in range(1, 7)),
            "Cwp op 0 120f", "Cwn on 0 120f"]


# Settling run

def settling_body(segments, supply, delay_cycles, psi0, first_ref, writes, vctrl0, inner0, inner_nodes, library):
    """Detector, pump, filter and bias as transistors; the ring and the divider as an excess-phase
    integrator and a FB made from its phase; the logic co-simulated from reset, with `writes` on its
    bus during START. The track/hold is left out: nothing in this run reads VHOLD, and it cost a third
    of the run's time."""
    sign, gain, lag, boost = supply
    half_ref = 0.5 / F_REF
    vc = "(v(vctrl)-v(vdd)+{vdd})"
    frequency = tuning_expression(segments, vc)
    phase = f"{F_CK:g}*time+v(psi)-({delay_cycles:.9g})"
    lines = [
        f"VSUP vdd 0 sin({{vdd}} {RIPPLE_PKPK / 2} {RIPPLE_HZ})",
        f"VREF refs 0 pulse(0 {{vdd}} {first_ref - EDGE / 2:.6g} {EDGE} {EDGE} {half_ref - EDGE} {1 / F_REF})",
        f"RREF refs ref {SOURCE_OHMS}",
        *bus_sources(bus_transitions(writes, first_ref)),
        *logic_lines(library),
        "Xpfd ref fb pump_en up upb dn dnb pherr vdd 0 pfd",
        "Xcp up upb dn dnb preset vpre icp1 icp0 vctrl vdd 0 cp",
        "Xlf vctrl vdd lf",
        "Xbias vctrl psel vbn vbp vpre vdd 0 bias",
        *bias_load(),
        # the wire loads of kintrak and vcocore on these nets
        "Cw_vctrl vctrl 0 50f", "Cw_vbn vbn 0 20f", "Cw_vbp vbp 0 20f", "Cw_vpre vpre 0 10f",
        "Cw_up up 0 10f", "Cw_upb upb 0 10f", "Cw_dn dn 0 10f", "Cw_dnb dnb 0 10f",
        "Cw_fb fb 0 20f", "Cw_ref ref 0 20f",
        # Behavioural ring: psi is the CK phase (cycles) ahead of an 800 MHz clock. The table takes
        # VCTRL against VDD, as the bias does; the supply term carries the rest of the ring's supply
        # sensitivity, lagged or led to its measured phase.
        *supply_lines(lag, boost),
        f"Bpsi 0 psi I={PHASE_FARADS:g}*({frequency}*(1+({sign * gain:.6g})*(v(vsense)-{{vdd}})/{{vdd}})-{F_CK:g})",
        f"Cpsi psi 0 {PHASE_FARADS:g}",
        f"Bfb fbs 0 V={{vdd}}/2*(1+tanh({FB_SHARPNESS}*sin({2 * math.pi / N_DIV:.12g}*({phase}))))",
        # A B source's edge has no error estimate, and 0.5 ns steps stepped over FB's 70 ps edges and
        # moved them by up to 180 ps. In lock FB's edges fall within a few hundred ps of REF's, so a
        # grid of breakpoints there holds the time step to a few tens of ps.
        f"Vgrid grid 0 PWL({grid_points(first_ref)}) r={first_ref - GRID_HALF:.9g}",
        "Rgrid grid 0 1k",
        f"Rfb fbs fb {SOURCE_OHMS}",
        f".ic v(psi)={psi0:.9g} v(vctrl)={vctrl0:.6f} " + " ".join(f"v({node})={inner0:.6f}" for node in inner_nodes),
        ".option method=trap",
    ]
    return "\n".join(lines)


# The logic

def ctrl_value(band, psel, code=PUMP_CODE):
    """CTRL for the settling run: band override at `band`, pump code override at `code`, the preset
    level psel, and auto-relock off, so that a loss of lock acquires again in the same band (the
    behavioural ring has only that one)."""
    for name, value, top in (("band", band, 3), ("preset level", psel, 1), ("pump code", code, 3)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
            raise measure.MeasureError(f"CTRL's {name} {value!r} is outside 0 .. {top}")
    return int(band) | 1 << 2 | int(code) << 4 | 1 << 6 | int(psel) << 7


def register_writes(band, psel):
    """NSEL for N = 8, then CTRL (ctrl_value)."""
    return [(REG_NSEL, N_DIV - 4), (REG_CTRL, ctrl_value(band, psel))]


def bus_transitions(writes, first_ref):
    """rst_n and the bus as levels changing at times: {node: [(time, level), ...]}, the first pair
    at time 0. rst_n is low over the first RESET_EDGES REF edges and rises half a cycle after them.
    Write i sets bus_we, the address and the data half a cycle before REF edge WRITE_FIRST +
    WRITE_SPACING i (edge 0 at first_ref) and drops bus_we half a cycle after it; address and data
    hold until the next write. Every write must be sampled during START."""
    if not isinstance(writes, (list, tuple)) or not writes:
        raise measure.MeasureError(f"a write list of {writes!r}")
    if not (math.isfinite(first_ref) and first_ref > EDGE):
        raise measure.MeasureError(f"REF's first edge at {first_ref} s")
    last = WRITE_FIRST + WRITE_SPACING * (len(writes) - 1)
    if last >= RESET_EDGES + START_CYCLES - 1:
        raise measure.MeasureError(f"{len(writes)} writes do not fit in START ({START_CYCLES} REF cycles)")
    period = 1 / F_REF
    level = {node: 0 for node in ["rst_n", *BUS_NODES]}
    changes = {node: [(0.0, 0)] for node in level}

    def change(node, time, value):
        if level[node] != value:
            level[node] = value
            changes[node].append((time, value))

    change("rst_n", first_ref + (RESET_EDGES - 0.5) * period, 1)
    for index, write in enumerate(writes):
        if not (isinstance(write, (tuple, list)) and len(write) == 2
                and all(isinstance(x, (int, np.integer)) and not isinstance(x, bool) for x in write)):
            raise measure.MeasureError(f"write {index} is {write!r}, not (address, data)")
        address, data = int(write[0]), int(write[1])
        if address not in (REG_NSEL, REG_CTRL, REG_STATUS):
            raise measure.MeasureError(f"write {index}: address {address} is not a writable register")
        if not 0 <= data <= 255:
            raise measure.MeasureError(f"write {index}: data {data} is not a byte")
        if address == REG_NSEL and data > NSEL_MAX:
            raise measure.MeasureError(f"write {index}: NSEL {data} is illegal (0 .. {NSEL_MAX})")
        edge = first_ref + (WRITE_FIRST + WRITE_SPACING * index) * period
        setup = edge - 0.5 * period
        change("bus_we", setup, 1)
        change("bus_addr1", setup, address >> 1 & 1)
        change("bus_addr0", setup, address & 1)
        for bit in range(8):
            change(f"bus_wdata{bit}", setup, data >> bit & 1)
        change("bus_we", edge + 0.5 * period, 0)
    return changes


def bus_sources(changes):
    """One PWL source a node of bus_transitions, with EDGE-long ramps centred on its change times."""
    lines = []
    for node, steps in changes.items():
        if len(steps) == 1:
            lines.append(f"V{node} {node} 0 {'{vdd}' if steps[0][1] else 0}")
            continue
        pairs = [(0.0, steps[0][1])]
        for time, value in steps[1:]:
            pairs += [(time - EDGE / 2, 1 - value), (time + EDGE / 2, value)]
        text = " ".join(f"{time:.9g} {'{vdd}' if value else '0'}" for time, value in pairs)
        lines.append(f"V{node} {node} 0 PWL({text})")
    return lines


def logic_lines(library):
    """kintrak_cosim between adc_bridges from its input nodes and dac_bridges to its output nodes."""
    inputs = " ".join(LOGIC_INPUTS)
    outputs = " ".join(LOGIC_OUTPUTS)
    return [
        f"Alogic_in [{inputs}] [{' '.join(f'd_{node}' for node in LOGIC_INPUTS)}] logic_in",
        f"Alogic [{' '.join(f'd_{node}' for node in LOGIC_INPUTS)}] [{' '.join(f'd_{node}' for node in LOGIC_OUTPUTS)}] "
        "kintrak_logic",
        f"Alogic_out [{' '.join(f'd_{node}' for node in LOGIC_OUTPUTS)}] [{outputs}] logic_out",
        f".model logic_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={SAMPLE_DELAY:g} "
        f"fall_delay={SAMPLE_DELAY:g}",
        f'.model kintrak_logic d_cosim simulation="{library}" delay={LOGIC_DELAY:g}',
        f".model logic_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={LOGIC_EDGE:g} "
        f"t_fall={LOGIC_EDGE:g}",
    ]


def logic_levels(data, vdd):
    """The logic's output levels at a run's end, read from its output nodes: {node: 0 or 1}. A
    missing node, or one that ends between a tenth and nine tenths of vdd, fails."""
    levels = {}
    for node in LOGIC_OUTPUTS:
        wave = data.get(f"v({node})")
        if wave is None or len(wave) == 0:
            raise measure.MeasureError(f"the run saved no node {node} of the logic")
        value = float(wave[-1])
        if not math.isfinite(value) or 0.1 * vdd < value < 0.9 * vdd:
            raise measure.MeasureError(f"the logic's {node} ends at {value:.3f} V, neither low nor high")
        levels[node] = int(value >= 0.5 * vdd)
    return levels


def locked_levels(levels, band):
    """The levels that the transistor runs hold: the logic's as read, which must be those of LOCKED
    (lock and pump_en high, preset and err low) in `band` with N = 8."""
    wrong = [f"{node} {levels.get(node)} (LOCKED: {want})" for node, want in
             (("lock", 1), ("pump_en", 1), ("preset", 0), ("err", 0)) if levels.get(node) != want]
    if bus_value(levels, "b", 2) != band:
        wrong.append(f"band {bus_value(levels, 'b', 2)} (the ring was fitted in band {band})")
    if bus_value(levels, "nsel", 3) != N_DIV - 4:
        wrong.append(f"NSEL {bus_value(levels, 'nsel', 3)} (N = {N_DIV} needs {N_DIV - 4})")
    if wrong:
        raise measure.MeasureError("the logic's outputs at the settling run's end are not its LOCKED levels: "
                                   + ", ".join(wrong))
    return {node: levels[node] for node in DECK_LEVELS}


def bus_value(levels, stem, width):
    bits = [levels.get(f"{stem}{bit}") for bit in range(width)]
    if any(bit not in (0, 1) for bit in bits):
        raise measure.MeasureError(f"no level for every bit of {stem}")
    return sum(bit << index for index, bit in enumerate(bits))


def end_values(data, driven):
    """Each saved node voltage's last value, as .ic text, leaving out the nodes in driven and the
    devices' own inner nodes (a name with # inside it)."""
    state = {}
    for name, wave in data.items():
        if name.startswith("v(") and name.endswith(")"):
            node = name[2:-1]
            if node not in driven and ("#" not in node or node.endswith("#")):
                state[node] = f"{wave[-1]:.9g}"
    return state


def supply_lines(lag, boost):
    """vsense: VDD through a first-order lag (an RC), or VDD with a boosted high-pass copy added
    for a lead. A derivative (ddt) in the B source spiked to 1e9 V at some time steps."""
    if lag > 0:
        return [f"Rlag vdd vsense {lag / 1e-12:.6g}", "Clag vsense 0 1p"]
    return ["Chighpass vdd highpass 1p", f"Rhighpass highpass 0 {HIGHPASS_TAU / 1e-12:.6g}",
            f"Bsense vsense 0 V=v(vdd)+({boost:.6g})*v(highpass)"]


# Transistor runs

def transistor_body(levels, ripple, first_ref, start, pump=True, enable=None):
    """The top level with every analog block as transistors, the logic's outputs held at `levels`
    (locked_levels). REF's first edge (its VDD/2 crossing) at
    first_ref, the pump enabled at `enable` (2 ns before it by default) or never, DQS at the CK rate
    from the start. start holds the initial node values (.ic), with the ring's taps apart on a cold
    start or every node of an earlier run on a restart."""
    if enable is None:
        enable = first_ref - 2e-9
    half_ref = 0.5 / F_REF
    half_dqs = 0.5 / F_CK
    supply = f"sin({{vdd}} {RIPPLE_PKPK / 2} {RIPPLE_HZ})" if ripple else "{vdd}"
    lines = [
        f"VSUP vdd 0 {supply}",
        *[f"V{name} vdd {name} 0" for name in SUPPLIES],
        f"VREF refs 0 pulse(0 {{vdd}} {first_ref - EDGE / 2:.9g} {EDGE} {EDGE} {half_ref - EDGE} {1 / F_REF})",
        f"RREF refs ref {SOURCE_OHMS}",
        f"VDQSP dqsps 0 pulse(0 {{vdd}} {DQS_DELAY} {EDGE} {EDGE} {half_dqs - EDGE} {1 / F_CK})",
        f"VDQSN dqsns 0 pulse({{vdd}} 0 {DQS_DELAY} {EDGE} {EDGE} {half_dqs - EDGE} {1 / F_CK})",
        f"RDQSP dqsps dqsp {SOURCE_OHMS}",
        f"RDQSN dqsns dqsn {SOURCE_OHMS}",
    ]
    if pump:
        lines.append(f"VPUMP_EN pump_en 0 pwl(0 0 {enable:.9g} 0 {enable + EDGE:.9g} {{vdd}})")
    else:
        lines.append("VPUMP_EN pump_en 0 0")
    lines += [f"V{name} {name} 0 {{{levels[name]}*vdd}}" for name in DECK_LEVELS]
    lines += [
        "Xtop ref dqsp dqsn ck dqs90 dqsref fb pherr b0 b1 sb0 sb1 nsel2 nsel1 nsel0 preset psel icp1 icp0 pump_en th_en",
        "+ vddp vdda vddk vddd vddt 0 kintrak",
        *ic_lines(start),
        ".option method=trap",
    ]
    return "\n".join(lines)


def lock_stop_control(vectors, tmax, trtol, cap, tail, threshold):
    """.control lines of a run whose logic keeps its state only within one transient: save the
    vectors, stop where LOCK crosses threshold (V), then resume for `tail` more, or run to `cap`
    when LOCK never rises."""
    lines = [f"save {' '.join(vectors[index:index + 40])}" for index in range(0, len(vectors), 40)]
    lines += [
        f"set xtrtol={trtol}",
        f"stop when v(lock) > {threshold:.4g}",
        f"tran {tmax:.4g} {cap:.6g} 0 {tmax:.4g}",
        "let lock_rise = time[length(time) - 1]",
        f"if lock_rise < {cap - 1 / F_REF:.6g}",
        f"  let settle_end = lock_rise + {tail:.6g}",
        "  delete all",
        "  stop when time > $&settle_end",
        "  resume",
        "end",
        "rusage tranpoints trantime",
    ]
    return "\n".join(lines)


def cold_start(vctrl, inner, vhold, inner_nodes):
    """Initial values of a cold transistor run: the filter and the hold where the settling run left
    them, and the ring's taps apart to start it."""
    values = {"xtop.vctrl": f"{vctrl:.6f}", "xtop.vhold": f"{vhold:.6f}", "xtop.tapp": "{vdd}", "xtop.tapn": "{vdd-0.4}"}
    values.update({node: f"{inner:.6f}" for node in inner_nodes})
    return values


def restart_state(data):
    """Every circuit node's value at the end of a run, for the next run's .ic (the operating point
    then solves the devices' own inner nodes). Nodes that a source drives are left out."""
    state = end_values(data, {"vdd", "refs", "dqsps", "dqsns", "pump_en", *SUPPLIES, *DECK_LEVELS})
    if "xtop.vctrl" not in state:
        raise measure.MeasureError("the run's saved vectors hold no circuit node")
    return state


def ic_lines(values):
    items = [f"v({node})={value}" for node, value in values.items()]
    return [".ic " + " ".join(items[index:index + 20]) for index in range(0, len(items), 20)]


# The logic's outputs that the transistor deck holds as sources (pump_en has its own, switched on
# before REF's first edge)
DECK_LEVELS = ["b0", "b1", "sb0", "sb1", "nsel2", "nsel1", "nsel0", "preset", "psel", "icp1", "icp0", "th_en"]


def intended_levels(band, psel):
    """The outputs that register_writes asks of the logic once it is locked (th_en high, SB taken
    from B). The transistor runs hold them from the start, beside the settling run, whose end must
    show them."""
    nsel = N_DIV - 4
    return {"b0": band & 1, "b1": band >> 1 & 1, "sb0": band & 1, "sb1": band >> 1 & 1, "nsel2": nsel >> 2 & 1,
            "nsel1": nsel >> 1 & 1, "nsel0": nsel & 1, "preset": 0, "psel": psel, "icp1": PUMP_CODE >> 1 & 1,
            "icp0": PUMP_CODE & 1, "th_en": 1}
