"""CPU of every bench run of a sign-off, summed from its table of values and its fault runs' logs."""

import csv
import re
import sys
from pathlib import Path

CPU_LINE = re.compile(r"^cpu_s(_total)? = ([0-9.eE+-]+)\s*$")


class ReportError(Exception):
    pass


def main_runs(values_csv):
    """Seconds of CPU by row, from the rows whose name ends in _cpu."""
    path = Path(values_csv)
    if not path.is_file():
        raise ReportError(f"no table of values at {path}")
    totals = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ReportError(f"{path} has no row, where and value columns")
        for record in reader:
            if not record["row"].endswith("_cpu"):
                continue
            try:
                seconds = float(record["value"])
            except (TypeError, ValueError):
                raise ReportError(f"{path}: {record['row']} at {record['where']} is not a number") from None
            if not seconds >= 0:
                raise ReportError(f"{path}: {record['row']} at {record['where']} is {seconds}")
            count, total = totals.get(record["row"], (0, 0.0))
            totals[record["row"]] = (count + 1, total + seconds)
    if not totals:
        raise ReportError(f"{path} holds no CPU row")
    return totals


def fault_runs(faults_folder):
    """Seconds of CPU by fault, from each command log of its rerun."""
    folder = Path(faults_folder)
    totals = {}
    if not folder.is_dir():
        return totals
    for fault in sorted(path for path in folder.iterdir() if path.is_dir()):
        logs = sorted(fault.glob("run/spec/*/*/command.log"))
        seconds = []
        for log in logs:
            found = [CPU_LINE.match(line) for line in log.read_text(errors="replace").splitlines()]
            found = [float(match.group(2)) for match in found if match]
            if not found:
                raise ReportError(f"{log} prints no cpu_s line")
            seconds.append(found[-1])
        if seconds:
            totals[fault.name] = (len(seconds), sum(seconds))
    return totals


def report(folder):
    folder = Path(folder)
    runs = main_runs(folder / "spec" / "values.csv")
    faults = fault_runs(folder / "faults")
    lines = ["| runs of | count | CPU, s |", "|---|---|---|"]
    for name, (count, seconds) in sorted(runs.items()):
        lines.append(f"| {name[:-4]} | {count} | {seconds:.0f} |")
    for name, (count, seconds) in faults.items():
        lines.append(f"| fault {name} | {count} | {seconds:.0f} |")
    total = sum(seconds for _, seconds in runs.values()) + sum(seconds for _, seconds in faults.values())
    lines.append(f"cpu_s_signoff = {total:.0f}")
    lines.append(f"cpu_min_signoff = {total / 60:.1f}")
    return "\n".join(lines)


if __name__ == "__main__":
    try:
        for argument in sys.argv[1:] or ["build/signoff/lane"]:
            print(f"== CPU of the sign-off runs in {argument}")
            print(report(argument))
    except (ReportError, OSError) as error:
        print(f"cpu report failed: {error}", file=sys.stderr)
        sys.exit(1)
