"""Shared plumbing of kintrak's command benches: write a deck around this corner's header and
netlist, run ngspice on one thread, read its binary raw file, find edges, print figures.

Every bench that signoff runs includes $SIGNOFF_HEADER (models, temperature, vdd) and
$SIGNOFF_NETLIST (the leaf cells as simulated) in each deck it writes, and works in $SIGNOFF_DIR.
A simulation that fails raises SimError, and the bench exits non-zero.
"""

import contextlib
import fcntl
import functools
import math
import os
import re
import resource
import subprocess
import sys
import tempfile
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"


# Lines of an ngspice log that make its results worthless. A failed meas prints "Error: measure ...",
# so it fails the run too, because its vector keeps an old value.
FAILED = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"[Tt]imestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                    r"Unable to open input file|^Too (few|many) parameters for subcircuit|could not find a valid modelname|"
                    r"Cannot open shared library|d_cosim failed|output scheduled with impossible delay|"
                    r"simulated event is in the past")


class SimError(RuntimeError):
    pass


COSIM_LIBRARY = ROOT / "build" / "cosim" / "kintrak_cosim.so"
RTL = ROOT / "rtl"


# transient points of every ngspice run of this process, for the benches' time_steps
_steps = [0]
_steps_lock = threading.Lock()

# The operating point found by none of ngspice's homotopies: it then starts from a short transient,
# which left a cold-started ring in a wrong mode (546 MHz for 800 MHz, loop bench at ss).
OP_FALLBACK = "Transient op started"
FIRST_STEP_FAILED = "Timestep too small; initial timepoint"

# ngspice reads .spiceinit from its working folder (the run folder) before the deck. These are the
# kit's own ngspice settings (libs.tech/ngspice/spinit of sky130A): HSPICE-compatible parameter
# handling and no model-parameter check. They take a vcocore deck's subcircuit and parameter
# expansion from 5.4 to 1.3 s; the edge deck of the bands bench at tt, -40 C, 1.71 V gave the same
# 1,859 time points and periods within 2 fs of 2.54 ns with and without them (ngspice-45).
SPICEINIT = "* the kit's ngspice settings (sky130A libs.tech/ngspice/spinit)\nset ngbehavior=hsa\nset ng_nomodcheck\n"

# ngspice runs at once on this machine, over every bench of a sign-off run. More runs than cores
# cost more CPU time a step (the window deck: 13 ms a step with 4 or 8 copies at once on the 8
# cores, 23 ms with 12), so each run takes one of these slots first.
SLOTS = os.cpu_count() or 1
SLOT_FOLDER = Path(tempfile.gettempdir()) / "kintrak-ngspice-slots"
SLOT_POLL = 0.2                  # seconds between tries while every slot is taken
# The loop bench's runs follow one another (blocks, settling run, refit, hand-over, window), so its
# chain sets a sign-off run's length, while the other benches' runs stand side by side. A bench that
# sets PRIORITY (the loop bench) marks each run that waits for a slot, and a run of
# any other bench takes no slot while such a mark is held. In signoff sim at tt with every bench
# at once (commit 5a43b30), one of the loop bench's block runs waited 11 minutes behind the slave's
# samples. A mark is a lock file held by the waiting thread, so a crashed waiter leaves none.
PRIORITY = False


def _priority_waiting():
    """True while a priority run of any bench waits for a slot (a held mark in SLOT_FOLDER)."""
    for mark in SLOT_FOLDER.glob("waiting-*"):
        try:
            handle = open(mark, "a")
        except OSError:
            continue
        try:
            fcntl.flock(handle, fcntl.LOCK_SH | fcntl.LOCK_NB)
        except BlockingIOError:
            return True
        finally:
            handle.close()
    return False


