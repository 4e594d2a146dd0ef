"""CK's phase noise by source, closed loop, and its random jitter."""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.params import ModelError
from model.transfer import F_CK, SAMPLING_DELAY, open_loop

F_LOW = 10e3
F_HIGH = 50e6
POINTS_PER_DECADE = 40
BOLTZMANN = 1.380649e-23
PHASE_GRID = 1024                # points a cycle for the ISF averages

# The 100 MHz reference oscillator is not simulated. We assume a clean crystal oscillator of
# -140 dBc/Hz at 10 kHz that falls to a floor of -150 dBc/Hz from 100 kHz on, flat beyond both ends.
REFERENCE_PHASE_NOISE = ((10e3, -140.0), (100e3, -150.0), (50e6, -150.0))

SOURCES = ("ring_thermal", "ring_flicker", "bias", "pump", "resistor", "reference")
FIGURES = {"ring_thermal": "rj_ring_thermal_ps", "ring_flicker": "rj_ring_flicker_ps", "bias": "rj_bias_ps",
           "pump": "rj_pump_ps", "resistor": "rj_r_ps", "reference": "rj_ref_ps"}
REPORTED = (100e3, 1e6, 10e6)


# Spectra and their integrals
# S_phi is the single-sided phase noise in rad^2/Hz and L(f) = S_phi / 2 in dBc/Hz.

def frequency_grid(low=F_LOW, high=F_HIGH, per_decade=POINTS_PER_DECADE):
    if not 0 < low < high:
        raise ModelError(f"frequency band {low} .. {high} Hz is empty")
    count = max(2, int(math.ceil(per_decade * math.log10(high / low))) + 1)
    return np.geomspace(low, high, count)


def integrate(f, density):
    """Integral of a density given at rising frequencies, exact where it is a power law between two
    points (flat, 1/f^2 and 1/f^3 spectra alike)."""
    f = _finite(f, "frequency")
    density = _finite(density, "density")
    if f.size < 2 or f.shape != density.shape:
        raise ModelError("need a density at two or more frequencies")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ModelError("frequencies must be positive and rising")
    _not_negative(density, "density")
    total = 0.0
    for f0, f1, s0, s1 in zip(f[:-1], f[1:], density[:-1], density[1:]):
        if s0 == 0 or s1 == 0:
            total += 0.5 * (s0 + s1) * (f1 - f0)
            continue
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def jitter_s(f, s_phi, f_ck=F_CK):
    """rms jitter of CK from its phase noise over the band f spans: sqrt(integral of S_phi) / (2 pi f_CK)."""
    return math.sqrt(integrate(f, s_phi)) / (2 * math.pi * f_ck)


def dbc_per_hz(s_phi):
    with np.errstate(divide="ignore"):
        return 10 * np.log10(np.asarray(s_phi, float) / 2)


def from_dbc(f, profile):
    """S_phi at f from (frequency, dBc/Hz) points, straight in dB against log f, flat beyond the ends."""
    points = np.asarray(profile, float)
    if points.ndim != 2 or points.shape[1] != 2 or len(points) < 1:
        raise ModelError("a phase-noise profile is a list of (frequency, dBc/Hz) points")
    if np.any(points[:, 0] <= 0) or np.any(np.diff(points[:, 0]) <= 0) or not np.all(np.isfinite(points)):
        raise ModelError("a phase-noise profile needs finite levels at positive, rising frequencies")
    level = np.interp(np.log10(f), np.log10(points[:, 0]), points[:, 1])
    return 2 * 10 ** (level / 10)


