"""The pump bench's cycle charge, PHERR reads and filter fit."""

import math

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


def updn_wave(up, dn, step=5 * PS):
    """UP and DN high over (rise, fall) in ps after the REF edge of the second cycle, or low throughout
    for None."""
    t = np.arange(0.0, T0 + 2 * T_REF, step)
    edge = T0 + T_REF
    data = {"time": t}
    for name, pulse in (("v(up)", up), ("v(dn)", dn)):
        v = np.zeros_like(t)
        if pulse:
            v[(t >= edge + pulse[0] * PS) & (t < edge + pulse[1] * PS)] = 1.8
        data[name] = v
    return data


def test_overlap_is_from_the_later_rise_to_the_earlier_fall(supply):
    assert pump.overlap_ps(updn_wave((300, 630), (310, 600))) == pytest.approx(290, abs=6)
    assert pump.overlap_ps(updn_wave((310, 600), (300, 630))) == pytest.approx(290, abs=6)


def test_overlap_without_a_pulse_has_no_value(supply):
    assert math.isnan(pump.overlap_ps(updn_wave((300, 630), None)))
    assert math.isnan(pump.overlap_ps(updn_wave(None, None)))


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

# band-search presets

def test_preset_windows_count_after_the_wait():
    windows = pump.preset_windows()
    assert len(windows) == len(pump.PRESET_LEVELS) == 3
    starts = [start / T_REF for start, _ in windows]
    ends = [end / T_REF for _, end in windows]
    assert starts == pytest.approx([16, 96, 176])
    assert ends == pytest.approx([80, 160, 240])


def preset_wave(offsets, levels=(0.72, 0.90, 0.72), step=2 * NS):
    """VCTRL at each level plus its offset, over the preset run's three levels; a level starts just after
    its PSEL edge, as in the run."""
    t = np.arange(0.0, 240 * T_REF + step / 2, step)
    v = np.full_like(t, levels[0] + offsets[0])
    for k, (level, offset) in enumerate(zip(levels, offsets)):
        v[t > k * 80 * T_REF + step / 4] = level + offset
    return t, v


def test_level_errors_known_offsets():
    t, v = preset_wave((1e-3, -2e-3, 3e-3))
    errors = measure.level_errors(t, v, pump.preset_windows(), (0.72, 0.90, 0.72))
    assert [mean for mean, _ in errors] == pytest.approx([1e-3, -2e-3, 3e-3], abs=1e-9)
    assert [worst for _, worst in errors] == pytest.approx([1e-3, -2e-3, 3e-3], abs=1e-9)


def test_level_errors_mean_is_over_time_not_points():
    # a decay of 10 mV with a 100 ns time constant, sampled finely early and coarsely late
    start, end, tau = 0.0, 640 * NS, 100 * NS
    t = np.concatenate([np.linspace(start, 100 * NS, 201), np.linspace(110 * NS, end, 54)])
    v = 0.5 + 10e-3 * np.exp(-(t - start) / tau)
    (mean, worst), = measure.level_errors(t, v, [(start, end)], [0.5])
    assert mean == pytest.approx(10e-3 * tau / (end - start) * (1 - math.exp(-(end - start) / tau)), rel=0.02)
    assert worst == pytest.approx(10e-3)


@pytest.mark.parametrize("spikes", [(2e-3, -5e-3), (-5e-3, 2e-3)])
def test_level_errors_worst_keeps_the_larger_of_either_sign(spikes):
    t = np.linspace(0.0, 2.0, 2001)
    v = np.full_like(t, 0.8)
    for k, spike in enumerate(spikes):
        v[np.argmin(abs(t - (k + 0.5)))] += spike
    errors = measure.level_errors(t, v, [(0.1, 0.9), (1.1, 1.9)], [0.8, 0.8])
    assert [worst for _, worst in errors] == pytest.approx(list(spikes))
    assert max(abs(worst) for _, worst in errors) == pytest.approx(5e-3)


def test_level_errors_see_swapped_levels():
    t, v = preset_wave((0.0, 0.0, 0.0), levels=(0.90, 0.72, 0.90))
    errors = measure.level_errors(t, v, pump.preset_windows(), (0.72, 0.90, 0.72))
    assert [worst for _, worst in errors] == pytest.approx([0.18, -0.18, 0.18])


