"""The loop bench's measurements and its behavioural ring."""

import math

import numpy as np
import pytest

import kt
import loop
import loopdeck
import measure
from measure import MeasureError

NS = 1e-9
PS = 1e-12
T_REF = 10 * NS
T_CK = 1.25 * NS


def locked_edges(cycles=10, fb_offset=20 * PS, ck_delay=300 * PS):
    """REF every 10 ns, CK every 1.25 ns, FB on every eighth CK edge plus the divider's delay."""
    ref = np.arange(cycles + 1) * T_REF + 5 * NS
    ck = np.arange(8 * (cycles + 2)) * T_CK + 5 * NS - 8 * T_CK + fb_offset - ck_delay
    fb = ck[::8] + ck_delay
    return ref, fb, ck


# count_errors

def test_count_errors_none_in_lock():
    ref, fb, ck = locked_edges()
    assert measure.count_errors(ref, fb, ck, 8, T_REF) == 0


def test_count_errors_sees_a_ninth_ck_cycle():
    ref, fb, ck = locked_edges()
    inside = ck[(ck > fb[4]) & (ck < fb[5])]
    extra = np.sort(np.append(ck, inside[0] + 0.5 * T_CK))
    assert measure.count_errors(ref, fb, extra, 8, T_REF) == 1
    assert measure.count_errors(ref, fb, ck, 7, T_REF) == 10


def test_count_errors_sees_a_missing_and_an_extra_fb_edge():
    ref, fb, ck = locked_edges()
    missing = np.delete(fb, 4)
    assert measure.count_errors(ref, missing, ck, 8, T_REF) == 2
    extra = np.sort(np.append(fb, fb[6] + 4 * T_CK))
    assert measure.count_errors(ref, extra, ck, 8, T_REF) == 1


@pytest.mark.parametrize("ref, fb, ck, n", [
    ([5 * NS], [5 * NS], [4 * NS], 8),
    ([5 * NS, 15 * NS], [5 * NS, math.nan], [4 * NS], 8),
    ([15 * NS, 5 * NS], [5 * NS, 15 * NS], [4 * NS], 8),
    ([5 * NS, 15 * NS], [5 * NS, 15 * NS], [4 * NS], 0),
])
def test_count_errors_reject_garbled_input(ref, fb, ck, n):
    with pytest.raises(MeasureError):
        measure.count_errors(ref, fb, ck, n, T_REF)


# step_residual

def test_step_residual_of_a_correcting_loop():
    reference = np.full(11, 20 * PS)
    difference = -100 * PS * np.exp(-np.arange(11) / 8)
    got, residual = measure.step_residual(reference + difference, reference, 100 * PS)
    assert got == pytest.approx(difference, abs=1e-18)
    assert residual == pytest.approx(100 * math.exp(-10 / 8))


def test_step_residual_of_a_wrong_sign_reads_over_100():
    reference = np.linspace(-10, 10, 11) * PS
    difference = -100 * PS * (1 + np.arange(11) / 10)
    _, residual = measure.step_residual(reference + difference, reference, 100 * PS)
    assert residual == pytest.approx(200)


def test_step_residual_runs_in_either_order():
    step = np.full(11, -60 * PS)
    reference = np.full(11, -20 * PS)
    assert measure.step_residual(step, reference, 100 * PS)[1] == pytest.approx(40)
    assert measure.step_residual(reference, step, 100 * PS)[1] == pytest.approx(-40)


@pytest.mark.parametrize("step_errors, reference_errors, step, cycle", [
    (np.zeros(11), np.zeros(10), 100 * PS, 10),
    (np.zeros(11), np.zeros(11), 0.0, 10),
    (np.zeros(11), np.zeros(11), 100 * PS, 11),
    (np.append(np.zeros(10), math.inf), np.zeros(11), 100 * PS, 10),
])
def test_step_residual_rejects_garbled_input(step_errors, reference_errors, step, cycle):
    with pytest.raises(MeasureError):
        measure.step_residual(step_errors, reference_errors, step, cycle)


# span_frequency

def test_span_frequency_and_drift():
    rise = np.arange(41) * T_CK
    frequency, drift = measure.span_frequency(rise, 5 * NS, 50 * NS)
    assert frequency == pytest.approx(800e6, rel=1e-12)
    assert drift == pytest.approx(0, abs=1e-12)
    slowing = np.cumsum(np.concatenate([[0], np.full(20, T_CK), np.full(20, 1.001 * T_CK)]))
    assert measure.span_frequency(slowing, 0, 60 * NS)[1] == pytest.approx(1e-3, rel=1e-6)


def test_span_frequency_needs_edges():
    with pytest.raises(MeasureError):
        measure.span_frequency(np.arange(41) * T_CK, 100 * NS, 200 * NS)


# the behavioural ring's table

def curve(v):
    return 1.4e9 - 1.1e9 * (v - 0.55) - 2e8 * (v - 0.55) ** 2


def test_table_passes_its_points_and_follows_the_curve():
    v = np.linspace(0.55, 1.05, 9)
    segments = loopdeck.tuning_segments(v[::-1], curve(v[::-1]))
    for x in v:
        assert loopdeck.segment_value(segments, x) == pytest.approx(curve(x), rel=1e-12)
    for x in (0.58, 0.79, 1.0):
        assert loopdeck.segment_value(segments, x) == pytest.approx(curve(x), rel=2e-5)


def test_table_goes_on_straight_past_its_ends():
    v = np.linspace(0.55, 1.05, 9)
    segments = loopdeck.tuning_segments(v, curve(v))
    slope_low = (curve(0.55 + 1e-6) - curve(0.55)) / 1e-6
    assert loopdeck.segment_value(segments, 0.45) == pytest.approx(curve(0.55) - 0.1 * slope_low, rel=1e-3)
    assert loopdeck.segment_value(segments, 1.10) < curve(1.05)


