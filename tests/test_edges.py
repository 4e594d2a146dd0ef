"""Edges, delays and the loop bench's figures in measure.py."""

import math

import numpy as np
import pytest

import measure
from measure import MeasureError

NS = 1e-9
PS = 1e-12


def triangle():
    """0 V to 1 V and back every 2 ns, with points only at the corners."""
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    return t, v


# crossings

def test_crossings_rising_and_falling():
    t, v = triangle()
    assert measure.crossings(t, v, 0.25, rising=True) == pytest.approx(np.array([0.25, 2.25]) * NS, abs=1e-18)
    assert measure.crossings(t, v, 0.25, rising=False) == pytest.approx(np.array([1.75, 3.75]) * NS, abs=1e-18)


def test_crossings_follow_the_level():
    t, v = triangle()
    assert measure.crossings(t, v, 0.75)[0] == pytest.approx(0.75 * NS, abs=1e-18)


def sine_span():
    """Points every 1 ps from 0.5 ns to 9 ns, so no edge falls on the record's ends."""
    return np.linspace(0.5 * NS, 9 * NS, 8501)


def test_crossings_of_a_sine():
    t = sine_span()
    v = 0.9 + 0.9 * np.sin(2 * math.pi * 250e6 * t)
    rise = measure.crossings(t, v, 0.9, rising=True)
    fall = measure.crossings(t, v, 0.9, rising=False)
    assert rise == pytest.approx(np.array([4.0, 8.0]) * NS, abs=1e-16)
    assert fall == pytest.approx(np.array([2.0, 6.0]) * NS, abs=1e-16)


def test_crossings_with_no_edge_are_empty():
    t = np.linspace(0, 1 * NS, 11)
    assert measure.crossings(t, np.full(11, 0.2), 0.5).size == 0


@pytest.mark.parametrize("t, v, level", [
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0], 0.5),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.5),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5),
    ([0.0], [0.0], 0.5),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], math.nan),
])
def test_crossings_reject_garbled_input(t, v, level):
    with pytest.raises(MeasureError):
        measure.crossings(t, v, level)


# diff_crossings

def test_diff_crossings_ignore_common_mode():
    t = sine_span()
    swing = 0.2 * np.sin(2 * math.pi * 250e6 * t)
    vp, vn = 1.2 + swing, 1.2 - swing
    assert measure.diff_crossings(t, vp, vn, True) == pytest.approx(np.array([4.0, 8.0]) * NS, abs=1e-16)
    assert measure.diff_crossings(t, vp, vn, False) == pytest.approx(np.array([2.0, 6.0]) * NS, abs=1e-16)


def test_diff_crossings_swapped_pair_swaps_edges():
    t = sine_span()
    swing = 0.2 * np.sin(2 * math.pi * 250e6 * t)
    assert measure.diff_crossings(t, 1.2 - swing, 1.2 + swing, True) == pytest.approx(
        np.array([2.0, 6.0]) * NS, abs=1e-16)


def test_diff_crossings_reject_a_short_leg():
    t = np.linspace(0, 1 * NS, 11)
    with pytest.raises(MeasureError):
        measure.diff_crossings(t, np.zeros(11), np.zeros(10))


# phase_errors

def test_phase_error_is_positive_for_a_late_feedback():
    ref = np.arange(10) * 10 * NS
    assert measure.phase_errors(ref, ref + 30 * PS, 10 * NS) == pytest.approx(np.full(10, 30 * PS), abs=1e-18)
    assert measure.phase_errors(ref, ref - 30 * PS, 10 * NS) == pytest.approx(np.full(10, -30 * PS), abs=1e-18)


@pytest.mark.parametrize("fb_offsets", [(-2 * NS, 1 * NS), (2 * NS, -1 * NS)])
def test_phase_error_takes_the_nearest_feedback_edge(fb_offsets):
    ref = np.array([20.0]) * NS
    fb = np.sort(ref[0] + np.array(fb_offsets))
    nearest = min(fb_offsets, key=abs)
    assert measure.phase_errors(ref, fb, 10 * NS)[0] == pytest.approx(nearest, abs=1e-18)


def test_phase_error_is_infinite_without_a_feedback_edge():
    ref = np.array([0.0, 10.0, 20.0]) * NS
    fb = np.array([0.1, 26.0]) * NS
    errors = measure.phase_errors(ref, fb, 10 * NS)
    assert errors[0] == pytest.approx(0.1 * NS)
    assert math.isinf(errors[1])
    assert math.isinf(errors[2])


@pytest.mark.parametrize("ref, fb, period", [
    ([], [1e-9], 10e-9),
    ([0.0, 10e-9], [1e-9, math.nan], 10e-9),
    ([0.0, 10e-9], [2e-9, 1e-9], 10e-9),
    ([0.0, 10e-9], [1e-9], 0.0),
    ([0.0, 10e-9], [1e-9], math.nan),
])
def test_phase_errors_reject_garbled_input(ref, fb, period):
    with pytest.raises(MeasureError):
        measure.phase_errors(ref, fb, period)


