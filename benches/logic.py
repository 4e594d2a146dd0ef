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


# The reset test's runs: how FB behaves from halfway through reset
RESET_CASES = {"reset_fb_toggling": "toggling", "reset_fb_absent": "absent", "reset_fb_late": "late"}


def parse_reset(text):
    """The reset test's count, the bits it names and its failed checks; a log without exactly one
    count line, or whose named bits disagree with its count, is an error."""
    counts = re.findall(r"(?m)^reset_unknowns = (\d+)$", text)
    if len(counts) != 1:
        raise kt.SimError(f"reset test: {len(counts)} lines of reset_unknowns in its output")
    bits = re.findall(r"(?m)^# unknown: (\S+) is ", text)
    if len(bits) != int(counts[0]):
        raise kt.SimError(f"reset test: {len(bits)} unknown bits named against a count of {counts[0]}")
    checks = re.findall(r"(?m)^# check failed: (.*)$", text)
    return bits, checks


def reset_test(work):
    """Every run of the reset test; the output bits unknown in any run, and the failing runs."""
    missing = [str(path) for path in RTL if not path.is_file()]
    if missing:
        raise kt.SimError(f"reset test: missing {', '.join(missing)}")
    binary = work / "reset_tb.vvp"
    run(["iverilog", "-g2012", "-o", str(binary), "-s", "reset_tb", str(CASES / "reset_tb.sv")]
        + [str(path) for path in RTL], work, "iverilog (reset test)")
    unknown, failed = set(), []
    for case, mode in RESET_CASES.items():
        text = run(["vvp", "-n", str(binary), f"+fb={mode}"], work, f"vvp (reset test, FB {mode})")
        (work / f"{case}.log").write_text(text)
        bits, checks = parse_reset(text)
        summary = [line for line in text.splitlines() if line.startswith("# FB ")]
        kt.note(f"{case}: {summary[0][2:] if summary else 'no summary line'}")
        for line in re.findall(r"(?m)^# (unknown: .*|check failed: .*)$", text):
            kt.note(f"{case}, {line}")
        unknown.update(bits)
        if bits or checks:
            failed.append(case)
    kt.figure("reset_unknowns", len(unknown))
    return list(RESET_CASES), failed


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


def run_cocotb(build, module, extra_env=None):
    """Build the logic in Icarus and run one module of cocotb cases; their names, those that failed,
    and the figures that they wrote."""
    from cocotb_tools.runner import get_runner

    for path in (str(CASES), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    results = build / "results.xml"
    figures = build / "figures.json"
    for stale in (results, figures):
        stale.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=[str(path) for path in RTL], hdl_toplevel="kintrak_ctrl", build_dir=build,
                 timescale=("1ps", "1ps"), always=True, log_file=build / "build.log")
    runner.test(hdl_toplevel="kintrak_ctrl", test_module=module, build_dir=build, test_dir=build,
                results_xml=str(results), seed=1, log_file=build / f"{module}.log",
                extra_env={"KINTRAK_ROOT": str(ROOT), **(extra_env or {})})

    names, failed = parse_results(results)
    written = json.loads(figures.read_text()) if figures.is_file() else {}
    return names, failed, written


def cocotb_cases(work):
    """Run the cocotb cases; their names and those that failed."""
    names, failed, written = run_cocotb(work / "cocotb", "cases")
    for name, value in sorted(written.items()):
        if name not in CASE_FIGURES:
            kt.note(f"{name} = {value}")
    for name in CASE_FIGURES:
        kt.figure(name, written.get(name))
    return names, failed


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    reset_names, reset_failed = reset_test(work)
    names, failed = cocotb_cases(work)
    names, failed = reset_names + names, reset_failed + failed
    kt.note(f"{len(names)} cases (the reset test's runs and the cocotb cases), {len(failed)} failing")
    for name in failed:
        kt.note(f"failing case: {name}")
    kt.figure("failures", len(failed))


if __name__ == "__main__":
    kt.main(main)
