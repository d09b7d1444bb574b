"""minsel_kick post script"""

import os
import re
import sys
from pathlib import Path

# Find the shared reader beside this script, however the script is started or imported
sys.path.insert(0, str(Path(__file__).resolve().parent))
import wrdata  # noqa: E402

COLUMNS = ("time", "source1", "source2", "iout", "start", "stop")
# Each case: the percent of tail at IN1 and at IN2
CASES = ((10, 100), (50, 100), (100, 50))
DIVIDES = (1, 2)
LOG = "run.log"
FALLBACK = "Transient op started"
ECHO = re.compile(r"minsel_kick: case in1 (\S+) in2 (\S+) step (\S+)")
ESCAPE = re.compile(r"\x1b(?:\[[0-?]*[ -/]*[@-~]|[@-Z\\-_])")
# The sources and the window are set exactly, so they hold to rounding
SOURCE_TOLERANCE = 1e-6
WINDOW_TOLERANCE = 1e-9
# A window needs this many solved points to stand for an average and a peak
LEAST_POINTS = 200


class MeasurementError(Exception):
    pass


def case_file(in1, divide):
    return f"kick_in1_{in1}_step_{divide}.txt"


def close(value, expected, tolerance):
    return abs(value - expected) <= tolerance * abs(expected)


def read_case(path):
    """The columns of one case's run, as a dict of name to values with "line" holding each row's line number."""
    return wrdata.read_columns(path, COLUMNS, MeasurementError)


def window(columns, name):
    """The window's bounds, the same on every row, and the rows inside it as (time, source1, source2, iout)."""
    start, stop = columns["start"][0], columns["stop"][0]
    if not 0 < start < stop:
        raise MeasurementError(f"{name}: window from {start:.6g} s to {stop:.6g} s is not a span of time")
    for number, row_start, row_stop in zip(columns["line"], columns["start"], columns["stop"]):
        if not (close(row_start, start, WINDOW_TOLERANCE) and close(row_stop, stop, WINDOW_TOLERANCE)):
            raise MeasurementError(f"{name} line {number}: window {row_start:.10g} s to {row_stop:.10g} s differs "
                                   f"from {start:.10g} s to {stop:.10g} s of the first row")
    times = columns["time"]
    # Allow equal times, because wrdata prints 11 digits and ngspice steps a few picoseconds near a breakpoint
    for number, before, after in zip(columns["line"][1:], times, times[1:]):
        if after < before:
            raise MeasurementError(f"{name} line {number}: time {after:.10g} s comes before {before:.10g} s")
    if times[-1] < stop * (1 - WINDOW_TOLERANCE):
        raise MeasurementError(f"{name}: the run ends at {times[-1]:.10g} s, before the window ends at {stop:.10g} s")
    every = list(zip(times, columns["source1"], columns["source2"], columns["iout"]))
    rows = [row for row in every if start < row[0] < stop]
    if len(rows) < LEAST_POINTS:
        raise MeasurementError(f"{name}: {len(rows)} solved points in the window, fewer than {LEAST_POINTS}")
    # Close the window with points interpolated at its edges, so that the average spans it exactly
    return start, stop, [edge(every, start), *rows, edge(every, stop)]


def edge(rows, time):
    """A row at `time`, interpolated between the solved rows on either side of it."""
    after = next(index for index, row in enumerate(rows) if row[0] >= time)
    if rows[after][0] == time or after == 0:
        return rows[after]
    before = rows[after - 1]
    weight = (time - before[0]) / (rows[after][0] - before[0])
    return tuple(low + weight * (high - low) for low, high in zip(before, rows[after]))


