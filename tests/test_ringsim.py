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
    # band 0 at 1.05 V has no band below: its 0.55 V point less 1.2 of itself a volt
    assert calls[1][2] == pytest.approx((1 - 1.2 * 0.5) * CURVES[0](0.55))


def test_sweep_guesses_a_near_point_of_one_band_from_its_last(monkeypatch):
    calls = []
    monkeypatch.setattr(ringsim, "point", fake_point(CURVES, calls))
    ringsim.sweep([(0, 0.55), (0, 0.675)])
    assert calls[1][2] == pytest.approx((1 - 1.2 * 0.125) * CURVES[0](0.55))


def test_sweep_never_guesses_below_three_tenths_of_the_last_point(monkeypatch):
    calls = []
    monkeypatch.setattr(ringsim, "point", fake_point(CURVES, calls))
    ringsim.sweep([(0, 0.2), (0, 1.0)])
    assert calls[1][2] == pytest.approx(0.3 * CURVES[0](0.2))


@pytest.mark.parametrize("band", [0, 1, 2, 3])
def test_a_bands_first_point_with_nothing_known_is_guessed_by_the_bands_ratio(monkeypatch, band):
    calls = []
    monkeypatch.setattr(ringsim, "point", fake_point(CURVES, calls))
    ringsim.sweep([(band, 0.55)])
    assert calls[0][2] == pytest.approx(600e6 * 1.45 ** (band - 1))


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


def test_sweep_passes_its_step_count_to_every_point(monkeypatch):
    steps = []

    def point(band, vctrl, **options):
        steps.append(options["steps"])
        return CURVES[band](vctrl), {}

    monkeypatch.setattr(ringsim, "point", point)
    ringsim.sweep([(0, 0.55), (0, 1.05)])
    ringsim.sweep([(1, 0.55)], steps=50)
    assert steps == [ringsim.STEPS, ringsim.STEPS, 50]


@pytest.mark.parametrize("steps", [ringsim.STEPS, 50])
def test_a_points_longest_step_is_a_cycle_of_its_brackets_top_over_the_step_count(monkeypatch, steps):
    runs = []

    def transient(name, body, tmax, tstop, vectors):
        runs.append(tmax)
        t = np.arange(0.0, tstop, tmax)
        wave = 0.3 * np.sin(2 * math.pi * 700e6 * t)
        return {"time": t, "v(tapp)": wave, "v(tapn)": -wave}

    monkeypatch.setattr(ringsim, "circuit", lambda **_: "")
    monkeypatch.setattr(ringsim, "transient", transient)
    f, _ = ringsim.point(2, 0.8, f_guess=700e6, steps=steps)
    assert f == pytest.approx(700e6, rel=1e-3)
    assert runs == [pytest.approx(1 / (steps * 1.15 * 700e6))]


# the ring test's vcocore: on the schematic without its slave

VCOCORE = """* a stand-in of vcocore's schematic level
.subckt vcocore VCTRL PSEL B0 B1 SB0 SB1 DQSP DQSN VHOLD TAPP TAPN OUTP OUTN REFP REFN VBP VPRE VDD VSS
Xbias VCTRL PSEL VBN VBP VPRE VDD VSS bias
Xring VBN VBP B0 B1 TAPP TAPN VDD VSS ring
Xslave DQSP DQSN VHOLD SB0 SB1 OUTP OUTN REFP REFN VDD
+ VSS slave
CWBN VBN VSS 208f
.ends vcocore
"""
FLAT = """* a stand-in of vcocore extracted flat
.subckt vcocore VCTRL PSEL B0 B1 SB0 SB1 DQSP DQSN VHOLD TAPP TAPN OUTP OUTN REFP REFN VBP VPRE VDD VSS
X0 VBN VBP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 xring.o1p TAPN a_10_20# VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.99 as=0.1 ps=0.99 w=0.7 l=0.3 mult=6 m=6
X2 a_10_20# VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5
X3 xslave.s1n REFP a_30_40# VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.3
X4 a_30_40# xslave.vbn2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5
X5 xslave.vbn2 vhold VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1
X6 a_50_60# a_50_61# VSS sky130_fd_pr__res_high_po_0p35 l=5.5
X7 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
C0 VBN VSS 0.2f
C1 xring.o1p xslave.s1n 0.5f
C2 xslave.s1n VSS 1.1f
C3 VSS xslave.vbn2 0.3f
C4 TAPN a_30_40# 0
.ends
"""


@pytest.fixture
def ring_bench(bench):
    (bench / "netlist.spice").write_text(VCOCORE)
    return bench


