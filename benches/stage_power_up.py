"""stage_power_up command and post script"""

import os
import re
import sys
from pathlib import Path

# Find the shared modules beside this script, however the script is started or imported
sys.path.insert(0, str(Path(__file__).resolve().parent))
import stage_command  # noqa: E402
import wrdata  # noqa: E402

COLUMNS = ("time", "g", "p_pair", "tail", "read", "after", "step_size")
# The run from the operating point and the run that powers up
# Common modes in hundredths of the supply, in the order the deck runs them
HUNDREDTHS = (2, 10)
LOG = "run.log"
DECK = Path(__file__).resolve().parent / "stage_power_up.spice"
ECHO = re.compile(r"stage_power_up: common mode (\S+) hundredths of the supply")
ESCAPE = re.compile(r"\x1b(?:\[[0-?]*[ -/]*[@-~]|[@-Z\\-_])")
FALLBACK = "Transient op started"
# The constant columns are set exactly, so they hold to rounding
EXACT_TOLERANCE = 1e-9
# Each read lands this close to a solved point, which the deck's breakpoints at the step give
TIME_TOLERANCE = 1e-3


class MeasurementError(Exception):
    pass


STARTS = ("operating", "power_up")


def case_file(start, hundredths):
    return f"{start}_cm_{hundredths}.txt"


def close(value, expected, tolerance):
    return abs(value - expected) <= tolerance * abs(expected)


def at(times, values, time, name):
    """The value at `time`, interpolated between the solved points on either side of it."""
    if not times[0] <= time <= times[-1]:
        raise MeasurementError(f"{name}: the run from {times[0]:.6g} s to {times[-1]:.6g} s does not reach "
                               f"{time:.6g} s")
    after = next(index for index, value in enumerate(times) if value >= time)
    if times[after] == time or after == 0:
        return values[after]
    weight = (time - times[after - 1]) / (times[after] - times[after - 1])
    return values[after - 1] + weight * (values[after] - values[after - 1])


def reading(columns, name):
    """gm from the differential step at the read time and the P pair's current just before it, from one run, with
    its tail, read time and step."""
    lines, times = columns["line"], columns["time"]
    constants = {key: columns[key][0] for key in ("tail", "read", "after", "step_size")}
    for key, first in constants.items():
        for number, value in zip(lines, columns[key]):
            if not close(value, first, EXACT_TOLERANCE):
                raise MeasurementError(f"{name} line {number}: {key} {value:.10g} differs from {first:.10g} of the "
                                       "first row")
    for key in ("tail", "step_size"):
        if constants[key] <= 0:
            raise MeasurementError(f"{name} line {lines[0]}: {key} {constants[key]:.10g} is not positive")
    # Allow equal times, because wrdata prints 11 digits and ngspice steps a few picoseconds near a breakpoint
    for number, before, after in zip(lines[1:], times, times[1:]):
        if after < before:
            raise MeasurementError(f"{name} line {number}: time {after:.10g} s comes before {before:.10g} s")
    read, after = constants["read"], constants["after"]
    if not 0 < read < after:
        raise MeasurementError(f"{name}: read at {read:.6g} s and again at {after:.6g} s is not in order")
    # Read just before the step, which the deck puts at the read time
    before_step = read * (1 - TIME_TOLERANCE)
    g_before = at(times, columns["g"], before_step, name)
    g_after = at(times, columns["g"], after, name)
    pair = at(times, columns["p_pair"], before_step, name)
    return (g_after - g_before) / constants["step_size"], pair, constants


def deviations(operating, powered, names):
    """gm after power-up against the operating point's, in percent of it, and the P pair's current against the
    operating point's, in percent of the tail, from the two runs of one common mode."""
    gm_op, pair_op, constants_op = reading(operating, names[0])
    gm, pair, constants = reading(powered, names[1])
    if constants != constants_op:
        raise MeasurementError(f"{names[1]}: tail, read time or step differ from those of {names[0]}")
    if gm_op <= 0:
        raise MeasurementError(f"{names[0]}: gm {gm_op:.6g} S at the operating point is not positive")
    return 100 * abs(gm - gm_op) / gm_op, 100 * abs(pair - pair_op) / constants["tail"], gm, gm_op


def read_log(folder):
    """Check that the log holds each common mode once, in order, and no transient fallback."""
    path = Path(folder) / LOG
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    seen = []
    for number, line in enumerate(ESCAPE.sub("", text).splitlines(), 1):
        echo = ECHO.fullmatch(line.strip())
        if echo:
            if len(seen) == len(HUNDREDTHS) or echo[1] != str(HUNDREDTHS[len(seen)]):
                raise MeasurementError(f"{LOG} line {number}: common mode {echo[1]!r} out of the deck's order")
            seen.append(echo[1])
        elif FALLBACK in line:
            raise MeasurementError(f"{LOG} line {number}: ngspice solved an operating point only through its "
                                   "transient fallback")
    if len(seen) != len(HUNDREDTHS):
        raise MeasurementError(f"{LOG} holds {len(seen)} of the {len(HUNDREDTHS)} common modes, so ngspice stopped "
                               "early or the log was cut short")


def measure(folder):
    """Worst deviations over the common modes."""
    read_log(folder)
    cases = {}
    for hundredths in HUNDREDTHS:
        names = [case_file(start, hundredths) for start in STARTS]
        runs = [wrdata.read_columns(Path(folder) / name, COLUMNS, MeasurementError) for name in names]
        cases[hundredths] = deviations(*runs, names)
    return {"gm_dev_pct": max(case[0] for case in cases.values()),
            "p_pair_dev_pct": max(case[1] for case in cases.values())}, cases


def main(argv):
    run = "--run" in argv[1:]
    arguments = [argument for argument in argv[1:] if argument != "--run"]
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("stage_power_up: give the run folder as an argument or in SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        if run:
            stage_command.simulate(folder, DECK, LOG, MeasurementError)
        worst, cases = measure(folder)
    except MeasurementError as error:
        print(f"stage_power_up: {error}", file=sys.stderr)
        return 1
    for hundredths, (gm_dev, pair_dev, gm, gm_op) in cases.items():
        print(f"stage_power_up: common mode at {hundredths} hundredths of the supply: gm {gm * 1e6:.3f} uS against "
              f"{gm_op * 1e6:.3f} uS, {gm_dev:.4f} % off, P pair {pair_dev:.4f} % of the tail off", file=sys.stderr)
    for name, value in worst.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
