"""Write the loop's parameter files from the printed figures and notes of a signoff run.

    python3 -m model.make_params RUNDIR... -o tests/cases

Each RUNDIR is the --out folder of a `signoff sim` or `signoff run` holding
spec/BENCH/CORNER/command.log of the model bench, or of the ring, pump and divider benches. The commit
that ran it is read from a file named commit in RUNDIR or the folder above it. Every corner needs the
model bench or all three others (where both ran, as in a whole sign-off run, the model bench's log is
read), and loop_CORNER.toml is written for each.
"""

import argparse
import math
import re
import sys
from pathlib import Path

from model.params import BANDS, CODES, ModelError, load_params

BENCHES = ("ring", "pump", "divider")
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class Log:
    """The lines of one bench's command.log, read one expected item at a time."""

    def __init__(self, path, bench, corner, commit):
        self.path = path
        self.bench = bench
        self.corner = corner
        self.commit = commit
        self.lines = path.read_text(errors="replace").splitlines()

    def _one(self, start):
        found = [line for line in self.lines if re.match(start, line)]
        if not found:
            raise ModelError(f"{self.path}: no line starting {start!r}")
        if len(found) > 1:
            raise ModelError(f"{self.path}: {len(found)} lines starting {start!r}")
        return found[0]

    def match(self, start, pattern):
        """The one line whose start matches the regular expression `start`, which must match pattern
        whole."""
        line = self._one(start)
        found = re.fullmatch(pattern, line.strip())
        if not found:
            raise ModelError(f"{self.path}: unparsed line {line.strip()!r}")
        return found

    def figure(self, name, missing_allowed=False):
        """A figure, `name = number`. A bench that had no value prints `# name: no value`; that is
        NaN where missing_allowed, or else an error like a missing line."""
        if missing_allowed and any(line.strip() == f"# {name}: no value" for line in self.lines):
            if any(line.startswith(f"{name} =") for line in self.lines):
                raise ModelError(f"{self.path}: {name} printed both with and without a value")
            return math.nan
        value = float(self.match(rf"{name} =", rf"{name} = ({NUMBER})")[1])
        if not math.isfinite(value):
            raise ModelError(f"{self.path}: {name} is not finite")
        return value


def numbers(text):
    return [float(x) for x in text.split()]


def find_logs(rundirs):
    """{corner: {bench: Log}} from the run folders."""
    logs = {}
    for rundir in rundirs:
        rundir = Path(rundir)
        found = sorted(rundir.glob("spec/*/*/command.log"))
        found = [path for path in found if path.parent.parent.name in (*BENCHES, "model")]
        if not found:
            raise ModelError(f"{rundir}: no spec/BENCH/CORNER/command.log of {', '.join(BENCHES)} or model")
        commit = read_commit(rundir)
        for path in found:
            bench, corner = path.parent.parent.name, path.parent.name
            if bench in logs.get(corner, {}):
                raise ModelError(f"two runs of {bench} at {corner}: {logs[corner][bench].path} and {path}")
            logs.setdefault(corner, {})[bench] = Log(path, bench, corner, commit)
    for corner, benches in logs.items():
        if "model" in benches:
            # a whole sign-off run holds every bench: the model bench measured the parameters itself
            for bench in set(benches) - {"model"}:
                del benches[bench]
            continue
        missing = [bench for bench in BENCHES if bench not in benches]
        if missing:
            raise ModelError(f"corner {corner}: no run of {', '.join(missing)}")
    return logs


def read_commit(rundir):
    for folder in (rundir, rundir.parent):
        path = folder / "commit"
        if path.exists():
            text = path.read_text().strip()
            if not re.fullmatch(r"[0-9a-f]{7,40}", text):
                raise ModelError(f"{path}: not a commit hash")
            return text
    raise ModelError(f"{rundir}: no file named commit in it or above it")


