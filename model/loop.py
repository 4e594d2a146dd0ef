"""The sampled loop of kintrak: one call a REF cycle, events in time order inside it."""

import heapq
import math
from dataclasses import dataclass

import numpy as np

from model.params import BANDS, CODES, T_REF, ModelError

# 8-point Gauss-Legendre on [0, 1]
_x, _w = np.polynomial.legendre.leggauss(8)
GAUSS = tuple(zip(((_x + 1) / 2).tolist(), (_w / 2).tolist()))

NSEL_MAX = 4
EDGE_TOLERANCE = 1e-12       # V: VCTRL this close to a window end counts as on it
NEWTON_STEPS = 30
EVENTS_PER_CYCLE = 10000     # a loop that needs more has gone wrong


@dataclass(frozen=True)
class Controls:
    band: int = 2
    preset: bool = True
    psel: int = 0
    icp: int = 1
    pump_en: bool = False
    nsel: int = 4


@dataclass(frozen=True)
class Cycle:
    """One REF cycle. fb_edges are FB's rising edges in it, in seconds after its REF edge.
    phase_error_s is t(FB) - t(REF) for the FB edge nearest this cycle's REF edge within half a
    period either side (NaN when there is none); positive is FB late. pherr is the detector's flag
    raised in this cycle. vctrl is VCTRL at the cycle's end, f_ck the mean CK frequency over it and
    charge_c the pump's net charge into VCTRL."""
    fb_edges: tuple
    pherr: bool
    phase_error_s: float
    vctrl: float
    f_ck: float
    charge_c: float


class _Segment:
    """The filter between two events: constant pump current, VCTRL free, or tied to a level by the
    preset or a window clamp. Times are seconds from the segment's start."""

    def __init__(self, params, v, v1, current, tie=None, clamp=False):
        self.params = params
        self.current = current
        self.tie = tie
        self.clamp = clamp
        self.v1_start = v1
        r, c1, c2 = params.r, params.c1, params.c2
        if tie is not None:
            self.tau = r * c1
        elif c2 > 0:
            self.charge = c1 * v1 + c2 * v
            self.d_start = v - v1
            self.d_end = current * r * c1 / (c1 + c2)
            self.tau = r * c1 * c2 / (c1 + c2)
        else:
            self.tau = 0.0

    def state(self, t):
        """(VCTRL, C1's node) after t."""
        p = self.params
        if self.tie is not None:
            return self.tie, self.tie + (self.v1_start - self.tie) * math.exp(-t / self.tau)
        if p.c2 == 0:
            v1 = self.v1_start + self.current * t / p.c1
            return v1 + self.current * p.r, v1
        d = self.d_end + (self.d_start - self.d_end) * math.exp(-t / self.tau)
        q = self.charge + self.current * t
        return (q + p.c1 * d) / (p.c1 + p.c2), (q - p.c2 * d) / (p.c1 + p.c2)

    def vctrl(self, t):
        return self.state(t)[0]

    def slope(self):
        """dVCTRL/dt just after the start of a free segment."""
        p = self.params
        if p.c2 == 0:
            return self.current / p.c1
        return (self.current - self.d_start / p.r) / p.c2

    def phase(self, tuning, t):
        """CK cycles the ring runs in the first t seconds."""
        if t <= 0:
            return 0.0
        if self.tie is not None:
            return tuning(self.tie) * t
        total = 0.0
        start = 0.0
        # panels of growing length where VCTRL settles faster than the segment lasts
        width = self.tau if self.tau > 0 else t
        while start < t:
            end = min(t, start + width)
            span = end - start
            total += span * sum(w * tuning(self.vctrl(start + x * span)) for x, w in GAUSS)
            start = end
            width *= 2
        return total

    def release(self):
        """When a window clamp lets VCTRL go: the clamp holds while the pump pushes outwards harder
        than R pulls C1's node in. Infinity when it holds through the segment."""
        p = self.params
        if not self.clamp:
            return math.inf
        offset = self.v1_start - self.tie
        outward = 1 if self.tie >= p.vctrl_hi else -1
        if self.current * outward > 0 or offset * outward <= 0:
            return math.inf
        ratio = -self.current * p.r / offset
        if not 0 < ratio < 1:
            return 0.0 if ratio >= 1 else math.inf
        return -self.tau * math.log(ratio)

    def edge_hit(self, duration):
        """First time within (0, duration] at which a free VCTRL reaches a window end, or infinity."""
        p = self.params
        if self.tie is not None:
            return math.inf
        lo, hi = p.vctrl_lo, p.vctrl_hi

        def outside(t):
            v = self.vctrl(t)
            return v > hi or v < lo

        # VCTRL has at most one extremum in a segment: try it and the end
        points = []
        if p.c2 > 0 and self.current != 0 and self.d_start != self.d_end:
            ratio = (self.d_start - self.d_end) * p.c1 / (self.tau * self.current)
            if ratio > 1:
                t_turn = self.tau * math.log(ratio)
                if 0 < t_turn < duration:
                    points.append(t_turn)
        points.append(duration)
        before = 0.0
        for point in points:
            if outside(point):
                low, high = before, point
                for _ in range(80):
                    middle = 0.5 * (low + high)
                    if outside(middle):
                        high = middle
                    else:
                        low = middle
                return high
            before = point
        return math.inf


