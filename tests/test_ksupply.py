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
