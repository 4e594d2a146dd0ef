"""The sampled loop model, its open-loop gain and its parameter files."""

import math
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import ModelError
from model import make_params, transfer
from model.loop import Controls, Loop, locked_response
from model.params import T_REF, Params, Tuning, load_params

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
LOCKED = Controls(band=2, preset=False, psel=0, icp=1, pump_en=True, nsel=4)


def linear_loop(icp=20e-6, kvco=-1.2e9, r=1.68e3, c1=304e-12, c2=0.0, reset_delay=300 * PS, divider_delay=0.0):
    """A loop with a straight tuning line through 800 MHz at 0.8 V in every band and equal pump currents."""
    vctrl = np.linspace(0.5, 1.1, 7)
    tuning = Tuning(vctrl, 800e6 + kvco * (vctrl - 0.8))
    return Params(source="test", corner="test", vdd=1.8, vctrl_lo=0.5, vctrl_hi=1.1, vpre_lo=0.7, vpre_hi=0.9,
                  tuning=(tuning,) * 4, ksupply=(0.2,) * 4, icp_up=(icp,) * 4, icp_dn=(icp,) * 4,
                  reset_delay=reset_delay, pherr_late=330 * PS, pherr_early=330 * PS, r=r, c1=c1, c2=c2,
                  divider_delay=divider_delay)


def run(loop, cycles, controls=LOCKED):
    return [loop.cycle(controls) for _ in range(cycles)]


# ---------------------------------------------------------------- open-loop gain
def test_unity_gain_and_margin_at_the_third_order_optimum():
    # with the crossing at sqrt(wz wp) the margin is the greatest, atan(b / (2 sqrt(1 + b))), b = C1/C2
    r, c1, c2, kvco, n = 8.5e3, 40e-12, 2.5e-12, 1.2e9, 8
    b = c1 / c2
    w_z = 1 / (r * c1)
    w_c = math.sqrt(1 + b) * w_z
    icp = w_c ** 2 / math.sqrt(1 + b) * n * (c1 + c2) / kvco
    assert transfer.unity_gain(icp, kvco, r, c1, c2, n) == pytest.approx(w_c / (2 * math.pi), rel=1e-9)
    best = math.degrees(math.atan(b / (2 * math.sqrt(1 + b))))
    assert transfer.phase_margin(icp, kvco, r, c1, c2, n, delay=0) == pytest.approx(best, abs=1e-6)
    delayed = best - math.degrees(w_c * T_REF / 2)
    assert transfer.phase_margin(icp, kvco, r, c1, c2, n) == pytest.approx(delayed, abs=1e-6)


@pytest.mark.parametrize("icp", [10e-6, 20e-6, 40e-6])
def test_unity_gain_solves_the_closed_form_cubic(icp):
    # |L|^2 = 1 with x = w^2: x^3 / wp^2 + x^2 - K^2 x / wz^2 - K^2 = 0, K = Icp Kvco / (N (C1 + C2))
    r, c1, c2, kvco, n = 8.5e3, 40.1e-12, 2.33e-12, -1.216e9, 8
    gain = icp * abs(kvco) / (n * (c1 + c2))
    w_z, w_p = 1 / (r * c1), (c1 + c2) / (r * c1 * c2)
    roots = np.roots([1 / w_p ** 2, 1, -gain ** 2 / w_z ** 2, -gain ** 2])
    x = max(root.real for root in roots if abs(root.imag) < 1e-9 * abs(root) and root.real > 0)
    w_c = math.sqrt(x)
    assert transfer.unity_gain(icp, kvco, r, c1, c2, n) == pytest.approx(w_c / (2 * math.pi), rel=1e-9)
    margin = math.atan(w_c / w_z) - math.atan(w_c / w_p) - w_c * T_REF / 2
    assert transfer.phase_margin(icp, kvco, r, c1, c2, n) == pytest.approx(math.degrees(margin), abs=1e-6)