def test_table_expression_matches_the_segments():
    v = np.linspace(0.55, 1.05, 7)
    segments = loopdeck.tuning_segments(v, curve(v))
    text = loopdeck.tuning_expression(segments, "x")
    assert text.count("?") == len(segments) - 1
    for x in (0.5, 0.55, 0.61, 0.8, 1.049, 1.2):
        pieces = [s for s in segments[1:] if x >= s[0]]
        v0, f0, b, c, d = pieces[-1] if pieces else segments[0]
        u = x - v0
        assert f0 + u * (b + u * (c + u * d)) == pytest.approx(loopdeck.segment_value(segments, x), rel=1e-12)
        assert f"({v0:.9g})" in text


def test_table_rejects_a_fold_and_a_stopped_ring():
    v = np.linspace(0.55, 1.05, 5)
    with pytest.raises(MeasureError):
        loopdeck.tuning_segments(v, [1.0e9, 0.9e9, 0.95e9, 0.8e9, 0.7e9])
    with pytest.raises(MeasureError):
        loopdeck.tuning_segments(v, [1.0e9, 0.9e9, math.nan, 0.8e9, 0.7e9])
    with pytest.raises(MeasureError):
        loopdeck.tuning_segments(v[:2], [1.0e9, 0.9e9])


# supply sensitivity, secant, initial phase

def test_supply_response_of_a_period_in_phase_with_vdd():
    sign, gain, lag, boost = loopdeck.supply_response(0.7, 0.0, 20e6)
    assert (sign, gain, lag, boost) == (-1, pytest.approx(0.7), pytest.approx(0.0, abs=1e-15), 0.0)


@pytest.mark.parametrize("phase, sign, lags", [(-30.0, -1, True), (170.0, 1, True), (30.0, -1, False),
                                               (-138.0, 1, False)])
def test_supply_response_gives_the_measured_phase(phase, sign, lags):
    got_sign, gain, lag, boost = loopdeck.supply_response(0.5, phase, 20e6)
    omega = 2 * math.pi * 20e6
    x = omega * loopdeck.HIGHPASS_TAU
    response = got_sign * gain * (1 + boost * complex(0, x) / complex(1, x)) / complex(1, omega * lag)
    assert got_sign == sign
    assert (lag > 0, boost > 0) == (lags, not lags)
    assert abs(response) == pytest.approx(0.5, rel=1e-9)
    # the frequency's sine against VDD's is the period's plus 180 degrees
    assert math.degrees(np.angle(-response)) == pytest.approx(phase, abs=1e-9)


@pytest.mark.parametrize("ksupply, phase", [(0.5, 90.0), (0.5, -90.0), (math.nan, 0.0), (-0.1, 0.0)])
def test_supply_response_rejects_what_it_cannot_give(ksupply, phase):
    with pytest.raises(MeasureError):
        loopdeck.supply_response(ksupply, phase, 20e6)


def test_secant_lands_on_a_line():
    assert loopdeck.secant(0.7, 900e6, 0.8, 800e6, 850e6) == pytest.approx(0.75)
    assert loopdeck.secant(0.8, 800e6, 0.7, 900e6, 850e6) == pytest.approx(0.75)
    with pytest.raises(MeasureError):
        loopdeck.secant(0.7, 800e6, 0.8, 800e6, 850e6)


def test_initial_phase_puts_fb_after_ref():
    delay = 0.37
    psi = loopdeck.initial_phase(delay, 5 * NS, 3 * NS)
    assert -4 <= psi < 4
    # FB rises where 800 MHz x t + psi - delay is a multiple of 8
    first = (8 * math.ceil((800e6 * 5 * NS + psi - delay) / 8) - psi + delay) / 800e6
    assert first == pytest.approx(8 * NS, abs=1e-15)



def test_grid_points_cover_the_ref_edge_and_repeat_each_period():
    text = loopdeck.grid_points(5 * NS)
    values = [float(x) for x in text.split()]
    times, levels = values[0::2], values[1::2]
    assert times[0] == pytest.approx(5 * NS - loopdeck.GRID_HALF)
    inner = times[:-1]
    assert inner[-1] == pytest.approx(5 * NS + loopdeck.GRID_HALF)
    assert all(b - a == pytest.approx(loopdeck.GRID_STEP) for a, b in zip(inner, inner[1:]))
    # one REF period from the first corner, ending on the level it started the flat part with
    assert times[-1] - times[0] == pytest.approx(10 * NS)
    assert levels[-1] == levels[-2]
    assert set(levels) == {0.0, 1.0}


# frequency_search (the refits' warm-up sequence)

def test_frequency_search_lands_on_a_linear_ring_in_one_step():
    import loop
    kvco = 1.3e9
    ring = lambda v: loop.F_CK + kvco * (v - 0.81)
    points = loop.frequency_search(lambda index, v: (ring(v), {"run": index}), 0.79, kvco)
    assert [p[2]["run"] for p in points] == [1, 2]
    assert points[0][0] == pytest.approx(0.79)
    assert points[-1][0] == pytest.approx(0.81)
    assert loop.nearest(points)[2]["run"] == 2


def test_frequency_search_takes_secant_steps_on_a_curved_ring_and_keeps_the_nearest():
    import loop
    ring = lambda v: loop.F_CK * (1 + 1.6 * (v - 0.81) + 4 * (v - 0.81) ** 2)
    # a Kvco half the true slope overshoots on the first step, so the secant steps follow
    points = loop.frequency_search(lambda index, v: (ring(v), index), 0.75, 0.8 * loop.F_CK)
    assert len(points) >= 3
    best = loop.nearest(points)
    assert abs(best[1] / loop.F_CK - 1) <= loop.FIT_GOAL
    assert best[0] == pytest.approx(0.81, abs=1e-4)


def test_frequency_search_stops_after_its_runs_and_the_nearest_is_the_least_error():
    import loop
    # a ring that never reaches 800 MHz: every run is made, the nearest is the fastest
    points = loop.frequency_search(lambda index, v: (0.9 * loop.F_CK - 1e6 * index, index), 0.8, 1.3e9)
    assert len(points) == loop.FIT_RUNS
    assert loop.nearest(points)[2] == 1
    assert loop.nearest(list(reversed(points)))[2] == 1


