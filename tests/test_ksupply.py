"""The supply-sensitivity bench's fit (benches/ksupply.py) on edges of known ripple and drift."""

import math

import numpy as np
import pytest

import ksupply
import measure
import ring

NS = 1e-9
PERIOD = 1.25 * NS
VDD = 1.71


def rippled_edges(k, settle=0.0, tau=40 * NS, span=230 * NS, phase_deg=0.0):
    """Edges of a ring whose period, at time t, is PERIOD x (1 + settle x exp(-t / tau)) x
    (1 + k x RIPPLE / VDD x sin(2 pi 20 MHz t + phase)): a ring that still slows as it settles."""
    omega = 2 * math.pi * ring.F_RIPPLE
    depth = k * ring.RIPPLE / VDD
    phase = math.radians(phase_deg)
    edges = [0.0]
    while edges[-1] < span:
        step = PERIOD
        for _ in range(30):
            middle = edges[-1] + step / 2
            step = PERIOD * (1 + settle * math.exp(-middle / tau)) * (1 + depth * math.sin(omega * middle + phase))
        edges.append(edges[-1] + step)
    return np.array(edges)


@pytest.mark.parametrize("k, phase", [(0.435, 0.0), (0.2, 120.0), (0.9, -45.0)])
def test_fit_reads_k_of_a_settled_ring(k, phase):
    fit = ksupply.supply_fit(rippled_edges(k, phase_deg=phase), 130 * NS, 230 * NS, VDD)
    assert fit["k"] == pytest.approx(k, rel=2e-2)
    assert fit["f_mhz"] == pytest.approx(800, rel=1e-3)
    assert abs(fit["drift"]) < 1e-3
    assert fit["cycles"] == pytest.approx(80, abs=1)


def test_a_ring_that_still_slows_has_no_k_until_it_settles():
    edges = rippled_edges(0.435, settle=-0.03)
    early = ksupply.supply_fit(edges, 30 * NS, 130 * NS, VDD)
    assert abs(early["drift"]) > 0.003
    assert math.isnan(early["k"])
    assert math.isfinite(early["k_unsettled"])
    late = ksupply.supply_fit(edges, 130 * NS, 230 * NS, VDD)
    assert abs(late["drift"]) < 0.003
    assert late["k"] == pytest.approx(0.435, rel=5e-2)


def test_fit_needs_edges_in_its_span():
    with pytest.raises(measure.MeasureError):
        ksupply.supply_fit(rippled_edges(0.3), 300 * NS, 400 * NS, VDD)


# band pick

LO, HI = 0.46, 0.96
QUARTERS = (0.585, 0.835)


def stand_in_quarters(monkeypatch, crossing):
    """ksupply.quarter_points reads a falling line in each band through 800 MHz at crossing[band] V,
    1.25 GHz/V, and records the bands it runs."""
    calls = []

    def quarter_points(band, quarters, known=None):
        calls.append(band)
        return tuple(800e6 - 1.25e9 * (v - crossing[band]) for v in quarters)

    monkeypatch.setattr(ksupply, "quarter_points", quarter_points)
    return calls


@pytest.mark.parametrize("crossing, band, runs", [
    ((0.20, 0.40, 0.60, 0.78), 3, [2, 3]),       # band 2 below mid-window: up to band 3
    ((0.35, 0.55, 0.74, 0.95), 2, [2, 1]),       # band 2 above mid-window: down to band 1
    ((0.55, 0.75, 0.95, 1.15), 1, [2, 1, 0]),    # bands 1 and 2 above mid-window: down to band 0
    ((0.15, 0.35, 0.55, 0.65), 3, [2, 3]),       # every band below mid-window: band 3 nearest
])
def test_pick_runs_only_the_bands_up_to_the_straddle(monkeypatch, crossing, band, runs):
    calls = stand_in_quarters(monkeypatch, crossing)
    picked, vctrl, run = ksupply.pick_band(QUARTERS, LO, HI)
    assert calls == runs and sorted(run) == sorted(runs)
    assert picked == band and vctrl == pytest.approx(crossing[band])
    every = stand_in_quarters(monkeypatch, crossing)
    curves = [ksupply.quarter_points(b, QUARTERS) for b in range(4)]
    assert every == [0, 1, 2, 3]
    assert measure.pick_band_by_line(curves, QUARTERS, ksupply.F_LOCK, LO, HI) == pytest.approx((band, vctrl))


def test_pick_guesses_each_band_from_the_nearest_band_run(monkeypatch):
    known = {}

    def quarter_points(band, quarters, known_band=None):
        known[band] = known_band
        return tuple(800e6 - 1.25e9 * (v - (0.55, 0.75, 0.95, 1.15)[band]) for v in quarters)

    monkeypatch.setattr(ksupply, "quarter_points", quarter_points)
    ksupply.pick_band(QUARTERS, LO, HI)
    assert list(known) == [2, 1, 0] and known[2] is None
    assert known[1][0] == 2 and known[0][0] == 1


def test_pick_runs_every_band_when_the_first_stops(monkeypatch):
    calls = []

    def quarter_points(band, quarters, known=None):
        calls.append(band)
        if band == 2:
            return math.nan, math.nan
        return tuple(800e6 - 1.25e9 * (v - (0.30, 0.50, 0.70, 0.74)[band]) for v in quarters)

    monkeypatch.setattr(ksupply, "quarter_points", quarter_points)
    picked, vctrl, run = ksupply.pick_band(QUARTERS, LO, HI)
    assert sorted(calls) == [0, 1, 2, 3]
    assert picked == 3 and vctrl == pytest.approx(0.74)


def test_pick_finds_no_band_far_outside_the_window(monkeypatch):
    stand_in_quarters(monkeypatch, (1.4, 1.6, 1.8, 2.0))
    picked, vctrl, _ = ksupply.pick_band(QUARTERS, LO, HI)
    assert picked is None and math.isnan(vctrl)


def test_quarter_points_take_their_guesses_from_a_known_band(monkeypatch):
    guesses = []

    def point(band, vctrl, f_guess, **_):
        guesses.append(f_guess)
        return f_guess, None

    monkeypatch.setattr(ksupply.ringsim, "point", point)
    ksupply.quarter_points(3, QUARTERS, (2, (700e6, 420e6)))
    assert guesses == pytest.approx([700e6 * ksupply.BAND_RATIO, 0.6 * 700e6 * ksupply.BAND_RATIO])
    ksupply.quarter_points(2, QUARTERS)
    assert guesses[2:] == pytest.approx([720e6, ksupply.SLOW_RATIO * 720e6])
