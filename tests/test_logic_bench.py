"""The logic bench's readers: the reset test's count and the cocotb results."""

import pytest

import kt
import logic

RESET_LOG = """# unknown: th_en is x at 0 ps (reset asserted)
# unknown: b[1] is z at 401000 ps (reset released)
# FB absent: 3120 samples over 40 REF cycles in reset and 1500 after release
# check failed: FB absent ends with err 0 and lock 0, not 1 and 0
reset_unknowns = 2
"""


def test_reset_bits_and_checks():
    bits, checks = logic.parse_reset(RESET_LOG)
    assert bits == ["th_en", "b[1]"]
    assert checks == ["FB absent ends with err 0 and lock 0, not 1 and 0"]


def test_reset_clean():
    assert logic.parse_reset("# FB toggling: 10 samples\nreset_unknowns = 0\n") == ([], [])


@pytest.mark.parametrize("text", ["", "# 10 samples\n", "reset_unknowns = 0\nreset_unknowns = 0\n",
                                  "reset_unknowns = x\n", "# unknown: lock is x at 0 ps\nreset_unknowns = 0\n"])
def test_reset_garbled(text):
    with pytest.raises(kt.SimError):
        logic.parse_reset(text)


RESULTS = """<testsuites><testsuite name="all">
<testcase classname="cases" name="illegal_nsel_writes" time="0.1"/>
<testcase classname="cases" name="fb_absent" time="0.2"><failure message="lock claimed"/></testcase>
<testcase classname="cases" name="acquire_timeout" time="0.2"><error message="crash"/></testcase>
</testsuite></testsuites>
"""


def test_results_name_failures(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    names, failed = logic.parse_results(path)
    assert names == ["illegal_nsel_writes", "fb_absent", "acquire_timeout"]
    assert failed == ["fb_absent", "acquire_timeout"]


@pytest.mark.parametrize("text", ["", "<testsuites>", "<testsuites><testsuite/></testsuites>",
                                  '<testsuites><testsuite><testcase name="a"><skipped/></testcase></testsuite></testsuites>'])
def test_results_garbled(tmp_path, text):
    path = tmp_path / "results.xml"
    path.write_text(text)
    with pytest.raises(kt.SimError):
        logic.parse_results(path)


def test_results_missing(tmp_path):
    with pytest.raises(kt.SimError):
        logic.parse_results(tmp_path / "results.xml")


# The cases' own rules: the loop bench's band, and the fixed ring of the search cases
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))
import harness  # noqa: E402


@pytest.mark.parametrize("corner, band", [("tt", 2), ("ss", 3), ("ff", 1), ("ss_cold", 3)])
def test_nearest_mid_band(corner, band):
    assert harness.nearest_mid_band(harness.corner_params(corner), 800e6) == band


def test_nearest_mid_band_none():
    params = harness.scaled(harness.corner_params("tt"), 0.5)
    assert harness.nearest_mid_band(params, 800e6) is None
    assert harness.nearest_mid_band(params, 400e6) is not None


def test_fixed_ring_counts():
    controls = harness.loop_model()[1]
    ring = harness.FixedRing([(0.0, 0.0), (900e6, 675e6), (0.0, 0.0), (0.0, 0.0)])
    low = sum(len(ring.cycle(controls(band=1, psel=0, nsel=4)).fb_edges) for _ in range(64))
    high = sum(len(ring.cycle(controls(band=1, psel=1, nsel=4)).fb_edges) for _ in range(64))
    assert (low, high) == (72, 54)
    assert sum(len(ring.cycle(controls(band=0, psel=0, nsel=4)).fb_edges) for _ in range(64)) == 0
    edges = [ring.cycle(controls(band=1, psel=0, nsel=0)).fb_edges for _ in range(4)]
    assert all(0 <= t < harness.T_REF for cycle in edges for t in cycle)
    assert sum(len(cycle) for cycle in edges) == 9


def test_fault_patch_applies(tmp_path):
    """The logic's fault still applies to the sequencer as it is, and says that it is a test bug."""
    import shutil
    import subprocess

    root = Path(__file__).resolve().parent.parent
    patch = root / "tests" / "faults" / "sb_follows_band.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    (tmp_path / "rtl").mkdir()
    shutil.copy(root / "rtl" / "seq.sv", tmp_path / "rtl" / "seq.sv")
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    assert "sb    <= b;" in (tmp_path / "rtl" / "seq.sv").read_text()
