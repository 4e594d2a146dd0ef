"""A small sampled plant of the loop with the model's API, for the logic's cases until the model lands.

One call a REF cycle: a saturating phase-frequency detector (cycle slips kept), the pump's charge
into a series R and C1 (C2 left out), the ring's f(VCTRL) of the band in use interpolated from the ring
bench's tables, and the divider. Band tables and presets are the ring bench's at commit 8854f69.
"""

import math
from dataclasses import dataclass, field

import numpy as np

T_REF = 10e-9


@dataclass
class Params:
    volts: tuple                       # VCTRL points of the band tables
    bands_mhz: tuple                   # f(VCTRL) of each band at those points, MHz
    vpre_lo: float
    vpre_hi: float
    icp_unit: float = 10e-6
    r: float = 8.5e3
    c1: float = 40.1e-12
    pherr_threshold: float = 0.35e-9
    window: tuple = field(default=(0.55, 1.05))


PLANTS = {
    "tt": Params((0.550, 0.675, 0.800, 0.925, 1.050),
                 ((516.1, 441.1, 368.1, 294.1, 218.5), (788.3, 678.7, 567.1, 454.5, 341.0),
                  (1122.6, 972.7, 813.4, 650.6, 488.6), (1570.9, 1367.5, 1142.1, 909.1, 680.4)),
                 0.726598, 0.898352, window=(0.55, 1.05)),
    "ss": Params((0.460, 0.585, 0.710, 0.835, 0.960),
                 ((399.0, 345.7, 290.5, 235.7, 179.8), (606.0, 530.6, 447.9, 364.0, 279.1),
                  (859.3, 758.9, 642.9, 521.9, 400.1), (1199.5, 1066.0, 902.4, 729.1, 556.6)),
                 0.690254, 0.837567, window=(0.46, 0.96)),
    "ff": Params((0.640, 0.765, 0.890, 1.015, 1.140),
                 ((669.7, 573.6, 479.3, 379.4, 280.1), (1026.1, 881.3, 736.8, 587.4, 438.9),
                  (1464.8, 1262.0, 1053.6, 838.9, 628.1), (2054.0, 1776.0, 1479.2, 1171.9, 875.3)),
                 0.784513, 0.977427, window=(0.64, 1.14)),
    "ss_cold": Params((0.460, 0.585, 0.710, 0.835, 0.960),
                      ((357.9, 283.1, 208.3, 136.1, 74.9), (556.6, 442.6, 326.4, 213.6, 118.0),
                       (806.0, 655.1, 481.0, 316.1, 173.8), (1148.4, 946.2, 691.5, 452.7, 247.5)),
                      0.544623, 0.695916, window=(0.46, 0.96)),
}


@dataclass
class Controls:
    band: int
    preset: bool
    psel: int
    icp: int
    pump_en: bool
    nsel: int


@dataclass
class Cycle:
    fb_edges: list
    pherr: bool
    phase_error_s: float
    vctrl: float
    f_ck: float


class Loop:
    def __init__(self, params, wander_ps=0.0, wander_hz=20e6, start_phase_s=0.0, vctrl0=None):
        self.params = params
        self.wander = wander_ps * 1e-12
        self.wander_hz = wander_hz
        self.vctrl = params.vpre_lo if vctrl0 is None else vctrl0
        self.vc1 = self.vctrl
        self.fb_phase = -start_phase_s / T_REF       # FB cycles behind REF; 0 is aligned
        self.lag = start_phase_s / T_REF            # REF cycles minus FB cycles, unwrapped
        self.time = 0.0

    def frequency(self, band, vctrl):
        volts = self.params.volts
        curve = self.params.bands_mhz[band]
        vctrl = min(max(vctrl, volts[0]), volts[-1])
        return float(np.interp(vctrl, volts, curve)) * 1e6

    def cycle(self, controls):
        params = self.params
        n = controls.nsel + 4

        # Preset, or the pump's charge for the error left by the last cycle
        if controls.preset:
            self.vctrl = params.vpre_hi if controls.psel else params.vpre_lo
            self.vc1 += (self.vctrl - self.vc1) * (1 - math.exp(-T_REF / (params.r * params.c1)))
            proportional = 0.0
        elif controls.pump_en:
            error = self.lag * T_REF
            charge = (controls.icp + 1) * params.icp_unit * error
            self.vc1 -= charge / params.c1
            proportional = -charge * params.r / T_REF
            self.vctrl = self.vc1
        else:
            proportional = 0.0
            self.vctrl = self.vc1
        vctrl = min(max(self.vctrl + proportional, params.window[0]), params.window[1])
        f_ck = self.frequency(controls.band, vctrl)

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

        # Cycle slips keep the detector's error within one REF period
        if self.lag > 1:
            self.lag -= 1
        elif self.lag < -1:
            self.lag += 1
        wander_now = self.wander * math.sin(2 * math.pi * self.wander_hz * self.time)
        phase_error = self.lag * T_REF + wander_now
        self.time += T_REF
        pherr = controls.pump_en and abs(phase_error) > params.pherr_threshold
        return Cycle(edges, bool(pherr), phase_error, vctrl, f_ck)
