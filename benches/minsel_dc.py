"""minsel_dc measurement"""

import math
import os
import re
import sys
from pathlib import Path

INPUTS = ("in1", "in2")
HELD_PERCENT = (25, 50, 100)
GRID_PERCENT = tuple(range(10, 121))
COLUMNS = ("time", "percent", "i1", "i2", "iout", "tail")
# The ramp starts at the first grid point and moves 1 % a second
START_PERCENT = GRID_PERCENT[0]
RATIO = 1.2
RATIO_TOLERANCE = 1e-9
# Allow 1e-4 % and 1e-4 s off the grid, because a hard-to-solve point can land 1e-6 off in ngspice's transient.
GRID_TOLERANCE = 1e-4
# Allow 1e-4 between an input current and its grid value, because ngspice's gmin across the sense devices'
# junctions takes about 1 pA, 3e-5 of the smallest input at code 0. An input pushed past its rail loses far more.
CURRENT_TOLERANCE = 1e-4
TAIL_TOLERANCE = 1e-6
LOG = "run.log"
SWEEPS = tuple(f"sweep {swept} held {held}" for swept in INPUTS for held in HELD_PERCENT)
FALLBACK = "Transient op started"
ESCAPE = re.compile(r"\x1b(?:\[[0-?]*[ -/]*[@-~]|[@-Z\\-_])")
ECHO = re.compile(r"minsel_dc: (sweep .*)")


class MeasurementError(Exception):
    pass


def sweep_file(swept, held):
    return f"sweep_{swept}_held_{held}.txt"


def read_sweep(path):
    """Return the rows of one wrdata file as (line number, (time, percent, i1, i2, iout, tail))."""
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
        rows.append((number, row))
    if not rows:
        raise MeasurementError(f"{path} holds a header and no rows")
    return rows


def close(value, expected, tolerance):
    return abs(value - expected) <= tolerance * abs(expected)


def read_tail(tables):
    """Return the tail current in amperes that every row of every sweep file carries."""
    first = next(iter(tables))
    first_number, first_row = tables[first][0]
    tail = first_row[5]
    if tail <= 0:
        raise MeasurementError(f"{first} line {first_number}: tail {tail:.10g} A is not a positive current")
    for name, rows in tables.items():
        for number, row in rows:
            if not close(row[5], tail, TAIL_TOLERANCE):
                raise MeasurementError(f"{name} line {number}: tail {row[5]:.10g} A differs from the "
                                       f"{tail:.10g} A of {first} line {first_number}")
    return tail


def check_sweep(rows, swept, held, tail, name):
    """Check one sweep's grid and held value, and return its rows as (i1, i2, iout)."""
    if len(rows) != len(GRID_PERCENT):
        raise MeasurementError(f"{name}: {len(rows)} points, expected {len(GRID_PERCENT)}")
    held_current = held / 100 * tail
    checked = []
    for (number, (time, percent, i1, i2, iout, _)), grid in zip(rows, GRID_PERCENT):
        swept_current, held_value = (i1, i2) if swept == "in1" else (i2, i1)
        if abs(percent - grid) > GRID_TOLERANCE:
            raise MeasurementError(f"{name} line {number}: sweep point {percent:g} %, expected {grid} %")
        if abs(time - (grid - START_PERCENT)) > GRID_TOLERANCE:
            raise MeasurementError(f"{name} line {number}: time {time:g} s at {grid} %, expected {grid - START_PERCENT} s")
        if not close(swept_current, grid / 100 * tail, CURRENT_TOLERANCE):
            raise MeasurementError(f"{name} line {number}: swept input {swept_current:.6g} A at {grid} %, "
                                   f"expected {grid / 100 * tail:.6g} A")
        if not close(held_value, held_current, CURRENT_TOLERANCE):
            raise MeasurementError(f"{name} line {number}: held input {held_value:.6g} A, expected {held_current:.6g} A")
        checked.append((i1, i2, iout))
    return checked


def read_sweeps(folder):
    """Read and check all six sweeps, keyed by (swept input, held percent)."""
    tables = {}
    for swept in INPUTS:
        for held in HELD_PERCENT:
            name = sweep_file(swept, held)
            tables[name] = read_sweep(Path(folder) / name)
    tail = read_tail(tables)
    sweeps = {}
    for swept in INPUTS:
        for held in HELD_PERCENT:
            name = sweep_file(swept, held)
            sweeps[swept, held] = check_sweep(tables[name], swept, held, tail, name)
    return sweeps


def read_log(folder):
    """Return the lines of run.log without escape sequences, split into sections by the deck's echo lines."""
    path = Path(folder) / LOG
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    sections = {None: []}
    title = None
    for number, line in enumerate(ESCAPE.sub("", text).splitlines(), 1):
        echo = ECHO.fullmatch(line.strip())
        if echo:
            title = echo[1]
            if title not in SWEEPS:
                raise MeasurementError(f"{LOG} line {number}: unknown sweep {title!r}, so the log is garbled")
            if title in sections:
                raise MeasurementError(f"{LOG} line {number}: {title} starts a second time, so the log is garbled")
            sections[title] = []
            continue
        sections[title].append((number, line))
    missing = [title for title in SWEEPS if title not in sections]
    if missing:
        raise MeasurementError(f"{LOG} has no {', '.join(missing)}, so ngspice stopped early or the log was cut short")
    return sections


def fallback_points(sections):
    """Return (sweep, percent) for each sweep whose starting point ngspice solved only through its transient
    operating point. Each ramp solves an operating point at its start alone, so the fallback belongs there."""
    points = []
    for title, lines in sections.items():
        for number, line in lines:
            if FALLBACK in line:
                if title is None:
                    raise MeasurementError(f"{LOG} line {number}: a transient operating point comes before the first sweep")
                points.append((title, START_PERCENT))
                break
    return points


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
        equal = [(i1, iout) for i1, i2, iout in rows if close(i1, i2, CURRENT_TOLERANCE)]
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
        # Check the log first, because a fallback point can also leave an input off its grid.
        points = fallback_points(read_log(folder))
        if not points:
            sweeps = read_sweeps(folder)
            figures = {"err_pct": error_pct(sweeps), "cross_pct": cross_pct(sweeps)}
    except MeasurementError as error:
        print(f"minsel_dc: {error}", file=sys.stderr)
        return 1
    # Refuse the run on any fallback point, because its transient operating point can land on a dead selector.
    if points:
        for title, percent in points:
            print(f"minsel_dc: {title} at {percent:g} %: ngspice solved this point only through its transient "
                  f"operating point", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