# rippled_frequency (the rippled warm-ups' frequency)

def fm_edges(f0, depth, ripple_hz, stop, phase=0.3):
    """Rising edges of a clock at f0 whose frequency the ripple moves by +-depth (a fraction)."""
    t = np.linspace(0, stop, 2_000_001)
    w = 2 * math.pi * ripple_hz
    cycles = f0 * t - f0 * depth / w * (np.cos(w * t + phase) - math.cos(phase))
    return np.interp(np.arange(1, int(cycles[-1])), cycles, t)


def test_rippled_frequency_reads_the_mean_where_a_plain_count_does_not():
    rise = fm_edges(800e6, 0.0025, 20e6, 101 * NS)
    frequency, amplitude = measure.rippled_frequency(rise, 50 * NS, 100 * NS, 20e6)
    assert frequency == pytest.approx(800e6, rel=2e-6)
    assert amplitude == pytest.approx(0.0025 / (2 * math.pi * 20e6), rel=0.02)
    plain, _ = measure.span_frequency(rise, 50 * NS, 100 * NS)
    assert abs(plain / 800e6 - 1) > 10 * abs(frequency / 800e6 - 1)


def test_rippled_frequency_of_a_clean_clock_and_a_factor_of_two():
    rise = fm_edges(400e6, 0.0, 20e6, 101 * NS)
    frequency, amplitude = measure.rippled_frequency(rise, 50 * NS, 100 * NS, 20e6)
    assert frequency == pytest.approx(400e6, rel=1e-9)
    assert amplitude < 1e-15


@pytest.mark.parametrize("start, end, ripple_hz", [
    (50 * NS, 70 * NS, 20e6),       # under one ripple period
    (50 * NS, 100 * NS, 0.0),       # no ripple frequency
    (50 * NS, 100 * NS, float("nan")),
    (200 * NS, 300 * NS, 20e6),     # no edges there
])
def test_rippled_frequency_rejects_what_it_cannot_fit(start, end, ripple_hz):
    rise = fm_edges(800e6, 0.0025, 20e6, 101 * NS)
    with pytest.raises(MeasureError):
        measure.rippled_frequency(rise, start, end, ripple_hz)


# cycle_frequencies (CK over each REF cycle of the window run)

def test_cycle_frequencies_of_a_steady_and_a_faster_clock():
    ref = np.arange(11) * T_REF + 5 * NS
    rise = np.arange(100) * T_CK
    assert measure.cycle_frequencies(rise, ref) == pytest.approx(np.full(10, 800e6), rel=1e-12)
    # 0.1 % faster from the fifth REF edge on: the cycles before it read 800 MHz, the ones after 800.8
    faster = np.where(rise <= ref[4], rise, ref[4] + (rise - ref[4]) / 1.001)
    got = measure.cycle_frequencies(faster, ref)
    assert got[:4] == pytest.approx(np.full(4, 800e6), rel=1e-12)
    assert got[4:] == pytest.approx(np.full(6, 800.8e6), rel=1e-9)


@pytest.mark.parametrize("rise, ref", [
    (np.arange(100) * T_CK + 6 * NS, np.arange(11) * T_REF + 5 * NS),     # REF before the first CK edge
    (np.arange(50) * T_CK, np.arange(11) * T_REF + 5 * NS),               # and after the last
    (np.arange(100) * T_CK, np.array([5 * NS])),
    (np.arange(100)[::-1] * T_CK, np.arange(3) * T_REF + 5 * NS),
])
def test_cycle_frequencies_rejects_garbled_input(rise, ref):
    with pytest.raises(MeasureError):
        measure.cycle_frequencies(rise, ref)


# pick_band_by_line (the band from each band's quarter points)

QUARTERS = (0.675, 0.925)


def band_line(v800, kvco=-1.3e9):
    return [800e6 + kvco * (v - v800) for v in QUARTERS]


@pytest.mark.parametrize("order", [1, -1])
def test_pick_band_by_line_takes_the_band_nearest_mid_window(order):
    curves = [band_line(0.5), band_line(0.78), band_line(0.85), band_line(1.2)][::order]
    band, v = measure.pick_band_by_line(curves, QUARTERS, 800e6, 0.55, 1.05)
    assert band == (1 if order == 1 else 2)
    assert v == pytest.approx(0.78)


def test_pick_band_by_line_allows_a_tenth_beyond_the_window_and_no_more():
    band, v = measure.pick_band_by_line([band_line(0.52), band_line(1.2)], QUARTERS, 800e6, 0.55, 1.05)
    assert (band, v) == (0, pytest.approx(0.52))
    band, v = measure.pick_band_by_line([band_line(0.49), band_line(1.2)], QUARTERS, 800e6, 0.55, 1.05)
    assert band is None and math.isnan(v)


@pytest.mark.parametrize("curves, pair, low, high", [
    ([], QUARTERS, 0.55, 1.05),
    ([band_line(0.8)], QUARTERS, 1.05, 0.55),
    ([band_line(0.8)], (0.7, 0.7), 0.55, 1.05),
    ([band_line(0.8)[:1]], QUARTERS, 0.55, 1.05),
])
def test_pick_band_by_line_rejects_garbled_input(curves, pair, low, high):
    with pytest.raises(MeasureError):
        measure.pick_band_by_line(curves, pair, 800e6, low, high)


def test_pick_band_by_line_skips_a_stopped_band():
    band, v = measure.pick_band_by_line([[math.nan, 700e6], band_line(0.9)], QUARTERS, 800e6, 0.55, 1.05)
    assert (band, v) == (1, pytest.approx(0.9))


# the window run's hand-over

def test_trap_slowing_between_50_and_200_steps():
    import loop
    ratio = (1 - loop.trap_slowing(200)) / (1 - loop.trap_slowing(50))
    assert (ratio - 1) * 1e6 == pytest.approx(1234, abs=2)
    assert loop.trap_slowing(100) == pytest.approx(4 * loop.trap_slowing(200))


