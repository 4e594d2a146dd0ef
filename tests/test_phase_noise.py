"""CK's phase noise and random jitter (model.phase_noise) against closed forms."""

import csv
import math

import numpy as np
import pytest
from scipy.integrate import quad

from model import ModelError
from model import phase_noise as pn

F_CK = 800e6


def flat_ring(h=5e12, white=1e-21, flicker=0.0, stages=4, **common_mode):
    return pn.RingNoise(isf_phase=(0.0, 0.5), isf=(h, h), noise_phase=(0.0, 0.5), white=(white, white),
                        flicker=(flicker, flicker), stages=stages, **common_mode)


def quiet_spectrum():
    return pn.Spectrum((1.0, 1e9), (0.0, 0.0))


def sources(ring=None, bias=None, pump=None, pump_flicker=0.0, duty=0.04, resistor=1e4, temperature=300.0,
            reference=((1e3, -400.0),)):
    return pn.NoiseSources(ring=ring or flat_ring(white=0.0), bias=bias or quiet_spectrum(),
                           pump=pump or quiet_spectrum(), pump_flicker=pump_flicker, pump_duty=duty,
                           resistor=resistor, temperature=temperature, reference=reference)


LOOP = pn.LoopGain(icp=20e-6, kvco=-1.3e9, r=8.5e3, c1=40e-12, c2=2.3e-12, n=8)


# ---------------------------------------------------------------- integrals and jitter
def test_flat_and_falling_spectra_integrate_exactly():
    f = pn.frequency_grid(10e3, 50e6, 7)
    assert pn.integrate(f, np.full(f.size, 3e-12)) == pytest.approx(3e-12 * (50e6 - 10e3), rel=1e-12)
    assert pn.integrate(f, 2e3 / f ** 2) == pytest.approx(2e3 * (1 / 10e3 - 1 / 50e6), rel=1e-12)
    assert pn.integrate(f, 5.0 / f) == pytest.approx(5.0 * math.log(50e6 / 10e3), rel=1e-12)


def test_jitter_of_a_flat_minus_100_dbc_spectrum():
    # L = -100 dBc/Hz is S_phi = 2e-10 rad^2/Hz; over 10 kHz .. 50 MHz that is 0.01 rad^2
    f = pn.frequency_grid()
    s_phi = pn.from_dbc(f, [(1e3, -100.0)])
    expected = math.sqrt(2e-10 * (50e6 - 10e3)) / (2 * math.pi * F_CK)
    assert pn.jitter_s(f, s_phi, F_CK) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(19.89e-12, rel=1e-3)
    assert pn.dbc_per_hz(s_phi[0]) == pytest.approx(-100.0)


def test_profile_is_straight_in_db_against_log_frequency():
    profile = [(10e3, -140.0), (100e3, -150.0), (1e6, -150.0)]
    levels = pn.dbc_per_hz(pn.from_dbc([1e3, 10e3, math.sqrt(10e3 * 100e3), 100e3, 1e7], profile))
    assert levels == pytest.approx([-140.0, -140.0, -145.0, -150.0, -150.0])


# ---------------------------------------------------------------- the ring from its ISF
def test_white_current_gives_minus_20_db_a_decade_with_the_isf_squared():
    h, white = 4e12, 2e-21
    thermal, flicker = pn.ring_phase_noise([1e6, 10e6], flat_ring(h=h, white=white))
    assert thermal[0] == pytest.approx(4 * h ** 2 * white / (2 * math.pi * 1e6) ** 2, rel=1e-12)
    assert 10 * math.log10(thermal[0] / thermal[1]) == pytest.approx(20.0)
    assert flicker == pytest.approx([0.0, 0.0])


def test_sine_isf_keeps_half_its_peak_squared_and_no_flicker():
    phases = tuple(np.arange(64) / 64)
    h = tuple(3e12 * np.sin(2 * np.pi * np.array(phases)))
    ring = pn.RingNoise(isf_phase=phases, isf=h, noise_phase=(0.0,), white=(1e-21,), flicker=(1e-15,), stages=1)
    white, flicker = pn.ring_coefficients(ring)
    assert white == pytest.approx(0.5 * (3e12) ** 2 * 1e-21, rel=3e-3)
    assert flicker == pytest.approx(0.0, abs=1e-6 * (3e12) ** 2 * 1e-15)