class Loop:
    """The loop, sampled once a REF cycle: a tri-state detector with its reset delay, the pump, the
    filter solved exactly, the ring's measured f(VCTRL) of the band in use, and the divider."""

    def __init__(self, params, wander_ps=0.0, wander_hz=20e6, start_phase_s=0.0, vctrl0=None, inner0=None):
        if not all(math.isfinite(x) for x in (wander_ps, wander_hz, start_phase_s)):
            raise ModelError("wander and start phase must be finite")
        if not -T_REF / 2 <= start_phase_s < T_REF / 2:
            raise ModelError(f"start phase {start_phase_s} s lies outside half a REF period")
        if vctrl0 is not None and not params.vctrl_lo <= vctrl0 <= params.vctrl_hi:
            raise ModelError(f"VCTRL start {vctrl0} V lies outside the control window")
        if inner0 is not None and (vctrl0 is None or not (isinstance(inner0, (int, float)) and math.isfinite(inner0))
                                   or not 0 <= inner0 <= params.vdd):
            raise ModelError(f"C1's node start {inner0!r} needs a VCTRL start and a value inside 0 .. VDD")
        self.params = params
        self.wander = wander_ps * 1e-12
        self.wander_hz = wander_hz
        self.start_phase = start_phase_s
        self.vctrl0 = vctrl0
        self.inner0 = inner0
        self.started = False
        self.index = 0
        self.t = 0.0
        self.events = []
        self.sequence = 0
        self.fb_recent = []
        self.up = self.dn = False
        self.resetting = False
        self.resets = 0
        self.enabled = False
        self.flag_next = False

    # ---------------------------------------------------------------- one REF cycle
    def cycle(self, controls):
        self._check(controls)
        self.controls = controls
        p = self.params
        t_ref = self.index * T_REF
        t_end = t_ref + T_REF
        if not self.started:
            self._start(controls)
        if self.enabled and not controls.pump_en:
            self.up = self.dn = self.resetting = False
        self.enabled = controls.pump_en
        self.tuning = p.tuning[controls.band]
        self.pump_on = controls.pump_en and not controls.preset
        self.flag, self.flag_next = self.flag_next, False
        self.edges = []
        self.charge = 0.0
        self.ck_cycles = 0.0
        self._push(t_ref, "ref")

        for _ in range(EVENTS_PER_CYCLE):
            t_next = min(self.events[0][0] if self.events else math.inf, t_end)
            if self.t < t_next:
                self._advance(t_next)
            elif self.events and self.events[0][0] <= self.t:
                _, _, kind, data = heapq.heappop(self.events)
                self._event(kind, data)
            else:
                break
        else:
            raise ModelError(f"REF cycle {self.index} did not finish in {EVENTS_PER_CYCLE} events")

        self.fb_recent = [t for t in self.fb_recent if t >= t_ref - T_REF]
        near = [t for t in self.fb_recent if t_ref - T_REF / 2 <= t < t_ref + T_REF / 2]
        error = min((t - t_ref for t in near), key=abs) if near else math.nan
        self.index += 1
        return Cycle(fb_edges=tuple(t - t_ref for t in self.edges), pherr=self.flag, phase_error_s=error,
                     vctrl=self.v, f_ck=self.ck_cycles / T_REF, charge_c=self.charge)

    def _check(self, controls):
        fields = {"band": (controls.band, BANDS - 1), "psel": (controls.psel, 1), "icp": (controls.icp, CODES - 1),
                  "nsel": (controls.nsel, NSEL_MAX)}
        for name, (value, top) in fields.items():
            if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
                raise ModelError(f"control {name} = {value!r} is not an integer of 0 to {top}")
        for name in ("preset", "pump_en"):
            if not isinstance(getattr(controls, name), (bool, int)):
                raise ModelError(f"control {name} must be a bool")

    def _start(self, controls):
        """Filter at vctrl0 and inner0 (or both at the preset level of the first cycle) and the divider
        placed so that an FB edge falls at the start phase, with the ring at its starting rate."""
        p = self.params
        self.v = self.v1 = p.vpre(controls.psel) if self.vctrl0 is None else self.vctrl0
        if self.inner0 is not None:
            self.v1 = self.inner0
        self.count = controls.nsel + 4
        f0 = p.tuning[controls.band](self.v)
        self.phi = (-(self.start_phase - p.divider_delay) * f0) % self.count
        last_fb = -self.phi / f0 + p.divider_delay
        if last_fb >= 0:
            self._push(last_fb, "fb", last_fb)
        else:
            self.fb_recent.append(last_fb)
            if controls.pump_en and last_fb >= -T_REF / 2:
                # An FB edge just before the first REF edge starts the clock there, so that its DN
                # pulse charges the filter and moves the ring from the FB edge on.
                self.dn = True
                self.t = last_fb
                self.phi = (f0 * p.divider_delay) % self.count
                sample = last_fb + p.pherr_early + p.reset_delay
                if sample >= 0:
                    self._push(sample, "sample_dn")
                else:
                    self.flag_next = True
        self.started = True

    def _push(self, t, kind, data=None):
        self.sequence += 1
        heapq.heappush(self.events, (max(t, self.t), self.sequence, kind, data))

    # ---------------------------------------------------------------- filter and ring between events
    def _pump_current(self):
        if not self.pump_on:
            return 0.0
        code = self.controls.icp
        return (self.params.icp_dn[code] if self.dn else 0.0) - (self.params.icp_up[code] if self.up else 0.0)

    def _segment(self, current):
        p = self.params
        if self.controls.preset:
            return _Segment(p, self.v, self.v1, current, tie=p.vpre(self.controls.psel))
        free = _Segment(p, self.v, self.v1, current)
        if p.c2 == 0:
            start = free.vctrl(0.0)
        else:
            start = self.v
        for edge, outward in ((p.vctrl_hi, 1), (p.vctrl_lo, -1)):
            beyond = (start - edge) * outward
            if beyond > EDGE_TOLERANCE or (beyond > -EDGE_TOLERANCE and free.slope() * outward > 0):
                clamp = _Segment(p, edge, self.v1, current, tie=edge, clamp=True)
                if clamp.release() > 0:
                    return clamp
        return free

    def _advance(self, t_next):
        """Run the filter and ring from self.t towards t_next; stop early at a window clamp's change
        or at the divider's terminal count, which schedules an FB edge."""
        current = self._pump_current()
        segment = self._segment(current)
        duration = t_next - self.t
        boundary = min(segment.release(), segment.edge_hit(duration))
        duration = min(duration, boundary)
        cycles = segment.phase(self.tuning, duration)
        counted = False
        if self.phi + cycles >= self.count:
            duration = self._count_time(segment, duration)
            cycles = self.count - self.phi
            counted = True
        self.v, self.v1 = segment.state(duration)
        if segment.tie is None and boundary == duration and not counted:
            self.v = min(max(self.v, self.params.vctrl_lo), self.params.vctrl_hi)
        self.t += duration
        self.charge += current * duration
        self.ck_cycles += cycles
        self.phi += cycles
        if counted:
            self.phi = 0.0
            self.count = self.controls.nsel + 4
            wander = self.wander * math.sin(2 * math.pi * self.wander_hz * self.t)
            fb = self.t + self.params.divider_delay + wander
            self._push(fb, "fb", fb)

    def _count_time(self, segment, duration):
        """Time within the segment at which the ring completes the divider's count (Newton)."""
        needed = self.count - self.phi
        t = min(duration, needed / self.tuning(segment.vctrl(0.0)))
        for _ in range(NEWTON_STEPS):
            step = (segment.phase(self.tuning, t) - needed) / self.tuning(segment.vctrl(t))
            t = min(max(t - step, 0.0), duration)
            if abs(step) < 1e-18:
                break
        return t

    # ---------------------------------------------------------------- detector
    def _event(self, kind, data):
        p = self.params
        if kind == "fb":
            self.fb_recent.append(data)
            if self.index * T_REF <= data:
                self.edges.append(data)
            else:
                self.edges.append(self.index * T_REF)
        if not self.enabled:
            return
        if kind == "ref" or kind == "fb":
            if self.resetting:
                return
            if kind == "ref":
                self.up = True
                self._push(self.t + p.pherr_late + p.reset_delay, "sample_up")
            else:
                self.dn = True
                self._push(self.t + p.pherr_early + p.reset_delay, "sample_dn")
            if self.up and self.dn:
                self.resetting = True
                self.resets += 1
                self._push(self.t + p.reset_delay, "reset_end", self.resets)
        elif kind == "reset_end":
            # a reset cut short by a disabled detector leaves its end in the queue
            if self.resetting and data == self.resets:
                self.up = self.dn = self.resetting = False
        elif kind == "sample_up":
            self.flag |= self.up
        elif kind == "sample_dn":
            # retimed to the next UP sample, so a leading FB flags the cycle of the REF edge it leads
            if self.t <= self.index * T_REF + p.pherr_late + p.reset_delay:
                self.flag |= self.dn
            else:
                self.flag_next |= self.dn


def locked_response(params, band, code, cycles, start_phase_s, vctrl0, inner0=None, nsel=4):
    """t(FB) - t(REF) at the first cycles + 1 REF edges of the loop in a band and pump code with the
    pump on from the first edge, started from a given filter state and phase error."""
    loop = Loop(params, start_phase_s=start_phase_s, vctrl0=vctrl0, inner0=inner0)
    controls = Controls(band=band, preset=False, icp=code, pump_en=True, nsel=nsel)
    return [loop.cycle(controls).phase_error_s for _ in range(cycles + 1)]