def fake_handover(monkeypatch, ratio, kvco=-1.3e9, v800=0.81):
    """rippled_handover on a ring that reads F_CK at v800 at 200 steps a cycle and `ratio` times
    slower at 50, from a warm-up at 0.80 V; returns its result and the runs it made."""
    import loop
    runs = []

    def ripple_start(name, blocks, restart):
        runs.append(name)
        v = float(restart["xtop.vctrl"])
        assert float(restart["xtop.xlf.nc1"]) == pytest.approx(v + 0.001)
        return (loop.F_CK + kvco * (v - v800)) / ratio, restart

    def handover(name, blocks, restart):
        runs.append(name)
        v = float(restart["xtop.vctrl"])
        return loop.F_CK + kvco * (v - v800), ({"handed": v}, 5 * NS)

    monkeypatch.setattr(loop, "ripple_start_run", ripple_start)
    monkeypatch.setattr(loop, "handover_run", handover)
    monkeypatch.setattr(loop, "figure", lambda *args: None)
    monkeypatch.setattr(loop.kt, "note", lambda text: None)
    warm = {"xtop.vctrl": "0.8", "xtop.xlf.nc1": "0.801", "xtop.vbp": "0.7"}
    frequency = (loop.F_CK + kvco * (0.80 - v800)) / ratio
    return loop.rippled_handover({"kvco": kvco}, warm, 0.80, frequency, ["xtop.xlf.nc1"]), runs


def test_rippled_handover_steps_by_the_formula_and_hands_over_at_800_mhz(monkeypatch):
    import loop
    ratio = (1 - loop.trap_slowing(200)) / (1 - loop.trap_slowing(50))
    (vctrl, handed, frequency), runs = fake_handover(monkeypatch, ratio)
    assert runs == ["ripple_start1", "handover1"]
    assert frequency == pytest.approx(loop.F_CK, rel=1e-9)
    assert vctrl == pytest.approx(0.81) and handed == ({"handed": pytest.approx(0.81)}, 5 * NS)


def test_rippled_handover_takes_a_second_round_when_the_formula_misses(monkeypatch):
    import loop
    # the 200-step ring reads 2,000 ppm above the 50-step one, not 1,234: the first round misses by 766
    (vctrl, handed, frequency), runs = fake_handover(monkeypatch, 1.002)
    assert runs == ["ripple_start1", "handover1", "ripple_start2", "handover2"]
    assert frequency == pytest.approx(loop.F_CK, rel=1e-9)
    assert vctrl == pytest.approx(0.81)


def test_rippled_handover_fails_outside_the_limit(monkeypatch):
    import loop
    import kt
    # a hand-over that ignores VCTRL: never near 800 MHz
    monkeypatch.setattr(loop, "ripple_start_run", lambda name, blocks, restart: (loop.F_CK, restart))
    monkeypatch.setattr(loop, "handover_run", lambda name, blocks, restart: (1.01 * loop.F_CK, ({}, 5 * NS)))
    monkeypatch.setattr(loop, "figure", lambda *args: None)
    monkeypatch.setattr(loop.kt, "note", lambda text: None)
    with pytest.raises(kt.SimError):
        loop.rippled_handover({"kvco": -1.3e9}, {"xtop.vctrl": "0.8"}, 0.8, loop.F_CK, [])
    with pytest.raises(kt.SimError):
        loop.rippled_handover({"kvco": -1.3e9}, {"xtop.vctrl": "0.8"}, 0.8, loop.F_CK, ["xtop.xlf.nc1"])


def handover_data(monkeypatch, before_ppm, after_ppm):
    """handover_check on CK edges at 800 MHz + before_ppm for the first 50 ns and + after_ppm later;
    returns (passed, figures)."""
    import loop
    t_switch = 50 * NS
    f0, f1 = loop.F_CK * (1 + before_ppm * 1e-6), loop.F_CK * (1 + after_ppm * 1e-6)
    early = np.arange(1, int(t_switch * f0) + 1) / f0
    late = early[-1] + np.arange(1, int(60 * NS * f1)) / f1
    rise = np.concatenate([early, late])
    figures = {}
    monkeypatch.setattr(loop, "edges", lambda data, vector, rising=True: rise)
    monkeypatch.setattr(loop, "figure", lambda name, value, run: figures.update({name: value}))
    monkeypatch.setattr(loop.kt, "note", lambda text: None)
    t_ref = np.arange(11) * T_REF + 3 * NS
    return loop.handover_check({}, t_ref, loop.F_CK * (1 + 20e-6)), figures


def test_handover_check_passes_a_steady_clock(monkeypatch):
    passed, figures = handover_data(monkeypatch, 80, 80)
    assert passed
    assert figures["handover_ppm"] == pytest.approx(60, abs=2)


@pytest.mark.parametrize("before, after", [(1250, 250), (-150, -150)])
def test_handover_check_voids_a_jump(monkeypatch, before, after):
    passed, figures = handover_data(monkeypatch, before, after)
    assert not passed
    assert figures["handover_ppm"] == pytest.approx(before - 20, abs=5)


# table_crossing (VCTRL for 800 MHz on the behavioural ring's table)

def test_table_crossing_finds_the_curve_point():
    v = np.array([0.55, 0.675, 0.8, 0.81, 0.82, 0.925, 1.05])
    segments = loopdeck.tuning_segments(v, curve(v))
    target = curve(0.8123)
    got = loopdeck.table_crossing(segments, target, 0.55, 1.05)
    assert loopdeck.segment_value(segments, got) == pytest.approx(target, rel=1e-12)
    assert got == pytest.approx(0.8123, abs=2e-5)
    assert math.isnan(loopdeck.table_crossing(segments, curve(0.5), 0.55, 1.05))
    with pytest.raises(MeasureError):
        loopdeck.table_crossing(segments, target, 1.05, 0.55)


# the settling deck