def test_flicker_goes_through_the_isf_mean_at_minus_30_db_a_decade():
    h, flicker = 2e12, 1e-15
    ring = pn.RingNoise(isf_phase=(0.0, 0.25, 0.5, 0.75), isf=(h, 3 * h, h, -h), noise_phase=(0.0,), white=(0.0,),
                        flicker=(flicker,), stages=4)
    _, slow = pn.ring_phase_noise([1e5, 1e6], ring)
    mean = h    # the straight interpolation's mean of h, 3h, h, -h around the cycle
    assert slow[0] == pytest.approx(4 * mean ** 2 * flicker / (1e5 * (2 * math.pi * 1e5) ** 2), rel=1e-9)
    assert 10 * math.log10(slow[0] / slow[1]) == pytest.approx(30.0)


def test_common_mode_part_goes_through_a_stage_share_of_the_vbn_gain():
    ring = flat_ring(white=0.0, cm_white=(1e-16, 3e-16), cm_flicker=(2e-11, 2e-11), cm_sensitivity=2.4e9)
    white, flicker = pn.common_mode_coefficients(ring)
    assert white == pytest.approx(4 * (2.4e9 / 4) ** 2 * 2e-16)
    assert flicker == pytest.approx(4 * (2.4e9 / 4) ** 2 * 2e-11)
    thermal, slow = pn.ring_phase_noise([1e6], ring)
    assert thermal[0] == pytest.approx(white / 1e12)
    assert slow[0] == pytest.approx(flicker / 1e18)


# ---------------------------------------------------------------- the loop
def test_white_fm_through_the_loop_high_pass_matches_the_closed_form():
    # Second order (C2 = 0, no delay): 1 / (1 + L) = s^2 / (s^2 + 2 zeta wn s + wn^2), and the integral
    # of a / f^2 through it is a pi / (4 zeta fn).
    icp, kvco, r, c1, n = 20e-6, 1.3e9, 8.5e3, 40e-12, 8
    loop = pn.LoopGain(icp=icp, kvco=kvco, r=r, c1=c1, c2=0.0, n=n, delay=0.0)
    wn = math.sqrt(icp * kvco / (n * c1))
    zeta = icp * kvco * r / n / (2 * wn)
    fn = wn / (2 * math.pi)
    a = 3.7e3
    f = pn.frequency_grid(1.0, 1e13, 200)
    numeric = pn.integrate(f, pn.fm_phase_noise(f, a) * abs(loop.ring_transfer(f)) ** 2)
    assert numeric == pytest.approx(a * math.pi / (4 * zeta * fn), rel=1e-3)


def test_third_order_high_pass_against_direct_quadrature():
    a = 3.7e3

    def through_loop(x):
        s = 2j * math.pi * x
        z = (1 + s * LOOP.r * LOOP.c1) / (s * (LOOP.c1 + LOOP.c2) * (1 + s * LOOP.r * LOOP.c1 * LOOP.c2 / (LOOP.c1 + LOOP.c2)))
        gain = LOOP.icp * abs(LOOP.kvco) * z * np.exp(-s * LOOP.delay) / (LOOP.n * s)
        return a / x ** 2 * abs(1 / (1 + gain)) ** 2

    direct = sum(quad(through_loop, lo, hi, limit=400)[0] for lo, hi in ((10e3, 1e6), (1e6, 10e6), (10e6, 50e6)))
    f = pn.frequency_grid(per_decade=400)
    numeric = pn.integrate(f, pn.fm_phase_noise(f, a) * abs(LOOP.ring_transfer(f)) ** 2)
    assert numeric == pytest.approx(direct, rel=2e-3)


def test_low_frequency_gains_of_the_in_band_paths():
    f = np.array([1e3])
    assert abs(LOOP.reference_transfer(f)[0]) == pytest.approx(8, rel=1e-3)
    assert abs(LOOP.pump_transfer(f)[0]) == pytest.approx(2 * math.pi * 8 / 20e-6, rel=1e-3)
    assert abs(LOOP.ring_transfer(f)[0]) < 1e-4
    assert abs(LOOP.ring_transfer(np.array([1e9]))[0]) == pytest.approx(1, rel=1e-3)
    # far below the loop's corner the resistor's noise is differentiated: 2 pi N C1 2 pi f / Icp
    assert abs(LOOP.resistor_transfer(f)[0]) == pytest.approx(2 * math.pi * 8 * 40e-12 * 2 * math.pi * 1e3 / 20e-6, rel=1e-2)


