"""The random jitter bench's measurements (benches/noise.py) on signals with known answers."""

import math
import re

import numpy as np
import pytest

import noise

PERIOD = 1.25e-9


def edge_train(shifts, kick_times, start=20e-9, stop=80e-9, half=0.52):
    """Rising and falling edges of a ring that moves later by shifts[k] at kick_times[k]."""
    rising = np.arange(start, stop, PERIOD)
    falling = rising + half * PERIOD
    delay = lambda t: sum(shift for shift, time in zip(shifts, kick_times) if t > time)  # noqa: E731
    return np.array([t + delay(t) for t in rising]), np.array([t + delay(t) for t in falling])


def test_edge_regression_reads_each_kick_shift_and_its_sign():
    kicks = [30e-9, 40.3e-9, 51e-9]
    shifts = [3.0e-12, -1.2e-12, 0.4e-12]
    rising, falling = edge_train(shifts, kicks)
    windows = [(20e-9, kicks[0]), (kicks[0] + PERIOD, kicks[1]), (kicks[1] + PERIOD, kicks[2]), (kicks[2] + PERIOD, 80e-9)]
    intercepts, period, residual = noise.edge_regression(rising, falling, windows, PERIOD)
    assert np.diff(intercepts) == pytest.approx(shifts, abs=1e-16)
    assert period == pytest.approx(PERIOD, rel=1e-12)
    assert residual < 1e-16


def test_edge_regression_needs_edges_in_every_window():
    rising, falling = edge_train([1e-12], [30e-9])
    with pytest.raises(noise.NoiseError):
        noise.edge_regression(rising, falling, [(20e-9, 30e-9), (30.1e-9, 30.2e-9)], PERIOD)


def test_white_and_flicker_parts_of_a_known_density():
    f = np.geomspace(1e3, 1e8, 51)
    white, flicker, misfit = noise.white_flicker(f, 2e-21 + 3e-16 / f)
    assert white == pytest.approx(2e-21, rel=1e-6)
    assert flicker == pytest.approx(3e-16, rel=1e-6)
    assert misfit < 1e-6
    white, flicker, _ = noise.white_flicker(f, np.full(f.size, 5e-22))
    assert white == pytest.approx(5e-22, rel=1e-6) and flicker == pytest.approx(0.0, abs=1e-30)


def test_a_fit_with_no_points_or_a_zero_density_fails():
    f = np.geomspace(1e3, 1e8, 51)
    with pytest.raises(noise.NoiseError):
        noise.white_flicker(f, np.zeros(f.size))
    with pytest.raises(noise.NoiseError):
        noise.white_flicker(f, 1e-21 + 0 * f, band=(2e8, 3e8))


def test_kick_source_carries_the_asked_charge():
    line = noise.kick_source([10e-9, 20e-9], [2e-15, 4e-15])
    values = [float(x) for x in re.findall(r"[-+\d.eE]+", line.split("PWL(")[1].replace("\n+", " "))]
    t, i = np.array(values[0::2]), np.array(values[1::2])
    first = t < 15e-9
    assert np.trapezoid(i[first], t[first]) == pytest.approx(2e-15, rel=1e-9)
    assert np.trapezoid(i[~first], t[~first]) == pytest.approx(4e-15, rel=1e-9)
    assert line.startswith("IISF vss tapp")


def test_kick_plan_puts_each_kick_centre_at_its_phase():
    free = dict(period=1.2491e-9, edge=23.4e-9)
    starts, charges = noise.kick_plan(free)
    centres = np.array([noise.kick_center(start) for start in starts])
    phases = np.mod((centres - free["edge"]) / free["period"], 1.0)
    expected = [index / noise.KICKS for index in range(noise.KICKS)] + list(noise.LINEARITY_PHASES)
    assert np.minimum(abs(phases - expected), 1 - abs(phases - expected)) == pytest.approx(0, abs=1e-9)
    assert starts[0] > noise.FREE_RUN
    assert np.all(np.diff(starts) > (noise.KICK_SPACING - 1) * free["period"])
    assert charges[-1] == pytest.approx(2 * noise.KICK_CHARGE)
    assert math.isclose(charges[0], noise.KICK_CHARGE)


