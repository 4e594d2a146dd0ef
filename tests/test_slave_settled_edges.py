"""The slave bench's settled edges, holds and pin shift, on stand-in waveforms with known delays."""

import numpy as np
import pytest

import kt
import slavesim as ss

QUARTER = 312.5e-12
HALF = 625e-12
STEP = 2e-12


def pair(t, edges, swing=0.8, ramp=100e-12):
    """A differential pair that crosses at each of `edges`, rising first."""
    level = np.full_like(t, -swing / 2)
    for k, x in enumerate(edges):
        sign = 1 if k % 2 == 0 else -1
        level += sign * swing * np.clip((t - x + ramp / 2) / ramp, 0, 1)
    return 1.3 + level / 2, 1.3 - level / 2


def cmos(t, edges, vdd=1.8, ramp=60e-12):
    """A CMOS waveform that crosses vdd/2 at each of `edges`, rising first."""
    level = np.zeros_like(t)
    for k, x in enumerate(edges):
        sign = 1 if k % 2 == 0 else -1
        level += sign * vdd * np.clip((t - x + ramp / 2) / ramp, 0, 1)
    return level


def line(rise, fall, stop=12e-9, first=1.0e-9):
    """Input edges every HALF from `first`; the output follows rising input edges after `rise` and
    falling ones after `fall`."""
    t = np.arange(0, stop, STEP)
    edges = first + HALF * np.arange(int((stop - first - 1e-9) / HALF))
    later = edges + np.where(np.arange(len(edges)) % 2 == 0, rise, fall)
    return t, pair(t, edges), pair(t, later)


def test_delays_of_each_direction():
    t, (inp, inn), (outp, outn) = line(1.02 * QUARTER, 0.97 * QUARTER)
    rising = ss.slave_delays(t, inp, inn, outp, outn, 2e-9, (True,))
    falling = ss.slave_delays(t, inp, inn, outp, outn, 2e-9, (False,))
    assert len(rising) >= 6 and len(falling) >= 6
    assert rising == pytest.approx(1.02 * QUARTER, abs=0.2e-12)
    assert falling == pytest.approx(0.97 * QUARTER, abs=0.2e-12)
    both = ss.slave_delays(t, inp, inn, outp, outn, 2e-9)
    assert ss.quarter_error(both, QUARTER) == pytest.approx(3.0, abs=0.1)


def test_worst_edge_whichever_direction_holds_it():
    for rise, fall, worst in ((1.04, 0.99, 4.0), (0.99, 1.04, 4.0), (0.95, 1.03, 5.0), (1.03, 0.95, 5.0)):
        t, (inp, inn), (outp, outn) = line(rise * QUARTER, fall * QUARTER)
        delays = ss.slave_delays(t, inp, inn, outp, outn, 2e-9)
        assert ss.quarter_error(delays, QUARTER) == pytest.approx(worst, abs=0.1)


def test_a_slave_of_half_a_period_reads_a_hundred_percent():
    # a line twice as long still ends before the next input edge of the same direction
    t, (inp, inn), (outp, outn) = line(2 * QUARTER, 2 * QUARTER)
    delays = ss.slave_delays(t, inp, inn, outp, outn, 2e-9)
    assert ss.quarter_error(delays, QUARTER) == pytest.approx(100, abs=0.2)


def test_an_output_with_no_edges_gives_no_delays():
    t, (inp, inn), _ = line(QUARTER, QUARTER)
    flat = np.full_like(t, 1.3)
    delays = ss.slave_delays(t, inp, inn, flat, flat - 0.4, 2e-9)
    assert len(delays) == 0
    with pytest.raises(kt.SimError):
        ss.quarter_error(delays, QUARTER)


def shifted(shift_rise, shift_fall, stop=12e-9, first=1.0e-9):
    t = np.arange(0, stop, STEP)
    edges = first + HALF * np.arange(int((stop - first - 1e-9) / HALF))
    later = edges + np.where(np.arange(len(edges)) % 2 == 0, shift_rise, shift_fall)
    return t, cmos(t, edges), cmos(t, later)


def test_pin_shift_of_each_direction():
    t, ref, d90 = shifted(1.06 * QUARTER, 0.98 * QUARTER)
    shifts = ss.pin_shift(t, d90, ref, 0.9, 2e-9)
    assert len(shifts) >= 12
    assert ss.quarter_error(shifts, QUARTER) == pytest.approx(6.0, abs=0.1)
    assert np.all((np.abs(shifts - 1.06 * QUARTER) < 0.5e-12) | (np.abs(shifts - 0.98 * QUARTER) < 0.5e-12))
    assert np.sum(np.abs(shifts - 1.06 * QUARTER) < 0.5e-12) >= 6


def test_pin_shift_worst_in_either_direction():
    for rise, fall in ((0.93, 1.01), (1.01, 0.93)):
        t, ref, d90 = shifted(rise * QUARTER, fall * QUARTER)
        assert ss.quarter_error(ss.pin_shift(t, d90, ref, 0.9, 2e-9), QUARTER) == pytest.approx(7.0, abs=0.1)


def test_swapped_pins_read_three_quarters():
    # DQSREF a quarter period after DQS90: each DQSREF edge finds the next DQS90 edge 3T/4 later
    t, ref, d90 = shifted(QUARTER, QUARTER)
    shifts = ss.pin_shift(t, ref, d90, 0.9, 2e-9)
    assert ss.quarter_error(shifts, QUARTER) == pytest.approx(200, abs=0.3)


def test_a_stopped_pin_gives_no_shifts():
    t, ref, _ = shifted(QUARTER, QUARTER)
    shifts = ss.pin_shift(t, np.zeros_like(t), ref, 0.9, 2e-9)
    assert len(shifts) == 0


def test_measurement_run_holds_three_settled_holds():
    # th's switch as the measurement run shows it at tt: open from each REF fall (6.1 ns, then every
    # 10 ns), closed again 2.77 ns after the next REF rise
    t = np.arange(0, ss.FINAL_NS * 1e-9, 5e-12)
    edges = [5.16e-9, 6.1e-9]
    while edges[-1] + 7.67e-9 < t[-1]:
        edges += [edges[-1] + 7.67e-9, edges[-1] + 10e-9]
    trk = cmos(t, edges)
    vbp = np.full_like(t, 0.8)
    holds = ss.hold_error(t, vbp - 1e-4, vbp, trk, 0.9, ss.SETTLE_NS * 1e-9)
    assert len(holds) == 3 and holds == pytest.approx(-1e-4)

    # a run that ended before the third hold closed would have two
    early = t < 43.7e-9
    assert len(ss.hold_error(t[early], vbp[early] - 1e-4, vbp[early], trk[early], 0.9, ss.SETTLE_NS * 1e-9)) == 2
