"""The ring benches' transient runner: a run stopped by "Timestep too small" is made again."""

import os
import shutil

import pytest

import kt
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
