"""The ring benches' transient runner, rough frequency and the sweep's guesses."""

import math
import os
import shutil

import numpy as np
import pytest

import kt
import measure
import ringsim
from kt import SimError

DIVIDER = "V1 in 0 PWL(0 0 1n {vdd})\nR1 in out 1k\nR2 out 0 3k"


@pytest.fixture
def bench(tmp_path, monkeypatch):
    assert shutil.which("ngspice"), "ngspice is not on this machine"
    header = tmp_path / "header.spice"
    header.write_text("* test header\n.param vdd = 1.8\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* no cells\n")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", tmp_path),
                        ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, str(value))
    return tmp_path


def stand_in(folder, failures):
    """An ngspice that stops with "Timestep too small" on its first `failures` calls, then runs the
    real one."""
    real = shutil.which("ngspice")
    script = folder / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text(f"""#!/bin/sh
count=$(cat {folder}/calls 2>/dev/null || echo 0)
echo $((count + 1)) > {folder}/calls
if [ "$count" -lt {failures} ]; then
  echo 'doAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 1.25e-22: trouble with node "out"'
  exit 1
fi
exec {real} "$@"
""")
    script.chmod(0o755)
    return script.parent


def max_steps(folder):
    steps = []
    for deck in sorted(folder.glob("tr*.sp"), key=lambda path: int(path.stem[2:])):
        line = next(line for line in deck.read_text().splitlines() if line.startswith("tran "))
        steps.append(float(line.split()[-1]))
    return steps


def test_a_run_stopped_by_the_time_step_is_made_again_with_a_shorter_step(bench, monkeypatch):
    monkeypatch.setenv("PATH", f"{stand_in(bench, 2)}:{os.environ['PATH']}")
    data = ringsim.transient("tr", DIVIDER, 10e-12, 1e-9, ["v(out)"])
    assert data["v(out)"][-1] == pytest.approx(0.75 * 1.8)
    steps = max_steps(bench)
    assert len(steps) == 3
    assert steps[1] == pytest.approx(0.93 * steps[0], rel=1e-3)
    assert steps[2] == pytest.approx(0.93 * steps[1], rel=1e-3)


def test_a_run_that_keeps_failing_fails(bench, monkeypatch):
    monkeypatch.setenv("PATH", f"{stand_in(bench, 10)}:{os.environ['PATH']}")
    with pytest.raises(SimError, match="imestep too small"):
        ringsim.transient("tr", DIVIDER, 10e-12, 1e-9, ["v(out)"])
    assert len(max_steps(bench)) == 4


def test_other_failures_are_not_run_again(bench):
    with pytest.raises(SimError):
        ringsim.transient("tr", DIVIDER + "\nX1 in out nosuchcell", 10e-12, 1e-9, ["v(out)"])
    assert len(max_steps(bench)) == 1


def test_the_time_points_are_counted(bench):
    before = kt.time_steps()
    data = ringsim.transient("tr", DIVIDER, 10e-12, 1e-9, ["v(out)"])
    assert kt.time_steps() - before == data["time"].size


# Rough frequency and the sweep's guesses

def ring_wave(frequency, t_end=40e-9, steps=4000):
    t = np.linspace(0, t_end, steps)
    return t, 0.5 * np.sin(2 * np.pi * frequency * t), -0.5 * np.sin(2 * np.pi * frequency * t)


def test_rough_frequency_reads_a_slow_ring():
    t, vp, vn = ring_wave(75e6)
    assert ringsim.rough_frequency(t, vp, vn, 5e-9) == pytest.approx(75e6, rel=1e-3)


def test_rough_frequency_counts_only_after_the_start():
    t, vp, vn = ring_wave(300e6)
    vp = np.where(t < 20e-9, 0.0, vp)
    vn = np.where(t < 20e-9, 0.0, vn)
    assert ringsim.rough_frequency(t, vp, vn, 20e-9) == pytest.approx(300e6, rel=1e-3)


