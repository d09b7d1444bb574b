"""step post script"""

import os
import sys
from pathlib import Path

# Find the shared reader beside this script, however the script is started or imported
sys.path.insert(0, str(Path(__file__).resolve().parent))
import wrdata  # noqa: E402

FILE = "step.txt"
COLUMNS = ("time", "input", "output", "hold")
LOWER = 0.2
UPPER = 0.8
# The output is settled before an edge when it stays inside this fraction of the input step over the last
# fifth of the hold before the edge
SETTLE_FRACTION = 1e-3
SETTLE_WINDOW = 0.2
# A buffer's output step lies within this fraction of its input step
GAIN_TOLERANCE = 0.1
HOLD_TOLERANCE = 1e-9
INPUT_TOLERANCE = 1e-6


class MeasurementError(Exception):
    pass


def read_response(path):
    """Return the columns of one wrdata file as a dict of name to values, with "line" holding the line number
    of each row."""
    columns = wrdata.read_columns(path, COLUMNS, MeasurementError)
    if len(columns["time"]) < 2:
        raise MeasurementError(f"{path} holds {len(columns['time'])} rows, too few for a step")
    return columns


def check_times(columns, name=FILE):
    """Check the hold and the time axis, and return the hold in seconds."""
    time, hold, lines = columns["time"], columns["hold"], columns["line"]
    if hold[0] <= 0:
        raise MeasurementError(f"{name} line {lines[0]}: hold {hold[0]:.10g} s is not a positive time")
    for value, line in zip(hold, lines):
        if abs(value - hold[0]) > HOLD_TOLERANCE * hold[0]:
            raise MeasurementError(f"{name} line {line}: hold {value:.10g} s differs from the {hold[0]:.10g} s "
                                   f"of line {lines[0]}")
    if time[0] != 0:
        raise MeasurementError(f"{name} line {lines[0]}: the run starts at {time[0]:.10g} s, not at 0 s")
    # Allow equal times, because ngspice may solve two points closer than wrdata's digits near a breakpoint
    for index in range(1, len(time)):
        if time[index] < time[index - 1]:
            raise MeasurementError(f"{name} line {lines[index]}: time {time[index]:.10g} s comes before "
                                   f"{time[index - 1]:.10g} s")
    if time[-1] < 3 * hold[0] * (1 - HOLD_TOLERANCE):
        raise MeasurementError(f"{name} line {lines[-1]}: the run ends at {time[-1]:.10g} s, before three "
                               f"holds of {hold[0]:.10g} s, so it was cut short")
    return hold[0]


def value_at(columns, name, moment):
    """Interpolate a column linearly at one time."""
    time, values = columns["time"], columns[name]
    for index in range(1, len(time)):
        if time[index] >= moment:
            before, after = time[index - 1], time[index]
            if after == before:
                return values[index]
            fraction = (moment - before) / (after - before)
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


def check_settled(columns, edge, hold, step, title, name=FILE):
    """Refuse an output that moves by more than SETTLE_FRACTION of the input step over the last fifth of the
    hold before the edge at time edge."""
    start = edge - SETTLE_WINDOW * hold
    inside = [value_at(columns, "output", start), value_at(columns, "output", edge)]
    inside += [value for moment, value in zip(columns["time"], columns["output"]) if start < moment < edge]
    moved = max(inside) - min(inside)
    if moved > SETTLE_FRACTION * abs(step):
        raise MeasurementError(f"{name}: the output moves {1e3 * moved:.4g} mV between {start:.6g} s and "
                               f"{edge:.6g} s, more than {1e3 * SETTLE_FRACTION * abs(step):.4g} mV "
                               f"({SETTLE_FRACTION:g} of the input step), so it has not settled before the {title}")


def crossing(columns, level, start, stop, rising):
    """Return the first time after start at which the output reaches level, interpolated, or None when it
    does not before stop."""
    time, output = columns["time"], columns["output"]
    reached = (lambda value: value >= level) if rising else (lambda value: value <= level)
    for index in range(1, len(time)):
        if time[index] <= start or not reached(output[index]):
            continue
        if time[index] > stop:
            return None
        before = max(start, time[index - 1])
        below = value_at(columns, "output", before)
        if reached(below):
            return before
        fraction = (level - below) / (output[index] - below)
        return before + fraction * (time[index] - before)
    return None


def edge_slew(columns, low, high, start, stop, title, name=FILE):
    """Return the slew in V/us of one edge from 20 % to 80 % of the way between the settled levels low and
    high, toward high."""
    rising = high > low
    lower = crossing(columns, low + LOWER * (high - low), start, stop, rising)
    upper = None if lower is None else crossing(columns, low + UPPER * (high - low), lower, stop, rising)
    for fraction, moment in ((LOWER, lower), (UPPER, upper)):
        if moment is None:
            raise MeasurementError(f"{name}: the {title} never reaches {100 * fraction:g} % of the way from "
                                   f"{low:.6g} V to {high:.6g} V between {start:.6g} s and {stop:.6g} s")
    if upper <= lower:
        raise MeasurementError(f"{name}: the {title} passes 20 % and 80 % at the same time {lower:.10g} s, "
                               f"so the run is too coarse to time it")
    return (UPPER - LOWER) * abs(high - low) / (upper - lower) / 1e6


def measure(columns, name=FILE):
    """Return the rising and the falling slew in V/us, with the input and output levels."""
    hold = check_times(columns, name)
    rise, fall, end = hold, 2 * hold, 3 * hold

    # Input levels
    low_input, high_input = value_at(columns, "input", rise), value_at(columns, "input", fall)
    end_input = value_at(columns, "input", end)
    step = high_input - low_input
    if step <= 0:
        raise MeasurementError(f"{name}: the input reads {low_input:.6g} V at {rise:.6g} s and {high_input:.6g} V "
                               f"at {fall:.6g} s, so it does not step up")
    if abs(end_input - low_input) > INPUT_TOLERANCE:
        raise MeasurementError(f"{name}: the input ends at {end_input:.6g} V, not at its low level "
                               f"{low_input:.6g} V")

    # Settled output levels before each edge
    check_settled(columns, rise, hold, step, "rising edge", name)
    check_settled(columns, fall, hold, step, "falling edge", name)
    low, high = value_at(columns, "output", rise), value_at(columns, "output", fall)
    if abs((high - low) / step - 1) > GAIN_TOLERANCE:
        raise MeasurementError(f"{name}: the output steps {high - low:.6g} V on an input step of {step:.6g} V, "
                               f"more than {100 * GAIN_TOLERANCE:g} % off, so the buffer does not follow its input")

    # Edges between the settled levels
    rising = edge_slew(columns, low, high, rise, fall, "rising edge", name)
    falling = edge_slew(columns, high, low, fall, end, "falling edge", name)
    return rising, falling, (low_input, high_input, low, high)


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR") or ".")
    try:
        rising, falling, levels = measure(read_response(folder / FILE))
    except MeasurementError as error:
        print(f"step: {error}", file=sys.stderr)
        return 1
    print(f"slew_rise_vus = {rising:.6g}")
    print(f"slew_fall_vus = {falling:.6g}")
    print(f"slew_vus = {min(rising, falling):.6g}")
    low_input, high_input, low, high = levels
    print(f"step: input from {low_input:.4f} V to {high_input:.4f} V, settled output from {low:.4f} V "
          f"to {high:.4f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