def _free_slot():
    """A held slot's (index, file handle), or None while every slot is taken."""
    for index in range(SLOTS):
        handle = open(SLOT_FOLDER / f"slot{index}", "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return index, handle
    return None


@contextlib.contextmanager
def slot(priority=None):
    """Hold one of SLOTS lock files (flock, so a crashed holder frees its slot) for one ngspice run;
    with priority (default PRIORITY), ahead of the runs that have none."""
    if priority is None:
        priority = PRIORITY
    SLOT_FOLDER.mkdir(parents=True, exist_ok=True)
    mark = None
    if priority:
        path = SLOT_FOLDER / f"waiting-{os.getpid()}-{threading.get_ident()}"
        mark = open(path, "a")
        fcntl.flock(mark, fcntl.LOCK_EX)
    try:
        while True:
            held = _free_slot() if priority or not _priority_waiting() else None
            if held is not None:
                break
            time.sleep(SLOT_POLL)
    finally:
        if mark is not None:
            fcntl.flock(mark, fcntl.LOCK_UN)
            mark.close()
            path.unlink(missing_ok=True)
    index, handle = held
    try:
        yield index
    finally:
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SimError(f"${name} is not set: run this bench through signoff (make bench BLOCK=...)")
    return value


def corner():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def vdd():
    return float(env("SIGNOFF_VDD"))


def workdir():
    return Path(env("SIGNOFF_DIR"))


def extracted(cell):
    """True where this run's netlist holds cell as a flat extraction (no instances of its levels),
    False where it holds the schematic."""
    return _extracted(env("SIGNOFF_NETLIST"), cell)


@functools.lru_cache(maxsize=None)
def _extracted(path, cell):
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt {cell}\b.*?^\.ends", text, re.S | re.M | re.I)
    if match is None:
        raise SimError(f"no subcircuit {cell} in {path}")
    return re.search(r"^x\S+ .* (ring|slave|bias|dcell)\s*$", match.group(0), re.M | re.I) is None


def cosim_library():
    """The logic's shared library for d_cosim (make cosim), which must be newer than every RTL source."""
    if not COSIM_LIBRARY.is_file():
        raise SimError(f"no {COSIM_LIBRARY}: build the logic for d_cosim with make cosim")
    built = COSIM_LIBRARY.stat().st_mtime
    stale = [path.name for path in sorted(RTL.glob("*.sv")) if path.stat().st_mtime > built]
    if stale:
        raise SimError(f"{COSIM_LIBRARY} is older than {', '.join(stale)}: run make cosim again")
    return COSIM_LIBRARY


KIT_LIBRARY = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
KIT_PREFIX = "sky130_fd_sc_hd__"


@functools.lru_cache(maxsize=None)
def kit_cells(names, library=None):
    """Subcircuits of kit standard cells for a bench's own sources and loads, copied from the kit's
    SPICE library (under $PDK_ROOT by default) and renamed kit_NAME, so that none meets the copy of
    the same cell that a leaf cell brings into the netlist."""
    path = Path(library) if library else Path(env("PDK_ROOT")) / KIT_LIBRARY
    try:
        text = path.read_text()
    except OSError as error:
        raise SimError(f"the kit's cell library {path} cannot be read: {error}") from error
    out = []
    for name in names:
        match = re.search(rf"^\.subckt {KIT_PREFIX}{name}\s.*?^\.ends\b[^\n]*", text, re.S | re.M | re.I)
        if match is None:
            raise SimError(f"no cell {KIT_PREFIX}{name} in {path}")
        out.append(re.sub(rf"^(\.subckt\s+){KIT_PREFIX}{name}\b", rf"\1kit_{name}", match.group(0), flags=re.I))
    return "\n".join(out)


def header_lines(levels=()):
    """The lines that every deck starts with: models and corner, the leaf cells, the levels above."""
    lines = [f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}",
             f".include {SPICE / 'design.spice'}"]
    lines += [f".include {SPICE / level}" for level in levels]
    return lines