# lock_time

def test_lock_time_is_the_edge_that_completes_the_run():
    ref = np.arange(10) * 10 * NS
    errors = np.array([200, 50, -50, 50, -150, 50, -50, 100, 50, 50]) * PS
    assert measure.lock_time(ref, errors, 100 * PS, 4) == pytest.approx(80 * NS)
    assert measure.lock_time(ref, errors, 100 * PS, 3) == pytest.approx(30 * NS)


def test_lock_time_is_none_when_never_met():
    ref = np.arange(6) * 10 * NS
    errors = np.array([50, 50, 150, 50, 50, math.inf]) * PS
    assert measure.lock_time(ref, errors, 100 * PS, 3) is None


def test_lock_time_rejects_mismatched_input():
    with pytest.raises(MeasureError):
        measure.lock_time(np.arange(5) * 10 * NS, np.zeros(4), 100 * PS, 2)
    with pytest.raises(MeasureError):
        measure.lock_time(np.arange(5) * 10 * NS, np.zeros(5), 100 * PS, 0)


# settled_window

def test_settled_window_starts_after_the_lock_condition():
    ref = np.arange(60) * 10 * NS
    fb = ref + np.where(np.arange(60) < 10, 300 * PS, -20 * PS)
    errors, start = measure.settled_window(ref, fb, 10 * NS, bound=100 * PS, cycles=32, after=1e-6)
    assert errors[0] == pytest.approx(300 * PS, abs=1e-18)
    assert errors[-1] == pytest.approx(-20 * PS, abs=1e-18)
    assert start == pytest.approx(410 * NS + 1e-6)


def test_settled_window_has_no_start_without_lock():
    ref = np.arange(40) * 10 * NS
    errors, start = measure.settled_window(ref, ref + 150 * PS, 10 * NS)
    assert start is None
    assert errors == pytest.approx(np.full(40, 150 * PS), abs=1e-18)


# edge_delays

def test_edge_delays_from_each_edge_to_the_next():
    source = np.arange(10) * NS
    delays = measure.edge_delays(source, source + 0.25 * NS, 2 * NS, 5 * NS)
    assert delays == pytest.approx(np.full(4, 0.25 * NS), abs=1e-18)


def test_edge_delays_swapped_direction_reads_the_rest_of_the_period():
    source = np.arange(10) * NS
    delays = measure.edge_delays(source + 0.25 * NS, source, 2 * NS, 5 * NS)
    assert delays == pytest.approx(np.full(3, 0.75 * NS), abs=1e-18)


def test_edge_delays_drop_edges_with_no_follower():
    source = np.arange(10) * NS
    target = np.array([2.25, 3.25]) * NS
    assert measure.edge_delays(source, target, 2 * NS, 5 * NS) == pytest.approx(np.full(2, 0.25 * NS), abs=1e-18)


@pytest.mark.parametrize("source, target", [
    ([1e-9, 2e-9], []),
    ([1e-9, math.nan], [1.5e-9, 2.5e-9]),
    ([2e-9, 1e-9], [1.5e-9, 2.5e-9]),
])
def test_edge_delays_reject_garbled_input(source, target):
    with pytest.raises(MeasureError):
        measure.edge_delays(source, target, 0.0, 1e-8)


# periods, period_jitter, mean_frequency

@pytest.mark.parametrize("spans_ps", [(1250, 1260, 1240, 1250), (1240, 1250, 1250, 1260)])
def test_period_jitter_is_peak_to_peak(spans_ps):
    rise = np.concatenate([[0.0], np.cumsum(spans_ps)]) * PS
    assert measure.periods(rise) == pytest.approx(np.array(spans_ps) * PS, abs=1e-18)
    assert measure.period_jitter(rise) == pytest.approx(20 * PS, abs=1e-18)
    assert measure.mean_frequency(rise) == pytest.approx(800e6)


def test_period_jitter_needs_two_periods():
    with pytest.raises(MeasureError):
        measure.period_jitter([0.0, 1.25e-9])


@pytest.mark.parametrize("rise", [[0.0], [0.0, 1e-9, 1e-9], [0.0, math.nan, 2e-9], [0.0, 2e-9, 1e-9]])
def test_edge_lists_reject_garbled_input(rise):
    with pytest.raises(MeasureError):
        measure.mean_frequency(rise)
    with pytest.raises(MeasureError):
        measure.period_jitter(rise)


# duty_range

@pytest.mark.parametrize("highs", [(0.4, 0.6, 0.5), (0.6, 0.5, 0.4)])
def test_duty_range_both_orders(highs):
    rise = np.arange(4) * 1.25 * NS
    fall = rise[:-1] + np.array(highs) * 1.25 * NS
    assert measure.duty_range(rise, fall) == pytest.approx((0.4, 0.6))


