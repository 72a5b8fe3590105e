"""The logic bench on copies of the tree, each with one deliberate slip of the loops from tests/slips."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from benches import spice

ROOT = spice.ROOT
SLIPS = ROOT / "tests/slips"
CASE = re.compile(r"^# ([a-z0-9_]+): (pass|MISS), ", re.M)
FIGURE = re.compile(r"^(cases|failures) = (\d+)$", re.M)


class SlipError(RuntimeError):
    pass


def parse_bench(text):
    """Cases that missed and the failure count printed by the logic bench."""
    cases = CASE.findall(text)
    figures = dict(FIGURE.findall(text))
    if not cases or set(figures) != {"cases", "failures"} or int(figures["cases"]) != len(cases):
        raise SlipError("the logic bench printed no complete list of cases")
    misses = [name for name, verdict in cases if verdict == "MISS"]
    failures = int(figures["failures"])
    if failures < len(misses):
        raise SlipError("the logic bench printed fewer failures than missed cases")
    return misses, failures - len(misses)


def copy_tree(target):
    """Tracked files of the working tree, as they stand."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    if target.exists():
        shutil.rmtree(target)
    for name in listed.decode().split("\0"):
        if not name:
            continue
        source = ROOT / name
        if source.is_file():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target / name)


def run_slip(patch, folder):
    """Apply one slip to a copy, run the logic bench there and return its misses and stopped tests."""
    tree = folder / "tree"
    copy_tree(tree)
    applied = subprocess.run(["patch", "-p1", "--fuzz=0", "-i", str(patch)], cwd=tree, capture_output=True, text=True)
    if applied.returncode != 0:
        raise SlipError(f"{patch.name} does not apply:\n{applied.stdout}{applied.stderr}")
    environment = dict(os.environ, SIGNOFF_CORNER="typical", SIGNOFF_DIR=str(folder / "run"))
    bench = subprocess.run([sys.executable, "-m", "benches.logic"], cwd=tree, env=environment,
                           capture_output=True, text=True)
    (folder / "logic.log").write_text(bench.stdout + bench.stderr)
    if bench.returncode != 0:
        raise SlipError(f"{patch.name}: the logic bench failed, see {folder / 'logic.log'}")
    return parse_bench(bench.stdout)


def main():
    patches = sorted(SLIPS.glob("*.patch"))
    if not patches:
        raise SlipError(f"no slips in {SLIPS}")
    uncaught = 0
    for patch in patches:
        name = patch.stem
        misses, stopped = run_slip(patch, ROOT / "build/slips" / name)
        caught = misses + [f"{stopped} stopped test{'s' if stopped > 1 else ''}"] * bool(stopped)
        if caught:
            print(f"{name}: caught by {', '.join(caught)}")
        else:
            uncaught += 1
            print(f"{name}: MISS, no case catches it")
    print(f"slips = {len(patches)}")
    print(f"slips_uncaught = {uncaught}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 1 if uncaught else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SlipError, OSError, subprocess.SubprocessError) as error:
        print(f"logic slips failed: {error}", file=sys.stderr)
        sys.exit(1)
