"""The slave bench's trim-run reading, band choice and trim search, on a stand-in ring."""

import math

import numpy as np
import pytest

import kt
import slavesim as ss


def stand_in(monkeypatch, curve, calls, tail=0.0):
    """ss.trim_run reads f = curve(band, vc) and VBP = vc + 10 mV at its two levels, the second level
    `tail` slow as the bias's overshoot after the step makes it, and ss.search_run reads the same
    at its one level (a call with no step)."""
    def trim_run(band, v1, step=ss.TRIM_STEP, rough=False, slow=False):
        calls.append((band, v1, step))
        points = [(v1, curve(band, v1), v1 + 0.01), (v1 + step, curve(band, v1 + step) * (1 - tail), v1 + step + 0.01)]
        return points, -0.004, False

    def search_run(band, vc, slow=False):
        calls.append((band, vc, None))
        return vc, curve(band, vc), vc + 0.01

    monkeypatch.setattr(ss, "trim_run", trim_run)
    monkeypatch.setattr(ss, "search_run", search_run)


def line(gain):
    # a falling line through 800 MHz at 0.81 V in band 2, bands 0.15 V apart
    return lambda band, vc: 800e6 * (1 - gain * (vc - 0.81 - 0.15 * (band - 2)))


def bent(band, vc):
    x = vc - 0.81 - 0.15 * (band - 2)
    return 800e6 * (1 - 1.6 * x - 0.4 * x * x)


def test_band_two_near_mid_window_runs_alone(monkeypatch):
    calls = []
    stand_in(monkeypatch, line(1.6), calls)
    band, points, drift, slow, estimate = ss.pick_band(0.55, 1.05)
    assert band == 2 and list(estimate) == [2] and calls == [(2, 0.8, ss.TRIM_STEP)]
    assert estimate[2] == pytest.approx(0.81) and drift == -0.004 and not slow
    assert [p[0] for p in points] == pytest.approx([0.8, 0.8 + ss.TRIM_STEP])


def test_band_two_far_from_mid_window_walks_to_the_straddle(monkeypatch):
    calls = []
    stand_in(monkeypatch, lambda band, vc: line(1.6)(band, vc - 0.09), calls)
    band, _, _, _, estimate = ss.pick_band(0.55, 1.05)
    # the 800 MHz voltages sit 90 mV higher: band 2 at 0.90 V, band 1 at 0.75 V
    assert sorted(estimate) == [1, 2] and len(calls) == 2
    assert estimate[1] == pytest.approx(0.75) and estimate[2] == pytest.approx(0.90)
    assert band == 1


def test_predict_takes_the_two_points_nearest_800_mhz_in_either_order():
    near = [(0.80, 812e6, 0.81), (0.815, 794e6, 0.825)]
    far = (0.70, 950e6, 0.70)
    for points in ([far, *near], [*near, far], [near[1], far, near[0]]):
        vc, vbp, span = ss.predict(points)
        assert vc == pytest.approx(0.81)
        assert vbp == pytest.approx(0.82)
        assert span == pytest.approx(0.015 * 0.0075)


def test_predict_without_two_finite_points():
    vc, vbp, span = ss.predict([(0.8, math.nan, 0.81), (0.815, 794e6, 0.825)])
    assert math.isnan(vc) and math.isnan(vbp) and math.isnan(span)


def test_trim_never_takes_the_band_runs_own_line(monkeypatch):
    calls = []
    # 6.3 and 3.8 % above 800 MHz, within the span, but the second level reads 0.2 % slow from the
    # bias's overshoot, and the band run's own line misses 800 MHz by 4.8e-3
    stand_in(monkeypatch, bent, calls, tail=0.002)
    points = ss.trim_run(2, 0.7701)[0]
    calls.clear()
    vc, _, span = ss.predict(points)
    assert span < ss.PREDICT_SPAN ** 2 and abs(bent(2, vc) / 800e6 - 1) > 2 * ss.TRIM_TOL
    vc, vbp, runs, _ = ss.trim(2, 0.55, 1.05, points)
    # the search run's point lies 4.8e-3 off, and its line with the slow second level lands 3.4e-4 off
    assert runs == len(calls) == 1 and calls[0][2] is None
    assert abs(bent(2, vc) / 800e6 - 1) < ss.TRIM_TOL
    assert vbp == pytest.approx(vc + 0.01, abs=1e-6)


