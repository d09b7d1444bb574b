"""stage_power_up command and post script"""

import os
import re
import sys
from pathlib import Path

# Find the shared modules beside this script, however the script is started or imported
sys.path.insert(0, str(Path(__file__).resolve().parent))
import stage_command  # noqa: E402
import transient  # noqa: E402
import wrdata  # noqa: E402

COLUMNS = ("time", "g", "p_pair", "tail", "read", "after", "step_size")
# Common modes in hundredths of the supply, in the order the deck runs them
HUNDREDTHS = (2, 10)
LOG = "run.log"
DECK = Path(__file__).resolve().parent / "stage_power_up.spice"
ECHO = re.compile(r"stage_power_up: common mode (\S+) hundredths of the supply")
# Each read lands this close to a solved point, which the deck's breakpoints at the step give
TIME_TOLERANCE = 1e-3


class MeasurementError(Exception):
    pass


# The run from the operating point and the run that powers up
STARTS = ("operating", "power_up")


def case_file(start, hundredths):
    return f"{start}_cm_{hundredths}.txt"


def reading(columns, name):
    """gm from the differential step at the read time and the P pair's current just before it, from one run, with
    its tail, read time and step."""
    found = transient.constants(columns, ("tail", "read", "after", "step_size"), name, MeasurementError)
    for key in ("tail", "step_size"):
        if found[key] <= 0:
            raise MeasurementError(f"{name} line {columns['line'][0]}: {key} {found[key]:.10g} is not positive")
    transient.in_order(columns, name, MeasurementError)
    read, after = found["read"], found["after"]
    if not 0 < read < after:
        raise MeasurementError(f"{name}: read at {read:.6g} s and again at {after:.6g} s is not in order")
    # Read just before the step, which the deck puts at the read time
    before_step = read * (1 - TIME_TOLERANCE)
    g_before = transient.at(columns, "g", before_step, name, MeasurementError)
    g_after = transient.at(columns, "g", after, name, MeasurementError)
    pair = transient.at(columns, "p_pair", before_step, name, MeasurementError)
    return (g_after - g_before) / found["step_size"], pair, found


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
    transient.read_log(folder, LOG, ECHO, list(HUNDREDTHS), lambda match: int(match[1]), MeasurementError)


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
    folder, run = transient.folder_of(argv, os.environ)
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
