"""stage_kick post script"""

import os
import re
import sys
from pathlib import Path

# Find the shared modules beside this script, however the script is started or imported
sys.path.insert(0, str(Path(__file__).resolve().parent))
import stage_command  # noqa: E402
import wrdata  # noqa: E402

COLUMNS = ("time", "supply", "p_pair", "tail", "start", "stop")
# Common modes in tenths of the supply, in the order the deck runs them
TENTHS = (1, 5, 9)
DIVIDES = (1, 2)
LOG = "run.log"
DECK = Path(__file__).resolve().parent / "stage_kick.spice"
FALLBACK = "Transient op started"
ECHO = re.compile(r"stage_kick: common mode (\S+) tenths of the supply at step (\S+)")
ESCAPE = re.compile(r"\x1b(?:\[[0-?]*[ -/]*[@-~]|[@-Z\\-_])")
# The tail and the window are set exactly, so they hold to rounding
EXACT_TOLERANCE = 1e-9
# A window needs this many solved points to stand for a peak
LEAST_POINTS = 200


class MeasurementError(Exception):
    pass


def case_file(tenths, divide):
    return f"kick_cm_{tenths}_step_{divide}.txt"


def close(value, expected, tolerance):
    return abs(value - expected) <= tolerance * abs(expected)


def read_case(path):
    """The columns of one run, as a dict of name to values with "line" holding each row's line number."""
    return wrdata.read_columns(path, COLUMNS, MeasurementError)


def deviations(columns, name):
    """The window and the peak deviations inside it from the operating point of the run's first row: the supply
    current in percent of its own, and the P pair's current in percent of the tail."""
    lines, times = columns["line"], columns["time"]
    if times[0] != 0:
        raise MeasurementError(f"{name} line {lines[0]}: the run starts at {times[0]:.10g} s, not at its operating point")
    start, stop, tail = columns["start"][0], columns["stop"][0], columns["tail"][0]
    if not 0 < start < stop:
        raise MeasurementError(f"{name}: window from {start:.6g} s to {stop:.6g} s is not a span of time")
    if tail <= 0:
        raise MeasurementError(f"{name} line {lines[0]}: tail {tail:.10g} A is not a positive current")
    for number, row_start, row_stop, row_tail in zip(lines, columns["start"], columns["stop"], columns["tail"]):
        if not (close(row_start, start, EXACT_TOLERANCE) and close(row_stop, stop, EXACT_TOLERANCE)
                and close(row_tail, tail, EXACT_TOLERANCE)):
            raise MeasurementError(f"{name} line {number}: window or tail differs from the first row's")
    # Allow equal times, because wrdata prints 11 digits and ngspice steps a few picoseconds near a breakpoint
    for number, before, after in zip(lines[1:], times, times[1:]):
        if after < before:
            raise MeasurementError(f"{name} line {number}: time {after:.10g} s comes before {before:.10g} s")
    if times[-1] < stop * (1 - EXACT_TOLERANCE):
        raise MeasurementError(f"{name}: the run ends at {times[-1]:.10g} s, before the window ends at {stop:.10g} s")
    supply_op, pair_op = columns["supply"][0], columns["p_pair"][0]
    if supply_op <= 0:
        raise MeasurementError(f"{name} line {lines[0]}: supply current {supply_op:.10g} A is not a positive current")
    inside = [(supply, pair) for time, supply, pair in zip(times, columns["supply"], columns["p_pair"])
              if start <= time <= stop]
    if len(inside) < LEAST_POINTS:
        raise MeasurementError(f"{name}: {len(inside)} solved points in the window, fewer than {LEAST_POINTS}")
    supply_peak = max(abs(supply - supply_op) for supply, _ in inside)
    pair_peak = max(abs(pair - pair_op) for _, pair in inside)
    return (start, stop), (100 * supply_peak / supply_op, 100 * pair_peak / tail)


def read_log(folder):
    """The log's lines after each run's echo line, in the order the deck runs them."""
    path = Path(folder) / LOG
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    expected = [tenths for tenths in TENTHS for _ in DIVIDES]
    sections = []
    for number, line in enumerate(ESCAPE.sub("", text).splitlines(), 1):
        echo = ECHO.fullmatch(line.strip())
        if echo:
            if len(sections) == len(expected):
                raise MeasurementError(f"{LOG} line {number}: a run more than the deck makes, so the log is garbled")
            if echo[1] != str(expected[len(sections)]):
                raise MeasurementError(f"{LOG} line {number}: common mode {echo[1]!r} where the deck runs "
                                       f"{expected[len(sections)]}")
            sections.append([])
            continue
        if sections:
            sections[-1].append((number, line))
        elif FALLBACK in line:
            raise MeasurementError(f"{LOG} line {number}: a transient operating point comes before the first run")
    if len(sections) != len(expected):
        raise MeasurementError(f"{LOG} holds {len(sections)} of the {len(expected)} runs, so ngspice stopped early "
                               "or the log was cut short")
    return sections


def measure(folder):
    """Worst deviations over the common modes at half the step, and how far either moved from the full step."""
    for number, line in (entry for section in read_log(folder) for entry in section):
        if FALLBACK in line:
            raise MeasurementError(f"{LOG} line {number}: ngspice solved an operating point only through its "
                                   "transient fallback")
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
    run = "--run" in argv[1:]
    arguments = [argument for argument in argv[1:] if argument != "--run"]
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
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
