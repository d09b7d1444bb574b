"""minsel_dc measurement"""

import math
import os
import re
import sys
from pathlib import Path

DECK = Path(__file__).with_suffix(".spice")
INPUTS = ("in1", "in2")
HELD_PERCENT = (25, 50, 100)
GRID_PERCENT = tuple(range(10, 121))
COLUMNS = ("v-sweep", "i1", "i2", "iout")
RATIO = 1.2
RATIO_TOLERANCE = 1e-9
EQUAL_TOLERANCE = 1e-6
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class MeasurementError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", text.strip().lower())
    if not match:
        raise MeasurementError(f"not a SPICE number: {text!r}")
    value, suffix = match.groups()
    if suffix.startswith("meg"):
        return float(value) * SCALES["meg"]
    return float(value) * SCALES.get(suffix[:1], 1.0)


def read_tail(deck=DECK):
    """Return the full scale in amperes from the deck's `.param tail=` line."""
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read the deck {deck}: {error.strerror}") from None
    match = re.search(r"^\s*\.param\b.*?\btail\s*=\s*(\S+)", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise MeasurementError(f"the deck {deck} sets no tail parameter")
    return spice_number(match.group(1))


def sweep_file(swept, held):
    return f"sweep_{swept}_held_{held}.txt"


def read_sweep(path):
    """Return the rows (percent, i1, i2, iout) of one wrdata file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    if not text.strip():
        raise MeasurementError(f"{path} is empty")
    # Refuse a file that stops mid-line, since a cut number still reads as a number.
    if not text.endswith("\n"):
        raise MeasurementError(f"{path} ends mid-line, so it was cut short")
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    header = tuple(lines[0][1].split())
    if header != COLUMNS:
        raise MeasurementError(f"{path} line {lines[0][0]}: expected columns {' '.join(COLUMNS)}, found {lines[0][1].strip()!r}")
    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise MeasurementError(f"{path} line {number}: expected {len(COLUMNS)} numbers, found {line.strip()!r}")
        try:
            row = tuple(float(field) for field in fields)
        except ValueError:
            raise MeasurementError(f"{path} line {number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path} line {number}: non-finite value in {line.strip()!r}")
        rows.append(row)
    return rows


def close(value, expected, tolerance):
    return abs(value - expected) <= tolerance * abs(expected)


def check_sweep(rows, swept, held, tail, name):
    """Check one sweep's grid and held value, and return its rows as (i1, i2, iout)."""
    if len(rows) != len(GRID_PERCENT):
        raise MeasurementError(f"{name}: {len(rows)} points, expected {len(GRID_PERCENT)}")
    held_current = held / 100 * tail
    checked = []
    for (percent, i1, i2, iout), grid in zip(rows, GRID_PERCENT):
        swept_current, held_value = (i1, i2) if swept == "in1" else (i2, i1)
        if abs(percent - grid) > EQUAL_TOLERANCE:
            raise MeasurementError(f"{name}: sweep point {percent:g} %, expected {grid} %")
        if not close(swept_current, grid / 100 * tail, EQUAL_TOLERANCE):
            raise MeasurementError(f"{name}: swept input {swept_current:.6g} A at {grid} %, expected {grid / 100 * tail:.6g} A")
        if not close(held_value, held_current, EQUAL_TOLERANCE):
            raise MeasurementError(f"{name}: held input {held_value:.6g} A, expected {held_current:.6g} A")
        checked.append((i1, i2, iout))
    return checked


def read_sweeps(folder, tail):
    """Read and check all six sweeps, keyed by (swept input, held percent)."""
    sweeps = {}
    for swept in INPUTS:
        for held in HELD_PERCENT:
            name = sweep_file(swept, held)
            rows = read_sweep(Path(folder) / name)
            sweeps[swept, held] = check_sweep(rows, swept, held, tail, name)
    return sweeps


def error_pct(sweeps):
    """Worst output error against the smaller input where the inputs differ by 20 % or more."""
    worst = 0.0
    for rows in sweeps.values():
        for i1, i2, iout in rows:
            smaller, larger = min(i1, i2), max(i1, i2)
            if larger >= RATIO * smaller * (1 - RATIO_TOLERANCE):
                worst = max(worst, 100 * abs(iout - smaller) / smaller)
    return worst


def cross_pct(sweeps):
    """Worst output error where the inputs are equal, one point a sweep."""
    worst = 0.0
    for key, rows in sweeps.items():
        equal = [(i1, iout) for i1, i2, iout in rows if close(i1, i2, EQUAL_TOLERANCE)]
        if len(equal) != 1:
            raise MeasurementError(f"sweep {key}: {len(equal)} points with equal inputs, expected 1")
        i1, iout = equal[0]
        worst = max(worst, 100 * abs(iout - i1) / i1)
    return worst


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("minsel_dc: give the run folder as an argument or in SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        sweeps = read_sweeps(folder, read_tail())
        figures = {"err_pct": error_pct(sweeps), "cross_pct": cross_pct(sweeps)}
    except MeasurementError as error:
        print(f"minsel_dc: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