def settling_deck(writes=((0, 4), (1, 0xd6))):
    segments = loopdeck.tuning_segments(np.linspace(0.55, 1.05, 5), curve(np.linspace(0.55, 1.05, 5)))
    return loopdeck.settling_body(segments, (1, 0.2, 0.0, 4.0), 0.4, 1.2, 5 * NS, list(writes), 0.73, 0.73,
                                  ["xlf.nc1"], "/lib/kintrak_cosim.so")


def test_settling_deck_repeats_its_loads_without_m():
    body = settling_deck()
    lines = body.splitlines()
    assert sum(line.startswith("Xload") and line.endswith(" dcell") for line in lines) == 4
    assert sum(line.startswith("Xslice") and line.endswith(" ring_d2s_dummy") for line in lines) == 6
    assert not any(line.startswith("X") and " m=" in line for line in lines)


def test_settling_deck_drives_the_logic_outputs_only_through_bridges():
    lines = settling_deck().splitlines()
    sources = {line.split()[1] for line in lines if line[0] in "VB"}
    assert not sources & set(loopdeck.LOGIC_OUTPUTS)
    bridge = next(line for line in lines if line.startswith("Alogic_out "))
    assert bridge.split("] [")[1].rstrip("] logic_out").split() == loopdeck.LOGIC_OUTPUTS
    cosim = next(line for line in lines if line.startswith("Alogic "))
    assert cosim.split("] [")[0].split("[")[1].split() == [f"d_{node}" for node in loopdeck.LOGIC_INPUTS]
    assert 'simulation="/lib/kintrak_cosim.so"' in settling_deck()
    # in[14:0] and out[15:0] of the wrapper, high bit first
    assert loopdeck.LOGIC_INPUTS[0] == "bus_wdata7" and loopdeck.LOGIC_INPUTS[-1] == "rst_n"
    assert len(loopdeck.LOGIC_INPUTS) == 15 and len(loopdeck.LOGIC_OUTPUTS) == 16
    assert loopdeck.LOGIC_OUTPUTS[0] == "err" and loopdeck.LOGIC_OUTPUTS[-1] == "b0"


# register writes and the bus waveform

def test_ctrl_value_sets_band_code_and_preset_level():
    assert loopdeck.ctrl_value(2, 1) == 0b1101_0110
    assert loopdeck.ctrl_value(1, 0) == 0b0101_0101
    assert loopdeck.register_writes(3, 0) == [(0, 4), (1, 0b0101_0111)]


@pytest.mark.parametrize("band, psel, code", [(4, 0, 1), (-1, 0, 1), (2, 2, 1), (2, 0, 4), (2.0, 0, 1),
                                              (True, 0, 1)])
def test_ctrl_value_rejects_illegal_fields(band, psel, code):
    with pytest.raises(MeasureError):
        loopdeck.ctrl_value(band, psel, code)


def test_bus_transitions_of_a_known_sequence():
    changes = loopdeck.bus_transitions([(0, 4), (1, 0xd6)], 5 * NS)
    # rst_n low over REF edges 0 and 1 (5 and 15 ns), high half a cycle later
    assert changes["rst_n"] == [(0.0, 0), (pytest.approx(20 * NS), 1)]
    # write 0 sampled at REF edge 3 (35 ns), write 1 at edge 5 (55 ns), bus_we high one cycle each
    assert changes["bus_we"] == [(0.0, 0), (pytest.approx(30 * NS), 1), (pytest.approx(40 * NS), 0),
                                 (pytest.approx(50 * NS), 1), (pytest.approx(60 * NS), 0)]
    assert changes["bus_addr0"] == [(0.0, 0), (pytest.approx(50 * NS), 1)]
    assert changes["bus_addr1"] == [(0.0, 0)]
    # 4 = 0000_0100 and then 0xd6 = 1101_0110: bit 2 stays high, the others rise with the second write
    assert changes["bus_wdata2"] == [(0.0, 0), (pytest.approx(30 * NS), 1)]
    for bit in (1, 4, 6, 7):
        assert changes[f"bus_wdata{bit}"] == [(0.0, 0), (pytest.approx(50 * NS), 1)]
    for bit in (0, 3, 5):
        assert changes[f"bus_wdata{bit}"] == [(0.0, 0)]


def test_bus_transitions_drop_a_bit_that_the_next_write_clears():
    changes = loopdeck.bus_transitions([(1, 0x01), (1, 0x02)], 5 * NS)
    assert changes["bus_wdata0"] == [(0.0, 0), (pytest.approx(30 * NS), 1), (pytest.approx(50 * NS), 0)]
    assert changes["bus_wdata1"] == [(0.0, 0), (pytest.approx(50 * NS), 1)]


def test_bus_sources_ramp_each_edge_about_its_time():
    lines = loopdeck.bus_sources({"bus_we": [(0.0, 0), (30 * NS, 1), (40 * NS, 0)], "bus_addr1": [(0.0, 0)],
                                  "rst_n": [(0.0, 1)]})
    half = loopdeck.EDGE / 2
    we = lines[0].split("PWL(")[1].rstrip(")").split()
    times = [float(x) for x in we[0::2]]
    assert we[1::2] == ["0", "0", "{vdd}", "{vdd}", "0"]
    assert times == pytest.approx([0, 30 * NS - half, 30 * NS + half, 40 * NS - half, 40 * NS + half], abs=1e-15)
    assert lines[1] == "Vbus_addr1 bus_addr1 0 0"
    assert lines[2] == "Vrst_n rst_n 0 {vdd}"


@pytest.mark.parametrize("writes", [
    [],
    [(0, 5)],                 # NSEL above 4 (N = 9)
    [(4, 1)],                 # no register 4
    [(3, 0)],                 # CAUSE is read-only
    [(1, 256)],
    [(1, -1)],
    [(1, 2.0)],
    [(1,)],
    [(0, 4, 1)],
    [(True, 4)],
    "0:4",
    [(1, 0xd6)] * 50,         # more writes than START holds
])
def test_bus_transitions_reject_an_illegal_or_garbled_write_list(writes):
    with pytest.raises(MeasureError):
        loopdeck.bus_transitions(writes, 5 * NS)


