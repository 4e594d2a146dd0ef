"""Block parameters of the loop at one corner, as the benches measured them."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

F_REF = 100e6
T_REF = 1 / F_REF
BANDS = 4
CODES = 4


class ModelError(ValueError):
    pass


class Tuning:
    """f(VCTRL) of one band: a monotone cubic (PCHIP) through the measured points, straight beyond
    the table's ends. Scalar evaluation is written out, because the loop calls it a few hundred
    times a REF cycle."""

    def __init__(self, vctrl, f_hz):
        v = np.asarray(vctrl, float)
        f = np.asarray(f_hz, float)
        if v.ndim != 1 or v.shape != f.shape or v.size < 2:
            raise ModelError("a tuning table needs at least two points, one frequency per control voltage")
        if not (np.all(np.isfinite(v)) and np.all(np.isfinite(f))) or np.any(np.diff(v) <= 0):
            raise ModelError("a tuning table needs finite values and rising control voltages")
        if np.any(f <= 0):
            raise ModelError("a tuning table holds a frequency that is not positive (a stopped ring)")
        self.vctrl = tuple(float(x) for x in v)
        self.f_hz = tuple(float(x) for x in f)
        spline = PchipInterpolator(v, f)
        self._knots = self.vctrl
        self._coef = [tuple(float(c) for c in spline.c[:, i]) for i in range(v.size - 1)]
        self._slope_lo = float(spline.derivative()(v[0]))
        self._slope_hi = float(spline.derivative()(v[-1]))

    def __call__(self, v):
        knots = self._knots
        if v <= knots[0]:
            return self.f_hz[0] + self._slope_lo * (v - knots[0])
        if v >= knots[-1]:
            return self.f_hz[-1] + self._slope_hi * (v - knots[-1])
        index = 0
        while v > knots[index + 1]:
            index += 1
        a, b, c, d = self._coef[index]
        x = v - knots[index]
        return ((a * x + b) * x + c) * x + d

    def slope(self, v):
        knots = self._knots
        if v <= knots[0]:
            return self._slope_lo
        if v >= knots[-1]:
            return self._slope_hi
        index = 0
        while v > knots[index + 1]:
            index += 1
        a, b, c, _ = self._coef[index]
        x = v - knots[index]
        return (3 * a * x + 2 * b) * x + c

    def vctrl_at(self, f_hz):
        """Control voltage at which the band runs at f_hz inside the table, or NaN."""
        values = self.f_hz
        for index in range(len(values) - 1):
            f0, f1 = values[index], values[index + 1]
            if (f0 - f_hz) * (f1 - f_hz) <= 0 and f0 != f1:
                low, high = self._knots[index], self._knots[index + 1]
                for _ in range(60):
                    middle = 0.5 * (low + high)
                    if (self(middle) - f_hz) * (f0 - f_hz) > 0:
                        low = middle
                    else:
                        high = middle
                return 0.5 * (low + high)
        return math.nan


@dataclass(frozen=True)
class Params:
    """Everything in SI units. Currents are magnitudes: UP sinks icp_up from VCTRL, DN sources
    icp_dn into it. ksupply holds NaN for a band the ring bench could not fit."""
    source: str
    corner: str
    vdd: float
    vctrl_lo: float
    vctrl_hi: float
    vpre_lo: float
    vpre_hi: float
    tuning: tuple
    ksupply: tuple
    icp_up: tuple
    icp_dn: tuple
    reset_delay: float
    pherr_late: float
    pherr_early: float
    r: float
    c1: float
    c2: float
    divider_delay: float

    def __post_init__(self):
        if len(self.tuning) != BANDS or len(self.ksupply) != BANDS:
            raise ModelError(f"need a tuning table and a supply sensitivity for each of {BANDS} bands")
        if len(self.icp_up) != CODES or len(self.icp_dn) != CODES:
            raise ModelError(f"need up and down currents for each of {CODES} pump codes")
        scalars = {"vdd": self.vdd, "vctrl_lo": self.vctrl_lo, "vctrl_hi": self.vctrl_hi, "vpre_lo": self.vpre_lo,
                   "vpre_hi": self.vpre_hi, "reset_delay": self.reset_delay, "pherr_late": self.pherr_late,
                   "pherr_early": self.pherr_early, "r": self.r, "c1": self.c1, "c2": self.c2,
                   "divider_delay": self.divider_delay}
        for name, value in [*scalars.items(), *(("icp_up", x) for x in self.icp_up),
                            *(("icp_dn", x) for x in self.icp_dn)]:
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise ModelError(f"{name} = {value!r} is not a finite number")
        positive = [("vdd", self.vdd), ("r", self.r), ("c1", self.c1), ("pherr_late", self.pherr_late),
                    ("pherr_early", self.pherr_early), *(("icp_up", x) for x in self.icp_up),
                    *(("icp_dn", x) for x in self.icp_dn)]
        for name, value in positive:
            if not value > 0:
                raise ModelError(f"{name} = {value} must be positive")
        for name, value in (("c2", self.c2), ("reset_delay", self.reset_delay), ("divider_delay", self.divider_delay)):
            if value < 0:
                raise ModelError(f"{name} = {value} must not be negative")
        if not 0 < self.vctrl_lo < self.vctrl_hi < self.vdd:
            raise ModelError(f"control window {self.vctrl_lo} .. {self.vctrl_hi} V does not lie inside 0 .. VDD")
        for name, value in (("vpre_lo", self.vpre_lo), ("vpre_hi", self.vpre_hi)):
            if not self.vctrl_lo <= value <= self.vctrl_hi:
                raise ModelError(f"{name} = {value} V lies outside the control window")
        if self.reset_delay + max(self.pherr_late, self.pherr_early) >= T_REF / 2:
            raise ModelError("reset delay and PHERR threshold together take half a REF period")

    def vpre(self, psel):
        return self.vpre_hi if psel else self.vpre_lo

    def icp(self, code):
        """Mean of the up and down current of a pump code."""
        return 0.5 * (self.icp_up[code] + self.icp_dn[code])

    def lock_point(self, band, f_hz):
        """(VCTRL, df/dVCTRL in Hz/V) where the band runs at f_hz; NaN when the table misses it."""
        tuning = self.tuning[band]
        v = tuning.vctrl_at(f_hz)
        return v, (tuning.slope(v) if math.isfinite(v) else math.nan)

    def search_band(self, f_hz):
        """The band search's rule: the band whose f_hz point lies nearest mid-window; None when no
        band reaches f_hz inside the window."""
        middle = 0.5 * (self.vctrl_lo + self.vctrl_hi)
        found = []
        for band in range(BANDS):
            v, _ = self.lock_point(band, f_hz)
            if math.isfinite(v) and self.vctrl_lo <= v <= self.vctrl_hi:
                found.append((abs(v - middle), band))
        return min(found)[1] if found else None


# key in the file, unit in SI
_SCALARS = {
    ("vdd",): 1.0,
    ("vctrl_lo",): 1.0,
    ("vctrl_hi",): 1.0,
    ("vpre_lo",): 1.0,
    ("vpre_hi",): 1.0,
    ("pump", "reset_delay_ps"): 1e-12,
    ("detector", "pherr_late_ps"): 1e-12,
    ("detector", "pherr_early_ps"): 1e-12,
    ("filter", "r_kohm"): 1e3,
    ("filter", "c1_pf"): 1e-12,
    ("filter", "c2_pf"): 1e-12,
    ("divider", "delay_ps"): 1e-12,
}


def _get(table, keys, path):
    value = table
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise ModelError(f"{path}: no {'.'.join(keys)}")
        value = value[key]
    return value


def _number(value, name, path, missing_allowed=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{path}: {name} = {value!r} is not a number")
    if not math.isfinite(value) and not (missing_allowed and math.isnan(value)):
        raise ModelError(f"{path}: {name} is not finite")
    return float(value)


def _numbers(value, count, name, path, missing_allowed=False):
    if not isinstance(value, list) or len(value) != count:
        raise ModelError(f"{path}: {name} needs {count} values")
    return tuple(_number(x, name, path, missing_allowed) for x in value)


def load_params(path):
    """Read a loop parameter file (tests/cases/loop_*.toml, written by model.make_params)."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot read the parameter file ({error.strerror or error})") from error
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path}: not a TOML file ({error})") from error

    corner = _get(table, ("corner",), path)
    if not isinstance(corner, str) or not corner:
        raise ModelError(f"{path}: corner must be a name")
    values = {keys[-1]: _number(_get(table, keys, path), ".".join(keys), path) * unit for keys, unit in _SCALARS.items()}

    points = _get(table, ("ring", "vctrl_v"), path)
    if not isinstance(points, list) or len(points) < 2:
        raise ModelError(f"{path}: ring.vctrl_v needs at least two control voltages")
    vctrl = _numbers(points, len(points), "ring.vctrl_v", path)
    bands = _get(table, ("ring", "band"), path)
    if not isinstance(bands, list) or len(bands) != BANDS:
        raise ModelError(f"{path}: ring.band needs {BANDS} tables")
    tuning = []
    for index, band in enumerate(bands):
        f_mhz = _numbers(_get(band, ("f_mhz",), path), len(vctrl), f"ring.band[{index}].f_mhz", path)
        try:
            tuning.append(Tuning(vctrl, [f * 1e6 for f in f_mhz]))
        except ModelError as error:
            raise ModelError(f"{path}: band {index}: {error}") from error
    ksupply = _numbers(_get(table, ("ring", "ksupply"), path), BANDS, "ring.ksupply", path, missing_allowed=True)
    icp_up = _numbers(_get(table, ("pump", "icp_up_ua"), path), CODES, "pump.icp_up_ua", path)
    icp_dn = _numbers(_get(table, ("pump", "icp_dn_ua"), path), CODES, "pump.icp_dn_ua", path)

    try:
        return Params(
            source=text.splitlines()[0] if text else "",
            corner=corner,
            vdd=values["vdd"], vctrl_lo=values["vctrl_lo"], vctrl_hi=values["vctrl_hi"],
            vpre_lo=values["vpre_lo"], vpre_hi=values["vpre_hi"],
            tuning=tuple(tuning), ksupply=ksupply,
            icp_up=tuple(x * 1e-6 for x in icp_up), icp_dn=tuple(x * 1e-6 for x in icp_dn),
            reset_delay=values["reset_delay_ps"],
            pherr_late=values["pherr_late_ps"], pherr_early=values["pherr_early_ps"],
            r=values["r_kohm"], c1=values["c1_pf"], c2=values["c2_pf"],
            divider_delay=values["delay_ps"],
        )
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from error