def test_second_order_unity_gain():
    # C2 = 0: x^2 = K^2 (1 + x / wz^2)
    r, c1, kvco, icp, n = 1.68e3, 304e-12, 1.2e9, 20e-6, 8
    gain = icp * kvco / (n * c1)
    w_z = 1 / (r * c1)
    x = (gain ** 2 / w_z ** 2 + math.sqrt(gain ** 4 / w_z ** 4 + 4 * gain ** 2)) / 2
    assert transfer.unity_gain(icp, kvco, r, c1, 0.0, n) == pytest.approx(math.sqrt(x) / (2 * math.pi), rel=1e-9)


def test_bandwidth_reads_the_band_and_the_code():
    params = load_params(CASES / "loop_tt.toml")
    _, kvco = params.lock_point(2, 800e6)
    for code in (0, 3):
        expected = transfer.unity_gain(params.icp(code), kvco, params.r, params.c1, params.c2, 8)
        assert transfer.bandwidth_hz(params, 2, code) == pytest.approx(expected)
    assert transfer.bandwidth_hz(params, 2, 3) > 2.5 * transfer.bandwidth_hz(params, 2, 0)
    with pytest.raises(ModelError):
        transfer.bandwidth_hz(params, 0, 1)         # band 0 never reaches 800 MHz


# ---------------------------------------------------------------- the sampled loop
def second_order_error(step, icp, kvco, r, c1, times):
    """FB phase error after FB starts `step` late: e'' + 2 zeta wn e' + wn^2 e = 0, e(0) = step and
    e'(0) = -2 zeta wn step, since only the resistor acts at first."""
    w_n = math.sqrt(icp * abs(kvco) / (8 * c1))
    zeta = w_n * r * c1 / 2
    w_d = w_n * math.sqrt(1 - zeta ** 2)
    return step * np.exp(-zeta * w_n * times) * (np.cos(w_d * times) - zeta * w_n / w_d * np.sin(w_d * times))


def step_miss(params, step=100 * PS, cycles=300):
    loop = Loop(params, start_phase_s=step, vctrl0=0.8)
    errors = np.array([cycle.phase_error_s for cycle in run(loop, cycles, replace(LOCKED, band=0))])
    # The error read at REF edge k already holds part of pulse k's proportional correction, so
    # the sampled loop leads the continuous one by about half a REF period.
    times = (np.arange(cycles) + 0.5) * T_REF
    expected = second_order_error(step, 20e-6, -1.2e9, 1.68e3, 304e-12, times)
    return np.max(np.abs(errors - expected)) / step


def test_phase_step_follows_the_second_order_loop():
    # 0.5 MHz natural frequency, damping 0.8, so the loop is 200 times slower than REF
    assert step_miss(linear_loop()) < 0.05


@pytest.mark.parametrize("change", [{"icp": 40e-6}, {"icp": 10e-6}, {"c1": 608e-12}, {"kvco": 1.2e9}])
def test_phase_step_comparison_catches_a_wrong_loop(change):
    # twice or half the gain, or a tuning slope of the wrong sign, must miss the closed form
    miss = step_miss(linear_loop(**change))
    assert not miss < 0.05


def test_phase_step_starts_with_a_correction_of_the_right_sign():
    late = run(Loop(linear_loop(), start_phase_s=100 * PS, vctrl0=0.8), 3, replace(LOCKED, band=0))
    early = run(Loop(linear_loop(), start_phase_s=-100 * PS, vctrl0=0.8), 3, replace(LOCKED, band=0))
    assert late[0].charge_c < 0 and early[0].charge_c > 0      # UP lowers VCTRL and speeds the ring
    assert 0 < late[2].phase_error_s < late[0].phase_error_s < 100 * PS
    assert early[0].phase_error_s == pytest.approx(-100 * PS)
    assert early[0].phase_error_s < early[2].phase_error_s < 0


def test_locked_response_is_the_loop_from_the_same_state():
    params = linear_loop(c2=20e-12)
    expected = [cycle.phase_error_s for cycle in run(Loop(params, start_phase_s=-100 * PS, vctrl0=0.8, inner0=0.801),
                                                     11, replace(LOCKED, band=0))]
    assert locked_response(params, 0, 1, 10, -100 * PS, 0.8, 0.801) == expected