def test_bus_transitions_fit_the_most_writes_that_start_holds():
    count = (loopdeck.RESET_EDGES + loopdeck.START_CYCLES - 2 - loopdeck.WRITE_FIRST) // loopdeck.WRITE_SPACING + 1
    changes = loopdeck.bus_transitions([(1, index % 2) for index in range(count)], 5 * NS)
    assert len(changes["bus_we"]) == 2 * count + 1
    with pytest.raises(MeasureError):
        loopdeck.bus_transitions([(1, index % 2) for index in range(count + 1)], 5 * NS)


# the logic's levels at the settling run's end

def logic_data(values, vdd=1.8):
    return {f"v({node})": np.array([0.0, value * vdd]) for node, value in values.items()}


LOCKED = {"err": 0, "lol": 0, "lock": 1, "th_en": 1, "pump_en": 1, "icp1": 0, "icp0": 1, "psel": 1, "preset": 0,
          "nsel2": 1, "nsel1": 0, "nsel0": 0, "sb1": 1, "sb0": 0, "b1": 1, "b0": 0}


def test_logic_levels_read_a_known_set():
    values = dict(LOCKED, th_en=0, psel=0)
    levels = loopdeck.logic_levels(logic_data(values), 1.8)
    assert levels == values
    held = loopdeck.locked_levels(levels, 2)
    assert set(held) == set(loopdeck.DECK_LEVELS)
    assert (held["b1"], held["b0"], held["th_en"], held["psel"], held["icp0"]) == (1, 0, 0, 0, 1)


def test_logic_levels_fail_on_a_missing_node_or_a_middle_level():
    data = logic_data(LOCKED)
    del data["v(sb0)"]
    with pytest.raises(MeasureError, match="sb0"):
        loopdeck.logic_levels(data, 1.8)
    data = logic_data(dict(LOCKED, preset=0.5))
    with pytest.raises(MeasureError, match="preset"):
        loopdeck.logic_levels(data, 1.8)


@pytest.mark.parametrize("change, band", [({"lock": 0}, 2), ({"pump_en": 0}, 2), ({"preset": 1}, 2), ({"err": 1}, 2),
                                          ({}, 1), ({"nsel0": 1}, 2)])
def test_locked_levels_fail_outside_locked_or_off_band(change, band):
    with pytest.raises(MeasureError):
        loopdeck.locked_levels(dict(LOCKED, **change), band)


def test_intended_levels_match_what_a_locked_logic_reads():
    assert loopdeck.intended_levels(2, 1) == loopdeck.locked_levels(LOCKED, 2)


# the settled window with the lock flag

def test_flag_window_starts_after_the_later_of_phase_and_flag():
    ref = np.arange(200) * T_REF + 5 * NS
    errors = np.where(np.arange(200) < 50, 400 * PS, 20 * PS)
    fb = ref + errors
    # phase condition at REF edge 81 (32 clean edges from edge 50)
    _, settled, start = measure.flag_window(ref, fb, T_REF, 0.3e-6, 100 * PS, 32, 1e-6)
    assert settled == pytest.approx(ref[81])
    assert start == pytest.approx(ref[81] + 1e-6)
    _, settled, start = measure.flag_window(ref, fb, T_REF, 1.5e-6, 100 * PS, 32, 1e-6)
    assert start == pytest.approx(2.5e-6)
    _, _, start = measure.flag_window(ref, fb, T_REF, None, 100 * PS, 32, 1e-6)
    assert start is None
    _, settled, start = measure.flag_window(ref, ref + 400 * PS, T_REF, 0.3e-6, 100 * PS, 32, 1e-6)
    assert settled is None and start is None
    with pytest.raises(MeasureError):
        measure.flag_window(ref, fb, T_REF, math.nan, 100 * PS, 32, 1e-6)


def test_flag_held_sees_a_fall_inside_the_span():
    t = np.linspace(0, 4e-6, 4001)
    flag = np.where(t < 1e-6, 0.0, 1.8)
    assert measure.flag_held(t, flag, 0.9, 1.5e-6, 3.5e-6)
    assert not measure.flag_held(t, flag, 0.9, 0.5e-6, 3.5e-6)
    glitch = np.where((t > 2.2e-6) & (t < 2.21e-6), 0.0, flag)
    assert not measure.flag_held(t, glitch, 0.9, 1.5e-6, 3.5e-6)
    assert measure.flag_held(t, glitch, 0.9, 2.5e-6, 3.5e-6)
    with pytest.raises(MeasureError):
        measure.flag_held(t, flag, 0.9, 3.5e-6, 5e-6)
    with pytest.raises(MeasureError):
        measure.flag_held(t, flag[:-1], 0.9, 1.5e-6, 3.5e-6)


# continued_edge (REF's first edge in a restarted run)

def test_continued_edge_moves_the_last_edge_on():
    fb = np.array([12.3, 22.3, 32.3, 42.3]) * NS
    assert measure.continued_edge(fb, 50 * NS, 10 * NS, 3 * NS) == pytest.approx(2.3 * NS + 10 * NS)
    assert measure.continued_edge(fb, 45 * NS, 10 * NS, 3 * NS) == pytest.approx(7.3 * NS)
    # a slower clock's edge comes later, not earlier
    assert measure.continued_edge(fb, 45 * NS, 10.01 * NS, 3 * NS) == pytest.approx(7.31 * NS)


def test_continued_edge_one_ripple_period_back():
    # edges that a ripple moves: the edge five periods back carries the same movement
    fb = np.arange(6) * 10 * NS + 4.1 * NS + 0.02 * NS * np.sin(2 * math.pi * np.arange(6) / 5)
    got = measure.continued_edge(fb, 50 * NS, 10 * NS, 3 * NS, periods=5)
    assert got == pytest.approx(fb[0], abs=1e-15)
    assert measure.continued_edge(fb, 50 * NS, 10.002 * NS, 3 * NS, periods=5) == pytest.approx(fb[0] + 0.01 * NS)