def run(name, body, levels=(), control="", raw_vectors=None, solver="klu"):
    """Write NAME.sp in the run folder and run it in batch mode on one thread.

    body holds circuit lines; control the lines of the .control block (after 'set num_threads=1').
    With raw_vectors, the block ends with 'write NAME.raw' of those vectors and the raw file is read
    back. solver is ngspice's linear solver: KLU solves the same matrices as Sparse 1.3 (the top
    level's window deck gave the same time points and waveforms within 1e-9 V) in two thirds of
    the time, but .noise needs "sparse", and a KLU run whose operating point fell back on a
    transient runs again with Sparse, whose gmin stepping found it there. So does one whose first
    time step failed after KLU's operating point (seen on the extracted vcocore with VHOLD held by
    a source, where Sparse runs the same deck). Returns (log text, raw dict or None)."""
    if solver not in ("klu", "sparse"):
        raise SimError(f"{name}: unknown linear solver {solver!r}")
    folder = workdir()
    deck = folder / f"{name}.sp"
    raw = folder / f"{name}.raw"
    log = folder / f"{name}.log"
    text = _run_once(deck, raw, log, name, body, levels, control, raw_vectors, solver)
    if solver == "klu" and (OP_FALLBACK in text or FIRST_STEP_FAILED in text):
        kept = folder / f"{name}.klu.log"
        log.replace(kept)
        why = "found no operating point" if OP_FALLBACK in text else "failed the transient's first step"
        note(f"{name}: KLU {why} (its log is {kept.name}), so it runs again with Sparse 1.3")
        text = _run_once(deck, raw, log, name, body, levels, control, raw_vectors, "sparse")
    data = None
    if raw_vectors:
        if not raw.exists():
            raise SimError(f"ngspice wrote no {raw}; see {log}")
        data = read_raw(raw)
    return text, data


