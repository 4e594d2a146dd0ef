"""A small sampled plant of the loop with the model's API, for the logic's cases until the model lands.

One call a REF cycle: a saturating phase detector that keeps its cycle slips, the pump's charge into
R in series with C1 (C2 left out), the ring's f(VCTRL) of the band in use interpolated linearly from
the ring bench's tables, and the divider. Tables and presets are the ring bench's at commit 8854f69.
"""

import dataclasses
import math

import numpy as np

T_REF = 10e-9


class Tuning:
    def __init__(self, vctrl, f_hz):
        self.vctrl = tuple(vctrl)
        self.f_hz = tuple(f_hz)

    def __call__(self, v):
        return float(np.interp(v, self.vctrl, self.f_hz))

    def vctrl_at(self, f_hz):
        if not min(self.f_hz) <= f_hz <= max(self.f_hz):
            return math.nan
        return float(np.interp(-f_hz, [-f for f in self.f_hz], self.vctrl))


@dataclasses.dataclass(frozen=True)
class Params:
    corner: str
    vctrl_lo: float
    vctrl_hi: float
    vpre_lo: float
    vpre_hi: float
    tuning: tuple
    icp_up: tuple = (10e-6, 20e-6, 30e-6, 40e-6)
    r: float = 8.5e3
    c1: float = 40.1e-12
    pherr_late: float = 0.34e-9
    pherr_early: float = 0.32e-9

    def vpre(self, psel):
        return self.vpre_hi if psel else self.vpre_lo

    def lock_point(self, band, f_hz):
        return self.tuning[band].vctrl_at(f_hz), math.nan


def _params(corner, low, presets, tables_mhz):
    volts = [low + 0.125 * index for index in range(5)]
    tuning = tuple(Tuning(volts, [f * 1e6 for f in table]) for table in tables_mhz)
    return Params(corner, volts[0], volts[-1], presets[0], presets[1], tuning)


PLANTS = {
    "tt": _params("tt", 0.55, (0.726598, 0.898352),
                  ((516.1, 441.1, 368.1, 294.1, 218.5), (788.3, 678.7, 567.1, 454.5, 341.0),
                   (1122.6, 972.7, 813.4, 650.6, 488.6), (1570.9, 1367.5, 1142.1, 909.1, 680.4))),
    "ss": _params("ss", 0.46, (0.690254, 0.837567),
                  ((399.0, 345.7, 290.5, 235.7, 179.8), (606.0, 530.6, 447.9, 364.0, 279.1),
                   (859.3, 758.9, 642.9, 521.9, 400.1), (1199.5, 1066.0, 902.4, 729.1, 556.6))),
    "ff": _params("ff", 0.64, (0.784513, 0.977427),
                  ((669.7, 573.6, 479.3, 379.4, 280.1), (1026.1, 881.3, 736.8, 587.4, 438.9),
                   (1464.8, 1262.0, 1053.6, 838.9, 628.1), (2054.0, 1776.0, 1479.2, 1171.9, 875.3))),
    "ss_cold": _params("ss_cold", 0.46, (0.544623, 0.695916),
                       ((357.9, 283.1, 208.3, 136.1, 74.9), (556.6, 442.6, 326.4, 213.6, 118.0),
                        (806.0, 655.1, 481.0, 316.1, 173.8), (1148.4, 946.2, 691.5, 452.7, 247.5))),
}


@dataclasses.dataclass(frozen=True)
class Controls:
    band: int = 2
    preset: bool = True
    psel: int = 0
    icp: int = 1
    pump_en: bool = False
    nsel: int = 4


@dataclasses.dataclass(frozen=True)
class Cycle:
    fb_edges: tuple
    pherr: bool
    phase_error_s: float
    vctrl: float
    f_ck: float


class Loop:
    def __init__(self, params, wander_ps=0.0, wander_hz=20e6, start_phase_s=0.0, vctrl0=None):
        self.params = params
        self.wander = wander_ps * 1e-12
        self.wander_hz = wander_hz
        self.vctrl0 = vctrl0
        self.vctrl = self.vc1 = None
        self.fb_phase = -start_phase_s / T_REF      # FB cycles; an edge at each integer
        self.lag = start_phase_s / T_REF           # REF cycles less FB cycles, as the detector sees it
        self.time = 0.0

    def cycle(self, controls):
        params = self.params
        n = controls.nsel + 4
        if self.vctrl is None:
            self.vctrl = self.vc1 = params.vpre(controls.psel) if self.vctrl0 is None else self.vctrl0

        # Preset, or the pump's charge for the detector's error
        proportional = 0.0
        if controls.preset:
            self.vctrl = params.vpre(controls.psel)
            self.vc1 += (self.vctrl - self.vc1) * (1 - math.exp(-T_REF / (params.r * params.c1)))
        else:
            if controls.pump_en:
                charge = params.icp_up[controls.icp] * self.lag * T_REF
                self.vc1 -= charge / params.c1
                proportional = -charge * params.r / T_REF
            self.vctrl = self.vc1
        vctrl = min(max(self.vctrl + proportional, params.vctrl_lo), params.vctrl_hi)
        f_ck = params.tuning[controls.band](vctrl)

        # Divider edges in this cycle
        step = f_ck * T_REF / n
        edges = []
        next_edge = math.floor(self.fb_phase) + 1
        while next_edge < self.fb_phase + step:
            t = (next_edge - self.fb_phase) / step * T_REF
            t += self.wander * math.sin(2 * math.pi * self.wander_hz * (self.time + t))
            edges.append(min(max(t, 1e-12), T_REF - 1e-12))
            next_edge += 1
        self.fb_phase += step
        self.lag += 1 - step
        while self.lag > 1:
            self.lag -= 1
        while self.lag < -1:
            self.lag += 1

        error = self.lag * T_REF + self.wander * math.sin(2 * math.pi * self.wander_hz * self.time)
        self.time += T_REF
        pherr = controls.pump_en and not controls.preset and (error > params.pherr_late or -error > params.pherr_early)
        return Cycle(tuple(edges), bool(pherr), error, vctrl, f_ck)
