"""Searches by count in measure.py, and the step count read from ngspice logs."""

import math

import pytest

import kt
import measure
from measure import MeasureError


# line_crossing

def test_line_crossing_of_a_falling_line():
    assert measure.line_crossing(0.5, 900e6, 0.7, 700e6, 800e6) == pytest.approx(0.6)


def test_line_crossing_in_either_order():
    assert measure.line_crossing(0.7, 700e6, 0.5, 900e6, 850e6) == pytest.approx(0.55)


@pytest.mark.parametrize("points", [(0.5, 800e6, 0.7, 800e6), (0.5, math.nan, 0.7, 700e6), (0.6, 1.0, 0.6, 2.0)])
def test_line_crossing_without_a_line_is_nan(points):
    assert math.isnan(measure.line_crossing(*points, 750e6))


# secant

def test_secant_finds_the_root_of_a_curve():
    calls = []

    def curve(x):
        calls.append(x)
        return 1.4e9 - 1.5e9 * x + 0.3e9 * x * x

    x, y, runs = measure.secant(curve, (0.4, curve(0.4)), (0.9, curve(0.9)), 800e6, 1e-6, 8)
    calls = calls[2:]
    assert y == pytest.approx(800e6, rel=1e-9)
    assert 1.4e9 - 1.5e9 * x + 0.3e9 * x * x == pytest.approx(800e6, rel=1e-9)
    assert runs == len(calls) <= 6


def test_secant_of_a_line_stops_after_two_runs():
    x, y, runs = measure.secant(lambda v: 2.0 * v + 1.0, (0.0, 1.0), (1.0, 3.0), 2.0, 1e-9, 5)
    assert (x, y, runs) == (pytest.approx(0.5), pytest.approx(2.0), 2)


def test_secant_stops_at_its_run_count():
    seen = []
    x, _, runs = measure.secant(lambda v: seen.append(v) or v ** 3, (1.0, 1.0), (1.1, 1.331), 8.0, 1e-12, 3)
    assert runs == 3 and len(seen) == 3 and x == seen[-1]


def test_secant_fails_on_a_missing_value():
    with pytest.raises(MeasureError):
        measure.secant(lambda v: math.nan, (0.0, 1.0), (1.0, 3.0), 2.0, 1e-6, 4)


def test_secant_fails_on_a_flat_pair():
    with pytest.raises(MeasureError):
        measure.secant(lambda v: v, (0.0, 1.0), (1.0, 1.0), 2.0, 1e-6, 4)


# bisect_flag

@pytest.mark.parametrize("threshold", [330.0, 212.0, 987.0])
def test_bisect_flag_brackets_the_threshold(threshold):
    calls = []

    def flagged(x):
        calls.append(x)
        return x >= threshold

    low, high = measure.bisect_flag(flagged, 50.0, 1000.0, 6)
    assert len(calls) == 6
    assert low < threshold <= high
    assert high - low == pytest.approx(950.0 / 64)


def test_bisect_flag_keeps_the_top_when_nothing_flags():
    assert measure.bisect_flag(lambda x: False, 50.0, 1000.0, 6)[1] == 1000.0


def test_bisect_flag_reaches_the_bottom_when_everything_flags():
    low, high = measure.bisect_flag(lambda x: True, 50.0, 1000.0, 6)
    assert low == 50.0 and high == pytest.approx(50.0 + 950.0 / 64)


@pytest.mark.parametrize("low, high, runs", [(1000.0, 50.0, 6), (50.0, 50.0, 6), (50.0, 1000.0, 0)])
def test_bisect_flag_rejects_a_bad_range(low, high, runs):
    with pytest.raises(MeasureError):
        measure.bisect_flag(lambda x: True, low, high, runs)


# top_passing

@pytest.mark.parametrize("last", [8, 9, 15, 22, 29])
def test_top_passing_finds_the_boundary(last):
    best, tried = measure.top_passing(lambda step: step <= last, range(8, 31))
    assert best == last
    assert len(tried) <= 7
    assert (last, True) in tried and (last + 1, False) in tried


def test_top_passing_with_every_value_passing_runs_once():
    best, tried = measure.top_passing(lambda step: True, range(8, 31))
    assert best == 30 and tried == [(30, True)]