def test_gated_pump_keeps_duty_of_white_and_duty_squared_of_flicker():
    f = np.array([1e4, 1e6])
    white, flicker = 4e-23, 1e-17
    gated = pn.gated_density(f, white + flicker / f, flicker, 0.05)
    assert gated == pytest.approx(0.05 * white + 0.05 ** 2 * flicker / f)


# ---------------------------------------------------------------- the sources together
def test_sources_add_in_power_and_the_spectrum_file_holds_them(tmp_path):
    noisy = sources(ring=flat_ring(white=1e-21, flicker=1e-16), bias=pn.Spectrum((1e3, 1e8), (5e3, 5e3)),
                    pump=pn.Spectrum((1e3, 1e8), (8e-23, 8e-23)), reference=pn.REFERENCE_PHASE_NOISE)
    path = tmp_path / "spectrum.csv"
    figures = pn.random_jitter(noisy, LOOP, path)
    parts = [figures[pn.FIGURES[name]] for name in pn.SOURCES]
    assert all(part > 0 for part in parts)
    assert figures["rj_ps"] == pytest.approx(math.sqrt(sum(part ** 2 for part in parts)), rel=1e-4)
    rows = list(csv.reader(open(path)))
    assert rows[0] == ["frequency_hz", *(f"{name}_dbc" for name in pn.SOURCES), "total_dbc"]
    assert float(rows[1][0]) == pytest.approx(10e3) and float(rows[-1][0]) == pytest.approx(50e6)
    for row in rows[1:]:
        levels = [float(x) for x in row[1:]]
        assert 10 * math.log10(sum(10 ** (x / 10) for x in levels[:-1])) == pytest.approx(levels[-1], abs=0.02)


def test_resistor_alone_gives_its_4ktr_through_the_loop():
    quiet = sources(resistor=1e4, temperature=378.15)
    figures = pn.random_jitter(quiet, LOOP)
    f = pn.frequency_grid()
    density = 4 * pn.BOLTZMANN * 378.15 * 1e4 * abs(LOOP.resistor_transfer(f)) ** 2
    assert figures["rj_r_ps"] == pytest.approx(pn.jitter_s(f, density) * 1e12, rel=1e-12)
    assert figures["rj_ps"] == pytest.approx(figures["rj_r_ps"], rel=1e-6)
    doubled = pn.random_jitter(sources(resistor=2e4, temperature=378.15), LOOP)
    assert doubled["rj_r_ps"] == pytest.approx(math.sqrt(2) * figures["rj_r_ps"], rel=1e-9)


# ---------------------------------------------------------------- bad input
def test_an_empty_isf_fails():
    with pytest.raises(ModelError):
        pn.RingNoise(isf_phase=(), isf=(), noise_phase=(0.0,), white=(1e-21,), flicker=(0.0,), stages=4)


def test_a_negative_density_fails():
    with pytest.raises(ModelError):
        flat_ring(white=-1e-21)
    with pytest.raises(ModelError):
        pn.Spectrum((1e3, 1e8), (1e-22, -1e-22))
    with pytest.raises(ModelError):
        pn.integrate([1e3, 1e4], [1.0, -1.0])


@pytest.mark.parametrize("bad", [
    dict(isf_phase=(0.0, 1.0)),
    dict(isf=(1e12, math.nan)),
    dict(white=(1e-21,)),
    dict(stages=0),
])
def test_a_garbled_ring_fails(bad):
    fields = dict(isf_phase=(0.0, 0.5), isf=(1e12, -1e12), noise_phase=(0.0, 0.5), white=(1e-21, 1e-21),
                  flicker=(0.0, 0.0), stages=4)
    fields.update(bad)
    with pytest.raises(ModelError):
        pn.RingNoise(**fields)


def test_a_spectrum_short_of_the_band_and_a_pump_never_on_fail():
    with pytest.raises(ModelError):
        pn.random_jitter(sources(bias=pn.Spectrum((1e5, 1e8), (1.0, 1.0))), LOOP)
    with pytest.raises(ModelError):
        sources(duty=0.0)
    with pytest.raises(ModelError):
        pn.LoopGain(icp=20e-6, kvco=0.0, r=8.5e3, c1=40e-12, c2=2.3e-12, n=8)
