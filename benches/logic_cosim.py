"""Build the lane logic for d_cosim and run the co-simulation smoke deck."""

import re
import subprocess
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spice

ROOT = spice.ROOT
OBJECT = "lane_logic_cosim.vvp"
SOURCES = ["benches/lane_logic_cosim.sv", "rtl/deser8to32.sv", "rtl/bbpd.sv",
           "rtl/data_balance.sv", "rtl/cdr_filter.sv", "rtl/slave_loop.sv"]
PRESET = 301
LOCK_COUNT = 32
WORD_NS = 16.0


def build(folder, lock_count=LOCK_COUNT):
    """Compile the logic into folder/lane_logic_cosim.vvp, where d_cosim looks for it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / OBJECT
    command = ["iverilog", "-g2012", "-o", str(target), "-s", "lane_logic_cosim",
               f"-Plane_logic_cosim.LOCK_COUNT={int(lock_count)}"]
    command += [str(ROOT / source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise spice.SimulationError(f"iverilog failed:\n{result.stderr}")
    return target


def cpu_seconds(log):
    match = re.search(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", log)
    if not match:
        raise spice.SimulationError("ngspice printed no transient analysis time")
    return float(match.group(1))


def smoke(folder):
    """Run the smoke deck and return its figures with the CPU time per simulated ns."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.prepare(folder)
    build(folder)
    figures = spice.run(ROOT / "benches/cosim_smoke.sp", folder, "cosim_smoke",
                        expect=("code_reset", "code_loaded", "code_first", "code_end",
                                "first_move", "stop_ns"))
    log = (folder / "cosim_smoke.log").read_text()
    figures["cpu_s"] = cpu_seconds(log)
    figures["cpu_s_per_ns"] = figures["cpu_s"] / figures["stop_ns"]
    return figures


if __name__ == "__main__":
    for name, value in smoke(sys.argv[1] if len(sys.argv) > 1 else spice.run_dir()).items():
        print(f"{name} = {value:.6g}")
