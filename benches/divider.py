"""Signoff bench `divider`: the feedback divider (spice/divider.spice = tspc + divn) alone.

A plain CMOS clock (PWL, 30 ps edges, rail to rail) drives CKIN; NSEL comes from ideal sources
through 1 kOhm (a logic output); FB carries the detector's input load. Every figure comes from an
ngspice run made here, at this corner, with trap integration.

  ratio_errors     N = 4..8 that fail to divide by exactly N: each N at its operating rate
                   (CK = N x 100 MHz) and at 800 MHz; at least 6 FB periods from the third FB
                   rising edge must all be N input periods (N = 8 at 800 MHz is the delay run)
  midcount_errors  NSEL toggled 8 <-> 5 and 4 <-> 8 at 800 MHz, six changes a run at points that walk
                   across the count: FB periods that are neither the old nor the new N periods
  fmax_ghz         highest CK rate, from 0.8 GHz up in 100 MHz steps to 3 GHz, at which N = 8 still
                   divides correctly (every rate below it passes too), found by bisection on the
                   steps: 3 GHz first, then 0.8 GHz, then the boundary between them
  delay_ps         CKIN rising edge (VDD/2) to the FB rising edge it causes (VDD/2), N = 8, 800 MHz,
                   200 time steps a CK period
  fb_duty_pct      FB high time / period, same run
  power_mw         mean VDD power of tspc + divn, same run, over whole FB periods
  startup_errors   power-up states of the counter (C1 C0 J, with MC, FB and the prescaler's Q1 Q2
                   set alongside) forced by .ic, N = 8, 800 MHz: states after which the first FB
                   rising edge comes later than 3N CK periods, an FB period after the second FB
                   rising edge is not N periods, or an FB pulse is shorter than one CK period
  time_steps       transient points of every run
"""

import numpy as np

import kt
import measure

EDGE = 30e-12          # 0-100 % edge of the input clock and of NSEL changes
FB_LOAD = "10f"        # pfd FB input (a kit flip-flop clock pin) and its wire
TOL = 0.05             # a period is N input periods when within 5 % of one input period
LEVELS = ["divider.spice"]
# Time steps a CK period of every run but the delay run. Their figures count FB periods within 5 %
# of N input periods. At 25 steps every period read within 0.01 T of its reading at 50, with the
# same counts and top rate at tt, ss and ff (signoff sim of divider at commit 20ffe21 and with 25
# steps). At 8 steps every FB period of the bench at tt read within 0.004 T of its 25-step reading,
# with the same counts and top rate (signoff sim of divider at tt at commit 97edc42), and the
# 3 GHz decks of ss and ff from the clean-clone CI of commit f6033fd, run again with 8 steps, still
# divided by 8. That saved about a fifth of the time steps only, since the PWL clock's four corners
# a period each force a step and the edges set most of the rest.
STEPS = 8


def clock_pwl(period, cycles):
    """PWL points of a rail-to-rail clock: rising edges centred at (k + 1/2) T, 30 ps edges."""
    pts = ["0 0"]
    for k in range(cycles):
        rise = (k + 0.5) * period
        fall = rise + period / 2
        for t, high in ((rise - EDGE / 2, 0), (rise + EDGE / 2, 1), (fall - EDGE / 2, 1), (fall + EDGE / 2, 0)):
            pts.append(f"{t * 1e12:.3f}p {'{vdd}' if high else '0'}")
    return " ".join(pts)


def step_pwl(initial, changes):
    """PWL of one logic level with steps at the given (time, level) changes, 30 ps edges."""
    pts = [f"0 {'{vdd}' if initial else '0'}"]
    level = initial
    for t, new in changes:
        if new != level:
            pts.append(f"{(t - EDGE / 2) * 1e12:.3f}p {'{vdd}' if level else '0'}")
            pts.append(f"{(t + EDGE / 2) * 1e12:.3f}p {'{vdd}' if new else '0'}")
            level = new
    return " ".join(pts)


def deck(period, cycles, nsel, changes=(), steps=STEPS, ic=""):
    """Circuit lines: the divider, its clock, NSEL (initial value and (time, nsel) changes)."""
    lines = [
        "vdd VDD 0 {vdd}",
        "vss VSS 0 0",
        f"vck CKIN 0 pwl({clock_pwl(period, cycles)})",
    ]
    for bit in (2, 1, 0):
        bit_changes = [(t, (value >> bit) & 1) for t, value in changes]
        lines.append(f"vn{bit} ns{bit} 0 pwl({step_pwl((nsel >> bit) & 1, bit_changes)})")
        lines.append(f"rn{bit} ns{bit} NSEL{bit} 1k")
    lines += [
        "xdut CKIN NSEL2 NSEL1 NSEL0 FB VDD VSS divider",
        f"cfb FB VSS {FB_LOAD}",
        ic,
        ".option method=trap",
        f".tran {period / steps:.6e} {cycles * period:.6e} 0 {period / steps:.6e}",
    ]
    return "\n".join(lines)


