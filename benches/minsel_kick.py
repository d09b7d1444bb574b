"""minsel_kick post script"""

import os
import re
import sys
from pathlib import Path

# Find the shared modules beside this script, however the script is started or imported
sys.path.insert(0, str(Path(__file__).resolve().parent))
import transient  # noqa: E402
import wrdata  # noqa: E402

COLUMNS = ("time", "source1", "source2", "iout", "start", "stop")
# Each case: the percent of tail at IN1 and at IN2
CASES = ((10, 100), (50, 100), (100, 50))
DIVIDES = (1, 2)
LOG = "run.log"
ECHO = re.compile(r"minsel_kick: case in1 (\S+) in2 (\S+) step (\S+)")
# The sources are set exactly, so they hold to rounding
SOURCE_TOLERANCE = 1e-6
# A window needs this many solved points to stand for an average and a peak
LEAST_POINTS = 200


class MeasurementError(Exception):
    pass


def case_file(in1, divide):
    return f"kick_in1_{in1}_step_{divide}.txt"


def read_case(path):
    """The columns of one case's run, as a dict of name to values with "line" holding each row's line number."""
    return wrdata.read_columns(path, COLUMNS, MeasurementError)


def window(columns, name):
    """The window's bounds and the rows inside it as (time, source1, source2, iout)."""
    return transient.window(columns, ("source1", "source2", "iout"), name, LEAST_POINTS, MeasurementError)


def figures(rows, in1, in2, name):
    """Average and peak error of the output against the smaller source over the window, in percent."""
    smaller = min(transient.steady_sources(rows, in1, in2, name, MeasurementError, SOURCE_TOLERANCE))
    peak = max(abs(iout - smaller) for _, _, _, iout in rows)
    return 100 * abs(transient.average(rows, 3) - smaller) / smaller, 100 * peak / smaller


def read_log(folder):
    """The log's lines after each case's echo line, in the order the deck runs them."""
    expected = [(in1, in2) for in1, in2 in CASES for _ in DIVIDES]
    return transient.read_log(folder, LOG, ECHO, expected, lambda match: (round(float(match[1])), round(float(match[2]))),
                              MeasurementError)


def measure(folder):
    """Worst average and peak error over the cases at half the step, and how far either moved from the full step."""
    read_log(folder)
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
    folder, _ = transient.folder_of(argv, os.environ)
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
