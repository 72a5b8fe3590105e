"""Differential nonlinearity of a current DAC from its output at consecutive codes."""

from pathlib import Path

import numpy as np

from benches.measure import MeasureError


def read_code_sweep(path, codes, names):
    """Columns of a DC sweep that visits DAC codes in any order, written by wrdata with
    wr_singlescale and wr_vecnames and holding the code in a column 'v(code)'.

    Every one of codes must appear exactly once, and no code may appear twice. Returns a dict
    of arrays in the order of codes, keyed by each requested name.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in ["v(code)", *names] if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (has {' '.join(lines[0])})")
    if any(len(fields) != len(header) for fields in lines[1:]):
        raise MeasureError(f"{path}: a row does not have {len(header)} fields")
    try:
        data = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")

    column = data[:, header.index("v(code)")]
    visited = np.rint(column).astype(int)
    if np.max(np.abs(column - visited)) > 1e-6:
        raise MeasureError(f"{path}: a code is not an integer")
    if len(set(visited.tolist())) != len(visited):
        raise MeasureError(f"{path}: a code appears twice")
    row = {code: index for index, code in enumerate(visited.tolist())}
    absent = [code for code in codes if code not in row]
    if absent:
        raise MeasureError(f"{path}: codes {absent[:5]} missing")
    order = [row[code] for code in codes]
    return {name: data[order, header.index(name.lower())] for name in names}


def dnl(currents):
    """DNL in LSB of each step of a list of currents at consecutive codes, and the mean step.

    The LSB is the mean step over the list, so a list that falls with code is refused rather
    than read as a monotonic DAC of the other sign.
    """
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or len(currents) < 3:
        raise MeasureError("need the currents of at least three consecutive codes")
    if not np.all(np.isfinite(currents)):
        raise MeasureError("non-finite current")
    steps = np.diff(currents)
    lsb = steps.mean()
    if lsb <= 0:
        raise MeasureError("output current does not rise with code")
    return steps / lsb - 1.0, lsb


def worst(codes, values):
    """Most negative and most positive DNL, each with the code that the step ends on."""
    codes = np.asarray(codes)
    values = np.asarray(values, dtype=float)
    if codes.shape != values.shape or len(values) == 0:
        raise MeasureError("codes and DNL values differ in length")
    low = int(np.argmin(values))
    high = int(np.argmax(values))
    return (float(values[low]), int(codes[low])), (float(values[high]), int(codes[high]))
