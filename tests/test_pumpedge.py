"""The edge pump bench's static offset and worst pick, and the pump bench's window error."""

import math

import numpy as np
import pytest

import kt
import pump
import pumpedge


def test_static_offset_is_charge_over_the_mean_current():
    # 20 fC a cycle into VCTRL against 20 uA is 1 ns of FB lag
    assert pumpedge.static_offset_ps(20e-15, 20e-6, 20e-6) == pytest.approx(1000.0)
    assert pumpedge.static_offset_ps(1e-15, 30e-6, 10e-6) == pytest.approx(50.0)


def test_static_offset_keeps_the_sign_of_the_charge():
    assert pumpedge.static_offset_ps(-2e-15, 20e-6, 20e-6) == pytest.approx(-100.0)


@pytest.mark.parametrize("args", [(math.nan, 20e-6, 20e-6), (1e-15, None, 20e-6), (1e-15, 20e-6, "20u"),
                                  (1e-15, -20e-6, 20e-6), (1e-15, 20e-6, 0.0), (1e-15, math.inf, 20e-6)])
def test_static_offset_of_garbled_input_fails(args):
    with pytest.raises(kt.SimError):
        pumpedge.static_offset_ps(*args)


def test_worst_keeps_the_sign_in_either_order():
    assert pumpedge.worst([3.0, -7.5, 5.0]) == -7.5
    assert pumpedge.worst([5.0, -7.5, 3.0]) == -7.5
    assert pumpedge.worst([-2.0, 9.0]) == 9.0
    assert pumpedge.worst([9.0, -2.0]) == 9.0


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.inf]])
def test_worst_of_garbled_input_fails(values):
    with pytest.raises(kt.SimError):
        pumpedge.worst(values)


def test_window_error_reads_the_worst_point_against_mid_window():
    v = np.linspace(0.40, 1.02, 63)
    i = 20e-6 * (1 + 0.1 * (v - 0.71) / 0.25)      # +-10 % at the window's ends
    assert pump.window_error(v, i, 0.46, 0.96) == pytest.approx(10.0, rel=1e-6)


def test_window_error_ignores_the_clamps_outside_the_window():
    v = np.linspace(0.40, 1.02, 63)
    i = np.full_like(v, 20e-6)
    i[v < 0.455] = 80e-6
    i[v > 0.965] = 0.0
    assert pump.window_error(v, i, 0.46, 0.96) == pytest.approx(0.0, abs=1e-9)


def test_window_error_sees_a_sag_at_either_end():
    v = np.linspace(0.40, 1.02, 63)
    low = np.where(v < 0.5, 10e-6, 20e-6)
    high = np.where(v > 0.9, 10e-6, 20e-6)
    assert pump.window_error(v, low, 0.46, 0.96) == pytest.approx(50.0)
    assert pump.window_error(v, high, 0.46, 0.96) == pytest.approx(50.0)


def test_window_error_of_a_dead_pump_fails_to_a_non_finite_value():
    v = np.linspace(0.40, 1.02, 63)
    with np.errstate(divide="ignore", invalid="ignore"):
        assert not math.isfinite(pump.window_error(v, np.zeros_like(v), 0.46, 0.96))
