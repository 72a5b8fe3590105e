"""Prints a plain deck's CPU as cpu_s, from ngspice's own total analysis time in $SIGNOFF_DIR/run.log
(or the log given), since a deck cannot print it as a figure itself."""

import os
import re
import sys
from pathlib import Path

TOTAL = re.compile(r"^Total analysis time \(seconds\) = ([0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def analysis_seconds(text):
    found = [float(match.group(1)) for match in map(TOTAL.match, text.splitlines()) if match]
    if len(found) != 1:
        raise ValueError(f"expected one total analysis time in the log, found {len(found)}")
    return found[0]


def main(argv):
    if len(argv) > 1:
        log = Path(argv[1])
    else:
        folder = os.environ.get("SIGNOFF_DIR", "")
        if not folder:
            sys.exit("no log: give a path or set SIGNOFF_DIR")
        log = Path(folder) / "run.log"
    print(f"cpu_s = {analysis_seconds(log.read_text(errors='replace')):.2f}")


if __name__ == "__main__":
    main(sys.argv)
