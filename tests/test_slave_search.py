"""The slave bench's band choice and trim search, on a stand-in ring."""

import math

import numpy as np
import pytest

import kt
import slavesim as ss


def stand_in(monkeypatch, curve, calls):
    """ss.run and ss.master_frequency read f = curve(band, vc) and VBP = vc + 10 mV."""
    def run(tag, band, vc, tstop_ns, **_):
        calls.append((tag, band, vc))
        t = np.linspace(0, tstop_ns * 1e-9, 101)
        return {"time": t, "v(vbp)": np.full_like(t, vc + 0.01), "band": band, "vc": vc}

    monkeypatch.setattr(ss, "run", run)
    monkeypatch.setattr(ss, "master_frequency", lambda data, check_steps=True: curve(data["band"], data["vc"]))


def line(gain):
    # a falling line through 800 MHz at 0.81 V in band 2, bands 0.15 V apart
    return lambda band, vc: 800e6 * (1 - gain * (vc - 0.81 - 0.15 * (band - 2)))


def bent(band, vc):
    x = vc - 0.81 - 0.15 * (band - 2)
    return 800e6 * (1 - 1.6 * x - 0.4 * x * x)


def test_band_two_near_mid_window_runs_alone(monkeypatch):
    calls = []
    stand_in(monkeypatch, line(1.6), calls)
    band, start, estimate = ss.pick_band(0.55, 1.05)
    assert band == 2 and list(estimate) == [2] and len(calls) == 1
    assert start[0] == pytest.approx(0.8) and start[2] == pytest.approx(0.81)


def test_band_two_far_from_mid_window_walks_to_the_straddle(monkeypatch):
    calls = []
    stand_in(monkeypatch, lambda band, vc: line(1.6)(band, vc - 0.09), calls)
    band, _, estimate = ss.pick_band(0.55, 1.05)
    # the 800 MHz voltages sit 90 mV higher: band 2 at 0.90 V, band 1 at 0.75 V
    assert sorted(estimate) == [1, 2] and len(calls) == 2
    assert band == 1


def test_trim_takes_the_secant_point_of_two_near_runs(monkeypatch):
    calls = []
    stand_in(monkeypatch, bent, calls)
    start = (0.8, bent(2, 0.8), 0.81)
    vc, f, vbp, runs, exact = ss.trim(2, 0.55, 1.05, start)
    assert runs == 1 and not exact and len(calls) == 1
    assert abs(bent(2, vc) / 800e6 - 1) < 0.1 * ss.TRIM_TOL
    assert vbp == pytest.approx(vc + 0.01, abs=1e-6)


def test_trim_without_prediction_runs_to_the_tolerance(monkeypatch):
    calls = []
    stand_in(monkeypatch, bent, calls)
    vc, f, vbp, runs, exact = ss.trim(2, 0.55, 1.05, (0.8, bent(2, 0.8), 0.81), predict=False)
    assert exact and runs == len(calls) >= 2
    assert abs(f / 800e6 - 1) < ss.TRIM_TOL and vbp == pytest.approx(vc + 0.01)


def test_trim_far_from_800_mhz_runs_again(monkeypatch):
    calls = []
    # a gain four times the guess: the first step lands far off, so no prediction from it
    stand_in(monkeypatch, line(10.0), calls)
    vc, f, _, runs, exact = ss.trim(2, 0.55, 1.05, (0.8, line(10.0)(2, 0.8), 0.81))
    assert runs >= 2
    assert abs(line(10.0)(2, vc) / 800e6 - 1) < ss.TRIM_TOL


def test_trim_fails_on_a_stopped_ring(monkeypatch):
    stand_in(monkeypatch, lambda band, vc: math.nan, [])
    with pytest.raises(kt.SimError, match="did not settle"):
        ss.trim(2, 0.55, 1.05, (0.8, 813e6, 0.81))