# The ring's own phase noise, from its impulse sensitivity function (ISF)
# A charge q into the kicked node at phase theta (cycles from the differential rising crossing)
# shifts CK's phase by h(theta) q, h in rad/C. A noise current i(t) at that node, whose single-sided
# density moves over the cycle as white(theta) + flicker(theta) / f, then gives dphi/dt = h i, so
#   S_phi(f) = stages * [ <h^2 white> + <h sqrt(flicker)>^2 / f ] / (2 pi f)^2
# with <> the mean over a cycle. Every stage has the same ISF and noise, one stage delay apart.
# .noise gives the density's size but not its sign over the cycle, and in a differential stage h
# changes sign every half cycle, so <h sqrt(flicker)> comes out near zero. The slow noise that does
# move the frequency (the tail's above all) shows in the stage's common-mode output instead. We refer
# that to the stage's own VBN and take it through the ring's measured df/dVBN shared by its stages:
#   S_phi,cm(f) = stages * k^2 * <cm_white + cm_flicker / f> / f^2,   k = (df/dVBN) / stages
# For white noise this counts the frequency's slow part alone, so it is a lower bound.

@dataclass(frozen=True)
class RingNoise:
    isf_phase: tuple             # cycles, in [0, 1)
    isf: tuple                   # rad/C
    noise_phase: tuple           # cycles, in [0, 1)
    white: tuple                 # A^2/Hz at the kicked node
    flicker: tuple               # A^2, the density's 1/f coefficient
    stages: int
    cm_white: tuple = ()         # V^2/Hz at one stage's VBN, at the noise phases
    cm_flicker: tuple = ()       # V^2
    cm_sensitivity: float = 0.0  # Hz/V, df/dVBN of the whole ring

    def __post_init__(self):
        if len(self.isf) == 0 or len(self.isf_phase) != len(self.isf):
            raise ModelError("the ISF needs one or more points, one phase each")
        if len(self.noise_phase) == 0 or not len(self.noise_phase) == len(self.white) == len(self.flicker):
            raise ModelError("the ring's noise needs one or more bias points, each with a white and a flicker part")
        if len(self.cm_white) != len(self.cm_flicker) or len(self.cm_white) not in (0, len(self.noise_phase)):
            raise ModelError("the common-mode noise needs a white and a flicker part at every bias point, or none")
        for name in ("isf_phase", "isf", "noise_phase", "white", "flicker", "cm_white", "cm_flicker"):
            _finite(getattr(self, name), name)
        _finite([self.cm_sensitivity], "cm_sensitivity")
        for name in ("white", "flicker", "cm_white", "cm_flicker"):
            _not_negative(getattr(self, name), name)
        for name in ("isf_phase", "noise_phase"):
            phase = np.asarray(getattr(self, name), float)
            if np.any(phase < 0) or np.any(phase >= 1):
                raise ModelError(f"{name} must lie in [0, 1) of a cycle")
        if not (isinstance(self.stages, int) and self.stages > 0):
            raise ModelError(f"stages = {self.stages!r} must be a positive whole number")


def periodic(phase, values, grid):
    """values at phase (cycles) interpolated straight onto grid, around the cycle."""
    phase = np.asarray(phase, float)
    values = np.asarray(values, float)
    order = np.argsort(phase)
    return np.interp(grid, phase[order], values[order], period=1.0)


def ring_coefficients(ring):
    """(white, flicker) of the free-running ring's ISF part: S_phi = white / (2 pi f)^2 + flicker / (f (2 pi f)^2)."""
    grid = (np.arange(PHASE_GRID) + 0.5) / PHASE_GRID
    h = periodic(ring.isf_phase, ring.isf, grid)
    white = periodic(ring.noise_phase, ring.white, grid)
    flicker = periodic(ring.noise_phase, ring.flicker, grid)
    return ring.stages * np.mean(h ** 2 * white), ring.stages * np.mean(h * np.sqrt(flicker)) ** 2


def common_mode_coefficients(ring):
    """(white Hz^2/Hz, flicker Hz^2) of the ring's frequency noise from its stages' common mode."""
    if not ring.cm_white:
        return 0.0, 0.0
    share = (ring.cm_sensitivity / ring.stages) ** 2 * ring.stages
    return share * float(np.mean(ring.cm_white)), share * float(np.mean(ring.cm_flicker))


def ring_phase_noise(f, ring):
    """(thermal, flicker) S_phi of the free-running ring at f."""
    f = np.asarray(f, float)
    white, flicker = ring_coefficients(ring)
    cm_white, cm_flicker = common_mode_coefficients(ring)
    w = 2 * np.pi * f
    return white / w ** 2 + cm_white / f ** 2, flicker / (f * w ** 2) + cm_flicker / f ** 3


