"""minsel_dc measurement"""

import math
import os
import re
import sys
from pathlib import Path

INPUTS = ("in1", "in2")
HELD_PERCENT = (25, 50, 100)
GRID_PERCENT = tuple(range(10, 121))
COLUMNS = ("time", "percent", "source1", "source2", "i1", "i2", "iout", "tail")
# Each sweep starts one step below the grid and reaches the grid's first point 1 s later
RAMP_START_PERCENT = GRID_PERCENT[0] - 1
SWEEP_SECONDS = GRID_PERCENT[-1] - RAMP_START_PERCENT
# The inputs move to the next sweep's start over this time
MOVE_SECONDS = 5
RATIO = 1.2
RATIO_TOLERANCE = 1e-9
# Percent, time, tail and the sources' currents are read where they are exact, so they hold to rounding
GRID_TOLERANCE = 1e-6
SOURCE_TOLERANCE = 1e-6
TAIL_TOLERANCE = 1e-9
LOG = "run.log"
# The deck runs the six sweeps one after the other in one transient, in this order
ORDER = tuple((swept, held) for held in HELD_PERCENT for swept in INPUTS)
SWEEPS = tuple(f"sweep {swept} held {held}" for swept, held in ORDER)
STARTED = "sweeps started"
ENDED = "sweeps ended"
FALLBACK = "Transient op started"
ESCAPE = re.compile(r"\x1b(?:\[[0-?]*[ -/]*[@-~]|[@-Z\\-_])")
ECHO = re.compile(r"minsel_dc: (sweeps .*)")


class MeasurementError(Exception):
    pass


def sweep_file(swept, held):
    return f"sweep_{swept}_held_{held}.txt"


def sweep_start(name):
    """Return the time in seconds at which the sweep of a file starts in the run, one step below its grid."""
    starts = {sweep_file(swept, held): index * (SWEEP_SECONDS + MOVE_SECONDS) for index, (swept, held) in enumerate(ORDER)}
    if name not in starts:
        raise MeasurementError(f"{name} is not a sweep file of the deck")
    return starts[name]


def read_sweep(path):
    """Return the rows of one wrdata file as (line number, (time, percent, source1, source2, i1, i2, iout, tail))."""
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
    tail = first_row[-1]
    if tail <= 0:
        raise MeasurementError(f"{first} line {first_number}: tail {tail:.10g} A is not a positive current")
    for name, rows in tables.items():
        for number, row in rows:
            if not close(row[-1], tail, TAIL_TOLERANCE):
                raise MeasurementError(f"{name} line {number}: tail {row[-1]:.10g} A differs from the "
                                       f"{tail:.10g} A of {first} line {first_number}")
    return tail


def grid_rows(rows, name):
    """Return the solved point nearest each grid point's time, as (line number, row), one a grid point."""
    # Allow equal times, because wrdata prints 11 digits and ngspice steps a few nanoseconds near a corner
    for (_, (before, *_)), (number, (after, *_)) in zip(rows, rows[1:]):
        if after < before:
            raise MeasurementError(f"{name} line {number}: time {after:.10g} s comes before {before:.10g} s")
    start = sweep_start(name)
    picked = []
    for grid in GRID_PERCENT:
        time = start + grid - RAMP_START_PERCENT
        number, row = min(rows, key=lambda line: abs(line[1][0] - time))
        if abs(row[0] - time) > GRID_TOLERANCE:
            raise MeasurementError(f"{name}: no solved point at {time} s ({grid} %), the nearest is "
                                   f"{row[0]:.10g} s on line {number}")
        picked.append((number, row))
    return picked


def check_sweep(rows, swept, held, tail, name):
    """Check one sweep's grid, held value and sources, and return its grid points as (source1, source2, iout)."""
    held_current = held / 100 * tail
    checked = []
    for (number, (time, percent, source1, source2, _, _, iout, _)), grid in zip(grid_rows(rows, name), GRID_PERCENT):
        swept_source, held_source = (source1, source2) if swept == "in1" else (source2, source1)
        if abs(percent - grid) > GRID_TOLERANCE:
            raise MeasurementError(f"{name} line {number}: sweep point {percent:.10g} %, expected {grid} %")
        if not close(swept_source, grid / 100 * tail, SOURCE_TOLERANCE):
            raise MeasurementError(f"{name} line {number}: swept source {swept_source:.10g} A at {grid} %, "
                                   f"expected {grid / 100 * tail:.10g} A")
        if not close(held_source, held_current, SOURCE_TOLERANCE):
            raise MeasurementError(f"{name} line {number}: held source {held_source:.10g} A, expected {held_current:.10g} A")
        checked.append((source1, source2, iout))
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
    """Return the lines of run.log without escape sequences, split into the part before the transient, the
    transient and the part after it by the deck's echo lines."""
    path = Path(folder) / LOG
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    sections = {None: []}
    marks = {}
    title = None
    for number, line in enumerate(ESCAPE.sub("", text).splitlines(), 1):
        echo = ECHO.fullmatch(line.strip())
        if echo:
            title = echo[1]
            if title not in (STARTED, ENDED):
                raise MeasurementError(f"{LOG} line {number}: unknown line {echo[0]!r}, so the log is garbled")
            if title in sections:
                raise MeasurementError(f"{LOG} line {number}: {title} a second time, so the log is garbled")
            marks[title] = number
            sections[title] = []
            continue
        sections[title].append((number, line))
    missing = [title for title in (STARTED, ENDED) if title not in sections]
    if missing:
        raise MeasurementError(f"{LOG} has no line 'minsel_dc: {missing[0]}', so ngspice stopped early or the log "
                               f"was cut short")
    if marks[ENDED] < marks[STARTED]:
        raise MeasurementError(f"{LOG} line {marks[ENDED]}: {ENDED} before {STARTED}, so the log is garbled")
    return sections


def fallback_points(sections):
    """Return (sweep, percent) for the run's starting point if ngspice solved it only through its transient
    operating point. The transient solves one operating point alone, at the start of the first sweep, one step
    below the grid, so any fallback belongs there."""
    for title, lines in sections.items():
        for number, line in lines:
            if FALLBACK in line:
                if title is None:
                    raise MeasurementError(f"{LOG} line {number}: a transient operating point comes before the sweeps started")
                return [(SWEEPS[0], RAMP_START_PERCENT)]
    return []


# Judge the output against the sources rather than the currents that IN1 and IN2 receive, so that any share
# that a sense device's junction takes from an input counts against the selector.
def error_pct(sweeps):
    """Worst output error against the smaller source where the sources differ by 20 % or more."""
    worst = 0.0
    for rows in sweeps.values():
        for source1, source2, iout in rows:
            smaller, larger = min(source1, source2), max(source1, source2)
            if larger >= RATIO * smaller * (1 - RATIO_TOLERANCE):
                worst = max(worst, 100 * abs(iout - smaller) / smaller)
    return worst


def cross_pct(sweeps):
    """Worst output error where the inputs' sources are equal, one point a sweep."""
    worst = 0.0
    for key, rows in sweeps.items():
        equal = [(source1, iout) for source1, source2, iout in rows if close(source1, source2, SOURCE_TOLERANCE)]
        if len(equal) != 1:
            raise MeasurementError(f"sweep {key}: {len(equal)} points with equal inputs, expected 1")
        source, iout = equal[0]
        worst = max(worst, 100 * abs(iout - source) / source)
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