def test_trim_far_from_800_mhz_runs_again(monkeypatch):
    calls = []
    # a gain six times the ring's: the band run's two points lie 10 and 5 % from 800 MHz
    stand_in(monkeypatch, line(10.0), calls)
    points = [(v, line(10.0)(2, v), v + 0.01) for v in (0.8, 0.815)]
    vc, _, runs, points = ss.trim(2, 0.55, 1.05, points)
    # one search run at the band run's estimate, which a straight line gives exactly
    assert runs == len(calls) == 1 and len(points) == 3
    assert calls[0] == (2, pytest.approx(0.81), None)
    assert abs(line(10.0)(2, vc) / 800e6 - 1) < ss.TRIM_TOL


def tt_like(band, vc):
    # band 2 of tt: 682 MHz at mid-window (0.8 V), 800 MHz at 0.687 V, the gain falling toward 800 MHz
    x = vc - 0.687
    return 800e6 * (1 - 1.28 * x - 0.15 * x * x)


def band_run(monkeypatch, calls, tail):
    """The band run at mid-window on tt_like, its second level `tail` slow."""
    stand_in(monkeypatch, tt_like, calls, tail)
    points = ss.trim_run(2, 0.8)[0]
    calls.clear()
    return points


def test_trim_takes_the_line_through_the_search_point_and_the_band_run(monkeypatch):
    calls = []
    # a tail of 0.12 % steepens the band run's line by 5 %, as at tt, and its estimate lands 6.9 mV
    # or 0.9 % from 800 MHz
    points = band_run(monkeypatch, calls, 0.0012)
    estimate = ss.predict(points)[0]
    assert estimate - 0.687 == pytest.approx(0.0069, abs=3e-4)
    vc, vbp, runs, points = ss.trim(2, 0.55, 1.05, points)
    assert runs == len(calls) == 1 and calls[0] == (2, pytest.approx(estimate), None)
    assert abs(tt_like(2, vc) / 800e6 - 1) < 0.5 * ss.TRIM_TOL
    assert vbp == pytest.approx(vc + 0.01, abs=1e-6)


def test_trim_runs_again_when_the_search_point_is_not_near_enough(monkeypatch):
    calls = []
    # a tail of 0.3 %: the estimate lands 1.8 % from 800 MHz, too far beside a band run 15 % away
    points = band_run(monkeypatch, calls, 0.003)
    vc, _, runs, points = ss.trim(2, 0.55, 1.05, points)
    assert runs == len(calls) == 2 and all(step is None for _, _, step in calls)
    assert abs(tt_like(2, calls[0][1]) / 800e6 - 1) > 0.015
    assert abs(tt_like(2, vc) / 800e6 - 1) < 0.1 * ss.TRIM_TOL


def test_trim_fails_on_a_stopped_ring(monkeypatch):
    stand_in(monkeypatch, lambda band, vc: math.nan, [])
    with pytest.raises(kt.SimError, match="no line to 800 MHz"):
        ss.trim(2, 0.55, 1.05, [(0.8, math.nan, 0.81), (0.815, math.nan, 0.825)])


def test_trim_gives_up_after_its_runs(monkeypatch):
    calls = []
    # every run lands 10 % above 800 MHz: never near enough
    stand_in(monkeypatch, lambda band, vc: 880e6 * (1 - 1e-3 * vc), calls)
    with pytest.raises(kt.SimError, match="did not come near enough"):
        ss.trim(2, 0.55, 1.05, [(0.8, 879e6, 0.81), (0.815, 878e6, 0.825)])
    assert len(calls) == ss.TRIM_RUNS