def simulate(name, period, cycles, nsel, changes=(), steps=STEPS, ic="", extra=("i(vck)",)):
    _, data = kt.run(name, deck(period, cycles, nsel, changes, steps, ic), levels=LEVELS,
                     control="run", raw_vectors=["v(ckin)", "v(fb)", "v(xdut.ckp)", "i(vdd)", *extra])
    return data


def in_periods(times, period):
    """Intervals between successive times, in input periods, as printable numbers."""
    return [round(float(x), 3) for x in np.diff(times) / period]


def fb_edges(data):
    half = kt.vdd() / 2
    return measure.crossings(data["time"], data["v(fb)"], half, True), measure.crossings(data["time"], data["v(fb)"], half, False)


def divides(data, period, n, skip=2, need=6):
    """True when at least `need` FB periods from edge `skip` on are all n input periods."""
    rises = fb_edges(data)[0][skip:]
    if len(rises) < need + 1:
        return False, rises
    periods = np.diff(rises)
    return bool(np.all(np.abs(periods - n * period) < TOL * period)), rises


def ratio_errors(n8_800m):
    """N = 4..8 that fail to divide; N = 8 at 800 MHz is read from n8_800m, the delay run."""
    errors = 0
    for nsel in range(5):
        n = nsel + 4
        bad = []
        for f in sorted({n * 100e6, 800e6}):
            period = 1 / f
            if n == 8 and f == 800e6:
                data = n8_800m
            else:
                data = simulate(f"ratio_n{n}_{f / 1e6:.0f}m", period, 10 * n + 8, nsel)
            ok, rises = divides(data, period, n)
            kt.note(f"N = {n} at {f / 1e6:.0f} MHz: FB periods / T = {in_periods(rises, period)} -> {'ok' if ok else 'FAIL'}")
            if not ok:
                bad.append(f)
        errors += bool(bad)
    return errors


def midcount_errors():
    period = 1 / 800e6
    errors = 0
    for first, second in ((4, 1), (0, 4)):          # N 8 <-> 5 and 4 <-> 8
        t_first = 40.37e-9
        spacing = 31.73e-9                          # not a multiple of any FB period: the change point walks
        changes = []
        value = first
        for i in range(6):
            value = second if value == first else first
            changes.append((t_first + i * spacing, value))
        t_end = changes[-1][0] + 6 * 8 * period
        cycles = int(t_end / period) + 1
        data = simulate(f"midcount_{first + 4}_{second + 4}", period, cycles, first, changes)
        rises = fb_edges(data)[0]

        def n_at(t):
            value = first
            for tc, v in changes:
                if t >= tc:
                    value = v
            return value + 4

        run_errors = 0
        for k in range(2, len(rises) - 1):          # from the third FB rising edge (start-up done)
            span = [rises[k - 1], rises[k + 1]]
            allowed = {n_at(span[0])} | {v + 4 for tc, v in changes if span[0] <= tc <= span[1]}
            allowed |= {n_at(span[1])}
            p = (rises[k + 1] - rises[k]) / period
            if not any(abs(p - a) < TOL for a in allowed):
                run_errors += 1
                kt.note(f"midcount {first + 4}<->{second + 4}: period {p:.3f} T at {rises[k] * 1e9:.2f} ns, allowed {sorted(allowed)}")
        for tc, v in changes:
            before = rises[rises <= tc]
            after = rises[rises > tc]
            if len(before) and len(after):
                phase = (tc - before[-1]) / (after[0] - before[-1])
                kt.note(f"midcount: NSEL -> {v} (N = {v + 4}) at {tc * 1e9:.2f} ns, {phase:.2f} of the FB period in progress")
        kt.note(f"midcount {first + 4}<->{second + 4}: FB periods / T = {in_periods(rises[2:], period)}; errors {run_errors}")
        errors += run_errors
    return errors


def fmax_ghz():
    def passes(step):
        period = 1 / (step * 100e6)
        data = simulate(f"fmax_{step * 100}m", period, 8 * 10 + 8, 4)
        ok, _ = divides(data, period, 8)
        kt.note(f"N = 8 at {step / 10:.1f} GHz: {'ok' if ok else 'FAIL'}")
        return ok

    best, _ = measure.top_passing(passes, range(8, 31))
    return None if best is None else best / 10


def delay_run():
    """N = 8 at 800 MHz, 200 time steps a CK period: the delay, duty and power run, which the ratio
    check reads too."""
    return simulate("delay_power", 1 / 800e6, 8 * 10 + 4, 4, steps=200)