@dataclass(frozen=True)
class Spectrum:
    """A simulated single-sided density at rising frequencies, read between them straight against log f."""
    frequency: tuple
    density: tuple

    def __post_init__(self):
        f = _finite(self.frequency, "spectrum frequency")
        if f.size < 2 or f.size != len(self.density):
            raise ModelError("a spectrum needs a density at two or more frequencies")
        if f[0] <= 0 or np.any(np.diff(f) <= 0):
            raise ModelError("a spectrum's frequencies must be positive and rising")
        _not_negative(self.density, "spectrum density")

    def at(self, f):
        f = np.asarray(f, float)
        if np.any(f < self.frequency[0] * (1 - 1e-9)) or np.any(f > self.frequency[-1] * (1 + 1e-9)):
            raise ModelError(f"the spectrum spans {self.frequency[0]:.3g} .. {self.frequency[-1]:.3g} Hz, "
                             f"short of {f.min():.3g} .. {f.max():.3g} Hz")
        return np.interp(np.log(f), np.log(self.frequency), self.density)


def fm_phase_noise(f, frequency_noise):
    """S_phi of a frequency noise S_df (Hz^2/Hz): S_phi = S_df / f^2."""
    f = np.asarray(f, float)
    return frequency_noise / f ** 2


def gated_density(f, density, flicker, duty):
    """A current noise switched on for a share duty of every REF cycle. Its white part folds in from
    every harmonic of the gate and keeps duty of its density, while the slow flicker / f keeps duty^2."""
    _not_negative(density, "pump noise")
    _not_negative([flicker], "pump flicker")
    if not 0 < duty <= 1:
        raise ModelError(f"the pump's share of a REF cycle, {duty}, must lie in (0, 1]")
    f = np.asarray(f, float)
    slow = np.minimum(flicker / f, density)
    return duty * (density - slow) + duty ** 2 * slow


# The loop
# L(s) is model.transfer's open loop, with the detector's sample and the pump's hold as half a REF
# period of delay. The ring's phase, with its bias, is high-passed by 1 / (1 + L). The reference's
# phase reaches CK as N L / (1 + L), and the pump's current noise as that times 2 pi / Icp, the
# detector's radians per ampere. The resistor's voltage noise reaches VCTRL through the divider of
# C1 and C2, C1 / (C1 + C2 + s R C1 C2), and then acts like the ring's control input.

