"""Bench plumbing in kt.py: raw files, log parsing, figures and failed runs."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import kt
from kt import SimError

CASES = Path(__file__).resolve().parent / "cases"


def raw_bytes(names, rows, flags="real", points=None):
    """An ngspice binary raw file: its text header, then one float64 a value, row by row."""
    rows = np.asarray(rows, float)
    lines = ["Title: * test", "Date: Tue Dec 22 07:00:00  2026", "Plotname: Transient Analysis",
             f"Flags: {flags}", f"No. Variables: {len(names)}",
             f"No. Points: {rows.shape[0] if points is None else points}", "Variables:"]
    kinds = ["time"] + ["voltage"] * (len(names) - 1)
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    return ("\n".join(lines) + "\nBinary:\n").encode() + rows.astype("<f8").tobytes()


ROWS = [[0.0, 0.0, 1.8], [1e-9, 0.5, 1.7], [2e-9, 1.0, 1.6]]


@pytest.fixture
def ngspice():
    path = shutil.which("ngspice")
    assert path, "ngspice is not on this machine, so the raw file and log tests cannot run"
    return path


# read_raw and raw_last_row on built bytes

def test_read_raw_columns(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(raw_bytes(["time", "V(A)", "v(b)"], ROWS))
    data = kt.read_raw(path)
    assert sorted(data) == ["time", "v(a)", "v(b)"]
    assert data["time"] == pytest.approx([0.0, 1e-9, 2e-9])
    assert data["v(a)"] == pytest.approx([0.0, 0.5, 1.0])
    assert data["v(b)"] == pytest.approx([1.8, 1.7, 1.6])


def test_raw_last_row(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(raw_bytes(["time", "v(a)", "v(b)"], ROWS))
    assert kt.raw_last_row(path) == pytest.approx({"time": 2e-9, "v(a)": 1.0, "v(b)": 1.6})


def test_read_raw_complex(tmp_path):
    path = tmp_path / "ac.raw"
    values = np.array([[1e3, 0.0, 0.5, -0.5], [1e4, 0.0, 0.25, 0.25]])
    path.write_bytes(raw_bytes(["frequency", "v(out)"], values, flags="complex", points=2))
    data = kt.read_raw(path)
    assert data["v(out)"] == pytest.approx([0.5 - 0.5j, 0.25 + 0.25j])
    with pytest.raises(SimError):
        kt.raw_last_row(path)


def test_raw_file_cut_short_fails(tmp_path):
    path = tmp_path / "short.raw"
    path.write_bytes(raw_bytes(["time", "v(a)", "v(b)"], ROWS)[:-8])
    with pytest.raises(SimError, match="cut short"):
        kt.read_raw(path)
    with pytest.raises(SimError, match="cut short"):
        kt.raw_last_row(path)


@pytest.mark.parametrize("blob", [
    b"",
    raw_bytes(["time", "v(a)"], [[0.0, 1.0]]).replace(b"Binary:", b"Values:"),
    raw_bytes(["time", "v(a)"], [[0.0, 1.0]]).replace(b"No. Variables: 2", b"No. Variables: two"),
    raw_bytes(["time", "v(a)"], [[0.0, 1.0]]).replace(b"No. Variables: 2", b"No. Variables: 3"),
    raw_bytes(["time", "v(a)"], [[0.0, 1.0]]).replace(b"No. Points: 1", b"No. Points: 0"),
    raw_bytes(["time", "v(a)"], [[0.0, 1.0]]).replace(b"\t1\tv(a)\tvoltage", b"\t1"),
])
def test_garbled_raw_file_fails(tmp_path, blob):
    path = tmp_path / "bad.raw"
    path.write_bytes(blob)
    with pytest.raises(SimError):
        kt.read_raw(path)
    with pytest.raises(SimError):
        kt.raw_last_row(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        kt.read_raw(tmp_path / "none.raw")
    with pytest.raises(FileNotFoundError):
        kt.raw_last_row(tmp_path / "none.raw")


# read_raw on a file that ngspice writes

def test_read_raw_of_an_ngspice_run(tmp_path, ngspice):
    shutil.copy(CASES / "raw_ramp.sp", tmp_path)
    done = subprocess.run([ngspice, "-b", "raw_ramp.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    path = tmp_path / "raw_ramp.raw"
    data = kt.read_raw(path)
    t = data["time"]
    assert t[0] == 0.0
    assert t[-1] == pytest.approx(1e-9)
    assert np.all(np.diff(t) > 0)
    assert data["v(in)"] == pytest.approx(t / 1e-9, abs=1e-9)
    # out is 3/4 of in, and the 4k load draws its current out of the + pin of V1
    assert data["v(out)"] == pytest.approx(0.75 * data["v(in)"], abs=1e-9)
    assert data["i(v1)"] == pytest.approx(-data["v(in)"] / 4e3, abs=1e-12)
    assert kt.raw_last_row(path) == pytest.approx({"time": 1e-9, "v(in)": 1.0, "v(out)": 0.75, "i(v1)": -2.5e-4})

    blob = path.read_bytes()
    path.write_bytes(blob[:len(blob) - 100])
    with pytest.raises(SimError, match="cut short"):
        kt.read_raw(path)
    with pytest.raises(SimError, match="cut short"):
        kt.raw_last_row(path)


# measures

LOG = """
No. of Data Rows : 514
tcross              =  1.743567e-09

