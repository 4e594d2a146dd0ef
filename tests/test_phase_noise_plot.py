"""The phase-noise plot (doc/plots/phase_noise.py): reading the model bench's spectrum, clipping, PNG."""

import csv
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from model.phase_noise import SOURCES, frequency_grid

spec = importlib.util.spec_from_file_location(
    "phase_noise_plot", Path(__file__).resolve().parents[1] / "doc" / "plots" / "phase_noise.py")
plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot)


def write_spectrum(path, header=None):
    f = frequency_grid()
    levels = {name: -90.0 - 10 * index - 20 * np.log10(f / 1e6) for index, name in enumerate(SOURCES)}
    levels["reference"][-2:] = -math.inf
    total = 10 * np.log10(sum(10 ** (np.where(np.isfinite(x), x, -400) / 10) for x in levels.values()))
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header or ["frequency_hz", *(f"{name}_dbc" for name in SOURCES), "total_dbc"])
        for index, frequency in enumerate(f):
            writer.writerow([f"{frequency:.6g}", *(f"{levels[name][index]:.2f}" for name in SOURCES),
                             f"{total[index]:.2f}"])
    return f


def test_reads_every_source_and_the_total(tmp_path):
    f = write_spectrum(tmp_path / "pn.csv")
    read, levels = plot.read_spectrum(tmp_path / "pn.csv")
    assert np.allclose(read, f, rtol=1e-5)
    assert set(levels) == {*SOURCES, "total"}
    assert levels["ring_thermal"][0] == pytest.approx(-90 + 40, abs=0.01)
    assert math.isinf(levels["reference"][-1])


def test_a_spectrum_with_other_columns_is_refused(tmp_path):
    write_spectrum(tmp_path / "pn.csv", header=["frequency_hz", "a", "b", "c", "d", "e", "f", "total_dbc"])
    with pytest.raises(ValueError):
        plot.read_spectrum(tmp_path / "pn.csv")


def test_segments_are_cut_at_the_axis_and_broken_by_no_value():
    x = np.arange(6.0)
    y = np.array([0.0, 5.0, 15.0, 5.0, -math.inf, 5.0])
    pieces = plot.segments(x, y, 0.0, 10.0)
    assert pieces[0] == [(0.0, 0.0), (1.0, 5.0), (1.5, 10.0)]
    assert pieces[1] == [(2.5, 10.0), (3.0, 5.0)]
    assert len(pieces) == 2


def test_log_axis_puts_each_decade_at_equal_steps():
    x = plot.x_pixel([1e4, 1e5, 1e6, 5e7])
    assert x[0] == pytest.approx(plot.LEFT)
    assert x[-1] == pytest.approx(plot.RIGHT)
    assert x[2] - x[1] == pytest.approx(x[1] - x[0])


def test_rms_of_a_flat_curve(tmp_path):
    f = frequency_grid()
    level = np.full_like(f, -100.0)
    expected = math.sqrt(2 * 1e-10 * (f[-1] - f[0])) / (2 * math.pi * 800e6) * 1e12
    assert plot.rms_ps(f, level) == pytest.approx(expected, rel=1e-6)


def test_writes_a_png_with_a_line_for_each_source_and_the_total(tmp_path):
    write_spectrum(tmp_path / "pn.csv")
    plot.main([str(tmp_path / "pn.csv"), str(tmp_path / "pn.png"), "--run", "test spectrum"])
    assert (tmp_path / "pn.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    f, levels = plot.read_spectrum(tmp_path / "pn.csv")
    lines = plot.drawing(f, levels, "test spectrum")
    for name in [*SOURCES, "total"]:
        assert f"stroke '{plot.COLOURS[name]}'" in lines
    assert sum(line.startswith("polyline") for line in lines) >= 7