def test_duty_range_reads_high_time_not_low_time():
    rise = np.arange(5) * 1.25 * NS
    fall = rise + 0.4 * 1.25 * NS
    assert measure.duty_range(rise, fall) == pytest.approx((0.4, 0.4))
    assert measure.duty_range(fall, rise) == pytest.approx((0.6, 0.6))


def test_duty_range_skips_a_period_with_a_glitch():
    rise = np.arange(4) * NS
    fall = np.array([0.5, 1.2, 1.4, 2.45]) * NS
    assert measure.duty_range(rise, fall) == pytest.approx((0.45, 0.5))


@pytest.mark.parametrize("fall", [[], [0.5e-9, math.nan], [5e-9, 6e-9]])
def test_duty_range_rejects_missing_falls(fall):
    with pytest.raises(MeasureError):
        measure.duty_range(np.arange(4) * NS, fall)


# mean_power

def sine_record(periods=5, points=1000, period=10 * NS):
    return np.linspace(0, periods * period, periods * points + 1), period


def test_mean_power_over_whole_periods():
    t, period = sine_record()
    current = 2e-3 + 1e-3 * np.sin(2 * math.pi * t / period)
    assert measure.mean_power(t, np.full(t.size, 1.8), current, 0.0, t[-1]) == pytest.approx(3.6e-3, rel=1e-9)
    assert measure.mean_power(t, np.full(t.size, 1.8), -current, 0.0, t[-1]) == pytest.approx(-3.6e-3, rel=1e-9)


def test_mean_power_keeps_to_its_span():
    t, period = sine_record()
    current = np.where(t < 2 * period, 10e-3, 2e-3)
    assert measure.mean_power(t, np.full(t.size, 1.8), current, 2 * period, t[-1]) == pytest.approx(3.6e-3, rel=1e-9)


def test_mean_power_multiplies_voltage_and_current():
    t, period = sine_record()
    voltage = 1.8 + 0.1 * np.sin(2 * math.pi * t / period)
    current = 2e-3 + 1e-3 * np.sin(2 * math.pi * t / period)
    # mean of the product: 1.8 x 2 mA + 0.1 x 1 mA / 2
    assert measure.mean_power(t, voltage, current, 0.0, t[-1]) == pytest.approx(3.65e-3, rel=1e-6)


def test_mean_power_rejects_an_empty_span_and_bad_values():
    t, period = sine_record()
    with pytest.raises(MeasureError):
        measure.mean_power(t, np.ones(t.size), np.ones(t.size), 2.0001 * NS, 2.0002 * NS)
    current = np.ones(t.size)
    current[7] = math.nan
    with pytest.raises(MeasureError):
        measure.mean_power(t, np.ones(t.size), current, 0.0, t[-1])
    with pytest.raises(MeasureError):
        measure.mean_power(t, np.ones(t.size - 1), np.ones(t.size), 0.0, t[-1])


# pedestal

@pytest.mark.parametrize("spike_at", [0.1, 0.9])
def test_pedestal_worst_wherever_it_falls(spike_at):
    t, period = sine_record()
    bias = np.full(t.size, 1.0)
    hold = bias + 1e-3 - 4e-3 * (np.abs(t - spike_at * t[-1]) < 0.01 * period)
    mean, worst = measure.pedestal(t, hold, bias, 0.0, t[-1])
    assert worst == pytest.approx(3e-3, rel=1e-9)
    assert mean == pytest.approx(1e-3, rel=2e-2)


@pytest.mark.parametrize("sign", [1, -1])
def test_pedestal_mean_and_worst(sign):
    t, period = sine_record()
    bias = 1.0 + 0.1 * np.sin(2 * math.pi * t / (3 * period))
    hold = bias + sign * (2e-3 + 1e-3 * np.sin(2 * math.pi * t / period))
    mean, worst = measure.pedestal(t, hold, bias, 0.0, t[-1])
    assert mean == pytest.approx(2e-3, rel=1e-6)
    assert worst == pytest.approx(3e-3, rel=1e-6)


def test_pedestal_keeps_to_its_span():
    t, period = sine_record()
    bias = np.full(t.size, 1.0)
    hold = bias + np.where(t < period, 50e-3, 2e-3)
    mean, worst = measure.pedestal(t, hold, bias, period, t[-1])
    assert (mean, worst) == pytest.approx((2e-3, 2e-3), rel=1e-9)


def test_pedestal_rejects_an_empty_span_and_bad_values():
    t, period = sine_record()
    with pytest.raises(MeasureError):
        measure.pedestal(t, np.ones(t.size), np.ones(t.size), t[-1] + NS, t[-1] + 2 * NS)
    hold = np.ones(t.size)
    hold[3] = math.inf
    with pytest.raises(MeasureError):
        measure.pedestal(t, hold, np.ones(t.size), 0.0, t[-1])