Error: measure  tnever  when(WHEN) : out of interval
 meas tran tnever when v(out)=2 rise=1 failed!

tau = 1.000000e-09
vmin = -2.5E+00
v(out)[10] = 0.000000e+00
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
binary raw file "rc.raw"
"""


def test_measures_reads_meas_and_print_lines():
    assert kt.measures(LOG) == {"tcross": pytest.approx(1.743567e-09), "tau": pytest.approx(1e-9),
                                "vmin": pytest.approx(-2.5)}


def test_measures_leaves_a_failed_measure_out():
    found = kt.measures(LOG)
    assert "tnever" not in found
    assert "temp" not in found


def test_measures_last_value_wins_and_names_are_lower_case():
    assert kt.measures("Delay = 1e-9\ndelay = 2e-9\n") == {"delay": 2e-9}


@pytest.mark.parametrize("line", ["x = 1.2.3", "x = ."])
def test_measures_rejects_a_garbled_number(line):
    with pytest.raises(ValueError):
        kt.measures(line)


# figure

@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, None, np.float64("nan")])
def test_figure_prints_no_value_for_nan(capsys, value):
    kt.figure("period_jitter_ps", value)
    assert capsys.readouterr().out == "# period_jitter_ps: no value\n"


def test_figure_prints_a_value(capsys):
    kt.figure("power_mw", 7.3456789)
    kt.figure("phase_error_ps", -93.0)
    kt.figure("band_800", np.int64(2))
    assert capsys.readouterr().out.splitlines() == ["power_mw = 7.34568", "phase_error_ps = -93", "band_800 = 2"]


# FAILED on ngspice logs

FAILED_LINES = [
    "Error: unknown subckt: x1 in out nosuchcell",
    "    Simulation interrupted due to error!",
    "Error on line 3 or its substitute:",
    "could not find a valid modelname",
    "Undefined parameter [b]",
    "ERROR: fatal error in ngspice, exit(1)",
    "tarn: no such command available in ngspice",
    "Error: measure  tnever  when(WHEN) : out of interval",
    "Error during 'write': no writable vector found.",
    'doAnalyses: TRAN:  Timestep too small; time = 1.1e-09, timestep = 1.25e-22: trouble with node "out"',
    "run simulation(s) aborted",
    "Error: Could not find include file nosuch.spice",
    'Too few parameters for subcircuit type "two" (instance: xx1)',
]

CLEAN_LINES = [
    "Note: No compatibility mode selected!",
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
    "Using SPARSE 1.3 as Direct Linear Solver",
    "No. of Data Rows : 514",
    "tcross              =  1.743567e-09",
    "error = 1.5e-03",
    "Error = 1.5e-03",
    'binary raw file "rc.raw"',
    "ngspice-45 done",
]


@pytest.mark.parametrize("line", FAILED_LINES)
def test_failed_lines_are_caught(line):
    assert kt.FAILED.search(line)


@pytest.mark.parametrize("line", CLEAN_LINES)
def test_clean_lines_pass(line):
    assert not kt.FAILED.search(line)


# run, on decks without the kit

@pytest.fixture
def bench(tmp_path, monkeypatch, ngspice):
    header = tmp_path / "header.spice"
    header.write_text("* test header\n.param vdd = 1.8\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    # its own slots, so that runs elsewhere on the machine never hold these tests up
    monkeypatch.setattr(kt, "SLOT_FOLDER", tmp_path / "slots")
    return tmp_path


DIVIDER = "V1 in 0 PWL(0 0 1n {vdd})\nR1 in out 1k\nR2 out 0 3k"


def test_run_returns_log_and_raw(bench):
    text, data = kt.run("ok", DIVIDER, control="tran 10p 1n 0 10p\nmeas tran vend find v(out) at=1n",
                        raw_vectors=["time", "v(out)"])
    assert kt.measures(text)["vend"] == pytest.approx(0.75 * 1.8)
    assert data["v(out)"][-1] == pytest.approx(0.75 * 1.8)
    assert (bench / "ok.sp").read_text().startswith("* kintrak bench deck ok (tt)\n")


def test_time_steps_count_the_data_rows_of_every_analysis(bench):
    before = kt.time_steps()
    _, data = kt.run("steps", DIVIDER, control="tran 10p 1n 0 10p", raw_vectors=["time", "v(out)"])
    assert data["time"].size > 50
    assert kt.time_steps() - before == data["time"].size
    # an operating point writes one row
    kt.run("nosteps", DIVIDER, control="op\nprint v(out)")
    assert kt.time_steps() - before == data["time"].size + 1


@pytest.mark.parametrize("body, control", [
    (DIVIDER + "\nX1 in out nosuchcell", "tran 10p 1n"),
    (DIVIDER + "\nM1 out in 0 0 nokit_nfet W=1u L=1u", "tran 10p 1n"),
    (DIVIDER.replace("{vdd}", "{supply}"), "tran 10p 1n"),
    (DIVIDER, "tarn 10p 1n"),
    (DIVIDER, "tran 10p 1n\nmeas tran vhigh when v(out)=2 rise=1"),
])
def test_run_fails_on_a_failed_simulation(bench, body, control):
    with pytest.raises(SimError):
        kt.run("bad", body, control=control)


def test_run_fails_when_a_vector_is_missing(bench):
    with pytest.raises(SimError):
        kt.run("novector", DIVIDER, control="tran 10p 1n", raw_vectors=["time", "v(nosuch)"])


def test_run_needs_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SimError):
        kt.run("noenv", DIVIDER, control="tran 10p 1n")


def test_run_fails_on_a_nonzero_exit_with_a_clean_log(bench, monkeypatch):
    # a stand-in ngspice that prints nothing wrong but exits 3, as a crash would
    folder = bench / "bin"
    folder.mkdir()
    stand_in = folder / "ngspice"
    stand_in.write_text("#!/bin/sh\necho 'ngspice-45 done'\nexit 3\n")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    with pytest.raises(SimError, match="exit 3"):
        kt.run("crash", DIVIDER, control="tran 10p 1n")


def test_transient_stats_read_points_and_seconds():
    log = "Transient timepoints = 19506\nTransient analysis time = 331.577\n"
    assert kt.transient_stats(log, "window") == (19506, 331.577)


def test_transient_stats_missing_line_fails():
    with pytest.raises(kt.SimError, match="window: ngspice printed no transient statistics"):
        kt.transient_stats("Transient timepoints = 19506\n", "window")


# linear solver and the machine-wide ngspice slots

def stand_in_ngspice(bench, monkeypatch, script):
    folder = bench / "bin"
    folder.mkdir()
    stand_in = folder / "ngspice"
    stand_in.write_text("#!/bin/sh\n" + script)
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def test_run_asks_for_klu_and_rejects_an_unknown_solver(bench):
    kt.run("klu", DIVIDER, control="op\nprint v(out)")
    assert ".options klu\n" in (bench / "klu.sp").read_text()
    kt.run("sparse", DIVIDER, control="op\nprint v(out)", solver="sparse")
    assert ".options sparse\n" in (bench / "sparse.sp").read_text()
    with pytest.raises(SimError, match="unknown linear solver"):
        kt.run("other", DIVIDER, control="op", solver="nokit")


def test_a_klu_run_without_an_operating_point_runs_again_with_sparse(bench, monkeypatch, capsys):
    # the stand-in finds no operating point with KLU only, as ngspice did on a cold-started ring
    stand_in_ngspice(bench, monkeypatch,
                     'if grep -q "^.options klu" "$2"; then echo "Note: Transient op started"; '
                     'else echo "Note: True gmin stepping completed"; fi\necho "No. of Data Rows : 7"\n')
    before = kt.time_steps()
    text, _ = kt.run("cold", DIVIDER, control="tran 10p 1n")
    assert "True gmin stepping completed" in text
    assert ".options sparse\n" in (bench / "cold.sp").read_text()
    assert "Transient op started" in (bench / "cold.klu.log").read_text()
    assert kt.time_steps() - before == 14          # both runs' points were spent
    assert "runs again with Sparse" in capsys.readouterr().out


def test_a_sparse_run_is_not_run_twice(bench, monkeypatch):
    stand_in_ngspice(bench, monkeypatch, 'echo "Note: Transient op started"\necho "No. of Data Rows : 7"\n')
    before = kt.time_steps()
    kt.run("once", DIVIDER, control="tran 10p 1n", solver="sparse")
    assert kt.time_steps() - before == 7
    assert not (bench / "once.klu.log").exists()


@pytest.fixture
def one_slot(tmp_path, monkeypatch):
    """One ngspice slot in a folder of this test's, polled every 10 ms."""
    monkeypatch.setattr(kt, "SLOTS", 1)
    monkeypatch.setattr(kt, "SLOT_FOLDER", tmp_path / "slots")
    monkeypatch.setattr(kt, "SLOT_POLL", 0.01)
    return tmp_path / "slots"