def corner_values(corner, logs):
    """Every value of the parameter file, from the three benches' logs at one corner, or from the
    model bench's log alone."""
    if "model" in logs:
        return model_values(corner, logs["model"])
    ring, pump, divider = logs["ring"], logs["pump"], logs["divider"]
    for log in (ring, pump, divider):
        log.figure("cpu_minutes")

    found = ring.match(r"# corner ", rf"# corner (\S+): control window ({NUMBER}) \.\. ({NUMBER}) V")
    if found[1] != corner:
        raise ModelError(f"{ring.path}: the ring ran at {found[1]}, not {corner}")
    ring_window = float(found[2]), float(found[3])
    found = pump.match(r"# control window ", rf"# control window ({NUMBER}) \.\. ({NUMBER}) V "
                                             rf"\(spice/design\.spice at vdd = ({NUMBER}) V\)")
    window = float(found[1]), float(found[2])
    vdd = float(found[3])
    if any(abs(a - b) > 1e-3 for a, b in zip(window, ring_window)):
        raise ModelError(f"corner {corner}: ring and pump ran on different control windows")
    found = divider.match(r"# divider bench at ", rf"# divider bench at (\S+), VDD = ({NUMBER}) V")
    if found[1] != corner or abs(float(found[2]) - vdd) > 1e-6:
        raise ModelError(f"{divider.path}: the divider ran at {found[1]}, {found[2]} V, not {corner}, {vdd} V")

    return {"vdd": vdd, "window": window, **block_values(ring, pump, divider, window)}


def model_values(corner, log):
    """The parameter file's values from one run of the model bench, which prints what the ring, pump
    and divider benches print for them."""
    log.figure("cpu_minutes")
    found = log.match(r"# model blocks at ", rf"# model blocks at (\S+), VDD = ({NUMBER}) V: control window "
                                             rf"({NUMBER}) \.\. ({NUMBER}) V")
    if found[1] != corner:
        raise ModelError(f"{log.path}: the model bench ran at {found[1]}, not {corner}")
    window = float(found[3]), float(found[4])
    return {"vdd": float(found[2]), "window": window, **block_values(log, log, log, window)}


def block_values(ring, pump, divider, window):
    """Tables, presets, currents, thresholds, filter and divider delay from the logs that print them."""
    vctrl = None
    tables = []
    for band in range(BANDS):
        # a band's failed ripple fit is noted as "# band N: ..." too, so the table starts with a number
        found = ring.match(rf"# band {band}: {NUMBER} ", rf"# band {band}: ((?:{NUMBER} )+)MHz at ((?:{NUMBER} ?)+) V")
        f_mhz, volts = numbers(found[1]), numbers(found[2])
        if len(f_mhz) != len(volts) or len(volts) < 2:
            raise ModelError(f"{ring.path}: band {band} has {len(f_mhz)} frequencies at {len(volts)} voltages")
        if vctrl is not None and volts != vctrl:
            raise ModelError(f"{ring.path}: band {band} was measured at other control voltages")
        vctrl = volts
        tables.append(f_mhz)
    if abs(vctrl[0] - window[0]) > 1e-3 or abs(vctrl[-1] - window[1]) > 1e-3:
        raise ModelError(f"{ring.path}: the tuning tables do not span the control window")

    currents = []
    for code in range(CODES):
        found = pump.match(rf"# code {code:02b}: ", rf"# code {code:02b}: up ({NUMBER}) uA, down ({NUMBER}) uA")
        currents.append((float(found[1]), float(found[2])))

    thresholds = {}
    for word in ("late", "early"):
        found = pump.match(rf"# PHERR threshold, FB {word}: ",
                           rf"# PHERR threshold, FB {word}: clear at ({NUMBER}) ps, flagged at ({NUMBER}) ps")
        clear, flagged = float(found[1]), float(found[2])
        if not 0 < clear < flagged:
            raise ModelError(f"{pump.path}: PHERR threshold bracket {clear} .. {flagged} ps, FB {word}")
        thresholds[word] = (clear, flagged)

    return {
        "vctrl": vctrl, "tables": tables,
        "vpre": (ring.figure("vpre_lo"), ring.figure("vpre_hi")),
        "ksupply": [ring.figure(f"ksupply_b{band}", missing_allowed=True) for band in range(BANDS)],
        "lock": (int(ring.figure("band_800")), ring.figure("vctrl_800"), ring.figure("kvco_800_mhz_per_v")),
        "currents": currents,
        "reset_delay": pump.figure("reset_delay_ps"),
        "thresholds": thresholds,
        "filter": (pump.figure("filter_r_kohm"), pump.figure("filter_c1_pf"), pump.figure("filter_c2_pf")),
        "divider_delay": divider.figure("delay_ps"),
    }


def toml_number(value):
    return "nan" if math.isnan(value) else repr(float(value))


def toml_list(values):
    return "[" + ", ".join(toml_number(x) for x in values) + "]"