@pytest.mark.parametrize("edges, period, periods", [
    ([], 10 * NS, None),
    ([20 * NS, 10 * NS], 10 * NS, None),
    ([12 * NS, 22 * NS], 0.0, None),
    ([60 * NS], 10 * NS, None),               # an edge past the restart's guard
    ([25 * NS, 35 * NS, 45 * NS], 10 * NS, 5),  # nothing five periods back
])
def test_continued_edge_rejects_what_it_cannot_place(edges, period, periods):
    with pytest.raises(MeasureError):
        measure.continued_edge(edges, 50 * NS, period, 3 * NS, periods)


def test_ripple_start_and_hand_over_spans_hold_a_sine_fit():
    import loop
    # the CK edges inside each fitted span, one CK period in from either end at worst
    for start, stop in ((loop.RIPPLE_START_FIT, loop.RIPPLE_START_STOP), (0.0, loop.HANDOVER_STOP)):
        assert (stop - start - 2 * loop.T_CK) * loopdeck.RIPPLE_HZ >= 0.8
    # the restarted sources go on in phase: whole ripple and DQS periods
    for stop in (loop.RIPPLE_START_STOP, loop.HANDOVER_STOP):
        assert stop * loopdeck.RIPPLE_HZ == pytest.approx(round(stop * loopdeck.RIPPLE_HZ), abs=1e-9)
        assert stop * loop.F_CK == pytest.approx(round(stop * loop.F_CK), abs=1e-9)


# ripple_fit (the settled phase error against the ripple's phase)

def test_ripple_fit_reads_a_sampled_sine_and_its_sign():
    t = 5 * NS + np.arange(100) * T_REF
    w = 2 * math.pi * 20e6
    errors = -7.6 * PS + 20 * PS * np.sin(w * t + 0.4)
    fit = measure.ripple_fit(t, errors, 20e6)
    assert fit[0] == pytest.approx(-7.6 * PS, abs=1e-15)
    assert math.hypot(fit[1], fit[2]) == pytest.approx(20 * PS, rel=1e-9)
    for x in (12.8 * NS, 33.1 * NS):
        assert measure.ripple_value(fit, x, 20e6) == pytest.approx(-7.6 * PS + 20 * PS * math.sin(w * x + 0.4),
                                                                    abs=1e-15)
    flipped = measure.ripple_fit(t, -errors, 20e6)
    assert measure.ripple_value(flipped, 12.8 * NS, 20e6) == pytest.approx(-measure.ripple_value(fit, 12.8 * NS, 20e6))


@pytest.mark.parametrize("times, values, ripple_hz", [
    ([1 * NS, 2 * NS], [0.0, 0.0], 20e6),
    ([1 * NS, 2 * NS, 3 * NS], [0.0, math.nan, 0.0], 20e6),
    ([1 * NS, 2 * NS, 3 * NS], [0.0, 0.0], 20e6),
    ([1 * NS, 2 * NS, 3 * NS], [0.0, 0.0, 0.0], 0.0),
])
def test_ripple_fit_rejects_garbled_input(times, values, ripple_hz):
    with pytest.raises(MeasureError):
        measure.ripple_fit(times, values, ripple_hz)


def test_landed_takes_the_point_nearest_800_mhz_in_either_order(capsys):
    near, far = (0.80, 800.1e6, "near"), (0.79, 801.0e6, "far")
    for points in ([near, far], [far, near]):
        assert loop.landed(points, "refit_error_ppm", "refit") == near
    assert "refit_error_ppm = 125" in capsys.readouterr().out


def test_landed_fails_outside_the_fit_limit():
    with pytest.raises(kt.SimError, match="refit stopped -1000 ppm"):
        loop.landed([(0.8, 799.2e6, None)], "refit_error_ppm", "refit")


def test_end_values_leave_out_driven_and_inner_device_nodes():
    data = {"time": np.array([0.0, 1.0]), "v(a)": np.array([0.1, 0.25]), "v(vdd)": np.array([1.8, 1.8]),
            "v(x1.m1#dbody)": np.array([0.0, 0.3]), "v(x1.n#)": np.array([0.0, 0.4]), "i(vdd)": np.array([1.0, 2.0])}
    assert loopdeck.end_values(data, {"vdd"}) == {"a": "0.25", "x1.n#": "0.4"}


# In-loop supply sensitivity (design review R30)

def rippled_clock(k, phase_deg, span=120 * NS, vdd=1.8, pkpk=0.036, hz=20e6):
    """CK edges of a ring whose frequency follows VDD's 20 MHz sine with sensitivity k and the
    frequency's sine phase_deg from VDD's, and VDD on uneven time points."""
    w = 2 * math.pi * hz
    m = k * (pkpk / 2) / vdd
    fine = np.arange(0.0, span, 0.1 * PS)
    phi = math.radians(phase_deg)
    cycles = loop.F_CK * fine - loop.F_CK * m / w * (np.cos(w * fine + phi) - math.cos(phi))
    rise = np.interp(np.arange(1, int(cycles[-1])), cycles, fine)
    t = np.sort(np.concatenate([np.linspace(0.0, span, 3001), 10 * NS + np.arange(200) * 2 * PS]))
    return rise, t, vdd + pkpk / 2 * np.sin(w * t)


@pytest.mark.parametrize("k, phase", [(0.171, 0.0), (0.31, -138.0), (0.9, 75.0)])
def test_inloop_sensitivity_gives_a_known_sine_back(k, phase):
    rise, t, vdd = rippled_clock(k, phase)
    found, period_phase = loop.inloop_sensitivity(rise, t, vdd, 5 * NS, 105 * NS, 20e6)
    assert found == pytest.approx(k, rel=2e-3)
    # the period's sine is the frequency's turned over
    assert loop.wrapped(period_phase - phase - 180) == pytest.approx(0, abs=0.5)