def _run_once(deck, raw, log, name, body, levels, control, raw_vectors, solver):
    raw.unlink(missing_ok=True)
    lines = [f"* kintrak bench deck {name} ({corner()})", *header_lines(levels), f".options {solver}", body,
             ".control", "set num_threads=1", control]
    if raw_vectors:
        lines += ["set filetype=binary", f"write {raw} {' '.join(raw_vectors)}"]
    lines += ["quit", ".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    write_spiceinit(deck.parent)
    with slot(), open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=deck.parent, stdout=out,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        while True:
            try:
                process.wait(timeout=1)
                break
            except subprocess.TimeoutExpired:
                # With KLU the run ends as soon as its operating point falls back on a transient,
                # which ngspice runs for 10 us by default (one did not end in 35 minutes).
                if solver == "klu" and OP_FALLBACK in log.read_text(errors="replace"):
                    process.kill()
                    process.wait()
                    return log.read_text(errors="replace")
    text = log.read_text(errors="replace")
    if solver == "klu" and FIRST_STEP_FAILED in text:
        return text
    bad = [line for line in text.splitlines() if FAILED.search(line)]
    if process.returncode != 0 or bad:
        raise SimError(f"ngspice failed on {deck} (exit {process.returncode}): {bad[:3]}; see {log}")
    rows = data_rows(text)
    with _steps_lock:
        _steps[0] += rows
    return text


def write_spiceinit(folder):
    """The kit's ngspice settings in a run folder. Another run of the same bench can start ngspice
    there at any time, so the file is replaced whole by a rename, never rewritten in place: a run
    that read it half-written went without the settings (tt, band 0's ripple run read k 0.186763
    against 0.186768)."""
    path = Path(folder) / ".spiceinit"
    if path.is_file() and path.read_text() == SPICEINIT:
        return
    part = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    part.write_text(SPICEINIT)
    part.replace(path)

def data_rows(text):
    """Sum of the 'No. of Data Rows' lines of an ngspice log: the points of every analysis it wrote."""
    rows = 0
    for line in text.splitlines():
        if line.strip().startswith("No. of Data Rows"):
            found = re.fullmatch(r"\s*No\. of Data Rows\s*:\s*(\d+)\s*", line)
            if not found:
                raise SimError(f"unreadable ngspice line: {line.strip()}")
            rows += int(found.group(1))
    return rows


def transient_stats(log, name):
    """(time points, seconds) of the transient in an ngspice log that ran `rusage tranpoints trantime`."""
    points = re.search(r"Transient timepoints = (\d+)", log)
    seconds = re.search(r"Transient analysis time = ([\d.eE+-]+)", log)
    if not (points and seconds):
        raise SimError(f"{name}: ngspice printed no transient statistics")
    return int(points[1]), float(seconds[1])


def time_steps():
    """Transient points of every ngspice run made so far by this process."""
    return _steps[0]


def _raw_header(path, head):
    """Names, point count and complex flag from the bytes of a raw file up to its binary section."""
    if b"Binary:\n" not in head:
        raise SimError(f"{path}: not a binary raw file")
    header = head[:head.index(b"Binary:\n")].decode(errors="replace").splitlines()
    nvars = npoints = None
    names = []
    complex_data = False
    try:
        for index, line in enumerate(header):
            if line.startswith("No. Variables:"):
                nvars = int(line.split(":")[1])
            elif line.startswith("No. Points:"):
                npoints = int(line.split(":")[1])
            elif line.startswith("Flags:") and "complex" in line:
                complex_data = True
            elif line.startswith("Variables:") and nvars is not None:
                for entry in header[index + 1:index + 1 + nvars]:
                    names.append(entry.split()[1].lower())
    except (ValueError, IndexError) as error:
        raise SimError(f"{path}: unreadable raw header ({error})") from error
    if nvars is None or npoints is None or nvars < 1 or npoints < 1 or len(names) != nvars:
        raise SimError(f"{path}: unreadable raw header")
    return names, npoints, complex_data


def read_raw(path):
    """ngspice binary raw file (real data) as a dict of numpy arrays, keyed by lower-case names."""
    blob = Path(path).read_bytes()
    names, npoints, complex_data = _raw_header(path, blob)
    nvars = len(names)
    head_end = blob.index(b"Binary:\n") + len(b"Binary:\n")
    dtype = np.complex128 if complex_data else np.float64
    values = (len(blob) - head_end) // np.dtype(dtype).itemsize
    if values < nvars * npoints:
        raise SimError(f"{path}: raw file is cut short ({values} of {nvars * npoints} values)")
    data = np.frombuffer(blob, dtype=dtype, offset=head_end, count=nvars * npoints)
    data = data.reshape(npoints, nvars)
    return {name: data[:, column].copy() for column, name in enumerate(names)}


def raw_last_row(path):
    """The last time point of every vector of a binary raw file, read without loading the whole file."""
    with open(path, "rb") as handle:
        head = b""
        while b"Binary:\n" not in head:
            chunk = handle.read(65536)
            if not chunk:
                raise SimError(f"{path}: no binary section")
            head += chunk
        head_end = head.index(b"Binary:\n") + len(b"Binary:\n")
    names, npoints, complex_data = _raw_header(path, head)
    nvars = len(names)
    if complex_data:
        raise SimError(f"{path}: complex data has no time points")
    if Path(path).stat().st_size - head_end < 8 * nvars * npoints:
        raise SimError(f"{path}: raw file is cut short")
    data = np.memmap(path, dtype=np.float64, mode="r", offset=head_end, shape=(npoints, nvars))
    return {name: float(data[-1, column]) for column, name in enumerate(names)}


def measures(text):
    """'name = value' lines of ngspice's meas and print output, as floats; failed measures are absent."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)", text):
        found[name.lower()] = float(value)
    return found


def figure(name, value, digits=6):
    """Print one figure for signoff. A value that is not finite is not printed: the row then reads
    'no value', which is a failure, never a pass."""
    if value is None or not math.isfinite(value):
        print(f"# {name}: no value", flush=True)
        return
    print(f"{name} = {value:.{digits}g}", flush=True)


def note(text):
    print(f"# {text}", flush=True)


def cpu_minutes():
    """CPU time, user and system, of every ngspice run (and other child) this process has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def main(function):
    """Run a bench's main function; a failed simulation exits non-zero with its reason. The bench's
    simulation CPU time is printed last, for the run-time table of CI."""
    try:
        function()
    except SimError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    figure("cpu_minutes", cpu_minutes(), digits=4)