def test_top_passing_with_the_bottom_failing_is_none():
    best, tried = measure.top_passing(lambda step: False, range(8, 31))
    assert best is None and tried == [(30, False), (8, False)]


@pytest.mark.parametrize("values", [[], [3, 2, 1], [1, 1, 2]])
def test_top_passing_needs_ascending_values(values):
    with pytest.raises(MeasureError):
        measure.top_passing(lambda step: True, values)


# data_rows

def test_data_rows_adds_every_analysis():
    log = "Doing analysis at TEMP = 27\nNo. of Data Rows : 2013\nbinary raw file\nNo. of Data Rows : 17\n"
    assert kt.data_rows(log) == 2030


def test_data_rows_of_a_log_without_analyses_is_zero():
    assert kt.data_rows("ngspice-45 done\n") == 0


@pytest.mark.parametrize("line", ["No. of Data Rows : 12x", "No. of Data Rows :", "No. of Data Rows : -3"])
def test_data_rows_fails_on_a_garbled_line(line):
    with pytest.raises(kt.SimError):
        kt.data_rows("No. of Data Rows : 5\n" + line + "\n")


# straddle

def walk(values, first, target):
    called = []

    def value_of(key):
        called.append(key)
        return values[key]

    return measure.straddle(value_of, range(len(values)), first, target), called


def test_straddle_walks_down_to_the_crossing():
    found, called = walk([0.40, 0.68, 0.90, 1.01], 2, 0.80)
    assert called == [2, 1]
    assert found == {2: 0.90, 1: 0.68}


def test_straddle_walks_up_to_the_crossing():
    found, called = walk([0.30, 0.45, 0.60, 0.83], 1, 0.80)
    assert called == [1, 2, 3]
    assert min(found, key=lambda k: abs(found[k] - 0.80)) == 3


def test_straddle_stops_at_the_last_key():
    found, called = walk([0.81, 0.85, 0.90, 0.95], 2, 0.80)
    assert called == [2, 1, 0]


def test_straddle_stops_at_a_nan():
    found, called = walk([0.10, math.nan, 0.90, 1.01], 2, 0.80)
    assert called == [2, 1]


def test_straddle_runs_every_key_after_a_nan_first():
    found, called = walk([0.40, 0.68, math.nan, 1.01], 2, 0.80)
    assert sorted(called) == [0, 1, 2, 3]


def test_straddle_needs_its_first_key():
    with pytest.raises(MeasureError):
        measure.straddle(lambda key: 0.0, range(4), 7, 0.8)


# bisect_flags

@pytest.mark.parametrize("thresholds", [(330.0, 212.0), (212.0, 330.0), (987.0, 51.0)])
def test_bisect_flags_brackets_each_threshold_in_step(thresholds):
    calls = []

    def flagged(xs):
        calls.append(list(xs))
        return [x >= t for x, t in zip(xs, thresholds)]

    found = measure.bisect_flags(flagged, 50.0, 1000.0, 6, 2)
    assert len(calls) == 6 and all(len(c) == 2 for c in calls)
    for (low, high), threshold in zip(found, thresholds):
        assert low < threshold <= high
        assert high - low == pytest.approx(950.0 / 64)


def test_bisect_flags_agrees_with_bisect_flag():
    single = measure.bisect_flag(lambda x: x >= 412.0, 50.0, 1000.0, 6)
    both = measure.bisect_flags(lambda xs: [x >= 412.0 for x in xs], 50.0, 1000.0, 6, 2)
    assert both == [single, single]


@pytest.mark.parametrize("low, high, runs, count", [(1000.0, 50.0, 6, 2), (50.0, 1000.0, 0, 2), (50.0, 1000.0, 6, 0)])
def test_bisect_flags_rejects_a_bad_range(low, high, runs, count):
    with pytest.raises(MeasureError):
        measure.bisect_flags(lambda xs: [True] * len(xs), low, high, runs, count)


def test_bisect_flags_rejects_a_short_answer():
    with pytest.raises(MeasureError):
        measure.bisect_flags(lambda xs: [True], 50.0, 1000.0, 6, 2)
