"""The ring bench's figures in measure.py: ripple fit, tuning curves and bands."""

import math

import numpy as np
import pytest

import measure
from measure import MeasureError

NS = 1e-9
PS = 1e-12
MHZ = 1e6
RIPPLE = 20e6


def modulated_edges(period, amplitude, phase_deg, growth=0.0, count=1600):
    """Edges whose period, read at its middle m, is period x (1 + growth x m / span) + amplitude x
    sin(2 pi 20 MHz m + phase)."""
    span = count * period
    omega = 2 * math.pi * RIPPLE
    phase = math.radians(phase_deg)
    edges = [0.0]
    for _ in range(count):
        step = period
        for _ in range(50):
            middle = edges[-1] + step / 2
            step = period * (1 + growth * middle / span) + amplitude * math.sin(omega * middle + phase)
        edges.append(edges[-1] + step)
    return np.array(edges)


# sine_fit

@pytest.mark.parametrize("amplitude, phase", [(10 * PS, 30.0), (10 * PS, -60.0), (5 * PS, 150.0)])
def test_sine_fit_reads_amplitude_and_phase(amplitude, phase):
    fit_amplitude, mean, fit_phase, drift = measure.sine_fit(modulated_edges(1.25 * NS, amplitude, phase), RIPPLE)
    assert fit_amplitude == pytest.approx(amplitude, rel=1e-6)
    assert mean == pytest.approx(1.25 * NS, rel=1e-6)
    assert fit_phase == pytest.approx(phase, abs=1e-3)
    assert drift == pytest.approx(0.0, abs=1e-6)


def test_sine_fit_reads_the_drift():
    edges = modulated_edges(1.25 * NS, 10 * PS, 0.0, growth=0.01)
    fit_amplitude, _, fit_phase, drift = measure.sine_fit(edges, RIPPLE)
    assert drift == pytest.approx(0.01, rel=2e-2)
    assert fit_amplitude == pytest.approx(10 * PS, rel=1e-3)
    assert fit_phase == pytest.approx(0.0, abs=0.1)


def test_sine_fit_of_a_steady_ring_reads_no_ripple():
    fit_amplitude, mean, _, drift = measure.sine_fit(np.arange(400) * 1.25 * NS, RIPPLE)
    assert fit_amplitude < 1e-6 * PS
    assert mean == pytest.approx(1.25 * NS)


@pytest.mark.parametrize("edges, frequency", [
    (np.arange(5) * NS, RIPPLE),
    (np.arange(20) * NS, 0.0),
    (np.arange(20) * NS, math.nan),
    (np.concatenate([np.arange(10), [9.0], np.arange(10, 20)]) * NS, RIPPLE),
])
def test_sine_fit_rejects_garbled_input(edges, frequency):
    with pytest.raises(MeasureError):
        measure.sine_fit(edges, frequency)


# cycle_means

def test_cycle_means_of_a_ramp():
    t = np.linspace(0, 10 * NS, 1001)
    wave = 2e9 * t
    means = measure.cycle_means(t, wave, np.array([1.0, 2.0, 4.0, 7.0]) * NS)
    assert means == pytest.approx([3.0, 6.0, 11.0], rel=1e-9)


def test_cycle_means_remove_the_cycle_ripple():
    period = 1.25 * NS
    t = np.linspace(0, 8 * period, 8001)
    wave = 0.5 + 0.2 * np.sin(2 * math.pi * t / period) + 0.01 * t / t[-1]
    means = measure.cycle_means(t, wave, np.arange(9) * period)
    expected = 0.5 + 0.01 * (np.arange(8) + 0.5) / 8
    assert means == pytest.approx(expected, abs=1e-7)


@pytest.mark.parametrize("edges", [[1e-9], [1e-9, 12e-9], [-1e-9, 2e-9], [2e-9, 1e-9], [1e-9, math.nan]])
def test_cycle_means_reject_garbled_edges(edges):
    t = np.linspace(0, 10 * NS, 101)
    with pytest.raises(MeasureError):
        measure.cycle_means(t, np.ones(101), edges)


def test_cycle_means_reject_a_short_wave():
    t = np.linspace(0, 10 * NS, 101)
    with pytest.raises(MeasureError):
        measure.cycle_means(t, np.ones(100), [1e-9, 2e-9])


# ripple_pkpk

def slow_and_fast(slow_amplitude, fast_amplitude):
    period = 1.25 * NS
    t = np.linspace(0, 80 * period, 80001)
    wave = 0.9 + slow_amplitude * np.sin(2 * math.pi * RIPPLE * t) + fast_amplitude * np.sin(2 * math.pi * t / period)
    return t, wave, np.arange(81) * period