def timing_and_power(data):
    """Delay, FB duty and power of the delay run."""
    period = 1 / 800e6
    t = data["time"]
    half = kt.vdd() / 2
    rises, falls = fb_edges(data)
    rises = rises[3:]
    ck = measure.crossings(t, data["v(ckin)"], half, True)
    ckp = measure.crossings(t, data["v(xdut.ckp)"], half, True)
    if len(rises) < 7:
        raise kt.SimError(f"delay run: only {len(rises)} settled FB rising edges")
    delays = []
    for edge in rises:
        p = ckp[ckp < edge][-1]                     # the CKP edge that clocked the FB flop
        c = ck[ck < p][-1]                          # the CKIN edge that made that CKP edge
        delays.append(edge - c)
    delays = np.array(delays)
    highs = []
    for a, b in zip(rises, rises[1:]):
        fall = falls[(falls > a) & (falls < b)]
        if len(fall) != 1:
            raise kt.SimError("delay run: FB has not exactly one falling edge a period")
        highs.append((fall[0] - a) / (b - a))
    window = (t >= rises[0]) & (t <= rises[-1])
    current = np.trapezoid(data["i(vdd)"][window], t[window]) / (t[window][-1] - t[window][0])
    kt.note(f"delay spread over {len(delays)} FB edges: {(delays.max() - delays.min()) * 1e12:.2f} ps; "
            f"CKIN to CKP {np.mean([p - ck[ck < p][-1] for p in ckp[ckp > rises[0]][:8]]) * 1e12:.1f} ps")
    charge = []
    for c in ck[(ck > rises[0]) & (ck < rises[-1])]:
        edge = (t > c - period / 4) & (t < c + period / 4)
        charge.append(-np.trapezoid(data["i(vck)"][edge], t[edge]))
    kt.note(f"CKIN load seen by its driver: {np.mean(charge) / kt.vdd() * 1e15:.1f} fF (charge drawn on a rising edge / VDD)")
    return float(np.mean(delays)), float(np.mean(highs) * 100), float(-current * kt.vdd())


FLOPS = ("xc1", "xc0", "xj", "xmc", "xfb")


def startup_errors():
    """Force power-up states on the counter's flip-flops (master and slave latch nodes of the kit
    cells) and on the prescaler's outputs, then release them (.ic, no uic)."""
    period = 1 / 800e6
    n = 8
    errors = 0
    vdd = kt.vdd()
    for state in range(8):
        c1, c0, j = (state >> 2) & 1, (state >> 1) & 1, state & 1
        mc, fb = state & 1 ^ 1, (state >> 1) & 1 ^ 1
        q1, q2 = (state >> 1) & 1, state & 1
        values = dict(zip(FLOPS, (c1, c0, j, mc, fb)))
        ic = []
        probes = []
        for flop, bit in values.items():
            path = f"xdut.xcnt.{flop}"
            for node, level in (("a_891_413#", bit), ("a_1059_315#", 1 - bit), ("a_634_159#", bit),
                                ("a_466_413#", 1 - bit)):
                ic.append(f"v({path}.{node})={level * vdd:.3f}")
            probes.append(f"v({path}.a_891_413#)")
        ic += [f"v(xdut.xpre.q1)={q1 * vdd:.3f}", f"v(xdut.xpre.q2)={q2 * vdd:.3f}"]
        data = simulate(f"startup_{state}", period, 8 * n + 4, 4, ic=".ic " + " ".join(ic), extra=probes)
        for (flop, bit), probe in zip(values.items(), probes):
            if abs(data[probe][0] - bit * vdd) > 0.2 * vdd:
                raise kt.SimError(f"start-up state {state}: {flop} did not take its forced value")
        rises, falls = fb_edges(data)
        bad = len(rises) < 6 or rises[0] > 3 * n * period + period / 2
        if not bad:
            periods = np.diff(rises[1:])
            bad = bool(np.any(np.abs(periods - n * period) > TOL * period))
            highs = [f - r for r, f in zip(rises, falls[falls > rises[0]])]
            bad |= bool(np.any(np.array(highs) < period))
        kt.note(f"start-up from C1 C0 J MC FB = {c1}{c0}{j}{mc}{fb}, Q1 Q2 = {q1}{q2}: first FB edge at "
                f"{rises[0] / period if len(rises) else float('nan'):.1f} T, periods / T = "
                f"{in_periods(rises, period)} -> {'FAIL' if bad else 'ok'}")
        errors += bad
    return errors


def main():
    kt.note(f"divider bench at {kt.corner()}, VDD = {kt.vdd()} V")
    n8_800m = delay_run()
    kt.figure("ratio_errors", ratio_errors(n8_800m))
    kt.figure("midcount_errors", midcount_errors())
    kt.figure("fmax_ghz", fmax_ghz())
    delay, duty, power = timing_and_power(n8_800m)
    kt.figure("delay_ps", delay * 1e12)
    kt.figure("fb_duty_pct", duty)
    kt.figure("power_mw", power * 1e3)
    kt.figure("startup_errors", startup_errors())
    kt.figure("time_steps", kt.time_steps())


if __name__ == "__main__":
    kt.main(main)