def test_early_fb_start_charges_the_filter_before_the_first_ref_edge():
    # FB 100 ps ahead of REF: DN from FB's edge to REF's, then both for the reset delay
    first = run(Loop(linear_loop(), start_phase_s=-100 * PS, vctrl0=0.8), 1, replace(LOCKED, band=0))[0]
    assert first.charge_c == pytest.approx(20e-6 * 100 * PS, rel=1e-6)


def test_inner_node_start_moves_vctrl_through_r():
    # C1's node above VCTRL pulls VCTRL up through R, which slows the ring and makes FB later
    params = linear_loop(c2=20e-12)
    even = locked_response(params, 0, 1, 3, 0.0, 0.8, 0.8)
    above = locked_response(params, 0, 1, 3, 0.0, 0.8, 0.81)
    assert above[3] > even[3]


@pytest.mark.parametrize("inner0, vctrl0", [(math.nan, 0.8), (2.5, 0.8), (0.8, None)])
def test_bad_inner_node_start_fails(inner0, vctrl0):
    with pytest.raises(ModelError):
        Loop(linear_loop(c2=20e-12), vctrl0=vctrl0, inner0=inner0)


@pytest.fixture(scope="module")
def tt():
    return load_params(CASES / "loop_tt.toml")


@pytest.mark.parametrize("start", ["vpre_lo", "vpre_hi"])
def test_frequency_offset_start_locks(tt, start):
    vctrl0 = getattr(tt, start)
    f_start = tt.tuning[2](vctrl0)
    assert abs(f_start / 800e6 - 1) > 0.1
    cycles = run(Loop(tt, vctrl0=vctrl0), 1500)

    # one-signed pulses while the frequency is off: DN while the ring is fast, UP while it is slow
    sign = 1 if f_start > 800e6 else -1
    assert all(cycle.charge_c * sign > 0 for cycle in cycles[1:40])
    assert any(cycle.pherr for cycle in cycles[:20])

    settled = cycles[-64:]
    assert max(abs(cycle.phase_error_s) for cycle in settled) < 20 * PS
    assert not any(cycle.pherr for cycle in settled)
    assert all(len(cycle.fb_edges) == 1 for cycle in settled)
    assert abs(np.mean([cycle.f_ck for cycle in settled]) / 800e6 - 1) < 10e-6
    assert cycles[-1].vctrl == pytest.approx(tt.lock_point(2, 800e6)[0], abs=2e-3)


def test_pump_mismatch_leaves_the_static_offset_of_the_reset_pulse(tt):
    # at lock the net charge is zero: Iup (e + reset delay) = Idn reset delay
    cycles = run(Loop(tt, vctrl0=tt.lock_point(2, 800e6)[0]), 1000)
    expected = tt.reset_delay * (tt.icp_dn[1] - tt.icp_up[1]) / tt.icp_up[1]
    assert cycles[-1].phase_error_s == pytest.approx(expected, abs=0.05 * PS)


def test_preset_ties_vctrl_and_counts_fb(tt):
    loop = Loop(tt, vctrl0=tt.vctrl_hi)
    for psel, level in ((0, tt.vpre_lo), (1, tt.vpre_hi)):
        controls = Controls(band=1, preset=True, psel=psel, icp=1, pump_en=False, nsel=4)
        run(loop, 16, controls)
        cycles = run(loop, 64, controls)
        count = sum(len(cycle.fb_edges) for cycle in cycles)
        assert cycles[-1].vctrl == level
        assert abs(count - tt.tuning[1](level) * 64 * T_REF / 8) <= 1
        assert not any(cycle.pherr for cycle in cycles)


@pytest.mark.parametrize("start, flagged", [(150 * PS, False), (-150 * PS, False), (2e-9, True), (-2e-9, True)])
def test_pherr_flags_late_and_early_fb_past_the_threshold(tt, start, flagged):
    cycle = Loop(tt, start_phase_s=start, vctrl0=tt.lock_point(2, 800e6)[0]).cycle(LOCKED)
    assert cycle.pherr is flagged
    assert cycle.phase_error_s == pytest.approx(start, abs=30 * PS)