def test_slot_holds_off_a_run_while_every_slot_is_taken(one_slot):
    import threading
    import time
    order = []
    held = threading.Event()

    def first():
        with kt.slot():
            order.append("first in")
            held.set()
            time.sleep(0.2)
            order.append("first out")

    def second():
        held.wait()
        with kt.slot():
            order.append("second in")

    threads = [threading.Thread(target=first), threading.Thread(target=second)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(5)
    assert order == ["first in", "first out", "second in"]


def test_a_priority_run_takes_the_next_slot_before_an_earlier_plain_one(one_slot):
    import threading
    import time
    order = []
    held = threading.Event()
    release = threading.Event()

    def holder():
        with kt.slot(priority=False):
            held.set()
            release.wait(5)

    def waiter(name, priority, delay):
        held.wait()
        time.sleep(delay)
        with kt.slot(priority=priority):
            order.append(name)

    threads = [threading.Thread(target=holder), threading.Thread(target=waiter, args=("plain", False, 0.0)),
               threading.Thread(target=waiter, args=("priority", True, 0.1))]
    for thread in threads:
        thread.start()
    time.sleep(0.3)
    release.set()
    for thread in threads:
        thread.join(5)
    assert order == ["priority", "plain"]
    assert not list(one_slot.glob("waiting-*"))


def test_a_mark_left_by_a_crashed_priority_waiter_holds_nothing_off(one_slot):
    one_slot.mkdir()
    (one_slot / "waiting-1-2").write_text("")
    with kt.slot(priority=False) as index:
        assert index == 0


def test_slots_let_as_many_runs_as_cores(tmp_path, monkeypatch):
    monkeypatch.setattr(kt, "SLOTS", 2)
    monkeypatch.setattr(kt, "SLOT_FOLDER", tmp_path / "slots")
    with kt.slot() as a, kt.slot() as b:
        assert {a, b} == {0, 1}


def test_a_klu_run_is_stopped_as_soon_as_its_operating_point_falls_back(bench, monkeypatch):
    import time
    # with KLU the stand-in would run on for a minute after the fallback, as ngspice's 10 us did
    stand_in_ngspice(bench, monkeypatch,
                     'if grep -q "^.options klu" "$2"; then echo "Note: Transient op started"; sleep 60; fi\n'
                     'echo "No. of Data Rows : 3"\n')
    started = time.time()
    text, _ = kt.run("hung", DIVIDER, control="tran 10p 1n")
    assert time.time() - started < 20
    assert "Transient op started" in (bench / "hung.klu.log").read_text()
    assert ".options sparse\n" in (bench / "hung.sp").read_text()
    assert "No. of Data Rows : 3" in text


def test_cpu_minutes_count_a_finished_child():
    before = kt.cpu_minutes()
    subprocess.run([sys.executable, "-c", "sum(i * i for i in range(3_000_000))"], check=True)
    assert kt.cpu_minutes() - before > 0.05 / 60


def test_main_prints_cpu_minutes_after_the_bench(capsys):
    kt.main(lambda: kt.figure("x", 1.0))
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "x = 1"
    assert lines[-1].startswith("cpu_minutes = ")


def test_main_exits_non_zero_on_a_failed_simulation(capsys):
    def failing():
        raise kt.SimError("no operating point")
    with pytest.raises(SystemExit) as stop:
        kt.main(failing)
    assert stop.value.code == 1
    assert "cpu_minutes" not in capsys.readouterr().out


def test_the_kit_settings_are_written_once_and_whole(tmp_path):
    kt.write_spiceinit(tmp_path)
    path = tmp_path / ".spiceinit"
    assert path.read_text() == kt.SPICEINIT
    stamp = path.stat().st_mtime_ns
    kt.write_spiceinit(tmp_path)
    assert path.stat().st_mtime_ns == stamp
    assert sorted(p.name for p in tmp_path.iterdir()) == [".spiceinit"]


def test_stale_kit_settings_are_replaced(tmp_path):
    (tmp_path / ".spiceinit").write_text("set ngbehavior=ps\n")
    kt.write_spiceinit(tmp_path)
    assert (tmp_path / ".spiceinit").read_text() == kt.SPICEINIT


KIT_TEXT = """* a stand-in for the kit's cell library
.subckt sky130_fd_sc_hd__inv_20 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__buf_4 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


def test_kit_cells_are_copied_under_their_own_names(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(KIT_TEXT)
    text = kt.kit_cells(("inv_2", "buf_4"), str(library))
    assert text.splitlines()[0] == ".subckt kit_inv_2 A VGND VNB VPB VPWR Y"
    assert text.count(".subckt") == 2 and text.count(".ends") == 2
    assert "sky130_fd_sc_hd__" not in text
    assert "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt" in text
    assert ".subckt kit_buf_4 A VGND VNB VPB VPWR X" in text


def test_a_missing_kit_cell_fails(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(KIT_TEXT)
    with pytest.raises(SimError, match="no cell sky130_fd_sc_hd__clkbuf_4"):
        kt.kit_cells(("clkbuf_4",), str(library))


def test_an_unreadable_kit_library_fails(tmp_path):
    with pytest.raises(SimError, match="cannot be read"):
        kt.kit_cells(("inv_2",), str(tmp_path / "absent.spice"))
