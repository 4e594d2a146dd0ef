"""Stage delays and the wire loads that the ring and slave benches print beside them."""

import math

import numpy as np
import pytest

import kt
import measure
import ringsim

SCHEMATIC = """\
.subckt vcocore VCTRL TAPP TAPN OUTP OUTN VDD VSS
Xbias VCTRL VBN VBP VDD VSS bias
Xring VBN VBP TAPP TAPN VDD VSS ring
Xslave OUTP OUTN VDD VSS slave
CWBN VBN VSS 208f
.ends vcocore
.subckt ring VBN VBP TAPP TAPN VDD VSS
X1 TAPN TAPP VBN VBP O1P O1N VDD VSS dcell
CW1P O1P VSS 57f
CW1N O1N VSS 55f
CW4P TAPP VSS 37f
.ends ring
.subckt slave OUTP OUTN VDD VSS
XS2 S1P S1N OUTP OUTN VDD VSS dcell
CW2P S1P VSS 50f
CW3P OUTP VSS 0.05p
.ends slave
"""

EXTRACTED = """\
.subckt vcocore VCTRL TAPP TAPN OUTP
+ OUTN VDD VSS
X0 a_1# VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
C0 xring.o1p VSS 14.65f
C1 xring.o1p TAPP 5f
C2 a_3# xring.o1p 0.35f
C3 OUTP xslave.s1p 2f
C4 xring.o1n VSS 0
C5 TAPP TAPP 1f
.ends
"""


def pair_wave(t, delay, period, phase=0.0):
    """A differential pair whose zero crossings fall at phase + delay + k * period / 2."""
    return np.sin(2 * np.pi * (t - delay - phase) / period), -np.sin(2 * np.pi * (t - delay - phase) / period)


def test_stage_delay_of_a_non_inverting_stage():
    t = np.linspace(0, 10e-9, 20001)
    inp, inn = pair_wave(t, 0.0, 1.25e-9)
    outp, outn = pair_wave(t, 156e-12, 1.25e-9)
    delays = measure.stage_delays(t, inp, inn, outp, outn, after=2e-9)
    assert len(delays) >= 12
    assert np.allclose(delays, 156e-12, atol=0.5e-12)


def test_stage_delay_of_an_inverting_stage_is_the_same():
    t = np.linspace(0, 10e-9, 20001)
    inp, inn = pair_wave(t, 0.0, 1.25e-9)
    outp, outn = pair_wave(t, 156e-12, 1.25e-9)
    delays = measure.stage_delays(t, inp, inn, outn, outp, after=2e-9)
    assert np.allclose(delays, 156e-12, atol=0.5e-12)


def test_stage_delay_reads_no_input_edge_that_no_output_edge_follows():
    t = np.linspace(0, 2e-9, 4001)
    inp, inn = pair_wave(t, 0.0, 1.25e-9, phase=0.1e-9)
    outp, outn = pair_wave(t, 0.9e-9, 1.25e-9, phase=0.1e-9)
    delays = measure.stage_delays(t, inp, inn, outp, outn)
    assert len(delays) and np.all(delays > 0)
    assert np.all(delays < 0.625e-9 + 1e-12)


def test_stage_delay_refuses_a_broken_waveform():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.stage_delays(t, np.zeros(11), np.zeros(11), np.zeros(10), np.zeros(11))


@pytest.mark.parametrize("text, value", [("57f", 57e-15), ("0.10851f", 0.10851e-15), ("1.2e-15", 1.2e-15),
                                         ("0", 0.0), ("2meg", 2e6), ("0.05p", 0.05e-12), ("30fF", 30e-15)])
def test_spice_number(text, value):
    assert math.isclose(ringsim.spice_number(text), value, rel_tol=1e-12, abs_tol=0)


def test_spice_number_refuses_a_word():
    with pytest.raises(kt.SimError):
        ringsim.spice_number("vdd")


def test_net_capacitance_on_the_schematic():
    assert ringsim.net_capacitance(SCHEMATIC, "ring", "o1p") == pytest.approx(57)
    assert ringsim.net_capacitance(SCHEMATIC, "ring", "TAPP") == pytest.approx(37)
    assert ringsim.net_capacitance(SCHEMATIC, "slave", "outp") == pytest.approx(50)
    assert ringsim.net_capacitance(SCHEMATIC, "vcocore", "vbn") == pytest.approx(208)
    assert ringsim.net_capacitance(SCHEMATIC, "ring", "o2p") == 0


def test_net_capacitance_counts_coupling_whole_and_reads_continued_lines():
    assert ringsim.net_capacitance(EXTRACTED, "vcocore", "xring.o1p") == pytest.approx(20.0)
    # a capacitor from a net to itself is no load
    assert ringsim.net_capacitance(EXTRACTED, "vcocore", "tapp") == pytest.approx(5.0)


def test_net_capacitance_needs_its_subcircuit():
    with pytest.raises(kt.SimError):
        ringsim.net_capacitance(SCHEMATIC, "nokit", "o1p")


@pytest.mark.parametrize("text, node, value", [
    (SCHEMATIC, "xvco.xring.o1p", 57), (SCHEMATIC, "tapp", 37), (SCHEMATIC, "outp", 50),
    (SCHEMATIC, "xvco.xslave.s1p", 50), (EXTRACTED, "xvco.xring.o1p", 20.0), (EXTRACTED, "tapp", 5.0),
    (EXTRACTED, "xvco.xslave.s1p", 2.0)])
def test_wire_load_on_schematic_and_extraction(tmp_path, monkeypatch, text, node, value):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert ringsim.wire_load(node) == pytest.approx(value)


def test_ring_bench_prints_each_stage(tmp_path, monkeypatch, capsys):
    import ring
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    t = np.linspace(0, 20e-9, 40001)
    period, delay = 1.25e-9, 156e-12
    # stage k's output pair crosses k stage delays after the taps' crossed pair
    nets = {"tapn": pair_wave(t, 0, period)[0], "tapp": pair_wave(t, 0, period)[1]}
    for k, name in enumerate(("o1", "o2", "o3"), 1):
        nets[f"xvco.xring.{name}p"], nets[f"xvco.xring.{name}n"] = pair_wave(t, k * delay, period)
    data = {"time": t, "t_from": 5e-9, **{f"v({net})": wave for net, wave in nets.items()}}
    ring.stage_figures([(800e6, data), (800e6, data)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    for k in (1, 2, 3):
        assert float(printed[f"stage{k}_delay_ps"]) == pytest.approx(156, abs=0.5)
    # stage 4 closes the ring, so it takes the half period less the other three
    assert float(printed["stage4_delay_ps"]) == pytest.approx(period / 2 * 1e12 - 3 * 156, abs=0.5)
    assert float(printed["stage1_wire_ff"]) == pytest.approx(56)
    assert float(printed["stage4_wire_ff"]) == pytest.approx(37 / 2)