def render(corner, logs, values):
    if "model" in logs:
        log = logs["model"]
        header = [f"# Generated by model/make_params.py, corner {corner}, from the signoff model bench at commit "
                  f"{log.commit[:7]}. Do not edit.", f"# model:   {log.path}"]
        return render_values(corner, values, header, MODEL_LOCK_NOTE)
    ring, pump, divider = logs["ring"], logs["pump"], logs["divider"]
    runs = {}
    for log in (ring, pump, divider):
        runs.setdefault(log.commit[:7], []).append(log.bench)
    made = " and ".join(f"{' and '.join(benches)} at commit {commit}" for commit, benches in runs.items())
    header = [f"# Generated by model/make_params.py, corner {corner}, from the signoff benches {made}. Do not edit.",
              f"# ring:    {ring.path}", f"# pump:    {pump.path}", f"# divider: {divider.path}"]
    return render_values(corner, values, header)


RING_LOCK_NOTE = "the ring bench's own 800 MHz point, for comparison with the table"
MODEL_LOCK_NOTE = "the model bench's 800 MHz point (a secant step, Kvco from runs 10 mV either side), for comparison with the table"


def render_values(corner, values, header, lock_note=RING_LOCK_NOTE):
    """The parameter file's text: the header's comment lines, then the values."""
    lines = [*header, ""]
    lines += [f'corner = "{corner}"',
              f"vdd = {toml_number(values['vdd'])}",
              f"vctrl_lo = {toml_number(values['window'][0])}",
              f"vctrl_hi = {toml_number(values['window'][1])}",
              f"vpre_lo = {toml_number(values['vpre'][0])}",
              f"vpre_hi = {toml_number(values['vpre'][1])}", ""]

    lines += ["[ring]", f"vctrl_v = {toml_list(values['vctrl'])}"]
    missing = [band for band, k in enumerate(values["ksupply"]) if math.isnan(k)]
    if missing:
        lines.append(f"# the ring bench printed no supply sensitivity for band {', '.join(map(str, missing))} (nan)")
    lines.append(f"ksupply = {toml_list(values['ksupply'])}")
    band, vctrl_800, kvco = values["lock"]
    lines += [f"# {lock_note}: band {band}, "
              f"{vctrl_800:.4f} V, {kvco:.1f} MHz/V",
              f"band_800 = {band}", f"vctrl_800_v = {toml_number(vctrl_800)}",
              f"kvco_800_mhz_per_v = {toml_number(kvco)}", ""]
    for f_mhz in values["tables"]:
        lines += ["[[ring.band]]", f"f_mhz = {toml_list(f_mhz)}", ""]

    up, down = zip(*values["currents"])
    lines += ["[pump]", "# codes 00, 01, 10, 11", f"icp_up_ua = {toml_list(up)}", f"icp_dn_ua = {toml_list(down)}",
              f"reset_delay_ps = {toml_number(values['reset_delay'])}", ""]
    late, early = values["thresholds"]["late"], values["thresholds"]["early"]
    lines += ["[detector]",
              f"# middle of the bisection's bracket: FB late {late[0]} .. {late[1]} ps, FB early {early[0]} .. {early[1]} ps",
              f"pherr_late_ps = {toml_number(round(sum(late) / 2, 3))}",
              f"pherr_early_ps = {toml_number(round(sum(early) / 2, 3))}", ""]
    r, c1, c2 = values["filter"]
    lines += ["[filter]", f"r_kohm = {toml_number(r)}", f"c1_pf = {toml_number(c1)}", f"c2_pf = {toml_number(c2)}", ""]
    lines += ["[divider]", "# CK to FB, N = 8 at 800 MHz", f"delay_ps = {toml_number(values['divider_delay'])}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.make_params", description=__doc__.splitlines()[0])
    parser.add_argument("rundirs", nargs="+", metavar="RUNDIR")
    parser.add_argument("-o", "--out", required=True, help="folder for loop_CORNER.toml")
    args = parser.parse_args(argv)
    try:
        logs = find_logs(args.rundirs)
        texts = {corner: render(corner, logs[corner], corner_values(corner, logs[corner])) for corner in sorted(logs)}
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for corner, text in texts.items():
            path = out / f"loop_{corner}.toml"
            path.write_text(text)
            load_params(path)
            print(f"wrote {path}")
    except (ModelError, OSError) as error:
        print(f"make_params: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
