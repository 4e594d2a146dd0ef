"""The slave bench's first edges of a burst, on a stand-in line with known delays."""

import numpy as np
import pytest

import kt
import slavesim as ss

QUARTER = 312.5e-12
START = 2.55e-9
HALF = 625e-12


def burst(delays, step=2e-12, stop=9e-9, first=START + 0.17e-9):
    """A differential input at rest until `first` (conv's delay after DQS starts), then toggling every HALF with 100 ps ramps, and
    an output that follows each input edge after the next of `delays` (the last one for every
    later edge)."""
    t = np.arange(0, stop, step)
    edges = first + HALF * np.arange(int((stop - first) / HALF))
    later = list(delays) + [delays[-1]] * (len(edges) - len(delays))

    def wave(times):
        level = np.full_like(t, -0.4)
        for k, x in enumerate(times):
            sign = 1 if k % 2 == 0 else -1
            level += sign * 0.8 * np.clip((t - x + 50e-12) / 100e-12, 0, 1)
        return level

    inp = wave(edges)
    out = wave(edges + np.array(later))
    return {"time": t, "inp": 0.9 + inp / 2, "inn": 0.9 - inp / 2, "outp": 0.9 + out / 2, "outn": 0.9 - out / 2}


def read(data, start=START):
    return ss.first_edges(data["time"], data["inp"], data["inn"], data["outp"], data["outn"], start)


def test_known_delays_in_time_order():
    delays = [1.10 * QUARTER, 1.00 * QUARTER, 1.02 * QUARTER, 1.01 * QUARTER, 1.0 * QUARTER]
    found = read(burst(delays))
    assert found == pytest.approx(delays[:4], abs=0.2e-12)
    assert ss.quarter_error(found, QUARTER) == pytest.approx(10.0, abs=0.1)


def test_worst_edge_in_either_place_and_sign():
    for delays in ([0.97, 1.04, 1.0, 1.0], [1.0, 1.0, 1.04, 0.97], [1.0, 0.94, 1.02, 1.0]):
        found = read(burst([d * QUARTER for d in delays]))
        worst = max(abs(d - 1) for d in delays) * 100
        assert ss.quarter_error(found, QUARTER) == pytest.approx(worst, abs=0.1)


def test_a_doubled_delay_reads_as_such():
    found = read(burst([2 * QUARTER, QUARTER, QUARTER, QUARTER]))
    assert ss.quarter_error(found, QUARTER) == pytest.approx(100, abs=0.2)


def test_a_burst_that_starts_falling_fails():
    data = burst([QUARTER])
    for name in ("inp", "inn", "outp", "outn"):
        data[name] = 1.8 - data[name]
    with pytest.raises(kt.SimError, match="alternate from a rising one"):
        read(data)


def test_edges_before_the_start_are_not_the_burst():
    # read from half a period on, the burst seems to start with a falling edge
    with pytest.raises(kt.SimError, match="alternate from a rising one"):
        read(burst([1.2 * QUARTER, QUARTER]), start=START + HALF)


def test_too_short_a_burst_fails():
    with pytest.raises(kt.SimError, match="shows 2 edges"):
        read(burst([QUARTER], stop=START + 2 * HALF + 0.4e-9))


def test_an_input_edge_without_an_output_edge_fails():
    data = burst([QUARTER])
    data["outp"], data["outn"] = np.full_like(data["time"], 0.5), np.full_like(data["time"], 1.3)
    with pytest.raises(kt.SimError, match="no slave output edge"):
        read(data)


def test_garbled_input_fails():
    data = burst([QUARTER])
    data["inp"] = data["inp"][:-3]
    with pytest.raises(Exception):
        read(data)
    with pytest.raises(kt.SimError):
        ss.quarter_error([], QUARTER)
