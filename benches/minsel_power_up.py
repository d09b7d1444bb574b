"""minsel_power_up post script"""

import os
import re
import sys
from pathlib import Path

# Find the shared modules beside this script, however the script is started or imported
sys.path.insert(0, str(Path(__file__).resolve().parent))
import transient  # noqa: E402
import wrdata  # noqa: E402

COLUMNS = ("time", "source1", "source2", "iout", "start", "stop")
# Each case: IN1 in percent of the tail against IN2 at 100 %, and the figure it counts in
CASES = {3: "floor_err_pct", 50: "half_err_pct"}
IN2_PERCENT = 100
# Supply ramps in microseconds, in the order the deck runs them
RAMPS = (1, 10)
LOG = "run.log"
ECHO = re.compile(r"minsel_power_up: case in1 (\S+) in2 (\S+) ramp (\S+) us")
# The sources are set exactly, so they hold to rounding
SOURCE_TOLERANCE = 1e-6
# A window needs this many solved points to stand for an average
LEAST_POINTS = 20


class MeasurementError(Exception):
    pass


def case_file(in1, ramp):
    return f"power_up_in1_{in1}_ramp_{ramp}.txt"


def error_pct(columns, in1, name):
    """The output's average over the window against the smaller source, in percent of it."""
    _, _, rows = transient.window(columns, ("source1", "source2", "iout"), name, LEAST_POINTS, MeasurementError)
    smaller = min(transient.steady_sources(rows, in1, IN2_PERCENT, name, MeasurementError, SOURCE_TOLERANCE))
    return 100 * abs(transient.average(rows, 3) - smaller) / smaller


def read_log(folder):
    """Check that the log holds each case once, in the deck's order."""
    expected = [(in1, ramp) for in1 in CASES for ramp in RAMPS]
    transient.read_log(folder, LOG, ECHO, expected, lambda match: (round(float(match[1])), round(float(match[3]))),
                       MeasurementError)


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
    folder, _ = transient.folder_of(argv, os.environ)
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
