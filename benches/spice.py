"""Run ngspice decks on the corner header and cell netlist that the sign-off hands a bench."""

import contextvars
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches import wiring

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A/libs.tech/combined"
STDCELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CONFIG = ROOT / "signoff/lane.toml"

# corner table, as locked
CORNERS = {
    "typical": dict(process="tt", vdd=1.8, temp=27, res="typical", cap="typical"),
    "slow": dict(process="ss", vdd=1.71, temp=110, res="high", cap="high"),
    "fast": dict(process="ff", vdd=1.89, temp=-40, res="low", cap="low"),
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
ERROR = re.compile(r"(^|\s)(error|fatal|aborted|timestep too small|singular matrix|"
                   r"could not find|unknown subckt|no such|too few|failed)", re.I)

UNCONVERGED = re.compile(r"source stepping failed", re.I)

# simulator runs that one bench keeps going at once, each on one thread in its own run folder or under its own
# name; a count, so that a bench's figures never depend on the machine's speed
SLOTS = 4
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"
_slots = threading.BoundedSemaphore(SLOTS)
_folders = threading.Lock()
_counting = threading.Lock()
_ledgers = contextvars.ContextVar("ledgers", default=())


class SimulationError(RuntimeError):
    pass


# crossed conditions inside the specification's ranges, run outside the sign-off
CROSSED = {
    "slow_cold": dict(process="ss", vdd=1.71, temp=-40, res="high", cap="high"),
    "fast_hot_low": dict(process="ff", vdd=1.71, temp=110, res="low", cap="low"),
    "slow_passives_low": dict(process="ss", vdd=1.71, temp=110, res="low", cap="low"),
    "fast_passives_high": dict(process="ff", vdd=1.89, temp=-40, res="high", cap="high"),
    # skewed devices, with resistors against capacitors
    "sf_hot_low": dict(process="sf", vdd=1.71, temp=110, res="high", cap="low"),
    "fs_cold_high": dict(process="fs", vdd=1.89, temp=-40, res="low", cap="high"),
}


def conditions(name):
    table = CORNERS if name in CORNERS else CROSSED
    if name not in table:
        raise SimulationError(f"unknown corner {name!r}")
    return table[name]


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "typical")


def corner():
    name = corner_name()
    if "SIGNOFF_VDD" in os.environ:
        return dict(name=name, process=os.environ["SIGNOFF_PROCESS"],
                    vdd=float(os.environ["SIGNOFF_VDD"]), temp=float(os.environ["SIGNOFF_TEMP"]))
    return dict(name=name, **conditions(name))


def _child_cpu():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


def cpu_seconds():
    """CPU of this process and of every child it has waited for, user and system."""
    return time.process_time() + _child_cpu()


class Ledger:
    """CPU of one part of a bench while other parts run beside it.

    Inside `with Ledger() as ledger:` every simulator run started from this thread, or from the
    threads that parallel() starts from it, adds its own CPU; the thread's own CPU is added when
    the block ends. `ledger.seconds` is their sum.
    """

    def __enter__(self):
        self.runs = 0.0
        self.own = 0.0
        self._start = time.thread_time()
        self._token = _ledgers.set(_ledgers.get() + (self,))
        return self

    def __exit__(self, *error):
        _ledgers.reset(self._token)
        self.own = time.thread_time() - self._start
        return False

    @property
    def seconds(self):
        return self.runs + self.own


def _book(spent):
    with _counting:
        for ledger in _ledgers.get():
            ledger.runs += spent


def operating_point_options():
    # below 0 C the direct newton attempt fails before gmin stepping finds the point, and in the lane deck at fast
    # with the master at coarse code 77 it overflowed in a kit resistor's body and printed an error, so it is skipped.
    # at 27 C it still settles a few sweep codes, which gmin stepping lands elsewhere within tolerance, so it is kept.
    return "noopiter" if corner()["temp"] < 0 else ""


def seed():
    value = os.environ.get("SIGNOFF_SEED", "")
    return int(value) if value.strip() else None


def run_dir():
    path = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/runs" / corner_name()))
    path.mkdir(parents=True, exist_ok=True)
    return path


def leaf_cells():
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    return config["library"]["cells"]


def _own_header(path, name):
    # stand-alone runs only: the same model files as the sign-off's header
    c = conditions(name)
    p, r, k = c["process"], c["res"], c["cap"]
    rescap = {"typical": "typical", "high": "high", "low": "low"}
    # a seed switches device mismatch on, as the sign-off header does for mismatch rows
    sample_seed = seed()
    mismatch = 0 if sample_seed is None else 1
    lines = [f"* {name}", f".param MC_MM_SWITCH={mismatch}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {COMBINED}/continuous/parameters_fet_{p}.spice",
             f".include {COMBINED}/continuous/parameters_res_{ {'typical': 'nom', 'high': 'high', 'low': 'low'}[r]}.spice",
             f".include {COMBINED}/continuous/parameters_cap_{ {'typical': 'nom', 'high': 'high', 'low': 'low'}[k]}.spice"]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {COMBINED}/continuous/models_{part}.spice")
    lines += [f".include {COMBINED}/corners/{p}.spice",
              f".include {COMBINED}/corners/{p}/specialized_cells.spice",
              f".include {COMBINED}/rescap/res_{rescap[r]}__cap_{rescap[k]}.spice",
              f".include {COMBINED}/rescap/res_{rescap[r]}__cap_{rescap[k]}__lin.spice",
              f".option seed={1 if sample_seed is None else sample_seed}", f".temp {c['temp']}",
              f".param vdd={c['vdd']}"]
    for line in lines:
        if line.startswith(".include") and not Path(line.split()[1]).exists():
            raise SimulationError(f"kit file missing: {line.split()[1]}")
    path.write_text("\n".join(lines) + "\n")


