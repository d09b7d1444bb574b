"""Output reach from the tables"""

import math

import numpy as np

from wingspan import gmid
from wingspan.sizing import SizingError
from wingspan.sizing.miller import SMALL_SIGNAL, gate_voltage, point

# Gain drop that marks the output's reach, as the swing bench reads it
DROP_DB = 6.0
STEP = 0.02
REFINE = 10


def device_at(table, length, units, vds, vsb, current):
    """Small-signal values of a device of whole units carrying the current at the given VDS and VSB."""
    grid = table.grids["VDS"]
    if not float(grid[0]) <= vds <= float(grid[-1]):
        raise gmid.LookupRangeError(f"VDS {vds:.3f} V is outside the table's grid")
    vsb = min(max(vsb, float(table.grids["VSB"][0])), float(table.grids["VSB"][-1]))
    vgs = gate_voltage(table, length, vds, vsb, current / units)
    value = point(table, length, vds, vsb, vgs)
    return {key: value[key] * units for key in SMALL_SIGNAL}


def reach(gain_db, vdd, start, drop_db=DROP_DB):
    """Distances of the output's reach from VSS and from VDD, in volts.

    gain_db(level) answers the DC gain in dB with the output at level, or None where the output stack cannot
    carry its current there. From the peak of the gain on a grid around start, each side walks outward to the
    first level where the gain falls drop_db under the peak, and the crossing is bisected.
    """
    levels = np.arange(STEP, vdd - STEP / 2, STEP)
    gains = np.array([_value(gain_db, level) for level in levels])
    if not np.any(np.isfinite(gains)):
        raise SizingError("the output stack carries its current at no output level")
    peak_index = int(np.nanargmax(np.where(np.isfinite(gains), gains, np.nan)))
    floor = gains[peak_index] - drop_db
    found = []
    for direction in (-1, 1):
        index = peak_index
        while 0 <= index + direction < len(levels) and gains[index + direction] > floor:
            index += direction
        if not 0 <= index + direction < len(levels):
            raise SizingError(f"the gain does not fall {drop_db:g} dB toward the {'low' if direction < 0 else 'high'} rail")
        inside, outside = levels[index], levels[index + direction]
        for _ in range(REFINE):
            middle = 0.5 * (inside + outside)
            if _value(gain_db, middle) > floor:
                inside = middle
            else:
                outside = middle
        found.append(0.5 * (inside + outside))
    return found[0], vdd - found[1]


def _value(gain_db, level):
    try:
        value = gain_db(level)
    except gmid.LookupRangeError:
        return -math.inf
    return -math.inf if value is None or not math.isfinite(value) else value