def test_rough_frequency_of_a_stopped_ring_is_nan():
    t = np.linspace(0, 40e-9, 400)
    assert math.isnan(ringsim.rough_frequency(t, np.full_like(t, 0.1), np.zeros_like(t), 5e-9))


def test_rough_frequency_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        ringsim.rough_frequency([0.0, 1.0], [0.1, -0.1, 0.1], [0.0, 0.0], 0.0)


def fake_point(curves, calls):
    """A point() stand-in that reads frequencies from {band: f(vctrl)} and records its guesses."""
    def point(band, vctrl, f_guess=600e6, **_):
        calls.append((band, vctrl, f_guess))
        return curves[band](vctrl), {}
    return point


CURVES = {b: (lambda v, b=b: 1.45 ** b * 500e6 * (1.55 - v)) for b in range(4)}


def test_sweep_guesses_a_band_from_the_band_below(monkeypatch):
    calls = []
    monkeypatch.setattr(ringsim, "point", fake_point(CURVES, calls))
    ringsim.sweep([(0, 0.55), (1, 0.55)])
    assert calls[1][2] == pytest.approx(1.45 * 500e6)


def test_sweep_guesses_a_slow_end_from_the_band_below(monkeypatch):
    calls = []
    monkeypatch.setattr(ringsim, "point", fake_point(CURVES, calls))
    ringsim.sweep([(0, 0.55), (0, 1.05), (1, 0.55), (1, 1.05)])
    # band 1 at 1.05 V: its fast end times band 0's ratio between the same two voltages
    assert calls[3][2] == pytest.approx(CURVES[1](0.55) * CURVES[0](1.05) / CURVES[0](0.55))
    # band 0 at 1.05 V has no band below: the fixed 0.8
    assert calls[1][2] == pytest.approx(0.8 * CURVES[0](0.55))


def test_sweep_takes_the_callers_guesses_in_the_points_order(monkeypatch):
    calls = []
    monkeypatch.setattr(ringsim, "point", fake_point(CURVES, calls))
    ringsim.sweep([(1, 0.9), (1, 0.7)], guesses=[700e6, None])
    # runs go fastest first: 0.7 V (no guess given, no earlier point) then 0.9 V with its guess
    assert [(c[1], c[2]) for c in calls] == [(0.7, 600e6), (0.9, 700e6)]


def test_tuning_passes_one_guess_to_every_point(monkeypatch):
    calls = []
    monkeypatch.setattr(ringsim, "point", fake_point(CURVES, calls))
    f = ringsim.tuning([2], [0.78, 0.82], guess=800e6)
    assert [c[2] for c in calls] == [800e6, 800e6]
    assert f[0][0] > f[0][1]


# the ring test's vcocore and its idle slave

def test_the_ring_test_holds_the_slave_idle_in_the_ring_band(bench):
    lines = ringsim.circuit(vctrl=0.81, band=2).splitlines()
    vco = [line.split() for line in lines if line.endswith(" vcocore")]
    assert len(vco) == 1 and len(vco[0]) == 21
    ports = dict(zip("VCTRL PSEL B0 B1 SB0 SB1 DQSP DQSN VHOLD TAPP TAPN".split(), vco[0][1:12]))
    assert (ports["SB0"], ports["SB1"]) == (ports["B0"], ports["B1"]) == ("b0", "b1")
    assert f"RDQSP {ports['DQSP']} vss {ringsim.DQS_OHMS}" in lines
    assert f"RDQSN {ports['DQSN']} vdd {ringsim.DQS_OHMS}" in lines
    assert f"VHOLD {ports['VHOLD']} 0 0.81" in lines


def test_a_ring_test_with_th_has_no_hold_source(bench):
    body = ringsim.circuit(vctrl=0.81, band=2, vctrl_src="XTH vbp ref vdd vhold vdd vss th", hold_src="")
    assert not any(line.startswith("VHOLD") for line in body.splitlines())
    assert "XTH vbp ref vdd vhold vdd vss th" in body