def _copy(source, target):
    if not Path(source).is_file():
        raise SimulationError(f"missing {source}")
    if target.exists() and target.samefile(source):
        return
    shutil.copyfile(source, target)


def prepare(folder):
    """Place header.spice and cells.spice in the run folder."""
    folder = Path(folder)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header:
        _copy(header, folder / "header.spice")
    else:
        _own_header(folder / "header.spice", corner_name())
    if netlist:
        _copy(netlist, folder / "cells.spice")
    else:
        parts = []
        for cell in leaf_cells():
            source = ROOT / "circuits" / f"{cell}.spice"
            if source.exists():
                parts.append(source.read_text())
        (folder / "cells.spice").write_text("\n".join(parts))
    return folder


def expand(text, extra=None):
    subs = {"ROOT": str(ROOT), "PDK_ROOT": str(PDK_ROOT), "STDCELLS": str(STDCELLS)}
    subs.update(extra or {})
    for key in sorted(subs, key=len, reverse=True):
        text = text.replace("$" + key, str(subs[key]))
    return text


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def failures(log):
    """Lines of an ngspice log that mean the run failed.

    Source stepping is ngspice's last way to an operating point, and when it fails as well a DC
    sweep goes on with an unconverged point, so that warning counts as a failure.
    """
    return [line for line in log.splitlines()
            if (ERROR.search(line) and "warning" not in line.lower()) or UNCONVERGED.search(line)]


def cells_text(folder):
    """The run folder's cell netlist, or nothing when it has none."""
    path = Path(folder) / "cells.spice"
    return path.read_text() if path.is_file() else ""


def _execute(folder, deck_name):
    """Run ngspice on one deck in the folder and return its exit code, output and its own CPU seconds.

    The child is reaped with wait4, so that its CPU is its own even while other runs of the same
    bench end beside it.
    """
    with _slots, tempfile.TemporaryFile() as out, tempfile.TemporaryFile() as err:
        process = subprocess.Popen(["ngspice", "-b", deck_name], cwd=folder, stdout=out, stderr=err)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        return (process.returncode, out.read().decode(errors="replace"), err.read().decode(errors="replace"),
                usage.ru_utime + usage.ru_stime)


def parallel(*jobs):
    """Call each job (a function of no arguments) on a thread of its own and return their results in order.

    The simulator runs inside them share the bench's SLOTS. Every job ends before the first error,
    in the order of the jobs, is raised.
    """
    with ThreadPoolExecutor(max_workers=max(1, len(jobs))) as pool:
        futures = [pool.submit(contextvars.copy_context().run, job) for job in jobs]
    return [future.result() for future in futures]


def _spiceinit(folder):
    # written once a folder, under the folders' lock, so that no run of the folder reads it half written
    path = folder / ".spiceinit"
    if not (path.is_file() and path.read_text() == SPICEINIT):
        path.write_text(SPICEINIT)


def run(deck, folder, name="run", extra=None, expect=()):
    """Write a deck into the folder and run it in batch mode on one thread.

    Returns the figures printed as 'name = value'. Raises on any simulator error,
    a non-zero exit, or a figure in expect that was not printed or is not finite.
    """
    folder = Path(folder)
    with _folders:
        if not (folder / "header.spice").exists():
            prepare(folder)
        _spiceinit(folder)
    text = Path(deck).read_text() if isinstance(deck, Path) else deck
    text = expand(text, extra)
    text = wiring.expand(text, cells_text(folder))
    path = folder / f"{name}.sp"
    path.write_text(text)
    returncode, stdout, stderr, spent = _execute(folder, path.name)
    _book(spent)
    log = stdout + "\n" + stderr
    (folder / f"{name}.log").write_text(log + f"\nrun_cpu_s {spent:.2f}\n")
    print(f"run_cpu_s {spent:7.1f} {path}", file=sys.stderr)
    bad = failures(log)
    if returncode != 0 or bad:
        tail = "\n".join(bad[:5] or log.splitlines()[-10:])
        raise SimulationError(f"{path} failed (exit {returncode}):\n{tail}")
    figures = parse_figures(stdout)
    for key in expect:
        value = figures.get(key)
        if value is None or value != value or abs(value) == float("inf"):
            raise SimulationError(f"{path}: measure {key} missing or not finite")
    return figures
