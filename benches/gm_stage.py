"""gm_stage post script"""

import math
import os
import sys
from pathlib import Path

FILE = "gm_stage.txt"
COLUMNS = ("cm", "gm", "gn", "gp", "vdd")
MAX_STEP = 0.010
MAX_STEP_TOLERANCE = 1e-9
GRID_TOLERANCE = 1e-6
VDD_TOLERANCE = 1e-9


class MeasurementError(Exception):
    pass


def read_curve(path):
    """Return the columns of one wrdata file as a dict of name to values, found by header name, with "line"
    holding the line number of each row."""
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
    header_number, header_line = lines[0]
    header = header_line.split()
    for name in COLUMNS:
        if name not in header:
            raise MeasurementError(f"{path} line {header_number}: no column {name} in {' '.join(header)!r}")
        if header.count(name) > 1:
            raise MeasurementError(f"{path} line {header_number}: column {name} appears twice in {' '.join(header)!r}")
    columns = {name: [] for name in (*COLUMNS, "line")}
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(f"{path} line {number}: expected {len(header)} numbers, found {line.strip()!r}")
        for name in COLUMNS:
            field = fields[header.index(name)]
            try:
                value = float(field)
            except ValueError:
                raise MeasurementError(f"{path} line {number}: column {name} holds {field!r}, not a number") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{path} line {number}: column {name} holds {field!r}, not a finite number")
            columns[name].append(value)
        columns["line"].append(number)
    return columns


def check_curve(columns, name=FILE, max_step=MAX_STEP):
    """Check the common-mode grid, the supply and the sign of gm, naming the line of each fault."""
    cm, vdd, gm, lines = columns["cm"], columns["vdd"], columns["gm"], columns["line"]
    if len(cm) < 2:
        raise MeasurementError(f"{name}: too few rows ({len(cm)}), expected at least 2")

    # Supply
    for value, line in zip(vdd, lines):
        if abs(value - vdd[0]) > VDD_TOLERANCE:
            raise MeasurementError(f"{name} line {line}: vdd {value:.10g} V differs from the {vdd[0]:.10g} V "
                                   f"of line {lines[0]}")

    # Ends of the sweep
    if abs(cm[0]) > GRID_TOLERANCE:
        raise MeasurementError(f"{name} line {lines[0]}: first cm {cm[0]:.10g} V, expected 0 V")
    if abs(cm[-1] - vdd[0]) > GRID_TOLERANCE:
        raise MeasurementError(f"{name} line {lines[-1]}: last cm {cm[-1]:.10g} V, expected vdd {vdd[0]:.10g} V")

    # Steps
    first_step = cm[1] - cm[0]
    if first_step <= 0:
        raise MeasurementError(f"{name} line {lines[1]}: cm step {first_step:.10g} V, so cm does not rise")
    for index in range(1, len(cm)):
        step = cm[index] - cm[index - 1]
        if step > max_step + MAX_STEP_TOLERANCE:
            raise MeasurementError(f"{name} line {lines[index]}: cm step {step:.10g} V exceeds {max_step:g} V")
        if abs(step - first_step) > GRID_TOLERANCE:
            raise MeasurementError(f"{name} line {lines[index]}: cm step {step:.10g} V differs from the first "
                                   f"step {first_step:.10g} V")

    # Live stage
    lowest = min(range(len(gm)), key=gm.__getitem__)
    if gm[lowest] <= 0:
        raise MeasurementError(f"{name} line {lines[lowest]}: gm {gm[lowest]:.6g} S at cm {cm[lowest]:.6g} V, "
                               f"so the stage is dead there")


def deviation(values):
    """Return 100 (max - min) / (max + min) of values, with the index of the max and of the min, the first
    of each on a tie."""
    highest = max(range(len(values)), key=values.__getitem__)
    lowest = min(range(len(values)), key=values.__getitem__)
    if values[lowest] <= 0:
        raise MeasurementError(f"least value {values[lowest]:.6g} at index {lowest} is not positive")
    top, bottom = values[highest], values[lowest]
    return 100 * (top - bottom) / (top + bottom), highest, lowest


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR") or ".")
    try:
        columns = read_curve(folder / FILE)
        check_curve(columns)
        figure, highest, lowest = deviation(columns["gm"])
    except MeasurementError as error:
        print(f"gm_stage: {error}", file=sys.stderr)
        return 1
    cm, gm = columns["cm"], columns["gm"]
    print(f"gm_dev_pct = {figure:.4f}")
    print(f"gm_stage: {len(gm)} points, gm from {gm[lowest] * 1e6:.1f} uS at {cm[lowest]:.3f} V "
          f"to {gm[highest] * 1e6:.1f} uS at {cm[highest]:.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