def test_isf_from_edges_reads_a_delay_as_a_negative_phase_at_the_kick_phase():
    free = dict(period=PERIOD, edge=23.75e-9)
    starts, charges = noise.kick_plan(free)
    # h(theta) = -1e12 (1.5 + cos 2 pi theta) rad/C, a delay at every phase; each kick's shift in seconds
    isf = lambda theta: -1e12 * (1.5 + np.cos(2 * np.pi * theta))  # noqa: E731
    centres = np.array([noise.kick_center(start) for start in starts])
    theta = np.mod((centres - free["edge"]) / PERIOD, 1.0)
    shifts = -isf(theta) * charges * PERIOD / (2 * np.pi)
    read_from = noise.FREE_RUN - 4 * PERIOD
    # edges move by the shifts of the kicks before them, so the kick phases move too
    rising = np.arange(free["edge"] - 4 * PERIOD, starts[-1] + 4 * PERIOD, PERIOD)
    moved = np.array([t + shifts[centres < t].sum() for t in rising])
    result = noise.isf_from_edges(moved, moved + 0.5 * PERIOD, starts, charges, PERIOD, read_from)
    assert result["isf"][0] == pytest.approx(-2.5e12, rel=2e-3)
    assert result["isf"][noise.KICKS // 2] == pytest.approx(-0.5e12, rel=2e-2)
    assert np.max(result["isf"]) < 0
    # the synthetic shifts follow the kicks' planned phases, the reading their phases on the moved edges
    assert result["linearity"] == pytest.approx([0.0] * len(noise.LINEARITY_PHASES), abs=0.03)
    # each kick's phase is read on the edges as the kicks before it moved them
    offset = np.mod(result["phase"] - np.arange(noise.KICKS) / noise.KICKS + 0.5, 1.0) - 0.5
    assert offset == pytest.approx(np.zeros(noise.KICKS), abs=0.02)


def test_timing_diffusion_of_a_random_walk():
    rng = np.random.default_rng(7)
    step_rms = 1e-12
    edges = np.arange(4000) * PERIOD + np.cumsum(rng.normal(0, step_rms, 4000)) + rng.normal(0, 0.1e-12, 4000)
    slope, period = noise.timing_diffusion(edges)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert slope == pytest.approx(step_rms ** 2 / PERIOD, rel=0.15)
    with pytest.raises(noise.NoiseError):
        noise.timing_diffusion(edges[:20])


def test_diffusion_prediction_of_a_flat_and_a_sine_isf():
    phases = np.arange(64) / 64
    flat = noise.diffusion_prediction({"phase": phases, "isf": np.full(64, 4e12)}, PERIOD, rms=1e-6, sample=1e-13)
    assert flat == pytest.approx(1e-12 * 1e-13 * 16e24 * (PERIOD / (2 * math.pi)) ** 2, rel=1e-6)
    # a sine ISF keeps half its peak squared, and slow samples lose its harmonics by sinc^4
    sine = {"phase": phases, "isf": 4e12 * np.sin(2 * np.pi * phases)}
    fast = noise.diffusion_prediction(sine, PERIOD, rms=1e-6, sample=1e-13)
    assert fast == pytest.approx(flat / 2, rel=3e-3)
    slow = noise.diffusion_prediction(sine, PERIOD, rms=1e-6, sample=PERIOD / 2)
    expected = 1e-12 * (PERIOD / 2) * 16e24 / 2 * np.sinc(0.5) ** 4 * (PERIOD / (2 * math.pi)) ** 2
    assert slow == pytest.approx(expected, rel=3e-3)
