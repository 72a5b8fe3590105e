"""Logic bench: the lane logic on the word-level plant under cocotb, and the Icarus reset test."""

import json
import re
import subprocess
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner, get_results

from benches import spice

ROOT = spice.ROOT
RTL = sorted((ROOT / "rtl").glob("*.sv"))
HERE = ROOT / "benches/logic_tb"
UNKNOWN = re.compile(r"^reset_unknown_outputs = (\d+)$", re.M)


class BenchError(RuntimeError):
    pass


def reset_unknowns(folder):
    """Unknown output bits counted by the reset test."""
    target = folder / "tb_reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(target), "-s", "tb_reset",
                            str(HERE / "tb_reset.sv"), *map(str, RTL)], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test:\n{build.stderr}")
    result = subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True, cwd=folder)
    (folder / "tb_reset.log").write_text(result.stdout + result.stderr)
    return parse_unknowns(result.returncode, result.stdout)


def parse_unknowns(returncode, text):
    found = UNKNOWN.findall(text)
    if returncode != 0 or len(found) != 1:
        raise BenchError("the reset test printed no single count of unknown outputs")
    return int(found[0])


def read_results(path, tests, failed_tests):
    """Cases recorded by the cocotb module. A cocotb test that failed on its own counts once more,
    because it may have stopped before recording its cases."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: the cases recorded nothing")
    try:
        cases = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"{path}: {error}") from None
    if not isinstance(cases, list) or not cases or not all({"name", "ok", "detail"} <= set(case) for case in cases):
        raise BenchError(f"{path}: not a list of cases")
    if tests < 1:
        raise BenchError("cocotb ran no test")
    return cases, failed_tests


def run_cases(folder):
    results = folder / "logic_results.json"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    build = folder / "sim_build"
    runner.build(sources=[HERE / "tb_lane.sv", *RTL], hdl_toplevel="tb_lane", build_dir=build,
                 timescale=("1ps", "1fs"), build_args=["-g2012"], log_file=folder / "build.log")
    # the runner hands its own sys.path to the simulator's Python
    for path in (str(ROOT), str(HERE)):
        if path not in sys.path:
            sys.path.insert(0, path)
    xml = runner.test(test_module="logic_cases", hdl_toplevel="tb_lane", build_dir=build, test_dir=folder,
                      extra_env={"LOGIC_RESULTS": str(results)}, log_file=folder / "cocotb.log")
    tests, failed = get_results(xml)
    return read_results(results, tests, failed)


def main():
    folder = spice.run_dir().resolve()
    unknowns = reset_unknowns(folder)
    cases, failed_tests = run_cases(folder)
    misses = [case for case in cases if not case["ok"]]
    for case in cases:
        print(f"# {case['name']}: {'pass' if case['ok'] else 'MISS'}, {case['detail']}")
    print(f"cases = {len(cases)}")
    print(f"failures = {len(misses) + failed_tests}")
    print(f"reset_unknown_outputs = {unknowns}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.SubprocessError, RuntimeError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
