"""swing post script"""

import os
import sys
from pathlib import Path

# Find the shared reader beside this script, however the script is started or imported
sys.path.insert(0, str(Path(__file__).resolve().parent))
import wrdata  # noqa: E402

FILE = "swing.txt"
COLUMNS = ("level", "output", "gain_db", "vdd", "drop_db")
MAX_STEP = 0.010
MAX_STEP_TOLERANCE = 1e-9
GRID_TOLERANCE = 1e-6
VDD_TOLERANCE = 1e-9
DROP_TOLERANCE = 1e-9


class MeasurementError(Exception):
    pass


class SideError(Exception):
    pass


def read_curve(path):
    """Return the columns of one wrdata file as a dict of name to values, with "line" holding the line number
    of each row."""
    return wrdata.read_columns(path, COLUMNS, MeasurementError)


def check_curve(columns, name=FILE):
    """Check the grid of set output levels, the supply and the drop, and return the supply and the drop."""
    level, vdd, drop, lines = columns["level"], columns["vdd"], columns["drop_db"], columns["line"]
    if len(level) < 3:
        raise MeasurementError(f"{name}: too few rows ({len(level)}), expected at least 3")

    # Supply and drop
    for value, line in zip(vdd, lines):
        if abs(value - vdd[0]) > VDD_TOLERANCE:
            raise MeasurementError(f"{name} line {line}: vdd {value:.10g} V differs from the {vdd[0]:.10g} V "
                                   f"of line {lines[0]}")
    if drop[0] <= 0:
        raise MeasurementError(f"{name} line {lines[0]}: drop {drop[0]:.10g} dB is not a positive drop")
    for value, line in zip(drop, lines):
        if abs(value - drop[0]) > DROP_TOLERANCE:
            raise MeasurementError(f"{name} line {line}: drop {value:.10g} dB differs from the {drop[0]:.10g} dB "
                                   f"of line {lines[0]}")

    # Ends of the walk
    if abs(level[0]) > GRID_TOLERANCE:
        raise MeasurementError(f"{name} line {lines[0]}: first level {level[0]:.10g} V, expected 0 V")
    if abs(level[-1] - vdd[0]) > GRID_TOLERANCE:
        raise MeasurementError(f"{name} line {lines[-1]}: last level {level[-1]:.10g} V, expected vdd {vdd[0]:.10g} V")

    # Steps
    first_step = level[1] - level[0]
    if first_step <= 0:
        raise MeasurementError(f"{name} line {lines[1]}: level step {first_step:.10g} V, so the level does not rise")
    for index in range(1, len(level)):
        step = level[index] - level[index - 1]
        if step > MAX_STEP + MAX_STEP_TOLERANCE:
            raise MeasurementError(f"{name} line {lines[index]}: level step {step:.10g} V exceeds {MAX_STEP:g} V")
        if abs(step - first_step) > GRID_TOLERANCE:
            raise MeasurementError(f"{name} line {lines[index]}: level step {step:.10g} V differs from the first "
                                   f"step {first_step:.10g} V")
    return vdd[0], drop[0]


def edge(columns, peak, drop, direction):
    """Walk from the peak index in direction (-1 toward VSS, +1 toward VDD) to the first point whose gain lies
    more than drop under the peak's, and return the output level where the gain crosses peak gain - drop,
    interpolated linearly in dB between that point and the one before it."""
    gain, output = columns["gain_db"], columns["output"]
    target = gain[peak] - drop
    index = peak
    while 0 <= index + direction < len(gain):
        index += direction
        if gain[index] < target:
            inside = index - direction
            fraction = (gain[inside] - target) / (gain[inside] - gain[index])
            return output[inside] + fraction * (output[index] - output[inside])
    side = "low" if direction < 0 else "high"
    raise SideError(f"the gain never falls {drop:g} dB under its peak of {gain[peak]:.4g} dB on the {side} side; "
                    f"it reads {gain[index]:.4g} dB at the last level, {columns['level'][index]:.6g} V")


def measure(columns, name=FILE):
    """Return the low and the high edge's distance from its rail in mV, each None where the gain never falls."""
    vdd, drop = check_curve(columns, name)
    gain = columns["gain_db"]
    peak = max(range(len(gain)), key=gain.__getitem__)
    found, faults = {}, []
    for side, direction in (("low", -1), ("high", +1)):
        try:
            level = edge(columns, peak, drop, direction)
        except SideError as error:
            faults.append(str(error))
            continue
        found[side] = 1e3 * (level if side == "low" else vdd - level)
    return found, faults, (columns["output"][peak], gain[peak])


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR") or ".")
    try:
        found, faults, (peak_level, peak_gain) = measure(read_curve(folder / FILE))
    except MeasurementError as error:
        print(f"swing: {error}", file=sys.stderr)
        return 1
    # Name a side that was found in the message only, because a figure line would pass as a reading.
    if faults:
        for fault in faults:
            print(f"swing: {FILE}: {fault}", file=sys.stderr)
        for side, value in found.items():
            print(f"swing: the {side} side alone reads {value:.4f} mV, and no figure is printed", file=sys.stderr)
        return 1
    print(f"swing_low_mv = {found['low']:.4f}")
    print(f"swing_high_mv = {found['high']:.4f}")
    print(f"headroom_mv = {max(found.values()):.4f}")
    print(f"swing: peak gain {peak_gain:.2f} dB at {peak_level:.4f} V of output")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