@dataclass(frozen=True)
class LoopGain:
    icp: float                   # A
    kvco: float                  # Hz/V at the lock point
    r: float
    c1: float
    c2: float
    n: int
    delay: float = SAMPLING_DELAY

    def __post_init__(self):
        for name in ("icp", "kvco", "r", "c1", "c2", "delay"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise ModelError(f"{name} = {value!r} is not a finite number")
        if not (self.icp > 0 and self.kvco != 0 and self.r > 0 and self.c1 > 0 and self.c2 >= 0 and self.n > 0):
            raise ModelError("the loop needs Icp, R, C1 and N positive, C2 not negative and Kvco not zero")

    def open_loop(self, f):
        return np.array([open_loop(2j * math.pi * x, self.icp, self.kvco, self.r, self.c1, self.c2, self.n,
                                   self.delay) for x in np.asarray(f, float)])

    def ring_transfer(self, f):
        return 1 / (1 + self.open_loop(f))

    def reference_transfer(self, f):
        gain = self.open_loop(f)
        return self.n * gain / (1 + gain)

    def pump_transfer(self, f):
        """rad of CK per A of pump noise current."""
        return 2 * math.pi / self.icp * self.reference_transfer(f)

    def resistor_transfer(self, f):
        """rad of CK per V of noise in series with R."""
        s = 2j * math.pi * np.asarray(f, float)
        divider = self.c1 / (self.c1 + self.c2 + s * self.r * self.c1 * self.c2)
        return 2 * math.pi * abs(self.kvco) / s * divider * self.ring_transfer(f)


# The sources together

@dataclass(frozen=True)
class NoiseSources:
    ring: RingNoise
    bias: Spectrum               # the ring's frequency noise from its bias, Hz^2/Hz
    pump: Spectrum               # pump output current noise with UP and DN on, A^2/Hz
    pump_flicker: float          # A^2, its slow 1/f part
    pump_duty: float             # share of a REF cycle with the pump on at lock
    resistor: float              # ohm
    temperature: float           # K
    reference: tuple = REFERENCE_PHASE_NOISE

    def __post_init__(self):
        _not_negative([self.pump_flicker], "pump flicker")
        if not 0 < self.pump_duty <= 1:
            raise ModelError(f"the pump's share of a REF cycle, {self.pump_duty}, must lie in (0, 1]")
        if not (self.resistor > 0 and self.temperature > 0):
            raise ModelError("the filter resistor and the temperature must be positive")


def free_running(f, sources):
    """S_phi of the ring with its bias, open loop, by source."""
    thermal, flicker = ring_phase_noise(f, sources.ring)
    return {"ring_thermal": thermal, "ring_flicker": flicker, "bias": fm_phase_noise(f, sources.bias.at(f))}


def closed_loop(f, sources, loop):
    """S_phi of CK by source, the loop closed."""
    f = np.asarray(f, float)
    ring = abs(loop.ring_transfer(f)) ** 2
    spectra = {name: density * ring for name, density in free_running(f, sources).items()}
    pumped = gated_density(f, sources.pump.at(f), sources.pump_flicker, sources.pump_duty)
    spectra["pump"] = pumped * abs(loop.pump_transfer(f)) ** 2
    spectra["resistor"] = 4 * BOLTZMANN * sources.temperature * sources.resistor * abs(loop.resistor_transfer(f)) ** 2
    spectra["reference"] = from_dbc(f, sources.reference) * abs(loop.reference_transfer(f)) ** 2
    return spectra


def random_jitter(sources, loop, spectrum_path=None, f_ck=F_CK, low=F_LOW, high=F_HIGH):
    """Figures of CK's random jitter over [low, high]: rj_ps and one for each source (FIGURES), the closed loop's
    phase noise at 100 kHz, 1 MHz and 10 MHz and the free-running ring's at 1 MHz, in dBc/Hz. With
    spectrum_path it writes the spectrum by source as CSV."""
    f = frequency_grid(low, high)
    spectra = closed_loop(f, sources, loop)
    total = sum(spectra.values())
    figures = {"rj_ps": jitter_s(f, total, f_ck) * 1e12}
    figures.update({FIGURES[name]: jitter_s(f, spectra[name], f_ck) * 1e12 for name in SOURCES})
    points = np.array(REPORTED)
    at = closed_loop(points, sources, loop)
    for frequency, level in zip(REPORTED, dbc_per_hz(sum(at.values()))):
        figures[f"pn_{_label(frequency)}_dbc"] = float(level)
    free = free_running(np.array([1e6]), sources)
    figures["pn_free_1mhz_dbc"] = float(dbc_per_hz(sum(free.values()))[0])
    if spectrum_path is not None:
        write_spectrum(spectrum_path, f, spectra, total)
    return figures


def write_spectrum(path, f, spectra, total):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", *(f"{name}_dbc" for name in SOURCES), "total_dbc"])
        columns = [dbc_per_hz(spectra[name]) for name in SOURCES]
        for index, frequency in enumerate(f):
            writer.writerow([f"{frequency:.6g}", *(f"{column[index]:.2f}" for column in columns),
                             f"{dbc_per_hz(total[index]):.2f}"])


def _label(frequency):
    return f"{frequency / 1e6:g}mhz" if frequency >= 1e6 else f"{frequency / 1e3:g}khz"


def _finite(values, name):
    array = np.asarray(values, float)
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds a value that is not finite")
    return array


def _not_negative(values, name):
    array = np.asarray(values, float)
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds a value that is not finite")
    if np.any(array < 0):
        raise ModelError(f"{name} is negative ({array.min():.3g}): a noise density cannot be")