@pytest.mark.parametrize("slow, fast", [(2e-3, 0.3), (5e-3, 0.05)])
def test_ripple_pkpk_reads_the_slow_ripple_only(slow, fast):
    t, wave, edges = slow_and_fast(slow, fast)
    # cycle means sit half a cycle off the sine's peaks, which costs 0.3 % of its amplitude
    assert measure.ripple_pkpk(t, wave, edges) == pytest.approx(2 * slow, rel=5e-3)


def test_ripple_pkpk_of_a_still_node_is_zero():
    t, wave, edges = slow_and_fast(0.0, 0.3)
    assert measure.ripple_pkpk(t, wave, edges) < 1e-9


@pytest.mark.parametrize("edges", [[1e-9, 2e-9], [1e-9, 3e-9, 2e-9], [1e-9, 2e-9, 200e-9], [1e-9, math.nan, 3e-9]])
def test_ripple_pkpk_rejects_garbled_edges(edges):
    t, wave, _ = slow_and_fast(1e-3, 0.1)
    with pytest.raises(MeasureError):
        measure.ripple_pkpk(t, wave, edges)


def test_ripple_pkpk_rejects_a_short_wave():
    t, wave, edges = slow_and_fast(1e-3, 0.1)
    with pytest.raises(MeasureError):
        measure.ripple_pkpk(t, wave[:-1], edges)


# crossing_voltage

def test_crossing_voltage_on_a_falling_curve():
    v = np.array([0.5, 0.6, 0.7, 0.8])
    f = np.array([1000, 950, 700, 650]) * MHZ
    assert measure.crossing_voltage(v, f, 800 * MHZ) == pytest.approx(0.66)
    assert measure.crossing_voltage(v, f, 975 * MHZ) == pytest.approx(0.55)


def test_crossing_voltage_on_a_rising_curve():
    v = np.array([0.5, 0.6, 0.7, 0.8])
    f = np.array([650, 700, 950, 1000]) * MHZ
    assert measure.crossing_voltage(v, f, 800 * MHZ) == pytest.approx(0.64)


def test_crossing_voltage_is_nan_out_of_reach_or_across_a_gap():
    v = np.array([0.5, 0.6, 0.7, 0.8])
    assert math.isnan(measure.crossing_voltage(v, np.array([1000, 950, 700, 650]) * MHZ, 1200 * MHZ))
    assert math.isnan(measure.crossing_voltage(v, np.array([1000, 950, math.nan, 650]) * MHZ, 800 * MHZ))
    assert measure.crossing_voltage(v, np.array([math.nan, 950, 700, 650]) * MHZ, 800 * MHZ) == pytest.approx(0.66)


@pytest.mark.parametrize("v, f, target", [
    ([0.5, 0.6, 0.7], [900e6, 800e6], 850e6),
    ([0.5, math.nan, 0.7], [900e6, 800e6, 700e6], 850e6),
    ([0.5, 0.6, 0.7], [900e6, 800e6, 700e6], math.nan),
])
def test_crossing_voltage_rejects_garbled_input(v, f, target):
    with pytest.raises(MeasureError):
        measure.crossing_voltage(v, f, target)


# pick_band

VGRID = np.linspace(0.5, 1.0, 6)


def band_through(vcross):
    """A falling tuning curve, -1 GHz/V, that passes 800 MHz at vcross."""
    return 800 * MHZ - 1e9 * (VGRID - vcross)


@pytest.mark.parametrize("order", [(0.6, 0.8, 0.52), (0.52, 0.6, 0.8), (0.8, 0.6, 0.52)])
def test_pick_band_takes_the_band_nearest_mid_window(order):
    curves = [band_through(x) for x in order]
    band, v = measure.pick_band(curves, VGRID, 800 * MHZ, 0.55, 0.95)
    assert band == order.index(0.8)
    assert v == pytest.approx(0.8)


def test_pick_band_leaves_out_a_band_outside_the_window():
    curves = [band_through(0.97), band_through(0.6)]
    band, v = measure.pick_band(curves, VGRID, 800 * MHZ, 0.55, 0.95)
    assert (band, v) == (1, pytest.approx(0.6))


def test_pick_band_finds_none():
    band, v = measure.pick_band([band_through(0.3), band_through(0.97)], VGRID, 800 * MHZ, 0.55, 0.95)
    assert band is None
    assert math.isnan(v)