def trim_waveform(f1, f2, vbp1, vbp2, vh0, drift, step=20e-12, level_ns=ss.LEVEL_NS, stop_ns=None):
    """A trim run's vectors up to stop_ns (two levels by default): a differential sine at f1 then f2
    (phase continuous at level_ns), VBP at two levels, VHOLD stepping by drift when DQS starts."""
    stop_ns = 2 * level_ns if stop_ns is None else stop_ns
    t = np.arange(0, stop_ns * 1e-9 + step / 2, step)
    switch = level_ns * 1e-9
    phase = 2 * np.pi * np.where(t < switch, f1 * t, f1 * switch + f2 * (t - switch))
    vbp = np.where(t < switch, vbp1, vbp2)
    vhold = np.where(t < 1.3e-9, vh0, vh0 + drift)
    return {"time": t, "v(tapp)": 0.9 + 0.2 * np.sin(phase), "v(tapn)": 0.9 - 0.2 * np.sin(phase),
            "v(vbp)": vbp, "v(vhold)": vhold}


def test_read_levels_of_a_known_run():
    data = trim_waveform(812e6, 794e6, 0.81, 0.825, 0.8, -0.004)
    points, drift = ss.read_levels(data, 0.8, 0.815, 0.8, rough=True)
    assert [p[0] for p in points] == [0.8, 0.815]
    assert points[0][1] == pytest.approx(812e6, rel=2e-5)
    assert points[1][1] == pytest.approx(794e6, rel=2e-5)
    assert points[0][2] == pytest.approx(0.81) and points[1][2] == pytest.approx(0.825)
    assert drift == pytest.approx(-0.004)


def test_read_levels_of_a_stopped_ring():
    data = trim_waveform(812e6, 0.0, 0.81, 0.825, 0.8, -0.004)
    points, _ = ss.read_levels(data, 0.8, 0.815, 0.8, rough=True)
    assert points[0][1] == pytest.approx(812e6, rel=2e-5)
    assert math.isnan(points[1][1])


def test_read_levels_too_coarse_a_step_fails():
    data = trim_waveform(812e6, 794e6, 0.81, 0.825, 0.8, -0.004, step=40e-12)
    with pytest.raises(kt.SimError, match="time steps a cycle"):
        ss.read_levels(data, 0.8, 0.815, 0.8)
    points, _ = ss.read_levels(data, 0.8, 0.815, 0.8, rough=True)
    assert points[0][1] == pytest.approx(812e6, rel=1e-3)


def test_read_levels_of_a_slow_band_needs_rough():
    # 500 MHz: four periods in a level's read part
    data = trim_waveform(500e6, 480e6, 0.81, 0.825, 0.8, -0.004)
    points, _ = ss.read_levels(data, 0.8, 0.815, 0.8)
    assert math.isnan(points[0][1]) and math.isnan(points[1][1])
    points, _ = ss.read_levels(data, 0.8, 0.815, 0.8, rough=True)
    assert [p[1] for p in points] == pytest.approx([500e6, 480e6], rel=1e-3)


def test_trim_run_again_with_slow_levels(monkeypatch):
    runs = []

    def run(tag, band, vc, tstop_ns, tstep_ns=None, tmax=ss.TMAX, **_):
        runs.append(tstep_ns)
        assert tmax == ss.BAND_TMAX
        if tstep_ns == ss.LEVEL_NS:
            # the ring still moving at the first level's end reads as unsettled
            return trim_waveform(812e6, 0.0, 0.81, 0.825, vc, -0.004)
        return trim_waveform(812e6, 794e6, 0.81, 0.825, vc, -0.004, level_ns=tstep_ns)

    monkeypatch.setattr(ss, "run", run)
    points, drift, slow = ss.trim_run(2, 0.8, rough=True)
    assert runs == [ss.LEVEL_NS, ss.SLOW_LEVEL_NS] and slow
    assert points[1][1] == pytest.approx(794e6, rel=2e-5) and drift == pytest.approx(-0.004)
    runs.clear()
    _, _, slow = ss.trim_run(2, 0.8, rough=True, slow=True)
    assert runs == [ss.SLOW_LEVEL_NS] and slow