@pytest.mark.parametrize("band, nsel, edge", [(0, 4, "vctrl_lo"), (3, 0, "vctrl_hi")])
def test_window_clamps_hold_a_loop_that_cannot_lock(tt, band, nsel, edge):
    # band 0 never reaches 800 MHz and band 3 never comes down to 400 MHz
    cycles = run(Loop(tt, vctrl0=tt.vpre_lo), 300, replace(LOCKED, band=band, nsel=nsel))
    assert all(tt.vctrl_lo <= cycle.vctrl <= tt.vctrl_hi for cycle in cycles)
    assert cycles[-1].vctrl == pytest.approx(getattr(tt, edge), abs=1e-3)
    assert sum(cycle.pherr for cycle in cycles[-20:]) >= 10


def test_no_pherr_with_the_detector_off(tt):
    controls = replace(LOCKED, pump_en=False)
    cycles = run(Loop(tt, start_phase_s=3e-9, vctrl0=tt.vpre_lo), 20, controls)
    assert not any(cycle.pherr for cycle in cycles)
    assert len({round(cycle.vctrl, 12) for cycle in cycles}) == 1


def test_fb_edges_lie_in_the_cycle_and_follow_n(tt):
    for nsel in (0, 4):
        controls = Controls(band=3, preset=True, psel=0, icp=1, pump_en=False, nsel=nsel)
        cycles = run(Loop(tt), 40, controls)
        edges = [edge + k * T_REF for k, cycle in enumerate(cycles) for edge in cycle.fb_edges]
        assert all(0 <= edge < T_REF for cycle in cycles for edge in cycle.fb_edges)
        period = np.diff(edges)[5:].mean()
        assert period == pytest.approx((nsel + 4) / tt.tuning[3](tt.vpre_lo), rel=1e-9)


def test_wander_moves_fb_by_its_amplitude(tt):
    # 20 MHz, far above the loop's bandwidth, read every 10 ns: five phases of the sine
    vlock = tt.lock_point(2, 800e6)[0]
    errors = [cycle.phase_error_s for cycle in run(Loop(tt, wander_ps=20.0, vctrl0=vlock), 400)[-100:]]
    assert 1.85 * 20 * PS < np.ptp(errors) < 2.25 * 20 * PS


def test_bad_controls_fail(tt):
    loop = Loop(tt)
    for bad in ({"nsel": 5}, {"band": 4}, {"icp": -1}, {"psel": 2}, {"nsel": 1.0}):
        with pytest.raises(ModelError):
            loop.cycle(replace(LOCKED, **bad))
    with pytest.raises(ModelError):
        Loop(tt, vctrl0=tt.vctrl_hi + 0.1)
    with pytest.raises(ModelError):
        Loop(tt, start_phase_s=6e-9)


# ---------------------------------------------------------------- parameter files
# At slow and cold the 125 mV steps of the table leave its 800 MHz slope 8.5 % steeper than the
# ring's own measurement there, where the tuning curve bends most.
@pytest.mark.parametrize("corner, slope_tolerance", [("tt", 0.03), ("ss", 0.03), ("ff", 0.03), ("ss_cold", 0.1)])
def test_parameter_files_load_and_match_the_ring_benchs_own_lock_point(corner, slope_tolerance):
    import tomllib
    path = CASES / f"loop_{corner}.toml"
    assert path.read_text().startswith("# Generated by model/make_params.py")
    params = load_params(path)
    ring = tomllib.loads(path.read_text())["ring"]
    vctrl, kvco = params.lock_point(ring["band_800"], 800e6)
    assert vctrl == pytest.approx(ring["vctrl_800_v"], abs=5e-3)
    assert kvco / 1e6 == pytest.approx(ring["kvco_800_mhz_per_v"], rel=slope_tolerance)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError):
        load_params(tmp_path / "loop_nokit.toml")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "loop.toml"
    path.write_text((CASES / "loop_tt.toml").read_text().replace("r_kohm = ", "r_kohm = = "))
    with pytest.raises(ModelError):
        load_params(path)


@pytest.mark.parametrize("line", ["c2_pf = ", "vpre_hi = ", "delay_ps = ", "icp_dn_ua = "])
def test_parameter_file_with_a_key_missing_fails(tmp_path, line):
    text = (CASES / "loop_tt.toml").read_text()
    kept = [row for row in text.splitlines() if not row.startswith(line)]
    assert len(kept) == len(text.splitlines()) - 1
    path = tmp_path / "loop.toml"
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(ModelError):
        load_params(path)


