"""Logic bench: kintrak_ctrl's reset test and its cocotb cases, both in Icarus.

Prints reset_unknowns (output bits ever X or Z in the reset test), failures (cocotb cases that fail,
each named in a note) and the figures that the cases write. It exits non-zero only when something
could not run: a tool or file missing, a compile error, or a result that is not there.
"""

import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import kt

ROOT = kt.ROOT
RTL = [ROOT / "rtl" / name for name in
       ("kintrak_ctrl.sv", "seq.sv", "band_search.sv", "lock_detect.sv", "regs.sv", "fb_count.sv")]
CASES = ROOT / "tests" / "logic"

# Figures that the cases write into figures.json, each printed under its own name
CASE_FIGURES = ("relock_errors",)


def run(command, work, what):
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise kt.SimError(f"{what}: {error}") from None
    if result.returncode != 0:
        raise kt.SimError(f"{what} exited {result.returncode}:\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
    return result.stdout


def parse_reset(text):
    """The reset test's count and its notes; a log without exactly one count line is an error."""
    counts = re.findall(r"(?m)^reset_unknowns = (\d+)$", text)
    if len(counts) != 1:
        raise kt.SimError(f"reset test: {len(counts)} lines of reset_unknowns in its output")
    notes = re.findall(r"(?m)^# (unknown: .*)$", text)
    if len(notes) != int(counts[0]):
        raise kt.SimError(f"reset test: {len(notes)} unknown bits named against a count of {counts[0]}")
    return int(counts[0]), notes


def reset_test(work):
    missing = [str(path) for path in RTL if not path.is_file()]
    if missing:
        raise kt.SimError(f"reset test: missing {', '.join(missing)}")
    binary = work / "reset_tb.vvp"
    run(["iverilog", "-g2012", "-o", str(binary), "-s", "reset_tb", str(CASES / "reset_tb.sv")]
        + [str(path) for path in RTL], work, "iverilog (reset test)")
    text = run(["vvp", "-n", str(binary)], work, "vvp (reset test)")
    (work / "reset_tb.log").write_text(text)
    count, notes = parse_reset(text)
    kt.note(text.strip().splitlines()[-2].lstrip("# "))
    for line in notes:
        kt.note(f"reset test, {line}")
    kt.figure("reset_unknowns", count)


def parse_results(path):
    """Names of the cases in a cocotb results file, and of those that failed."""
    if not path.is_file():
        raise kt.SimError(f"cocotb: no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise kt.SimError(f"cocotb: unreadable results file {path}: {error}") from None
    names, failed = [], []
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise kt.SimError(f"cocotb: a case without a name in {path}")
        names.append(name)
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(name)
        elif case.find("skipped") is not None:
            raise kt.SimError(f"cocotb: case {name} was skipped")
    if not names:
        raise kt.SimError(f"cocotb: no case in {path}")
    return names, failed


def cocotb_cases(work):
    from cocotb_tools.runner import get_runner

    sys.path[:0] = [str(CASES), str(ROOT)]
    build = work / "cocotb"
    results = build / "results.xml"
    figures = build / "figures.json"
    for stale in (results, figures):
        stale.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=[str(path) for path in RTL], hdl_toplevel="kintrak_ctrl", build_dir=build,
                 timescale=("1ps", "1ps"), always=True, log_file=build / "build.log")
    runner.test(hdl_toplevel="kintrak_ctrl", test_module="cases", build_dir=build, test_dir=build,
                results_xml=str(results), seed=1, log_file=build / "cases.log",
                extra_env={"KINTRAK_ROOT": str(ROOT)})

    names, failed = parse_results(results)
    kt.note(f"cocotb: {len(names)} cases, {len(failed)} failing (log {build / 'cases.log'})")
    for name in failed:
        kt.note(f"failing case: {name}")
    kt.figure("failures", len(failed))

    written = json.loads(figures.read_text()) if figures.is_file() else {}
    for name in CASE_FIGURES:
        kt.figure(name, written.get(name))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    reset_test(work)
    cocotb_cases(work)


if __name__ == "__main__":
    kt.main(main)