def test_trim_run_settled_at_once_stays_fast(monkeypatch):
    runs = []

    def run(tag, band, vc, tstop_ns, tstep_ns=None, tmax=ss.TMAX, **_):
        runs.append((tstep_ns, tmax))
        return trim_waveform(812e6, 794e6, 0.81, 0.825, vc, -0.004, level_ns=tstep_ns)

    monkeypatch.setattr(ss, "run", run)
    points, _, slow = ss.trim_run(2, 0.8, rough=True)
    assert runs == [(ss.LEVEL_NS, ss.BAND_TMAX)] and not slow
    assert [p[1] for p in points] == pytest.approx([812e6, 794e6], rel=2e-5)


def test_search_run_reads_its_one_level_at_the_end(monkeypatch):
    runs = []

    def run(tag, band, vc, tstop_ns, tmax=ss.TMAX, **_):
        runs.append((tstop_ns, tmax))
        # 805 MHz and VBP 0.81 V up to 1 ns before the read part, 800 MHz and 0.812 V from there
        return trim_waveform(805e6, 800e6, 0.81, 0.812, vc, 0.0, level_ns=tstop_ns - ss.SEARCH_READ_NS - 1,
                             stop_ns=tstop_ns)

    monkeypatch.setattr(ss, "run", run)
    v, f, vbp = ss.search_run(2, 0.69)
    assert runs == [(ss.SEARCH_LEVEL_NS, ss.TMAX)] and v == 0.69
    assert f == pytest.approx(800e6, rel=2e-5) and vbp == pytest.approx(0.812)


def test_search_run_again_with_a_slow_level(monkeypatch):
    runs = []

    def run(tag, band, vc, tstop_ns, **_):
        runs.append(tstop_ns)
        if tstop_ns == ss.SEARCH_LEVEL_NS:
            return trim_waveform(800e6, 0.0, 0.81, 0.81, vc, 0.0, level_ns=tstop_ns / 2)
        return trim_waveform(800e6, 800e6, 0.81, 0.81, vc, 0.0, level_ns=tstop_ns / 2)

    monkeypatch.setattr(ss, "run", run)
    _, f, _ = ss.search_run(2, 0.69)
    assert runs == [ss.SEARCH_LEVEL_NS, ss.SLOW_LEVEL_NS] and f == pytest.approx(800e6, rel=2e-5)
    runs.clear()
    ss.search_run(2, 0.69, slow=True)
    assert runs == [ss.SLOW_LEVEL_NS]


# The slow-and-cold crossing's case: the master reads 6 MHz slower in the measurement run than the
# trim line gives, which a line through a trim point and the measured one turns round.
TRIM = [(0.6613, 795.08e6, 0.6644), (0.6688, 774.26e6, 0.6718)]


def test_one_missed_measurement_moves_along_the_trim_slope():
    vc, vbp = ss.correct(TRIM, [(0.65958, 789.05e6, 0.6626)])
    slope = (774.26e6 - 795.08e6) / (0.6688 - 0.6613)
    assert vc == pytest.approx(0.65958 + (800e6 - 789.05e6) / slope)
    assert vc < 0.65958                      # a slow master needs a lower control voltage here
    assert vbp == pytest.approx(0.6626 + (0.6718 - 0.6644) / (0.6688 - 0.6613) * (vc - 0.65958))


def test_two_missed_measurements_take_their_own_line_in_either_order():
    first, second = (0.65958, 789.05e6, 0.6626), (0.6556, 799.0e6, 0.6586)
    for measured in ([first, second], [second, first]):
        vc, _ = ss.correct(TRIM, measured)
        assert vc == pytest.approx(0.6556 + (800e6 - 799.0e6) * (0.6556 - 0.65958) / (799.0e6 - 789.05e6))


def test_correct_without_a_measurement_or_a_trim_line_fails():
    with pytest.raises(kt.SimError):
        ss.correct(TRIM, [])
    assert all(math.isnan(x) for x in ss.correct(TRIM[:1], [(0.66, 789e6, 0.66)]))
    assert all(math.isnan(x) for x in ss.correct(TRIM, [(0.66, math.nan, 0.66)]))
