"""stage_kick post script"""

import os
import re
import sys
from pathlib import Path

# Find the shared modules beside this script, however the script is started or imported
sys.path.insert(0, str(Path(__file__).resolve().parent))
import stage_command  # noqa: E402
import transient  # noqa: E402
import wrdata  # noqa: E402

COLUMNS = ("time", "supply", "p_pair", "tail", "start", "stop")
# Common modes in tenths of the supply, in the order the deck runs them
TENTHS = (1, 5, 9)
DIVIDES = (1, 2)
LOG = "run.log"
DECK = Path(__file__).resolve().parent / "stage_kick.spice"
ECHO = re.compile(r"stage_kick: common mode (\S+) tenths of the supply at step (\S+)")
# A window needs this many solved points to stand for a peak
LEAST_POINTS = 200


class MeasurementError(Exception):
    pass


def case_file(tenths, divide):
    return f"kick_cm_{tenths}_step_{divide}.txt"


def read_case(path):
    """The columns of one run, as a dict of name to values with "line" holding each row's line number."""
    return wrdata.read_columns(path, COLUMNS, MeasurementError)


def deviations(columns, name):
    """The window and the peak deviations inside it from the operating point of the run's first row: the supply
    current in percent of its own, and the P pair's current in percent of the tail."""
    lines, times = columns["line"], columns["time"]
    if times[0] != 0:
        raise MeasurementError(f"{name} line {lines[0]}: the run starts at {times[0]:.10g} s, not at its operating point")
    tail = transient.constants(columns, ("tail",), name, MeasurementError)["tail"]
    if tail <= 0:
        raise MeasurementError(f"{name} line {lines[0]}: tail {tail:.10g} A is not a positive current")
    supply_op, pair_op = columns["supply"][0], columns["p_pair"][0]
    if supply_op <= 0:
        raise MeasurementError(f"{name} line {lines[0]}: supply current {supply_op:.10g} A is not a positive current")
    start, stop, rows = transient.window(columns, ("supply", "p_pair"), name, LEAST_POINTS, MeasurementError)
    supply_peak = max(abs(supply - supply_op) for _, supply, _ in rows)
    pair_peak = max(abs(pair - pair_op) for _, _, pair in rows)
    return (start, stop), (100 * supply_peak / supply_op, 100 * pair_peak / tail)


def read_log(folder):
    """The log's lines after each run's echo line, in the order the deck runs them."""
    expected = [tenths for tenths in TENTHS for _ in DIVIDES]
    return transient.read_log(folder, LOG, ECHO, expected, lambda match: int(match[1]), MeasurementError)


def measure(folder):
    """Worst deviations over the common modes at half the step, and how far either moved from the full step."""
    read_log(folder)
    results = {}
    for tenths in TENTHS:
        bounds = None
        for divide in DIVIDES:
            name = case_file(tenths, divide)
            window, results[tenths, divide] = deviations(read_case(Path(folder) / name), name)
            if bounds is not None and bounds != window:
                raise MeasurementError(f"{name}: window differs from the full step's")
            bounds = window
    fine = {tenths: results[tenths, DIVIDES[-1]] for tenths in TENTHS}
    change = max(abs(fine[tenths][index] - results[tenths, DIVIDES[0]][index]) for tenths in TENTHS
                 for index in (0, 1))
    return {"supply_dev_pct": max(fine[tenths][0] for tenths in TENTHS),
            "p_pair_dev_pct": max(fine[tenths][1] for tenths in TENTHS), "step_change_pct": change}, fine


def main(argv):
    folder, run = transient.folder_of(argv, os.environ)
    if not folder:
        print("stage_kick: give the run folder as an argument or in SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        if run:
            stage_command.simulate(folder, DECK, LOG, MeasurementError)
        worst, cases = measure(folder)
    except MeasurementError as error:
        print(f"stage_kick: {error}", file=sys.stderr)
        return 1
    for tenths, (supply, pair) in cases.items():
        print(f"stage_kick: common mode at {tenths} tenths of the supply: supply current {supply:.4f} % off its "
              f"operating point, P pair {pair:.4f} % of the tail", file=sys.stderr)
    for name, value in worst.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