def test_pick_band_rejects_garbled_input():
    with pytest.raises(MeasureError):
        measure.pick_band([], VGRID, 800 * MHZ, 0.55, 0.95)
    with pytest.raises(MeasureError):
        measure.pick_band([band_through(0.8)], VGRID, 800 * MHZ, 0.95, 0.55)
    with pytest.raises(MeasureError):
        measure.pick_band([band_through(0.8)[:-1]], VGRID, 800 * MHZ, 0.55, 0.95)


# mid_slope

def test_mid_slope_uses_the_middle_neighbours():
    v = np.array([0.5, 0.6, 0.7, 0.8, 0.9])
    f = np.array([1200, 1000, 900, 700, 100]) * MHZ
    assert measure.mid_slope(v, f) == pytest.approx(-1500 * MHZ)
    assert measure.mid_slope(v, f[::-1]) == pytest.approx(1500 * MHZ)


@pytest.mark.parametrize("v, f", [
    ([0.5, 0.6, 0.7, 0.8], [4.0, 3.0, 2.0, 1.0]),
    ([0.5], [1.0]),
    ([0.5, 0.6, 0.7], [2.0, 1.0]),
])
def test_mid_slope_rejects_garbled_input(v, f):
    with pytest.raises(MeasureError):
        measure.mid_slope(v, f)


# overlap_pct

def band(low_mhz, high_mhz):
    """A falling tuning curve from high_mhz to low_mhz."""
    return np.linspace(high_mhz, low_mhz, 5) * MHZ


def test_overlap_uses_the_narrower_band_first_or_last():
    assert measure.overlap_pct([band(400, 500), band(450, 950)]) == pytest.approx(50.0)
    assert measure.overlap_pct([band(100, 500), band(450, 550)]) == pytest.approx(50.0)


@pytest.mark.parametrize("curves, worst", [
    ([band(200, 500), band(480, 900), band(820, 1300)], 20 / 300 * 100),
    ([band(200, 500), band(440, 900), band(880, 1300)], 20 / 420 * 100),
])
def test_overlap_takes_the_worst_pair_first_or_last(curves, worst):
    assert measure.overlap_pct(curves) == pytest.approx(worst)


def test_overlap_of_a_hole_is_negative():
    assert measure.overlap_pct([band(229, 424), band(434, 790)]) == pytest.approx(-10 / 195 * 100)


@pytest.mark.parametrize("curves", [
    [band(400, 500)],
    [band(400, 500), np.array([900, math.nan, 450]) * MHZ],
    [band(400, 500), np.full(5, 480 * MHZ)],
    [band(400, 500), np.array([])],
])
def test_overlap_rejects_garbled_input(curves):
    with pytest.raises(MeasureError):
        measure.overlap_pct(curves)


# gain_ratio

V4 = np.array([0.5, 0.6, 0.7, 0.8])
STEEPENING = np.array([1000, 990, 970, 930]) * MHZ
EVEN = np.array([1000, 990, 975, 963]) * MHZ


@pytest.mark.parametrize("curves", [[STEEPENING, EVEN], [EVEN, STEEPENING]])
def test_gain_ratio_takes_the_worst_band_first_or_last(curves):
    assert measure.gain_ratio(curves, V4) == pytest.approx(4.0)


def test_gain_ratio_uses_slopes_not_steps():
    assert measure.gain_ratio([np.array([1000, 900, 700]) * MHZ], np.array([0.5, 0.6, 0.8])) == pytest.approx(1.0)
    assert measure.gain_ratio([np.array([700, 900, 1000]) * MHZ], np.array([0.5, 0.7, 0.8])) == pytest.approx(1.0)


@pytest.mark.parametrize("bad", [
    np.array([1000, 990, 995, 980]) * MHZ,
    np.array([1000, 990, 990, 980]) * MHZ,
    np.array([1000, math.nan, 990, 980]) * MHZ,
])
def test_gain_ratio_of_a_fold_or_stopped_ring_is_nan(bad):
    assert math.isnan(measure.gain_ratio([EVEN, bad], V4))
    assert math.isnan(measure.gain_ratio([bad, EVEN], V4))


@pytest.mark.parametrize("curves, v", [
    ([], V4),
    ([EVEN[:-1]], V4),
    ([EVEN], np.array([0.5, 0.7, 0.6, 0.8])),
    ([EVEN], np.array([0.5, 0.6, 0.6, 0.8])),
])
def test_gain_ratio_rejects_garbled_input(curves, v):
    with pytest.raises(MeasureError):
        measure.gain_ratio(curves, v)