def test_parameter_file_with_a_short_table_fails(tmp_path):
    text = (CASES / "loop_tt.toml").read_text().replace("f_mhz = [516.1, ", "f_mhz = [")
    path = tmp_path / "loop.toml"
    path.write_text(text)
    with pytest.raises(ModelError):
        load_params(path)


# ---------------------------------------------------------------- the generator
RING = """# corner tt: control window 0.550 .. 1.050 V
# band 0: 500.0 450.0 400.0 350.0 300.0 MHz at 0.550 0.675 0.800 0.925 1.050 V
# band 1: 700.0 650.0 600.0 550.0 500.0 MHz at 0.550 0.675 0.800 0.925 1.050 V
# band 2: 1000.0 900.0 800.0 700.0 600.0 MHz at 0.550 0.675 0.800 0.925 1.050 V
# band 3: 1400.0 1300.0 1200.0 1100.0 1000.0 MHz at 0.550 0.675 0.800 0.925 1.050 V
band_800 = 2
vctrl_800 = 0.8
kvco_800_mhz_per_v = -800
vpre_lo = 0.7
vpre_hi = 0.9
ksupply_b0 = 0.2
ksupply_b1 = 0.21
ksupply_b2 = 0.22
# ksupply_b3: no value
cpu_minutes = 1
"""
PUMP = """# control window 0.5500 .. 1.0500 V (spice/design.spice at vdd = 1.800 V)
filter_r_kohm = 8.5
filter_c1_pf = 40
filter_c2_pf = 2.5
# code 00: up 10.00 uA, down 9.00 uA
# code 01: up 20.00 uA, down 19.00 uA
# code 10: up 30.00 uA, down 29.00 uA
# code 11: up 40.00 uA, down 39.00 uA
reset_delay_ps = 300
# PHERR threshold, FB late: clear at 330.0 ps, flagged at 340.0 ps
# PHERR threshold, FB early: clear at 310.0 ps, flagged at 320.0 ps
pherr_threshold_ps = 320
cpu_minutes = 1
"""
DIVIDER = """# divider bench at tt, VDD = 1.8 V
delay_ps = 500
cpu_minutes = 1
"""


def write_runs(root, logs):
    folders = []
    for bench, text in logs.items():
        folder = root / f"{bench}-tt"
        (folder / "spec" / bench / "tt").mkdir(parents=True)
        (folder / "spec" / bench / "tt" / "command.log").write_text(text)
        folders.append(str(folder))
    (root / "commit").write_text("0123456789abcdef0123456789abcdef01234567\n")
    return folders


def test_generator_writes_what_the_benches_printed(tmp_path):
    folders = write_runs(tmp_path, {"ring": RING, "pump": PUMP, "divider": DIVIDER})
    assert make_params.main([*folders, "-o", str(tmp_path / "out")]) == 0
    text = (tmp_path / "out" / "loop_tt.toml").read_text()
    assert text.splitlines()[0].startswith("# Generated by model/make_params.py, corner tt, from the signoff "
                                           "benches ring and pump and divider at commit 0123456")
    params = load_params(tmp_path / "out" / "loop_tt.toml")
    assert params.tuning[2](0.8) == pytest.approx(800e6)
    assert params.tuning[3].f_hz[0] == pytest.approx(1400e6)
    assert params.icp_up[1] == pytest.approx(20e-6) and params.icp_dn[1] == pytest.approx(19e-6)
    assert (params.r, params.c1, params.c2) == pytest.approx((8.5e3, 40e-12, 2.5e-12))
    assert (params.pherr_late, params.pherr_early) == pytest.approx((335 * PS, 315 * PS))
    assert params.divider_delay == pytest.approx(500 * PS) and params.reset_delay == pytest.approx(300 * PS)
    assert params.ksupply[:3] == pytest.approx((0.2, 0.21, 0.22)) and math.isnan(params.ksupply[3])