def test_inloop_sensitivity_of_a_steady_clock_is_zero_and_needs_a_period():
    rise, t, vdd = rippled_clock(0.0, 0.0)
    assert loop.inloop_sensitivity(rise, t, vdd, 5 * NS, 105 * NS, 20e6)[0] == pytest.approx(0, abs=1e-3)
    with pytest.raises(MeasureError):
        loop.inloop_sensitivity(rise, t, vdd, 5 * NS, 45 * NS, 20e6)
    with pytest.raises(MeasureError):
        loop.inloop_sensitivity(rise, t, np.full_like(t, 1.8), 5 * NS, 105 * NS, 20e6)


def test_wave_sine_reads_a_sine_on_a_drift_with_crowded_points():
    w = 2 * math.pi * 20e6
    t = np.sort(np.concatenate([np.linspace(0.0, 110 * NS, 501), 50 * NS + np.arange(400) * PS]))
    wave = 0.9 + 2e-3 * t / (100 * NS) + 1e-3 * np.sin(w * t + 0.7) + 5e-3 * (np.abs(t - 50.2 * NS) < 0.1 * NS)
    amplitude, phase, mean = loop.wave_sine(t, 0.9 + 2e-3 * t / (100 * NS) + 1e-3 * np.sin(w * t + 0.7),
                                            5 * NS, 105 * NS, 20e6)
    assert amplitude == pytest.approx(1e-3, rel=1e-3)
    assert phase == pytest.approx(math.degrees(0.7), abs=0.1)
    assert mean == pytest.approx(0.9011, abs=1e-6)
    # a 0.2 ns pump pulse on the crowded points weighs by its length only
    assert loop.wave_sine(t, wave, 5 * NS, 105 * NS, 20e6)[0] == pytest.approx(1e-3, abs=3e-5)
    with pytest.raises(MeasureError):
        loop.wave_sine(t, wave, 5 * NS, 120 * NS, 20e6)


def test_supply_figures_print_k_and_the_control_ripple(monkeypatch):
    rise, t, vdd = rippled_clock(0.3, 20.0)
    w = 2 * math.pi * 20e6
    data = {"time": t, "v(vdd)": vdd, "v(xtop.vctrl)": vdd - 1.0 - 1e-3 * np.sin(w * t),
            "v(xtop.vbp)": vdd - 0.6 - 2e-3 * np.sin(w * t)}
    figures, notes = {}, []
    monkeypatch.setattr(loop, "figure", lambda name, value, run: figures.update({name: value}))
    monkeypatch.setattr(loop.kt, "note", notes.append)
    loop.supply_figures(data, rise, 5 * NS, 105 * NS, 0.171)
    assert figures["inloop_k"] == pytest.approx(0.3, rel=2e-3)
    # means over CK cycles: a hair under the 2 mV pk-pk sine
    assert figures["vctrl_ripple_mv"] == pytest.approx(2.0, rel=0.01)
    assert any("VDD - VCTRL 2.00 mV pk-pk at 20 MHz, +0 deg from VDD's, VDD - VBP 4.00 mV" in text for text in notes)
    assert set(loop.WINDOW_FIGURES) >= {"inloop_k", "vctrl_ripple_mv"}


def test_handover_takes_a_second_round_inside_the_refits_goal(monkeypatch):
    # the 200-step ring reads 1,434 ppm above the 50-step one: the first round lands 200 ppm off
    ratio = 1.001434
    (vctrl, handed, frequency), runs = fake_handover(monkeypatch, ratio)
    assert loop.HANDOVER_GOAL <= loop.HANDOVER_LIMIT / 2
    assert runs == ["ripple_start1", "handover1", "ripple_start2", "handover2"]
    assert frequency == pytest.approx(loop.F_CK, rel=1e-9)


def test_handover_step_takes_the_rounds_slope_past_the_second_round():
    kvco = -1.3e9
    assert loop.handover_step([], 0.8, loop.F_CK + 1.3e5, kvco) == pytest.approx(1e-4)
    # a ring 1.6 times as steep as the table: the slope of the last two rounds lands it
    tried = [(0.8, loop.F_CK + 2.08e5, None), (0.8001, loop.F_CK, None)]
    tried[1] = (0.8001, loop.F_CK + 2.08e5 - 1.6 * 1.3e9 * 1e-4, None)
    step = loop.handover_step(tried, 0.8001, tried[1][1], kvco)
    assert 0.8001 + step == pytest.approx(0.8001 + (tried[1][1] - loop.F_CK) / (1.6 * 1.3e9), abs=1e-9)
    # a slope of the wrong sign is scatter: back to Kvco
    scattered = [(0.8, loop.F_CK + 1e5, None), (0.8001, loop.F_CK + 2e5, None)]
    assert loop.handover_step(scattered, 0.8001, loop.F_CK + 2e5, kvco) == pytest.approx(2e5 / 1.3e9)


def test_rippled_handover_lands_a_steep_ring_in_three_rounds(monkeypatch):
    ratio = (1 - loop.trap_slowing(200)) / (1 - loop.trap_slowing(50))
    runs = []

    def ripple_start(name, blocks, restart):
        runs.append(name)
        return loop.F_CK, restart

    def handover(name, blocks, restart):
        runs.append(name)
        v = float(restart["xtop.vctrl"])
        return loop.F_CK + 1.6 * -1.3e9 * (v - 0.8103), ({"handed": v}, 5 * NS)

    monkeypatch.setattr(loop, "ripple_start_run", ripple_start)
    monkeypatch.setattr(loop, "handover_run", handover)
    monkeypatch.setattr(loop, "figure", lambda *args: None)
    monkeypatch.setattr(loop.kt, "note", lambda text: None)
    frequency = (loop.F_CK + -1.3e9 * (0.80 - 0.81)) / ratio
    vctrl, handed, landed = loop.rippled_handover({"kvco": -1.3e9}, {"xtop.vctrl": "0.8"}, 0.80, frequency, [])
    assert runs == ["ripple_start1", "handover1", "ripple_start2", "handover2", "ripple_start3", "handover3"]
    assert abs(landed / loop.F_CK - 1) <= loop.HANDOVER_GOAL
