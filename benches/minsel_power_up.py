"""minsel_power_up post script"""

import os
import re
import sys
from pathlib import Path

# Find the shared reader beside this script, however the script is started or imported
sys.path.insert(0, str(Path(__file__).resolve().parent))
import wrdata  # noqa: E402

COLUMNS = ("time", "source1", "source2", "iout", "start", "stop")
# Each case: IN1 in percent of the tail against IN2 at 100 %, and the figure it counts in
CASES = {3: "floor_err_pct", 50: "half_err_pct"}
IN2_PERCENT = 100
# Supply ramps in microseconds, in the order the deck runs them
RAMPS = (1, 10)
LOG = "run.log"
ECHO = re.compile(r"minsel_power_up: case in1 (\S+) in2 (\S+) ramp (\S+) us")
ESCAPE = re.compile(r"\x1b(?:\[[0-?]*[ -/]*[@-~]|[@-Z\\-_])")
# The sources and the window are set exactly, so they hold to rounding
SOURCE_TOLERANCE = 1e-6
WINDOW_TOLERANCE = 1e-9
# A window needs this many solved points to stand for an average
LEAST_POINTS = 20


class MeasurementError(Exception):
    pass


def case_file(in1, ramp):
    return f"power_up_in1_{in1}_ramp_{ramp}.txt"


def close(value, expected, tolerance):
    return abs(value - expected) <= tolerance * abs(expected)


def error_pct(columns, in1, name):
    """The output's average over the window against the smaller source, in percent of it."""
    lines, times = columns["line"], columns["time"]
    start, stop = columns["start"][0], columns["stop"][0]
    if not 0 < start < stop:
        raise MeasurementError(f"{name}: window from {start:.6g} s to {stop:.6g} s is not a span of time")
    for number, row_start, row_stop in zip(lines, columns["start"], columns["stop"]):
        if not (close(row_start, start, WINDOW_TOLERANCE) and close(row_stop, stop, WINDOW_TOLERANCE)):
            raise MeasurementError(f"{name} line {number}: window differs from the first row's")
    # Allow equal times, because wrdata prints 11 digits and ngspice steps a few picoseconds near a breakpoint
    for number, before, after in zip(lines[1:], times, times[1:]):
        if after < before:
            raise MeasurementError(f"{name} line {number}: time {after:.10g} s comes before {before:.10g} s")
    if times[-1] < stop * (1 - WINDOW_TOLERANCE):
        raise MeasurementError(f"{name}: the run ends at {times[-1]:.10g} s, before the window ends at {stop:.10g} s")
    every = list(zip(times, columns["source1"], columns["source2"], columns["iout"]))
    rows = [row for row in every if start < row[0] < stop]
    if len(rows) < LEAST_POINTS:
        raise MeasurementError(f"{name}: {len(rows)} solved points in the window, fewer than {LEAST_POINTS}")
    # Close the window with points interpolated at its edges, so that the average spans it exactly
    rows = [edge(every, start), *rows, edge(every, stop)]
    source1, source2 = rows[0][1], rows[0][2]
    if source1 <= 0 or not close(source1 * IN2_PERCENT, source2 * in1, SOURCE_TOLERANCE):
        raise MeasurementError(f"{name}: sources {source1:.10g} A and {source2:.10g} A are not at {in1} % and "
                               f"{IN2_PERCENT} %")
    for time, first, second, _ in rows:
        if not (close(first, source1, SOURCE_TOLERANCE) and close(second, source2, SOURCE_TOLERANCE)):
            raise MeasurementError(f"{name}: a source moves inside the window, at {time:.10g} s")
    smaller = min(source1, source2)
    # Average by the trapezoid rule, since ngspice steps unevenly
    area = sum((after[0] - before[0]) * (after[3] + before[3]) / 2 for before, after in zip(rows, rows[1:]))
    average = area / (rows[-1][0] - rows[0][0])
    return 100 * abs(average - smaller) / smaller


def edge(rows, time):
    """A row at `time`, interpolated between the solved rows on either side of it."""
    after = next(index for index, row in enumerate(rows) if row[0] >= time)
    if rows[after][0] == time or after == 0:
        return rows[after]
    before = rows[after - 1]
    weight = (time - before[0]) / (rows[after][0] - before[0])
    return tuple(low + weight * (high - low) for low, high in zip(before, rows[after]))


def read_log(folder):
    """Check that the log holds each case once, in the deck's order."""
    path = Path(folder) / LOG
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    expected = [(in1, ramp) for in1 in CASES for ramp in RAMPS]
    seen = 0
    for number, line in enumerate(ESCAPE.sub("", text).splitlines(), 1):
        echo = ECHO.fullmatch(line.strip())
        if not echo:
            continue
        try:
            case = (round(float(echo[1])), round(float(echo[3])))
        except ValueError:
            raise MeasurementError(f"{LOG} line {number}: case {line.strip()!r} is garbled") from None
        if seen == len(expected) or case != expected[seen]:
            raise MeasurementError(f"{LOG} line {number}: case {case} out of the deck's order")
        seen += 1
    if seen != len(expected):
        raise MeasurementError(f"{LOG} holds {seen} of the {len(expected)} runs, so ngspice stopped early or the "
                               "log was cut short")


def measure(folder):
    """The worst error of each figure over its supply ramps, and every case's error."""
    read_log(folder)
    cases = {}
    for in1 in CASES:
        for ramp in RAMPS:
            name = case_file(in1, ramp)
            cases[in1, ramp] = error_pct(wrdata.read_columns(Path(folder) / name, COLUMNS, MeasurementError), in1, name)
    return {figure: max(cases[in1, ramp] for ramp in RAMPS) for in1, figure in CASES.items()}, cases


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("minsel_power_up: give the run folder as an argument or in SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        worst, cases = measure(folder)
    except MeasurementError as error:
        print(f"minsel_power_up: {error}", file=sys.stderr)
        return 1
    for (in1, ramp), error in cases.items():
        print(f"minsel_power_up: in1 {in1} % against in2 {IN2_PERCENT} % after a ramp of {ramp} us: average error "
              f"{error:.4f} %", file=sys.stderr)
    for name, value in worst.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