def test_the_ring_test_holds_the_slave_ports_idle_in_the_ring_band(ring_bench):
    lines = ringsim.circuit(vctrl=0.81, band=2).splitlines()
    vco = [line.split() for line in lines if line.endswith(f" {ringsim.MASTER}")]
    assert len(vco) == 1 and len(vco[0]) == 21
    ports = dict(zip("VCTRL PSEL B0 B1 SB0 SB1 DQSP DQSN VHOLD TAPP TAPN".split(), vco[0][1:12]))
    assert (ports["SB0"], ports["SB1"]) == (ports["B0"], ports["B1"]) == ("b0", "b1")
    assert f"RDQSP {ports['DQSP']} vss {ringsim.DQS_OHMS}" in lines
    assert f"RDQSN {ports['DQSN']} vdd {ringsim.DQS_OHMS}" in lines
    assert f"VHOLD {ports['VHOLD']} 0 0.81" in lines


def test_the_master_is_vcocore_without_its_slave_instance(ring_bench):
    body = ringsim.circuit(vctrl=0.81, band=2)
    start = body.index(f".subckt {ringsim.MASTER} ")
    master = body[start:body.index(".ends", start)].splitlines()
    assert master[0].split()[2:] == VCOCORE.splitlines()[1].split()[2:]
    assert "Xbias VCTRL PSEL VBN VBP VPRE VDD VSS bias" in master
    assert "Xring VBN VBP B0 B1 TAPP TAPN VDD VSS ring" in master
    assert "CWBN VBN VSS 208f" in master
    assert not any("slave" in line.lower() for line in master)


def flat_master(body):
    start = body.index(f".subckt {ringsim.MASTER} ")
    return body[start:body.index(".ends", start)].splitlines()


def test_on_a_flat_extraction_the_master_leaves_out_every_device_on_the_slave_nets(bench):
    (bench / "netlist.spice").write_text(FLAT)
    master = flat_master(ringsim.circuit(vctrl=0.81, band=2))
    assert master[0].split()[2:] == FLAT.splitlines()[1].split()[2:]
    assert [line.split()[0] for line in master if line.startswith("X")] == ["X0", "X1", "X2", "X6", "X7"]


def test_on_a_flat_extraction_the_masters_coupling_to_the_slave_goes_to_vss(bench):
    (bench / "netlist.spice").write_text(FLAT)
    master = flat_master(ringsim.circuit(vctrl=0.81, band=2))
    capacitors = [line for line in master if line.startswith("C")]
    assert capacitors == ["C0 VBN VSS 0.2f", "C1 xring.o1p VSS 0.5f", "C4 TAPN VSS 0"]


def test_on_a_flat_extraction_a_run_with_the_slave_takes_vcocore_whole(bench):
    (bench / "netlist.spice").write_text(FLAT)
    body = ringsim.circuit(vctrl=0.81, band=2, slave=True)
    assert ringsim.MASTER not in body
    assert any(line.endswith(" vcocore") and line.startswith("XVCO") for line in body.splitlines())


def test_a_flat_extraction_whose_master_reaches_a_slave_port_fails(bench):
    (bench / "netlist.spice").write_text(FLAT.replace("X5 xslave.vbn2 vhold", "X5 xslave.vbn2 VBP"))
    with pytest.raises(SimError, match="VBP"):
        ringsim.circuit(vctrl=0.81, band=2)


@pytest.mark.parametrize("slaves", ["", "Xslave DQSP DQSN VHOLD SB0 SB1 OUTP OUTN REFP REFN VDD VSS slave\n" * 2])
def test_a_vcocore_without_exactly_one_slave_instance_fails(bench, slaves):
    text = VCOCORE.replace("Xslave DQSP DQSN VHOLD SB0 SB1 OUTP OUTN REFP REFN VDD\n+ VSS slave\n", slaves)
    (bench / "netlist.spice").write_text(text)
    with pytest.raises(SimError):
        ringsim.circuit(vctrl=0.81, band=2)


def test_a_netlist_without_vcocore_fails(bench):
    with pytest.raises(SimError):
        ringsim.circuit(vctrl=0.81, band=2)


def test_a_ring_test_with_th_has_no_hold_source_and_takes_vcocore_whole(ring_bench):
    body = ringsim.circuit(vctrl=0.81, band=2, vctrl_src="XTH vbp ref vdd vhold vdd vss th", hold_src="")
    assert ringsim.MASTER not in body
    assert any(line.startswith("XVCO") and line.endswith(" vcocore") for line in body.splitlines())
    assert not any(line.startswith("VHOLD") for line in body.splitlines())
    assert "XTH vbp ref vdd vhold vdd vss th" in body


def test_a_ring_test_with_th_leaves_the_slave_out_when_asked(ring_bench):
    body = ringsim.circuit(vctrl=0.81, band=2, vctrl_src="XTH vbp ref vdd vhold vdd vss th", hold_src="",
                           slave=False)
    assert any(line.startswith("XVCO") and line.endswith(f" {ringsim.MASTER}") for line in body.splitlines())