@pytest.mark.parametrize("windows, references", [
    ([(16 * NS, 80 * NS)], [0.72, 0.90]),                  # a level short
    ([], []),                                              # nothing to measure
    ([(200 * NS, 3000 * NS)], [0.72]),                     # past the run's end
    ([(80 * NS, 16 * NS)], [0.72]),                        # reversed
    ([(16 * NS, 80 * NS)], [math.nan]),                    # no level
    ([(16.1 * NS, 16.2 * NS)], [0.72]),                    # no time point inside
])
def test_level_errors_reject_garbled_input(windows, references):
    t, v = preset_wave((0.0, 0.0, 0.0))
    with pytest.raises(measure.MeasureError):
        measure.level_errors(t, v, windows, references)


def test_level_errors_reject_a_broken_waveform():
    t, v = preset_wave((0.0, 0.0, 0.0))
    v[100] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.level_errors(t, v, pump.preset_windows(), (0.72, 0.90, 0.72))
    with pytest.raises(measure.MeasureError):
        measure.level_errors(t, v[:-1], pump.preset_windows(), (0.72, 0.90, 0.72))


# PHERR threshold bisection

def fake_detector(monkeypatch, late, early):
    """pherr_flagged on a detector that flags FB late from `late` ps and early from `early` ps on
    (None: never); returns the errors that each run tried."""
    runs = []

    def flagged(vlock, errors_ps, tmax=pump.PHERR_TMAX, nodeset=""):
        runs.append(list(errors_ps))
        return [(late is not None and e >= late) if e > 0 else (early is not None and -e >= early) for e in errors_ps]

    monkeypatch.setattr(pump, "pherr_flagged", flagged)
    return runs


def test_pherr_threshold_brackets_both_signs(monkeypatch, capsys):
    fake_detector(monkeypatch, 350.0, 212.0)
    threshold = pump.pherr_threshold(0.8)
    assert threshold[1][0] < 350.0 <= threshold[1][1]
    assert threshold[-1][0] < 212.0 <= threshold[-1][1]
    pump.threshold_figure(threshold)
    assert f"pherr_threshold_ps = {threshold[-1][1]:.6g}" in capsys.readouterr().out


def test_pherr_threshold_of_a_sign_that_never_flags_has_no_value(monkeypatch, capsys):
    runs = fake_detector(monkeypatch, None, 212.0)
    threshold = pump.pherr_threshold(0.8)
    # no run went to the range's top, so there is no least flagged error for FB late
    assert max(max(errors) for errors in runs) < pump.THRESHOLD_RANGE[1]
    assert threshold[1] == (max(max(errors) for errors in runs), None)
    pump.threshold_figure(threshold)
    out = capsys.readouterr().out
    assert "# PHERR threshold, FB late: not found up to " in out
    assert "# pherr_threshold_ps: no value" in out
    assert "pherr_threshold_ps =" not in out


def test_pherr_threshold_flagged_at_every_run_keeps_its_figure(monkeypatch, capsys):
    fake_detector(monkeypatch, 0.0, 300.0)
    threshold = pump.pherr_threshold(0.8)
    assert threshold[1][0] is None and threshold[1][1] > pump.THRESHOLD_RANGE[0]
    pump.threshold_figure(threshold)
    out = capsys.readouterr().out
    assert "# PHERR threshold, FB late: flagged at " in out and "none clear" in out
    assert f"pherr_threshold_ps = {threshold[1][1]:.6g}" in out


# the detector runs' shared operating point

OP_PRINT = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
dn = 2.355120e-07
up = 1.179292e-06
vctrl = 8.649530e-01
xcp.xh = 7.793270e-01
xpfd.x1.a_27_47# = 1.800000e+00
vc#branch = 7.206180e-12
"""


def test_nodeset_holds_the_nodes_and_leaves_out_branches(monkeypatch, supply):
    monkeypatch.setattr(pump.kt, "run", lambda *args, **kwargs: (OP_PRINT, None))
    line = pump.detector_nodeset(0.864953)
    assert line == ".nodeset v(dn)=2.35512e-07 v(up)=1.179292e-06 v(vctrl)=0.864953 v(xcp.xh)=0.779327"


def test_nodeset_without_vctrl_fails(monkeypatch, supply):
    monkeypatch.setattr(pump.kt, "run", lambda *args, **kwargs: ("dn = 2.355120e-07\n", None))
    with pytest.raises(kt.SimError):
        pump.detector_nodeset(0.864953)


def test_gain_runs_stop_half_a_nanosecond_past_the_integrated_cycle():
    assert pump.charge_stop() == pytest.approx(T0 + 1.5 * T_REF + 0.5 * NS)
    assert pump.charge_stop(pump.START) == pytest.approx(pump.START + 1.5 * T_REF + 0.5 * NS)
