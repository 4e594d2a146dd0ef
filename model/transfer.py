"""Open-loop gain of the loop in continuous time, its unity-gain frequency and phase margin."""

import cmath
import math

from scipy.optimize import brentq

from model.params import T_REF, ModelError

F_CK = 800e6

# The detector samples the phase once a REF cycle and the pump holds its charge over the cycle, a
# zero-order hold, which we take as its mean delay of half a REF period.
SAMPLING_DELAY = T_REF / 2


def filter_impedance(s, r, c1, c2):
    """R in series with C1, C2 across both."""
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(s, icp, kvco, r, c1, c2, n, delay=SAMPLING_DELAY):
    """L(s) = Icp |Kvco| Z(s) exp(-s delay) / (N s), Icp in A and Kvco in Hz/V (the detector's
    Icp / 2 pi a radian and the ring's 2 pi Kvco cancel)."""
    return icp * abs(kvco) * filter_impedance(s, r, c1, c2) * cmath.exp(-s * delay) / (n * s)


def unity_gain(icp, kvco, r, c1, c2, n, delay=SAMPLING_DELAY):
    """Unity-gain frequency in Hz. |L| falls with frequency throughout, so there is one crossing."""
    def log_gain(log_f):
        return math.log(abs(open_loop(2j * math.pi * math.exp(log_f), icp, kvco, r, c1, c2, n, delay)))

    low, high = math.log(1.0), math.log(1e12)
    if not log_gain(low) > 0 > log_gain(high):
        raise ModelError("the open-loop gain does not cross unity between 1 Hz and 1 THz")
    return math.exp(brentq(log_gain, low, high, xtol=1e-12))


def phase_margin(icp, kvco, r, c1, c2, n, delay=SAMPLING_DELAY):
    """180 degrees plus the phase of L at its unity-gain frequency."""
    # summed term by term: the delay can carry the phase past -180, where an angle would wrap
    w = 2 * math.pi * unity_gain(icp, kvco, r, c1, c2, n, delay)
    return math.degrees(math.atan(w * r * c1) - math.atan(w * r * c1 * c2 / (c1 + c2)) - w * delay)


def _loop_terms(params, band, code, n, f_ck):
    if not 0 <= code < len(params.icp_up):
        raise ModelError(f"pump code {code} does not exist")
    _, kvco = params.lock_point(band, f_ck)
    if not math.isfinite(kvco):
        raise ModelError(f"band {band} does not reach {f_ck / 1e6:.0f} MHz in its table")
    return params.icp(code), kvco, params.r, params.c1, params.c2, n


def bandwidth_hz(params, band, code, n=8, f_ck=F_CK):
    """Unity-gain frequency with a band's Kvco at f_ck and a pump code's mean current."""
    return unity_gain(*_loop_terms(params, band, code, n, f_ck))


def phase_margin_deg(params, band, code, n=8, f_ck=F_CK):
    return phase_margin(*_loop_terms(params, band, code, n, f_ck))