@pytest.mark.parametrize("bench, old, new", [
    ("ring", "# band 2: 1000.0 900.0", "# band 2: 1000.0 9x0.0"),
    ("ring", "vpre_hi = 0.9\n", ""),
    ("ring", "vpre_hi = 0.9", "# vpre_hi: no value"),
    ("ring", "cpu_minutes = 1\n", ""),
    ("ring", "# corner tt:", "# corner ss:"),
    ("pump", "# code 01: up 20.00 uA", "# code 01: up 20.00 mA"),
    ("pump", "filter_c2_pf = 2.5\n", ""),
    ("pump", "# PHERR threshold, FB early: clear at 310.0", "# PHERR threshold, FB early: clear at 330.0"),
    ("divider", "delay_ps = 500", "delay_ps = fast"),
])
def test_generator_fails_on_a_missing_or_unparsed_line(tmp_path, bench, old, new):
    logs = {"ring": RING, "pump": PUMP, "divider": DIVIDER}
    assert old in logs[bench]
    logs[bench] = logs[bench].replace(old, new)
    folders = write_runs(tmp_path, logs)
    assert make_params.main([*folders, "-o", str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out" / "loop_tt.toml").exists()


def test_generator_fails_without_a_bench_or_a_commit(tmp_path):
    folders = write_runs(tmp_path, {"ring": RING, "pump": PUMP, "divider": DIVIDER})
    assert make_params.main([*folders[:2], "-o", str(tmp_path / "out")]) == 1
    (tmp_path / "commit").unlink()
    assert make_params.main([*folders, "-o", str(tmp_path / "out")]) == 1
    shutil.rmtree(tmp_path / "divider-tt")
    assert make_params.main([*folders, "-o", str(tmp_path / "out")]) == 1


MODEL = ("# model blocks at tt, VDD = 1.8 V: control window 0.5500 .. 1.0500 V\n"
         + "\n".join(line.replace(" at 0.550 0.675 0.800 0.925 1.050 V", " at 0.5500 0.6750 0.8000 0.9250 1.0500 V")
                     for line in RING.splitlines()[1:] if not line.startswith("cpu_minutes"))
         + "\n" + "\n".join(line for line in PUMP.splitlines()[1:] if not line.startswith("cpu_minutes"))
         + "\ndelay_ps = 500\ncpu_minutes = 3\n")


def test_generator_reads_the_model_bench_alone(tmp_path):
    folders = write_runs(tmp_path, {"model": MODEL})
    assert make_params.main([*folders, "-o", str(tmp_path / "out")]) == 0
    text = (tmp_path / "out" / "loop_tt.toml").read_text()
    assert text.startswith("# Generated by model/make_params.py, corner tt, from the signoff model bench at commit 0123456")
    params = load_params(tmp_path / "out" / "loop_tt.toml")
    assert params.tuning[2](0.8) == pytest.approx(800e6) and params.vdd == 1.8
    assert (params.pherr_late, params.pherr_early) == pytest.approx((335 * PS, 315 * PS))
    assert params.divider_delay == pytest.approx(500 * PS)


@pytest.mark.parametrize("old, new", [
    ("# model blocks at tt,", "# model blocks at ss,"),
    ("control window 0.5500 .. 1.0500 V", "control window 0.6000 .. 1.0500 V"),
    ("delay_ps = 500\n", ""),
])
def test_generator_fails_on_a_wrong_model_log(tmp_path, old, new):
    assert old in MODEL
    folders = write_runs(tmp_path, {"model": MODEL.replace(old, new)})
    assert make_params.main([*folders, "-o", str(tmp_path / "out")]) == 1


def test_generator_reads_the_model_bench_of_a_whole_run(tmp_path):
    folders = write_runs(tmp_path, {"model": MODEL, "ring": RING.replace("vpre_hi = 0.9", "vpre_hi = 0.95"),
                                    "pump": PUMP, "divider": DIVIDER})
    assert make_params.main([*folders, "-o", str(tmp_path / "out")]) == 0
    text = (tmp_path / "out" / "loop_tt.toml").read_text()
    assert "model bench" in text.splitlines()[0] and "vpre_hi = 0.9\n" in text