def figures(rows, in1, in2, name):
    """Average and peak error of the output against the smaller source over the window, in percent."""
    source1, source2 = rows[0][1], rows[0][2]
    tail = source1 * 100 / in1
    if not close(source2, tail * in2 / 100, SOURCE_TOLERANCE):
        raise MeasurementError(f"{name}: sources {source1:.10g} A and {source2:.10g} A are not at {in1} % and {in2} %")
    smaller = min(source1, source2)
    for time, first, second, _ in rows:
        if not (close(first, source1, SOURCE_TOLERANCE) and close(second, source2, SOURCE_TOLERANCE)):
            raise MeasurementError(f"{name}: a source moves inside the window, at {time:.10g} s")
    # Average by the trapezoid rule, since ngspice steps unevenly
    area = sum((after[0] - before[0]) * (after[3] + before[3]) / 2 for before, after in zip(rows, rows[1:]))
    average = area / (rows[-1][0] - rows[0][0])
    peak = max(abs(iout - smaller) for _, _, _, iout in rows)
    return 100 * abs(average - smaller) / smaller, 100 * peak / smaller


def read_log(folder):
    """The log's lines after each case's echo line, keyed by (in1, in2, divide) in the order the deck runs them."""
    path = Path(folder) / LOG
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    expected = [(in1, in2) for in1, in2 in CASES for _ in DIVIDES]
    sections = []
    for number, line in enumerate(ESCAPE.sub("", text).splitlines(), 1):
        echo = ECHO.fullmatch(line.strip())
        if echo:
            if len(sections) == len(expected):
                raise MeasurementError(f"{LOG} line {number}: a case more than the deck runs, so the log is garbled")
            try:
                case = (round(float(echo[1])), round(float(echo[2])))
            except ValueError:
                raise MeasurementError(f"{LOG} line {number}: case {line.strip()!r} is garbled") from None
            if case != expected[len(sections)]:
                raise MeasurementError(f"{LOG} line {number}: case {case} where the deck runs {expected[len(sections)]}")
            sections.append([])
            continue
        if sections:
            sections[-1].append((number, line))
        elif FALLBACK in line:
            raise MeasurementError(f"{LOG} line {number}: a transient operating point comes before the first case")
    if len(sections) != len(expected):
        raise MeasurementError(f"{LOG} holds {len(sections)} of the {len(expected)} runs, so ngspice stopped early "
                               "or the log was cut short")
    return sections


def measure(folder):
    """Worst average and peak error over the cases at half the step, and how far either moved from the full step."""
    sections = read_log(folder)
    # Refuse a run whose operating point came from ngspice's transient fallback, which can land on a dead selector.
    for number, line in (entry for section in sections for entry in section):
        if FALLBACK in line:
            raise MeasurementError(f"{LOG} line {number}: ngspice solved an operating point only through its "
                                   "transient fallback")
    results = {}
    for in1, in2 in CASES:
        bounds = None
        for divide in DIVIDES:
            name = case_file(in1, divide)
            start, stop, rows = window(read_case(Path(folder) / name), name)
            if bounds is not None and bounds != (start, stop):
                raise MeasurementError(f"{name}: window {start:.10g} s to {stop:.10g} s differs from the full step's")
            bounds = (start, stop)
            results[in1, in2, divide] = figures(rows, in1, in2, name)
    fine = {case: results[(*case, DIVIDES[-1])] for case in CASES}
    coarse = {case: results[(*case, DIVIDES[0])] for case in CASES}
    change = max(abs(fine[case][index] - coarse[case][index]) for case in CASES for index in (0, 1))
    return {"avg_err_pct": max(fine[case][0] for case in CASES), "peak_err_pct": max(fine[case][1] for case in CASES),
            "step_change_pct": change}, fine


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("minsel_kick: give the run folder as an argument or in SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        worst, cases = measure(folder)
    except MeasurementError as error:
        print(f"minsel_kick: {error}", file=sys.stderr)
        return 1
    for (in1, in2), (average, peak) in cases.items():
        print(f"minsel_kick: in1 {in1} % against in2 {in2} %: average error {average:.4f} %, peak error {peak:.4f} %",
              file=sys.stderr)
    for name, value in worst.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
