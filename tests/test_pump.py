"""The pump bench's cycle charge, PHERR reads and filter fit."""

import numpy as np
import pytest

import kt
import measure
import pump

NS = 1e-9
PS = 1e-12
T_REF = pump.T_REF
T0 = pump.T0


def pulses(amplitudes, width=100 * PS, delay=300 * PS, step=5 * PS):
    """i(vc): a current pulse of the given amplitude in each reference cycle k, at T0 + k T + delay."""
    t = np.arange(0.0, T0 + len(amplitudes) * T_REF, step)
    i = np.zeros_like(t)
    for k, amplitude in enumerate(amplitudes):
        start = T0 + k * T_REF + delay
        i[(t >= start) & (t < start + width)] = amplitude
    return {"time": t, "i(vc)": i}


def test_cycle_charge_integrates_the_second_cycle():
    data = pulses([40e-6, 20e-6, 60e-6])
    assert pump.CHARGE_CYCLES == 2
    assert pump.cycle_charge(data) == pytest.approx(20e-6 * 100 * PS, rel=0.06)


def test_cycle_charge_keeps_the_sign():
    data = pulses([40e-6, -20e-6, 60e-6])
    assert pump.cycle_charge(data) == pytest.approx(-20e-6 * 100 * PS, rel=0.06)


def pherr_wave(high_cycles, count=7, step=10 * PS):
    """PHERR high from 1.3 ns after the REF edge of each listed cycle to the next REF edge."""
    t = np.arange(0.0, T0 + count * T_REF, step)
    v = np.zeros_like(t)
    for k in high_cycles:
        v[(t >= T0 + k * T_REF + 1.3 * NS) & (t < T0 + (k + 1) * T_REF)] = 1.8
    return {"time": t, "v(pherr)": v}


@pytest.fixture
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


def test_pherr_reads_before_each_edge(supply):
    # high in cycle 1 only: the read before cycle 2's edge sees it, the one before cycle 3's does not
    assert pump.pherr_reads(pherr_wave([1]), (2, 3)) == [True, False]
    assert pump.pherr_reads(pherr_wave([2]), (2, 3)) == [False, True]
    assert pump.pherr_reads(pherr_wave([2]), (3, 2)) == [True, False]


def test_pherr_reads_of_a_short_run_fail(supply):
    with pytest.raises(kt.SimError):
        pump.pherr_reads(pherr_wave([1], count=3), (4, 5, 6))


def test_pherr_reads_without_pherr_fail(supply):
    data = pherr_wave([1])
    del data["v(pherr)"]
    with pytest.raises(KeyError):
        pump.pherr_reads(data, (2, 3))


def test_read_stop_is_half_a_cycle_past_the_last_read():
    assert pump.read_stop((4, 5, 6)) == pytest.approx(T0 + 6.5 * T_REF)
    assert pump.read_stop((3, 2)) == pytest.approx(T0 + 3.5 * T_REF)


# the filter cell's fit
def filter_impedance(r, c1, c2, freqs):
    s = 2j * np.pi * freqs
    return 1 / (s * c2 + s * c1 / (1 + s * r * c1))


FREQS = np.logspace(4, 9, 51)


@pytest.mark.parametrize("r, c1, c2", [(8.5e3, 40.1e-12, 2.33e-12), (9.66e3, 44.9e-12, 2.62e-12),
                                       (2e3, 3e-12, 30e-12)])
def test_filter_fit_returns_the_known_filter(r, c1, c2):
    fitted = measure.filter_fit(FREQS, filter_impedance(r, c1, c2, FREQS))
    assert fitted == pytest.approx((r, c1, c2), rel=1e-6)


def test_filter_fit_tells_c1_from_c2():
    wide, narrow = 40e-12, 2e-12
    _, c1, c2 = measure.filter_fit(FREQS, filter_impedance(8e3, wide, narrow, FREQS))
    assert (c1, c2) == pytest.approx((wide, narrow), rel=1e-6)
    _, c1, c2 = measure.filter_fit(FREQS, filter_impedance(8e3, narrow, wide, FREQS))
    assert (c1, c2) == pytest.approx((narrow, wide), rel=1e-6)


def test_filter_fit_rejects_another_network():
    # R across a capacitor: a DC path to VDD that the filter does not have
    s = 2j * np.pi * FREQS
    with pytest.raises(measure.MeasureError):
        measure.filter_fit(FREQS, 8e3 / (1 + s * 8e3 * 40e-12))


@pytest.mark.parametrize("garble", ["nan", "short", "length", "zero"])
def test_filter_fit_rejects_garbled_input(garble):
    freqs = FREQS.copy()
    z = filter_impedance(8.5e3, 40e-12, 2.3e-12, freqs)
    if garble == "nan":
        z[10] = np.nan
    elif garble == "short":
        freqs, z = freqs[:4], z[:4]
    elif garble == "length":
        z = z[:-1]
    else:
        z[3] = 0
    with pytest.raises(measure.MeasureError):
        measure.filter_fit(freqs, z)
